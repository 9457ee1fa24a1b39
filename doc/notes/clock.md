# Clock path design notes

These notes record the interpolator and clock buffer designs that did not work, why they failed, and what replaced them. Read them before you resize pi or clkbuf_trim or change their benches.

## NMOS switches with a 0.1 fF unit load

The first clkbuf_trim had a 2-fin first stage and binary capacitors of 0.1 fF to 3.2 fF, each behind one NMOS of 1, 1, 1, 2, 4 and 8 fins. At tt it gave 15 reversals in 63 steps and a largest step of 2.0 ps. A switch that turns on adds its own gate and junction capacitance and the 0.15 fF wire estimate of its load net, about 0.2 fF in all, which is twice the unit capacitor. Bit 0 moved the delay by 1.4 ps and bit 1 by 1.7 ps, so the binary weighting was lost.

The same design moved the output duty cycle from 50.1% at code 0 to 57.9% at code 63. An NMOS switch conducts poorly near VDD, so the rising edge of the middle node sees less of the load than the falling edge, and the output's rising edge moves more than its falling edge.

The switches are now transmission gates, which load both edges alike. Their fins are binary (1 to 32), so the switch parasitics scale with the bit. Each capacitor is 0.6 fF times 2^k less the 0.15 fF wire estimate of its own net. The first stage has 22 PMOS and 19 NMOS fins, which sets the step and centres the duty cycle.

## Large capacitors behind small switches

With 0.5 fF units and switches of 1, 1, 1, 2, 4 and 8 fins, bit 5 (16 fF behind 8 fins) moved the delay by less than 16 times bit 0. A switch time constant of more than 10 ps hides part of its capacitor from an edge of about 20 ps. Keep the switch fins in proportion to the capacitor.

## Wire estimate and the 31 to 32 step

Even with binary switches the step from code 31 to 32 was -0.7 ps at tt, because each of the six load nets carries the same 0.15 fF wire estimate, which adds five times to code 31 and once to code 32. The capacitors are therefore reduced by the wire estimate. With 0.4 fF units that was enough at nominal wire loads, but with doubled wire loads (`wire_scale` 2) the step from 31 to 32 was -0.26 ps and the step from 47 to 48 was -0.04 ps at tt. With 0.6 fF units every step stays positive with doubled wire loads, the smallest being 0.16 ps at tt.

## Operating point with the slicer on the clock

The operating point of a deck with clkbuf_trim driving the clock of a strongarm does not converge (ngspice ends with a time step too small at the buffer input), although each block alone has one. The block benches of the clock path start with `uic` and leave the first cycle out of every measure.

## Slow weights after a code step

With 1-fin decoder gates, unit 1 changed over 112 ps after the step from code 15 to 16 at tt, because its weight waits for the sector parity (two XOR stages) and then a 4-input NOR. An interpolator edge inside that time was up to 3.3 ps away from its static position. The first pi bench read each code's delay from an output edge at least 133 ps after the step, which at ss still caught edges that the interpolator had formed before the weights settled, and showed 2 reversals and an INL of 7.8 degrees that codes held still do not have. The parity and weight gates now have 2 fins (92 ps at tt, 119 ps at ss), and the bench reads each code from an output edge whose interpolator edge comes at least 150 ps after the step. In the link the code changes at most once per 2 ns, so the settling time only matters to the bench.

## Hold time of the code walk

With each code held for 362 ps and the delay read from 112 ps after the step, one code had no output edge in its window, because the window was shorter than one period and one step. The window must be longer than 250 ps plus a step. The walk now holds each code for 390 ps.

## Time step of the code walk

The code walk failed with a time step too small at a phase input, with Gear integration and a 5 ps step limit at tt and a 4 ps limit at ff. Trapezoidal integration with a 4 ps limit ran at all three corners, and Gear with a 3 ps limit also ran at ff but cost 12% more CPU time, which the bench's budget does not allow.

## Interpolator of 130 transistors

