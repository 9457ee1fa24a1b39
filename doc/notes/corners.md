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

The bench's 0.45 V is under the common mode that the CTLE gives at every corner, so it understates the reach and the step. At the CTLE's common mode the 2 mV step is missed at the locked ff corner too. A uniform change of the DAC capacitors cannot meet both limits, because the reach at ss_cold needs a scale of at least 0.97 (0.87 at the CTLE's common mode) and the step at ff_hot at most 0.85 (0.83). The DAC's spread of 1.55 between ss_cold and ff_hot must shrink, or its low codes, whose step at ff_hot is 2.34 mV against a mean of 1.85 mV, must come closer to the mean. A 2.4 mV step still leaves 1.2 mV of quantisation against the 6 mV offset row. The circuit was not changed, and three attempts at the step are recorded in section Attempts at the DAC step at the crossed corner.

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

## Attempts at the DAC step at the crossed corner

The offset DAC's largest step at ff_hot misses the plan's 2 mV, while its reach at ss_cold must stay at 36 mV or more. The step is the DAC's own and not an effect of the bench's reading, and none of the three design attempts below meets every limit, so `xschem/offset_dac.sch` is unchanged.

Every figure here comes from the schematic netlists of the tree of 0d66a09 (`tools/netlist.py` on copies of `xschem/strongarm.sch` and `xschem/offset_dac.sch`, changed for each attempt), simulated in ngspice with one thread a run, at the crossed corners defined above. Unless a row says otherwise, ff_hot is read at the CTLE's common mode there (0.4774 V) and ss_cold at 0.5078 V.

### How the bench reads a code

`benches/slicer.py` reads each code in its own transient. The code pins are tied to vdd or vss from the operating point on, and a bench integrator searches the threshold by halving steps from 40 mV to 0.0195 mV, one decision a cycle from the second clock edge. No code changes inside a deck, so the hazard of the calibration code sweep, where the code changed 50 ps before the next decision (the mismatch bench design notes, section Calibration code sweep), cannot arise in this bench.

To check for other effects of the reading, the same offset deck was also written with many codes in one transient (a grouped deck). The code bits there come through sources with 15 ps edges, each code is searched from the last one's threshold, and one idle cycle follows each code change. A sequence deck searches one code several times in a row.

| Reading at ff_hot | Code sources | Largest step, mV | Reach, mV |
|---|---|---|---|
| Bench, one deck a code, all 63 codes | tied to the rails | 2.38 | +59.5, -59.6 |
| Grouped, 63 codes in two decks, from +31 down, one idle cycle a change | 1 milliohm | 2.402 | +59.55, -59.47 |
| Grouped, 63 codes in two decks, from -31 up, one idle cycle a change | 200 ohm | 2.400 | +59.08, -59.01 |

The bench row is the figure of the pending list. The descending grouped decks agreed with the bench's own decks within 0.042 mV at codes -16, -15, -1, 0, +1, +2, +7, +8, +15 and +16, two search steps, so neither the order of the codes nor an idle cycle after each change moves the step. The bench's decks gave the same thresholds to the last digit with a relative tolerance of 1e-4 at codes 0, +1, +15 and +16. In the sequence decks, six searches of one code in 18 ns from the operating point on agreed within 0.04 mV (code +15 from 30.957 to 30.996 mV, code 0 from -0.020 to 0.000 mV), so the bench's first search already reads the settled threshold.

Two effects showed up that leave the bench's figure alone. Through 200 ohm code sources, as the lane and the model drive the codes, every code with bit 4 set reads 0.35 to 0.66 mV nearer 0 than with the pins tied, and the step from +15 to +16 falls from 0.92 to 0.68 mV. The source, not the order, moves them, since code +15 alone in a deck through 200 ohm read 30.957 to 30.996 mV against the bench's 31.152 mV. The largest step does not move, because it lies at the low codes. Without the idle cycle, the first search after a change from +15 to +16 returned 30.956 mV, the threshold of +15, against 31.54 to 31.60 mV in the five searches that followed. Its first decision still saw the old code, and a halving search has no steps left to undo a wrong first decision.

The bench therefore reads the DAC's own transfer, and it was not changed.

### Why the low codes step too far

A least-squares fit of bit weights to the 63 thresholds at ff_hot, with the transfer compressed as x / (1 + a x), gives weights in the ratio 1 : 1.90 : 3.67 : 7.21 : 14.27 and a compression that makes the steps at +31 0.78 times those at 0. Two causes add up.

- Each plate carries the same 0.15 fF wire load whatever its bit, and most of a bit's weight comes from its switch channel, so bit 0 weighs too much against the others.
- A positive code only adds load to xp, and the threshold grows as that added load over the total, so equal steps of load give smaller steps of threshold at high codes.

With exact binary weights and this compression, the largest step would still be 2.16 mV at the present reach. The DAC's gain also ranks the corners as the input pair's threshold does (section Offset DAC gain follows the slicer's threshold), so any scale that brings the step at ff_hot to 2 mV takes the reach at ss_cold close to 36 mV.

Thermometer coding of bits 3 and 4 was judged by this analysis and not run. The steps that are too large are those of bit 0 at low codes, while the steps at the major carries are short (0.92 mV from +15 to +16), and unit elements for the top bits change neither.

### Attempt 1: plate capacitors matched to the switch and wire loads

Each plate capacitor was reduced by the plate's wire load, so that every bit's plate load is binary, and in a second variant reduced further.

| Capacitors of bits 0 to 4, fF | Largest step at ff_hot, mV | Reach at ff_hot, mV | Codes read |
|---|---|---|---|
| 0.25, 0.5, 1.0, 2.0, 4.0 (present) | 2.402 | +59.55, -59.47 | 63 |
| 0.10, 0.35, 0.85, 1.85, 3.85 | 2.246 | +58.50, -58.50 | 12 |
| 0.05, 0.15, 0.40, 0.85, 1.85 | 2.168 | +50.37, -50.33 | 12 |

Not kept. Bit 0 weighs at least 2.17 mV with a 1-fin switch and almost no plate, because the switch channel carries the weight, and the compression stays. The second variant already reaches less than the 53 mV at ff_hot that 36 mV at ss_cold needs. It was not run at ss_cold or tt, because it missed at ff_hot.

### Attempt 2: bits 1 to 4 as push-pull plate pairs

Each of bits 1 to 4 got two plates, each with switches of half the bit's fins. One plate rests on xp and one on xn through a new switch driven by an inverter from the bit's switch gate, and a set bit moves one of them across, so xp and xn carry the same total load at every code. Bit 0 kept its one plate, which only the sign places. The leaf grew from 42 to 66 transistors with the same ports.

| Bit 0 plate, fF | Each plate of bits 1 to 4, fF | Largest step at ff_hot, mV | Reach at ff_hot, mV | Largest step at ss_cold, mV | Reach at ss_cold, mV | Codes read |
|---|---|---|---|---|---|---|
| 0.05 | 0.05, 0.33, 0.92, 2.03 | 2.324 | +59.02, -59.10 | 1.699 | +40.04, -40.04 | 17 |
| 0.08 | 0.05, 0.29, 0.81, 1.86 | 2.324 | +58.02, -57.99 | 1.621 | +39.24, -39.40 | 63 |

The compression is gone, and the transfer now bends slightly the other way (the steps at +31 are 1.07 times those at 0 at ff_hot). Not kept, because bit 0 adds load to one side only. At high codes that side already carries every moved plate, so bit 0 weighs 17.5% less at +31 than at 0, and the step that carries into bit 1 at the top grows to 2.32 mV in the second variant. A fit of this behaviour puts the best such design at a largest step of 1.94 mV with a reach of 54.9 mV at ff_hot, which leaves about 1 mV over 36 mV at ss_cold. It was not run at tt.

### Attempt 3: every bit as push-pull plate pairs

Bit 0 got two plates as well. A 1-fin slvt switch gives a plate pair twice the weight of bit 0, so bit 0's switches are lvt where a set bit connects its plate and rvt where the plate rests. The plate capacitors of bits 1 to 4 were trimmed on the fit of attempt 2. The leaf has 72 transistors with the same ports. These decks searched with two more halving steps, down to 0.0049 mV. The table gives the last tuning step, with 0.30 fF on each of bit 0's plates and 0.03, 0.29, 0.81 and 1.86 fF on each plate of bits 1 to 4.

| Corner | Common mode, V | Largest step, mV | Reach, mV | Codes read |
|---|---|---|---|---|
| ff_hot | 0.4774 | 1.987 | +57.32, -57.29 | 63 |
| ff_hot | 0.45 | 1.987 | +55.16, -55.24 | 22 |
| ss_cold | 0.5078 | 1.773 | +38.57, -38.52 | 63 |
| ss_cold | 0.45 | 1.675 | +34.96, -35.02 | 22 |
| tt | 0.45 | 1.714 | +44.38, -44.43 | 22 |
| ss | 0.45 | **2.085** | +45.41, -45.19 | 22 |
| ff | 0.45 | 1.567 | +42.82, -42.82 | 22 |

Bits 1 to 4 came out binary within 0.5% at ff_hot, and no step went backwards at any corner. The earlier tuning steps, all read at every code at ff_hot, gave 2.554 mV with lvt switches on both sides of bit 0, then 2.085 and 2.046 mV with lvt and rvt and 0.05 and 0.17 fF on bit 0's plates.

Not kept. The lvt and rvt switches of bit 0 track the process unlike the slvt switches of the other bits. Bit 0 weighs half of bit 1 at ff_hot but about a third at ss and ss_cold, so the steps that carry into bit 1 reach 2.085 mV at ss, against 1.76 mV for the present DAC. The reach at ss_cold is also under 36 mV at the bench's 0.45 V common mode. The step at ff_hot meets 2 mV by 0.013 mV, which is about the resolution of the reading. Resolve time, power and the released bit checks were not run on it.

### What is left

A push-pull DAC removes the compression, but its bit 0 then needs a plate pair of half the weight that the smallest slvt switch gives, and ASAP7 has no device smaller than 1 fin. Switches of another flavour give that weight at one corner only. A design with bit 0 on one plate (attempt 2) keeps one flavour, and by its fit, not run, it would leave about 1 mV of reach over 36 mV at ss_cold and 0.06 mV under the 2 mV step at ff_hot, at the cost of 24 more transistors.

The runs above were made with study scripts outside the tree, which write the bench's offset deck. Each grouped or sequence deck is one ngspice run of up to 63 codes. The three attempts and the check of the reading took 40 ngspice runs and about 7,600 CPU seconds, two at a time.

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
