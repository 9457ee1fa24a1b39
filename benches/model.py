#!/usr/bin/env python3
"""Link model bench"""

import csv
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from almeye import mismatch, ngspice  # noqa: E402
from model import blocks, estimate  # noqa: E402
from model.link import JITTER, NOISE, Codes, Link  # noqa: E402
from model.params import ParameterError, SLICES  # noqa: E402

DQS = 8
BER_TARGET = 1e-12
SEED = 1


class ModelBenchError(RuntimeError):
    pass


def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def block_figures(params):
    """The block-run figures that the model rests on."""
    report("model_low_mv", params.low * 1e3)
    report("model_high_mv", params.high * 1e3)
    report("model_reference_mv", params.reference * 1e3)
    report("model_cal_tau_ns", params.cal_tau * 1e9)
    report("model_cal_level_mv", params.cal_level * 1e3)
    for n in range(SLICES):
        report(f"model_offset{n}_mv", params.offset[n] * 1e3)
        report(f"model_dac_range{n}_mv", min(params.dac[n, 31], -params.dac[n, 63]) * 1e3)
        report(f"model_aperture{n}_ps", params.aperture[n] * 1e12)
        report(f"model_trim_span{n}_ps", min(-params.trim[n, 0], params.trim[n, 63]) * 1e12)
    steps = np.diff(np.unwrap(params.pi / blocks.CYCLE * 2 * np.pi, axis=1), axis=1) / (2 * np.pi) * blocks.CYCLE
    report("model_pi_step_max_ps", float(steps.max()) * 1e12)
    report("model_pi_step_min_ps", float(steps.min()) * 1e12)


def trained_codes(result):
    codes = result.get("codes")
    if not isinstance(codes, list) or len(codes) != DQS:
        raise ModelBenchError(f"training returned {len(codes) if isinstance(codes, list) else 'no'} code sets, "
                              f"not {DQS}")
    found = []
    for dq, entry in enumerate(codes):
        try:
            found.append(Codes(pi=[int(c) for c in entry["pi"]], trim=[int(c) for c in entry["trim"]],
                               dac=[int(c) for c in entry["dac"]]))
        except (KeyError, TypeError, ValueError) as error:
            raise ModelBenchError(f"training returned unreadable codes for DQ {dq}: {error}") from None
        print(f"model: dq {dq} pi {found[-1].pi} trim {found[-1].trim} dac {found[-1].dac} "
              f"drv {entry.get('drv')}", flush=True)
    return found


def eye_figures(params, codes):
    """The eye and the error estimate of the worst DQ at its trained codes."""
    heights, widths, rates, sigmas, bathtubs = [], [], [], [], []
    for dq in range(DQS):
        link = Link(params, seed=1)
        height, width = link.eye(codes[dq])
        rate, sigma = estimate.error_rate(link, codes[dq])
        bathtub, _ = estimate.bathtub_width(link, codes[dq], BER_TARGET)
        print(f"model: dq {dq} eye {height:.1f} mV, {width:.3f} UI, error rate estimate {rate:.3g}, smallest "
              f"margin {sigma:.1f} sigma, bathtub {bathtub:.3f} UI at {BER_TARGET:g}", flush=True)
        heights.append(height)
        widths.append(width)
        rates.append(rate)
        sigmas.append(sigma)
        bathtubs.append(bathtub)
    return min(heights), min(widths), max(rates), min(sigmas), min(bathtubs)


def main():
    started = ngspice.process_cpu()
    corner = ngspice.corner_name()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/model" / corner)
    folder.mkdir(parents=True, exist_ok=True)
    print(f"model: corner {corner}, runs in {folder}", flush=True)
    print(f"model: {mismatch.describe(SEED)} in every block run", flush=True)

    # block runs and parameters
    params, cpu = blocks.parameters(folder, corner, seed=SEED)
    path = folder / "params.json"
    drawn = params.notes.get("drawn", {})
    print(f"model: parameters written to {path}; {sum(drawn.values())} transistors drawn over {len(drawn)} block runs",
          flush=True)
    block_figures(params)
    report("model_block_cpu_seconds", cpu, 4)

    # eye at mid-scale codes before training, for reference
    spread = Codes(pi=[0, 16, 32, 48], trim=[32] * SLICES, dac=[0] * SLICES)
    height, width = Link(params).eye(spread)
    print(f"model: untrained eye {height:.1f} mV, {width:.3f} UI at the mean threshold of mid-scale DACs", flush=True)

    # train all eight DQ on the model
    try:
        from logic_tb.train import CODE_COLUMNS, train
    except ImportError as error:
        raise ModelBenchError(f"training can't run, logic_tb.train is not importable: {error}") from None
    print("model: training the byte logic on the model", flush=True)
    result = train(path, folder / "train", seed=1, code_trace=True)
    for instant, step in result.get("trace", []):
        print(f"model: {instant:8.3f} us {step}", flush=True)

    # write every DQ's codes through training, flagged or not
    trace_path = folder / "training_trace.csv"
    with trace_path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CODE_COLUMNS)
        writer.writerows(result["code_trace"])
    print(f"model: {len(result['code_trace'])} rows of codes during training written to {trace_path}", flush=True)

    flag = result.get("flag")
    print(f"model: training ended with flag {flag}" if flag else "model: training ended with no flag", flush=True)
    codes = trained_codes(result)

    # End with exit code 0 and no training_us after a flag, so that the row fails for want of a value. A non-zero
    # exit would mark the run as broken and not the circuit as failing, and a flagged training's codes give no eye.
    if flag:
        print("model: no eye and no training time are taken on the codes of a flagged training", flush=True)
        report("cpu_seconds", ngspice.process_cpu() - started)
        return

    # eye and error estimate at the trained codes
    height, width, rate, sigma, bathtub = eye_figures(params, codes)
    report("model_eye_height_mv", height)
    report("model_eye_width_ui", width)
    print(f"model: error rates are estimates from the model with {NOISE * 1e3:g} mV rms noise at the slicer "
          f"input and {JITTER * 1e12:g} ps rms random jitter", flush=True)
    report("model_ber_estimate", rate)
    report("model_margin_sigma", sigma)
    report("model_bathtub_ui", bathtub)
    training = result.get("training_us")
    if training is None or not np.isfinite(float(training)):
        raise ModelBenchError(f"training ended with no flag and no training time: {training!r}")
    report("training_us", float(training))
    report("cpu_seconds", ngspice.process_cpu() - started)


if __name__ == "__main__":
    try:
        main()
    except (ModelBenchError, blocks.BlockError, mismatch.MismatchError, ngspice.SimulationError, ParameterError,
            ValueError, RuntimeError, OSError) as error:
        sys.exit(f"model: {ngspice.corner_name()}: {error}")
