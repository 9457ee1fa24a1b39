"""Lane bench"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "offchip"), str(ROOT / "benches")]

import driver  # noqa: E402
import serdes_timing  # noqa: E402
import sources  # noqa: E402
from almeye import measure, mismatch, ngspice  # noqa: E402
from almeye.patterns import gray, prbs7  # noqa: E402
from logic_tb.modes import ROWS  # noqa: E402
from model import blocks  # noqa: E402
from model.link import Codes, Link  # noqa: E402
from model.params import ParameterError  # noqa: E402

UI = 62.5e-12
CYCLE = 4 * UI
WORD = 8 * UI
CODES = 64
BIT_RATE = 1 / UI
SLICES = 4
SOURCE_RESISTANCE = 200
PERIOD_BITS = 127
SEED = 1
NOISE_SEED = 1
DQ = 0
ENABLES = ("odt_en", "tx_en", "cal_en")

# the bench's timing
POWER_UP = 100e-12
MAX_STEP = 3e-12
PHASE_START = 200e-12
RESET_END = 0.7e-9
PHY_RESET_END = RESET_END - CYCLE / 2
DATA_START = 0.3e-9
SETTLED = 1.2e-9
READ_SETTLED = RESET_END + 1.1e-9
WRITE_SETTLED = RESET_END + 1.4e-9
WRITE_LAUNCH = 60e-12
WORD_SAMPLE = 40e-12
CLOCK_STOP = RESET_END + 3e-9
# clk2g's phase moves with slice 0's code, so the read runs for 16 whole words after READ_SETTLED at any phase
READ_STOP = READ_SETTLED + 16 * WORD + WORD_SAMPLE + 10e-12
WRITE_STOP = 10.35e-9
PAIRS_A_LINE = 4
HOLD = 1e-6

# the model's waveform, the eyes and the clock check
MODEL_STEP = 0.5e-12
CENTRING_PASSES = 12
CENTRING_STEP = 0.25e-12
CLOCK_TOLERANCE = UI / 4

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


def code_levels(codes, drv_code, vdd):
    """Static register levels of every code net: slice n's PI (as Gray), trim and raw DAC codes on its own
    nets, which reach xs{n} of rx_path."""
    levels = {}
    for n in range(SLICES):
        for kind, value in (("gray", gray(int(codes.pi[n]))), ("trim", int(codes.trim[n])),
                            ("dac", int(codes.dac[n]))):
            if not 0 <= value < CODES:
                raise LaneError(f"slice {n} {kind} code {value} is outside 0 to {CODES - 1}")
            for bit, level in zip(range(5, -1, -1), bits_of(value, 6)):
                levels[f"{kind}{n}_{bit}"] = level * vdd
    return levels | drive_levels(drv_code, vdd)


def drive_levels(drv_code, vdd):
    return {f"drv{bit}": level * vdd for bit, level in zip(range(3, -1, -1), bits_of(drv_code, 4))}


def trained_codes(result, dq=DQ):
    """The codes that the logic drives on pi_gray, trim_code, dac_code and drv_code for one DQ, PI in binary."""
    entries = result.get("codes")
    if not isinstance(entries, list) or len(entries) <= dq:
        raise LaneError(f"training returned no codes of DQ {dq}")
    entry = entries[dq]
    try:
        codes = Codes(pi=[int(c) for c in entry["pi"]], trim=[int(c) for c in entry["trim"]],
                      dac=[int(c) for c in entry["dac"]])
        drv = int(entry["drv"])
    except (KeyError, TypeError, ValueError) as error:
        raise LaneError(f"training returned unreadable codes of DQ {dq}: {error}") from None
    if any(len(values) != SLICES for values in (codes.pi, codes.trim, codes.dac)):
        raise LaneError(f"training returned codes of DQ {dq} for other than {SLICES} slices: {entry}")
    return codes, drv


def phase_cards(vdd):
    """The eight 4 GHz phases of sources.phases, as behavioural sources of the same waveform.

    A PULSE or PWL corner is a breakpoint, after which ngspice cuts the step to a tenth and the order to one,
    and the phases and the data put one every 6 ps. Sources without breakpoints leave the step to the
    truncation error."""
    rise = sources.ramp(sources.EDGE)
    top = sources.PERIOD / 2 - rise
    lines = []
    for index, node in enumerate(PHASES):
        start = PHASE_START + index * sources.PERIOD / sources.PHASES
        age = f"(time - {start:.8g})"
        folded = f"({age} - {sources.PERIOD:.8g} * floor({age} / {sources.PERIOD:.8g}))"
        lines.append(f"Bph{index} ph{index}_source 0 v = {vdd:.6g} * u({age}) * max(0, min(1, min({folded} / "
                     f"{rise:.8g}, ({2 * rise + top:.8g} - {folded}) / {rise:.8g})))")
        lines.append(f"Rph{index} ph{index}_source {node} {sources.SOURCE_RESISTANCE:g}")
    return "\n".join(lines) + "\n"


def data_card(name, node, bits, bit_time, start, low, high, folder):
    """A bit stream as sources.data_source draws it, from a behavioural source with no breakpoints, in an
    include file of folder."""
    points = sources.pwl_points(bits, bit_time, start, low, high)

    # pwl() in a B source goes on along its last segment, so the last level is held to a point far beyond the run
    points.append((points[-1][0] + HOLD, points[-1][1]))
    pairs = [f"{instant:.8g}, {level:.6g}" for instant, level in points]
    lines = [f"* {name} data", f"B{name} {name}_source 0 v = pwl(time,"]
    for first in range(0, len(pairs), PAIRS_A_LINE):
        tail = "," if first + PAIRS_A_LINE < len(pairs) else ")"
        lines.append("+ " + ", ".join(pairs[first:first + PAIRS_A_LINE]) + tail)
    lines.append(f"R{name} {name}_source {node} {SOURCE_RESISTANCE}")
    path = Path(folder) / f"{name}.pwl.sp"
    path.write_text("\n".join(lines) + "\n")
    return f'.include "{path.resolve()}"\n'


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
    wire_scale = ngspice.wire_scale()
    # a charge tolerance of 100 fC, not 10 fC, takes a sixth off the CPU time and moved the tt eye by 0.3 mV
    lines += [f".param wire_scale={wire_scale}", ".option method=trap reltol=2e-3 chgtol=1e-13 klu"]
    return "\n".join(lines) + "\n"


def simulate(deck, folder, name):
    """Run a deck with the lane's mismatch draw on every transistor below its instances."""
    drawn, count = mismatch.apply(deck, SEED, mismatch.LANE_ALIASES)
    if count == 0:
        raise LaneError(f"run {name}: mismatch drew no transistor")
    print(f"lane: run {name}, {count} transistors drawn", flush=True)
    return ngspice.run(drawn, folder, name)


