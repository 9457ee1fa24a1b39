# Byte logic through the OpenROAD flow

The byte logic (`almeye_byte`, every file of `rtl/`) is taken through the kit's stock OpenROAD flow (ORFS, ASAP7 RVT) by `python3 benches/flow.py`. The design folder `flow/almeye_byte/` holds the flow's config and SDC in the style of the flow's own ASAP7 designs. The flow runs in `build/flow/` (or `$SIGNOFF_DIR`), from `$FLOW_HOME`, with `NUM_CORES=4`, and nothing of it is copied into the repository.

## Setup

| Setting | Value | Why |
|---|---|---|
| `CORNER` | `WC` | Synthesis maps onto the slow library. The platform's default is the fast one |
| `CORNERS` | `slow fast` | `$(WC_NLDM_LIB_FILES)` and `$(BC_NLDM_LIB_FILES)`, so that repair sees both corners |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 50 %, 0.60 | Cell area after synthesis is 7,650 um2 |
| `HOLD_SLACK_MARGIN` | 10 ps | Equal to the SDC's hold uncertainty |
| `SETUP_SLACK_MARGIN` | -1100 ps | See the failures below |
| `SKIP_REPORT_METRICS` | 1 | Each stage report costs two to three minutes on this design |

The SDC is in ps and fF, like the platform's.

| Clock | Port | Period | Port delays |
|---|---|---|---|
| `clk_core` | `clk_core` | 2000 ps | 20 % of the period on every APB, pattern, word and control port |
| `rx_clk0` to `rx_clk7` | `rx_clk[7:0]` | 500 ps | 100 ps on the DQ's eight bits of `rx_data` |
| `tx_clk` | `tx_clk` | 500 ps | 100 ps on `tx_data` |

A derate of 5 % (0.95 early, 1.05 late) applies to cells and nets, with 20 ps setup and 10 ps hold uncertainty. Every input is driven by `BUFx4_ASAP7_75t_R` and every output carries 2 fF. `tx_clk` and `clk_core` come from one divider, so the word crossing into the write lanes is timed as synchronous. Each `rx_clk` crosses to the core through the Gray-coded FIFO, so both directions keep a bound of one lane period (`set_max_delay -ignore_clock_latency`) and have no hold check. `rst_n` is synchronised in the core and is bounded to one core period.

