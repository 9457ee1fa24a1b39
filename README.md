# almeye

almeye is the DQ slice of a GDDR-style memory controller PHY. It receives and transmits 16 Gb/s NRZ on one single-ended pseudo-open-drain pin, on ASAP7 0.7 V FinFETs, as a pre-layout design on predictive models. The receiver samples at quarter rate with four time-interleaved StrongARM slicers. Each slicer has its own capacitive offset DAC, and each slicer clock comes from its own phase interpolator through a buffer with a switched-load delay trim, so the four slices can be matched in offset and in sampling time. The write path retimes eight bits at 2 GHz onto four 4 GHz lanes, multiplexes them on the quadrature clock phases and drives the pin through a 15-leg POD driver. The byte's SystemVerilog logic trains the eight slices of a byte from reset, finding every offset, trim and phase code, and moves the data words between the slices and the controller. A bit-by-bit link model, built from transistor block runs at each corner, stands in for the slices while the logic trains.

```
 read                                                           4 x rx_slice, one dq_slice of 8
 DRAM drv --[ channel ]-- pad --+-- rx_odt (40 ohm to VDDQ)
 40 ohm     pkg+50mm+pkg  200fF |
 2 aggressors                   +-- ctle (vs VREF) ---+--> strongarm + offset_dac --> rx_retime --> rx_demux2 --> data[7:0] @ 2 GHz --+
                                |                     |        ^                                                                     |
                                |                     |        clkbuf_trim <-- pi (64 codes) <-- ph[7:0] (bench)                     v
 write                          |                                  ^ trim, dac, gray codes                        almeye_byte (RTL, 8 DQ, 500 MHz)
 DRAM load <-[ channel ]------- +-- pod_driver (15 x pod_leg) <-- tx_mux4 <-- tx_retime2 <-- d[7:0] @ 2 GHz <-------- training, PRBS, APB
                                     pod_predriver                    ^             ^                                    ^
                                                          ph0,2,4,6 --+-- tx_clkdiv, one for the byte (2 GHz, 500 MHz) --+ clk_core
```

## Results

The transistor figures below are from ngspice on the schematic netlists (no layout exists), with junction areas and estimated wire loads. The training time and the model's eye come from the link model, whose every parameter was measured by transistor block runs at the same corner. A short transient proves no low error rate, so each error count is given with the number of bits compared, and an error rate from the model is an estimate that assumes 1 mV rms of noise at the slicer input and 1 ps rms of random jitter.

Each figure was printed by the benches of `signoff run signoff/almeye.toml` in a clean-clone CI run of commit 92b4c89 on 8 cores. That run's sign-off had not ended when this README was written: its flow bench was still running, so the flow rows below are those of the clean-clone CI run of 1b6d5db, whose logic and flow settings are those of 92b4c89, and the planted faults had not run. Every other bench of the run of 92b4c89 printed the same figures as that of 1b6d5db, to the last digit. The tree of this README differs from 92b4c89 in the documents, the pending list, the calibration sweep's tool bug fix, the datasheet's sweep section and a settle-cycle argument of the mismatch bench's offset deck that defaults to its decks as they were. The same figures come from `make lane`, `make model`, `make logic` and `make cal` at a corner. Every transistor carries a threshold mismatch of sigma 12 mV/sqrt(nfin). The lane uses mismatch seed 1: its block runs give the link model of that draw, the byte logic trains on it, and the transistor lane runs at the codes that the logic found for DQ 0. The mismatch bench does the same for seeds 1 to 8 and measures each slice again on transistors at its trained codes.

