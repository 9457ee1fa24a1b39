# Timing cells: design and design failures

These notes cover rx_retime, rx_demux2, tx_clkdiv, tx_retime2 and tx_mux4. The schematics are drawn in xschem and have no generator. Each carries the reason for each size beside its device or at the head of its group. Each failure entry gives what failed, the cause and the fix, so that you do not repeat it when you resize or redraw a cell. Every failure was found with benches/serdes_timing.py.

## Device count

The lane simulates at a cost set by the number of transistors, so these cells use as few as the timing allows. Every flip-flop runs from a clock that never stops in operation, 4 GHz or 2 GHz, so dynamic storage is refreshed at least every 250 ps.

| Cell | Transistors | Storage |
|---|---|---|
| rx_retime | 50 | four true single-phase (TSPC) flip-flops, each with an output inverter, and dummy clock loads on clk[1] to clk[3] |
| rx_demux2 | 149 | TSPC synchroniser and divider, TSPC hold latches, C2MOS flip-flop and latch on the rising edge of the capture clock, TSPC flip-flop on the falling edge, clk2g port buffer |
| tx_clkdiv | 78 | TSPC synchroniser, divider and core clock flip-flop, two-stage Johnson counter on the falling edge of clk2g_tx, three-stage drivers of the byte's clock trees |
| tx_retime2 | 169 | TSPC flip-flops with a pass-gate select in front of each lane, lane flip-flops reset by rst |
| tx_mux4 | 50 | none, unchanged |

A reset applied again in the middle of operation, for 2.1 ns and released between clock edges, brought clk2g, clk2g_tx and clk_core back in step (a separate run at ss and ff, made before the capture clock and the tree drivers below were added, and not repeated since). clk_core then rises within 3 ps of clk2g_tx, on the second clock edge after the release is sampled.

A TSPC flip-flop has no local clock inverter. Its output is the inverse of its input and floats while the clock is low, so each output that leaves a cell or drives a pass gate goes through an inverter.

## Capture clock and clk2g port

The capture flip-flops and latches of rx_demux2 run on clk_capture and clk2g_b, two inverters after the divider, which nothing outside the cell loads. The clk2g port has a branch of its own from the divider, 3 and 12 fins, sized for the receive logic's clock root (a BUFx12f input of 2.44 fF and about 5 fF of route, or 10 fF with the route doubled), and rises with clk_capture. The logic's load on clk2g therefore never moves the capture edge. The timing bench loads clk2g with that root and route.

## One write clock divider for the byte

tx_clkdiv sits outside dq_slice, one for the byte, on the byte's ph0 and the outside reset of the PHY. Its clk2g_tx and clk_core reach the eight slices and the core's clock root on balanced trees, estimated in the benches as 20 fF of route, 1 fF of stub for each slice and 0.4 fF for each tx_retime2 clock pin, and for clk_core the 2.44 fF of a BUFx12f root. Three inverters of 3, 8 and 24 fins drive each tree, and clk_core rises within 2 ps of clk2g_tx (bench `timing` at tt, ss and ff). The core's tx_rst reaches only the lane flip-flops of tx_retime2. It comes from the core with the timing of the write data and holds every lane high, so the pin idles high while it is asserted.

Two write slices on phases 10 ps apart, with the outside reset released between their ph0 edges, send the same words 10 ps apart (figure byte_write_skew_ps, 10 ps at tt, ss and ff, both slices without bit errors).

## Receive bit order

The order is unchanged. On each rising edge of clk2g the word is

| data | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| bit | slice 1, cycle j | slice 2, cycle j | slice 3, cycle j | slice 0, cycle j+1 | slice 1, cycle j+1 | slice 2, cycle j+1 | slice 3, cycle j+1 | slice 0, cycle j+2 |

data[0] is the earliest bit. data[0] to data[3] are taken on the rising edge of clk2g and data[4] to data[7] on the falling edge, and every bit moves on the falling edge.

## Write path timing

Times are from W, the ph0 edge on which clk2g_tx rises. Loaded by the byte's tree, tx_clkdiv delays clk2g_tx by 34 ps after ph0 at ff, 48 ps at tt and 70 ps at ss (bench `timing`), and the write logic launches d 60 ps after clk2g_tx, so d moves at about W + 95 to W + 130 ps. With doubled wire loads clk2g_tx comes 105 ps after ph0 at ss.

