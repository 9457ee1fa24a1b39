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

A 3 kohm reference resistor gave 0.1 mA into the diode device and about 0.9 mA in each tail. The load drop then reached 0.45 V, the outputs sat at 0.26 V, and the DC gain fell to -10 dB. The reference resistor was then raised to 7 kohm, which gave 67 uA and 0.67 mA a side at typical. It is now 6 kohm (section CTLE gain below VREF at ss and -40 C).

## Termination switch resistance was over-estimated

The first series resistor (31 ohm) was sized from the PMOS resistance measured with the whole 175 mV of the read level across the switch. In the stack the switch sees only about 33 mV, so it is 7.3 ohm instead of 8.7 ohm, and the termination measured 38.3 ohm. The resistor is now 33 ohm.

## Termination spread at ss

The switch resistance rises to about 11 ohm at ss while the resistor rises by 15%, so the termination reaches 49.3 ohm at ss (+23%) and 33.1 ohm at ff (-17%). The typical value meets 40 ohm +/- 10%. The eye budget assumes +/-15% for the termination. With these values the DC eye centre at the pad sits 17 mV below VREF at ss and 17 mV above it at ff. Through the CTLE's DC gain that is about 15 mV and 18 mV at the slicer input, against 12 mV and 15 mV in the budget.

## Junction capacitance was absent from the netlists

The first FinFET symbols passed no junction areas or perimeters (asej, adej, psej, pdej), so BSIM-CMG computed zero source and drain junction capacitance, and the bench's operating point showed zero for the pair and tail devices. The symbols now give every device one fin pitch by one contacted diffusion length a fin. The bench prints 5.5 fF of junction on a pair device and 16 fF on a tail device at tt, and the figures above were taken again with them: 5.0 dB of peaking, -0.35 dB of DC gain and 0.99 mW at tt.

## Attempts on the open rows

Three rows of the front end stood open: the termination's spread against the +/-15% of the eye budget (odt_spread), the CTLE's gain over VREF +/- 200 mV at ss (ctle_linearity), and the CTLE's low side at ss devices, 0.665 V and -40 C (crossed_ctle_low_side). Each attempt below was simulated with the front-end bench on netlists in the form that `make netlists` writes, with the strongarm slicers of the tree. You run a crossed corner with a header of your own, as the crossed corners notes show. A figure in bold misses its limit.

### Termination spread

The termination is a resistor in series with the PMOS switch, and every resistor moves by exactly res_scale, 1.15 at ss and 0.85 at ff. The eye budget allows 34 to 46 ohm, whose ratio 46/34 equals 1.15/0.85. For any network of series and parallel elements, the ratio of its ss value to its ff value lies between the smallest and the largest ratio of its elements. The resistor alone sits on the bound, so the row can be met only if every other element moves by less than the resistor does between ss and ff. The switch was measured alone, 100 fins with 32 mV across and its gate at VSS, which is its share in the stack:

| Switch flavour | tt, ohm fin | ss, ohm fin | ff, ohm fin | ss / ff |
|---|---|---|---|---|
| pmos_slvt | 6,639 | 10,119 | 4,770 | 2.12 |
| pmos_lvt | 7,251 | 11,320 | 5,064 | 2.24 |
| pmos_rvt | 8,208 | 13,206 | 5,518 | 2.39 |
| pmos_sram | 9,243 | 15,298 | 5,957 | 2.57 |

Every flavour moves more than twice as far as the resistor's 1.35, because the slow corner is also the hot corner with the lowest gate drive, and no flavour shows temperature inversion at full drive. A larger switch only brings the spread closer to +/-15% from outside. The only kit element found that moves the other way is a device in weak inversion: an lvt NMOS with 0.17 V of gate drive conducts 2.1 times more at ss than at tt and half as much at ff. That drive, however, comes from the pad voltage, so the element is not a resistor (attempt 3).

The table gives the bench's termination at 0.75 VDDQ and, where it moves, at 0.5 VDDQ, with the spread against 40 ohm. The off current is the bench's figure at 0.75 VDDQ with odt_en low at ss. The pad capacitance with odt_en low, which the write path sees, comes from an ac run at 8 GHz of the bench's termination deck at tt (ss and ff lie within 5 fF of it). With odt_en high the termination adds less than 2.4 fF at every corner and size, because the switch holds its node to VDDQ.