| Row of the specification | Limit | tt | ss | ff | Bench | Source |
|---|---|---|---|---|---|---|
| PRBS7 read after trim, errors in bits compared | 0 in at least 127 | 0 in 128 | 0 in 128 | 0 in 128 | lane, seed 1 | schematic |
| PRBS7 write, errors in bits compared | 0 in at least 127 | 0 in 130 | 0 in 130 | 0 in 130 | lane, seed 1 | schematic |
| Eye height at the slicer inputs | at least 60 mV at ss | 262.2 mV | 242.3 mV | 251.2 mV | lane, seed 1 | schematic |
| Eye width at the slicer inputs | at least 0.45 UI at ss | 0.888 UI | 0.848 UI | 0.820 UI | lane, seed 1 | schematic |
| Write eye height at the DRAM pad | at least 60 mV | 136.8 mV | 121.9 mV | 125.6 mV | lane, seed 1 | schematic |
| Write eye width at the DRAM pad | at least 0.45 UI | 0.760 UI | 0.700 UI | 0.804 UI | lane, seed 1 | schematic |
| Receiver energy, termination excluded | at most 0.8 pJ/bit at tt | 0.156 pJ/bit | 0.139 | 0.204 | lane, seed 1 | schematic |
| Write driver pull-down at its code | 32 to 48 ohm | 40.7 (code 10) | 39.1 (code 13) | 41.3 (code 8) | driver | schematic |
| Write driver pull-up at its code | 32 to 48 ohm | 40.7 | 38.8 | 41.6 | driver | schematic |
| Interpolator steps that go backwards | 0 of 64 | 0 | 0 | 0 | pi | schematic |
| Interpolator INL | at most 15 deg (stretch 8) | 4.3 deg | 3.6 deg | 7.3 deg | pi | schematic |
| Training from reset, eight DQ | at most 20 us | 6.40 us | 7.60 us | 7.98 us | model, seed 1 | model |
| Model eye at the trained codes, worst DQ | (compared with the lane) | 264.5 mV, 0.884 UI | 253.3 mV, 0.852 UI | 244.9 mV, 0.828 UI | model, seed 1 | model |
| Logic bench, failed cases of those run | 0, at least 6 cases | 0 of 23 | | | logic | model |
| Calibration beyond range ends in a flagged time-out | at least 1 | 1 | | | logic | model |
| Unknown outputs after reset, clk_core still | 0 | 0 | | | logic | Icarus |
| Offset after trim, worst slice | at most 6 mV (stretch 3) | 2.01 mV (seed 7) | 4.16 mV (seed 2) | 2.22 mV (seed 5) | mismatch, seeds 1 to 8 | schematic |
| Offset trim range, smaller side of the worst slice | at least 36 mV | 47.2 mV | 44.6 mV | 48.6 mV | mismatch, seeds 1 to 8 | schematic |
| Skew after trim, worst seed | at most 2 ps | 1.00 ps (seed 1) | 1.42 ps (seed 3) | 0.99 ps (seed 1) | mismatch, seeds 1 to 8 | schematic |
| Skew trim range, smaller side of the worst slice | at least 6 ps | 12.6 ps | 8.77 ps | 8.14 ps | mismatch, seeds 1 to 8 | schematic |
| Model against transistors, eye height and width | at most 20% | 0.01%, 0% | 3.86%, 0.95% | 3.58%, 1.97% | lane, seed 1 | model and schematic |
| Logic setup slack, slow and fast corners alone, 5% derate | at least 0 ns | +0.0207 ns (slow) | | | flow | extracted layout of the logic |
| Logic hold slack, slow and fast corners alone, 5% derate | at least 0 ns | +0.0090 ns (fast) | | | flow | extracted layout of the logic |
| Logic routing violations | 0 | 0 | | | flow | layout of the logic |

The model's smallest decision margin at the trained codes is 78.6, 69.7 and 66.6 times the assumed noise and jitter at tt, ss and ff, so its error-rate estimate rounds to zero, and its bathtub is 0.69, 0.66 and 0.64 UI wide at an estimated 1e-12 (bench `model`, seed 1). The lane read and wrote with the enables that the logic drives after training, (odt_en, tx_en, cal_en) = (1, 0, 0) in read mode and (0, 1, 0) in write mode. With mismatch at R10's cal-mode run from VDDQ, the pad sits -0.02, 1.92 and -0.03 mV from VREF at the end of `cal_settle` (mismatch bench, seed 1).

The byte logic goes through the kit's stock OpenROAD flow in the bench `flow`: one DQ receive path is hardened once (3,756 cells) and placed eight times around the training engine and the byte's registers (17,358 cells), 47,406 routed cells and 5,977 flip-flops in all. OpenSTA on the whole routed byte, with OpenRCX parasitics, at the slow and the fast corner each alone with a 5% derate, gives +0.0207 ns of setup slack (slow) and +0.0090 ns of hold slack (fast), and detailed routing leaves no violation. The bench's check of the flow's constraints finds no unclocked register and no unconstrained endpoint. `doc/notes/flow.md` describes the flow, and the datasheet shows the routed layout.

