# almeye DQ slice

almeye is the DQ slice of a GDDR-style memory controller PHY for 16 Gb/s NRZ on one single-ended pseudo-open-drain pin, on ASAP7 0.7 V FinFETs. It is a pre-layout design on predictive models: every figure below comes from ngspice on the schematic netlists with estimated wire loads, or from the link model built from transistor block runs, as each row says. No layout of the analog slice exists; the byte logic is laid out by the stock OpenROAD flow (section Logic layout).

The receiver terminates the pin to VDDQ, equalizes it with a CTLE against VREF, and samples it at quarter rate with four time-interleaved StrongARM slicers. Each slicer has a 6-bit capacitive offset DAC, and its clock comes from its own 64-code phase interpolator through a buffer with a 6-bit switched-load delay trim. The write path drives the pin through 15 POD legs at a register-set impedance. The byte logic trains the eight DQ of a byte from reset and moves the data words.

```
{{diagram}}
```

## Pins of one DQ slice

| Pin | Direction | Function |
|---|---|---|
| dq | inout | the DRAM data pin, 200 fF pad |
| vref | input | receive reference, 0.75 VDDQ |
| ph0 to ph7 | input | eight 4 GHz clock phases, 45 degrees apart |
| odt_en, cal_en, tx_en | input | termination on, cal switch on, write driver on |
| rx_rst, tx_rst | input | receive and write clock dividers held in reset |
| grayN_5:0, trimN_5:0, dacN_5:0 | input | slice N's interpolator (Gray), trim and DAC codes, from the byte logic |
| drv3:0 | input | write impedance code |
| data7:0, clk2g | output | received bits of two 4 GHz cycles, and their 2 GHz clock |
| clk2g_tx, clk_core | output | write 2 GHz clock and the byte logic's 500 MHz core clock, from ph0 |
| d7:0 | input | bits to write, at 2 GHz |
| vdd_rx, vdd_tx, vddq_io, vss | supply | receive and write core supplies (0.7 V), I/O supply (0.7 V), ground |

The byte logic's ports, clocks and full register map are in doc/logic.rst.

## Registers

| Address | Name | Use |
|---|---|---|
| 0x000 | CTRL | start, automatic training after reset, write PRBS, PRBS15, write mode |
| 0x004 | STATUS | busy, done, flag, step running, FIFO errors |
| 0x008 | FLAG | step, DQ and slice of a failed step |
| 0x00C to 0x01C | TIMING, CAL, LIMITS, WAITS, CHECK | measurement lengths and the loop limits of training |
| 0x020 | DRV | write driver code of every DQ |
| 0x024, 0x028 | SCAN_CTRL, SCAN_RESULT | one eye-scan point and its errors |
| 0x030 | TRAIN_TIME | core cycles from reset release to the end of training |
| 0x100, 0x200, 0x300 | CODES, ERRORS, ALIGN | codes, error counts and word alignment of each DQ and slice |

## Modes

| Mode | odt_en | cal_en | tx_en | Line |
|---|---|---|---|---|
| Read | 1 | 0 | 0 | terminated to VDDQ, driven by the DRAM |
| Offset calibration | 0 | 1 | 0 | held at VREF by the cal switch, the slicers see a zero input |
| Write | 0 | 0 | 1 | driven by the POD legs at the DRV impedance |
| Eye scan | 1 | 0 | 0 | one slice moved by PI and DAC offsets from its trained codes |

## Training

Training starts at reset release and runs on all eight DQ at once. Each slice's offset is cancelled by its DAC with the line at VREF (step 1). The four interpolators then find a data edge together (step 2), each slice's trim moves its sampling instant onto the edge on both slopes (step 3), the common phase moves to the centre of the error-free window (step 4), the words are aligned to the DRAM's marker (step 5), and PRBS7 must pass (step 6). A step that can't finish ends training with a flag that names the step, the DQ and the slice. Training took {{training}} on the link model (model bench, mismatch seed 1).

## Results

Figures from {{run}}. The corners are tt (0.7 V, 25 C), ss (0.665 V, 125 C) and ff (0.735 V, -40 C). Every transistor carries a threshold mismatch of sigma 12 mV/sqrt(nfin). The lane and the model use mismatch seed 1, and the mismatch bench seeds 1 to 8. A row's source is the schematic unless its name says model.

{{spec_table}}

Each figure at each corner:

{{corner_table}}

The receiver takes {{energy}} without the termination, at 16 Gb/s (lane, seed 1, schematic).

## Doubled wire loads

No analog block is drawn, so the layout step of this slice is a rerun with every estimated wire load doubled.

{{wireload}}

## Calibration code sweep

`make cal-sweep` measures every slice of every mismatch seed on transistors at all 64 DAC codes and all 64 trim codes, against the codes that training found on the seed's model, and writes `doc/cal_sweep.md`. A corner that is not in its table has not been swept, and the section What is not met says why a failure stands.

{{cal_sweep}}

## Logic layout

The byte logic goes through the stock OpenROAD flow on ASAP7 with one DQ receive path hardened once and placed eight times, in two rows of four around the training engine and the byte's registers. Its setup and hold slack at the slow and fast corners and its routing violations are rows of the table above, timed by OpenSTA on the whole routed byte with the parasitics that OpenRCX extracted from each routed database.

![Routed byte logic](flow_layout.png)

The layout is drawn from the routed DEF of the run that its title names, {{layout_run}}. `python3 tools/plots.py --layout` with `--layout-name` draws it from a flow run's folder.

## Plots

![Channel loss](channel_loss.png) ![Slicer-input eye at tt](read_eye.png) ![Write eye at the DRAM pad, tt](write_eye.png) ![Eye scan](eye_scan.png) ![Bathtub](bathtub.png) ![Training trace of DQ 0](training_trace.png)

The channel loss is from an ac run of the bench channel. The eyes are from the read and write runs of the lane at tt, at the codes that training found on the model of mismatch seed 1 (schematic), and each plot names its run. The eye scan and the bathtub are from the link model at tt without mismatch (`tests/cases/model_params_tt.json`), at the codes that `make scan`'s training found for DQ 0. The bathtub's error rate is an estimate with 1 mV rms of noise at the slicer input and 1 ps rms of random jitter, over a sampling offset common to the four slices. The training trace follows DQ 0 from reset release to the end of training on the model, with each step shaded. It shows the common PI code, the four signed DAC codes and the four trim codes each time one of them moved, and it is drawn from the training_trace.csv of the run that its title names, {{trace_run}}. `make plots` (`python3 tools/plots.py`) draws the channel loss and the eyes, `--scan` draws the eye scan and the bathtub, and `--trace` with `--trace-name` draws the training trace.

## What is not met

{{pending}}
