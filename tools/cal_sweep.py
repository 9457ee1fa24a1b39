#!/usr/bin/env python3
"""Calibration code sweep"""

import argparse
import hashlib
import json
import math
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.params import dac_signed  # noqa: E402

RESULTS = ROOT / "build" / "cal_sweep"
TABLE = ROOT / "doc" / "cal_sweep.md"
CORNERS = ["tt", "ss", "ff"]
SEEDS = list(range(1, 9))
SLICES = 4
CODES = 64
FORMAT = 1
UI_PS = 62.5
CYCLE_PS = 4 * UI_PS

# DAC raw codes by signed value, -31 up to -0, then +0 up to +31
DAC_ORDER = [32 + magnitude for magnitude in range(31, 0, -1)] + [32, 0] + list(range(1, 32))
TRIM_ORDER = list(range(CODES))

# sweep searches
SWEEP_INSTANT_FIRST = 0.375e-12
SWEEP_INSTANT_RESOLUTION = 0.1875e-12
# The DAC's starts missed by up to 4 mV where the model's table left out the slice's own mismatch, so the
# threshold searches start with 2 mV
SWEEP_OFFSET_FIRST = 2e-3
SWEEP_OFFSET_RESOLUTION = 0.125e-3
CODES_PER_DECK = 8
RETRIES = 2

# Cycles without a counted decision after each code change, by search kind. The DAC decks get one, because a DAC
# code that changed 50 ps before its first decision moved its threshold by up to 2.6 mV with the deck's grouping.
# The trim's instants moved by under 0.2 ps, so the trim decks get none.
CODE_SETTLE = {"offset": 1, "instant": 0}

# largest distance of a trained code from the best
BEST_DISTANCE = 1

FAILURE_KINDS = ("run", "no decision", "off best")

# a slice record's figures by sweep
SWEEP_FIGURES = {"dac": ("threshold_mv",), "trim": ("instant_ps", "rise_ps", "fall_ps", "clock_ps")}


class SweepError(RuntimeError):
    pass


def dac_label(raw):
    return f"{'-' if raw & 0x20 else '+'}{raw & 0x1F}"


# name the tree
def git(*arguments):
    done = subprocess.run(["git", "-C", str(ROOT), *arguments], capture_output=True)
    if done.returncode != 0:
        raise SweepError(f"git {' '.join(arguments)} failed, so the tree can't be named: "
                         f"{done.stderr.decode(errors='replace').strip()}")
    return done.stdout


def tree_state():
    """The commit, whether the tree has changes, and a digest of the commit and every change. Documents are
    left out, so that the table and the notes can be written from the results without changing their tree."""
    commit = git("rev-parse", "HEAD").decode().strip()
    exclude = ":(exclude)doc"
    status = git("status", "--porcelain", "--untracked-files=all", "--", ".", exclude).decode()
    digest = hashlib.sha256(commit.encode())
    digest.update(git("diff", "HEAD", "--binary", "--", ".", exclude))
    for line in sorted(status.splitlines()):
        if line.startswith("??"):
            path = ROOT / line[3:].strip('"')
            digest.update(line.encode())
            digest.update(path.read_bytes() if path.is_file() else b"")
    return {"commit": commit, "changed": bool(status.strip()), "digest": digest.hexdigest()}


def result_path(corner, seed, results=RESULTS):
    return Path(results) / corner / f"seed{seed}" / "result.json"


# run one corner
def run_corner(corner, seeds, jobs, command):
    """Train the seeds on their draws, then sweep every slice's DAC and trim codes on transistors, and write
    one result a seed, failures included."""
    os.environ["CORNER"] = corner
    os.environ.pop("SIGNOFF_CORNER", None)
    os.environ["MISMATCH_JOBS"] = str(jobs)
    os.environ["MODEL_JOBS"] = str(jobs)
    sys.path[:0] = [str(ROOT / "benches")]
    import mismatch as bench
    from almeye import ngspice

    started = time.time()
    cpu_start = ngspice.process_cpu()
    tree = tree_state()
    folder = RESULTS / corner
    for seed in seeds:
        result_path(corner, seed).unlink(missing_ok=True)
    folder.mkdir(parents=True, exist_ok=True)
    print(f"cal_sweep: corner {corner}, seeds {seeds}, runs in {folder}, {jobs} at a time", flush=True)
    sweep = CornerSweep(bench, ngspice, corner, seeds, jobs, folder)
    results = sweep.run()

    # write every seed's result
    cpu = ngspice.process_cpu() - cpu_start
    wall = time.time() - started
    for seed in seeds:
        result = results[seed] | {
            "format": FORMAT, "corner": corner, "seed": seed, "tree": tree, "command": command,
            "settings": settings(bench), "trained_with": seeds,
            "invocation": {"seeds": seeds, "cpu_seconds": cpu, "wall_seconds": wall, "jobs": jobs}}
        path = result_path(corner, seed)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(result, indent=1, allow_nan=False) + "\n")
        failures = len(result["failures"])
        print(f"cal_sweep: {corner} seed {seed}: result written to {path}, {failures} failures", flush=True)
    print(f"cal_sweep: {corner}: {cpu:.0f} CPU s, {wall:.0f} s wall", flush=True)
    return results


