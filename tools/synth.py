#!/usr/bin/env python3
"""Byte logic synthesis and slow-corner timing"""

import argparse
import gzip
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from almeye import orfs  # noqa: E402

FLOW_DIR = ROOT / "flow" / "almeye_byte"
CONFIG = FLOW_DIR / "config.mk"
SDC = FLOW_DIR / "constraint.sdc"
FOLDER = ROOT / "build" / "synth"
TOP = "almeye_byte"
START = time.monotonic()

FLOW_VARIABLES = [
    "LIB_FILES", "DONT_USE_CELLS", "CORNER", "SCRIPTS_DIR", "ABC_AREA", "ABC_DRIVER_CELL",
    "ABC_LOAD_IN_FF", "ABC_CLOCK_PERIOD_IN_PS", "ADDER_MAP_FILE", "LATCH_MAP_FILE", "CLKGATE_MAP_FILE",
    "DFF_LIB_FILE", "DFF_MAP_FILE", "TIEHI_CELL_AND_PORT", "TIELO_CELL_AND_PORT", "MIN_BUF_CELL_AND_PORTS",
    "SYNTH_INSBUF", "SYNTH_ARGS", "SYNTH_OPERATIONS_ARGS", "SYNTH_HIERARCHICAL", "SYNTH_MINIMUM_KEEP_SIZE",
    "SYNTH_WRAPPED_OPERATORS", "SWAP_ARITH_OPERATORS", "ADDITIONAL_LIBS",
]
TIME_UNITS_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}


class ParseError(ValueError):
    pass


def fail(message):
    sys.exit(f"synth: {message}")


def progress(message):
    print(f"[{time.monotonic() - START:7.1f} s] {message}", flush=True)


def show_command(command, **env):
    settings = " ".join(f"{name}={value}" for name, value in env.items())
    progress("run: " + (settings + " " if settings else "") + " ".join(str(part) for part in command))


# Flow variables

def flow_variables(flow_home, hierarchical):
    extra = ["SYNTH_HIERARCHICAL=1"] if hierarchical else []
    show_command(orfs.print_command(flow_home, CONFIG, FOLDER / "flow", FLOW_VARIABLES, extra))
    try:
        return orfs.read_variables(flow_home, CONFIG, FOLDER / "flow", FLOW_VARIABLES, extra)
    except orfs.FlowVariableError as error:
        fail(str(error))


# Liberty cells

LIBERTY_GROUP = re.compile(r"^[ \t]*(cell|ff|latch|wire_load|default_wire_load)\b[ \t]*[(:]?([^)\n;]*)", re.M)


def parse_liberty_cells(text):
    """Cell names of one Liberty text, the flip-flops and latches among them, and whether it has wire loads."""
    cells, flops, latches = set(), set(), set()
    cell = None
    wire_load = False
    for match in LIBERTY_GROUP.finditer(text):
        kind, name = match.group(1), match.group(2)
        if kind == "cell":
            cell = name.strip('" ')
            cells.add(cell)
        elif kind in ("wire_load", "default_wire_load"):
            wire_load = True
        elif cell and kind == "ff":
            flops.add(cell)
        elif cell and kind == "latch":
            latches.add(cell)
    return cells, flops, latches, wire_load


def read_liberty_cells(paths):
    cells, flops, latches = set(), set(), set()
    wire_loads = []
    for path in paths:
        opener = gzip.open if path.suffix == ".gz" else open
        with opener(path, "rt", errors="replace") as handle:
            file_cells, file_flops, file_latches, wire_load = parse_liberty_cells(handle.read())
        if not file_cells:
            fail(f"no cell in {path}")
        cells |= file_cells
        flops |= file_flops
        latches |= file_latches
        if wire_load:
            wire_loads.append(path.name)
    return cells, flops, latches, wire_loads


def sequential_counts(types, flops, latches):
    """Flip-flops and latches among the cell types of a stat."""
    return (sum(count for name, count in types.items() if name in flops),
            sum(count for name, count in types.items() if name in latches))


# Yosys stat

