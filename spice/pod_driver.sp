* POD write driver

.subckt pod_driver d drv_code[3] drv_code[2] drv_code[1] drv_code[0] tx_en dq vdd vddq vss

* input stage on vdd
Nin1p d1 d vdd vdd pmos_lvt l=20n nfin=4 asej={ 4 * 9.18e-16 } adej={ 4 * 9.18e-16 } psej={ 2 * ( 4 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 4 * 27e-9 + 34e-9 ) } $ 7 fins of load on the mux
Nin1n d1 d vss vss nmos_lvt l=20n nfin=3 asej={ 3 * 9.18e-16 } adej={ 3 * 9.18e-16 } psej={ 2 * ( 3 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 3 * 27e-9 + 34e-9 ) }

* Run the pre-driver from here on vddq, so that the leg gates swing to the rail that the legs switch.
Nin2p d2 d1 vddq vddq pmos_lvt l=20n nfin=10 asej={ 10 * 9.18e-16 } adej={ 10 * 9.18e-16 } psej={ 2 * ( 10 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 10 * 27e-9 + 34e-9 ) }
Nin2n d2 d1 vss vss nmos_lvt l=20n nfin=8 asej={ 8 * 9.18e-16 } adej={ 8 * 9.18e-16 } psej={ 2 * ( 8 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 8 * 27e-9 + 34e-9 ) }
Nin3p d3 d2 vddq vddq pmos_lvt l=20n nfin=28 asej={ 28 * 9.18e-16 } adej={ 28 * 9.18e-16 } psej={ 2 * ( 28 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 28 * 27e-9 + 34e-9 ) }
Nin3n d3 d2 vss vss nmos_lvt l=20n nfin=22 asej={ 22 * 9.18e-16 } adej={ 22 * 9.18e-16 } psej={ 2 * ( 22 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 22 * 27e-9 + 34e-9 ) }
Nin4p dleg d3 vddq vddq pmos_lvt l=20n nfin=76 asej={ 76 * 9.18e-16 } adej={ 76 * 9.18e-16 } psej={ 2 * ( 76 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 76 * 27e-9 + 34e-9 ) } $ 600 fins of group gates, about 36 fF
Nin4n dleg d3 vss vss nmos_lvt l=20n nfin=60 asej={ 60 * 9.18e-16 } adej={ 60 * 9.18e-16 } psej={ 2 * ( 60 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 60 * 27e-9 + 34e-9 ) }

* group enables on vdd, static
Nen0a en0b drv_code[0] vdd vdd pmos_lvt l=20n nfin=2 asej={ 2 * 9.18e-16 } adej={ 2 * 9.18e-16 } psej={ 2 * ( 2 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 2 * 27e-9 + 34e-9 ) }
Nen0b en0b tx_en vdd vdd pmos_lvt l=20n nfin=2 asej={ 2 * 9.18e-16 } adej={ 2 * 9.18e-16 } psej={ 2 * ( 2 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 2 * 27e-9 + 34e-9 ) }
Nen0c en0b drv_code[0] en0x vss nmos_lvt l=20n nfin=2 asej={ 2 * 9.18e-16 } adej={ 2 * 9.18e-16 } psej={ 2 * ( 2 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 2 * 27e-9 + 34e-9 ) }
Nen0d en0x tx_en vss vss nmos_lvt l=20n nfin=2 asej={ 2 * 9.18e-16 } adej={ 2 * 9.18e-16 } psej={ 2 * ( 2 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 2 * 27e-9 + 34e-9 ) }
Nen0e en0 en0b vdd vdd pmos_lvt l=20n nfin=2 asej={ 2 * 9.18e-16 } adej={ 2 * 9.18e-16 } psej={ 2 * ( 2 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 2 * 27e-9 + 34e-9 ) }
Nen0f en0 en0b vss vss nmos_lvt l=20n nfin=2 asej={ 2 * 9.18e-16 } adej={ 2 * 9.18e-16 } psej={ 2 * ( 2 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 2 * 27e-9 + 34e-9 ) }