The interpolator now has 130 transistors in place of 256, because every BSIM-CMG device costs the same simulation time whatever its size and the lane holds four interpolators. The schematic xschem/pi.sch has no generator, and the reason for each size stands at the head of its group. Pass-gate trees pick the even and odd phases, and each is buffered by an inverter with a slew capacitor (2 fins at first, 8 fins since the scaling described below). A third buffered phase, ph_half, is ph_odd while gray2 is high and ph_even otherwise. Units 1 to 3 take ph_odd or ph_half and units 5 to 7 take ph_even or ph_half, by selects decoded from gray[1:0] alone. Unit 4 always takes ph_half and unit 8 takes ph_odd in odd sectors. One code step still moves exactly one unit, and the decoder with the Gray complements needs 34 transistors. The sections above on decoder settling describe the earlier 256-transistor decoder.

## Unit inputs chosen by pass gates

In the first cut each unit was an inverter behind a pass-gate 2:1 mux, and ph_half was a passive node behind one 4-fin pass gate. At tt the INL was 10.3 degrees with one reversal and a largest step of 2.6 codes. The steps were about 1.5 ps in the first half of each sector and 6 to 7 ps in the second half. ph_half carried up to seven unit inputs and its 1 fF clock-wire estimate through the pass gate, so it lagged the phases driven directly, and each unit's input load moved from one phase to the other with the code. Tristate unit pairs now put a fixed load on each phase, and ph_half has its own driver and slew capacitor.

## A single inverter as the middle unit

Unit 4 is a single inverter because a tristate pair would take the count past 130. With tristate units of 1 fin, unit 4 as one rvt fin weighed about 2.2 units, and the middle step of every sector was 8.6 to 9.2 ps at tt. With tristate units of 2 fins the middle step is about 4.9 ps at tt.

## The ph_half tap on the tree outputs

The tap that feeds ph_half hangs on even_in or odd_in, depending on gray2, and delays whichever phase it loads. With 2-fin tree pass gates and a 2-fin tap, the steps at ss were about 2.7 ps in the first half of each sector and up to 7.1 ps in the second, the INL was 6.1 degrees and the largest step of the code walk was 2.03 codes. A 4-fin tap made it worse (8.7 degrees at ss). The tree pass gates now have 4 fins and the tap 1 fin, which gives 3.9 degrees at ss.

## Slower phase edges

Slew capacitors of 3.5 fF on ph_even and ph_odd and 1.8 fF on ph_half, in place of 2.5 fF and 0.8 fF, gave an INL of 5.7 degrees and a largest step of 2.07 codes at ss, because ph_half then fell 4.5 ps after ph_even there. At ff the INL improved only from 5.6 to 5.1 degrees. The capacitors stay at 2.5 fF and 0.8 fF.

## Select gates of 1 fin

Each fine select drives two units, one that moves and one that changes between two nodes carrying the same phase. While a select and its complement are both high, both units lack their pull-up. With 1-fin select gates, a code step that came during an interpolator edge moved the output by 1.92 codes at ss. With 2-fin select gates the largest move at ss is 1.56 codes.

## Slicer clock duty behind the new interpolator

With equal fins in the first output inverter of the 130-transistor interpolator, the slicer clock in the pi bench was high for only 45.6% of the cycle at tt, 45.7% at ss and 46.3% at ff, against 48.3% at tt behind the earlier interpolator. The high time also changes by about 3 points across the codes. An NMOS of 3 fins against a PMOS of 2 in that inverter brings the rising edge of out earlier. With an NMOS of 4 fins the duty reached 54.5% at ss, too close to the 55% limit.

## Unequal clock loads on the four slices

clk0 used to carry the synchroniser, divider and hold latches of rx_demux2 (12 P and 10 N fins) on top of its slicer and retiming flip-flop, so slice 0 started late and used up part of the trim's early side at ff. rx_retime now hangs dummy gates, tied to the rails, on clk[1] to clk[3]. Dummies with the same 12 P and 10 N fins overshot, and clk0 came 0.8 ps earlier than the other three clocks at ss, because a device tied to the rails shows its whole gate capacitance while the stacked devices of the demux show less. With 10 P and 8 N fins the four slice clocks at mid-scale trim differ by 0.10 ps at tt, 0.04 ps at ss and 0.14 ps at ff (figure slice_clock_skew_ps of `benches/clkbuf.py`, schematic), each from its own phase with the slicers, rx_retime on all four clocks and rx_demux2 on clk0.

The pi and clkbuf benches load each clock with a slicer and one of clk[1] to clk[3] of an rx_retime, which with its dummy is the whole load of a slice clock.

## Trim span with the slice's clock load

