* tx_path
.subckt tx_path d7 d6 d5 d4 d3 d2 d1 d0 ph0 ph2 ph4 ph6 tx_rst drv3 drv2 drv1 drv0 tx_en dq
+ clk2g_tx vdd_tx vddq_io vss

* 2:1 retiming on the byte's write clock, reset by the core, and 4:1 mux
xret d7 d6 d5 d4 d3 d2 d1 d0 clk2g_tx tx_rst ph0 ph2 ph4 ph6 lane3 lane2 lane1 lane0 vdd_tx vss tx_retime2
xmux lane3 lane2 lane1 lane0 ph0 ph2 ph4 ph6 serial vdd_tx vss tx_mux4

* POD driver
xdrv serial drv3 drv2 drv1 drv0 tx_en dq vdd_tx vddq_io vss pod_driver
.ends tx_path
