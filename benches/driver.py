#!/usr/bin/env python3
"""POD driver impedance bench"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from almeye import measure, ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DRIVER = ROOT / "spice/pod_driver.sp"
TARGET_OHM = 40.0
CODES = range(16)
SWEEP_STEP = 0.05
UNIT_INTERVAL = 62.5e-12
EDGE = 15e-12
SOURCE_OHM = 200
PATTERN = [0, 1, 0, 1, 1, 0, 0, 1, 1, 1, 0, 0, 0, 1, 0, 1, 1, 0, 1, 0]
RUN_ENDS = (13, 10)
PROBES = ["pad", "vddq", "down", "up"]


class BenchError(RuntimeError):
    pass


def nearest_code(impedances, target=TARGET_OHM):
    """The code whose impedance is closest to target; the lower code wins a tie."""
    usable = {code: ohm for code, ohm in impedances.items() if math.isfinite(ohm) and ohm > 0}
    if not usable:
        raise BenchError("no code has a finite impedance")
    return min(sorted(usable), key=lambda code: abs(usable[code] - target))


def impedance_at_half(pad, supply, current, pull_up):
    """V/I from the active rail at pad = vddq/2, interpolated along the sweep.

    current flows from the pad into the driver, so a pull-down sinks a positive one."""
    vddq = float(np.mean(supply))
    half = vddq / 2
    if not pad.min() <= half <= pad.max():
        raise BenchError(f"the sweep {pad.min():.3f} to {pad.max():.3f} V misses vddq/2 = {half:.3f} V")
    across = half if not pull_up else vddq - half
    flowing = np.interp(half, pad, -current if pull_up else current)
    return across / flowing if flowing > 0 else math.inf


def crossing(time_points, values, level, start, rising):
    """First time after start at which values cross level in the given direction."""
    found = measure.crossings(time_points, values, level, rising)
    found = found[found > start]
    if found.size == 0:
        raise BenchError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V after {start * 1e12:.1f} ps")
    return float(found[0])


def edge_times(time_points, values, bits, unit_interval, low, high):
    """20 to 80 percent times of every transition of bits, as (rise list, fall list) in seconds."""
    lower, upper = low + 0.2 * (high - low), low + 0.8 * (high - low)
    rises, falls = [], []
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        start = index * unit_interval
        if bits[index]:
            first = crossing(time_points, values, lower, start, True)
            rises.append(crossing(time_points, values, upper, first, True) - first)
        else:
            first = crossing(time_points, values, upper, start, False)
            falls.append(crossing(time_points, values, lower, first, False) - first)
    return rises, falls


def logic_guesses(instance, data, code, tx_en, vdd, vddq, pad):
    """Node sets at the logic state of one driver instance."""
    guesses = {"xpre.d1": vdd * (1 - data), "xpre.d2": vddq * data, "xpre.d3": vddq * (1 - data), "xpre.dleg": vddq * data}
    for bit in range(4):
        enabled = (code >> bit & 1) * tx_en
        up, down = data * enabled, (1 - data) * enabled
        guesses |= {f"xpre.en{bit}b": vdd * (1 - enabled), f"xpre.en{bit}": vdd * enabled, f"xpre.en{bit}x": 0,
                    f"pu_b{bit}": vddq * (1 - up), f"pd{bit}": vddq * down,
                    f"xpre.stack_up{bit}": 0, f"xpre.stack_down{bit}": vddq * enabled}
        for leg in range(1 << bit):
            guesses |= {f"xleg{bit}_{leg}.{net}": value for net, value in [
                ("pull_up", pad + 0.8 * (vddq - pad) * up), ("pull_down", pad * (1 - 0.67 * down))]}
    return [f".nodeset v({instance}.{net})={value:.4f}" for net, value in guesses.items()]


def preamble(header, cells, title):
    return f"""* {title}