def slice_instance():
    phases = " ".join(reversed(PHASES))
    codes = " ".join(f"{kind}{n}_{bit}" for n in range(SLICES) for kind in ("gray", "trim", "dac")
                     for bit in range(5, -1, -1))
    data = " ".join(f"data{k}" for k in range(7, -1, -1))
    writes = " ".join(f"d{k}" for k in range(7, -1, -1))
    return (f"xdq dq vref odt_en cal_en tx_en rx_rst tx_rst {phases}\n+ {codes}\n"
            f"+ drv3 drv2 drv1 drv0 {writes} {data}\n+ clk2g clk2g_tx clk_core vdd_rx vdd_tx vddq_io 0 dq_slice\n")


def trained_enables(result, dq=DQ):
    """The (odt_en, tx_en, cal_en) that the logic drives on one DQ in read and in write mode after training,
    each of which must be its row of the Modes table."""
    enables = result.get("enables")
    rows = {}
    for mode in ("read", "write"):
        try:
            row = tuple(int(bit) for bit in enables[mode])
        except (KeyError, TypeError, ValueError):
            raise LaneError(f"training returned no {mode} enables of DQ {dq}: {enables}") from None
        if row != ROWS[mode]:
            raise LaneError(f"the logic drives (odt_en, tx_en, cal_en) = {row} on DQ {dq} in {mode} mode, not the "
                            f"Modes table's {mode} row {ROWS[mode]}")
        rows[mode] = row
    return rows


