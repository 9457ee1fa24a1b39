# Mismatch bench design notes

The mismatch bench (`benches/mismatch.py`) checks that the offset DACs and the switched-load trims make four interleaved slices with threshold mismatch behave as one. It works on transistors, at the codes that the byte logic finds on the model. It runs seeds 1 to 8 at one corner. The block runs that do not depend on the slice (`blocks.shapes`) are taken once with seed 1, the lane's seed, and each seed's own runs (`blocks.draw`) give that seed's model. The logic then trains all eight DQ in one cocotb run, seed k on DQ k-1, and every seed's four slices are measured again on transistors at the codes of their DQ. Every transistor carries a `delvtrand` of sigma 12 mV/sqrt(nfin) from `almeye.mismatch`, keyed as in the lane, so a slice's slicer, DAC, interpolator and trim buffer have the same draw in the block runs, in this bench and in the lane.

`make cal SEED=3` runs the same chain for one seed, and any positive seed can be given. The seeds go to DQ 0 upward in the order given, and a DQ without a seed of its own trains on the first seed's model, so one seed trains on DQ 0 with its own model on every DQ. The bench measures each slice before trim (DAC code 0, trim 32) and after, and prints a table with a row a slice. A training that ends in a flag ends the bench with an error and no row figures.

## What is measured

| Figure | Definition |
|---|---|
| `offset_after_trim_mv` | The slicer-input level at which a slice decides one and zero equally often, at its trained DAC and trim codes, less the CTLE's differential output with the pad at VREF in the same draw. The worst slice of all seeds, absolute |
| `offset_range_mv` | The thresholds at DAC codes +31 and -31, each with the trim at its trained code, less the threshold at code 0 from the draw's own threshold run. The smaller side of the worst slice |
| `skew_after_trim_ps` | A slice's instant is the delay of a 12 ps edge at the CTLE input at which the slice decides one and zero equally often, at all its trained codes, the mean of a rising and a falling edge. The figure is the largest difference between two slices' instants after n UI is taken out, worst seed |
| `skew_range_ps` | The move of a slice's clock edge from its trained trim code to codes 0 and 63, read on the draw's trim table, which the draw's own clock runs of the trim at 0, 32 and 63 anchor. The smaller side of the worst slice |
| `cal_level_pad_mv`, `cal_level_slicer_mv` | R10: the line is held at VDDQ by the termination, then the cal switch closes. The pad against VREF and the slicer input against the reference, `cal_settle` (200 ns) later, with seed 1 |

