v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch    bench current to the NBIAS gate line} 0 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} 700 -300 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} 700 -260 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 700 -220 0 0 {name=p3 lab=IBIAS}
C {devices/ipin.sym} 700 -180 0 0 {name=p4 lab=EN}
C {devices/opin.sym} 700 -140 0 0 {name=p5 lab=NBIAS}
T {diode for the bench 5 uA, long channel so the gate sits near 0.5 V} 0 -330 0 0 0.2 0.2 {}
T {and the tails copy it with little channel-length error} 0 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MDIODE l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l1 lab=NBIAS}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l2 lab=NBIAS}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l4 lab=VSS}
T {250 ohm link: IBIAS and NBIAS are two ports of one node} 0 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RLINK w=2u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l5 lab=IBIAS}
C {devices/lab_pin.sym} 0 30 0 0 {name=l6 lab=NBIAS}
T {EN low shorts the diode, so NBIAS sits at VSS and the bench current} 200 -330 0 0 0.2 0.2 {}
T {returns through the switch instead of lifting the pin to VIN} 200 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l7 lab=ENB}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l8 lab=NBIAS}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l10 lab=VSS}
T {enable inverter} 400 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MINVP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l11 lab=EN}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l12 lab=VIN}
C {devices/lab_pin.sym} 420 0 0 0 {name=l13 lab=VIN}
C {devices/lab_pin.sym} 420 30 0 0 {name=l14 lab=ENB}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MINVN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 100 0 0 {name=l15 lab=EN}
C {devices/lab_pin.sym} 420 70 0 0 {name=l16 lab=ENB}
C {devices/lab_pin.sym} 420 100 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 420 130 0 0 {name=l18 lab=VSS}
