"""Bench source cards."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from almeye.patterns import prbs7, prbs7_state  # noqa: E402

PERIOD = 250e-12
PHASES = 8
EDGE = 15e-12
SOURCE_RESISTANCE = 200.0
VREF_RATIO = 0.75
VREF_DECOUPLING = 1e-12

# PRBS7 shifts of the two aggressors against the victim, about a third of the period apart
AGGRESSOR_SHIFTS = (42, 85)

# ngspice 45 has no PWL file option, so a card with more points goes into an include file
INLINE_POINTS = 64


def ramp(edge):
    """Full ramp time of a linear edge with the given 10-90 time."""
    return edge / 0.8


def seconds(value):
    return f"{value * 1e12:.4f}".rstrip("0").rstrip(".") + "p"


def volts(value):
    return f"{value:.6g}"


def phases(nodes, vdd, ground="0", delay=0.0, edge=EDGE, resistance=SOURCE_RESISTANCE, prefix="ph"):
    """Eight 4 GHz clock phases. nodes[k] gets ph0 delayed by k * 31.25 ps, through resistance."""
    if len(nodes) != PHASES:
        raise ValueError(f"{PHASES} phase nodes needed, {len(nodes)} given")
    rise = ramp(edge)
    width = PERIOD / 2 - rise
    lines = []
    for index, node in enumerate(nodes):
        start = delay + index * PERIOD / PHASES
        source = f"{prefix}{index}_source"
        lines.append(f"V{prefix}{index} {source} {ground} PULSE(0 {volts(vdd)} {seconds(start)} {seconds(rise)} "
                     f"{seconds(rise)} {seconds(width)} {seconds(PERIOD)})")
        lines.append(f"R{prefix}{index} {source} {node} {resistance:g}")
    return "\n".join(lines) + "\n"


def vref(node, vddq, ground="0", resistance=SOURCE_RESISTANCE, decoupling=VREF_DECOUPLING, name="vref"):
    """VREF at 0.75 vddq through resistance, with the bench's decoupling capacitor."""
    source = f"{name}_source"
    return (f"V{name} {source} {ground} DC {volts(VREF_RATIO * vddq)}\n"
            f"R{name} {source} {node} {resistance:g}\n"
            f"C{name} {node} {ground} {decoupling:g}\n")


def pwl_points(bits, bit_time, start, low, high, edge=EDGE, idle=None):
    """PWL corners of a bit stream. Bit k holds from start + k * bit_time, each edge centred there."""
    bits = list(bits)
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise ValueError("bits must be a non-empty sequence of 0 and 1")
    if bit_time <= 0 or edge <= 0:
        raise ValueError("bit time and edge must be positive")
    rise = ramp(edge)
    if rise >= bit_time:
        raise ValueError(f"edge of {edge} s does not fit in a bit of {bit_time} s")
    levels = [high if bit else low for bit in bits]
    level = levels[0] if idle is None else idle
    points = [(0.0, level)]

    # Ramp at every boundary where the level changes
    for index, new in enumerate(levels):
        if new == level:
            continue
        boundary = start + index * bit_time
        if boundary - rise / 2 <= points[-1][0]:
            raise ValueError(f"edge at {boundary} s starts before {points[-1][0]} s")
        points.append((boundary - rise / 2, level))
        points.append((boundary + rise / 2, new))
        level = new
    return points


def pwl_card(name, node, points, resistance, ground="0"):
    """A PWL source with its series resistor."""
    source = f"{name}_source"
    pairs = [f"{seconds(time)} {volts(value)}" for time, value in points]
    lines = [f"V{name} {source} {ground} PWL("]
    for first in range(0, len(pairs), 4):
        lines.append("+ " + " ".join(pairs[first:first + 4]))
    lines.append("+ )")
    lines.append(f"R{name} {source} {node} {resistance:g}")
    return "\n".join(lines) + "\n"


def data_source(name, node, bits, bit_time, start, low, high, resistance, ground="0", edge=EDGE, idle=None,
                folder=None):
    """Card text of a data source, or an include line where the card went into folder."""
    points = pwl_points(bits, bit_time, start, low, high, edge, idle)
    card = pwl_card(name, node, points, resistance, ground)
    if folder is None or len(points) <= INLINE_POINTS:
        return card
    path = Path(folder) / f"{name}.pwl.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {name} data\n" + card)
    return f'.include "{path.resolve()}"\n'


def aggressor_patterns(count, state=0x7F):
    """The two aggressors' PRBS7 bits, shifted against the victim's sequence from state."""
    return [prbs7(count, prbs7_state(shift, state)) for shift in AGGRESSOR_SHIFTS]
