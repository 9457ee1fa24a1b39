# Crossed corners

The locked corners pair slow devices with 125 C and fast devices with -40 C, and move R and C with the devices. The supply range (0.665 to 0.735 V), the temperature range (-40 to 125 C) and the +/-15% spread of R and C also allow the crossings below, where the temperature or the passives work against the process instead of with it. Each block bench was run once at each of them, outside CI. VDDQ equals VDD at every corner.

| Corner | Devices | VDD, VDDQ | Temperature | res_scale, cap_scale | What it crosses |
|---|---|---|---|---|---|
| ss_cold | ss | 0.665 V | -40 C | 1.15 | slow devices cold |
| ff_hot | ff | 0.665 V | 125 C | 0.85 | fast devices hot, at low supply |
| ss_rc_low | ss | 0.665 V | 125 C | 0.85 | slow devices with low R and C |
| ff_rc_high | ff | 0.735 V | -40 C | 1.15 | fast devices with high R and C |

Every figure on this page comes from the schematic netlists with their wire loads (`make netlists` at commit 7287237, copied before the runs), simulated in ngspice with one thread a run. The tt, ss and ff figures in the tables come from the same benches on the same netlists, run alongside for comparison, except where a cell says otherwise.

## Running a bench at a crossed corner

The corner ss_cold is defined in `signoff/crossed.toml`, so you can run its bench there with `signoff sim`:

```
signoff sim signoff/crossed.toml clkbuf --corner ss_cold
```

The other block benches take their models, temperature and parameters from `$SIGNOFF_HEADER` and the corner figures from the `SIGNOFF_<NAME>` variables, which `almeye/ngspice.py` reads before the locked corners. Write a header like `ngspice.header_text` and set the variables, for example for the interpolator at ff_hot:

```
cat > /tmp/ff_hot.spice <<EOF
.include $PDK_ROOT/asap7/models/ngspice/7nm_FF.pm
.option seed=1
.temp 125
.param vdd=0.665
.param vddq=0.665
.param res_scale=0.85
.param cap_scale=0.85
EOF
SIGNOFF_CORNER=ff_hot SIGNOFF_VDD=0.665 SIGNOFF_TEMP=125 SIGNOFF_VDDQ=0.665 SIGNOFF_RES_SCALE=0.85 \
SIGNOFF_CAP_SCALE=0.85 SIGNOFF_HEADER=/tmp/ff_hot.spice SIGNOFF_DIR=/tmp/pi_ff_hot python3 benches/pi.py
```

`benches/slicer.py` writes to `SLICER_FOLDER` and `benches/frontend.py` to `FRONTEND_RUN`, so set those as well. A `signoff sim` run of the frontend and slicer benches at ss_cold, with an earlier form of the configuration that held them, printed the same figures as these runs.

## Results

A limit marked (plan) is a block budget of the almeye architecture (section Blocks), not a row of the specification. A bold figure misses its limit, and an italic one comes within 10% of it. For a one-sided limit the 10% is taken of the limit, and for a window (32 to 48 ohm, 45 to 55%) of its half-width.

### Termination and CTLE (`benches/frontend.py`)

| Figure | Limit | tt | ss | ff | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|---|
| Termination, ohm | 40 +/-10% at tt (plan) | 40.25 | 49.34 | 33.10 | 46.14 | 35.15 | 39.55 | 42.98 |
| CTLE DC gain, dB | about 0 (plan) | -0.35 | -1.35 | +0.38 | -0.15 | -1.13 | -2.27 | +1.08 |
| CTLE peaking at 8 GHz, dB | 4 to 6 at tt (plan) | 5.01 | 4.68 | 4.75 | 5.55 | 3.95 | 3.33 | 6.68 |
| Gain change, VREF - 200 mV to VREF, dB | 1 (plan) | 0.56 | 0.59 | 0.59 | **1.36** | 0.38 | 0.64 | 0.79 |
| Gain change, VREF to VREF + 200 mV, dB | 1 (plan) | **8.72** | **8.52** | **9.52** | **6.64** | **10.72** | **6.39** | **12.19** |
| Output common mode, V | | 0.532 | 0.503 | 0.557 | 0.521 | 0.492 | 0.513 | 0.550 |
| Kickback at the next slice, mV | 3 (plan) | 0.014 | 0.010 | 0.031 | 0.004 | 0.010 | 0.003 | 0.041 |
| Cal switch, ohm | 300 (plan) | 165.0 | 243.5 | 110.9 | 209.8 | 144.7 | 243.5 | 110.9 |