After routing, the bench extracts the layout once with OpenRCX (the platform's `rcx_patterns.rules`) and then runs OpenSTA at the slow and at the fast corner, each in its own OpenSTA process with only that corner's Liberty, the committed SDC and propagated clocks. It prints the worst of both corners.

| Figure | Meaning |
|---|---|
| `setup_slack_ns` | Worst setup slack of the slow and fast corners |
| `hold_slack_ns` | Worst hold slack of the slow and fast corners |
| `route_violations` | DRC count that detailed routing leaves (`detailedroute__route__drc_errors`) |
| `cells`, `registers` | Routed instances without fill and tap cells, and flip-flops |
| `time_STAGE_s`, `cpu_STAGE_s` | Wall and CPU seconds of each stage, summed from the step logs |

## Synthesis alone

`make synth` maps the byte logic onto the slow ASAP7 library and times the mapped netlist at the slow corner, without the rest of the flow. It runs `tools/synth.py` in `build/synth/`, which it empties first, and it copies `rtl/*.sv` there so that a source edited during the run does not reach it.

The script asks the flow for its settings (`make print-NAME` in `$FLOW_HOME` with the design config above), so the Liberty files, the dont_use cells, the ABC script and the tie and buffer cells are the flow's own. It then runs two tools, each on a script that it writes into the run folder and prints.

| Step | Command | What it does |
|---|---|---|
| Synthesis | `yosys -c synth.tcl`, with `TMPDIR=/tmp` | The steps of the flow's synthesis script: `read_slang` with the flow's slang options, `synth -flatten`, adder, latch and flip-flop mapping, then `abc` with the flow's speed script (`abc_speed.script`) on the five slow (SS) NLDM Liberty files, with the dont_use cells `*x1p*_ASAP7*`, `*xp*_ASAP7*`, `SDF*` and `ICG*`, a `BUFx2_ASAP7_75t_R` driver and a load of 3.898 fF |
| Timing | `sta sta.tcl` | The same Liberty files, the mapped netlist and the committed SDC with its derate of 5 %, with ideal clocks and no wire load (the ASAP7 Liberty files define no wire-load model, and there are no parasitics) |

ABC gets no clock period, as in the flow. The flow takes the period from the first `-period` in the SDC, which here is the Tcl variable `$core_period`, so its `clock_period.txt` is empty and its `abc` runs without `-D`. The script passes a period only where the flow would.

While it runs, the script prints each command, the lines of both scripts and each Yosys pass as it starts. It ends with these figures.

| Figure | Meaning |
|---|---|
| `cells` | Cells in Yosys's `stat` after mapping, tie cells and buffers included |
| `flip_flops`, `latches` | Cells whose Liberty entry has an `ff` or a `latch` group. OpenSTA's count of edge-triggered registers must agree with `flip_flops` |
| `area_um2` | Cell area from `stat` |
| `setup_slack_ns` | Worst setup slack at the slow corner, over every path group but the asynchronous one |
| `worst_start`, `worst_end`, `worst_group` | Start point, end point and path group of that path |
| `recovery_slack_ns`, `recovery_start`, `recovery_end` | Worst recovery check of the asynchronous resets |

The recovery slack is kept apart because before placement the core reset drives about 6,000 asynchronous pins through one unbuffered net, which misses by tens of nanoseconds until the flow buffers it. Setup paths through other high-fanout nets are unbuffered too, so `setup_slack_ns` is pessimistic against the placed design.

`make synth SYNTH_HIERARCHICAL=1` keeps each module above the flow's `SYNTH_MINIMUM_KEEP_SIZE` (1,000 NAND2 equivalents), as the flow's hierarchical option does, and adds a table of cells for each module with its instance count. Logic is then not optimised across the kept boundaries, so the counts differ from the flat run. `read_slang` makes one module for each instance (`almeye_dq$almeye_byte.dq[0].lane` and so on), so ABC still maps every DQ and the run is hardly shorter.

A missing tool or file, a failed Yosys or OpenSTA run, and a report line that the script cannot read all stop it with a message and a non-zero exit. `tests/test_synth.py` checks the parsing of `stat`, of the Liberty groups and of OpenSTA's reports on typed texts, garbled ones included.

| RTL | Cells | Flip-flops | `setup_slack_ns` | Wall |
|---|---|---|---|---|
| The byte of the flow run below | 60,953 | 6,863 | -1.146 | 6 min 11 s of synthesis, then 11 s of OpenSTA on the mapped netlist |
| A later byte with a training block (`almeye_train`) | 47,899 | 5,986 | -2.019 | 4 min 30 s |
| The same, with `SYNTH_HIERARCHICAL=1` | 45,663 | 5,921 | -1.800 | 4 min 4 s |

The first two runs were flat. All ran on one core of a machine shared with other benches, and ABC took about 2 to 3 minutes of each. The flow run below read the sources with `read_verilog`, since the config leaves `SYNTH_HDL_FRONTEND` empty, and gave 60,158 cells from the same byte, 1.3 % fewer than `read_slang` in `make synth`.

## First run on the old logic

One run was made with four threads, on a machine shared with other benches, whose load rose from 2 to 23 on its 8 cores during global routing, so the later times are long. Synthesis and the first three stages ran with the setup margin at 0 and the stage reports on. The stopped clock-tree step below was then rerun with the settings of the table above.

| Stage | Wall | CPU | Peak memory | Note |
|---|---|---|---|---|
| Synthesis | 4 min 33 s | 4 min 49 s | 0.54 GB | ABC alone takes most of it, on one thread |
| Floorplan | 4 min 14 s | 5 min 51 s | 0.64 GB | Setup repair 114 s, stage report about 90 s |
| Placement | 18 min 22 s | 26 min 1 s | 1.31 GB | Global placement 389 s, repair_design 54 s, reports about 8 min |
| Clock tree | 1 min 46 s | 3 min 6 s | 1.16 GB | 38 hold buffers; the first attempt is below |
| Global route | 21 min 43 s, stopped | | | Pin access 610 s on 47,535 groups, routing 19 s, then repair after routing |
| Detailed route | not reached | | | |

Synthesis gave 60,158 cells (7,650 um2), of which 6,863 are flip-flops (5,839 `DFFASRHQNx1` and 1,024 `DFFHQx4`). Placement raised this to 71,054 instances with tap cells and buffers (8,245 um2, 54 % of the core of 15,252 um2), and 69,222 without the 1,832 tap cells. Global routing used 19 % of the routing resource with no overflow (M2 42 %, M3 36 %) and 362 mm of wire, so the core has room to shrink.

## Failures

| What failed | Cause | Fix or state |
|---|---|---|
| Setup at the slow corner misses by 1.00 ns after placement (ideal clocks, TNS -305 ns) | The slip to count path of each DQ (`dq[2].lane.slip[0]` to `dq[2].lane.counts[2][10]`) selects the slice's count of ones through the bit slip and adds it to the 12-bit count in one core cycle. That is 63 cells deep, 21 of them full or half adders, and 2.97 ns at the slow corner against a period of 2 ns | Unmet. The RTL needs a pipeline stage in the slip and count path, or a cheaper count. No flow setting reaches it |
| The clock-tree step with the stock setup repair did not finish | repair_timing worked through 820 failing endpoints, with WNS stuck at -1.02 ns after 280 iterations (about 6 minutes) | Stopped. `SETUP_SLACK_MARGIN = -1100` lets repair pass those paths and fix hold alone, and the step then took 106 s. The bench still prints the true setup slack |
| The fast Liberty files do not match the slow ones arc for arc | `BC_NLDM_LIB_FILES` lists `asap7sc7p5t_SIMPLE_RVT_FF_nldm_250407`, which has XOR, XNOR and half-adder arcs that the slow `211120` file lacks (STA-1111 in the multi-corner run) | Each corner is timed alone at the end, so the warning does not touch the figures. The flow's own repair sees those arcs at one corner only |
| `check_setup` reported `rst_n` without an input delay | The SDC bounded the reset with `set_max_delay` alone | `rst_n` has an input delay of 0 on `clk_core`. The flow of this run read the SDC before this line was added |
| Repair after global routing did not converge either | With global-route parasitics the same paths miss by 1.19 to 1.27 ns, beyond the margin of -1100 ps, and repair_timing stayed between -1.19 and -1.27 ns on 47 endpoints for 540 iterations (about 10 minutes) | The run was stopped there, so detailed routing and the STA of the bench did not run and no figure was printed. The margin cannot be widened to hide this, because the cure is in the RTL |
| Floorplan setup repair spends 114 s on a 32.8 ns miss | The core reset drives about 6,000 asynchronous pins before any buffering, and repair in the floorplan cannot buffer | None needed. The buffering of placement removes it |

## Fitting a CI of 30 minutes

The run above spent 29 minutes before global routing, of which about 10 minutes were stage reports and 6 minutes the stopped repair, so the same settings from a clean start take about 19 minutes to the routed tree. Global routing of 70,000 instances then spent 610 s on pin access alone, on a loaded machine, and detailed routing was not reached. The byte at its present size cannot go through the whole flow within a CI of 30 minutes that also runs the other benches. These changes would make it fit. The gains are estimated from the stage times above, not measured.

* Bring the logic to the plan's 10,000 cells (the pending row `logic_area`). If placement and routing scale about linearly with instances, one sixth of the cells gives about 5 minutes before routing.
* Harden one DQ (`almeye_dq`, 5,846 cells after mapping) once as an ORFS block and place it eight times under a small top, so that the DQ is routed once. The bench must then time the top with the block's own Liberty at each corner.
* Keep `SKIP_REPORT_METRICS = 1` and `SKIP_LAST_GASP = 1`. Timing-driven global placement took 389 s, and how much of it the timing mode costs was not measured.
* Pipeline the slip and count path before the flow is put into CI at all. As long as setup misses by a nanosecond, repair after the tree runs through hundreds of endpoints and never converges, and `flow_setup` fails whatever the runtime.
