v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=d[3]}
C {ipin.sym} -600 40 0 0 {name=p2 lab=d[2]}
C {ipin.sym} -600 80 0 0 {name=p3 lab=d[1]}
C {ipin.sym} -600 120 0 0 {name=p4 lab=d[0]}
C {ipin.sym} -600 160 0 0 {name=p5 lab=clk[3]}
C {ipin.sym} -600 200 0 0 {name=p6 lab=clk[2]}
C {ipin.sym} -600 240 0 0 {name=p7 lab=clk[1]}
C {ipin.sym} -600 280 0 0 {name=p8 lab=clk[0]}
C {opin.sym} -600 320 0 0 {name=p9 lab=q[3]}
C {opin.sym} -600 360 0 0 {name=p10 lab=q[2]}
C {opin.sym} -600 400 0 0 {name=p11 lab=q[1]}
C {opin.sym} -600 440 0 0 {name=p12 lab=q[0]}
C {iopin.sym} -600 480 0 0 {name=p13 lab=vdd}
C {iopin.sym} -600 520 0 0 {name=p14 lab=vss}
T {slice 0 retimed by clk[3]} 0 0 0 0 0.35 0.35 {}
T {single-phase flip-flop: no local clock inverters} 0 40 0 0 0.2 0.2 {}
T {2 fin first stage: 5 ps less setup at ss} 0 70 0 0 0.2 0.2 {}
T {2 fin out: drives the demux} 0 100 0 0 0.2 0.2 {}
C {pfet7.sym} 80 200 0 0 {name=N1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 100 170 0 0 {name=l1 lab=slice0_up}
C {lab_pin.sym} 60 200 0 0 {name=l2 lab=d[0]}
C {lab_pin.sym} 100 230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 100 200 0 0 {name=l4 lab=vdd}
C {pfet7.sym} 240 200 0 0 {name=N2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 260 170 0 0 {name=l5 lab=slice0_x}
C {lab_pin.sym} 220 200 0 0 {name=l6 lab=clk[3]}
C {lab_pin.sym} 260 230 0 0 {name=l7 lab=slice0_up}
C {lab_pin.sym} 260 200 0 0 {name=l8 lab=vdd}
C {nfet7.sym} 80 400 0 0 {name=N3 model=nmos_lvt nfin=2}
C {lab_pin.sym} 100 370 0 0 {name=l9 lab=slice0_x}
C {lab_pin.sym} 60 400 0 0 {name=l10 lab=d[0]}
C {lab_pin.sym} 100 430 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 100 400 0 0 {name=l12 lab=vss}
C {pfet7.sym} 400 200 0 0 {name=N4 model=pmos_lvt nfin=1}
C {lab_pin.sym} 420 170 0 0 {name=l13 lab=slice0_y}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=clk[3]}
C {lab_pin.sym} 420 230 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 420 200 0 0 {name=l16 lab=vdd}
C {nfet7.sym} 240 400 0 0 {name=N5 model=nmos_lvt nfin=2}
C {lab_pin.sym} 260 370 0 0 {name=l17 lab=slice0_y}
C {lab_pin.sym} 220 400 0 0 {name=l18 lab=slice0_x}
C {lab_pin.sym} 260 430 0 0 {name=l19 lab=slice0_foot}
C {lab_pin.sym} 260 400 0 0 {name=l20 lab=vss}
C {nfet7.sym} 400 400 0 0 {name=N6 model=nmos_lvt nfin=2}
C {lab_pin.sym} 420 370 0 0 {name=l21 lab=slice0_foot}
C {lab_pin.sym} 380 400 0 0 {name=l22 lab=clk[3]}
C {lab_pin.sym} 420 430 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l24 lab=vss}
C {pfet7.sym} 560 200 0 0 {name=N7 model=pmos_lvt nfin=2}
C {lab_pin.sym} 580 170 0 0 {name=l25 lab=slice0_b}
C {lab_pin.sym} 540 200 0 0 {name=l26 lab=slice0_y}
C {lab_pin.sym} 580 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l28 lab=vdd}
C {nfet7.sym} 560 400 0 0 {name=N8 model=nmos_lvt nfin=2}
C {lab_pin.sym} 580 370 0 0 {name=l29 lab=slice0_b}
C {lab_pin.sym} 540 400 0 0 {name=l30 lab=clk[3]}
C {lab_pin.sym} 580 430 0 0 {name=l31 lab=slice0_tail}
C {lab_pin.sym} 580 400 0 0 {name=l32 lab=vss}
C {nfet7.sym} 720 400 0 0 {name=N9 model=nmos_lvt nfin=2}
C {lab_pin.sym} 740 370 0 0 {name=l33 lab=slice0_tail}
C {lab_pin.sym} 700 400 0 0 {name=l34 lab=slice0_y}
C {lab_pin.sym} 740 430 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 740 400 0 0 {name=l36 lab=vss}
C {pfet7.sym} 720 200 0 0 {name=N10 model=pmos_lvt nfin=2}
C {lab_pin.sym} 740 170 0 0 {name=l37 lab=q[0]}
C {lab_pin.sym} 700 200 0 0 {name=l38 lab=slice0_b}
C {lab_pin.sym} 740 230 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 740 200 0 0 {name=l40 lab=vdd}
C {nfet7.sym} 880 400 0 0 {name=N11 model=nmos_lvt nfin=2}
C {lab_pin.sym} 900 370 0 0 {name=l41 lab=q[0]}
C {lab_pin.sym} 860 400 0 0 {name=l42 lab=slice0_b}
C {lab_pin.sym} 900 430 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 900 400 0 0 {name=l44 lab=vss}
T {slice 1 retimed by clk[0]} 0 520 0 0 0.35 0.35 {}
T {single-phase flip-flop: no local clock inverters} 0 560 0 0 0.2 0.2 {}
T {2 fin first stage: 5 ps less setup at ss} 0 590 0 0 0.2 0.2 {}
T {2 fin out: drives the demux} 0 620 0 0 0.2 0.2 {}
C {pfet7.sym} 80 720 0 0 {name=N12 model=pmos_lvt nfin=2}
C {lab_pin.sym} 100 690 0 0 {name=l45 lab=slice1_up}
C {lab_pin.sym} 60 720 0 0 {name=l46 lab=d[1]}
C {lab_pin.sym} 100 750 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 100 720 0 0 {name=l48 lab=vdd}
C {pfet7.sym} 240 720 0 0 {name=N13 model=pmos_lvt nfin=2}
C {lab_pin.sym} 260 690 0 0 {name=l49 lab=slice1_x}
C {lab_pin.sym} 220 720 0 0 {name=l50 lab=clk[0]}
C {lab_pin.sym} 260 750 0 0 {name=l51 lab=slice1_up}
C {lab_pin.sym} 260 720 0 0 {name=l52 lab=vdd}
C {nfet7.sym} 80 920 0 0 {name=N14 model=nmos_lvt nfin=2}
C {lab_pin.sym} 100 890 0 0 {name=l53 lab=slice1_x}
C {lab_pin.sym} 60 920 0 0 {name=l54 lab=d[1]}
C {lab_pin.sym} 100 950 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 100 920 0 0 {name=l56 lab=vss}
C {pfet7.sym} 400 720 0 0 {name=N15 model=pmos_lvt nfin=1}
C {lab_pin.sym} 420 690 0 0 {name=l57 lab=slice1_y}
C {lab_pin.sym} 380 720 0 0 {name=l58 lab=clk[0]}
C {lab_pin.sym} 420 750 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 420 720 0 0 {name=l60 lab=vdd}
C {nfet7.sym} 240 920 0 0 {name=N16 model=nmos_lvt nfin=2}
C {lab_pin.sym} 260 890 0 0 {name=l61 lab=slice1_y}
C {lab_pin.sym} 220 920 0 0 {name=l62 lab=slice1_x}
C {lab_pin.sym} 260 950 0 0 {name=l63 lab=slice1_foot}
C {lab_pin.sym} 260 920 0 0 {name=l64 lab=vss}
C {nfet7.sym} 400 920 0 0 {name=N17 model=nmos_lvt nfin=2}
C {lab_pin.sym} 420 890 0 0 {name=l65 lab=slice1_foot}
C {lab_pin.sym} 380 920 0 0 {name=l66 lab=clk[0]}
C {lab_pin.sym} 420 950 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 420 920 0 0 {name=l68 lab=vss}
C {pfet7.sym} 560 720 0 0 {name=N18 model=pmos_lvt nfin=2}
C {lab_pin.sym} 580 690 0 0 {name=l69 lab=slice1_b}
C {lab_pin.sym} 540 720 0 0 {name=l70 lab=slice1_y}
C {lab_pin.sym} 580 750 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 580 720 0 0 {name=l72 lab=vdd}
C {nfet7.sym} 560 920 0 0 {name=N19 model=nmos_lvt nfin=2}
C {lab_pin.sym} 580 890 0 0 {name=l73 lab=slice1_b}
C {lab_pin.sym} 540 920 0 0 {name=l74 lab=clk[0]}
C {lab_pin.sym} 580 950 0 0 {name=l75 lab=slice1_tail}
C {lab_pin.sym} 580 920 0 0 {name=l76 lab=vss}
C {nfet7.sym} 720 920 0 0 {name=N20 model=nmos_lvt nfin=2}
C {lab_pin.sym} 740 890 0 0 {name=l77 lab=slice1_tail}
C {lab_pin.sym} 700 920 0 0 {name=l78 lab=slice1_y}
C {lab_pin.sym} 740 950 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 740 920 0 0 {name=l80 lab=vss}
C {pfet7.sym} 720 720 0 0 {name=N21 model=pmos_lvt nfin=2}
C {lab_pin.sym} 740 690 0 0 {name=l81 lab=q[1]}
C {lab_pin.sym} 700 720 0 0 {name=l82 lab=slice1_b}
C {lab_pin.sym} 740 750 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 740 720 0 0 {name=l84 lab=vdd}
C {nfet7.sym} 880 920 0 0 {name=N22 model=nmos_lvt nfin=2}
C {lab_pin.sym} 900 890 0 0 {name=l85 lab=q[1]}
C {lab_pin.sym} 860 920 0 0 {name=l86 lab=slice1_b}
C {lab_pin.sym} 900 950 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 900 920 0 0 {name=l88 lab=vss}
T {slice 2 retimed by clk[1]} 0 1040 0 0 0.35 0.35 {}
T {single-phase flip-flop: no local clock inverters} 0 1080 0 0 0.2 0.2 {}
T {2 fin first stage: 5 ps less setup at ss} 0 1110 0 0 0.2 0.2 {}
T {2 fin out: drives the demux} 0 1140 0 0 0.2 0.2 {}
C {pfet7.sym} 80 1240 0 0 {name=N23 model=pmos_lvt nfin=2}
C {lab_pin.sym} 100 1210 0 0 {name=l89 lab=slice2_up}
C {lab_pin.sym} 60 1240 0 0 {name=l90 lab=d[2]}
C {lab_pin.sym} 100 1270 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 100 1240 0 0 {name=l92 lab=vdd}
C {pfet7.sym} 240 1240 0 0 {name=N24 model=pmos_lvt nfin=2}
C {lab_pin.sym} 260 1210 0 0 {name=l93 lab=slice2_x}
C {lab_pin.sym} 220 1240 0 0 {name=l94 lab=clk[1]}
C {lab_pin.sym} 260 1270 0 0 {name=l95 lab=slice2_up}
C {lab_pin.sym} 260 1240 0 0 {name=l96 lab=vdd}
C {nfet7.sym} 80 1440 0 0 {name=N25 model=nmos_lvt nfin=2}
C {lab_pin.sym} 100 1410 0 0 {name=l97 lab=slice2_x}
C {lab_pin.sym} 60 1440 0 0 {name=l98 lab=d[2]}
C {lab_pin.sym} 100 1470 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 100 1440 0 0 {name=l100 lab=vss}
C {pfet7.sym} 400 1240 0 0 {name=N26 model=pmos_lvt nfin=1}
C {lab_pin.sym} 420 1210 0 0 {name=l101 lab=slice2_y}
C {lab_pin.sym} 380 1240 0 0 {name=l102 lab=clk[1]}
C {lab_pin.sym} 420 1270 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 420 1240 0 0 {name=l104 lab=vdd}
C {nfet7.sym} 240 1440 0 0 {name=N27 model=nmos_lvt nfin=2}
C {lab_pin.sym} 260 1410 0 0 {name=l105 lab=slice2_y}
C {lab_pin.sym} 220 1440 0 0 {name=l106 lab=slice2_x}
C {lab_pin.sym} 260 1470 0 0 {name=l107 lab=slice2_foot}
C {lab_pin.sym} 260 1440 0 0 {name=l108 lab=vss}
C {nfet7.sym} 400 1440 0 0 {name=N28 model=nmos_lvt nfin=2}
C {lab_pin.sym} 420 1410 0 0 {name=l109 lab=slice2_foot}
C {lab_pin.sym} 380 1440 0 0 {name=l110 lab=clk[1]}
C {lab_pin.sym} 420 1470 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 420 1440 0 0 {name=l112 lab=vss}
C {pfet7.sym} 560 1240 0 0 {name=N29 model=pmos_lvt nfin=2}
C {lab_pin.sym} 580 1210 0 0 {name=l113 lab=slice2_b}
C {lab_pin.sym} 540 1240 0 0 {name=l114 lab=slice2_y}
C {lab_pin.sym} 580 1270 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 580 1240 0 0 {name=l116 lab=vdd}
C {nfet7.sym} 560 1440 0 0 {name=N30 model=nmos_lvt nfin=2}
C {lab_pin.sym} 580 1410 0 0 {name=l117 lab=slice2_b}
C {lab_pin.sym} 540 1440 0 0 {name=l118 lab=clk[1]}
C {lab_pin.sym} 580 1470 0 0 {name=l119 lab=slice2_tail}
C {lab_pin.sym} 580 1440 0 0 {name=l120 lab=vss}
C {nfet7.sym} 720 1440 0 0 {name=N31 model=nmos_lvt nfin=2}
C {lab_pin.sym} 740 1410 0 0 {name=l121 lab=slice2_tail}
C {lab_pin.sym} 700 1440 0 0 {name=l122 lab=slice2_y}
C {lab_pin.sym} 740 1470 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 740 1440 0 0 {name=l124 lab=vss}
C {pfet7.sym} 720 1240 0 0 {name=N32 model=pmos_lvt nfin=2}
C {lab_pin.sym} 740 1210 0 0 {name=l125 lab=q[2]}
C {lab_pin.sym} 700 1240 0 0 {name=l126 lab=slice2_b}
C {lab_pin.sym} 740 1270 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 740 1240 0 0 {name=l128 lab=vdd}
C {nfet7.sym} 880 1440 0 0 {name=N33 model=nmos_lvt nfin=2}
C {lab_pin.sym} 900 1410 0 0 {name=l129 lab=q[2]}
C {lab_pin.sym} 860 1440 0 0 {name=l130 lab=slice2_b}
C {lab_pin.sym} 900 1470 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 900 1440 0 0 {name=l132 lab=vss}
T {slice 3 retimed by clk[2]} 0 1560 0 0 0.35 0.35 {}
T {single-phase flip-flop: no local clock inverters} 0 1600 0 0 0.2 0.2 {}
T {2 fin first stage: 5 ps less setup at ss} 0 1630 0 0 0.2 0.2 {}
T {2 fin out: drives the demux} 0 1660 0 0 0.2 0.2 {}
C {pfet7.sym} 80 1760 0 0 {name=N34 model=pmos_lvt nfin=2}
C {lab_pin.sym} 100 1730 0 0 {name=l133 lab=slice3_up}
C {lab_pin.sym} 60 1760 0 0 {name=l134 lab=d[3]}
C {lab_pin.sym} 100 1790 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 100 1760 0 0 {name=l136 lab=vdd}
C {pfet7.sym} 240 1760 0 0 {name=N35 model=pmos_lvt nfin=2}
C {lab_pin.sym} 260 1730 0 0 {name=l137 lab=slice3_x}
C {lab_pin.sym} 220 1760 0 0 {name=l138 lab=clk[2]}
C {lab_pin.sym} 260 1790 0 0 {name=l139 lab=slice3_up}
C {lab_pin.sym} 260 1760 0 0 {name=l140 lab=vdd}
C {nfet7.sym} 80 1960 0 0 {name=N36 model=nmos_lvt nfin=2}
C {lab_pin.sym} 100 1930 0 0 {name=l141 lab=slice3_x}
C {lab_pin.sym} 60 1960 0 0 {name=l142 lab=d[3]}
C {lab_pin.sym} 100 1990 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 100 1960 0 0 {name=l144 lab=vss}
C {pfet7.sym} 400 1760 0 0 {name=N37 model=pmos_lvt nfin=1}
C {lab_pin.sym} 420 1730 0 0 {name=l145 lab=slice3_y}
C {lab_pin.sym} 380 1760 0 0 {name=l146 lab=clk[2]}
C {lab_pin.sym} 420 1790 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 420 1760 0 0 {name=l148 lab=vdd}
C {nfet7.sym} 240 1960 0 0 {name=N38 model=nmos_lvt nfin=2}
C {lab_pin.sym} 260 1930 0 0 {name=l149 lab=slice3_y}
C {lab_pin.sym} 220 1960 0 0 {name=l150 lab=slice3_x}
C {lab_pin.sym} 260 1990 0 0 {name=l151 lab=slice3_foot}
C {lab_pin.sym} 260 1960 0 0 {name=l152 lab=vss}
C {nfet7.sym} 400 1960 0 0 {name=N39 model=nmos_lvt nfin=2}
C {lab_pin.sym} 420 1930 0 0 {name=l153 lab=slice3_foot}
C {lab_pin.sym} 380 1960 0 0 {name=l154 lab=clk[2]}
C {lab_pin.sym} 420 1990 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 420 1960 0 0 {name=l156 lab=vss}
C {pfet7.sym} 560 1760 0 0 {name=N40 model=pmos_lvt nfin=2}
C {lab_pin.sym} 580 1730 0 0 {name=l157 lab=slice3_b}
C {lab_pin.sym} 540 1760 0 0 {name=l158 lab=slice3_y}
C {lab_pin.sym} 580 1790 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 580 1760 0 0 {name=l160 lab=vdd}
C {nfet7.sym} 560 1960 0 0 {name=N41 model=nmos_lvt nfin=2}
C {lab_pin.sym} 580 1930 0 0 {name=l161 lab=slice3_b}
C {lab_pin.sym} 540 1960 0 0 {name=l162 lab=clk[2]}
C {lab_pin.sym} 580 1990 0 0 {name=l163 lab=slice3_tail}
C {lab_pin.sym} 580 1960 0 0 {name=l164 lab=vss}
C {nfet7.sym} 720 1960 0 0 {name=N42 model=nmos_lvt nfin=2}
C {lab_pin.sym} 740 1930 0 0 {name=l165 lab=slice3_tail}
C {lab_pin.sym} 700 1960 0 0 {name=l166 lab=slice3_y}
C {lab_pin.sym} 740 1990 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 740 1960 0 0 {name=l168 lab=vss}
C {pfet7.sym} 720 1760 0 0 {name=N43 model=pmos_lvt nfin=2}
C {lab_pin.sym} 740 1730 0 0 {name=l169 lab=q[3]}
C {lab_pin.sym} 700 1760 0 0 {name=l170 lab=slice3_b}
C {lab_pin.sym} 740 1790 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 740 1760 0 0 {name=l172 lab=vdd}
C {nfet7.sym} 880 1960 0 0 {name=N44 model=nmos_lvt nfin=2}
C {lab_pin.sym} 900 1930 0 0 {name=l173 lab=q[3]}
C {lab_pin.sym} 860 1960 0 0 {name=l174 lab=slice3_b}
C {lab_pin.sym} 900 1990 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 900 1960 0 0 {name=l176 lab=vss}
T {dummy loads on clk[1] to clk[3]} 0 2080 0 0 0.35 0.35 {}
T {rx_demux2 hangs its synchroniser, divider and hold latches on clk0,} 0 2120 0 0 0.2 0.2 {}
T {12 P and 10 N fins of gate. Fins tied to the rails load a clock more than fins in a stack,} 0 2150 0 0 0.2 0.2 {}
T {so 10 P and 8 N fins here load each other clock alike, and no slice starts with a systematic skew} 0 2180 0 0 0.2 0.2 {}
C {pfet7.sym} 80 2280 0 0 {name=N45 model=pmos_lvt nfin=10}
C {lab_pin.sym} 100 2250 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 60 2280 0 0 {name=l178 lab=clk[1]}
C {lab_pin.sym} 100 2310 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 100 2280 0 0 {name=l180 lab=vdd}
T {10 fins: clk0 within 0.2 ps of the others} 20 2200 0 0 0.15 0.15 {}
C {nfet7.sym} 80 2480 0 0 {name=N46 model=nmos_lvt nfin=8}
C {lab_pin.sym} 100 2450 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 60 2480 0 0 {name=l182 lab=clk[1]}
C {lab_pin.sym} 100 2510 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 100 2480 0 0 {name=l184 lab=vss}
T {8 fins: with the 10 P fins} 20 2540 0 0 0.15 0.15 {}
C {pfet7.sym} 240 2280 0 0 {name=N47 model=pmos_lvt nfin=10}
C {lab_pin.sym} 260 2250 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 220 2280 0 0 {name=l186 lab=clk[2]}
C {lab_pin.sym} 260 2310 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 260 2280 0 0 {name=l188 lab=vdd}
T {10 fins: clk0 within 0.2 ps of the others} 180 2200 0 0 0.15 0.15 {}
C {nfet7.sym} 240 2480 0 0 {name=N48 model=nmos_lvt nfin=8}
C {lab_pin.sym} 260 2450 0 0 {name=l189 lab=vss}
C {lab_pin.sym} 220 2480 0 0 {name=l190 lab=clk[2]}
C {lab_pin.sym} 260 2510 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 260 2480 0 0 {name=l192 lab=vss}
T {8 fins: with the 10 P fins} 180 2540 0 0 0.15 0.15 {}
C {pfet7.sym} 400 2280 0 0 {name=N49 model=pmos_lvt nfin=10}
C {lab_pin.sym} 420 2250 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 380 2280 0 0 {name=l194 lab=clk[3]}
C {lab_pin.sym} 420 2310 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 420 2280 0 0 {name=l196 lab=vdd}
T {10 fins: clk0 within 0.2 ps of the others} 340 2200 0 0 0.15 0.15 {}
C {nfet7.sym} 400 2480 0 0 {name=N50 model=nmos_lvt nfin=8}
C {lab_pin.sym} 420 2450 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 380 2480 0 0 {name=l198 lab=clk[3]}
C {lab_pin.sym} 420 2510 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 420 2480 0 0 {name=l200 lab=vss}
T {8 fins: with the 10 P fins} 340 2540 0 0 0.15 0.15 {}