| Signal | Taken at | Used at |
|---|---|---|
| word6, clk2g_tx sampled on ph6 | W + 187 ps, 97 ps or more from either clk2g_tx edge | lane 0 and lane 3 selects |
| word2, word6 sampled on ph2 | W + 312 ps | lane 1 select and capture_clk |
| word4, word6 sampled on ph4 | W + 375 ps | lane 2 select |
| d[0] | lane 0 on ph4 at W + 375 ps | sent from W + 500 ps |
| d[1] | lane 1 on ph6 at W + 437 ps | sent from W + 562 ps |
| d[2] | held2 on ph4 at W + 375 ps, lane 2 on ph0 at W + 500 ps | sent from W + 625 ps |
| d[3] to d[7] | capture_clk, the rising edge of word2, at W + 343 ps at ff to W + 373 ps at ss, and W + 397 ps at ss with doubled loads | lanes at W + 562 ps to W + 812 ps |

Each lane flip-flop takes the first half of the word on one edge and the second half 250 ps later. Its select is word6, word2 or word4, each taken on a phase that the lane's own clock does not share. In copies of the transmit decks of bench `timing` with the selects saved, every select changed 71 ps or more away from its lane's clock edges at tt, ss and ff, with nominal and with doubled wire loads. The lane outputs stay 77 ps or more outside their window in tx_mux4 with nominal loads, and 64 ps or more with doubled loads (serializer window margin).

## Three-high clocked inverters in tx_mux4

The first tx_mux4 had one clocked inverter per lane, with the data device and two phase devices in series in each half. Without junction capacitance it settled within a UI. With the junction areas of the device symbols, the shared output node could no longer settle within 62.5 ps at ss. The output delay then ranged from 0 to 62 ps depending on the previous bits, and the UI centres were read wrong.

The fix decodes each lane's window once, with a NOR of the two phases that are low in the window and a NAND of the two that are high. Each branch is then a two-high stack of 4 fins, and the output inverter has 6 fins. The output delay now spreads by 12 ps at ss.

## One-fin clock inverters in the flip-flops

The first flip-flops made their own inverted and buffered clocks. The netlist build puts 1 fF of wire on these nets because their names mark them as clocks. With one-fin inverters the internal clock edges took 40 to 60 ps at ss, so the transmission gates and the keepers overlapped for a long time. The word parity chain in tx_retime2 then stopped following its input, and every lane sent its first bit twice (11 errors in 40 bits at ss).

The TSPC flip-flops have no clock inverter. The one inverted clock left, clk2g_b in rx_demux2, has 2 fins for its 14 capture gates, the 4-fin clk_capture inverter and 1 fF of wire. Keep it at least that strong.

## Slice 2 hold in rx_demux2

The divided clock reaches the capture flip-flops about 45 ps after clk0 rises, and slice 2's retimer (on clk1) changes q[2] about 87 ps after clk0. That left 26 ps of hold at tt, and less when an eye scan moves clk1 earlier. Slice 2 now passes a latch that is open while clk0 is low, like slice 1, so q[2] reaches the capture flip-flops about 145 ps after clk0.

## Word parity sampled too close to clk2g_tx

tx_retime2 learns which half of the word to send by sampling clk2g_tx on a quadrature phase. On ph4 it sampled only 55 ps after clk2g_tx moved, because the first tx_clkdiv delayed clk2g_tx by 60 to 85 ps after ph0. It is sampled on ph6. With the byte's tree on clk2g_tx, ph6 comes 97 ps before clk2g_tx falls at ff, 111 ps at tt and 133 ps at ss, and at least 117 ps after it rises. Check this spacing again if the tree changes.

## Reset in the precharged stage of a TSPC divider

The first TSPC divider in rx_demux2 took its reset as an extra pull-down on the precharged second stage. That stage listens for the whole high phase of the clock, not only at the edge. The synchroniser drops reset_sync about 15 ps after the clock edge, before the stage had discharged, so the divider toggled one edge early and clk2g first rose at 1024 ps instead of 1274 ps.

The reset now enters the first stage together with the data (a NOR in rx_demux2, a NAND with reset_sync_b in tx_clkdiv). There it is sampled like the data and has the data's hold time.

## Johnson counter preset released too early

The divide-by-four in tx_clkdiv runs on clk2g_tx, which stands still during reset, so its two stages are preset rather than reset on an edge. They were first preset by the output of the first synchroniser stage. That signal ends one ph0 edge before reset_sync, and with the bench's short reset clk2g_tx fell once more after the preset had ended. The counter advanced and clk_core came high for 500 ps instead of 1 ns in its first cycle at ss and ff.

The preset now comes from reset_sync_b, so it ends together with the reset of the divide-by-two, after clk2g_tx has fallen for the last time.

## Lane 2 sampling the write data directly

The first reduced tx_retime2 let lane 2 take d[2] from the input on ph0, as the earlier design did. The faster tx_clkdiv moves d 40 ps earlier, so ph0 came only 80 ps before d moved again (73 ps of hold margin at tt). d[2] is now captured on ph4, in the middle of its valid time, and lane 2 takes it from there 125 ps later.

## Setup of the retiming flip-flop

