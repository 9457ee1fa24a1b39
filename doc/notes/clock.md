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
