# Link model design notes

The link model (`model/`) stands in for the read path when the byte logic trains, and gives the eye and an error estimate at the trained codes. It works bit by bit. Each DRAM bit that differs from the one before adds an edge, and the slicer-input voltage at any instant is the low level plus the swing times the sum of the edges' responses. A rising edge uses the rising response and a falling edge the falling one, both taken at full swing, so the compression of long runs of ones in the CTLE and the asymmetry of the POD line stay in the eye. The difference between the rising and falling responses is kept up to the middle of the edge and faded out over the next UI (see the design failures below). The two aggressors run PRBS7 shifted by 42 and 85 bits whenever the DRAM drives, and add their own crosstalk responses. Each slice decides at its own instant against its own threshold, with 1 mV rms of noise and 1 ps rms of jitter from numpy's `default_rng(seed)`.

## Parameters

Every figure comes from transistor runs of the leaf cells at the corner (`model/blocks.py`), written to `params.json` in the run folder with the corner, the mismatch seed and the list of runs. `Parameters.ideal()` gives analytic figures with known answers for the tests.

| Figure | Run | How it is read |
|---|---|---|
| `rise`, `fall`, `low`, `high` | `responses`: pad, 15 idle write legs, termination, CTLE with four idle slicers, the bench channel and DRAM driver | slicer-input response to one full-swing DRAM edge each way, normalised to 0 to 1 over 2.4 ns |
| `crosstalk` | the same run, after the victim's edges | slicer-input change after each aggressor's rising edge, in volts, with what is left at the end of the 2.4 ns window taken out along it |
| `reference` | `reference`: operating point of the CTLE with the pad at VREF | slicer-input voltage with the pad at VREF |
| `cal_tau`, `cal_level` | `cal_settling`: the line held at VDDQ by the termination, then released to the cal switch | time constant of the pad's settling, and the slicer-input level it tends to, fitted from 6 ns on |
| `pi`, `trim` (shape) | `clock_walk`: slice 0's interpolator, trim buffer, slicer and rx_retime load | each code held for one cycle and one code step, read from the last settled interpolator edge and the buffer delay behind it |
| `pi`, `trim` (each slice) | `slices`: four interpolators, each with its trim buffer, slicer and rx_retime load | fifteen holds of a cycle about the slice's operating code (section Fidelity of a draw at the trained codes): the interpolator at the operating code and 1 and 8 codes either side with mid-scale trim, and the trim at codes 0, 24, 31, 33, 40 and 63 at the operating code |
| `offset` | `offsets`: four slicers with their DACs at code 0, inputs driven through 250 ohm at the CTLE's output common mode | a bench integrator halves its step after each decision, from 20 mV down to 0.08 mV |
| `dac` | `dac`: five copies of slice 0 at DAC codes 0, +16, -16, +31 and -31, each clocked from ph0 through its own trim buffer | the same search. Each side of the DAC is fitted through zero with a linear and a quadratic term |
| `aperture` (shape) | `aperture0`: pad, CTLE and four slicers, slice 0 clocked through its trim buffer | a 2 GHz square wave at the CTLE input whose edges are moved by a halving search, down to 0.25 ps, until the slice decides each edge both ways. The figure is the mean over the last rising and falling edges of the instant at which the CTLE output crosses the slice's own threshold, against the slice's clock edge |
| `aperture` (each slice) | `instants` (slice 0 at DAC codes 0, +16, -16, +31 and -31) and `instants_seed<k>` (every slice at its expected DAC code): slicers and DACs with an ideal clock, inputs driven through 250 ohm | edges of the CTLE output's swing and slope in `aperture0`, about the slicer's threshold, rising and falling ones each moved by a halving search down to 0.0625 ps. A slice's aperture is the shape's plus its instant less slice 0's at code 0 in `instants` |

Each slice's interpolator curve is the shape from the clock walk plus a correction of its own, which runs piecewise linearly around the cycle through the differences that `slices` reads at its five codes. Each slice's trim curve is the shape plus a correction that runs piecewise linearly from zero at mid-scale through the differences read at its six trim codes. The DAC table is slice 0's for every slice. Each slice's aperture is taken at the DAC code that is expected to cancel its offset, because `Parameters` holds one aperture a slice.

A slice samples at its interpolator's phase at its code plus its trim delay plus its aperture. Slice 0's phase is unwrapped as its code moves, so the sample position moves the short way round the cycle as the interpolator does, and the other slices follow it within the cycle. Model time starts at the start of ph0's source ramp, and the DRAM launches its bits 100 ps later, as in the lane.

## Block runs with mismatch

