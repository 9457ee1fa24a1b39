# Lane integration notes

These notes record what failed when the blocks were first joined into the lane, why, and what replaced it.

## A supply net named like a parameter floated

The first lane read ran with the termination off and the write driver's pre-driver unpowered, and still read its PRBS without error, because the unterminated pad swung from rail to rail. The expanded netlist (`listing e`) showed the VDDQ net inside the slice as `{vddq}`, a floating node. ngspice turns a net into an expression when it carries the name of a parameter (`vddq` is a corner parameter) and stands on a subcircuit call longer than about 400 characters. The call of dq_slice, with its 72 code nets, is that long. The upper levels now name their supplies `vdd_rx`, `vdd_tx` and `vddq_io`, and a test fails on any long call or two-terminal element that names a net like a parameter. Check the pad levels of any new lane deck before you read its bit errors.

## The lane had no operating point

Newton from zero overflows in the kit's models, and the whole lane found no operating point even with gmin and source stepping. The lane's decks start from zero instead (`uic`), with every supply, VREF and static code rising over the first 100 ps and the resets held until 1 ns, which is also how the circuit powers up.

## A supply without resistance stopped the time step

With ideal supplies the front-end deck stopped at 3.9 ns with a time step too small at the write supply's branch. Each supply now has 50 milliohm in series, which is small against every load and lets the solver settle the supply current.

## The first lane cost 100 CPU seconds per ns

Every BSIM-CMG instance is evaluated at every Newton iteration, about 9 us each, and the first blocks had about 2,700 transistors, so a 1 ps step cost about 75 ms. The timing cells moved to single-phase flip-flops, the driver's gating moved to its groups, and the DAC decode and the interpolator were redrawn for fewer devices. The time step limit went from 0.5 ps to 2 ps with trapezoidal integration, which moved the front-end eye by under 3% against a 0.5 ps run. With 1,483 transistors the lane still took 820 to 905 CPU seconds a corner, so the step limit went to 3 ps with a relative tolerance of 2e-3, and the resets and the read window start 0.3 and 0.5 ns earlier. At tt that moved the front-end eye from 275.0 to 270.6 mV and the slicer-input eye from 272.0 to 271.6 mV, and the lane now takes 603 to 672 CPU seconds a corner.

## The write check began before the write data

With the reset moved earlier, the write check counted one error and a closed eye, because its window still began 1.3 ns after the reset, before the first word had crossed the serializer, driver and channel. The window now begins 1.8 ns after the reset.

## The byte's write clock in the lane

The lane runs one tx_clkdiv outside dq_slice, as the byte does, on ph0 and the outside reset of the PHY, with the loads of the byte's clk2g_tx and clk_core trees and the receive logic's clock root on clk2g. The lane finds the first clk2g_tx edge in a run of the write clock alone, whose phases carry less load than in the read and write runs. The outside reset is therefore released half a cycle away from a ph0 edge, so that the synchroniser takes it on the same edge in every run. The core's tx_rst is released 60 ps after a clk2g_tx edge, with the first word of the write data.

## The lane at the trained codes

The lane bench now runs the block runs of its corner with mismatch seed 1, builds the model from them, trains the eight DQ of the byte logic on it, and runs the transistor lane at DQ 0's trained codes. Every lane deck carries the same draw as the block runs, through the canonical keys of the slices, the CTLE and the write path. The codes that the logic drives for slice n on pi_gray, trim_code and dac_code go to the nets of xdq.xrx.xs{n}, and a test follows those nets from the lane's instance line through dq_slice and rx_path. The read run also checks the mapping and the model's time origin: each slice's clock edge on transistors must lie within a quarter UI of the model's edge at the same codes, where a swapped slice would be a whole UI away. They agreed within 0.6 ps at tt, 2.6 ps at ss and 0.6 ps at ff (`signoff sim signoff/almeye.toml lane --corner tt`, and ss and ff, schematic). The model's slicer-input eye centre lay 0.5 to 1.3 ps before the transistors', and every trained sampling instant lay within 3.2 ps of the transistors' eye centre. The driver code still comes from the DC run, because training does not touch the logic's DRV register, and the DC run carries no mismatch.

## Breakpoints set the lane's time step

With the trained codes and without the front-end and slice-edge runs, the lane still took 940 CPU s at tt, not counting the block runs, so it could not fit in 15 CPU minutes with them. The accepted steps had a median of 1.3 ps, and only 16% of them reached the 3 ps limit. Each corner of a PULSE or PWL source is a breakpoint, after which ngspice cuts the step to a tenth and the integration order to one. The eight phases and the data sources put a corner every 6 ps, so the solver was always climbing back from a cut step. The phases and the data now come from behavioural sources (B with `u()`, `floor()` and `pwl(time, ...)`) that draw the same waveforms without breakpoints, and the charge tolerance went from 10 to 100 fC. Over the whole tt read run at the same codes and draw, with both runs side by side, the CPU time fell from 444 to 238 s, the slicer-input eye went from 267.1 to 264.1 mV, its width from 0.892 to 0.888 UI, and the clocks moved 0.5 ps further from the eye centre. Against a run of the first 3.5 ns with a 1 ps step limit and a relative tolerance of 5e-4, the slicer-input waveform differed by 6.6 mV rms with the new sources and 3.8 mV rms with the old ones.

## pwl() in a B source goes on past its last point