With one fin in its first stage, the TSPC retiming flip-flop needed 17.5 ps of setup at ss against 2.5 ps for the static flip-flop it replaced. Two fins bring it to 12.5 ps at every corner. The retime setup margins are therefore 5 to 10 ps smaller than with the static flip-flop, still more than 60 ps with a 31 ps eye-scan shift.

## Simulation at ff

At ff the operating point of the static latches did not converge (a NaN appeared in the solution). The bench therefore starts every run from zero (uic) with gmin at 1e-15, and the reset brings every divider to a known state. A transmit run at ff also stopped with a collapsed time step at a clk2g_tx edge until the bench's stand-in clock-root inverters got a load capacitor on their outputs.

## Slice 0 between a scanned clk0 and a scanned clk3

Slice 0 is launched on clk0, retimed on clk3 and captured on clk0 divided by two, so a move of clk0 and an opposite move of clk3 both come off its demux setup. The first timing bench with moved clocks moved clk0 31 ps early and clk3 31 ps late together. At tt slice 0 then had 7.5 ps of demux setup after the flip-flop's own setup, and one bit came out wrong. The eye scan moves one slice at a time by at most 8 codes, and a trim moves a clock by less than 10 ps, so the bench now moves one of the two clocks by 31 ps and the other by 10 ps the other way, in four runs. The worst demux setup is then 28.5 ps at tt, 38.6 ps at ss and 27.5 ps at ff (clk0 early), and the worst hold 32.6 ps at ss (clk0 late), with no bit error at any of the three corners (bench `timing`, after the flip-flop's own setup and hold). The circuit was not changed. Do not let the logic scan clk0 and clk3 at the same time.

## Demux hold with doubled wire loads

With every wire load doubled (`WIRE_SCALE=2`), the demux hold margin at ss fell from 32.6 ps to 4.3 ps. The worst input was q[3] in the run with clk0 31 ps late and clk3 10 ps early. Slices 1 and 2 pass hold latches that open when clk0 falls, so their inputs move with clk0. q[3] comes from the retimer on clk2 and does not, so a late clk0 takes its hold directly. The bench measures every demux input against the clk2g port.

A copy of that receive deck with the divider and capture nodes saved gave these times after the clk0 edge at ss. The capture clock came 23 ps later with doubled loads, and clk2g 32 ps later, 17 ps behind clk_capture, because the port branch drives the logic's route, which doubles to 10 fF. q[3] after the retime edge and q1_held after its hold latch moved by only 2 to 8 ps.

| Rising edge or change, ps after clk0 | Nominal loads | Doubled loads | Doubled loads, port branch of 3 and 12 fins |
|---|---|---|---|
| clk_capture | 63.4 | 86.2 | 87.5 |
| clk2g | 70.9 | 103.1 | 86.0 |
| q[3], first change | 111.0 | 114.9 | 114.9 |
| q1_held, first change | 153.8 | 162.0 | 162.0 |

The port branch (clk_port_b and clk2g) now has 3 and 12 fins instead of 2 and 8, so clk2g rises with clk_capture again, within 2.7 ps with nominal loads and 1.5 ps with doubled loads. The capture clock comes 1.3 ps later from the larger load on `half`. Against clk_capture, q[3] keeps 27 ps before the flip-flop's own hold at ss with doubled loads.

The margins below come after the flip-flop's own setup and hold, from `SIGNOFF_DIR=<folder> python3 benches/serdes_timing.py tt ss ff` with and without `WIRE_SCALE=2`, schematic. The retime margins, the serializer window and the bit errors of the receive path did not change. At ss with doubled loads the transmit path had 4 bit errors before and after the change.

| Figure, ps | Wire loads | Before, tt | Before, ss | Before, ff | After, tt | After, ss | After, ff |
|---|---|---|---|---|---|---|---|
| Demux hold | nominal | 50.93 | 32.56 | 62.16 | 56.34 | 41.55 | 65.38 |
| Demux setup | nominal | 28.49 | 38.57 | 27.48 | 23.34 | 29.72 | 24.53 |
| Demux hold | doubled | 33.85 | 4.30 | 52.11 | 44.14 | 21.41 | 58.20 |
| Demux setup | doubled | 40.08 | 52.98 | 29.07 | 30.00 | 35.88 | 23.26 |

The earlier port clock takes the same amount off the demux setup, which stays above 23 ps. With nominal loads clk2g now comes 43.8, 62.2 and 31.8 ps after clk0 at tt, ss and ff, against 49.2, 71.2 and 35.0 ps before, and the demux draws 34.1, 33.1 and 36.0 uW, 0.9 to 1.3 uW more. The planted fault that feeds slice 1 to the capture flip-flops ahead of its latch still applies to the new schematic and gave 27 bit errors at each of tt, ss and ff.

