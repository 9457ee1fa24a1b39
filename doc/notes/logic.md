# Byte logic: design notes and failures

These notes cover the SystemVerilog in `rtl/` and its testbench in `logic_tb/`. Each entry gives what failed, the cause and the fix. The figures come from `python3 benches/logic.py` on the link model, with `Parameters.ideal()` up to the entries that name the tt parameters of the block runs (`tests/cases/model_params_tt.json`).

## Plan errors found while building

| What failed | Cause | Fix |
|---|---|---|
| Step 4's right edge could land a UI late | The plan bisected between the eye centre and `c_x + 24`. A self-synchronising checker also passes a phase a whole UI late, so `c_x + 24` is error-free and the bisection can walk past the next crossing | The right bound is the next crossing, 8 codes after the probed centre, and it is never probed |
| Two DQ a word apart could be aligned four words apart | Delaying every DQ until its marker lands in word 0 of the frame pulls a DQ that sees the marker in word 3 and one that sees it in word 0 of the next frame a whole frame apart | The byte delays every DQ to the latest marker, taken the short way round the frame |
| A marker search of all 32 slips at once needs 32 comparators of 32 bits a DQ | The plan captured two words and searched them in parallel, which is about 1000 XOR gates a DQ against a byte of about 10,000 cells | One slip is tried a frame with one comparator, at most 64 frames |

## RTL failures

| What failed | Cause | Fix |
|---|---|---|
| Yosys inferred 32 one-bit latches a DQ (256 in the byte) while Icarus simulated correctly | The per-slice counts were written through an index that depends on the bit slip (`slice_ones[g + slip + 1] = ...`) in a combinational block, so each element is assigned on only some paths | Each slice reads its group through the index (`slice_ones[s] = group_ones[s - slip - 1]`). `yosys ... proc; check -assert` passes and a coarse run of `proc; flatten; opt` shows no latch |
| Every always_comb gave an Icarus "sorry" message | See the testbench entry below | `always @*` |
| A DQ two words late was aligned four words from the others in half the frame phases | With a frame of four words, marker words `a` and `a + 2` give the latest candidates `a` and `a + 2` the same spread of 2, and the search kept the first. DQ 6 alone at +4310 ps (69 UI) then got a delay of 2 where the others needed it, and step 6 checks each DQ alone, so training ended without a flag. The cases `late_dq_phase0` to `late_dq_phase7` on a copy of the previous RTL with the bench DRAM's 128-bit marker frame gave all 64 user words wrong in phases 0, 3, 4 and 7 and passed in 1, 2, 5 and 6 | The marker frame is eight words (marker and 224 zero bits) with a 3-bit frame counter, so a spread of up to three words has a unique latest word. A spread of four or more raises flag ALIGN (DQ 15, slice 7). The same eight cases pass on the new RTL |
| `tx_rst` leaves inside a tx_retime2 lane's setup and hold window at some corners | It is released two core cycles after the core reset, with no fixed relation to the lanes' clock, and only the low `tx_en` of that moment kept the first bits harmless | The 4:1 stage drives all ones while `tx_rst` is high and for four `tx_clk` cycles after it. Every bench case checks exactly four cycles of all ones after the release |

## Size

A generic synthesis of the byte (yosys 0.69, `synth -flatten`, `dfflibmap` and `abc` onto the ASAP7 RVT TT liberty files of `build/area`, the same script as `build/area/synth.ys` with other tops) gave the counts below, cells after mapping, flip-flops included.

| Module | Cells before | Flip-flops before | Cells after | Flip-flops after |
|---|---|---|---|---|
| almeye_byte | 67,458 | 9,850 | 51,490 | 6,863 |
| almeye_dq (one DQ, with its FIFO and checker) | 7,996 | 1,142 | 5,846 | 766 |
| almeye_rx_word (1:4 stage and FIFO) | 1,379 | 338 | 873 | 205 |
| almeye_prbs_check | 706 | 66 | 644 | 33 |
| almeye_tx_word | 81 | 13 | 93 | 16 |

