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

from logic_tb.codes import DQS, SLICES, TRACE_NAMES, figure_lines  # noqa: E402
from logic_tb.modes import ROWS  # noqa: E402
from logic_tb.params_file import PARAMS_FILE, load_block_parameters  # noqa: E402
from logic_tb.reset import reset_test  # noqa: E402
from logic_tb.runner import run_cases  # noqa: E402

FOLDER = ROOT / "build" / "logic"
OFFSET_LIMIT_MV = 6.0
SKEW_LIMIT_PS = 2.0
TRAINING_LIMIT_US = 20.0
BEYOND_DQ, BEYOND_SLICE = 5, 2
FALL_LAG_PS = 3.0
FRAME_WORDS = 8
LATE_DQ, LATE_DELAY_PS = 6, 4310.0
HALF_FRAME_DELAY_PS = 8312.5
IDLE_CYCLES = 4
SUBSTEP_TIMEOUT = 1500
SCAN_REACH = 8
DEFAULT_LIMITS = (8 << 24) | (11 << 16) | (40 << 8) | 80
SHORT_TRIM_LIMITS = (8 << 24) | (11 << 16) | (1 << 8) | 80
TRAINING_STEPS = [TRACE_NAMES[step] for step in range(1, 7)]


def load_parameters(path=PARAMS_FILE):
    """The tt parameters of the block runs that make model-params wrote. Raises when the file is missing,
    garbled or names no generator."""
    return str(path), load_block_parameters(path)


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
    nominal["turnaround"] = True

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

    # a SKEW flag from a trim limit of one move in step 3, then a start with the default limits
    retry = zero_case("abort_retry", params_name)
    rng = np.random.default_rng(5)
    retry["seed"] = 5
    retry["skew_ps"] = np.round(rng.uniform(-5, 5, (DQS, SLICES)), 2).tolist()
    retry["registers"] = {"0x014": SHORT_TRIM_LIMITS}
    retry["retry"] = {"0x014": DEFAULT_LIMITS}

    # the start comes in write mode and keeps CTRL.write, which must not raise tx_en while training runs
    retry["retry_control"] = (1 << 4) | (1 << 1)
    retry["max_core_cycles"] = 24000

    # a step time-out names its own step
    step_timeout = zero_case("step_timeout", params_name)
    step_timeout["registers"] = {"0x018": (100 << 16) | 512}
    step_timeout["expect"] = "step=OFFSET dq=15 slice=7"

    # Each sub-step keeps its own time-out, so a limit above every sub-step but below the whole training passes
    substeps = zero_case("substep_timeouts", params_name)
    substeps["seed"] = 6
    substeps["registers"] = {"0x018": (SUBSTEP_TIMEOUT << 16) | 512}

    # a pattern that never comes
    silent = zero_case("pattern_never_comes", params_name)
    silent["dram_answers"] = False
    silent["expect"] = "step=PATTERN dq=15 slice=7"
    return [nominal, *randoms, unequal, pi_step, start, recentre, asymmetric, beyond, step_timeout, substeps, silent,
            *late, half_frame, retry]


def mode_misses(result):
    """Misses of the enables against the Modes table, checked in every core cycle of a case."""
    modes = result.get("modes")
    if not modes or not modes.get("cycles"):
        return ["the enables were not checked against the Modes table"]
    if modes["total"]:
        counts = ", ".join(f"{kind} {count}" for kind, count in modes["violations"].items() if count)
        return [f"{modes['total']} core cycles broke the Modes table ({counts}), first: "
                + "; ".join(modes["first"].values())]
    return []


def turnaround_misses(turnaround):
    """Misses of DQ 0's enables in read and write mode after training, and of the two turnarounds."""
    if not turnaround:
        return ["no turnaround from read to write and back was run"]
    misses = []
    for name, mode in (("read", "read"), ("write", "write"), ("read_again", "read")):
        if tuple(turnaround[name]) != ROWS[mode]:
            misses.append(f"enables in {name.replace('_', ' ')} mode {tuple(turnaround[name])}, not the {mode} row "
                          f"{ROWS[mode]}")
    for change in ("read>write", "write>read"):
        if change not in turnaround["turnarounds"]:
            misses.append(f"turnaround {change} not seen: {turnaround['turnarounds']}")
    return misses