## Write serializer with doubled wire loads

With every wire load doubled (`WIRE_SCALE=2`), the write path failed at ss. Bench `timing` counted 4 wrong bits in 80, two in each slice, and the lane wrote 25 errors in 130 bits. The serializer window margin was still 30 ps, and the lanes of tx_retime2 already held the wrong bits, so tx_mux4 was not the cause. With nominal loads every corner passed.

A copy of the transmit deck with the nodes of tx_retime2 saved showed two late paths. clk2g_tx came 105 ps after ph0 instead of 70 ps, and the doubled wire on each internal node slowed every one-fin stage of the cell.

Lane 1 took d[1] or held5 through pass gates on clk2g_tx and clk2g_tx_b. clk2g_tx_b came from a one-fin inverter, whose output the netlist loads with 1 fF of clock wire, 2 fF when doubled. It rose 61 ps after clk2g_tx fell, and until then its PMOS pass gate held lane1_d at held5 against d[1]. lane1_d moved only 6.7 ps before ph6, so lane 1 kept held5 in place of d[1].

capture_clk followed word4, taken on ph4, and rose 459 ps after W. held3 changed 61 ps later and lane3_d 10 ps after that, 32.6 ps before ph2. The first stage of the lane 3 flip-flop, a stack of three one-fin PMOS, reached only 0.52 V before ph2 rose, and lane 3 sent the previous bit.

A TSPC flip-flop now samples word6 on ph2, 125 ps after ph6, into word2. capture_clk follows word2 instead of word4, about 62 ps earlier, and word2 and its inverse select lane 1 in place of clk2g_tx and clk2g_tx_b. The clk2g_tx_b inverter is gone, so tx_retime2 has 169 transistors instead of 160, and its clk2g_tx pin drives 2 fins instead of 6. The benches still count 0.4 fF for each pin. Each lane select now comes from a flip-flop on a phase other than the lane's own, and word2 changes 91 ps or more away from the ph6 edges.

The same copy of the deck gave these times at ss with doubled loads, the worst over five words.

| Time, ps | Before | After |
|---|---|---|
| clk2g_tx after W | 105.0 | 104.9 |
| capture_clk after W | 459.4 | 396.6 |
| lane1_d settled before ph6 | 6.7 | 65.3 |
| lane3_d settled before ph2 | 32.6 | 63.9 |

The earlier capture_clk brings held7 closer to the ph2 edge that still takes the previous held7. At ff with nominal loads it now changes 51 ps after that edge, against 114 ps before, which is still far beyond the flip-flop's own hold.

The figures below come from `CORNER=<corner> SIGNOFF_DIR=<folder> python3 benches/serdes_timing.py <corner>`, with and without `WIRE_SCALE=2`, schematic. The capture margins come after the retiming flip-flop's setup and hold, as the bench gives them. The receive figures did not change, and tx_retime2 draws 1.4 to 2.4 uW more.

| Figure | Wire loads | Before, tt | Before, ss | Before, ff | After, tt | After, ss | After, ff |
|---|---|---|---|---|---|---|---|
| Write bit errors in 80 | nominal | 0 | 0 | 0 | 0 | 0 | 0 |
| Write bit errors in 80 | doubled | 0 | 4 | 0 | 0 | 0 | 0 |
| Serializer window margin, ps | nominal | 82.12 | 86.46 | 77.58 | 82.17 | 86.47 | 77.65 |
| Serializer window margin, ps | doubled | 86.95 | 30.01 | 80.42 | 87.01 | 63.99 | 80.49 |
| Capture setup, ps | nominal | 255.0 | 233.1 | 273.7 | 234.5 | 231.0 | 241.1 |
| Capture setup, ps | doubled | 234.1 | 192.3 | 256.5 | 227.3 | 192.5 | 232.3 |
| Capture hold, ps | nominal | 172.4 | 176.0 | 170.7 | 214.9 | 236.7 | 201.2 |
| Capture hold, ps | doubled | 179.7 | 188.6 | 174.6 | 235.8 | 250.9 | 213.4 |

The lane, from `CORNER=<corner> MODEL_JOBS=2 SIGNOFF_DIR=<folder> python3 benches/lane.py` with the same loads, gave these write figures. The devices of tx_retime2 after the word4 flip-flop were renumbered, so their mismatch draws in the lane differ from the earlier ones.

| Corner and wire loads | Before | After |
|---|---|---|
| ss, doubled | 25 errors in 130 bits, eye closed (-164.0 mV, 0 UI) | 0 errors in 130 bits, 114.9 mV, 0.668 UI |
| tt, nominal | 0 errors in 130 bits, 133.7 mV, 0.768 UI | 0 errors in 130 bits, 133.7 mV, 0.768 UI |