Nen1a en1b drv_code[1] vdd vdd pmos_lvt l=20n nfin=2 asej={ 2 * 9.18e-16 } adej={ 2 * 9.18e-16 } psej={ 2 * ( 2 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 2 * 27e-9 + 34e-9 ) }
Nen1b en1b tx_en vdd vdd pmos_lvt l=20n nfin=2 asej={ 2 * 9.18e-16 } adej={ 2 * 9.18e-16 } psej={ 2 * ( 2 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 2 * 27e-9 + 34e-9 ) }
Nen1c en1b drv_code[1] en1x vss nmos_lvt l=20n nfin=2 asej={ 2 * 9.18e-16 } adej={ 2 * 9.18e-16 } psej={ 2 * ( 2 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 2 * 27e-9 + 34e-9 ) }
Nen1d en1x tx_en vss vss nmos_lvt l=20n nfin=2 asej={ 2 * 9.18e-16 } adej={ 2 * 9.18e-16 } psej={ 2 * ( 2 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 2 * 27e-9 + 34e-9 ) }
Nen1e en1 en1b vdd vdd pmos_lvt l=20n nfin=2 asej={ 2 * 9.18e-16 } adej={ 2 * 9.18e-16 } psej={ 2 * ( 2 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 2 * 27e-9 + 34e-9 ) }
Nen1f en1 en1b vss vss nmos_lvt l=20n nfin=2 asej={ 2 * 9.18e-16 } adej={ 2 * 9.18e-16 } psej={ 2 * ( 2 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 2 * 27e-9 + 34e-9 ) }

Nen2a en2b drv_code[2] vdd vdd pmos_lvt l=20n nfin=2 asej={ 2 * 9.18e-16 } adej={ 2 * 9.18e-16 } psej={ 2 * ( 2 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 2 * 27e-9 + 34e-9 ) }
Nen2b en2b tx_en vdd vdd pmos_lvt l=20n nfin=2 asej={ 2 * 9.18e-16 } adej={ 2 * 9.18e-16 } psej={ 2 * ( 2 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 2 * 27e-9 + 34e-9 ) }
Nen2c en2b drv_code[2] en2x vss nmos_lvt l=20n nfin=2 asej={ 2 * 9.18e-16 } adej={ 2 * 9.18e-16 } psej={ 2 * ( 2 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 2 * 27e-9 + 34e-9 ) }
Nen2d en2x tx_en vss vss nmos_lvt l=20n nfin=2 asej={ 2 * 9.18e-16 } adej={ 2 * 9.18e-16 } psej={ 2 * ( 2 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 2 * 27e-9 + 34e-9 ) }
Nen2e en2 en2b vdd vdd pmos_lvt l=20n nfin=2 asej={ 2 * 9.18e-16 } adej={ 2 * 9.18e-16 } psej={ 2 * ( 2 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 2 * 27e-9 + 34e-9 ) }
Nen2f en2 en2b vss vss nmos_lvt l=20n nfin=2 asej={ 2 * 9.18e-16 } adej={ 2 * 9.18e-16 } psej={ 2 * ( 2 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 2 * 27e-9 + 34e-9 ) }

Nen3a en3b drv_code[3] vdd vdd pmos_lvt l=20n nfin=2 asej={ 2 * 9.18e-16 } adej={ 2 * 9.18e-16 } psej={ 2 * ( 2 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 2 * 27e-9 + 34e-9 ) }
Nen3b en3b tx_en vdd vdd pmos_lvt l=20n nfin=2 asej={ 2 * 9.18e-16 } adej={ 2 * 9.18e-16 } psej={ 2 * ( 2 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 2 * 27e-9 + 34e-9 ) }
Nen3c en3b drv_code[3] en3x vss nmos_lvt l=20n nfin=2 asej={ 2 * 9.18e-16 } adej={ 2 * 9.18e-16 } psej={ 2 * ( 2 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 2 * 27e-9 + 34e-9 ) }
Nen3d en3x tx_en vss vss nmos_lvt l=20n nfin=2 asej={ 2 * 9.18e-16 } adej={ 2 * 9.18e-16 } psej={ 2 * ( 2 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 2 * 27e-9 + 34e-9 ) }
Nen3e en3 en3b vdd vdd pmos_lvt l=20n nfin=2 asej={ 2 * 9.18e-16 } adej={ 2 * 9.18e-16 } psej={ 2 * ( 2 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 2 * 27e-9 + 34e-9 ) }
Nen3f en3 en3b vss vss nmos_lvt l=20n nfin=2 asej={ 2 * 9.18e-16 } adej={ 2 * 9.18e-16 } psej={ 2 * ( 2 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 2 * 27e-9 + 34e-9 ) }

