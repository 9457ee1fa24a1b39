v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=ph0}
C {ipin.sym} -600 40 0 0 {name=p2 lab=rst}
C {opin.sym} -600 80 0 0 {name=p3 lab=clk2g_tx}
C {opin.sym} -600 120 0 0 {name=p4 lab=clk_core}
C {iopin.sym} -600 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 200 0 0 {name=p6 lab=vss}
T {reset synchroniser} 0 0 0 0 0.35 0.35 {}
T {rst may move at any time} 0 40 0 0 0.2 0.2 {}
T {reset_sync is rst two ph0 edges later} 0 70 0 0 0.2 0.2 {}
C {pfet7.sym} 80 200 0 0 {name=N1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 100 170 0 0 {name=l1 lab=sync_first_up}
C {lab_pin.sym} 60 200 0 0 {name=l2 lab=rst}
C {lab_pin.sym} 100 230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 100 200 0 0 {name=l4 lab=vdd}
C {pfet7.sym} 240 200 0 0 {name=N2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 260 170 0 0 {name=l5 lab=sync_first_x}
C {lab_pin.sym} 220 200 0 0 {name=l6 lab=ph0}
C {lab_pin.sym} 260 230 0 0 {name=l7 lab=sync_first_up}
C {lab_pin.sym} 260 200 0 0 {name=l8 lab=vdd}
C {nfet7.sym} 80 400 0 0 {name=N3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 100 370 0 0 {name=l9 lab=sync_first_x}
C {lab_pin.sym} 60 400 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 100 430 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 100 400 0 0 {name=l12 lab=vss}
C {pfet7.sym} 400 200 0 0 {name=N4 model=pmos_lvt nfin=1}
C {lab_pin.sym} 420 170 0 0 {name=l13 lab=sync_first_y}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=ph0}
C {lab_pin.sym} 420 230 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 420 200 0 0 {name=l16 lab=vdd}
C {nfet7.sym} 240 400 0 0 {name=N5 model=nmos_lvt nfin=2}
C {lab_pin.sym} 260 370 0 0 {name=l17 lab=sync_first_y}
C {lab_pin.sym} 220 400 0 0 {name=l18 lab=sync_first_x}
C {lab_pin.sym} 260 430 0 0 {name=l19 lab=sync_first_foot}
C {lab_pin.sym} 260 400 0 0 {name=l20 lab=vss}
C {nfet7.sym} 400 400 0 0 {name=N6 model=nmos_lvt nfin=2}
C {lab_pin.sym} 420 370 0 0 {name=l21 lab=sync_first_foot}
C {lab_pin.sym} 380 400 0 0 {name=l22 lab=ph0}
C {lab_pin.sym} 420 430 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l24 lab=vss}
C {pfet7.sym} 560 200 0 0 {name=N7 model=pmos_lvt nfin=1}
C {lab_pin.sym} 580 170 0 0 {name=l25 lab=reset_early_b}
C {lab_pin.sym} 540 200 0 0 {name=l26 lab=sync_first_y}
C {lab_pin.sym} 580 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l28 lab=vdd}
C {nfet7.sym} 560 400 0 0 {name=N8 model=nmos_lvt nfin=1}
C {lab_pin.sym} 580 370 0 0 {name=l29 lab=reset_early_b}
C {lab_pin.sym} 540 400 0 0 {name=l30 lab=ph0}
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
C {lab_pin.sym} 860 200 0 0 {name=l42 lab=ph0}
C {lab_pin.sym} 900 230 0 0 {name=l43 lab=sync_second_up}
C {lab_pin.sym} 900 200 0 0 {name=l44 lab=vdd}
C {nfet7.sym} 880 400 0 0 {name=N12 model=nmos_lvt nfin=1}
C {lab_pin.sym} 900 370 0 0 {name=l45 lab=sync_second_x}
C {lab_pin.sym} 860 400 0 0 {name=l46 lab=reset_early_b}
C {lab_pin.sym} 900 430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 900 400 0 0 {name=l48 lab=vss}
C {pfet7.sym} 1040 200 0 0 {name=N13 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1060 170 0 0 {name=l49 lab=sync_second_y}
C {lab_pin.sym} 1020 200 0 0 {name=l50 lab=ph0}
C {lab_pin.sym} 1060 230 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1060 200 0 0 {name=l52 lab=vdd}
C {nfet7.sym} 1040 400 0 0 {name=N14 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1060 370 0 0 {name=l53 lab=sync_second_y}
C {lab_pin.sym} 1020 400 0 0 {name=l54 lab=sync_second_x}
C {lab_pin.sym} 1060 430 0 0 {name=l55 lab=sync_second_foot}
C {lab_pin.sym} 1060 400 0 0 {name=l56 lab=vss}
C {nfet7.sym} 1200 400 0 0 {name=N15 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1220 370 0 0 {name=l57 lab=sync_second_foot}
C {lab_pin.sym} 1180 400 0 0 {name=l58 lab=ph0}
C {lab_pin.sym} 1220 430 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l60 lab=vss}
C {pfet7.sym} 1200 200 0 0 {name=N16 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1220 170 0 0 {name=l61 lab=reset_sync}
C {lab_pin.sym} 1180 200 0 0 {name=l62 lab=sync_second_y}
C {lab_pin.sym} 1220 230 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1220 200 0 0 {name=l64 lab=vdd}
C {nfet7.sym} 1360 400 0 0 {name=N17 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1380 370 0 0 {name=l65 lab=reset_sync}
C {lab_pin.sym} 1340 400 0 0 {name=l66 lab=ph0}
C {lab_pin.sym} 1380 430 0 0 {name=l67 lab=sync_second_tail}
C {lab_pin.sym} 1380 400 0 0 {name=l68 lab=vss}
C {nfet7.sym} 1520 400 0 0 {name=N18 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1540 370 0 0 {name=l69 lab=sync_second_tail}
C {lab_pin.sym} 1500 400 0 0 {name=l70 lab=sync_second_y}
C {lab_pin.sym} 1540 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1540 400 0 0 {name=l72 lab=vss}
T {divide-by-two} 0 520 0 0 0.35 0.35 {}
T {half_b is set while reset_sync is high} 0 560 0 0 0.2 0.2 {}
T {the reset enters the first stage with the data, so it has the data's hold time} 0 590 0 0 0.2 0.2 {}
T {three stages to the byte's clk2g_tx tree: eight tx_retime2 pins, their stubs and the route, about 30 fF} 0 620 0 0 0.2 0.2 {}
C {pfet7.sym} 80 720 0 0 {name=N19 model=pmos_lvt nfin=1}
C {lab_pin.sym} 100 690 0 0 {name=l73 lab=reset_sync_b}
C {lab_pin.sym} 60 720 0 0 {name=l74 lab=reset_sync}
C {lab_pin.sym} 100 750 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 100 720 0 0 {name=l76 lab=vdd}
C {nfet7.sym} 80 920 0 0 {name=N20 model=nmos_lvt nfin=1}
C {lab_pin.sym} 100 890 0 0 {name=l77 lab=reset_sync_b}
C {lab_pin.sym} 60 920 0 0 {name=l78 lab=reset_sync}
C {lab_pin.sym} 100 950 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 100 920 0 0 {name=l80 lab=vss}
C {pfet7.sym} 240 720 0 0 {name=N21 model=pmos_lvt nfin=1}
C {lab_pin.sym} 260 690 0 0 {name=l81 lab=divider_up}
C {lab_pin.sym} 220 720 0 0 {name=l82 lab=reset_sync_b}
C {lab_pin.sym} 260 750 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 260 720 0 0 {name=l84 lab=vdd}
C {pfet7.sym} 400 720 0 0 {name=N22 model=pmos_lvt nfin=1}
C {lab_pin.sym} 420 690 0 0 {name=l85 lab=divider_up}
C {lab_pin.sym} 380 720 0 0 {name=l86 lab=half_b}
C {lab_pin.sym} 420 750 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 420 720 0 0 {name=l88 lab=vdd}
C {nfet7.sym} 240 920 0 0 {name=N23 model=nmos_lvt nfin=1}
C {lab_pin.sym} 260 890 0 0 {name=l89 lab=divider_low}
C {lab_pin.sym} 220 920 0 0 {name=l90 lab=reset_sync_b}
C {lab_pin.sym} 260 950 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 260 920 0 0 {name=l92 lab=vss}
C {pfet7.sym} 560 720 0 0 {name=N24 model=pmos_lvt nfin=1}
C {lab_pin.sym} 580 690 0 0 {name=l93 lab=divider_x}
C {lab_pin.sym} 540 720 0 0 {name=l94 lab=ph0}
C {lab_pin.sym} 580 750 0 0 {name=l95 lab=divider_up}
C {lab_pin.sym} 580 720 0 0 {name=l96 lab=vdd}
C {nfet7.sym} 400 920 0 0 {name=N25 model=nmos_lvt nfin=1}
C {lab_pin.sym} 420 890 0 0 {name=l97 lab=divider_x}
C {lab_pin.sym} 380 920 0 0 {name=l98 lab=half_b}
C {lab_pin.sym} 420 950 0 0 {name=l99 lab=divider_low}
C {lab_pin.sym} 420 920 0 0 {name=l100 lab=vss}
C {pfet7.sym} 720 720 0 0 {name=N26 model=pmos_lvt nfin=1}
C {lab_pin.sym} 740 690 0 0 {name=l101 lab=divider_y}
C {lab_pin.sym} 700 720 0 0 {name=l102 lab=ph0}
C {lab_pin.sym} 740 750 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 740 720 0 0 {name=l104 lab=vdd}
C {nfet7.sym} 560 920 0 0 {name=N27 model=nmos_lvt nfin=2}
C {lab_pin.sym} 580 890 0 0 {name=l105 lab=divider_y}
C {lab_pin.sym} 540 920 0 0 {name=l106 lab=divider_x}
C {lab_pin.sym} 580 950 0 0 {name=l107 lab=divider_foot}
C {lab_pin.sym} 580 920 0 0 {name=l108 lab=vss}
C {nfet7.sym} 720 920 0 0 {name=N28 model=nmos_lvt nfin=2}
C {lab_pin.sym} 740 890 0 0 {name=l109 lab=divider_foot}
C {lab_pin.sym} 700 920 0 0 {name=l110 lab=ph0}
C {lab_pin.sym} 740 950 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 740 920 0 0 {name=l112 lab=vss}
C {pfet7.sym} 880 720 0 0 {name=N29 model=pmos_lvt nfin=2}
C {lab_pin.sym} 900 690 0 0 {name=l113 lab=half_b}
C {lab_pin.sym} 860 720 0 0 {name=l114 lab=divider_y}
C {lab_pin.sym} 900 750 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 900 720 0 0 {name=l116 lab=vdd}
C {nfet7.sym} 880 920 0 0 {name=N30 model=nmos_lvt nfin=2}
C {lab_pin.sym} 900 890 0 0 {name=l117 lab=half_b}
C {lab_pin.sym} 860 920 0 0 {name=l118 lab=ph0}
C {lab_pin.sym} 900 950 0 0 {name=l119 lab=divider_tail}
C {lab_pin.sym} 900 920 0 0 {name=l120 lab=vss}
C {nfet7.sym} 1040 920 0 0 {name=N31 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1060 890 0 0 {name=l121 lab=divider_tail}
C {lab_pin.sym} 1020 920 0 0 {name=l122 lab=divider_y}
C {lab_pin.sym} 1060 950 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1060 920 0 0 {name=l124 lab=vss}
C {pfet7.sym} 1040 720 0 0 {name=N32 model=pmos_lvt nfin=3}
C {lab_pin.sym} 1060 690 0 0 {name=l125 lab=clk_write_a}
C {lab_pin.sym} 1020 720 0 0 {name=l126 lab=half_b}
C {lab_pin.sym} 1060 750 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 1060 720 0 0 {name=l128 lab=vdd}
T {3 fin: fanout 3} 980 640 0 0 0.15 0.15 {}
C {nfet7.sym} 1200 920 0 0 {name=N33 model=nmos_lvt nfin=3}
C {lab_pin.sym} 1220 890 0 0 {name=l129 lab=clk_write_a}
C {lab_pin.sym} 1180 920 0 0 {name=l130 lab=half_b}
C {lab_pin.sym} 1220 950 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1220 920 0 0 {name=l132 lab=vss}
C {pfet7.sym} 1200 720 0 0 {name=N34 model=pmos_lvt nfin=8}
C {lab_pin.sym} 1220 690 0 0 {name=l133 lab=clk_write_b}
C {lab_pin.sym} 1180 720 0 0 {name=l134 lab=clk_write_a}
C {lab_pin.sym} 1220 750 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 1220 720 0 0 {name=l136 lab=vdd}
T {8 fin: fanout 3} 1140 640 0 0 0.15 0.15 {}
C {nfet7.sym} 1360 920 0 0 {name=N35 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1380 890 0 0 {name=l137 lab=clk_write_b}
C {lab_pin.sym} 1340 920 0 0 {name=l138 lab=clk_write_a}
C {lab_pin.sym} 1380 950 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1380 920 0 0 {name=l140 lab=vss}
C {pfet7.sym} 1360 720 0 0 {name=N36 model=pmos_lvt nfin=24}
C {lab_pin.sym} 1380 690 0 0 {name=l141 lab=clk2g_tx}
C {lab_pin.sym} 1340 720 0 0 {name=l142 lab=clk_write_b}
C {lab_pin.sym} 1380 750 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 1380 720 0 0 {name=l144 lab=vdd}
T {24 fin: the byte's 30 fF tree, clk2g_tx 34 to 70 ps after ph0} 1300 640 0 0 0.15 0.15 {}
C {nfet7.sym} 1520 920 0 0 {name=N37 model=nmos_lvt nfin=24}
C {lab_pin.sym} 1540 890 0 0 {name=l145 lab=clk2g_tx}
C {lab_pin.sym} 1500 920 0 0 {name=l146 lab=clk_write_b}
C {lab_pin.sym} 1540 950 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1540 920 0 0 {name=l148 lab=vss}
T {divide-by-four of clk2g_tx} 0 1040 0 0 0.35 0.35 {}
T {two-stage Johnson counter on the falling edge of clk2g_tx} 0 1080 0 0 0.2 0.2 {}
T {clk2g_tx stands low during reset, so reset_sync_b presets both stages} 0 1110 0 0 0.2 0.2 {}
T {the preset ends with the reset of the divide-by-two, after clk2g_tx has fallen for the last time} 0 1140 0 0 0.2 0.2 {}
C {pfet7.sym} 80 1240 0 0 {name=N38 model=pmos_lvt nfin=1}
C {lab_pin.sym} 100 1210 0 0 {name=l149 lab=count_a_x}
C {lab_pin.sym} 60 1240 0 0 {name=l150 lab=count_b_b}
C {lab_pin.sym} 100 1270 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 100 1240 0 0 {name=l152 lab=vdd}
C {nfet7.sym} 80 1440 0 0 {name=N39 model=nmos_lvt nfin=1}
C {lab_pin.sym} 100 1410 0 0 {name=l153 lab=count_a_x}
C {lab_pin.sym} 60 1440 0 0 {name=l154 lab=clk2g_tx}
C {lab_pin.sym} 100 1470 0 0 {name=l155 lab=count_a_down}
C {lab_pin.sym} 100 1440 0 0 {name=l156 lab=vss}
C {nfet7.sym} 240 1440 0 0 {name=N40 model=nmos_lvt nfin=1}
C {lab_pin.sym} 260 1410 0 0 {name=l157 lab=count_a_down}
C {lab_pin.sym} 220 1440 0 0 {name=l158 lab=count_b_b}
C {lab_pin.sym} 260 1470 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 260 1440 0 0 {name=l160 lab=vss}
C {pfet7.sym} 240 1240 0 0 {name=N41 model=pmos_lvt nfin=2}
C {lab_pin.sym} 260 1210 0 0 {name=l161 lab=count_a_head}
C {lab_pin.sym} 220 1240 0 0 {name=l162 lab=clk2g_tx}
C {lab_pin.sym} 260 1270 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 260 1240 0 0 {name=l164 lab=vdd}
C {pfet7.sym} 400 1240 0 0 {name=N42 model=pmos_lvt nfin=2}
C {lab_pin.sym} 420 1210 0 0 {name=l165 lab=count_a_y}
C {lab_pin.sym} 380 1240 0 0 {name=l166 lab=count_a_x}
C {lab_pin.sym} 420 1270 0 0 {name=l167 lab=count_a_head}
C {lab_pin.sym} 420 1240 0 0 {name=l168 lab=vdd}
C {pfet7.sym} 560 1240 0 0 {name=N43 model=pmos_lvt nfin=1}
C {lab_pin.sym} 580 1210 0 0 {name=l169 lab=count_a_y}
C {lab_pin.sym} 540 1240 0 0 {name=l170 lab=reset_sync_b}
C {lab_pin.sym} 580 1270 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 580 1240 0 0 {name=l172 lab=vdd}
C {nfet7.sym} 400 1440 0 0 {name=N44 model=nmos_lvt nfin=1}
C {lab_pin.sym} 420 1410 0 0 {name=l173 lab=count_a_y}
C {lab_pin.sym} 380 1440 0 0 {name=l174 lab=clk2g_tx}
C {lab_pin.sym} 420 1470 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 420 1440 0 0 {name=l176 lab=vss}
C {pfet7.sym} 720 1240 0 0 {name=N45 model=pmos_lvt nfin=2}
C {lab_pin.sym} 740 1210 0 0 {name=l177 lab=count_a_top}
C {lab_pin.sym} 700 1240 0 0 {name=l178 lab=clk2g_tx}
C {lab_pin.sym} 740 1270 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 740 1240 0 0 {name=l180 lab=vdd}
C {pfet7.sym} 880 1240 0 0 {name=N46 model=pmos_lvt nfin=2}
C {lab_pin.sym} 900 1210 0 0 {name=l181 lab=count_a_b}
C {lab_pin.sym} 860 1240 0 0 {name=l182 lab=count_a_y}
C {lab_pin.sym} 900 1270 0 0 {name=l183 lab=count_a_top}
C {lab_pin.sym} 900 1240 0 0 {name=l184 lab=vdd}
C {nfet7.sym} 560 1440 0 0 {name=N47 model=nmos_lvt nfin=2}
C {lab_pin.sym} 580 1410 0 0 {name=l185 lab=count_a_b}
C {lab_pin.sym} 540 1440 0 0 {name=l186 lab=count_a_y}
C {lab_pin.sym} 580 1470 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 580 1440 0 0 {name=l188 lab=vss}
C {pfet7.sym} 1040 1240 0 0 {name=N48 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1060 1210 0 0 {name=l189 lab=count_a}
C {lab_pin.sym} 1020 1240 0 0 {name=l190 lab=count_a_b}
C {lab_pin.sym} 1060 1270 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 1060 1240 0 0 {name=l192 lab=vdd}
C {nfet7.sym} 720 1440 0 0 {name=N49 model=nmos_lvt nfin=1}
C {lab_pin.sym} 740 1410 0 0 {name=l193 lab=count_a}
C {lab_pin.sym} 700 1440 0 0 {name=l194 lab=count_a_b}
C {lab_pin.sym} 740 1470 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 740 1440 0 0 {name=l196 lab=vss}
C {pfet7.sym} 1200 1240 0 0 {name=N50 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1220 1210 0 0 {name=l197 lab=count_b_x}
C {lab_pin.sym} 1180 1240 0 0 {name=l198 lab=count_a}
C {lab_pin.sym} 1220 1270 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 1220 1240 0 0 {name=l200 lab=vdd}
C {nfet7.sym} 880 1440 0 0 {name=N51 model=nmos_lvt nfin=1}
C {lab_pin.sym} 900 1410 0 0 {name=l201 lab=count_b_x}
C {lab_pin.sym} 860 1440 0 0 {name=l202 lab=clk2g_tx}
C {lab_pin.sym} 900 1470 0 0 {name=l203 lab=count_b_down}
C {lab_pin.sym} 900 1440 0 0 {name=l204 lab=vss}
C {nfet7.sym} 1040 1440 0 0 {name=N52 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1060 1410 0 0 {name=l205 lab=count_b_down}
C {lab_pin.sym} 1020 1440 0 0 {name=l206 lab=count_a}
C {lab_pin.sym} 1060 1470 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 1060 1440 0 0 {name=l208 lab=vss}
C {pfet7.sym} 1360 1240 0 0 {name=N53 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1380 1210 0 0 {name=l209 lab=count_b_head}
C {lab_pin.sym} 1340 1240 0 0 {name=l210 lab=clk2g_tx}
C {lab_pin.sym} 1380 1270 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 1380 1240 0 0 {name=l212 lab=vdd}
C {pfet7.sym} 1520 1240 0 0 {name=N54 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1540 1210 0 0 {name=l213 lab=count_b_y}
C {lab_pin.sym} 1500 1240 0 0 {name=l214 lab=count_b_x}
C {lab_pin.sym} 1540 1270 0 0 {name=l215 lab=count_b_head}
C {lab_pin.sym} 1540 1240 0 0 {name=l216 lab=vdd}
C {pfet7.sym} 1680 1240 0 0 {name=N55 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1700 1210 0 0 {name=l217 lab=count_b_y}
C {lab_pin.sym} 1660 1240 0 0 {name=l218 lab=reset_sync_b}
C {lab_pin.sym} 1700 1270 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 1700 1240 0 0 {name=l220 lab=vdd}
C {nfet7.sym} 1200 1440 0 0 {name=N56 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1220 1410 0 0 {name=l221 lab=count_b_y}
C {lab_pin.sym} 1180 1440 0 0 {name=l222 lab=clk2g_tx}
C {lab_pin.sym} 1220 1470 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 1220 1440 0 0 {name=l224 lab=vss}
C {pfet7.sym} 1840 1240 0 0 {name=N57 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1860 1210 0 0 {name=l225 lab=count_b_top}
C {lab_pin.sym} 1820 1240 0 0 {name=l226 lab=clk2g_tx}
C {lab_pin.sym} 1860 1270 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 1860 1240 0 0 {name=l228 lab=vdd}
C {pfet7.sym} 2000 1240 0 0 {name=N58 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2020 1210 0 0 {name=l229 lab=count_b_b}
C {lab_pin.sym} 1980 1240 0 0 {name=l230 lab=count_b_y}
C {lab_pin.sym} 2020 1270 0 0 {name=l231 lab=count_b_top}
C {lab_pin.sym} 2020 1240 0 0 {name=l232 lab=vdd}
C {nfet7.sym} 1360 1440 0 0 {name=N59 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1380 1410 0 0 {name=l233 lab=count_b_b}
C {lab_pin.sym} 1340 1440 0 0 {name=l234 lab=count_b_y}
C {lab_pin.sym} 1380 1470 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 1380 1440 0 0 {name=l236 lab=vss}
C {pfet7.sym} 2160 1240 0 0 {name=N60 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2180 1210 0 0 {name=l237 lab=count_b}
C {lab_pin.sym} 2140 1240 0 0 {name=l238 lab=count_b_b}
C {lab_pin.sym} 2180 1270 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} 2180 1240 0 0 {name=l240 lab=vdd}
C {nfet7.sym} 1520 1440 0 0 {name=N61 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1540 1410 0 0 {name=l241 lab=count_b}
C {lab_pin.sym} 1500 1440 0 0 {name=l242 lab=count_b_b}
C {lab_pin.sym} 1540 1470 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 1540 1440 0 0 {name=l244 lab=vss}
T {core clock retimed on ph0} 0 1560 0 0 0.35 0.35 {}
T {same flip-flop and buffer as clk2g_tx, so clk_core rises with it} 0 1600 0 0 0.2 0.2 {}
T {count_b is about 170 ps settled before each ph0 edge} 0 1630 0 0 0.2 0.2 {}
T {the core's clock root and the stubs through the eight slices load clk_core about as much as the write tree} 0 1660 0 0 0.2 0.2 {}
C {pfet7.sym} 80 1760 0 0 {name=N62 model=pmos_lvt nfin=1}
C {lab_pin.sym} 100 1730 0 0 {name=l245 lab=core_up}
C {lab_pin.sym} 60 1760 0 0 {name=l246 lab=reset_sync_b}
C {lab_pin.sym} 100 1790 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 100 1760 0 0 {name=l248 lab=vdd}
C {pfet7.sym} 240 1760 0 0 {name=N63 model=pmos_lvt nfin=1}
C {lab_pin.sym} 260 1730 0 0 {name=l249 lab=core_up}
C {lab_pin.sym} 220 1760 0 0 {name=l250 lab=count_b}
C {lab_pin.sym} 260 1790 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 260 1760 0 0 {name=l252 lab=vdd}
C {nfet7.sym} 80 1960 0 0 {name=N64 model=nmos_lvt nfin=1}
C {lab_pin.sym} 100 1930 0 0 {name=l253 lab=core_low}
C {lab_pin.sym} 60 1960 0 0 {name=l254 lab=reset_sync_b}
C {lab_pin.sym} 100 1990 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 100 1960 0 0 {name=l256 lab=vss}
C {pfet7.sym} 400 1760 0 0 {name=N65 model=pmos_lvt nfin=1}
C {lab_pin.sym} 420 1730 0 0 {name=l257 lab=core_x}
C {lab_pin.sym} 380 1760 0 0 {name=l258 lab=ph0}
C {lab_pin.sym} 420 1790 0 0 {name=l259 lab=core_up}
C {lab_pin.sym} 420 1760 0 0 {name=l260 lab=vdd}
C {nfet7.sym} 240 1960 0 0 {name=N66 model=nmos_lvt nfin=1}
C {lab_pin.sym} 260 1930 0 0 {name=l261 lab=core_x}
C {lab_pin.sym} 220 1960 0 0 {name=l262 lab=count_b}
C {lab_pin.sym} 260 1990 0 0 {name=l263 lab=core_low}
C {lab_pin.sym} 260 1960 0 0 {name=l264 lab=vss}
C {pfet7.sym} 560 1760 0 0 {name=N67 model=pmos_lvt nfin=1}
C {lab_pin.sym} 580 1730 0 0 {name=l265 lab=core_y}
C {lab_pin.sym} 540 1760 0 0 {name=l266 lab=ph0}
C {lab_pin.sym} 580 1790 0 0 {name=l267 lab=vdd}
C {lab_pin.sym} 580 1760 0 0 {name=l268 lab=vdd}
C {nfet7.sym} 400 1960 0 0 {name=N68 model=nmos_lvt nfin=2}
C {lab_pin.sym} 420 1930 0 0 {name=l269 lab=core_y}
C {lab_pin.sym} 380 1960 0 0 {name=l270 lab=core_x}
C {lab_pin.sym} 420 1990 0 0 {name=l271 lab=core_foot}
C {lab_pin.sym} 420 1960 0 0 {name=l272 lab=vss}
C {nfet7.sym} 560 1960 0 0 {name=N69 model=nmos_lvt nfin=2}
C {lab_pin.sym} 580 1930 0 0 {name=l273 lab=core_foot}
C {lab_pin.sym} 540 1960 0 0 {name=l274 lab=ph0}
C {lab_pin.sym} 580 1990 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 580 1960 0 0 {name=l276 lab=vss}
C {pfet7.sym} 720 1760 0 0 {name=N70 model=pmos_lvt nfin=2}
C {lab_pin.sym} 740 1730 0 0 {name=l277 lab=core_b}
C {lab_pin.sym} 700 1760 0 0 {name=l278 lab=core_y}
C {lab_pin.sym} 740 1790 0 0 {name=l279 lab=vdd}
C {lab_pin.sym} 740 1760 0 0 {name=l280 lab=vdd}
C {nfet7.sym} 720 1960 0 0 {name=N71 model=nmos_lvt nfin=2}
C {lab_pin.sym} 740 1930 0 0 {name=l281 lab=core_b}
C {lab_pin.sym} 700 1960 0 0 {name=l282 lab=ph0}
C {lab_pin.sym} 740 1990 0 0 {name=l283 lab=core_tail}
C {lab_pin.sym} 740 1960 0 0 {name=l284 lab=vss}
C {nfet7.sym} 880 1960 0 0 {name=N72 model=nmos_lvt nfin=2}
C {lab_pin.sym} 900 1930 0 0 {name=l285 lab=core_tail}
C {lab_pin.sym} 860 1960 0 0 {name=l286 lab=core_y}
C {lab_pin.sym} 900 1990 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 900 1960 0 0 {name=l288 lab=vss}
C {pfet7.sym} 880 1760 0 0 {name=N73 model=pmos_lvt nfin=3}
C {lab_pin.sym} 900 1730 0 0 {name=l289 lab=clk_core_a}
C {lab_pin.sym} 860 1760 0 0 {name=l290 lab=core_b}
C {lab_pin.sym} 900 1790 0 0 {name=l291 lab=vdd}
C {lab_pin.sym} 900 1760 0 0 {name=l292 lab=vdd}
T {3 fin: as clk2g_tx} 820 1680 0 0 0.15 0.15 {}
C {nfet7.sym} 1040 1960 0 0 {name=N74 model=nmos_lvt nfin=3}
C {lab_pin.sym} 1060 1930 0 0 {name=l293 lab=clk_core_a}
C {lab_pin.sym} 1020 1960 0 0 {name=l294 lab=core_b}
C {lab_pin.sym} 1060 1990 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 1060 1960 0 0 {name=l296 lab=vss}
C {pfet7.sym} 1040 1760 0 0 {name=N75 model=pmos_lvt nfin=8}
C {lab_pin.sym} 1060 1730 0 0 {name=l297 lab=clk_core_b}
C {lab_pin.sym} 1020 1760 0 0 {name=l298 lab=clk_core_a}
C {lab_pin.sym} 1060 1790 0 0 {name=l299 lab=vdd}
C {lab_pin.sym} 1060 1760 0 0 {name=l300 lab=vdd}
T {8 fin: as clk2g_tx} 980 1680 0 0 0.15 0.15 {}
C {nfet7.sym} 1200 1960 0 0 {name=N76 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1220 1930 0 0 {name=l301 lab=clk_core_b}
C {lab_pin.sym} 1180 1960 0 0 {name=l302 lab=clk_core_a}
C {lab_pin.sym} 1220 1990 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 1220 1960 0 0 {name=l304 lab=vss}
C {pfet7.sym} 1200 1760 0 0 {name=N77 model=pmos_lvt nfin=24}
C {lab_pin.sym} 1220 1730 0 0 {name=l305 lab=clk_core}
C {lab_pin.sym} 1180 1760 0 0 {name=l306 lab=clk_core_b}
C {lab_pin.sym} 1220 1790 0 0 {name=l307 lab=vdd}
C {lab_pin.sym} 1220 1760 0 0 {name=l308 lab=vdd}
T {24 fin: as clk2g_tx} 1140 1680 0 0 0.15 0.15 {}
C {nfet7.sym} 1360 1960 0 0 {name=N78 model=nmos_lvt nfin=24}
C {lab_pin.sym} 1380 1930 0 0 {name=l309 lab=clk_core}
C {lab_pin.sym} 1340 1960 0 0 {name=l310 lab=clk_core_b}
C {lab_pin.sym} 1380 1990 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 1380 1960 0 0 {name=l312 lab=vss}
