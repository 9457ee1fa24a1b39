# Timing cells: design failures

These notes cover rx_retime, rx_demux2, tx_clkdiv, tx_retime2 and tx_mux4. Each entry gives what failed, the cause and the fix, so that you do not repeat it when you resize or redraw a cell. Every failure was found with benches/serdes_timing.py.

## Three-high clocked inverters in tx_mux4

The first tx_mux4 had one clocked inverter per lane, with the data device and two phase devices in series in each half. Without junction capacitance it settled within a UI. With the junction areas of the device symbols, the shared output node could no longer settle within 62.5 ps at ss. The output delay then ranged from 0 to 62 ps depending on the previous bits, and the UI centres were read wrong.

The fix decodes each lane's window once, with a NOR of the two phases that are low in the window and a NAND of the two that are high. Each branch is then a two-high stack of 4 fins, and the output inverter has 6 fins. The output delay now spreads by 12 ps at ss.

## One-fin clock inverters in the flip-flops

Every flip-flop and latch makes its own inverted and buffered clock. The netlist build puts 1 fF of wire on these nets because their names mark them as clocks. With one-fin inverters the internal clock edges took 40 to 60 ps at ss, so the transmission gates and the keepers overlapped for a long time. The word parity chain in tx_retime2 then stopped following its input, and every lane sent its first bit twice (11 errors in 40 bits at ss).

The clock inverters now have 3 fins. Keep them at that size if you rename the nets so that they get less wire load, because the margin at ss was found with the 1 fF load.

## Slice 2 hold in rx_demux2

The divided clock reaches the capture flip-flops about 45 ps after clk0 rises, and slice 2's retimer (on clk1) changes q[2] about 87 ps after clk0. That left 26 ps of hold at tt, and less when an eye scan moves clk1 earlier. Slice 2 now passes a latch that is open while clk0 is low, like slice 1, so q[2] reaches the capture flip-flops about 145 ps after clk0.

## Word parity sampled too close to clk2g_tx

tx_retime2 learns which half of the word to send by sampling clk2g_tx on a quadrature phase. On ph4 it sampled only 55 ps after clk2g_tx moved, because tx_clkdiv delays clk2g_tx by 60 to 85 ps after ph0. The parity is now sampled on ph6 and passed through a ph2 stage before the selects are made on ph0 and ph4.

## Simulation at ff

At ff the operating point of the static latches does not converge (a NaN appears in the solution). The bench therefore starts every run from zero (uic) with gmin at 1e-15, and the reset brings every divider to a known state. A transmit run at ff also stopped with a collapsed time step at a clk2g_tx edge until the bench's stand-in clock-root inverters got a load capacitor on their outputs.
