* rx_slice
.subckt rx_slice inp inn ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0
+ gray5 gray4 gray3 gray2 gray1 gray0 trim5 trim4 trim3 trim2 trim1 trim0
+ dac5 dac4 dac3 dac2 dac1 dac0 clk q qb vdd_rx vss

* sampling clock
xpi ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 gray5 gray4 gray3 gray2 gray1 gray0 clkpi vdd_rx vss pi
xbuf clkpi trim5 trim4 trim3 trim2 trim1 trim0 clk vdd_rx vss clkbuf_trim

* slicer and its offset trim
xsa inp inn clk xp xn q qb vdd_rx vss strongarm
xdac xp xn dac5 dac4 dac3 dac2 dac1 dac0 vdd_rx vss offset_dac
.ends rx_slice
