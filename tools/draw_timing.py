#!/usr/bin/env python3
# Timing cell schematics

import sys

from sheet import Sheet, clocked_inverter, inverter, pass_gate


# gates

def flop_rise(sheet, d, clock, out, name, reset=None, reset_b=None, in_fins=1, out_fins=2):
    """True single-phase flip-flop on the rising edge, out is the inverse of d."""
    # sample d and the synchronous reset while the clock is low
    if reset:
        sheet.fet("p", f"{name}_top", reset, "vdd")
        sheet.fet("p", f"{name}_up", d, f"{name}_top")
        sheet.fet("n", f"{name}_x", reset, "vss")
    elif reset_b:
        sheet.fet("p", f"{name}_up", reset_b, "vdd")
        sheet.fet("p", f"{name}_up", d, "vdd")
        sheet.fet("n", f"{name}_low", reset_b, "vss")
    else:
        sheet.fet("p", f"{name}_up", d, "vdd", in_fins)
    sheet.fet("p", f"{name}_x", clock, f"{name}_up", in_fins)
    sheet.fet("n", f"{name}_x", d, f"{name}_low" if reset_b else "vss", in_fins)

    # precharge while the clock is low, evaluate while it is high
    sheet.fet("p", f"{name}_y", clock, "vdd")
    sheet.fet("n", f"{name}_y", f"{name}_x", f"{name}_foot", 2)
    sheet.fet("n", f"{name}_foot", clock, "vss", 2)

    # drive out while the clock is high, hold it while low
    sheet.fet("p", out, f"{name}_y", "vdd", out_fins)
    sheet.fet("n", out, clock, f"{name}_tail", out_fins)
    sheet.fet("n", f"{name}_tail", f"{name}_y", "vss", out_fins)


def flop_fall(sheet, d, clock, out, name, force_low_b=None):
    """True single-phase flip-flop on the falling edge, out is the inverse of d."""
    # sample d while the clock is high
    sheet.fet("p", f"{name}_x", d, "vdd")
    sheet.fet("n", f"{name}_x", clock, f"{name}_down")
    sheet.fet("n", f"{name}_down", d, "vss")

    # discharge while the clock is high, evaluate while it is low
    sheet.fet("p", f"{name}_head", clock, "vdd", 2)
    sheet.fet("p", f"{name}_y", f"{name}_x", f"{name}_head", 2)
    if force_low_b:
        sheet.fet("p", f"{name}_y", force_low_b, "vdd")
    sheet.fet("n", f"{name}_y", clock, "vss")

    # drive out while the clock is low, hold it while high
    sheet.fet("p", f"{name}_top", clock, "vdd", 2)
    sheet.fet("p", out, f"{name}_y", f"{name}_top", 2)
    sheet.fet("n", out, f"{name}_y", "vss", 2)


def latch_low(sheet, d, clock, out, name):
    """Single-phase latch, open while the clock is low."""
    sheet.fet("p", f"{name}_up", d, "vdd")
    sheet.fet("p", f"{name}_x", clock, f"{name}_up")
    sheet.fet("n", f"{name}_x", d, "vss")
    sheet.fet("p", f"{name}_top", f"{name}_x", "vdd", 2)
    sheet.fet("p", out, clock, f"{name}_top", 2)
    sheet.fet("n", out, f"{name}_x", "vss", 2)


# cells

def rx_retime():
    ports = [("ipin", f"d[{n}]") for n in range(3, -1, -1)] + [("ipin", f"clk[{n}]") for n in range(3, -1, -1)]
    ports += [("opin", f"q[{n}]") for n in range(3, -1, -1)] + [("iopin", "vdd"), ("iopin", "vss")]
    sheet = Sheet("rx_retime", ports, "draw_timing")
    for n in range(4):
        clock = (n + 3) % 4
        sheet.group(f"slice {n} retimed by clk[{clock}]", "single-phase flip-flop: no local clock inverters",
                    "2 fin first stage: 5 ps less setup at ss", "2 fin out: drives the demux")
        flop_rise(sheet, f"d[{n}]", f"clk[{clock}]", f"slice{n}_b", f"slice{n}", in_fins=2)
        inverter(sheet, f"slice{n}_b", f"q[{n}]", 2)
    sheet.write()