* group gates on vddq
* Each group has one NAND for its pull-up gates and one NOR for its pull-down gates, sized per leg
* as 12 and 10 fins (NAND) and 14 and 4 fins (NOR), so every group switches its legs alike.
Nup0a pu_b0 dleg vddq vddq pmos_lvt l=20n nfin=12 asej={ 12 * 9.18e-16 } adej={ 12 * 9.18e-16 } psej={ 2 * ( 12 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 12 * 27e-9 + 34e-9 ) } $ 1 leg
Nup0b pu_b0 en0 vddq vddq pmos_lvt l=20n nfin=2 asej={ 2 * 9.18e-16 } adej={ 2 * 9.18e-16 } psej={ 2 * ( 2 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 2 * 27e-9 + 34e-9 ) } $ en is static
Nup0c pu_b0 dleg stack_up0 vss nmos_lvt l=20n nfin=10 asej={ 10 * 9.18e-16 } adej={ 10 * 9.18e-16 } psej={ 2 * ( 10 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 10 * 27e-9 + 34e-9 ) }
Nup0d stack_up0 en0 vss vss nmos_lvt l=20n nfin=10 asej={ 10 * 9.18e-16 } adej={ 10 * 9.18e-16 } psej={ 2 * ( 10 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 10 * 27e-9 + 34e-9 ) }
Ndn0a stack_down0 en0b vddq vddq pmos_lvt l=20n nfin=14 asej={ 14 * 9.18e-16 } adej={ 14 * 9.18e-16 } psej={ 2 * ( 14 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 14 * 27e-9 + 34e-9 ) }
Ndn0b pd0 dleg stack_down0 vddq pmos_lvt l=20n nfin=14 asej={ 14 * 9.18e-16 } adej={ 14 * 9.18e-16 } psej={ 2 * ( 14 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 14 * 27e-9 + 34e-9 ) }
Ndn0c pd0 dleg vss vss nmos_lvt l=20n nfin=4 asej={ 4 * 9.18e-16 } adej={ 4 * 9.18e-16 } psej={ 2 * ( 4 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 4 * 27e-9 + 34e-9 ) }
Ndn0d pd0 en0b vss vss nmos_lvt l=20n nfin=2 asej={ 2 * 9.18e-16 } adej={ 2 * 9.18e-16 } psej={ 2 * ( 2 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 2 * 27e-9 + 34e-9 ) } $ en is static

Nup1a pu_b1 dleg vddq vddq pmos_lvt l=20n nfin=24 asej={ 24 * 9.18e-16 } adej={ 24 * 9.18e-16 } psej={ 2 * ( 24 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 24 * 27e-9 + 34e-9 ) } $ 2 legs
Nup1b pu_b1 en1 vddq vddq pmos_lvt l=20n nfin=2 asej={ 2 * 9.18e-16 } adej={ 2 * 9.18e-16 } psej={ 2 * ( 2 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 2 * 27e-9 + 34e-9 ) } $ en is static
Nup1c pu_b1 dleg stack_up1 vss nmos_lvt l=20n nfin=20 asej={ 20 * 9.18e-16 } adej={ 20 * 9.18e-16 } psej={ 2 * ( 20 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 20 * 27e-9 + 34e-9 ) }
Nup1d stack_up1 en1 vss vss nmos_lvt l=20n nfin=20 asej={ 20 * 9.18e-16 } adej={ 20 * 9.18e-16 } psej={ 2 * ( 20 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 20 * 27e-9 + 34e-9 ) }
Ndn1a stack_down1 en1b vddq vddq pmos_lvt l=20n nfin=28 asej={ 28 * 9.18e-16 } adej={ 28 * 9.18e-16 } psej={ 2 * ( 28 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 28 * 27e-9 + 34e-9 ) }
Ndn1b pd1 dleg stack_down1 vddq pmos_lvt l=20n nfin=28 asej={ 28 * 9.18e-16 } adej={ 28 * 9.18e-16 } psej={ 2 * ( 28 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 28 * 27e-9 + 34e-9 ) }
Ndn1c pd1 dleg vss vss nmos_lvt l=20n nfin=8 asej={ 8 * 9.18e-16 } adej={ 8 * 9.18e-16 } psej={ 2 * ( 8 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 8 * 27e-9 + 34e-9 ) }
Ndn1d pd1 en1b vss vss nmos_lvt l=20n nfin=2 asej={ 2 * 9.18e-16 } adej={ 2 * 9.18e-16 } psej={ 2 * ( 2 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 2 * 27e-9 + 34e-9 ) } $ en is static