The table was measured before the CTLE's tail current rose by 15% with 240 ohm loads. Since then the front-end bench gives a low side of 0.74 dB at ss_cold and an output common mode of 0.477 V at ff_hot and 0.508 V at ss_cold, and the other columns have not been run again.

The high side of the CTLE misses at every corner and is already listed (ctle_linearity). Its large-signal compression at VDDQ, which shapes long runs of ones, is 2.2 dB at ff_hot against 1.6 dB at ss (from the bench's DC sweep). Peaking falls to 3.3 dB at ss_rc_low and rises to 6.7 dB at ff_rc_high. It follows the pair's gm times the degeneration resistor, which is least with slow devices and low R and most with fast devices and high R, so these two corners bound it. No specification row reads the CTLE alone, and the lane was not run at these corners.

### Write driver (`benches/driver.py`)

| Figure | Limit | tt | ss | ff | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|---|
| Code closest to 40 ohm | | 10 | 13 | 8 | 12 | 9 | 11 | 10 |
| Pull-down at that code, ohm | 32 to 48 | 40.7 | 39.1 | 41.3 | 38.90 | 40.33 | 39.70 | 40.90 |
| Pull-up at that code, ohm | 32 to 48 | 40.7 | 38.8 | 41.6 | 38.89 | 39.59 | 37.30 | 42.94 |

The tt, ss and ff figures of this table are the README's. The pull-up and pull-down differ by 2.4 ohm at ss_rc_low and 2.0 ohm at ff_rc_high, against 0.3 ohm or less at the locked corners, because the leg resistors and the transistors no longer move together. Both stay more than 10% inside the limits.

### Slicer and offset DAC (`benches/slicer.py`, inputs at 0.45 V common mode)

| Figure | Limit | tt | ss | ff | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|---|
| Resolve time for 1 mV, ps | 60, 75 at ss (plan) | not run | *71.5* | 38.1 | 62.8 | 48.6 | *68.1* | 40.1 |
| DAC reach above code 0, mV | 36 (specification's trim range) | 46.5 | 47.3 | 45.1 | *37.1* | 57.4 | 50.4 | 43.7 |
| DAC reach below code 0, mV | 36 (specification's trim range) | 46.5 | 47.3 | 44.8 | *37.0* | 57.4 | 50.4 | 43.7 |
| Largest DAC step per code, mV | 2 (plan) | not run | 1.76 | 1.88 | 1.33 | **2.34** | *1.95* | 1.72 |
| DAC reversals | 0 | not run | 0 | 0 | 0 | 0 | 0 | 0 |
| Threshold error after a bit is cleared, mV | | not run | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| Slicer and DAC power, uW | 150 (plan) | not run | 45.7 | 53.2 | 43.5 | 46.3 | 41.6 | 58.2 |

The tt reach is the earlier slicer bench figure that the pending list gives. The resolve time at ss (71.5 ps) is also within 10% of its budget, so that near miss is not special to the crossed corners.

### Interpolator (`benches/pi.py`)

| Figure | Limit | tt | ss | ff | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|---|
| Steps that go backwards | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| INL, degrees | 15 (stretch 8) | 3.72 | 3.27 | 5.62 | 2.64 | 3.92 | 3.37 | 5.20 |
| Largest step of the code walk, codes | 2 (plan) | 1.39 | 1.67 | 1.75 | 1.43 | 1.35 | 1.64 | 1.60 |
| Edges missing or extra in the walk | 0 (plan) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Worst duty at the slicer, % | 45 to 55 (plan) | 47.2 | 52.5 | 47.4 | 46.7 | 47.5 | 47.7 | 47.3 |

### Clock trim (`benches/clkbuf.py`)

| Figure | Limit | tt | ss | ff | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|---|
| Early span, ps | 6 + half the largest walk step (plan) | 15.91 | 22.27 | 10.73 | 22.03 | 12.75 | 18.22 | 13.46 |
| Late span, ps | the same | 14.47 | 15.95 | *10.09* | 18.26 | 11.80 | 15.15 | 12.45 |
| Span needed, ps | | 8.71 | 9.27 | 9.41 | 8.79 | 8.63 | 9.20 | 9.13 |
| Largest step, ps | 1 (plan) | 0.61 | 0.87 | 0.37 | **1.11** | 0.42 | 0.63 | 0.54 |
| Steps that go backwards | 0 (plan) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Slice clock skew at mid-scale, ps | | 0.10 | 0.04 | 0.14 | 0.09 | 0.11 | 0.04 | 0.14 |
| Duty at mid-scale, % | 45 to 55 (plan) | not run | 48.7 | 48.5 | 47.3 | 48.5 | 48.6 | 48.1 |

The tt column comes from the clock path design notes (section Trim span with the slice's clock load, and section Unequal clock loads on the four slices). The span needed is 6 ps plus half the largest step of the interpolator's code walk at the same corner. The late span at ff, within 10% of its need, is the known trim_reach_ff item, and every crossed corner has more reach than ff.

### Retiming, demux and write serializer (`benches/serdes_timing.py`)

| Figure | Limit | tt | ss | ff | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|---|
| Retiming setup with an 8-code scan, ps | 0 | 60.0 | 60.0 | 65.1 | 60.0 | 65.1 | 60.0 | 65.1 |
| Retiming hold with an 8-code scan, ps | 0 | 64.4 | 64.4 | 64.4 | 64.5 | 64.4 | 64.4 | 64.4 |
| Demux setup, worst slice, ps | 0 | 28.5 | 38.6 | 27.5 | 34.9 | 30.6 | 33.4 | 29.7 |
| Demux hold, worst slice, ps | 0 | 50.9 | 32.6 | 62.2 | 40.9 | 55.1 | 40.0 | 58.6 |
| Write lane outside its mux window, ps | 0 | 82.1 | 86.5 | 77.6 | 86.4 | 80.6 | 86.9 | 78.6 |
| Receive bit errors, of 208 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Write bit errors, of 80 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Two write slices' skew, ps | 31 | 10 | 10 | 10 | 10 | 10 | 10 | 10 |

Every crossed corner lies between the locked ones here, because the flip-flops see only their own clocks and the bench's ideal launches.

## Misses and near misses

### Offset DAC gain follows the slicer's threshold

The DAC reaches only 37.0 mV at ss_cold, 1.0 mV above the 36 mV trim range, and its largest step is 2.34 mV at ff_hot against the plan's 2 mV. The DAC's gain ranks the corners as the input pair's threshold does. Slow devices at -40 C have the highest threshold and the least reach, fast devices at 125 C the lowest threshold and the most, and the locked corners sit between because each pairs a slow process with heat or a fast one with cold. The gain also grows with the input common mode, which adds overdrive. At the CTLE's output common mode of each corner the bench gave these figures:

| Corner | Common mode | Reach, mV | Largest step, mV |
|---|---|---|---|
| ss_cold | 0.521 V | 41.3 | 1.48 |
| ff_hot | 0.492 V | 60.7 | **2.42** |
| ss_rc_low | 0.513 V | 54.3 | **2.07** |
| ff_rc_high | 0.550 V | 51.4 | 1.95 |
| ff | 0.557 V | 53.9 | **2.11** |

The bench's 0.45 V is under the common mode that the CTLE gives at every corner, so it understates the reach and the step. At the CTLE's common mode the 2 mV step is missed at the locked ff corner too. A uniform change of the DAC capacitors cannot meet both limits, because the reach at ss_cold needs a scale of at least 0.97 (0.87 at the CTLE's common mode) and the step at ff_hot at most 0.85 (0.83). The DAC's spread of 1.55 between ss_cold and ff_hot must shrink, or its low codes, whose step at ff_hot is 2.34 mV against a mean of 1.85 mV, must come closer to the mean. A 2.4 mV step still leaves 1.2 mV of quantisation against the 6 mV offset row. The circuit was not changed.

Since the CTLE got its higher tail current and 240 ohm loads, its output common mode is 0.477 V at ff_hot and 0.508 V at ss_cold on the front-end bench, 15 and 13 mV below the figures above. The slicer bench was run again on the schematic netlists of commit 9ecd8c5 with the headers shown earlier and `SLICER_COMMON_MODE` set to 0.45, 0.4774 or 0.5078. The step at ff_hot still misses the plan's 2 mV, and every reach is above the 36 mV trim range.

| Corner | Common mode | Reach above code 0, mV | Reach below code 0, mV | Largest step, mV |
|---|---|---|---|---|
| ff_hot | 0.45 V | 57.4 | 57.4 | **2.34** |
| ff_hot | 0.477 V | 59.5 | 59.6 | **2.38** |
| ss_cold | 0.508 V | 40.5 | 40.4 | 1.45 |

A run at ff_hot and 0.477 V over all 63 codes (`SLICER_ALL_CODES=1`) gave the same largest step, between codes -1 and 0, and 33 of its 62 steps are above 2 mV against a mean of 1.92 mV. None of these runs found a reversal.

### Clock trim step from code 31 to 32 at ss_cold

The trim's largest step is 1.11 ps at ss_cold, between codes 31 and 32, against 0.77 ps at ss. Bit 5 alone adds 22.03 ps, while bits 0 to 4 together add 20.93 ps. Each transmission-gate switch has its PMOS gate held by a 1-fin inverter whatever the switch's size, so the 32-fin PMOS of bit 5 couples the edge on the buffer's middle node into its own gate, and the weak driver lets that gate move during the edge. The driver is weakest with slow devices at -40 C. A copy of the netlist with each trim inverter sized like its switch (1 to 32 fins, same device count) gave a largest step of 0.73 ps at ss_cold and spans of -21.02/+18.96 ps there, and -10.50/+10.22 ps with a largest step of 0.36 ps at ff, where the span needed is 9.41 ps. The excess step therefore comes from the gate drive. The schematic now gives each trim inverter its switch's fins, and the clock trim bench at ss_cold (`signoff sim signoff/crossed.toml clkbuf --corner ss_cold`, schematic) gave a largest step of 0.73 ps, spans of -21.02/+18.96 ps and no step backwards.

### CTLE low side at ss_cold

Over VREF - 200 mV to VREF the CTLE's gain changes by 1.36 dB at ss_cold against 0.59 dB at ss. At VREF - 200 mV an operating point of the CTLE alone at ss_cold puts the dq device's source at 70 mV and its gate-source voltage at 0.228 V against a threshold of 0.238 V, so the device carries 118 uA, 24% of its 499 uA at VREF (37% at ss). The threshold is 17 mV higher than at ss, which is the compression that review finding R11 foresaw at ss, now at the cold end. The read level at ss_cold sits at VREF - 166 mV, where the small-signal gain is down 0.55 dB and the large-signal gain 0.10 dB, so the gain over the pad's own swing stays within 1 dB. The CTLE now runs 15 % more tail current with 240 ohm loads and 260 ohm degeneration, and its low side at ss_cold changes by 0.74 dB (front-end notes, section Attempts on the open rows).

## Rows kept

`signoff/crossed.toml` holds the mended case, the clock trim's largest step at ss_cold (row trim_step_cold, at most 1 ps), with the clock trim bench at that corner only, which costs about 250 CPU seconds. The offset DAC's step at ff_hot misses a plan budget with no circuit change, so it stands in the project's pending list (crossed_dac_step) instead of as a row. The CTLE's low side at ss_cold missed too until the CTLE's bias was changed, and it is now within the plan's 1 dB on the front-end bench. The DAC's reach at ss_cold (37.0 mV against the 36 mV trim range) and the slicer's resolve time at ss_rc_low (68.1 ps against 75 ps) came within 10% of their limits. They are not rows, because the trim range is read on transistors with mismatch by the mismatch bench at the locked corners.

The corners ff_hot, ss_rc_low and ff_rc_high are not in the configuration, so run a bench there with a header of your own, as shown above.

## CPU time

CPU seconds of each bench run (the bench's Python and its ngspice runs), one run each:

| Bench | tt | ss | ff | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|
| frontend | 11 | 17 | 12 | 11 | 13 | 13 | 10 |
| driver | | | | 10 | 10 | 12 | 12 |
| slicer | | 222 | 207 | 242 | 219 | 243 | 176 |
| slicer at the CTLE's common mode | | | 219 | 146 | 172 | 226 | 166 |
| pi | 105 | 107 | 110 | 119 | 120 | 123 | 120 |
| clkbuf | | 231 | 192 | 201 | 215 | 216 | 215 |
| serdes_timing | 197 | 196 | 176 | 161 | 152 | 160 | 178 |

The four crossed corners took 744, 729, 767 and 711 CPU seconds for the six benches. The two clock trim probes took 200 s at ss_cold and 196 s at ff.