With the slice's clock load and 0.6 fF units, the trim spanned -10.18/+9.61 ps at ff. It must reach 6 ps plus half the largest interpolator step on each side, and the pi bench's largest step at ff is 1.745 codes (6.8 ps), so 9.41 ps, which left 0.2 ps. The units are now 0.65 fF, and the trim spans -15.91/+14.47 ps at tt, -22.27/+15.95 ps at ss and -10.73/+10.09 ps at ff, in steps of at most 0.61, 0.87 and 0.37 ps (`benches/clkbuf.py`, schematic).

## Code walk across each sector boundary

A single crossing of each sector boundary tests the decoder at one point of the clock cycle only. The pi bench's code walk now crosses every boundary forward, back and forward again, each crossing 140 ps later in the cycle than the last, and takes each code's delay from its first hold. With it, and with the slice's clock load, the walk gained and lost no edge at tt, ss or ff, the largest step of the walk was 1.39, 1.67 and 1.75 codes and the INL 3.7, 3.3 and 5.6 degrees (`benches/pi.py`, schematic).

## Switch gates held by 1-fin inverters

At ss devices, 0.665 V and -40 C, a corner that the ranges allow beside the locked ones, the trim's step from code 31 to 32 was 1.11 ps against the plan's 1 ps (`benches/clkbuf.py`, schematic). Each transmission gate's PMOS half had its gate held by a 1-fin inverter, so the 32-fin PMOS of bit 5 coupled the edge on the middle node into its own gate, and the weak inverter let that gate move during the edge. Bit 5 then added 22.03 ps against 20.93 ps for bits 0 to 4 together. Each inverter now has the fins of its switch (1 to 32), with no change in device count. The same bench gave a largest step of 0.73 ps at ss -40 C, and spans of -10.50/+10.22 ps with a largest step of 0.36 ps at ff. The case stays as a row of `signoff/crossed.toml`.

## An early/late crossbar for lower mismatch (not kept)

In this interpolator units 1 to 3 move onto ph_odd in even sectors and units 7 to 5 onto ph_even in odd sectors, so codes 8 apart put different units and drivers on the later phase, and a device's threshold mismatch moves them by different amounts. `tools/pi_mismatch.py` holds four interpolators at every fourth code with mismatch seeds 1 and 2 (eight draws, delvtrand sigma 12 mV/sqrt(nfin)) and compares them with a run without mismatch. At ss the phase error changes over 8 codes by 0.41 ps rms (1.02 ps at most) at mid-sector codes and 0.61 ps rms (1.54 ps) at sector boundaries, and by 0.34 and 0.41 ps rms at tt, against the plan's 0.3 ps. Runs with the mismatch on one group of devices at a time put most of it at ss on the ph_even and ph_odd drivers, the units, the 1-fin ph_half tap and the tree pass gates.

A version with a crossbar of four pass gates after the trees, switched by the sector parity, fed the sector's earlier phase to a ph_early driver and its later one to ph_late, so that every unit had the same role at codes 8 apart. With 8-fin tree pass gates, a 2-fin tap, unit 8 as one rvt fin and one output inverter (the transistors for the crossbar), it met the pi rows at tt, ss and ff (INL 3.97, 4.42 and 4.53 degrees) and cut the change over 8 codes at ss to 0.11 and 0.21 ps rms. The change from a boundary code to the mid-sector code 4 codes on grew from 0.96 to 1.49 ps rms at ss, because ph_half and the early and late drivers now came through different numbers of pass gates. In the mismatch bench at ss (seeds 1 to 8, schematic) the skew after trim then rose from 2.29 to 4.38 ps, with the model itself keeping up to 3.96 ps after training, since the trained codes do not sit exactly 8 codes from the codes at which the slices were trimmed. The interpolator stays as it was.

## Clock buffer output stage for the slice load

The output stage of clkbuf_trim had 4 P and 4 N fins and drove about 85 fins of slicer, retiming and dummy clock gates, a fan-out of about 13. At ss and mid-scale trim its output rose from 20 to 80% in 39.7 ps and fell in 30.0 ps, so each slicer's sampling instant moved with every threshold in its clock path. With 16 P and 16 N fins, which cost no simulation time, the same edges took 17.4 and 13.7 ps (waveforms of `CORNER=ss python3 benches/clkbuf.py`). The trim span then shrank from -10.50/+10.22 ps to -8.20/+8.78 ps at ff, below the 9.41 ps that the interpolator's largest step asked for. The weak stage had turned the slower middle node at high codes into extra delay, which the strong stage no longer adds. The units grew from 0.65 fF to 0.8 fF (-9.37/+10.24 ps at ff), then to 0.85 fF (-10.08/+10.97 ps) and to 0.9 fF, which keeps 0.7 ps above the need of the final interpolator at ff.

