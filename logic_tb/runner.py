"""Build the byte logic and run bench cases in Icarus"""

import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# The runner hands its own sys.path to the simulator's Python, so the project root must be on it
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
SOURCES = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "logic_tb" / "tb_byte.sv"]
TIMESCALE = ("1ps", "1ps")


def build(folder, always=True):
    """Compile the RTL and the wrapper into folder/sim_build, or only take the compiled one."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel="almeye_tb", build_args=["-g2012"], build_dir=folder / "sim_build",
                 timescale=TIMESCALE, always=always, log_file=folder / "build.log")
    return runner


def run_group(folder, name, cases):
    """Run a list of cases in one simulation, so the model is compiled once. Returns their results, or failed
    results for the cases that the simulation did not finish."""
    folder = Path(folder).resolve()
    group_folder = folder / name
    group_folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for case in cases:
        case_folder = folder / case["name"]
        case_folder.mkdir(parents=True, exist_ok=True)
        result_path = case_folder / "result.json"
        if result_path.exists():
            result_path.unlink()
        case_path = case_folder / "case.json"
        case_path.write_text(json.dumps(dict(case, result=str(result_path)), indent=1) + "\n")
        paths.append(str(case_path))
    environment = {"ALMEYE_CASES": json.dumps(paths)}
    failure = None
    try:
        build(folder, always=False).test(
            test_module="logic_tb.harness", hdl_toplevel="almeye_tb", build_dir=folder / "sim_build",
            test_dir=group_folder, extra_env=environment, timescale=TIMESCALE, log_file=group_folder / "sim.log",
            results_xml=str(group_folder / "results.xml"))
    except Exception as error:  # a broken simulation fails the cases it did not finish
        failure = f"simulation failed: {error}"
    results = []
    for case in cases:
        result_path = folder / case["name"] / "result.json"
        if result_path.exists():
            results.append(json.loads(result_path.read_text()))
        else:
            results.append({"name": case["name"],
                            "error": failure or f"no result written, see {group_folder / 'sim.log'}"})
    return results


def run_cases(folder, cases, workers=1):
    """Build once, then run the cases in `workers` simulations at a time, one group each."""
    build(folder)
    groups = [cases[index::workers] for index in range(workers)]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        grouped = list(pool.map(lambda item: run_group(folder, f"group{item[0]}", item[1]), enumerate(groups)))
    by_name = {result["name"]: result for results in grouped for result in results}
    return [by_name[case["name"]] for case in cases]
