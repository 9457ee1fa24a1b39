"""Slicer block bench"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from almeye import measure, ngspice  # noqa: E402

FOLDER = Path(os.environ.get("SLICER_FOLDER", "/tmp/run_strongarm"))
PERIOD = 250e-12
EDGE = 100e-12
COMMON = float(os.environ.get("SLICER_COMMON_MODE", "0.45"))
SIGNED_CODES = [0, 1, -1, 2, -2, 3, -3, 4, -4, 7, -7, 8, -8, 15, -15, 16, -16, 31, -31]
if os.environ.get("SLICER_ALL_CODES"):
    SIGNED_CODES = list(range(-31, 32))
SEARCH_STEPS = [40e-3 / 2 ** k for k in range(12)]

# released bit checks as (bit, code before, code after), bits 4 and 0 on each side
RELEASES = [(4, 16, 0), (0, 1, 0), (4, -17, -1), (0, -3, -2)]
RELEASE_TIME = 150e-12
RELEASE_WAIT = 1e-9


def fail(message):
    sys.exit(f"slicer: {message}")


def deck_head(title, code="vss vss vss vss vss vss"):
    vdd = ngspice.corner_value("vdd")
    return f"""{title}
.include {HEADER}
.include {CELLS}
.param wire_scale={ngspice.wire_scale()}
.option method=gear

* The DAC's plates float while both their switches are open, and at ff the operating point then fails.
* One gigaohm to ground on every node fixes it and moves nothing within a cycle.
.option rshunt=1e9

* supplies, slicer and its load apart
Vdd vdd 0 {vdd}
Vclock vddclock 0 {vdd}
Vload vddload 0 {vdd}
Vss vss 0 0

* clock through 200 ohm and two inverters, about 16 ps from 10 to 90% at the slicer at tt
Vck cksource 0 pulse(0 {vdd} {EDGE} 15p 15p {PERIOD / 2 - 15e-12} {PERIOD})
Rck cksource ck0 200
Cck0 ck0 0 2f
Nc1p ck1 ck0 vddclock vddclock pmos_lvt l=20n nfin=3
Nc1n ck1 ck0 vss vss nmos_lvt l=20n nfin=3
Nc2p clk ck1 vddclock vddclock pmos_lvt l=20n nfin=6
Nc2n clk ck1 vss vss nmos_lvt l=20n nfin=6
Cck clk 0 1f

* slicer and offset DAC
X1 inp inn clk xp xn q qb vdd vss strongarm
X2 xp xn {code} vdd vss offset_dac

* flip-flop input loads
Nqp qload q vddload vddload pmos_lvt l=20n nfin=2
Nqn qload q vss vss nmos_lvt l=20n nfin=2
Nbp qbload qb vddload vddload pmos_lvt l=20n nfin=2
Nbn qbload qb vss vss nmos_lvt l=20n nfin=2

* start the held latch in a known state, so the operating point is not the balanced one
.nodeset v(q)=0 v(qb)={vdd}
"""


def stepped_inputs(differences):
    """PWL sources that hold one differential input a cycle, changed late in precharge."""
    positive = [0.0, COMMON + differences[0] / 2]
    negative = [0.0, COMMON - differences[0] / 2]
    for k in range(1, len(differences)):
        start = EDGE + k * PERIOD - 60e-12
        for time, value in ((start, differences[k - 1]), (start + 15e-12, differences[k])):
            positive += [time, COMMON + value / 2]
            negative += [time, COMMON - value / 2]
    def text(points):
        return " ".join(f"{value:.6g}" for value in points)
    return (f"Vinp psource 0 pwl({text(positive)})\nRinp psource inp 200\n"
            f"Vinn nsource 0 pwl({text(negative)})\nRinn nsource inn 200\n")


def crossing(time, value, level, start, rising=None):
    """First time after start at which value crosses level, or None."""
    if rising is None:
        found = measure.crossings_either_way(time, value, level)
    else:
        found = measure.crossings(time, value, level, rising=rising)
    later = found[found >= start]
    return float(later[0]) if len(later) else None


def resolve_and_kickback():
    """1 mV of alternating sign, then q's delay from each clock edge and the step on inp."""
    vdd = ngspice.corner_value("vdd")
    differences = [-1e-3, 1e-3, -1e-3, 1e-3, -1e-3]
    stop = EDGE + len(differences) * PERIOD
    folder = FOLDER / "resolve"
    deck = deck_head("slicer resolve time") + stepped_inputs(differences) + f"""
.tran 0.5p {stop:.6g}
.control
run
wrdata {folder}/resolve.dat v(clk) v(q) v(inp) v(psource) v(inn) v(nsource)
.endc
"""
    ngspice.run(deck, folder, "resolve")
    waves = ngspice.read_wrdata(folder / "resolve.dat", ["clk", "q", "inp", "psource", "inn", "nsource"])
    return resolve_figures(waves, differences, vdd)