def rx_demux2():
    ports = [("ipin", f"q[{n}]") for n in range(3, -1, -1)] + [("ipin", "clk0"), ("ipin", "rst")]
    ports += [("opin", f"data[{k}]") for k in range(7, -1, -1)] + [("opin", "clk2g"), ("iopin", "vdd"), ("iopin", "vss")]
    sheet = Sheet("rx_demux2", ports, "draw_timing")

    sheet.group("reset synchroniser", "rst may move at any time", "reset_sync is rst two clk0 edges later")
    flop_rise(sheet, "rst", "clk0", "reset_early_b", "sync_first", out_fins=1)
    flop_rise(sheet, "reset_early_b", "clk0", "reset_sync", "sync_second", out_fins=1)

    sheet.group("divide-by-two of clk0", "the reset enters the first stage with the data, so it has the data's hold time",
                "clk2g first rises on the second clk0 edge after reset_sync falls", "4 fin: 28 capture clock gates and the logic's clock root")
    flop_rise(sheet, "half", "clk0", "half", "divider", reset="reset_sync")
    inverter(sheet, "half", "clk2g_b", 2)
    inverter(sheet, "clk2g_b", "clk2g", 4)

    sheet.group("slice 1 and slice 2 hold latches", "open while clk0 is low: move q[1] and q[2] away from the capture edges")
    latch_low(sheet, "q[1]", "clk0", "q1_held", "hold1")
    latch_low(sheet, "q[2]", "clk0", "q2_held", "hold2")

    for k, (slice_, source) in enumerate(((1, "q1_held"), (2, "q2_held"), (3, "q[3]"), (0, "q[0]"))):
        sheet.group(f"slice {slice_} on the rising edge to data[{k}]", "C2MOS flip-flop on the rising edge of clk2g,",
                    "then a C2MOS latch open while clk2g is low, so the bit moves on the falling edge")
        clocked_inverter(sheet, source, f"early{k}_master", "clk2g_b", "clk2g", f"early{k}_master")
        clocked_inverter(sheet, f"early{k}_master", f"early{k}_slave", "clk2g", "clk2g_b", f"early{k}_slave")
        clocked_inverter(sheet, f"early{k}_slave", f"early{k}_b", "clk2g_b", "clk2g", f"early{k}_out")
        inverter(sheet, f"early{k}_b", f"data[{k}]", 2)
        sheet.group(f"slice {slice_} on the falling edge to data[{k + 4}]", "single-phase flip-flop on the falling edge of clk2g")
        flop_fall(sheet, source, "clk2g", f"late{k}_b", f"late{k}")
        inverter(sheet, f"late{k}_b", f"data[{k + 4}]", 2)
    sheet.write()


def tx_clkdiv():
    ports = [("ipin", "ph0"), ("ipin", "rst"), ("opin", "clk2g_tx"), ("opin", "clk_core"), ("iopin", "vdd"), ("iopin", "vss")]
    sheet = Sheet("tx_clkdiv", ports, "draw_timing")

    sheet.group("reset synchroniser", "rst may move at any time", "reset_sync is rst two ph0 edges later")
    flop_rise(sheet, "rst", "ph0", "reset_early_b", "sync_first", out_fins=1)
    flop_rise(sheet, "reset_early_b", "ph0", "reset_sync", "sync_second", out_fins=1)

    sheet.group("divide-by-two", "half_b is set while reset_sync is high", "the reset enters the first stage with the data, so it has the data's hold time",
                "4 fin: drives tx_retime2 and the write clock root")
    inverter(sheet, "reset_sync", "reset_sync_b", 1)
    flop_rise(sheet, "half_b", "ph0", "half_b", "divider", reset_b="reset_sync_b")
    inverter(sheet, "half_b", "clk2g_tx", 4)

    sheet.group("divide-by-four of clk2g_tx", "two-stage Johnson counter on the falling edge of clk2g_tx",
                "clk2g_tx stands low during reset, so reset_sync_b presets both stages",
                "the preset ends with the reset of the divide-by-two, after clk2g_tx has fallen for the last time")
    flop_fall(sheet, "count_b_b", "clk2g_tx", "count_a_b", "count_a", force_low_b="reset_sync_b")
    inverter(sheet, "count_a_b", "count_a", 1)
    flop_fall(sheet, "count_a", "clk2g_tx", "count_b_b", "count_b", force_low_b="reset_sync_b")
    inverter(sheet, "count_b_b", "count_b", 1)

    sheet.group("core clock retimed on ph0", "same flip-flop and buffer as clk2g_tx, so clk_core rises with it",
                "count_b is 190 ps settled before each ph0 edge")
    flop_rise(sheet, "count_b", "ph0", "core_b", "core", reset_b="reset_sync_b")
    inverter(sheet, "core_b", "clk_core", 4)
    sheet.write()


