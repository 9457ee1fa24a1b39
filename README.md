# almeye

almeye is the DQ slice of a GDDR-style memory controller PHY. It receives and transmits 16 Gb/s NRZ on one single-ended pseudo-open-drain pin, on ASAP7 0.7 V FinFETs, as a pre-layout design on predictive models. The receiver samples at quarter rate with four time-interleaved StrongARM slicers. Each slicer has its own capacitive offset DAC, and each slicer clock comes from its own phase interpolator through a buffer with a switched-load delay trim, so the four slices can be matched in offset and in sampling time. The write path retimes eight bits at 2 GHz onto four 4 GHz lanes, multiplexes them on the quadrature clock phases and drives the pin through a 15-leg POD driver.

```
 read                                                           4 x rx_slice
 DRAM drv --[ channel ]-- pad --+-- rx_odt (40 ohm to VDDQ)
 40 ohm     pkg+50mm+pkg  200fF |
 2 aggressors                   +-- ctle (vs VREF) ---+--> strongarm + offset_dac --> rx_retime --> rx_demux2 --> data[7:0] @ 2 GHz
                                |                     |        ^
                                |                     |        clkbuf_trim <-- pi (64 codes) <-- ph[7:0] (bench)
 write                          |
 DRAM load <-[ channel ]------- +-- pod_driver (15 x pod_leg) <-- tx_mux4 <-- tx_retime2 <-- d[7:0] @ 2 GHz
                                                                      ^             ^
                                                          ph0,2,4,6 --+-- tx_clkdiv (2 GHz, 500 MHz core clock)
```

## Results

Every figure below is from ngspice on the schematic netlists (no layout exists), with junction areas and estimated wire loads. Nothing here comes from the link model, which is not built yet. The lane at typical ran PRBS7 through the pad and the bench channel in both directions. A short transient proves no low error rate, so each error count is given with the number of bits compared.

The figures were printed by the sign-off benches on the schematic netlists at each corner, on the tree of this commit: the lane by `make lane CORNER=tt` (and ss, ff), the other benches by `signoff run signoff/almeye.toml`. The lane rows use the codes set by rule (see below), not codes from training.

| Row of the specification | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| PRBS7 read, errors in bits compared | 0 in at least 127 | 0 in 128 | 0 in 128 | 0 in 128 | lane |
| PRBS7 write, errors in bits compared | 0 in at least 127 | 0 in 128 | 0 in 128 | 0 in 128 | lane |
| Eye height at the slicer inputs | at least 60 mV at ss | 272 mV | 248 mV | 257 mV | lane |
| Eye width at the slicer inputs | at least 0.45 UI at ss | 0.89 UI | 0.85 UI | 0.82 UI | lane |
| Receiver energy, termination excluded | at most 0.8 pJ/bit at tt | 0.110 pJ/bit | 0.092 | 0.135 | lane |
| Write driver pull-down at its code | 32 to 48 ohm | 40.7 (code 10) | 39.1 (code 13) | 41.3 (code 8) | driver |
| Write driver pull-up at its code | 32 to 48 ohm | 40.7 | 38.8 | 41.6 | driver |
| Interpolator steps that go backwards | 0 of 64 | 0 | 0 | 0 | pi |
| Interpolator INL | at most 15 deg (stretch 8) | 3.7 deg | 3.3 deg | 5.6 deg | pi |
| Offset after trim, trim range | 6 mV, +/-36 mV | not built | | | mismatch |
| Skew after trim, trim range | 2 ps, +/-6 ps | not built | | | mismatch |
| Training from reset | 20 us, model | not built | | | model |
| Model against transistors | 20% | not built | | | lane |

The project's own rows hold the retiming and demux timing at every corner (bench `timing`): the worst demux hold margin is 65.8 ps at ss, the worst demux setup margin 71.8 ps at ff, the retiming margins with a slice moved by 8 PI codes at least 65 ps, and no bit error through the retiming, demux and write serializer.

Other block figures come from the block benches, which are not sign-off benches. At tt the CTLE peaks by 5.0 dB at 8 GHz with -0.35 dB of DC gain at 0.99 mW, the termination is 40.3 ohm, the cal switch is at most 165 ohm (243.5 ohm at ss), and the offset DAC spans +/-46.5 mV in steps of at most 1.8 mV (`benches/frontend.py`, `benches/slicer.py`). The clock trim spans -14.9/+13.7 ps at tt and -10.0/+9.4 ps at ff in steps of at most 0.8 ps (`benches/clkbuf.py`).