def settings(bench):
    return {"instant_steps_ps": [step * 1e12 for step in sweep_steps(bench, "instant", 0)],
            "offset_steps_mv": [step * 1e3 for step in sweep_steps(bench, "offset", 0)],
            "anchor_instant_steps_ps": [step * 1e12 for step in
                                        bench.search_steps(bench.INSTANT_FIRST_STEP, bench.INSTANT_RESOLUTION)],
            "chain_max_step_ps": bench.MAX_STEP["chain"] * 1e12, "offset_max_step_ps": bench.MAX_STEP["offset"] * 1e12,
            "codes_per_deck": CODES_PER_DECK, "retries": RETRIES,
            "dac_settle_cycles": CODE_SETTLE["offset"], "trim_settle_cycles": CODE_SETTLE["instant"]}


def sweep_steps(bench, kind, widen):
    if kind == "instant":
        return bench.search_steps(SWEEP_INSTANT_FIRST * 2 ** widen, SWEEP_INSTANT_RESOLUTION)
    return bench.search_steps(SWEEP_OFFSET_FIRST * 2 ** widen, SWEEP_OFFSET_RESOLUTION)


def failure(kind, detail, n=None, sweep=None, code=None):
    return {"kind": kind, "slice": n, "sweep": sweep, "code": code, "detail": str(detail)}


def entry_figures(sweep, entry):
    """A swept code's figures in mV or ps, keyed as in a slice's record."""
    if sweep == "dac":
        return {"threshold_mv": entry["threshold"] * 1e3}
    rise, fall = entry["instant"]["rise"], entry["instant"]["fall"]
    return {"instant_ps": (rise + fall) / 2 * 1e12, "rise_ps": rise * 1e12, "fall_ps": fall * 1e12,
            "clock_ps": entry["clock"] * 1e12}


def trim_name(code):
    return f"trim{code:02d}"


def dac_name(raw):
    return f"dac{raw:02d}"


