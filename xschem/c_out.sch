v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {c_out.sch    200 pF output capacitor} 0 -220 0 0 0.4 0.4 {}
T {37 MIM units of 60 x 60 um, 5.41 pF each, inside the 8 pF unit limit} 0 -170 0 0 0.25 0.25 {}
C {devices/iopin.sym} 300 -100 0 0 {name=p1 lab=VOUT}
C {devices/iopin.sym} 300 -60 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C[36:0] model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=VOUT}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=VSS}