The project's own rows hold the retiming and demux timing at every corner (bench `timing`, schematic). With the logic's clock root on clk2g, the demux setup margins are 23.3, 29.7 and 24.5 ps and the hold margins 56.3, 41.6 and 65.4 ps at tt, ss and ff. The retiming margins with a slice moved by 8 PI codes are at least 60.0 ps, the write lane data is stable at least 77.7 ps outside its 4:1 mux window, two write slices of a byte whose ph0 differ by 10 ps put their words in the same UI, and no bit errs through the retiming, demux and write serializer.

Other block figures come from the block benches, which are not sign-off benches, run on the schematic netlists of the circuits of this tree. At tt the CTLE peaks by 4.9 dB at 8 GHz with -0.36 dB of DC gain (before its bias change, 0.99 mW; at most 1.48 mW at ff after it), the termination is 40.3 ohm, the cal switch is at most 165 ohm (243.5 ohm at ss), and the offset DAC spans +/-46.5 mV in steps of at most 1.8 mV (`benches/frontend.py`, `benches/slicer.py`). With a whole slice clock load, the clock trim spans -15.1/+15.5 ps at tt, -19.3/+13.6 ps at ss and -10.5/+11.5 ps at ff in steps of at most 0.71 ps (`benches/clkbuf.py`). Each interpolator's phase error changes over 8 codes by 0.19 ps rms at ss and at most 0.21 ps rms at tt and ff, against the plan's 0.3 ps (`tools/pi_mismatch.py`, seeds 1 and 2).

Every margin was measured again with every estimated wire load doubled (`make wireload` on the tree of c6c6043, whose circuits and bench settings are those of 809b787, before the CTLE's bias change; not run since). No run failed. The eye, the error counts, the driver and the interpolator barely move, the receiver energy rises by at most 0.018 pJ/bit, the skew trim range at ss falls from 9.4 to 7.5 ps (seed 1) and the demux hold margin at ss from 41.6 to 21.4 ps (`doc/wireload.md`).

![Slicer-input eye at tt](doc/read_eye.png) ![Write eye at the DRAM pad, tt](doc/write_eye.png) ![Channel loss](doc/channel_loss.png)

The eyes are drawn by `make plots` (`tools/plots.py`) from the lane's read and write runs at tt in the CI run of 1b6d5db, at the codes that training found, and the channel loss from an ac run of the channel. The datasheet, `doc/datasheet.md`, adds the eye scan, the bathtub, the training trace, the routed logic's layout and the table of margins with doubled wire loads.

The last line of `signoff run signoff/almeye.toml` is the sign-off verdict, and only `SIGNOFF PASS` is signed off. In the CI run of 1b6d5db it ended in `SIGNOFF PASS`, with 39 of 39 spec items met and all five planted faults caught, and `signoff/crossed.toml`, which holds one case from the crossed corners (slow devices at -40 C), ended in `SIGNOFF PASS` too. The locked limits now add the rows of the impedance calibration (ZQ), the write eye and the write energy. The write eye rows are met at every corner above. The ZQ rows and the write energy have no bench yet, so they stand in `signoff/pending`, and the verdict of this tree can be `SIGNOFF OPEN` at best. The sign-off judges the rows of the specification, and the project's own list in `signoff/pending` holds what is still not met or not run, each with its reason.

Not met today:

- CI took 36 minutes on 8 cores in the run of 1b6d5db against the 30 that it aims at, because the logic's flow runs 21 minutes on its own. Settings that leave a quarter fewer violations after the top's first routing pass were measured, but none was confirmed by a whole flow run, so none is kept (`doc/notes/flow.md`, section Run time). On the machine of the run of 92b4c89, every bench took about twice the CPU seconds of the run of 1b6d5db.
- The byte logic is 38,602 cells by `make synth` against the plan's 10,000, out of reach by three recorded attempts.
- `make cal-sweep` has run at ss for seeds 1 to 8 (`doc/cal_sweep.md`) and not at tt and ff. At ss every one of the 32 slices trains 1.91 to 4.07 mV high, one to three DAC codes above the sweep's best, and 65 trim codes lost their figures to a tool bug that is fixed after the run.
- The mismatch bench and the logic bench take more CPU than the plan allows. Three recorded attempts cut the logic bench's CPU by about a fifth to a third with every printed figure unchanged, and a compiled simulator has not been tried.
- The CTLE's gain above VREF compresses at ss by more than the plan's 1 dB, and the termination spreads by +23% and -17% against +/-15%, both out of reach by three recorded attempts each.
- The cal-mode line sits 1.92 mV above VREF at ss, because about 8 uA of leakage at 125 C leaves the line through the cal switch's 239 ohm, and a larger switch has not been tried in the lane.
- At the crossed corners the offset DAC's largest step is 2.34 mV (2.38 mV at the CTLE's common mode) against 2 mV. Three recorded attempts show it out of reach with this DAC, because its bit 0 would need less than a 1-fin switch.
- The stretch row of 3 mV offset after trim is missed at ss (4.16 mV).
- The ZQ calibration and the write energy are not built.