def enable_levels(row, vdd):
    """The lane's levels of odt_en, tx_en and cal_en for a row of the logic's enables."""
    return {name: vdd if bit else 0.0 for name, bit in zip(ENABLES, row)}


def common_cards(folder, vdd, vddq, codes, drv_code, mode, write_release, enables):
    lines = [f"* almeye lane, {mode}", includes(folder)]

    # supplies, phases and reference
    lines.append(supply_cards({"vdd_rx": vdd, "vdd_tx": vdd, "vddq_io": vddq}))
    lines.append(phase_cards(vdd))
    lines.append(vref_card(vddq))

    # mode from the logic's enables, and resets
    lines.append(static_cards(enables))
    lines.append(reset_card("rx_rst", "rx_rst", vdd))
    lines.append(reset_card("tx_rst", "tx_rst", vdd, write_release))

    # the byte's write clock and the loads of the byte's clock trees
    lines.append(byte_write_clock(vdd))
    lines.append(serdes_timing.write_trees(1))
    lines.append(serdes_timing.receive_root())

    # register codes
    lines.append(static_cards(code_levels(codes, drv_code, vdd)))

    # slice and channel
    lines.append(slice_instance())
    lines.append("xch dq far agg1_near agg1_far agg2_near agg2_far channel")
    return lines


def aggressor_cards(folder, vddq, count, far_side):
    """Two neighbouring lines driven from the same end as the victim, terminated at the other."""
    lines = []
    for index, bits in enumerate(sources.aggressor_patterns(count), start=1):
        driven, quiet = (f"agg{index}_far", f"agg{index}_near") if far_side else (f"agg{index}_near", f"agg{index}_far")
        lines.append(data_card(f"agg{index}", f"agg{index}_data", bits, UI, DATA_START, 0.0, vddq, folder))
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


def read_run(folder, vdd, vddq, codes, drv_code, stop, write_release, enables):
    count = int(np.ceil(stop / UI)) + 8
    sent = prbs7(count)
    run_folder = folder / "read"
    run_folder.mkdir(parents=True, exist_ok=True)
    lines = common_cards(run_folder, vdd, vddq, codes, drv_code, "read", write_release, enables)
    lines.append(data_card("dram", "dram_data", sent, UI, DATA_START, 0.0, vddq, run_folder))
    lines.append("xdram dram_data far vddq_io 0 dram_driver")
    lines.append(aggressor_cards(run_folder, vddq, count, far_side=True))
    lines.append(static_cards({f"d{k}": 0.0 for k in range(8)}))
    deck = transient(lines, SAVED_READ, stop, "read.dat")
    log, cpu = simulate(deck, run_folder, "read")
    data = read_table(run_folder / "read.dat", len(SAVED_READ) + 1)
    columns = {key: data[:, 1 + index] for index, key in enumerate(SAVED_READ + ["ivdd_rx"])}
    return sent, data[:, 0], columns, cpu


def slicer_eye(time, difference, sent, threshold=0.0, bits=None):
    """Eye of the differential slicer input over the settled part of the run, or over bits (first, last)."""
    usable = int((time[-1] - DATA_START) / UI) - 40
    latency = measure.find_latency(time, difference - threshold, UI, sent[:usable], earliest=DATA_START,
                                   latest=DATA_START + 1.5e-9)
    if bits is None:
        first = int(np.ceil((SETTLED - latency) / UI))
        last = int((time[-1] - latency) / UI) - 1
    else:
        first, last = bits
    if last - first < measure.MINIMUM_BITS:
        raise LaneError(f"only {last - first} settled bits at the slicer inputs")
    found = measure.eye(time, difference, UI, sent[first:last], latency + first * UI, threshold=threshold)

    # fold again with the eye centred in the UI, so that the open span is never cut at the bit boundary
    for _ in range(CENTRING_PASSES):
        if not np.isfinite(found.centre) or abs(found.centre - UI / 2) < CENTRING_STEP:
            break
        latency += found.centre - UI / 2
        found = measure.eye(time, difference, UI, sent[first:last], latency + first * UI, threshold=threshold)
    return found, latency, first, last