def resolve_figures(waves, differences, vdd):
    """Slowest q delay after the first cycle in ps, and the kickback on the inputs in mV."""
    time, clock = waves["clk"]
    q = waves["q"][1]
    edges = []
    delays = []
    for k in range(1, len(differences)):
        edge = crossing(time, clock, vdd / 2, EDGE + k * PERIOD - 20e-12, rising=True)
        if edge is None:
            fail(f"run resolve: no clock edge in cycle {k}")
        output = crossing(time, q, vdd / 2, edge, rising=differences[k] > 0)
        if output is None or output > edge + PERIOD / 2:
            fail(f"run resolve: q did not follow {differences[k] * 1e3:+.0f} mV in cycle {k}")
        edges.append(edge)
        delays.append(output - edge)
    settled = time > EDGE + PERIOD
    positive = waves["inp"][1] - waves["psource"][1]
    negative = waves["inn"][1] - waves["nsource"][1]
    kick = max(np.max(np.abs(positive[settled])), np.max(np.abs(negative[settled])))
    differential = np.max(np.abs(positive - negative)[settled])

    # read what is left one UI after the edge, where the next slice samples
    later = []
    for edge in edges:
        instant = edge + PERIOD / 4
        later.append(max(abs(np.interp(instant, time, positive)), abs(np.interp(instant, time, negative))))
    return max(delays) * 1e12, (kick * 1e3, differential * 1e3, max(later) * 1e3)


def power():
    """Mean slicer and DAC supply current at 4 GHz with +/-50 mV alternating."""
    vdd = ngspice.corner_value("vdd")
    differences = [50e-3 * (-1) ** k for k in range(7)]
    stop = EDGE + len(differences) * PERIOD
    start = EDGE + 2 * PERIOD
    folder = FOLDER / "power"
    deck = deck_head("slicer power") + stepped_inputs(differences) + f"""
.tran 1p {stop:.6g}
.control
run
meas tran supply_current avg i(Vdd) from={start:.6g} to={start + 4 * PERIOD:.6g}
.endc
"""
    log, _ = ngspice.run(deck, folder, "power")
    found = ngspice.measures(log)
    if "supply_current" not in found:
        fail("run power: no supply_current in the log")
    return -found["supply_current"] * vdd * 1e6


def capacitance_ff(deck, name, source, node):
    """Capacitance at node from a 1 GHz ac run of deck, driven by source."""
    deck += f"""\
.control
ac lin 1 1e9 1e9
let capacitance = imag(-i({source}) / v({node})) / (2 * pi * 1e9)
print capacitance
.endc
"""
    log, _ = ngspice.run(deck, FOLDER / name, "cap")
    found = ngspice.measures(log)
    if "capacitance" not in found:
        fail(f"run {name}: no capacitance in the log")
    return found["capacitance"] * 1e15


def input_capacitance():
    """Capacitance into inp at 1 GHz, precharged and resolved."""
    vdd = ngspice.corner_value("vdd")
    results = []
    for phase, clock in (("precharge", 0.0), ("evaluate", vdd)):
        deck = deck_head(f"slicer input capacitance {phase}").replace(
            f"pulse(0 {vdd} {EDGE}", f"dc {clock} pulse({clock} {clock} {EDGE}") + f"""
Vinp psource 0 dc {COMMON + 5e-3} ac 1
Rinp psource inp 200
Vinn nsource 0 dc {COMMON - 5e-3}
Rinn nsource inn 200
"""
        results.append(capacitance_ff(deck, f"cap_{phase}", "Vinp", "inp"))

    # measure the clock pin with the clock buffer taken out
    for phase, clock in (("precharge", 0.0), ("evaluate", vdd)):
        deck = f"""slicer clock capacitance {phase}
.include {HEADER}
.include {CELLS}
.param wire_scale={ngspice.wire_scale()}
.option rshunt=1e9
Vdd vdd 0 {vdd}
Vss vss 0 0
Vck cksource 0 dc {clock} ac 1
Rck cksource clk 200
Vinp inp 0 dc {COMMON + 5e-3}
Vinn inn 0 dc {COMMON - 5e-3}
X1 inp inn clk xp xn q qb vdd vss strongarm
X2 xp xn vss vss vss vss vss vss vdd vss offset_dac
.nodeset v(q)=0 v(qb)={vdd}
"""
        results.append(capacitance_ff(deck, f"clock_cap_{phase}", "Vck", "clk"))
    return results


