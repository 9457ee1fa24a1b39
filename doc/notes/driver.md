# Write driver design notes

These notes record the POD driver designs that did not work, why they failed, and what replaced them. Read them before you resize pod_leg or its pre-driver.

## Pull-up and pull-down on different codes

The first leg had 74 PMOS fins and 54 NMOS fins, each behind 300 ohm, so the two halves matched at tt within 0.5%. At ss the pull-up came out 3% above the pull-down, and the pull-up alone would have picked code 13 where the pull-down picked 12. The PMOS resistance grows by about 1.60 from tt to ss and the NMOS resistance by about 1.44, while the resistors grow by 1.15 on both sides. The pull-up transistor now carries a smaller share of its leg (92 fins behind 325 ohm) and the pull-down a larger one (44 fins behind 272 ohm), so both halves spread alike over the corners and one code serves both.

The leg total of about 407 ohm at tt also keeps every corner away from a code boundary. At 395 ohm the pull-down at ss fell within 0.1% of the boundary between codes 12 and 13, where a small shift would split the pull-up and pull-down codes again.

## Slow falling edge at ss

With 6 fins on the NAND's data PMOS, the gate of the 92-fin pull-up rose slowly, the pull-up kept conducting while the pull-down turned on, and the pad fell in 18.5 ps (20 to 80%) at ss. That PMOS now has 12 fins per leg and the NOR's series PMOS have 14 per leg, which brings the fall to 13.4 ps at ss. The enable devices stay at 2 fins because the enables never switch during a burst.

## Too many devices for the lane transient

The first driver had a NAND, a NOR and an enable inverter inside every leg, 12 transistors a leg and 212 in the driver. ngspice evaluates every BSIM-CMG device at every Newton iteration, so the device count, not the device size, sets the cost of a transient. With that driver the whole lane cost about 100 CPU seconds per ns of transient, and it must run at about 30.

The gating now sits in the pre-driver, one NAND and one NOR per binary group of 1, 2, 4 and 8 legs, each sized as the sum of its legs' old gates. A leg is only its pull-up PMOS and pull-down NMOS with their resistors, driven by its group's gate nets (pod_leg ports pu_b, pd, dq, vddq, vss). The driver now has 94 transistors (30 in the legs, 32 in the group gates, 24 in the code enables and 8 in the input chain). The impedances at tt, ss and ff are unchanged to 0.1 ohm, the edges are slightly faster, and the driver's edge transient at tt fell from 13.6 to 4.1 CPU seconds (both decks without node sets).

## Slow operating points in the bench

A DC sweep that stepped the register code took about 50 s of CPU, because every code change sent Newton into overflow and ngspice fell back to gmin stepping. The kit's models have no voltage limiting, so a first Newton step from zero or from the previous code throws nodes far outside the rails. Source stepping was slower still and failed twice. The bench now runs one short pad sweep per code with node sets at the logic state of every pre-driver, group gate and leg node, and each operating point converges in about 20 iterations. If you rename a net inside pod_predriver, pod_leg or pod_driver, update the node sets in the bench, or the bench becomes slow again (its figures do not change).

## Pre-driver as a leaf

The input chain, the group enables and the group gates were first written as transistors in the SPICE level of pod_driver, with their wire loads written into the deck. They are now the xschem leaf pod_predriver (ports d, drv_code[3:0], tx_en, pu_b[3:0], pd[3:0], vdd, vddq, vss), so pod_driver holds instances only and the netlist build adds every wire load. The build gives each leg gate net one local load for every leg of its group and dleg one for each of the fifteen legs, as the loads written into the deck did. The driver bench at tt gave 40.66 ohm pull-down and 40.68 ohm pull-up at code 10, as before the move.
