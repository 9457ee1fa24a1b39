# Circuit faults on the training time

Sign-off plants each `[[fault]]` in a copy of the project and reruns the row it names at tt, ss and ff. The fault
is caught when an item of that row goes from pass to fail. A bench that exits with a non-zero code voids its run,
which is an error and no catch, but a bench that ends normally without the row's figure leaves the row with no value,
and that fails. The model bench prints `training_us` only when training ends with no flag (review R12), and the row
`training_time` holds it to at most 20 us. It was 4.58, 4.05 and 5.28 us at tt, ss and ff in the clean-clone sign-off
run at commit 30cc937, and 6.95 us at tt with the bench as it now stands.

The bench used to exit with a non-zero code after a flag, so a slip that ended training in a flag could not be caught
by this row. The sections below first record the search for a circuit slip that lengthens training past 20 us with
no flag. None was found. The bounds below leave no room for one in `clkbuf_trim` or the front end, and very little
in the interpolator. The bench now prints the flag and ends with exit code 0, and the last section describes the
fault that this row catches by its missing value.

## How long training can take

A measurement counts a fixed number of words after the codes settle, so training time is a count of measurements.
The step durations below were read from the model's training trace at tt, and the costs from a per-cycle log of the
codes, taken with a wrapper around the logic bench's harness that is not kept in the project. The time-outs come
from the byte logic's reset values and from `logic_tb/train.py`.

| Step | Measurement | Cost | Loop bound | Longest with no flag | At tt |
|---|---|---|---|---|---|
| Offset | 16 words | 84 ns | cal_settle, 6 SAR steps, track_max 8 | 1.46 us | 0.99 us |
| Coarse A and B | 4 words | 52 ns | coarse_max 80 each | about 1.9 us | 0.98 us |
| Skew (trim, recentre, trim on CLK0101) | 4 words | 62 ns | trim_max 40 a run, centre_max 8 runs | 16.38 us (step time-out) | 0.91 us |
| Centre | 16 words | 84 ns | bisection, about 8 measurements | about 0.8 us | 0.63 us |
| Align | 8 words a slip | about 24 ns | 64 tries | about 1.5 us | 0.43 us |
| Check | 256 words | about 0.6 us | check_retries 2 | about 1.8 us | 0.60 us |

Every step has its own time-out of 8192 core cycles (16.38 us), and `logic_tb/train.py` flags a training that runs
past 12000 core cycles (24 us). The coarse figure assumes an interpolator whose sectors each span one step of the
eight-phase clock: the summed vote on CLK1010 has its stable points 2 UI (32 codes) apart, so a search walks at most
about 17 codes. Coarse_max binds only where the sectors are out of order or stuck.

With a monotonic trim curve the skew step ends within about 165 measurements (10.2 us). The recentre repeats only
while the sum of the four trim codes less 128 keeps its sign and exceeds 2 x trim_per_pi (22). That sum is at most
124, and each recentre run walks the trims back toward it, so the walks of all runs but the last add up to about 25
codes a slice. The first trim run, the last recentre run and the run on CLK0101 take at most 41 measurements each,
and every run adds about two measurements. A non-monotonic trim (swapped bits) breaks this bound, because a trim can
sit at a code far from 32 that adds little delay and keep the sum large.

What this leaves for a slip in each cell:

| Cell of the slip | Steps it lengthens | Room past 20 us with no flag |
|---|---|---|
| `clkbuf_trim` | skew only | The other steps took 3.67, 3.08 and 3.26 us at tt, ss and ff, so skew must run past 16.33, 16.92 and 16.74 us against its 16.38 us time-out. That is impossible at ss and ff, and at tt less than one measurement (62 ns) wide. Two check retries would widen it to between 0.7 and 1.3 us, but only on an eye that fails twice and then passes. |
| `pi` | coarse and skew | Monotonic trims hold skew to 10.2 us. 20 us is passed only if both coarse searches walk more than about 55 codes each and skew and check run to their bounds as well. |
| `rx_odt`, `ctle`, `strongarm`, `offset_dac`, `rx_retime` | offset, skew, check | Every step at its bound, with skew at 10.2 us, gives at most about 17.7 us. |

