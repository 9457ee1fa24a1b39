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