.include "{header}"
.include "{cells}"
.include "{DRIVER}"
.param wire_scale={ngspice.wire_scale()}
.option method=gear
"""


def code_sources(code, vdd):
    return [f"vcode{bit} code{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(4)]


def impedance_deck(header, cells, vdd, vddq, code, tx_en, sweep):
    lines = [preamble(header, cells, f"driver impedance at code {code}, tx_en {tx_en}"),
             f"vsupply vdd 0 {vdd}", f"vsupplyq vddq 0 {vddq}", f"vtx tx_en 0 {vdd * tx_en}",
             "vlow low 0 0", f"vhigh high 0 {vdd}", *code_sources(code, vdd),
             f"vpad pad 0 {vddq / 2}", "vsense_down pad dq_down 0", "vsense_up pad dq_up 0",
             "Xdown low code3 code2 code1 code0 tx_en dq_down vdd vddq 0 pod_driver",
             "Xup high code3 code2 code1 code0 tx_en dq_up vdd vddq 0 pod_driver",
             "* Start from the logic state. The kit's models have no voltage limiting, so Newton",
             "* from zero overflows and falls back to gmin stepping, about 30 times slower.",
             *logic_guesses("xdown", 0, code, tx_en, vdd, vddq, vddq / 2),
             *logic_guesses("xup", 1, code, tx_en, vdd, vddq, vddq / 2),
             f".dc vpad {sweep[0]:.6f} {sweep[1] + sweep[2] / 2:.6f} {sweep[2]:.6f}",
             ".control", "run",
             f"wrdata sweep_{code}_{tx_en}.txt v(pad) v(vddq) i(vsense_down) i(vsense_up)",
             ".endc", ""]
    return "\n".join(lines)


def data_source(vdd):
    points = [(0.0, vdd * PATTERN[0])]
    for index in range(1, len(PATTERN)):
        if PATTERN[index] != PATTERN[index - 1]:
            start = index * UNIT_INTERVAL
            points += [(start, vdd * PATTERN[index - 1]), (start + EDGE, vdd * PATTERN[index])]
    return "pwl(" + " ".join(f"{t:.4e} {v:.4f}" for t, v in points) + ")"


def transient_deck(header, cells, vdd, vddq, code):
    # run two more unit intervals so that the last edge completes
    stop = (len(PATTERN) + 2) * UNIT_INTERVAL
    return "\n".join([
        preamble(header, cells, f"driver edges into the pad at code {code}"),
        f"vsupply vdd 0 {vdd}", f"vsupplyq vddq 0 {vddq}", f"vtx tx_en 0 {vdd}", *code_sources(code, vdd),
        f"vdata source 0 {data_source(vdd)}", f"Rsource source d {SOURCE_OHM}",
        "vsense_driver vddq vddq_driver 0",
        "Xdriver d code3 code2 code1 code0 tx_en dq vdd vddq_driver 0 pod_driver",
        *logic_guesses("xdriver", PATTERN[0], code, 1, vdd, vddq, vddq / 2),
        "* pad and load", "Cpad_up dq vddq {cap_scale * 100f}", "Cpad_down dq 0 {cap_scale * 100f}",
        "Rload dq vddq 40",
        f".tran 0.5p {stop:.4e}",
        ".control", "run",
        "wrdata edges.txt v(dq) i(vsupplyq) i(vsense_driver) i(vsupply)",
        ".endc", ""])


def read_columns(path, names):
    columns = ngspice.read_wrdata(path, names)
    values = {name: columns[name][1] for name in names}
    if not all(np.all(np.isfinite(value)) for value in values.values()):
        raise BenchError(f"{path} holds a value that is not a number")
    return values, columns[names[0]][0]


def run_sweep(folder, header, cells, vdd, vddq, code, tx_en, sweep):
    path = folder / f"sweep_{code}_{tx_en}.txt"
    path.unlink(missing_ok=True)
    _, used = ngspice.run(impedance_deck(header, cells, vdd, vddq, code, tx_en, sweep), folder,
                          f"driver_code{code}_tx{tx_en}")
    values, _ = read_columns(path, PROBES)
    if len(values["pad"]) != round((sweep[1] - sweep[0]) / sweep[2]) + 1:
        raise BenchError(f"run driver_code{code}_tx{tx_en} wrote {len(values['pad'])} sweep points")
    return values, used


def sweep_codes(folder, header, cells, vdd, vddq):
    """Pull-down and pull-up impedance at every code, and the CPU seconds spent."""
    step = SWEEP_STEP * vddq
    pulldown, pullup, cpu = {}, {}, 0.0
    for code in CODES:
        sweep, used = run_sweep(folder, header, cells, vdd, vddq, code, 1, (vddq / 2 - step, vddq / 2 + step, step))
        cpu += used
        pulldown[code] = impedance_at_half(sweep["pad"], sweep["vddq"], sweep["down"], pull_up=False)
        pullup[code] = impedance_at_half(sweep["pad"], sweep["vddq"], sweep["up"], pull_up=True)
        print(f"driver: code {code:2d}  pull-down {pulldown[code]:9.2f} ohm  pull-up {pullup[code]:9.2f} ohm", flush=True)
    return pulldown, pullup, cpu


def closest_code(folder):
    """The lane's driver code, by the pull-down closest to 40 ohm at the corner in use, and the CPU seconds spent."""
    folder = Path(folder) / "driver"
    folder.mkdir(parents=True, exist_ok=True)
    vdd, vddq = ngspice.corner_value("vdd"), ngspice.corner_value("vddq")
    header, cells = ngspice.header(folder), ngspice.netlist(folder, ["pod_predriver", "pod_leg"])
    pulldown, _, cpu = sweep_codes(folder, header, cells, vdd, vddq)
    return nearest_code(pulldown), cpu


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or "/tmp/run_driver")
    folder.mkdir(parents=True, exist_ok=True)
    corner = ngspice.corner_name()
    vdd, vddq = ngspice.corner_value("vdd"), ngspice.corner_value("vddq")
    header = ngspice.header(folder)
    cells = ngspice.netlist(folder, ["pod_predriver", "pod_leg"])
    print(f"driver: corner {corner}, vdd {vdd} V, vddq {vddq} V, in {folder}", flush=True)

    # sweep the pad around vddq/2 at every code
    pulldown, pullup, cpu = sweep_codes(folder, header, cells, vdd, vddq)

    # check high impedance over the whole swing
    off, used = run_sweep(folder, header, cells, vdd, vddq, 15, 0, (0.0, vddq, SWEEP_STEP * 5 * vddq))
    cpu += used
    leakage = max(np.abs(off["down"]).max(), np.abs(off["up"]).max())
    print(f"driver: tx_en low at code 15 leaks {leakage * 1e6:.3f} uA at most", flush=True)

    # pick the code by the pull-down
    enabled = [pulldown[code] for code in CODES if code > 0]
    if not all(math.isfinite(ohm) for ohm in enabled):
        raise BenchError("a code above 0 draws no pull-down current")
    code = nearest_code(pulldown)
    pullup_code = nearest_code(pullup)

    # run the edges at that code
    print(f"driver: transient at code {code} into 200 fF and 40 ohm to vddq", flush=True)
    (folder / "edges.txt").unlink(missing_ok=True)
    _, used = ngspice.run(transient_deck(header, cells, vdd, vddq, code), folder, "driver_edges")
    cpu += used
    waves, time_points = read_columns(folder / "edges.txt", ["dq", "supply", "driver", "core"])
    # take the levels at the ends of the runs of three
    low, high = (np.interp(end * UNIT_INTERVAL, time_points, waves["dq"]) for end in RUN_ENDS)
    rises, falls = edge_times(time_points, waves["dq"], PATTERN, UNIT_INTERVAL, low, high)

    # average the supplies over whole bits
    window = (time_points >= UNIT_INTERVAL) & (time_points <= len(PATTERN) * UNIT_INTERVAL)
    span = time_points[window][-1] - time_points[window][0]
    supply_ma = -np.trapezoid(waves["supply"][window], time_points[window]) / span * 1e3
    driver_ma = np.trapezoid(waves["driver"][window], time_points[window]) / span * 1e3
    core_ma = -np.trapezoid(waves["core"][window], time_points[window]) / span * 1e3

    # report
    print(f"drv_code = {code}")
    print(f"pulldown_ohm = {pulldown[code]:.3f}")
    print(f"pullup_ohm = {pullup[code]:.3f}")
    if pullup_code != code:
        print(f"pullup_own_code = {pullup_code}")
        print(f"pullup_own_code_ohm = {pullup[pullup_code]:.3f}")
    print(f"pulldown_code_ohm_min = {min(enabled):.3f}")
    print(f"pulldown_code_ohm_max = {max(enabled):.3f}")
    print(f"tx_off_leakage_ua = {leakage * 1e6:.4f}")
    print(f"pad_low_v = {low:.4f}")
    print(f"pad_high_v = {high:.4f}")
    print(f"edge_rise_ps = {max(rises) * 1e12:.2f}")
    print(f"edge_fall_ps = {max(falls) * 1e12:.2f}")
    print(f"vddq_ma = {supply_ma:.3f}")
    print(f"vddq_pj_per_bit = {supply_ma * 1e-3 * vddq * UNIT_INTERVAL * 1e12:.4f}")
    print(f"driver_vddq_ma = {driver_ma:.3f}")
    print(f"driver_vdd_ua = {core_ma * 1e3:.2f}")
    print(f"cpu_seconds = {cpu:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, BenchError, OSError, ValueError, KeyError) as error:
        sys.exit(f"driver: run failed at corner {ngspice.corner_name()}: {error}")
