* Bench DRAM pad

* Read driver, a 40 ohm Thevenin source that follows data (0 to vddq)
* The high level is the data source's own, so the bench sets it to vddq.
.subckt dram_driver data pad vddq vss
E1 drive vss data vss 1
R1 drive pad 40
C1 pad vss 150f
.ends

* Write termination, 40 ohm to vddq
.subckt dram_load pad vddq vss
R1 vddq pad 40
C1 pad vss 150f
.ends

* High-impedance pad for offset calibration
.subckt dram_idle pad vddq vss
C1 pad vss 150f
.ends