## Parameters tried on the model

Each case is a copy of a corner's `params.json` from the sign-off run at commit 30cc937, changed as the table says
and trained with `logic_tb.train.train` (seed 1), as the model bench does. The unchanged tt copy gave 4.58 us, the
same as the sign-off run. Training times are in us. A flag means that training stopped, so the bench would print no
value.

| Change to the model | Stands for | tt | ss | ff |
|---|---|---|---|---|
| Trim delays times 0.65, 0.5, 0.45, 0.4 | smaller trim capacitors | 4.90, 6.58, 6.82, 7.25 | | |
| Trim delays times 0.35, 0.32, 0.3 | | 7.51, 8.00, flag SKEW | flag SKEW (0.35) | flag SKEW (0.35) |
| Trim delays times 3 | larger trim capacitors | 4.15 | | |
| Bit 5 weight times 0.5, 0.25, 0.1 | bit 5 capacitor too small | 5.14, 5.70, 5.96 | 5.41 (0.25), 5.67 (0.1) | flag SKEW |
| Bit 4 weight times 0.25 | bit 4 capacitor too small | 4.58 | | |
| Trim bits 5 and 0, 1, 2, 3, 4 swapped | swapped trim wires | 7.08, 7.01, 5.89, 5.70, 5.20 | 5.41 (0), 5.48 (1), 4.85 (4) | flag SKEW (0, 1), 6.72 (4) |
| Trim bits 5 and 0 or 1 swapped, delays times 0.5 | | 7.44, 7.75 | | |
| Trim bit 5 inverted | swapped gate nets on the bit 5 switch | flag SKEW | | |
| Trim bit 4 inverted | | 4.64 | | |
| Interpolator Gray bits 0 and 1, 2 and 3, 3 and 4, 4 and 5 swapped | swapped code wires | flag SKEW, SKEW, SKEW, CENTRE | | |
| Interpolator Gray bits 1 and 2 swapped | | 4.37 | | |
| Interpolator binary bits 0 and 1, 2 and 3, 3 and 4, 4 and 5 swapped | swapped bits after the Gray decode | 6.69, 4.58, flag SKEW, flag SKEW | | |
| Interpolator phase within each sector bent, early steps large (power 0.33, 0.2, 0.1) | unbalanced interpolator units | 8.16, flag SKEW, flag SKEW | | |
| Interpolator phase within each sector bent, late steps large (power 3, 6, 10) | | 5.43, 6.05, 4.45 | | |

A blank cell was not run. The longest run with no flag took 8.16 us, with 4.38 us of skew. Only the skew step grew
by more than 0.1 us, and offset, centre, align and check kept their durations in every case that ended with no flag.
Coarse never took longer than 1.08 us. Each change that lengthened the skew step further made a slice hit its trim
limit, so training stopped with flag SKEW.

## Circuit slip run through the model bench

Of the cases above, trim bits 4 and 5 swapped ended with no flag at all three corners, and a swap has a plain
circuit form. It was run as the values of the bit 4 and bit 5 load capacitors of `clkbuf_trim` swapped (C5 20.65 fF,
C6 10.25 fF). Codes 32 to 47 then add less delay than codes 16 to 31. It was patched into a copy of the tree, its
netlist rebuilt with `python3 tools/netlist.py clkbuf_trim`, and the model bench run with `MODEL_JOBS=2` (mismatch
seed 1, schematic netlists).

| Corner | Skew step | Training time | Block runs | Bench CPU |
|---|---|---|---|---|
| tt | 2.28 us | 5.91 us | 182 s | 309 s |
| ss | 4.95 us | 8.13 us | 172 s | 314 s |
| ff | 3.27 us | 6.48 us | 210 s | 338 s |

Training ended with no flag at every corner, at most 8.13 us. The model bench printed a trim span of 10.3 to 10.9 ps
at tt (14.3 to 14.8 ps in the sign-off run), and the model eye at the trained codes did not move (271 mV and 0.884
UI at tt, 255.8 mV and 0.852 UI at ss, 254.2 mV and 0.832 UI at ff).

