# Clock path design notes

These notes record the interpolator and clock buffer designs that did not work, why they failed, and what replaced them. Read them before you resize pi or clkbuf_trim.

## NMOS switches with a 0.1 fF unit load

The first clkbuf_trim had a 2-fin first stage and binary capacitors of 0.1 fF to 3.2 fF, each behind one NMOS of 1, 1, 1, 2, 4 and 8 fins. At tt it gave 15 reversals in 63 steps and a largest step of 2.0 ps. A switch that turns on adds its own gate and junction capacitance and the 0.15 fF wire estimate of its load net, about 0.2 fF in all, which is twice the unit capacitor. Bit 0 moved the delay by 1.4 ps and bit 1 by 1.7 ps, so the binary weighting was lost.

The same design moved the output duty cycle from 50.1% at code 0 to 57.9% at code 63. An NMOS switch conducts poorly near VDD, so the rising edge of the middle node sees less of the load than the falling edge, and the output's rising edge moves more than its falling edge.

The switches are now transmission gates, which load both edges alike. Their fins are binary (1 to 32), so the switch parasitics scale with the bit. Each capacitor is 0.4 fF times 2^k less the 0.15 fF wire estimate of its own net. The first stage has 15 PMOS and 13 NMOS fins, which sets the step and centres the duty cycle.

## Large capacitors behind small switches

With 0.5 fF units and switches of 1, 1, 1, 2, 4 and 8 fins, bit 5 (16 fF behind 8 fins) moved the delay by less than 16 times bit 0. A switch time constant of more than 10 ps hides part of its capacitor from an edge of about 20 ps. Keep the switch fins in proportion to the capacitor.

## Wire estimate and the 31 to 32 step

Even with binary switches the step from code 31 to 32 was -0.7 ps at tt, because each of the six load nets carries the same 0.15 fF wire estimate, which adds five times to code 31 and once to code 32. The capacitors are therefore reduced by the wire estimate. Note that `make wireload` doubles the wire loads and so brings back part of that error. The step from 31 to 32 is then about 0.6 fF smaller than nominal, which is close to one step, so expect that step to be small or slightly negative in that run.

## Operating point with the slicer on the clock

The operating point of a deck with clkbuf_trim driving the clock of a strongarm does not converge (ngspice ends with a time step too small at the buffer input), although each block alone has one. The block benches of the clock path start with `uic` and leave the first cycle out of every measure.

## First edge after a code step

The first output edge after a code step can be up to 3.3 ps away from its static position when it comes within about 190 ps of the step (code 16 at tt). The next edge is within 0.3 ps of a code held still. The pi bench therefore reads each code's delay from an edge at least 133 ps after its step and compares one code with a code held still for three periods. At 112 ps the INL rose from 3.7 to 5.1 degrees and the static check showed 2.3 ps.

## Hold time of the code walk

With each code held for 362 ps and the delay read from 112 ps after the step, one code had no output edge in its window, because the window was shorter than one period and one step. The window must be longer than 250 ps plus a step. The walk now holds each code for 388 ps.
