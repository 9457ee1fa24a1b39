# Slicer design notes

These notes record the StrongARM and offset DAC designs that did not work, why they failed, and what replaced them. Read them before you resize either cell.

## Hysteresis from the SR latch

The first latch drove the NAND SR latch straight from its regenerating nodes dp and dn. The gate load that a NAND input presents depends on the state of the other input, so the node on the side of the previous decision was lighter. At tt the slicer repeated its last decision for inputs up to 5 mV of the other sign.

Each of dp and dn now drives a two-inverter buffer, and the buffers drive the NAND latch. An inverter's input load is the same whatever the latch holds, so no decision carries over into the next.

## Incomplete precharge

With the integrating capacitors and a DAC code on xp, one precharge device of 1 fin left xp and xn about 50 mV apart at the next clock edge, and the split depended on the previous decision. The offset search then found thresholds that depended on the pattern. The xp and xn precharge devices are now 10 fins, and one PMOS of 1 fin equalizes xp with xn and another dp with dn while clk is low.

## DAC steps larger than the LSB

Every DAC plate is a separate net, so the netlister gives it 0.15 fF of wire load. With only the device capacitance on xp and xn, a switch of 1 fin and almost no capacitor already moved the threshold by more than 2 mV, one LSB or more. The fix is an ideal capacitor of 3.1 fF on each of xp and xn, which dilutes every plate alike and sets the DAC gain.

A capacitor behind a small NMOS switch hardly acts. Its plate charges only to about VDD minus a threshold through the switch, and at the start of each evaluation the plate is still drawing current from xp, which works against the added load. A 3.8 fF capacitor behind a 1-fin switch moved the threshold by only 0.6 mV, less than a 0.02 fF one. The switch fins therefore scale with the bit weight together with the capacitor.

A 1-fin NOR gate cannot hold the gate of a 16-fin switch while xp falls under it, so the large bits lost weight and the 15 to 16 step reversed. Each NOR gate now has as many fins as the switch it drives.

## Operating point at ff

At ff and -40 C the operating point failed because the nodes inside the decode stacks float when both devices of a stack are off. The testbench adds 1 Gohm from every node to ground (`.option rshunt`), which has no effect within a clock cycle.
