* POD write driver

.subckt pod_driver d drv_code[3] drv_code[2] drv_code[1] drv_code[0] tx_en dq vdd vddq vss

* pre-driver and group gates
xpre d drv_code[3] drv_code[2] drv_code[1] drv_code[0] tx_en pu_b3 pu_b2 pu_b1 pu_b0 pd3 pd2 pd1 pd0 vdd vddq vss
+ pod_predriver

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
.ends
