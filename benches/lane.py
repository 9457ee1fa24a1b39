"""Lane bench"""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "offchip"), str(ROOT / "benches")]

import driver  # noqa: E402
import serdes_timing  # noqa: E402
import sources  # noqa: E402
from almeye import measure, ngspice  # noqa: E402
from almeye.patterns import gray, prbs7  # noqa: E402

UI = 62.5e-12
CYCLE = 4 * UI
WORD = 8 * UI
CODES = 64
CODE_TIME = CYCLE / CODES
BIT_RATE = 1 / UI
SLICES = 4
SOURCE_RESISTANCE = 200
PERIOD_BITS = 127

# the bench's timing
POWER_UP = 100e-12
MAX_STEP = 3e-12
PHASE_START = 200e-12
RESET_END = 0.7e-9
PHY_RESET_END = RESET_END - CYCLE / 2
DATA_START = 0.3e-9
SETTLED = 1.5e-9
READ_SETTLED = RESET_END + 1.1e-9
WRITE_SETTLED = RESET_END + 1.8e-9
WRITE_LAUNCH = 60e-12
WORD_SAMPLE = 40e-12
FRONT_END_STOP = 5.0e-9
CLOCK_STOP = 1.5e-9
READ_STOP = 9.8e-9
WRITE_STOP = 10.6e-9

# codes until calibration exists
TRIM_MID = 32
DAC_MID = 0

UPPER_LEVELS = ["rx_slice.sp", "rx_path.sp", "pod_driver.sp", "tx_path.sp", "dq_slice.sp"]
BENCH_PARTS = ["channel.sp", "dram.sp"]
PHASES = [f"ph{k}" for k in range(8)]
SAVED_READ = ["dq", "xdq.xrx.outp", "xdq.xrx.outn", *(f"xdq.xrx.clk{n}" for n in range(SLICES)),
              *(f"data{k}" for k in range(8)), "clk2g"]
SAVED_WRITE = ["dq", "far", "clk2g_tx"]


class LaneError(RuntimeError):
    pass


