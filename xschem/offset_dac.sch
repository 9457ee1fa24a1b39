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
T {code[5] = 0 puts the capacitors on xp and raises the threshold} -400 -240 0 0 0.2 0.2 {}
C {pfet7.sym} -400 -140 0 0 {name=N1 model=pmos_lvt nfin=2}
C {lab_pin.sym} -380 -170 2 0 {name=l1 lab=sign_b}
C {lab_pin.sym} -420 -140 0 0 {name=l2 lab=code[5]}
C {lab_pin.sym} -380 -110 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} -380 -140 2 0 {name=l4 lab=vdd}
C {nfet7.sym} -400 20 0 0 {name=N2 model=nmos_lvt nfin=2}
C {lab_pin.sym} -380 -10 2 0 {name=l5 lab=sign_b}
C {lab_pin.sym} -420 20 0 0 {name=l6 lab=code[5]}
C {lab_pin.sym} -380 50 2 0 {name=l7 lab=vss}
C {lab_pin.sym} -380 20 2 0 {name=l8 lab=vss}
T {2 fins: one sign inverter for all bits} -340 -60 0 0 0.2 0.2 {}
C {pfet7.sym} 0 200 0 0 {name=N3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 170 2 0 {name=l9 lab=gate_p0}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=code[5]}
C {lab_pin.sym} 20 230 2 0 {name=l11 lab=code[0]}
C {lab_pin.sym} 20 200 2 0 {name=l12 lab=vdd}
C {nfet7.sym} 0 340 0 0 {name=N4 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 310 2 0 {name=l13 lab=gate_p0}
C {lab_pin.sym} -20 340 0 0 {name=l14 lab=code[5]}
C {lab_pin.sym} 20 370 2 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 340 2 0 {name=l16 lab=vss}
C {nfet7.sym} 0 500 0 0 {name=N5 model=nmos_slvt nfin=1}
C {lab_pin.sym} 20 470 2 0 {name=l17 lab=xp}
C {lab_pin.sym} -20 500 0 0 {name=l18 lab=gate_p0}
C {lab_pin.sym} 20 530 2 0 {name=l19 lab=plate0}
C {lab_pin.sym} 20 500 2 0 {name=l20 lab=vss}
C {pfet7.sym} 160 200 0 0 {name=N6 model=pmos_lvt nfin=1}
C {lab_pin.sym} 180 170 2 0 {name=l23 lab=gate_n0}
C {lab_pin.sym} 140 200 0 0 {name=l24 lab=sign_b}
C {lab_pin.sym} 180 230 2 0 {name=l25 lab=code[0]}
C {lab_pin.sym} 180 200 2 0 {name=l26 lab=vdd}
C {nfet7.sym} 160 340 0 0 {name=N7 model=nmos_lvt nfin=1}
C {lab_pin.sym} 180 310 2 0 {name=l27 lab=gate_n0}
C {lab_pin.sym} 140 340 0 0 {name=l28 lab=sign_b}
C {lab_pin.sym} 180 370 2 0 {name=l29 lab=vss}
C {lab_pin.sym} 180 340 2 0 {name=l30 lab=vss}
C {nfet7.sym} 160 500 0 0 {name=N8 model=nmos_slvt nfin=1}
C {lab_pin.sym} 180 470 2 0 {name=l31 lab=xn}
C {lab_pin.sym} 140 500 0 0 {name=l32 lab=gate_n0}
C {lab_pin.sym} 180 530 2 0 {name=l33 lab=plate0}
C {lab_pin.sym} 180 500 2 0 {name=l34 lab=vss}
C {cap_ideal.sym} 20 620 0 0 {name=C1 value=0.25f}
C {lab_pin.sym} 20 590 2 0 {name=l37 lab=plate0}
C {lab_pin.sym} 20 650 2 0 {name=l38 lab=vss}
C {pfet7.sym} 400 200 0 0 {name=N9 model=pmos_lvt nfin=2}
C {lab_pin.sym} 420 170 2 0 {name=l39 lab=gate_p1}
C {lab_pin.sym} 380 200 0 0 {name=l40 lab=code[5]}
C {lab_pin.sym} 420 230 2 0 {name=l41 lab=code[1]}
C {lab_pin.sym} 420 200 2 0 {name=l42 lab=vdd}
C {nfet7.sym} 400 340 0 0 {name=N10 model=nmos_lvt nfin=1}
C {lab_pin.sym} 420 310 2 0 {name=l43 lab=gate_p1}
C {lab_pin.sym} 380 340 0 0 {name=l44 lab=code[5]}
C {lab_pin.sym} 420 370 2 0 {name=l45 lab=vss}
C {lab_pin.sym} 420 340 2 0 {name=l46 lab=vss}
C {nfet7.sym} 400 500 0 0 {name=N11 model=nmos_slvt nfin=2}
C {lab_pin.sym} 420 470 2 0 {name=l47 lab=xp}
C {lab_pin.sym} 380 500 0 0 {name=l48 lab=gate_p1}
C {lab_pin.sym} 420 530 2 0 {name=l49 lab=plate1}
C {lab_pin.sym} 420 500 2 0 {name=l50 lab=vss}
C {pfet7.sym} 560 200 0 0 {name=N12 model=pmos_lvt nfin=2}
C {lab_pin.sym} 580 170 2 0 {name=l53 lab=gate_n1}
C {lab_pin.sym} 540 200 0 0 {name=l54 lab=sign_b}
C {lab_pin.sym} 580 230 2 0 {name=l55 lab=code[1]}
C {lab_pin.sym} 580 200 2 0 {name=l56 lab=vdd}
C {nfet7.sym} 560 340 0 0 {name=N13 model=nmos_lvt nfin=1}
C {lab_pin.sym} 580 310 2 0 {name=l57 lab=gate_n1}
C {lab_pin.sym} 540 340 0 0 {name=l58 lab=sign_b}
C {lab_pin.sym} 580 370 2 0 {name=l59 lab=vss}
C {lab_pin.sym} 580 340 2 0 {name=l60 lab=vss}
C {nfet7.sym} 560 500 0 0 {name=N14 model=nmos_slvt nfin=2}
C {lab_pin.sym} 580 470 2 0 {name=l61 lab=xn}
C {lab_pin.sym} 540 500 0 0 {name=l62 lab=gate_n1}
C {lab_pin.sym} 580 530 2 0 {name=l63 lab=plate1}
C {lab_pin.sym} 580 500 2 0 {name=l64 lab=vss}
C {cap_ideal.sym} 420 620 0 0 {name=C2 value=0.5f}
C {lab_pin.sym} 420 590 2 0 {name=l67 lab=plate1}
C {lab_pin.sym} 420 650 2 0 {name=l68 lab=vss}
C {pfet7.sym} 800 200 0 0 {name=N15 model=pmos_lvt nfin=4}
C {lab_pin.sym} 820 170 2 0 {name=l69 lab=gate_p2}
C {lab_pin.sym} 780 200 0 0 {name=l70 lab=code[5]}
C {lab_pin.sym} 820 230 2 0 {name=l71 lab=code[2]}
C {lab_pin.sym} 820 200 2 0 {name=l72 lab=vdd}
C {nfet7.sym} 800 340 0 0 {name=N16 model=nmos_lvt nfin=2}
C {lab_pin.sym} 820 310 2 0 {name=l73 lab=gate_p2}
C {lab_pin.sym} 780 340 0 0 {name=l74 lab=code[5]}
C {lab_pin.sym} 820 370 2 0 {name=l75 lab=vss}
C {lab_pin.sym} 820 340 2 0 {name=l76 lab=vss}
C {nfet7.sym} 800 500 0 0 {name=N17 model=nmos_slvt nfin=4}
C {lab_pin.sym} 820 470 2 0 {name=l77 lab=xp}
C {lab_pin.sym} 780 500 0 0 {name=l78 lab=gate_p2}
C {lab_pin.sym} 820 530 2 0 {name=l79 lab=plate2}
C {lab_pin.sym} 820 500 2 0 {name=l80 lab=vss}
C {pfet7.sym} 960 200 0 0 {name=N18 model=pmos_lvt nfin=4}
C {lab_pin.sym} 980 170 2 0 {name=l83 lab=gate_n2}
C {lab_pin.sym} 940 200 0 0 {name=l84 lab=sign_b}
C {lab_pin.sym} 980 230 2 0 {name=l85 lab=code[2]}
C {lab_pin.sym} 980 200 2 0 {name=l86 lab=vdd}
C {nfet7.sym} 960 340 0 0 {name=N19 model=nmos_lvt nfin=2}
C {lab_pin.sym} 980 310 2 0 {name=l87 lab=gate_n2}
C {lab_pin.sym} 940 340 0 0 {name=l88 lab=sign_b}
C {lab_pin.sym} 980 370 2 0 {name=l89 lab=vss}
C {lab_pin.sym} 980 340 2 0 {name=l90 lab=vss}
C {nfet7.sym} 960 500 0 0 {name=N20 model=nmos_slvt nfin=4}
C {lab_pin.sym} 980 470 2 0 {name=l91 lab=xn}
C {lab_pin.sym} 940 500 0 0 {name=l92 lab=gate_n2}
C {lab_pin.sym} 980 530 2 0 {name=l93 lab=plate2}
C {lab_pin.sym} 980 500 2 0 {name=l94 lab=vss}
C {cap_ideal.sym} 820 620 0 0 {name=C3 value=1.0f}
C {lab_pin.sym} 820 590 2 0 {name=l97 lab=plate2}
C {lab_pin.sym} 820 650 2 0 {name=l98 lab=vss}
C {pfet7.sym} 1200 200 0 0 {name=N21 model=pmos_lvt nfin=8}
C {lab_pin.sym} 1220 170 2 0 {name=l99 lab=gate_p3}
C {lab_pin.sym} 1180 200 0 0 {name=l100 lab=code[5]}
C {lab_pin.sym} 1220 230 2 0 {name=l101 lab=code[3]}
C {lab_pin.sym} 1220 200 2 0 {name=l102 lab=vdd}
C {nfet7.sym} 1200 340 0 0 {name=N22 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1220 310 2 0 {name=l103 lab=gate_p3}
C {lab_pin.sym} 1180 340 0 0 {name=l104 lab=code[5]}
C {lab_pin.sym} 1220 370 2 0 {name=l105 lab=vss}
C {lab_pin.sym} 1220 340 2 0 {name=l106 lab=vss}
C {nfet7.sym} 1200 500 0 0 {name=N23 model=nmos_slvt nfin=8}
C {lab_pin.sym} 1220 470 2 0 {name=l107 lab=xp}
C {lab_pin.sym} 1180 500 0 0 {name=l108 lab=gate_p3}
C {lab_pin.sym} 1220 530 2 0 {name=l109 lab=plate3}
C {lab_pin.sym} 1220 500 2 0 {name=l110 lab=vss}
C {pfet7.sym} 1360 200 0 0 {name=N24 model=pmos_lvt nfin=8}
C {lab_pin.sym} 1380 170 2 0 {name=l113 lab=gate_n3}
C {lab_pin.sym} 1340 200 0 0 {name=l114 lab=sign_b}
C {lab_pin.sym} 1380 230 2 0 {name=l115 lab=code[3]}
C {lab_pin.sym} 1380 200 2 0 {name=l116 lab=vdd}
C {nfet7.sym} 1360 340 0 0 {name=N25 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1380 310 2 0 {name=l117 lab=gate_n3}
C {lab_pin.sym} 1340 340 0 0 {name=l118 lab=sign_b}
C {lab_pin.sym} 1380 370 2 0 {name=l119 lab=vss}
C {lab_pin.sym} 1380 340 2 0 {name=l120 lab=vss}
C {nfet7.sym} 1360 500 0 0 {name=N26 model=nmos_slvt nfin=8}
C {lab_pin.sym} 1380 470 2 0 {name=l121 lab=xn}
C {lab_pin.sym} 1340 500 0 0 {name=l122 lab=gate_n3}
C {lab_pin.sym} 1380 530 2 0 {name=l123 lab=plate3}
C {lab_pin.sym} 1380 500 2 0 {name=l124 lab=vss}
C {cap_ideal.sym} 1220 620 0 0 {name=C4 value=2.0f}
C {lab_pin.sym} 1220 590 2 0 {name=l127 lab=plate3}
C {lab_pin.sym} 1220 650 2 0 {name=l128 lab=vss}
C {pfet7.sym} 1600 200 0 0 {name=N27 model=pmos_lvt nfin=16}
C {lab_pin.sym} 1620 170 2 0 {name=l129 lab=gate_p4}
C {lab_pin.sym} 1580 200 0 0 {name=l130 lab=code[5]}
C {lab_pin.sym} 1620 230 2 0 {name=l131 lab=code[4]}
C {lab_pin.sym} 1620 200 2 0 {name=l132 lab=vdd}
C {nfet7.sym} 1600 340 0 0 {name=N28 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1620 310 2 0 {name=l133 lab=gate_p4}
C {lab_pin.sym} 1580 340 0 0 {name=l134 lab=code[5]}
C {lab_pin.sym} 1620 370 2 0 {name=l135 lab=vss}
C {lab_pin.sym} 1620 340 2 0 {name=l136 lab=vss}
C {nfet7.sym} 1600 500 0 0 {name=N29 model=nmos_slvt nfin=16}
C {lab_pin.sym} 1620 470 2 0 {name=l137 lab=xp}
C {lab_pin.sym} 1580 500 0 0 {name=l138 lab=gate_p4}
C {lab_pin.sym} 1620 530 2 0 {name=l139 lab=plate4}
C {lab_pin.sym} 1620 500 2 0 {name=l140 lab=vss}
C {pfet7.sym} 1760 200 0 0 {name=N30 model=pmos_lvt nfin=16}
C {lab_pin.sym} 1780 170 2 0 {name=l143 lab=gate_n4}
C {lab_pin.sym} 1740 200 0 0 {name=l144 lab=sign_b}
C {lab_pin.sym} 1780 230 2 0 {name=l145 lab=code[4]}
C {lab_pin.sym} 1780 200 2 0 {name=l146 lab=vdd}
C {nfet7.sym} 1760 340 0 0 {name=N31 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1780 310 2 0 {name=l147 lab=gate_n4}
C {lab_pin.sym} 1740 340 0 0 {name=l148 lab=sign_b}
C {lab_pin.sym} 1780 370 2 0 {name=l149 lab=vss}
C {lab_pin.sym} 1780 340 2 0 {name=l150 lab=vss}
C {nfet7.sym} 1760 500 0 0 {name=N32 model=nmos_slvt nfin=16}
C {lab_pin.sym} 1780 470 2 0 {name=l151 lab=xn}
C {lab_pin.sym} 1740 500 0 0 {name=l152 lab=gate_n4}
C {lab_pin.sym} 1780 530 2 0 {name=l153 lab=plate4}
C {lab_pin.sym} 1780 500 2 0 {name=l154 lab=vss}
C {cap_ideal.sym} 1620 620 0 0 {name=C5 value=4.0f}
C {lab_pin.sym} 1620 590 2 0 {name=l157 lab=plate4}
C {lab_pin.sym} 1620 650 2 0 {name=l158 lab=vss}
C {nfet7.sym} 0 60 0 0 {name=N33 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 30 2 0 {name=l159 lab=gate_p0}
C {lab_pin.sym} -20 60 0 0 {name=l160 lab=sign_b}
C {lab_pin.sym} 20 90 2 0 {name=l161 lab=code[0]}
C {lab_pin.sym} 20 60 2 0 {name=l162 lab=vss}
C {nfet7.sym} 160 60 0 0 {name=N34 model=nmos_lvt nfin=1}
C {lab_pin.sym} 180 30 2 0 {name=l163 lab=gate_n0}
C {lab_pin.sym} 140 60 0 0 {name=l164 lab=code[5]}
C {lab_pin.sym} 180 90 2 0 {name=l165 lab=code[0]}
C {lab_pin.sym} 180 60 2 0 {name=l166 lab=vss}
C {nfet7.sym} 400 60 0 0 {name=N35 model=nmos_lvt nfin=1}
C {lab_pin.sym} 420 30 2 0 {name=l167 lab=gate_p1}
C {lab_pin.sym} 380 60 0 0 {name=l168 lab=sign_b}
C {lab_pin.sym} 420 90 2 0 {name=l169 lab=code[1]}
C {lab_pin.sym} 420 60 2 0 {name=l170 lab=vss}
C {nfet7.sym} 560 60 0 0 {name=N36 model=nmos_lvt nfin=1}
C {lab_pin.sym} 580 30 2 0 {name=l171 lab=gate_n1}
C {lab_pin.sym} 540 60 0 0 {name=l172 lab=code[5]}
C {lab_pin.sym} 580 90 2 0 {name=l173 lab=code[1]}
C {lab_pin.sym} 580 60 2 0 {name=l174 lab=vss}
C {nfet7.sym} 800 60 0 0 {name=N37 model=nmos_lvt nfin=2}
C {lab_pin.sym} 820 30 2 0 {name=l175 lab=gate_p2}
C {lab_pin.sym} 780 60 0 0 {name=l176 lab=sign_b}
C {lab_pin.sym} 820 90 2 0 {name=l177 lab=code[2]}
C {lab_pin.sym} 820 60 2 0 {name=l178 lab=vss}
C {nfet7.sym} 960 60 0 0 {name=N38 model=nmos_lvt nfin=2}
C {lab_pin.sym} 980 30 2 0 {name=l179 lab=gate_n2}
C {lab_pin.sym} 940 60 0 0 {name=l180 lab=code[5]}
C {lab_pin.sym} 980 90 2 0 {name=l181 lab=code[2]}
C {lab_pin.sym} 980 60 2 0 {name=l182 lab=vss}
C {nfet7.sym} 1200 60 0 0 {name=N39 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1220 30 2 0 {name=l183 lab=gate_p3}
C {lab_pin.sym} 1180 60 0 0 {name=l184 lab=sign_b}
C {lab_pin.sym} 1220 90 2 0 {name=l185 lab=code[3]}
C {lab_pin.sym} 1220 60 2 0 {name=l186 lab=vss}
C {nfet7.sym} 1360 60 0 0 {name=N40 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1380 30 2 0 {name=l187 lab=gate_n3}
C {lab_pin.sym} 1340 60 0 0 {name=l188 lab=code[5]}
C {lab_pin.sym} 1380 90 2 0 {name=l189 lab=code[3]}
C {lab_pin.sym} 1380 60 2 0 {name=l190 lab=vss}
C {nfet7.sym} 1600 60 0 0 {name=N41 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1620 30 2 0 {name=l191 lab=gate_p4}
C {lab_pin.sym} 1580 60 0 0 {name=l192 lab=sign_b}
C {lab_pin.sym} 1620 90 2 0 {name=l193 lab=code[4]}
C {lab_pin.sym} 1620 60 2 0 {name=l194 lab=vss}
C {nfet7.sym} 1760 60 0 0 {name=N42 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1780 30 2 0 {name=l195 lab=gate_n4}
C {lab_pin.sym} 1740 60 0 0 {name=l196 lab=code[5]}
C {lab_pin.sym} 1780 90 2 0 {name=l197 lab=code[4]}
C {lab_pin.sym} 1780 60 2 0 {name=l198 lab=vss}
T {each switch gate is a sign inverter supplied from its code bit through a transmission gate} 2000 100 0 0 0.2 0.2 {}
T {an NMOS beside each pass PMOS makes a transmission gate, so a low bit drives the gate to vss too} 2000 130 0 0 0.2 0.2 {}
T {pass NMOS fins match the pull-down, since they only discharge the gate} 2000 160 0 0 0.2 0.2 {}
T {pull-downs hold the gate of the unselected side at vss} 2000 400 0 0 0.2 0.2 {}
T {switch and pass PMOS fins scale with the bit weight, because the switch channel carries much of it} 2000 560 0 0 0.2 0.2 {}
T {0.25 fF a unit, 2^i units a bit} 2000 700 0 0 0.2 0.2 {}