def code_nets(signed):
    if isinstance(signed, bool) or not isinstance(signed, (int, np.integer)) or not -31 <= signed <= 31:
        raise ValueError(f"DAC code must be an integer from -31 to 31, not {signed!r}")
    sign = "vdd" if signed < 0 else "vss"
    magnitude = abs(signed)
    return " ".join([sign] + ["vdd" if magnitude >> bit & 1 else "vss" for bit in range(4, -1, -1)])


def offset(signed, release=None, held=False):
    """Threshold at one DAC code, by a binary search of one decision a cycle.

    A bench integrator moves the input by a halving step after each decision, down after a one and up after a
    zero, so one transient holds the whole search. The input moves while q is held and settles before the next edge.
    With release = (bit, code before), the run starts at the code before and drops that bit through 200 ohm
    early in the run, and the search begins after the wait. With held as well, the bit stays at 0 from the start
    and the search keeps the same timing.
    """
    vdd = ngspice.corner_value("vdd")
    delay = 0.0
    code = code_nets(signed)
    name = f"code_{signed:+d}"
    release_text = ""
    measure = ""
    if release is not None:
        bit, before = release
        delay = RELEASE_WAIT + 2 * PERIOD
        nets = code_nets(before).split()
        nets[5 - bit] = "releasedbit"
        code = " ".join(nets)
        name = f"{'held' if held else 'release'}_{before:+d}_to_{signed:+d}"
        side = "n" if signed < 0 else "p"
        release_text = f"""
* drop the code bit through 200 ohm while the search waits
Vrelease releasesource 0 {"dc 0" if held else f"pwl(0 {vdd} {RELEASE_TIME:.6g} {vdd} {RELEASE_TIME + 15e-12:.6g} 0)"}
Rrelease releasesource releasedbit 200
"""
        measure = f"meas tran gate find v(x2.gate_{side}{bit}) at={RELEASE_TIME + RELEASE_WAIT:.6g}\n"
    window = [0.0, 0.0]
    for k, step in enumerate(SEARCH_STEPS, 1):
        start = delay + EDGE + k * PERIOD + 140e-12
        rate = step / 40e-12
        window += [start, 0.0, start + 4e-12, rate, start + 40e-12, rate, start + 44e-12, 0.0]
    stop = delay + EDGE + (len(SEARCH_STEPS) + 1) * PERIOD + 200e-12
    folder = FOLDER / name
    points = " ".join(f"{value:.6g}" for value in window)
    deck = deck_head(f"slicer offset at {name}", code) + release_text + f"""
* binary search of the threshold
Vwindow window 0 pwl({points})
Bsearch 0 search i = -1e-12 * v(window) * tanh(30 * (v(q) - {vdd / 2}))
Csearch search 0 1p
Rsearch search 0 1e12
Bp psource 0 v = {COMMON} + v(search) / 2
Bn nsource 0 v = {COMMON} - v(search) / 2
Rinp psource inp 200
Rinn nsource inn 200
.ic v(search)=0
.tran STEP {stop:.6g}
.control
run
meas tran threshold find v(search) at={stop - 10e-12:.6g}
{measure}.endc
"""

    # retry once with a finer step, because at ff the clock edges can stall gear at 1.5 ps
    try:
        log, _ = ngspice.run(deck.replace("STEP", "1.5p"), folder, "offset")
    except ngspice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        print(f"code {signed:+d}: time step too small at 1.5 ps, running again at 1 ps", flush=True)
        log, _ = ngspice.run(deck.replace("STEP", "1p"), folder, "offset")
    found = ngspice.measures(log)
    if "threshold" not in found:
        fail(f"run {name}: no threshold in the log")
    if release is not None:
        if "gate" not in found:
            fail(f"run {name}: no switch gate voltage in the log")
        return found["threshold"] * 1e3, found["gate"] * 1e3
    return found["threshold"] * 1e3


def released(check):
    bit, before, after = check
    return offset(after, (bit, before))


def held(check):
    bit, before, after = check
    return offset(after, (bit, before), held=True)


