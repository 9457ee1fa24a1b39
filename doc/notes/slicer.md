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

A 1-fin NOR gate cannot hold the gate of a 16-fin switch while xp falls under it, so the large bits lost weight and the 15 to 16 step reversed. The device that drives a switch gate high now has as many fins as the switch.

## Operating point at ff

At ff and -40 C the operating point failed because the nodes inside the decode stacks floated when both devices of a stack were off. The present decode has no stacks, but every plate still floats while both of its switches are open. The testbench adds 1 Gohm from every node to ground (`.option rshunt`), which has no effect within a clock cycle.

## Decode with fewer devices

The first DAC decoded each switch gate with an inverter and a NOR gate, 62 transistors in all. The lane's simulation time grows with the device count, so the decode was rebuilt with at most 32.

Putting the magnitude and sign switches in series, with no decode at all, failed. A magnitude switch on xp and one on xn closed together, so their channels loaded both sides alike and cancelled, and a plate behind two switches in series hardly acts. The range at tt was only +11 and -13 mV, and bit 0 moved the threshold by 0.02 mV.

A single bank of switched plates, joined to xp or xn by a shared sign switch and balanced by an always-open dummy bank on the other side, also failed. The range at tt was +2 and -7 mV. The DAC works through the switch channel that sits on xp or xn itself, so the decode has to reach the switch gate.

Each switch gate is now a sign inverter supplied from its code bit. A PMOS passes the bit when the sign selects that side and a small NMOS pulls the gate to vss when it does not, with one shared sign inverter, 32 transistors. The PMOS passes a full high at ss. A low bit on the selected side, however, reaches the gate only through the PMOS's leakage. Without more, xp coupled through the switch overlap pushed such gates about 70 mV under vss and left them there, xp then saw a lighter load than xn, and code 0 sat at -0.49 mV at tt. A capacitor of 1 fF a switch fin on every switch gate now holds it within 6 mV of vss at ss, and code 0 is back at -0.02 mV, the resolution of the search.

## Switch gate left high when a bit is cleared

The 32-transistor decode passed each code bit to its switch gate through a PMOS alone. A PMOS passes a low level only down to about its threshold, so when a bit went from 1 to 0 while its side stayed selected, the gate stopped well above vss and only leakage and its hold capacitor held it there. The slicer bench started every run from a fixed code and never showed this. The offset calibration clears bits in this way at every step of its search.

The bench now drops one bit of a selected code through its 200 ohm source 150 ps into the run, reads the switch gate 1 ns later, and searches the threshold after that. It compares the result with a run that holds the bit at 0 from the start in the same timing. With the PMOS-only decode at tt, the released gates of bits 4 and 0 were still at 153 and 159 mV after 1 ns, and the threshold after clearing bit 4 was off by up to 0.20 mV, ten search steps. At ss the gates stayed at 95 to 103 mV.

Each pass PMOS now has an NMOS in parallel, gated by the opposite select, so a transmission gate drives the switch gate to either rail while its side is selected, and the pull-down holds it at vss otherwise. The NMOS has the fins of the pull-down, since it only has to discharge the gate. This makes 42 transistors. The released gates now sit within 4 mV of vss at every corner, and the threshold after the change equals the one of the code set from the start.

With every switch gate driven at all times, the hold capacitors of 1 fF a switch fin came out. Without them the offset at code 0 is still -0.02 mV at tt, ss and ff, one search step. The range at tt fell from about 47.0 to 46.5 mV.

The threshold search moved by two steps (0.04 mV) at ff when it began 1.5 ns later in the run, with or without a change of code. The released bit check therefore compares with a run of the same timing and not with the ordinary offset run.

## Kickback

The slicer's input pair couples the clock edge back onto its inputs. With each input on a 200 ohm source at tt, the peak kickback is 10.26 mV on each input, but only 0.68 mV of it is differential, and one UI later, at the next slice's sampling instant, 0.04 mV remains (`CORNER=tt python3 benches/slicer.py`, schematic, 91 CPU s). The plan allows 3 mV at the next slice's instant, so the common-mode spike needs no further work.

## DAC steps at fast devices and 125 C

At ff devices, 0.665 V, 125 C and R and C -15%, the DAC's largest step is 2.38 mV at the CTLE's common mode, against the plan's 2 mV, and it lies between codes -1 and 0. Bit 0 weighs 1.24 times the mean step. Two causes add up. Every plate carries the same 0.15 fF of wire while most of a bit's weight comes from its switch channel, so bit 0 is heavy against the other bits. A code also adds load to one side only, so the steps shrink towards the ends of the range (0.78 times at code 31).

Plates that rest on one side and move across, with the total load on xp and xn the same at every code, remove the shrinking. Bit 0 then needs a plate pair of half the weight of a 1-fin slvt switch, and switches of another flavour give that only at one corner. No change was made. The attempts and their figures are in the crossed corners notes, section Attempts at the DAC step at the crossed corner.