## CI

A clean clone of 1b6d5db passed `.ci/run` in 36 minutes 26 seconds of wall time on 8 cores (222 CPU minutes), starting from an empty HOME: it installed its packages, 511 tests passed, `signoff/almeye.toml` ended `SIGNOFF PASS` with 39 of 39 spec items met (faults 5 of 5 caught in 258 s) and `signoff/crossed.toml` `SIGNOFF PASS`. That is over the 30 minutes that CI aims at, and the flow bench is the reason: the sign-off started it seven minutes in, beside the other benches, and it took 24 minutes, after which the planted faults ran. Every bench made its own block runs and read no other bench's results. The CPU seconds that each bench printed in that run are below, against the plan's budget for one corner.

| Bench | tt | ss | ff | Budget |
|---|---|---|---|---|
| lane | 382 | 381 | 420 | 720 |
| mismatch, seeds 1 to 8 | 1,053 | 994 | 1,114 | 720 |
| model | 173 | 196 | 214 | 300 |
| pi | 54 | 52 | 52 | 120 |
| driver | 3.6 | 3.9 | 3.0 | 60 |
| timing | 97 | 92 | 76 | |
| logic, once | 353 | | | 120 |
| flow, once (stages of ORFS only) | 6,186 | | | 900 |

A clean clone of 92b4c89 started `.ci/run` on 8 cores at 11:48 UTC on 2026-12-21 with an empty HOME. It installed its packages and 530 tests passed in 42 s. For its first four minutes a flow run in another folder shared the machine. Its sign-off started the flow bench 17 minutes in, and the flow bench had not ended at 12:23 UTC, when this README was written, so that run's wall time and verdict are not known here. The benches that had ended printed the figures of the run of 1b6d5db and the CPU seconds below. The same lane took about twice the CPU seconds there, so these figures compare with each other and with the budget only within this run.

| Bench, run of 92b4c89 | tt | ss | ff | Budget |
|---|---|---|---|---|
| lane | 786 | 765 | 862 | 720 |
| mismatch, seeds 1 to 8 | 2,192 | 2,110 | 2,292 | 720 |
| model | 312 | 344 | 388 | 300 |
| pi | 122 | 119 | 132 | 120 |
| driver | 8.1 | 10.0 | 10.1 | 60 |
| timing | 182 | 177 | 161 | |
| logic, once | 595 | | | 120 |

## Getting started

The project needs the EDA tools of its machine (ngspice 45 with the BSIM-CMG OSDI model, xschem, Icarus Verilog 13, the ASAP7 kit under `$PDK_ROOT`) and the sign-off command `signoff`, which judges every figure against the locked limits of the specification. On a fresh machine, set up and run the lane at typical with

```
python3 -m pip install -r requirements.txt && make lane CORNER=tt
```

and run the tests with

```
make test
```