`blocks.parameters(folder, corner, seed)` runs `blocks.shapes(folder, corner, seed)` and then `blocks.draw(folder, corner, seed, shapes)`. The shapes are the runs whose figures do not depend on the slice: `reference`, `responses`, `cal_settling`, `clock_walk`, `dac`, `aperture0` and `instants`. The draw is each slice's own runs, `slices`, `offsets` and `instants` (named `slices_seed<k>`, `offsets_seed<k>` and `instants_seed<k>` with a seed), which the mismatch bench repeats for every seed against one set of shapes taken with seed 1, as the lane and the model bench take them. A draw whose seed differs from that of its shapes also reruns `reference` with its own CTLE, and moves `low`, `high` and `cal_level` by the change in the CTLE's output, so that a trained DAC code cancels that draw's CTLE offset. Each call prints its CPU seconds, and `params.json` keeps them under `notes`.

Every bench makes its own block runs in its own run folder and reads no other bench's results, so the lane, the model bench and the mismatch bench of a corner each run the shapes and the draw of seed 1. The CPU seconds that a bench prints are those of its own runs.

With a seed, every deck goes through `almeye.mismatch.apply()` with the keys of the instances it holds, so a device gets the same `delvtrand` in every deck and in the lane.

| Instance in the block runs | Key |
|---|---|
| `xsa<n>`, the clock runs' slicer load `xload<n>` | `rx.s<n>.sa` |
| `xdac<n>` | `rx.s<n>.dac` |
| `xpi<n>` | `rx.s<n>.pi` |
| `xbuf<n>` | `rx.s<n>.trim` |
| `xctle`, `xodt` | `rx.ctle`, `rx.odt` |
| `xretime`, `xretime0` | `rx.retime` |

In `dac` every copy carries slice 0's keys, so the five copies share one draw. The write legs and the bench's channel and DRAM parts have no key and keep their instance path. The ODT's draw and the CTLE's gain are not carried from a draw's own runs into its levels, only the CTLE's offset.

### Against the full runs

The split was checked, with the earlier draw that read each interpolator at one code a sector, at tt without mismatch against the full block runs of this tree (`make model-params` before the split: four-slice clock walk, five offset runs, four aperture runs, 600 CPU s). Both are schematic runs.

| Figure | Full runs | Split runs |
|---|---|---|
| Levels, edge responses, crosstalk, cal settling | | within 0.003 mV |
| Offset at DAC code 0, every slice | -0.039 mV | -0.078 mV (search resolution 0.078 mV against 0.039 mV) |
| DAC shift at codes +31 and -31 | +47.98 and -47.83 mV | +49.00 and -48.84 mV |
| Aperture | 7.81 ps | 7.80 ps |
| Interpolator curve less its mean, each slice | | within 0.31 ps, 0.06 to 0.13 ps rms |
| Interpolator curve, mean against slice 0 | +2.71 to +2.75 ps | +0.11 to +0.21 ps |
| Trim curve, slices 1 to 3 | | within 0.51 ps, 0.19 to 0.20 ps rms |
| Trim span, smaller side | 14.28 (slice 0) and 14.62 to 14.71 ps | 14.22 to 14.31 ps |

The DAC shifts differ because the full runs integrated the searches by Gear at 2 ps, and the slice-0 means because slice 0's clock there lacked a retiming dummy (both under design failures below). Trim code 63 is read at interpolator code 63 in the walk and at codes 16 n in `slices`, and the trim delay depends on the interpolator's edge by up to 0.5 ps, which the separate `pi` and `trim` tables of the model do not hold. The interpolator readings of `slices`, whose phases drive four interpolators as in the lane, lie 0.1 to 0.6 ps after those of the walk, whose phases drive one, and the correction carries that difference at the sector codes. At ss with seed 1 every slice's trim table steps back by 0.30 to 0.33 ps from code 56 to 57, as the walk read it (trim code 57 at interpolator code 57). The full runs were not repeated at ss to compare. On the regenerated `tests/cases/model_params_tt.json`, `python3 benches/logic.py` ended with no failure in 21 cases, skew after trim at most 1.01 ps and offset after trim at most 1.74 mV.

A draw of seed 1 on shapes without mismatch was compared at tt with the parameters of seed 1 throughout. Offsets agreed exactly and trim tables within 0.09 ps, and the interpolator tables moved by one curve common to all slices (-0.58 to +0.17 ps), so the skews between slices did not change. The levels were 1.6 mV (low) and 0.8 mV (high) apart, and `cal_level` 0.03 mV. Slice 0's own DAC shift at +31 is 47.44 mV in that draw against 49.00 mV without mismatch, so a draw carries no DAC gain of its own. Slice 0's aperture with seed 1 is 10.24 ps against 7.80 ps. That shift comes from the CTLE and is common to all slices: the same aperture run with slice 2's slicer draw in place of slice 0's moved by 0.03 ps, and with another CTLE draw by 1.0 ps.

## Fidelity of a draw at the trained codes

The logic trains on a draw's model, and the mismatch bench measures the transistors at the codes it found, so the model's instant of each slice must hold at those codes. A slice's instant is its interpolator's phase at its code, plus its trim delay, plus its aperture, and a draw reads each part where training is expected to land.

### Operating code

