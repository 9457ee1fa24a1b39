#!/usr/bin/env python3
# Phase interpolator schematic

from sheet import Sheet, clocked_inverter, inverter, nor2, select

TREE_FINS = 4
DRIVER_FINS = 2
SLEW_CAP = "2.5f"
HALF_CAP = "0.8f"
HALF_TAP_FINS = 1
HALF_DRIVER_FINS = 2
MIDDLE_FLAVOUR = "rvt"
UNIT_FINS = 2
SELECT_FINS = 2


def main():
    ports = [("ipin", "ph[7:0]"), ("ipin", "gray[5:0]"), ("opin", "out"), ("iopin", "vdd"), ("iopin", "vss")]
    sheet = Sheet("pi", ports, "draw_pi")
    sheet.text("binary code c = gray-to-binary of gray, sector s = c / 8, out follows ph[s] and ph[s + 1] weighted by c mod 8",
               -600, -200, 0.3)
    sheet.text("static logic only, no clocked state", -600, -160, 0.3)

    # invert the Gray bits
    sheet.group("Gray complements", f"{SELECT_FINS} fins, as all select gates: a unit in mid-change lacks its pull-up or pull-down,",
                "so fast selects keep a step that lands on an edge within two codes (1 fin gave 1.9 codes at ss)")
    for bit in range(1, 6):
        inverter(sheet, f"gray[{bit}]", f"gray{bit}_b", SELECT_FINS)

    # decode the fine selects
    sheet.group("fine selects from gray[1:0]", "any = gray1 or gray0, last = gray1 and not gray0",
                "each changes once on a step of gray[0] or gray[1] and never glitches")
    nor2(sheet, "gray[1]", "gray[0]", "any_b", SELECT_FINS)
    inverter(sheet, "any_b", "any", SELECT_FINS)
    nor2(sheet, "gray1_b", "gray[0]", "last", SELECT_FINS)
    inverter(sheet, "last", "last_b", SELECT_FINS)

    # decode the sector parity
    sheet.group("sector parity", "odd = gray5 xor gray4 xor gray3, high in sectors 1, 3, 5 and 7",
                "pass-gate xor: one Gray bit moves per step, so odd changes once at a sector step")
    select(sheet, "gray[5]", "gray5_b", "upper", "gray[4]", "gray4_b", SELECT_FINS)
    inverter(sheet, "upper", "upper_b", SELECT_FINS)
    select(sheet, "upper", "upper_b", "odd", "gray[3]", "gray3_b", SELECT_FINS)
    inverter(sheet, "odd", "odd_b", SELECT_FINS)

    # select the even and odd phases
    sheet.group("even phase mux", "pass-gate tree: ph0 and ph4 by gray4, ph2 and ph6 by gray5, then the pair by gray3",
                "gray4 and gray5 only move while the other branch is chosen, gray3 only where the even weight goes to zero",
                f"{TREE_FINS} fin pass gates: the half mux tap on even_in or odd_in moves their edge little, even at ss",
                f"{DRIVER_FINS} fin driver and {SLEW_CAP}: edges of 28 to 35 ps at tt, near the 31.25 ps phase spacing, keep the interpolation linear")
    select(sheet, "ph[0]", "ph[4]", "even_low", "gray[4]", "gray4_b", TREE_FINS)
    select(sheet, "ph[2]", "ph[6]", "even_high", "gray[5]", "gray5_b", TREE_FINS)
    select(sheet, "even_low", "even_high", "even_in", "gray[3]", "gray3_b", TREE_FINS)
    inverter(sheet, "even_in", "ph_even", DRIVER_FINS)
    sheet.capacitor("ph_even", "vss", SLEW_CAP)

    sheet.group("odd phase mux", "pass-gate tree: ph1 and ph3, ph7 and ph5 by gray4, then the pair by gray5",
                "each step of gray4 or gray5 comes where the odd weight goes to zero", "sized as the even mux")
    select(sheet, "ph[1]", "ph[3]", "odd_low", "gray[4]", "gray4_b", TREE_FINS)
    select(sheet, "ph[7]", "ph[5]", "odd_high", "gray[4]", "gray4_b", TREE_FINS)
    select(sheet, "odd_low", "odd_high", "odd_in", "gray[5]", "gray5_b", TREE_FINS)
    inverter(sheet, "odd_in", "ph_odd", DRIVER_FINS)
    sheet.capacitor("ph_odd", "vss", SLEW_CAP)

    # share the middle choice
    sheet.group("half phase mux", "ph_half is ph_odd while gray2 is high, else ph_even, and carries seven unit inputs",
                f"{HALF_TAP_FINS} fin tap: a light load on even_in and odd_in, which it moves with gray2",
                f"{HALF_DRIVER_FINS} fin driver and {HALF_CAP}: within 1 ps of ph_even at tt under the larger unit load",
                "a late ph_half makes the steps of the first half of each sector small and those of the second half large")
    select(sheet, "even_in", "odd_in", "half_in", "gray[2]", "gray2_b", HALF_TAP_FINS)
    inverter(sheet, "half_in", "ph_half", HALF_DRIVER_FINS)
    sheet.capacitor("ph_half", "vss", HALF_CAP)

    # weight the units
    sheet.group("interpolator units", "u = Gray value of gray[2:0], unit k is on ph_odd when u >= k, unit 8 when the sector is odd",
                "so ph_odd carries u + odd of 8 units, and one code step moves exactly one unit",
                "units 1 to 3 take ph_odd when their select is high, else ph_half",
                "units 5 to 7 take ph_even when their select is high, else ph_half, unit 4 always ph_half",
                f"{UNIT_FINS} fin tristate pairs: a fixed load on each phase whatever the code, one eighth of the current each",
                f"unit 4 is one {MIDDLE_FLAVOUR} inverter of 1 fin, the weakest single device, near the weight of a {UNIT_FINS} fin stack",
                "the middle step of each sector is about 4.7 ps at tt")
    units = [(1, "ph_half", "ph_odd", "any", "any_b"), (2, "ph_half", "ph_odd", "gray[1]", "gray1_b"),
             (3, "ph_half", "ph_odd", "last", "last_b"), (5, "ph_half", "ph_even", "last", "last_b"),
             (6, "ph_half", "ph_even", "gray[1]", "gray1_b"), (7, "ph_half", "ph_even", "any", "any_b"),
             (8, "ph_even", "ph_odd", "odd", "odd_b")]
    for unit, low, high, choose, choose_b in units:
        clocked_inverter(sheet, high, "ph_mix", choose, choose_b, f"unit{unit}_high", UNIT_FINS)
        clocked_inverter(sheet, low, "ph_mix", choose_b, choose, f"unit{unit}_low", UNIT_FINS)
    inverter(sheet, "ph_half", "ph_mix", 1, MIDDLE_FLAVOUR)

    # buffer the output
    sheet.group("output buffer", "2 fins up and 3 down: the rising out edge comes earlier, which centres the slicer clock duty",
                "(45.6% at tt with 2 and 2, 54.5% at ss with 2 and 4)", "4 fins: drive one clkbuf_trim input")
    sheet.fet("p", "ph_sharp", "ph_mix", "vdd", 2)
    sheet.fet("n", "ph_sharp", "ph_mix", "vss", 3)
    inverter(sheet, "ph_sharp", "out", 4)
    sheet.write()


if __name__ == "__main__":
    main()