def settled_clock_edges(time, columns, n, vdd):
    """Rising edges of slice n's clock after the bench has settled."""
    edges = measure.crossings(time, columns[f"xdq.xrx.clk{n}"], vdd / 2)
    edges = edges[edges > SETTLED]
    if edges.size == 0:
        raise LaneError(f"slice {n} clock has no edge after {SETTLED} s")
    return edges


def sampling_error(time, columns, latency, centre, vdd):
    """Mean time of the slices' clock edges after the eye centre, wrapped to within half a UI."""
    errors = []
    for n in range(SLICES):
        edges = settled_clock_edges(time, columns, n, vdd)
        offset = (edges - latency - centre) % UI
        errors += list(np.where(offset > UI / 2, offset - UI, offset))
    return float(np.mean(errors)), float(np.ptp(errors))


def clock_agreement(time, columns, params, codes, vdd):
    """Each slice's clock edge in the cycle on transistors less the model's at the same codes, wrapped to
    within half a cycle. The model takes its time from the start of ph0's source ramp, which the lane
    starts at PHASE_START."""
    differences = []
    for n in range(SLICES):
        edges = settled_clock_edges(time, columns, n, vdd)
        expected = PHASE_START + params.pi[n, codes.pi[n]] + params.trim[n, codes.trim[n]]
        offset = (edges - expected + CYCLE / 2) % CYCLE - CYCLE / 2
        differences.append(float(np.median(offset)))
    return differences


def received_bits(time, columns, vdd):
    """Demux words taken just after the rising edges of clk2g, oldest bit (data0) first."""
    edges = measure.crossings(time, columns["clk2g"], vdd / 2) + WORD_SAMPLE
    edges = edges[(edges > READ_SETTLED) & (edges < time[-1])]
    if edges.size < 8:
        raise LaneError(f"clk2g has {edges.size} rising edges after {READ_SETTLED} s")
    words = np.array([np.interp(edges, time, columns[f"data{k}"]) > vdd / 2 for k in range(8)]).T
    return words.astype(np.int8).reshape(-1)


def model_slicer_eye(link, sent, bits, stop, threshold):
    """The model's noiseless slicer-input eye over the lane's own bits and aggressors, on the lane's time axis
    (the model's time plus PHASE_START), a few UI beyond the transistors' run so that a later latency keeps
    every bit."""
    time = np.arange(DATA_START, stop + 4 * UI, MODEL_STEP)
    volts = link.waveform(sent, time - PHASE_START, aggressors=True)
    found, latency, _, _ = slicer_eye(time, volts, sent, threshold, bits)
    return found, latency


def clkdiv_edges(folder, vdd):
    """The first rising edge of clk2g_tx after the outside reset, from a run of the byte's write clock alone."""
    run_folder = folder / "clkdiv"
    run_folder.mkdir(parents=True, exist_ok=True)
    lines = ["* almeye lane, write clock", includes(run_folder), supply_cards({"vdd_tx": vdd}),
             phase_cards(vdd), byte_write_clock(vdd), serdes_timing.write_trees(0)]
    deck = transient(lines, ["clk2g_tx"], CLOCK_STOP, "clkdiv.dat", currents=())
    log, cpu = simulate(deck, run_folder, "clkdiv")
    data = read_table(run_folder / "clkdiv.dat", 1)
    edges = measure.crossings(data[:, 0], data[:, 1], vdd / 2)
    edges = edges[edges > PHY_RESET_END]
    if edges.size < 2 or not np.allclose(np.diff(edges), WORD, atol=2e-12):
        raise LaneError(f"clk2g_tx from the write clock run is not a 2 GHz clock: {edges}")
    return edges[0], cpu


def write_run(folder, vdd, vddq, codes, drv_code, first_edge, stop, enables):
    count = int(np.ceil(stop / UI)) + 8
    sent = prbs7(count)
    run_folder = folder / "write"
    run_folder.mkdir(parents=True, exist_ok=True)

    # launch word k on clk2g_tx edge k, after the reset
    edge = first_edge - WORD * np.floor((first_edge - RESET_END) / WORD)
    words = int((stop - edge) / WORD)
    launch = edge + WRITE_LAUNCH
    lines = common_cards(run_folder, vdd, vddq, codes, drv_code, "write", first_edge + WRITE_LAUNCH, enables)
    for k in range(8):
        lane_bits = [sent[8 * word + k] for word in range(words)]
        lines.append(data_card(f"wd{k}", f"d{k}", lane_bits, WORD, launch, 0.0, vdd, run_folder))
    lines.append("xload far vddq_io 0 dram_load")
    lines.append(aggressor_cards(run_folder, vddq, count, far_side=False))
    deck = transient(lines, SAVED_WRITE, stop, "write.dat")
    log, cpu = simulate(deck, run_folder, "write")
    data = read_table(run_folder / "write.dat", len(SAVED_WRITE) + 1)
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


