#!/usr/bin/env python3
"""Interpolator phase error under mismatch"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from almeye import mismatch, ngspice  # noqa: E402
from model import blocks  # noqa: E402
from model.params import CODES, CYCLE, SLICES, TRIM_MID  # noqa: E402

SECTOR = 8
STRIDE = 4
FIRST = 2
BUDGET_PS = 0.3

# Holds at every fourth code, so each chain passes all eight boundary codes and all eight mid-sector codes.
# Chain n starts at code 16 n as slice n does in the model's runs.
HOLDS = CODES // STRIDE


def chains():
    return [blocks.Chain(n, [STRIDE * k + 16 * n for k in range(HOLDS + 1)], [TRIM_MID] * HOLDS)
            for n in range(SLICES)]


def by_code(chain, values):
    table = np.full(CODES, np.nan)
    table[chain.codes] = values
    return table


def wrapped(values):
    return (np.asarray(values) + CYCLE / 2) % CYCLE - CYCLE / 2


def changes(errors, offset, span=SECTOR):
    """Change of phase error from each code c with c mod span == offset to c + span, around the whole cycle."""
    codes = np.arange(offset, CODES, span)
    return wrapped(errors[:, (codes + span) % CODES] - errors[:, codes]).ravel()


def clock_run(runner, name):
    found = runner.clock_run(name, chains(), FIRST)
    edges = np.array([by_code(chain, edge) for chain, (edge, _) in zip(chains(), found)])
    delays = np.array([by_code(chain, delay) for chain, (_, delay) in zip(chains(), found)])
    return edges, edges + delays


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=int, nargs="+", default=[1, 2])
    parser.add_argument("--folder", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build") / "pi_mismatch")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    corner = ngspice.corner_name()
    folder = arguments.folder / corner
    print(f"pi_mismatch: corner {corner}, {SLICES} chains a run, codes every {STRIDE}, "
          f"seeds {arguments.seeds}, {arguments.jobs} runs at a time, in {folder}", flush=True)
    started = blocks.children_cpu()

    # run the nominal deck and one deck a seed
    runners = {seed: blocks.Runner(folder / ("nominal" if seed is None else f"seed{seed}"), corner, seed)
               for seed in [None, *arguments.seeds]}
    for seed in arguments.seeds:
        print(f"pi_mismatch: {mismatch.describe(seed)}", flush=True)
    with ThreadPoolExecutor(arguments.jobs) as pool:
        futures = {seed: pool.submit(clock_run, runner, f"pi_codes_{'nominal' if seed is None else f'seed{seed}'}")
                   for seed, runner in runners.items()}
        try:
            results = {seed: future.result() for seed, future in futures.items()}
        except (blocks.BlockError, ngspice.SimulationError) as error:
            sys.exit(f"pi_mismatch: {error}")
    for seed in arguments.seeds:
        drawn = next(iter(runners[seed].drawn.values()), 0)
        print(f"pi_mismatch: seed {seed}, {drawn} transistors drawn", flush=True)

    # phase error of every draw, interpolator output and slicer clock
    nominal_pi, nominal_clock = results[None]
    pi_errors = np.concatenate([wrapped(results[seed][0] - nominal_pi) for seed in arguments.seeds])
    clock_errors = np.concatenate([wrapped(results[seed][1] - nominal_clock) for seed in arguments.seeds])
    cpu = blocks.children_cpu() - started
    if not (np.all(np.isfinite(pi_errors[:, ::STRIDE])) and np.all(np.isfinite(clock_errors[:, ::STRIDE]))):
        sys.exit("pi_mismatch: a held code has no phase reading")

    # report
    figures = {}
    for name, errors in (("pi", pi_errors), ("clock", clock_errors)):
        middle, boundary = changes(errors, SECTOR // 2), changes(errors, 0)
        figures[f"{name}_mid_sigma_ps"] = float(np.sqrt(np.mean(middle ** 2)) * 1e12)
        figures[f"{name}_mid_max_ps"] = float(np.max(np.abs(middle)) * 1e12)
        figures[f"{name}_boundary_sigma_ps"] = float(np.sqrt(np.mean(boundary ** 2)) * 1e12)
        figures[f"{name}_boundary_max_ps"] = float(np.max(np.abs(boundary)) * 1e12)
        half_sector = changes(errors, 0, STRIDE)
        figures[f"{name}_half_sector_sigma_ps"] = float(np.sqrt(np.mean(half_sector ** 2)) * 1e12)
        figures[f"{name}_half_sector_max_ps"] = float(np.max(np.abs(half_sector)) * 1e12)
        figures[f"{name}_error_sigma_ps"] = float(np.sqrt(np.nanmean(errors ** 2)) * 1e12)
    print(f"pi_mismatch: {len(pi_errors)} interpolator draws, changes over {SECTOR} codes (half_sector over "
          f"{STRIDE}) as rms about zero, budget {BUDGET_PS} ps over {SECTOR} codes", flush=True)
    rows = ["code " + " ".join(f"{code:5d}" for code in range(0, CODES, STRIDE))]
    for index, errors in enumerate(pi_errors):
        seed, chain = arguments.seeds[index // SLICES], index % SLICES
        rows.append(f"s{seed}c{chain} " + " ".join(f"{value * 1e12:+5.2f}" for value in errors[::STRIDE]))
    print("pi_mismatch: interpolator phase error in ps by code\n" + "\n".join(rows), flush=True)
    figures["cpu_seconds"] = cpu
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")


if __name__ == "__main__":
    main()