| Attempt | Change | tt | ss | ff | Off current | Capacitance, off | Outcome |
|---|---|---|---|---|---|---|---|
| Design | lvt switch of 1,000 fins, 33 ohm | 40.25 | **49.34 (+23.4%)** | **33.10 (-17.3%)** | 4.7 uA | 32 fF | |
| 1 | Resistor re-centred to 31.8 ohm to balance the two ends | 39.06 | **47.97 (+19.9%)** | **32.09 (-19.8%)** | 4.7 uA | 32 fF | Not met |
| 1 | lvt switch of 2,000 fins, 36.6 ohm | 40.18 | **47.69 (+19.2%)** | **33.62 (-16.0%)** | 9.4 uA | 63 fF | Not met |
| 1 | lvt switch of 4,000 fins, 38.2 ohm | 39.98 | **46.71 (+16.8%)** | **33.72 (-15.7%)** | 18.8 uA | 119 fF | Not met |
| 2 | slvt switch of 2,000 fins, 36.8 ohm | 40.09 | **47.33 (+18.3%)** | **33.65 (-15.9%)** | 52.5 uA | 63 fF | Not met |
| 3 | Split resistor, 23 + 10 ohm, with an lvt NMOS of 4,000 fins across the 10 ohm at the pad, gate on odt_en | 39.84, 33.25 at 0.5 VDDQ | **48.03**, 42.18 | **32.98**, 26.60 | 4.7 uA | | Not met, and 7 ohm lower at the low level |
| 3 | The same with 21 + 12 ohm and 8,000 fins | 39.23, 30.19 at 0.5 VDDQ | **46.18**, 38.57 | **32.79**, 24.12 | 4.7 uA | | Not met, and 9 ohm lower at the low level |

The best spread is +16.8% and -15.7% with a 4,000-fin switch, which puts 87 fF more on the pad in write mode, against its 200 fF of ESD, and draws four times the off current. Going from 2,000 to 4,000 fins gains 2.4 points at ss and 0.3 at ff, and no size reaches +/-15%. The shunt of attempt 3 pulls the high end in, but it does so by conducting hard when the pad is low, so the termination at the low level leaves the 40 ohm +/- 10% window at tt. The row is out of reach with a fixed resistor and a switch on this kit. A termination calibrated by code, as the write driver is, would meet it, but that needs a code port on rx_odt and a register in the logic. The design was not changed.

### CTLE gain above VREF at ss

The earlier sizing sweep (section CTLE compresses above VREF at the slow corner) found no variant under 7.2 dB. The attempts below change the circuit instead. Each row gives the spread above and below VREF at ss as the bench reports it, with the DC gain and the peaking that the change costs.

| Attempt | Change | High side, ss | Low side, ss | DC gain, ss / tt | Peaking at tt | Outcome |
|---|---|---|---|---|---|---|
| Design | | **8.52** | 0.59 | -1.35 / -0.35 | 5.01 | |
| 1 | PMOS current sources of 50 slvt fins beside each load, mirrored from the tail bias, carrying about half the tail current | **4.41** | **1.28** | -3.56 / -2.54 | 5.12 | Not met |
| 1 | The same with 300 ohm loads | **6.10** | **1.42** | -2.15 / -1.01 | 5.06 | Not met |
| 1 | 90-fin sources, 450 ohm loads, 330 ohm and 200 fF degeneration | **5.02** | **1.05** | -2.92 / -2.07 | 5.68 | Not met |
| 2 | Compensated divider on dq and vref to 0.7 of the swing, pulled toward 0.35 VDD, 250-fin pair, 250 ohm degeneration | **2.67** | 0.52 | -2.23 / -1.37 | 5.59 | Not met |
| 2 | Divider to 0.6 of the swing, pulled toward 0.3 VDD, 400-fin pair, 160 ohm degeneration, 200 ohm loads, 5.6 kohm reference | **1.37** | 0.995 | -2.28 / -1.32 | 4.06 | Not met |
| 2 | Divider to 0.55 of the swing, pulled toward 0.3 VDD, 400-fin pair, 180 ohm degeneration, 200 ohm loads, 5.2 kohm reference | 0.98 | 0.46 | **-3.32 / -2.44** | 4.65 | Spread met, DC gain 2.4 dB low |
| 3 | Resistor tails of 450 ohm in place of the current sources, 150-fin lvt pair | **5.70** | **9.04** | -0.39 / +0.77 | 4.04 | Not met |
| 3 | Resistor tails of 400 ohm, pair as built | **9.37** | **4.78** | -0.67 / +0.51 | 3.78 | Not met |

