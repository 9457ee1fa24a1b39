#!/usr/bin/env python3
"""Logic bench: the byte logic trained on the link model, and the Icarus reset test"""

import argparse
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from logic_tb.codes import DQS, SLICES, figure_lines  # noqa: E402
from logic_tb.reset import reset_test  # noqa: E402
from logic_tb.runner import run_cases  # noqa: E402

FOLDER = ROOT / "build" / "logic"
PARAMS_FILE = ROOT / "tests" / "cases" / "model_params_tt.json"
OFFSET_LIMIT_MV = 6.0
SKEW_LIMIT_PS = 2.0
TRAINING_LIMIT_US = 20.0
BEYOND_DQ, BEYOND_SLICE = 5, 2
FALL_LAG_PS = 3.0
FRAME_WORDS = 8
LATE_DQ, LATE_DELAY_PS = 6, 4310.0
HALF_FRAME_DELAY_PS = 8312.5
IDLE_CYCLES = 4


def load_parameters():
    """The tt parameters of the block runs where they are committed, else the ideal ones."""
    from model.params import Parameters

    if PARAMS_FILE.exists():
        return str(PARAMS_FILE), Parameters.load(PARAMS_FILE)
    return "ideal", Parameters.ideal()


def lagging_fall(params, folder):
    """A copy of the parameters whose falling response lags the rising one by FALL_LAG_PS, written as JSON."""
    from model.params import Parameters

    shift = int(round(FALL_LAG_PS * 1e-12 / params.dt))
    data = params.to_dict()
    fall = np.asarray(params.fall)
    data["fall"] = np.concatenate([np.zeros(shift), fall[:-shift]]).tolist()
    data["corner"] = f"{params.corner}, fall {FALL_LAG_PS} ps late"
    data["runs"] = list(params.runs) + [f"falling response delayed by {FALL_LAG_PS} ps in benches/logic.py"]
    path = Path(folder) / "params_lagging_fall.json"
    Parameters(**data).save(path)
    return str(path)


def zero_case(name, params):
    return {"name": name, "params": params, "seed": 1, "delay_ps": [0.0] * DQS,
            "offset_mv": [[0.0] * SLICES for _ in range(DQS)], "skew_ps": [[0.0] * SLICES for _ in range(DQS)],
            "expect": None, "max_core_cycles": 12000}


def cases(params_name, params, folder=FOLDER):
    """The bench cases, with the flag each must end with (None for a clean training)."""
    nominal = zero_case("nominal", params_name)
    nominal["scan"] = True
    nominal["write"] = True

    # random offsets and skews within range
    randoms = []
    for seed in (2, 3):
        rng = np.random.default_rng(seed)
        case = zero_case(f"random_seed{seed}", params_name)
        case["seed"] = seed
        case["offset_mv"] = np.round(rng.uniform(-30, 30, (DQS, SLICES)), 2).tolist()
        case["skew_ps"] = np.round(rng.uniform(-5, 5, (DQS, SLICES)), 2).tolist()
        randoms.append(case)

    # unequal DQ delays of several UI
    unequal = zero_case("unequal_delays", params_name)
    unequal["delay_ps"] = [0.0, 40.0, 95.0, 2130.0, 190.0, 260.0, 4310.0, 375.0]

    # one DQ two words and 5 UI late, at every phase of the marker frame against the frame counter
    late = []
    for phase in range(FRAME_WORDS):
        case = zero_case(f"late_dq_phase{phase}", params_name)
        case["delay_ps"][LATE_DQ] = LATE_DELAY_PS
        case["dram_start_words"] = phase
        late.append(case)

    # a DQ half a frame late, which could be read either way round the frame
    half_frame = zero_case("half_frame_late", params_name)
    half_frame["delay_ps"][LATE_DQ] = HALF_FRAME_DELAY_PS
    half_frame["expect"] = "step=ALIGN dq=15 slice=7"

    # the data delay over one PI step
    pi_step = zero_case("pi_step_sweep", params_name)
    pi_step["delay_ps"] = [0.5 * dq for dq in range(DQS)]

    # the start phase over two UI, and slices symmetric about a crossing
    start = zero_case("start_phase_sweep", params_name)
    start["delay_ps"] = [15.625 * dq for dq in range(DQS)]
    start["skew_ps"][3] = [-5.0, -3.0, 3.0, 5.0]

    # rising and falling crossings 3 ps apart, which the two trim patterns must cancel
    asymmetric = zero_case("lagging_fall", lagging_fall(params, folder))

    # an offset beyond the DAC's reach
    reach_mv = -float(np.min(params.dac[BEYOND_SLICE])) * 1e3
    beyond = zero_case("offset_beyond_range", params_name)
    beyond["offset_mv"][BEYOND_DQ][BEYOND_SLICE] = round(1.2 * reach_mv, 2)
    beyond["expect"] = f"step=OFFSET dq={BEYOND_DQ} slice={BEYOND_SLICE}"

    # re-centring of the mean trim forced by a narrow window (LIMITS.trim_per_pi = 2)
    recentre = zero_case("recentre_forced", params_name)
    rng = np.random.default_rng(4)
    recentre["seed"] = 4
    recentre["offset_mv"] = np.round(rng.uniform(-30, 30, (DQS, SLICES)), 2).tolist()
    recentre["skew_ps"] = np.round(rng.uniform(-5, 5, (DQS, SLICES)), 2).tolist()
    recentre["registers"] = {"0x014": (8 << 24) | (2 << 16) | (40 << 8) | 80}
    recentre["recentre"] = True

    # a step time-out names its own step
    step_timeout = zero_case("step_timeout", params_name)
    step_timeout["registers"] = {"0x018": (100 << 16) | 512}
    step_timeout["expect"] = "step=OFFSET dq=15 slice=7"

    # a pattern that never comes
    silent = zero_case("pattern_never_comes", params_name)
    silent["dram_answers"] = False
    silent["expect"] = "step=PATTERN dq=15 slice=7"
    return [nominal, *randoms, unequal, pi_step, start, recentre, asymmetric, beyond, step_timeout, silent, *late, half_frame]