STAT_ROW = re.compile(r"^\s*(\d+|-)\s+(-|\d+(?:\.\d+)?(?:[eE][+-]?\d+)?) (  )?(\S+)\s*$")


def stat_groups(lines):
    """Groups of a stat block: each header row (cells, submodules, ...) with its count and its items."""
    groups = {}
    header = None
    for line in lines:
        match = STAT_ROW.match(line)
        if not match:
            continue
        count = None if match.group(1) == "-" else int(match.group(1))
        name = match.group(4)
        if match.group(3) is None:
            header = name
            groups[header] = {"count": count, "items": {}}
        elif header is None:
            raise ParseError(f"stat item before any header: {line.strip()}")
        else:
            if count is None:
                raise ParseError(f"stat item without a count: {line.strip()}")
            groups[header]["items"][name] = count
    return groups


def checked_cells(groups, where):
    cells = groups.get("cells")
    if cells is None or cells["count"] is None:
        raise ParseError(f"no cell count in {where}")
    if sum(cells["items"].values()) != cells["count"]:
        raise ParseError(f"the cell types of {where} add up to {sum(cells['items'].values())}, "
                         f"not {cells['count']}")
    return cells["count"], dict(cells["items"])


def parse_stat(text, top):
    """Cell count, cell types and per-module breakdown from the text of Yosys's `stat -liberty`."""
    parts = re.split(r"^=== (.+?) ===\s*$", text, flags=re.M)
    sections = dict(zip(parts[1::2], parts[2::2]))
    if not sections:
        raise ParseError("no module section in the stat report")
    modules = {name: stat_groups(body.splitlines()) for name, body in sections.items()
               if name != "design hierarchy"}
    area_match = re.findall(r"^\s*Chip area for (?:top )?module '\\?(\S+?)': (\S+)\s*$", text, re.M)
    areas = {name: float(value) for name, value in area_match}

    if "design hierarchy" not in sections:
        if list(modules) != [top]:
            raise ParseError(f"a flat report names {', '.join(modules)} instead of {top} alone")
        cells, types = checked_cells(modules[top], top)
        if top not in areas:
            raise ParseError(f"no chip area for {top}")
        return {"cells": cells, "types": types, "area": areas[top], "modules": {top: (1, cells)}}

    blocks = re.split(r"^\s*\+-+Count including submodules\.\s*$", sections["design hierarchy"], flags=re.M)
    if len(blocks) != 3:
        raise ParseError("the design hierarchy section does not have its two blocks")
    totals = {}
    for line in blocks[1].splitlines():
        match = STAT_ROW.match(line)
        if match and match.group(3) is None and match.group(1) != "-":
            totals[match.group(4)] = int(match.group(1))
    cells, types = checked_cells(stat_groups(blocks[2].splitlines()), "the design hierarchy")
    if totals.get(top) != cells:
        raise ParseError(f"the hierarchy total of {top} is {totals.get(top)}, not {cells}")
    if top not in areas:
        raise ParseError(f"no chip area for {top}")

    instances = {top: 1}

    def count_instances(module, seen):
        if module in instances:
            return instances[module]
        if module in seen:
            raise ParseError(f"module {module} instantiates itself")
        total = 0
        for parent, groups in modules.items():
            uses = groups.get("submodules", {"items": {}})["items"].get(module, 0)
            if uses:
                total += uses * count_instances(parent, seen | {module})
        instances[module] = total
        return total

    breakdown = {}
    for module, total in totals.items():
        if module not in modules:
            raise ParseError(f"no section for module {module}")
        breakdown[module] = (count_instances(module, frozenset()), total)
    return {"cells": cells, "types": types, "area": areas[top], "modules": breakdown}


# OpenSTA reports

def parse_time_unit(text):
    """Nanoseconds in one report time unit, from `report_units`."""
    match = re.search(r"^\s*time\s+(\d*\.?\d*)\s*(fs|ps|ns|us)\s*$", text, re.M)
    if not match:
        raise ParseError("no time unit in report_units")
    return float(match.group(1) or 1) * TIME_UNITS_NS[match.group(2)]


