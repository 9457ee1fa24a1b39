v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=d[7]}
C {ipin.sym} -600 40 0 0 {name=p2 lab=d[6]}
C {ipin.sym} -600 80 0 0 {name=p3 lab=d[5]}
C {ipin.sym} -600 120 0 0 {name=p4 lab=d[4]}
C {ipin.sym} -600 160 0 0 {name=p5 lab=d[3]}
C {ipin.sym} -600 200 0 0 {name=p6 lab=d[2]}
C {ipin.sym} -600 240 0 0 {name=p7 lab=d[1]}
C {ipin.sym} -600 280 0 0 {name=p8 lab=d[0]}
C {ipin.sym} -600 320 0 0 {name=p9 lab=clk2g_tx}
C {ipin.sym} -600 360 0 0 {name=p10 lab=rst}
C {ipin.sym} -600 400 0 0 {name=p11 lab=ph0}
C {ipin.sym} -600 440 0 0 {name=p12 lab=ph2}
C {ipin.sym} -600 480 0 0 {name=p13 lab=ph4}
C {ipin.sym} -600 520 0 0 {name=p14 lab=ph6}
C {opin.sym} -600 560 0 0 {name=p15 lab=q[3]}
C {opin.sym} -600 600 0 0 {name=p16 lab=q[2]}
C {opin.sym} -600 640 0 0 {name=p17 lab=q[1]}
C {opin.sym} -600 680 0 0 {name=p18 lab=q[0]}
C {iopin.sym} -600 720 0 0 {name=p19 lab=vdd}
C {iopin.sym} -600 760 0 0 {name=p20 lab=vss}
T {word phase from the write clock} 0 0 0 0 0.35 0.35 {}
T {ph6 samples clk2g_tx at least 75 ps from either edge} 0 40 0 0 0.2 0.2 {}
T {word6 is high from ph6 after clk2g_tx rises, word2 one ph2 later and word4 one ph4 later} 0 70 0 0 0.2 0.2 {}
T {word2 clocks the capture flip-flops and selects lane 1, half a 4 GHz cycle away from the ph6 edges} 0 100 0 0 0.2 0.2 {}
C {pfet7.sym} 80 200 0 0 {name=N1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 100 170 0 0 {name=l1 lab=word6_up}
C {lab_pin.sym} 60 200 0 0 {name=l2 lab=clk2g_tx}
C {lab_pin.sym} 100 230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 100 200 0 0 {name=l4 lab=vdd}
C {pfet7.sym} 240 200 0 0 {name=N2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 260 170 0 0 {name=l5 lab=word6_x}
C {lab_pin.sym} 220 200 0 0 {name=l6 lab=ph6}
C {lab_pin.sym} 260 230 0 0 {name=l7 lab=word6_up}
C {lab_pin.sym} 260 200 0 0 {name=l8 lab=vdd}
C {nfet7.sym} 80 400 0 0 {name=N3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 100 370 0 0 {name=l9 lab=word6_x}
C {lab_pin.sym} 60 400 0 0 {name=l10 lab=clk2g_tx}
C {lab_pin.sym} 100 430 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 100 400 0 0 {name=l12 lab=vss}
C {pfet7.sym} 400 200 0 0 {name=N4 model=pmos_lvt nfin=1}
C {lab_pin.sym} 420 170 0 0 {name=l13 lab=word6_y}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=ph6}
C {lab_pin.sym} 420 230 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 420 200 0 0 {name=l16 lab=vdd}
C {nfet7.sym} 240 400 0 0 {name=N5 model=nmos_lvt nfin=2}
C {lab_pin.sym} 260 370 0 0 {name=l17 lab=word6_y}
C {lab_pin.sym} 220 400 0 0 {name=l18 lab=word6_x}
C {lab_pin.sym} 260 430 0 0 {name=l19 lab=word6_foot}
C {lab_pin.sym} 260 400 0 0 {name=l20 lab=vss}
C {nfet7.sym} 400 400 0 0 {name=N6 model=nmos_lvt nfin=2}
C {lab_pin.sym} 420 370 0 0 {name=l21 lab=word6_foot}
C {lab_pin.sym} 380 400 0 0 {name=l22 lab=ph6}
C {lab_pin.sym} 420 430 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l24 lab=vss}
C {pfet7.sym} 560 200 0 0 {name=N7 model=pmos_lvt nfin=1}
C {lab_pin.sym} 580 170 0 0 {name=l25 lab=word6_b}
C {lab_pin.sym} 540 200 0 0 {name=l26 lab=word6_y}
C {lab_pin.sym} 580 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l28 lab=vdd}
C {nfet7.sym} 560 400 0 0 {name=N8 model=nmos_lvt nfin=1}
C {lab_pin.sym} 580 370 0 0 {name=l29 lab=word6_b}
C {lab_pin.sym} 540 400 0 0 {name=l30 lab=ph6}
C {lab_pin.sym} 580 430 0 0 {name=l31 lab=word6_tail}
C {lab_pin.sym} 580 400 0 0 {name=l32 lab=vss}
C {nfet7.sym} 720 400 0 0 {name=N9 model=nmos_lvt nfin=1}
C {lab_pin.sym} 740 370 0 0 {name=l33 lab=word6_tail}
C {lab_pin.sym} 700 400 0 0 {name=l34 lab=word6_y}
C {lab_pin.sym} 740 430 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 740 400 0 0 {name=l36 lab=vss}
C {pfet7.sym} 720 200 0 0 {name=N10 model=pmos_lvt nfin=1}
C {lab_pin.sym} 740 170 0 0 {name=l37 lab=word6}
C {lab_pin.sym} 700 200 0 0 {name=l38 lab=word6_b}
C {lab_pin.sym} 740 230 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 740 200 0 0 {name=l40 lab=vdd}
C {nfet7.sym} 880 400 0 0 {name=N11 model=nmos_lvt nfin=1}
C {lab_pin.sym} 900 370 0 0 {name=l41 lab=word6}
C {lab_pin.sym} 860 400 0 0 {name=l42 lab=word6_b}
C {lab_pin.sym} 900 430 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 900 400 0 0 {name=l44 lab=vss}
C {pfet7.sym} 880 200 0 0 {name=N12 model=pmos_lvt nfin=1}
C {lab_pin.sym} 900 170 0 0 {name=l45 lab=word4_up}
C {lab_pin.sym} 860 200 0 0 {name=l46 lab=word6_b}
C {lab_pin.sym} 900 230 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 900 200 0 0 {name=l48 lab=vdd}
C {pfet7.sym} 1040 200 0 0 {name=N13 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1060 170 0 0 {name=l49 lab=word4_x}
C {lab_pin.sym} 1020 200 0 0 {name=l50 lab=ph4}
C {lab_pin.sym} 1060 230 0 0 {name=l51 lab=word4_up}
C {lab_pin.sym} 1060 200 0 0 {name=l52 lab=vdd}
C {nfet7.sym} 1040 400 0 0 {name=N14 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1060 370 0 0 {name=l53 lab=word4_x}
C {lab_pin.sym} 1020 400 0 0 {name=l54 lab=word6_b}
C {lab_pin.sym} 1060 430 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1060 400 0 0 {name=l56 lab=vss}
C {pfet7.sym} 1200 200 0 0 {name=N15 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1220 170 0 0 {name=l57 lab=word4_y}
C {lab_pin.sym} 1180 200 0 0 {name=l58 lab=ph4}
C {lab_pin.sym} 1220 230 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1220 200 0 0 {name=l60 lab=vdd}
C {nfet7.sym} 1200 400 0 0 {name=N16 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1220 370 0 0 {name=l61 lab=word4_y}
C {lab_pin.sym} 1180 400 0 0 {name=l62 lab=word4_x}
C {lab_pin.sym} 1220 430 0 0 {name=l63 lab=word4_foot}
C {lab_pin.sym} 1220 400 0 0 {name=l64 lab=vss}
C {nfet7.sym} 1360 400 0 0 {name=N17 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1380 370 0 0 {name=l65 lab=word4_foot}
C {lab_pin.sym} 1340 400 0 0 {name=l66 lab=ph4}
C {lab_pin.sym} 1380 430 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1380 400 0 0 {name=l68 lab=vss}
C {pfet7.sym} 1360 200 0 0 {name=N18 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1380 170 0 0 {name=l69 lab=word4}
C {lab_pin.sym} 1340 200 0 0 {name=l70 lab=word4_y}
C {lab_pin.sym} 1380 230 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1380 200 0 0 {name=l72 lab=vdd}
C {nfet7.sym} 1520 400 0 0 {name=N19 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1540 370 0 0 {name=l73 lab=word4}
C {lab_pin.sym} 1500 400 0 0 {name=l74 lab=ph4}
C {lab_pin.sym} 1540 430 0 0 {name=l75 lab=word4_tail}
C {lab_pin.sym} 1540 400 0 0 {name=l76 lab=vss}
C {nfet7.sym} 1680 400 0 0 {name=N20 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1700 370 0 0 {name=l77 lab=word4_tail}
C {lab_pin.sym} 1660 400 0 0 {name=l78 lab=word4_y}
C {lab_pin.sym} 1700 430 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1700 400 0 0 {name=l80 lab=vss}
C {pfet7.sym} 1520 200 0 0 {name=N21 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1540 170 0 0 {name=l81 lab=word4_b}
C {lab_pin.sym} 1500 200 0 0 {name=l82 lab=word4}
C {lab_pin.sym} 1540 230 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1540 200 0 0 {name=l84 lab=vdd}
C {nfet7.sym} 1840 400 0 0 {name=N22 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1860 370 0 0 {name=l85 lab=word4_b}
C {lab_pin.sym} 1820 400 0 0 {name=l86 lab=word4}
C {lab_pin.sym} 1860 430 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1860 400 0 0 {name=l88 lab=vss}
C {pfet7.sym} 1680 200 0 0 {name=N23 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1700 170 0 0 {name=l89 lab=capture_clk}
C {lab_pin.sym} 1660 200 0 0 {name=l90 lab=word2_b}
C {lab_pin.sym} 1700 230 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1700 200 0 0 {name=l92 lab=vdd}
C {nfet7.sym} 2000 400 0 0 {name=N24 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2020 370 0 0 {name=l93 lab=capture_clk}
C {lab_pin.sym} 1980 400 0 0 {name=l94 lab=word2_b}
C {lab_pin.sym} 2020 430 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2020 400 0 0 {name=l96 lab=vss}
C {pfet7.sym} 1840 200 0 0 {name=N25 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1860 170 0 0 {name=l97 lab=word2_up}
C {lab_pin.sym} 1820 200 0 0 {name=l98 lab=word6_b}
C {lab_pin.sym} 1860 230 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1860 200 0 0 {name=l100 lab=vdd}
C {pfet7.sym} 2000 200 0 0 {name=N26 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2020 170 0 0 {name=l101 lab=word2_x}
C {lab_pin.sym} 1980 200 0 0 {name=l102 lab=ph2}
C {lab_pin.sym} 2020 230 0 0 {name=l103 lab=word2_up}
C {lab_pin.sym} 2020 200 0 0 {name=l104 lab=vdd}
C {nfet7.sym} 2160 400 0 0 {name=N27 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2180 370 0 0 {name=l105 lab=word2_x}
C {lab_pin.sym} 2140 400 0 0 {name=l106 lab=word6_b}
C {lab_pin.sym} 2180 430 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 2180 400 0 0 {name=l108 lab=vss}
C {pfet7.sym} 2160 200 0 0 {name=N28 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2180 170 0 0 {name=l109 lab=word2_y}
C {lab_pin.sym} 2140 200 0 0 {name=l110 lab=ph2}
C {lab_pin.sym} 2180 230 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 2180 200 0 0 {name=l112 lab=vdd}
C {nfet7.sym} 2320 400 0 0 {name=N29 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2340 370 0 0 {name=l113 lab=word2_y}
C {lab_pin.sym} 2300 400 0 0 {name=l114 lab=word2_x}
C {lab_pin.sym} 2340 430 0 0 {name=l115 lab=word2_foot}
C {lab_pin.sym} 2340 400 0 0 {name=l116 lab=vss}
C {nfet7.sym} 2480 400 0 0 {name=N30 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2500 370 0 0 {name=l117 lab=word2_foot}
C {lab_pin.sym} 2460 400 0 0 {name=l118 lab=ph2}
C {lab_pin.sym} 2500 430 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2500 400 0 0 {name=l120 lab=vss}
C {pfet7.sym} 2320 200 0 0 {name=N31 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2340 170 0 0 {name=l121 lab=word2}
C {lab_pin.sym} 2300 200 0 0 {name=l122 lab=word2_y}
C {lab_pin.sym} 2340 230 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 2340 200 0 0 {name=l124 lab=vdd}
C {nfet7.sym} 2640 400 0 0 {name=N32 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2660 370 0 0 {name=l125 lab=word2}
C {lab_pin.sym} 2620 400 0 0 {name=l126 lab=ph2}
C {lab_pin.sym} 2660 430 0 0 {name=l127 lab=word2_tail}
C {lab_pin.sym} 2660 400 0 0 {name=l128 lab=vss}
C {nfet7.sym} 2800 400 0 0 {name=N33 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2820 370 0 0 {name=l129 lab=word2_tail}
C {lab_pin.sym} 2780 400 0 0 {name=l130 lab=word2_y}
C {lab_pin.sym} 2820 430 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 2820 400 0 0 {name=l132 lab=vss}
C {pfet7.sym} 2480 200 0 0 {name=N34 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2500 170 0 0 {name=l133 lab=word2_b}
C {lab_pin.sym} 2460 200 0 0 {name=l134 lab=word2}
C {lab_pin.sym} 2500 230 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 2500 200 0 0 {name=l136 lab=vdd}
C {nfet7.sym} 2960 400 0 0 {name=N35 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2980 370 0 0 {name=l137 lab=word2_b}
C {lab_pin.sym} 2940 400 0 0 {name=l138 lab=word2}
C {lab_pin.sym} 2980 430 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 2980 400 0 0 {name=l140 lab=vss}
T {1 fin like the word6 and word4 flip-flops, since word2 drives one inverter and two pass gates} 1840 120 0 0 0.15 0.15 {}
T {2 fin: drives capture_clk into five capture flip-flops} 1640 470 0 0 0.15 0.15 {}
T {d[2] captured on ph4} 0 520 0 0 0.35 0.35 {}
T {ph4 samples d[2] about 290 ps after it moves and 200 ps before it moves again} 0 560 0 0 0.2 0.2 {}
T {so that lane 2 does not sample the input only 80 ps after it moves} 0 590 0 0 0.2 0.2 {}
C {pfet7.sym} 80 720 0 0 {name=N36 model=pmos_lvt nfin=1}
C {lab_pin.sym} 100 690 0 0 {name=l141 lab=held2_up}
C {lab_pin.sym} 60 720 0 0 {name=l142 lab=d[2]}
C {lab_pin.sym} 100 750 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 100 720 0 0 {name=l144 lab=vdd}
C {pfet7.sym} 240 720 0 0 {name=N37 model=pmos_lvt nfin=1}
C {lab_pin.sym} 260 690 0 0 {name=l145 lab=held2_x}
C {lab_pin.sym} 220 720 0 0 {name=l146 lab=ph4}
C {lab_pin.sym} 260 750 0 0 {name=l147 lab=held2_up}
C {lab_pin.sym} 260 720 0 0 {name=l148 lab=vdd}
C {nfet7.sym} 80 920 0 0 {name=N38 model=nmos_lvt nfin=1}
C {lab_pin.sym} 100 890 0 0 {name=l149 lab=held2_x}
C {lab_pin.sym} 60 920 0 0 {name=l150 lab=d[2]}
C {lab_pin.sym} 100 950 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 100 920 0 0 {name=l152 lab=vss}
C {pfet7.sym} 400 720 0 0 {name=N39 model=pmos_lvt nfin=1}
C {lab_pin.sym} 420 690 0 0 {name=l153 lab=held2_y}
C {lab_pin.sym} 380 720 0 0 {name=l154 lab=ph4}
C {lab_pin.sym} 420 750 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 420 720 0 0 {name=l156 lab=vdd}
C {nfet7.sym} 240 920 0 0 {name=N40 model=nmos_lvt nfin=2}
C {lab_pin.sym} 260 890 0 0 {name=l157 lab=held2_y}
C {lab_pin.sym} 220 920 0 0 {name=l158 lab=held2_x}
C {lab_pin.sym} 260 950 0 0 {name=l159 lab=held2_foot}
C {lab_pin.sym} 260 920 0 0 {name=l160 lab=vss}
C {nfet7.sym} 400 920 0 0 {name=N41 model=nmos_lvt nfin=2}
C {lab_pin.sym} 420 890 0 0 {name=l161 lab=held2_foot}
C {lab_pin.sym} 380 920 0 0 {name=l162 lab=ph4}
C {lab_pin.sym} 420 950 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 420 920 0 0 {name=l164 lab=vss}
C {pfet7.sym} 560 720 0 0 {name=N42 model=pmos_lvt nfin=1}
C {lab_pin.sym} 580 690 0 0 {name=l165 lab=held2_b}
C {lab_pin.sym} 540 720 0 0 {name=l166 lab=held2_y}
C {lab_pin.sym} 580 750 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 580 720 0 0 {name=l168 lab=vdd}
C {nfet7.sym} 560 920 0 0 {name=N43 model=nmos_lvt nfin=1}
C {lab_pin.sym} 580 890 0 0 {name=l169 lab=held2_b}
C {lab_pin.sym} 540 920 0 0 {name=l170 lab=ph4}
C {lab_pin.sym} 580 950 0 0 {name=l171 lab=held2_tail}
C {lab_pin.sym} 580 920 0 0 {name=l172 lab=vss}
C {nfet7.sym} 720 920 0 0 {name=N44 model=nmos_lvt nfin=1}
C {lab_pin.sym} 740 890 0 0 {name=l173 lab=held2_tail}
C {lab_pin.sym} 700 920 0 0 {name=l174 lab=held2_y}
C {lab_pin.sym} 740 950 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 740 920 0 0 {name=l176 lab=vss}
C {pfet7.sym} 720 720 0 0 {name=N45 model=pmos_lvt nfin=1}
C {lab_pin.sym} 740 690 0 0 {name=l177 lab=held2}
C {lab_pin.sym} 700 720 0 0 {name=l178 lab=held2_b}
C {lab_pin.sym} 740 750 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 740 720 0 0 {name=l180 lab=vdd}
C {nfet7.sym} 880 920 0 0 {name=N46 model=nmos_lvt nfin=1}
C {lab_pin.sym} 900 890 0 0 {name=l181 lab=held2}
C {lab_pin.sym} 860 920 0 0 {name=l182 lab=held2_b}
C {lab_pin.sym} 900 950 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 900 920 0 0 {name=l184 lab=vss}
T {second half and d[3] captured on capture_clk} 0 1040 0 0 0.35 0.35 {}
T {capture_clk rises 230 to 250 ps after d moves and 250 to 270 ps before it moves again} 0 1080 0 0 0.2 0.2 {}
T {1 fin out: each drives one pass gate} 0 1110 0 0 0.2 0.2 {}
C {pfet7.sym} 80 1240 0 0 {name=N47 model=pmos_lvt nfin=1}
C {lab_pin.sym} 100 1210 0 0 {name=l185 lab=held3_up}
C {lab_pin.sym} 60 1240 0 0 {name=l186 lab=d[3]}
C {lab_pin.sym} 100 1270 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 100 1240 0 0 {name=l188 lab=vdd}
C {pfet7.sym} 240 1240 0 0 {name=N48 model=pmos_lvt nfin=1}
C {lab_pin.sym} 260 1210 0 0 {name=l189 lab=held3_x}
C {lab_pin.sym} 220 1240 0 0 {name=l190 lab=capture_clk}
C {lab_pin.sym} 260 1270 0 0 {name=l191 lab=held3_up}
C {lab_pin.sym} 260 1240 0 0 {name=l192 lab=vdd}
C {nfet7.sym} 80 1440 0 0 {name=N49 model=nmos_lvt nfin=1}
C {lab_pin.sym} 100 1410 0 0 {name=l193 lab=held3_x}
C {lab_pin.sym} 60 1440 0 0 {name=l194 lab=d[3]}
C {lab_pin.sym} 100 1470 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 100 1440 0 0 {name=l196 lab=vss}
C {pfet7.sym} 400 1240 0 0 {name=N50 model=pmos_lvt nfin=1}
C {lab_pin.sym} 420 1210 0 0 {name=l197 lab=held3_y}
C {lab_pin.sym} 380 1240 0 0 {name=l198 lab=capture_clk}
C {lab_pin.sym} 420 1270 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 420 1240 0 0 {name=l200 lab=vdd}
C {nfet7.sym} 240 1440 0 0 {name=N51 model=nmos_lvt nfin=2}
C {lab_pin.sym} 260 1410 0 0 {name=l201 lab=held3_y}
C {lab_pin.sym} 220 1440 0 0 {name=l202 lab=held3_x}
C {lab_pin.sym} 260 1470 0 0 {name=l203 lab=held3_foot}
C {lab_pin.sym} 260 1440 0 0 {name=l204 lab=vss}
C {nfet7.sym} 400 1440 0 0 {name=N52 model=nmos_lvt nfin=2}
C {lab_pin.sym} 420 1410 0 0 {name=l205 lab=held3_foot}
C {lab_pin.sym} 380 1440 0 0 {name=l206 lab=capture_clk}
C {lab_pin.sym} 420 1470 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 420 1440 0 0 {name=l208 lab=vss}
C {pfet7.sym} 560 1240 0 0 {name=N53 model=pmos_lvt nfin=1}
C {lab_pin.sym} 580 1210 0 0 {name=l209 lab=held3_b}
C {lab_pin.sym} 540 1240 0 0 {name=l210 lab=held3_y}
C {lab_pin.sym} 580 1270 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 580 1240 0 0 {name=l212 lab=vdd}
C {nfet7.sym} 560 1440 0 0 {name=N54 model=nmos_lvt nfin=1}
C {lab_pin.sym} 580 1410 0 0 {name=l213 lab=held3_b}
C {lab_pin.sym} 540 1440 0 0 {name=l214 lab=capture_clk}
C {lab_pin.sym} 580 1470 0 0 {name=l215 lab=held3_tail}
C {lab_pin.sym} 580 1440 0 0 {name=l216 lab=vss}
C {nfet7.sym} 720 1440 0 0 {name=N55 model=nmos_lvt nfin=1}
C {lab_pin.sym} 740 1410 0 0 {name=l217 lab=held3_tail}
C {lab_pin.sym} 700 1440 0 0 {name=l218 lab=held3_y}
C {lab_pin.sym} 740 1470 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 740 1440 0 0 {name=l220 lab=vss}
C {pfet7.sym} 720 1240 0 0 {name=N56 model=pmos_lvt nfin=1}
C {lab_pin.sym} 740 1210 0 0 {name=l221 lab=held3}
C {lab_pin.sym} 700 1240 0 0 {name=l222 lab=held3_b}
C {lab_pin.sym} 740 1270 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 740 1240 0 0 {name=l224 lab=vdd}
C {nfet7.sym} 880 1440 0 0 {name=N57 model=nmos_lvt nfin=1}
C {lab_pin.sym} 900 1410 0 0 {name=l225 lab=held3}
C {lab_pin.sym} 860 1440 0 0 {name=l226 lab=held3_b}
C {lab_pin.sym} 900 1470 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 900 1440 0 0 {name=l228 lab=vss}
C {pfet7.sym} 880 1240 0 0 {name=N58 model=pmos_lvt nfin=1}
C {lab_pin.sym} 900 1210 0 0 {name=l229 lab=held4_up}
C {lab_pin.sym} 860 1240 0 0 {name=l230 lab=d[4]}
C {lab_pin.sym} 900 1270 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 900 1240 0 0 {name=l232 lab=vdd}
C {pfet7.sym} 1040 1240 0 0 {name=N59 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1060 1210 0 0 {name=l233 lab=held4_x}
C {lab_pin.sym} 1020 1240 0 0 {name=l234 lab=capture_clk}
C {lab_pin.sym} 1060 1270 0 0 {name=l235 lab=held4_up}
C {lab_pin.sym} 1060 1240 0 0 {name=l236 lab=vdd}
C {nfet7.sym} 1040 1440 0 0 {name=N60 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1060 1410 0 0 {name=l237 lab=held4_x}
C {lab_pin.sym} 1020 1440 0 0 {name=l238 lab=d[4]}
C {lab_pin.sym} 1060 1470 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 1060 1440 0 0 {name=l240 lab=vss}
C {pfet7.sym} 1200 1240 0 0 {name=N61 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1220 1210 0 0 {name=l241 lab=held4_y}
C {lab_pin.sym} 1180 1240 0 0 {name=l242 lab=capture_clk}
C {lab_pin.sym} 1220 1270 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 1220 1240 0 0 {name=l244 lab=vdd}
C {nfet7.sym} 1200 1440 0 0 {name=N62 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1220 1410 0 0 {name=l245 lab=held4_y}
C {lab_pin.sym} 1180 1440 0 0 {name=l246 lab=held4_x}
C {lab_pin.sym} 1220 1470 0 0 {name=l247 lab=held4_foot}
C {lab_pin.sym} 1220 1440 0 0 {name=l248 lab=vss}
C {nfet7.sym} 1360 1440 0 0 {name=N63 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1380 1410 0 0 {name=l249 lab=held4_foot}
C {lab_pin.sym} 1340 1440 0 0 {name=l250 lab=capture_clk}
C {lab_pin.sym} 1380 1470 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 1380 1440 0 0 {name=l252 lab=vss}
C {pfet7.sym} 1360 1240 0 0 {name=N64 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1380 1210 0 0 {name=l253 lab=held4_b}
C {lab_pin.sym} 1340 1240 0 0 {name=l254 lab=held4_y}
C {lab_pin.sym} 1380 1270 0 0 {name=l255 lab=vdd}
C {lab_pin.sym} 1380 1240 0 0 {name=l256 lab=vdd}
C {nfet7.sym} 1520 1440 0 0 {name=N65 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1540 1410 0 0 {name=l257 lab=held4_b}
C {lab_pin.sym} 1500 1440 0 0 {name=l258 lab=capture_clk}
C {lab_pin.sym} 1540 1470 0 0 {name=l259 lab=held4_tail}
C {lab_pin.sym} 1540 1440 0 0 {name=l260 lab=vss}
C {nfet7.sym} 1680 1440 0 0 {name=N66 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1700 1410 0 0 {name=l261 lab=held4_tail}
C {lab_pin.sym} 1660 1440 0 0 {name=l262 lab=held4_y}
C {lab_pin.sym} 1700 1470 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 1700 1440 0 0 {name=l264 lab=vss}
C {pfet7.sym} 1520 1240 0 0 {name=N67 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1540 1210 0 0 {name=l265 lab=held4}
C {lab_pin.sym} 1500 1240 0 0 {name=l266 lab=held4_b}
C {lab_pin.sym} 1540 1270 0 0 {name=l267 lab=vdd}
C {lab_pin.sym} 1540 1240 0 0 {name=l268 lab=vdd}
C {nfet7.sym} 1840 1440 0 0 {name=N68 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1860 1410 0 0 {name=l269 lab=held4}
C {lab_pin.sym} 1820 1440 0 0 {name=l270 lab=held4_b}
C {lab_pin.sym} 1860 1470 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 1860 1440 0 0 {name=l272 lab=vss}
C {pfet7.sym} 1680 1240 0 0 {name=N69 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1700 1210 0 0 {name=l273 lab=held5_up}
C {lab_pin.sym} 1660 1240 0 0 {name=l274 lab=d[5]}
C {lab_pin.sym} 1700 1270 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 1700 1240 0 0 {name=l276 lab=vdd}
C {pfet7.sym} 1840 1240 0 0 {name=N70 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1860 1210 0 0 {name=l277 lab=held5_x}
C {lab_pin.sym} 1820 1240 0 0 {name=l278 lab=capture_clk}
C {lab_pin.sym} 1860 1270 0 0 {name=l279 lab=held5_up}
C {lab_pin.sym} 1860 1240 0 0 {name=l280 lab=vdd}
C {nfet7.sym} 2000 1440 0 0 {name=N71 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2020 1410 0 0 {name=l281 lab=held5_x}
C {lab_pin.sym} 1980 1440 0 0 {name=l282 lab=d[5]}
C {lab_pin.sym} 2020 1470 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 2020 1440 0 0 {name=l284 lab=vss}
C {pfet7.sym} 2000 1240 0 0 {name=N72 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2020 1210 0 0 {name=l285 lab=held5_y}
C {lab_pin.sym} 1980 1240 0 0 {name=l286 lab=capture_clk}
C {lab_pin.sym} 2020 1270 0 0 {name=l287 lab=vdd}
C {lab_pin.sym} 2020 1240 0 0 {name=l288 lab=vdd}
C {nfet7.sym} 2160 1440 0 0 {name=N73 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2180 1410 0 0 {name=l289 lab=held5_y}
C {lab_pin.sym} 2140 1440 0 0 {name=l290 lab=held5_x}
C {lab_pin.sym} 2180 1470 0 0 {name=l291 lab=held5_foot}
C {lab_pin.sym} 2180 1440 0 0 {name=l292 lab=vss}
C {nfet7.sym} 2320 1440 0 0 {name=N74 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2340 1410 0 0 {name=l293 lab=held5_foot}
C {lab_pin.sym} 2300 1440 0 0 {name=l294 lab=capture_clk}
C {lab_pin.sym} 2340 1470 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 2340 1440 0 0 {name=l296 lab=vss}
C {pfet7.sym} 2160 1240 0 0 {name=N75 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2180 1210 0 0 {name=l297 lab=held5_b}
C {lab_pin.sym} 2140 1240 0 0 {name=l298 lab=held5_y}
C {lab_pin.sym} 2180 1270 0 0 {name=l299 lab=vdd}
C {lab_pin.sym} 2180 1240 0 0 {name=l300 lab=vdd}
C {nfet7.sym} 2480 1440 0 0 {name=N76 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2500 1410 0 0 {name=l301 lab=held5_b}
C {lab_pin.sym} 2460 1440 0 0 {name=l302 lab=capture_clk}
C {lab_pin.sym} 2500 1470 0 0 {name=l303 lab=held5_tail}
C {lab_pin.sym} 2500 1440 0 0 {name=l304 lab=vss}
C {nfet7.sym} 2640 1440 0 0 {name=N77 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2660 1410 0 0 {name=l305 lab=held5_tail}
C {lab_pin.sym} 2620 1440 0 0 {name=l306 lab=held5_y}
C {lab_pin.sym} 2660 1470 0 0 {name=l307 lab=vss}
C {lab_pin.sym} 2660 1440 0 0 {name=l308 lab=vss}
C {pfet7.sym} 2320 1240 0 0 {name=N78 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2340 1210 0 0 {name=l309 lab=held5}
C {lab_pin.sym} 2300 1240 0 0 {name=l310 lab=held5_b}
C {lab_pin.sym} 2340 1270 0 0 {name=l311 lab=vdd}
C {lab_pin.sym} 2340 1240 0 0 {name=l312 lab=vdd}
C {nfet7.sym} 2800 1440 0 0 {name=N79 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2820 1410 0 0 {name=l313 lab=held5}
C {lab_pin.sym} 2780 1440 0 0 {name=l314 lab=held5_b}
C {lab_pin.sym} 2820 1470 0 0 {name=l315 lab=vss}
C {lab_pin.sym} 2820 1440 0 0 {name=l316 lab=vss}
C {pfet7.sym} 2480 1240 0 0 {name=N80 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2500 1210 0 0 {name=l317 lab=held6_up}
C {lab_pin.sym} 2460 1240 0 0 {name=l318 lab=d[6]}
C {lab_pin.sym} 2500 1270 0 0 {name=l319 lab=vdd}
C {lab_pin.sym} 2500 1240 0 0 {name=l320 lab=vdd}
C {pfet7.sym} 2640 1240 0 0 {name=N81 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2660 1210 0 0 {name=l321 lab=held6_x}
C {lab_pin.sym} 2620 1240 0 0 {name=l322 lab=capture_clk}
C {lab_pin.sym} 2660 1270 0 0 {name=l323 lab=held6_up}
C {lab_pin.sym} 2660 1240 0 0 {name=l324 lab=vdd}
C {nfet7.sym} 2960 1440 0 0 {name=N82 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2980 1410 0 0 {name=l325 lab=held6_x}
C {lab_pin.sym} 2940 1440 0 0 {name=l326 lab=d[6]}
C {lab_pin.sym} 2980 1470 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 2980 1440 0 0 {name=l328 lab=vss}
C {pfet7.sym} 2800 1240 0 0 {name=N83 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2820 1210 0 0 {name=l329 lab=held6_y}
C {lab_pin.sym} 2780 1240 0 0 {name=l330 lab=capture_clk}
C {lab_pin.sym} 2820 1270 0 0 {name=l331 lab=vdd}
C {lab_pin.sym} 2820 1240 0 0 {name=l332 lab=vdd}
C {nfet7.sym} 3120 1440 0 0 {name=N84 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3140 1410 0 0 {name=l333 lab=held6_y}
C {lab_pin.sym} 3100 1440 0 0 {name=l334 lab=held6_x}
C {lab_pin.sym} 3140 1470 0 0 {name=l335 lab=held6_foot}
C {lab_pin.sym} 3140 1440 0 0 {name=l336 lab=vss}
C {nfet7.sym} 3280 1440 0 0 {name=N85 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3300 1410 0 0 {name=l337 lab=held6_foot}
C {lab_pin.sym} 3260 1440 0 0 {name=l338 lab=capture_clk}
C {lab_pin.sym} 3300 1470 0 0 {name=l339 lab=vss}
C {lab_pin.sym} 3300 1440 0 0 {name=l340 lab=vss}
C {pfet7.sym} 2960 1240 0 0 {name=N86 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2980 1210 0 0 {name=l341 lab=held6_b}
C {lab_pin.sym} 2940 1240 0 0 {name=l342 lab=held6_y}
C {lab_pin.sym} 2980 1270 0 0 {name=l343 lab=vdd}
C {lab_pin.sym} 2980 1240 0 0 {name=l344 lab=vdd}
C {nfet7.sym} 3440 1440 0 0 {name=N87 model=nmos_lvt nfin=1}
C {lab_pin.sym} 3460 1410 0 0 {name=l345 lab=held6_b}
C {lab_pin.sym} 3420 1440 0 0 {name=l346 lab=capture_clk}
C {lab_pin.sym} 3460 1470 0 0 {name=l347 lab=held6_tail}
C {lab_pin.sym} 3460 1440 0 0 {name=l348 lab=vss}
C {nfet7.sym} 3600 1440 0 0 {name=N88 model=nmos_lvt nfin=1}
C {lab_pin.sym} 3620 1410 0 0 {name=l349 lab=held6_tail}
C {lab_pin.sym} 3580 1440 0 0 {name=l350 lab=held6_y}
C {lab_pin.sym} 3620 1470 0 0 {name=l351 lab=vss}
C {lab_pin.sym} 3620 1440 0 0 {name=l352 lab=vss}
C {pfet7.sym} 3120 1240 0 0 {name=N89 model=pmos_lvt nfin=1}
C {lab_pin.sym} 3140 1210 0 0 {name=l353 lab=held6}
C {lab_pin.sym} 3100 1240 0 0 {name=l354 lab=held6_b}
C {lab_pin.sym} 3140 1270 0 0 {name=l355 lab=vdd}
C {lab_pin.sym} 3140 1240 0 0 {name=l356 lab=vdd}
C {nfet7.sym} 3760 1440 0 0 {name=N90 model=nmos_lvt nfin=1}
C {lab_pin.sym} 3780 1410 0 0 {name=l357 lab=held6}
C {lab_pin.sym} 3740 1440 0 0 {name=l358 lab=held6_b}
C {lab_pin.sym} 3780 1470 0 0 {name=l359 lab=vss}
C {lab_pin.sym} 3780 1440 0 0 {name=l360 lab=vss}
C {pfet7.sym} 3280 1240 0 0 {name=N91 model=pmos_lvt nfin=1}
C {lab_pin.sym} 3300 1210 0 0 {name=l361 lab=held7_up}
C {lab_pin.sym} 3260 1240 0 0 {name=l362 lab=d[7]}
C {lab_pin.sym} 3300 1270 0 0 {name=l363 lab=vdd}
C {lab_pin.sym} 3300 1240 0 0 {name=l364 lab=vdd}
C {pfet7.sym} 3440 1240 0 0 {name=N92 model=pmos_lvt nfin=1}
C {lab_pin.sym} 3460 1210 0 0 {name=l365 lab=held7_x}
C {lab_pin.sym} 3420 1240 0 0 {name=l366 lab=capture_clk}
C {lab_pin.sym} 3460 1270 0 0 {name=l367 lab=held7_up}
C {lab_pin.sym} 3460 1240 0 0 {name=l368 lab=vdd}
C {nfet7.sym} 3920 1440 0 0 {name=N93 model=nmos_lvt nfin=1}
C {lab_pin.sym} 3940 1410 0 0 {name=l369 lab=held7_x}
C {lab_pin.sym} 3900 1440 0 0 {name=l370 lab=d[7]}
C {lab_pin.sym} 3940 1470 0 0 {name=l371 lab=vss}
C {lab_pin.sym} 3940 1440 0 0 {name=l372 lab=vss}
C {pfet7.sym} 3600 1240 0 0 {name=N94 model=pmos_lvt nfin=1}
C {lab_pin.sym} 3620 1210 0 0 {name=l373 lab=held7_y}
C {lab_pin.sym} 3580 1240 0 0 {name=l374 lab=capture_clk}
C {lab_pin.sym} 3620 1270 0 0 {name=l375 lab=vdd}
C {lab_pin.sym} 3620 1240 0 0 {name=l376 lab=vdd}
C {nfet7.sym} 4080 1440 0 0 {name=N95 model=nmos_lvt nfin=2}
C {lab_pin.sym} 4100 1410 0 0 {name=l377 lab=held7_y}
C {lab_pin.sym} 4060 1440 0 0 {name=l378 lab=held7_x}
C {lab_pin.sym} 4100 1470 0 0 {name=l379 lab=held7_foot}
C {lab_pin.sym} 4100 1440 0 0 {name=l380 lab=vss}
C {nfet7.sym} 4240 1440 0 0 {name=N96 model=nmos_lvt nfin=2}
C {lab_pin.sym} 4260 1410 0 0 {name=l381 lab=held7_foot}
C {lab_pin.sym} 4220 1440 0 0 {name=l382 lab=capture_clk}
C {lab_pin.sym} 4260 1470 0 0 {name=l383 lab=vss}
C {lab_pin.sym} 4260 1440 0 0 {name=l384 lab=vss}
C {pfet7.sym} 3760 1240 0 0 {name=N97 model=pmos_lvt nfin=1}
C {lab_pin.sym} 3780 1210 0 0 {name=l385 lab=held7_b}
C {lab_pin.sym} 3740 1240 0 0 {name=l386 lab=held7_y}
C {lab_pin.sym} 3780 1270 0 0 {name=l387 lab=vdd}
C {lab_pin.sym} 3780 1240 0 0 {name=l388 lab=vdd}
C {nfet7.sym} 4400 1440 0 0 {name=N98 model=nmos_lvt nfin=1}
C {lab_pin.sym} 4420 1410 0 0 {name=l389 lab=held7_b}
C {lab_pin.sym} 4380 1440 0 0 {name=l390 lab=capture_clk}
C {lab_pin.sym} 4420 1470 0 0 {name=l391 lab=held7_tail}
C {lab_pin.sym} 4420 1440 0 0 {name=l392 lab=vss}
C {nfet7.sym} 4560 1440 0 0 {name=N99 model=nmos_lvt nfin=1}
C {lab_pin.sym} 4580 1410 0 0 {name=l393 lab=held7_tail}
C {lab_pin.sym} 4540 1440 0 0 {name=l394 lab=held7_y}
C {lab_pin.sym} 4580 1470 0 0 {name=l395 lab=vss}
C {lab_pin.sym} 4580 1440 0 0 {name=l396 lab=vss}
C {pfet7.sym} 3920 1240 0 0 {name=N100 model=pmos_lvt nfin=1}
C {lab_pin.sym} 3940 1210 0 0 {name=l397 lab=held7}
C {lab_pin.sym} 3900 1240 0 0 {name=l398 lab=held7_b}
C {lab_pin.sym} 3940 1270 0 0 {name=l399 lab=vdd}
C {lab_pin.sym} 3940 1240 0 0 {name=l400 lab=vdd}
C {nfet7.sym} 4720 1440 0 0 {name=N101 model=nmos_lvt nfin=1}
C {lab_pin.sym} 4740 1410 0 0 {name=l401 lab=held7}
C {lab_pin.sym} 4700 1440 0 0 {name=l402 lab=held7_b}
C {lab_pin.sym} 4740 1470 0 0 {name=l403 lab=vss}
C {lab_pin.sym} 4740 1440 0 0 {name=l404 lab=vss}
T {lane 0 on ph4} 0 1560 0 0 0.35 0.35 {}
T {d[0] in the first half of the word, held4 in the second} 0 1600 0 0 0.2 0.2 {}
T {word6 changes 75 ps or more away from any ph4 edge} 0 1630 0 0 0.2 0.2 {}
T {rst comes from the core with the data's timing and holds q high, so the pin idles high} 0 1660 0 0 0.2 0.2 {}
C {nfet7.sym} 80 1960 0 0 {name=N102 model=nmos_lvt nfin=1}
C {lab_pin.sym} 100 1930 0 0 {name=l405 lab=lane0_d}
C {lab_pin.sym} 60 1960 0 0 {name=l406 lab=word6}
C {lab_pin.sym} 100 1990 0 0 {name=l407 lab=d[0]}
C {lab_pin.sym} 100 1960 0 0 {name=l408 lab=vss}
C {pfet7.sym} 80 1760 0 0 {name=N103 model=pmos_lvt nfin=1}
C {lab_pin.sym} 100 1730 0 0 {name=l409 lab=lane0_d}
C {lab_pin.sym} 60 1760 0 0 {name=l410 lab=word6_b}
C {lab_pin.sym} 100 1790 0 0 {name=l411 lab=d[0]}
C {lab_pin.sym} 100 1760 0 0 {name=l412 lab=vdd}
C {nfet7.sym} 240 1960 0 0 {name=N104 model=nmos_lvt nfin=1}
C {lab_pin.sym} 260 1930 0 0 {name=l413 lab=lane0_d}
C {lab_pin.sym} 220 1960 0 0 {name=l414 lab=word6_b}
C {lab_pin.sym} 260 1990 0 0 {name=l415 lab=held4}
C {lab_pin.sym} 260 1960 0 0 {name=l416 lab=vss}
C {pfet7.sym} 240 1760 0 0 {name=N105 model=pmos_lvt nfin=1}
C {lab_pin.sym} 260 1730 0 0 {name=l417 lab=lane0_d}
C {lab_pin.sym} 220 1760 0 0 {name=l418 lab=word6}
C {lab_pin.sym} 260 1790 0 0 {name=l419 lab=held4}
C {lab_pin.sym} 260 1760 0 0 {name=l420 lab=vdd}
C {pfet7.sym} 400 1760 0 0 {name=N106 model=pmos_lvt nfin=1}
C {lab_pin.sym} 420 1730 0 0 {name=l421 lab=lane0_top}
C {lab_pin.sym} 380 1760 0 0 {name=l422 lab=rst}
C {lab_pin.sym} 420 1790 0 0 {name=l423 lab=vdd}
C {lab_pin.sym} 420 1760 0 0 {name=l424 lab=vdd}
C {pfet7.sym} 560 1760 0 0 {name=N107 model=pmos_lvt nfin=1}
C {lab_pin.sym} 580 1730 0 0 {name=l425 lab=lane0_up}
C {lab_pin.sym} 540 1760 0 0 {name=l426 lab=lane0_d}
C {lab_pin.sym} 580 1790 0 0 {name=l427 lab=lane0_top}
C {lab_pin.sym} 580 1760 0 0 {name=l428 lab=vdd}
C {nfet7.sym} 400 1960 0 0 {name=N108 model=nmos_lvt nfin=1}
C {lab_pin.sym} 420 1930 0 0 {name=l429 lab=lane0_x}
C {lab_pin.sym} 380 1960 0 0 {name=l430 lab=rst}
C {lab_pin.sym} 420 1990 0 0 {name=l431 lab=vss}
C {lab_pin.sym} 420 1960 0 0 {name=l432 lab=vss}
C {pfet7.sym} 720 1760 0 0 {name=N109 model=pmos_lvt nfin=1}
C {lab_pin.sym} 740 1730 0 0 {name=l433 lab=lane0_x}
C {lab_pin.sym} 700 1760 0 0 {name=l434 lab=ph4}
C {lab_pin.sym} 740 1790 0 0 {name=l435 lab=lane0_up}
C {lab_pin.sym} 740 1760 0 0 {name=l436 lab=vdd}
C {nfet7.sym} 560 1960 0 0 {name=N110 model=nmos_lvt nfin=1}
C {lab_pin.sym} 580 1930 0 0 {name=l437 lab=lane0_x}
C {lab_pin.sym} 540 1960 0 0 {name=l438 lab=lane0_d}
C {lab_pin.sym} 580 1990 0 0 {name=l439 lab=vss}
C {lab_pin.sym} 580 1960 0 0 {name=l440 lab=vss}
C {pfet7.sym} 880 1760 0 0 {name=N111 model=pmos_lvt nfin=1}
C {lab_pin.sym} 900 1730 0 0 {name=l441 lab=lane0_y}
C {lab_pin.sym} 860 1760 0 0 {name=l442 lab=ph4}
C {lab_pin.sym} 900 1790 0 0 {name=l443 lab=vdd}
C {lab_pin.sym} 900 1760 0 0 {name=l444 lab=vdd}
C {nfet7.sym} 720 1960 0 0 {name=N112 model=nmos_lvt nfin=2}
C {lab_pin.sym} 740 1930 0 0 {name=l445 lab=lane0_y}
C {lab_pin.sym} 700 1960 0 0 {name=l446 lab=lane0_x}
C {lab_pin.sym} 740 1990 0 0 {name=l447 lab=lane0_foot}
C {lab_pin.sym} 740 1960 0 0 {name=l448 lab=vss}
C {nfet7.sym} 880 1960 0 0 {name=N113 model=nmos_lvt nfin=2}
C {lab_pin.sym} 900 1930 0 0 {name=l449 lab=lane0_foot}
C {lab_pin.sym} 860 1960 0 0 {name=l450 lab=ph4}
C {lab_pin.sym} 900 1990 0 0 {name=l451 lab=vss}
C {lab_pin.sym} 900 1960 0 0 {name=l452 lab=vss}
C {pfet7.sym} 1040 1760 0 0 {name=N114 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1060 1730 0 0 {name=l453 lab=lane0_b}
C {lab_pin.sym} 1020 1760 0 0 {name=l454 lab=lane0_y}
C {lab_pin.sym} 1060 1790 0 0 {name=l455 lab=vdd}
C {lab_pin.sym} 1060 1760 0 0 {name=l456 lab=vdd}
C {nfet7.sym} 1040 1960 0 0 {name=N115 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1060 1930 0 0 {name=l457 lab=lane0_b}
C {lab_pin.sym} 1020 1960 0 0 {name=l458 lab=ph4}
C {lab_pin.sym} 1060 1990 0 0 {name=l459 lab=lane0_tail}
C {lab_pin.sym} 1060 1960 0 0 {name=l460 lab=vss}
C {nfet7.sym} 1200 1960 0 0 {name=N116 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1220 1930 0 0 {name=l461 lab=lane0_tail}
C {lab_pin.sym} 1180 1960 0 0 {name=l462 lab=lane0_y}
C {lab_pin.sym} 1220 1990 0 0 {name=l463 lab=vss}
C {lab_pin.sym} 1220 1960 0 0 {name=l464 lab=vss}
C {pfet7.sym} 1200 1760 0 0 {name=N117 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1220 1730 0 0 {name=l465 lab=q[0]}
C {lab_pin.sym} 1180 1760 0 0 {name=l466 lab=lane0_b}
C {lab_pin.sym} 1220 1790 0 0 {name=l467 lab=vdd}
C {lab_pin.sym} 1220 1760 0 0 {name=l468 lab=vdd}
C {nfet7.sym} 1360 1960 0 0 {name=N118 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1380 1930 0 0 {name=l469 lab=q[0]}
C {lab_pin.sym} 1340 1960 0 0 {name=l470 lab=lane0_b}
C {lab_pin.sym} 1380 1990 0 0 {name=l471 lab=vss}
C {lab_pin.sym} 1380 1960 0 0 {name=l472 lab=vss}
T {lane 1 on ph6} 0 2080 0 0 0.35 0.35 {}
T {d[1] in the first half of the word, held5 in the second} 0 2120 0 0 0.2 0.2 {}
T {word2 changes 90 ps or more away from any ph6 edge} 0 2150 0 0 0.2 0.2 {}
T {rst comes from the core with the data's timing and holds q high, so the pin idles high} 0 2180 0 0 0.2 0.2 {}
C {nfet7.sym} 80 2480 0 0 {name=N119 model=nmos_lvt nfin=1}
C {lab_pin.sym} 100 2450 0 0 {name=l473 lab=lane1_d}
C {lab_pin.sym} 60 2480 0 0 {name=l474 lab=word2}
C {lab_pin.sym} 100 2510 0 0 {name=l475 lab=d[1]}
C {lab_pin.sym} 100 2480 0 0 {name=l476 lab=vss}
C {pfet7.sym} 80 2280 0 0 {name=N120 model=pmos_lvt nfin=1}
C {lab_pin.sym} 100 2250 0 0 {name=l477 lab=lane1_d}
C {lab_pin.sym} 60 2280 0 0 {name=l478 lab=word2_b}
C {lab_pin.sym} 100 2310 0 0 {name=l479 lab=d[1]}
C {lab_pin.sym} 100 2280 0 0 {name=l480 lab=vdd}
C {nfet7.sym} 240 2480 0 0 {name=N121 model=nmos_lvt nfin=1}
C {lab_pin.sym} 260 2450 0 0 {name=l481 lab=lane1_d}
C {lab_pin.sym} 220 2480 0 0 {name=l482 lab=word2_b}
C {lab_pin.sym} 260 2510 0 0 {name=l483 lab=held5}
C {lab_pin.sym} 260 2480 0 0 {name=l484 lab=vss}
C {pfet7.sym} 240 2280 0 0 {name=N122 model=pmos_lvt nfin=1}
C {lab_pin.sym} 260 2250 0 0 {name=l485 lab=lane1_d}
C {lab_pin.sym} 220 2280 0 0 {name=l486 lab=word2}
C {lab_pin.sym} 260 2310 0 0 {name=l487 lab=held5}
C {lab_pin.sym} 260 2280 0 0 {name=l488 lab=vdd}
C {pfet7.sym} 400 2280 0 0 {name=N123 model=pmos_lvt nfin=1}
C {lab_pin.sym} 420 2250 0 0 {name=l489 lab=lane1_top}
C {lab_pin.sym} 380 2280 0 0 {name=l490 lab=rst}
C {lab_pin.sym} 420 2310 0 0 {name=l491 lab=vdd}
C {lab_pin.sym} 420 2280 0 0 {name=l492 lab=vdd}
C {pfet7.sym} 560 2280 0 0 {name=N124 model=pmos_lvt nfin=1}
C {lab_pin.sym} 580 2250 0 0 {name=l493 lab=lane1_up}
C {lab_pin.sym} 540 2280 0 0 {name=l494 lab=lane1_d}
C {lab_pin.sym} 580 2310 0 0 {name=l495 lab=lane1_top}
C {lab_pin.sym} 580 2280 0 0 {name=l496 lab=vdd}
C {nfet7.sym} 400 2480 0 0 {name=N125 model=nmos_lvt nfin=1}
C {lab_pin.sym} 420 2450 0 0 {name=l497 lab=lane1_x}
C {lab_pin.sym} 380 2480 0 0 {name=l498 lab=rst}
C {lab_pin.sym} 420 2510 0 0 {name=l499 lab=vss}
C {lab_pin.sym} 420 2480 0 0 {name=l500 lab=vss}
C {pfet7.sym} 720 2280 0 0 {name=N126 model=pmos_lvt nfin=1}
C {lab_pin.sym} 740 2250 0 0 {name=l501 lab=lane1_x}
C {lab_pin.sym} 700 2280 0 0 {name=l502 lab=ph6}
C {lab_pin.sym} 740 2310 0 0 {name=l503 lab=lane1_up}
C {lab_pin.sym} 740 2280 0 0 {name=l504 lab=vdd}
C {nfet7.sym} 560 2480 0 0 {name=N127 model=nmos_lvt nfin=1}
C {lab_pin.sym} 580 2450 0 0 {name=l505 lab=lane1_x}
C {lab_pin.sym} 540 2480 0 0 {name=l506 lab=lane1_d}
C {lab_pin.sym} 580 2510 0 0 {name=l507 lab=vss}
C {lab_pin.sym} 580 2480 0 0 {name=l508 lab=vss}
C {pfet7.sym} 880 2280 0 0 {name=N128 model=pmos_lvt nfin=1}
C {lab_pin.sym} 900 2250 0 0 {name=l509 lab=lane1_y}
C {lab_pin.sym} 860 2280 0 0 {name=l510 lab=ph6}
C {lab_pin.sym} 900 2310 0 0 {name=l511 lab=vdd}
C {lab_pin.sym} 900 2280 0 0 {name=l512 lab=vdd}
C {nfet7.sym} 720 2480 0 0 {name=N129 model=nmos_lvt nfin=2}
C {lab_pin.sym} 740 2450 0 0 {name=l513 lab=lane1_y}
C {lab_pin.sym} 700 2480 0 0 {name=l514 lab=lane1_x}
C {lab_pin.sym} 740 2510 0 0 {name=l515 lab=lane1_foot}
C {lab_pin.sym} 740 2480 0 0 {name=l516 lab=vss}
C {nfet7.sym} 880 2480 0 0 {name=N130 model=nmos_lvt nfin=2}
C {lab_pin.sym} 900 2450 0 0 {name=l517 lab=lane1_foot}
C {lab_pin.sym} 860 2480 0 0 {name=l518 lab=ph6}
C {lab_pin.sym} 900 2510 0 0 {name=l519 lab=vss}
C {lab_pin.sym} 900 2480 0 0 {name=l520 lab=vss}
C {pfet7.sym} 1040 2280 0 0 {name=N131 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1060 2250 0 0 {name=l521 lab=lane1_b}
C {lab_pin.sym} 1020 2280 0 0 {name=l522 lab=lane1_y}
C {lab_pin.sym} 1060 2310 0 0 {name=l523 lab=vdd}
C {lab_pin.sym} 1060 2280 0 0 {name=l524 lab=vdd}
C {nfet7.sym} 1040 2480 0 0 {name=N132 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1060 2450 0 0 {name=l525 lab=lane1_b}
C {lab_pin.sym} 1020 2480 0 0 {name=l526 lab=ph6}
C {lab_pin.sym} 1060 2510 0 0 {name=l527 lab=lane1_tail}
C {lab_pin.sym} 1060 2480 0 0 {name=l528 lab=vss}
C {nfet7.sym} 1200 2480 0 0 {name=N133 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1220 2450 0 0 {name=l529 lab=lane1_tail}
C {lab_pin.sym} 1180 2480 0 0 {name=l530 lab=lane1_y}
C {lab_pin.sym} 1220 2510 0 0 {name=l531 lab=vss}
C {lab_pin.sym} 1220 2480 0 0 {name=l532 lab=vss}
C {pfet7.sym} 1200 2280 0 0 {name=N134 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1220 2250 0 0 {name=l533 lab=q[1]}
C {lab_pin.sym} 1180 2280 0 0 {name=l534 lab=lane1_b}
C {lab_pin.sym} 1220 2310 0 0 {name=l535 lab=vdd}
C {lab_pin.sym} 1220 2280 0 0 {name=l536 lab=vdd}
C {nfet7.sym} 1360 2480 0 0 {name=N135 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1380 2450 0 0 {name=l537 lab=q[1]}
C {lab_pin.sym} 1340 2480 0 0 {name=l538 lab=lane1_b}
C {lab_pin.sym} 1380 2510 0 0 {name=l539 lab=vss}
C {lab_pin.sym} 1380 2480 0 0 {name=l540 lab=vss}
T {lane 2 on ph0} 0 2600 0 0 0.35 0.35 {}
T {held2 in the first half of the word, held6 in the second} 0 2640 0 0 0.2 0.2 {}
T {word4 changes 75 ps or more away from any ph0 edge} 0 2670 0 0 0.2 0.2 {}
T {rst comes from the core with the data's timing and holds q high, so the pin idles high} 0 2700 0 0 0.2 0.2 {}
C {nfet7.sym} 80 3000 0 0 {name=N136 model=nmos_lvt nfin=1}
C {lab_pin.sym} 100 2970 0 0 {name=l541 lab=lane2_d}
C {lab_pin.sym} 60 3000 0 0 {name=l542 lab=word4}
C {lab_pin.sym} 100 3030 0 0 {name=l543 lab=held2}
C {lab_pin.sym} 100 3000 0 0 {name=l544 lab=vss}
C {pfet7.sym} 80 2800 0 0 {name=N137 model=pmos_lvt nfin=1}
C {lab_pin.sym} 100 2770 0 0 {name=l545 lab=lane2_d}
C {lab_pin.sym} 60 2800 0 0 {name=l546 lab=word4_b}
C {lab_pin.sym} 100 2830 0 0 {name=l547 lab=held2}
C {lab_pin.sym} 100 2800 0 0 {name=l548 lab=vdd}
C {nfet7.sym} 240 3000 0 0 {name=N138 model=nmos_lvt nfin=1}
C {lab_pin.sym} 260 2970 0 0 {name=l549 lab=lane2_d}
C {lab_pin.sym} 220 3000 0 0 {name=l550 lab=word4_b}
C {lab_pin.sym} 260 3030 0 0 {name=l551 lab=held6}
C {lab_pin.sym} 260 3000 0 0 {name=l552 lab=vss}
C {pfet7.sym} 240 2800 0 0 {name=N139 model=pmos_lvt nfin=1}
C {lab_pin.sym} 260 2770 0 0 {name=l553 lab=lane2_d}
C {lab_pin.sym} 220 2800 0 0 {name=l554 lab=word4}
C {lab_pin.sym} 260 2830 0 0 {name=l555 lab=held6}
C {lab_pin.sym} 260 2800 0 0 {name=l556 lab=vdd}
C {pfet7.sym} 400 2800 0 0 {name=N140 model=pmos_lvt nfin=1}
C {lab_pin.sym} 420 2770 0 0 {name=l557 lab=lane2_top}
C {lab_pin.sym} 380 2800 0 0 {name=l558 lab=rst}
C {lab_pin.sym} 420 2830 0 0 {name=l559 lab=vdd}
C {lab_pin.sym} 420 2800 0 0 {name=l560 lab=vdd}
C {pfet7.sym} 560 2800 0 0 {name=N141 model=pmos_lvt nfin=1}
C {lab_pin.sym} 580 2770 0 0 {name=l561 lab=lane2_up}
C {lab_pin.sym} 540 2800 0 0 {name=l562 lab=lane2_d}
C {lab_pin.sym} 580 2830 0 0 {name=l563 lab=lane2_top}
C {lab_pin.sym} 580 2800 0 0 {name=l564 lab=vdd}
C {nfet7.sym} 400 3000 0 0 {name=N142 model=nmos_lvt nfin=1}
C {lab_pin.sym} 420 2970 0 0 {name=l565 lab=lane2_x}
C {lab_pin.sym} 380 3000 0 0 {name=l566 lab=rst}
C {lab_pin.sym} 420 3030 0 0 {name=l567 lab=vss}
C {lab_pin.sym} 420 3000 0 0 {name=l568 lab=vss}
C {pfet7.sym} 720 2800 0 0 {name=N143 model=pmos_lvt nfin=1}
C {lab_pin.sym} 740 2770 0 0 {name=l569 lab=lane2_x}
C {lab_pin.sym} 700 2800 0 0 {name=l570 lab=ph0}
C {lab_pin.sym} 740 2830 0 0 {name=l571 lab=lane2_up}
C {lab_pin.sym} 740 2800 0 0 {name=l572 lab=vdd}
C {nfet7.sym} 560 3000 0 0 {name=N144 model=nmos_lvt nfin=1}
C {lab_pin.sym} 580 2970 0 0 {name=l573 lab=lane2_x}
C {lab_pin.sym} 540 3000 0 0 {name=l574 lab=lane2_d}
C {lab_pin.sym} 580 3030 0 0 {name=l575 lab=vss}
C {lab_pin.sym} 580 3000 0 0 {name=l576 lab=vss}
C {pfet7.sym} 880 2800 0 0 {name=N145 model=pmos_lvt nfin=1}
C {lab_pin.sym} 900 2770 0 0 {name=l577 lab=lane2_y}
C {lab_pin.sym} 860 2800 0 0 {name=l578 lab=ph0}
C {lab_pin.sym} 900 2830 0 0 {name=l579 lab=vdd}
C {lab_pin.sym} 900 2800 0 0 {name=l580 lab=vdd}
C {nfet7.sym} 720 3000 0 0 {name=N146 model=nmos_lvt nfin=2}
C {lab_pin.sym} 740 2970 0 0 {name=l581 lab=lane2_y}
C {lab_pin.sym} 700 3000 0 0 {name=l582 lab=lane2_x}
C {lab_pin.sym} 740 3030 0 0 {name=l583 lab=lane2_foot}
C {lab_pin.sym} 740 3000 0 0 {name=l584 lab=vss}
C {nfet7.sym} 880 3000 0 0 {name=N147 model=nmos_lvt nfin=2}
C {lab_pin.sym} 900 2970 0 0 {name=l585 lab=lane2_foot}
C {lab_pin.sym} 860 3000 0 0 {name=l586 lab=ph0}
C {lab_pin.sym} 900 3030 0 0 {name=l587 lab=vss}
C {lab_pin.sym} 900 3000 0 0 {name=l588 lab=vss}
C {pfet7.sym} 1040 2800 0 0 {name=N148 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1060 2770 0 0 {name=l589 lab=lane2_b}
C {lab_pin.sym} 1020 2800 0 0 {name=l590 lab=lane2_y}
C {lab_pin.sym} 1060 2830 0 0 {name=l591 lab=vdd}
C {lab_pin.sym} 1060 2800 0 0 {name=l592 lab=vdd}
C {nfet7.sym} 1040 3000 0 0 {name=N149 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1060 2970 0 0 {name=l593 lab=lane2_b}
C {lab_pin.sym} 1020 3000 0 0 {name=l594 lab=ph0}
C {lab_pin.sym} 1060 3030 0 0 {name=l595 lab=lane2_tail}
C {lab_pin.sym} 1060 3000 0 0 {name=l596 lab=vss}
C {nfet7.sym} 1200 3000 0 0 {name=N150 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1220 2970 0 0 {name=l597 lab=lane2_tail}
C {lab_pin.sym} 1180 3000 0 0 {name=l598 lab=lane2_y}
C {lab_pin.sym} 1220 3030 0 0 {name=l599 lab=vss}
C {lab_pin.sym} 1220 3000 0 0 {name=l600 lab=vss}
C {pfet7.sym} 1200 2800 0 0 {name=N151 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1220 2770 0 0 {name=l601 lab=q[2]}
C {lab_pin.sym} 1180 2800 0 0 {name=l602 lab=lane2_b}
C {lab_pin.sym} 1220 2830 0 0 {name=l603 lab=vdd}
C {lab_pin.sym} 1220 2800 0 0 {name=l604 lab=vdd}
C {nfet7.sym} 1360 3000 0 0 {name=N152 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1380 2970 0 0 {name=l605 lab=q[2]}
C {lab_pin.sym} 1340 3000 0 0 {name=l606 lab=lane2_b}
C {lab_pin.sym} 1380 3030 0 0 {name=l607 lab=vss}
C {lab_pin.sym} 1380 3000 0 0 {name=l608 lab=vss}
T {lane 3 on ph2} 0 3120 0 0 0.35 0.35 {}
T {held3 in the first half of the word, held7 in the second} 0 3160 0 0 0.2 0.2 {}
T {word6_b changes 75 ps or more away from any ph2 edge} 0 3190 0 0 0.2 0.2 {}
T {rst comes from the core with the data's timing and holds q high, so the pin idles high} 0 3220 0 0 0.2 0.2 {}
C {nfet7.sym} 80 3520 0 0 {name=N153 model=nmos_lvt nfin=1}
C {lab_pin.sym} 100 3490 0 0 {name=l609 lab=lane3_d}
C {lab_pin.sym} 60 3520 0 0 {name=l610 lab=word6_b}
C {lab_pin.sym} 100 3550 0 0 {name=l611 lab=held3}
C {lab_pin.sym} 100 3520 0 0 {name=l612 lab=vss}
C {pfet7.sym} 80 3320 0 0 {name=N154 model=pmos_lvt nfin=1}
C {lab_pin.sym} 100 3290 0 0 {name=l613 lab=lane3_d}
C {lab_pin.sym} 60 3320 0 0 {name=l614 lab=word6}
C {lab_pin.sym} 100 3350 0 0 {name=l615 lab=held3}
C {lab_pin.sym} 100 3320 0 0 {name=l616 lab=vdd}
C {nfet7.sym} 240 3520 0 0 {name=N155 model=nmos_lvt nfin=1}
C {lab_pin.sym} 260 3490 0 0 {name=l617 lab=lane3_d}
C {lab_pin.sym} 220 3520 0 0 {name=l618 lab=word6}
C {lab_pin.sym} 260 3550 0 0 {name=l619 lab=held7}
C {lab_pin.sym} 260 3520 0 0 {name=l620 lab=vss}
C {pfet7.sym} 240 3320 0 0 {name=N156 model=pmos_lvt nfin=1}
C {lab_pin.sym} 260 3290 0 0 {name=l621 lab=lane3_d}
C {lab_pin.sym} 220 3320 0 0 {name=l622 lab=word6_b}
C {lab_pin.sym} 260 3350 0 0 {name=l623 lab=held7}
C {lab_pin.sym} 260 3320 0 0 {name=l624 lab=vdd}
C {pfet7.sym} 400 3320 0 0 {name=N157 model=pmos_lvt nfin=1}
C {lab_pin.sym} 420 3290 0 0 {name=l625 lab=lane3_top}
C {lab_pin.sym} 380 3320 0 0 {name=l626 lab=rst}
C {lab_pin.sym} 420 3350 0 0 {name=l627 lab=vdd}
C {lab_pin.sym} 420 3320 0 0 {name=l628 lab=vdd}
C {pfet7.sym} 560 3320 0 0 {name=N158 model=pmos_lvt nfin=1}
C {lab_pin.sym} 580 3290 0 0 {name=l629 lab=lane3_up}
C {lab_pin.sym} 540 3320 0 0 {name=l630 lab=lane3_d}
C {lab_pin.sym} 580 3350 0 0 {name=l631 lab=lane3_top}
C {lab_pin.sym} 580 3320 0 0 {name=l632 lab=vdd}
C {nfet7.sym} 400 3520 0 0 {name=N159 model=nmos_lvt nfin=1}
C {lab_pin.sym} 420 3490 0 0 {name=l633 lab=lane3_x}
C {lab_pin.sym} 380 3520 0 0 {name=l634 lab=rst}
C {lab_pin.sym} 420 3550 0 0 {name=l635 lab=vss}
C {lab_pin.sym} 420 3520 0 0 {name=l636 lab=vss}
C {pfet7.sym} 720 3320 0 0 {name=N160 model=pmos_lvt nfin=1}
C {lab_pin.sym} 740 3290 0 0 {name=l637 lab=lane3_x}
C {lab_pin.sym} 700 3320 0 0 {name=l638 lab=ph2}
C {lab_pin.sym} 740 3350 0 0 {name=l639 lab=lane3_up}
C {lab_pin.sym} 740 3320 0 0 {name=l640 lab=vdd}
C {nfet7.sym} 560 3520 0 0 {name=N161 model=nmos_lvt nfin=1}
C {lab_pin.sym} 580 3490 0 0 {name=l641 lab=lane3_x}
C {lab_pin.sym} 540 3520 0 0 {name=l642 lab=lane3_d}
C {lab_pin.sym} 580 3550 0 0 {name=l643 lab=vss}
C {lab_pin.sym} 580 3520 0 0 {name=l644 lab=vss}
C {pfet7.sym} 880 3320 0 0 {name=N162 model=pmos_lvt nfin=1}
C {lab_pin.sym} 900 3290 0 0 {name=l645 lab=lane3_y}
C {lab_pin.sym} 860 3320 0 0 {name=l646 lab=ph2}
C {lab_pin.sym} 900 3350 0 0 {name=l647 lab=vdd}
C {lab_pin.sym} 900 3320 0 0 {name=l648 lab=vdd}
C {nfet7.sym} 720 3520 0 0 {name=N163 model=nmos_lvt nfin=2}
C {lab_pin.sym} 740 3490 0 0 {name=l649 lab=lane3_y}
C {lab_pin.sym} 700 3520 0 0 {name=l650 lab=lane3_x}
C {lab_pin.sym} 740 3550 0 0 {name=l651 lab=lane3_foot}
C {lab_pin.sym} 740 3520 0 0 {name=l652 lab=vss}
C {nfet7.sym} 880 3520 0 0 {name=N164 model=nmos_lvt nfin=2}
C {lab_pin.sym} 900 3490 0 0 {name=l653 lab=lane3_foot}
C {lab_pin.sym} 860 3520 0 0 {name=l654 lab=ph2}
C {lab_pin.sym} 900 3550 0 0 {name=l655 lab=vss}
C {lab_pin.sym} 900 3520 0 0 {name=l656 lab=vss}
C {pfet7.sym} 1040 3320 0 0 {name=N165 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1060 3290 0 0 {name=l657 lab=lane3_b}
C {lab_pin.sym} 1020 3320 0 0 {name=l658 lab=lane3_y}
C {lab_pin.sym} 1060 3350 0 0 {name=l659 lab=vdd}
C {lab_pin.sym} 1060 3320 0 0 {name=l660 lab=vdd}
C {nfet7.sym} 1040 3520 0 0 {name=N166 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1060 3490 0 0 {name=l661 lab=lane3_b}
C {lab_pin.sym} 1020 3520 0 0 {name=l662 lab=ph2}
C {lab_pin.sym} 1060 3550 0 0 {name=l663 lab=lane3_tail}
C {lab_pin.sym} 1060 3520 0 0 {name=l664 lab=vss}
C {nfet7.sym} 1200 3520 0 0 {name=N167 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1220 3490 0 0 {name=l665 lab=lane3_tail}
C {lab_pin.sym} 1180 3520 0 0 {name=l666 lab=lane3_y}
C {lab_pin.sym} 1220 3550 0 0 {name=l667 lab=vss}
C {lab_pin.sym} 1220 3520 0 0 {name=l668 lab=vss}
C {pfet7.sym} 1200 3320 0 0 {name=N168 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1220 3290 0 0 {name=l669 lab=q[3]}
C {lab_pin.sym} 1180 3320 0 0 {name=l670 lab=lane3_b}
C {lab_pin.sym} 1220 3350 0 0 {name=l671 lab=vdd}
C {lab_pin.sym} 1220 3320 0 0 {name=l672 lab=vdd}
C {nfet7.sym} 1360 3520 0 0 {name=N169 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1380 3490 0 0 {name=l673 lab=q[3]}
C {lab_pin.sym} 1340 3520 0 0 {name=l674 lab=lane3_b}
C {lab_pin.sym} 1380 3550 0 0 {name=l675 lab=vss}
C {lab_pin.sym} 1380 3520 0 0 {name=l676 lab=vss}