def bits_of(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def code_levels(pi_code, drv_code, vdd):
    """Static register levels of every code net."""
    levels = {}
    for slice_index in range(SLICES):
        code = (pi_code + 16 * slice_index) % CODES
        for kind, value in (("gray", gray(code)), ("trim", TRIM_MID), ("dac", DAC_MID)):
            for bit, level in zip(range(5, -1, -1), bits_of(value, 6)):
                levels[f"{kind}{slice_index}_{bit}"] = level * vdd
    return levels | drive_levels(drv_code, vdd)


def drive_levels(drv_code, vdd):
    return {f"drv{bit}": level * vdd for bit, level in zip(range(3, -1, -1), bits_of(drv_code, 4))}


def power_up(level):
    """A PWL that rises with the supplies, so the run can start from zero without an operating point."""
    return f"PWL(0 0 {POWER_UP * 1e12:g}p {level:.6g})"


def static_cards(levels):
    lines = []
    for node, level in levels.items():
        lines.append(f"Vset_{node} set_{node} 0 {power_up(level)}")
        lines.append(f"Rset_{node} set_{node} {node} {SOURCE_RESISTANCE}")
    return "\n".join(lines) + "\n"


def reset_card(name, node, vdd, end=RESET_END):
    """A reset held high from power-up, released at end with a real edge."""
    rise = sources.ramp(sources.EDGE)
    points = [(0.0, 0.0), (POWER_UP, vdd), (end - rise / 2, vdd), (end + rise / 2, 0.0)]
    return sources.pwl_card(name, node, points, SOURCE_RESISTANCE)


def byte_write_clock(vdd):
    """The byte's tx_clkdiv on the outside reset, loaded by its trees to the eight slices and the core.

    The outside reset is released half a cycle away from a ph0 edge, so that every run of the lane
    sees the same first clk2g_tx edge."""
    return (reset_card("phy_rst", "phy_rst", vdd, PHY_RESET_END)
            + "xdiv ph0 phy_rst clk2g_tx clk_core vdd_tx 0 tx_clkdiv\n")


def vref_card(vddq):
    """The bench's VREF, rising with the supplies."""
    level = sources.VREF_RATIO * vddq
    card = sources.vref("vref", vddq)
    still = f"DC {sources.volts(level)}"
    if still not in card:
        raise LaneError(f"the VREF card has no '{still}' to ramp: {card}")
    return card.replace(still, power_up(level))


def supply_cards(supplies):
    """Ideal supplies that rise at power-up, each behind the bench's 50 milliohm."""
    lines = []
    for node, level in supplies.items():
        lines.append(f"V{node} {node}_source 0 {power_up(level)}")
        lines.append(f"R{node} {node}_source {node} 0.05")
    return "\n".join(lines) + "\n"


def includes(folder):
    header = ngspice.header(folder)
    cells = ngspice.netlist(folder)
    lines = [f'.include "{header}"', f'.include "{cells}"']
    lines += [f'.include "{ROOT / "spice" / name}"' for name in UPPER_LEVELS]
    lines += [f'.include "{ROOT / "offchip" / name}"' for name in BENCH_PARTS]
    wire_scale = os.environ.get("WIRE_SCALE", "1")
    lines += [f".param wire_scale={wire_scale}", ".option method=trap reltol=2e-3 klu"]
    return "\n".join(lines) + "\n"


def slice_instance():
    phases = " ".join(reversed(PHASES))
    codes = " ".join(f"{kind}{n}_{bit}" for n in range(SLICES) for kind in ("gray", "trim", "dac")
                     for bit in range(5, -1, -1))
    data = " ".join(f"data{k}" for k in range(7, -1, -1))
    writes = " ".join(f"d{k}" for k in range(7, -1, -1))
    return (f"xdq dq vref odt_en cal_en tx_en rx_rst tx_rst {phases}\n+ {codes}\n"
            f"+ drv3 drv2 drv1 drv0 {writes} {data}\n+ clk2g clk2g_tx clk_core vdd_rx vdd_tx vddq_io 0 dq_slice\n")


def common_cards(folder, vdd, vddq, pi_code, drv_code, mode, write_release):
    read = mode == "read"
    lines = [f"* almeye lane, {mode}", includes(folder)]

    # supplies, phases and reference
    lines.append(supply_cards({"vdd_rx": vdd, "vdd_tx": vdd, "vddq_io": vddq}))
    lines.append(sources.phases(PHASES, vdd, delay=PHASE_START))
    lines.append(vref_card(vddq))

    # mode and resets
    enables = {"odt_en": vdd if read else 0.0, "cal_en": 0.0, "tx_en": 0.0 if read else vdd}
    lines.append(static_cards(enables))
    lines.append(reset_card("rx_rst", "rx_rst", vdd))
    lines.append(reset_card("tx_rst", "tx_rst", vdd, write_release))

    # the byte's write clock and the loads of the byte's clock trees
    lines.append(byte_write_clock(vdd))
    lines.append(serdes_timing.write_trees(1))
    lines.append(serdes_timing.receive_root())

    # register codes
    lines.append(static_cards(code_levels(pi_code, drv_code, vdd)))

    # slice and channel
    lines.append(slice_instance())
    lines.append("xch dq far agg1_near agg1_far agg2_near agg2_far channel")
    return lines


def aggressor_cards(folder, vddq, count, far_side):
    """Two neighbouring lines driven from the same end as the victim, terminated at the other."""
    lines = []
    for index, bits in enumerate(sources.aggressor_patterns(count), start=1):
        driven, quiet = (f"agg{index}_far", f"agg{index}_near") if far_side else (f"agg{index}_near", f"agg{index}_far")
        lines.append(sources.data_source(f"agg{index}", f"agg{index}_data", bits, UI, DATA_START, 0.0, vddq,
                                         SOURCE_RESISTANCE, folder=folder))
        lines.append(f"xagg{index} agg{index}_data {driven} vddq_io 0 dram_driver")
        lines.append(f"xaggload{index} {quiet} vddq_io 0 dram_load")
    return "\n".join(lines) + "\n"


def transient(lines, saved, stop, data_file, currents=("vvdd_rx",)):
    vectors = " ".join([f"v({name})" for name in saved] + [f"i({name})" for name in currents])
    # start from zero with the supplies ramping, since Newton from zero overflows in these models
    lines += [".save " + vectors, f".tran {MAX_STEP * 1e12:g}p {stop * 1e9:.4g}n 0 {MAX_STEP * 1e12:g}p uic",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {data_file} {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_table(path, count):
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise LaneError(f"waveform file {path} is missing or empty")
    try:
        data = np.loadtxt(path, skiprows=1)
    except ValueError as error:
        raise LaneError(f"waveform file {path} can't be parsed: {error}") from None
    if data.ndim != 2 or data.shape[1] != count + 1 or data.shape[0] < 100:
        raise LaneError(f"waveform file {path} holds {data.shape}, not {count + 1} columns of a transient")
    return ngspice.increasing_times(data)


def read_run(folder, name, vdd, vddq, pi_code, drv_code, stop, write_release):
    count = int(np.ceil(stop / UI)) + 8
    sent = prbs7(count)
    lines = common_cards(folder, vdd, vddq, pi_code, drv_code, "read", write_release)
    lines.append(sources.data_source("dram", "dram_data", sent, UI, DATA_START, 0.0, vddq, SOURCE_RESISTANCE,
                                     folder=folder))
    lines.append("xdram dram_data far vddq_io 0 dram_driver")
    lines.append(aggressor_cards(folder, vddq, count, far_side=True))
    lines.append(static_cards({f"d{k}": 0.0 for k in range(8)}))
    deck = transient(lines, SAVED_READ, stop, f"{name}.dat")
    log, cpu = ngspice.run(deck, folder, name)
    data = read_table(folder / f"{name}.dat", len(SAVED_READ) + 1)
    columns = {key: data[:, 1 + index] for index, key in enumerate(SAVED_READ + ["ivdd_rx"])}
    return sent, data[:, 0], columns, cpu


def slicer_eye(time, columns, sent, vdd):
    """Eye of the differential slicer input over the settled part of the run."""
    difference = columns["xdq.xrx.outp"] - columns["xdq.xrx.outn"]
    usable = int((time[-1] - DATA_START) / UI) - 40
    latency = measure.find_latency(time, difference, UI, sent[:usable], earliest=DATA_START, latest=DATA_START + 1.5e-9)
    first = int(np.ceil((SETTLED - latency) / UI))
    last = int((time[-1] - latency) / UI) - 1
    if last - first < measure.MINIMUM_BITS:
        raise LaneError(f"only {last - first} settled bits at the slicer inputs")
    found = measure.eye(time, difference, UI, sent[first:last], latency + first * UI)
    return found, latency, first, last


def sampling_error(time, columns, latency, centre, vdd):
    """Mean time of the slices' clock edges after the eye centre, wrapped to within half a UI."""
    errors = []
    for n in range(SLICES):
        edges = measure.crossings(time, columns[f"xdq.xrx.clk{n}"], vdd / 2)
        edges = edges[edges > SETTLED]
        if edges.size == 0:
            raise LaneError(f"slice {n} clock has no edge after {SETTLED} s")
        offset = (edges - latency - centre) % UI
        errors += list(np.where(offset > UI / 2, offset - UI, offset))
    return float(np.mean(errors)), float(np.ptp(errors))


def received_bits(time, columns, vdd):
    """Demux words taken just after the rising edges of clk2g, oldest bit (data0) first."""
    edges = measure.crossings(time, columns["clk2g"], vdd / 2) + WORD_SAMPLE
    edges = edges[(edges > READ_SETTLED) & (edges < time[-1])]
    if edges.size < 8:
        raise LaneError(f"clk2g has {edges.size} rising edges after {READ_SETTLED} s")
    words = np.array([np.interp(edges, time, columns[f"data{k}"]) > vdd / 2 for k in range(8)]).T
    return words.astype(np.int8).reshape(-1)


def front_end_centre(folder, vdd, vddq, drv_code):
    """Eye centre at the slicer inputs, from the pad, channel and front end with idle slicers as load."""
    count = int(np.ceil(FRONT_END_STOP / UI)) + 8
    sent = prbs7(count)
    lines = [f"* almeye lane, front end", includes(folder)]
    lines.append(supply_cards({"vdd_rx": vdd, "vdd_tx": vdd, "vddq_io": vddq}))
    lines.append(vref_card(vddq))
    lines.append(static_cards({"odt_en": vdd, "cal_en": 0.0, "tx_en": 0.0, "serial": 0.0, "idle_clk": 0.0,
                               **drive_levels(drv_code, vdd)}))
    lines += ["cesd_vddq vddq_io dq {cap_scale * 100f}", "cesd_vss dq 0 {cap_scale * 100f}",
              "xodt dq odt_en vddq_io 0 rx_odt", "xctle dq vref cal_en outp outn vdd_rx 0 ctle",
              *(f"xsa{n} outp outn idle_clk xp{n} xn{n} q{n} qb{n} vdd_rx 0 strongarm" for n in range(SLICES)),
              *(f"xdac{n} xp{n} xn{n} 0 0 0 0 0 0 vdd_rx 0 offset_dac" for n in range(SLICES)),
              "xdrv serial drv3 drv2 drv1 drv0 tx_en dq vdd_tx vddq_io 0 pod_driver",
              "xch dq far agg1_near agg1_far agg2_near agg2_far channel"]
    lines.append(sources.data_source("dram", "dram_data", sent, UI, DATA_START, 0.0, vddq, SOURCE_RESISTANCE,
                                     folder=folder))
    lines.append("xdram dram_data far vddq_io 0 dram_driver")
    lines.append(aggressor_cards(folder, vddq, count, far_side=True))
    deck = transient(lines, ["outp", "outn"], FRONT_END_STOP, "front_end.dat", currents=())
    log, cpu = ngspice.run(deck, folder, "front_end")
    data = read_table(folder / "front_end.dat", 2)
    columns = {"xdq.xrx.outp": data[:, 1], "xdq.xrx.outn": data[:, 2]}
    found, latency, _, _ = slicer_eye(data[:, 0], columns, sent, vdd)
    if np.isnan(found.centre):
        raise LaneError(f"the front-end eye is closed ({found.height * 1e3:.1f} mV), so there is no centre to place")
    return (latency + found.centre) % UI, found, cpu


def slice_edge(folder, vdd):
    """The sampling clock edge of one slice at PI code 0, trim and DAC at mid-scale, in the cycle."""
    levels = {key: value for key, value in code_levels(0, 0, vdd).items() if re.fullmatch(r"(gray|trim|dac)0_\d", key)}
    codes = " ".join(f"{kind}0_{bit}" for kind in ("gray", "trim", "dac") for bit in range(5, -1, -1))
    lines = ["* almeye lane, slice clock", includes(folder), supply_cards({"vdd_rx": vdd}),
             sources.phases(PHASES, vdd, delay=PHASE_START), static_cards(levels),
             static_cards({"inp": 0.45 * vdd, "inn": 0.45 * vdd}),
             f"xs0 inp inn {' '.join(reversed(PHASES))} {codes} clk0 q0 qb0 vdd_rx 0 rx_slice",
             "* the rest of the slice's clock load, on clk[1] of rx_retime, whose dummy matches rx_demux2",
             "xretime 0 0 0 0 0 0 clk0 0 rq3 rq2 rq1 rq0 vdd_rx 0 rx_retime"]
    deck = transient(lines, ["clk0"], CLOCK_STOP, "slice_clock.dat", currents=())
    log, cpu = ngspice.run(deck, folder, "slice_clock")
    data = read_table(folder / "slice_clock.dat", 1)
    edges = measure.crossings(data[:, 0], data[:, 1], vdd / 2)
    edges = edges[edges > CLOCK_STOP - 2 * CYCLE]
    if edges.size == 0:
        raise LaneError("the slice clock run shows no rising edge")
    return edges[0] % CYCLE, cpu


def clkdiv_edges(folder, vdd):
    """The first rising edge of clk2g_tx after the outside reset, from a run of the byte's write clock alone."""
    lines = ["* almeye lane, write clock", includes(folder), supply_cards({"vdd_tx": vdd}),
             sources.phases(PHASES, vdd, delay=PHASE_START), byte_write_clock(vdd), serdes_timing.write_trees(0)]
    deck = transient(lines, ["clk2g_tx"], RESET_END + 3e-9, "clkdiv.dat", currents=())
    log, cpu = ngspice.run(deck, folder, "clkdiv")
    data = read_table(folder / "clkdiv.dat", 1)
    edges = measure.crossings(data[:, 0], data[:, 1], vdd / 2)
    edges = edges[edges > PHY_RESET_END]
    if edges.size < 2 or not np.allclose(np.diff(edges), WORD, atol=2e-12):
        raise LaneError(f"clk2g_tx from the write clock run is not a 2 GHz clock: {edges}")
    return edges[0], cpu


def write_run(folder, vdd, vddq, pi_code, drv_code, first_edge, stop):
    count = int(np.ceil(stop / UI)) + 8
    sent = prbs7(count)

    # launch word k on clk2g_tx edge k, after the reset
    edge = first_edge - WORD * np.floor((first_edge - RESET_END) / WORD)
    words = int((stop - edge) / WORD)
    launch = edge + WRITE_LAUNCH
    lines = common_cards(folder, vdd, vddq, pi_code, drv_code, "write", first_edge + WRITE_LAUNCH)
    for k in range(8):
        lane_bits = [sent[8 * word + k] for word in range(words)]
        lines.append(sources.data_source(f"wd{k}", f"d{k}", lane_bits, WORD, launch, 0.0, vdd, SOURCE_RESISTANCE,
                                         folder=folder))
    lines.append("xload far vddq_io 0 dram_load")
    lines.append(aggressor_cards(folder, vddq, count, far_side=False))
    deck = transient(lines, SAVED_WRITE, stop, "write.dat")
    log, cpu = ngspice.run(deck, folder, "write")
    data = read_table(folder / "write.dat", len(SAVED_WRITE) + 1)
    return sent[:8 * words], data[:, 0], data[:, 2], cpu


def write_check(time, far, sent, vddq):
    """The bench DRAM's receiver: threshold at VREF, sampled at the eye centre of the far pad."""
    level = far - sources.VREF_RATIO * vddq
    usable = min(len(sent), int((time[-1] - DATA_START) / UI) - 40)
    latency = measure.find_latency(time, level, UI, sent[:usable], earliest=RESET_END, latest=RESET_END + 3e-9)
    first = max(0, int(np.ceil((WRITE_SETTLED - latency) / UI)))
    last = min(len(sent), int((time[-1] - latency) / UI) - 1)
    if last - first < measure.MINIMUM_BITS:
        raise LaneError(f"only {last - first} bits reach the far end after {WRITE_SETTLED} s")
    found = measure.eye(time, level, UI, sent[first:last], latency + first * UI)
    if np.isnan(found.centre):
        centre = found.phase
    else:
        centre = found.centre
    instants = latency + (np.arange(first, last) * UI) + centre
    decided = (np.interp(instants, time, level) > 0).astype(np.int8)
    errors = int(np.sum(decided != np.asarray(sent[first:last])))
    return decided.size, errors, found


def main():
    started = os.times()
    corner = ngspice.corner_name()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/lane" / corner)
    folder.mkdir(parents=True, exist_ok=True)
    vdd, vddq = ngspice.corner_value("vdd"), ngspice.corner_value("vddq")
    cpu = 0.0
    print(f"lane: corner {corner}, vdd {vdd} V, vddq {vddq} V, runs in {folder}", flush=True)

    # driver code closest to 40 ohm
    drv_code, used = driver.closest_code(folder)
    cpu += used
    print(f"lane: drv_code {drv_code} from the DC run", flush=True)

    # place the common PI code at the eye centre of the front end
    centre, front_eye, used = front_end_centre(folder, vdd, vddq, drv_code)
    cpu += used
    edge, used = slice_edge(folder, vdd)
    cpu += used
    pi_code = int(round(((centre - edge) % UI) / CODE_TIME)) % CODES
    print(f"lane: front-end eye {front_eye.height * 1e3:.1f} mV, {front_eye.width:.3f} UI, centre at "
          f"{centre * 1e12:.1f} ps in the UI; slice 0 edge at code 0 at {edge * 1e12:.1f} ps; pi code {pi_code}",
          flush=True)

    # write clock edges, from which the core releases tx_rst with its data
    first_edge, used = clkdiv_edges(folder, vdd)
    cpu += used

    # read
    sent, time_axis, columns, used = read_run(folder, "read", vdd, vddq, pi_code, drv_code, READ_STOP,
                                              first_edge + WRITE_LAUNCH)
    cpu += used
    found, latency, first, last = slicer_eye(time_axis, columns, sent, vdd)
    error, spread = sampling_error(time_axis, columns, latency, found.centre, vdd)
    received = received_bits(time_axis, columns, vdd)
    shift, read_errors, read_bits = measure.align(received, prbs7(PERIOD_BITS))
    stop = time_axis[-1]
    energy = measure.energy_pj_per_bit(time_axis, columns["ivdd_rx"], vdd, SETTLED, stop, BIT_RATE)
    print(f"lane: read {read_bits} bits, {read_errors} errors, clocks {error * 1e12:.1f} ps from the eye centre",
          flush=True)

    # write
    sent, time_axis, far, used = write_run(folder, vdd, vddq, pi_code, drv_code, first_edge, WRITE_STOP)
    cpu += used
    write_bits, write_errors, write_eye = write_check(time_axis, far, sent, vddq)
    print(f"lane: write {write_bits} bits, {write_errors} errors", flush=True)

    # figures
    ended = os.times()
    cpu += (ended.user - started.user) + (ended.system - started.system)
    figures = {"drv_code": drv_code, "pi_code": pi_code, "read_bits": read_bits, "read_errors": read_errors,
               "write_bits": write_bits, "write_errors": write_errors,
               "eye_height_mv": found.height * 1e3, "eye_width_ui": found.width,
               "sampling_offset_ps": error * 1e12, "rx_energy_pj": energy,
               "write_eye_height_mv": write_eye.height * 1e3, "write_eye_width_ui": write_eye.width,
               "cpu_seconds": cpu}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (LaneError, ngspice.SimulationError, ValueError, OSError) as error:
        sys.exit(f"lane: {ngspice.corner_name()}: {error}")