![Slicer-input eye at tt](doc/read_eye.png) ![Write eye at the DRAM pad, tt](doc/write_eye.png) ![Channel loss](doc/channel_loss.png)

The plots are drawn by `tools/plots.py` from a tt lane run (`make lane CORNER=tt`) and from an ac run of the channel.

The last line of `signoff run signoff/almeye.toml` is the sign-off verdict, and only `SIGNOFF PASS` is signed off. Today the run ends in `SIGNOFF OPEN`, because the rows and parts listed in `signoff/pending` are not met or not built yet. That list gives the reason for each.

## Getting started

The project needs the EDA tools of its machine (ngspice 45 with the BSIM-CMG OSDI model, xschem, the ASAP7 kit under `$PDK_ROOT`) and the sign-off command `signoff`, which judges every figure against the locked limits of the specification. On a fresh machine, set up and run the lane at typical with

```
python3 -m pip install -r requirements.txt && make lane CORNER=tt
```

and run the tests with

```
make test
```

`make lane` builds the leaf netlists from the schematics first. A lane run takes 10 to 11.5 CPU minutes at one corner (603, 639 and 672 s at ss, tt and ff), and prints its figures as `name = value` lines. `make corners` runs it at tt, ss and ff. `make signoff` runs the whole sign-off, as CI does.

## Codes until calibration exists

The training logic that finds the codes is not built yet. Until it is, the lane sets every code by this rule, and the same rule stands in `signoff/pending`:

| Code | Rule |
|---|---|
| Offset DAC (each slice) | mid-scale, magnitude 0 |
| Clock trim (each slice) | mid-scale, 32 |
| Driver code | the code whose pull-down impedance at VDDQ/2 is closest to 40 ohm, from a DC run of the driver at the corner |
| Common PI code | the code that puts slice 0's clock edge at the centre of the eye at the slicer inputs, from a transistor run of the pad, channel and front end and a transistor run of one slice's clock path at code 0. Slice n runs at that code plus 16n |

Mismatch is off in the lane.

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
| Transient | trapezoidal integration with a 3 ps step limit and a relative tolerance of 2e-3, started from zero with the supplies rising over 100 ps and the resets released at 0.7 ns |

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
| pi | xschem leaf, drawn by `tools/draw_pi.py` | ph[7:0] gray[5:0] out vdd vss |
| clkbuf_trim | xschem leaf | in trim[5:0] out vdd vss |
| rx_retime | xschem leaf, drawn by `tools/draw_timing.py` | d[3:0] clk[3:0] q[3:0] vdd vss |
| rx_demux2 | xschem leaf, drawn by `tools/draw_timing.py` | q[3:0] clk0 rst data[7:0] clk2g vdd vss |
| tx_clkdiv | xschem leaf, drawn by `tools/draw_timing.py` | ph0 rst clk2g_tx clk_core vdd vss |
| tx_retime2 | xschem leaf, drawn by `tools/draw_timing.py` | d[7:0] clk2g_tx ph0 ph2 ph4 ph6 q[3:0] vdd vss |
| tx_mux4 | xschem leaf, drawn by `tools/draw_timing.py` | q[3:0] ph0 ph2 ph4 ph6 out vdd vss |
| pod_leg | xschem leaf | pu_b pd dq vddq vss |
| pod_driver | SPICE | d drv_code[3:0] tx_en dq vdd vddq vss |
| rx_slice, rx_path, tx_path, dq_slice | SPICE | see `spice/` |

The received bits leave rx_demux2 with data[0] as the earliest bit. The write bits leave tx_mux4 in the order d[0] to d[7].

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and the project's symbols |
| `spice/` | the levels above the leaves |
| `offchip/` | models of what lies outside the IP, for the benches: channel, DRAM driver and load, sources |
| `benches/` | the lane and block benches, each a script that writes and runs ngspice decks |
| `almeye/` | measurements (alignment, eye, energy) and patterns |
| `tools/` | the netlist build, the schematic generators and the plots |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table, design notes and plots |
| `tests/` | tests of the measurements, benches, channel and netlists |
