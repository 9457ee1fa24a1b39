# Timing cells: design and design failures

These notes cover rx_retime, rx_demux2, tx_clkdiv, tx_retime2 and tx_mux4. The schematics are drawn by tools/draw_timing.py, so change the script and run it again rather than editing a schematic. Each failure entry gives what failed, the cause and the fix, so that you do not repeat it when you resize or redraw a cell. Every failure was found with benches/serdes_timing.py.

## Device count

The lane simulates at a cost set by the number of transistors, so these cells use as few as the timing allows. Every flip-flop runs from a clock that never stops in operation, 4 GHz or 2 GHz, so dynamic storage is refreshed at least every 250 ps.

| Cell | Transistors | Storage |
|---|---|---|
| rx_retime | 44 | four true single-phase (TSPC) flip-flops, each with an output inverter |
| rx_demux2 | 145 | TSPC synchroniser and divider, TSPC hold latches, C2MOS flip-flop and latch on the rising edge of clk2g, TSPC flip-flop on the falling edge |
| tx_clkdiv | 70 | TSPC synchroniser, divider and core clock flip-flop, two-stage Johnson counter on the falling edge of clk2g_tx |
| tx_retime2 | 152 | TSPC flip-flops with a pass-gate select in front of each lane |
| tx_mux4 | 50 | none, unchanged |

A reset applied again in the middle of operation, for 2.1 ns and released between clock edges, brings clk2g, clk2g_tx and clk_core back in step (a separate run at ss and ff). clk_core then rises within 3 ps of clk2g_tx, on the second clock edge after the release is sampled.

A TSPC flip-flop has no local clock inverter. Its output is the inverse of its input and floats while the clock is low, so each output that leaves a cell or drives a pass gate goes through an inverter.

## Receive bit order

The order is unchanged. On each rising edge of clk2g the word is

| data | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| bit | slice 1, cycle j | slice 2, cycle j | slice 3, cycle j | slice 0, cycle j+1 | slice 1, cycle j+1 | slice 2, cycle j+1 | slice 3, cycle j+1 | slice 0, cycle j+2 |

data[0] is the earliest bit. data[0] to data[3] are taken on the rising edge of clk2g and data[4] to data[7] on the falling edge, and every bit moves on the falling edge.

## Write path timing

Times are from W, the ph0 edge on which clk2g_tx rises. tx_clkdiv delays clk2g_tx by 16 to 38 ps after ph0, and the write logic launches d 60 ps after clk2g_tx, so d moves at about W + 80 ps.

| Signal | Taken at | Used at |
|---|---|---|
| word6, clk2g_tx sampled on ph6 | W + 187 ps, 75 ps or more from either clk2g_tx edge | lane 0 and lane 3 selects |
| word4, word6 sampled on ph4 | W + 375 ps | lane 2 select and capture_clk |
| d[0] | lane 0 on ph4 at W + 375 ps | sent from W + 500 ps |
| d[1] | lane 1 on ph6 at W + 437 ps | sent from W + 562 ps |
| d[2] | held2 on ph4 at W + 375 ps, lane 2 on ph0 at W + 500 ps | sent from W + 625 ps |
| d[3] to d[7] | capture_clk, the rising edge of word4, at about W + 420 ps | lanes at W + 562 ps to W + 812 ps |

Each lane flip-flop takes the first half of the word on one edge and the second half 250 ps later. Its select comes from the write clock chain itself (word6, clk2g_tx or word4) and changes 79 ps or more away from the lane's clock edge (a run at ss and ff with the selects saved). The lane outputs move 15 to 39 ps after their phase, so they stay 77 ps or more outside their window in tx_mux4.

## Three-high clocked inverters in tx_mux4

The first tx_mux4 had one clocked inverter per lane, with the data device and two phase devices in series in each half. Without junction capacitance it settled within a UI. With the junction areas of the device symbols, the shared output node could no longer settle within 62.5 ps at ss. The output delay then ranged from 0 to 62 ps depending on the previous bits, and the UI centres were read wrong.

The fix decodes each lane's window once, with a NOR of the two phases that are low in the window and a NAND of the two that are high. Each branch is then a two-high stack of 4 fins, and the output inverter has 6 fins. The output delay now spreads by 12 ps at ss.

## One-fin clock inverters in the flip-flops

The first flip-flops made their own inverted and buffered clocks. The netlist build puts 1 fF of wire on these nets because their names mark them as clocks. With one-fin inverters the internal clock edges took 40 to 60 ps at ss, so the transmission gates and the keepers overlapped for a long time. The word parity chain in tx_retime2 then stopped following its input, and every lane sent its first bit twice (11 errors in 40 bits at ss).

The TSPC flip-flops have no clock inverter. The one inverted clock left, clk2g_b in rx_demux2, has 2 fins for its 28 gates and 1 fF of wire. Keep it at least that strong.

## Slice 2 hold in rx_demux2

The divided clock reaches the capture flip-flops about 45 ps after clk0 rises, and slice 2's retimer (on clk1) changes q[2] about 87 ps after clk0. That left 26 ps of hold at tt, and less when an eye scan moves clk1 earlier. Slice 2 now passes a latch that is open while clk0 is low, like slice 1, so q[2] reaches the capture flip-flops about 145 ps after clk0.

## Word parity sampled too close to clk2g_tx

tx_retime2 learns which half of the word to send by sampling clk2g_tx on a quadrature phase. On ph4 it sampled only 55 ps after clk2g_tx moved, because the first tx_clkdiv delayed clk2g_tx by 60 to 85 ps after ph0. It is sampled on ph6. The present tx_clkdiv is faster, so ph6 now comes 79 ps before clk2g_tx falls at ff (90 ps at ss). Check this spacing again if the load on clk2g_tx grows.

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
