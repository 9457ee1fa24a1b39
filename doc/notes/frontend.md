# Receive front end: design notes

These notes cover the termination (rx_odt) and the CTLE (ctle). Run the block bench with

```
python3 tools/netlist.py rx_odt ctle strongarm
CORNER=ss python3 benches/frontend.py
```

## CTLE compresses above VREF at the slow corner

The budget asks for a gain that stays within 1 dB over VREF +/- 200 mV at ss. The current design holds it below VREF but not above it. At ss the bench reports these gain changes against the small-signal gain at VREF:

| dq - vref | small-signal | large-signal |
|---|---|---|
| -200 mV | -0.6 dB | 0.0 dB |
| -100 mV | +0.1 dB | +0.1 dB |
| +100 mV | -1.7 dB | -0.5 dB |
| +166 mV (VDDQ) | -5.7 dB | -1.6 dB |
| +200 mV | -8.5 dB | -2.3 dB |

The cause is headroom on the dq device. Each tail is a current source, so the source of the dq device follows dq, lower only by a gate-source voltage that changes little. Its drain meanwhile falls by half the differential output. At dq = 0.699 V its source is at 0.32 V and its drain at 0.43 V, so only 0.11 V is left across it. The device then leaves saturation and its output conductance takes over from the 250 ohm load. A higher output common mode would help, but it needs a smaller load drop, and keeping 0 dB and 5 dB of peaking with a smaller drop needs a higher gm/Id. That lowers the gate-source voltage and lifts the source by the same amount, so nothing is gained. More than 200 sized variants were simulated at tt, and those that met the typical targets again at ss (pair 40 to 250 fins, loads 200 to 500 ohm, degeneration 150 to 700 ohm, slvt and lvt tails, and a pair with a 2:1 current ratio). The smallest spread that still met the DC gain and peaking targets was 7.2 dB.

In read mode dq never rises above VDDQ, which is VREF + 166 mV. Long runs of ones are therefore compressed by about 1.6 dB in their settled level, while gain near the decision threshold is unaffected. The low side, which is where the slicer decides on long runs of zeros, stays within 0.6 dB. You should take the CTLE pulse responses for the link model at full swing so that this compression is carried into the eye.

## First bias point put the pair in triode

A 3 kohm reference resistor gave 0.1 mA into the diode device and about 0.9 mA in each tail. The load drop then reached 0.45 V, the outputs sat at 0.26 V, and the DC gain fell to -10 dB. The reference resistor is now 7 kohm, which gives 67 uA and 0.67 mA a side at typical.

## Termination switch resistance was over-estimated

The first series resistor (31 ohm) was sized from the PMOS resistance measured with the whole 175 mV of the read level across the switch. In the stack the switch sees only about 33 mV, so it is 7.3 ohm instead of 8.7 ohm, and the termination measured 38.3 ohm. The resistor is now 33 ohm.

## Termination spread at ss

The switch resistance rises to about 11 ohm at ss while the resistor rises by 15%, so the termination reaches 49.3 ohm at ss (+23%) and 33.1 ohm at ff (-17%). The typical value meets 40 ohm +/- 10%. The eye budget assumes +/-15% for the termination. With these values the DC eye centre at the pad sits 17 mV below VREF at ss and 17 mV above it at ff. Through the CTLE's DC gain that is about 15 mV and 18 mV at the slicer input, against 12 mV and 15 mV in the budget.

## Junction capacitance was absent from the netlists

The first FinFET symbols passed no junction areas or perimeters (asej, adej, psej, pdej), so BSIM-CMG computed zero source and drain junction capacitance, and the bench's operating point showed zero for the pair and tail devices. The symbols now give every device one fin pitch by one contacted diffusion length a fin. The bench prints 5.5 fF of junction on a pair device and 16 fF on a tail device at tt, and the figures above were taken again with them: 5.0 dB of peaking, -0.35 dB of DC gain and 0.99 mW at tt.
