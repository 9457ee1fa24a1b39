#!/usr/bin/env python3
# Phase interpolator schematic

from sheet import Sheet, inverter, nor2, select

DRIVER_FINS = 2
SLEW_CAP = "2f"
SHARED_FINS = 4
UNIT_FINS = 1


def main():
    ports = [("ipin", "ph[7:0]"), ("ipin", "gray[5:0]"), ("opin", "out"), ("iopin", "vdd"), ("iopin", "vss")]
    sheet = Sheet("pi", ports, "draw_pi")
    sheet.text("binary code c = gray-to-binary of gray, sector s = c / 8, out follows ph[s] and ph[s + 1] weighted by c mod 8",
               -600, -200, 0.3)
    sheet.text("static logic only, no clocked state", -600, -160, 0.3)

    # invert the Gray bits
    sheet.group("Gray complements", "1 fin: static selects, settle long before the code is used")
    for bit in range(1, 6):
        inverter(sheet, f"gray[{bit}]", f"gray{bit}_b")

    # decode the fine selects
    sheet.group("fine selects from gray[1:0]", "any = gray1 or gray0, last = gray1 and not gray0",
                "each changes once on a step of gray[0] or gray[1] and never glitches")
    nor2(sheet, "gray[1]", "gray[0]", "any_b")
    inverter(sheet, "any_b", "any")
    nor2(sheet, "gray1_b", "gray[0]", "last")
    inverter(sheet, "last", "last_b")

    # decode the sector parity
    sheet.group("sector parity", "odd = gray5 xor gray4 xor gray3, high in sectors 1, 3, 5 and 7",
                "pass-gate xor: one Gray bit moves per step, so odd changes once at a sector step")
    select(sheet, "gray[5]", "gray5_b", "upper", "gray[4]", "gray4_b")
    inverter(sheet, "upper", "upper_b")
    select(sheet, "upper", "upper_b", "odd", "gray[3]", "gray3_b")
    select(sheet, "upper_b", "upper", "odd_b", "gray[3]", "gray3_b")

    # select the even and odd phases
    sheet.group("even phase mux", "pass-gate tree: ph0 and ph4 by gray4, ph2 and ph6 by gray5, then the pair by gray3",
                "gray4 and gray5 only move while the other branch is chosen, gray3 only while the even weight is zero",
                f"{DRIVER_FINS} fin driver and {SLEW_CAP} make edges of about 35 ps, near the 31.25 ps phase spacing,",
                "which keeps the interpolation linear and the unit loads small beside it")
    select(sheet, "ph[0]", "ph[4]", "even_low", "gray[4]", "gray4_b")
    select(sheet, "ph[2]", "ph[6]", "even_high", "gray[5]", "gray5_b")
    select(sheet, "even_low", "even_high", "even_in", "gray[3]", "gray3_b")
    inverter(sheet, "even_in", "ph_even", DRIVER_FINS)
    sheet.capacitor("ph_even", "vss", SLEW_CAP)

    sheet.group("odd phase mux", "pass-gate tree: ph1 and ph3, ph7 and ph5 by gray4, then the pair by gray5",
                "gray4 only moves while the odd weight is zero, gray5 only while the other branch is chosen",
                "sized as the even mux")
    select(sheet, "ph[1]", "ph[3]", "odd_low", "gray[4]", "gray4_b")
    select(sheet, "ph[7]", "ph[5]", "odd_high", "gray[4]", "gray4_b")
    select(sheet, "odd_low", "odd_high", "odd_in", "gray[5]", "gray5_b")
    inverter(sheet, "odd_in", "ph_odd", DRIVER_FINS)
    sheet.capacitor("ph_odd", "vss", SLEW_CAP)

    # share the middle unit's choice
    sheet.group("shared half choice", "ph_half is ph_odd in the upper half of the sector code (gray2 high)",
                f"{SHARED_FINS} fins: carries up to seven unit inputs with less than 1 ps of extra delay")
    select(sheet, "ph_even", "ph_odd", "ph_half", "gray[2]", "gray2_b", SHARED_FINS)

    # weight the units
    sheet.group("interpolator units", "u = Gray value of gray[2:0], unit k is on ph_odd when u >= k, unit 8 when the sector is odd",
                "so ph_odd carries u + odd of 8 units, and one code step moves exactly one unit",
                "units 1 to 3 take ph_odd when their select is high, else ph_half",
                "units 5 to 7 take ph_even when their select is high, else ph_half, unit 4 always ph_half",
                "1 fin units: each adds one eighth of the current into ph_mix")
    units = [(1, "ph_half", "ph_odd", "any", "any_b"), (2, "ph_half", "ph_odd", "gray[1]", "gray1_b"),
             (3, "ph_half", "ph_odd", "last", "last_b"), (5, "ph_half", "ph_even", "last", "last_b"),
             (6, "ph_half", "ph_even", "gray[1]", "gray1_b"), (7, "ph_half", "ph_even", "any", "any_b"),
             (8, "ph_even", "ph_odd", "odd", "odd_b")]
    for unit, low, high, choose, choose_b in units:
        select(sheet, low, high, f"unit{unit}_in", choose, choose_b)
        inverter(sheet, f"unit{unit}_in", "ph_mix", UNIT_FINS)
    inverter(sheet, "ph_half", "ph_mix", UNIT_FINS)

    # buffer the output
    sheet.group("output buffer", "2 and 4 fins: sharpen ph_mix and drive one clkbuf_trim input")
    inverter(sheet, "ph_mix", "ph_sharp", 2)
    inverter(sheet, "ph_sharp", "out", 4)
    sheet.write()


if __name__ == "__main__":
    main()