def tx_retime2():
    ports = [("ipin", f"d[{i}]") for i in range(7, -1, -1)] + [("ipin", name) for name in ("clk2g_tx", "ph0", "ph2", "ph4", "ph6")]
    ports += [("opin", f"q[{n}]") for n in range(3, -1, -1)] + [("iopin", "vdd"), ("iopin", "vss")]
    sheet = Sheet("tx_retime2", ports, "draw_timing")

    sheet.group("word phase from the write clock", "ph6 samples clk2g_tx at least 75 ps from either edge",
                "word6 is high from ph6 after clk2g_tx rises, word4 one ph4 later")
    flop_rise(sheet, "clk2g_tx", "ph6", "word6_b", "word6", out_fins=1)
    inverter(sheet, "word6_b", "word6", 1)
    flop_rise(sheet, "word6_b", "ph4", "word4", "word4", out_fins=1)
    inverter(sheet, "word4", "word4_b", 1)
    inverter(sheet, "word4_b", "capture_clk", 2)
    inverter(sheet, "clk2g_tx", "clk2g_tx_b", 1)

    sheet.group("d[2] captured on ph4", "ph4 samples d[2] about 290 ps after it moves and 200 ps before it moves again",
                "so that lane 2 does not sample the input only 80 ps after it moves")
    flop_rise(sheet, "d[2]", "ph4", "held2_b", "held2", out_fins=1)
    inverter(sheet, "held2_b", "held2", 1)

    sheet.group("second half and d[3] captured on capture_clk", "capture_clk rises about 340 ps after d moves and 150 ps before it moves again",
                "1 fin out: each drives one pass gate")
    for i in range(3, 8):
        flop_rise(sheet, f"d[{i}]", "capture_clk", f"held{i}_b", f"held{i}", out_fins=1)
        inverter(sheet, f"held{i}_b", f"held{i}", 1)

    lanes = ((0, "d[0]", "held4", "word6", "word6_b", "ph4"), (1, "d[1]", "held5", "clk2g_tx_b", "clk2g_tx", "ph6"),
             (2, "held2", "held6", "word4", "word4_b", "ph0"), (3, "held3", "held7", "word6_b", "word6", "ph2"))
    for n, first, second, select, select_b, clock in lanes:
        sheet.group(f"lane {n} on {clock}", f"{first} in the first half of the word, {second} in the second",
                    f"{select} changes 75 ps or more away from any {clock} edge", "2 fin out: drives one branch of tx_mux4")
        pass_gate(sheet, first, f"lane{n}_d", select, select_b)
        pass_gate(sheet, second, f"lane{n}_d", select_b, select)
        flop_rise(sheet, f"lane{n}_d", clock, f"lane{n}_b", f"lane{n}", out_fins=1)
        inverter(sheet, f"lane{n}_b", f"q[{n}]", 1)
    sheet.write()


def tx_mux4():
    ports = [("ipin", f"q[{n}]") for n in range(3, -1, -1)] + [("ipin", f"ph{k}") for k in (0, 2, 4, 6)]
    ports += [("opin", "out"), ("iopin", "vdd"), ("iopin", "vss")]
    sheet = Sheet("tx_mux4", ports, "draw_timing")
    for n in range(4):
        opens, closes = f"ph{2 * n}", f"ph{(2 * n + 2) % 8}"
        low = (f"ph{(2 * n + 4) % 8}", closes)
        high = (opens, f"ph{(2 * n + 6) % 8}")
        sheet.group(f"lane {n} window", f"high while {opens} is high and {closes} is low",
                    "NOR of the two phases that are low in the window, NAND of the two that are high",
                    "4 fin clocked inverter: settles within a UI at ss with junctions")
        sheet.fet("p", f"lane{n}_nor", low[0], "vdd", 4)
        sheet.fet("p", f"lane{n}_window", low[1], f"lane{n}_nor", 4)
        sheet.fet("n", f"lane{n}_window", low[0], "vss", 2)
        sheet.fet("n", f"lane{n}_window", low[1], "vss", 2)
        sheet.fet("p", f"lane{n}_window_b", high[0], "vdd", 2)
        sheet.fet("p", f"lane{n}_window_b", high[1], "vdd", 2)
        sheet.fet("n", f"lane{n}_window_b", high[0], f"lane{n}_nand", 4)
        sheet.fet("n", f"lane{n}_nand", high[1], "vss", 4)
        sheet.fet("p", f"lane{n}_up", f"q[{n}]", "vdd", 4)
        sheet.fet("p", "mux_b", f"lane{n}_window_b", f"lane{n}_up", 4)
        sheet.fet("n", "mux_b", f"lane{n}_window", f"lane{n}_down", 4)
        sheet.fet("n", f"lane{n}_down", f"q[{n}]", "vss", 4)
    sheet.group("output inverter", "6 fin: 5 fF pre-driver")
    inverter(sheet, "mux_b", "out", 6)
    sheet.write()


CELLS = {"rx_retime": rx_retime, "rx_demux2": rx_demux2, "tx_clkdiv": tx_clkdiv, "tx_retime2": tx_retime2, "tx_mux4": tx_mux4}


def main():
    names = sys.argv[1:] or list(CELLS)
    for name in names:
        if name not in CELLS:
            sys.exit(f"draw_timing: no cell {name}")
        CELLS[name]()


if __name__ == "__main__":
    main()