def parse_worst_slack(text):
    match = re.search(r"^worst slack(?: max)? (\S+)\s*$", text, re.M)
    if not match:
        raise ParseError("no worst slack in report_worst_slack")
    try:
        value = float(match.group(1))
    except ValueError:
        raise ParseError(f"worst slack is {match.group(1)}") from None
    if value != value or abs(value) == float("inf"):
        raise ParseError(f"worst slack is {match.group(1)}, so no path is constrained")
    return value


def point(block, label):
    match = re.search(rf"^{label}: (\S+)(?:\s*(\([^)\n]*\)))?", block, re.M)
    if not match:
        raise ParseError(f"a path without its {label.lower()}")
    return " ".join(part for part in match.groups() if part)


def parse_paths(text):
    """Start, end, group, check and slack of each path that `report_checks` printed, one a path group."""
    if re.search(r"^\s*No paths found\.", text, re.M):
        raise ParseError("report_checks found no path")
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.M)[1:]
    if not blocks:
        raise ParseError("report_checks printed no path")
    paths = []
    for block in blocks:
        start, end = point(block, "Startpoint"), point(block, "Endpoint")
        group = re.search(r"^Path Group: (.+?)\s*$", block, re.M)
        if not group or not re.search(r"^Path Type: max\s*$", block, re.M):
            raise ParseError(f"the path to {end} has no path group or is not a max path")
        slacks = re.findall(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$", block, re.M)
        if len(slacks) != 1:
            raise ParseError(f"the path to {end} has {len(slacks)} slack lines")
        slack = float(slacks[0][0])
        if (slack < 0) != (slacks[0][1] == "VIOLATED"):
            raise ParseError(f"slack {slack} is marked {slacks[0][1]}")
        check = "recovery" if "recovery check" in end or group.group(1) == "asynchronous" else "setup"
        paths.append({"start": start, "end": end, "group": group.group(1), "check": check, "slack": slack})
    return paths


def parse_registers(text):
    match = re.search(r"^registers (\d+)\s*$", text, re.M)
    if not match:
        raise ParseError("no register count from OpenSTA")
    return int(match.group(1))


def timing_figures(units_text, worst_text, paths_text, registers_text):
    """Worst setup and recovery paths in ns. The worst slack of all checks must be one of the paths."""
    unit = parse_time_unit(units_text)
    worst = parse_worst_slack(worst_text)
    paths = parse_paths(paths_text)
    lowest = min(path["slack"] for path in paths)
    if abs(lowest - worst) > 1e-3 * max(1.0, abs(worst)):
        raise ParseError(f"the worst path's slack {lowest} differs from the worst slack {worst}")
    figures = {"registers": parse_registers(registers_text)}
    for check in ("setup", "recovery"):
        chosen = [path for path in paths if path["check"] == check]
        if not chosen:
            if check == "setup":
                raise ParseError("no setup path")
            figures[check] = None
            continue
        path = min(chosen, key=lambda path: path["slack"])
        figures[check] = dict(path, slack_ns=path["slack"] * unit)
    return figures


# Scripts

def tcl_words(words):
    return " ".join(str(word) if re.fullmatch(r"[\w./+:=-]+", str(word)) else "{" + str(word) + "}"
                    for word in words)


def yosys_script(flow, sources, hierarchical):
    lib_args = "{*}$lib_args"
    dont_use = "{*}$dont_use_args"
    synth_args = flow["SYNTH_ARGS"] + (flow["SYNTH_OPERATIONS_ARGS"] or
                                       ["-extra-map", f"{flow['FLOW_HOME']}/platforms/common/lcu_kogge_stone.v"])
    abc_script = Path(flow["SCRIPTS_DIR"][0]) / ("abc_area.script" if flow["ABC_AREA"] == ["1"] else
                                                 "abc_speed.script")
    abc_args = f"-script {tcl_words([abc_script])} {lib_args} {dont_use} -constr abc.constr"
    period = flow["ABC_CLOCK_PERIOD_IN_PS"]
    if len(period) == 1 and re.fullmatch(r"\d+(\.\d+)?", period[0]):
        abc_args += f" -D {period[0]}"
    slang_files = [*(source.relative_to(FOLDER) for source in sources), *flow["CLKGATE_MAP_FILE"]]

    lines = ["yosys -import",
             f"set libs [list {tcl_words(flow['LIB_FILES'])}]",
             "set lib_args {}",
             "foreach lib $libs { lappend lib_args -liberty $lib }",
             "set dont_use_args {}",
             f"foreach cell [list {tcl_words(flow['DONT_USE_CELLS'])}] {{ lappend dont_use_args -dont_use $cell }}",
             "",
             "# read the cells as black boxes",
             "read_liberty -overwrite -setattr liberty_cell -lib {*}$libs",
             "read_liberty -overwrite -setattr liberty_cell -unit_delay -wb -ignore_miss_func -ignore_buses {*}$libs",
             "",
             "# read the sources",
             f"read_slang -D SYNTHESIS --keep-hierarchy --compat=vcs --ignore-assertions --top {TOP} "
             f"{tcl_words(slang_files)}",
             "setattr -unset init",
             f"hierarchy -check -top {TOP}",
             "opt_clean -purge", ""]
    if hierarchical:
        lines += ["# keep the modules above the size limit, in gate equivalents",
                  "synth -run :fine",
                  "cellmatch -derive_luts =A:liberty_cell",
                  "set nand2_area {}",
                  "foreach cell [tee -q -s result.string select -list-mod =*/a:lut=4'b0111 %m] {",
                  "    if {[rtlil::has_attr -mod $cell area]} {",
                  "        set area [rtlil::get_attr -string -mod $cell area]",
                  "        if {$nand2_area eq {} || $area < $nand2_area} { set nand2_area $area }",
                  "    }",
                  "}",
                  "if {$nand2_area eq {}} { error \"no NAND2 cell with an area\" }",
                  "foreach box [tee -q -s result.string select -list-mod =A:area =A:liberty_cell %i] {",
                  "    set area [rtlil::get_attr -mod -string $box area]",
                  "    rtlil::set_attr -mod -uint $box gate_cost_equivalent [expr {int($area / $nand2_area)}]",
                  "}",
                  f"keep_hierarchy -min_cost {flow['SYNTH_MINIMUM_KEEP_SIZE'][0]}",
                  f"synth -flatten -run coarse:fine {tcl_words(synth_args)}", ""]
    else:
        lines += ["# synthesise coarse and flatten",
                  f"synth -flatten -run :fine {tcl_words(synth_args)}", ""]
    lines += ["# finish the generic synthesis",
              f"synth -top {TOP} -run fine: {tcl_words(synth_args)}",
              "chformal -remove",
              "delete {t:$print}",
              "yosys rename -wire",
              "opt -purge", "",
              "# map adders, latches and flip-flops",
              "extract_fa",
              f"techmap -map {tcl_words([flow['ADDER_MAP_FILE'][0]])}",
              "techmap",
              "opt -fast -purge",
              f"techmap -map {tcl_words([flow['LATCH_MAP_FILE'][0]])}",
              f"dfflibmap {lib_args} {dont_use}",
              "opt",
              "setundef -zero", "",
              "# map the logic",
              f"abc {abc_args}",
              "splitnets",
              "opt_clean -purge",
              f"hilomap -singleton -hicell {tcl_words(flow['TIEHI_CELL_AND_PORT'])} "
              f"-locell {tcl_words(flow['TIELO_CELL_AND_PORT'])}"]
    if flow["SYNTH_INSBUF"] == ["1"]:
        lines.append(f"insbuf -buf {tcl_words(flow['MIN_BUF_CELL_AND_PORTS'])}")
    lines += ["",
              "# report and write the netlist",
              "tee -o check.txt check",
              f"tee -o stat.txt stat {lib_args}",
              "check -assert -mapped",
              "write_verilog -nohex -nodec netlist.v", ""]
    return "\n".join(lines)


def sta_script(flow):
    lines = ["# read the slow corner and the netlist",
              f"foreach lib [list {tcl_words(flow['LIB_FILES'])}] {{ read_liberty $lib }}"]
    lines += ["read_verilog netlist.v",
              f"link_design {TOP}",
              f"read_sdc {tcl_words([SDC])}", "",
              "# report setup at the slow corner",
              "sta::redirect_file_begin units.rpt",
              "report_units",
              "sta::redirect_file_end",
              "report_worst_slack -max -digits 4 > worst_slack.rpt",
              "report_checks -path_delay max -format full -digits 4 > worst_paths.rpt",
              "set registers [open registers.rpt w]",
              "puts $registers \"registers [llength [all_registers -edge_triggered -cells]]\"",
              "close $registers", ""]
    return "\n".join(lines)


def show_script(path):
    progress(f"script {path}:")
    for line in path.read_text().splitlines():
        if line.strip():
            print(f"    {line}")


def run_logged(command, log, env=None, echo=None):
    show_command(command, **({"TMPDIR": env["TMPDIR"]} if env else {}))
    with open(log, "w") as out:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   env=env, cwd=FOLDER)
        for line in process.stdout:
            out.write(line)
            if echo and echo.match(line):
                progress(line.strip())
        return process.wait()