The strong stage also lengthened the slicer clock's high time behind the interpolator. With 16 and 16 fins the pi bench gave a worst duty of 55.22% at ss against the 55% limit. The interpolator's own output duty fell from 52.4% to 51.2% on average at ss, but the buffer added 1.7 points where the weak stage had taken 1.1 away. With 14 P and 18 N fins the worst duty in the pi bench is 47.22%, 53.58% and 46.87% at tt, ss and ff. The final 14P/18N stage with 0.9 fF units gives edges of 20.8 ps rising and 14.6 ps falling at ss and mid-scale trim.

| Figure, `benches/clkbuf.py` | tt | ss | ff | ss_cold |
|---|---|---|---|---|
| Trim span, early side, 4P/4N and 0.65 fF | 15.41 ps | 21.73 ps | 10.50 ps | |
| Trim span, late side, 4P/4N and 0.65 fF | 14.81 ps | 16.48 ps | 10.22 ps | |
| Largest step, 4P/4N and 0.65 fF | 0.534 ps | 0.744 ps | 0.361 ps | |
| Trim span, early side, 14P/18N and 0.9 fF | 15.09 ps | 19.30 ps | 10.48 ps | 18.93 ps |
| Trim span, late side, 14P/18N and 0.9 fF | 15.47 ps | 13.60 ps | 11.45 ps | 16.75 ps |
| Largest step, 14P/18N and 0.9 fF | 0.580 ps | 0.709 ps | 0.394 ps | 0.703 ps |
| Duty at code 32, 14P/18N and 0.9 fF | 48.75% | 50.26% | 48.64% | 48.71% |
| Buffer power at code 32, 4P/4N and 0.65 fF | 77.0 uW | 73.0 uW | 80.9 uW | |
| Buffer power at code 32, 14P/18N and 0.9 fF | 98.6 uW | 92.2 uW | 102.5 uW | 91.5 uW |

The ss_cold column is the crossed corner of `signoff/crossed.toml` (ss devices, 0.665 V, -40 C), run with the bench's environment as signoff sets it. With doubled wire loads (`WIRE_SCALE=2`) the final buffer still has no step that goes backwards at tt, ss or ff, with largest steps of 0.630, 0.737 and 0.433 ps.

## Interpolator at four times the fins

Every transistor of pi now has four times its fins, so each threshold's sigma is half of what it was and the device count stays at 130. The slew capacitors grew so that each phase node keeps its time constant with its 1 fF wire estimate, which does not scale: 13 fF on ph_even and ph_odd for 2.5 fF, and 6.2 fF on ph_half for 0.8 fF. The NMOS of the output buffer's first inverter took 10 fins, not 12, because 12 put the slicer clock duty at 55.78% at ss behind the 16P/16N buffer. `tools/pi_mismatch.py` then gave these changes of phase error over 8 codes at ss, against 0.3 ps.

| Figure at ss, seeds 1 and 2 | 2-fin units | 8-fin units, final |
|---|---|---|
| Change at mid-sector codes, rms | 0.41 ps | 0.185 ps |
| Change at mid-sector codes, largest | 1.02 ps | 0.47 ps |
| Change at sector boundaries, rms | 0.61 ps | 0.194 ps |
| Change at sector boundaries, largest | 1.54 ps | 0.50 ps |
| Change at the slicer clock, mid-sector and boundary, rms | | 0.196 and 0.206 ps |

Scaled straight, with 3 fF on ph_mix and the 14P/18N buffer, the interpolator's INL rose from 3.7 to 5.7 degrees at tt and its largest step at ff from 1.75 to 2.30 codes, against 2. The steps at tt were 4.2, 5.8, 6.3 and 4.6 ps in the first half of each sector and 3.8, 2.6, 2.0 and 2.0 ps in the second, so ph_half came too early. The attempts below, each a pi bench run at ff (`CORNER=ff python3 benches/pi.py`, buffer units of 0.85 fF), set the final values.

