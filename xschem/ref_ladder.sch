v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ref_ladder.sch    rppd reference ladder, four taps} 0 -420 0 0 0.4 0.4 {}
T {25 equal units of 8 kohm: 5 uA from VREF, 40 mV a unit} 0 -360 0 0 0.25 0.25 {}
T {w 1u keeps the unit well above rppd's minimum width for matching} 0 -330 0 0 0.25 0.25 {}
C {devices/iopin.sym} 800 -300 0 0 {name=p1 lab=VREF}
C {devices/iopin.sym} 800 -260 0 0 {name=p2 lab=VH}
C {devices/iopin.sym} 800 -220 0 0 {name=p3 lab=VT}
C {devices/iopin.sym} 800 -180 0 0 {name=p4 lab=VL}
C {devices/iopin.sym} 800 -140 0 0 {name=p5 lab=VL1}
C {devices/iopin.sym} 800 -100 0 0 {name=p6 lab=VSS}
T {top four units, VREF to VH} 0 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -150 0 0 {name=RTOP[3:0] w=1u l=30.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -180 0 0 {name=l1 lab=VREF,NTOP[2:0]}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l2 lab=NTOP[2:0],VH}
T {one unit a tap} 200 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -150 0 0 {name=RTAP[2:0] w=1u l=30.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -180 0 0 {name=l3 lab=VH,VT,VL}
C {devices/lab_pin.sym} 200 -120 0 0 {name=l4 lab=VT,VL,VL1}
T {bottom 18 units, VL1 to VSS} 400 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -150 0 0 {name=RBOT[17:0] w=1u l=30.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -180 0 0 {name=l5 lab=VL1,NBOT[16:0]}
C {devices/lab_pin.sym} 400 -120 0 0 {name=l6 lab=NBOT[16:0],VSS}
T {VT carries the StrongARM kickback: 5 pF holds it under 1 mV} 0 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=CVT model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 70 0 0 {name=l7 lab=VT}
C {devices/lab_pin.sym} 0 130 0 0 {name=l8 lab=VSS}
T {1 pF on each zone tap} 200 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 100 0 0 {name=CTAP[2:0] model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 70 0 0 {name=l9 lab=VH,VL,VL1}
C {devices/lab_pin.sym} 200 130 0 0 {name=l10 lab=VSS}
