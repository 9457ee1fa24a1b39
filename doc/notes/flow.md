# Byte logic through the OpenROAD flow

The byte logic (`almeye_byte`, every file of `rtl/`) is taken through the kit's stock OpenROAD flow (ORFS, ASAP7 RVT) by `python3 benches/flow.py` (`make flow`, and the sign-off bench `flow`). The eight DQ receive paths are identical, so one DQ (`almeye_dq`) is hardened once as a block and placed eight times, and the top level holds the training engine and the byte's own logic. The design folder `flow/almeye_byte/` holds the top's config, SDC and macro placement, and `flow/almeye_byte/almeye_dq/` the block's config, SDC and pin placement, in the style of the flow's own hierarchical ASAP7 designs. The flow runs in `build/flow/` (or `$SIGNOFF_DIR`) from `$FLOW_HOME` with `NUM_CORES=8` (`FLOW_THREADS`), and nothing of it is copied into the repository. The bench and `make synth` ask the flow for its settings through `almeye/orfs.py`.

## Steps

| Step | What runs |
|---|---|
| Block synthesis | ORFS `synth` with the block's config |
| Block constraints | OpenSTA `check_setup` on the block's synthesized netlist with its SDC. A register without a clock or an unconstrained endpoint stops the bench here, with its count printed |
| Block layout | ORFS `floorplan` to `route`, then the flow's `generate_abstract` on the routed database (`ABSTRACT_SOURCE=5_route`), which writes the block's LEF and a timing model at the slow and the fast corner |
| Top synthesis | ORFS `synth`, with the DQ as a black box from its timing model |
| Top constraints | `check_setup` on the top's netlist linked with the block's, with the byte's SDC |
| Top layout | ORFS `floorplan` to `route`, the eight blocks placed by `macro_placement.tcl` in two rows of four along the byte's lower and upper edges. Each block has its receive data, receive clock, interpolator codes and read word on the edge toward the byte's pins, and the engine's ports on the edge toward the logic between the rows (`almeye_dq/io.tcl`) |
| Extraction | OpenRCX on each routed database (the platform's `rcx_patterns.rules`) |
| Sign-off timing | OpenSTA at the slow and at the fast corner, each in its own process with only that corner's Liberty, on the top's routed netlist linked with the block's, the byte's committed SDC, propagated clocks, the top's parasitics and the block's parasitics read into each of the eight instances |
| Layout drawing | KLayout draws the top's routed DEF with the block's routed DEF in each block's place (`layout.png`) |

## Setup

| Setting | Block | Top | Why |
|---|---|---|---|
| `CORNER`, `CORNERS` | `WC`, `slow fast` | `WC`, `slow fast` | Synthesis maps onto the slow library, and repair sees both corners |
| Die | 30.24 um square | 138.24 um square | Multiples of 2.16 um, the grid of the block's M5 stripes |
| `PLACE_DENSITY` | 0.65 | 0.45 | The top's detailed routing left most of its violations on M2 between dense cells |
| Routing layers | M2 to M5 | M2 to M7 | M5 carries the block's power grid, and the top crosses the blocks on M6 and M7 |
| `GPL_TIMING_DRIVEN` | 0 | 1 (default) | The block closes timing by repair after the tree and after global routing, and places in half the time. The top needs the timing-driven passes (see the failures) |
| `CELL_PAD_IN_SITES_*` | 1 | 1 | Pin access ran 7 times faster on the block (11 s against 80 s) |
| `HOLD_SLACK_MARGIN` | 10 ps | 10 ps | Equal to the SDC's hold uncertainty |
| `SKIP_REPORT_METRICS` | | 1 | Each stage report took minutes on the flat byte |

Both SDCs are in ps and fF, like the platform's, with a derate of 5 % (0.95 early, 1.05 late) on cells and nets, 20 ps setup and 10 ps hold uncertainty, `BUFx4_ASAP7_75t_R` on every input and 2 fF on every output.

| Clock | Port | Period | Port delays (top) |
|---|---|---|---|
| `clk_core` | `clk_core` | 2000 ps | 20 % of the period on every APB, pattern, word and control port |
| `rx_clk0` to `rx_clk7` | `rx_clk[7:0]` | 500 ps | 100 ps on the DQ's eight bits of `rx_data` |
| `tx_clk` | `tx_clk` | 500 ps | 100 ps on `tx_data` and `tx_rst` |

`tx_clk` and `clk_core` come from one divider, so the word crossing into the write lanes is timed as synchronous. Each `rx_clk` crosses to the core through the Gray-coded FIFO, so both directions keep a bound of one lane period (`set_max_delay -ignore_clock_latency`) and have no hold check. `rst_n` is synchronised in the core and is bounded to one core period. The block's SDC gives each control and count port 40 % of the core period on its side of the block's edge, and the word phase and the receive reset only 100 ps, because they come straight from engine registers into the receive clock's domain. The block's SDC guides its own layout; the sign-off timing reads only the byte's SDC on the whole routed byte.

## Figures

| Figure | Meaning |
|---|---|
| `unclocked_pins`, `unconstrained_endpoints` | Register clock pins without a clock and unconstrained endpoints that `check_setup` counts on the synthesized netlists, with each SDC (rows `flow_unclocked` and `flow_unconstrained`) |
| `setup_slack_ns`, `hold_slack_ns` | Worst setup and hold slack of the slow and fast corners |
| `route_violations` | DRC count that detailed routing leaves, block and top added (`detailedroute__route__drc_errors`) |
| `cells`, `block_cells`, `registers` | Routed instances without fill and tap cells (eight blocks and the top), those of one block, and flip-flops |
| `time_DESIGN_STAGE_s`, `cpu_DESIGN_STAGE_s`, `stage_cpu_seconds` | Wall and CPU seconds of each stage, summed from the step logs, and the CPU of all stages |

A run of `python3 benches/flow.py` on the tree of 47fc1a6, alone on 8 threads of an idle machine, took 21 minutes of wall time. Its figures follow (extracted layout, OpenSTA). The flow bench of the clean-clone CI run of 1b6d5db, whose logic and flow files are those of 47fc1a6, printed the same slacks, violations and cells, and took 24 minutes beside the other benches, 6,186 CPU s in the stages and 691 s of wall time in the top's detailed routing.

| Figure | Value |
|---|---|
| `setup_slack_ns` | +0.0207 (slow corner; +0.1891 at fast) |
| `hold_slack_ns` | +0.0090 (fast corner; +0.0392 at slow) |
| `route_violations` | 0 (block and top) |
| `unclocked_pins`, `unconstrained_endpoints` | 0, 0 |
| `cells` | 47,406 routed instances: 3,756 in each DQ block and 17,358 in the top |
| `registers` | 5,977 |
| `stage_cpu_seconds` | 5,696, of which 4,508 in the top's detailed routing (677 s of wall time) |

| Stage | Block wall, s | Block CPU, s | Top wall, s | Top CPU, s |
|---|---|---|---|---|
| synth | 12 | 12 | 32 | 33 |
| floorplan | 19 | 19 | 20 | 24 |
| place | 30 | 68 | 57 | 122 |
| cts | 30 | 76 | 24 | 40 |
| grt | 48 | 167 | 39 | 91 |
| route | 133 | 536 | 677 | 4,508 |

The top's detailed routing left 4,558 violations after its first pass, mostly end-of-line keep-outs and shorts on M2 between dense cells, and needed six passes to reach zero. It is the longest step of CI.

## Run time

Most of the bench's time goes into detailed routing, the top's above all. Its first two passes each route the whole design, and the later passes work only around the violations that are left, so its cost follows the amount of routing and, less, the number of passes. It stops at the first pass that leaves no violation. The violation count after the first pass is the quick measure of a setting. The top-only runs below reused the block and the top's synthesis from one run of the bench on the committed settings (`base`), and most were stopped once their first pass had given its count.

Every run used 4 threads (`FLOW_THREADS=4`, `NUM_CORES=4`) on a machine that other jobs loaded to between 6 and 15 runnable processes on its 8 cores. Their CPU and wall seconds are therefore up to about twice those of an idle machine and vary by some 20 % from run to run: the block's detailed routing took 1,252 CPU s in `base`, where the CI run of 1b6d5db took 536 CPU s at 8 threads. Violations and passes compare across runs, and seconds compare only roughly.

| Run | Change against the committed settings | Violations after each pass | First pass, CPU s and wall s | Detailed routing, CPU s and wall s | Outcome |
|---|---|---|---|---|---|
| `base`, block | none (the bench) | 766, 70, 47, 0 | 417, 121 | 1,252, 454 | Reference |
| `base`, top | none (the bench) | 4,558 | 3,484, 1,029 | | Reference, stopped in the second pass |
| `t1`, top | two sites of padding on each side of every cell | 1,949 after 60 % of the first pass (`base` 1,967) | | | No gain, stopped |
| `t2`, top | layer adjustment of 60 % on M2 and 45 % on M3 | 3,451 | 3,269, 1,176 | | A quarter fewer violations, stopped in the second pass |
| `b1`, block | the same layer adjustment on the block | 695, 40, 23, 1, 1, 0 | 324, 105 | 1,351, 496 | Not kept. The last violation took another pass over the whole block |
| `t3`, top | `t2`, a die 127.44 um high, and no port buffers (`DONT_BUFFER_PORTS = 1`) | 3,748, 373, 149, 0 | 3,119, 953 | 7,849, 2,428 | Routed clean. The bench's timing stopped on three loops (see the failures). With their buffers disabled in OpenSTA, +0.0255 ns of setup slack (slow) and +0.0076 ns of hold slack (fast) |
| `final`, both | `t2` and the lower die, on the whole bench | 3,501 after the first pass | | | Stopped in the second pass after 17 minutes of detailed routing, so its timing was never read. Not kept |

The padding of `t1` spread the cells without changing the violation count, so the violations do not come from cells that touch. The layer adjustment of `t2` moved two fifths of the top's M2 wiring onto M4 and M5 in global routing (78,157 to 47,763 units of demand), and the first pass left mostly the same kinds of violations, fewer of each. The lower die of `t3` shortened global routing by 3 % (158,357 um against 163,509 um), and its first pass was about 5 % cheaper. The top's other stages changed little. In `t3` floorplan, placement, tree and global routing took 73, 285, 70 and 168 CPU s (67, 200, 45 and 92 s of wall time), against 74, 262, 70 and 195 CPU s in `base`. The first two passes of `t3` took 107 of the 131 CPU minutes of its detailed routing, so fewer violations shorten only the cheaper tail, unless the second pass leaves none.

The settings of `t3` with the port buffers kept were run through the whole bench as `final`, but that run was stopped in the top's second pass, before its timing and its violation count at the end, so no new setting has been confirmed by the bench. The committed settings are therefore unchanged, and the layer adjustment and the lower die stay measured only by their first passes and by `t3`.

The block spent about 170 s of wall time (4 threads, `base`) in repair on one path, because the block's SDC budget for the feedthrough `marker_seen` leaves it about 131 ps short, which no repair can mend. A budget that the path can meet, checked against the byte's SDC, is another setting to measure.

None of these settings reaches the aim of a flow bench of about 12 minutes on 8 threads. The top's two full passes cost about 50 CPU minutes each on this machine whatever the setting, so a shorter bench needs less to route in the top. Of the top's 17,358 routed cells in the CI run of 1b6d5db, 2,236 are `TIEHIx1` cells, one on the unused set pin of each of its flip-flops (the library's only flip-flop with an asynchronous reset has a set pin too), and about 1,380 are port buffers. Ties shared between neighbouring flip-flops, and port buffers only on the ports that share a driver, are the next settings to measure.

## Layout fault

The fault `dq_block_clock_port` (`tests/cases/faults/dq_block_clock_port.patch`) defines the DQ block's receive clock on `rx_clk[0]`, the name of the byte's first receive clock pin, where the block's own port is `rx_clk`. OpenSTA finds no such port and makes `rx_clk` a virtual clock, so none of the block's receive registers has a clock, and a flow run on it would build no receive clock tree and time none of the receive paths while its slack still looked clean. The bench's check of the block's constraints counts the block's unclocked register pins and unconstrained endpoints (189 and 188 on the synthesized block), prints them, and stops before the layout, so the row `flow_unclocked` fails and the rows of the layout have no figure. The planted run costs the block's synthesis and one OpenSTA run.

## Synthesis alone

`make synth` maps the byte logic, flat, onto the slow ASAP7 library and times the mapped netlist at the slow corner, without the rest of the flow. It runs `tools/synth.py` in `build/synth/`, which it empties first, and it copies `rtl/*.sv` there so that a source edited during the run does not reach it. The script asks the flow for its settings (`make print-NAME` in `$FLOW_HOME` with the top's config), so the Liberty files, the dont_use cells, the ABC script and the tie and buffer cells are the flow's own, except the DQ's timing model, which a flat synthesis does not use. It then runs Yosys and OpenSTA, each on a script that it writes into the run folder and prints, and ends with `cells`, `flip_flops`, `latches`, `area_um2`, `setup_slack_ns` (with its start, end and path group) and the worst recovery check of the asynchronous resets. `make synth SYNTH_HIERARCHICAL=1` keeps each module above the flow's `SYNTH_MINIMUM_KEEP_SIZE` and adds a table of cells for each module.

The recovery slack is kept apart because before placement the core reset drives about 6,000 asynchronous pins through one unbuffered net, which misses by tens of nanoseconds until the flow buffers it. `tests/test_synth.py` checks the parsing of `stat`, of the Liberty groups and of OpenSTA's reports on typed texts, garbled ones included.

## Failures

| What failed | Cause | Fix or state |
|---|---|---|
| The first flat run on the old logic (60,158 cells) missed setup by 1.00 ns after placement | The slip to count path of each DQ went through the bit slip and a 12-bit add in one core cycle | The logic was rebuilt around one evaluation engine, and the count path now runs on the FIFO word through a register stage (logic design notes) |
| A flat run of the rebuilt byte (45,761 cells) took 13 minutes of detailed routing's first pass alone on 6 threads, with 6,100 violations left, and 10 GB of memory | Detailed routing on ASAP7 costs about 2.6 thread-minutes for every thousand cells, and the flat byte repeats the DQ eight times | The DQ is hardened once. The run was stopped in its second pass |
| Pin access took 174 s of global routing (16 CPU minutes) and as long again in detailed routing | 47,535 groups of neighbouring cells to analyse | A site of padding on each side of every cell |
| Post-tree setup missed by 87 ps into `train.latest_spread` | The marker spread of eight DQ was computed and compared in one cycle | The spread is registered and compared a cycle later |
| Recovery at the write lanes missed by 18 ps | `tx_rst` left reset from a `clk_core` register, whose tree is about 200 ps longer than `tx_clk`'s, onto 112 asynchronous pins | `tx_rst` leaves from the last of four `tx_clk` registers, on the same core edge as before, and the lanes drive ones for three of their own cycles after it, which keeps the four cycles of ones after the release |
| `tx_rst` missed setup by 220 ps once it came from `tx_clk` | The SDC still gave it an output delay on `clk_core` | Its output delay is on `tx_clk`, like `tx_data` |
| With ABC's area script and placement without its timing-driven passes, the top missed setup by 287 ps at 1,308 endpoints after the tree, and repair stalled at -98 ps after 920 passes | The area script mapped the engine and the glue onto 27 % fewer cells at the same slack before placement, but onto slower ones | The top keeps the flow's speed script and timing-driven placement. The block's area script gave it more cells than the speed script, so the block keeps the speed script too |
| OpenSTA refused the block's netlist | `input signed` on `scan_offset` | The port is unsigned and the DQ sign-extends it |
| The first macro placement put a block outside the core | A gap of 4.32 um between blocks | 2.16 um |
| `make synth` stopped on a missing `almeye_dq_slow.lib` | The top's config adds the DQ's timing model to the flow's Liberty list, and the script dropped it from its own file check but still passed the whole list to Yosys and OpenSTA | The script takes the timing model out of the list once, before any tool reads it. On the flat netlist the byte's SDC then warns that `dq*/rx_rst` is not found (STA-363), so there the receive reset keeps the lane period's bound; the flat run's setup slack is +0.0557 ns on this tree |
| Without port buffers (`DONT_BUFFER_PORTS = 1`, run `t3` of the run time), OpenSTA found three combinational loops in the routed byte and a worst setup slack of about -3e35 ns, and the bench stopped on the unknown warning | Ports that one register drives shared one net (the eight copies of each bit of `drv_code`), and the routed netlist joined them with `assign` statements that fed three repair buffers from their own outputs | The top keeps its port buffers |
| The fast corner's block view is read as a second library named `almeye_dq` (STA-1140) | The flow writes each corner's timing model under the design's name | A warning only; the sign-off timing reads the block's netlist and parasitics, not its timing model |