The cuts below were made in five batches, and the logic bench passed with no failure after each batch.

* The receive FIFO holds four words instead of eight, and the read side starts on the newest word it sees and then reads without waiting for the fill (the reason is in the data path section of the byte logic document). This was the largest single cut, 506 cells and 133 flip-flops a DQ.
* The aligned word, the delayed output word and the checker's error word are combinational on registered words, so the flip-flops that held copies of them are gone.
* Steps 1 and 3 take the four slices one a core cycle through one subtractor, one magnitude and one DAC step (554 cells a DQ). The summed vote of step 2 adds the slices' counts of ones with their slope signs, so the half-window terms cancel and no slice needs its own subtractor.
* The move counter is shared, because every slice still searching has made the same number of moves. The window length follows from the command, and error counters saturate at 12 bits.
* One walker steps the common PI code and one steps the offset of the scanned slice, instead of one walker a slice.
* The coarse search and the re-centring keep their previous position in the same registers, and the trims found under CLK1010 wait in the re-centring's copy of the trims, because none of these are in use at the same time.
* Steps 1 to 3 count ones and the other measurements count errors in the same four counters, through one set of four bit counts (388 cells a DQ).

The clean cases trained in 3.37 to 4.37 us before and train in 3.46 to 4.72 us now, against the specification's 20 us. Most of the increase comes from the four cycles that each evaluation of steps 1 and 3 now takes.

The byte is still more than five times the 10,000 cells of the plan. Before the last two cuts a DQ had 6,316 cells, and a scratch copy of it without the error counts (and so without the checker) gave 5,131, so counting errors cost about 1,190 then. The FIFO and 1:4 stage take 873 and the flip-flops 766, many of them with a multiplexer in front because the library has no enable flip-flop. The eight DQ make 46,768 of the byte's 51,490 cells. Each DQ keeps its own engine because the steps run on all eight DQ at once, and a per-DQ receive path alone (FIFO, slip window and word delay, about 340 flip-flops) is about 2,700 flip-flops in the byte. Reaching the plan's figure needs one calibration engine shared by several DQ, which multiplies the time of each step by the number of DQ that share it.

### The evaluation engine

The engine of the shared evaluation (`rtl/almeye_train.sv`) was cut by 39% with no change in any result of the logic bench. The counts come from `make synth SYNTH_HIERARCHICAL=1` (cells of the module with its submodules, flip-flops from its stat) and from `make synth` for the flat byte.

| Synthesis | Cells before | Flip-flops before | Cells after | Flip-flops after |
|---|---|---|---|---|
| almeye_train, hierarchical | 16,039 | 1,677 | 9,759 | 1,650 |
| almeye_byte, hierarchical | 45,873 | 6,004 | 39,522 | 5,977 |
| almeye_byte, flat | 45,205 | 5,997 | 38,602 | 5,970 |

* The state of the slice loops (deviation, saved, done, first and up) is a ring that turns one place every cycle, so it needs no 32:1 read and no write enable. A slice pass starts at whichever slice reaches place 0 when its figures are ready, which is allowed because no slice's next state depends on another's. Within a pass the DAC and trim codes therefore change in a rotated order, and every code has its final value when the pass ends, as before.
* The DQ state of steps 2 to 6, apart from the codes, the moves and the restores, is a ring that turns once for every DQ written.
* The scan writes its offset code into the scanned slice's DAC register and restores the slice's own code when the point ends, so the 32 DAC outputs lost their multiplexers. The scan and step 1 share one DAC adder.
* The DAC codes, the trims and the counts each have one read shared by the slice passes, the DQ passes and the scan.
* A slice's failure is noticed when it happens, so the failed flag of every slice is gone. A failed slice is always done, and no failed slice is restarted before the flag ends training.
* The summed vote of step 2 adds the counts without the half windows, which cancel. The probes of the centring and the halfway code of step 2 share one adder.
* The DAC and trim codes and the odd places of the slice ring are held inverted, because the library's flip-flop has only an inverted output. This saves an inverter on most of those bits.
* The pipeline and figure registers load every cycle, because only figures with a valid flag are used.
* A start drops the figures in flight. Before, the last figure of a pass cut short by a start was written a cycle later under step 1, which could leave one slice's DAC code off zero when step 1 began.

