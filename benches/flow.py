#!/usr/bin/env python3
"""Byte logic through the ORFS flow"""

import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from almeye import orfs  # noqa: E402

FLOW_DIR = ROOT / "flow" / "almeye_byte"
FOLDER = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
THREADS = os.environ.get("FLOW_THREADS", "8")
STAGES = ["synth", "floorplan", "place", "cts", "grt", "route"]
STAGE_LOGS = {"synth": "1_", "floorplan": "2_", "place": "3_", "cts": "4_", "grt": "5_1", "route": ("5_2", "5_3")}
CORNER_LIBS = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES"}
DQS = 8


class Design:
    def __init__(self, name, nickname, config, sdc):
        self.name, self.nickname, self.config, self.sdc = name, nickname, config, sdc
        self.results = FOLDER / "results" / "asap7" / nickname / "base"
        self.logs = FOLDER / "logs" / "asap7" / nickname / "base"


BLOCK = Design("almeye_dq", "almeye_byte_almeye_dq", FLOW_DIR / "almeye_dq" / "config.mk",
               FLOW_DIR / "almeye_dq" / "constraint.sdc")
TOP = Design("almeye_byte", "almeye_byte", FLOW_DIR / "config.mk", FLOW_DIR / "constraint.sdc")

# OpenSTA's check_setup warnings, by the figure each one gives
CHECKS = [
    (r"unclocked register/latch pins?", "unclocked_pins"),
    (r"unconstrained endpoints?", "unconstrained_endpoints"),
    (r"input ports? missing set_input_delay", "inputs_without_delay"),
    (r"output ports? missing set_output_delay", "outputs_without_delay"),
    (r"combinational loops?", "combinational_loops"),
    (r"generated clocks? that (?:are|is) not connected to a clock source", "unconnected_generated_clocks"),
    (r"register/latch pins? with multiple clocks", "multiply_clocked_pins"),
]


# the same checks on the synthesized netlists and on the routed byte
CHECK_SETUP = ("check_setup -verbose -no_clock -unconstrained_endpoints -no_input_delay -no_output_delay -loops "
               "-generated_clocks -multiple_clock\nputs \"check_setup done\"")


class FlowError(Exception):
    pass


def make(design, *targets, extra=()):
    command = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={design.config}", f"WORK_HOME={FOLDER}",
               f"NUM_CORES={THREADS}", *extra, *targets]
    with open(FOLDER / "make.log", "a") as log:
        return subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode


def flow_variable(design, name):
    try:
        return orfs.read_variables(FLOW_HOME, design.config, FOLDER, [name], extra=[f"NUM_CORES={THREADS}"],
                                   defined=True)[name]
    except orfs.FlowVariableError as error:
        raise FlowError(f"{design.name}: {error}") from None


def seconds(text):
    total = 0.0
    for part in text.split(":"):
        total = total * 60 + float(part)
    return total


def stage_times(log_dir, prefixes):
    """Wall and CPU seconds of a stage, summed over its step logs."""
    if isinstance(prefixes, str):
        prefixes = (prefixes,)
    wall = cpu = 0.0
    found = False
    for log in sorted(log_dir.glob("*.log")):
        if not log.name.startswith(prefixes):
            continue
        for match in re.finditer(r"Elapsed time: ([\d:.]+)\[h:\]min:sec\. CPU time: user ([\d.]+) sys ([\d.]+)",
                                 log.read_text(errors="replace")):
            found = True
            wall += seconds(match.group(1))
            cpu += float(match.group(2)) + float(match.group(3))
    return (wall, cpu) if found else None