| ph_even, ph_odd | ph_half | ph_mix | Largest step at ff | INL at ff | Reversals |
|---|---|---|---|---|---|
| 13 fF | 6.2 fF | 3 fF | 2.30 codes | 6.90 deg | 0 |
| 13 fF | 7.3 fF | 6 fF | 2.07 codes | 7.20 deg | 0 |
| 13 fF | 8.5 fF | 3 fF | 2.07 codes | 7.08 deg | 0 |
| 13 fF | 8.5 fF | 6 fF | 1.93 codes | 7.26 deg | 0 |
| 13 fF | 8.5 fF | 9 fF | 1.83 codes | 6.81 deg | 1 |
| 13 fF | 11 fF | 3 fF | 1.80 codes | 6.84 deg | 1 |
| 16 fF | 10.5 fF | 3 fF | 1.99 codes | 6.93 deg | 1 |
| 16 fF | 10.5 fF | 6 fF | 1.98 codes | 6.71 deg | 1 |

The ph_mix capacitor is new. It stands for the part of the mixing node that the 1 fF wire estimate no longer supplies at four times the unit fins. The row with 8.5 fF and 6 fF is kept. A unit 4 of 3 rvt fins in place of 4 gave 1.94 codes and 7.13 degrees at ff and was not kept. The interpolator draws 205, 185 and 242 uW at tt, ss and ff in the pi bench, against 60, 54 and 70 uW before and the plan's 0.5 mW.

With the 14P/18N buffer and 0.9 fF units, the pi bench (`CORNER=x python3 benches/pi.py`) gives these rows.

| Figure | tt | ss | ff |
|---|---|---|---|
| Nonmonotonic steps | 0 | 0 | 0 |
| INL | 4.30 deg | 3.61 deg | 7.26 deg |
| Largest step of the code walk | 1.40 codes | 1.57 codes | 1.92 codes |
| Worst slicer clock duty | 47.22% | 53.58% | 46.87% |
| Edges gained or lost | 0 | 0 | 0 |

At ff the INL stays under the 8 degree stretch by 0.74 degree and the largest step under 2 codes by 0.08 code, against 5.62 degrees and 1.75 codes before. `tools/pi_mismatch.py` at tt gives 0.205 ps rms at mid-sector codes and 0.152 ps at sector boundaries, against 0.34 and 0.41 ps before, and 0.156 and 0.103 ps at ff.

## Skew after trim with the sharper slice clocks

The mismatch bench (`CORNER=x MISMATCH_JOBS=3 python3 benches/mismatch.py`, seeds 1 to 8, schematic) gives these figures with the 14P/18N buffer and the interpolator of 8-fin units.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| skew_after_trim_ps, before, 3 ps step | at most 2 | 1.142 | 1.798 | 1.272 |
| skew_after_trim_ps, 3 ps step | at most 2 | 1.047 | 1.117 | 1.313 |
| skew_range_ps | at least 6 | 13.23 | 8.772 | 8.178 |
| offset_after_trim_mv | at most 6 | 2.294 | 4.447 | 2.672 |
| offset_range_mv | at least 36 | 48.16 | 44.96 | 49.43 |

The worst skew at ss fell by 0.68 ps, and every corner is under 1.5 ps. At ff it rose by 0.04 ps. There the model itself keeps 0.38 to 1.17 ps of skew after training (model_skew_after_ps of each seed), against 0.21 to 0.95 ps at ss, and slice 3 (interpolator code 7) decides 0.58 to 1.18 ps later than slice 0 in every seed. A skew that the model keeps after training comes from the trained codes and not from the clock path, so look at the skew step of the training before you resize the clock path again. The offset after trim at ss fell from 4.742 to 4.447 mV, and the stretch of 3 mV is still missed there.

The mismatch bench's chain decks then moved to a 1.5 ps step (the mismatch notes, section Time step of the skew decks). In the clean-clone CI sign-off run of 809b787, on the same circuits with that step, the worst skew after trim was 0.994 ps at tt (seed 6), 1.365 ps at ss (seed 2) and 1.117 ps at ff (seed 6), and the receiver took 0.149 pJ/bit at tt in the lane, against 0.114 pJ/bit with the 4-fin buffer and 2-fin interpolator units.