def retry_misses(result):
    """Misses of a retry after a flag: the first flag SKEW, the retry from step 1 with codes at their reset
    values, and every common PI code back at 0 before step 2."""
    retry = result.get("retry")
    if not retry:
        return ["no retry was started"]
    misses = []
    if not (retry.get("flag") or "").startswith("step=SKEW"):
        misses.append(f"first flag {retry.get('flag')} where step=SKEW was expected")
    names = [step for _, step in result["trace"][retry.get("trace_index", len(result["trace"])):]]
    steps = [name for index, name in enumerate(names) if index == 0 or name != names[index - 1]]
    if steps[:len(TRAINING_STEPS)] != TRAINING_STEPS:
        misses.append(f"the retry ran {steps}, not steps 1 to 6 from step 1")
    codes = retry.get("step1_codes")
    if not codes or any(c["dac"] != [0] * SLICES or c["trim"] != [32] * SLICES for c in codes):
        misses.append(f"DAC codes not 0 or trims not 32 at the retry's first core cycle of step 1: {codes}")
    codes = retry.get("before_step2_codes")
    if not codes or any(c["pi"] != [16 * n for n in range(SLICES)] for c in codes):
        misses.append(f"common PI codes not back at 0 before the retry's step 2: {codes}")
    mode = "write" if retry.get("control", 0) & (1 << 4) else "read"
    for moment in ("start", "end"):
        if tuple(retry.get(f"{moment}_enables") or ()) != ROWS[mode]:
            misses.append(f"enables {retry.get(f'{moment}_enables')} at the retry's {moment}, not the {mode} row "
                          f"{ROWS[mode]}")
    return misses


def scan_misses(scan):
    """Misses of the eye scan of one slice within +-SCAN_REACH PI codes."""
    if not scan:
        return ["the eye scan did not run"]
    misses = []
    if scan["errors"].get("0,0", 1):
        misses.append(f"{scan['errors'].get('0,0')} errors at the trained codes")
    refusal = scan.get("refusal", {})
    if not all(refusal.get(name) for name in ("pslverr", "fields_kept", "result_kept", "codes_still",
                                              "rd_valid_kept")):
        misses.append(f"a scan point at PI offset {refusal.get('pi_offset')} was not refused: {refusal}")
    if not scan.get("refused_while_running"):
        misses.append("a scan point asked for while another ran was not refused with pslverr")
    if scan["valid_while_moved"] or scan["points_without_low"] or not scan["valid_after"]:
        misses.append(f"rd_valid high in {scan['valid_while_moved']} core cycles with moved codes, never low "
                      f"during points {scan['points_without_low']}, high after the scan {scan['valid_after']}")
    if not scan["restored"]:
        misses.append("the scanned slice's codes did not come back")
    if any(any(counts) for counts in scan["other_slices"].values()):
        misses.append(f"slices left at their codes counted errors: {scan['other_slices']}")
    for offset in scan["outside"]:
        if not scan["errors"].get(f"{offset},0"):
            misses.append(f"no error at PI offset {offset:+d}, which lies outside the model's eye")
    offsets = [int(key.split(",")[0]) for key in scan["errors"]] + list(scan["edges"].values())
    if any(abs(offset) > SCAN_REACH for offset in offsets):
        misses.append(f"the scan went beyond +-{SCAN_REACH} PI codes: {offsets}")
    return misses