def run_tool(command, script, log):
    with open(log, "w") as out:
        code = subprocess.run([*command, str(script)], stdout=out, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if code:
        raise FlowError(f"{command[0]} stopped with {code}, see {log}")
    return text


def tagged(text, name, log):
    match = re.search(rf"^{name} = (\S+)$", text, re.M)
    if not match:
        raise FlowError(f"no {name} in {log}")
    return match.group(1)


def setup_warnings(text, log):
    """Counts of each kind of check_setup warning; a kind that is not known is an error."""
    if "check_setup done" not in text:
        raise FlowError(f"check_setup did not finish, see {log}")
    counts = {figure: 0 for _, figure in CHECKS}
    for match in re.finditer(r"^Warning: There (?:are|is) (\d+) (.+?)\.$", text, re.M):
        figures = [figure for pattern, figure in CHECKS if re.fullmatch(pattern, match.group(2))]
        if len(figures) != 1:
            raise FlowError(f"unknown check_setup warning '{match.group(0)}' in {log}")
        counts[figures[0]] += int(match.group(1))
    return counts


def read_libraries(design, variable):
    return "\n".join(f"read_liberty {path}" for path in flow_variable(design, variable))


def check_constraints(design, netlists, corner_variable="WC_NLDM_LIB_FILES"):
    """check_setup on the synthesized netlists with the design's committed SDC."""
    script = FOLDER / f"check_{design.name}.tcl"
    reads = "\n".join(f"read_verilog {path}" for path in netlists)
    script.write_text(f"""{read_libraries(design, corner_variable)}
{reads}
link_design {design.name}
read_sdc {design.sdc}
{CHECK_SETUP}
""")
    log = FOLDER / f"check_{design.name}.log"
    return setup_warnings(run_tool(["sta", "-no_splash", "-exit"], script, log), log)


def run_stages(design):
    for stage in STAGES[1:]:
        start = time.time()
        print(f"flow: {design.name} {stage} ...", flush=True)
        code = make(design, stage)
        print(f"flow: {design.name} {stage} done in {time.time() - start:.0f} s (exit {code})", flush=True)
        if code:
            raise FlowError(f"{design.name} {stage} failed, see {FOLDER / 'make.log'}")


def extract(design):
    """Parasitics of the routed design by OpenRCX, and its netlist without physical cells."""
    rcx_rules = flow_variable(design, "RCX_RULES")[0]
    script = FOLDER / f"extract_{design.name}.tcl"
    script.write_text(f"""read_db {design.results / '5_route.odb'}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rcx_rules}
write_spef {FOLDER / (design.name + '.spef')}
set physical {{}}
foreach lib [[ord::get_db] getLibs] {{
    foreach master [$lib getMasters] {{
        if {{[$master getType] eq "BLOCK"}} {{ continue }}
        set signal 0
        foreach mterm [$master getMTerms] {{
            if {{[$mterm getSigType] ni {{POWER GROUND}}}} {{ set signal 1 }}
        }}
        if {{!$signal}} {{ lappend physical [$master getName] }}
    }}
}}
write_verilog -remove_cells $physical {FOLDER / (design.name + '.v')}
set cells 0
set blocks 0
foreach inst [[ord::get_db_block] getInsts] {{
    set master [$inst getMaster]
    if {{[$master getType] eq "BLOCK"}} {{ incr blocks }} elseif {{[$master getName] ni $physical}} {{ incr cells }}
}}
puts "cells = $cells"
puts "blocks = $blocks"
""")
    log = FOLDER / f"extract_{design.name}.log"
    print(f"flow: extracting {design.name}", flush=True)
    text = run_tool(["openroad", "-no_splash", "-no_init", "-threads", THREADS, "-exit"], script, log)
    return int(tagged(text, "cells", log)), int(tagged(text, "blocks", log))


def time_corner(corner, variable):
    """OpenSTA at one corner on the routed byte, with the DQ block's own netlist and parasitics in each place."""
    paths = "\n".join(f"read_spef -path {{dq[{dq}].lane}} {FOLDER / 'almeye_dq.spef'}" for dq in range(DQS))
    script = FOLDER / f"sta_{corner}.tcl"
    script.write_text(f"""{read_libraries(TOP, variable)}
read_verilog {FOLDER / 'almeye_dq.v'}
read_verilog {FOLDER / 'almeye_byte.v'}
link_design almeye_byte
read_sdc {TOP.sdc}
set_propagated_clock [all_clocks]
read_spef {FOLDER / 'almeye_byte.spef'}
{paths}
set_cmd_units -time ns
puts "setup = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold = [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "registers = [llength [all_registers]]"
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded > {FOLDER / f'setup_{corner}.rpt'}
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded > {FOLDER / f'hold_{corner}.rpt'}
report_check_types -max_slew -max_capacitance -max_fanout -violators > {FOLDER / f'electrical_{corner}.rpt'}
{CHECK_SETUP}
""")
    log = FOLDER / f"sta_{corner}.log"
    print(f"flow: OpenSTA at the {corner} corner", flush=True)
    text = run_tool(["sta", "-no_splash", "-exit"], script, log)
    return (float(tagged(text, "setup", log)), float(tagged(text, "hold", log)), int(tagged(text, "registers", log)),
            setup_warnings(text, log))


def route_violations(design):
    metrics = json.loads((design.logs / "5_2_route.json").read_text())
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowError(f"no {key} in the detailed route metrics of {design.name}")
    return int(metrics[key])


def draw_layout():
    """The routed byte as a PNG, with the DQ blocks' routed layouts in place."""
    top_def = FOLDER / "almeye_byte.def"
    block_def = FOLDER / "almeye_dq.def"
    for design, path in ((TOP, top_def), (BLOCK, block_def)):
        script = FOLDER / f"def_{design.name}.tcl"
        script.write_text(f"read_db {design.results / '5_route.odb'}\nwrite_def {path}\n")
        run_tool(["openroad", "-no_splash", "-no_init", "-exit"], script, FOLDER / f"def_{design.name}.log")
    lefs = [str(path) for path in flow_variable(TOP, "TECH_LEF") + flow_variable(TOP, "SC_LEF")]
    block_layout = FOLDER / "almeye_dq.oas"
    script = FOLDER / "layout.py"

    # KLayout crashed when it read the block's DEF as the macro's layout, so the block is turned into OASIS first
    script.write_text(f"""import klayout.db as db
import klayout.lay as lay

options = db.LoadLayoutOptions()
options.lefdef_config.lef_files = {lefs!r}
options.lefdef_config.macro_resolution_mode = 1
block = db.Layout()
block.read({str(block_def)!r}, options)
block.write({str(block_layout)!r})

options = db.LoadLayoutOptions()
options.lefdef_config.lef_files = {lefs + [str(BLOCK.results / "almeye_dq.lef")]!r}
options.lefdef_config.macro_layout_files = [{str(block_layout)!r}]
options.lefdef_config.macro_resolution_mode = 2
view = lay.LayoutView()
view.load_layout({str(top_def)!r}, options, True)
view.max_hier()
view.zoom_fit()
view.save_image({str(FOLDER / 'layout.png')!r}, 900, 900)
""")
    print("flow: drawing the routed layout", flush=True)
    run_tool([os.environ.get("PYTHON_EXE", "python3")], script, FOLDER / "layout.log")
    if not (FOLDER / "layout.png").is_file():
        raise FlowError(f"no layout.png, see {FOLDER / 'layout.log'}")


def report(name, value):
    print(f"{name} = {value}", flush=True)


def preflight(design, netlists):
    counts = check_constraints(design, netlists)
    for figure, count in counts.items():
        report(f"{design.name}_{figure}", count)
    return counts


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    print(f"flow: ORFS in {FOLDER}, {THREADS} threads", flush=True)

    # the DQ block: its constraints first, then the layout and its abstract
    start = time.time()
    print("flow: almeye_dq synth ...", flush=True)
    if make(BLOCK, "synth"):
        raise FlowError(f"almeye_dq synth failed, see {FOLDER / 'make.log'}")
    block_counts = preflight(BLOCK, [BLOCK.results / "1_2_yosys.v"])
    if any(block_counts.values()):
        report("unclocked_pins", block_counts["unclocked_pins"])
        report("unconstrained_endpoints", block_counts["unconstrained_endpoints"])
        print("flow: the DQ block's constraints leave paths untimed, so no layout is built on them", flush=True)
        return
    run_stages(BLOCK)
    print("flow: almeye_dq abstract ...", flush=True)
    if make(BLOCK, "do-generate_abstract", extra=["ABSTRACT_SOURCE=5_route"]):
        raise FlowError(f"almeye_dq abstract failed, see {FOLDER / 'make.log'}")
    print(f"flow: almeye_dq done in {time.time() - start:.0f} s", flush=True)

    # the byte around eight DQ blocks
    print("flow: almeye_byte synth ...", flush=True)
    if make(TOP, "synth"):
        raise FlowError(f"almeye_byte synth failed, see {FOLDER / 'make.log'}")
    counts = preflight(TOP, [BLOCK.results / "1_2_yosys.v", TOP.results / "1_2_yosys.v"])
    report("unclocked_pins", counts["unclocked_pins"])
    report("unconstrained_endpoints", counts["unconstrained_endpoints"])
    if any(counts.values()):
        print("flow: the byte's constraints leave paths untimed, so no layout is built on them", flush=True)
        return
    run_stages(TOP)

    # extract, time each corner alone, count violations
    block_cells, _ = extract(BLOCK)
    top_cells, blocks = extract(TOP)
    if blocks != DQS:
        raise FlowError(f"the routed byte holds {blocks} DQ blocks")
    setup, hold = [], []
    registers = None
    for corner, variable in CORNER_LIBS.items():
        corner_setup, corner_hold, corner_registers, counts = time_corner(corner, variable)
        setup.append(corner_setup)
        hold.append(corner_hold)
        registers = corner_registers
        print(f"flow: {corner} setup {corner_setup:.4f} ns, hold {corner_hold:.4f} ns", flush=True)
        for figure, count in counts.items():
            report(f"{figure}_{corner}", count)
    violations = {design.name: route_violations(design) for design in (BLOCK, TOP)}
    draw_layout()

    # report
    cpu_total = 0.0
    for design in (BLOCK, TOP):
        for stage in STAGES:
            times = stage_times(design.logs, STAGE_LOGS[stage])
            if times is None:
                raise FlowError(f"no elapsed time in the {design.name} {stage} logs")
            report(f"time_{design.name}_{stage}_s", f"{times[0]:.0f}")
            report(f"cpu_{design.name}_{stage}_s", f"{times[1]:.0f}")
            cpu_total += times[1]
    report("stage_cpu_seconds", f"{cpu_total:.0f}")
    report("block_cells", block_cells)
    report("cells", DQS * block_cells + top_cells)
    report("registers", registers)
    report("block_route_violations", violations["almeye_dq"])
    report("setup_slack_ns", f"{min(setup):.4f}")
    report("hold_slack_ns", f"{min(hold):.4f}")
    report("route_violations", sum(violations.values()))


if __name__ == "__main__":
    try:
        main()
    except (FlowError, subprocess.CalledProcessError, OSError, ValueError) as error:
        sys.exit(f"flow: {error}")