class CornerSweep:
    def __init__(self, bench, ngspice, corner, seeds, jobs, folder):
        self.bench = bench
        self.ngspice = ngspice
        self.corner = corner
        self.seeds = list(seeds)
        self.jobs = jobs
        self.folder = folder
        self.errors = (bench.MismatchBenchError, bench.blocks.BlockError, ngspice.SimulationError,
                       bench.mismatch.MismatchError, ValueError, RuntimeError, OSError)

    def empty(self, detail):
        return {"failures": [failure("run", detail)], "codes": None, "dq": None, "slices": None, "anchors": None}

    def run(self):
        bench = self.bench

        # draw and train, or fail every seed
        try:
            _, params, paths = bench.draws(self.folder, self.corner, self.seeds)
            dq_of, files = bench.seed_layout(self.seeds, paths)
            print(f"cal_sweep: training the byte logic with {bench.layout_text(dq_of)}", flush=True)
            from logic_tb.train import train

            codes = bench.unflagged_codes(train(files, self.folder / "train", seed=1), dq_of)
        except self.errors as error:
            print(f"cal_sweep: {self.corner}: no training, so no sweep: {error}", flush=True)
            return {seed: self.empty(f"block runs or training: {error}") for seed in self.seeds}
        for seed in self.seeds:
            print(f"cal_sweep: seed {seed} on dq {dq_of[seed]}: pi {codes[seed].pi} trim {codes[seed].trim} "
                  f"dac {[dac_signed(code) for code in codes[seed].dac]}", flush=True)

        self.runner = bench.Bench(self.folder / "transistors", self.corner)
        self.params = params
        self.codes = codes
        results = {seed: {"failures": [], "dq": dq_of[seed], "codes": {
            "pi": list(codes[seed].pi), "trim": list(codes[seed].trim), "dac": list(codes[seed].dac)},
            "slices": None, "anchors": None} for seed in self.seeds}

        # measure the CTLE transfers and the anchors
        with ThreadPoolExecutor(self.jobs) as pool:
            transfers = {seed: pool.submit(self.runner.transfer, seed) for seed in self.seeds}
            self.transfers = {}
            for seed, job in transfers.items():
                try:
                    self.transfers[seed] = job.result()
                except self.errors as error:
                    results[seed]["failures"].append(failure("run", f"transfer_seed{seed}: {error}"))
            anchors = {seed: (pool.submit(self.trim_anchors, seed), pool.submit(self.dac_anchors, seed))
                       for seed in self.transfers}
            self.anchors = {}
            for seed, (trim_job, dac_job) in anchors.items():
                try:
                    self.anchors[seed] = {"trim": trim_job.result(), "dac": dac_job.result()}
                except self.errors as error:
                    results[seed]["failures"].append(failure("run", f"anchors: {error}"))
        swept = [seed for seed in self.seeds if seed in self.anchors]
        print(f"cal_sweep: anchors done, sweeping seeds {swept}", flush=True)

        # sweep every code
        found = self.sweep_codes({(seed, kind): TRIM_ORDER if kind == "instant" else DAC_ORDER
                                  for seed in swept for kind in ("instant", "offset")})
        for seed in swept:
            results[seed]["anchors"] = self.anchor_record(seed)
            results[seed]["slices"], failures = self.slice_records(seed, found[seed])
            results[seed]["failures"] += failures
        return results

    def sweep_codes(self, orders):
        """Sweep the codes of {(seed, kind): codes in order} in decks of CODES_PER_DECK, then widen the codes
        without a decision. Returns {seed: {kind: {(slice, code): entry}}}."""
        found = {seed: {"instant": {}, "offset": {}} for seed, _ in orders}
        pending = {key: (order, {}) for key, order in orders.items()}
        for widen in range(RETRIES + 1):
            jobs = []
            for (seed, kind), (order, starts) in pending.items():
                for first in range(0, len(order), CODES_PER_DECK):
                    group = order[first:first + CODES_PER_DECK]
                    jobs.append((seed, kind, group, starts, widen, first // CODES_PER_DECK))
            if not jobs:
                break
            print(f"cal_sweep: {len(jobs)} sweep decks{f' with every step times {2 ** widen}' if widen else ''}",
                  flush=True)
            with ThreadPoolExecutor(self.jobs) as pool:
                done = [(job, pool.submit(self.sweep_deck, *job)) for job in jobs]
                retry = {}
                for (seed, kind, group, starts, _, _), future in done:
                    for (n, code), entry in future.result().items():
                        if widen and (n, code) not in starts:
                            continue
                        if entry.get("retry") and widen < RETRIES:
                            again_order, again_starts = retry.setdefault((seed, kind), ([], {}))
                            if code not in again_order:
                                again_order.append(code)
                            again_starts[(n, code)] = entry["start"]
                            found[seed][kind].pop((n, code), None)
                        else:
                            found[seed][kind][(n, code)] = entry
                        if "failure" in entry:
                            again = " and runs again" if entry.get("retry") and widen < RETRIES else ""
                            print(f"cal_sweep: seed {seed} slice {n} {'trim' if kind == 'instant' else 'dac'} "
                                  f"code {code} has no decision{again}: {entry['failure']['detail']}", flush=True)
            for key, (order, _) in retry.items():
                order.sort(key=orders[key].index)
            pending = retry
        return found

    # anchor decks
    def trim_anchors(self, seed):
        """A chain deck at the trained codes and with the trim at 0 and 63, each search at the mismatch bench's
        first step. The misses of the draw's model at these three codes correct every sweep search's start."""
        bench = self.bench
        params, codes = self.params[seed], self.codes[seed]
        clock = bench.clock_estimates(params, codes)
        starts = bench.instant_guesses(params)
        guesses = {}
        for name, trims in (("after", codes.trim), ("low", [0] * SLICES), ("high", [CODES - 1] * SLICES)):
            guesses[name] = [{variable: starts[n][variable] + params.trim[n, trims[n]] - params.trim[n, codes.trim[n]]
                              for variable in ("rise", "fall")} for n in range(SLICES)]

        def make(widen):
            steps = bench.search_steps(bench.INSTANT_FIRST_STEP * 2 ** widen, bench.INSTANT_RESOLUTION)
            rows = [("after", "instant", steps, codes.dac, codes.trim),
                    ("low", "instant", steps, codes.dac, [0] * SLICES),
                    ("high", "instant", steps, codes.dac, [CODES - 1] * SLICES)]
            return bench.Deck(seed, "chain", list(codes.pi), list(clock), rows, guesses)

        def read(waves, deck):
            figures = bench.read_chain(waves, deck, self.runner.vdd, self.runner.vddq)
            return figures, self.finals(waves, deck)

        figures, finals = bench.measured(self.runner, make, read, f"anchors_chain_seed{seed}")
        misses = {(n, name): {variable: finals[(n, name)][variable] - guesses[name][n][variable]
                              for variable in ("rise", "fall")} for n in range(SLICES) for name in guesses}
        return {"figures": figures, "misses": misses, "clock": clock,
                "codes": {"after": list(codes.trim), "low": [0] * SLICES, "high": [CODES - 1] * SLICES}}

    def dac_anchors(self, seed):
        """The mismatch bench's offset deck with the sweep's settle cycle: thresholds at the trained codes and at
        DAC codes +31 and -31."""
        bench = self.bench
        params, codes, transfer = self.params[seed], self.codes[seed], self.transfers[seed]
        guesses = bench.offset_guesses(params, codes, transfer)

        def make(widen):
            return bench.offset_deck(seed, codes, guesses, False, widen, code_settle=CODE_SETTLE["offset"])

        def read(waves, deck):
            return bench.read_offsets(waves, deck, transfer, self.runner.vdd), self.finals(waves, deck)

        figures, finals = bench.measured(self.runner, make, read, f"anchors_offsets_seed{seed}")
        misses = {(n, name): finals[(n, name)] - guesses[name][n] for n in range(SLICES)
                  for name in ("after", "top", "bottom")}
        return {"figures": figures, "misses": misses, "clock": bench.offset_deck(seed, codes, guesses).clock,
                "codes": {"after": list(codes.dac), "top": [31] * SLICES, "bottom": [63] * SLICES}}

    def finals(self, waves, deck, slices=range(SLICES), segments=None):
        """Every search's value after its last step, by slice and segment."""
        found = {}
        for n in slices:
            for segment in segments or deck.segments:
                if segment.kind == "instant":
                    found[(n, segment.name)] = {
                        variable: self.bench.settled_value(waves, f"{variable}{n}_{segment.name}", deck, n,
                                                           segment) * 1e-9 for variable in ("rise", "fall")}
                else:
                    found[(n, segment.name)] = self.bench.settled_value(waves, f"level{n}_{segment.name}", deck,
                                                                        n, segment)
        return found

    # sweep decks
    def start(self, seed, kind, n, code):
        """Where a sweep search starts: the draw's model at the code, corrected by its misses at the anchors,
        interpolated along the codes. Instants are against the trained code's clock estimate."""
        bench, params, codes = self.bench, self.params[seed], self.codes[seed]
        anchors = self.anchors[seed]
        if kind == "instant":
            trained = codes.trim[n]
            points = sorted({0: "low", trained: "after", CODES - 1: "high"}.items())
            model = bench.instant_guesses(params)[n]
            found = {}
            for variable in ("rise", "fall"):
                misses = [anchors["trim"]["misses"][(n, name)][variable] for _, name in points]
                miss = float(np.interp(code, [position for position, _ in points], misses))
                found[variable] = model[variable] + params.trim[n, code] - params.trim[n, trained] + miss
            return found
        transfer = self.transfers[seed]
        trained = DAC_ORDER.index(codes.dac[n])
        points = sorted({0: "bottom", trained: "after", CODES - 1: "top"}.items())
        misses = [anchors["dac"]["misses"][(n, name)] for _, name in points]
        miss = float(np.interp(DAC_ORDER.index(code), [position for position, _ in points], misses))
        return transfer.level(params.offset[n] + params.dac[n, code] - params.reference) + miss

    def sweep_deck(self, seed, kind, group, starts, widen, index):
        """One deck of a seed's codes: for every code a segment in which all four slices search at it. Returns
        {(slice, code): entry}, where an entry holds a figure, or a failure, with retry set where wider steps
        may find a decision."""
        bench, codes = self.bench, self.codes[seed]
        steps = sweep_steps(bench, kind, widen)
        clock = self.anchors[seed]["trim"]["clock"]
        guesses, rows = {}, []
        for code in group:
            if kind == "instant":
                name = trim_name(code)
                rows.append((name, "instant", steps, codes.dac, [code] * SLICES))
            else:
                name = dac_name(code)
                rows.append((name, "offset", steps, [code] * SLICES, codes.trim))
            guesses[name] = [starts[(n, code)] if (n, code) in starts else self.start(seed, kind, n, code)
                             for n in range(SLICES)]
        sweep = "trim" if kind == "instant" else "dac"
        suffix = f"_wider{widen}" if widen else ""
        name = f"sweep_{sweep}_seed{seed}_{index}{suffix}"
        if kind == "instant":
            deck = bench.Deck(seed, "chain", list(codes.pi), list(clock), rows, guesses,
                              code_settle=CODE_SETTLE[kind])
        else:
            deck = bench.Deck(seed, "offset", list(codes.pi), self.anchors[seed]["dac"]["clock"], rows, guesses,
                              code_settle=CODE_SETTLE[kind])
        try:
            waves = self.runner.slices(deck, name)
        except self.errors as error:
            return {(n, code): {"failure": failure("run", f"{name}: {error}", n, sweep, code)}
                    for n in range(SLICES) for code in group}

        level = self.runner.vdd / 2
        found = {}
        for segment, code in zip(deck.segments, group):
            for n in range(SLICES):
                try:
                    bench.check_window(waves, deck, n, segment, level)
                    if kind == "instant":
                        instants = bench.slice_instants(waves, deck, n, segment, self.runner.vddq)
                        edge = bench.clock_edge(waves, n, deck, segment.last, level) - \
                            deck.decision_time(n, segment.last) + deck.clock[n]
                        found[(n, code)] = {"instant": instants, "clock": edge}
                    else:
                        found[(n, code)] = {"threshold": bench.slice_threshold(waves, deck, n, segment,
                                                                               self.transfers[seed])}
                except (bench.ReachError, bench.UnresolvedError) as error:
                    reach = isinstance(error, bench.ReachError)
                    start = guesses[segment.name][n]
                    if reach:
                        start = self.finals(waves, deck, [n], [segment])[(n, segment.name)]
                    found[(n, code)] = {"retry": True, "start": start,
                                        "failure": failure("no decision", f"{name}: {error}", n, sweep, code)}
                except self.errors as error:
                    found[(n, code)] = {"failure": failure("no decision", f"{name}: {error}", n, sweep, code)}
        return found

    # records
    def anchor_record(self, seed):
        anchors = self.anchors[seed]
        trim, dac = anchors["trim"], anchors["dac"]
        return {"instant_ps": [{name: float(np.mean(list(figures.instants[name].values()))) * 1e12
                                for name in ("after", "low", "high")} for figures in trim["figures"]],
                "clock_ps": [float(value) * 1e12 for value in trim["clock"]],
                "threshold_mv": [{name: float(value) * 1e3 for name, value in thresholds.items()}
                                 for thresholds in dac["figures"]]}

    def slice_records(self, seed, found):
        records, failures = [], []
        for n in range(SLICES):
            record = {key: {} for keys in SWEEP_FIGURES.values() for key in keys}
            for sweep, kind, order in (("dac", "offset", DAC_ORDER), ("trim", "instant", TRIM_ORDER)):
                for code in order:
                    entry = found[kind].get((n, code))
                    if entry is None:
                        entry = {"failure": failure("no decision", "no deck read this code", n, sweep, code)}
                    if "failure" in entry:
                        failures.append(entry["failure"])
                        figures = dict.fromkeys(SWEEP_FIGURES[sweep])
                    else:
                        figures = entry_figures(sweep, entry)
                    for key, value in figures.items():
                        record[key][str(code)] = value
            records.append(record)
        return records, failures


# read the results
def check_number(value, where, optional=False):
    if value is None and optional:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SweepError(f"{where}: {value!r} is not a finite number")
    return float(value)


def load_result(path, corner, seed):
    """One seed's result, checked whole. A missing, unreadable or incomplete result raises."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"no result of {corner} seed {seed} at {path}: run tools/cal_sweep.py --corner {corner} "
                         f"--seed {seed}")
    try:
        result = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SweepError(f"result {path} can't be read: {error}") from None
    where = f"result {path}"
    if not isinstance(result, dict):
        raise SweepError(f"{where} is not a table of fields")
    for key in ("format", "corner", "seed", "tree", "command", "settings", "failures", "slices", "codes",
                "anchors", "invocation", "trained_with", "dq"):
        if key not in result:
            raise SweepError(f"{where} has no field {key!r}")
    if result["format"] != FORMAT:
        raise SweepError(f"{where} has format {result['format']!r}, not {FORMAT}")
    if result["corner"] != corner or result["seed"] != seed:
        raise SweepError(f"{where} holds {result['corner']} seed {result['seed']}, not {corner} seed {seed}")
    tree = result["tree"]
    if not isinstance(tree, dict) or not all(isinstance(tree.get(key), str) for key in ("commit", "digest")) \
            or not isinstance(tree.get("changed"), bool):
        raise SweepError(f"{where} does not name its tree")
    if not isinstance(result["failures"], list):
        raise SweepError(f"{where}: failures is not a list")
    for index, entry in enumerate(result["failures"]):
        if not isinstance(entry, dict) or entry.get("kind") not in FAILURE_KINDS or \
                not isinstance(entry.get("detail"), str):
            raise SweepError(f"{where}: failure {index} is garbled: {entry!r}")
    invocation = result["invocation"]
    if not isinstance(invocation, dict):
        raise SweepError(f"{where}: invocation is garbled")
    check_number(invocation.get("cpu_seconds"), f"{where} invocation cpu_seconds")
    check_number(invocation.get("wall_seconds"), f"{where} invocation wall_seconds")
    if result["slices"] is None:
        if not any(entry["kind"] == "run" for entry in result["failures"]):
            raise SweepError(f"{where} has no sweep and no failed run to say why")
        return result
    codes = result["codes"]
    if not isinstance(codes, dict) or any(not isinstance(codes.get(name), list) or len(codes[name]) != SLICES or
                                          not all(isinstance(c, int) and 0 <= c < CODES for c in codes[name])
                                          for name in ("pi", "trim", "dac")):
        raise SweepError(f"{where}: trained codes are garbled: {codes!r}")
    slices = result["slices"]
    if not isinstance(slices, list) or len(slices) != SLICES:
        raise SweepError(f"{where}: slices is not a list of {SLICES}")
    for n, record in enumerate(slices):
        for key in ("threshold_mv", "instant_ps"):
            values = record.get(key) if isinstance(record, dict) else None
            if not isinstance(values, dict) or sorted(values, key=int) != [str(code) for code in range(CODES)]:
                raise SweepError(f"{where}: slice {n} {key} does not hold codes 0 to {CODES - 1}")
            for code, value in values.items():
                check_number(value, f"{where} slice {n} {key} code {code}", optional=True)
    anchors = result["anchors"]
    if not isinstance(anchors, dict) or not isinstance(anchors.get("instant_ps"), list) or \
            len(anchors["instant_ps"]) != SLICES:
        raise SweepError(f"{where}: anchors are garbled")
    for n, entry in enumerate(anchors["instant_ps"]):
        check_number(entry.get("after") if isinstance(entry, dict) else None, f"{where} anchor instant slice {n}")
    missing = [(n, sweep, code) for n, record in enumerate(slices)
               for sweep, key in (("dac", "threshold_mv"), ("trim", "instant_ps"))
               for code, value in record[key].items() if value is None and not any(
                   entry.get("slice") == n and entry.get("sweep") == sweep and entry.get("code") == int(code)
                   for entry in result["failures"])]
    if missing:
        raise SweepError(f"{where}: codes without a figure and without a failure: {missing[:4]}")
    return result


def load_results(corners, seeds, results=RESULTS, tree=None):
    """Every result asked for, all from one tree (the given one where given)."""
    found = {(corner, seed): load_result(result_path(corner, seed, results), corner, seed)
             for corner in corners for seed in seeds}
    trees = {json.dumps(result["tree"], sort_keys=True) for result in found.values()}
    if len(trees) != 1:
        raise SweepError(f"the results come from {len(trees)} trees, not one: rerun the sweep on one tree")
    if tree is not None and json.loads(trees.pop()) != tree:
        raise SweepError("the results come from another tree than this one: rerun the sweep")
    return found


# figure a slice
def fold(value):
    return (value + CYCLE_PS / 2) % CYCLE_PS - CYCLE_PS / 2


def instants_against_centre(result):
    """Each slice's instant at every trim code against the centre of the four at their trained codes, read
    on the anchor deck, in ps. The nominal n UI spacing is taken out."""
    anchors = [entry["after"] - n * UI_PS for n, entry in enumerate(result["anchors"]["instant_ps"])]
    relative = [fold(value - anchors[0]) for value in anchors]
    centre = anchors[0] + float(np.mean(relative))
    found = []
    for n, record in enumerate(result["slices"]):
        found.append({int(code): None if value is None else fold(value - n * UI_PS - centre)
                      for code, value in record["instant_ps"].items()})
    return found


def steps_along(values, order):
    """Differences between neighbouring codes in order, skipping codes without a figure."""
    known = [values[code] for code in order if values.get(code) is not None]
    return np.diff(known) if len(known) > 1 else np.array([])


def slice_figures(result, n, centred):
    """One slice's trained and best codes with their residuals, and the transfer's reach, largest step and
    monotonicity, for the DAC and for the trim."""
    record = result["slices"][n]
    codes = result["codes"]
    thresholds = {int(code): value for code, value in record["threshold_mv"].items()}
    instants = centred[n]
    figures = {}

    dac_trained = codes["dac"][n]
    known = [code for code in DAC_ORDER if thresholds[code] is not None]
    best = min(known, key=lambda code: (abs(thresholds[code]), code == 32, DAC_ORDER.index(code))) \
        if known else None
    # -0 and +0 are one threshold, so they are left out of the steps' signs
    signed = [code for code in DAC_ORDER if code != 32]
    steps = steps_along(thresholds, signed)
    below = None if None in (thresholds[0], thresholds[63]) else thresholds[0] - thresholds[63]
    above = None if None in (thresholds[0], thresholds[31]) else thresholds[31] - thresholds[0]
    figures["dac"] = {
        "trained": dac_trained, "trained_mv": thresholds[dac_trained], "best": best,
        "best_mv": None if best is None else thresholds[best],
        "distance": None if best is None else abs(dac_signed(best) - dac_signed(dac_trained)),
        "below": below, "above": above,
        "largest_step": float(np.max(np.abs(steps))) if steps.size else None,
        "smallest_step": float(np.min(steps)) if steps.size else None,
        "monotonic": bool(steps.size) and bool(np.all(steps > 0)), "known": len(known)}

    trim_trained = codes["trim"][n]
    known = [code for code in TRIM_ORDER if instants[code] is not None]
    best = min(known, key=lambda code: (abs(instants[code]), code)) if known else None
    steps = steps_along(instants, TRIM_ORDER)
    early = None if None in (instants[trim_trained], instants[0]) else instants[trim_trained] - instants[0]
    late = None if None in (instants[trim_trained], instants[63]) else instants[63] - instants[trim_trained]
    figures["trim"] = {
        "trained": trim_trained, "trained_ps": instants[trim_trained], "best": best,
        "best_ps": None if best is None else instants[best],
        "distance": None if best is None else abs(best - trim_trained),
        "early": early, "late": late,
        "largest_step": float(np.max(np.abs(steps))) if steps.size else None,
        "smallest_step": float(np.min(steps)) if steps.size else None,
        "monotonic": bool(steps.size) and bool(np.all(steps > 0)), "known": len(known)}
    return figures


def failure_rows(result):
    """The result's own failures, and a row for each slice whose trained code is more than BEST_DISTANCE
    from the sweep's best."""
    rows = [dict(entry) for entry in result["failures"]]
    if result["slices"] is None:
        return rows
    centred = instants_against_centre(result)
    for n in range(SLICES):
        figures = slice_figures(result, n, centred)
        for sweep, label, unit in (("dac", dac_label, "mV"), ("trim", str, "ps")):
            entry = figures[sweep]
            if entry["distance"] is not None and entry["distance"] > BEST_DISTANCE:
                at = entry[f"trained_{unit.lower()}"]
                at_text = "no figure" if at is None else f"{at:+.2f} {unit}"
                rows.append(failure("off best", f"trained {label(entry['trained'])} ({at_text}) is "
                                    f"{entry['distance']} codes from the sweep's best {label(entry['best'])} "
                                    f"({entry[f'best_{unit.lower()}']:+.2f} {unit})", n, sweep,
                                    entry["trained"]))
    return rows


def seed_skews(result):
    """The skew of the four slices at their trained codes and at the sweep's best codes, in ps."""
    if result["slices"] is None:
        return None, None
    centred = instants_against_centre(result)
    figures = [slice_figures(result, n, centred)["trim"] for n in range(SLICES)]
    found = []
    for key in ("trained_ps", "best_ps"):
        values = [entry[key] for entry in figures]
        found.append(None if None in values else max(values) - min(values))
    return tuple(found)


# write the table
def number(value, digits=2, signed=False):
    if value is None:
        return "—"
    return f"{value:+.{digits}f}" if signed else f"{value:.{digits}f}"


def plural(word, items):
    return f"{word}{'s' if len(items) > 1 else ''} {', '.join(str(item) for item in items)}"


def worst(values, key=abs):
    known = [value for value in values if value is not None]
    return max(known, key=key) if known else None


def least(values):
    known = [value for value in values if value is not None]
    return min(known) if known else None


def cpu_and_wall(found):
    """CPU seconds summed over the invocations, and the wall time of the longest, since the corners may run at
    once."""
    invocations = {json.dumps(result["invocation"], sort_keys=True): result["invocation"]
                   for result in found.values()}
    return sum(entry["cpu_seconds"] for entry in invocations.values()), \
        max(entry["wall_seconds"] for entry in invocations.values())


def table_text(found, corners, seeds):
    tree = next(iter(found.values()))["tree"]
    first = next(iter(found.values()))
    state = "with changes outside doc/" if tree["changed"] else "with no changes outside doc/"
    cpu, wall = cpu_and_wall(found)
    settings_used = first["settings"]
    commands = " and ".join(f"`{command}`" for command in sorted({result["command"] for result in found.values()}))
    lines = ["# Calibration code sweep", "",
             f"This file is generated by `python3 tools/cal_sweep.py --table` from the results of {commands}, "
             f"which ran on commit {tree['commit']} {state}. Do not edit it, but run the command again to "
             "change it.", "",
             f"The sweep covers {plural('corner', corners)} and {plural('seed', seeds)}. "
             f"The runs took {cpu:,.0f} CPU s, and the longest invocation {wall:,.0f} s of wall time.", "",
             "Each seed's draw is trained by the byte logic on its model, as in the mismatch bench, and then every "
             "slice is measured on transistors with that draw. Its threshold is searched at every one of the 64 "
             "DAC codes with the trim at its trained code, and its sampling instant at every one of the 64 trim "
             "codes with the interpolator and DAC at their trained codes. A threshold is the slicer-input level "
             "against the CTLE's output with the pad at VREF. An instant is the mean of a rising and a falling "
             "edge's, against the centre of the four slices' instants at their trained codes, less n UI. The best "
             "code is the one with the smallest residual.", "",
             f"The sweep searches end in steps of {settings_used['offset_steps_mv'][-1]:g} mV and "
             f"{settings_used['instant_steps_ps'][-1]:g} ps, from starts that the draw's model gives and that "
             "anchor decks at the trained codes and at both ends correct. The centre of the instants comes from "
             f"the anchor deck, whose searches end in steps of {settings_used['anchor_instant_steps_ps'][-1]:g} ps. "
             "A code without a decision is searched again with every step doubled, "
             f"up to {settings_used['retries']} times, and is then a failure. A slice whose trained code lies more "
             f"than {BEST_DISTANCE} code from the sweep's best is a failure too.", ""]

    # summarize each corner
    lines += ["## Summary", "",
              "| Corner | Worst offset at trained code, mV | Worst offset at best code, mV | Worst skew at trained "
              "codes, ps | Worst skew at best codes, ps | DAC largest step, mV | DAC smallest reach, mV | "
              "Trim largest step, ps | Trim smallest reach, ps | Non-monotonic transfers | Failures |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        results = [found[(corner, seed)] for seed in seeds]
        figures = []
        for result in results:
            if result["slices"] is not None:
                centred = instants_against_centre(result)
                figures += [slice_figures(result, n, centred) for n in range(SLICES)]
        skews = [seed_skews(result) for result in results]
        failures = sum(len(failure_rows(result)) for result in results)
        reach = least([min(entry["dac"]["below"], entry["dac"]["above"]) for entry in figures
                       if entry["dac"]["below"] is not None and entry["dac"]["above"] is not None])
        trim_reach = least([min(entry["trim"]["early"], entry["trim"]["late"]) for entry in figures
                            if entry["trim"]["early"] is not None and entry["trim"]["late"] is not None])
        bent = sum(1 for entry in figures for sweep in ("dac", "trim") if not entry[sweep]["monotonic"])
        lines.append(
            f"| {corner} | {number(worst([entry['dac']['trained_mv'] for entry in figures]), signed=True)} | "
            f"{number(worst([entry['dac']['best_mv'] for entry in figures]), signed=True)} | "
            f"{number(worst([skew[0] for skew in skews]))} | {number(worst([skew[1] for skew in skews]))} | "
            f"{number(worst([entry['dac']['largest_step'] for entry in figures]))} | {number(reach)} | "
            f"{number(worst([entry['trim']['largest_step'] for entry in figures]))} | {number(trim_reach)} | "
            f"{bent} of {2 * len(figures)} | {failures} |")
    lines.append("")

    # list the failures
    lines += ["## Failures", ""]
    rows = [(corner, seed, entry) for corner in corners for seed in seeds
            for entry in failure_rows(found[(corner, seed)])]
    if rows:
        lines += ["| Corner | Seed | Slice | Kind | Sweep | Code | Detail |", "|---|---|---|---|---|---|---|"]
        for corner, seed, entry in rows:
            code = entry.get("code")
            label = "" if code is None else (dac_label(code) if entry.get("sweep") == "dac" else str(code))
            detail = entry["detail"].replace("|", "/").replace("\n", " ")
            lines.append(f"| {corner} | {seed} | {'' if entry.get('slice') is None else entry['slice']} | "
                         f"{entry['kind']} | {entry.get('sweep') or ''} | {label} | {detail} |")
    else:
        lines.append("No run failed, every code gave a decision, and every trained code lies within "
                     f"{BEST_DISTANCE} code of the sweep's best.")
    lines.append("")

    # list every slice
    lines += ["## Slices", "",
              "Reaches count from DAC code +0 and from the trained trim code. A transfer is monotonic where every "
              "step between neighbouring codes (leaving out -0 to +0) moves the same way. The smallest step is "
              "the most negative one.", "",
              "| Corner | Seed | Slice | DAC trained | mV | DAC best | mV | Reach down, mV | Reach up, mV | "
              "Largest step, mV | Smallest step, mV | Monotonic | Trim trained | ps | Trim best | ps | "
              "Reach early, ps | Reach late, ps | Largest step, ps | Smallest step, ps | Monotonic |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        for seed in seeds:
            result = found[(corner, seed)]
            if result["slices"] is None:
                lines.append(f"| {corner} | {seed} | | no sweep, see the failures |" + " |" * 17)
                continue
            centred = instants_against_centre(result)
            for n in range(SLICES):
                figures = slice_figures(result, n, centred)
                dac, trim = figures["dac"], figures["trim"]
                lines.append(
                    f"| {corner} | {seed} | {n} | {dac_label(dac['trained'])} | "
                    f"{number(dac['trained_mv'], signed=True)} | "
                    f"{'—' if dac['best'] is None else dac_label(dac['best'])} | "
                    f"{number(dac['best_mv'], signed=True)} | "
                    f"{number(dac['below'])} | {number(dac['above'])} | {number(dac['largest_step'])} | "
                    f"{number(dac['smallest_step'], signed=True)} | {'yes' if dac['monotonic'] else 'no'} | "
                    f"{trim['trained']} | {number(trim['trained_ps'], signed=True)} | "
                    f"{'—' if trim['best'] is None else trim['best']} | {number(trim['best_ps'], signed=True)} | "
                    f"{number(trim['early'])} | {number(trim['late'])} | {number(trim['largest_step'])} | "
                    f"{number(trim['smallest_step'], signed=True)} | {'yes' if trim['monotonic'] else 'no'} |")
    lines.append("")

    # print the whole transfers
    for corner in corners:
        results = [(seed, found[(corner, seed)]) for seed in seeds if found[(corner, seed)]["slices"] is not None]
        if not results:
            continue
        header = " | ".join(f"s{seed}.{n}" for seed, _ in results for n in range(SLICES))
        rule = "|".join(["---"] * (1 + SLICES * len(results)))
        lines += [f"## DAC transfer at {corner}", "",
                  "Each slice's threshold in mV at every DAC code, seed and slice by column.", "",
                  f"| Code | {header} |", f"|{rule}|"]
        for code in DAC_ORDER:
            values = [result["slices"][n]["threshold_mv"][str(code)] for _, result in results for n in range(SLICES)]
            lines.append(f"| {dac_label(code)} | " + " | ".join(number(value, 1, True) for value in values) + " |")
        lines += ["", f"## Trim transfer at {corner}", "",
                  "Each slice's instant in ps at every trim code against the centre of the four at their trained "
                  "codes, seed and slice by column.", "", f"| Code | {header} |", f"|{rule}|"]
        centred = {seed: instants_against_centre(result) for seed, result in results}
        for code in TRIM_ORDER:
            values = [centred[seed][n][code] for seed, _ in results for n in range(SLICES)]
            lines.append(f"| {code} | " + " | ".join(number(value, 2, True) for value in values) + " |")
        lines.append("")
    return "\n".join(lines)


def write_table(corners, seeds, results=RESULTS, path=TABLE, tree=None):
    found = load_results(corners, seeds, results, tree)
    text = table_text(found, corners, seeds)
    Path(path).write_text(text)
    print(f"cal_sweep: table of {len(found)} results written to {path}", flush=True)
    return text


# parse the command
def run_children(corners, seeds, jobs, command):
    """One invocation a corner, at once, with the jobs shared out among them. Each writes its own log."""
    share = max(1, jobs // len(corners))
    children = []
    for corner in corners:
        log = RESULTS / corner / "sweep.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        arguments = [sys.executable, str(Path(__file__).resolve()), "--corner", corner, "--jobs", str(share),
                     "--command", command, "--no-table"] + [item for seed in seeds for item in ("--seed", str(seed))]
        handle = log.open("w")
        children.append((corner, log, handle, subprocess.Popen(arguments, stdout=handle, stderr=subprocess.STDOUT)))
        print(f"cal_sweep: {corner} running with {share} jobs, log in {log}", flush=True)
    failed = []
    for corner, log, handle, child in children:
        code = child.wait()
        handle.close()
        print(f"cal_sweep: {corner} ended with exit code {code}", flush=True)
        if code != 0:
            failed.append(corner)
    return failed


def main():
    parser = argparse.ArgumentParser(description="every DAC and trim code of every slice on transistors, with "
                                                 "mismatch, against the codes that training found")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="a corner (repeat for more); all by default")
    parser.add_argument("--seed", action="append", type=int, help="a seed (repeat for more); 1 to 8 by default")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once, one thread each")
    parser.add_argument("--table", action="store_true", help="only write the table from the results there are")
    parser.add_argument("--no-table", action="store_true", help="only run, and leave the table as it is")
    parser.add_argument("--command", help="the command to name in the results, this one by default")
    arguments = parser.parse_args()
    command = arguments.command or " ".join(["python3", "tools/cal_sweep.py", *sys.argv[1:]])
    corners = arguments.corner or CORNERS
    seeds = arguments.seed or SEEDS
    if any(seed < 1 for seed in seeds) or len(set(seeds)) != len(seeds):
        parser.error(f"seeds must be positive and distinct, not {seeds}")
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    if shutil.which("git") is None:
        sys.exit("cal_sweep: git is not on the path, so the table can't name its tree")

    try:
        if arguments.table:
            write_table(corners, seeds, tree=tree_state())
            return
        if len(corners) == 1:
            run_corner(corners[0], seeds, arguments.jobs, command)
        else:
            failed = run_children(corners, seeds, arguments.jobs, command)
            if failed:
                sys.exit(f"cal_sweep: the sweep at {', '.join(failed)} stopped without its results; see its log")
        if not arguments.no_table:
            write_table(corners, seeds, tree=tree_state())
    except SweepError as error:
        sys.exit(f"cal_sweep: {error}")


if __name__ == "__main__":
    main()