def judge(case, result):
    """The misses of one case, empty when it passed."""
    if "error" in result:
        return [result["error"]]
    misses = []
    if result["flag"] != case["expect"]:
        misses.append(f"flag {result['flag']} where {case['expect'] or 'none'} was expected")
    if result["gray_violations"]:
        misses.append(f"{result['gray_violations']} core cycles changed a PI code by more than one Gray bit")
    if not result["register_codes_match"]:
        misses.append("CODES registers differ from the code outputs")
    if result.get("fifo_errors", 1):
        misses.append(f"receive FIFO errors on DQ mask {result.get('fifo_errors')}")
    idle = result.get("write_idle")
    if not idle or not idle["cycles_in_reset"] or not idle["all_ones_in_reset"] or \
            idle["all_ones_cycles_after"] != IDLE_CYCLES:
        misses.append(f"tx_data not all ones in tx_rst and for {IDLE_CYCLES} tx_clk cycles after it: {idle}")
    if case["expect"] is None and result["flag"] is None:
        if not result["dac_kept"]:
            misses.append("DAC codes changed after the offset step")
        if result["training_us"] is None or result["training_us"] > TRAINING_LIMIT_US:
            misses.append(f"training took {result['training_us']} us")
        data = result.get("data", {})
        if not data.get("locked") or data.get("misses", 1):
            misses.append(f"user words not the same on every DQ or out of order: {data}")
        if max(result["offset_after_mv"]) > OFFSET_LIMIT_MV:
            misses.append(f"offset after trim {max(result['offset_after_mv']):.2f} mV")
        scan = result.get("scan")
        if case.get("scan") and (not scan or scan["errors"].get("0,0", 1) or
                                 sorted(scan.get("edges", {})) != ["left", "right"] or not scan["restored"] or
                                 any(any(counts) for counts in scan["other_slices"].values())):
            misses.append(f"eye scan: {scan}")
        write = result.get("write")
        if case.get("write") and (not write or any(write["errors"]) or not write["same_on_every_dq"] or
                                  write["bits"] < 2048 or not 0.4 < write["ones"] / write["bits"] < 0.6 or
                                  not write["scan_errors"]):
            misses.append(f"write PRBS7: {write}")
        if case.get("recentre") and not result["pi_moved"].get("skew"):
            misses.append("no DQ moved its common PI code in step 3")
        if max(result["skew_after_ps"]) > SKEW_LIMIT_PS:
            misses.append(f"skew after trim {max(result['skew_after_ps']):.2f} ps")
    return misses