`make lane` builds the leaf netlists from the schematics first. A lane run prints its figures as `name = value` lines and its own CPU seconds, about 370 to 400 CPU s at a corner, block runs of seed 1 and training included. `make corners` runs it at tt, ss and ff. `make model CORNER=tt` runs the block runs at the corner with mismatch seed 1 (about 110 CPU s), builds the link model from them, trains the eight DQ of the byte logic on it in Icarus under cocotb, and prints the flag that training ended with, the training time, the trained codes and the model's eye. `make cal SEED=3` prints one seed's offsets and skews before and after trim, slice by slice, on transistors. `make scan` trains the byte on the tt model and prints the eye map of one slice from the logic's eye-scan engine, PRBS7 errors against PI and DAC code offsets from the trained codes (`DQ=0 SLICE=0` by default, about 3 CPU minutes). `make wireload` runs the lane, `make cal SEED=1` and the block benches at tt, ss and ff with nominal and with doubled wire loads and writes `doc/wireload.md`, the move of each margin (36 runs, about 20 minutes on 8 cores). `make plots` draws the channel loss and the eyes from a lane run's folder (`LANE=`, `build/lane/tt` by default), and `make datasheet` writes `doc/datasheet.md` from the last sign-off run, the wire-load table and the plots. `make logic` runs the logic bench, `make synth` maps the byte logic onto the slow ASAP7 library with the flow's own synthesis and times it at the slow corner (cells, flip-flops and setup slack, about 2 minutes), `make flow` takes the logic through the stock OpenROAD flow with one DQ hardened once and placed eight times and times the routed byte at the slow and fast corners (about 22 minutes on 8 threads), `make cal-sweep` measures every slice on transistors at all 64 DAC and all 64 trim codes for every corner and mismatch seed and writes `doc/cal_sweep.md` (about 52,000 CPU s; `python3 tools/cal_sweep.py --corner tt --seed 1` runs a part, and the committed table holds ss, seeds 1 to 8), and `make model-params` remakes the tt parameters that the logic bench reads (`tests/cases/model_params_tt.json`) after a circuit change. `make signoff` runs the whole sign-off on every configuration in `signoff/`, as CI does. Every bench makes its own runs in its own folder, and nothing in the project keeps a cache.

## Codes in the lane

The lane takes the offset DAC, trim and PI codes of every slice from the training of DQ 0 on the model of its own draw, and the driver code from a DC run of the driver at the corner (the code whose pull-down impedance at VDDQ/2 is closest to 40 ohm), which stands in for the impedance calibration that sets the driver register. The lane prints every code it used.

## Mismatch