Nup2a pu_b2 dleg vddq vddq pmos_lvt l=20n nfin=48 asej={ 48 * 9.18e-16 } adej={ 48 * 9.18e-16 } psej={ 2 * ( 48 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 48 * 27e-9 + 34e-9 ) } $ 4 legs
Nup2b pu_b2 en2 vddq vddq pmos_lvt l=20n nfin=2 asej={ 2 * 9.18e-16 } adej={ 2 * 9.18e-16 } psej={ 2 * ( 2 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 2 * 27e-9 + 34e-9 ) } $ en is static
Nup2c pu_b2 dleg stack_up2 vss nmos_lvt l=20n nfin=40 asej={ 40 * 9.18e-16 } adej={ 40 * 9.18e-16 } psej={ 2 * ( 40 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 40 * 27e-9 + 34e-9 ) }
Nup2d stack_up2 en2 vss vss nmos_lvt l=20n nfin=40 asej={ 40 * 9.18e-16 } adej={ 40 * 9.18e-16 } psej={ 2 * ( 40 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 40 * 27e-9 + 34e-9 ) }
Ndn2a stack_down2 en2b vddq vddq pmos_lvt l=20n nfin=56 asej={ 56 * 9.18e-16 } adej={ 56 * 9.18e-16 } psej={ 2 * ( 56 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 56 * 27e-9 + 34e-9 ) }
Ndn2b pd2 dleg stack_down2 vddq pmos_lvt l=20n nfin=56 asej={ 56 * 9.18e-16 } adej={ 56 * 9.18e-16 } psej={ 2 * ( 56 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 56 * 27e-9 + 34e-9 ) }
Ndn2c pd2 dleg vss vss nmos_lvt l=20n nfin=16 asej={ 16 * 9.18e-16 } adej={ 16 * 9.18e-16 } psej={ 2 * ( 16 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 16 * 27e-9 + 34e-9 ) }
Ndn2d pd2 en2b vss vss nmos_lvt l=20n nfin=2 asej={ 2 * 9.18e-16 } adej={ 2 * 9.18e-16 } psej={ 2 * ( 2 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 2 * 27e-9 + 34e-9 ) } $ en is static

Nup3a pu_b3 dleg vddq vddq pmos_lvt l=20n nfin=96 asej={ 96 * 9.18e-16 } adej={ 96 * 9.18e-16 } psej={ 2 * ( 96 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 96 * 27e-9 + 34e-9 ) } $ 8 legs
Nup3b pu_b3 en3 vddq vddq pmos_lvt l=20n nfin=2 asej={ 2 * 9.18e-16 } adej={ 2 * 9.18e-16 } psej={ 2 * ( 2 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 2 * 27e-9 + 34e-9 ) } $ en is static
Nup3c pu_b3 dleg stack_up3 vss nmos_lvt l=20n nfin=80 asej={ 80 * 9.18e-16 } adej={ 80 * 9.18e-16 } psej={ 2 * ( 80 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 80 * 27e-9 + 34e-9 ) }
Nup3d stack_up3 en3 vss vss nmos_lvt l=20n nfin=80 asej={ 80 * 9.18e-16 } adej={ 80 * 9.18e-16 } psej={ 2 * ( 80 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 80 * 27e-9 + 34e-9 ) }
Ndn3a stack_down3 en3b vddq vddq pmos_lvt l=20n nfin=112 asej={ 112 * 9.18e-16 } adej={ 112 * 9.18e-16 } psej={ 2 * ( 112 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 112 * 27e-9 + 34e-9 ) }
Ndn3b pd3 dleg stack_down3 vddq pmos_lvt l=20n nfin=112 asej={ 112 * 9.18e-16 } adej={ 112 * 9.18e-16 } psej={ 2 * ( 112 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 112 * 27e-9 + 34e-9 ) }
Ndn3c pd3 dleg vss vss nmos_lvt l=20n nfin=32 asej={ 32 * 9.18e-16 } adej={ 32 * 9.18e-16 } psej={ 2 * ( 32 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 32 * 27e-9 + 34e-9 ) }
Ndn3d pd3 en3b vss vss nmos_lvt l=20n nfin=2 asej={ 2 * 9.18e-16 } adej={ 2 * 9.18e-16 } psej={ 2 * ( 2 * 27e-9 + 34e-9 ) } pdej={ 2 * ( 2 * 27e-9 + 34e-9 ) } $ en is static