The PMOS sources of attempt 1 lift the output common mode by about 50 mV at the same load, which gives the dq device more headroom. They sit with only about 0.11 V across them at ss, though, so their own output conductance takes gain from the loads, and it changes with the output level, which spoils the low side.

The divider of attempt 2 is three resistors per input (3 kohm in series, 5.2 kohm to VSS and 12.2 kohm to VDD for the 0.55 case) with 24 fF across the series resistor to keep it flat. It shrinks the swing that the pair sees and sets its centre apart from VREF, so both the tail and the dq device keep their headroom. Over the whole grid of 64 variants at ss (divider 0.55 and 0.65 of the swing, pulled toward 0.3 and 0.4 VDD, pair 400 and 600 fins, degeneration 130 and 180 ohm, loads 200 and 250 ohm, reference 5.2 and 7 kohm), each dB of spread taken off cost about a dB of DC gain:

| DC gain at ss, dB | -0.22 | -0.98 | -1.48 | -2.03 | -2.88 | -3.32 |
|---|---|---|---|---|---|---|
| Least spread at ss, dB | 2.47 | 1.70 | 1.51 | 1.25 | 1.09 | 0.98 |

Only the last point meets 1 dB. It does so at every corner run (0.72 at tt, 0.57 at ff, 0.88 at ss_cold), but it gives up 2.1 dB of DC gain at tt against the plan's 0 dB, draws about 47 uA from dq and from VREF each at tt by its resistor values (9 mV across the bench's 200 ohm VREF source, and eight times that current from a byte's VREF), and uses 1.25 mW at tt and 1.64 mW at ff against the plan's 1.5 mW. Its flatness also rests on the ratio of a fixed capacitor to the pair's gate capacitance. The bench can't read the cal switch through this divider, because the divider's current adds to the switch current that it measures (597 ohm printed at tt for a switch that is unchanged). With every divider resistor ten times larger (30 kohm in series) the spread and the gain stay the same (0.92 dB above and 0.52 dB below VREF at ss, -3.33 dB of DC gain), the current falls to about 5 uA, and the bench reads the cal switch at 266 ohm at ss. The DC gain is therefore what stops the divider. PMOS sources beside the loads, added to the 0.55 divider to allow larger loads, did not bring it back (-3.03 dB at ss and -2.03 dB at tt with 40 fins and 260 ohm loads). Restoring the gain would need a second stage, which the specification's one-stage CTLE rules out.

Resistor tails (attempt 3) remove the tail's saturation voltage, but the tail current then follows dq, and the gain changes with it on both sides.

The high side is out of reach for a single NMOS pair with current-source tails on a 0.665 V supply. At VREF + 200 mV (0.699 V at ss) the dq device's source sits one gate-source voltage below its gate, while its drain sits the load drop and half the output swing below VDD. At VREF - 200 mV (0.299 V) the tail needs its saturation voltage under a source that sits one gate-source voltage below 0.3 V. The 0.4 V of input range, the two saturation voltages, the load drop and half the swing then have to fit under 0.665 V, less whatever the gate-source voltage changes with the signal. A gain of 1.7 at 8 GHz (0 dB at DC with 4.6 dB of peaking) needs a load drop of 1.7 divided by the pair's gm/Id. That is 0.17 V at the gm/Id of about 10 that the pair runs at, and about 0.07 V even at the weak-inversion limit at 125 C. With saturation voltages of about 0.1 V each at 125 C, the sum is estimated at 0.77 V at best, less about 0.06 V that the gate-source voltage moves with the signal, still above the 0.665 V supply. A higher gate-source voltage (a higher-threshold or narrower pair) frees the high side and starves the tail by the same amount, which is the trade the sizing sweep found. Only attenuating the input met the spread, and it pays for it in DC gain. No change was kept for this row.

### CTLE gain below VREF at ss and -40 C

The low side compresses at ss_cold because the dq device drops to 24% of its current at VREF - 200 mV and its gm falls faster than the degeneration can hide. More tail current keeps it further into moderate inversion, but by itself it lowers the output common mode and makes the high side worse. A smaller load and degeneration restore the common mode and the gain.