## Cal switch source on vss

The fault `ctle_cal_switch_source` puts the source of the NMOS half of the CTLE's calibration switch (N6, 60 fins) on
vss in place of vref. The NMOS is drawn like a pull-down, whose lower pin goes to vss, and outside cal mode its gate
is low, so a read or write run sees only its off-state leakage. With the patch the CTLE output with the pad at VREF
was -1.42 mV at tt, and the levels, trim spans and DAC reach kept their clean values. Only the slices' apertures
moved, from between 8.29 and 8.47 ps to between 9.85 and 9.97 ps, because the draw takes them at the DAC codes that
the cal level calls for, which became -31.

In cal mode the NMOS half pulls the pad toward ground against the PMOS half, and the line settles far below VREF.
The offset step trims each slice to the level that the line reaches, which lies outside the DAC's reach of about 47
mV. The successive approximation ends at full scale, the tracking loop finds no reversal within track_max, and
training ends with flag OFFSET. The model bench prints that flag, no eye and no `training_us`, and ends with exit code
0, so `training_time` has no value and fails.

The patch was applied with `patch -p1` to a copy of the tree, the CTLE netlist was rebuilt with the fault's build,
`python3 tools/netlist.py ctle`, and the rest with `make netlists`. The model bench was run there with
`CORNER=<corner> MODEL_JOBS=2 SIGNOFF_DIR=<folder> python3 benches/model.py` (mismatch seed 1, schematic netlists),
and the same way at tt on the unpatched tree.

| Tree | Corner | Cal level at the slicer input | DAC reach, smaller side | Training | Bench CPU |
|---|---|---|---|---|---|
| Patched | tt | -228.2 mV | 46.97 mV | flag step=OFFSET dq=0 slice=0 | 143 s |
| Patched | ss | -213.9 mV | 44.36 mV | flag step=OFFSET dq=0 slice=0 | 125 s |
| Patched | ff | -243.4 mV | 48.37 mV | flag step=OFFSET dq=0 slice=0 | 126 s |
| Clean | tt | -0.60 mV | 46.97 mV | no flag, `training_us = 6.948` | 178 s |

After the flag every slice of every DQ held DAC code 63, the negative end of the scale.

A scaled-down offset DAC array was considered first and not planted. The block runs find each DAC threshold by a
search that starts at 1.5 mV a code and reaches 39.8 mV either way, and a search that runs to its end stops the block
runs with an error. The slices of mismatch seed 1 need at most 3.2 mV of correction at tt (offsets of -3.52 to +2.58
mV against a cal level of -0.60 mV). An array small enough to leave that uncovered puts the threshold at code 31
below about 7 mV, outside the search, so the bench would end in an error and not a catch. A larger array still
covers the offsets.

## Outcome

No circuit slip was found that moves `training_time` across its limit with a value. In every case tried, a slip that
lengthened the skew step further made a slice hit a trim limit first, and training stopped with a flag. The row
catches such slips by their missing value, as `ctle_cal_switch_source` shows. The rows `model_eye_height` and
`model_eye_width` come from the lane bench, at about 370 to 400 CPU s a corner in the CI run of 809b787, and a fault on them
reruns the lane at three corners after every other bench has ended. No slip was tried against them.

`ctle_cal_switch_gate` is judged on `logic_bench`, the row of the byte logic's self-checking bench, which runs on the
model. The fault's build, `make model-params`, rebuilds the CTLE netlist and then the logic bench's model parameters
from the block runs at tt, so the logic trains on a model of the patched CTLE. On a patched copy at tt this took 186
CPU s of block runs, and the logic bench then failed 19 of its 21 cases (105 CPU s), every normal case with flag
OFFSET at DQ 0 slice 0. The two cases that expect a flag passed.

In the clean-clone CI sign-off run of 809b787 all four faults were caught in 157 s. With `ctle_cal_switch_source` planted, the model bench ended training with flag OFFSET at DQ 0 slice 0 at tt, ss and ff and printed no `training_us` (102 to 104 CPU s a corner).