Every engine path meets setup at the slow corner with 0.26 ns to spare (it was -0.02 ns). The worst path of the byte, from `tx_release` to `tx_rst`, is outside the engine and stays at -0.09 ns.

## Testbench failures

| What failed | Cause | Fix |
|---|---|---|
| The reset test counted 1009 unknown output bits | The test declared `rst_n` with the initial value 0, which makes no negedge event, so no asynchronous reset ran | `rst_n` starts unknown and falls after 100 ps. The test also counts the unknown bits before the reset and refuses to run if there are none, so it shows that the count sees them |
| The judge of the bench crashed on the first fault run | A training that ended with an unexpected flag has no residual offsets, and the judge read them | The residuals are judged only after a clean training, and a test covers a flagged result |
| The case of unequal delays never used the word delay | With delays within one word (0 to 375 ps), all eight DQ saw the marker in the same frame word, and receive clocks 30 ps apart moved no FIFO start | Two DQ get one and two words (2130 and 4310 ps) of extra channel delay, which gives word delays 2, 2, 2, 1, 2, 2, 0, 2 |
| A case run took 40 s of which about 14 s were model compilation | The model compiles its numba functions in every new process | The cases share one simulation (section The bench's CPU) |
| cocotb refused a write of `rst_n` between two cases | The first case ended in the ReadOnly phase | Each case ends on a falling edge of `clk_core` |
| Icarus printed a "sorry: constant selects" line for every `always_comb` | Icarus 13 does not narrow the sensitivity of `always_comb` | Combinational blocks use `always @*`, which both Icarus and read_slang accept |
| On the tt block-run parameters the nominal case's eye scan counted no error at +8 PI codes (65 at -8 on DQ 2 slice 1), and the scan point of the write check none | The eye is 0.89 UI wide and the interpolator's step runs from 1.47 to 5.19 ps, so 8 codes from the trained code can still lie inside the eye | The scan starts 8 codes out on each side and moves one code further, up to 12, until errors appear. The write check holds the scanned slice two codes beyond the right edge |
| On the tt block-run parameters five cases ended at 2.28 to 2.83 ps of skew | Trim code 32 of the model's table lies 2.0 ps below the line through codes 31 and 33 (link model design notes, section Design failures), and the mean of the CLK1010 and CLK0101 codes often lands on it | No change in the logic or the harness. A script swept an extra skew on each slice at one set of trained codes (PI 58, 10, 26, 42, trim 36, 33, 31, 31, DAC +1) until its 1010 and 0101 decisions were half ones. The mean of the two gave instants 0, 1.29, 0.55 and 0.78 ps after the nominal spacing, against 0, 1.38, 0.57 and 0.98 ps from the sampling instants that the harness reads, so the harness's figure stands. The same bench on a copy of the parameters with code 32 at the mean of 31 and 33 ended at 1.78 ps or less in every case |
| The harness read each slice's offset against 0 V | The offset is defined against the line's level at VREF | The harness subtracts the model's `reference` level (below 0.001 mV at tt, so no figure changed) |

## The bench's CPU

The bench runs its 22 cocotb cases one after another in one Icarus simulation by default, then the reset test. `--workers 2` splits the cases over two simulations, which halves the wall time on two free cores but adds a second start and model compilation. The figures below are process CPU of the whole bench (`resource` of the bench and its children, Icarus and the reset test included), printed by `python3 benches/logic.py` on one core of a machine that other runs shared at a load average of 6 to 13 on 8 cores. Under that load the tree of 0d66a09, whose bench, RTL and model are those of 1b6d5db, took 849 and 936 CPU s in two runs, about 2.5 times the 353 CPU s of the clean-clone CI run of 1b6d5db, so two runs of one tree can differ by about 10%.

### Where the CPU goes

A `perf record` of one whole bench run on the tree of 0d66a09 (887 CPU s) split the CPU as below. A cProfile of the case `random_seed2` alone put 23.7 s of the 37.1 s spent in Python into the link model's steps, eight a receive cycle at about 80 us each, and the three clocks, written as Python coroutines, resumed 65,940 times in its 7.2 us of model time.

| Part | Tree of 0d66a09 (887 CPU s) | After the second attempt (698 CPU s) |
|---|---|---|
| Icarus (`vvp`, with the `dynamic_cast` and `strcmp` of its loads and stores) | 53% | 67% |
| Python interpreter in the simulations (cocotb, the harness, numba's compiler) | 25% | 19% |
| Compiled link model (numba) | 11% | 4.5% |
| numpy and the rest | 11% | 10% |

The Icarus part is the RTL's own evaluation (part selects with a variable index, loops with `%` in `always @*` blocks), with no VPI call among its largest items, so it does not shrink with anything that the harness does. Each simulation also spends about 4 s starting and 10 to 16 s compiling the model before its first receive cycle.

### Attempts

Each attempt kept every printed line of the bench, apart from the CPU line, equal to the run of 0d66a09 (failures 0, cases 23, timeout_flagged 1, reset_unknowns 0, every training time, code, trace and scan count).

| Attempt | What changed | CPU s (wall s) | Kept |
|---|---|---|---|
| None, tree of 0d66a09, two simulations | | 936 (936), again 849 (849) | |
| 1 | The eight DQ's links step in one compiled call a receive cycle (`LinkGroup` in `model/link.py`), with the noise drawn in blocks of 512 cycles from each link's own generator, one copy of equal responses and the response read in place in the sum. The harness decodes the code buses only when one moved | 726 (726) | yes |
| 2 | The three clocks run in the simulator (cocotb's `gpi` clocks) instead of Python coroutines, `rx_data` is written at once, and the model no longer imports scipy in the simulations | 673 (718) | yes |
| 3 | One simulation for all cases instead of two, on the code of attempt 2 | 583 (584), again 654 (656) | yes |

One simulation saves a start and a compilation of the model (about 20 CPU s) and costs the wall time of two. Its two runs, the second on the tree as these changes leave it, differ by more than that, so the gain of the third attempt is within the spread of the machine. The planted fault that flips slice 3's slope sign (`tests/cases/faults/logic_slice3_slope_sign.patch`) still ends the bench with failures = 20 on that tree (657 CPU s).

The link model gives exactly the numbers that it gave before, so the lane and model benches see no change. A comparison of the old and new model over 20,000 receive cycles a parameter set (tt block runs and the analytic parameters, with line mode, pattern and code changes) found no difference in 365,824 line values, in any decided bit, in the eye or in the waveform. `tests/test_link_group.py` holds the group against links stepped alone, bit for bit and state for state. The model bench (`CORNER=tt python3 benches/model.py` in copies of both trees) printed the same figures before and after, training_us = 6.398 and the same codes, eyes, margins and bathtubs, and wrote the same training trace, while its CPU for training and eyes fell from about 115 to 71 s. The lane bench was not run.

With the clocks in the simulator, the order of the callbacks at an edge shared by `rx_clock` and `clk_core` is no longer that of the Python clocks, so the harness sets it itself. The model reads the codes of the last ReadOnly phase before the edge, as before, and at a falling edge of `clk_core` it waits for ReadWrite, so it launches the DRAM's bits after that edge's handshake and after a check that switches the DRAM to user data. A copy of the harness that logged every launch, handshake, data switch and code read gave the same sequence, with the same times and DRAM states, before and after this attempt in the cases `pi_step_sweep`, `step_timeout` and `substep_timeouts`.

Skipping the division for a response age one sample beyond the table's end gave no gain in the sum (11.6 us with it against 11.2 us without, for a PRBS7 cycle of one DQ) and was not kept.

The bench still takes more than the 120 CPU s of the plan. About two thirds of what is left is Icarus evaluating the RTL, which no change of the harness reaches. A compiled simulator for the training cases, with Icarus kept for the reset test and its unknown values, has not been tried.

## Model interface

The model gives `Link.SLICE_OF_BIT = (0, 1, 2, 3, 0, 1, 2, 3)`, but rx_demux2 delivers slice 1 as `data[0]` (see the timing notes). The harness reorders the model's bits by the rotation that its own table gives (one bit, with one cycle of delay), so the RTL sees the demux's order. If the model changes its table to the demux's order, the harness takes the bits as they are.

## The shared evaluation engine

The byte logic was rebuilt around one evaluation engine for the byte (`rtl/almeye_train.sv`). Every DQ keeps its receive path, its PRBS checker and four slice counters, and all eight count in parallel. The engine holds the codes and a small state array of every slice and every DQ, and takes the 32 slices (or the 8 DQ) in turn through a three-stage pipeline: the DQ's counts are captured, then the figures of one slice or DQ are registered (its count against half the window, its vote, the summed vote, the mean trim), and then its next state is written through one write port of each array. The count path runs on the FIFO word before the aligner, so the bit slip is no longer on it, and the slip itself moved into the 1:4 stage at 8-bit granularity, with a bit slip of 0 to 7 after the FIFO. `make synth` gives the figures of the whole byte (`tools/synth.py`, the flow's own synthesis onto the slow library, OpenSTA at the slow corner without wire load).

| What failed | Cause | Fix |
|---|---|---|
| The first engine was 17,234 cells on 1,679 flip-flops (synthesis of the module alone) | Every array element was written from several places of the sequencer (the step 1 search, the trim moves, the final vote, the re-centring's restore, the start), so each bit got a chain of multiplexers | Each array has one write port, fed by one next-state block for the slice in the pipeline and one for the DQ. The re-centring restores and restarts its slices in a pass of its own through the slice port (12,240 cells) |
| Setup missed by 1.72 ns at the slow corner, from the sub-step register through the half window, the summed vote and its magnitude into the DQ's next PI target | The evaluation computed the figures and the next state in one cycle | A figure stage between the captured counts and the next state, and the half window registered when counting starts (-0.33 ns) |
| Setup missed by 0.33 ns from the polynomial select through the PRBS checker into the slice counts | The unrolled 32-bit LFSR had the PRBS7 or PRBS15 choice in every one of its 32 steps, so the chain was 32 multiplexers deep | Both polynomials are unrolled apart and chosen at the end, in the checker and the generator, and each DQ has its own copy of the select (-0.24 ns) |
| Setup still missed by 0.24 ns through the checker's 32-bit burst count | The count that decides whether the locked reference slipped was on the path into the counters | The previous word's burst decides. A slipped reference counts one more word in locked mode, which changes no zero-error measurement |
| Setup missed by 0.22 ns in every receive path at 2 GHz | The FIFO's write enable carried the receive reset, whose flip-flop also drives about 60 asynchronous reset pins | The reset holds the 1:4 phase at 0, so the enable no longer needs it |
| Setup missed by 0.21 ns from the scanned slice to `prdata` | The scanned slice's DAC code went through a 32:1 multiplexer, the DAC arithmetic, the output multiplexer and the APB read multiplexer in one cycle | The scanned code is registered, and the scan applies it only after the DRAM has acknowledged its pattern |

A read-only review of the rebuilt logic found five faults, all mended before any bench ran on them (V1 to V5 of the design review): the sub-step time-out never restarted, because the count after the sequencer's case overrode the restart, `rd_valid` rose while the data path still carried the scanned bits, the scanned slice was read live from the register, the eye scan never asked the DRAM for its pattern, and leaving step 1 asked the DRAM to drive while `cal_en` was still on.

The word delay stays a delay line after the aligner and did not become an offset of the FIFO's read pointer. A read pointer offset of up to three words needs three more FIFO entries of 32 bits, which must hold their value for four words, and a held flip-flop costs about three cells in this library where the delay line shifts every cycle.
