v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=xp}
C {iopin.sym} -600 -340 0 0 {name=p2 lab=xn}
C {ipin.sym} -600 -280 0 0 {name=p3 lab=code[5:0]}
C {iopin.sym} -600 -220 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 -160 0 0 {name=p5 lab=vss}
C {pfet7.sym} -400 -140 0 0 {name=N1 model=pmos_lvt nfin=1}
C {lab_pin.sym} -380 -170 2 0 {name=l1 lab=sign_b}
C {lab_pin.sym} -420 -140 0 0 {name=l2 lab=code[5]}
C {lab_pin.sym} -380 -110 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} -380 -140 2 0 {name=l4 lab=vdd}
C {nfet7.sym} -400 20 0 0 {name=N2 model=nmos_lvt nfin=1}
C {lab_pin.sym} -380 -10 2 0 {name=l5 lab=sign_b}
C {lab_pin.sym} -420 20 0 0 {name=l6 lab=code[5]}
C {lab_pin.sym} -380 50 2 0 {name=l7 lab=vss}
C {lab_pin.sym} -380 20 2 0 {name=l8 lab=vss}
T {code[5] = 0 puts the capacitor on xp and raises the threshold} -400 -240 0 0 0.2 0.2 {}
C {pfet7.sym} 0 200 0 0 {name=N10 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 170 2 0 {name=l9 lab=off0}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=code[0]}
C {lab_pin.sym} 20 230 2 0 {name=l11 lab=vdd}
C {lab_pin.sym} 20 200 2 0 {name=l12 lab=vdd}
C {nfet7.sym} 0 320 0 0 {name=N11 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 290 2 0 {name=l13 lab=off0}
C {lab_pin.sym} -20 320 0 0 {name=l14 lab=code[0]}
C {lab_pin.sym} 20 350 2 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 320 2 0 {name=l16 lab=vss}
C {pfet7.sym} 0 460 0 0 {name=N12 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 430 2 0 {name=l17 lab=nor0_0}
C {lab_pin.sym} -20 460 0 0 {name=l18 lab=off0}
C {lab_pin.sym} 20 490 2 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 460 2 0 {name=l20 lab=vdd}
C {pfet7.sym} 0 580 0 0 {name=N13 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 550 2 0 {name=l21 lab=gate_p0}
C {lab_pin.sym} -20 580 0 0 {name=l22 lab=code[5]}
C {lab_pin.sym} 20 610 2 0 {name=l23 lab=nor0_0}
C {lab_pin.sym} 20 580 2 0 {name=l24 lab=vdd}
C {nfet7.sym} 0 700 0 0 {name=N14 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 670 2 0 {name=l25 lab=gate_p0}
C {lab_pin.sym} -20 700 0 0 {name=l26 lab=off0}
C {lab_pin.sym} 20 730 2 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 700 2 0 {name=l28 lab=vss}
C {nfet7.sym} 0 820 0 0 {name=N15 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 790 2 0 {name=l29 lab=gate_p0}
C {lab_pin.sym} -20 820 0 0 {name=l30 lab=code[5]}
C {lab_pin.sym} 20 850 2 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 820 2 0 {name=l32 lab=vss}
C {pfet7.sym} 160 460 0 0 {name=N16 model=pmos_lvt nfin=1}
C {lab_pin.sym} 180 430 2 0 {name=l33 lab=nor0_1}
C {lab_pin.sym} 140 460 0 0 {name=l34 lab=off0}
C {lab_pin.sym} 180 490 2 0 {name=l35 lab=vdd}
C {lab_pin.sym} 180 460 2 0 {name=l36 lab=vdd}
C {pfet7.sym} 160 580 0 0 {name=N17 model=pmos_lvt nfin=1}
C {lab_pin.sym} 180 550 2 0 {name=l37 lab=gate_n0}
C {lab_pin.sym} 140 580 0 0 {name=l38 lab=sign_b}
C {lab_pin.sym} 180 610 2 0 {name=l39 lab=nor0_1}
C {lab_pin.sym} 180 580 2 0 {name=l40 lab=vdd}
C {nfet7.sym} 160 700 0 0 {name=N18 model=nmos_lvt nfin=1}
C {lab_pin.sym} 180 670 2 0 {name=l41 lab=gate_n0}
C {lab_pin.sym} 140 700 0 0 {name=l42 lab=off0}
C {lab_pin.sym} 180 730 2 0 {name=l43 lab=vss}
C {lab_pin.sym} 180 700 2 0 {name=l44 lab=vss}
C {nfet7.sym} 160 820 0 0 {name=N19 model=nmos_lvt nfin=1}
C {lab_pin.sym} 180 790 2 0 {name=l45 lab=gate_n0}
C {lab_pin.sym} 140 820 0 0 {name=l46 lab=sign_b}
C {lab_pin.sym} 180 850 2 0 {name=l47 lab=vss}
C {lab_pin.sym} 180 820 2 0 {name=l48 lab=vss}
C {nfet7.sym} 0 1000 0 0 {name=N20 model=nmos_slvt nfin=1}
C {lab_pin.sym} 20 970 2 0 {name=l49 lab=xp}
C {lab_pin.sym} -20 1000 0 0 {name=l50 lab=gate_p0}
C {lab_pin.sym} 20 1030 2 0 {name=l51 lab=plate0}
C {lab_pin.sym} 20 1000 2 0 {name=l52 lab=vss}
C {nfet7.sym} 160 1000 0 0 {name=N21 model=nmos_slvt nfin=1}
C {lab_pin.sym} 180 970 2 0 {name=l53 lab=xn}
C {lab_pin.sym} 140 1000 0 0 {name=l54 lab=gate_n0}
C {lab_pin.sym} 180 1030 2 0 {name=l55 lab=plate0}
C {lab_pin.sym} 180 1000 2 0 {name=l56 lab=vss}
C {cap_ideal.sym} 20 1120 0 0 {name=C1 value=0.25f}
C {lab_pin.sym} 20 1090 2 0 {name=l57 lab=plate0}
C {lab_pin.sym} 20 1150 2 0 {name=l58 lab=vss}
T {0.25 fF a unit, 2^i units a bit} 80 1110 0 0 0.2 0.2 {}
C {pfet7.sym} 400 200 0 0 {name=N22 model=pmos_lvt nfin=1}
C {lab_pin.sym} 420 170 2 0 {name=l59 lab=off1}
C {lab_pin.sym} 380 200 0 0 {name=l60 lab=code[1]}
C {lab_pin.sym} 420 230 2 0 {name=l61 lab=vdd}
C {lab_pin.sym} 420 200 2 0 {name=l62 lab=vdd}
C {nfet7.sym} 400 320 0 0 {name=N23 model=nmos_lvt nfin=1}
C {lab_pin.sym} 420 290 2 0 {name=l63 lab=off1}
C {lab_pin.sym} 380 320 0 0 {name=l64 lab=code[1]}
C {lab_pin.sym} 420 350 2 0 {name=l65 lab=vss}
C {lab_pin.sym} 420 320 2 0 {name=l66 lab=vss}
C {pfet7.sym} 400 460 0 0 {name=N24 model=pmos_lvt nfin=2}
C {lab_pin.sym} 420 430 2 0 {name=l67 lab=nor1_0}
C {lab_pin.sym} 380 460 0 0 {name=l68 lab=off1}
C {lab_pin.sym} 420 490 2 0 {name=l69 lab=vdd}
C {lab_pin.sym} 420 460 2 0 {name=l70 lab=vdd}
C {pfet7.sym} 400 580 0 0 {name=N25 model=pmos_lvt nfin=2}
C {lab_pin.sym} 420 550 2 0 {name=l71 lab=gate_p1}
C {lab_pin.sym} 380 580 0 0 {name=l72 lab=code[5]}
C {lab_pin.sym} 420 610 2 0 {name=l73 lab=nor1_0}
C {lab_pin.sym} 420 580 2 0 {name=l74 lab=vdd}
C {nfet7.sym} 400 700 0 0 {name=N26 model=nmos_lvt nfin=2}
C {lab_pin.sym} 420 670 2 0 {name=l75 lab=gate_p1}
C {lab_pin.sym} 380 700 0 0 {name=l76 lab=off1}
C {lab_pin.sym} 420 730 2 0 {name=l77 lab=vss}
C {lab_pin.sym} 420 700 2 0 {name=l78 lab=vss}
C {nfet7.sym} 400 820 0 0 {name=N27 model=nmos_lvt nfin=2}
C {lab_pin.sym} 420 790 2 0 {name=l79 lab=gate_p1}
C {lab_pin.sym} 380 820 0 0 {name=l80 lab=code[5]}
C {lab_pin.sym} 420 850 2 0 {name=l81 lab=vss}
C {lab_pin.sym} 420 820 2 0 {name=l82 lab=vss}
C {pfet7.sym} 560 460 0 0 {name=N28 model=pmos_lvt nfin=2}
C {lab_pin.sym} 580 430 2 0 {name=l83 lab=nor1_1}
C {lab_pin.sym} 540 460 0 0 {name=l84 lab=off1}
C {lab_pin.sym} 580 490 2 0 {name=l85 lab=vdd}
C {lab_pin.sym} 580 460 2 0 {name=l86 lab=vdd}
C {pfet7.sym} 560 580 0 0 {name=N29 model=pmos_lvt nfin=2}
C {lab_pin.sym} 580 550 2 0 {name=l87 lab=gate_n1}
C {lab_pin.sym} 540 580 0 0 {name=l88 lab=sign_b}
C {lab_pin.sym} 580 610 2 0 {name=l89 lab=nor1_1}
C {lab_pin.sym} 580 580 2 0 {name=l90 lab=vdd}
C {nfet7.sym} 560 700 0 0 {name=N30 model=nmos_lvt nfin=2}
C {lab_pin.sym} 580 670 2 0 {name=l91 lab=gate_n1}
C {lab_pin.sym} 540 700 0 0 {name=l92 lab=off1}
C {lab_pin.sym} 580 730 2 0 {name=l93 lab=vss}
C {lab_pin.sym} 580 700 2 0 {name=l94 lab=vss}
C {nfet7.sym} 560 820 0 0 {name=N31 model=nmos_lvt nfin=2}
C {lab_pin.sym} 580 790 2 0 {name=l95 lab=gate_n1}
C {lab_pin.sym} 540 820 0 0 {name=l96 lab=sign_b}
C {lab_pin.sym} 580 850 2 0 {name=l97 lab=vss}
C {lab_pin.sym} 580 820 2 0 {name=l98 lab=vss}
C {nfet7.sym} 400 1000 0 0 {name=N32 model=nmos_slvt nfin=2}
C {lab_pin.sym} 420 970 2 0 {name=l99 lab=xp}
C {lab_pin.sym} 380 1000 0 0 {name=l100 lab=gate_p1}
C {lab_pin.sym} 420 1030 2 0 {name=l101 lab=plate1}
C {lab_pin.sym} 420 1000 2 0 {name=l102 lab=vss}
C {nfet7.sym} 560 1000 0 0 {name=N33 model=nmos_slvt nfin=2}
C {lab_pin.sym} 580 970 2 0 {name=l103 lab=xn}
C {lab_pin.sym} 540 1000 0 0 {name=l104 lab=gate_n1}
C {lab_pin.sym} 580 1030 2 0 {name=l105 lab=plate1}
C {lab_pin.sym} 580 1000 2 0 {name=l106 lab=vss}
C {cap_ideal.sym} 420 1120 0 0 {name=C2 value=0.5f}
C {lab_pin.sym} 420 1090 2 0 {name=l107 lab=plate1}
C {lab_pin.sym} 420 1150 2 0 {name=l108 lab=vss}
C {pfet7.sym} 800 200 0 0 {name=N34 model=pmos_lvt nfin=1}
C {lab_pin.sym} 820 170 2 0 {name=l109 lab=off2}
C {lab_pin.sym} 780 200 0 0 {name=l110 lab=code[2]}
C {lab_pin.sym} 820 230 2 0 {name=l111 lab=vdd}
C {lab_pin.sym} 820 200 2 0 {name=l112 lab=vdd}
C {nfet7.sym} 800 320 0 0 {name=N35 model=nmos_lvt nfin=1}
C {lab_pin.sym} 820 290 2 0 {name=l113 lab=off2}
C {lab_pin.sym} 780 320 0 0 {name=l114 lab=code[2]}
C {lab_pin.sym} 820 350 2 0 {name=l115 lab=vss}
C {lab_pin.sym} 820 320 2 0 {name=l116 lab=vss}
C {pfet7.sym} 800 460 0 0 {name=N36 model=pmos_lvt nfin=4}
C {lab_pin.sym} 820 430 2 0 {name=l117 lab=nor2_0}
C {lab_pin.sym} 780 460 0 0 {name=l118 lab=off2}
C {lab_pin.sym} 820 490 2 0 {name=l119 lab=vdd}
C {lab_pin.sym} 820 460 2 0 {name=l120 lab=vdd}
C {pfet7.sym} 800 580 0 0 {name=N37 model=pmos_lvt nfin=4}
C {lab_pin.sym} 820 550 2 0 {name=l121 lab=gate_p2}
C {lab_pin.sym} 780 580 0 0 {name=l122 lab=code[5]}
C {lab_pin.sym} 820 610 2 0 {name=l123 lab=nor2_0}
C {lab_pin.sym} 820 580 2 0 {name=l124 lab=vdd}
C {nfet7.sym} 800 700 0 0 {name=N38 model=nmos_lvt nfin=4}
C {lab_pin.sym} 820 670 2 0 {name=l125 lab=gate_p2}
C {lab_pin.sym} 780 700 0 0 {name=l126 lab=off2}
C {lab_pin.sym} 820 730 2 0 {name=l127 lab=vss}
C {lab_pin.sym} 820 700 2 0 {name=l128 lab=vss}
C {nfet7.sym} 800 820 0 0 {name=N39 model=nmos_lvt nfin=4}
C {lab_pin.sym} 820 790 2 0 {name=l129 lab=gate_p2}
C {lab_pin.sym} 780 820 0 0 {name=l130 lab=code[5]}
C {lab_pin.sym} 820 850 2 0 {name=l131 lab=vss}
C {lab_pin.sym} 820 820 2 0 {name=l132 lab=vss}
C {pfet7.sym} 960 460 0 0 {name=N40 model=pmos_lvt nfin=4}
C {lab_pin.sym} 980 430 2 0 {name=l133 lab=nor2_1}
C {lab_pin.sym} 940 460 0 0 {name=l134 lab=off2}
C {lab_pin.sym} 980 490 2 0 {name=l135 lab=vdd}
C {lab_pin.sym} 980 460 2 0 {name=l136 lab=vdd}
C {pfet7.sym} 960 580 0 0 {name=N41 model=pmos_lvt nfin=4}
C {lab_pin.sym} 980 550 2 0 {name=l137 lab=gate_n2}
C {lab_pin.sym} 940 580 0 0 {name=l138 lab=sign_b}
C {lab_pin.sym} 980 610 2 0 {name=l139 lab=nor2_1}
C {lab_pin.sym} 980 580 2 0 {name=l140 lab=vdd}
C {nfet7.sym} 960 700 0 0 {name=N42 model=nmos_lvt nfin=4}
C {lab_pin.sym} 980 670 2 0 {name=l141 lab=gate_n2}
C {lab_pin.sym} 940 700 0 0 {name=l142 lab=off2}
C {lab_pin.sym} 980 730 2 0 {name=l143 lab=vss}
C {lab_pin.sym} 980 700 2 0 {name=l144 lab=vss}
C {nfet7.sym} 960 820 0 0 {name=N43 model=nmos_lvt nfin=4}
C {lab_pin.sym} 980 790 2 0 {name=l145 lab=gate_n2}
C {lab_pin.sym} 940 820 0 0 {name=l146 lab=sign_b}
C {lab_pin.sym} 980 850 2 0 {name=l147 lab=vss}
C {lab_pin.sym} 980 820 2 0 {name=l148 lab=vss}
C {nfet7.sym} 800 1000 0 0 {name=N44 model=nmos_slvt nfin=4}
C {lab_pin.sym} 820 970 2 0 {name=l149 lab=xp}
C {lab_pin.sym} 780 1000 0 0 {name=l150 lab=gate_p2}
C {lab_pin.sym} 820 1030 2 0 {name=l151 lab=plate2}
C {lab_pin.sym} 820 1000 2 0 {name=l152 lab=vss}
C {nfet7.sym} 960 1000 0 0 {name=N45 model=nmos_slvt nfin=4}
C {lab_pin.sym} 980 970 2 0 {name=l153 lab=xn}
C {lab_pin.sym} 940 1000 0 0 {name=l154 lab=gate_n2}
C {lab_pin.sym} 980 1030 2 0 {name=l155 lab=plate2}
C {lab_pin.sym} 980 1000 2 0 {name=l156 lab=vss}
C {cap_ideal.sym} 820 1120 0 0 {name=C3 value=1.0f}
C {lab_pin.sym} 820 1090 2 0 {name=l157 lab=plate2}
C {lab_pin.sym} 820 1150 2 0 {name=l158 lab=vss}
C {pfet7.sym} 1200 200 0 0 {name=N46 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1220 170 2 0 {name=l159 lab=off3}
C {lab_pin.sym} 1180 200 0 0 {name=l160 lab=code[3]}
C {lab_pin.sym} 1220 230 2 0 {name=l161 lab=vdd}
C {lab_pin.sym} 1220 200 2 0 {name=l162 lab=vdd}
C {nfet7.sym} 1200 320 0 0 {name=N47 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1220 290 2 0 {name=l163 lab=off3}
C {lab_pin.sym} 1180 320 0 0 {name=l164 lab=code[3]}
C {lab_pin.sym} 1220 350 2 0 {name=l165 lab=vss}
C {lab_pin.sym} 1220 320 2 0 {name=l166 lab=vss}
C {pfet7.sym} 1200 460 0 0 {name=N48 model=pmos_lvt nfin=8}
C {lab_pin.sym} 1220 430 2 0 {name=l167 lab=nor3_0}
C {lab_pin.sym} 1180 460 0 0 {name=l168 lab=off3}
C {lab_pin.sym} 1220 490 2 0 {name=l169 lab=vdd}
C {lab_pin.sym} 1220 460 2 0 {name=l170 lab=vdd}
C {pfet7.sym} 1200 580 0 0 {name=N49 model=pmos_lvt nfin=8}
C {lab_pin.sym} 1220 550 2 0 {name=l171 lab=gate_p3}
C {lab_pin.sym} 1180 580 0 0 {name=l172 lab=code[5]}
C {lab_pin.sym} 1220 610 2 0 {name=l173 lab=nor3_0}
C {lab_pin.sym} 1220 580 2 0 {name=l174 lab=vdd}
C {nfet7.sym} 1200 700 0 0 {name=N50 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1220 670 2 0 {name=l175 lab=gate_p3}
C {lab_pin.sym} 1180 700 0 0 {name=l176 lab=off3}
C {lab_pin.sym} 1220 730 2 0 {name=l177 lab=vss}
C {lab_pin.sym} 1220 700 2 0 {name=l178 lab=vss}
C {nfet7.sym} 1200 820 0 0 {name=N51 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1220 790 2 0 {name=l179 lab=gate_p3}
C {lab_pin.sym} 1180 820 0 0 {name=l180 lab=code[5]}
C {lab_pin.sym} 1220 850 2 0 {name=l181 lab=vss}
C {lab_pin.sym} 1220 820 2 0 {name=l182 lab=vss}
C {pfet7.sym} 1360 460 0 0 {name=N52 model=pmos_lvt nfin=8}
C {lab_pin.sym} 1380 430 2 0 {name=l183 lab=nor3_1}
C {lab_pin.sym} 1340 460 0 0 {name=l184 lab=off3}
C {lab_pin.sym} 1380 490 2 0 {name=l185 lab=vdd}
C {lab_pin.sym} 1380 460 2 0 {name=l186 lab=vdd}
C {pfet7.sym} 1360 580 0 0 {name=N53 model=pmos_lvt nfin=8}
C {lab_pin.sym} 1380 550 2 0 {name=l187 lab=gate_n3}
C {lab_pin.sym} 1340 580 0 0 {name=l188 lab=sign_b}
C {lab_pin.sym} 1380 610 2 0 {name=l189 lab=nor3_1}
C {lab_pin.sym} 1380 580 2 0 {name=l190 lab=vdd}
C {nfet7.sym} 1360 700 0 0 {name=N54 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1380 670 2 0 {name=l191 lab=gate_n3}
C {lab_pin.sym} 1340 700 0 0 {name=l192 lab=off3}
C {lab_pin.sym} 1380 730 2 0 {name=l193 lab=vss}
C {lab_pin.sym} 1380 700 2 0 {name=l194 lab=vss}
C {nfet7.sym} 1360 820 0 0 {name=N55 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1380 790 2 0 {name=l195 lab=gate_n3}
C {lab_pin.sym} 1340 820 0 0 {name=l196 lab=sign_b}
C {lab_pin.sym} 1380 850 2 0 {name=l197 lab=vss}
C {lab_pin.sym} 1380 820 2 0 {name=l198 lab=vss}
C {nfet7.sym} 1200 1000 0 0 {name=N56 model=nmos_slvt nfin=8}
C {lab_pin.sym} 1220 970 2 0 {name=l199 lab=xp}
C {lab_pin.sym} 1180 1000 0 0 {name=l200 lab=gate_p3}
C {lab_pin.sym} 1220 1030 2 0 {name=l201 lab=plate3}
C {lab_pin.sym} 1220 1000 2 0 {name=l202 lab=vss}
C {nfet7.sym} 1360 1000 0 0 {name=N57 model=nmos_slvt nfin=8}
C {lab_pin.sym} 1380 970 2 0 {name=l203 lab=xn}
C {lab_pin.sym} 1340 1000 0 0 {name=l204 lab=gate_n3}
C {lab_pin.sym} 1380 1030 2 0 {name=l205 lab=plate3}
C {lab_pin.sym} 1380 1000 2 0 {name=l206 lab=vss}
C {cap_ideal.sym} 1220 1120 0 0 {name=C4 value=2.0f}
C {lab_pin.sym} 1220 1090 2 0 {name=l207 lab=plate3}
C {lab_pin.sym} 1220 1150 2 0 {name=l208 lab=vss}
C {pfet7.sym} 1600 200 0 0 {name=N58 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1620 170 2 0 {name=l209 lab=off4}
C {lab_pin.sym} 1580 200 0 0 {name=l210 lab=code[4]}
C {lab_pin.sym} 1620 230 2 0 {name=l211 lab=vdd}
C {lab_pin.sym} 1620 200 2 0 {name=l212 lab=vdd}
C {nfet7.sym} 1600 320 0 0 {name=N59 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1620 290 2 0 {name=l213 lab=off4}
C {lab_pin.sym} 1580 320 0 0 {name=l214 lab=code[4]}
C {lab_pin.sym} 1620 350 2 0 {name=l215 lab=vss}
C {lab_pin.sym} 1620 320 2 0 {name=l216 lab=vss}
C {pfet7.sym} 1600 460 0 0 {name=N60 model=pmos_lvt nfin=16}
C {lab_pin.sym} 1620 430 2 0 {name=l217 lab=nor4_0}
C {lab_pin.sym} 1580 460 0 0 {name=l218 lab=off4}
C {lab_pin.sym} 1620 490 2 0 {name=l219 lab=vdd}
C {lab_pin.sym} 1620 460 2 0 {name=l220 lab=vdd}
C {pfet7.sym} 1600 580 0 0 {name=N61 model=pmos_lvt nfin=16}
C {lab_pin.sym} 1620 550 2 0 {name=l221 lab=gate_p4}
C {lab_pin.sym} 1580 580 0 0 {name=l222 lab=code[5]}
C {lab_pin.sym} 1620 610 2 0 {name=l223 lab=nor4_0}
C {lab_pin.sym} 1620 580 2 0 {name=l224 lab=vdd}
C {nfet7.sym} 1600 700 0 0 {name=N62 model=nmos_lvt nfin=16}
C {lab_pin.sym} 1620 670 2 0 {name=l225 lab=gate_p4}
C {lab_pin.sym} 1580 700 0 0 {name=l226 lab=off4}
C {lab_pin.sym} 1620 730 2 0 {name=l227 lab=vss}
C {lab_pin.sym} 1620 700 2 0 {name=l228 lab=vss}
C {nfet7.sym} 1600 820 0 0 {name=N63 model=nmos_lvt nfin=16}
C {lab_pin.sym} 1620 790 2 0 {name=l229 lab=gate_p4}
C {lab_pin.sym} 1580 820 0 0 {name=l230 lab=code[5]}
C {lab_pin.sym} 1620 850 2 0 {name=l231 lab=vss}
C {lab_pin.sym} 1620 820 2 0 {name=l232 lab=vss}
C {pfet7.sym} 1760 460 0 0 {name=N64 model=pmos_lvt nfin=16}
C {lab_pin.sym} 1780 430 2 0 {name=l233 lab=nor4_1}
C {lab_pin.sym} 1740 460 0 0 {name=l234 lab=off4}
C {lab_pin.sym} 1780 490 2 0 {name=l235 lab=vdd}
C {lab_pin.sym} 1780 460 2 0 {name=l236 lab=vdd}
C {pfet7.sym} 1760 580 0 0 {name=N65 model=pmos_lvt nfin=16}
C {lab_pin.sym} 1780 550 2 0 {name=l237 lab=gate_n4}
C {lab_pin.sym} 1740 580 0 0 {name=l238 lab=sign_b}
C {lab_pin.sym} 1780 610 2 0 {name=l239 lab=nor4_1}
C {lab_pin.sym} 1780 580 2 0 {name=l240 lab=vdd}
C {nfet7.sym} 1760 700 0 0 {name=N66 model=nmos_lvt nfin=16}
C {lab_pin.sym} 1780 670 2 0 {name=l241 lab=gate_n4}
C {lab_pin.sym} 1740 700 0 0 {name=l242 lab=off4}
C {lab_pin.sym} 1780 730 2 0 {name=l243 lab=vss}
C {lab_pin.sym} 1780 700 2 0 {name=l244 lab=vss}
C {nfet7.sym} 1760 820 0 0 {name=N67 model=nmos_lvt nfin=16}
C {lab_pin.sym} 1780 790 2 0 {name=l245 lab=gate_n4}
C {lab_pin.sym} 1740 820 0 0 {name=l246 lab=sign_b}
C {lab_pin.sym} 1780 850 2 0 {name=l247 lab=vss}
C {lab_pin.sym} 1780 820 2 0 {name=l248 lab=vss}
T {each NOR as wide as the switch it drives, so xp cannot pull the gate down} 1920 640 0 0 0.2 0.2 {}
C {nfet7.sym} 1600 1000 0 0 {name=N68 model=nmos_slvt nfin=16}
C {lab_pin.sym} 1620 970 2 0 {name=l249 lab=xp}
C {lab_pin.sym} 1580 1000 0 0 {name=l250 lab=gate_p4}
C {lab_pin.sym} 1620 1030 2 0 {name=l251 lab=plate4}
C {lab_pin.sym} 1620 1000 2 0 {name=l252 lab=vss}
T {switch fins and gate drive scale with the bit weight, because the switch channel carries much of it} 1680 990 0 0 0.2 0.2 {}
C {nfet7.sym} 1760 1000 0 0 {name=N69 model=nmos_slvt nfin=16}
C {lab_pin.sym} 1780 970 2 0 {name=l253 lab=xn}
C {lab_pin.sym} 1740 1000 0 0 {name=l254 lab=gate_n4}
C {lab_pin.sym} 1780 1030 2 0 {name=l255 lab=plate4}
C {lab_pin.sym} 1780 1000 2 0 {name=l256 lab=vss}
C {cap_ideal.sym} 1620 1120 0 0 {name=C5 value=4.0f}
C {lab_pin.sym} 1620 1090 2 0 {name=l257 lab=plate4}
C {lab_pin.sym} 1620 1150 2 0 {name=l258 lab=vss}
