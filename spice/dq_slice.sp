* dq_slice
.subckt dq_slice dq vref odt_en cal_en tx_en rx_rst tx_rst ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0
+ gray0_5 gray0_4 gray0_3 gray0_2 gray0_1 gray0_0 trim0_5 trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 dac0_5 dac0_4 dac0_3 dac0_2 dac0_1 dac0_0 gray1_5 gray1_4 gray1_3 gray1_2 gray1_1 gray1_0 trim1_5 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0 dac1_5 dac1_4 dac1_3 dac1_2 dac1_1 dac1_0 gray2_5 gray2_4 gray2_3 gray2_2 gray2_1 gray2_0 trim2_5 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 dac2_5 dac2_4 dac2_3 dac2_2 dac2_1 dac2_0 gray3_5 gray3_4 gray3_3 gray3_2 gray3_1 gray3_0 trim3_5 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0 dac3_5 dac3_4 dac3_3 dac3_2 dac3_1 dac3_0
+ drv3 drv2 drv1 drv0 d7 d6 d5 d4 d3 d2 d1 d0 data7 data6 data5 data4 data3 data2 data1 data0
+ clk2g clk2g_tx clk_core vdd_rx vdd_tx vddq_io vss

* pad ESD, split between the rails
cesd_vddq vddq_io dq {cap_scale * 100f}
cesd_vss dq vss {cap_scale * 100f}

* receive and write paths on one pad
xrx dq vref odt_en cal_en rx_rst ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0
+ gray0_5 gray0_4 gray0_3 gray0_2 gray0_1 gray0_0 trim0_5 trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 dac0_5 dac0_4 dac0_3 dac0_2 dac0_1 dac0_0 gray1_5 gray1_4 gray1_3 gray1_2 gray1_1 gray1_0 trim1_5 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0 dac1_5 dac1_4 dac1_3 dac1_2 dac1_1 dac1_0 gray2_5 gray2_4 gray2_3 gray2_2 gray2_1 gray2_0 trim2_5 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 dac2_5 dac2_4 dac2_3 dac2_2 dac2_1 dac2_0 gray3_5 gray3_4 gray3_3 gray3_2 gray3_1 gray3_0 trim3_5 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0 dac3_5 dac3_4 dac3_3 dac3_2 dac3_1 dac3_0
+ data7 data6 data5 data4 data3 data2 data1 data0 clk2g vdd_rx vddq_io vss rx_path
xtx d7 d6 d5 d4 d3 d2 d1 d0 ph0 ph2 ph4 ph6 tx_rst drv3 drv2 drv1 drv0 tx_en dq
+ clk2g_tx vdd_tx vddq_io vss tx_path

* The byte's clk2g_tx and clk_core come from one tx_clkdiv outside the slice. clk_core only crosses
* the slice on its way to the logic, and its stub is counted in the byte's clock tree.
.ends dq_slice
