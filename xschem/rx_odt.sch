v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=dq}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=odt_en}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=vddq}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=vss}
T {Enable inverter on vddq} -240 -260 0 0 0.2 0.2 {}
C {pfet7.sym} -200 -140 0 0 {name=N1 model=pmos_lvt nfin=2}
C {lab_pin.sym} -180 -170 0 0 {name=l1 lab=switch_gate}
C {lab_pin.sym} -220 -140 0 0 {name=l2 lab=odt_en}
C {lab_pin.sym} -180 -110 0 0 {name=l3 lab=vddq}
C {lab_pin.sym} -180 -140 0 0 {name=l4 lab=vddq}
C {nfet7.sym} -200 0 0 0 {name=N2 model=nmos_lvt nfin=2}
C {lab_pin.sym} -180 -30 0 0 {name=l5 lab=switch_gate}
C {lab_pin.sym} -220 0 0 0 {name=l6 lab=odt_en}
C {lab_pin.sym} -180 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -180 0 0 0 {name=l8 lab=vss}
T {2 fins: static enable into 60 fF of gate} -240 60 0 0 0.2 0.2 {}
C {pfet7.sym} 100 -140 0 0 {name=N3 model=pmos_lvt nfin=1000}
C {lab_pin.sym} 120 -170 0 0 {name=l9 lab=switch_drain}
C {lab_pin.sym} 80 -140 0 0 {name=l10 lab=switch_gate}
C {lab_pin.sym} 120 -110 0 0 {name=l11 lab=vddq}
C {lab_pin.sym} 120 -140 0 0 {name=l12 lab=vddq}
T {1000 fins: 7 ohm on, 11 ohm at ss} 140 -200 0 0 0.2 0.2 {}
C {res_ideal.sym} 120 -40 0 0 {name=R1 value=33}
C {lab_pin.sym} 120 -70 0 0 {name=l13 lab=switch_drain}
C {lab_pin.sym} 120 -10 0 0 {name=l14 lab=dq}
T {33 ohm: 40 ohm with the switch at typical} 140 -50 0 0 0.2 0.2 {}
