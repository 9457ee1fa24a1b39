v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -340 0 0 {name=p2 lab=inn}
C {ipin.sym} -600 -280 0 0 {name=p3 lab=clk}
C {iopin.sym} -600 -220 0 0 {name=p4 lab=xp}
C {iopin.sym} -600 -160 0 0 {name=p5 lab=xn}
C {opin.sym} -600 -100 0 0 {name=p6 lab=q}
C {opin.sym} -600 -40 0 0 {name=p7 lab=qb}
C {iopin.sym} -600 20 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 80 0 0 {name=p9 lab=vss}
C {nfet7.sym} -120 300 0 0 {name=N1 model=nmos_slvt nfin=28}
C {lab_pin.sym} -100 270 2 0 {name=l1 lab=xp}
C {lab_pin.sym} -140 300 0 0 {name=l2 lab=inp}
C {lab_pin.sym} -100 330 2 0 {name=l3 lab=tail}
C {lab_pin.sym} -100 300 2 0 {name=l4 lab=vss}
T {28 fins slvt: lvt lacks overdrive at a 0.35 V input, 1 mV in 51 ps} -40 290 0 0 0.2 0.2 {}
C {nfet7.sym} 280 300 0 0 {name=N2 model=nmos_slvt nfin=28}
C {lab_pin.sym} 300 270 2 0 {name=l5 lab=xn}
C {lab_pin.sym} 260 300 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 300 330 2 0 {name=l7 lab=tail}
C {lab_pin.sym} 300 300 2 0 {name=l8 lab=vss}
C {pfet7.sym} 80 120 0 0 {name=N28 model=pmos_lvt nfin=1}
C {lab_pin.sym} 100 90 2 0 {name=l9 lab=xp}
C {lab_pin.sym} 60 120 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 100 150 2 0 {name=l11 lab=xn}
C {lab_pin.sym} 100 120 2 0 {name=l12 lab=vdd}
T {1 fin: equalizes both halves so that no decision carries over} 160 110 0 0 0.2 0.2 {}
C {pfet7.sym} 80 -200 0 0 {name=N29 model=pmos_lvt nfin=1}
C {lab_pin.sym} 100 -230 2 0 {name=l13 lab=dp}
C {lab_pin.sym} 60 -200 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 100 -170 2 0 {name=l15 lab=dn}
C {lab_pin.sym} 100 -200 2 0 {name=l16 lab=vdd}
C {cap_ideal.sym} -480 300 0 0 {name=C1 value=3.1f}
C {lab_pin.sym} -480 270 2 0 {name=l17 lab=xp}
C {lab_pin.sym} -480 330 2 0 {name=l18 lab=vss}
T {3.1 fF: keeps one DAC unit under 2 mV against its 0.15 fF plate wire} -420 290 0 0 0.2 0.2 {}
C {cap_ideal.sym} 640 300 0 0 {name=C2 value=3.1f}
C {lab_pin.sym} 640 270 2 0 {name=l19 lab=xn}
C {lab_pin.sym} 640 330 2 0 {name=l20 lab=vss}
C {nfet7.sym} 80 460 0 0 {name=N3 model=nmos_lvt nfin=28}
C {lab_pin.sym} 100 430 2 0 {name=l21 lab=tail}
C {lab_pin.sym} 60 460 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 100 490 2 0 {name=l23 lab=vss}
C {lab_pin.sym} 100 460 2 0 {name=l24 lab=vss}
T {28 fins lvt: fast discharge of the 3.1 fF integrating loads} 160 450 0 0 0.2 0.2 {}
C {nfet7.sym} -120 120 0 0 {name=N4 model=nmos_lvt nfin=8}
C {lab_pin.sym} -100 90 2 0 {name=l25 lab=dp}
C {lab_pin.sym} -140 120 0 0 {name=l26 lab=dn}
C {lab_pin.sym} -100 150 2 0 {name=l27 lab=xp}
C {lab_pin.sym} -100 120 2 0 {name=l28 lab=vss}
T {8 fins: regeneration} -40 110 0 0 0.2 0.2 {}
C {nfet7.sym} 280 120 0 0 {name=N5 model=nmos_lvt nfin=8}
C {lab_pin.sym} 300 90 2 0 {name=l29 lab=dn}
C {lab_pin.sym} 260 120 0 0 {name=l30 lab=dp}
C {lab_pin.sym} 300 150 2 0 {name=l31 lab=xn}
C {lab_pin.sym} 300 120 2 0 {name=l32 lab=vss}
C {pfet7.sym} -120 -60 0 0 {name=N6 model=pmos_lvt nfin=8}
C {lab_pin.sym} -100 -90 2 0 {name=l33 lab=dp}
C {lab_pin.sym} -140 -60 0 0 {name=l34 lab=dn}
C {lab_pin.sym} -100 -30 2 0 {name=l35 lab=vdd}
C {lab_pin.sym} -100 -60 2 0 {name=l36 lab=vdd}
T {8 fins: regeneration} -40 -70 0 0 0.2 0.2 {}
C {pfet7.sym} 280 -60 0 0 {name=N7 model=pmos_lvt nfin=8}
C {lab_pin.sym} 300 -90 2 0 {name=l37 lab=dn}
C {lab_pin.sym} 260 -60 0 0 {name=l38 lab=dp}
C {lab_pin.sym} 300 -30 2 0 {name=l39 lab=vdd}
C {lab_pin.sym} 300 -60 2 0 {name=l40 lab=vdd}
C {pfet7.sym} -320 -60 0 0 {name=N8 model=pmos_lvt nfin=4}
C {lab_pin.sym} -300 -90 2 0 {name=l41 lab=dp}
C {lab_pin.sym} -340 -60 0 0 {name=l42 lab=clk}
C {lab_pin.sym} -300 -30 2 0 {name=l43 lab=vdd}
C {lab_pin.sym} -300 -60 2 0 {name=l44 lab=vdd}
C {pfet7.sym} 480 -60 0 0 {name=N9 model=pmos_lvt nfin=4}
C {lab_pin.sym} 500 -90 2 0 {name=l45 lab=dn}
C {lab_pin.sym} 460 -60 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 500 -30 2 0 {name=l47 lab=vdd}
C {lab_pin.sym} 500 -60 2 0 {name=l48 lab=vdd}
T {4 fins: precharge of dp and dn} 560 -70 0 0 0.2 0.2 {}
C {pfet7.sym} -320 120 0 0 {name=N10 model=pmos_lvt nfin=10}
C {lab_pin.sym} -300 90 2 0 {name=l49 lab=xp}
C {lab_pin.sym} -340 120 0 0 {name=l50 lab=clk}
C {lab_pin.sym} -300 150 2 0 {name=l51 lab=vdd}
C {lab_pin.sym} -300 120 2 0 {name=l52 lab=vdd}
C {pfet7.sym} 480 120 0 0 {name=N11 model=pmos_lvt nfin=10}
C {lab_pin.sym} 500 90 2 0 {name=l53 lab=xn}
C {lab_pin.sym} 460 120 0 0 {name=l54 lab=clk}
C {lab_pin.sym} 500 150 2 0 {name=l55 lab=vdd}
C {lab_pin.sym} 500 120 2 0 {name=l56 lab=vdd}
T {10 fins: precharges xp with the whole DAC load in the low phase} 560 110 0 0 0.2 0.2 {}
C {pfet7.sym} 700 -60 0 0 {name=N20 model=pmos_lvt nfin=5}
C {lab_pin.sym} 720 -90 2 0 {name=l57 lab=dp_b}
C {lab_pin.sym} 680 -60 0 0 {name=l58 lab=dp}
C {lab_pin.sym} 720 -30 2 0 {name=l59 lab=vdd}
C {lab_pin.sym} 720 -60 2 0 {name=l60 lab=vdd}
T {buffers keep the latch load independent of the held state} 780 -70 0 0 0.2 0.2 {}
C {nfet7.sym} 700 120 0 0 {name=N21 model=nmos_lvt nfin=5}
C {lab_pin.sym} 720 90 2 0 {name=l61 lab=dp_b}
C {lab_pin.sym} 680 120 0 0 {name=l62 lab=dp}
C {lab_pin.sym} 720 150 2 0 {name=l63 lab=vss}
C {lab_pin.sym} 720 120 2 0 {name=l64 lab=vss}
C {pfet7.sym} 700 300 0 0 {name=N22 model=pmos_lvt nfin=10}
C {lab_pin.sym} 720 270 2 0 {name=l65 lab=set_b}
C {lab_pin.sym} 680 300 0 0 {name=l66 lab=dp_b}
C {lab_pin.sym} 720 330 2 0 {name=l67 lab=vdd}
C {lab_pin.sym} 720 300 2 0 {name=l68 lab=vdd}
C {nfet7.sym} 700 480 0 0 {name=N23 model=nmos_lvt nfin=10}
C {lab_pin.sym} 720 450 2 0 {name=l69 lab=set_b}
C {lab_pin.sym} 680 480 0 0 {name=l70 lab=dp_b}
C {lab_pin.sym} 720 510 2 0 {name=l71 lab=vss}
C {lab_pin.sym} 720 480 2 0 {name=l72 lab=vss}
C {pfet7.sym} 1000 -60 0 0 {name=N24 model=pmos_lvt nfin=5}
C {lab_pin.sym} 1020 -90 2 0 {name=l73 lab=dn_b}
C {lab_pin.sym} 980 -60 0 0 {name=l74 lab=dn}
C {lab_pin.sym} 1020 -30 2 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1020 -60 2 0 {name=l76 lab=vdd}
C {nfet7.sym} 1000 120 0 0 {name=N25 model=nmos_lvt nfin=5}
C {lab_pin.sym} 1020 90 2 0 {name=l77 lab=dn_b}
C {lab_pin.sym} 980 120 0 0 {name=l78 lab=dn}
C {lab_pin.sym} 1020 150 2 0 {name=l79 lab=vss}
C {lab_pin.sym} 1020 120 2 0 {name=l80 lab=vss}
C {pfet7.sym} 1000 300 0 0 {name=N26 model=pmos_lvt nfin=10}
C {lab_pin.sym} 1020 270 2 0 {name=l81 lab=reset_b}
C {lab_pin.sym} 980 300 0 0 {name=l82 lab=dn_b}
C {lab_pin.sym} 1020 330 2 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1020 300 2 0 {name=l84 lab=vdd}
C {nfet7.sym} 1000 480 0 0 {name=N27 model=nmos_lvt nfin=10}
C {lab_pin.sym} 1020 450 2 0 {name=l85 lab=reset_b}
C {lab_pin.sym} 980 480 0 0 {name=l86 lab=dn_b}
C {lab_pin.sym} 1020 510 2 0 {name=l87 lab=vss}
C {lab_pin.sym} 1020 480 2 0 {name=l88 lab=vss}
C {pfet7.sym} 1400 -60 0 0 {name=N12 model=pmos_lvt nfin=6}
C {lab_pin.sym} 1420 -90 2 0 {name=l89 lab=q}
C {lab_pin.sym} 1380 -60 0 0 {name=l90 lab=set_b}
C {lab_pin.sym} 1420 -30 2 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1420 -60 2 0 {name=l92 lab=vdd}
T {6 fins: drives one flip-flop input} 1480 -70 0 0 0.2 0.2 {}
C {pfet7.sym} 1560 -60 0 0 {name=N13 model=pmos_lvt nfin=6}
C {lab_pin.sym} 1580 -90 2 0 {name=l93 lab=q}
C {lab_pin.sym} 1540 -60 0 0 {name=l94 lab=qb}
C {lab_pin.sym} 1580 -30 2 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1580 -60 2 0 {name=l96 lab=vdd}
C {nfet7.sym} 1400 120 0 0 {name=N14 model=nmos_lvt nfin=6}
C {lab_pin.sym} 1420 90 2 0 {name=l97 lab=q}
C {lab_pin.sym} 1380 120 0 0 {name=l98 lab=set_b}
C {lab_pin.sym} 1420 150 2 0 {name=l99 lab=sq}
C {lab_pin.sym} 1420 120 2 0 {name=l100 lab=vss}
C {nfet7.sym} 1400 240 0 0 {name=N15 model=nmos_lvt nfin=6}
C {lab_pin.sym} 1420 210 2 0 {name=l101 lab=sq}
C {lab_pin.sym} 1380 240 0 0 {name=l102 lab=qb}
C {lab_pin.sym} 1420 270 2 0 {name=l103 lab=vss}
C {lab_pin.sym} 1420 240 2 0 {name=l104 lab=vss}
C {pfet7.sym} 1800 -60 0 0 {name=N16 model=pmos_lvt nfin=6}
C {lab_pin.sym} 1820 -90 2 0 {name=l105 lab=qb}
C {lab_pin.sym} 1780 -60 0 0 {name=l106 lab=reset_b}
C {lab_pin.sym} 1820 -30 2 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1820 -60 2 0 {name=l108 lab=vdd}
C {pfet7.sym} 1960 -60 0 0 {name=N17 model=pmos_lvt nfin=6}
C {lab_pin.sym} 1980 -90 2 0 {name=l109 lab=qb}
C {lab_pin.sym} 1940 -60 0 0 {name=l110 lab=q}
C {lab_pin.sym} 1980 -30 2 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1980 -60 2 0 {name=l112 lab=vdd}
C {nfet7.sym} 1800 120 0 0 {name=N18 model=nmos_lvt nfin=6}
C {lab_pin.sym} 1820 90 2 0 {name=l113 lab=qb}
C {lab_pin.sym} 1780 120 0 0 {name=l114 lab=reset_b}
C {lab_pin.sym} 1820 150 2 0 {name=l115 lab=sqb}
C {lab_pin.sym} 1820 120 2 0 {name=l116 lab=vss}
C {nfet7.sym} 1800 240 0 0 {name=N19 model=nmos_lvt nfin=6}
C {lab_pin.sym} 1820 210 2 0 {name=l117 lab=sqb}
C {lab_pin.sym} 1780 240 0 0 {name=l118 lab=q}
C {lab_pin.sym} 1820 270 2 0 {name=l119 lab=vss}
C {lab_pin.sym} 1820 240 2 0 {name=l120 lab=vss}
T {StrongARM latch, evaluates on clk high, q = 1 when inp > inn} -300 -260 0 0 0.2 0.2 {}
T {NAND SR latch holds q and qb during precharge} 1400 -260 0 0 0.2 0.2 {}