`operating_code(shapes)` gives slice 0's interpolator code, modulo 16, whose instant at mid-scale trim lies nearest the eye centre. The eye centre is taken half a UI after the mean of the times at which the shapes' rising and falling responses cross the reference, counted from the DRAM's launch. On the shapes without mismatch of the mismatch bench's attempt-1 runs it gave codes 10, 12 and 3 at tt, ss and ff, where the byte logic had trained slice 0 to 58 (10 modulo 16) at tt, to 11 or 12 at ss and to 2 or 3 at ff. The shapes print the code, and slice n is expected 16 n codes on.

### Clock holds of a slice

`slices` holds each interpolator and trim buffer for a cycle at each of the codes below, counted from the slice's operating code p. Holds of the same interpolator code follow each other, and the model reads an interpolator edge only from the first hold or from a hold whose code the hold before it already had, so every reading comes at least one full cycle after its code changed.

| Interpolator code | Trim codes | Read |
|---|---|---|
| p - 8 | 32 | interpolator edge (held from power-up) |
| p - 1 | 32, 32 | interpolator edge in the second hold |
| p | 32, 32, 24, 31, 33, 40, 63, 0 | interpolator edge and mid-scale delay in the second hold, then the trim delays against it |
| p + 1 | 32, 32 | interpolator edge in the second hold |
| p + 8 | 32, 32 | interpolator edge in the second hold |

The interpolator curve is the clock walk's shape moved by a piecewise-linear correction through the five readings, and the trim curve is the walk's shape moved by a piecewise-linear correction through zero at code 32 and the six other trim readings. The codes only step forward, by at most 7.

### Aperture of a slice

The draw's `offsets` run finds each slice's threshold at DAC code 0. From it, `likely_codes()` takes the DAC code whose threshold lies nearest the level to which the cal switch settles the slicer inputs, which is the code offset training finds. `instants_seed<k>` then clocks the four slicers with the ideal clock, each at that code, and drives each slicer's inputs through 250 ohm with a 2 GHz differential square wave about its threshold. The wave has the half swing and the slope at the threshold of the CTLE output in `aperture0` (at ss 210 mV and 14.6 ps over the whole swing). One halving search moves the rising edges, in even cycles, and another the falling edges, in odd cycles, each from 8 ps down to 0.0625 ps, until the slicer decides each way equally often, and the instant is the mean of the two. The shapes run the same deck for slice 0 at DAC codes 0, +16, -16, +31 and -31 (`instants`), and a slice's aperture is the shape's aperture plus its instant less slice 0's at code 0. Without mismatch at ss, slice 0 decided at 11.29 ps at code 0, 12.13 and 12.07 ps at +16 and -16, and 13.08 and 13.07 ps at +31 and -31, about 0.05 ps a code of DAC magnitude near code 0.

`Parameters` holds one aperture a slice, so the model keeps that aperture at every DAC code. The draw also writes `notes["aperture_by_code"]`, each slice's aperture at every raw DAC code (its own at the expected code, moved by slice 0's change between the codes, piecewise linear in the signed code). The section What a per-code aperture needs below gives the change that would use it.

### Measured against the transistors