def dac_figures(offsets):
    """Range, largest step per code and reversals between neighbouring measured codes."""
    bad = [code for code, threshold in offsets.items() if not np.isfinite(threshold)]
    if bad:
        raise ValueError(f"no finite threshold at codes {bad}")
    zero = offsets[0]
    positive = sorted(code for code in offsets if code >= 0)
    negative = sorted((code for code in offsets if code <= 0), reverse=True)
    steps = []
    reversals = 0
    for side in (positive, negative):
        for low, high in zip(side, side[1:]):
            moved = offsets[high] - offsets[low]
            if moved * np.sign(high - low) <= 0:
                reversals += 1
            steps.append(abs(moved) / abs(high - low))
    return offsets[31] - zero, zero - offsets[-31], max(steps), reversals


def main():
    global HEADER, CELLS
    corner = ngspice.corner_name()
    FOLDER.mkdir(parents=True, exist_ok=True)
    try:
        HEADER = ngspice.header(FOLDER)
        CELLS = ngspice.netlist(FOLDER, ["strongarm", "offset_dac"])
    except ngspice.SimulationError as error:
        fail(str(error))
    print(f"slicer bench at {corner}, common mode {COMMON} V", flush=True)
    started = os.times()

    try:
        # run the resolve, power and capacitance decks
        print("running resolve and kickback", flush=True)
        resolve_ps, kickback = resolve_and_kickback()
        print("running power", flush=True)
        power_uw = power()
        print("running input capacitance", flush=True)
        capacitance = input_capacitance()

        # search the threshold at each measured code, two runs at a time
        print(f"running offset search at codes {' '.join(f'{c:+d}' for c in SIGNED_CODES)}", flush=True)
        with ThreadPoolExecutor(2) as pool:
            offsets = dict(zip(SIGNED_CODES, pool.map(offset, SIGNED_CODES)))

        # drop one bit of a selected code during the run
        print("running released bit checks", flush=True)
        with ThreadPoolExecutor(2) as pool:
            releases = list(pool.map(released, RELEASES))

            # compare with the bit held at 0 in the same timing, because at ff the search moves by two steps
            # when it starts 1.5 ns later
            references = list(pool.map(held, RELEASES))
    except (ngspice.SimulationError, ValueError) as error:
        fail(str(error))

    for code in SIGNED_CODES:
        print(f"code {code:+3d}: threshold {offsets[code]:+8.3f} mV")
    try:
        range_positive, range_negative, lsb_max, reversals = dac_figures(offsets)
    except ValueError as error:
        fail(f"offset search: {error}")
    release_error = 0.0
    for (bit, before, after), (threshold, gate), (reference, _) in zip(RELEASES, releases, references):
        error = threshold - reference
        release_error = max(release_error, abs(error))
        print(f"bit {bit} released, code {before:+3d} to {after:+3d}: gate {gate:+7.1f} mV, "
              f"threshold {threshold:+8.3f} mV, {error:+.3f} mV from code {after:+d} set at the start")

    # report the figures
    print(f"resolve_ps = {resolve_ps:.2f}")
    print(f"slicer_power_uw = {power_uw:.2f}")
    print(f"kickback_mv = {kickback[0]:.3f}")
    print(f"kickback_differential_mv = {kickback[1]:.3f}")
    print(f"kickback_next_slice_mv = {kickback[2]:.4f}")
    print(f"slicer_input_cap_ff = {max(capacitance[:2]):.3f}")
    print(f"slicer_input_cap_precharge_ff = {capacitance[0]:.3f}")
    print(f"slicer_input_cap_evaluate_ff = {capacitance[1]:.3f}")
    print(f"slicer_clock_cap_ff = {max(capacitance[2:]):.3f}")
    print(f"dac_codes_measured = {len(SIGNED_CODES)}")
    print(f"dac_offset_code0_mv = {offsets[0]:.3f}")
    print(f"dac_range_pos_mv = {range_positive:.3f}")
    print(f"dac_range_neg_mv = {range_negative:.3f}")
    print(f"dac_lsb_max_mv = {lsb_max:.3f}")
    print(f"dac_nonmonotonic = {reversals}")
    print(f"dac_gate_released_mv = {max(abs(gate) for _, gate in releases):.2f}")
    print(f"dac_release_offset_error_mv = {release_error:.3f}")
    print(f"dac_search_step_mv = {SEARCH_STEPS[-1] * 1e3:.3f}")
    ended = os.times()
    print(f"cpu_s = {ended.children_user - started.children_user + ended.children_system - started.children_system:.1f}")


if __name__ == "__main__":
    main()
