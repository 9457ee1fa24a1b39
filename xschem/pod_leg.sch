v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gates come from the group pre-driver} -240 -420 0 0 0.2 0.2 {}
T {(one gate pair per binary group of legs)} -240 -400 0 0 0.2 0.2 {}
T {92 fins: 82 ohm, a fifth of the leg.} 150 -340 0 0 0.2 0.2 {}
T {The PMOS spreads more over corners,} 150 -320 0 0 0.2 0.2 {}
T {so a smaller share keeps one code} 150 -300 0 0 0.2 0.2 {}
T {for pull-up and pull-down} 150 -280 0 0 0.2 0.2 {}
T {44 fins: 135 ohm, a third of the leg} 150 300 0 0 0.2 0.2 {}
T {325 ohm: pull-up leg 407 ohm at tt} 150 -130 0 0 0.2 0.2 {}
T {272 ohm: pull-down leg 407 ohm at tt} 150 110 0 0 0.2 0.2 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=pu_b}
C {ipin.sym} -400 -140 0 0 {name=p2 lab=pd}
C {iopin.sym} -400 -80 0 0 {name=p3 lab=dq}
C {iopin.sym} -400 -20 0 0 {name=p4 lab=vddq}
C {iopin.sym} -400 40 0 0 {name=p5 lab=vss}
C {pfet7.sym} 100 -260 0 0 {name=N1 model=pmos_lvt nfin=92}
C {lab_pin.sym} 120 -290 2 0 {name=l1 lab=vddq}
C {lab_pin.sym} 80 -260 0 0 {name=l2 lab=pu_b}
C {lab_pin.sym} 120 -230 2 0 {name=l3 lab=pull_up}
C {lab_pin.sym} 120 -260 2 0 {name=l4 lab=vddq}
C {nfet7.sym} 100 260 0 0 {name=N2 model=nmos_lvt nfin=44}
C {lab_pin.sym} 120 230 2 0 {name=l5 lab=pull_down}
C {lab_pin.sym} 80 260 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 120 290 2 0 {name=l7 lab=vss}
C {lab_pin.sym} 120 260 2 0 {name=l8 lab=vss}
C {res_ideal.sym} 120 -120 0 0 {name=R1 value=325}
C {lab_pin.sym} 120 -150 2 0 {name=l9 lab=pull_up}
C {lab_pin.sym} 120 -90 2 0 {name=l10 lab=dq}
C {res_ideal.sym} 120 120 0 0 {name=R2 value=272}
C {lab_pin.sym} 120 90 2 0 {name=l11 lab=dq}
C {lab_pin.sym} 120 150 2 0 {name=l12 lab=pull_down}
