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
C {ipin.sym} -600 160 0 0 {name=p5 lab=clk0}
C {ipin.sym} -600 200 0 0 {name=p6 lab=rst}
C {opin.sym} -600 240 0 0 {name=p7 lab=data[7]}
C {opin.sym} -600 280 0 0 {name=p8 lab=data[6]}
C {opin.sym} -600 320 0 0 {name=p9 lab=data[5]}
C {opin.sym} -600 360 0 0 {name=p10 lab=data[4]}
C {opin.sym} -600 400 0 0 {name=p11 lab=data[3]}
C {opin.sym} -600 440 0 0 {name=p12 lab=data[2]}
C {opin.sym} -600 480 0 0 {name=p13 lab=data[1]}
C {opin.sym} -600 520 0 0 {name=p14 lab=data[0]}
C {opin.sym} -600 560 0 0 {name=p15 lab=clk2g}
C {iopin.sym} -600 600 0 0 {name=p16 lab=vdd}
C {iopin.sym} -600 640 0 0 {name=p17 lab=vss}
T {reset synchroniser} 0 0 0 0 0.35 0.35 {}
T {rst may move at any time} 0 40 0 0 0.2 0.2 {}
T {reset_sync is rst two clk0 edges later} 0 70 0 0 0.2 0.2 {}
C {pfet7.sym} 80 200 0 0 {name=N1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 100 170 0 0 {name=l1 lab=sync_first_up}
C {lab_pin.sym} 60 200 0 0 {name=l2 lab=rst}
C {lab_pin.sym} 100 230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 100 200 0 0 {name=l4 lab=vdd}
C {pfet7.sym} 240 200 0 0 {name=N2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 260 170 0 0 {name=l5 lab=sync_first_x}
C {lab_pin.sym} 220 200 0 0 {name=l6 lab=clk0}
C {lab_pin.sym} 260 230 0 0 {name=l7 lab=sync_first_up}
C {lab_pin.sym} 260 200 0 0 {name=l8 lab=vdd}
C {nfet7.sym} 80 400 0 0 {name=N3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 100 370 0 0 {name=l9 lab=sync_first_x}
C {lab_pin.sym} 60 400 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 100 430 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 100 400 0 0 {name=l12 lab=vss}
C {pfet7.sym} 400 200 0 0 {name=N4 model=pmos_lvt nfin=1}
C {lab_pin.sym} 420 170 0 0 {name=l13 lab=sync_first_y}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=clk0}
C {lab_pin.sym} 420 230 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 420 200 0 0 {name=l16 lab=vdd}
C {nfet7.sym} 240 400 0 0 {name=N5 model=nmos_lvt nfin=2}
C {lab_pin.sym} 260 370 0 0 {name=l17 lab=sync_first_y}
C {lab_pin.sym} 220 400 0 0 {name=l18 lab=sync_first_x}
C {lab_pin.sym} 260 430 0 0 {name=l19 lab=sync_first_foot}
C {lab_pin.sym} 260 400 0 0 {name=l20 lab=vss}
C {nfet7.sym} 400 400 0 0 {name=N6 model=nmos_lvt nfin=2}
C {lab_pin.sym} 420 370 0 0 {name=l21 lab=sync_first_foot}
C {lab_pin.sym} 380 400 0 0 {name=l22 lab=clk0}
C {lab_pin.sym} 420 430 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l24 lab=vss}
C {pfet7.sym} 560 200 0 0 {name=N7 model=pmos_lvt nfin=1}
C {lab_pin.sym} 580 170 0 0 {name=l25 lab=reset_early_b}
C {lab_pin.sym} 540 200 0 0 {name=l26 lab=sync_first_y}
C {lab_pin.sym} 580 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l28 lab=vdd}
C {nfet7.sym} 560 400 0 0 {name=N8 model=nmos_lvt nfin=1}
C {lab_pin.sym} 580 370 0 0 {name=l29 lab=reset_early_b}
C {lab_pin.sym} 540 400 0 0 {name=l30 lab=clk0}
C {lab_pin.sym} 580 430 0 0 {name=l31 lab=sync_first_tail}
C {lab_pin.sym} 580 400 0 0 {name=l32 lab=vss}
C {nfet7.sym} 720 400 0 0 {name=N9 model=nmos_lvt nfin=1}
C {lab_pin.sym} 740 370 0 0 {name=l33 lab=sync_first_tail}
C {lab_pin.sym} 700 400 0 0 {name=l34 lab=sync_first_y}
C {lab_pin.sym} 740 430 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 740 400 0 0 {name=l36 lab=vss}
C {pfet7.sym} 720 200 0 0 {name=N10 model=pmos_lvt nfin=1}
C {lab_pin.sym} 740 170 0 0 {name=l37 lab=sync_second_up}
C {lab_pin.sym} 700 200 0 0 {name=l38 lab=reset_early_b}
C {lab_pin.sym} 740 230 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 740 200 0 0 {name=l40 lab=vdd}
C {pfet7.sym} 880 200 0 0 {name=N11 model=pmos_lvt nfin=1}
C {lab_pin.sym} 900 170 0 0 {name=l41 lab=sync_second_x}
C {lab_pin.sym} 860 200 0 0 {name=l42 lab=clk0}
C {lab_pin.sym} 900 230 0 0 {name=l43 lab=sync_second_up}
C {lab_pin.sym} 900 200 0 0 {name=l44 lab=vdd}
C {nfet7.sym} 880 400 0 0 {name=N12 model=nmos_lvt nfin=1}
C {lab_pin.sym} 900 370 0 0 {name=l45 lab=sync_second_x}
C {lab_pin.sym} 860 400 0 0 {name=l46 lab=reset_early_b}
C {lab_pin.sym} 900 430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 900 400 0 0 {name=l48 lab=vss}
C {pfet7.sym} 1040 200 0 0 {name=N13 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1060 170 0 0 {name=l49 lab=sync_second_y}
C {lab_pin.sym} 1020 200 0 0 {name=l50 lab=clk0}
C {lab_pin.sym} 1060 230 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1060 200 0 0 {name=l52 lab=vdd}
C {nfet7.sym} 1040 400 0 0 {name=N14 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1060 370 0 0 {name=l53 lab=sync_second_y}
C {lab_pin.sym} 1020 400 0 0 {name=l54 lab=sync_second_x}
C {lab_pin.sym} 1060 430 0 0 {name=l55 lab=sync_second_foot}
C {lab_pin.sym} 1060 400 0 0 {name=l56 lab=vss}
C {nfet7.sym} 1200 400 0 0 {name=N15 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1220 370 0 0 {name=l57 lab=sync_second_foot}
C {lab_pin.sym} 1180 400 0 0 {name=l58 lab=clk0}
C {lab_pin.sym} 1220 430 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l60 lab=vss}
C {pfet7.sym} 1200 200 0 0 {name=N16 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1220 170 0 0 {name=l61 lab=reset_sync}
C {lab_pin.sym} 1180 200 0 0 {name=l62 lab=sync_second_y}
C {lab_pin.sym} 1220 230 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1220 200 0 0 {name=l64 lab=vdd}
C {nfet7.sym} 1360 400 0 0 {name=N17 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1380 370 0 0 {name=l65 lab=reset_sync}
C {lab_pin.sym} 1340 400 0 0 {name=l66 lab=clk0}
C {lab_pin.sym} 1380 430 0 0 {name=l67 lab=sync_second_tail}
C {lab_pin.sym} 1380 400 0 0 {name=l68 lab=vss}
C {nfet7.sym} 1520 400 0 0 {name=N18 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1540 370 0 0 {name=l69 lab=sync_second_tail}
C {lab_pin.sym} 1500 400 0 0 {name=l70 lab=sync_second_y}
C {lab_pin.sym} 1540 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1540 400 0 0 {name=l72 lab=vss}
T {divide-by-two of clk0} 0 520 0 0 0.35 0.35 {}
T {the reset enters the first stage with the data, so it has the data's hold time} 0 560 0 0 0.2 0.2 {}
T {clk2g first rises on the second clk0 edge after reset_sync falls} 0 590 0 0 0.2 0.2 {}
C {pfet7.sym} 80 720 0 0 {name=N19 model=pmos_lvt nfin=1}
C {lab_pin.sym} 100 690 0 0 {name=l73 lab=divider_top}
C {lab_pin.sym} 60 720 0 0 {name=l74 lab=reset_sync}
C {lab_pin.sym} 100 750 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 100 720 0 0 {name=l76 lab=vdd}
C {pfet7.sym} 240 720 0 0 {name=N20 model=pmos_lvt nfin=1}
C {lab_pin.sym} 260 690 0 0 {name=l77 lab=divider_up}
C {lab_pin.sym} 220 720 0 0 {name=l78 lab=half}
C {lab_pin.sym} 260 750 0 0 {name=l79 lab=divider_top}
C {lab_pin.sym} 260 720 0 0 {name=l80 lab=vdd}
C {nfet7.sym} 80 920 0 0 {name=N21 model=nmos_lvt nfin=1}
C {lab_pin.sym} 100 890 0 0 {name=l81 lab=divider_x}
C {lab_pin.sym} 60 920 0 0 {name=l82 lab=reset_sync}
C {lab_pin.sym} 100 950 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 100 920 0 0 {name=l84 lab=vss}
C {pfet7.sym} 400 720 0 0 {name=N22 model=pmos_lvt nfin=1}
C {lab_pin.sym} 420 690 0 0 {name=l85 lab=divider_x}
C {lab_pin.sym} 380 720 0 0 {name=l86 lab=clk0}
C {lab_pin.sym} 420 750 0 0 {name=l87 lab=divider_up}
C {lab_pin.sym} 420 720 0 0 {name=l88 lab=vdd}
C {nfet7.sym} 240 920 0 0 {name=N23 model=nmos_lvt nfin=1}
C {lab_pin.sym} 260 890 0 0 {name=l89 lab=divider_x}
C {lab_pin.sym} 220 920 0 0 {name=l90 lab=half}
C {lab_pin.sym} 260 950 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 260 920 0 0 {name=l92 lab=vss}
C {pfet7.sym} 560 720 0 0 {name=N24 model=pmos_lvt nfin=1}
C {lab_pin.sym} 580 690 0 0 {name=l93 lab=divider_y}
C {lab_pin.sym} 540 720 0 0 {name=l94 lab=clk0}
C {lab_pin.sym} 580 750 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 580 720 0 0 {name=l96 lab=vdd}
C {nfet7.sym} 400 920 0 0 {name=N25 model=nmos_lvt nfin=2}
C {lab_pin.sym} 420 890 0 0 {name=l97 lab=divider_y}
C {lab_pin.sym} 380 920 0 0 {name=l98 lab=divider_x}
C {lab_pin.sym} 420 950 0 0 {name=l99 lab=divider_foot}
C {lab_pin.sym} 420 920 0 0 {name=l100 lab=vss}
C {nfet7.sym} 560 920 0 0 {name=N26 model=nmos_lvt nfin=2}
C {lab_pin.sym} 580 890 0 0 {name=l101 lab=divider_foot}
C {lab_pin.sym} 540 920 0 0 {name=l102 lab=clk0}
C {lab_pin.sym} 580 950 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 580 920 0 0 {name=l104 lab=vss}
C {pfet7.sym} 720 720 0 0 {name=N27 model=pmos_lvt nfin=2}
C {lab_pin.sym} 740 690 0 0 {name=l105 lab=half}
C {lab_pin.sym} 700 720 0 0 {name=l106 lab=divider_y}
C {lab_pin.sym} 740 750 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 740 720 0 0 {name=l108 lab=vdd}
C {nfet7.sym} 720 920 0 0 {name=N28 model=nmos_lvt nfin=2}
C {lab_pin.sym} 740 890 0 0 {name=l109 lab=half}
C {lab_pin.sym} 700 920 0 0 {name=l110 lab=clk0}
C {lab_pin.sym} 740 950 0 0 {name=l111 lab=divider_tail}
C {lab_pin.sym} 740 920 0 0 {name=l112 lab=vss}
C {nfet7.sym} 880 920 0 0 {name=N29 model=nmos_lvt nfin=2}
C {lab_pin.sym} 900 890 0 0 {name=l113 lab=divider_tail}
C {lab_pin.sym} 860 920 0 0 {name=l114 lab=divider_y}
C {lab_pin.sym} 900 950 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 900 920 0 0 {name=l116 lab=vss}
T {capture clock} 0 1040 0 0 0.35 0.35 {}
T {clk_capture and clk2g_b clock only the capture flip-flops and latches,} 0 1080 0 0 0.2 0.2 {}
T {so the logic's load on clk2g never moves the capture edge} 0 1110 0 0 0.2 0.2 {}
C {pfet7.sym} 80 1240 0 0 {name=N30 model=pmos_lvt nfin=2}
C {lab_pin.sym} 100 1210 0 0 {name=l117 lab=clk2g_b}
C {lab_pin.sym} 60 1240 0 0 {name=l118 lab=half}
C {lab_pin.sym} 100 1270 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 100 1240 0 0 {name=l120 lab=vdd}
T {2 fin: 14 capture gates and 1 fF} 20 1160 0 0 0.15 0.15 {}
C {nfet7.sym} 80 1440 0 0 {name=N31 model=nmos_lvt nfin=2}
C {lab_pin.sym} 100 1410 0 0 {name=l121 lab=clk2g_b}
C {lab_pin.sym} 60 1440 0 0 {name=l122 lab=half}
C {lab_pin.sym} 100 1470 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 100 1440 0 0 {name=l124 lab=vss}
C {pfet7.sym} 240 1240 0 0 {name=N32 model=pmos_lvt nfin=4}
C {lab_pin.sym} 260 1210 0 0 {name=l125 lab=clk_capture}
C {lab_pin.sym} 220 1240 0 0 {name=l126 lab=clk2g_b}
C {lab_pin.sym} 260 1270 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 260 1240 0 0 {name=l128 lab=vdd}
T {4 fin: 14 capture gates and 1 fF} 180 1160 0 0 0.15 0.15 {}
C {nfet7.sym} 240 1440 0 0 {name=N33 model=nmos_lvt nfin=4}
C {lab_pin.sym} 260 1410 0 0 {name=l129 lab=clk_capture}
C {lab_pin.sym} 220 1440 0 0 {name=l130 lab=clk2g_b}
C {lab_pin.sym} 260 1470 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 260 1440 0 0 {name=l132 lab=vss}
T {clk2g port buffer} 0 1560 0 0 0.35 0.35 {}
T {a branch of its own from the divider, rising with clk_capture} 0 1600 0 0 0.2 0.2 {}
T {drives the logic's clock root, a BUFx12f input of 2.4 fF and about 5 fF of route} 0 1630 0 0 0.2 0.2 {}
C {pfet7.sym} 80 1760 0 0 {name=N34 model=pmos_lvt nfin=3}
C {lab_pin.sym} 100 1730 0 0 {name=l133 lab=clk_port_b}
C {lab_pin.sym} 60 1760 0 0 {name=l134 lab=half}
C {lab_pin.sym} 100 1790 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 100 1760 0 0 {name=l136 lab=vdd}
T {3 fin: 24 fins of the port inverter} 20 1680 0 0 0.15 0.15 {}
C {nfet7.sym} 80 1960 0 0 {name=N35 model=nmos_lvt nfin=3}
C {lab_pin.sym} 100 1930 0 0 {name=l137 lab=clk_port_b}
C {lab_pin.sym} 60 1960 0 0 {name=l138 lab=half}
C {lab_pin.sym} 100 1990 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 100 1960 0 0 {name=l140 lab=vss}
C {pfet7.sym} 240 1760 0 0 {name=N36 model=pmos_lvt nfin=12}
C {lab_pin.sym} 260 1730 0 0 {name=l141 lab=clk2g}
C {lab_pin.sym} 220 1760 0 0 {name=l142 lab=clk_port_b}
C {lab_pin.sym} 260 1790 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 260 1760 0 0 {name=l144 lab=vdd}
T {12 fin: 9 fF, and 15 fF with the route doubled, still with clk_capture} 180 1680 0 0 0.15 0.15 {}
C {nfet7.sym} 240 1960 0 0 {name=N37 model=nmos_lvt nfin=12}
C {lab_pin.sym} 260 1930 0 0 {name=l145 lab=clk2g}
C {lab_pin.sym} 220 1960 0 0 {name=l146 lab=clk_port_b}
C {lab_pin.sym} 260 1990 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 260 1960 0 0 {name=l148 lab=vss}
T {slice 1 and slice 2 hold latches} 0 2080 0 0 0.35 0.35 {}
T {open while clk0 is low: move q[1] and q[2] away from the capture edges} 0 2120 0 0 0.2 0.2 {}
C {pfet7.sym} 80 2280 0 0 {name=N38 model=pmos_lvt nfin=1}
C {lab_pin.sym} 100 2250 0 0 {name=l149 lab=hold1_up}
C {lab_pin.sym} 60 2280 0 0 {name=l150 lab=q[1]}
C {lab_pin.sym} 100 2310 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 100 2280 0 0 {name=l152 lab=vdd}
C {pfet7.sym} 240 2280 0 0 {name=N39 model=pmos_lvt nfin=1}
C {lab_pin.sym} 260 2250 0 0 {name=l153 lab=hold1_x}
C {lab_pin.sym} 220 2280 0 0 {name=l154 lab=clk0}
C {lab_pin.sym} 260 2310 0 0 {name=l155 lab=hold1_up}
C {lab_pin.sym} 260 2280 0 0 {name=l156 lab=vdd}
C {nfet7.sym} 80 2480 0 0 {name=N40 model=nmos_lvt nfin=1}
C {lab_pin.sym} 100 2450 0 0 {name=l157 lab=hold1_x}
C {lab_pin.sym} 60 2480 0 0 {name=l158 lab=q[1]}
C {lab_pin.sym} 100 2510 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 100 2480 0 0 {name=l160 lab=vss}
C {pfet7.sym} 400 2280 0 0 {name=N41 model=pmos_lvt nfin=2}
C {lab_pin.sym} 420 2250 0 0 {name=l161 lab=hold1_top}
C {lab_pin.sym} 380 2280 0 0 {name=l162 lab=hold1_x}
C {lab_pin.sym} 420 2310 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 420 2280 0 0 {name=l164 lab=vdd}
C {pfet7.sym} 560 2280 0 0 {name=N42 model=pmos_lvt nfin=2}
C {lab_pin.sym} 580 2250 0 0 {name=l165 lab=q1_held}
C {lab_pin.sym} 540 2280 0 0 {name=l166 lab=clk0}
C {lab_pin.sym} 580 2310 0 0 {name=l167 lab=hold1_top}
C {lab_pin.sym} 580 2280 0 0 {name=l168 lab=vdd}
C {nfet7.sym} 240 2480 0 0 {name=N43 model=nmos_lvt nfin=2}
C {lab_pin.sym} 260 2450 0 0 {name=l169 lab=q1_held}
C {lab_pin.sym} 220 2480 0 0 {name=l170 lab=hold1_x}
C {lab_pin.sym} 260 2510 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 260 2480 0 0 {name=l172 lab=vss}
C {pfet7.sym} 720 2280 0 0 {name=N44 model=pmos_lvt nfin=1}
C {lab_pin.sym} 740 2250 0 0 {name=l173 lab=hold2_up}
C {lab_pin.sym} 700 2280 0 0 {name=l174 lab=q[2]}
C {lab_pin.sym} 740 2310 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 740 2280 0 0 {name=l176 lab=vdd}
C {pfet7.sym} 880 2280 0 0 {name=N45 model=pmos_lvt nfin=1}
C {lab_pin.sym} 900 2250 0 0 {name=l177 lab=hold2_x}
C {lab_pin.sym} 860 2280 0 0 {name=l178 lab=clk0}
C {lab_pin.sym} 900 2310 0 0 {name=l179 lab=hold2_up}
C {lab_pin.sym} 900 2280 0 0 {name=l180 lab=vdd}
C {nfet7.sym} 400 2480 0 0 {name=N46 model=nmos_lvt nfin=1}
C {lab_pin.sym} 420 2450 0 0 {name=l181 lab=hold2_x}
C {lab_pin.sym} 380 2480 0 0 {name=l182 lab=q[2]}
C {lab_pin.sym} 420 2510 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 420 2480 0 0 {name=l184 lab=vss}
C {pfet7.sym} 1040 2280 0 0 {name=N47 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1060 2250 0 0 {name=l185 lab=hold2_top}
C {lab_pin.sym} 1020 2280 0 0 {name=l186 lab=hold2_x}
C {lab_pin.sym} 1060 2310 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 1060 2280 0 0 {name=l188 lab=vdd}
C {pfet7.sym} 1200 2280 0 0 {name=N48 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1220 2250 0 0 {name=l189 lab=q2_held}
C {lab_pin.sym} 1180 2280 0 0 {name=l190 lab=clk0}
C {lab_pin.sym} 1220 2310 0 0 {name=l191 lab=hold2_top}
C {lab_pin.sym} 1220 2280 0 0 {name=l192 lab=vdd}
C {nfet7.sym} 560 2480 0 0 {name=N49 model=nmos_lvt nfin=2}
C {lab_pin.sym} 580 2450 0 0 {name=l193 lab=q2_held}
C {lab_pin.sym} 540 2480 0 0 {name=l194 lab=hold2_x}
C {lab_pin.sym} 580 2510 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 580 2480 0 0 {name=l196 lab=vss}
T {slice 1 on the rising edge to data[0]} 0 2600 0 0 0.35 0.35 {}
T {C2MOS flip-flop on the rising edge of clk_capture,} 0 2640 0 0 0.2 0.2 {}
T {then a C2MOS latch open while clk_capture is low, so the bit moves on the falling edge} 0 2670 0 0 0.2 0.2 {}
C {pfet7.sym} 80 2800 0 0 {name=N50 model=pmos_lvt nfin=1}
C {lab_pin.sym} 100 2770 0 0 {name=l197 lab=early0_master_up}
C {lab_pin.sym} 60 2800 0 0 {name=l198 lab=q1_held}
C {lab_pin.sym} 100 2830 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 100 2800 0 0 {name=l200 lab=vdd}
C {pfet7.sym} 240 2800 0 0 {name=N51 model=pmos_lvt nfin=1}
C {lab_pin.sym} 260 2770 0 0 {name=l201 lab=early0_master}
C {lab_pin.sym} 220 2800 0 0 {name=l202 lab=clk_capture}
C {lab_pin.sym} 260 2830 0 0 {name=l203 lab=early0_master_up}
C {lab_pin.sym} 260 2800 0 0 {name=l204 lab=vdd}
C {nfet7.sym} 80 3000 0 0 {name=N52 model=nmos_lvt nfin=1}
C {lab_pin.sym} 100 2970 0 0 {name=l205 lab=early0_master}
C {lab_pin.sym} 60 3000 0 0 {name=l206 lab=clk2g_b}
C {lab_pin.sym} 100 3030 0 0 {name=l207 lab=early0_master_down}
C {lab_pin.sym} 100 3000 0 0 {name=l208 lab=vss}
C {nfet7.sym} 240 3000 0 0 {name=N53 model=nmos_lvt nfin=1}
C {lab_pin.sym} 260 2970 0 0 {name=l209 lab=early0_master_down}
C {lab_pin.sym} 220 3000 0 0 {name=l210 lab=q1_held}
C {lab_pin.sym} 260 3030 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 260 3000 0 0 {name=l212 lab=vss}
C {pfet7.sym} 400 2800 0 0 {name=N54 model=pmos_lvt nfin=1}
C {lab_pin.sym} 420 2770 0 0 {name=l213 lab=early0_slave_up}
C {lab_pin.sym} 380 2800 0 0 {name=l214 lab=early0_master}
C {lab_pin.sym} 420 2830 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 420 2800 0 0 {name=l216 lab=vdd}
C {pfet7.sym} 560 2800 0 0 {name=N55 model=pmos_lvt nfin=1}
C {lab_pin.sym} 580 2770 0 0 {name=l217 lab=early0_slave}
C {lab_pin.sym} 540 2800 0 0 {name=l218 lab=clk2g_b}
C {lab_pin.sym} 580 2830 0 0 {name=l219 lab=early0_slave_up}
C {lab_pin.sym} 580 2800 0 0 {name=l220 lab=vdd}
C {nfet7.sym} 400 3000 0 0 {name=N56 model=nmos_lvt nfin=1}
C {lab_pin.sym} 420 2970 0 0 {name=l221 lab=early0_slave}
C {lab_pin.sym} 380 3000 0 0 {name=l222 lab=clk_capture}
C {lab_pin.sym} 420 3030 0 0 {name=l223 lab=early0_slave_down}
C {lab_pin.sym} 420 3000 0 0 {name=l224 lab=vss}
C {nfet7.sym} 560 3000 0 0 {name=N57 model=nmos_lvt nfin=1}
C {lab_pin.sym} 580 2970 0 0 {name=l225 lab=early0_slave_down}
C {lab_pin.sym} 540 3000 0 0 {name=l226 lab=early0_master}
C {lab_pin.sym} 580 3030 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 580 3000 0 0 {name=l228 lab=vss}
C {pfet7.sym} 720 2800 0 0 {name=N58 model=pmos_lvt nfin=1}
C {lab_pin.sym} 740 2770 0 0 {name=l229 lab=early0_out_up}
C {lab_pin.sym} 700 2800 0 0 {name=l230 lab=early0_slave}
C {lab_pin.sym} 740 2830 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 740 2800 0 0 {name=l232 lab=vdd}
C {pfet7.sym} 880 2800 0 0 {name=N59 model=pmos_lvt nfin=1}
C {lab_pin.sym} 900 2770 0 0 {name=l233 lab=early0_b}
C {lab_pin.sym} 860 2800 0 0 {name=l234 lab=clk_capture}
C {lab_pin.sym} 900 2830 0 0 {name=l235 lab=early0_out_up}
C {lab_pin.sym} 900 2800 0 0 {name=l236 lab=vdd}
C {nfet7.sym} 720 3000 0 0 {name=N60 model=nmos_lvt nfin=1}
C {lab_pin.sym} 740 2970 0 0 {name=l237 lab=early0_b}
C {lab_pin.sym} 700 3000 0 0 {name=l238 lab=clk2g_b}
C {lab_pin.sym} 740 3030 0 0 {name=l239 lab=early0_out_down}
C {lab_pin.sym} 740 3000 0 0 {name=l240 lab=vss}
C {nfet7.sym} 880 3000 0 0 {name=N61 model=nmos_lvt nfin=1}
C {lab_pin.sym} 900 2970 0 0 {name=l241 lab=early0_out_down}
C {lab_pin.sym} 860 3000 0 0 {name=l242 lab=early0_slave}
C {lab_pin.sym} 900 3030 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 900 3000 0 0 {name=l244 lab=vss}
C {pfet7.sym} 1040 2800 0 0 {name=N62 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1060 2770 0 0 {name=l245 lab=data[0]}
C {lab_pin.sym} 1020 2800 0 0 {name=l246 lab=early0_b}
C {lab_pin.sym} 1060 2830 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 1060 2800 0 0 {name=l248 lab=vdd}
C {nfet7.sym} 1040 3000 0 0 {name=N63 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1060 2970 0 0 {name=l249 lab=data[0]}
C {lab_pin.sym} 1020 3000 0 0 {name=l250 lab=early0_b}
C {lab_pin.sym} 1060 3030 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 1060 3000 0 0 {name=l252 lab=vss}
T {slice 1 on the falling edge to data[4]} 0 3120 0 0 0.35 0.35 {}
T {single-phase flip-flop on the falling edge of clk_capture} 0 3160 0 0 0.2 0.2 {}
C {pfet7.sym} 80 3320 0 0 {name=N64 model=pmos_lvt nfin=1}
C {lab_pin.sym} 100 3290 0 0 {name=l253 lab=late0_x}
C {lab_pin.sym} 60 3320 0 0 {name=l254 lab=q1_held}
C {lab_pin.sym} 100 3350 0 0 {name=l255 lab=vdd}
C {lab_pin.sym} 100 3320 0 0 {name=l256 lab=vdd}
C {nfet7.sym} 80 3520 0 0 {name=N65 model=nmos_lvt nfin=1}
C {lab_pin.sym} 100 3490 0 0 {name=l257 lab=late0_x}
C {lab_pin.sym} 60 3520 0 0 {name=l258 lab=clk_capture}
C {lab_pin.sym} 100 3550 0 0 {name=l259 lab=late0_down}
C {lab_pin.sym} 100 3520 0 0 {name=l260 lab=vss}
C {nfet7.sym} 240 3520 0 0 {name=N66 model=nmos_lvt nfin=1}
C {lab_pin.sym} 260 3490 0 0 {name=l261 lab=late0_down}
C {lab_pin.sym} 220 3520 0 0 {name=l262 lab=q1_held}
C {lab_pin.sym} 260 3550 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 260 3520 0 0 {name=l264 lab=vss}
C {pfet7.sym} 240 3320 0 0 {name=N67 model=pmos_lvt nfin=2}
C {lab_pin.sym} 260 3290 0 0 {name=l265 lab=late0_head}
C {lab_pin.sym} 220 3320 0 0 {name=l266 lab=clk_capture}
C {lab_pin.sym} 260 3350 0 0 {name=l267 lab=vdd}
C {lab_pin.sym} 260 3320 0 0 {name=l268 lab=vdd}
C {pfet7.sym} 400 3320 0 0 {name=N68 model=pmos_lvt nfin=2}
C {lab_pin.sym} 420 3290 0 0 {name=l269 lab=late0_y}
C {lab_pin.sym} 380 3320 0 0 {name=l270 lab=late0_x}
C {lab_pin.sym} 420 3350 0 0 {name=l271 lab=late0_head}
C {lab_pin.sym} 420 3320 0 0 {name=l272 lab=vdd}
C {nfet7.sym} 400 3520 0 0 {name=N69 model=nmos_lvt nfin=1}
C {lab_pin.sym} 420 3490 0 0 {name=l273 lab=late0_y}
C {lab_pin.sym} 380 3520 0 0 {name=l274 lab=clk_capture}
C {lab_pin.sym} 420 3550 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 420 3520 0 0 {name=l276 lab=vss}
C {pfet7.sym} 560 3320 0 0 {name=N70 model=pmos_lvt nfin=2}
C {lab_pin.sym} 580 3290 0 0 {name=l277 lab=late0_top}
C {lab_pin.sym} 540 3320 0 0 {name=l278 lab=clk_capture}
C {lab_pin.sym} 580 3350 0 0 {name=l279 lab=vdd}
C {lab_pin.sym} 580 3320 0 0 {name=l280 lab=vdd}
C {pfet7.sym} 720 3320 0 0 {name=N71 model=pmos_lvt nfin=2}
C {lab_pin.sym} 740 3290 0 0 {name=l281 lab=late0_b}
C {lab_pin.sym} 700 3320 0 0 {name=l282 lab=late0_y}
C {lab_pin.sym} 740 3350 0 0 {name=l283 lab=late0_top}
C {lab_pin.sym} 740 3320 0 0 {name=l284 lab=vdd}
C {nfet7.sym} 560 3520 0 0 {name=N72 model=nmos_lvt nfin=2}
C {lab_pin.sym} 580 3490 0 0 {name=l285 lab=late0_b}
C {lab_pin.sym} 540 3520 0 0 {name=l286 lab=late0_y}
C {lab_pin.sym} 580 3550 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 580 3520 0 0 {name=l288 lab=vss}
C {pfet7.sym} 880 3320 0 0 {name=N73 model=pmos_lvt nfin=2}
C {lab_pin.sym} 900 3290 0 0 {name=l289 lab=data[4]}
C {lab_pin.sym} 860 3320 0 0 {name=l290 lab=late0_b}
C {lab_pin.sym} 900 3350 0 0 {name=l291 lab=vdd}
C {lab_pin.sym} 900 3320 0 0 {name=l292 lab=vdd}
C {nfet7.sym} 720 3520 0 0 {name=N74 model=nmos_lvt nfin=2}
C {lab_pin.sym} 740 3490 0 0 {name=l293 lab=data[4]}
C {lab_pin.sym} 700 3520 0 0 {name=l294 lab=late0_b}
C {lab_pin.sym} 740 3550 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 740 3520 0 0 {name=l296 lab=vss}
T {slice 2 on the rising edge to data[1]} 0 3640 0 0 0.35 0.35 {}
T {C2MOS flip-flop on the rising edge of clk_capture,} 0 3680 0 0 0.2 0.2 {}
T {then a C2MOS latch open while clk_capture is low, so the bit moves on the falling edge} 0 3710 0 0 0.2 0.2 {}
C {pfet7.sym} 80 3840 0 0 {name=N75 model=pmos_lvt nfin=1}
C {lab_pin.sym} 100 3810 0 0 {name=l297 lab=early1_master_up}
C {lab_pin.sym} 60 3840 0 0 {name=l298 lab=q2_held}
C {lab_pin.sym} 100 3870 0 0 {name=l299 lab=vdd}
C {lab_pin.sym} 100 3840 0 0 {name=l300 lab=vdd}
C {pfet7.sym} 240 3840 0 0 {name=N76 model=pmos_lvt nfin=1}
C {lab_pin.sym} 260 3810 0 0 {name=l301 lab=early1_master}
C {lab_pin.sym} 220 3840 0 0 {name=l302 lab=clk_capture}
C {lab_pin.sym} 260 3870 0 0 {name=l303 lab=early1_master_up}
C {lab_pin.sym} 260 3840 0 0 {name=l304 lab=vdd}
C {nfet7.sym} 80 4040 0 0 {name=N77 model=nmos_lvt nfin=1}
C {lab_pin.sym} 100 4010 0 0 {name=l305 lab=early1_master}
C {lab_pin.sym} 60 4040 0 0 {name=l306 lab=clk2g_b}
C {lab_pin.sym} 100 4070 0 0 {name=l307 lab=early1_master_down}
C {lab_pin.sym} 100 4040 0 0 {name=l308 lab=vss}
C {nfet7.sym} 240 4040 0 0 {name=N78 model=nmos_lvt nfin=1}
C {lab_pin.sym} 260 4010 0 0 {name=l309 lab=early1_master_down}
C {lab_pin.sym} 220 4040 0 0 {name=l310 lab=q2_held}
C {lab_pin.sym} 260 4070 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 260 4040 0 0 {name=l312 lab=vss}
C {pfet7.sym} 400 3840 0 0 {name=N79 model=pmos_lvt nfin=1}
C {lab_pin.sym} 420 3810 0 0 {name=l313 lab=early1_slave_up}
C {lab_pin.sym} 380 3840 0 0 {name=l314 lab=early1_master}
C {lab_pin.sym} 420 3870 0 0 {name=l315 lab=vdd}
C {lab_pin.sym} 420 3840 0 0 {name=l316 lab=vdd}
C {pfet7.sym} 560 3840 0 0 {name=N80 model=pmos_lvt nfin=1}
C {lab_pin.sym} 580 3810 0 0 {name=l317 lab=early1_slave}
C {lab_pin.sym} 540 3840 0 0 {name=l318 lab=clk2g_b}
C {lab_pin.sym} 580 3870 0 0 {name=l319 lab=early1_slave_up}
C {lab_pin.sym} 580 3840 0 0 {name=l320 lab=vdd}
C {nfet7.sym} 400 4040 0 0 {name=N81 model=nmos_lvt nfin=1}
C {lab_pin.sym} 420 4010 0 0 {name=l321 lab=early1_slave}
C {lab_pin.sym} 380 4040 0 0 {name=l322 lab=clk_capture}
C {lab_pin.sym} 420 4070 0 0 {name=l323 lab=early1_slave_down}
C {lab_pin.sym} 420 4040 0 0 {name=l324 lab=vss}
C {nfet7.sym} 560 4040 0 0 {name=N82 model=nmos_lvt nfin=1}
C {lab_pin.sym} 580 4010 0 0 {name=l325 lab=early1_slave_down}
C {lab_pin.sym} 540 4040 0 0 {name=l326 lab=early1_master}
C {lab_pin.sym} 580 4070 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 580 4040 0 0 {name=l328 lab=vss}
C {pfet7.sym} 720 3840 0 0 {name=N83 model=pmos_lvt nfin=1}
C {lab_pin.sym} 740 3810 0 0 {name=l329 lab=early1_out_up}
C {lab_pin.sym} 700 3840 0 0 {name=l330 lab=early1_slave}
C {lab_pin.sym} 740 3870 0 0 {name=l331 lab=vdd}
C {lab_pin.sym} 740 3840 0 0 {name=l332 lab=vdd}
C {pfet7.sym} 880 3840 0 0 {name=N84 model=pmos_lvt nfin=1}
C {lab_pin.sym} 900 3810 0 0 {name=l333 lab=early1_b}
C {lab_pin.sym} 860 3840 0 0 {name=l334 lab=clk_capture}
C {lab_pin.sym} 900 3870 0 0 {name=l335 lab=early1_out_up}
C {lab_pin.sym} 900 3840 0 0 {name=l336 lab=vdd}
C {nfet7.sym} 720 4040 0 0 {name=N85 model=nmos_lvt nfin=1}
C {lab_pin.sym} 740 4010 0 0 {name=l337 lab=early1_b}
C {lab_pin.sym} 700 4040 0 0 {name=l338 lab=clk2g_b}
C {lab_pin.sym} 740 4070 0 0 {name=l339 lab=early1_out_down}
C {lab_pin.sym} 740 4040 0 0 {name=l340 lab=vss}
C {nfet7.sym} 880 4040 0 0 {name=N86 model=nmos_lvt nfin=1}
C {lab_pin.sym} 900 4010 0 0 {name=l341 lab=early1_out_down}
C {lab_pin.sym} 860 4040 0 0 {name=l342 lab=early1_slave}
C {lab_pin.sym} 900 4070 0 0 {name=l343 lab=vss}
C {lab_pin.sym} 900 4040 0 0 {name=l344 lab=vss}
C {pfet7.sym} 1040 3840 0 0 {name=N87 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1060 3810 0 0 {name=l345 lab=data[1]}
C {lab_pin.sym} 1020 3840 0 0 {name=l346 lab=early1_b}
C {lab_pin.sym} 1060 3870 0 0 {name=l347 lab=vdd}
C {lab_pin.sym} 1060 3840 0 0 {name=l348 lab=vdd}
C {nfet7.sym} 1040 4040 0 0 {name=N88 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1060 4010 0 0 {name=l349 lab=data[1]}
C {lab_pin.sym} 1020 4040 0 0 {name=l350 lab=early1_b}
C {lab_pin.sym} 1060 4070 0 0 {name=l351 lab=vss}
C {lab_pin.sym} 1060 4040 0 0 {name=l352 lab=vss}
T {slice 2 on the falling edge to data[5]} 0 4160 0 0 0.35 0.35 {}
T {single-phase flip-flop on the falling edge of clk_capture} 0 4200 0 0 0.2 0.2 {}
C {pfet7.sym} 80 4360 0 0 {name=N89 model=pmos_lvt nfin=1}
C {lab_pin.sym} 100 4330 0 0 {name=l353 lab=late1_x}
C {lab_pin.sym} 60 4360 0 0 {name=l354 lab=q2_held}
C {lab_pin.sym} 100 4390 0 0 {name=l355 lab=vdd}
C {lab_pin.sym} 100 4360 0 0 {name=l356 lab=vdd}
C {nfet7.sym} 80 4560 0 0 {name=N90 model=nmos_lvt nfin=1}
C {lab_pin.sym} 100 4530 0 0 {name=l357 lab=late1_x}
C {lab_pin.sym} 60 4560 0 0 {name=l358 lab=clk_capture}
C {lab_pin.sym} 100 4590 0 0 {name=l359 lab=late1_down}
C {lab_pin.sym} 100 4560 0 0 {name=l360 lab=vss}
C {nfet7.sym} 240 4560 0 0 {name=N91 model=nmos_lvt nfin=1}
C {lab_pin.sym} 260 4530 0 0 {name=l361 lab=late1_down}
C {lab_pin.sym} 220 4560 0 0 {name=l362 lab=q2_held}
C {lab_pin.sym} 260 4590 0 0 {name=l363 lab=vss}
C {lab_pin.sym} 260 4560 0 0 {name=l364 lab=vss}
C {pfet7.sym} 240 4360 0 0 {name=N92 model=pmos_lvt nfin=2}
C {lab_pin.sym} 260 4330 0 0 {name=l365 lab=late1_head}
C {lab_pin.sym} 220 4360 0 0 {name=l366 lab=clk_capture}
C {lab_pin.sym} 260 4390 0 0 {name=l367 lab=vdd}
C {lab_pin.sym} 260 4360 0 0 {name=l368 lab=vdd}
C {pfet7.sym} 400 4360 0 0 {name=N93 model=pmos_lvt nfin=2}
C {lab_pin.sym} 420 4330 0 0 {name=l369 lab=late1_y}
C {lab_pin.sym} 380 4360 0 0 {name=l370 lab=late1_x}
C {lab_pin.sym} 420 4390 0 0 {name=l371 lab=late1_head}
C {lab_pin.sym} 420 4360 0 0 {name=l372 lab=vdd}
C {nfet7.sym} 400 4560 0 0 {name=N94 model=nmos_lvt nfin=1}
C {lab_pin.sym} 420 4530 0 0 {name=l373 lab=late1_y}
C {lab_pin.sym} 380 4560 0 0 {name=l374 lab=clk_capture}
C {lab_pin.sym} 420 4590 0 0 {name=l375 lab=vss}
C {lab_pin.sym} 420 4560 0 0 {name=l376 lab=vss}
C {pfet7.sym} 560 4360 0 0 {name=N95 model=pmos_lvt nfin=2}
C {lab_pin.sym} 580 4330 0 0 {name=l377 lab=late1_top}
C {lab_pin.sym} 540 4360 0 0 {name=l378 lab=clk_capture}
C {lab_pin.sym} 580 4390 0 0 {name=l379 lab=vdd}
C {lab_pin.sym} 580 4360 0 0 {name=l380 lab=vdd}
C {pfet7.sym} 720 4360 0 0 {name=N96 model=pmos_lvt nfin=2}
C {lab_pin.sym} 740 4330 0 0 {name=l381 lab=late1_b}
C {lab_pin.sym} 700 4360 0 0 {name=l382 lab=late1_y}
C {lab_pin.sym} 740 4390 0 0 {name=l383 lab=late1_top}
C {lab_pin.sym} 740 4360 0 0 {name=l384 lab=vdd}
C {nfet7.sym} 560 4560 0 0 {name=N97 model=nmos_lvt nfin=2}
C {lab_pin.sym} 580 4530 0 0 {name=l385 lab=late1_b}
C {lab_pin.sym} 540 4560 0 0 {name=l386 lab=late1_y}
C {lab_pin.sym} 580 4590 0 0 {name=l387 lab=vss}
C {lab_pin.sym} 580 4560 0 0 {name=l388 lab=vss}
C {pfet7.sym} 880 4360 0 0 {name=N98 model=pmos_lvt nfin=2}
C {lab_pin.sym} 900 4330 0 0 {name=l389 lab=data[5]}
C {lab_pin.sym} 860 4360 0 0 {name=l390 lab=late1_b}
C {lab_pin.sym} 900 4390 0 0 {name=l391 lab=vdd}
C {lab_pin.sym} 900 4360 0 0 {name=l392 lab=vdd}
C {nfet7.sym} 720 4560 0 0 {name=N99 model=nmos_lvt nfin=2}
C {lab_pin.sym} 740 4530 0 0 {name=l393 lab=data[5]}
C {lab_pin.sym} 700 4560 0 0 {name=l394 lab=late1_b}
C {lab_pin.sym} 740 4590 0 0 {name=l395 lab=vss}
C {lab_pin.sym} 740 4560 0 0 {name=l396 lab=vss}
T {slice 3 on the rising edge to data[2]} 0 4680 0 0 0.35 0.35 {}
T {C2MOS flip-flop on the rising edge of clk_capture,} 0 4720 0 0 0.2 0.2 {}
T {then a C2MOS latch open while clk_capture is low, so the bit moves on the falling edge} 0 4750 0 0 0.2 0.2 {}
C {pfet7.sym} 80 4880 0 0 {name=N100 model=pmos_lvt nfin=1}
C {lab_pin.sym} 100 4850 0 0 {name=l397 lab=early2_master_up}
C {lab_pin.sym} 60 4880 0 0 {name=l398 lab=q[3]}
C {lab_pin.sym} 100 4910 0 0 {name=l399 lab=vdd}
C {lab_pin.sym} 100 4880 0 0 {name=l400 lab=vdd}
C {pfet7.sym} 240 4880 0 0 {name=N101 model=pmos_lvt nfin=1}
C {lab_pin.sym} 260 4850 0 0 {name=l401 lab=early2_master}
C {lab_pin.sym} 220 4880 0 0 {name=l402 lab=clk_capture}
C {lab_pin.sym} 260 4910 0 0 {name=l403 lab=early2_master_up}
C {lab_pin.sym} 260 4880 0 0 {name=l404 lab=vdd}
C {nfet7.sym} 80 5080 0 0 {name=N102 model=nmos_lvt nfin=1}
C {lab_pin.sym} 100 5050 0 0 {name=l405 lab=early2_master}
C {lab_pin.sym} 60 5080 0 0 {name=l406 lab=clk2g_b}
C {lab_pin.sym} 100 5110 0 0 {name=l407 lab=early2_master_down}
C {lab_pin.sym} 100 5080 0 0 {name=l408 lab=vss}
C {nfet7.sym} 240 5080 0 0 {name=N103 model=nmos_lvt nfin=1}
C {lab_pin.sym} 260 5050 0 0 {name=l409 lab=early2_master_down}
C {lab_pin.sym} 220 5080 0 0 {name=l410 lab=q[3]}
C {lab_pin.sym} 260 5110 0 0 {name=l411 lab=vss}
C {lab_pin.sym} 260 5080 0 0 {name=l412 lab=vss}
C {pfet7.sym} 400 4880 0 0 {name=N104 model=pmos_lvt nfin=1}
C {lab_pin.sym} 420 4850 0 0 {name=l413 lab=early2_slave_up}
C {lab_pin.sym} 380 4880 0 0 {name=l414 lab=early2_master}
C {lab_pin.sym} 420 4910 0 0 {name=l415 lab=vdd}
C {lab_pin.sym} 420 4880 0 0 {name=l416 lab=vdd}
C {pfet7.sym} 560 4880 0 0 {name=N105 model=pmos_lvt nfin=1}
C {lab_pin.sym} 580 4850 0 0 {name=l417 lab=early2_slave}
C {lab_pin.sym} 540 4880 0 0 {name=l418 lab=clk2g_b}
C {lab_pin.sym} 580 4910 0 0 {name=l419 lab=early2_slave_up}
C {lab_pin.sym} 580 4880 0 0 {name=l420 lab=vdd}
C {nfet7.sym} 400 5080 0 0 {name=N106 model=nmos_lvt nfin=1}
C {lab_pin.sym} 420 5050 0 0 {name=l421 lab=early2_slave}
C {lab_pin.sym} 380 5080 0 0 {name=l422 lab=clk_capture}
C {lab_pin.sym} 420 5110 0 0 {name=l423 lab=early2_slave_down}
C {lab_pin.sym} 420 5080 0 0 {name=l424 lab=vss}
C {nfet7.sym} 560 5080 0 0 {name=N107 model=nmos_lvt nfin=1}
C {lab_pin.sym} 580 5050 0 0 {name=l425 lab=early2_slave_down}
C {lab_pin.sym} 540 5080 0 0 {name=l426 lab=early2_master}
C {lab_pin.sym} 580 5110 0 0 {name=l427 lab=vss}
C {lab_pin.sym} 580 5080 0 0 {name=l428 lab=vss}
C {pfet7.sym} 720 4880 0 0 {name=N108 model=pmos_lvt nfin=1}
C {lab_pin.sym} 740 4850 0 0 {name=l429 lab=early2_out_up}
C {lab_pin.sym} 700 4880 0 0 {name=l430 lab=early2_slave}
C {lab_pin.sym} 740 4910 0 0 {name=l431 lab=vdd}
C {lab_pin.sym} 740 4880 0 0 {name=l432 lab=vdd}
C {pfet7.sym} 880 4880 0 0 {name=N109 model=pmos_lvt nfin=1}
C {lab_pin.sym} 900 4850 0 0 {name=l433 lab=early2_b}
C {lab_pin.sym} 860 4880 0 0 {name=l434 lab=clk_capture}
C {lab_pin.sym} 900 4910 0 0 {name=l435 lab=early2_out_up}
C {lab_pin.sym} 900 4880 0 0 {name=l436 lab=vdd}
C {nfet7.sym} 720 5080 0 0 {name=N110 model=nmos_lvt nfin=1}
C {lab_pin.sym} 740 5050 0 0 {name=l437 lab=early2_b}
C {lab_pin.sym} 700 5080 0 0 {name=l438 lab=clk2g_b}
C {lab_pin.sym} 740 5110 0 0 {name=l439 lab=early2_out_down}
C {lab_pin.sym} 740 5080 0 0 {name=l440 lab=vss}
C {nfet7.sym} 880 5080 0 0 {name=N111 model=nmos_lvt nfin=1}
C {lab_pin.sym} 900 5050 0 0 {name=l441 lab=early2_out_down}
C {lab_pin.sym} 860 5080 0 0 {name=l442 lab=early2_slave}
C {lab_pin.sym} 900 5110 0 0 {name=l443 lab=vss}
C {lab_pin.sym} 900 5080 0 0 {name=l444 lab=vss}
C {pfet7.sym} 1040 4880 0 0 {name=N112 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1060 4850 0 0 {name=l445 lab=data[2]}
C {lab_pin.sym} 1020 4880 0 0 {name=l446 lab=early2_b}
C {lab_pin.sym} 1060 4910 0 0 {name=l447 lab=vdd}
C {lab_pin.sym} 1060 4880 0 0 {name=l448 lab=vdd}
C {nfet7.sym} 1040 5080 0 0 {name=N113 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1060 5050 0 0 {name=l449 lab=data[2]}
C {lab_pin.sym} 1020 5080 0 0 {name=l450 lab=early2_b}
C {lab_pin.sym} 1060 5110 0 0 {name=l451 lab=vss}
C {lab_pin.sym} 1060 5080 0 0 {name=l452 lab=vss}
T {slice 3 on the falling edge to data[6]} 0 5200 0 0 0.35 0.35 {}
T {single-phase flip-flop on the falling edge of clk_capture} 0 5240 0 0 0.2 0.2 {}
C {pfet7.sym} 80 5400 0 0 {name=N114 model=pmos_lvt nfin=1}
C {lab_pin.sym} 100 5370 0 0 {name=l453 lab=late2_x}
C {lab_pin.sym} 60 5400 0 0 {name=l454 lab=q[3]}
C {lab_pin.sym} 100 5430 0 0 {name=l455 lab=vdd}
C {lab_pin.sym} 100 5400 0 0 {name=l456 lab=vdd}
C {nfet7.sym} 80 5600 0 0 {name=N115 model=nmos_lvt nfin=1}
C {lab_pin.sym} 100 5570 0 0 {name=l457 lab=late2_x}
C {lab_pin.sym} 60 5600 0 0 {name=l458 lab=clk_capture}
C {lab_pin.sym} 100 5630 0 0 {name=l459 lab=late2_down}
C {lab_pin.sym} 100 5600 0 0 {name=l460 lab=vss}
C {nfet7.sym} 240 5600 0 0 {name=N116 model=nmos_lvt nfin=1}
C {lab_pin.sym} 260 5570 0 0 {name=l461 lab=late2_down}
C {lab_pin.sym} 220 5600 0 0 {name=l462 lab=q[3]}
C {lab_pin.sym} 260 5630 0 0 {name=l463 lab=vss}
C {lab_pin.sym} 260 5600 0 0 {name=l464 lab=vss}
C {pfet7.sym} 240 5400 0 0 {name=N117 model=pmos_lvt nfin=2}
C {lab_pin.sym} 260 5370 0 0 {name=l465 lab=late2_head}
C {lab_pin.sym} 220 5400 0 0 {name=l466 lab=clk_capture}
C {lab_pin.sym} 260 5430 0 0 {name=l467 lab=vdd}
C {lab_pin.sym} 260 5400 0 0 {name=l468 lab=vdd}
C {pfet7.sym} 400 5400 0 0 {name=N118 model=pmos_lvt nfin=2}
C {lab_pin.sym} 420 5370 0 0 {name=l469 lab=late2_y}
C {lab_pin.sym} 380 5400 0 0 {name=l470 lab=late2_x}
C {lab_pin.sym} 420 5430 0 0 {name=l471 lab=late2_head}
C {lab_pin.sym} 420 5400 0 0 {name=l472 lab=vdd}
C {nfet7.sym} 400 5600 0 0 {name=N119 model=nmos_lvt nfin=1}
C {lab_pin.sym} 420 5570 0 0 {name=l473 lab=late2_y}
C {lab_pin.sym} 380 5600 0 0 {name=l474 lab=clk_capture}
C {lab_pin.sym} 420 5630 0 0 {name=l475 lab=vss}
C {lab_pin.sym} 420 5600 0 0 {name=l476 lab=vss}
C {pfet7.sym} 560 5400 0 0 {name=N120 model=pmos_lvt nfin=2}
C {lab_pin.sym} 580 5370 0 0 {name=l477 lab=late2_top}
C {lab_pin.sym} 540 5400 0 0 {name=l478 lab=clk_capture}
C {lab_pin.sym} 580 5430 0 0 {name=l479 lab=vdd}
C {lab_pin.sym} 580 5400 0 0 {name=l480 lab=vdd}
C {pfet7.sym} 720 5400 0 0 {name=N121 model=pmos_lvt nfin=2}
C {lab_pin.sym} 740 5370 0 0 {name=l481 lab=late2_b}
C {lab_pin.sym} 700 5400 0 0 {name=l482 lab=late2_y}
C {lab_pin.sym} 740 5430 0 0 {name=l483 lab=late2_top}
C {lab_pin.sym} 740 5400 0 0 {name=l484 lab=vdd}
C {nfet7.sym} 560 5600 0 0 {name=N122 model=nmos_lvt nfin=2}
C {lab_pin.sym} 580 5570 0 0 {name=l485 lab=late2_b}
C {lab_pin.sym} 540 5600 0 0 {name=l486 lab=late2_y}
C {lab_pin.sym} 580 5630 0 0 {name=l487 lab=vss}
C {lab_pin.sym} 580 5600 0 0 {name=l488 lab=vss}
C {pfet7.sym} 880 5400 0 0 {name=N123 model=pmos_lvt nfin=2}
C {lab_pin.sym} 900 5370 0 0 {name=l489 lab=data[6]}
C {lab_pin.sym} 860 5400 0 0 {name=l490 lab=late2_b}
C {lab_pin.sym} 900 5430 0 0 {name=l491 lab=vdd}
C {lab_pin.sym} 900 5400 0 0 {name=l492 lab=vdd}
C {nfet7.sym} 720 5600 0 0 {name=N124 model=nmos_lvt nfin=2}
C {lab_pin.sym} 740 5570 0 0 {name=l493 lab=data[6]}
C {lab_pin.sym} 700 5600 0 0 {name=l494 lab=late2_b}
C {lab_pin.sym} 740 5630 0 0 {name=l495 lab=vss}
C {lab_pin.sym} 740 5600 0 0 {name=l496 lab=vss}
T {slice 0 on the rising edge to data[3]} 0 5720 0 0 0.35 0.35 {}
T {C2MOS flip-flop on the rising edge of clk_capture,} 0 5760 0 0 0.2 0.2 {}
T {then a C2MOS latch open while clk_capture is low, so the bit moves on the falling edge} 0 5790 0 0 0.2 0.2 {}
C {pfet7.sym} 80 5920 0 0 {name=N125 model=pmos_lvt nfin=1}
C {lab_pin.sym} 100 5890 0 0 {name=l497 lab=early3_master_up}
C {lab_pin.sym} 60 5920 0 0 {name=l498 lab=q[0]}
C {lab_pin.sym} 100 5950 0 0 {name=l499 lab=vdd}
C {lab_pin.sym} 100 5920 0 0 {name=l500 lab=vdd}
C {pfet7.sym} 240 5920 0 0 {name=N126 model=pmos_lvt nfin=1}
C {lab_pin.sym} 260 5890 0 0 {name=l501 lab=early3_master}
C {lab_pin.sym} 220 5920 0 0 {name=l502 lab=clk_capture}
C {lab_pin.sym} 260 5950 0 0 {name=l503 lab=early3_master_up}
C {lab_pin.sym} 260 5920 0 0 {name=l504 lab=vdd}
C {nfet7.sym} 80 6120 0 0 {name=N127 model=nmos_lvt nfin=1}
C {lab_pin.sym} 100 6090 0 0 {name=l505 lab=early3_master}
C {lab_pin.sym} 60 6120 0 0 {name=l506 lab=clk2g_b}
C {lab_pin.sym} 100 6150 0 0 {name=l507 lab=early3_master_down}
C {lab_pin.sym} 100 6120 0 0 {name=l508 lab=vss}
C {nfet7.sym} 240 6120 0 0 {name=N128 model=nmos_lvt nfin=1}
C {lab_pin.sym} 260 6090 0 0 {name=l509 lab=early3_master_down}
C {lab_pin.sym} 220 6120 0 0 {name=l510 lab=q[0]}
C {lab_pin.sym} 260 6150 0 0 {name=l511 lab=vss}
C {lab_pin.sym} 260 6120 0 0 {name=l512 lab=vss}
C {pfet7.sym} 400 5920 0 0 {name=N129 model=pmos_lvt nfin=1}
C {lab_pin.sym} 420 5890 0 0 {name=l513 lab=early3_slave_up}
C {lab_pin.sym} 380 5920 0 0 {name=l514 lab=early3_master}
C {lab_pin.sym} 420 5950 0 0 {name=l515 lab=vdd}
C {lab_pin.sym} 420 5920 0 0 {name=l516 lab=vdd}
C {pfet7.sym} 560 5920 0 0 {name=N130 model=pmos_lvt nfin=1}
C {lab_pin.sym} 580 5890 0 0 {name=l517 lab=early3_slave}
C {lab_pin.sym} 540 5920 0 0 {name=l518 lab=clk2g_b}
C {lab_pin.sym} 580 5950 0 0 {name=l519 lab=early3_slave_up}
C {lab_pin.sym} 580 5920 0 0 {name=l520 lab=vdd}
C {nfet7.sym} 400 6120 0 0 {name=N131 model=nmos_lvt nfin=1}
C {lab_pin.sym} 420 6090 0 0 {name=l521 lab=early3_slave}
C {lab_pin.sym} 380 6120 0 0 {name=l522 lab=clk_capture}
C {lab_pin.sym} 420 6150 0 0 {name=l523 lab=early3_slave_down}
C {lab_pin.sym} 420 6120 0 0 {name=l524 lab=vss}
C {nfet7.sym} 560 6120 0 0 {name=N132 model=nmos_lvt nfin=1}
C {lab_pin.sym} 580 6090 0 0 {name=l525 lab=early3_slave_down}
C {lab_pin.sym} 540 6120 0 0 {name=l526 lab=early3_master}
C {lab_pin.sym} 580 6150 0 0 {name=l527 lab=vss}
C {lab_pin.sym} 580 6120 0 0 {name=l528 lab=vss}
C {pfet7.sym} 720 5920 0 0 {name=N133 model=pmos_lvt nfin=1}
C {lab_pin.sym} 740 5890 0 0 {name=l529 lab=early3_out_up}
C {lab_pin.sym} 700 5920 0 0 {name=l530 lab=early3_slave}
C {lab_pin.sym} 740 5950 0 0 {name=l531 lab=vdd}
C {lab_pin.sym} 740 5920 0 0 {name=l532 lab=vdd}
C {pfet7.sym} 880 5920 0 0 {name=N134 model=pmos_lvt nfin=1}
C {lab_pin.sym} 900 5890 0 0 {name=l533 lab=early3_b}
C {lab_pin.sym} 860 5920 0 0 {name=l534 lab=clk_capture}
C {lab_pin.sym} 900 5950 0 0 {name=l535 lab=early3_out_up}
C {lab_pin.sym} 900 5920 0 0 {name=l536 lab=vdd}
C {nfet7.sym} 720 6120 0 0 {name=N135 model=nmos_lvt nfin=1}
C {lab_pin.sym} 740 6090 0 0 {name=l537 lab=early3_b}
C {lab_pin.sym} 700 6120 0 0 {name=l538 lab=clk2g_b}
C {lab_pin.sym} 740 6150 0 0 {name=l539 lab=early3_out_down}
C {lab_pin.sym} 740 6120 0 0 {name=l540 lab=vss}
C {nfet7.sym} 880 6120 0 0 {name=N136 model=nmos_lvt nfin=1}
C {lab_pin.sym} 900 6090 0 0 {name=l541 lab=early3_out_down}
C {lab_pin.sym} 860 6120 0 0 {name=l542 lab=early3_slave}
C {lab_pin.sym} 900 6150 0 0 {name=l543 lab=vss}
C {lab_pin.sym} 900 6120 0 0 {name=l544 lab=vss}
C {pfet7.sym} 1040 5920 0 0 {name=N137 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1060 5890 0 0 {name=l545 lab=data[3]}
C {lab_pin.sym} 1020 5920 0 0 {name=l546 lab=early3_b}
C {lab_pin.sym} 1060 5950 0 0 {name=l547 lab=vdd}
C {lab_pin.sym} 1060 5920 0 0 {name=l548 lab=vdd}
C {nfet7.sym} 1040 6120 0 0 {name=N138 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1060 6090 0 0 {name=l549 lab=data[3]}
C {lab_pin.sym} 1020 6120 0 0 {name=l550 lab=early3_b}
C {lab_pin.sym} 1060 6150 0 0 {name=l551 lab=vss}
C {lab_pin.sym} 1060 6120 0 0 {name=l552 lab=vss}
T {slice 0 on the falling edge to data[7]} 0 6240 0 0 0.35 0.35 {}
T {single-phase flip-flop on the falling edge of clk_capture} 0 6280 0 0 0.2 0.2 {}
C {pfet7.sym} 80 6440 0 0 {name=N139 model=pmos_lvt nfin=1}
C {lab_pin.sym} 100 6410 0 0 {name=l553 lab=late3_x}
C {lab_pin.sym} 60 6440 0 0 {name=l554 lab=q[0]}
C {lab_pin.sym} 100 6470 0 0 {name=l555 lab=vdd}
C {lab_pin.sym} 100 6440 0 0 {name=l556 lab=vdd}
C {nfet7.sym} 80 6640 0 0 {name=N140 model=nmos_lvt nfin=1}
C {lab_pin.sym} 100 6610 0 0 {name=l557 lab=late3_x}
C {lab_pin.sym} 60 6640 0 0 {name=l558 lab=clk_capture}
C {lab_pin.sym} 100 6670 0 0 {name=l559 lab=late3_down}
C {lab_pin.sym} 100 6640 0 0 {name=l560 lab=vss}
C {nfet7.sym} 240 6640 0 0 {name=N141 model=nmos_lvt nfin=1}
C {lab_pin.sym} 260 6610 0 0 {name=l561 lab=late3_down}
C {lab_pin.sym} 220 6640 0 0 {name=l562 lab=q[0]}
C {lab_pin.sym} 260 6670 0 0 {name=l563 lab=vss}
C {lab_pin.sym} 260 6640 0 0 {name=l564 lab=vss}
C {pfet7.sym} 240 6440 0 0 {name=N142 model=pmos_lvt nfin=2}
C {lab_pin.sym} 260 6410 0 0 {name=l565 lab=late3_head}
C {lab_pin.sym} 220 6440 0 0 {name=l566 lab=clk_capture}
C {lab_pin.sym} 260 6470 0 0 {name=l567 lab=vdd}
C {lab_pin.sym} 260 6440 0 0 {name=l568 lab=vdd}
C {pfet7.sym} 400 6440 0 0 {name=N143 model=pmos_lvt nfin=2}
C {lab_pin.sym} 420 6410 0 0 {name=l569 lab=late3_y}
C {lab_pin.sym} 380 6440 0 0 {name=l570 lab=late3_x}
C {lab_pin.sym} 420 6470 0 0 {name=l571 lab=late3_head}
C {lab_pin.sym} 420 6440 0 0 {name=l572 lab=vdd}
C {nfet7.sym} 400 6640 0 0 {name=N144 model=nmos_lvt nfin=1}
C {lab_pin.sym} 420 6610 0 0 {name=l573 lab=late3_y}
C {lab_pin.sym} 380 6640 0 0 {name=l574 lab=clk_capture}
C {lab_pin.sym} 420 6670 0 0 {name=l575 lab=vss}
C {lab_pin.sym} 420 6640 0 0 {name=l576 lab=vss}
C {pfet7.sym} 560 6440 0 0 {name=N145 model=pmos_lvt nfin=2}
C {lab_pin.sym} 580 6410 0 0 {name=l577 lab=late3_top}
C {lab_pin.sym} 540 6440 0 0 {name=l578 lab=clk_capture}
C {lab_pin.sym} 580 6470 0 0 {name=l579 lab=vdd}
C {lab_pin.sym} 580 6440 0 0 {name=l580 lab=vdd}
C {pfet7.sym} 720 6440 0 0 {name=N146 model=pmos_lvt nfin=2}
C {lab_pin.sym} 740 6410 0 0 {name=l581 lab=late3_b}
C {lab_pin.sym} 700 6440 0 0 {name=l582 lab=late3_y}
C {lab_pin.sym} 740 6470 0 0 {name=l583 lab=late3_top}
C {lab_pin.sym} 740 6440 0 0 {name=l584 lab=vdd}
C {nfet7.sym} 560 6640 0 0 {name=N147 model=nmos_lvt nfin=2}
C {lab_pin.sym} 580 6610 0 0 {name=l585 lab=late3_b}
C {lab_pin.sym} 540 6640 0 0 {name=l586 lab=late3_y}
C {lab_pin.sym} 580 6670 0 0 {name=l587 lab=vss}
C {lab_pin.sym} 580 6640 0 0 {name=l588 lab=vss}
C {pfet7.sym} 880 6440 0 0 {name=N148 model=pmos_lvt nfin=2}
C {lab_pin.sym} 900 6410 0 0 {name=l589 lab=data[7]}
C {lab_pin.sym} 860 6440 0 0 {name=l590 lab=late3_b}
C {lab_pin.sym} 900 6470 0 0 {name=l591 lab=vdd}
C {lab_pin.sym} 900 6440 0 0 {name=l592 lab=vdd}
C {nfet7.sym} 720 6640 0 0 {name=N149 model=nmos_lvt nfin=2}
C {lab_pin.sym} 740 6610 0 0 {name=l593 lab=data[7]}
C {lab_pin.sym} 700 6640 0 0 {name=l594 lab=late3_b}
C {lab_pin.sym} 740 6670 0 0 {name=l595 lab=vss}
C {lab_pin.sym} 740 6640 0 0 {name=l596 lab=vss}