def report(case, result, misses):
    name = case["name"]
    print(f"case {name}: {'pass' if not misses else 'MISS'}")
    if "error" not in result:
        for line in figure_lines(name, result):
            print(line)
        if result.get("align"):
            fields = [f"{word >> 12 & 7}/{word >> 8 & 3}/{word & 31}" for word in result["align"]]
            print(f"{name}.marker_word/delay/slip = {' '.join(fields)}")
        if "train_time_cycles" in result:
            print(f"{name}.train_time_cycles = {result['train_time_cycles']}")
        print(f"{name}.gray_violations = {result['gray_violations']}")
        if result["flag"] is None:
            print(f"{name}.offset_after_mv = {max(result['offset_after_mv']):.3f}")
            print(f"{name}.skew_after_ps = {max(result['skew_after_ps']):.3f}")
            print(f"{name}.data_word_misses = {result['data']['misses']}")
            if "write" in result:
                write = result["write"]
                print(f"{name}.write_prbs7_errors = {sum(write['errors'])} in {write['bits']} bits a DQ, "
                      f"same on every DQ {write['same_on_every_dq']}, read scan errors {write['scan_errors']} "
                      f"at (DQ, slice, PI offset) {tuple(write['scan_point'])}")
            if case.get("recentre"):
                print(f"{name}.recentre_dqs = {result['pi_moved'].get('skew', [])}")
            if "scan" in result:
                scan = result["scan"]
                points = ", ".join(f"({point}) {errors}" for point, errors in scan["errors"].items())
                print(f"{name}.scan = dq {scan['dq']} slice {scan['slice']}, errors at (PI, DAC offset): {points}, "
                      f"codes restored {scan['restored']}")
                print(f"{name}.scan_edges = first errors at PI offsets {scan['edges'].get('left')} and "
                      f"{scan['edges'].get('right')}")
        steps = ", ".join(f"{step} {time_us:.3f}" for time_us, step in result["trace"])
        print(f"{name}.trace = {steps}")
    for miss in misses:
        print(f"{name}: miss: {miss}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=FOLDER, help="run folder (build/logic)")
    parser.add_argument("--workers", type=int, default=2, help="simulations at a time (2)")
    arguments = parser.parse_args()
    folder = arguments.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start = time.time()
    try:
        params_name, params = load_parameters()
    except Exception as error:
        print(f"logic bench: the model can't be loaded: {error}")
        return 1
    print(f"logic bench: model parameters {params_name}")

    case_list = cases(params_name, params, folder)
    for case in case_list:
        largest = max(abs(offset) for row in case["offset_mv"] for offset in row)
        print(f"case {case['name']}: delays {case['delay_ps']} ps, largest extra offset {largest} mV, "
              f"expected flag {case['expect'] or 'none'}")
    print(f"running {len(case_list)} cocotb cases in Icarus, {arguments.workers} at a time")
    results = run_cases(folder, case_list, workers=arguments.workers)

    failures, timeout_flagged = 0, 0
    for case, result in zip(case_list, results):
        misses = judge(case, result)
        report(case, result, misses)
        failures += bool(misses)
        if case["name"] == "offset_beyond_range" and not misses:
            timeout_flagged = 1

    # the late DQ must meet the marker in every word of the frame
    frame_words = {result["align"][0] >> 12 & 7 for case, result in zip(case_list, results)
                   if case["name"].startswith("late_dq") and result.get("align")}
    print(f"late_dq cases: DQ 0 saw the marker in frame words {sorted(frame_words)}")
    if frame_words != set(range(FRAME_WORDS)):
        print(f"late_dq cases: miss: the phases cover {len(frame_words)} of {FRAME_WORDS} frame words")
        failures += 1

    print("running the Icarus reset test with clk_core still")
    try:
        unknowns, _ = reset_test(folder / "reset")
        reset_failed = unknowns != 0
    except RuntimeError as error:
        print(f"reset test: {error}")
        unknowns, reset_failed = -1, True
    print(f"case reset: {'MISS' if reset_failed else 'pass'}")
    failures += reset_failed

    usage = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = sum(item.ru_utime + item.ru_stime for item in usage)
    print(f"failures = {failures}")
    print(f"cases = {len(case_list) + 1}")
    print(f"timeout_flagged = {timeout_flagged}")
    print(f"reset_unknowns = {unknowns}")
    print(f"logic bench: {cpu:.0f} CPU s, {time.time() - start:.0f} s wall")
    return 0 if unknowns >= 0 and all("error" not in r for r in results) else 1


if __name__ == "__main__":
    sys.exit(main())
