# Byte logic: design notes and failures

These notes cover the SystemVerilog in `rtl/` and its testbench in `logic_tb/`. Each entry gives what failed, the cause and the fix. Every figure comes from `python3 benches/logic.py` on the link model with `Parameters.ideal()`, because no parameter file from block runs was committed when it ran.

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

## Size

A generic synthesis (`synth -flatten`, then `abc` to two-input gates and muxes, no cell library) of one `almeye_dq` gave 9463 cells and then 8421 after narrowing the counters to the 255-word windows, taking the scan DAC offset once for the scanned slice and replacing the error sum by an OR. Of these, the receive FIFO takes about 930 and the checker about 570. The same synthesis of the whole byte gave 72,419 cells, 9,850 of them flip-flops (2,048 in the FIFO memories), far above the 10,000 cells that the plan assumed for the flow. Cells of the kit's library are larger than two-input gates, so the count on ASAP7 will be lower, but it has not been run. No single operator dominates: the cost is many small adders, comparators and register multiplexers in each DQ's loops. Sharing the loop arithmetic across the four slices of a DQ, or running the slices of a DQ one after another, are the obvious reductions, and both change training time.

## Testbench failures

| What failed | Cause | Fix |
|---|---|---|
| The reset test counted 1009 unknown output bits | The test declared `rst_n` with the initial value 0, which makes no negedge event, so no asynchronous reset ran | `rst_n` starts unknown and falls after 100 ps. The test also counts the unknown bits before the reset and refuses to run if there are none, so it shows that the count sees them |
| The judge of the bench crashed on the first fault run | A training that ended with an unexpected flag has no residual offsets, and the judge read them | The residuals are judged only after a clean training, and a test covers a flagged result |
| The case of unequal delays never used the word delay | With delays within one word (0 to 375 ps), all eight DQ saw the marker in the same frame word, and receive clocks 30 ps apart moved no FIFO start | Two DQ get one and two words (2130 and 4310 ps) of extra channel delay, which gives word delays 2, 2, 2, 1, 2, 2, 0, 2 |
| A case run took 40 s of which about 14 s were model compilation | The model compiles its numba functions in every new process | The cases run in two simulations of several cases each |
| cocotb refused a write of `rst_n` between two cases | The first case ended in the ReadOnly phase | Each case ends on a falling edge of `clk_core` |
| Icarus printed a "sorry: constant selects" line for every `always_comb` | Icarus 13 does not narrow the sensitivity of `always_comb` | Combinational blocks use `always @*`, which both Icarus and read_slang accept |

## Model interface

The model gives `Link.SLICE_OF_BIT = (0, 1, 2, 3, 0, 1, 2, 3)`, but rx_demux2 delivers slice 1 as `data[0]` (see the timing notes). The harness reorders the model's bits by the rotation that its own table gives (one bit, with one cycle of delay), so the RTL sees the demux's order. If the model changes its table to the demux's order, the harness takes the bits as they are.
