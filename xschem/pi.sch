v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=ph[7:0]}
C {ipin.sym} -600 40 0 0 {name=p2 lab=gray[5:0]}
C {opin.sym} -600 80 0 0 {name=p3 lab=out}
C {iopin.sym} -600 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 160 0 0 {name=p5 lab=vss}
T {binary code c = gray-to-binary of gray, sector s = c / 8, out follows ph[s] and ph[s + 1] weighted by c mod 8} -600 -200 0 0 0.3 0.3 {}
T {static logic only, no clocked state} -600 -160 0 0 0.3 0.3 {}
T {Gray complements} 0 0 0 0 0.35 0.35 {}
T {8 fins, as all select gates: a unit in mid-change lacks its pull-up or pull-down,} 0 40 0 0 0.2 0.2 {}
T {so fast selects keep a step that lands on an edge within two codes (half the unit fins gave 1.9 codes at ss)} 0 70 0 0 0.2 0.2 {}
C {pfet7.sym} 80 200 0 0 {name=N1 model=pmos_lvt nfin=8}
C {lab_pin.sym} 100 170 0 0 {name=l1 lab=gray1_b}
C {lab_pin.sym} 60 200 0 0 {name=l2 lab=gray[1]}
C {lab_pin.sym} 100 230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 100 200 0 0 {name=l4 lab=vdd}
C {nfet7.sym} 80 400 0 0 {name=N2 model=nmos_lvt nfin=8}
C {lab_pin.sym} 100 370 0 0 {name=l5 lab=gray1_b}
C {lab_pin.sym} 60 400 0 0 {name=l6 lab=gray[1]}
C {lab_pin.sym} 100 430 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 100 400 0 0 {name=l8 lab=vss}
C {pfet7.sym} 240 200 0 0 {name=N3 model=pmos_lvt nfin=8}
C {lab_pin.sym} 260 170 0 0 {name=l9 lab=gray2_b}
C {lab_pin.sym} 220 200 0 0 {name=l10 lab=gray[2]}
C {lab_pin.sym} 260 230 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 260 200 0 0 {name=l12 lab=vdd}
C {nfet7.sym} 240 400 0 0 {name=N4 model=nmos_lvt nfin=8}
C {lab_pin.sym} 260 370 0 0 {name=l13 lab=gray2_b}
C {lab_pin.sym} 220 400 0 0 {name=l14 lab=gray[2]}
C {lab_pin.sym} 260 430 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 260 400 0 0 {name=l16 lab=vss}
C {pfet7.sym} 400 200 0 0 {name=N5 model=pmos_lvt nfin=8}
C {lab_pin.sym} 420 170 0 0 {name=l17 lab=gray3_b}
C {lab_pin.sym} 380 200 0 0 {name=l18 lab=gray[3]}
C {lab_pin.sym} 420 230 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 420 200 0 0 {name=l20 lab=vdd}
C {nfet7.sym} 400 400 0 0 {name=N6 model=nmos_lvt nfin=8}
C {lab_pin.sym} 420 370 0 0 {name=l21 lab=gray3_b}
C {lab_pin.sym} 380 400 0 0 {name=l22 lab=gray[3]}
C {lab_pin.sym} 420 430 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l24 lab=vss}
C {pfet7.sym} 560 200 0 0 {name=N7 model=pmos_lvt nfin=8}
C {lab_pin.sym} 580 170 0 0 {name=l25 lab=gray4_b}
C {lab_pin.sym} 540 200 0 0 {name=l26 lab=gray[4]}
C {lab_pin.sym} 580 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l28 lab=vdd}
C {nfet7.sym} 560 400 0 0 {name=N8 model=nmos_lvt nfin=8}
C {lab_pin.sym} 580 370 0 0 {name=l29 lab=gray4_b}
C {lab_pin.sym} 540 400 0 0 {name=l30 lab=gray[4]}
C {lab_pin.sym} 580 430 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l32 lab=vss}
C {pfet7.sym} 720 200 0 0 {name=N9 model=pmos_lvt nfin=8}
C {lab_pin.sym} 740 170 0 0 {name=l33 lab=gray5_b}
C {lab_pin.sym} 700 200 0 0 {name=l34 lab=gray[5]}
C {lab_pin.sym} 740 230 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 740 200 0 0 {name=l36 lab=vdd}
C {nfet7.sym} 720 400 0 0 {name=N10 model=nmos_lvt nfin=8}
C {lab_pin.sym} 740 370 0 0 {name=l37 lab=gray5_b}
C {lab_pin.sym} 700 400 0 0 {name=l38 lab=gray[5]}
C {lab_pin.sym} 740 430 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 740 400 0 0 {name=l40 lab=vss}
T {fine selects from gray[1:0]} 0 520 0 0 0.35 0.35 {}
T {any = gray1 or gray0, last = gray1 and not gray0} 0 560 0 0 0.2 0.2 {}
T {each changes once on a step of gray[0] or gray[1] and never glitches} 0 590 0 0 0.2 0.2 {}
C {pfet7.sym} 80 720 0 0 {name=N11 model=pmos_lvt nfin=8}
C {lab_pin.sym} 100 690 0 0 {name=l41 lab=any_b_up}
C {lab_pin.sym} 60 720 0 0 {name=l42 lab=gray[1]}
C {lab_pin.sym} 100 750 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 100 720 0 0 {name=l44 lab=vdd}
C {pfet7.sym} 240 720 0 0 {name=N12 model=pmos_lvt nfin=8}
C {lab_pin.sym} 260 690 0 0 {name=l45 lab=any_b}
C {lab_pin.sym} 220 720 0 0 {name=l46 lab=gray[0]}
C {lab_pin.sym} 260 750 0 0 {name=l47 lab=any_b_up}
C {lab_pin.sym} 260 720 0 0 {name=l48 lab=vdd}
C {nfet7.sym} 80 920 0 0 {name=N13 model=nmos_lvt nfin=8}
C {lab_pin.sym} 100 890 0 0 {name=l49 lab=any_b}
C {lab_pin.sym} 60 920 0 0 {name=l50 lab=gray[1]}
C {lab_pin.sym} 100 950 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 100 920 0 0 {name=l52 lab=vss}
C {nfet7.sym} 240 920 0 0 {name=N14 model=nmos_lvt nfin=8}
C {lab_pin.sym} 260 890 0 0 {name=l53 lab=any_b}
C {lab_pin.sym} 220 920 0 0 {name=l54 lab=gray[0]}
C {lab_pin.sym} 260 950 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 260 920 0 0 {name=l56 lab=vss}
C {pfet7.sym} 400 720 0 0 {name=N15 model=pmos_lvt nfin=8}
C {lab_pin.sym} 420 690 0 0 {name=l57 lab=any}
C {lab_pin.sym} 380 720 0 0 {name=l58 lab=any_b}
C {lab_pin.sym} 420 750 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 420 720 0 0 {name=l60 lab=vdd}
C {nfet7.sym} 400 920 0 0 {name=N16 model=nmos_lvt nfin=8}
C {lab_pin.sym} 420 890 0 0 {name=l61 lab=any}
C {lab_pin.sym} 380 920 0 0 {name=l62 lab=any_b}
C {lab_pin.sym} 420 950 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 420 920 0 0 {name=l64 lab=vss}
C {pfet7.sym} 560 720 0 0 {name=N17 model=pmos_lvt nfin=8}
C {lab_pin.sym} 580 690 0 0 {name=l65 lab=last_up}
C {lab_pin.sym} 540 720 0 0 {name=l66 lab=gray1_b}
C {lab_pin.sym} 580 750 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 580 720 0 0 {name=l68 lab=vdd}
C {pfet7.sym} 720 720 0 0 {name=N18 model=pmos_lvt nfin=8}
C {lab_pin.sym} 740 690 0 0 {name=l69 lab=last}
C {lab_pin.sym} 700 720 0 0 {name=l70 lab=gray[0]}
C {lab_pin.sym} 740 750 0 0 {name=l71 lab=last_up}
C {lab_pin.sym} 740 720 0 0 {name=l72 lab=vdd}
C {nfet7.sym} 560 920 0 0 {name=N19 model=nmos_lvt nfin=8}
C {lab_pin.sym} 580 890 0 0 {name=l73 lab=last}
C {lab_pin.sym} 540 920 0 0 {name=l74 lab=gray1_b}
C {lab_pin.sym} 580 950 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 580 920 0 0 {name=l76 lab=vss}
C {nfet7.sym} 720 920 0 0 {name=N20 model=nmos_lvt nfin=8}
C {lab_pin.sym} 740 890 0 0 {name=l77 lab=last}
C {lab_pin.sym} 700 920 0 0 {name=l78 lab=gray[0]}
C {lab_pin.sym} 740 950 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 740 920 0 0 {name=l80 lab=vss}
C {pfet7.sym} 880 720 0 0 {name=N21 model=pmos_lvt nfin=8}
C {lab_pin.sym} 900 690 0 0 {name=l81 lab=last_b}
C {lab_pin.sym} 860 720 0 0 {name=l82 lab=last}
C {lab_pin.sym} 900 750 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 900 720 0 0 {name=l84 lab=vdd}
C {nfet7.sym} 880 920 0 0 {name=N22 model=nmos_lvt nfin=8}
C {lab_pin.sym} 900 890 0 0 {name=l85 lab=last_b}
C {lab_pin.sym} 860 920 0 0 {name=l86 lab=last}
C {lab_pin.sym} 900 950 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 900 920 0 0 {name=l88 lab=vss}
T {sector parity} 0 1040 0 0 0.35 0.35 {}
T {odd = gray5 xor gray4 xor gray3, high in sectors 1, 3, 5 and 7} 0 1080 0 0 0.2 0.2 {}
T {pass-gate xor: one Gray bit moves per step, so odd changes once at a sector step} 0 1110 0 0 0.2 0.2 {}
C {nfet7.sym} 80 1440 0 0 {name=N23 model=nmos_lvt nfin=8}
C {lab_pin.sym} 100 1410 0 0 {name=l89 lab=upper}
C {lab_pin.sym} 60 1440 0 0 {name=l90 lab=gray4_b}
C {lab_pin.sym} 100 1470 0 0 {name=l91 lab=gray[5]}
C {lab_pin.sym} 100 1440 0 0 {name=l92 lab=vss}
C {pfet7.sym} 80 1240 0 0 {name=N24 model=pmos_lvt nfin=8}
C {lab_pin.sym} 100 1210 0 0 {name=l93 lab=upper}
C {lab_pin.sym} 60 1240 0 0 {name=l94 lab=gray[4]}
C {lab_pin.sym} 100 1270 0 0 {name=l95 lab=gray[5]}
C {lab_pin.sym} 100 1240 0 0 {name=l96 lab=vdd}
C {nfet7.sym} 240 1440 0 0 {name=N25 model=nmos_lvt nfin=8}
C {lab_pin.sym} 260 1410 0 0 {name=l97 lab=upper}
C {lab_pin.sym} 220 1440 0 0 {name=l98 lab=gray[4]}
C {lab_pin.sym} 260 1470 0 0 {name=l99 lab=gray5_b}
C {lab_pin.sym} 260 1440 0 0 {name=l100 lab=vss}
C {pfet7.sym} 240 1240 0 0 {name=N26 model=pmos_lvt nfin=8}
C {lab_pin.sym} 260 1210 0 0 {name=l101 lab=upper}
C {lab_pin.sym} 220 1240 0 0 {name=l102 lab=gray4_b}
C {lab_pin.sym} 260 1270 0 0 {name=l103 lab=gray5_b}
C {lab_pin.sym} 260 1240 0 0 {name=l104 lab=vdd}
C {pfet7.sym} 400 1240 0 0 {name=N27 model=pmos_lvt nfin=8}
C {lab_pin.sym} 420 1210 0 0 {name=l105 lab=upper_b}
C {lab_pin.sym} 380 1240 0 0 {name=l106 lab=upper}
C {lab_pin.sym} 420 1270 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 420 1240 0 0 {name=l108 lab=vdd}
C {nfet7.sym} 400 1440 0 0 {name=N28 model=nmos_lvt nfin=8}
C {lab_pin.sym} 420 1410 0 0 {name=l109 lab=upper_b}
C {lab_pin.sym} 380 1440 0 0 {name=l110 lab=upper}
C {lab_pin.sym} 420 1470 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 420 1440 0 0 {name=l112 lab=vss}
C {nfet7.sym} 560 1440 0 0 {name=N29 model=nmos_lvt nfin=8}
C {lab_pin.sym} 580 1410 0 0 {name=l113 lab=odd}
C {lab_pin.sym} 540 1440 0 0 {name=l114 lab=gray3_b}
C {lab_pin.sym} 580 1470 0 0 {name=l115 lab=upper}
C {lab_pin.sym} 580 1440 0 0 {name=l116 lab=vss}
C {pfet7.sym} 560 1240 0 0 {name=N30 model=pmos_lvt nfin=8}
C {lab_pin.sym} 580 1210 0 0 {name=l117 lab=odd}
C {lab_pin.sym} 540 1240 0 0 {name=l118 lab=gray[3]}
C {lab_pin.sym} 580 1270 0 0 {name=l119 lab=upper}
C {lab_pin.sym} 580 1240 0 0 {name=l120 lab=vdd}
C {nfet7.sym} 720 1440 0 0 {name=N31 model=nmos_lvt nfin=8}
C {lab_pin.sym} 740 1410 0 0 {name=l121 lab=odd}
C {lab_pin.sym} 700 1440 0 0 {name=l122 lab=gray[3]}
C {lab_pin.sym} 740 1470 0 0 {name=l123 lab=upper_b}
C {lab_pin.sym} 740 1440 0 0 {name=l124 lab=vss}
C {pfet7.sym} 720 1240 0 0 {name=N32 model=pmos_lvt nfin=8}
C {lab_pin.sym} 740 1210 0 0 {name=l125 lab=odd}
C {lab_pin.sym} 700 1240 0 0 {name=l126 lab=gray3_b}
C {lab_pin.sym} 740 1270 0 0 {name=l127 lab=upper_b}
C {lab_pin.sym} 740 1240 0 0 {name=l128 lab=vdd}
C {pfet7.sym} 880 1240 0 0 {name=N33 model=pmos_lvt nfin=8}
C {lab_pin.sym} 900 1210 0 0 {name=l129 lab=odd_b}
C {lab_pin.sym} 860 1240 0 0 {name=l130 lab=odd}
C {lab_pin.sym} 900 1270 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 900 1240 0 0 {name=l132 lab=vdd}
C {nfet7.sym} 880 1440 0 0 {name=N34 model=nmos_lvt nfin=8}
C {lab_pin.sym} 900 1410 0 0 {name=l133 lab=odd_b}
C {lab_pin.sym} 860 1440 0 0 {name=l134 lab=odd}
C {lab_pin.sym} 900 1470 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 900 1440 0 0 {name=l136 lab=vss}
T {even phase mux} 0 1560 0 0 0.35 0.35 {}
T {pass-gate tree: ph0 and ph4 by gray4, ph2 and ph6 by gray5, then the pair by gray3} 0 1600 0 0 0.2 0.2 {}
T {gray4 and gray5 only move while the other branch is chosen, gray3 only where the even weight goes to zero} 0 1630 0 0 0.2 0.2 {}
T {16 fin pass gates: half the threshold sigma of 4 fins, and the half mux tap on even_in or odd_in moves their edge little} 0 1660 0 0 0.2 0.2 {}
T {8 fin driver and 13f, four times the 2 fin driver with 2.5f and its 1f of wire: edges near the 31.25 ps phase spacing keep the interpolation linear} 0 1690 0 0 0.2 0.2 {}
C {nfet7.sym} 80 1960 0 0 {name=N35 model=nmos_lvt nfin=16}
C {lab_pin.sym} 100 1930 0 0 {name=l137 lab=even_low}
C {lab_pin.sym} 60 1960 0 0 {name=l138 lab=gray4_b}
C {lab_pin.sym} 100 1990 0 0 {name=l139 lab=ph[0]}
C {lab_pin.sym} 100 1960 0 0 {name=l140 lab=vss}
C {pfet7.sym} 80 1760 0 0 {name=N36 model=pmos_lvt nfin=16}
C {lab_pin.sym} 100 1730 0 0 {name=l141 lab=even_low}
C {lab_pin.sym} 60 1760 0 0 {name=l142 lab=gray[4]}
C {lab_pin.sym} 100 1790 0 0 {name=l143 lab=ph[0]}
C {lab_pin.sym} 100 1760 0 0 {name=l144 lab=vdd}
C {nfet7.sym} 240 1960 0 0 {name=N37 model=nmos_lvt nfin=16}
C {lab_pin.sym} 260 1930 0 0 {name=l145 lab=even_low}
C {lab_pin.sym} 220 1960 0 0 {name=l146 lab=gray[4]}
C {lab_pin.sym} 260 1990 0 0 {name=l147 lab=ph[4]}
C {lab_pin.sym} 260 1960 0 0 {name=l148 lab=vss}
C {pfet7.sym} 240 1760 0 0 {name=N38 model=pmos_lvt nfin=16}
C {lab_pin.sym} 260 1730 0 0 {name=l149 lab=even_low}
C {lab_pin.sym} 220 1760 0 0 {name=l150 lab=gray4_b}
C {lab_pin.sym} 260 1790 0 0 {name=l151 lab=ph[4]}
C {lab_pin.sym} 260 1760 0 0 {name=l152 lab=vdd}
C {nfet7.sym} 400 1960 0 0 {name=N39 model=nmos_lvt nfin=16}
C {lab_pin.sym} 420 1930 0 0 {name=l153 lab=even_high}
C {lab_pin.sym} 380 1960 0 0 {name=l154 lab=gray5_b}
C {lab_pin.sym} 420 1990 0 0 {name=l155 lab=ph[2]}
C {lab_pin.sym} 420 1960 0 0 {name=l156 lab=vss}
C {pfet7.sym} 400 1760 0 0 {name=N40 model=pmos_lvt nfin=16}
C {lab_pin.sym} 420 1730 0 0 {name=l157 lab=even_high}
C {lab_pin.sym} 380 1760 0 0 {name=l158 lab=gray[5]}
C {lab_pin.sym} 420 1790 0 0 {name=l159 lab=ph[2]}
C {lab_pin.sym} 420 1760 0 0 {name=l160 lab=vdd}
C {nfet7.sym} 560 1960 0 0 {name=N41 model=nmos_lvt nfin=16}
C {lab_pin.sym} 580 1930 0 0 {name=l161 lab=even_high}
C {lab_pin.sym} 540 1960 0 0 {name=l162 lab=gray[5]}
C {lab_pin.sym} 580 1990 0 0 {name=l163 lab=ph[6]}
C {lab_pin.sym} 580 1960 0 0 {name=l164 lab=vss}
C {pfet7.sym} 560 1760 0 0 {name=N42 model=pmos_lvt nfin=16}
C {lab_pin.sym} 580 1730 0 0 {name=l165 lab=even_high}
C {lab_pin.sym} 540 1760 0 0 {name=l166 lab=gray5_b}
C {lab_pin.sym} 580 1790 0 0 {name=l167 lab=ph[6]}
C {lab_pin.sym} 580 1760 0 0 {name=l168 lab=vdd}
C {nfet7.sym} 720 1960 0 0 {name=N43 model=nmos_lvt nfin=16}
C {lab_pin.sym} 740 1930 0 0 {name=l169 lab=even_in}
C {lab_pin.sym} 700 1960 0 0 {name=l170 lab=gray3_b}
C {lab_pin.sym} 740 1990 0 0 {name=l171 lab=even_low}
C {lab_pin.sym} 740 1960 0 0 {name=l172 lab=vss}
C {pfet7.sym} 720 1760 0 0 {name=N44 model=pmos_lvt nfin=16}
C {lab_pin.sym} 740 1730 0 0 {name=l173 lab=even_in}
C {lab_pin.sym} 700 1760 0 0 {name=l174 lab=gray[3]}
C {lab_pin.sym} 740 1790 0 0 {name=l175 lab=even_low}
C {lab_pin.sym} 740 1760 0 0 {name=l176 lab=vdd}
C {nfet7.sym} 880 1960 0 0 {name=N45 model=nmos_lvt nfin=16}
C {lab_pin.sym} 900 1930 0 0 {name=l177 lab=even_in}
C {lab_pin.sym} 860 1960 0 0 {name=l178 lab=gray[3]}
C {lab_pin.sym} 900 1990 0 0 {name=l179 lab=even_high}
C {lab_pin.sym} 900 1960 0 0 {name=l180 lab=vss}
C {pfet7.sym} 880 1760 0 0 {name=N46 model=pmos_lvt nfin=16}
C {lab_pin.sym} 900 1730 0 0 {name=l181 lab=even_in}
C {lab_pin.sym} 860 1760 0 0 {name=l182 lab=gray3_b}
C {lab_pin.sym} 900 1790 0 0 {name=l183 lab=even_high}
C {lab_pin.sym} 900 1760 0 0 {name=l184 lab=vdd}
C {pfet7.sym} 1040 1760 0 0 {name=N47 model=pmos_lvt nfin=8}
C {lab_pin.sym} 1060 1730 0 0 {name=l185 lab=ph_even}
C {lab_pin.sym} 1020 1760 0 0 {name=l186 lab=even_in}
C {lab_pin.sym} 1060 1790 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 1060 1760 0 0 {name=l188 lab=vdd}
C {nfet7.sym} 1040 1960 0 0 {name=N48 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1060 1930 0 0 {name=l189 lab=ph_even}
C {lab_pin.sym} 1020 1960 0 0 {name=l190 lab=even_in}
C {lab_pin.sym} 1060 1990 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 1060 1960 0 0 {name=l192 lab=vss}
C {cap_ideal.sym} 1200 1960 0 0 {name=C1 value=13f}
C {lab_pin.sym} 1200 1930 0 0 {name=l193 lab=ph_even}
C {lab_pin.sym} 1200 1990 0 0 {name=l194 lab=vss}
T {odd phase mux} 0 2080 0 0 0.35 0.35 {}
T {pass-gate tree: ph1 and ph3, ph7 and ph5 by gray4, then the pair by gray5} 0 2120 0 0 0.2 0.2 {}
T {each step of gray4 or gray5 comes where the odd weight goes to zero} 0 2150 0 0 0.2 0.2 {}
T {sized as the even mux} 0 2180 0 0 0.2 0.2 {}
C {nfet7.sym} 80 2480 0 0 {name=N49 model=nmos_lvt nfin=16}
C {lab_pin.sym} 100 2450 0 0 {name=l195 lab=odd_low}
C {lab_pin.sym} 60 2480 0 0 {name=l196 lab=gray4_b}
C {lab_pin.sym} 100 2510 0 0 {name=l197 lab=ph[1]}
C {lab_pin.sym} 100 2480 0 0 {name=l198 lab=vss}
C {pfet7.sym} 80 2280 0 0 {name=N50 model=pmos_lvt nfin=16}
C {lab_pin.sym} 100 2250 0 0 {name=l199 lab=odd_low}
C {lab_pin.sym} 60 2280 0 0 {name=l200 lab=gray[4]}
C {lab_pin.sym} 100 2310 0 0 {name=l201 lab=ph[1]}
C {lab_pin.sym} 100 2280 0 0 {name=l202 lab=vdd}
C {nfet7.sym} 240 2480 0 0 {name=N51 model=nmos_lvt nfin=16}
C {lab_pin.sym} 260 2450 0 0 {name=l203 lab=odd_low}
C {lab_pin.sym} 220 2480 0 0 {name=l204 lab=gray[4]}
C {lab_pin.sym} 260 2510 0 0 {name=l205 lab=ph[3]}
C {lab_pin.sym} 260 2480 0 0 {name=l206 lab=vss}
C {pfet7.sym} 240 2280 0 0 {name=N52 model=pmos_lvt nfin=16}
C {lab_pin.sym} 260 2250 0 0 {name=l207 lab=odd_low}
C {lab_pin.sym} 220 2280 0 0 {name=l208 lab=gray4_b}
C {lab_pin.sym} 260 2310 0 0 {name=l209 lab=ph[3]}
C {lab_pin.sym} 260 2280 0 0 {name=l210 lab=vdd}
C {nfet7.sym} 400 2480 0 0 {name=N53 model=nmos_lvt nfin=16}
C {lab_pin.sym} 420 2450 0 0 {name=l211 lab=odd_high}
C {lab_pin.sym} 380 2480 0 0 {name=l212 lab=gray4_b}
C {lab_pin.sym} 420 2510 0 0 {name=l213 lab=ph[7]}
C {lab_pin.sym} 420 2480 0 0 {name=l214 lab=vss}
C {pfet7.sym} 400 2280 0 0 {name=N54 model=pmos_lvt nfin=16}
C {lab_pin.sym} 420 2250 0 0 {name=l215 lab=odd_high}
C {lab_pin.sym} 380 2280 0 0 {name=l216 lab=gray[4]}
C {lab_pin.sym} 420 2310 0 0 {name=l217 lab=ph[7]}
C {lab_pin.sym} 420 2280 0 0 {name=l218 lab=vdd}
C {nfet7.sym} 560 2480 0 0 {name=N55 model=nmos_lvt nfin=16}
C {lab_pin.sym} 580 2450 0 0 {name=l219 lab=odd_high}
C {lab_pin.sym} 540 2480 0 0 {name=l220 lab=gray[4]}
C {lab_pin.sym} 580 2510 0 0 {name=l221 lab=ph[5]}
C {lab_pin.sym} 580 2480 0 0 {name=l222 lab=vss}
C {pfet7.sym} 560 2280 0 0 {name=N56 model=pmos_lvt nfin=16}
C {lab_pin.sym} 580 2250 0 0 {name=l223 lab=odd_high}
C {lab_pin.sym} 540 2280 0 0 {name=l224 lab=gray4_b}
C {lab_pin.sym} 580 2310 0 0 {name=l225 lab=ph[5]}
C {lab_pin.sym} 580 2280 0 0 {name=l226 lab=vdd}
C {nfet7.sym} 720 2480 0 0 {name=N57 model=nmos_lvt nfin=16}
C {lab_pin.sym} 740 2450 0 0 {name=l227 lab=odd_in}
C {lab_pin.sym} 700 2480 0 0 {name=l228 lab=gray5_b}
C {lab_pin.sym} 740 2510 0 0 {name=l229 lab=odd_low}
C {lab_pin.sym} 740 2480 0 0 {name=l230 lab=vss}
C {pfet7.sym} 720 2280 0 0 {name=N58 model=pmos_lvt nfin=16}
C {lab_pin.sym} 740 2250 0 0 {name=l231 lab=odd_in}
C {lab_pin.sym} 700 2280 0 0 {name=l232 lab=gray[5]}
C {lab_pin.sym} 740 2310 0 0 {name=l233 lab=odd_low}
C {lab_pin.sym} 740 2280 0 0 {name=l234 lab=vdd}
C {nfet7.sym} 880 2480 0 0 {name=N59 model=nmos_lvt nfin=16}
C {lab_pin.sym} 900 2450 0 0 {name=l235 lab=odd_in}
C {lab_pin.sym} 860 2480 0 0 {name=l236 lab=gray[5]}
C {lab_pin.sym} 900 2510 0 0 {name=l237 lab=odd_high}
C {lab_pin.sym} 900 2480 0 0 {name=l238 lab=vss}
C {pfet7.sym} 880 2280 0 0 {name=N60 model=pmos_lvt nfin=16}
C {lab_pin.sym} 900 2250 0 0 {name=l239 lab=odd_in}
C {lab_pin.sym} 860 2280 0 0 {name=l240 lab=gray5_b}
C {lab_pin.sym} 900 2310 0 0 {name=l241 lab=odd_high}
C {lab_pin.sym} 900 2280 0 0 {name=l242 lab=vdd}
C {pfet7.sym} 1040 2280 0 0 {name=N61 model=pmos_lvt nfin=8}
C {lab_pin.sym} 1060 2250 0 0 {name=l243 lab=ph_odd}
C {lab_pin.sym} 1020 2280 0 0 {name=l244 lab=odd_in}
C {lab_pin.sym} 1060 2310 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 1060 2280 0 0 {name=l246 lab=vdd}
C {nfet7.sym} 1040 2480 0 0 {name=N62 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1060 2450 0 0 {name=l247 lab=ph_odd}
C {lab_pin.sym} 1020 2480 0 0 {name=l248 lab=odd_in}
C {lab_pin.sym} 1060 2510 0 0 {name=l249 lab=vss}
C {lab_pin.sym} 1060 2480 0 0 {name=l250 lab=vss}
C {cap_ideal.sym} 1200 2480 0 0 {name=C2 value=13f}
C {lab_pin.sym} 1200 2450 0 0 {name=l251 lab=ph_odd}
C {lab_pin.sym} 1200 2510 0 0 {name=l252 lab=vss}
T {half phase mux} 0 2600 0 0 0.35 0.35 {}
T {ph_half is ph_odd while gray2 is high, else ph_even, and carries seven unit inputs} 0 2640 0 0 0.2 0.2 {}
T {4 fin tap: a quarter of the tree pass gates, a light load on even_in and odd_in, which it moves with gray2} 0 2670 0 0 0.2 0.2 {}
T {8 fin driver and 8.5f: with 6.2f, the scaled 0.8f, the steps of the first half of each sector were 2.7 ps longer than those of the second half at tt, with 8.5f 1.3 ps} 0 2700 0 0 0.2 0.2 {}
T {a late ph_half makes the steps of the first half of each sector small and those of the second half large} 0 2730 0 0 0.2 0.2 {}
C {nfet7.sym} 80 3000 0 0 {name=N63 model=nmos_lvt nfin=4}
C {lab_pin.sym} 100 2970 0 0 {name=l253 lab=half_in}
C {lab_pin.sym} 60 3000 0 0 {name=l254 lab=gray2_b}
C {lab_pin.sym} 100 3030 0 0 {name=l255 lab=even_in}
C {lab_pin.sym} 100 3000 0 0 {name=l256 lab=vss}
C {pfet7.sym} 80 2800 0 0 {name=N64 model=pmos_lvt nfin=4}
C {lab_pin.sym} 100 2770 0 0 {name=l257 lab=half_in}
C {lab_pin.sym} 60 2800 0 0 {name=l258 lab=gray[2]}
C {lab_pin.sym} 100 2830 0 0 {name=l259 lab=even_in}
C {lab_pin.sym} 100 2800 0 0 {name=l260 lab=vdd}
C {nfet7.sym} 240 3000 0 0 {name=N65 model=nmos_lvt nfin=4}
C {lab_pin.sym} 260 2970 0 0 {name=l261 lab=half_in}
C {lab_pin.sym} 220 3000 0 0 {name=l262 lab=gray[2]}
C {lab_pin.sym} 260 3030 0 0 {name=l263 lab=odd_in}
C {lab_pin.sym} 260 3000 0 0 {name=l264 lab=vss}
C {pfet7.sym} 240 2800 0 0 {name=N66 model=pmos_lvt nfin=4}
C {lab_pin.sym} 260 2770 0 0 {name=l265 lab=half_in}
C {lab_pin.sym} 220 2800 0 0 {name=l266 lab=gray2_b}
C {lab_pin.sym} 260 2830 0 0 {name=l267 lab=odd_in}
C {lab_pin.sym} 260 2800 0 0 {name=l268 lab=vdd}
C {pfet7.sym} 400 2800 0 0 {name=N67 model=pmos_lvt nfin=8}
C {lab_pin.sym} 420 2770 0 0 {name=l269 lab=ph_half}
C {lab_pin.sym} 380 2800 0 0 {name=l270 lab=half_in}
C {lab_pin.sym} 420 2830 0 0 {name=l271 lab=vdd}
C {lab_pin.sym} 420 2800 0 0 {name=l272 lab=vdd}
C {nfet7.sym} 400 3000 0 0 {name=N68 model=nmos_lvt nfin=8}
C {lab_pin.sym} 420 2970 0 0 {name=l273 lab=ph_half}
C {lab_pin.sym} 380 3000 0 0 {name=l274 lab=half_in}
C {lab_pin.sym} 420 3030 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 420 3000 0 0 {name=l276 lab=vss}
C {cap_ideal.sym} 560 3000 0 0 {name=C3 value=8.5f}
C {lab_pin.sym} 560 2970 0 0 {name=l277 lab=ph_half}
C {lab_pin.sym} 560 3030 0 0 {name=l278 lab=vss}
T {interpolator units} 0 3120 0 0 0.35 0.35 {}
T {u = Gray value of gray[2:0], unit k is on ph_odd when u >= k, unit 8 when the sector is odd} 0 3160 0 0 0.2 0.2 {}
T {so ph_odd carries u + odd of 8 units, and one code step moves exactly one unit} 0 3190 0 0 0.2 0.2 {}
T {units 1 to 3 take ph_odd when their select is high, else ph_half} 0 3220 0 0 0.2 0.2 {}
T {units 5 to 7 take ph_even when their select is high, else ph_half, unit 4 always ph_half} 0 3250 0 0 0.2 0.2 {}
T {8 fin tristate pairs: a fixed load on each phase whatever the code, one eighth of the current each, and half the threshold sigma of 2 fins} 0 3280 0 0 0.2 0.2 {}
T {unit 4 is one rvt inverter of 4 fins, near the weight of an 8 fin stack} 0 3310 0 0 0.2 0.2 {}
T {the middle step of each sector is about 4.5 ps at tt} 0 3340 0 0 0.2 0.2 {}
C {pfet7.sym} 80 3320 0 0 {name=N69 model=pmos_lvt nfin=8}
C {lab_pin.sym} 100 3290 0 0 {name=l279 lab=unit1_high_up}
C {lab_pin.sym} 60 3320 0 0 {name=l280 lab=ph_odd}
C {lab_pin.sym} 100 3350 0 0 {name=l281 lab=vdd}
C {lab_pin.sym} 100 3320 0 0 {name=l282 lab=vdd}
C {pfet7.sym} 240 3320 0 0 {name=N70 model=pmos_lvt nfin=8}
C {lab_pin.sym} 260 3290 0 0 {name=l283 lab=ph_mix}
C {lab_pin.sym} 220 3320 0 0 {name=l284 lab=any_b}
C {lab_pin.sym} 260 3350 0 0 {name=l285 lab=unit1_high_up}
C {lab_pin.sym} 260 3320 0 0 {name=l286 lab=vdd}
C {nfet7.sym} 80 3520 0 0 {name=N71 model=nmos_lvt nfin=8}
C {lab_pin.sym} 100 3490 0 0 {name=l287 lab=ph_mix}
C {lab_pin.sym} 60 3520 0 0 {name=l288 lab=any}
C {lab_pin.sym} 100 3550 0 0 {name=l289 lab=unit1_high_down}
C {lab_pin.sym} 100 3520 0 0 {name=l290 lab=vss}
C {nfet7.sym} 240 3520 0 0 {name=N72 model=nmos_lvt nfin=8}
C {lab_pin.sym} 260 3490 0 0 {name=l291 lab=unit1_high_down}
C {lab_pin.sym} 220 3520 0 0 {name=l292 lab=ph_odd}
C {lab_pin.sym} 260 3550 0 0 {name=l293 lab=vss}
C {lab_pin.sym} 260 3520 0 0 {name=l294 lab=vss}
C {pfet7.sym} 400 3320 0 0 {name=N73 model=pmos_lvt nfin=8}
C {lab_pin.sym} 420 3290 0 0 {name=l295 lab=unit1_low_up}
C {lab_pin.sym} 380 3320 0 0 {name=l296 lab=ph_half}
C {lab_pin.sym} 420 3350 0 0 {name=l297 lab=vdd}
C {lab_pin.sym} 420 3320 0 0 {name=l298 lab=vdd}
C {pfet7.sym} 560 3320 0 0 {name=N74 model=pmos_lvt nfin=8}
C {lab_pin.sym} 580 3290 0 0 {name=l299 lab=ph_mix}
C {lab_pin.sym} 540 3320 0 0 {name=l300 lab=any}
C {lab_pin.sym} 580 3350 0 0 {name=l301 lab=unit1_low_up}
C {lab_pin.sym} 580 3320 0 0 {name=l302 lab=vdd}
C {nfet7.sym} 400 3520 0 0 {name=N75 model=nmos_lvt nfin=8}
C {lab_pin.sym} 420 3490 0 0 {name=l303 lab=ph_mix}
C {lab_pin.sym} 380 3520 0 0 {name=l304 lab=any_b}
C {lab_pin.sym} 420 3550 0 0 {name=l305 lab=unit1_low_down}
C {lab_pin.sym} 420 3520 0 0 {name=l306 lab=vss}
C {nfet7.sym} 560 3520 0 0 {name=N76 model=nmos_lvt nfin=8}
C {lab_pin.sym} 580 3490 0 0 {name=l307 lab=unit1_low_down}
C {lab_pin.sym} 540 3520 0 0 {name=l308 lab=ph_half}
C {lab_pin.sym} 580 3550 0 0 {name=l309 lab=vss}
C {lab_pin.sym} 580 3520 0 0 {name=l310 lab=vss}
C {pfet7.sym} 720 3320 0 0 {name=N77 model=pmos_lvt nfin=8}
C {lab_pin.sym} 740 3290 0 0 {name=l311 lab=unit2_high_up}
C {lab_pin.sym} 700 3320 0 0 {name=l312 lab=ph_odd}
C {lab_pin.sym} 740 3350 0 0 {name=l313 lab=vdd}
C {lab_pin.sym} 740 3320 0 0 {name=l314 lab=vdd}
C {pfet7.sym} 880 3320 0 0 {name=N78 model=pmos_lvt nfin=8}
C {lab_pin.sym} 900 3290 0 0 {name=l315 lab=ph_mix}
C {lab_pin.sym} 860 3320 0 0 {name=l316 lab=gray1_b}
C {lab_pin.sym} 900 3350 0 0 {name=l317 lab=unit2_high_up}
C {lab_pin.sym} 900 3320 0 0 {name=l318 lab=vdd}
C {nfet7.sym} 720 3520 0 0 {name=N79 model=nmos_lvt nfin=8}
C {lab_pin.sym} 740 3490 0 0 {name=l319 lab=ph_mix}
C {lab_pin.sym} 700 3520 0 0 {name=l320 lab=gray[1]}
C {lab_pin.sym} 740 3550 0 0 {name=l321 lab=unit2_high_down}
C {lab_pin.sym} 740 3520 0 0 {name=l322 lab=vss}
C {nfet7.sym} 880 3520 0 0 {name=N80 model=nmos_lvt nfin=8}
C {lab_pin.sym} 900 3490 0 0 {name=l323 lab=unit2_high_down}
C {lab_pin.sym} 860 3520 0 0 {name=l324 lab=ph_odd}
C {lab_pin.sym} 900 3550 0 0 {name=l325 lab=vss}
C {lab_pin.sym} 900 3520 0 0 {name=l326 lab=vss}
C {pfet7.sym} 1040 3320 0 0 {name=N81 model=pmos_lvt nfin=8}
C {lab_pin.sym} 1060 3290 0 0 {name=l327 lab=unit2_low_up}
C {lab_pin.sym} 1020 3320 0 0 {name=l328 lab=ph_half}
C {lab_pin.sym} 1060 3350 0 0 {name=l329 lab=vdd}
C {lab_pin.sym} 1060 3320 0 0 {name=l330 lab=vdd}
C {pfet7.sym} 1200 3320 0 0 {name=N82 model=pmos_lvt nfin=8}
C {lab_pin.sym} 1220 3290 0 0 {name=l331 lab=ph_mix}
C {lab_pin.sym} 1180 3320 0 0 {name=l332 lab=gray[1]}
C {lab_pin.sym} 1220 3350 0 0 {name=l333 lab=unit2_low_up}
C {lab_pin.sym} 1220 3320 0 0 {name=l334 lab=vdd}
C {nfet7.sym} 1040 3520 0 0 {name=N83 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1060 3490 0 0 {name=l335 lab=ph_mix}
C {lab_pin.sym} 1020 3520 0 0 {name=l336 lab=gray1_b}
C {lab_pin.sym} 1060 3550 0 0 {name=l337 lab=unit2_low_down}
C {lab_pin.sym} 1060 3520 0 0 {name=l338 lab=vss}
C {nfet7.sym} 1200 3520 0 0 {name=N84 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1220 3490 0 0 {name=l339 lab=unit2_low_down}
C {lab_pin.sym} 1180 3520 0 0 {name=l340 lab=ph_half}
C {lab_pin.sym} 1220 3550 0 0 {name=l341 lab=vss}
C {lab_pin.sym} 1220 3520 0 0 {name=l342 lab=vss}
C {pfet7.sym} 1360 3320 0 0 {name=N85 model=pmos_lvt nfin=8}
C {lab_pin.sym} 1380 3290 0 0 {name=l343 lab=unit3_high_up}
C {lab_pin.sym} 1340 3320 0 0 {name=l344 lab=ph_odd}
C {lab_pin.sym} 1380 3350 0 0 {name=l345 lab=vdd}
C {lab_pin.sym} 1380 3320 0 0 {name=l346 lab=vdd}
C {pfet7.sym} 1520 3320 0 0 {name=N86 model=pmos_lvt nfin=8}
C {lab_pin.sym} 1540 3290 0 0 {name=l347 lab=ph_mix}
C {lab_pin.sym} 1500 3320 0 0 {name=l348 lab=last_b}
C {lab_pin.sym} 1540 3350 0 0 {name=l349 lab=unit3_high_up}
C {lab_pin.sym} 1540 3320 0 0 {name=l350 lab=vdd}
C {nfet7.sym} 1360 3520 0 0 {name=N87 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1380 3490 0 0 {name=l351 lab=ph_mix}
C {lab_pin.sym} 1340 3520 0 0 {name=l352 lab=last}
C {lab_pin.sym} 1380 3550 0 0 {name=l353 lab=unit3_high_down}
C {lab_pin.sym} 1380 3520 0 0 {name=l354 lab=vss}
C {nfet7.sym} 1520 3520 0 0 {name=N88 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1540 3490 0 0 {name=l355 lab=unit3_high_down}
C {lab_pin.sym} 1500 3520 0 0 {name=l356 lab=ph_odd}
C {lab_pin.sym} 1540 3550 0 0 {name=l357 lab=vss}
C {lab_pin.sym} 1540 3520 0 0 {name=l358 lab=vss}
C {pfet7.sym} 1680 3320 0 0 {name=N89 model=pmos_lvt nfin=8}
C {lab_pin.sym} 1700 3290 0 0 {name=l359 lab=unit3_low_up}
C {lab_pin.sym} 1660 3320 0 0 {name=l360 lab=ph_half}
C {lab_pin.sym} 1700 3350 0 0 {name=l361 lab=vdd}
C {lab_pin.sym} 1700 3320 0 0 {name=l362 lab=vdd}
C {pfet7.sym} 1840 3320 0 0 {name=N90 model=pmos_lvt nfin=8}
C {lab_pin.sym} 1860 3290 0 0 {name=l363 lab=ph_mix}
C {lab_pin.sym} 1820 3320 0 0 {name=l364 lab=last}
C {lab_pin.sym} 1860 3350 0 0 {name=l365 lab=unit3_low_up}
C {lab_pin.sym} 1860 3320 0 0 {name=l366 lab=vdd}
C {nfet7.sym} 1680 3520 0 0 {name=N91 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1700 3490 0 0 {name=l367 lab=ph_mix}
C {lab_pin.sym} 1660 3520 0 0 {name=l368 lab=last_b}
C {lab_pin.sym} 1700 3550 0 0 {name=l369 lab=unit3_low_down}
C {lab_pin.sym} 1700 3520 0 0 {name=l370 lab=vss}
C {nfet7.sym} 1840 3520 0 0 {name=N92 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1860 3490 0 0 {name=l371 lab=unit3_low_down}
C {lab_pin.sym} 1820 3520 0 0 {name=l372 lab=ph_half}
C {lab_pin.sym} 1860 3550 0 0 {name=l373 lab=vss}
C {lab_pin.sym} 1860 3520 0 0 {name=l374 lab=vss}
C {pfet7.sym} 2000 3320 0 0 {name=N93 model=pmos_lvt nfin=8}
C {lab_pin.sym} 2020 3290 0 0 {name=l375 lab=unit5_high_up}
C {lab_pin.sym} 1980 3320 0 0 {name=l376 lab=ph_even}
C {lab_pin.sym} 2020 3350 0 0 {name=l377 lab=vdd}
C {lab_pin.sym} 2020 3320 0 0 {name=l378 lab=vdd}
C {pfet7.sym} 2160 3320 0 0 {name=N94 model=pmos_lvt nfin=8}
C {lab_pin.sym} 2180 3290 0 0 {name=l379 lab=ph_mix}
C {lab_pin.sym} 2140 3320 0 0 {name=l380 lab=last_b}
C {lab_pin.sym} 2180 3350 0 0 {name=l381 lab=unit5_high_up}
C {lab_pin.sym} 2180 3320 0 0 {name=l382 lab=vdd}
C {nfet7.sym} 2000 3520 0 0 {name=N95 model=nmos_lvt nfin=8}
C {lab_pin.sym} 2020 3490 0 0 {name=l383 lab=ph_mix}
C {lab_pin.sym} 1980 3520 0 0 {name=l384 lab=last}
C {lab_pin.sym} 2020 3550 0 0 {name=l385 lab=unit5_high_down}
C {lab_pin.sym} 2020 3520 0 0 {name=l386 lab=vss}
C {nfet7.sym} 2160 3520 0 0 {name=N96 model=nmos_lvt nfin=8}
C {lab_pin.sym} 2180 3490 0 0 {name=l387 lab=unit5_high_down}
C {lab_pin.sym} 2140 3520 0 0 {name=l388 lab=ph_even}
C {lab_pin.sym} 2180 3550 0 0 {name=l389 lab=vss}
C {lab_pin.sym} 2180 3520 0 0 {name=l390 lab=vss}
C {pfet7.sym} 2320 3320 0 0 {name=N97 model=pmos_lvt nfin=8}
C {lab_pin.sym} 2340 3290 0 0 {name=l391 lab=unit5_low_up}
C {lab_pin.sym} 2300 3320 0 0 {name=l392 lab=ph_half}
C {lab_pin.sym} 2340 3350 0 0 {name=l393 lab=vdd}
C {lab_pin.sym} 2340 3320 0 0 {name=l394 lab=vdd}
C {pfet7.sym} 2480 3320 0 0 {name=N98 model=pmos_lvt nfin=8}
C {lab_pin.sym} 2500 3290 0 0 {name=l395 lab=ph_mix}
C {lab_pin.sym} 2460 3320 0 0 {name=l396 lab=last}
C {lab_pin.sym} 2500 3350 0 0 {name=l397 lab=unit5_low_up}
C {lab_pin.sym} 2500 3320 0 0 {name=l398 lab=vdd}
C {nfet7.sym} 2320 3520 0 0 {name=N99 model=nmos_lvt nfin=8}
C {lab_pin.sym} 2340 3490 0 0 {name=l399 lab=ph_mix}
C {lab_pin.sym} 2300 3520 0 0 {name=l400 lab=last_b}
C {lab_pin.sym} 2340 3550 0 0 {name=l401 lab=unit5_low_down}
C {lab_pin.sym} 2340 3520 0 0 {name=l402 lab=vss}
C {nfet7.sym} 2480 3520 0 0 {name=N100 model=nmos_lvt nfin=8}
C {lab_pin.sym} 2500 3490 0 0 {name=l403 lab=unit5_low_down}
C {lab_pin.sym} 2460 3520 0 0 {name=l404 lab=ph_half}
C {lab_pin.sym} 2500 3550 0 0 {name=l405 lab=vss}
C {lab_pin.sym} 2500 3520 0 0 {name=l406 lab=vss}
C {pfet7.sym} 2640 3320 0 0 {name=N101 model=pmos_lvt nfin=8}
C {lab_pin.sym} 2660 3290 0 0 {name=l407 lab=unit6_high_up}
C {lab_pin.sym} 2620 3320 0 0 {name=l408 lab=ph_even}
C {lab_pin.sym} 2660 3350 0 0 {name=l409 lab=vdd}
C {lab_pin.sym} 2660 3320 0 0 {name=l410 lab=vdd}
C {pfet7.sym} 2800 3320 0 0 {name=N102 model=pmos_lvt nfin=8}
C {lab_pin.sym} 2820 3290 0 0 {name=l411 lab=ph_mix}
C {lab_pin.sym} 2780 3320 0 0 {name=l412 lab=gray1_b}
C {lab_pin.sym} 2820 3350 0 0 {name=l413 lab=unit6_high_up}
C {lab_pin.sym} 2820 3320 0 0 {name=l414 lab=vdd}
C {nfet7.sym} 2640 3520 0 0 {name=N103 model=nmos_lvt nfin=8}
C {lab_pin.sym} 2660 3490 0 0 {name=l415 lab=ph_mix}
C {lab_pin.sym} 2620 3520 0 0 {name=l416 lab=gray[1]}
C {lab_pin.sym} 2660 3550 0 0 {name=l417 lab=unit6_high_down}
C {lab_pin.sym} 2660 3520 0 0 {name=l418 lab=vss}
C {nfet7.sym} 2800 3520 0 0 {name=N104 model=nmos_lvt nfin=8}
C {lab_pin.sym} 2820 3490 0 0 {name=l419 lab=unit6_high_down}
C {lab_pin.sym} 2780 3520 0 0 {name=l420 lab=ph_even}
C {lab_pin.sym} 2820 3550 0 0 {name=l421 lab=vss}
C {lab_pin.sym} 2820 3520 0 0 {name=l422 lab=vss}
C {pfet7.sym} 2960 3320 0 0 {name=N105 model=pmos_lvt nfin=8}
C {lab_pin.sym} 2980 3290 0 0 {name=l423 lab=unit6_low_up}
C {lab_pin.sym} 2940 3320 0 0 {name=l424 lab=ph_half}
C {lab_pin.sym} 2980 3350 0 0 {name=l425 lab=vdd}
C {lab_pin.sym} 2980 3320 0 0 {name=l426 lab=vdd}
C {pfet7.sym} 3120 3320 0 0 {name=N106 model=pmos_lvt nfin=8}
C {lab_pin.sym} 3140 3290 0 0 {name=l427 lab=ph_mix}
C {lab_pin.sym} 3100 3320 0 0 {name=l428 lab=gray[1]}
C {lab_pin.sym} 3140 3350 0 0 {name=l429 lab=unit6_low_up}
C {lab_pin.sym} 3140 3320 0 0 {name=l430 lab=vdd}
C {nfet7.sym} 2960 3520 0 0 {name=N107 model=nmos_lvt nfin=8}
C {lab_pin.sym} 2980 3490 0 0 {name=l431 lab=ph_mix}
C {lab_pin.sym} 2940 3520 0 0 {name=l432 lab=gray1_b}
C {lab_pin.sym} 2980 3550 0 0 {name=l433 lab=unit6_low_down}
C {lab_pin.sym} 2980 3520 0 0 {name=l434 lab=vss}
C {nfet7.sym} 3120 3520 0 0 {name=N108 model=nmos_lvt nfin=8}
C {lab_pin.sym} 3140 3490 0 0 {name=l435 lab=unit6_low_down}
C {lab_pin.sym} 3100 3520 0 0 {name=l436 lab=ph_half}
C {lab_pin.sym} 3140 3550 0 0 {name=l437 lab=vss}
C {lab_pin.sym} 3140 3520 0 0 {name=l438 lab=vss}
C {pfet7.sym} 3280 3320 0 0 {name=N109 model=pmos_lvt nfin=8}
C {lab_pin.sym} 3300 3290 0 0 {name=l439 lab=unit7_high_up}
C {lab_pin.sym} 3260 3320 0 0 {name=l440 lab=ph_even}
C {lab_pin.sym} 3300 3350 0 0 {name=l441 lab=vdd}
C {lab_pin.sym} 3300 3320 0 0 {name=l442 lab=vdd}
C {pfet7.sym} 3440 3320 0 0 {name=N110 model=pmos_lvt nfin=8}
C {lab_pin.sym} 3460 3290 0 0 {name=l443 lab=ph_mix}
C {lab_pin.sym} 3420 3320 0 0 {name=l444 lab=any_b}
C {lab_pin.sym} 3460 3350 0 0 {name=l445 lab=unit7_high_up}
C {lab_pin.sym} 3460 3320 0 0 {name=l446 lab=vdd}
C {nfet7.sym} 3280 3520 0 0 {name=N111 model=nmos_lvt nfin=8}
C {lab_pin.sym} 3300 3490 0 0 {name=l447 lab=ph_mix}
C {lab_pin.sym} 3260 3520 0 0 {name=l448 lab=any}
C {lab_pin.sym} 3300 3550 0 0 {name=l449 lab=unit7_high_down}
C {lab_pin.sym} 3300 3520 0 0 {name=l450 lab=vss}
C {nfet7.sym} 3440 3520 0 0 {name=N112 model=nmos_lvt nfin=8}
C {lab_pin.sym} 3460 3490 0 0 {name=l451 lab=unit7_high_down}
C {lab_pin.sym} 3420 3520 0 0 {name=l452 lab=ph_even}
C {lab_pin.sym} 3460 3550 0 0 {name=l453 lab=vss}
C {lab_pin.sym} 3460 3520 0 0 {name=l454 lab=vss}
C {pfet7.sym} 3600 3320 0 0 {name=N113 model=pmos_lvt nfin=8}
C {lab_pin.sym} 3620 3290 0 0 {name=l455 lab=unit7_low_up}
C {lab_pin.sym} 3580 3320 0 0 {name=l456 lab=ph_half}
C {lab_pin.sym} 3620 3350 0 0 {name=l457 lab=vdd}
C {lab_pin.sym} 3620 3320 0 0 {name=l458 lab=vdd}
C {pfet7.sym} 3760 3320 0 0 {name=N114 model=pmos_lvt nfin=8}
C {lab_pin.sym} 3780 3290 0 0 {name=l459 lab=ph_mix}
C {lab_pin.sym} 3740 3320 0 0 {name=l460 lab=any}
C {lab_pin.sym} 3780 3350 0 0 {name=l461 lab=unit7_low_up}
C {lab_pin.sym} 3780 3320 0 0 {name=l462 lab=vdd}
C {nfet7.sym} 3600 3520 0 0 {name=N115 model=nmos_lvt nfin=8}
C {lab_pin.sym} 3620 3490 0 0 {name=l463 lab=ph_mix}
C {lab_pin.sym} 3580 3520 0 0 {name=l464 lab=any_b}
C {lab_pin.sym} 3620 3550 0 0 {name=l465 lab=unit7_low_down}
C {lab_pin.sym} 3620 3520 0 0 {name=l466 lab=vss}
C {nfet7.sym} 3760 3520 0 0 {name=N116 model=nmos_lvt nfin=8}
C {lab_pin.sym} 3780 3490 0 0 {name=l467 lab=unit7_low_down}
C {lab_pin.sym} 3740 3520 0 0 {name=l468 lab=ph_half}
C {lab_pin.sym} 3780 3550 0 0 {name=l469 lab=vss}
C {lab_pin.sym} 3780 3520 0 0 {name=l470 lab=vss}
C {pfet7.sym} 3920 3320 0 0 {name=N117 model=pmos_lvt nfin=8}
C {lab_pin.sym} 3940 3290 0 0 {name=l471 lab=unit8_high_up}
C {lab_pin.sym} 3900 3320 0 0 {name=l472 lab=ph_odd}
C {lab_pin.sym} 3940 3350 0 0 {name=l473 lab=vdd}
C {lab_pin.sym} 3940 3320 0 0 {name=l474 lab=vdd}
C {pfet7.sym} 4080 3320 0 0 {name=N118 model=pmos_lvt nfin=8}
C {lab_pin.sym} 4100 3290 0 0 {name=l475 lab=ph_mix}
C {lab_pin.sym} 4060 3320 0 0 {name=l476 lab=odd_b}
C {lab_pin.sym} 4100 3350 0 0 {name=l477 lab=unit8_high_up}
C {lab_pin.sym} 4100 3320 0 0 {name=l478 lab=vdd}
C {nfet7.sym} 3920 3520 0 0 {name=N119 model=nmos_lvt nfin=8}
C {lab_pin.sym} 3940 3490 0 0 {name=l479 lab=ph_mix}
C {lab_pin.sym} 3900 3520 0 0 {name=l480 lab=odd}
C {lab_pin.sym} 3940 3550 0 0 {name=l481 lab=unit8_high_down}
C {lab_pin.sym} 3940 3520 0 0 {name=l482 lab=vss}
C {nfet7.sym} 4080 3520 0 0 {name=N120 model=nmos_lvt nfin=8}
C {lab_pin.sym} 4100 3490 0 0 {name=l483 lab=unit8_high_down}
C {lab_pin.sym} 4060 3520 0 0 {name=l484 lab=ph_odd}
C {lab_pin.sym} 4100 3550 0 0 {name=l485 lab=vss}
C {lab_pin.sym} 4100 3520 0 0 {name=l486 lab=vss}
C {pfet7.sym} 4240 3320 0 0 {name=N121 model=pmos_lvt nfin=8}
C {lab_pin.sym} 4260 3290 0 0 {name=l487 lab=unit8_low_up}
C {lab_pin.sym} 4220 3320 0 0 {name=l488 lab=ph_even}
C {lab_pin.sym} 4260 3350 0 0 {name=l489 lab=vdd}
C {lab_pin.sym} 4260 3320 0 0 {name=l490 lab=vdd}
C {pfet7.sym} 4400 3320 0 0 {name=N122 model=pmos_lvt nfin=8}
C {lab_pin.sym} 4420 3290 0 0 {name=l491 lab=ph_mix}
C {lab_pin.sym} 4380 3320 0 0 {name=l492 lab=odd}
C {lab_pin.sym} 4420 3350 0 0 {name=l493 lab=unit8_low_up}
C {lab_pin.sym} 4420 3320 0 0 {name=l494 lab=vdd}
C {nfet7.sym} 4240 3520 0 0 {name=N123 model=nmos_lvt nfin=8}
C {lab_pin.sym} 4260 3490 0 0 {name=l495 lab=ph_mix}
C {lab_pin.sym} 4220 3520 0 0 {name=l496 lab=odd_b}
C {lab_pin.sym} 4260 3550 0 0 {name=l497 lab=unit8_low_down}
C {lab_pin.sym} 4260 3520 0 0 {name=l498 lab=vss}
C {nfet7.sym} 4400 3520 0 0 {name=N124 model=nmos_lvt nfin=8}
C {lab_pin.sym} 4420 3490 0 0 {name=l499 lab=unit8_low_down}
C {lab_pin.sym} 4380 3520 0 0 {name=l500 lab=ph_even}
C {lab_pin.sym} 4420 3550 0 0 {name=l501 lab=vss}
C {lab_pin.sym} 4420 3520 0 0 {name=l502 lab=vss}
C {pfet7.sym} 4560 3320 0 0 {name=N125 model=pmos_rvt nfin=4}
C {lab_pin.sym} 4580 3290 0 0 {name=l503 lab=ph_mix}
C {lab_pin.sym} 4540 3320 0 0 {name=l504 lab=ph_half}
C {lab_pin.sym} 4580 3350 0 0 {name=l505 lab=vdd}
C {lab_pin.sym} 4580 3320 0 0 {name=l506 lab=vdd}
C {nfet7.sym} 4560 3520 0 0 {name=N126 model=nmos_rvt nfin=4}
C {lab_pin.sym} 4580 3490 0 0 {name=l507 lab=ph_mix}
C {lab_pin.sym} 4540 3520 0 0 {name=l508 lab=ph_half}
C {lab_pin.sym} 4580 3550 0 0 {name=l509 lab=vss}
C {lab_pin.sym} 4580 3520 0 0 {name=l510 lab=vss}
C {cap_ideal.sym} 400 3840 0 0 {name=C4 value=6f}
C {lab_pin.sym} 400 3810 0 0 {name=l527 lab=ph_mix}
C {lab_pin.sym} 400 3870 0 0 {name=l528 lab=vss}
T {output buffer} 0 3640 0 0 0.35 0.35 {}
T {8 fins up and 10 down: the rising out edge comes earlier, which centres the slicer clock duty} 0 3680 0 0 0.2 0.2 {}
T {(45.6% at tt with 2 and 2, 55.8% at ss with 8 and 12 behind a 16P/16N clkbuf_trim output)} 0 3710 0 0 0.2 0.2 {}
T {16 fins: drive one clkbuf_trim input with a sharp edge} 0 3740 0 0 0.2 0.2 {}
T {6f on ph_mix: the 1f of wire no longer slows the mixed edge at four times the unit fins, and 6f keeps the largest step at ff under two codes} 0 3770 0 0 0.2 0.2 {}
C {pfet7.sym} 80 3840 0 0 {name=N127 model=pmos_lvt nfin=8}
C {lab_pin.sym} 100 3810 0 0 {name=l511 lab=ph_sharp}
C {lab_pin.sym} 60 3840 0 0 {name=l512 lab=ph_mix}
C {lab_pin.sym} 100 3870 0 0 {name=l513 lab=vdd}
C {lab_pin.sym} 100 3840 0 0 {name=l514 lab=vdd}
C {nfet7.sym} 80 4040 0 0 {name=N128 model=nmos_lvt nfin=10}
C {lab_pin.sym} 100 4010 0 0 {name=l515 lab=ph_sharp}
C {lab_pin.sym} 60 4040 0 0 {name=l516 lab=ph_mix}
C {lab_pin.sym} 100 4070 0 0 {name=l517 lab=vss}
C {lab_pin.sym} 100 4040 0 0 {name=l518 lab=vss}
C {pfet7.sym} 240 3840 0 0 {name=N129 model=pmos_lvt nfin=16}
C {lab_pin.sym} 260 3810 0 0 {name=l519 lab=out}
C {lab_pin.sym} 220 3840 0 0 {name=l520 lab=ph_sharp}
C {lab_pin.sym} 260 3870 0 0 {name=l521 lab=vdd}
C {lab_pin.sym} 260 3840 0 0 {name=l522 lab=vdd}
C {nfet7.sym} 240 4040 0 0 {name=N130 model=nmos_lvt nfin=16}
C {lab_pin.sym} 260 4010 0 0 {name=l523 lab=out}
C {lab_pin.sym} 220 4040 0 0 {name=l524 lab=ph_sharp}
C {lab_pin.sym} 260 4070 0 0 {name=l525 lab=vss}
C {lab_pin.sym} 260 4040 0 0 {name=l526 lab=vss}