The first write run with behavioural sources counted 3 errors in 128 bits, from 9.4 ns on. ngspice's `pwl()` in a B source extrapolates along its last segment, so each write data source ran off toward large voltages after its last edge, and the clock divider slowed by 0.9 ps a cycle. Every data source now ends with a point 1 us later at its last level.

## The eye's open span was cut at the bit boundary

The slicer-input eye was folded from the latency that correlated best with the bits, which can put the fold inside the open eye. The width then counted only the part of the eye after the fold, 0.808 UI in one tt run against 0.876 UI with the eye centred. The lane now folds again with the eye centred in the UI, as the model's eye does, and both eyes of the comparison are measured this way.

## CPU seconds of runs in parallel

ngspice.run reports the CPU seconds of the children that finished while it ran, so with the read and write runs in parallel the write's figure also held the read's (611 s, against 274 s for the same deck run alone). The lane prints CPU seconds for each part of the bench and, as `cpu_seconds`, the total of its own process and all its children.

## Shorter preambles

At tt the slicer inputs settle by 0.9 ns, the first correct demux word comes at the clk2g edge of 1.9 ns, and the first written bit reaches the far end at 2.0 ns, at ss at 2.0 ns too. The slicer eye now starts at 1.2 ns and the write check at 2.1 ns, after the first two written bits, which still carry the long run of ones that the pad holds through tx_rst. The write run ends at 10.35 ns.

The read run first ended at 9.5 ns, and at ss it compared 120 bits. clk2g's phase follows slice 0's clock, so it moves with the trained PI code: the first sampled word after 1.8 ns came at 1.902 ns at tt (code 58) and at 2.045 ns at ss (code 11), so at ss only 15 words fell before 9.5 ns. The read run now ends 16 words and the sampling delay after 1.8 ns, at 9.85 ns, which holds 16 words at any phase.

## The clock walk with doubled wire loads at ss

With every wire load doubled (`WIRE_SCALE=2`) at ss, the clock walk of the block runs stopped with no clock edge within the trim hold from 4.216 to 4.47 ns, so neither the lane nor `make cal` ran there. Its holds were placed for the interpolator edges at typical, and there the edges came 64.3 ps late (33 ps with nominal loads) and the trim delays 44 to 81 ps after them, so from code 13 on the clock edges fell inside the next trim code's hold. The circuit still works.

Each clock run now reads its holds as before and, where a hold can't be read, runs once more as `<name>_moved` with each chain's holds moved by the lateness of its interpolator edges in the first run. The lateness is the median over the holds of the last interpolator edge in each hold against the edge expected there, folded into the cycle, so the holds follow the edges wherever they land. Where the first run reads, as at tt, ss and ff with nominal loads, nothing is repeated and the readings are those of the first run. A second run is not made where the edges lie within 2 ps of their typical place, because it would repeat the first. With the holds moved by 64.3 ps, the ss walk with doubled loads read all 64 holds. Its trim codes then change 7 to 13 ps before the interpolator output falls, and every clock edge ends 47 ps or more before the next trim code. With nominal loads the trim codes change from 4 ps after to 2 ps before that fall at tt, 34 to 39 ps before it at ss and 21 to 29 ps after it at ff.

| Clock walk | tt, nominal loads | ss, nominal loads | ss, doubled loads |
|---|---|---|---|
| Runs | one | one | two, the second moved by 64.3 ps |
| Edges against the earlier walk | identical | identical | not read before |
| Trim delay at codes 0, 32 and 63, ps | 25.8, 42.2, 57.1 | 36.5, 59.8, 74.9 | 44.2, 68.8, 80.7 |
| Trim span from code 32, early and late, ps | 16.4 and 14.8 | 23.3 and 15.1 | 24.6 and 11.9 |

With doubled loads the walk reads the late trim span 4.7 ps shorter than the static trim bench (`CORNER=ss WIRE_SCALE=2 python3 benches/clkbuf.py`, 22.46 and 16.56 ps, every step forward, the largest 0.85 ps). From code 47 on, the walk's trim steps run from -1.2 to +1.9 ps, in both the first and the moved run, so the placement is not the cause. The walk holds each trim code for one cycle after it changes, and the static bench holds it for the whole run. The difference was not looked into further, so do not take the walk's trim table above code 47 at ss with doubled loads for the settled buffer.

With the moved holds the lane and `make cal` run at ss with doubled loads, as `tools/wireload.py` runs them (`CORNER=ss WIRE_SCALE=2 MODEL_JOBS=2 python3 benches/lane.py`, and `benches/mismatch.py --seed 1` with `MISMATCH_JOBS=2`). The clock walk was moved by 62.8 ps with seed 1's draw, and the four chains of the slice runs by 59.4 to 62.4 ps.

| Figure at ss, doubled wire loads | Value |
|---|---|
| PRBS7 read errors | 0 in 128 bits |
| Slicer-input eye | 247.2 mV, 0.844 UI |
| Model against transistors, eye height | 3.30% |
| PRBS7 write errors | 25 in 130 bits |
| Offset after trim, worst slice of seed 1 | 3.80 mV |
| Skew after trim, seed 1 | 2.52 ps |
| Skew trim range, smaller side | -0.18 ps (slice 3 late, at trim code 38) |

The transmit run of the timing bench also had 4 bit errors at ss with doubled loads, so the write path itself loses bits there. The clock walk feeds only the read side's model. The write errors were not looked into further.
