# Channel design notes

## Loss branches in every cell were too slow

The first ladder put the DC resistor, three skin R||L branches and two dielectric R-C branches into every 1.5 ps cell of all three lines. It met the loss but cost about 9 CPU seconds per ns of transient at a 1 ps step, because the skin branches multiplied the elements and unknowns. The loss is now lumped once per 12 ps segment of eight cells (24 ps on the aggressors). A lump that short is a small fraction of a bit, so the loss stays distributed at every frequency of interest, and the ladder's cells carry only L and C.

## A graded ladder lost accuracy

Cells that grew from 1.5 ps at the ends to 5.25 ps in the middle of the trace brought the cost to 0.7 s/ns, but the pulse response moved by 4% of its peak against a ladder of 0.75 ps cells, while the uniform 1.5 ps ladder stays within 0.7%. The 10-90 rise time along a lossy line overstates how slow the edge is, because the skin-effect tail stretches the top of the edge. The edge's steepest part stays near 20 ps along the whole trace. Grade a ladder by the steepest slope, not by the 10-90 time. The victim keeps uniform 1.5 ps cells, and only the aggressors use 3 ps cells, which moves NEXT and FEXT by about 2%.

## ngspice has no PWL file

ngspice 45 rejects `PWL file=NAME` with an undefined parameter error. Long data sources are written as an inline PWL card into an include file instead.

## Gear integration damps the channel

With `method=gear` and a 1 ps step the pulse response differs by up to 3.6% of its peak from the one computed from S21, because Gear integration damps the ladder's high frequencies. Trapezoidal integration stays within 1.5% at 1 ps and 0.2% at 0.25 ps, and Gear at 0.25 ps within 0.5%. If your bench uses Gear, keep the step at 0.5 ps or less near the channel, or expect the eye to shrink by that much.