Because the offset is read against the same draw's CTLE output at VREF, a CTLE offset that the trained DAC cancels does not count against the slice. The bench also prints every slice's figures by seed, the skew from rising and from falling edges alone, each slice's aperture (its instant less its clock edge), the model's own offset and skew after training, and `cpu_seconds` (its own and its children's).

## Decks

Each seed has three decks, and the bench runs them four at a time with one thread each.

| Deck | Contents | Segments |
|---|---|---|
| `transfer_seed<k>` | CTLE and termination, the pad swept ±120 mV about VREF (DC) | the CTLE's differential output against the pad, and the reference at VREF |
| `chain_seed<k>` | For each slice, its interpolator fed by the bench phases, its trim buffer, slicer and DAC, and its own copy of the pad, termination (off) and CTLE, driven through 25 ohm. rx_retime on the clocks, on the pins that carry a whole slice load | rising and falling edge searches at the trained codes (and at DAC 0, trim 32 for `make cal`) |
| `offsets_seed<k>` | For each slice, its trim buffer from ph0, slicer and DAC, and its own pad, termination and CTLE, the pad held at a level about VREF | threshold searches at the trained codes, at +31 and at -31, the trim at its trained code (for `make cal` also at DAC 0, with the trim at its code and at 32) |
| `cal_level_seed1` | Pad, 15 idle write legs, termination, CTLE and four idle slicers, the channel, an idle DRAM and the two aggressors idle | one transient of 202 ns |

Every search is an integrator inside the deck that moves after each decision by a halving step toward the answer. Rising edge searches decide in even cycles and falling ones in odd cycles. The four slices of a deck decide in the same cycles. The first steps are 3 ps, 2 mV at the trained codes and 8 mV at the DAC's ends, and the last are 0.1875 ps, 0.125 mV and 0.25 mV. A search starts where the draw's model puts the answer. A search that stepped the same way every time ran to the end of its reach, so its deck fails and runs again with every first step doubled, up to twice. The bench checks that each window opens at least 85 ps after the slice's real clock edge and that the slicer holds its decision through it.

An instant is read at the pad. It is the search's final edge plus the delay from the source's edge centre to the pad's crossing of VREF, read on the last edge of the search (about 5.0 ps at tt). An offset is the CTLE's transfer at the pad level found, less the reference.

The chain deck keeps the slice's whole clock path with its real load, because the instant is the interpolator's phase at its code, plus the trim, plus the slicer's aperture, and the DAC's capacitance on one integrating node moves the aperture (R9). The three other slicers on the CTLE output stand as 5 fF of ideal capacitance on each output, which moves every slice's instant alike.

## Cost

Before the draws changed, the bench took 1,213 CPU s at tt in the run of the table below, against the plan's 12 CPU minutes (720 s). That was 545 s of block runs (the shapes and eight draws), 46 s of training and 622 s of transistor decks. Of the decks' wall time, the eight chain decks took 377 s, the eight offset decks 225 s and the cal level 16 s. A chain deck holds 978 drawn transistors and runs 12 cycles, an offset deck 458 transistors and 19 cycles. Device evaluation is over 90% of a deck's time, about 14 us a transistor a Newton iteration, so a deck costs its transistor count times its time points. The block runs alone take most of the plan's 720 s, so the bench can't meet it by its own decks.

The draws that keep the model on the transistors at the trained codes (the model notes, section Fidelity of a draw at the trained codes) cost 75 to 110 CPU s a seed, and the bench took 1,809, 1,822 and 1,864 CPU s at tt, ss and ff on a shared machine with shapes taken without mismatch. Two more attempts were made at the budget.

- A short clock deck a seed (the four interpolators, trim buffers, slicers and DACs at the trained codes, about 4 cycles) and one search deck a seed (each trim buffer driven by a replay of its interpolator's output from the clock deck, the edge searches and then the threshold searches) took 9.5% fewer device evaluations than the chain and offset decks at tt. Its instants agreed with the chain deck's within 0.034 ps (seed 1) and 0.105 ps (seed 3) with fine searches. It was not kept, because the replayed interpolator output stands in the search deck for the slice's own clock path, and the saving does not reach the budget. Feeding the trim buffers from ph0 instead put the clock edges 2.4 to 3.5 ps before their estimate at ss.
- The shapes were taken with seed 1, the lane's seed, so that a run cache could copy them and seed 1's draw from the lane or the model bench of the same sign-off run. The cache was removed, because every bench must stand on its own runs, so the bench makes these runs itself again. On its own at ss, with the shapes of seed 1, it took 1,716 CPU s (782 s of block runs, 67 s of training, 866 s of decks).

The eight draws alone take about 600 CPU s, so the budget can't be met while each seed's runs are made on transistors.

The earlier version of the bench took 1,735 CPU s at tt (578 s of block runs, 57 s of training, 1,100 s of decks, of which 771 s in chain decks of 17 cycles and 313 s in offset decks of 25 cycles), 1,712 at ss and 1,882 at ff. These changes to the decks took the tt figure to 1,213 s:

| Change | Cycles removed | Effect on the figures at tt |
|---|---|---|
| The trim's reach read on the draw's trim table at the trained code, not from two cycles at trim 0 and two at 63 in the chain deck | 4 a chain deck | `skew_range_ps` 11.0 to 11.2 ps (seed 2). Across the 32 slices the table's reaches are within 0.23 ps of the chain decks' |
| The DAC's reach counted from the draw's threshold at code 0, the search at code 0 left to `make cal` | 5 an offset deck | `offset_range_mv` 43.4 to 43.8 mV (seed 4) |
| A deck stops one cycle after its last decisions, not two (since restored to two, see the design failures) | 1 a deck | none |

A chain deck's time fell by more than its cycle count (44 to 52 s a deck against about 96 s). The cycles at the trim's ends were not timed on their own, so their share of that is not known.

Two cycles of warm-up stay in both decks. With the first decisions in cycle 1 at tt, the chain decks of seeds 1 to 4 moved instants by up to 0.75 ps and the offset decks of seeds 1 to 8 moved thresholds at the trained codes by up to 0.71 mV (seed 8 slice 1 at DAC code -6), so a slice is not settled by then. The searches at the DAC's ends keep their 8 mV first step. In this run they ended at most 5.25 mV of pad level from their starts (the searches at the trained codes 0.63 mV, the instants 1.69 ps), and in the earlier ss run 6.75 mV, which a 4 mV first step (reach 7.6 mV) would cover by only 0.9 mV. No search ran out of reach and no deck ran again.

These changes brought a chain deck at tt without mismatch from 300 to 76 CPU s:

| Setting | CPU s |
|---|---|
| PULSE phases and PWL windows, Gear, 2 ps largest step, offsets in the same deck (33 cycles) | 300 |
| Offsets in a deck of their own with no interpolators (18 cycles) | 139 |
| Interpolators fed with the phases turned by two a slice, so that the four slices decide together | 144 |
| Behavioural phases and windows that set no breakpoints, trapezoidal rule, 3 ps largest step | 76 |

The last setting's instants agreed with a run of PULSE phases at 1 ps and reltol 1e-4 within that run's 0.25 ps steps at tt. At ss it moved seed 2's skew after trim by 0.22 ps, so the chain deck now steps at 1.5 ps (section Time step of the skew decks). A largest step of 5 ps under Gear put the instants 1.0 ps late and the trim's early reach 1.1 ps short, and 6 ps in the offset deck moved a threshold by 0.48 mV, so neither is used.

## Time step of the skew decks

The instants come from the chain deck alone, so its time step sets how finely the skew is resolved. Seed 2 at ss was run with `CORNER=ss MISMATCH_JOBS=2 MODEL_JOBS=2 python3 benches/mismatch.py --seed 2`, once with the chain and offset decks at a largest step of 3 ps and ngspice's default reltol of 1e-3 (the decks set none), and once at 1 ps with `reltol=1e-4`. The block runs were unchanged, so both runs trained to the same codes.

| Slice | Instant after trim at 3 ps, ps | At 1 ps and reltol 1e-4, ps | Move, ps | Clock edge move, ps |
|---|---|---|---|---|
| 0 | 198.411 | 198.135 | -0.276 | -0.148 |
| 1 | 198.092 | 197.810 | -0.282 | -0.131 |
| 2 | 197.345 | 197.294 | -0.051 | -0.116 |
| 3 | 197.965 | 197.536 | -0.429 | -0.145 |

The skew after trim went from 1.066 to 0.841 ps. At 3 ps every clock edge came 0.12 to 0.15 ps late and every pad crossing up to 0.1 ps late, nearly alike in the four slices. An edge search ends on its start plus a sum of halving steps, so its answers lie 0.375 ps apart, and such a shift turns the last decision of any search that ended near its turning point. Four of the eight searches after trim turned (slice 0 falling, slice 1 rising, slice 3 both), and each turn moved its slice by 0.19 ps.

Further runs of the same command, with only the decks' step and reltol changed, show that the step is what matters:

| Largest step | reltol | Skew after trim, ps | Move, ps | Largest instant move, ps | Chain deck Newton iterations | Analysis time, s |
|---|---|---|---|---|---|---|
| 3 ps | 1e-3 | 1.066 | +0.225 | 0.429 | 7,817 | 54 |
| 3 ps | 1e-4 | 1.068 | +0.227 | 0.412 | 9,911 | 79 |
| 2 ps | 1e-3 | 1.025 | +0.184 | 0.208 | 10,431 | 65 |
| 1.5 ps | 1e-3 | 0.847 | +0.005 | 0.012 | 13,034 | 60 |
| 1 ps | 1e-3 | 0.847 | +0.006 | 0.004 | 18,815 | 108 |
| 1 ps | 1e-4 | 0.841 | | | 19,340 | 109 |
| 0.5 ps | 1e-4 | 0.845 | +0.003 | 0.004 | 37,216 | 296 |

Moves are against the run at 1 ps and reltol 1e-4. The analysis times are ngspice's for the chain deck on a shared machine, where the same deck varied by a third. The chain deck now steps at 1.5 ps, the coarsest setting that moved the skew by less than 0.1 ps, with the default reltol. The offset deck keeps 3 ps, since its thresholds were not studied here.

Across seeds 1 to 8 at ss (the same command without `--seed`), 1.5 ps against 3 ps kept every code and moved each seed's skew after trim by -0.22 to +0.38 ps. `skew_after_trim_ps` went from 1.798 ps (seed 4) to 1.853 ps (seed 3), each chain deck took 1.7 times the Newton iterations, and the bench took 994 CPU s against 790 s.

No step makes the figure exact. At 0.5 ps the clock edges moved by under 0.02 ps from 1 ps, yet slice 0's rising search before trim turned its last decision, and the skew before trim moved by 0.18 ps. Seed 3's slice 1 rising search ended 0.77 ps apart at 3 ps and at 1.5 ps, two steps of the grid, while its clock edge moved by 0.10 ps. You should therefore read a skew as good to a few tenths of a picosecond.

The model's block runs reach the instants through the codes that the logic trains to, and through the expected clock edges and search starts that the interpolator and trim tables and the aperture give each chain deck. With the block runs' clock runs at 1 ps and reltol 1e-4 (in place of 4 ps and 2e-3) and their threshold, instant and aperture runs at 1 ps and reltol 1e-4 (in place of 2 ps and 1e-3), seed 2's slice 2 trained to trim 27 in place of 26 and sampled 0.51 ps later, and the skew after trim became 0.434 ps in place of 0.841 ps, with the chain deck at 1 ps and reltol 1e-4 in both. The other three slices kept their codes and moved by -0.10 to +0.16 ps, because their expected clock edges moved by 0.2 to 0.5 ps and put their answers on another grid.

## Figures

Schematic netlists with mismatch, `python3 benches/mismatch.py` with CORNER set. The ss and ff columns come from the earlier version of the bench (trim ends and DAC code 0 measured in its own decks) on the tree of commit 0dd78b6. The tt column is this version, on the tree of commit 12a58e5 with the same netlists, and the earlier tt run gave 1.97 mV, 43.4 mV, 2.05 ps, 11.0 ps, -0.017 mV, -0.016 mV and 1,735 CPU s. The ss run drew its two rx_retime loads by their own instance paths, before they took the key `rx.retime`; they are gate loads only.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| `offset_after_trim_mv` | 1.97 (seed 7) | 4.37 (seed 3) | 1.27 (seed 5) | at most 6 |
| `offset_range_mv` | 43.8 (seed 4) | 39.8 (seed 4) | 44.9 (seed 4) | at least 36 |
| `skew_after_trim_ps` | 2.05 (seed 8) | 4.46 (seed 3) | 1.21 (seed 6) | at most 2 |
| `skew_range_ps` | 11.2 (seed 2) | 6.06 (seed 2) | 8.55 (seed 2) | at least 6 |
| `cal_level_pad_mv` | -0.017 | 1.92 | -0.028 | |
| `cal_level_slicer_mv` | -0.016 | 1.65 | -0.029 | |
| `cpu_seconds` | 1,213 | 1,712 | 1,882 | 720 |

`make cal SEED=3` at tt (schematic, seed 3, the earlier version of the bench on the tree of commit 0dd78b6, 435 CPU s). The skew after trim of the four slices is 1.11 ps.

| Slice | DAC | Trim | Offset before, mV | Offset after, mV | Skew before, ps | Skew after, ps |
|---|---|---|---|---|---|---|
| 0 | +0 | 37 | 0.21 | 0.21 | -1.63 | 0.05 |
| 1 | -4 | 34 | 7.47 | 1.57 | 0.50 | 0.46 |
| 2 | +4 | 32 | -4.79 | 1.65 | 0.86 | 0.14 |
| 3 | +2 | 32 | -1.98 | 1.36 | 0.27 | -0.65 |

A slice's skew in the table is its instant less the mean of the four.

## Design failures

### Skew after trim over 2 ps at tt and ss

The skew after trim was 2.05 ps at tt (seed 8) and 4.46 ps at ss (seed 3, and four other seeds over 2 ps), where the model had trained the same DQ to 0.76 and 1.44 ps. The model's instant of a slice is its interpolator's phase at its code plus its trim delay plus one aperture, and the transistors differ from it in both parts.

| | tt | ss | ff |
|---|---|---|---|
| Clock edge against the model's, mean | -0.03 ps | -1.91 ps | +0.20 ps |
| Clock edge against the model's, rms about the mean | 0.38 ps | 1.02 ps | 0.40 ps |
| Largest spread of that miss within a seed | 1.18 ps | 2.77 ps | 0.99 ps |
| Largest spread of the apertures within a seed | 0.91 ps | 1.09 ps | 0.58 ps |
| Largest skew the model itself keeps after training | 0.86 ps | 1.68 ps | 0.64 ps |

The clock edge misses because the draw reads each interpolator at one code a sector and each trim at its ends and mid-scale, and corrects the shapes in between. The aperture misses because the model has slice 0's aperture without mismatch for every slice and every DAC code. Across the 32 slices at tt the aperture grows by 0.045 ps a code of DAC magnitude (correlation 0.39), which is R9's effect, and seed 8 slice 1 at code -6 sits 0.52 ps after its seed's mean.

The clock runs missed at ss because the draw read every interpolator code on the first edge after a step of 8 codes, which came 1.5 to 2.2 ps late while the interpolator's weights settled. Fix: the draw reads each interpolator settled, at the operating code that the shapes predict and 1 and 8 codes either side, and each trim near mid-scale, and gives each slice its own aperture at the DAC code it is expected to train to. The model notes (section Fidelity of a draw at the trained codes) give the runs. With both, on shapes without mismatch, the skew after trim was 1.18, 1.98 and 1.64 ps at tt, ss and ff, and at ss on the shapes of seed 1, which the bench now takes, 2.29 ps (seed 2), so the row is still not met at ss. The skew that the logic itself leaves on the model is now the larger part at ss (up to 2.43 ps): the logic trims the slices with their interpolators at an eye edge and then moves every interpolator 8 codes to the eye centre, and the interpolators' phase change over those codes differs from slice to slice (on average slice 0 moves 0.7 ps later and slice 3 0.9 ps earlier than the others at ss).

### The DAC's reach depends on the trim

With seed 1 at tt, the thresholds at DAC codes +31 and -31 of slices 0 to 2 moved toward code 0 by 0.5 to 1.0 mV when the trim went from 0 to 32, and by 0.9 to 1.0 mV more from 32 to 63. The trim's load slows the clock edge that reaches the slicer, and the DAC's shift depends on how fast the tail turns on. The offset deck therefore reads every DAC code with the trim at its trained code.

### The range from the trained code is short

Read from each slice's trained threshold, the DAC's upper reach was 34.9 mV for seed 2 slice 1 at tt, whose raw offset of -10.2 mV the DAC cancels at code +7. From code 0 the same slice reaches 45.8 mV up and 48.7 mV down. The row counts the reach from code 0, the DAC's own range. The threshold at code 0 is the draw's own (its threshold run with a mid-scale trim clock), which the offset deck's search at code 0 and the trained trim matched within 0.36 mV at tt, 0.97 mV at ss and 0.39 mV at ff in the runs of the earlier version of the bench, where that search started from the draw's value and ended in steps of 0.125 mV. `make cal` still searches code 0 and counts from that.

### The model's start points at ss and at the DAC's ends

At ss the transistors' instants came 0.1 to 4.9 ps before the searches' start points from the draw's model (about 3 ps on average), where at tt they were within 1.25 ps. With a first step of 2 ps six of eight chain decks at ss ran to the end of a search and ran again. The first step is now 3 ps, which reaches 5.8 ps. The model also carries slice 0's DAC table without mismatch for every slice, and it put the thresholds at codes +31 and -31 up to 5.75 mV too far out (seed 4, tt), so the searches at the DAC's ends start with an 8 mV step.

### A range search that ended on its threshold at ss

The first sign-off run of the shortened bench stopped at ss with "seed 3 slice 0: the decision of cycle 18 in offset bottom is not held through its window". The search at DAC code -31 had come within its last step (0.25 mV) of the slice's threshold, and at ss the slicer did not resolve that overdrive within the window. A second run with the deck's end moved back to two cycles after its last decisions stopped in the same place, so the end of the deck was not the cause. The two cycles stay. A decision that is not held through its window now runs the deck again with every first step doubled, as a search that runs out of reach does, because the wider steps take another path to the same resolution.

### The cal-mode line 1.92 mV above VREF at ss

The line has settled long before the end of `cal_settle`, and what is left is a DC drop across the cal switch. With the termination off and the DRAM at high impedance, the off devices at the pad leak from VDDQ into the line, and at ss and 125 C that current, 7.9 uA, can only leave through the cal switch into VREF. The switch's 239 ohm turns it into 1.92 mV. The cal-level deck of seed 1 was run at ss to 402 ns, and as an operating point with cal_en high at every corner with a zero-volt source in each branch at the pad, which gave these currents into the pad.

| Corner | Termination | Write legs, net | Channel | Through the cal switch | Pad against VREF |
|---|---|---|---|---|---|
| ss, 125 C | +4.07 uA | +4.08 uA | -0.20 uA | 7.94 uA | +1.916 mV |
| ss at 25 C | +0.07 uA | +0.02 uA | -0.20 uA | -0.11 uA | -0.024 mV |
| tt | +0.09 uA | +0.02 uA | -0.21 uA | -0.11 uA | -0.017 mV |
| ff | +0.00 uA | -0.04 uA | -0.22 uA | -0.26 uA | -0.028 mV |

At ss the write legs' 1,380 fins of pull-up leak 5.44 uA in and their 660 fins of pull-down 1.37 uA out, and the termination's 1,000 fins, about 4 nA a fin, leak 4.07 uA, 56 times their leakage at 25 C. The channel's current is the simulator's `rshunt` of 1 Gohm on each of its nodes, since the bench's channel and idle DRAM have no DC path. Without `rshunt` the level is 1.972 mV at ss and +0.023 mV at tt, so the option sets the sign at tt and ff. In the transient the pad stood at 1.917, 1.916, 1.916 and 1.916 mV at 52, 102, 202 and 402 ns, after a time constant of 4.3 ns, and the operating point gave 1.916 mV. A 1 uA injection at the pad moved it by 0.239 mV. Nearly all of the switch's conductance is in its PMOS, because the NMOS gate at VDD is only 0.17 V above VREF at ss. Enlarging the PMOS from 60 to 240 fins in this deck alone took the level to 0.50 mV (63 ohm), and enlarging both halves to 240 fins took it to 0.48 mV.

A longer `cal_settle` will not help. The fix is either a lower switch resistance, which the PMOS sets, with its added pad capacitance carried through the lane, or less leakage into the pad in cal mode. No design change has been made. The same current raised the bench's VREF by 1.59 mV through its 200 ohm source, so the VREF generator has to sink it.

## Calibration code sweep

`make cal-sweep` runs `tools/cal_sweep.py`, which shows what the bench at the trained codes can't. For every corner and seed it measures each slice's threshold at all 64 DAC codes and its sampling instant at all 64 trim codes on transistors with the seed's draw, with the interpolators at their trained codes, and sets the best code of the sweep beside the code that training found. You can run a subset with `--corner` and `--seed`. Each corner makes its own block runs and trains its seeds in one byte as this bench does, and writes one result a seed under `build/cal_sweep/`. The table step (`--table`) writes the generated Calibration code sweep table into `doc/` from results of one tree only, and a missing or garbled result stops it. A run that fails, a code with no decision and a trained code more than one code from the sweep's best are each a row of that table.

The sweep reuses this bench's decks and searches. For each seed an anchor chain deck searches the instants at the trained codes and with the trim at 0 and at 63, and this bench's offset deck searches the thresholds at the trained codes and at +31 and -31, all from the model's starts with the bench's first steps. Their misses against the model, interpolated along the codes, correct the start of every sweep search. The sweep decks then take eight codes each, one segment a code, and the four slices search together.

| Deck | Codes | Search steps | Cycles a code |
|---|---|---|---|
| Trim sweep, a chain deck at 1.5 ps | 8 trim codes, the DAC and interpolator at their trained codes | 0.375 and 0.1875 ps | 4 |
| DAC sweep, an offset deck at 3 ps | 8 DAC codes, the trim at its trained code | 2 mV halving to 0.125 mV | 6 |

Every DAC code change in the sweep, in its DAC decks and in its offset anchor deck, is followed by one settle cycle in which the slicers decide at the new code and level but no search counts the decision, so a code changes 300 ps before its first counted decision. The decks take this as the option `code_settle` of this bench's `Deck`, which is 0 in the bench's own decks. The trim decks have no settle cycle (see the design failures below).

A code whose search runs out of reach, or whose decision is not held through its window, is searched again from where it stopped with every step doubled, up to twice, and is then a failure. An instant is counted against the centre of the four slices' instants at their trained codes in the anchor deck.

### What the sweep found

`doc/cal_sweep.md` now holds the sweep of seeds 1 to 8 at ss, made with `python3 tools/cal_sweep.py --corner ss --jobs 8 --no-table` and tabled with `python3 tools/cal_sweep.py --table --corner ss`, in a clean clone of commit 97f512e, which has the settle cycle. It took 35,213 CPU s and 8,379 s of wall time at a low priority beside other jobs on 8 cores. tt and ff have not been swept with eight seeds.

| Figure at ss, seeds 1 to 8 | Value |
|---|---|
| Offset at the trained DAC code | +1.91 to +4.07 mV, every one of the 32 slices high |
| Offset at the sweep's best DAC code | -0.94 to +0.84 mV |
| Trained DAC code against the best | 1 to 3 codes above it, 26 slices 2 or more |
| Skew at the trained codes, worst seed | 1.45 ps (0.56 ps at the best codes) |
| Trained trim code against the best | within one code, but for seed 3 slice 1 (two) |
| DAC largest step, smallest reach | 2.80 mV, 44.54 mV |
| Trim largest step, smallest reach | 1.27 ps, 11.02 ps |

Every slice of every seed sits 1.91 to 4.07 mV above its threshold at the code that training found, and the best code of the sweep is lower by one to three codes. The offset that training leaves at ss is therefore common to the slices and the seeds, as seed 1 alone had shown, and it is the ss figure of the offset after trim. The cal-mode line sits 1.92 mV above VREF at ss (`cal_level`), which accounts for about half of it.

The table lists 92 failures. 26 are trained DAC codes two or three codes from the sweep's best, and one a trim code two from its best (seed 3, slice 1). The other 65 are trim codes between 49 and 63 of seeds 4, 5, 7 and 8 with no figure. These codes ran in their widened decks, but a tool bug dropped their results (see the design failures below), so they are failures of the tool, not of the circuit, and have to be swept again. The bug is fixed, with a test, after this run.

Before that, seed 1 was run at tt, ss and ff with `python3 tools/cal_sweep.py --seed 1 --jobs 3 --no-table`, and its table written with `python3 tools/cal_sweep.py --table --seed 1`, on the tree of commit 7e0ceaa with the sweep's changes, before the settle cycle and before the CTLE's bias change. No run failed and every code gave a decision. That table's DAC figures carry the deck dependence that the settle cycle removes.

| Corner | Worst offset at the trained codes, mV | At the sweep's best codes, mV | Skew at the trained codes, ps | At the best codes, ps | Largest DAC step, mV | Smallest DAC reach, mV | Largest trim step, ps | Smallest trim reach, ps |
|---|---|---|---|---|---|---|---|---|
| tt | +1.56 | +0.64 | 0.52 | 0.23 | 3.50 | 50.6 | 0.92 | 15.2 |
| ss | +3.85 | -0.84 | 0.24 | 0.24 | 3.22 | 47.9 | 0.99 | 11.1 |
| ff | +0.92 | +0.65 | 0.87 | 0.34 | 3.50 | 52.7 | 0.67 | 9.2 |

Every trained trim code lies within one code of the sweep's best. The best codes would take the skew from 0.52 to 0.23 ps at tt and from 0.87 to 0.34 ps at ff, and at ss training found them. The trim steps about 0.50 ps a code at tt and ss and 0.35 ps at ff, and rises monotonically at tt and ff. At ss its instants fall back by up to 0.26 ps between codes 55 and 59, which is within the searches' grid, so you can't tell monotonicity there from this sweep.

At ss three slices trained to DAC codes two from the sweep's best. Slice 0 trained to +0 and sits at +3.85 mV, where -2 gives +0.30 mV, and slices 1 and 2 trained to +3 where +1 gives -0.73 and -0.84 mV. The best codes at ss are those of tt and ff (-2, +1, +1 and -0), and all four slices sit 2.5 to 3.9 mV high at their trained codes, so the offset that training leaves at ss is common to the slices and not a limit of the DAC. The cal-mode line also sits 1.92 mV above VREF at ss. Whether the two are linked has not been run.

The DAC steps 1.55 to 1.76 mV a code on average and reaches at least 47.9 mV each side of +0. The table's largest steps (up to 3.50 mV) and its steps down (up to 1.84 mV, ff, slice 3, +15 to +16, which make 7 of the 12 transfers non-monotonic) are not the DAC's own, because a code's threshold depended on the deck that read it (see the design failures below). With the settle cycle, seed 1 at tt steps 1.62 to 1.68 mV a code on average, no step exceeds 2.58 mV, and slice 0 steps down from +15 to +16 (by 0.50 to 0.75 mV) at both groupings of the codes and in both runs at eight codes a deck. The same code searched in the anchor deck and in the sweep agreed within 0.66 mV at the trained codes.

The first sweep read the DAC's ends up to 3.5 mV further out than this bench's offset deck does (slice 3 at +31, at every corner), and the design failure below is the cause. In that deck the searches at +31 and at -31 each follow a code change 50 ps before their first decision. The same deck of seed 1 at tt with one settle cycle after each code change, which is the sweep's anchor deck now, moved seven of the eight ends outward by up to 4.11 mV (slice 3 at +31, from +50.28 to +54.39 mV) and one inward by 0.46 mV (slice 2 at +31), and left the trained codes' thresholds as they were. Its ends then lie within 1.10 mV of the sweep's figures with the cycle. The bench's own offset deck is unchanged, so its `offset_range_mv` reads a slice's reach up to 4.1 mV short, or up to 0.46 mV long, at this seed and corner. The instants at the trained codes and at trim 0 and 63 agreed with the anchor deck's within 0.37 ps.

### Cost

| Corner | CPU s for seed 1 | Projected CPU s for seeds 1 to 8 |
|---|---|---|
| tt | 2,152 | about 16,500 |
| ss | 2,333 | about 18,000 |
| ff | 2,278 | about 17,500 |

These runs had no settle cycle. The cycle adds about 16% to the time points of the DAC decks, about 60 CPU s a seed at tt (design failures below), which is under 2,000 CPU s on the full sweep if the other seeds and corners cost alike. The three corners ran at once, one job each, in 48 minutes of wall time on a shared machine. A seed's trim sweep decks take about 70% of its time. Every trim code needs a rising and a falling edge search of at least two steps, so the floor is 256 chain deck cycles a seed, about 1,100 to 1,300 CPU s. The full sweep would take about 52,000 CPU s, close to 5 hours on 3 cores, against the 60 minutes asked for. With the chain decks at a 3 ps largest step, seed 1 at tt took 1,235 CPU s in place of 2,152, moved instants by up to 0.35 ps (0.15 ps rms), took the skew at the trained codes from 0.52 to 0.69 ps and moved one best code by one. Even then the full sweep would take about 2.6 hours on 3 cores, so no search resolution brings it to 60 minutes without fewer trim codes on transistors.

### Design failures of the sweep

The sweep at ss of seeds 1 to 8 left 65 trim codes with no figure ("no deck read this code"), all of them codes that had run again with wider steps. In the loop that gathers a widened deck's codes, the list of codes to run again took the name of the deck's own list of starts, so once one code of a deck was listed to run again, the deck's later codes were compared with that new list, were not found in it and were passed over. The list has its own name now, and a test with a typed deck result checks that every code of a widened deck is kept.

The first DAC sweep started every search with a 1 mV step from the model's DAC table corrected at three codes. The model carries slice 0's table without mismatch, so the starts missed by up to 4 mV, and seed 1 at tt needed five more DAC decks for the codes that had run out of reach. The searches now start with a 2 mV step. At tt ten of slice 3's codes from +15 up still ran again, because its anchor at +31 is the one that the offset deck read 3.5 mV short. With the settle cycle in the anchor deck as well, none of seed 1's DAC codes at tt ran again, where eight of slice 3's did with the cycle in the sweep decks alone and nine without it.

The trim searches start from the model's trim table, corrected at codes 0, the trained code and 63. At ss the table bends away from that line near codes 8 to 15 and from code 36 up, and 64 trim searches ran out of their 0.47 ps reach and ran again in three decks with doubled steps, all of which gave a decision. These decks took about a quarter of the corner's wall time at ss. They were left as they are, because a wider first step would cost every code two more cycles.

A code's threshold depended on the deck that read it. The sweep changed a DAC code 200 ps after the last decision of the code before, 50 ps before the first decision of its own, and a change such as +15 to +16 turns all five magnitude bits at once. The fix is a settle cycle after every DAC code change, in the DAC decks and in the offset anchor deck, and it is in the sweep now.

The DAC decks of seed 1 at tt were run at eight and at five codes a deck, each without and with the settle cycle, through `CornerSweep.sweep_codes` of `tools/cal_sweep.py` with `CODES_PER_DECK` and `CODE_SETTLE` set for the run. The block runs, training and anchors were made once for all four, with the anchor deck still without the cycle. These are schematic netlists with mismatch, on the tree of commit 0d66a09 with the settle cycle's changes.

| DAC decks | Largest move of a code, eight against five codes a deck | rms move a slice | Largest step | Largest step down |
|---|---|---|---|---|
| Without the settle cycle | 2.60 mV (slice 3, +16) | 0.27 to 0.45 mV | 4.91 mV (slice 3, +16 to +17, five a deck) | -2.54 mV (slice 3, +15 to +16, five a deck) |
| With it | 0.73 mV (slice 3, -16) | 0.09 to 0.14 mV | 2.58 mV (slice 3, -17 to -16, five a deck) | -0.75 mV (slice 0, +15 to +16, eight a deck) |

Without the cycle, every code that moved by more than 1 mV (-15, +16 and +24) came first in its deck at eight codes a deck, so no change came before it there, and at five codes a deck it followed a change of four or five bits. With the cycle, every code that came first in a deck without it reads within 0.73 mV of its figure there. In the first sweep's runs, a rerun of the same decks gave the same figures to the last digit, and six warm-up cycles in place of two moved no code by more than 0.73 mV, so neither chance nor warm-up explains the move. The DAC decks were then run once more at eight codes a deck as the tool runs them now, with the cycle in the anchor deck too. Their starts differ from those of the earlier anchors, and their figures lie within 0.98 mV of those with the cycle at five codes a deck (slice 3 at -23, 0.14 to 0.27 mV rms a slice). A step down smaller than about 1 mV can therefore come from the deck, and you should read the DAC's monotonicity from the sweep only at that resolution.

The cycle costs about 6 to 9 CPU s an eight-code deck, about 60 CPU s for a seed's eight DAC decks. Two such decks were each run without and with the cycle side by side, so that both met the same load.

| Eight-code DAC deck | Cycles | Time points | CPU s, +0 to +7 | CPU s, +8 to +15 |
|---|---|---|---|---|
| Without the settle cycle | 43 | 3,715 | 73.4 | 87.8 |
| With it | 50 | 4,303 | 82.0 | 93.5 |

The anchor deck goes from 20 to 22 cycles and from 1,773 to 1,939 time points. The whole DAC sweeps of seed 1 took 654.3 CPU s without the cycle (ten decks, two of them for codes that ran again) and 739.0 CPU s with it in the sweep decks and the anchor deck (eight decks), on a shared machine whose load changed between the runs.

The trim decks were checked before paying for a cycle there, which would cost them two cycles a code, because rising edge searches keep to even cycles. Trim codes 24 to 39 of seed 1 at tt, run without a settle cycle at eight and at five codes a deck in the same way as the DAC decks, gave instants within 0.193 ps of each other (0.07 to 0.12 ps rms a slice) and clock edges within 0.022 ps. Each move is one edge search whose last decision turned. Code 32, which came first in its deck at eight codes a deck and followed a change of all six bits (from 31) at five, moved by at most 0.184 ps. The trim decks therefore keep no settle cycle.