def train_on_model(params_path, folder):
    """Train the byte logic on the model of the draw, and return DQ 0's codes, the training time and DQ 0's
    enables in read and write mode."""
    try:
        from logic_tb.train import train
    except ImportError as error:
        raise LaneError(f"training can't run, logic_tb.train is not importable: {error}") from None
    result = train(params_path, folder, seed=NOISE_SEED)
    if result.get("flag"):
        raise LaneError(f"training ended with flag {result['flag']}")
    codes, drv = trained_codes(result)
    return codes, drv, result.get("training_us"), trained_enables(result)


def percent_error(model, transistors):
    if not transistors > 0:
        raise LaneError(f"the transistors' eye is closed ({transistors:.4g}), so there is no error to give")
    return abs(model - transistors) / transistors * 100


def main():
    started = ngspice.process_cpu()
    corner = ngspice.corner_name()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/lane" / corner)
    folder.mkdir(parents=True, exist_ok=True)
    vdd, vddq = ngspice.corner_value("vdd"), ngspice.corner_value("vddq")
    print(f"lane: corner {corner}, vdd {vdd} V, vddq {vddq} V, runs in {folder}", flush=True)
    print(f"lane: {mismatch.describe(SEED)} in the block runs and in every lane deck", flush=True)

    # block runs of the draw, and the model
    params, used = blocks.parameters(folder / "blocks", corner, seed=SEED)
    params_path = folder / "blocks" / "params.json"
    print(f"lane: block runs took {used:.0f} CPU s, parameters in {params_path}", flush=True)

    # train on the model while the driver and the write clock run
    print("lane: training the byte logic on the model", flush=True)
    step = ngspice.process_cpu()
    with ThreadPoolExecutor(1) as pool:
        training = pool.submit(train_on_model, params_path, folder / "train")
        drv_code, _ = driver.closest_code(folder)
        print(f"lane: drv_code {drv_code} from the DC run", flush=True)
        first_edge, _ = clkdiv_edges(folder, vdd)
        codes, logic_drv, training_us, enables = training.result()
    print(f"lane: training ended with no flag after {training_us:.3f} us of model time; training, driver and write "
          f"clock runs took {ngspice.process_cpu() - step:.0f} CPU s", flush=True)
    for n in range(SLICES):
        print(f"lane: dq {DQ} slice {n} pi {codes.pi[n]} (Gray {gray(codes.pi[n]):#04x}), trim {codes.trim[n]}, "
              f"dac {codes.dac[n]:#04x}, to xdq.xrx.xs{n}", flush=True)
    print(f"lane: the logic drives drv_code {logic_drv} from its DRV register at reset, which training leaves alone; "
          f"the lane uses the DC run's code {drv_code}, as software writes it to DRV", flush=True)
    for mode, row in enables.items():
        print(f"lane: dq {DQ} {mode} mode (odt_en, tx_en, cal_en) = {row} from the logic", flush=True)

    # read and write at the trained codes
    step = ngspice.process_cpu()
    with ThreadPoolExecutor(2) as pool:
        read_job = pool.submit(read_run, folder, vdd, vddq, codes, drv_code, READ_STOP, first_edge + WRITE_LAUNCH,
                               enable_levels(enables["read"], vdd))
        write_job = pool.submit(write_run, folder, vdd, vddq, codes, drv_code, first_edge, WRITE_STOP,
                                enable_levels(enables["write"], vdd))
        sent, time_axis, columns, _ = read_job.result()
        write_sent, write_time, far, _ = write_job.result()
    print(f"lane: read and write runs took {ngspice.process_cpu() - step:.0f} CPU s", flush=True)

    # read
    difference = columns["xdq.xrx.outp"] - columns["xdq.xrx.outn"]
    found, latency, first, last = slicer_eye(time_axis, difference, sent)
    error, spread = sampling_error(time_axis, columns, latency, found.centre, vdd)
    received = received_bits(time_axis, columns, vdd)
    shift, read_errors, read_bits = measure.align(received, prbs7(PERIOD_BITS))
    stop = time_axis[-1]
    energy = measure.energy_pj_per_bit(time_axis, columns["ivdd_rx"], vdd, SETTLED, stop, BIT_RATE)
    print(f"lane: read {read_bits} bits, {read_errors} errors, clocks {error * 1e12:.1f} ps from the eye centre",
          flush=True)

    # the codes reach the slices the model trained, with the model's time origin
    agreement = clock_agreement(time_axis, columns, params, codes, vdd)
    print("lane: slice clock edges on transistors less the model's at the trained codes: "
          + ", ".join(f"slice {n} {value * 1e12:+.2f} ps" for n, value in enumerate(agreement)), flush=True)
    if max(abs(value) for value in agreement) > CLOCK_TOLERANCE:
        raise LaneError("a slice's clock edge is more than a quarter UI from the model's at the same codes, so the "
                        "codes reach another slice or the model's time origin is not the lane's")

    # write
    write_bits, write_errors, write_eye = write_check(write_time, far, write_sent, vddq)
    print(f"lane: write {write_bits} bits, {write_errors} errors", flush=True)

    # model against transistors, same bits, aggressors, codes and draw
    link = Link(params, seed=NOISE_SEED)
    model_height, model_width = link.eye(codes)
    threshold = float(np.mean([params.threshold(n, codes.dac[n]) for n in range(SLICES)]))
    transistor_eye, _, _, _ = slicer_eye(time_axis, difference, sent, threshold, (first, last))
    model_eye, _ = model_slicer_eye(link, sent, (first, last), stop, threshold)
    print(f"lane: both eyes over bits {first} to {last - 1} of the DRAM's PRBS7 (launched from "
          f"{(DATA_START + first * UI) * 1e9:.3f} to {(DATA_START + (last - 1) * UI) * 1e9:.3f} ns), aggressors "
          f"PRBS7 {sources.AGGRESSOR_SHIFTS[0]} and {sources.AGGRESSOR_SHIFTS[1]} bits later, width at the slices' "
          f"mean threshold of {threshold * 1e3:+.2f} mV", flush=True)
    print(f"lane: transistors {transistor_eye.height * 1e3:.1f} mV, {transistor_eye.width:.3f} UI; model "
          f"{model_eye.height * 1e3:.1f} mV, {model_eye.width:.3f} UI (model over one settled PRBS7 period "
          f"{model_height:.1f} mV, {model_width:.3f} UI)", flush=True)
    height_error = percent_error(model_eye.height, transistor_eye.height)
    width_error = percent_error(model_eye.width, transistor_eye.width)

    # figures
    cpu = ngspice.process_cpu() - started
    figures = {"drv_code": drv_code, "pi_code": codes.pi[0], "read_bits": read_bits, "read_errors": read_errors,
               "write_bits": write_bits, "write_errors": write_errors,
               "eye_height_mv": found.height * 1e3, "eye_width_ui": found.width,
               "sampling_offset_ps": error * 1e12, "rx_energy_pj": energy,
               "write_eye_height_mv": write_eye.height * 1e3, "write_eye_width_ui": write_eye.width,
               **{f"{kind}_code{n}": getattr(codes, kind)[n] for kind in ("pi", "trim", "dac") for n in range(SLICES)},
               "compared_transistor_height_mv": transistor_eye.height * 1e3,
               "compared_transistor_width_ui": transistor_eye.width,
               "compared_model_height_mv": model_eye.height * 1e3, "compared_model_width_ui": model_eye.width,
               "eye_height_error_pct": height_error, "eye_width_error_pct": width_error,
               "cpu_seconds": cpu}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (LaneError, ngspice.SimulationError, blocks.BlockError, mismatch.MismatchError, ParameterError,
            ValueError, RuntimeError, OSError) as error:
        sys.exit(f"lane: {ngspice.corner_name()}: {error}")
