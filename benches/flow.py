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
CONFIG = ROOT / "flow" / "almeye_byte" / "config.mk"
SDC = ROOT / "flow" / "almeye_byte" / "constraint.sdc"
FOLDER = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
THREADS = os.environ.get("FLOW_THREADS", "4")
STAGES = ["synth", "floorplan", "place", "cts", "grt", "route"]
STAGE_LOGS = {"synth": "1_", "floorplan": "2_", "place": "3_", "cts": "4_", "grt": "5_1", "route": ("5_2", "5_3")}
CORNER_LIBS = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES"}


def fail(message):
    sys.exit(f"flow: {message}")


def make(*targets, capture=False):
    command = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={FOLDER}",
               f"NUM_CORES={THREADS}", *targets]
    if capture:
        return subprocess.run(command, capture_output=True, text=True, check=True).stdout
    with open(FOLDER / "make.log", "a") as log:
        return subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode


def flow_variable(name):
    for line in make(f"print-{name}", capture=True).splitlines():
        if line.startswith(f"{name} = "):
            return line.split(" = ", 1)[1].split()
    fail(f"ORFS does not define {name}")


def seconds(text):
    parts = [float(part) for part in text.split(":")]
    total = 0.0
    for part in parts:
        total = total * 60 + part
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


def openroad(script, log):
    with open(log, "w") as out:
        code = subprocess.run(["openroad", "-no_splash", "-no_init", "-threads", THREADS, "-exit", str(script)],
                              stdout=out, stderr=subprocess.STDOUT).returncode
    if code:
        fail(f"openroad stopped with {code}, see {log}")
    return log.read_text()


def tagged(text, name):
    match = re.search(rf"^{name} = (\S+)$", text, re.M)
    if not match:
        fail(f"no {name} in the report")
    return match.group(1)


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    platform = FOLDER / "results" / "asap7" / "almeye_byte" / "base"
    logs = FOLDER / "logs" / "asap7" / "almeye_byte" / "base"
    print(f"flow: ORFS in {FOLDER}, {THREADS} threads", flush=True)

    # run each stage
    for stage in STAGES:
        start = time.time()
        print(f"flow: {stage} ...", flush=True)
        code = make(stage)
        print(f"flow: {stage} done in {time.time() - start:.0f} s (exit {code})", flush=True)
        if code:
            fail(f"{stage} failed, see {FOLDER / 'make.log'}")

    # extract the routed layout
    routed = platform / "5_route.odb"
    platform_dir = flow_variable("PLATFORM_DIR")[0]
    rcx_rules = flow_variable("RCX_RULES")[0]
    extract = FOLDER / "extract.tcl"
    extract.write_text(f"""read_db {routed}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rcx_rules}
write_spef {FOLDER / 'routed.spef'}
set physical {{}}
foreach lib [[ord::get_db] getLibs] {{
    foreach master [$lib getMasters] {{
        set signal 0
        foreach mterm [$master getMTerms] {{
            if {{[$mterm getSigType] ni {{POWER GROUND}}}} {{ set signal 1 }}
        }}
        if {{!$signal}} {{ lappend physical [$master getName] }}
    }}
}}
write_verilog -remove_cells $physical {FOLDER / 'routed.v'}
set logic 0
foreach inst [[ord::get_db_block] getInsts] {{
    if {{[[$inst getMaster] getName] ni $physical}} {{ incr logic }}
}}
puts "instances = [llength [[ord::get_db_block] getInsts]]"
puts "logic_cells = $logic"
""")
    print("flow: extracting parasitics", flush=True)
    text = openroad(extract, FOLDER / "extract.log")
    cells = int(tagged(text, "logic_cells"))

    # time each corner alone
    setup, hold = [], []
    for corner, variable in CORNER_LIBS.items():
        libraries = "\n".join(f"read_liberty {path}" for path in flow_variable(variable))
        script = FOLDER / f"sta_{corner}.tcl"
        script.write_text(f"""{libraries}
read_verilog {FOLDER / 'routed.v'}
link_design almeye_byte
read_sdc {SDC}
set_propagated_clock [all_clocks]
read_spef {FOLDER / 'routed.spef'}
set_cmd_units -time ns
puts "setup = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold = [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "registers = [llength [all_registers]]"
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded > {FOLDER / f'setup_{corner}.rpt'}
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded > {FOLDER / f'hold_{corner}.rpt'}
report_check_types -max_slew -max_capacitance -max_fanout -violators > {FOLDER / f'electrical_{corner}.rpt'}
""")
        print(f"flow: OpenSTA at the {corner} corner", flush=True)
        text = subprocess.run(["sta", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
        (FOLDER / f"sta_{corner}.log").write_text(text.stdout + text.stderr)
        if text.returncode:
            fail(f"sta stopped at the {corner} corner, see {FOLDER / f'sta_{corner}.log'}")
        setup.append(float(tagged(text.stdout, "setup")))
        hold.append(float(tagged(text.stdout, "hold")))
        registers = int(tagged(text.stdout, "registers"))
        print(f"flow: {corner} setup {setup[-1]:.4f} ns, hold {hold[-1]:.4f} ns", flush=True)

    # count routing violations
    metrics = json.loads((logs / "5_2_route.json").read_text())
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        fail(f"no {key} in the detailed route metrics")
    violations = int(metrics[key])

    # report
    for stage in STAGES:
        times = stage_times(logs, STAGE_LOGS[stage])
        if times is None:
            fail(f"no elapsed time in the {stage} logs")
        print(f"time_{stage}_s = {times[0]:.0f}")
        print(f"cpu_{stage}_s = {times[1]:.0f}")
    print(f"cells = {cells}")
    print(f"registers = {registers}")
    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
