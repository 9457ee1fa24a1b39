v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=d}
C {ipin.sym} -600 40 0 0 {name=p2 lab=drv_code[3:0]}
C {ipin.sym} -600 80 0 0 {name=p3 lab=tx_en}
C {opin.sym} -600 120 0 0 {name=p4 lab=pu_b[3:0]}
C {opin.sym} -600 160 0 0 {name=p5 lab=pd[3:0]}
C {iopin.sym} -600 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 240 0 0 {name=p7 lab=vddq}
C {iopin.sym} -600 280 0 0 {name=p8 lab=vss}
T {input chain} 0 0 0 0 0.35 0.35 {}
T {first inverter on vdd, then three on vddq, so that the leg gates swing to the rail that the legs switch} 0 40 0 0 0.2 0.2 {}
T {each stage about three times the last, up to 600 fins of group gates on dleg} 0 70 0 0 0.2 0.2 {}
C {pfet7.sym} 80 200 0 0 {name=N1 model=pmos_lvt nfin=4}
C {lab_pin.sym} 100 170 0 0 {name=l1 lab=d1}
C {lab_pin.sym} 60 200 0 0 {name=l2 lab=d}
C {lab_pin.sym} 100 230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 100 200 0 0 {name=l4 lab=vdd}
T {7 fins of load on the mux} 20 120 0 0 0.15 0.15 {}
C {nfet7.sym} 80 400 0 0 {name=N2 model=nmos_lvt nfin=3}
C {lab_pin.sym} 100 370 0 0 {name=l5 lab=d1}
C {lab_pin.sym} 60 400 0 0 {name=l6 lab=d}
C {lab_pin.sym} 100 430 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 100 400 0 0 {name=l8 lab=vss}
C {pfet7.sym} 240 200 0 0 {name=N3 model=pmos_lvt nfin=10}
C {lab_pin.sym} 260 170 0 0 {name=l9 lab=d2}
C {lab_pin.sym} 220 200 0 0 {name=l10 lab=d1}
C {lab_pin.sym} 260 230 0 0 {name=l11 lab=vddq}
C {lab_pin.sym} 260 200 0 0 {name=l12 lab=vddq}
T {pre-driver from here on vddq} 180 120 0 0 0.15 0.15 {}
C {nfet7.sym} 240 400 0 0 {name=N4 model=nmos_lvt nfin=8}
C {lab_pin.sym} 260 370 0 0 {name=l13 lab=d2}
C {lab_pin.sym} 220 400 0 0 {name=l14 lab=d1}
C {lab_pin.sym} 260 430 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 260 400 0 0 {name=l16 lab=vss}
C {pfet7.sym} 400 200 0 0 {name=N5 model=pmos_lvt nfin=28}
C {lab_pin.sym} 420 170 0 0 {name=l17 lab=d3}
C {lab_pin.sym} 380 200 0 0 {name=l18 lab=d2}
C {lab_pin.sym} 420 230 0 0 {name=l19 lab=vddq}
C {lab_pin.sym} 420 200 0 0 {name=l20 lab=vddq}
C {nfet7.sym} 400 400 0 0 {name=N6 model=nmos_lvt nfin=22}
C {lab_pin.sym} 420 370 0 0 {name=l21 lab=d3}
C {lab_pin.sym} 380 400 0 0 {name=l22 lab=d2}
C {lab_pin.sym} 420 430 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l24 lab=vss}
C {pfet7.sym} 560 200 0 0 {name=N7 model=pmos_lvt nfin=76}
C {lab_pin.sym} 580 170 0 0 {name=l25 lab=dleg}
C {lab_pin.sym} 540 200 0 0 {name=l26 lab=d3}
C {lab_pin.sym} 580 230 0 0 {name=l27 lab=vddq}
C {lab_pin.sym} 580 200 0 0 {name=l28 lab=vddq}
T {600 fins of group gates, about 36 fF} 500 120 0 0 0.15 0.15 {}
C {nfet7.sym} 560 400 0 0 {name=N8 model=nmos_lvt nfin=60}
C {lab_pin.sym} 580 370 0 0 {name=l29 lab=dleg}
C {lab_pin.sym} 540 400 0 0 {name=l30 lab=d3}
C {lab_pin.sym} 580 430 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l32 lab=vss}
T {group enables on vdd} 0 520 0 0 0.35 0.35 {}
T {en is high when the group's code bit and tx_en are both high} 0 560 0 0 0.2 0.2 {}
T {static, so 2 fins each} 0 590 0 0 0.2 0.2 {}
C {pfet7.sym} 80 720 0 0 {name=N9 model=pmos_lvt nfin=2}
C {lab_pin.sym} 100 690 0 0 {name=l33 lab=en0b}
C {lab_pin.sym} 60 720 0 0 {name=l34 lab=drv_code[0]}
C {lab_pin.sym} 100 750 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 100 720 0 0 {name=l36 lab=vdd}
C {pfet7.sym} 240 720 0 0 {name=N10 model=pmos_lvt nfin=2}
C {lab_pin.sym} 260 690 0 0 {name=l37 lab=en0b}
C {lab_pin.sym} 220 720 0 0 {name=l38 lab=tx_en}
C {lab_pin.sym} 260 750 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 260 720 0 0 {name=l40 lab=vdd}
C {nfet7.sym} 80 920 0 0 {name=N11 model=nmos_lvt nfin=2}
C {lab_pin.sym} 100 890 0 0 {name=l41 lab=en0b}
C {lab_pin.sym} 60 920 0 0 {name=l42 lab=drv_code[0]}
C {lab_pin.sym} 100 950 0 0 {name=l43 lab=en0x}
C {lab_pin.sym} 100 920 0 0 {name=l44 lab=vss}
C {nfet7.sym} 240 920 0 0 {name=N12 model=nmos_lvt nfin=2}
C {lab_pin.sym} 260 890 0 0 {name=l45 lab=en0x}
C {lab_pin.sym} 220 920 0 0 {name=l46 lab=tx_en}
C {lab_pin.sym} 260 950 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 260 920 0 0 {name=l48 lab=vss}
C {pfet7.sym} 400 720 0 0 {name=N13 model=pmos_lvt nfin=2}
C {lab_pin.sym} 420 690 0 0 {name=l49 lab=en0}
C {lab_pin.sym} 380 720 0 0 {name=l50 lab=en0b}
C {lab_pin.sym} 420 750 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 420 720 0 0 {name=l52 lab=vdd}
C {nfet7.sym} 400 920 0 0 {name=N14 model=nmos_lvt nfin=2}
C {lab_pin.sym} 420 890 0 0 {name=l53 lab=en0}
C {lab_pin.sym} 380 920 0 0 {name=l54 lab=en0b}
C {lab_pin.sym} 420 950 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 420 920 0 0 {name=l56 lab=vss}
C {pfet7.sym} 560 720 0 0 {name=N15 model=pmos_lvt nfin=2}
C {lab_pin.sym} 580 690 0 0 {name=l57 lab=en1b}
C {lab_pin.sym} 540 720 0 0 {name=l58 lab=drv_code[1]}
C {lab_pin.sym} 580 750 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 580 720 0 0 {name=l60 lab=vdd}
C {pfet7.sym} 720 720 0 0 {name=N16 model=pmos_lvt nfin=2}
C {lab_pin.sym} 740 690 0 0 {name=l61 lab=en1b}
C {lab_pin.sym} 700 720 0 0 {name=l62 lab=tx_en}
C {lab_pin.sym} 740 750 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 740 720 0 0 {name=l64 lab=vdd}
C {nfet7.sym} 560 920 0 0 {name=N17 model=nmos_lvt nfin=2}
C {lab_pin.sym} 580 890 0 0 {name=l65 lab=en1b}
C {lab_pin.sym} 540 920 0 0 {name=l66 lab=drv_code[1]}
C {lab_pin.sym} 580 950 0 0 {name=l67 lab=en1x}
C {lab_pin.sym} 580 920 0 0 {name=l68 lab=vss}
C {nfet7.sym} 720 920 0 0 {name=N18 model=nmos_lvt nfin=2}
C {lab_pin.sym} 740 890 0 0 {name=l69 lab=en1x}
C {lab_pin.sym} 700 920 0 0 {name=l70 lab=tx_en}
C {lab_pin.sym} 740 950 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 740 920 0 0 {name=l72 lab=vss}
C {pfet7.sym} 880 720 0 0 {name=N19 model=pmos_lvt nfin=2}
C {lab_pin.sym} 900 690 0 0 {name=l73 lab=en1}
C {lab_pin.sym} 860 720 0 0 {name=l74 lab=en1b}
C {lab_pin.sym} 900 750 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 900 720 0 0 {name=l76 lab=vdd}
C {nfet7.sym} 880 920 0 0 {name=N20 model=nmos_lvt nfin=2}
C {lab_pin.sym} 900 890 0 0 {name=l77 lab=en1}
C {lab_pin.sym} 860 920 0 0 {name=l78 lab=en1b}
C {lab_pin.sym} 900 950 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 900 920 0 0 {name=l80 lab=vss}
C {pfet7.sym} 1040 720 0 0 {name=N21 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1060 690 0 0 {name=l81 lab=en2b}
C {lab_pin.sym} 1020 720 0 0 {name=l82 lab=drv_code[2]}
C {lab_pin.sym} 1060 750 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1060 720 0 0 {name=l84 lab=vdd}
C {pfet7.sym} 1200 720 0 0 {name=N22 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1220 690 0 0 {name=l85 lab=en2b}
C {lab_pin.sym} 1180 720 0 0 {name=l86 lab=tx_en}
C {lab_pin.sym} 1220 750 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1220 720 0 0 {name=l88 lab=vdd}
C {nfet7.sym} 1040 920 0 0 {name=N23 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1060 890 0 0 {name=l89 lab=en2b}
C {lab_pin.sym} 1020 920 0 0 {name=l90 lab=drv_code[2]}
C {lab_pin.sym} 1060 950 0 0 {name=l91 lab=en2x}
C {lab_pin.sym} 1060 920 0 0 {name=l92 lab=vss}
C {nfet7.sym} 1200 920 0 0 {name=N24 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1220 890 0 0 {name=l93 lab=en2x}
C {lab_pin.sym} 1180 920 0 0 {name=l94 lab=tx_en}
C {lab_pin.sym} 1220 950 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1220 920 0 0 {name=l96 lab=vss}
C {pfet7.sym} 1360 720 0 0 {name=N25 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1380 690 0 0 {name=l97 lab=en2}
C {lab_pin.sym} 1340 720 0 0 {name=l98 lab=en2b}
C {lab_pin.sym} 1380 750 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1380 720 0 0 {name=l100 lab=vdd}
C {nfet7.sym} 1360 920 0 0 {name=N26 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1380 890 0 0 {name=l101 lab=en2}
C {lab_pin.sym} 1340 920 0 0 {name=l102 lab=en2b}
C {lab_pin.sym} 1380 950 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1380 920 0 0 {name=l104 lab=vss}
C {pfet7.sym} 1520 720 0 0 {name=N27 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1540 690 0 0 {name=l105 lab=en3b}
C {lab_pin.sym} 1500 720 0 0 {name=l106 lab=drv_code[3]}
C {lab_pin.sym} 1540 750 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1540 720 0 0 {name=l108 lab=vdd}
C {pfet7.sym} 1680 720 0 0 {name=N28 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1700 690 0 0 {name=l109 lab=en3b}
C {lab_pin.sym} 1660 720 0 0 {name=l110 lab=tx_en}
C {lab_pin.sym} 1700 750 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1700 720 0 0 {name=l112 lab=vdd}
C {nfet7.sym} 1520 920 0 0 {name=N29 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1540 890 0 0 {name=l113 lab=en3b}
C {lab_pin.sym} 1500 920 0 0 {name=l114 lab=drv_code[3]}
C {lab_pin.sym} 1540 950 0 0 {name=l115 lab=en3x}
C {lab_pin.sym} 1540 920 0 0 {name=l116 lab=vss}
C {nfet7.sym} 1680 920 0 0 {name=N30 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1700 890 0 0 {name=l117 lab=en3x}
C {lab_pin.sym} 1660 920 0 0 {name=l118 lab=tx_en}
C {lab_pin.sym} 1700 950 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1700 920 0 0 {name=l120 lab=vss}
C {pfet7.sym} 1840 720 0 0 {name=N31 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1860 690 0 0 {name=l121 lab=en3}
C {lab_pin.sym} 1820 720 0 0 {name=l122 lab=en3b}
C {lab_pin.sym} 1860 750 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1860 720 0 0 {name=l124 lab=vdd}
C {nfet7.sym} 1840 920 0 0 {name=N32 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1860 890 0 0 {name=l125 lab=en3}
C {lab_pin.sym} 1820 920 0 0 {name=l126 lab=en3b}
C {lab_pin.sym} 1860 950 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1860 920 0 0 {name=l128 lab=vss}
T {pull-up gates on vddq} 0 1040 0 0 0.35 0.35 {}
T {one NAND for each binary group, sized per leg as 12 fins P and 10 fins N} 0 1080 0 0 0.2 0.2 {}
T {so every group switches its legs alike} 0 1110 0 0 0.2 0.2 {}
C {pfet7.sym} 80 1240 0 0 {name=N33 model=pmos_lvt nfin=12}
C {lab_pin.sym} 100 1210 0 0 {name=l129 lab=pu_b[0]}
C {lab_pin.sym} 60 1240 0 0 {name=l130 lab=dleg}
C {lab_pin.sym} 100 1270 0 0 {name=l131 lab=vddq}
C {lab_pin.sym} 100 1240 0 0 {name=l132 lab=vddq}
T {12 fins a leg, a fast pull-up turn-off} 20 1160 0 0 0.15 0.15 {}
C {pfet7.sym} 240 1240 0 0 {name=N34 model=pmos_lvt nfin=2}
C {lab_pin.sym} 260 1210 0 0 {name=l133 lab=pu_b[0]}
C {lab_pin.sym} 220 1240 0 0 {name=l134 lab=en0}
C {lab_pin.sym} 260 1270 0 0 {name=l135 lab=vddq}
C {lab_pin.sym} 260 1240 0 0 {name=l136 lab=vddq}
T {en is static} 180 1160 0 0 0.15 0.15 {}
C {nfet7.sym} 80 1440 0 0 {name=N35 model=nmos_lvt nfin=10}
C {lab_pin.sym} 100 1410 0 0 {name=l137 lab=pu_b[0]}
C {lab_pin.sym} 60 1440 0 0 {name=l138 lab=dleg}
C {lab_pin.sym} 100 1470 0 0 {name=l139 lab=stack_up0}
C {lab_pin.sym} 100 1440 0 0 {name=l140 lab=vss}
C {nfet7.sym} 240 1440 0 0 {name=N36 model=nmos_lvt nfin=10}
C {lab_pin.sym} 260 1410 0 0 {name=l141 lab=stack_up0}
C {lab_pin.sym} 220 1440 0 0 {name=l142 lab=en0}
C {lab_pin.sym} 260 1470 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 260 1440 0 0 {name=l144 lab=vss}
T {pull-down gates on vddq} 0 1560 0 0 0.35 0.35 {}
T {one NOR for each binary group, sized per leg as 14 fins P and 4 fins N} 0 1600 0 0 0.2 0.2 {}
C {pfet7.sym} 80 1760 0 0 {name=N37 model=pmos_lvt nfin=14}
C {lab_pin.sym} 100 1730 0 0 {name=l145 lab=stack_down0}
C {lab_pin.sym} 60 1760 0 0 {name=l146 lab=en0b}
C {lab_pin.sym} 100 1790 0 0 {name=l147 lab=vddq}
C {lab_pin.sym} 100 1760 0 0 {name=l148 lab=vddq}
T {14 fins a leg, two in series} 20 1680 0 0 0.15 0.15 {}
C {pfet7.sym} 240 1760 0 0 {name=N38 model=pmos_lvt nfin=14}
C {lab_pin.sym} 260 1730 0 0 {name=l149 lab=pd[0]}
C {lab_pin.sym} 220 1760 0 0 {name=l150 lab=dleg}
C {lab_pin.sym} 260 1790 0 0 {name=l151 lab=stack_down0}
C {lab_pin.sym} 260 1760 0 0 {name=l152 lab=vddq}
C {nfet7.sym} 80 1960 0 0 {name=N39 model=nmos_lvt nfin=4}
C {lab_pin.sym} 100 1930 0 0 {name=l153 lab=pd[0]}
C {lab_pin.sym} 60 1960 0 0 {name=l154 lab=dleg}
C {lab_pin.sym} 100 1990 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 100 1960 0 0 {name=l156 lab=vss}
C {nfet7.sym} 240 1960 0 0 {name=N40 model=nmos_lvt nfin=2}
C {lab_pin.sym} 260 1930 0 0 {name=l157 lab=pd[0]}
C {lab_pin.sym} 220 1960 0 0 {name=l158 lab=en0b}
C {lab_pin.sym} 260 1990 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 260 1960 0 0 {name=l160 lab=vss}
T {en is static} 180 2020 0 0 0.15 0.15 {}
T {pull-up gates on vddq} 0 2080 0 0 0.35 0.35 {}
T {one NAND for each binary group, sized per leg as 12 fins P and 10 fins N} 0 2120 0 0 0.2 0.2 {}
T {so every group switches its legs alike} 0 2150 0 0 0.2 0.2 {}
C {pfet7.sym} 80 2280 0 0 {name=N41 model=pmos_lvt nfin=24}
C {lab_pin.sym} 100 2250 0 0 {name=l161 lab=pu_b[1]}
C {lab_pin.sym} 60 2280 0 0 {name=l162 lab=dleg}
C {lab_pin.sym} 100 2310 0 0 {name=l163 lab=vddq}
C {lab_pin.sym} 100 2280 0 0 {name=l164 lab=vddq}
C {pfet7.sym} 240 2280 0 0 {name=N42 model=pmos_lvt nfin=2}
C {lab_pin.sym} 260 2250 0 0 {name=l165 lab=pu_b[1]}
C {lab_pin.sym} 220 2280 0 0 {name=l166 lab=en1}
C {lab_pin.sym} 260 2310 0 0 {name=l167 lab=vddq}
C {lab_pin.sym} 260 2280 0 0 {name=l168 lab=vddq}
C {nfet7.sym} 80 2480 0 0 {name=N43 model=nmos_lvt nfin=20}
C {lab_pin.sym} 100 2450 0 0 {name=l169 lab=pu_b[1]}
C {lab_pin.sym} 60 2480 0 0 {name=l170 lab=dleg}
C {lab_pin.sym} 100 2510 0 0 {name=l171 lab=stack_up1}
C {lab_pin.sym} 100 2480 0 0 {name=l172 lab=vss}
C {nfet7.sym} 240 2480 0 0 {name=N44 model=nmos_lvt nfin=20}
C {lab_pin.sym} 260 2450 0 0 {name=l173 lab=stack_up1}
C {lab_pin.sym} 220 2480 0 0 {name=l174 lab=en1}
C {lab_pin.sym} 260 2510 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 260 2480 0 0 {name=l176 lab=vss}
T {pull-down gates on vddq} 0 2600 0 0 0.35 0.35 {}
T {one NOR for each binary group, sized per leg as 14 fins P and 4 fins N} 0 2640 0 0 0.2 0.2 {}
C {pfet7.sym} 80 2800 0 0 {name=N45 model=pmos_lvt nfin=28}
C {lab_pin.sym} 100 2770 0 0 {name=l177 lab=stack_down1}
C {lab_pin.sym} 60 2800 0 0 {name=l178 lab=en1b}
C {lab_pin.sym} 100 2830 0 0 {name=l179 lab=vddq}
C {lab_pin.sym} 100 2800 0 0 {name=l180 lab=vddq}
C {pfet7.sym} 240 2800 0 0 {name=N46 model=pmos_lvt nfin=28}
C {lab_pin.sym} 260 2770 0 0 {name=l181 lab=pd[1]}
C {lab_pin.sym} 220 2800 0 0 {name=l182 lab=dleg}
C {lab_pin.sym} 260 2830 0 0 {name=l183 lab=stack_down1}
C {lab_pin.sym} 260 2800 0 0 {name=l184 lab=vddq}
C {nfet7.sym} 80 3000 0 0 {name=N47 model=nmos_lvt nfin=8}
C {lab_pin.sym} 100 2970 0 0 {name=l185 lab=pd[1]}
C {lab_pin.sym} 60 3000 0 0 {name=l186 lab=dleg}
C {lab_pin.sym} 100 3030 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 100 3000 0 0 {name=l188 lab=vss}
C {nfet7.sym} 240 3000 0 0 {name=N48 model=nmos_lvt nfin=2}
C {lab_pin.sym} 260 2970 0 0 {name=l189 lab=pd[1]}
C {lab_pin.sym} 220 3000 0 0 {name=l190 lab=en1b}
C {lab_pin.sym} 260 3030 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 260 3000 0 0 {name=l192 lab=vss}
T {pull-up gates on vddq} 0 3120 0 0 0.35 0.35 {}
T {one NAND for each binary group, sized per leg as 12 fins P and 10 fins N} 0 3160 0 0 0.2 0.2 {}
T {so every group switches its legs alike} 0 3190 0 0 0.2 0.2 {}
C {pfet7.sym} 80 3320 0 0 {name=N49 model=pmos_lvt nfin=48}
C {lab_pin.sym} 100 3290 0 0 {name=l193 lab=pu_b[2]}
C {lab_pin.sym} 60 3320 0 0 {name=l194 lab=dleg}
C {lab_pin.sym} 100 3350 0 0 {name=l195 lab=vddq}
C {lab_pin.sym} 100 3320 0 0 {name=l196 lab=vddq}
C {pfet7.sym} 240 3320 0 0 {name=N50 model=pmos_lvt nfin=2}
C {lab_pin.sym} 260 3290 0 0 {name=l197 lab=pu_b[2]}
C {lab_pin.sym} 220 3320 0 0 {name=l198 lab=en2}
C {lab_pin.sym} 260 3350 0 0 {name=l199 lab=vddq}
C {lab_pin.sym} 260 3320 0 0 {name=l200 lab=vddq}
C {nfet7.sym} 80 3520 0 0 {name=N51 model=nmos_lvt nfin=40}
C {lab_pin.sym} 100 3490 0 0 {name=l201 lab=pu_b[2]}
C {lab_pin.sym} 60 3520 0 0 {name=l202 lab=dleg}
C {lab_pin.sym} 100 3550 0 0 {name=l203 lab=stack_up2}
C {lab_pin.sym} 100 3520 0 0 {name=l204 lab=vss}
C {nfet7.sym} 240 3520 0 0 {name=N52 model=nmos_lvt nfin=40}
C {lab_pin.sym} 260 3490 0 0 {name=l205 lab=stack_up2}
C {lab_pin.sym} 220 3520 0 0 {name=l206 lab=en2}
C {lab_pin.sym} 260 3550 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 260 3520 0 0 {name=l208 lab=vss}
T {pull-down gates on vddq} 0 3640 0 0 0.35 0.35 {}
T {one NOR for each binary group, sized per leg as 14 fins P and 4 fins N} 0 3680 0 0 0.2 0.2 {}
C {pfet7.sym} 80 3840 0 0 {name=N53 model=pmos_lvt nfin=56}
C {lab_pin.sym} 100 3810 0 0 {name=l209 lab=stack_down2}
C {lab_pin.sym} 60 3840 0 0 {name=l210 lab=en2b}
C {lab_pin.sym} 100 3870 0 0 {name=l211 lab=vddq}
C {lab_pin.sym} 100 3840 0 0 {name=l212 lab=vddq}
C {pfet7.sym} 240 3840 0 0 {name=N54 model=pmos_lvt nfin=56}
C {lab_pin.sym} 260 3810 0 0 {name=l213 lab=pd[2]}
C {lab_pin.sym} 220 3840 0 0 {name=l214 lab=dleg}
C {lab_pin.sym} 260 3870 0 0 {name=l215 lab=stack_down2}
C {lab_pin.sym} 260 3840 0 0 {name=l216 lab=vddq}
C {nfet7.sym} 80 4040 0 0 {name=N55 model=nmos_lvt nfin=16}
C {lab_pin.sym} 100 4010 0 0 {name=l217 lab=pd[2]}
C {lab_pin.sym} 60 4040 0 0 {name=l218 lab=dleg}
C {lab_pin.sym} 100 4070 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 100 4040 0 0 {name=l220 lab=vss}
C {nfet7.sym} 240 4040 0 0 {name=N56 model=nmos_lvt nfin=2}
C {lab_pin.sym} 260 4010 0 0 {name=l221 lab=pd[2]}
C {lab_pin.sym} 220 4040 0 0 {name=l222 lab=en2b}
C {lab_pin.sym} 260 4070 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 260 4040 0 0 {name=l224 lab=vss}
T {pull-up gates on vddq} 0 4160 0 0 0.35 0.35 {}
T {one NAND for each binary group, sized per leg as 12 fins P and 10 fins N} 0 4200 0 0 0.2 0.2 {}
T {so every group switches its legs alike} 0 4230 0 0 0.2 0.2 {}
C {pfet7.sym} 80 4360 0 0 {name=N57 model=pmos_lvt nfin=96}
C {lab_pin.sym} 100 4330 0 0 {name=l225 lab=pu_b[3]}
C {lab_pin.sym} 60 4360 0 0 {name=l226 lab=dleg}
C {lab_pin.sym} 100 4390 0 0 {name=l227 lab=vddq}
C {lab_pin.sym} 100 4360 0 0 {name=l228 lab=vddq}
C {pfet7.sym} 240 4360 0 0 {name=N58 model=pmos_lvt nfin=2}
C {lab_pin.sym} 260 4330 0 0 {name=l229 lab=pu_b[3]}
C {lab_pin.sym} 220 4360 0 0 {name=l230 lab=en3}
C {lab_pin.sym} 260 4390 0 0 {name=l231 lab=vddq}
C {lab_pin.sym} 260 4360 0 0 {name=l232 lab=vddq}
C {nfet7.sym} 80 4560 0 0 {name=N59 model=nmos_lvt nfin=80}
C {lab_pin.sym} 100 4530 0 0 {name=l233 lab=pu_b[3]}
C {lab_pin.sym} 60 4560 0 0 {name=l234 lab=dleg}
C {lab_pin.sym} 100 4590 0 0 {name=l235 lab=stack_up3}
C {lab_pin.sym} 100 4560 0 0 {name=l236 lab=vss}
C {nfet7.sym} 240 4560 0 0 {name=N60 model=nmos_lvt nfin=80}
C {lab_pin.sym} 260 4530 0 0 {name=l237 lab=stack_up3}
C {lab_pin.sym} 220 4560 0 0 {name=l238 lab=en3}
C {lab_pin.sym} 260 4590 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 260 4560 0 0 {name=l240 lab=vss}
T {pull-down gates on vddq} 0 4680 0 0 0.35 0.35 {}
T {one NOR for each binary group, sized per leg as 14 fins P and 4 fins N} 0 4720 0 0 0.2 0.2 {}
C {pfet7.sym} 80 4880 0 0 {name=N61 model=pmos_lvt nfin=112}
C {lab_pin.sym} 100 4850 0 0 {name=l241 lab=stack_down3}
C {lab_pin.sym} 60 4880 0 0 {name=l242 lab=en3b}
C {lab_pin.sym} 100 4910 0 0 {name=l243 lab=vddq}
C {lab_pin.sym} 100 4880 0 0 {name=l244 lab=vddq}
C {pfet7.sym} 240 4880 0 0 {name=N62 model=pmos_lvt nfin=112}
C {lab_pin.sym} 260 4850 0 0 {name=l245 lab=pd[3]}
C {lab_pin.sym} 220 4880 0 0 {name=l246 lab=dleg}
C {lab_pin.sym} 260 4910 0 0 {name=l247 lab=stack_down3}
C {lab_pin.sym} 260 4880 0 0 {name=l248 lab=vddq}
C {nfet7.sym} 80 5080 0 0 {name=N63 model=nmos_lvt nfin=32}
C {lab_pin.sym} 100 5050 0 0 {name=l249 lab=pd[3]}
C {lab_pin.sym} 60 5080 0 0 {name=l250 lab=dleg}
C {lab_pin.sym} 100 5110 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 100 5080 0 0 {name=l252 lab=vss}
C {nfet7.sym} 240 5080 0 0 {name=N64 model=nmos_lvt nfin=2}
C {lab_pin.sym} 260 5050 0 0 {name=l253 lab=pd[3]}
C {lab_pin.sym} 220 5080 0 0 {name=l254 lab=en3b}
C {lab_pin.sym} 260 5110 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 260 5080 0 0 {name=l256 lab=vss}
