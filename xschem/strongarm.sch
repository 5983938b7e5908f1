v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm.sch    StrongARM comparator with 5-bit offset trim} -600 -1000 0 0 0.4 0.4 {}
C {devices/iopin.sym} -900 -600 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -900 -560 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -900 -520 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -900 -480 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -900 -440 0 0 {name=p5 lab=CAL}
C {devices/ipin.sym} -900 -400 0 0 {name=p6 lab=CLK}
C {devices/ipin.sym} -900 -360 0 0 {name=p7 lab=TRIM[4:0]}
C {devices/opin.sym} -900 -320 0 0 {name=p8 lab=OUT}
T {Input isolation and calibration short} -600 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -150 0 0 {name=MISO l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 -180 0 0 {name=l1 lab=INP}
C {devices/lab_pin.sym} -580 -120 0 0 {name=l2 lab=INPI}
C {devices/lab_pin.sym} -620 -150 0 0 {name=l3 lab=CAL}
C {devices/lab_pin.sym} -580 -150 0 0 {name=l4 lab=VIN}
T {series switch, PMOS only so that its gate at VIN keeps it off for any INP up to VIN} -540 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -30 0 0 {name=MISON l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 -60 0 0 {name=l5 lab=INN}
C {devices/lab_pin.sym} -580 0 0 0 {name=l6 lab=INNI}
C {devices/lab_pin.sym} -620 -30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -580 -30 0 0 {name=l8 lab=VIN}
T {always on, same size as MISO so both inputs see the same RC} -540 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 90 0 0 {name=MSHORT l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 60 0 0 {name=l9 lab=INN}
C {devices/lab_pin.sym} -580 120 0 0 {name=l10 lab=INPI}
C {devices/lab_pin.sym} -620 90 0 0 {name=l11 lab=CALB}
C {devices/lab_pin.sym} -580 90 0 0 {name=l12 lab=VIN}
T {calibration shunt to the INN pin, same size as MISON so both gates see the same RC to VT} -540 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 210 0 0 {name=MCALP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 180 0 0 {name=l13 lab=VIN}
C {devices/lab_pin.sym} -580 240 0 0 {name=l14 lab=CALB}
C {devices/lab_pin.sym} -620 210 0 0 {name=l15 lab=CAL}
C {devices/lab_pin.sym} -580 210 0 0 {name=l16 lab=VIN}
T {minimum inverter, CAL changes once per start-up} -540 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 330 0 0 {name=MCALN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 300 0 0 {name=l17 lab=CALB}
C {devices/lab_pin.sym} -580 360 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} -620 330 0 0 {name=l19 lab=CAL}
C {devices/lab_pin.sym} -580 330 0 0 {name=l20 lab=VSS}
T {minimum inverter} -540 310 0 0 0.2 0.2 {}
T {StrongARM core} 400 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=MTAIL l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l21 lab=TAIL}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l23 lab=CLK}
C {devices/lab_pin.sym} 420 -150 0 0 {name=l24 lab=VSS}
T {tail switch, W 4 um holds the pair near moderate inversion, so the trim step varies least over the corners} 460 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -30 0 0 {name=MINP l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l25 lab=DP}
C {devices/lab_pin.sym} 420 0 0 0 {name=l26 lab=TAIL}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l27 lab=INPI}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l28 lab=VSS}
T {input pair, L 0.5 um lowers the threshold for 0.9 V and helps matching, W 1.5 um keeps the kickback on VT under 1 mV} 460 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 90 0 0 {name=MINN l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 60 0 0 {name=l29 lab=DN}
C {devices/lab_pin.sym} 420 120 0 0 {name=l30 lab=TAIL}
C {devices/lab_pin.sym} 380 90 0 0 {name=l31 lab=INNI}
C {devices/lab_pin.sym} 420 90 0 0 {name=l32 lab=VSS}
T {input pair, as MINP} 460 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 210 0 0 {name=MLNP l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 180 0 0 {name=l33 lab=XP}
C {devices/lab_pin.sym} 420 240 0 0 {name=l34 lab=DP}
C {devices/lab_pin.sym} 380 210 0 0 {name=l35 lab=XN}
C {devices/lab_pin.sym} 420 210 0 0 {name=l36 lab=VSS}
T {latch NMOS, channel long enough for the stack at 0.9 V} 460 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 330 0 0 {name=MLNN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 300 0 0 {name=l37 lab=XN}
C {devices/lab_pin.sym} 420 360 0 0 {name=l38 lab=DN}
C {devices/lab_pin.sym} 380 330 0 0 {name=l39 lab=XP}
C {devices/lab_pin.sym} 420 330 0 0 {name=l40 lab=VSS}
T {latch NMOS, as MLNP} 460 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 450 0 0 {name=MLPP l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 420 0 0 {name=l41 lab=VIN}
C {devices/lab_pin.sym} 420 480 0 0 {name=l42 lab=XP}
C {devices/lab_pin.sym} 380 450 0 0 {name=l43 lab=XN}
C {devices/lab_pin.sym} 420 450 0 0 {name=l44 lab=VIN}
T {latch PMOS, channel long enough for the stack at 0.9 V} 460 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 570 0 0 {name=MLPN l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 540 0 0 {name=l45 lab=VIN}
C {devices/lab_pin.sym} 420 600 0 0 {name=l46 lab=XN}
C {devices/lab_pin.sym} 380 570 0 0 {name=l47 lab=XP}
C {devices/lab_pin.sym} 420 570 0 0 {name=l48 lab=VIN}
T {latch PMOS, as MLPP} 460 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 690 0 0 {name=MPXP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 660 0 0 {name=l49 lab=VIN}
C {devices/lab_pin.sym} 420 720 0 0 {name=l50 lab=XP}
C {devices/lab_pin.sym} 380 690 0 0 {name=l51 lab=CLK}
C {devices/lab_pin.sym} 420 690 0 0 {name=l52 lab=VIN}
T {precharge, resets XP well inside half a clock period} 460 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 810 0 0 {name=MPXN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 780 0 0 {name=l53 lab=VIN}
C {devices/lab_pin.sym} 420 840 0 0 {name=l54 lab=XN}
C {devices/lab_pin.sym} 380 810 0 0 {name=l55 lab=CLK}
C {devices/lab_pin.sym} 420 810 0 0 {name=l56 lab=VIN}
T {precharge, as MPXP} 460 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 930 0 0 {name=MPDP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 900 0 0 {name=l57 lab=VIN}
C {devices/lab_pin.sym} 420 960 0 0 {name=l58 lab=DP}
C {devices/lab_pin.sym} 380 930 0 0 {name=l59 lab=CLK}
C {devices/lab_pin.sym} 420 930 0 0 {name=l60 lab=VIN}
T {precharge of the integration node, as MPXP} 460 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1050 0 0 {name=MPDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1020 0 0 {name=l61 lab=VIN}
C {devices/lab_pin.sym} 420 1080 0 0 {name=l62 lab=DN}
C {devices/lab_pin.sym} 380 1050 0 0 {name=l63 lab=CLK}
C {devices/lab_pin.sym} 420 1050 0 0 {name=l64 lab=VIN}
T {precharge, as MPDP} 460 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1170 0 0 {name=CFP model=cap_cmim w=7.5u l=7.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1140 0 0 {name=l65 lab=DP}
C {devices/lab_pin.sym} 400 1200 0 0 {name=l66 lab=VSS}
T {integration cap, about 80 fF, sets a trim step near 3 mV against the unit cap and lowers the noise} 440 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1290 0 0 {name=CFN model=cap_cmim w=7.5u l=7.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1260 0 0 {name=l67 lab=DN}
C {devices/lab_pin.sym} 400 1320 0 0 {name=l68 lab=VSS}
T {integration cap, as CFP} 440 1270 0 0 0.2 0.2 {}
T {Set-reset latch} 1400 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -150 0 0 {name=MSETP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -180 0 0 {name=l69 lab=VIN}
C {devices/lab_pin.sym} 1420 -120 0 0 {name=l70 lab=SP}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l71 lab=XP}
C {devices/lab_pin.sym} 1420 -150 0 0 {name=l72 lab=VIN}
T {inverter, equal load on XP and XN} 1460 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -30 0 0 {name=MSETN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -60 0 0 {name=l73 lab=SP}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 1380 -30 0 0 {name=l75 lab=XP}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l76 lab=VSS}
T {inverter, equal load on XP and XN} 1460 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 90 0 0 {name=MRSTP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 60 0 0 {name=l77 lab=VIN}
C {devices/lab_pin.sym} 1420 120 0 0 {name=l78 lab=SN}
C {devices/lab_pin.sym} 1380 90 0 0 {name=l79 lab=XN}
C {devices/lab_pin.sym} 1420 90 0 0 {name=l80 lab=VIN}
T {inverter, as MSETP} 1460 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 210 0 0 {name=MRSTN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 180 0 0 {name=l81 lab=SN}
C {devices/lab_pin.sym} 1420 240 0 0 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 1380 210 0 0 {name=l83 lab=XN}
C {devices/lab_pin.sym} 1420 210 0 0 {name=l84 lab=VSS}
T {inverter, as MSETN} 1460 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 330 0 0 {name=MQP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l85 lab=VIN}
C {devices/lab_pin.sym} 1420 360 0 0 {name=l86 lab=QS}
C {devices/lab_pin.sym} 1380 330 0 0 {name=l87 lab=SN}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l88 lab=VIN}
T {NOR pull-up, doubled for the series stack at 0.9 V} 1460 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 450 0 0 {name=MQP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 420 0 0 {name=l89 lab=QS}
C {devices/lab_pin.sym} 1420 480 0 0 {name=l90 lab=OUT}
C {devices/lab_pin.sym} 1380 450 0 0 {name=l91 lab=OUTB}
C {devices/lab_pin.sym} 1420 450 0 0 {name=l92 lab=VIN}
T {NOR pull-up, as MQP1} 1460 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 570 0 0 {name=MQN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 540 0 0 {name=l93 lab=OUT}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 1380 570 0 0 {name=l95 lab=SN}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l96 lab=VSS}
T {NOR pull-down, drives OUT and its wire} 1460 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 690 0 0 {name=MQN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 660 0 0 {name=l97 lab=OUT}
C {devices/lab_pin.sym} 1420 720 0 0 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 1380 690 0 0 {name=l99 lab=OUTB}
C {devices/lab_pin.sym} 1420 690 0 0 {name=l100 lab=VSS}
T {NOR pull-down, as MQN1} 1460 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 810 0 0 {name=MQBP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 780 0 0 {name=l101 lab=VIN}
C {devices/lab_pin.sym} 1420 840 0 0 {name=l102 lab=QBS}
C {devices/lab_pin.sym} 1380 810 0 0 {name=l103 lab=SP}
C {devices/lab_pin.sym} 1420 810 0 0 {name=l104 lab=VIN}
T {NOR pull-up, as MQP1} 1460 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 930 0 0 {name=MQBP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 900 0 0 {name=l105 lab=QBS}
C {devices/lab_pin.sym} 1420 960 0 0 {name=l106 lab=OUTB}
C {devices/lab_pin.sym} 1380 930 0 0 {name=l107 lab=OUT}
C {devices/lab_pin.sym} 1420 930 0 0 {name=l108 lab=VIN}
T {NOR pull-up, as MQP1} 1460 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1050 0 0 {name=MQBN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1020 0 0 {name=l109 lab=OUTB}
C {devices/lab_pin.sym} 1420 1080 0 0 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 1380 1050 0 0 {name=l111 lab=SP}
C {devices/lab_pin.sym} 1420 1050 0 0 {name=l112 lab=VSS}
T {NOR pull-down, as MQN1} 1460 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1170 0 0 {name=MQBN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1140 0 0 {name=l113 lab=OUTB}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 1380 1170 0 0 {name=l115 lab=OUT}
C {devices/lab_pin.sym} 1420 1170 0 0 {name=l116 lab=VSS}
T {NOR pull-down, as MQN1} 1460 1150 0 0 0.2 0.2 {}
T {Trim decoder, TRIM[4] set moves the caps to DN} 2400 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -150 0 0 {name=MSGNP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -180 0 0 {name=l117 lab=VIN}
C {devices/lab_pin.sym} 2420 -120 0 0 {name=l118 lab=SGNB}
C {devices/lab_pin.sym} 2380 -150 0 0 {name=l119 lab=TRIM[4]}
C {devices/lab_pin.sym} 2420 -150 0 0 {name=l120 lab=VIN}
T {minimum inverter, static input} 2460 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -30 0 0 {name=MSGNN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -60 0 0 {name=l121 lab=SGNB}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 2380 -30 0 0 {name=l123 lab=TRIM[4]}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l124 lab=VSS}
T {minimum inverter, static input} 2460 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 150 0 0 {name=MTB0P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 120 0 0 {name=l125 lab=VIN}
C {devices/lab_pin.sym} 2420 180 0 0 {name=l126 lab=TB0}
C {devices/lab_pin.sym} 2380 150 0 0 {name=l127 lab=TRIM[0]}
C {devices/lab_pin.sym} 2420 150 0 0 {name=l128 lab=VIN}
T {minimum inverter, static input} 2460 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 270 0 0 {name=MTB0N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 240 0 0 {name=l129 lab=TB0}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l130 lab=VSS}
C {devices/lab_pin.sym} 2380 270 0 0 {name=l131 lab=TRIM[0]}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l132 lab=VSS}
T {minimum inverter, static input} 2460 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 390 0 0 {name=MENP0PA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 360 0 0 {name=l133 lab=VIN}
C {devices/lab_pin.sym} 2420 420 0 0 {name=l134 lab=REP0}
C {devices/lab_pin.sym} 2380 390 0 0 {name=l135 lab=TB0}
C {devices/lab_pin.sym} 2420 390 0 0 {name=l136 lab=VIN}
T {minimum NOR, static input} 2460 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 510 0 0 {name=MENP0PB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 480 0 0 {name=l137 lab=REP0}
C {devices/lab_pin.sym} 2420 540 0 0 {name=l138 lab=ENP0}
C {devices/lab_pin.sym} 2380 510 0 0 {name=l139 lab=TRIM[4]}
C {devices/lab_pin.sym} 2420 510 0 0 {name=l140 lab=VIN}
T {minimum NOR, static input} 2460 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 630 0 0 {name=MENP0NA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l141 lab=ENP0}
C {devices/lab_pin.sym} 2420 660 0 0 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 2380 630 0 0 {name=l143 lab=TB0}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l144 lab=VSS}
T {minimum NOR, static input} 2460 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 750 0 0 {name=MENP0NB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 720 0 0 {name=l145 lab=ENP0}
C {devices/lab_pin.sym} 2420 780 0 0 {name=l146 lab=VSS}
C {devices/lab_pin.sym} 2380 750 0 0 {name=l147 lab=TRIM[4]}
C {devices/lab_pin.sym} 2420 750 0 0 {name=l148 lab=VSS}
T {minimum NOR, static input} 2460 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 870 0 0 {name=MENN0PA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 840 0 0 {name=l149 lab=VIN}
C {devices/lab_pin.sym} 2420 900 0 0 {name=l150 lab=REN0}
C {devices/lab_pin.sym} 2380 870 0 0 {name=l151 lab=TB0}
C {devices/lab_pin.sym} 2420 870 0 0 {name=l152 lab=VIN}
T {minimum NOR, static input} 2460 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 990 0 0 {name=MENN0PB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 960 0 0 {name=l153 lab=REN0}
C {devices/lab_pin.sym} 2420 1020 0 0 {name=l154 lab=ENN0}
C {devices/lab_pin.sym} 2380 990 0 0 {name=l155 lab=SGNB}
C {devices/lab_pin.sym} 2420 990 0 0 {name=l156 lab=VIN}
T {minimum NOR, static input} 2460 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1110 0 0 {name=MENN0NA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1080 0 0 {name=l157 lab=ENN0}
C {devices/lab_pin.sym} 2420 1140 0 0 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 2380 1110 0 0 {name=l159 lab=TB0}
C {devices/lab_pin.sym} 2420 1110 0 0 {name=l160 lab=VSS}
T {minimum NOR, static input} 2460 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1230 0 0 {name=MENN0NB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1200 0 0 {name=l161 lab=ENN0}
C {devices/lab_pin.sym} 2420 1260 0 0 {name=l162 lab=VSS}
C {devices/lab_pin.sym} 2380 1230 0 0 {name=l163 lab=SGNB}
C {devices/lab_pin.sym} 2420 1230 0 0 {name=l164 lab=VSS}
T {minimum NOR, static input} 2460 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 150 0 0 {name=MTB1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 120 0 0 {name=l165 lab=VIN}
C {devices/lab_pin.sym} 3320 180 0 0 {name=l166 lab=TB1}
C {devices/lab_pin.sym} 3280 150 0 0 {name=l167 lab=TRIM[1]}
C {devices/lab_pin.sym} 3320 150 0 0 {name=l168 lab=VIN}
T {minimum inverter, static input} 3360 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 270 0 0 {name=MTB1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 240 0 0 {name=l169 lab=TB1}
C {devices/lab_pin.sym} 3320 300 0 0 {name=l170 lab=VSS}
C {devices/lab_pin.sym} 3280 270 0 0 {name=l171 lab=TRIM[1]}
C {devices/lab_pin.sym} 3320 270 0 0 {name=l172 lab=VSS}
T {minimum inverter, static input} 3360 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 390 0 0 {name=MENP1PA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 360 0 0 {name=l173 lab=VIN}
C {devices/lab_pin.sym} 3320 420 0 0 {name=l174 lab=REP1}
C {devices/lab_pin.sym} 3280 390 0 0 {name=l175 lab=TB1}
C {devices/lab_pin.sym} 3320 390 0 0 {name=l176 lab=VIN}
T {minimum NOR, static input} 3360 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 510 0 0 {name=MENP1PB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 480 0 0 {name=l177 lab=REP1}
C {devices/lab_pin.sym} 3320 540 0 0 {name=l178 lab=ENP1}
C {devices/lab_pin.sym} 3280 510 0 0 {name=l179 lab=TRIM[4]}
C {devices/lab_pin.sym} 3320 510 0 0 {name=l180 lab=VIN}
T {minimum NOR, static input} 3360 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 630 0 0 {name=MENP1NA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 600 0 0 {name=l181 lab=ENP1}
C {devices/lab_pin.sym} 3320 660 0 0 {name=l182 lab=VSS}
C {devices/lab_pin.sym} 3280 630 0 0 {name=l183 lab=TB1}
C {devices/lab_pin.sym} 3320 630 0 0 {name=l184 lab=VSS}
T {minimum NOR, static input} 3360 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 750 0 0 {name=MENP1NB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 720 0 0 {name=l185 lab=ENP1}
C {devices/lab_pin.sym} 3320 780 0 0 {name=l186 lab=VSS}
C {devices/lab_pin.sym} 3280 750 0 0 {name=l187 lab=TRIM[4]}
C {devices/lab_pin.sym} 3320 750 0 0 {name=l188 lab=VSS}
T {minimum NOR, static input} 3360 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 870 0 0 {name=MENN1PA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 840 0 0 {name=l189 lab=VIN}
C {devices/lab_pin.sym} 3320 900 0 0 {name=l190 lab=REN1}
C {devices/lab_pin.sym} 3280 870 0 0 {name=l191 lab=TB1}
C {devices/lab_pin.sym} 3320 870 0 0 {name=l192 lab=VIN}
T {minimum NOR, static input} 3360 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 990 0 0 {name=MENN1PB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 960 0 0 {name=l193 lab=REN1}
C {devices/lab_pin.sym} 3320 1020 0 0 {name=l194 lab=ENN1}
C {devices/lab_pin.sym} 3280 990 0 0 {name=l195 lab=SGNB}
C {devices/lab_pin.sym} 3320 990 0 0 {name=l196 lab=VIN}
T {minimum NOR, static input} 3360 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1110 0 0 {name=MENN1NA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 1080 0 0 {name=l197 lab=ENN1}
C {devices/lab_pin.sym} 3320 1140 0 0 {name=l198 lab=VSS}
C {devices/lab_pin.sym} 3280 1110 0 0 {name=l199 lab=TB1}
C {devices/lab_pin.sym} 3320 1110 0 0 {name=l200 lab=VSS}
T {minimum NOR, static input} 3360 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1230 0 0 {name=MENN1NB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 1200 0 0 {name=l201 lab=ENN1}
C {devices/lab_pin.sym} 3320 1260 0 0 {name=l202 lab=VSS}
C {devices/lab_pin.sym} 3280 1230 0 0 {name=l203 lab=SGNB}
C {devices/lab_pin.sym} 3320 1230 0 0 {name=l204 lab=VSS}
T {minimum NOR, static input} 3360 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 150 0 0 {name=MTB2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 120 0 0 {name=l205 lab=VIN}
C {devices/lab_pin.sym} 4220 180 0 0 {name=l206 lab=TB2}
C {devices/lab_pin.sym} 4180 150 0 0 {name=l207 lab=TRIM[2]}
C {devices/lab_pin.sym} 4220 150 0 0 {name=l208 lab=VIN}
T {minimum inverter, static input} 4260 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 270 0 0 {name=MTB2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 240 0 0 {name=l209 lab=TB2}
C {devices/lab_pin.sym} 4220 300 0 0 {name=l210 lab=VSS}
C {devices/lab_pin.sym} 4180 270 0 0 {name=l211 lab=TRIM[2]}
C {devices/lab_pin.sym} 4220 270 0 0 {name=l212 lab=VSS}
T {minimum inverter, static input} 4260 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 390 0 0 {name=MENP2PA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 360 0 0 {name=l213 lab=VIN}
C {devices/lab_pin.sym} 4220 420 0 0 {name=l214 lab=REP2}
C {devices/lab_pin.sym} 4180 390 0 0 {name=l215 lab=TB2}
C {devices/lab_pin.sym} 4220 390 0 0 {name=l216 lab=VIN}
T {minimum NOR, static input} 4260 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 510 0 0 {name=MENP2PB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 480 0 0 {name=l217 lab=REP2}
C {devices/lab_pin.sym} 4220 540 0 0 {name=l218 lab=ENP2}
C {devices/lab_pin.sym} 4180 510 0 0 {name=l219 lab=TRIM[4]}
C {devices/lab_pin.sym} 4220 510 0 0 {name=l220 lab=VIN}
T {minimum NOR, static input} 4260 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 630 0 0 {name=MENP2NA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 600 0 0 {name=l221 lab=ENP2}
C {devices/lab_pin.sym} 4220 660 0 0 {name=l222 lab=VSS}
C {devices/lab_pin.sym} 4180 630 0 0 {name=l223 lab=TB2}
C {devices/lab_pin.sym} 4220 630 0 0 {name=l224 lab=VSS}
T {minimum NOR, static input} 4260 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 750 0 0 {name=MENP2NB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 720 0 0 {name=l225 lab=ENP2}
C {devices/lab_pin.sym} 4220 780 0 0 {name=l226 lab=VSS}
C {devices/lab_pin.sym} 4180 750 0 0 {name=l227 lab=TRIM[4]}
C {devices/lab_pin.sym} 4220 750 0 0 {name=l228 lab=VSS}
T {minimum NOR, static input} 4260 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 870 0 0 {name=MENN2PA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 840 0 0 {name=l229 lab=VIN}
C {devices/lab_pin.sym} 4220 900 0 0 {name=l230 lab=REN2}
C {devices/lab_pin.sym} 4180 870 0 0 {name=l231 lab=TB2}
C {devices/lab_pin.sym} 4220 870 0 0 {name=l232 lab=VIN}
T {minimum NOR, static input} 4260 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 990 0 0 {name=MENN2PB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 960 0 0 {name=l233 lab=REN2}
C {devices/lab_pin.sym} 4220 1020 0 0 {name=l234 lab=ENN2}
C {devices/lab_pin.sym} 4180 990 0 0 {name=l235 lab=SGNB}
C {devices/lab_pin.sym} 4220 990 0 0 {name=l236 lab=VIN}
T {minimum NOR, static input} 4260 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1110 0 0 {name=MENN2NA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 1080 0 0 {name=l237 lab=ENN2}
C {devices/lab_pin.sym} 4220 1140 0 0 {name=l238 lab=VSS}
C {devices/lab_pin.sym} 4180 1110 0 0 {name=l239 lab=TB2}
C {devices/lab_pin.sym} 4220 1110 0 0 {name=l240 lab=VSS}
T {minimum NOR, static input} 4260 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1230 0 0 {name=MENN2NB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 1200 0 0 {name=l241 lab=ENN2}
C {devices/lab_pin.sym} 4220 1260 0 0 {name=l242 lab=VSS}
C {devices/lab_pin.sym} 4180 1230 0 0 {name=l243 lab=SGNB}
C {devices/lab_pin.sym} 4220 1230 0 0 {name=l244 lab=VSS}
T {minimum NOR, static input} 4260 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 150 0 0 {name=MTB3P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5120 120 0 0 {name=l245 lab=VIN}
C {devices/lab_pin.sym} 5120 180 0 0 {name=l246 lab=TB3}
C {devices/lab_pin.sym} 5080 150 0 0 {name=l247 lab=TRIM[3]}
C {devices/lab_pin.sym} 5120 150 0 0 {name=l248 lab=VIN}
T {minimum inverter, static input} 5160 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 270 0 0 {name=MTB3N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5120 240 0 0 {name=l249 lab=TB3}
C {devices/lab_pin.sym} 5120 300 0 0 {name=l250 lab=VSS}
C {devices/lab_pin.sym} 5080 270 0 0 {name=l251 lab=TRIM[3]}
C {devices/lab_pin.sym} 5120 270 0 0 {name=l252 lab=VSS}
T {minimum inverter, static input} 5160 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 390 0 0 {name=MENP3PA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5120 360 0 0 {name=l253 lab=VIN}
C {devices/lab_pin.sym} 5120 420 0 0 {name=l254 lab=REP3}
C {devices/lab_pin.sym} 5080 390 0 0 {name=l255 lab=TB3}
C {devices/lab_pin.sym} 5120 390 0 0 {name=l256 lab=VIN}
T {minimum NOR, static input} 5160 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 510 0 0 {name=MENP3PB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5120 480 0 0 {name=l257 lab=REP3}
C {devices/lab_pin.sym} 5120 540 0 0 {name=l258 lab=ENP3}
C {devices/lab_pin.sym} 5080 510 0 0 {name=l259 lab=TRIM[4]}
C {devices/lab_pin.sym} 5120 510 0 0 {name=l260 lab=VIN}
T {minimum NOR, static input} 5160 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 630 0 0 {name=MENP3NA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5120 600 0 0 {name=l261 lab=ENP3}
C {devices/lab_pin.sym} 5120 660 0 0 {name=l262 lab=VSS}
C {devices/lab_pin.sym} 5080 630 0 0 {name=l263 lab=TB3}
C {devices/lab_pin.sym} 5120 630 0 0 {name=l264 lab=VSS}
T {minimum NOR, static input} 5160 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 750 0 0 {name=MENP3NB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5120 720 0 0 {name=l265 lab=ENP3}
C {devices/lab_pin.sym} 5120 780 0 0 {name=l266 lab=VSS}
C {devices/lab_pin.sym} 5080 750 0 0 {name=l267 lab=TRIM[4]}
C {devices/lab_pin.sym} 5120 750 0 0 {name=l268 lab=VSS}
T {minimum NOR, static input} 5160 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 870 0 0 {name=MENN3PA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5120 840 0 0 {name=l269 lab=VIN}
C {devices/lab_pin.sym} 5120 900 0 0 {name=l270 lab=REN3}
C {devices/lab_pin.sym} 5080 870 0 0 {name=l271 lab=TB3}
C {devices/lab_pin.sym} 5120 870 0 0 {name=l272 lab=VIN}
T {minimum NOR, static input} 5160 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 990 0 0 {name=MENN3PB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5120 960 0 0 {name=l273 lab=REN3}
C {devices/lab_pin.sym} 5120 1020 0 0 {name=l274 lab=ENN3}
C {devices/lab_pin.sym} 5080 990 0 0 {name=l275 lab=SGNB}
C {devices/lab_pin.sym} 5120 990 0 0 {name=l276 lab=VIN}
T {minimum NOR, static input} 5160 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 1110 0 0 {name=MENN3NA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5120 1080 0 0 {name=l277 lab=ENN3}
C {devices/lab_pin.sym} 5120 1140 0 0 {name=l278 lab=VSS}
C {devices/lab_pin.sym} 5080 1110 0 0 {name=l279 lab=TB3}
C {devices/lab_pin.sym} 5120 1110 0 0 {name=l280 lab=VSS}
T {minimum NOR, static input} 5160 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 1230 0 0 {name=MENN3NB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5120 1200 0 0 {name=l281 lab=ENN3}
C {devices/lab_pin.sym} 5120 1260 0 0 {name=l282 lab=VSS}
C {devices/lab_pin.sym} 5080 1230 0 0 {name=l283 lab=SGNB}
C {devices/lab_pin.sym} 5120 1230 0 0 {name=l284 lab=VSS}
T {minimum NOR, static input} 5160 1210 0 0 0.2 0.2 {}
T {Trim caps, bit k has 2^k unit caps on each side} 2400 2200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2300 0 0 {name=MONP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 2270 0 0 {name=l285 lab=BP0}
C {devices/lab_pin.sym} 2420 2330 0 0 {name=l286 lab=VSS}
C {devices/lab_pin.sym} 2380 2300 0 0 {name=l287 lab=ENP0}
C {devices/lab_pin.sym} 2420 2300 0 0 {name=l288 lab=VSS}
T {grounds the bottom plates, wide enough that its RC is under 0.1 ns} 2460 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2420 0 0 {name=MOFFP0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 2390 0 0 {name=l289 lab=BP0}
C {devices/lab_pin.sym} 2420 2450 0 0 {name=l290 lab=DP}
C {devices/lab_pin.sym} 2380 2420 0 0 {name=l291 lab=ENP0}
C {devices/lab_pin.sym} 2420 2420 0 0 {name=l292 lab=VIN}
T {minimum, holds the plates together while the bit is off} 2460 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 2540 0 0 {name=CP0_0 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 2510 0 0 {name=l293 lab=DP}
C {devices/lab_pin.sym} 2400 2570 0 0 {name=l294 lab=BP0}
T {trim unit, minimum MIM size} 2440 2520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3700 0 0 {name=MONN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 3670 0 0 {name=l295 lab=BN0}
C {devices/lab_pin.sym} 2420 3730 0 0 {name=l296 lab=VSS}
C {devices/lab_pin.sym} 2380 3700 0 0 {name=l297 lab=ENN0}
C {devices/lab_pin.sym} 2420 3700 0 0 {name=l298 lab=VSS}
T {grounds the bottom plates, wide enough that its RC is under 0.1 ns} 2460 3680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 3820 0 0 {name=MOFFN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 3790 0 0 {name=l299 lab=BN0}
C {devices/lab_pin.sym} 2420 3850 0 0 {name=l300 lab=DN}
C {devices/lab_pin.sym} 2380 3820 0 0 {name=l301 lab=ENN0}
C {devices/lab_pin.sym} 2420 3820 0 0 {name=l302 lab=VIN}
T {minimum, holds the plates together while the bit is off} 2460 3800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 3940 0 0 {name=CN0_0 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 3910 0 0 {name=l303 lab=DN}
C {devices/lab_pin.sym} 2400 3970 0 0 {name=l304 lab=BN0}
T {trim unit, minimum MIM size} 2440 3920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 2300 0 0 {name=MONP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 2270 0 0 {name=l305 lab=BP1}
C {devices/lab_pin.sym} 3320 2330 0 0 {name=l306 lab=VSS}
C {devices/lab_pin.sym} 3280 2300 0 0 {name=l307 lab=ENP1}
C {devices/lab_pin.sym} 3320 2300 0 0 {name=l308 lab=VSS}
T {grounds the bottom plates, wide enough that its RC is under 0.1 ns} 3360 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 2420 0 0 {name=MOFFP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 2390 0 0 {name=l309 lab=BP1}
C {devices/lab_pin.sym} 3320 2450 0 0 {name=l310 lab=DP}
C {devices/lab_pin.sym} 3280 2420 0 0 {name=l311 lab=ENP1}
C {devices/lab_pin.sym} 3320 2420 0 0 {name=l312 lab=VIN}
T {minimum, holds the plates together while the bit is off} 3360 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3300 2540 0 0 {name=CP1_0 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 2510 0 0 {name=l313 lab=DP}
C {devices/lab_pin.sym} 3300 2570 0 0 {name=l314 lab=BP1}
T {trim unit, minimum MIM size} 3340 2520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3300 2660 0 0 {name=CP1_1 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 2630 0 0 {name=l315 lab=DP}
C {devices/lab_pin.sym} 3300 2690 0 0 {name=l316 lab=BP1}
T {trim unit, minimum MIM size} 3340 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 3700 0 0 {name=MONN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 3670 0 0 {name=l317 lab=BN1}
C {devices/lab_pin.sym} 3320 3730 0 0 {name=l318 lab=VSS}
C {devices/lab_pin.sym} 3280 3700 0 0 {name=l319 lab=ENN1}
C {devices/lab_pin.sym} 3320 3700 0 0 {name=l320 lab=VSS}
T {grounds the bottom plates, wide enough that its RC is under 0.1 ns} 3360 3680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 3820 0 0 {name=MOFFN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 3790 0 0 {name=l321 lab=BN1}
C {devices/lab_pin.sym} 3320 3850 0 0 {name=l322 lab=DN}
C {devices/lab_pin.sym} 3280 3820 0 0 {name=l323 lab=ENN1}
C {devices/lab_pin.sym} 3320 3820 0 0 {name=l324 lab=VIN}
T {minimum, holds the plates together while the bit is off} 3360 3800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3300 3940 0 0 {name=CN1_0 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 3910 0 0 {name=l325 lab=DN}
C {devices/lab_pin.sym} 3300 3970 0 0 {name=l326 lab=BN1}
T {trim unit, minimum MIM size} 3340 3920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3300 4060 0 0 {name=CN1_1 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 4030 0 0 {name=l327 lab=DN}
C {devices/lab_pin.sym} 3300 4090 0 0 {name=l328 lab=BN1}
T {trim unit, minimum MIM size} 3340 4040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 2300 0 0 {name=MONP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 2270 0 0 {name=l329 lab=BP2}
C {devices/lab_pin.sym} 4220 2330 0 0 {name=l330 lab=VSS}
C {devices/lab_pin.sym} 4180 2300 0 0 {name=l331 lab=ENP2}
C {devices/lab_pin.sym} 4220 2300 0 0 {name=l332 lab=VSS}
T {grounds the bottom plates, wide enough that its RC is under 0.1 ns} 4260 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 2420 0 0 {name=MOFFP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 2390 0 0 {name=l333 lab=BP2}
C {devices/lab_pin.sym} 4220 2450 0 0 {name=l334 lab=DP}
C {devices/lab_pin.sym} 4180 2420 0 0 {name=l335 lab=ENP2}
C {devices/lab_pin.sym} 4220 2420 0 0 {name=l336 lab=VIN}
T {minimum, holds the plates together while the bit is off} 4260 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 2540 0 0 {name=CP2_0 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4200 2510 0 0 {name=l337 lab=DP}
C {devices/lab_pin.sym} 4200 2570 0 0 {name=l338 lab=BP2}
T {trim unit, minimum MIM size} 4240 2520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 2660 0 0 {name=CP2_1 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4200 2630 0 0 {name=l339 lab=DP}
C {devices/lab_pin.sym} 4200 2690 0 0 {name=l340 lab=BP2}
T {trim unit, minimum MIM size} 4240 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 2780 0 0 {name=CP2_2 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4200 2750 0 0 {name=l341 lab=DP}
C {devices/lab_pin.sym} 4200 2810 0 0 {name=l342 lab=BP2}
T {trim unit, minimum MIM size} 4240 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 2900 0 0 {name=CP2_3 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4200 2870 0 0 {name=l343 lab=DP}
C {devices/lab_pin.sym} 4200 2930 0 0 {name=l344 lab=BP2}
T {trim unit, minimum MIM size} 4240 2880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 3700 0 0 {name=MONN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 3670 0 0 {name=l345 lab=BN2}
C {devices/lab_pin.sym} 4220 3730 0 0 {name=l346 lab=VSS}
C {devices/lab_pin.sym} 4180 3700 0 0 {name=l347 lab=ENN2}
C {devices/lab_pin.sym} 4220 3700 0 0 {name=l348 lab=VSS}
T {grounds the bottom plates, wide enough that its RC is under 0.1 ns} 4260 3680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 3820 0 0 {name=MOFFN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 3790 0 0 {name=l349 lab=BN2}
C {devices/lab_pin.sym} 4220 3850 0 0 {name=l350 lab=DN}
C {devices/lab_pin.sym} 4180 3820 0 0 {name=l351 lab=ENN2}
C {devices/lab_pin.sym} 4220 3820 0 0 {name=l352 lab=VIN}
T {minimum, holds the plates together while the bit is off} 4260 3800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 3940 0 0 {name=CN2_0 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4200 3910 0 0 {name=l353 lab=DN}
C {devices/lab_pin.sym} 4200 3970 0 0 {name=l354 lab=BN2}
T {trim unit, minimum MIM size} 4240 3920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 4060 0 0 {name=CN2_1 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4200 4030 0 0 {name=l355 lab=DN}
C {devices/lab_pin.sym} 4200 4090 0 0 {name=l356 lab=BN2}
T {trim unit, minimum MIM size} 4240 4040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 4180 0 0 {name=CN2_2 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4200 4150 0 0 {name=l357 lab=DN}
C {devices/lab_pin.sym} 4200 4210 0 0 {name=l358 lab=BN2}
T {trim unit, minimum MIM size} 4240 4160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 4300 0 0 {name=CN2_3 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4200 4270 0 0 {name=l359 lab=DN}
C {devices/lab_pin.sym} 4200 4330 0 0 {name=l360 lab=BN2}
T {trim unit, minimum MIM size} 4240 4280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 2300 0 0 {name=MONP3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5120 2270 0 0 {name=l361 lab=BP3}
C {devices/lab_pin.sym} 5120 2330 0 0 {name=l362 lab=VSS}
C {devices/lab_pin.sym} 5080 2300 0 0 {name=l363 lab=ENP3}
C {devices/lab_pin.sym} 5120 2300 0 0 {name=l364 lab=VSS}
T {grounds the bottom plates, wide enough that its RC is under 0.1 ns} 5160 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 2420 0 0 {name=MOFFP3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5120 2390 0 0 {name=l365 lab=BP3}
C {devices/lab_pin.sym} 5120 2450 0 0 {name=l366 lab=DP}
C {devices/lab_pin.sym} 5080 2420 0 0 {name=l367 lab=ENP3}
C {devices/lab_pin.sym} 5120 2420 0 0 {name=l368 lab=VIN}
T {minimum, holds the plates together while the bit is off} 5160 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5100 2540 0 0 {name=CP3_0 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 5100 2510 0 0 {name=l369 lab=DP}
C {devices/lab_pin.sym} 5100 2570 0 0 {name=l370 lab=BP3}
T {trim unit, minimum MIM size} 5140 2520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5100 2660 0 0 {name=CP3_1 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 5100 2630 0 0 {name=l371 lab=DP}
C {devices/lab_pin.sym} 5100 2690 0 0 {name=l372 lab=BP3}
T {trim unit, minimum MIM size} 5140 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5100 2780 0 0 {name=CP3_2 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 5100 2750 0 0 {name=l373 lab=DP}
C {devices/lab_pin.sym} 5100 2810 0 0 {name=l374 lab=BP3}
T {trim unit, minimum MIM size} 5140 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5100 2900 0 0 {name=CP3_3 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 5100 2870 0 0 {name=l375 lab=DP}
C {devices/lab_pin.sym} 5100 2930 0 0 {name=l376 lab=BP3}
T {trim unit, minimum MIM size} 5140 2880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5100 3020 0 0 {name=CP3_4 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 5100 2990 0 0 {name=l377 lab=DP}
C {devices/lab_pin.sym} 5100 3050 0 0 {name=l378 lab=BP3}
T {trim unit, minimum MIM size} 5140 3000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5100 3140 0 0 {name=CP3_5 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 5100 3110 0 0 {name=l379 lab=DP}
C {devices/lab_pin.sym} 5100 3170 0 0 {name=l380 lab=BP3}
T {trim unit, minimum MIM size} 5140 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5100 3260 0 0 {name=CP3_6 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 5100 3230 0 0 {name=l381 lab=DP}
C {devices/lab_pin.sym} 5100 3290 0 0 {name=l382 lab=BP3}
T {trim unit, minimum MIM size} 5140 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5100 3380 0 0 {name=CP3_7 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 5100 3350 0 0 {name=l383 lab=DP}
C {devices/lab_pin.sym} 5100 3410 0 0 {name=l384 lab=BP3}
T {trim unit, minimum MIM size} 5140 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 3700 0 0 {name=MONN3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5120 3670 0 0 {name=l385 lab=BN3}
C {devices/lab_pin.sym} 5120 3730 0 0 {name=l386 lab=VSS}
C {devices/lab_pin.sym} 5080 3700 0 0 {name=l387 lab=ENN3}
C {devices/lab_pin.sym} 5120 3700 0 0 {name=l388 lab=VSS}
T {grounds the bottom plates, wide enough that its RC is under 0.1 ns} 5160 3680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 3820 0 0 {name=MOFFN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5120 3790 0 0 {name=l389 lab=BN3}
C {devices/lab_pin.sym} 5120 3850 0 0 {name=l390 lab=DN}
C {devices/lab_pin.sym} 5080 3820 0 0 {name=l391 lab=ENN3}
C {devices/lab_pin.sym} 5120 3820 0 0 {name=l392 lab=VIN}
T {minimum, holds the plates together while the bit is off} 5160 3800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5100 3940 0 0 {name=CN3_0 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 5100 3910 0 0 {name=l393 lab=DN}
C {devices/lab_pin.sym} 5100 3970 0 0 {name=l394 lab=BN3}
T {trim unit, minimum MIM size} 5140 3920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5100 4060 0 0 {name=CN3_1 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 5100 4030 0 0 {name=l395 lab=DN}
C {devices/lab_pin.sym} 5100 4090 0 0 {name=l396 lab=BN3}
T {trim unit, minimum MIM size} 5140 4040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5100 4180 0 0 {name=CN3_2 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 5100 4150 0 0 {name=l397 lab=DN}
C {devices/lab_pin.sym} 5100 4210 0 0 {name=l398 lab=BN3}
T {trim unit, minimum MIM size} 5140 4160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5100 4300 0 0 {name=CN3_3 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 5100 4270 0 0 {name=l399 lab=DN}
C {devices/lab_pin.sym} 5100 4330 0 0 {name=l400 lab=BN3}
T {trim unit, minimum MIM size} 5140 4280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5100 4420 0 0 {name=CN3_4 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 5100 4390 0 0 {name=l401 lab=DN}
C {devices/lab_pin.sym} 5100 4450 0 0 {name=l402 lab=BN3}
T {trim unit, minimum MIM size} 5140 4400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5100 4540 0 0 {name=CN3_5 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 5100 4510 0 0 {name=l403 lab=DN}
C {devices/lab_pin.sym} 5100 4570 0 0 {name=l404 lab=BN3}
T {trim unit, minimum MIM size} 5140 4520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5100 4660 0 0 {name=CN3_6 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 5100 4630 0 0 {name=l405 lab=DN}
C {devices/lab_pin.sym} 5100 4690 0 0 {name=l406 lab=BN3}
T {trim unit, minimum MIM size} 5140 4640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5100 4780 0 0 {name=CN3_7 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 5100 4750 0 0 {name=l407 lab=DN}
C {devices/lab_pin.sym} 5100 4810 0 0 {name=l408 lab=BN3}
T {trim unit, minimum MIM size} 5140 4760 0 0 0.2 0.2 {}