Mismatch is a `delvtrand` on every transistor, drawn with sigma 12 mV/sqrt(nfin) from a named seed (`almeye/mismatch.py`). A device's draw depends only on the seed and the device's place in the slice (slice n's slicer, DAC, interpolator and trim buffer, the CTLE, the termination), so the block runs, the lane and the mismatch bench see the same draw of the same device. The mismatch bench runs the block runs that do not depend on the slice once with seed 1, each seed's own runs (offsets, each interpolator settled about the operating code that the shapes predict, each trim near mid-scale and at its ends, each slicer's decision instant at its expected DAC code), one training of the byte with seed k on DQ k-1, and then measures every slice on transistors at its trained codes. A slice's offset is the slicer-input level at which it decides one and zero equally often, against the CTLE's output with the pad at VREF in the same draw. Its sampling instant is the delay of a fast edge at the CTLE input at which it does so, with its whole clock path at the trained codes. The bench also reads the line against VREF at the end of `cal_settle` in cal mode from VDDQ.

## Training

The byte logic (`rtl/`, guide in `doc/logic.rst`) trains all eight DQ in parallel from reset. It first trims each slice's offset with the line tied to VREF, then finds the data crossings with 1010 and 0101, and trims each slice's clock at one crossing and again at the next crossing 16 codes on, with the slope inverted, so that the two searches bracket the code at which the slices run. Each slice keeps the lower or upper code around the mean of its two trims by a vote at both crossings. The logic then centres the common phase in the PRBS7 eye, aligns the words of the eight DQ on a marker and checks PRBS7. Every sub-step has its own time-out, and a sub-step that runs out ends training with a flag that names the step, the DQ and the slice. A start while training runs aborts it and trains again from step 1 with every code at its reset value. The DRAM is asked for each pattern by a request and acknowledgement. One evaluation engine serves the byte, taking the 32 slices in turn, while every DQ counts its slices' decisions in parallel. The termination, the driver and the cal switch follow one mode state, so the driver is never on while the termination or the cal switch is.

The link model (`model/`) builds the slicer-input waveform from the edge responses of pad, channel, termination and CTLE at full swing, rising and falling, with the aggressors' crosstalk, and decides each bit at each slice's own instant against its own threshold. Its parameters are measured at the corner by the block runs of `model/blocks.py`: the edge responses, each slice's offset and DAC transfer, each interpolator's and trim's code-to-delay curve, each slice's aperture, and the line's settling through the cal switch.

## Modelling

| Item | How it is modelled |
|---|---|
| Transistors | ASAP7 BSIM-CMG, `l=20n`, sized by `nfin`, from the project's own xschem symbols (`xschem/symbols`) |
| Junctions | every transistor carries source and drain junction areas and perimeters, one fin pitch (27 nm) by one contacted diffusion length (34 nm) a fin, so BSIM-CMG computes its junction capacitance |
| R and C | ideal elements scaled by the corner parameters `res_scale` and `cap_scale`, because the kit has none |
| Wire loads | 0.15 fF on every net that a leaf drives and 1 fF on every clock net, scaled by `cap_scale` and by the parameter `wire_scale` (1, or 2 for `make wireload`), added when the netlists are built |
| Pad | 200 fF of ESD as two ideal capacitors, 100 fF to VDDQ and 100 fF to VSS |
| Channel | the project's own coupled RLGC ladders (`offchip/channel.sp`): controller package, 50 mm trace and DRAM package, with skin and dielectric branches, 6.0 dB of loss at 8 GHz, and two aggressor lines. No standard's channel is used or claimed |
| Sources | clock phases, data and codes through 200 ohm with 15 ps edges; supplies behind 50 milliohm, rising at power-up |
| Transient | trapezoidal integration with a 3 ps step limit (1.5 ps in the mismatch bench's chain decks, which give the skew) and a relative tolerance of 2e-3, started from zero with the supplies rising over 100 ps and the resets released at 0.7 ns |

ngspice's devices are noiseless in transient, so no error rate is inferred from these runs.

## Corners

| Corner | Process | VDD and VDDQ | Temperature | R and C |
|---|---|---|---|---|
| tt | typical | 0.700 V | 25 C | nominal |
| ss | slow | 0.665 V | 125 C | +15% |
| ff | fast | 0.735 V | -40 C | -15% |

The slow corner is hot because the kit shows no temperature inversion at 0.665 V.

## Blocks

| Block | Kind | Ports |
|---|---|---|
| rx_odt | xschem leaf | dq odt_en vddq vss |
| ctle | xschem leaf | dq vref cal_en outp outn vdd vss |
| strongarm | xschem leaf | inp inn clk xp xn q qb vdd vss |
| offset_dac | xschem leaf | xp xn code[5:0] vdd vss |
| pi | xschem leaf | ph[7:0] gray[5:0] out vdd vss |
| clkbuf_trim | xschem leaf | in trim[5:0] out vdd vss |
| rx_retime | xschem leaf, with dummy gate loads on clk[1] to clk[3] that equal clk0's load | d[3:0] clk[3:0] q[3:0] vdd vss |
| rx_demux2 | xschem leaf, capturing on an internal clock, with its own buffer for clk2g | q[3:0] clk0 rst data[7:0] clk2g vdd vss |
| tx_clkdiv | xschem leaf, one for the byte, outside dq_slice | ph0 rst clk2g_tx clk_core vdd vss |
| tx_retime2 | xschem leaf | d[7:0] clk2g_tx rst ph0 ph2 ph4 ph6 q[3:0] vdd vss |
| tx_mux4 | xschem leaf | q[3:0] ph0 ph2 ph4 ph6 out vdd vss |
| pod_predriver | xschem leaf | d drv_code[3:0] tx_en pu_b[3:0] pd[3:0] vdd vddq vss |
| pod_leg | xschem leaf | pu_b pd dq vddq vss |
| pod_driver | SPICE, instances only | d drv_code[3:0] tx_en dq vdd vddq vss |
| rx_slice, rx_path, tx_path | SPICE, instances only | see `spice/` |
| dq_slice | SPICE, instances only, takes clk2g_tx and clk_core from the byte's tx_clkdiv | see `spice/` |
| almeye_byte | SystemVerilog, the byte's training and data logic | see `doc/logic.rst` |

The received bits leave rx_demux2 with data[0] as the earliest bit, decided by slice 1. The write bits leave tx_mux4 in the order d[0] to d[7]. The core's tx_rst resets only tx_retime2, and tx_clkdiv takes only the outside reset of the PHY.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and the project's symbols |
| `spice/` | the levels above the leaves |
| `rtl/` | the byte logic in SystemVerilog |
| `model/` | the link model and the block runs that give its parameters |
| `logic_tb/` | the cocotb testbench of the logic on the link model, and the Icarus reset test |
| `offchip/` | models of what lies outside the IP, for the benches: channel, DRAM driver and load, sources |
| `benches/` | the sign-off and block benches, each a script that writes and runs its simulations |
| `almeye/` | measurements (alignment, eye, energy) and patterns |
| `tools/` | the netlist build and the plots |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the logic's guide, the design review table, design notes and plots |
| `tests/` | tests of the measurements, benches, model, logic, channel and netlists |