def judge(case, result):
    """The misses of one case, empty when it passed."""
    if "error" in result:
        return [result["error"]]
    misses = mode_misses(result)
    if result["flag"] != case["expect"]:
        misses.append(f"flag {result['flag']} where {case['expect'] or 'none'} was expected")
    if result["gray_violations"]:
        misses.append(f"{result['gray_violations']} core cycles changed a PI code by more than one Gray bit")
    if not result["register_codes_match"]:
        misses.append("CODES registers differ from the code outputs")
    if result["flag"] is not None and (result.get("modes") or {}).get("last") != "read":
        misses.append(f"mode {(result.get('modes') or {}).get('last')} after the flag, not read")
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
        if case.get("scan"):
            misses += [f"eye scan: {miss}" for miss in scan_misses(result.get("scan"))]
        if case.get("turnaround"):
            misses += turnaround_misses(result.get("turnaround"))
        write = result.get("write")
        if case.get("write") and (not write or any(write["errors"]) or not write["same_on_every_dq"] or
                                  write["bits"] < 2048 or not 0.4 < write["ones"] / write["bits"] < 0.6 or
                                  abs(write["scan_point"][2]) > SCAN_REACH or
                                  (write["scan_model_errors"] and not write["scan_errors"])):
            misses.append(f"write PRBS7: {write}")
        if case.get("recentre") and not result["pi_moved"].get("skew"):
            misses.append("no DQ moved its common PI code in step 3")
        if max(result["skew_after_ps"]) > SKEW_LIMIT_PS:
            misses.append(f"skew after trim {max(result['skew_after_ps']):.2f} ps")
    if case.get("retry") is not None:
        misses += retry_misses(result)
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
        modes = result.get("modes")
        if modes:
            changes = " ".join(f"{mode}@{cycle}" for cycle, mode in modes["changes"][:24])
            print(f"{name}.mode_violations = {modes['total']} in {modes['cycles']} core cycles")
            print(f"{name}.mode_changes = {changes}")
        if "retry" in result:
            retry = result["retry"]
            print(f"{name}.first_flag = {retry.get('flag')}")
            print(f"{name}.retry_start_us = {retry.get('start_us', float('nan')):.3f}, first core cycle of step 1 "
                  f"at {retry.get('step1_us')} us, CTRL {retry.get('control', 0):#04x} with the start bit")
            print(f"{name}.retry_enables = (odt_en, tx_en, cal_en) of DQ 0 {retry.get('start_enables')} before the "
                  f"start, {retry.get('end_enables')} after the retry")
        if result["flag"] is None:
            print(f"{name}.offset_after_mv = {max(result['offset_after_mv']):.3f}")
            print(f"{name}.skew_after_ps = {max(result['skew_after_ps']):.3f}")
            print(f"{name}.data_word_misses = {result['data']['misses']}")
            if "write" in result:
                write = result["write"]
                print(f"{name}.write_prbs7_errors = {sum(write['errors'])} in {write['bits']} bits a DQ, "
                      f"same on every DQ {write['same_on_every_dq']}, read scan errors {write['scan_errors']} "
                      f"(noiseless model {write['scan_model_errors']}) at (DQ, slice, PI offset) "
                      f"{tuple(write['scan_point'])}")
            if case.get("recentre"):
                print(f"{name}.recentre_dqs = {result['pi_moved'].get('skew', [])}")
            if "turnaround" in result:
                turn = result["turnaround"]
                print(f"{name}.enables = (odt_en, tx_en, cal_en) of DQ 0: read {tuple(turn['read'])}, write "
                      f"{tuple(turn['write'])}, read again {tuple(turn['read_again'])}; turnarounds "
                      f"{', '.join(turn['turnarounds'])}")
            if "scan" in result:
                scan = result["scan"]
                points = ", ".join(f"({point}) {errors}" for point, errors in scan["errors"].items())
                print(f"{name}.scan = dq {scan['dq']} slice {scan['slice']}, errors at (PI, DAC offset): {points}, "
                      f"codes restored {scan['restored']}")
                print(f"{name}.scan_edges = first errors at PI offsets {scan['edges'].get('left')} and "
                      f"{scan['edges'].get('right')} (none where the eye is wider than +-{SCAN_REACH})")
                model = ", ".join(f"{int(offset):+d} {count}" for offset, count in scan["model_errors"].items())
                print(f"{name}.scan_model_errors = {model} (noiseless model, 128 decisions)")
                refusal = scan["refusal"]
                print(f"{name}.scan_refusal = PI offset {refusal['pi_offset']:+d}: pslverr {refusal['pslverr']}, "
                      f"fields kept {refusal['fields_kept']}, no point started "
                      f"{refusal['codes_still'] and refusal['result_kept']}")
                moved_at = " ".join(scan.get("valid_while_moved_at", [])) or "none"
                print(f"{name}.scan_rd_valid = high in {scan['valid_while_moved']} core cycles with moved codes "
                      f"(point+core cycles after its write: {moved_at}), points without a low rd_valid "
                      f"{scan['points_without_low'] or 'none'}, high after the scan {scan['valid_after']}")
        steps = ", ".join(f"{step} {time_us:.3f}" for time_us, step in result["trace"])
        print(f"{name}.trace = {steps}")
    for miss in misses:
        print(f"{name}: miss: {miss}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=FOLDER, help="run folder (build/logic)")
    parser.add_argument("--workers", type=int, default=1,
                        help="simulations at a time (1); a second halves the wall time but adds its own start and "
                             "model compilation")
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
