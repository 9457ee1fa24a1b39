v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=trim[5:0]}
C {opin.sym} -400 -220 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vss}
T {First stage 22P/19N: about 0.5 ps a step at tt, P/N set for 50% duty} -40 -150 0 0 0.25 0.25 {}
C {pfet7.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=22}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ck_mid}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {nfet7.sym} 0 120 0 0 {name=N2 model=nmos_lvt nfin=19}
C {lab_pin.sym} 20 90 0 1 {name=l5 lab=ck_mid}
C {lab_pin.sym} -20 120 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 150 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=vss}
T {Second stage 14P/18N: about 85 fins of slicer, retime and dummy clock gates at a fan-out near 3, so the slice clock rises in 21 ps and falls in 15 ps at ss and mid-scale trim, against 40 and 30 ps with 4P/4N. The extra N fins centre the slicer clock duty behind the interpolator} 360 -150 0 0 0.25 0.25 {}
C {pfet7.sym} 400 0 0 0 {name=N3 model=pmos_lvt nfin=14}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=out}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=ck_mid}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vdd}
C {nfet7.sym} 400 120 0 0 {name=N4 model=nmos_lvt nfin=18}
C {lab_pin.sym} 420 90 0 1 {name=l13 lab=out}
C {lab_pin.sym} 380 120 0 0 {name=l14 lab=ck_mid}
C {lab_pin.sym} 420 150 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 120 0 1 {name=l16 lab=vss}
T {Trim inverters for the PMOS halves of the switches} 760 -150 0 0 0.25 0.25 {}
T {Each inverter has its switch's fins. A 1-fin inverter let the clock edge pull the PMOS gate through the switch's overlap, so bit 5 added 1.1 ps more than bits 0 to 4 at ss -40 C} 760 -110 0 0 0.2 0.2 {}
C {pfet7.sym} 800 0 0 0 {name=N5 model=pmos_lvt nfin=1}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=trim0_inv}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=trim[0]}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=vdd}
C {nfet7.sym} 800 120 0 0 {name=N6 model=nmos_lvt nfin=1}
C {lab_pin.sym} 820 90 0 1 {name=l21 lab=trim0_inv}
C {lab_pin.sym} 780 120 0 0 {name=l22 lab=trim[0]}
C {lab_pin.sym} 820 150 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 820 120 0 1 {name=l24 lab=vss}
C {pfet7.sym} 1000 0 0 0 {name=N7 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1020 -30 0 1 {name=l25 lab=trim1_inv}
C {lab_pin.sym} 980 0 0 0 {name=l26 lab=trim[1]}
C {lab_pin.sym} 1020 30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=l28 lab=vdd}
C {nfet7.sym} 1000 120 0 0 {name=N8 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1020 90 0 1 {name=l29 lab=trim1_inv}
C {lab_pin.sym} 980 120 0 0 {name=l30 lab=trim[1]}
C {lab_pin.sym} 1020 150 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1020 120 0 1 {name=l32 lab=vss}
C {pfet7.sym} 1200 0 0 0 {name=N9 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1220 -30 0 1 {name=l33 lab=trim2_inv}
C {lab_pin.sym} 1180 0 0 0 {name=l34 lab=trim[2]}
C {lab_pin.sym} 1220 30 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l36 lab=vdd}
C {nfet7.sym} 1200 120 0 0 {name=N10 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1220 90 0 1 {name=l37 lab=trim2_inv}
C {lab_pin.sym} 1180 120 0 0 {name=l38 lab=trim[2]}
C {lab_pin.sym} 1220 150 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1220 120 0 1 {name=l40 lab=vss}
C {pfet7.sym} 1400 0 0 0 {name=N11 model=pmos_lvt nfin=8}
C {lab_pin.sym} 1420 -30 0 1 {name=l41 lab=trim3_inv}
C {lab_pin.sym} 1380 0 0 0 {name=l42 lab=trim[3]}
C {lab_pin.sym} 1420 30 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1420 0 0 1 {name=l44 lab=vdd}
C {nfet7.sym} 1400 120 0 0 {name=N12 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1420 90 0 1 {name=l45 lab=trim3_inv}
C {lab_pin.sym} 1380 120 0 0 {name=l46 lab=trim[3]}
C {lab_pin.sym} 1420 150 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1420 120 0 1 {name=l48 lab=vss}
C {pfet7.sym} 1600 0 0 0 {name=N13 model=pmos_lvt nfin=16}
C {lab_pin.sym} 1620 -30 0 1 {name=l49 lab=trim4_inv}
C {lab_pin.sym} 1580 0 0 0 {name=l50 lab=trim[4]}
C {lab_pin.sym} 1620 30 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l52 lab=vdd}
C {nfet7.sym} 1600 120 0 0 {name=N14 model=nmos_lvt nfin=16}
C {lab_pin.sym} 1620 90 0 1 {name=l53 lab=trim4_inv}
C {lab_pin.sym} 1580 120 0 0 {name=l54 lab=trim[4]}
C {lab_pin.sym} 1620 150 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1620 120 0 1 {name=l56 lab=vss}
C {pfet7.sym} 1800 0 0 0 {name=N15 model=pmos_lvt nfin=32}
C {lab_pin.sym} 1820 -30 0 1 {name=l57 lab=trim5_inv}
C {lab_pin.sym} 1780 0 0 0 {name=l58 lab=trim[5]}
C {lab_pin.sym} 1820 30 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1820 0 0 1 {name=l60 lab=vdd}
C {nfet7.sym} 1800 120 0 0 {name=N16 model=nmos_lvt nfin=32}
C {lab_pin.sym} 1820 90 0 1 {name=l61 lab=trim5_inv}
C {lab_pin.sym} 1780 120 0 0 {name=l62 lab=trim[5]}
C {lab_pin.sym} 1820 150 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1820 120 0 1 {name=l64 lab=vss}
T {Binary loads through transmission gates. Full gates load the rising and the falling edge alike, which holds the duty cycle. Switch fins are binary so that switch parasitics are binary too} -40 300 0 0 0.25 0.25 {}
T {Each capacitor is 0.9 fF times 2^k less the 0.15 fF wire estimate of its own net, which keeps the 31 to 32 step positive, also with doubled wire loads. The strong second stage passes less of the slow ck_mid edge, so the units grew from 0.65 fF to keep 0.7 ps above 6 ps plus half the largest interpolator step on each side at ff} -40 340 0 0 0.25 0.25 {}
T {trim[0]: 0.75 fF, 1 fin} -40 380 0 0 0.2 0.2 {}
C {nfet7.sym} 0 450 0 0 {name=N17 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 420 0 1 {name=l65 lab=ck_mid}
C {lab_pin.sym} -20 450 0 0 {name=l66 lab=trim[0]}
C {lab_pin.sym} 20 480 0 1 {name=l67 lab=load0}
C {lab_pin.sym} 20 450 0 1 {name=l68 lab=vss}
C {pfet7.sym} 140 450 0 0 {name=N18 model=pmos_lvt nfin=1}
C {lab_pin.sym} 160 420 0 1 {name=l69 lab=ck_mid}
C {lab_pin.sym} 120 450 0 0 {name=l70 lab=trim0_inv}
C {lab_pin.sym} 160 480 0 1 {name=l71 lab=load0}
C {lab_pin.sym} 160 450 0 1 {name=l72 lab=vdd}
C {cap_ideal.sym} 60 600 0 0 {name=C1 value=0.75f}
C {lab_pin.sym} 60 570 0 1 {name=l73 lab=load0}
C {lab_pin.sym} 60 630 0 1 {name=l74 lab=vss}
T {trim[1]: 1.65 fF, 2 fin} 320 380 0 0 0.2 0.2 {}
C {nfet7.sym} 360 450 0 0 {name=N19 model=nmos_lvt nfin=2}
C {lab_pin.sym} 380 420 0 1 {name=l75 lab=ck_mid}
C {lab_pin.sym} 340 450 0 0 {name=l76 lab=trim[1]}
C {lab_pin.sym} 380 480 0 1 {name=l77 lab=load1}
C {lab_pin.sym} 380 450 0 1 {name=l78 lab=vss}
C {pfet7.sym} 500 450 0 0 {name=N20 model=pmos_lvt nfin=2}
C {lab_pin.sym} 520 420 0 1 {name=l79 lab=ck_mid}
C {lab_pin.sym} 480 450 0 0 {name=l80 lab=trim1_inv}
C {lab_pin.sym} 520 480 0 1 {name=l81 lab=load1}
C {lab_pin.sym} 520 450 0 1 {name=l82 lab=vdd}
C {cap_ideal.sym} 420 600 0 0 {name=C2 value=1.65f}
C {lab_pin.sym} 420 570 0 1 {name=l83 lab=load1}
C {lab_pin.sym} 420 630 0 1 {name=l84 lab=vss}
T {trim[2]: 3.45 fF, 4 fin} 680 380 0 0 0.2 0.2 {}
C {nfet7.sym} 720 450 0 0 {name=N21 model=nmos_lvt nfin=4}
C {lab_pin.sym} 740 420 0 1 {name=l85 lab=ck_mid}
C {lab_pin.sym} 700 450 0 0 {name=l86 lab=trim[2]}
C {lab_pin.sym} 740 480 0 1 {name=l87 lab=load2}
C {lab_pin.sym} 740 450 0 1 {name=l88 lab=vss}
C {pfet7.sym} 860 450 0 0 {name=N22 model=pmos_lvt nfin=4}
C {lab_pin.sym} 880 420 0 1 {name=l89 lab=ck_mid}
C {lab_pin.sym} 840 450 0 0 {name=l90 lab=trim2_inv}
C {lab_pin.sym} 880 480 0 1 {name=l91 lab=load2}
C {lab_pin.sym} 880 450 0 1 {name=l92 lab=vdd}
C {cap_ideal.sym} 780 600 0 0 {name=C3 value=3.45f}
C {lab_pin.sym} 780 570 0 1 {name=l93 lab=load2}
C {lab_pin.sym} 780 630 0 1 {name=l94 lab=vss}
T {trim[3]: 7.05 fF, 8 fin} 1040 380 0 0 0.2 0.2 {}
C {nfet7.sym} 1080 450 0 0 {name=N23 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1100 420 0 1 {name=l95 lab=ck_mid}
C {lab_pin.sym} 1060 450 0 0 {name=l96 lab=trim[3]}
C {lab_pin.sym} 1100 480 0 1 {name=l97 lab=load3}
C {lab_pin.sym} 1100 450 0 1 {name=l98 lab=vss}
C {pfet7.sym} 1220 450 0 0 {name=N24 model=pmos_lvt nfin=8}
C {lab_pin.sym} 1240 420 0 1 {name=l99 lab=ck_mid}
C {lab_pin.sym} 1200 450 0 0 {name=l100 lab=trim3_inv}
C {lab_pin.sym} 1240 480 0 1 {name=l101 lab=load3}
C {lab_pin.sym} 1240 450 0 1 {name=l102 lab=vdd}
C {cap_ideal.sym} 1140 600 0 0 {name=C4 value=7.05f}
C {lab_pin.sym} 1140 570 0 1 {name=l103 lab=load3}
C {lab_pin.sym} 1140 630 0 1 {name=l104 lab=vss}
T {trim[4]: 14.25 fF, 16 fin} 1400 380 0 0 0.2 0.2 {}
C {nfet7.sym} 1440 450 0 0 {name=N25 model=nmos_lvt nfin=16}
C {lab_pin.sym} 1460 420 0 1 {name=l105 lab=ck_mid}
C {lab_pin.sym} 1420 450 0 0 {name=l106 lab=trim[4]}
C {lab_pin.sym} 1460 480 0 1 {name=l107 lab=load4}
C {lab_pin.sym} 1460 450 0 1 {name=l108 lab=vss}
C {pfet7.sym} 1580 450 0 0 {name=N26 model=pmos_lvt nfin=16}
C {lab_pin.sym} 1600 420 0 1 {name=l109 lab=ck_mid}
C {lab_pin.sym} 1560 450 0 0 {name=l110 lab=trim4_inv}
C {lab_pin.sym} 1600 480 0 1 {name=l111 lab=load4}
C {lab_pin.sym} 1600 450 0 1 {name=l112 lab=vdd}
C {cap_ideal.sym} 1500 600 0 0 {name=C5 value=14.25f}
C {lab_pin.sym} 1500 570 0 1 {name=l113 lab=load4}
C {lab_pin.sym} 1500 630 0 1 {name=l114 lab=vss}
T {trim[5]: 28.65 fF, 32 fin} 1760 380 0 0 0.2 0.2 {}
C {nfet7.sym} 1800 450 0 0 {name=N27 model=nmos_lvt nfin=32}
C {lab_pin.sym} 1820 420 0 1 {name=l115 lab=ck_mid}
C {lab_pin.sym} 1780 450 0 0 {name=l116 lab=trim[5]}
C {lab_pin.sym} 1820 480 0 1 {name=l117 lab=load5}
C {lab_pin.sym} 1820 450 0 1 {name=l118 lab=vss}
C {pfet7.sym} 1940 450 0 0 {name=N28 model=pmos_lvt nfin=32}
C {lab_pin.sym} 1960 420 0 1 {name=l119 lab=ck_mid}
C {lab_pin.sym} 1920 450 0 0 {name=l120 lab=trim5_inv}
C {lab_pin.sym} 1960 480 0 1 {name=l121 lab=load5}
C {lab_pin.sym} 1960 450 0 1 {name=l122 lab=vdd}
C {cap_ideal.sym} 1860 600 0 0 {name=C6 value=28.65f}
C {lab_pin.sym} 1860 570 0 1 {name=l123 lab=load5}
C {lab_pin.sym} 1860 630 0 1 {name=l124 lab=vss}
