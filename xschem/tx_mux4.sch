v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=q[3]}
C {ipin.sym} -600 40 0 0 {name=p2 lab=q[2]}
C {ipin.sym} -600 80 0 0 {name=p3 lab=q[1]}
C {ipin.sym} -600 120 0 0 {name=p4 lab=q[0]}
C {ipin.sym} -600 160 0 0 {name=p5 lab=ph0}
C {ipin.sym} -600 200 0 0 {name=p6 lab=ph2}
C {ipin.sym} -600 240 0 0 {name=p7 lab=ph4}
C {ipin.sym} -600 280 0 0 {name=p8 lab=ph6}
C {opin.sym} -600 320 0 0 {name=p9 lab=out}
C {iopin.sym} -600 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} -600 400 0 0 {name=p11 lab=vss}
T {lane 0 window} 0 0 0 0 0.35 0.35 {}
T {high while ph0 is high and ph2 is low} 0 40 0 0 0.2 0.2 {}
T {NOR of the two phases that are low in the window, NAND of the two that are high} 0 70 0 0 0.2 0.2 {}
T {4 fin clocked inverter: settles within a UI at ss with junctions} 0 100 0 0 0.2 0.2 {}
C {pfet7.sym} 80 200 0 0 {name=N1 model=pmos_lvt nfin=4}
C {lab_pin.sym} 100 170 0 0 {name=l1 lab=lane0_nor}
C {lab_pin.sym} 60 200 0 0 {name=l2 lab=ph4}
C {lab_pin.sym} 100 230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 100 200 0 0 {name=l4 lab=vdd}
C {pfet7.sym} 240 200 0 0 {name=N2 model=pmos_lvt nfin=4}
C {lab_pin.sym} 260 170 0 0 {name=l5 lab=lane0_window}
C {lab_pin.sym} 220 200 0 0 {name=l6 lab=ph2}
C {lab_pin.sym} 260 230 0 0 {name=l7 lab=lane0_nor}
C {lab_pin.sym} 260 200 0 0 {name=l8 lab=vdd}
C {nfet7.sym} 80 400 0 0 {name=N3 model=nmos_lvt nfin=2}
C {lab_pin.sym} 100 370 0 0 {name=l9 lab=lane0_window}
C {lab_pin.sym} 60 400 0 0 {name=l10 lab=ph4}
C {lab_pin.sym} 100 430 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 100 400 0 0 {name=l12 lab=vss}
C {nfet7.sym} 240 400 0 0 {name=N4 model=nmos_lvt nfin=2}
C {lab_pin.sym} 260 370 0 0 {name=l13 lab=lane0_window}
C {lab_pin.sym} 220 400 0 0 {name=l14 lab=ph2}
C {lab_pin.sym} 260 430 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 260 400 0 0 {name=l16 lab=vss}
C {pfet7.sym} 400 200 0 0 {name=N5 model=pmos_lvt nfin=2}
C {lab_pin.sym} 420 170 0 0 {name=l17 lab=lane0_window_b}
C {lab_pin.sym} 380 200 0 0 {name=l18 lab=ph0}
C {lab_pin.sym} 420 230 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 420 200 0 0 {name=l20 lab=vdd}
C {pfet7.sym} 560 200 0 0 {name=N6 model=pmos_lvt nfin=2}
C {lab_pin.sym} 580 170 0 0 {name=l21 lab=lane0_window_b}
C {lab_pin.sym} 540 200 0 0 {name=l22 lab=ph6}
C {lab_pin.sym} 580 230 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l24 lab=vdd}
C {nfet7.sym} 400 400 0 0 {name=N7 model=nmos_lvt nfin=4}
C {lab_pin.sym} 420 370 0 0 {name=l25 lab=lane0_window_b}
C {lab_pin.sym} 380 400 0 0 {name=l26 lab=ph0}
C {lab_pin.sym} 420 430 0 0 {name=l27 lab=lane0_nand}
C {lab_pin.sym} 420 400 0 0 {name=l28 lab=vss}
C {nfet7.sym} 560 400 0 0 {name=N8 model=nmos_lvt nfin=4}
C {lab_pin.sym} 580 370 0 0 {name=l29 lab=lane0_nand}
C {lab_pin.sym} 540 400 0 0 {name=l30 lab=ph6}
C {lab_pin.sym} 580 430 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l32 lab=vss}
C {pfet7.sym} 720 200 0 0 {name=N9 model=pmos_lvt nfin=4}
C {lab_pin.sym} 740 170 0 0 {name=l33 lab=lane0_up}
C {lab_pin.sym} 700 200 0 0 {name=l34 lab=q[0]}
C {lab_pin.sym} 740 230 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 740 200 0 0 {name=l36 lab=vdd}
C {pfet7.sym} 880 200 0 0 {name=N10 model=pmos_lvt nfin=4}
C {lab_pin.sym} 900 170 0 0 {name=l37 lab=mux_b}
C {lab_pin.sym} 860 200 0 0 {name=l38 lab=lane0_window_b}
C {lab_pin.sym} 900 230 0 0 {name=l39 lab=lane0_up}
C {lab_pin.sym} 900 200 0 0 {name=l40 lab=vdd}
C {nfet7.sym} 720 400 0 0 {name=N11 model=nmos_lvt nfin=4}
C {lab_pin.sym} 740 370 0 0 {name=l41 lab=mux_b}
C {lab_pin.sym} 700 400 0 0 {name=l42 lab=lane0_window}
C {lab_pin.sym} 740 430 0 0 {name=l43 lab=lane0_down}
C {lab_pin.sym} 740 400 0 0 {name=l44 lab=vss}
C {nfet7.sym} 880 400 0 0 {name=N12 model=nmos_lvt nfin=4}
C {lab_pin.sym} 900 370 0 0 {name=l45 lab=lane0_down}
C {lab_pin.sym} 860 400 0 0 {name=l46 lab=q[0]}
C {lab_pin.sym} 900 430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 900 400 0 0 {name=l48 lab=vss}
T {lane 1 window} 0 520 0 0 0.35 0.35 {}
T {high while ph2 is high and ph4 is low} 0 560 0 0 0.2 0.2 {}
T {NOR of the two phases that are low in the window, NAND of the two that are high} 0 590 0 0 0.2 0.2 {}
T {4 fin clocked inverter: settles within a UI at ss with junctions} 0 620 0 0 0.2 0.2 {}
C {pfet7.sym} 80 720 0 0 {name=N13 model=pmos_lvt nfin=4}
C {lab_pin.sym} 100 690 0 0 {name=l49 lab=lane1_nor}
C {lab_pin.sym} 60 720 0 0 {name=l50 lab=ph6}
C {lab_pin.sym} 100 750 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 100 720 0 0 {name=l52 lab=vdd}
C {pfet7.sym} 240 720 0 0 {name=N14 model=pmos_lvt nfin=4}
C {lab_pin.sym} 260 690 0 0 {name=l53 lab=lane1_window}
C {lab_pin.sym} 220 720 0 0 {name=l54 lab=ph4}
C {lab_pin.sym} 260 750 0 0 {name=l55 lab=lane1_nor}
C {lab_pin.sym} 260 720 0 0 {name=l56 lab=vdd}
C {nfet7.sym} 80 920 0 0 {name=N15 model=nmos_lvt nfin=2}
C {lab_pin.sym} 100 890 0 0 {name=l57 lab=lane1_window}
C {lab_pin.sym} 60 920 0 0 {name=l58 lab=ph6}
C {lab_pin.sym} 100 950 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 100 920 0 0 {name=l60 lab=vss}
C {nfet7.sym} 240 920 0 0 {name=N16 model=nmos_lvt nfin=2}
C {lab_pin.sym} 260 890 0 0 {name=l61 lab=lane1_window}
C {lab_pin.sym} 220 920 0 0 {name=l62 lab=ph4}
C {lab_pin.sym} 260 950 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 260 920 0 0 {name=l64 lab=vss}
C {pfet7.sym} 400 720 0 0 {name=N17 model=pmos_lvt nfin=2}
C {lab_pin.sym} 420 690 0 0 {name=l65 lab=lane1_window_b}
C {lab_pin.sym} 380 720 0 0 {name=l66 lab=ph2}
C {lab_pin.sym} 420 750 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 420 720 0 0 {name=l68 lab=vdd}
C {pfet7.sym} 560 720 0 0 {name=N18 model=pmos_lvt nfin=2}
C {lab_pin.sym} 580 690 0 0 {name=l69 lab=lane1_window_b}
C {lab_pin.sym} 540 720 0 0 {name=l70 lab=ph0}
C {lab_pin.sym} 580 750 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 580 720 0 0 {name=l72 lab=vdd}
C {nfet7.sym} 400 920 0 0 {name=N19 model=nmos_lvt nfin=4}
C {lab_pin.sym} 420 890 0 0 {name=l73 lab=lane1_window_b}
C {lab_pin.sym} 380 920 0 0 {name=l74 lab=ph2}
C {lab_pin.sym} 420 950 0 0 {name=l75 lab=lane1_nand}
C {lab_pin.sym} 420 920 0 0 {name=l76 lab=vss}
C {nfet7.sym} 560 920 0 0 {name=N20 model=nmos_lvt nfin=4}
C {lab_pin.sym} 580 890 0 0 {name=l77 lab=lane1_nand}
C {lab_pin.sym} 540 920 0 0 {name=l78 lab=ph0}
C {lab_pin.sym} 580 950 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 580 920 0 0 {name=l80 lab=vss}
C {pfet7.sym} 720 720 0 0 {name=N21 model=pmos_lvt nfin=4}
C {lab_pin.sym} 740 690 0 0 {name=l81 lab=lane1_up}
C {lab_pin.sym} 700 720 0 0 {name=l82 lab=q[1]}
C {lab_pin.sym} 740 750 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 740 720 0 0 {name=l84 lab=vdd}
C {pfet7.sym} 880 720 0 0 {name=N22 model=pmos_lvt nfin=4}
C {lab_pin.sym} 900 690 0 0 {name=l85 lab=mux_b}
C {lab_pin.sym} 860 720 0 0 {name=l86 lab=lane1_window_b}
C {lab_pin.sym} 900 750 0 0 {name=l87 lab=lane1_up}
C {lab_pin.sym} 900 720 0 0 {name=l88 lab=vdd}
C {nfet7.sym} 720 920 0 0 {name=N23 model=nmos_lvt nfin=4}
C {lab_pin.sym} 740 890 0 0 {name=l89 lab=mux_b}
C {lab_pin.sym} 700 920 0 0 {name=l90 lab=lane1_window}
C {lab_pin.sym} 740 950 0 0 {name=l91 lab=lane1_down}
C {lab_pin.sym} 740 920 0 0 {name=l92 lab=vss}
C {nfet7.sym} 880 920 0 0 {name=N24 model=nmos_lvt nfin=4}
C {lab_pin.sym} 900 890 0 0 {name=l93 lab=lane1_down}
C {lab_pin.sym} 860 920 0 0 {name=l94 lab=q[1]}
C {lab_pin.sym} 900 950 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 900 920 0 0 {name=l96 lab=vss}
T {lane 2 window} 0 1040 0 0 0.35 0.35 {}
T {high while ph4 is high and ph6 is low} 0 1080 0 0 0.2 0.2 {}
T {NOR of the two phases that are low in the window, NAND of the two that are high} 0 1110 0 0 0.2 0.2 {}
T {4 fin clocked inverter: settles within a UI at ss with junctions} 0 1140 0 0 0.2 0.2 {}
C {pfet7.sym} 80 1240 0 0 {name=N25 model=pmos_lvt nfin=4}
C {lab_pin.sym} 100 1210 0 0 {name=l97 lab=lane2_nor}
C {lab_pin.sym} 60 1240 0 0 {name=l98 lab=ph0}
C {lab_pin.sym} 100 1270 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 100 1240 0 0 {name=l100 lab=vdd}
C {pfet7.sym} 240 1240 0 0 {name=N26 model=pmos_lvt nfin=4}
C {lab_pin.sym} 260 1210 0 0 {name=l101 lab=lane2_window}
C {lab_pin.sym} 220 1240 0 0 {name=l102 lab=ph6}
C {lab_pin.sym} 260 1270 0 0 {name=l103 lab=lane2_nor}
C {lab_pin.sym} 260 1240 0 0 {name=l104 lab=vdd}
C {nfet7.sym} 80 1440 0 0 {name=N27 model=nmos_lvt nfin=2}
C {lab_pin.sym} 100 1410 0 0 {name=l105 lab=lane2_window}
C {lab_pin.sym} 60 1440 0 0 {name=l106 lab=ph0}
C {lab_pin.sym} 100 1470 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 100 1440 0 0 {name=l108 lab=vss}
C {nfet7.sym} 240 1440 0 0 {name=N28 model=nmos_lvt nfin=2}
C {lab_pin.sym} 260 1410 0 0 {name=l109 lab=lane2_window}
C {lab_pin.sym} 220 1440 0 0 {name=l110 lab=ph6}
C {lab_pin.sym} 260 1470 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 260 1440 0 0 {name=l112 lab=vss}
C {pfet7.sym} 400 1240 0 0 {name=N29 model=pmos_lvt nfin=2}
C {lab_pin.sym} 420 1210 0 0 {name=l113 lab=lane2_window_b}
C {lab_pin.sym} 380 1240 0 0 {name=l114 lab=ph4}
C {lab_pin.sym} 420 1270 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 420 1240 0 0 {name=l116 lab=vdd}
C {pfet7.sym} 560 1240 0 0 {name=N30 model=pmos_lvt nfin=2}
C {lab_pin.sym} 580 1210 0 0 {name=l117 lab=lane2_window_b}
C {lab_pin.sym} 540 1240 0 0 {name=l118 lab=ph2}
C {lab_pin.sym} 580 1270 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 580 1240 0 0 {name=l120 lab=vdd}
C {nfet7.sym} 400 1440 0 0 {name=N31 model=nmos_lvt nfin=4}
C {lab_pin.sym} 420 1410 0 0 {name=l121 lab=lane2_window_b}
C {lab_pin.sym} 380 1440 0 0 {name=l122 lab=ph4}
C {lab_pin.sym} 420 1470 0 0 {name=l123 lab=lane2_nand}
C {lab_pin.sym} 420 1440 0 0 {name=l124 lab=vss}
C {nfet7.sym} 560 1440 0 0 {name=N32 model=nmos_lvt nfin=4}
C {lab_pin.sym} 580 1410 0 0 {name=l125 lab=lane2_nand}
C {lab_pin.sym} 540 1440 0 0 {name=l126 lab=ph2}
C {lab_pin.sym} 580 1470 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 580 1440 0 0 {name=l128 lab=vss}
C {pfet7.sym} 720 1240 0 0 {name=N33 model=pmos_lvt nfin=4}
C {lab_pin.sym} 740 1210 0 0 {name=l129 lab=lane2_up}
C {lab_pin.sym} 700 1240 0 0 {name=l130 lab=q[2]}
C {lab_pin.sym} 740 1270 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 740 1240 0 0 {name=l132 lab=vdd}
C {pfet7.sym} 880 1240 0 0 {name=N34 model=pmos_lvt nfin=4}
C {lab_pin.sym} 900 1210 0 0 {name=l133 lab=mux_b}
C {lab_pin.sym} 860 1240 0 0 {name=l134 lab=lane2_window_b}
C {lab_pin.sym} 900 1270 0 0 {name=l135 lab=lane2_up}
C {lab_pin.sym} 900 1240 0 0 {name=l136 lab=vdd}
C {nfet7.sym} 720 1440 0 0 {name=N35 model=nmos_lvt nfin=4}
C {lab_pin.sym} 740 1410 0 0 {name=l137 lab=mux_b}
C {lab_pin.sym} 700 1440 0 0 {name=l138 lab=lane2_window}
C {lab_pin.sym} 740 1470 0 0 {name=l139 lab=lane2_down}
C {lab_pin.sym} 740 1440 0 0 {name=l140 lab=vss}
C {nfet7.sym} 880 1440 0 0 {name=N36 model=nmos_lvt nfin=4}
C {lab_pin.sym} 900 1410 0 0 {name=l141 lab=lane2_down}
C {lab_pin.sym} 860 1440 0 0 {name=l142 lab=q[2]}
C {lab_pin.sym} 900 1470 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 900 1440 0 0 {name=l144 lab=vss}
T {lane 3 window} 0 1560 0 0 0.35 0.35 {}
T {high while ph6 is high and ph0 is low} 0 1600 0 0 0.2 0.2 {}
T {NOR of the two phases that are low in the window, NAND of the two that are high} 0 1630 0 0 0.2 0.2 {}
T {4 fin clocked inverter: settles within a UI at ss with junctions} 0 1660 0 0 0.2 0.2 {}
C {pfet7.sym} 80 1760 0 0 {name=N37 model=pmos_lvt nfin=4}
C {lab_pin.sym} 100 1730 0 0 {name=l145 lab=lane3_nor}
C {lab_pin.sym} 60 1760 0 0 {name=l146 lab=ph2}
C {lab_pin.sym} 100 1790 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 100 1760 0 0 {name=l148 lab=vdd}
C {pfet7.sym} 240 1760 0 0 {name=N38 model=pmos_lvt nfin=4}
C {lab_pin.sym} 260 1730 0 0 {name=l149 lab=lane3_window}
C {lab_pin.sym} 220 1760 0 0 {name=l150 lab=ph0}
C {lab_pin.sym} 260 1790 0 0 {name=l151 lab=lane3_nor}
C {lab_pin.sym} 260 1760 0 0 {name=l152 lab=vdd}
C {nfet7.sym} 80 1960 0 0 {name=N39 model=nmos_lvt nfin=2}
C {lab_pin.sym} 100 1930 0 0 {name=l153 lab=lane3_window}
C {lab_pin.sym} 60 1960 0 0 {name=l154 lab=ph2}
C {lab_pin.sym} 100 1990 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 100 1960 0 0 {name=l156 lab=vss}
C {nfet7.sym} 240 1960 0 0 {name=N40 model=nmos_lvt nfin=2}
C {lab_pin.sym} 260 1930 0 0 {name=l157 lab=lane3_window}
C {lab_pin.sym} 220 1960 0 0 {name=l158 lab=ph0}
C {lab_pin.sym} 260 1990 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 260 1960 0 0 {name=l160 lab=vss}
C {pfet7.sym} 400 1760 0 0 {name=N41 model=pmos_lvt nfin=2}
C {lab_pin.sym} 420 1730 0 0 {name=l161 lab=lane3_window_b}
C {lab_pin.sym} 380 1760 0 0 {name=l162 lab=ph6}
C {lab_pin.sym} 420 1790 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 420 1760 0 0 {name=l164 lab=vdd}
C {pfet7.sym} 560 1760 0 0 {name=N42 model=pmos_lvt nfin=2}
C {lab_pin.sym} 580 1730 0 0 {name=l165 lab=lane3_window_b}
C {lab_pin.sym} 540 1760 0 0 {name=l166 lab=ph4}
C {lab_pin.sym} 580 1790 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 580 1760 0 0 {name=l168 lab=vdd}
C {nfet7.sym} 400 1960 0 0 {name=N43 model=nmos_lvt nfin=4}
C {lab_pin.sym} 420 1930 0 0 {name=l169 lab=lane3_window_b}
C {lab_pin.sym} 380 1960 0 0 {name=l170 lab=ph6}
C {lab_pin.sym} 420 1990 0 0 {name=l171 lab=lane3_nand}
C {lab_pin.sym} 420 1960 0 0 {name=l172 lab=vss}
C {nfet7.sym} 560 1960 0 0 {name=N44 model=nmos_lvt nfin=4}
C {lab_pin.sym} 580 1930 0 0 {name=l173 lab=lane3_nand}
C {lab_pin.sym} 540 1960 0 0 {name=l174 lab=ph4}
C {lab_pin.sym} 580 1990 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 580 1960 0 0 {name=l176 lab=vss}
C {pfet7.sym} 720 1760 0 0 {name=N45 model=pmos_lvt nfin=4}
C {lab_pin.sym} 740 1730 0 0 {name=l177 lab=lane3_up}
C {lab_pin.sym} 700 1760 0 0 {name=l178 lab=q[3]}
C {lab_pin.sym} 740 1790 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 740 1760 0 0 {name=l180 lab=vdd}
C {pfet7.sym} 880 1760 0 0 {name=N46 model=pmos_lvt nfin=4}
C {lab_pin.sym} 900 1730 0 0 {name=l181 lab=mux_b}
C {lab_pin.sym} 860 1760 0 0 {name=l182 lab=lane3_window_b}
C {lab_pin.sym} 900 1790 0 0 {name=l183 lab=lane3_up}
C {lab_pin.sym} 900 1760 0 0 {name=l184 lab=vdd}
C {nfet7.sym} 720 1960 0 0 {name=N47 model=nmos_lvt nfin=4}
C {lab_pin.sym} 740 1930 0 0 {name=l185 lab=mux_b}
C {lab_pin.sym} 700 1960 0 0 {name=l186 lab=lane3_window}
C {lab_pin.sym} 740 1990 0 0 {name=l187 lab=lane3_down}
C {lab_pin.sym} 740 1960 0 0 {name=l188 lab=vss}
C {nfet7.sym} 880 1960 0 0 {name=N48 model=nmos_lvt nfin=4}
C {lab_pin.sym} 900 1930 0 0 {name=l189 lab=lane3_down}
C {lab_pin.sym} 860 1960 0 0 {name=l190 lab=q[3]}
C {lab_pin.sym} 900 1990 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 900 1960 0 0 {name=l192 lab=vss}
T {output inverter} 0 2080 0 0 0.35 0.35 {}
T {6 fin: 5 fF pre-driver} 0 2120 0 0 0.2 0.2 {}
C {pfet7.sym} 80 2280 0 0 {name=N49 model=pmos_lvt nfin=6}
C {lab_pin.sym} 100 2250 0 0 {name=l193 lab=out}
C {lab_pin.sym} 60 2280 0 0 {name=l194 lab=mux_b}
C {lab_pin.sym} 100 2310 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 100 2280 0 0 {name=l196 lab=vdd}
C {nfet7.sym} 80 2480 0 0 {name=N50 model=nmos_lvt nfin=6}
C {lab_pin.sym} 100 2450 0 0 {name=l197 lab=out}
C {lab_pin.sym} 60 2480 0 0 {name=l198 lab=mux_b}
C {lab_pin.sym} 100 2510 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 100 2480 0 0 {name=l200 lab=vss}
