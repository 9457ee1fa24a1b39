v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -300 0 0 {name=p1 lab=dq}
C {ipin.sym} -700 -260 0 0 {name=p2 lab=vref}
C {ipin.sym} -700 -220 0 0 {name=p3 lab=cal_en}
C {opin.sym} -700 -180 0 0 {name=p4 lab=outp}
C {opin.sym} -700 -140 0 0 {name=p5 lab=outn}
C {iopin.sym} -700 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -700 -60 0 0 {name=p7 lab=vss}
T {Loads} -40 -420 0 0 0.2 0.2 {}
C {res_ideal.sym} 0 -360 0 0 {name=R1 value=240}
C {lab_pin.sym} 0 -390 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -330 0 0 {name=l2 lab=outn}
C {res_ideal.sym} 240 -360 0 0 {name=R2 value=240}
C {lab_pin.sym} 240 -390 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 240 -330 0 0 {name=l4 lab=outp}
T {240 ohm: 0.18 V drop, 0.52 V common mode at typical} 280 -380 0 0 0.2 0.2 {}
T {Input pair} -40 -280 0 0 0.2 0.2 {}
C {nfet7.sym} -20 -220 0 0 {name=N1 model=nmos_slvt nfin=110}
C {lab_pin.sym} 0 -250 0 0 {name=l5 lab=outn}
C {lab_pin.sym} -40 -220 0 0 {name=l6 lab=dq}
C {lab_pin.sym} 0 -190 0 0 {name=l7 lab=source_dq}
C {lab_pin.sym} 0 -220 0 0 {name=l8 lab=vss}
C {nfet7.sym} 260 -220 0 0 {name=N2 model=nmos_slvt nfin=110}
C {lab_pin.sym} 280 -250 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 240 -220 0 0 {name=l10 lab=vref}
C {lab_pin.sym} 280 -190 0 0 {name=l11 lab=source_ref}
C {lab_pin.sym} 280 -220 0 0 {name=l12 lab=vss}
T {110 fins slvt: 39% of its current left at vref - 200 mV at ss} 320 -240 0 0 0.2 0.2 {}
T {Degeneration} -40 -120 0 0 0.2 0.2 {}
C {res_ideal.sym} 120 -60 0 0 {name=R3 value=260}
C {lab_pin.sym} 120 -90 0 0 {name=l13 lab=source_dq}
C {lab_pin.sym} 120 -30 0 0 {name=l14 lab=source_ref}
C {cap_ideal.sym} 180 -60 0 0 {name=C1 value=240f}
C {lab_pin.sym} 180 -90 0 0 {name=l15 lab=source_dq}
C {lab_pin.sym} 180 -30 0 0 {name=l16 lab=source_ref}
T {260 ohm: -0.4 dB at DC. 62 ps zero: 4.9 dB peaking at 8 GHz} 220 -80 0 0 0.2 0.2 {}
T {Tails} -40 20 0 0 0.2 0.2 {}
C {nfet7.sym} -20 80 0 0 {name=N3 model=nmos_slvt nfin=300}
C {lab_pin.sym} 0 50 0 0 {name=l17 lab=source_dq}
C {lab_pin.sym} -40 80 0 0 {name=l18 lab=bias}
C {lab_pin.sym} 0 110 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 0 80 0 0 {name=l20 lab=vss}
C {nfet7.sym} 260 80 0 0 {name=N4 model=nmos_slvt nfin=300}
C {lab_pin.sym} 280 50 0 0 {name=l21 lab=source_ref}
C {lab_pin.sym} 240 80 0 0 {name=l22 lab=bias}
C {lab_pin.sym} 280 110 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 280 80 0 0 {name=l24 lab=vss}
T {300 fins: 0.77 mA each, 0.084 V across at vref - 200 mV at ss} 320 60 0 0 0.2 0.2 {}
T {Bias reference} 960 -40 0 0 0.2 0.2 {}
C {res_ideal.sym} 1000 20 0 0 {name=R4 value=6k}
C {lab_pin.sym} 1000 -10 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1000 50 0 0 {name=l26 lab=bias}
C {nfet7.sym} 980 120 0 0 {name=N5 model=nmos_slvt nfin=30}
C {lab_pin.sym} 1000 90 0 0 {name=l27 lab=bias}
C {lab_pin.sym} 960 120 0 0 {name=l28 lab=bias}
C {lab_pin.sym} 1000 150 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1000 120 0 0 {name=l30 lab=vss}
T {6 kohm into 30 fins: 77 uA, mirrored 1:10. Keeps the low side linear at ss and -40 C} 1040 100 0 0 0.2 0.2 {}
T {Calibration switch} -440 180 0 0 0.2 0.2 {}
C {nfet7.sym} -400 260 0 0 {name=N6 model=nmos_lvt nfin=60}
C {lab_pin.sym} -380 230 0 0 {name=l31 lab=dq}
C {lab_pin.sym} -420 260 0 0 {name=l32 lab=cal_en}
C {lab_pin.sym} -380 290 0 0 {name=l33 lab=vref}
C {lab_pin.sym} -380 260 0 0 {name=l34 lab=vss}
C {pfet7.sym} -200 260 0 0 {name=N7 model=pmos_lvt nfin=60}
C {lab_pin.sym} -180 230 0 0 {name=l35 lab=dq}
C {lab_pin.sym} -220 260 0 0 {name=l36 lab=cal_en_b}
C {lab_pin.sym} -180 290 0 0 {name=l37 lab=vref}
C {lab_pin.sym} -180 260 0 0 {name=l38 lab=vdd}
T {60 + 60 fins: 244 ohm at ss over vref +/- 50 mV} -440 320 0 0 0.2 0.2 {}
C {pfet7.sym} 0 200 0 0 {name=N8 model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 170 0 0 {name=l39 lab=cal_en_b}
C {lab_pin.sym} -20 200 0 0 {name=l40 lab=cal_en}
C {lab_pin.sym} 20 230 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l42 lab=vdd}
C {nfet7.sym} 0 320 0 0 {name=N9 model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 290 0 0 {name=l43 lab=cal_en_b}
C {lab_pin.sym} -20 320 0 0 {name=l44 lab=cal_en}
C {lab_pin.sym} 20 350 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l46 lab=vss}