def tail(path, lines=15):
    return "\n".join(Path(path).read_text(errors="replace").splitlines()[-lines:])


def read_report(name):
    path = FOLDER / name
    if not path.exists():
        fail(f"OpenSTA wrote no {name}, see {FOLDER / 'sta.log'}")
    return path.read_text(errors="replace")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--hierarchical", action="store_true",
                        help="keep large modules, as the flow's SYNTH_HIERARCHICAL = 1, and count cells by module")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl", help="folder of the SystemVerilog sources")
    args = parser.parse_args()

    # check the tools
    tools = {name: shutil.which(name) for name in ("make", "yosys", "sta")}
    missing = [name for name, path in tools.items() if not path]
    if missing:
        fail("missing tool: " + ", ".join(missing))
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        fail(f"FLOW_HOME ({flow_home}) is not an ORFS flow folder")

    # empty the run folder and take the sources
    shutil.rmtree(FOLDER, ignore_errors=True)
    (FOLDER / "rtl").mkdir(parents=True)
    sources = []
    for source in sorted(args.rtl.glob("*.sv")):
        sources.append(FOLDER / "rtl" / source.name)
        shutil.copyfile(source, sources[-1])
    if not sources:
        fail(f"no *.sv in {args.rtl}")
    progress(f"took {len(sources)} source files into {FOLDER / 'rtl'}")

    # read the flow's settings
    flow = flow_variables(flow_home, args.hierarchical)
    flow["FLOW_HOME"] = flow_home
    hierarchical = flow["SYNTH_HIERARCHICAL"] == ["1"]
    if flow["CORNER"] != ["WC"]:
        fail(f"the flow maps onto corner {' '.join(flow['CORNER'])}, not WC")
    if flow["SYNTH_WRAPPED_OPERATORS"] or flow["SWAP_ARITH_OPERATORS"] or flow["DFF_LIB_FILE"] or \
            flow["DFF_MAP_FILE"]:
        fail("the flow config asks for wrapped operators or its own flip-flop map, which this script does not run")
    # The flow's extra Liberty is the hardened DQ's timing model, which a flat synthesis does not use, so Yosys and
    # OpenSTA both read the list without it
    flow["LIB_FILES"] = [path for path in flow["LIB_FILES"] if path not in flow["ADDITIONAL_LIBS"]]
    libs = [Path(path) for path in flow["LIB_FILES"]]
    needed = libs + [Path(flow[name][0]) for name in ("ADDER_MAP_FILE", "LATCH_MAP_FILE")]
    needed += [Path(path) for path in flow["CLKGATE_MAP_FILE"]]
    absent = [str(path) for path in needed if not path.is_file()]
    if not libs or absent:
        fail("missing file: " + (", ".join(absent) or "LIB_FILES is empty"))
    for lib in libs:
        progress(f"liberty: {lib.name}")

    # read the cells
    cells, flops, latches, wire_loads = read_liberty_cells(libs)
    if wire_loads:
        fail("wire-load models in " + ", ".join(wire_loads) + ", where this run times with none")
    progress(f"{len(cells)} Liberty cells, {len(flops)} flip-flops, {len(latches)} latches")

    # synthesise
    (FOLDER / "abc.constr").write_text(f"set_driving_cell {flow['ABC_DRIVER_CELL'][0]}\n"
                                       f"set_load {flow['ABC_LOAD_IN_FF'][0]}\n")
    (FOLDER / "synth.tcl").write_text(yosys_script(flow, sources, hierarchical))
    show_script(FOLDER / "synth.tcl")
    env = dict(os.environ, TMPDIR="/tmp")
    code = run_logged([tools["yosys"], "-c", FOLDER / "synth.tcl"], FOLDER / "yosys.log", env,
                      re.compile(r"^\d+\. "))
    if code:
        fail(f"yosys stopped with {code}:\n{tail(FOLDER / 'yosys.log')}")
    if not (FOLDER / "netlist.v").is_file() or not (FOLDER / "stat.txt").is_file():
        fail(f"yosys wrote no netlist or stat, see {FOLDER / 'yosys.log'}")
    try:
        stat = parse_stat((FOLDER / "stat.txt").read_text(errors="replace"), TOP)
    except ParseError as error:
        fail(f"{FOLDER / 'stat.txt'}: {error}")
    unknown = sorted(set(stat["types"]) - cells)
    if unknown:
        fail("cells that no Liberty file defines: " + ", ".join(unknown))
    flip_flops, latch_count = sequential_counts(stat["types"], flops, latches)

    # time the slow corner
    (FOLDER / "sta.tcl").write_text(sta_script(flow))
    show_script(FOLDER / "sta.tcl")
    code = run_logged([tools["sta"], "-no_init", "-no_splash", "-exit", FOLDER / "sta.tcl"], FOLDER / "sta.log")
    if code:
        fail(f"sta stopped with {code}:\n{tail(FOLDER / 'sta.log')}")
    try:
        timing = timing_figures(*(read_report(name) for name in
                                  ("units.rpt", "worst_slack.rpt", "worst_paths.rpt", "registers.rpt")))
    except ParseError as error:
        fail(f"OpenSTA report: {error}")
    if timing["registers"] != flip_flops:
        fail(f"OpenSTA counts {timing['registers']} edge-triggered registers, the stat {flip_flops} flip-flops")

    # report
    period = " ".join(flow["ABC_CLOCK_PERIOD_IN_PS"])
    abc_period = period if re.fullmatch(r"\d+(\.\d+)?", period) else \
        f"none (the flow reads '{period}' from the SDC, which is not a number)"
    abc_script = "abc_area.script" if flow["ABC_AREA"] == ["1"] else "abc_speed.script"
    print()
    print(f"corner = slow ({flow['CORNER'][0]}, {len(libs)} NLDM Liberty files)")
    print("wire_load = none (no wire-load model in the Liberty files, no parasitics)")
    print("clocks = ideal")
    print(f"abc = {abc_script}, clock period {abc_period}")
    print(f"hierarchy = {'kept above ' + flow['SYNTH_MINIMUM_KEEP_SIZE'][0] + ' gates' if hierarchical else 'flat'}")
    print(f"cells = {stat['cells']}")
    print(f"flip_flops = {flip_flops}")
    print(f"latches = {latch_count}")
    print(f"area_um2 = {stat['area']:.1f}")
    setup = timing["setup"]
    print(f"setup_slack_ns = {setup['slack_ns']:.4f}")
    print(f"worst_start = {setup['start']}")
    print(f"worst_end = {setup['end']}")
    print(f"worst_group = {setup['group']}")
    recovery = timing["recovery"]
    if recovery:
        print(f"recovery_slack_ns = {recovery['slack_ns']:.4f}")
        print(f"recovery_start = {recovery['start']}")
        print(f"recovery_end = {recovery['end']}")
    else:
        print("recovery_slack_ns = none (no recovery check)")
    if hierarchical:
        print()
        print("| Module | Instances | Cells each, with submodules |")
        print("|---|---|---|")
        for module, (instances, total) in sorted(stat["modules"].items(), key=lambda item: -item[1][1]):
            print(f"| {module} | {instances} | {total} |")
    progress(f"done in {FOLDER}")


if __name__ == "__main__":
    main()