| Attempt | Change | Low side, ss_cold | Low side, ss | High side, ss | DC gain, tt | Peaking, tt | Outcome |
|---|---|---|---|---|---|---|---|
| Design | | **1.36** | 0.59 | 8.52 | -0.35 | 5.01 | |
| 1 | Tails and mirror diode of 600 and 60 fins with a 7.5 kohm reference, and of 1,000 and 100 fins with 8 kohm, which hold the current | **1.34**, **1.48** | 0.44, 0.43 | 8.75, 8.79 | -0.32, -0.32 | 5.04, 5.07 | Not met |
| 2 | Pair of 200 and 400 fins | **2.21**, **3.11** | 1.09, 1.60 | 12.6, 17.4 | +0.88, +1.79 | 5.97, 6.70 | Not met |
| 3 | Reference 6 kohm (15% more tail current), loads 230 ohm, degeneration 250 ohm | 0.925 | 0.34 | 8.29 | -0.53 | 4.77 | Met |
| 3 | Reference 6 kohm, loads 240 ohm, degeneration 260 ohm | 0.743 | 0.33 | 8.88 | -0.36 | 4.92 | Met, kept |

Attempt 1 shows that the tail's size does not matter once the current is held, and attempt 2 that a wider pair lifts the source toward the input and starves both sides. The kept change gives the low side 26% of margin at ss_cold and holds the DC gain and peaking at tt within 0.1 dB of the earlier design. It costs 0.14 mW at tt and moves the high side at ss from 8.52 to 8.88 dB, a row that is open in any case. With a 230 ohm load the high side improves to 8.29 dB, but the DC gain falls by 0.18 dB and the lane's eye at tt by 12.8 mV, so the 240 ohm load was kept.

The front-end bench gave these figures for the kept design:

| Figure | Limit | tt | ss | ff | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|---|
| CTLE DC gain, dB | about 0 (plan) | -0.36 | -1.35 | +0.36 | -0.14 | -1.17 | -2.27 | +1.08 |
| CTLE peaking at 8 GHz, dB | 4 to 6 at tt (plan) | 4.93 | 4.61 | 4.62 | 5.49 | 3.83 | 3.19 | 6.61 |
| Gain change, VREF - 200 mV to VREF, dB | 1 (plan) | 0.13 | 0.33 | 0.19 | 0.74 | 0.36 | 0.39 | 0.43 |
| Gain change, VREF to VREF + 200 mV, dB | 1 (plan) | **9.30** | **8.88** | **10.3** | **7.25** | **11.1** | **6.67** | **13.1** |
| CTLE power, mW | 1.5 (plan) | 1.13 | 0.89 | 1.48 | 0.80 | 1.28 | 1.13 | 1.14 |
| Output common mode, V | | 0.516 | 0.489 | 0.540 | 0.508 | 0.477 | 0.501 | 0.531 |
| Kickback at the next slice, mV | 3 (plan) | 0.014 | 0.010 | 0.031 | 0.004 | 0.011 | 0.003 | 0.040 |
| Cal switch, ohm | 300 (plan) | 165.0 | 243.5 | 110.9 | 209.8 | 144.7 | 243.5 | 110.9 |

The lane at tt and ss, run on the same tree before and after the change, gave:

| Figure | Limit | tt before | tt after | ss before | ss after |
|---|---|---|---|---|---|
| PRBS7 read errors | 0 | 0 of 128 | 0 of 128 | 0 of 128 | 0 of 128 |
| PRBS7 write errors | 0 | 0 of 130 | 0 of 130 | 0 of 130 | 0 of 130 |
| Eye height at the slicer inputs, mV | 60 at ss | 266.6 | 262.2 | 243.6 | 242.3 |
| Eye width at the slicer inputs, UI | 0.45 at ss | 0.892 | 0.888 | 0.844 | 0.848 |
| Receiver energy, pJ/bit | 0.8 at tt | 0.149 | 0.156 | 0.133 | 0.139 |
| Model against transistors, eye height and width, % | 20 | 0.79, 0 | 0.01, 0 | 4.98, 1.91 | 3.86, 0.95 |

Training found the same DAC codes before and after at both corners. The 230 ohm variant gave 253.8 mV and 0.888 UI at tt and 236.8 mV and 0.848 UI at ss. The table at the top of these notes and the crossed corners notes hold figures of the design before this change.