The mismatch bench prints, for every slice, the clock edge of its chain deck against the model's `pi` plus `trim` at the trained codes (`clock_after_ps`) and its aperture (`aperture_after_rise_ps` and `aperture_after_fall_ps`, whose mean is set here against the model's `aperture`). The runs below are `CORNER=ss MODEL_JOBS=3 MISMATCH_JOBS=3 python3 benches/mismatch.py` (schematic, seeds 1 to 8, folders `build/skew/ss_a2` and `build/skew/ss_a3`). Attempt 1 is the earlier draw (one code a sector, trim at its ends and mid-scale, slice 0's aperture for every slice), from the run of this tree in `build/mismatch/ss`, read again from its waveforms with the bench's own reader. Its skews are those of the clean-clone sign-off run. An aperture here is the mean of the rising and falling figures.

| At ss | Attempt 1 | Attempt 2 (clock holds) | Attempt 3 (and apertures) |
|---|---|---|---|
| Clock edge against the model, mean | -1.91 ps | +0.06 ps | +0.02 ps |
| Clock edge against the model, rms about the mean | 1.03 ps | 0.16 ps | 0.21 ps |
| Largest spread of the clock miss within a seed | 2.78 ps | 0.41 ps | 0.56 ps |
| Aperture miss, rms about each seed's mean | 0.23 ps | 0.28 ps | 0.17 ps |
| Largest spread of the aperture miss within a seed | 1.00 ps | 1.11 ps | 0.84 ps |
| Instant miss (clock and aperture), rms about each seed's mean | 0.86 ps | 0.28 ps | 0.24 ps |
| Largest spread of the instant miss within a seed | 3.18 ps | 0.98 ps | 0.97 ps |
| Largest skew the model itself keeps after training | 1.68 ps | 2.64 ps (seed 4) | 2.43 ps (seed 4) |
| `skew_after_trim_ps`, worst seed | 4.46 ps (seed 3) | 2.32 ps (seed 3) | 1.98 ps (seed 2) |
| Seeds over 2 ps | 5 of 8 | 2 of 8 (2.32, 2.02) | none |
| Draw, CPU s a seed | 58 s (seed 1, CPU time section) | 50 to 77 s | 75 to 110 s |
| Bench `cpu_seconds` | 1,564 s (sign-off run) | 1,403 s | 1,822 s |

Attempt 2 took the model's clock to within 0.56 ps of the transistors in every seed. Attempt 3 cut the aperture miss, and the model's apertures less their seed's mean correlated with the transistors' at 0.88. The transistors still put the six slices at negative DAC codes 0.20 ps later than their seed's mean, where the model has 0.06 ps. The draws' expected DAC codes matched the trained ones in 31 of 32 slices (the other was one code off). Attempt 3 met 2 ps at ss in every seed, by 0.02 ps in the worst. What is left of the skew is now mostly what training leaves on the model. In attempts 2 and 3 the logic placed slice 3 on average 1.3 to 1.6 ps before slice 0 on the model (1.0 ps in attempt 1), with trims up to 5 codes below the ones that line it up, and in attempt 3 seeds 2 and 4 kept 2.10 and 2.43 ps on the model. The training is not part of the block runs and was not changed.

At tt the same bench with attempt 3 (`CORNER=tt`, folder `build/skew/tt_a3`) ended at 1.18 ps of skew after trim (seed 8), against 2.05 ps (seed 8) in the clean-clone sign-off run with attempt 1.

| At tt, attempt 3 | Figure |
|---|---|
| Clock edge against the model, mean and rms about it | -0.25 and 0.26 ps (attempt 1: -0.03 and 0.38 ps) |
| Largest spread of the clock miss within a seed | 0.89 ps (attempt 1: 1.18 ps) |
| Aperture miss, rms about each seed's mean and largest spread within a seed | 0.10 and 0.44 ps (transistor apertures spread by up to 1.00 ps) |
| Instant miss, rms about each seed's mean and largest spread within a seed | 0.25 and 0.96 ps |
| Largest skew the model itself keeps after training | 0.72 ps (seed 2) |
| `skew_after_trim_ps`, worst seed | 1.18 ps (seed 8) |
| Bench `cpu_seconds` | 1,809 s |

At ff (`CORNER=ff`, folder `build/skew/ff_a3`) attempt 3 ended at 1.64 ps (seed 3), against 1.21 ps in the sign-off run with attempt 1. Seed 3 kept 1.65 ps on the model itself, and the model's instants missed the transistors' by 0.12 ps rms about each seed's mean and by at most 0.38 ps within a seed (clock edge -0.14 ps on average, aperture miss at most 0.34 ps within a seed). The bench took 1,864 CPU s.

CPU: the 15 holds make `slices` half as long again in simulated time as the 10 holds before it (at ss 40 to 62 s of wall time on a shared machine, against 43 s), and `instants_seed<k>` adds a run of 22 to 36 s a draw at ss, in series with `offsets` while `slices` runs, so a draw's wall time hardly grows. The shapes add `instants` (37 s at ss). The draws' CPU figures come from runs beside other work on the machine and vary by up to 25%.

### Attempt 4: a trim that brackets the operating code

Attempts 1 to 3 brought the model to within about 0.2 ps of the transistors, and what was left was the skew that training itself leaves when it trims at an eye edge and then moves the interpolators 8 codes to the centre. Attempt 4 changed the training, not the model: step 3 now trims each slice at the crossing and again 16 codes on with the slope inverted, and takes the lower or upper code around the mean of the two by a vote at both crossings (the byte logic's guide, section Training). In the clean-clone sign-off run of commit af828cb (bench `mismatch`, schematic, seeds 1 to 8) the skew after trim was 1.142, 1.798 and 1.272 ps at worst at tt, ss and ff, against 2 ps, where attempt 3 had left 2.29 ps at ss. An earlier run at ss alone, on the rebuilt logic before its timing repairs (`CORNER=ss python3 benches/mismatch.py`, no block run copied), gave 1.775 ps (seed 4).

| Skew after trim (ps), transistors / model | tt | ss | ff |
|---|---|---|---|
| Seed 1 | 0.985 / 0.500 | 0.853 / 0.827 | 0.364 / 0.695 |
| Seed 2 | 0.682 / 0.247 | 0.747 / 0.797 | 0.621 / 0.208 |
| Seed 3 | 1.005 / 0.086 | 1.478 / 1.925 | 0.957 / 0.637 |
| Seed 4 | 0.460 / 0.529 | 1.798 / 1.540 | 0.595 / 0.214 |
| Seed 5 | 1.142 / 0.779 | 1.354 / 1.499 | 0.613 / 0.988 |
| Seed 6 | 0.941 / 0.694 | 1.375 / 1.348 | 1.272 / 1.456 |
| Seed 7 | 0.483 / 0.675 | 1.213 / 1.254 | 0.679 / 0.492 |
| Seed 8 | 0.743 / 0.370 | 0.514 / 0.897 | 0.550 / 0.902 |

At ss the model's worst seed (seed 3, 1.925 ps) is not the transistors' worst (seed 4), and the model keeps up to 1.9 ps of skew on its own draws, so the margin of the row at ss is mostly what the training leaves on the model.

### Experiment that split the clock miss

Attempt 2 followed a short experiment at ss on seed 3, the worst seed of attempt 1, with the trained codes of attempt 1 (interpolator codes 11, 27, 43 and 59, trims 40, 34, 32 and 32). One-off clock runs with the draw's mismatch (`Runner.clock_run`, decks not kept) held each slice at those codes. The chain deck's clock edges had missed the model by -1.07, -1.31, +0.03 and -2.66 ps.

| Part of the miss, slices 0 to 3 | Figure |
|---|---|
| Interpolator at the trained code (mid-scale trim, code held still) against the model | -1.08, -1.44, +0.15, -2.64 ps |
| Trim delay at the trained code against the model | +0.24, +0.25, +0.02, +0.10 ps |
| Clock run holding its codes two cycles or more, against a run whose codes never change | within 0.06 ps, where the latter alternates by up to 0.18 ps from cycle to cycle |
| The bench's chain deck against the run whose codes never change | -0.19, -0.12, -0.07, -0.16 ps |
| Load slicer with inputs 50 mV apart instead of equal | within 0.01 ps |

The miss is the interpolator curve itself. A second run held each code for two cycles. The first interpolator edge after a step of 8 codes came 1.54, 1.89, 1.57 and 2.22 ps later than the second, and its trim delay read about 1.1 ps long, while after a step of one code the first edge was within 0.41 ps. The earlier draw read every sector code on the first edge after a step of 8 codes and corrected 3 to 4 codes either side from there, which explains the mean of -1.9 ps at ss. The first edge's error differed by 0.7 ps between the slices, and the rest of the spread between slices (up to 2.8 ps) came with the correction 3 to 4 codes away from a reading. The two parts were not separated further. The trim curve near mid-scale missed by 0.5 ps at most (code 24), and code 31 missed by up to 0.3 ps less than codes 28 and 33, so the draw now also reads codes 24, 31, 33 and 40. Two hold orders were refused by the walk's reader at ss: a step of 48 codes forward and one of 16 codes back both lost an interpolator edge, which is why the codes only step forward by at most 7.

### What a per-code aperture needs

`Parameters.aperture` would become shape (4, 64), indexed by the raw DAC code as `dac` is (model/params.py, `SHAPES` and `ideal()`), and `Link._clock` would add `params.aperture[n, dac[n]]` (model/link.py). The table is ready in each draw's `notes["aperture_by_code"]`. `benches/model.py` prints one aperture a slice and would pick the trained code.

## Line modes

| `sent` | `cal_en` | Line |
|---|---|---|
| 8 bits | either | driven by the DRAM, aggressors running |
| None | 0 | held high by the termination, as a run of ones, aggressors still |
| None | 1 | settles from where it was toward `cal_level` with `cal_tau`, aggressors still |

Samples lag the launched bits by a fixed latency, so that every sample of a receive cycle is decided from bits already launched. Slice 0's unwrapped phase may wander one cycle early or two cycles late. Beyond that it is folded back by a whole cycle, which drops or repeats four bits once, much as a receive clock that has slipped a cycle against the DRAM would.

## Running it

`make model CORNER=tt` runs `benches/model.py`. It runs the block runs three at a time (`MODEL_JOBS`), writes the parameters, trains all eight DQ on the model through `logic_tb.train.train()`, and prints the eye and the error estimate at the trained codes. `training_us` is printed only when training ends without a flag. The lane calls `model.blocks.parameters(folder, corner, seed)` for the same figures with its mismatch draw.

The error estimate assumes Gaussian noise of 1 mV rms at the slicer input and 1 ps rms of random jitter. It is the mean over every PRBS7 sample of each slice of the probability that noise and jitter, scaled by the local slope, cross the margin. The bathtub width is the span of a common shift of the four sampling instants over which this estimate stays below 1e-12. Both are estimates from the model, and no error rate is claimed from the transistor runs.

## Results

The figures below come from the model on parameters from schematic block runs, printed by `CORNER=tt python3 benches/model.py`, `CORNER=ss python3 benches/model.py` and `CORNER=ff python3 benches/model.py` on the model as it stands. Training is the byte logic of `rtl/` under cocotb on the model, with codes and trace from `logic_tb.train.train()`. Eye and error figures are those of the worst DQ at its trained codes.

| Figure | tt | ss | ff |
|---|---|---|---|
| Slicer-input low and high levels | -161.0 and +141.9 mV | -166.9 and +118.7 mV | -146.2 and +159.4 mV |
| Line settling through the cal switch, time constant | 3.31 ns | 4.07 ns | 2.95 ns |
| Slicer-input level the cal switch settles to | +0.79 mV | +2.69 mV | +0.30 mV |
| Offset at DAC code 0, every slice | -0.04 mV | -0.04 mV | -0.04 mV |
| DAC range, smaller side | 47.8 mV | 45.8 mV | 50.6 mV |
| Sampling instant against the clock edge, at the slicer input | 7.81 ps | 11.78 ps | 5.23 ps |
| Trim span, smaller side, worst slice | 14.4 ps | 15.9 ps | 8.9 ps |
| Interpolator step, smallest and largest | 1.47 and 5.19 ps | 1.92 and 5.11 ps | 0.63 and 6.69 ps |
| Training from reset release | 4.40 us | 4.42 us | 6.47 us |
| Eye height and width | 270.2 mV, 0.892 UI | 254.6 mV, 0.852 UI | 254.5 mV, 0.836 UI |
| Smallest margin in noise and jitter sigmas | 61.5 | 51.0 | 81.4 |
| Bathtub width at an estimated 1e-12 | 0.688 UI | 0.640 UI | 0.648 UI |

Without mismatch the four slices come out alike to within 0.01 ps and 0.01 mV in offset and sampling instant. The error estimate underflows to zero at every corner, so the margin in sigmas is the more useful figure. For comparison, the lane's transistor eye with codes set by rule is 272 mV and 0.89 UI at tt, 248 mV and 0.85 UI at ss and 257 mV and 0.82 UI at ff (the README, section Results).

Note that the cal switch leaves the line above VREF, by 1 mV at tt and 4 mV at ss at the pad by the fit, and offset calibration trims each slice to the level the line reaches, so the trained DAC codes are 0 or +1 at tt and +2 at ss where the slices' own offset is -0.04 mV. The cause of the shift was not looked into, and the fit extrapolates from 10 ns of a settling whose time constant is 3 to 4 ns.

## Design failures

### Eye width cut at the bit boundary

The first eye used `find_latency` from the launch time. On clean edges every latency within the flat top scores the same, so the first one was taken and the open span was cut where the folded UI begins (0.68 UI for an eye open over the whole UI). On the block-run responses the search window missed the channel's 390 ps entirely and reported a closed eye. The eye now looks for the bits about the middle of the rising response and moves the fold until the eye centre sits in the middle of the UI.

### Full-swing edge responses summed over dense patterns

The first model summed the measured rising and falling responses as they were. The falling response settles more slowly than the rising one, which overshoots by 3% and comes back, because the CTLE compresses long runs of ones. Summed over the edges of a dense pattern, that difference built a shift of the whole waveform. Against a transistor run of the same front end and channel with 48 bits of 1010 and 127 of PRBS7 (the `responses` deck with the DRAM driving those bits), the model was 41.5 mV high on 1010 and 25.3 mV high on PRBS7 at tt, and 51.5 and 32.3 mV at ff. At ff the 1010 pattern never crossed zero at the sampling instants, so the skew step ran the trims to their ends and training ended with a flag. The difference is now kept only up to the middle of the edge and faded out over the next UI. The same comparison then gives an rms error of 5.6 mV on 1010 and 6.0 mV on PRBS7 at tt (7.0 and 7.0 mV at ff), and the PRBS7 eye over the same 100 bits is 273.4 mV and 0.956 UI from the model against 274.4 mV and 0.964 UI from the transistors at tt. These comparison runs were one-off decks, schematic transistors at tt and ff, and are not kept in the project or run by the bench.

### Trim delay read across a code step

With the interpolator and trim codes walked together and each code held for 390 ps, slice 1 read -7.05 ps at trim code 31 against -0.4 ps on the other slices. Its interpolator edge came within 20 ps after the next step, which the interpolator tolerates but the trim does not, because the trim switches at once. The walk then held each code for one cycle and one code step, with the code changed 170 ps before the interpolator's expected edge at tt. At ss the interpolator's edge came 233 ps after its step and the clock edge 33 to 76 ps later, after the next trim code had switched, and the run stopped with no clock edge in the first trim hold. The trim codes now change 105 ps after the interpolator codes, and a trim delay is read only from a clock edge that ends at least 10 ps before the next trim step. The walk runs at tt, ss and ff in this form. The walk takes 17 ns in place of 26 ns.

### Trim delay at mid-scale read early in the clock walk

The clock walk reads every trim code's delay in one hold of a cycle and a code step. At tt it gives trim code 32 a delay 2.0 ps below the line through its neighbours, in all four slices alike (code 31 at +1.40 ps and code 33 at +2.66 ps against code 32). A one-off deck of eight trim buffers at static codes 28 to 35, each driven from ph0 with a slicer as its load (schematic, tt), gave 36.53, 37.16 and 37.67 ps for codes 31, 32 and 33, so the buffer is monotonic there with steps of 0.51 to 0.63 ps. The interpolator edge of the walk at code 32 has the same 20 to 80% time as at codes 31 and 33 (13.5 against 13.6 and 13.7 ps), so the error lies in the trim reading and not in the interpolator. A second one-off deck stepped the code from 31 to 32 once, 120 ps before a ph0 edge, and the buffer gave its new delay (0.62 ps more) from the first clock edge on, so the switched loads do not need more than the walk's hold to settle. The cause lies in the walk's timing. Each trim code changes 105 ps after its interpolator code, about 57 ps after the interpolator output fell, while the buffer's middle node is already high. Code 32 is the first code that switches in bit 5, whose 20.65 fF load has floated near 0 V since power-up, so it takes charge from the middle node, which has not recovered by the next edge (0.650 V against 0.689 to 0.694 V at the neighbouring codes), and the clock comes about 2 ps early. Codes 16 and 48 show the same effect with bit 4, about 0.2 ps. Shortened copies of the walk deck (slice 0, codes 28 to 36, one-off runs not kept) gave a dip at code 32 of -2.09, -1.78 and -2.06 ps at tt, ss and ff with the trim step 105 ps after the interpolator step, and -0.09 ps or less with it 50 ps after. Full four-slice walks with the step at 50 ps showed no dip above 0.36 ps at tt, ss and ff. The step cannot move much earlier, because at ss the latest clock edge ends 34 ps after the next interpolator step and the walk keeps a 10 ps guard. The fix is WALK_TRIM_SHIFT = 50 ps in model/blocks.py. With it, make model-params (full block runs at tt) gave trim tables with no dip, and every step from code 28 to 36 between 0.38 and 0.65 ps in all four slices (smallest step of any code 0.27 ps). Note also that bit 5's 32-fin switch is driven by a 1-fin inverter and takes about 50 ps to turn fully on, so the first clock edge after a trim write can be off by up to 2 ps. Because the byte logic keeps the mean of the codes it finds under CLK1010 and CLK0101, a slice often ends on code 32 and lands up to 2 ps early, and the logic bench on the tt parameters of the 105 ps walk ended at 2.28 to 2.83 ps of skew in five cases. With code 32 replaced by the mean of codes 31 and 33 (and the interpolator table moved by the same amount, as the walk does when it takes code 32 as mid-scale), every case of the same bench ended at 1.78 ps or less. 

### Aggressors against a training pattern

With the trim table repaired, the logic bench still ended one case (recentre_forced) at 2.05 ps of skew after trim, and most cases at 1.1 to 1.5 ps. The model's two aggressors ran their own PRBS7 in every driven cycle, while the bench DRAM drives one pattern on every DQ. Under CLK1010 their crosstalk moved each crossing by a different amount in each UI, so a slice's vote against its trim code fell in steps (0.31, 0.68, 0.86 and 0.94 of ones over trim codes 27 to 31 with no noise or jitter) and the trim search stopped up to 1.5 ps short of the crossing. Neighbouring DQ carry the training pattern too, so `Link.step` now takes the neighbours' bits, and the logic bench passes the DRAM's pattern as both aggressors' bits. The votes then step once, from all zeros to all ones, and the same bench ended with no failure in 21 cases and a skew after trim of 0.90 to 1.54 ps (model, tt block-run parameters). Eye figures still run the aggressors' own PRBS7, as the transistor lane does.

### Slice 0's clock lighter than the others in the block runs

The full clock walk hung slice n's clock on clk[n] of one rx_retime. clk[0] has no dummy gates, because rx_demux2 loads clk0 in the lane, so in every block run slice 0's clock came 2.7 ps early at mid-scale trim against the other three (2.71 to 2.75 ps at tt in the full runs of this tree) and its trim span was 0.3 to 0.4 ps shorter on the late side. The byte logic trained on those parameters moved slice 0 later by that amount, which the transistor slices, whose clocks agree within 0.14 ps, don't need. Each clock run now hangs every slice clock on one of clk[1] to clk[3] of an rx_retime, slice 0's on a second one, as the pi and clkbuf benches do. The four slices then lie within 0.21 ps of each other at tt without mismatch.

### Threshold and aperture searches moved by the time step

With Gear integration at the 2 ps step limit, the threshold of a slicer at DAC code +16 came out at 25.68 mV in a deck with only ph0's source and at 25.29 mV with all eight phase sources, whose breakpoints changed the steps although the other seven drove nothing. It fell to 25.06 mV at 1 ps and 24.90 mV at 0.5 ps. Trapezoidal integration gave 25.02 mV at 2 ps and 24.86 mV at 1 ps. The aperture search moved the same way, 8.32 ps with Gear against 7.80 ps with trapezoids at 2 ps and 7.82 ps with Gear at 1 ps. The threshold and aperture runs now use trapezoids at 2 ps, which costs no more than Gear. The full runs of this tree used Gear, so their DAC shifts are about 1 mV low at code 31.

### Time step too small in the cal settling run

With a 10 ps step limit the cal settling run stopped at 107 ps, at the end of the supply ramp ("trouble with node vdd"), and gear integration failed in the same way. A 5 ps limit runs.

### One search over rising and falling edges for a slicer's instant

The first `instants` deck moved one delay by one halving search, from 32 ps down to 0.0625 ps, on rising and falling edges in turn, and took the delay it ended at. Without mismatch it put slice 0's instant at ss 1.41 ps later at DAC code +16 than at code 0 and only 0.09 ps later at -16, and at tt 0.25 ps later at +16 and 1.37 ps later at -16. The cause was not isolated. With a search of its own for each edge, which the deck now has, the same runs gave 0.84 and 0.78 ps at ss for +16 and -16. The mismatch bench at ss with the first deck (attempt 3 in its first form, `build/skew/ss_a3_alternating`) ended at 2.69 ps of skew after trim, with an aperture miss of 0.88 ps at most within a seed.

### Clock walk with doubled wire loads at ss

With every wire load doubled (`make wireload`, `WIRE_SCALE=2`) at ss, the clock walk stopped with "no clock edge within the trim hold from 4.47e-09 to 4.724e-09 s", so the lane and `make cal` did not run there. The interpolator's edge in that hold came 31 ps later and the trim delay 9 ps longer than with nominal loads (4659.5 and 4716.3 ps against 4628.4 and 4676.3 ps), so the clock edge fell 2.3 ps past the hold's 10 ps guard, because the walk's holds were placed for nominal delays. Fix: a clock run that can't read a hold runs once more with each chain's holds moved by the lateness of its interpolator edges (the integration notes, section The clock walk with doubled wire loads at ss).

### Compile time of the model

The first compiled step took 24 s to compile, because of two-dimensional slice assignments in the history compaction. Explicit row loops compile in about 6 s.

## CPU time

The architecture (section Benches and sign-off) gives the lane 15 CPU minutes a corner for the block runs, training and the transistor lane together, and the mismatch bench 12 minutes for eight draws. The block runs of one corner now take 165 to 231 CPU s, against 600 to 843 CPU s for the full runs. The figures below are children's CPU seconds as `parameters()`, `shapes()` and `draw()` print them, on a machine shared with other work, where the same run varied by up to 25%. `draw()` counts every child process that ends during its call, so draws run side by side in threads each count the others' runs too, and the process total is then the figure to use.

| Run | Corner, seed | Shapes | Draw | Total |
|---|---|---|---|---|
| `tools/model_params.py --corner tt` | tt, none | 102 to 127 s | 53 to 63 s | 165 to 183 s |
| `parameters(folder, "tt", 1)` | tt, 1 | 130 to 152 s | 61 to 67 s | 197 to 213 s |
| `draw(folder, "tt", 1, shapes)` on shapes without mismatch | tt, 1 | | 46 s | |
| `parameters(folder, "ss", 1)` | ss, 1 | 133 s | 58 s | 191 s |
| `parameters(folder, "ff", 1)` | ff, 1 | 158 s | 73 s | 231 s |
| `CORNER=tt python3 benches/model.py`, with the draw of section Fidelity of a draw at the trained codes | tt, 1 | 122 s | 69 s | 191 s |

One run at a time at tt with seed 1 (MODEL_JOBS=1) took 42.4 s for `clock_walk`, 33.2 s for `dac`, 27.0 s for `responses`, 13.8 s for `aperture0`, 13.2 s for `cal_settling`, 50.8 s for `slices` and 16.5 s for `offsets`. The savings and what each costs in accuracy:

| Change | CPU | Accuracy |
|---|---|---|
| One interpolator in the clock walk, and each slice's own at five codes about its operating code with seven trim codes | walk 353 s to 42 s, plus 40 to 62 s a draw at ss | see Against the full runs and Fidelity of a draw at the trained codes |
| Behavioural phase sources of the same trapezoid in the clock runs, which set no breakpoints | about half of each clock run | edges 0.20 ps later on average, and the trim table within 0.22 ps, against PULSE sources (one-interpolator walk, tt) |
| No DAC on the idle slicers of `responses`, `cal_settling` and `aperture0`, and no unused phase sources | responses 49 s to 27 s | within 0.003 mV and 0.01 ps |
| Four slicers' offsets and five copies' DAC codes each in one deck, 9 halving steps from a one-cycle start | five runs of 27 to 37 s to 17 s a draw and 33 s a corner | resolution 0.078 mV |
| A ramp clock in place of the trim buffers for the offsets | about a third of `offsets` | the same thresholds, to the 0.078 mV step, for seed 1 |
| Slice 0's aperture through the CTLE for every slice, moved by each slice's decision instant with its inputs driven straight | four runs of 21 to 27 s to one of 14 s, plus 18 to 26 s a draw at ss | aperture miss within a seed 0.88 ps at most at ss, see Fidelity of a draw at the trained codes |

Training and the eye figures add about a minute of Python. One receive cycle of eight links costs 0.28 ms of Python.