* legs in binary groups
Xleg0_0 pu_b0 pd0 dq vddq vss pod_leg

Xleg1_0 pu_b1 pd1 dq vddq vss pod_leg
Xleg1_1 pu_b1 pd1 dq vddq vss pod_leg

Xleg2_0 pu_b2 pd2 dq vddq vss pod_leg
Xleg2_1 pu_b2 pd2 dq vddq vss pod_leg
Xleg2_2 pu_b2 pd2 dq vddq vss pod_leg
Xleg2_3 pu_b2 pd2 dq vddq vss pod_leg

Xleg3_0 pu_b3 pd3 dq vddq vss pod_leg
Xleg3_1 pu_b3 pd3 dq vddq vss pod_leg
Xleg3_2 pu_b3 pd3 dq vddq vss pod_leg
Xleg3_3 pu_b3 pd3 dq vddq vss pod_leg
Xleg3_4 pu_b3 pd3 dq vddq vss pod_leg
Xleg3_5 pu_b3 pd3 dq vddq vss pod_leg
Xleg3_6 pu_b3 pd3 dq vddq vss pod_leg
Xleg3_7 pu_b3 pd3 dq vddq vss pod_leg

* wire loads
* The group gate nets run past every leg they drive, so they carry one local load per leg.
Cw0 d1 0 {cap_scale * wire_scale * 0.15f}
Cw1 d2 0 {cap_scale * wire_scale * 0.15f}
Cw2 d3 0 {cap_scale * wire_scale * 0.15f}
Cw3 dleg 0 {cap_scale * wire_scale * 2.25f}
Cw4 en0b 0 {cap_scale * wire_scale * 0.15f}
Cw5 en1b 0 {cap_scale * wire_scale * 0.15f}
Cw6 en2b 0 {cap_scale * wire_scale * 0.15f}
Cw7 en3b 0 {cap_scale * wire_scale * 0.15f}
Cw8 en0 0 {cap_scale * wire_scale * 0.15f}
Cw9 en1 0 {cap_scale * wire_scale * 0.15f}
Cw10 en2 0 {cap_scale * wire_scale * 0.15f}
Cw11 en3 0 {cap_scale * wire_scale * 0.15f}
Cw12 en0x 0 {cap_scale * wire_scale * 0.15f}
Cw13 en1x 0 {cap_scale * wire_scale * 0.15f}
Cw14 en2x 0 {cap_scale * wire_scale * 0.15f}
Cw15 en3x 0 {cap_scale * wire_scale * 0.15f}
Cw16 stack_up0 0 {cap_scale * wire_scale * 0.15f}
Cw17 stack_up1 0 {cap_scale * wire_scale * 0.15f}
Cw18 stack_up2 0 {cap_scale * wire_scale * 0.15f}
Cw19 stack_up3 0 {cap_scale * wire_scale * 0.15f}
Cw20 stack_down0 0 {cap_scale * wire_scale * 0.15f}
Cw21 stack_down1 0 {cap_scale * wire_scale * 0.15f}
Cw22 stack_down2 0 {cap_scale * wire_scale * 0.15f}
Cw23 stack_down3 0 {cap_scale * wire_scale * 0.15f}
Cw24 pu_b0 0 {cap_scale * wire_scale * 0.15f}
Cw25 pu_b1 0 {cap_scale * wire_scale * 0.3f}
Cw26 pu_b2 0 {cap_scale * wire_scale * 0.6f}
Cw27 pu_b3 0 {cap_scale * wire_scale * 1.2f}
Cw28 pd0 0 {cap_scale * wire_scale * 0.15f}
Cw29 pd1 0 {cap_scale * wire_scale * 0.3f}
Cw30 pd2 0 {cap_scale * wire_scale * 0.6f}
Cw31 pd3 0 {cap_scale * wire_scale * 1.2f}

.ends
