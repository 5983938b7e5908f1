v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {power_array.sch    thermometer PMOS pass array} 0 -520 0 0 0.4 0.4 {}
T {A set bit turns its unit on. HOLD high turns every unit off within a gate delay.} 0 -470 0 0 0.25 0.25 {}
C {devices/iopin.sym} 900 -400 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} 900 -360 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 900 -320 0 0 {name=p3 lab=VOUT}
C {devices/ipin.sym} 900 -280 0 0 {name=p6 lab=HOLD}
C {devices/ipin.sym} 900 -240 0 0 {name=p4 lab=COARSE[15:0]}
C {devices/ipin.sym} 900 -200 0 0 {name=p5 lab=FINE[63:0]}
T {fine drivers, NAND of the bit and HOLDB} 0 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MFDP[63:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l1 lab=FINE[63:0]}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l2 lab=VIN}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l3 lab=VIN}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l4 lab=FGATE[63:0]}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -300 0 0 {name=MFDH[63:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -120 -300 0 0 {name=l31 lab=HOLDB}
C {devices/lab_pin.sym} -80 -330 0 0 {name=l32 lab=VIN}
C {devices/lab_pin.sym} -80 -300 0 0 {name=l33 lab=VIN}
C {devices/lab_pin.sym} -80 -270 0 0 {name=l34 lab=FGATE[63:0]}
T {stacked pair at twice the single width} -100 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MFDN[63:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l5 lab=FINE[63:0]}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l6 lab=FGATE[63:0]}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l8 lab=FSTACK[63:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -130 0 0 {name=MFDS[63:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -130 0 0 {name=l35 lab=HOLDB}
C {devices/lab_pin.sym} 20 -160 0 0 {name=l36 lab=FSTACK[63:0]}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l38 lab=VSS}
T {fine units, each its own instance for its own mismatch draw} 200 -400 0 0 0.2 0.2 {}
T {w 0.15u l 0.18u: 3.3 uA at ss, 0.9 V, 125 C and 0.1 V dropout,} 200 -380 0 0 0.2 0.2 {}
T {4.4 uA at -40 C, so 1088 units reach 3.3 mA at both ends} 200 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -250 0 0 {name=MFINE[63:0] l=0.18u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l9 lab=FGATE[63:0]}
C {devices/lab_pin.sym} 220 -280 0 0 {name=l10 lab=VIN}
C {devices/lab_pin.sym} 220 -250 0 0 {name=l11 lab=VIN}
C {devices/lab_pin.sym} 220 -220 0 0 {name=l12 lab=VOUT}
T {coarse drivers, 64 unit gates each, NAND of the bit and HOLDB} 0 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MCDP[15:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l13 lab=COARSE[15:0]}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l14 lab=VIN}
C {devices/lab_pin.sym} 20 0 0 0 {name=l15 lab=VIN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l16 lab=CGATE[15:0]}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 0 0 0 {name=MCDH[15:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -120 0 0 0 {name=l39 lab=HOLDB}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l40 lab=VIN}
C {devices/lab_pin.sym} -80 0 0 0 {name=l41 lab=VIN}
C {devices/lab_pin.sym} -80 30 0 0 {name=l42 lab=CGATE[15:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MCDN[15:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 100 0 0 {name=l17 lab=COARSE[15:0]}
C {devices/lab_pin.sym} 20 70 0 0 {name=l18 lab=CGATE[15:0]}
C {devices/lab_pin.sym} 20 100 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 130 0 0 {name=l20 lab=CSTACK[15:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 170 0 0 {name=MCDS[15:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 170 0 0 {name=l43 lab=HOLDB}
C {devices/lab_pin.sym} 20 140 0 0 {name=l44 lab=CSTACK[15:0]}
C {devices/lab_pin.sym} 20 170 0 0 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 0 {name=l46 lab=VSS}
T {HOLD inverter: 112 um of driver gates on HOLDB, about 0.2 ns} 400 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MHP l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 300 0 0 {name=l47 lab=HOLD}
C {devices/lab_pin.sym} 420 270 0 0 {name=l48 lab=VIN}
C {devices/lab_pin.sym} 420 300 0 0 {name=l49 lab=VIN}
C {devices/lab_pin.sym} 420 330 0 0 {name=l50 lab=HOLDB}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MHN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 400 0 0 {name=l51 lab=HOLD}
C {devices/lab_pin.sym} 420 370 0 0 {name=l52 lab=HOLDB}
C {devices/lab_pin.sym} 420 400 0 0 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 420 430 0 0 {name=l54 lab=VSS}
T {coarse units: exactly 64 fine units in parallel, so coarse and fine exchange exactly} 200 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 50 0 0 {name=MCOARSE[15:0] l=0.18u w=0.15u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 50 0 0 {name=l21 lab=CGATE[15:0]}
C {devices/lab_pin.sym} 220 20 0 0 {name=l22 lab=VIN}
C {devices/lab_pin.sym} 220 50 0 0 {name=l23 lab=VIN}
C {devices/lab_pin.sym} 220 80 0 0 {name=l24 lab=VOUT}
