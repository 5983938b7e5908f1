v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm.sch    StrongARM comparator with 5-bit offset trim} -600 -900 0 0 0.4 0.4 {}
T {Evaluates while CLK is high, OUT high when INP is above INN plus the trim} -600 -840 0 0 0.25 0.25 {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -600 -560 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -520 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -600 -480 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -600 -440 0 0 {name=p5 lab=CAL}
C {devices/ipin.sym} -600 -400 0 0 {name=p6 lab=CLK}
C {devices/ipin.sym} -600 -360 0 0 {name=p7 lab=TRIM[4:0]}
C {devices/opin.sym} -600 -320 0 0 {name=p8 lab=OUT}
T {Input isolation and calibration short} -400 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -600 0 0 {name=MISO l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -630 0 0 {name=l1 lab=INP}
C {devices/lab_pin.sym} -380 -570 0 0 {name=l2 lab=INPI}
C {devices/lab_pin.sym} -420 -600 0 0 {name=l3 lab=CAL}
C {devices/lab_pin.sym} -380 -600 0 0 {name=l4 lab=VIN}
T {PMOS only, off with gate at VIN for any INP below VIN} -340 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -600 0 0 {name=MISON l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -630 0 0 {name=l5 lab=INN}
C {devices/lab_pin.sym} -180 -570 0 0 {name=l6 lab=INNI}
C {devices/lab_pin.sym} -220 -600 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -180 -600 0 0 {name=l8 lab=VIN}
T {always on, matches the MISO load on the INN side} -140 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -450 0 0 {name=MSHORT l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -480 0 0 {name=l9 lab=INNI}
C {devices/lab_pin.sym} -380 -420 0 0 {name=l10 lab=INPI}
C {devices/lab_pin.sym} -420 -450 0 0 {name=l11 lab=CALB}
C {devices/lab_pin.sym} -380 -450 0 0 {name=l12 lab=VIN}
T {shorts the two gates during CAL} -340 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -300 0 0 {name=MCALP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -330 0 0 {name=l13 lab=VIN}
C {devices/lab_pin.sym} -380 -270 0 0 {name=l14 lab=CALB}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l15 lab=CAL}
C {devices/lab_pin.sym} -380 -300 0 0 {name=l16 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -200 0 0 {name=MCALN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -230 0 0 {name=l17 lab=CALB}
C {devices/lab_pin.sym} -380 -170 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} -420 -200 0 0 {name=l19 lab=CAL}
C {devices/lab_pin.sym} -380 -200 0 0 {name=l20 lab=VSS}
T {StrongARM core} 0 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MTAIL l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l21 lab=TAIL}
C {devices/lab_pin.sym} 20 30 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l23 lab=CLK}
C {devices/lab_pin.sym} 20 0 0 0 {name=l24 lab=VSS}
T {tail switch, short channel for speed} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -120 0 0 {name=MINP l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -80 -150 0 0 {name=l25 lab=DP}
C {devices/lab_pin.sym} -80 -90 0 0 {name=l26 lab=TAIL}
C {devices/lab_pin.sym} -120 -120 0 0 {name=l27 lab=INPI}
C {devices/lab_pin.sym} -80 -120 0 0 {name=l28 lab=VSS}
T {input pair, L 0.3u for matching, W kept small for kickback into VT} -40 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -120 0 0 {name=MINN l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -150 0 0 {name=l29 lab=DN}
C {devices/lab_pin.sym} 120 -90 0 0 {name=l30 lab=TAIL}
C {devices/lab_pin.sym} 80 -120 0 0 {name=l31 lab=INNI}
C {devices/lab_pin.sym} 120 -120 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -240 0 0 {name=MLNP l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -80 -270 0 0 {name=l33 lab=XP}
C {devices/lab_pin.sym} -80 -210 0 0 {name=l34 lab=DP}
C {devices/lab_pin.sym} -120 -240 0 0 {name=l35 lab=XN}
C {devices/lab_pin.sym} -80 -240 0 0 {name=l36 lab=VSS}
T {latch NMOS, long enough for the stack at 0.9 V} -40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -240 0 0 {name=MLNN l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -270 0 0 {name=l37 lab=XN}
C {devices/lab_pin.sym} 120 -210 0 0 {name=l38 lab=DN}
C {devices/lab_pin.sym} 80 -240 0 0 {name=l39 lab=XP}
C {devices/lab_pin.sym} 120 -240 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -360 0 0 {name=MLPP l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -80 -390 0 0 {name=l41 lab=VIN}
C {devices/lab_pin.sym} -80 -330 0 0 {name=l42 lab=XP}
C {devices/lab_pin.sym} -120 -360 0 0 {name=l43 lab=XN}
C {devices/lab_pin.sym} -80 -360 0 0 {name=l44 lab=VIN}
T {latch PMOS, long enough for the stack at 0.9 V} -40 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -360 0 0 {name=MLPN l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -390 0 0 {name=l45 lab=VIN}
C {devices/lab_pin.sym} 120 -330 0 0 {name=l46 lab=XN}
C {devices/lab_pin.sym} 80 -360 0 0 {name=l47 lab=XP}
C {devices/lab_pin.sym} 120 -360 0 0 {name=l48 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -360 0 0 {name=MPXP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -390 0 0 {name=l49 lab=VIN}
C {devices/lab_pin.sym} -280 -330 0 0 {name=l50 lab=XP}
C {devices/lab_pin.sym} -320 -360 0 0 {name=l51 lab=CLK}
C {devices/lab_pin.sym} -280 -360 0 0 {name=l52 lab=VIN}
T {precharge} -240 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -360 0 0 {name=MPXN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -390 0 0 {name=l53 lab=VIN}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l54 lab=XN}
C {devices/lab_pin.sym} 280 -360 0 0 {name=l55 lab=CLK}
C {devices/lab_pin.sym} 320 -360 0 0 {name=l56 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -240 0 0 {name=MPDP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -270 0 0 {name=l57 lab=VIN}
C {devices/lab_pin.sym} -280 -210 0 0 {name=l58 lab=DP}
C {devices/lab_pin.sym} -320 -240 0 0 {name=l59 lab=CLK}
C {devices/lab_pin.sym} -280 -240 0 0 {name=l60 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -240 0 0 {name=MPDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l61 lab=VIN}
C {devices/lab_pin.sym} 320 -210 0 0 {name=l62 lab=DN}
C {devices/lab_pin.sym} 280 -240 0 0 {name=l63 lab=CLK}
C {devices/lab_pin.sym} 320 -240 0 0 {name=l64 lab=VIN}
C {sg13g2_pr/cap_cmim.sym} -500 -100 0 0 {name=CFP model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -500 -130 0 0 {name=l65 lab=DP}
C {devices/lab_pin.sym} -500 -70 0 0 {name=l66 lab=VSS}
T {integration cap, 30 fF, sets the trim LSB and slows the integration for noise} -460 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -100 0 0 {name=CFN model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l67 lab=DN}
C {devices/lab_pin.sym} 500 -70 0 0 {name=l68 lab=VSS}
T {Set-reset latch} 800 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=MBUFPP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -630 0 0 {name=l69 lab=VIN}
C {devices/lab_pin.sym} 820 -570 0 0 {name=l70 lab=SP}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l71 lab=XP}
C {devices/lab_pin.sym} 820 -600 0 0 {name=l72 lab=VIN}
T {equal loads on XP and XN} 860 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -500 0 0 {name=MBUFPN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -530 0 0 {name=l73 lab=SP}
C {devices/lab_pin.sym} 820 -470 0 0 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l75 lab=XP}
C {devices/lab_pin.sym} 820 -500 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MBUFNP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l77 lab=VIN}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l78 lab=SN}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l79 lab=XN}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l80 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=MBUFNN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l81 lab=SN}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l83 lab=XN}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -600 0 0 {name=MQP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -630 0 0 {name=l85 lab=VIN}
C {devices/lab_pin.sym} 1120 -570 0 0 {name=l86 lab=QS}
C {devices/lab_pin.sym} 1080 -600 0 0 {name=l87 lab=SN}
C {devices/lab_pin.sym} 1120 -600 0 0 {name=l88 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -500 0 0 {name=MQP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -530 0 0 {name=l89 lab=QS}
C {devices/lab_pin.sym} 1120 -470 0 0 {name=l90 lab=OUT}
C {devices/lab_pin.sym} 1080 -500 0 0 {name=l91 lab=OUTB}
C {devices/lab_pin.sym} 1120 -500 0 0 {name=l92 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -400 0 0 {name=MQN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -430 0 0 {name=l93 lab=OUT}
C {devices/lab_pin.sym} 1120 -370 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l95 lab=SN}
C {devices/lab_pin.sym} 1120 -400 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -300 0 0 {name=MQN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -330 0 0 {name=l97 lab=OUT}
C {devices/lab_pin.sym} 1120 -270 0 0 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l99 lab=OUTB}
C {devices/lab_pin.sym} 1120 -300 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -600 0 0 {name=MQBP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -630 0 0 {name=l101 lab=VIN}
C {devices/lab_pin.sym} 1420 -570 0 0 {name=l102 lab=QBS}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l103 lab=SP}
C {devices/lab_pin.sym} 1420 -600 0 0 {name=l104 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -500 0 0 {name=MQBP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -530 0 0 {name=l105 lab=QBS}
C {devices/lab_pin.sym} 1420 -470 0 0 {name=l106 lab=OUTB}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l107 lab=OUT}
C {devices/lab_pin.sym} 1420 -500 0 0 {name=l108 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -400 0 0 {name=MQBN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -430 0 0 {name=l109 lab=OUTB}
C {devices/lab_pin.sym} 1420 -370 0 0 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l111 lab=SP}
C {devices/lab_pin.sym} 1420 -400 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -300 0 0 {name=MQBN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l113 lab=OUTB}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l115 lab=OUT}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l116 lab=VSS}
T {Offset trim, sign and magnitude} -400 200 0 0 0.2 0.2 {}
T {Each side gets its own enable, so both sides see the same switch states at t = 0} -400 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 300 0 0 {name=MISGNP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 270 0 0 {name=l117 lab=VIN}
C {devices/lab_pin.sym} -380 330 0 0 {name=l118 lab=SGNB}
C {devices/lab_pin.sym} -420 300 0 0 {name=l119 lab=TRIM[4]}
C {devices/lab_pin.sym} -380 300 0 0 {name=l120 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 400 0 0 {name=MISGNN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 370 0 0 {name=l121 lab=SGNB}
C {devices/lab_pin.sym} -380 430 0 0 {name=l122 lab=VSS}
C {devices/lab_pin.sym} -420 400 0 0 {name=l123 lab=TRIM[4]}
C {devices/lab_pin.sym} -380 400 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 300 0 0 {name=MIB0P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -80 270 0 0 {name=l125 lab=VIN}
C {devices/lab_pin.sym} -80 330 0 0 {name=l126 lab=TB0}
C {devices/lab_pin.sym} -120 300 0 0 {name=l127 lab=TRIM[0]}
C {devices/lab_pin.sym} -80 300 0 0 {name=l128 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 400 0 0 {name=MIB0N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -80 370 0 0 {name=l129 lab=TB0}
C {devices/lab_pin.sym} -80 430 0 0 {name=l130 lab=VSS}
C {devices/lab_pin.sym} -120 400 0 0 {name=l131 lab=TRIM[0]}
C {devices/lab_pin.sym} -80 400 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 500 0 0 {name=MRP0PA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -80 470 0 0 {name=l133 lab=VIN}
C {devices/lab_pin.sym} -80 530 0 0 {name=l134 lab=RP0}
C {devices/lab_pin.sym} -120 500 0 0 {name=l135 lab=TB0}
C {devices/lab_pin.sym} -80 500 0 0 {name=l136 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 600 0 0 {name=MRP0PB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -80 570 0 0 {name=l137 lab=RP0}
C {devices/lab_pin.sym} -80 630 0 0 {name=l138 lab=ENP0}
C {devices/lab_pin.sym} -120 600 0 0 {name=l139 lab=TRIM[4]}
C {devices/lab_pin.sym} -80 600 0 0 {name=l140 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 700 0 0 {name=MRP0NA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -80 670 0 0 {name=l141 lab=ENP0}
C {devices/lab_pin.sym} -80 730 0 0 {name=l142 lab=VSS}
C {devices/lab_pin.sym} -120 700 0 0 {name=l143 lab=TB0}
C {devices/lab_pin.sym} -80 700 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 700 0 0 {name=MRP0NB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 670 0 0 {name=l145 lab=ENP0}
C {devices/lab_pin.sym} 120 730 0 0 {name=l146 lab=VSS}
C {devices/lab_pin.sym} 80 700 0 0 {name=l147 lab=TRIM[4]}
C {devices/lab_pin.sym} 120 700 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 800 0 0 {name=MRN0PA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -80 770 0 0 {name=l149 lab=VIN}
C {devices/lab_pin.sym} -80 830 0 0 {name=l150 lab=RN0}
C {devices/lab_pin.sym} -120 800 0 0 {name=l151 lab=TB0}
C {devices/lab_pin.sym} -80 800 0 0 {name=l152 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 900 0 0 {name=MRN0PB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -80 870 0 0 {name=l153 lab=RN0}
C {devices/lab_pin.sym} -80 930 0 0 {name=l154 lab=ENN0}
C {devices/lab_pin.sym} -120 900 0 0 {name=l155 lab=SGNB}
C {devices/lab_pin.sym} -80 900 0 0 {name=l156 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1000 0 0 {name=MRN0NA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -80 970 0 0 {name=l157 lab=ENN0}
C {devices/lab_pin.sym} -80 1030 0 0 {name=l158 lab=VSS}
C {devices/lab_pin.sym} -120 1000 0 0 {name=l159 lab=TB0}
C {devices/lab_pin.sym} -80 1000 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1000 0 0 {name=MRN0NB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 970 0 0 {name=l161 lab=ENN0}
C {devices/lab_pin.sym} 120 1030 0 0 {name=l162 lab=VSS}
C {devices/lab_pin.sym} 80 1000 0 0 {name=l163 lab=SGNB}
C {devices/lab_pin.sym} 120 1000 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MIB1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l165 lab=VIN}
C {devices/lab_pin.sym} 420 330 0 0 {name=l166 lab=TB1}
C {devices/lab_pin.sym} 380 300 0 0 {name=l167 lab=TRIM[1]}
C {devices/lab_pin.sym} 420 300 0 0 {name=l168 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MIB1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l169 lab=TB1}
C {devices/lab_pin.sym} 420 430 0 0 {name=l170 lab=VSS}
C {devices/lab_pin.sym} 380 400 0 0 {name=l171 lab=TRIM[1]}
C {devices/lab_pin.sym} 420 400 0 0 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=MRP1PA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 0 {name=l173 lab=VIN}
C {devices/lab_pin.sym} 420 530 0 0 {name=l174 lab=RP1}
C {devices/lab_pin.sym} 380 500 0 0 {name=l175 lab=TB1}
C {devices/lab_pin.sym} 420 500 0 0 {name=l176 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MRP1PB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l177 lab=RP1}
C {devices/lab_pin.sym} 420 630 0 0 {name=l178 lab=ENP1}
C {devices/lab_pin.sym} 380 600 0 0 {name=l179 lab=TRIM[4]}
C {devices/lab_pin.sym} 420 600 0 0 {name=l180 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=MRP1NA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 0 {name=l181 lab=ENP1}
C {devices/lab_pin.sym} 420 730 0 0 {name=l182 lab=VSS}
C {devices/lab_pin.sym} 380 700 0 0 {name=l183 lab=TB1}
C {devices/lab_pin.sym} 420 700 0 0 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=MRP1NB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 670 0 0 {name=l185 lab=ENP1}
C {devices/lab_pin.sym} 620 730 0 0 {name=l186 lab=VSS}
C {devices/lab_pin.sym} 580 700 0 0 {name=l187 lab=TRIM[4]}
C {devices/lab_pin.sym} 620 700 0 0 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MRN1PA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l189 lab=VIN}
C {devices/lab_pin.sym} 420 830 0 0 {name=l190 lab=RN1}
C {devices/lab_pin.sym} 380 800 0 0 {name=l191 lab=TB1}
C {devices/lab_pin.sym} 420 800 0 0 {name=l192 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MRN1PB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l193 lab=RN1}
C {devices/lab_pin.sym} 420 930 0 0 {name=l194 lab=ENN1}
C {devices/lab_pin.sym} 380 900 0 0 {name=l195 lab=SGNB}
C {devices/lab_pin.sym} 420 900 0 0 {name=l196 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MRN1NA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 0 {name=l197 lab=ENN1}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l198 lab=VSS}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l199 lab=TB1}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MRN1NB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 0 {name=l201 lab=ENN1}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l202 lab=VSS}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l203 lab=SGNB}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MIB2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 0 {name=l205 lab=VIN}
C {devices/lab_pin.sym} 920 330 0 0 {name=l206 lab=TB2}
C {devices/lab_pin.sym} 880 300 0 0 {name=l207 lab=TRIM[2]}
C {devices/lab_pin.sym} 920 300 0 0 {name=l208 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MIB2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 0 {name=l209 lab=TB2}
C {devices/lab_pin.sym} 920 430 0 0 {name=l210 lab=VSS}
C {devices/lab_pin.sym} 880 400 0 0 {name=l211 lab=TRIM[2]}
C {devices/lab_pin.sym} 920 400 0 0 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=MRP2PA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 0 {name=l213 lab=VIN}
C {devices/lab_pin.sym} 920 530 0 0 {name=l214 lab=RP2}
C {devices/lab_pin.sym} 880 500 0 0 {name=l215 lab=TB2}
C {devices/lab_pin.sym} 920 500 0 0 {name=l216 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MRP2PB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 0 {name=l217 lab=RP2}
C {devices/lab_pin.sym} 920 630 0 0 {name=l218 lab=ENP2}
C {devices/lab_pin.sym} 880 600 0 0 {name=l219 lab=TRIM[4]}
C {devices/lab_pin.sym} 920 600 0 0 {name=l220 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 700 0 0 {name=MRP2NA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 670 0 0 {name=l221 lab=ENP2}
C {devices/lab_pin.sym} 920 730 0 0 {name=l222 lab=VSS}
C {devices/lab_pin.sym} 880 700 0 0 {name=l223 lab=TB2}
C {devices/lab_pin.sym} 920 700 0 0 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 700 0 0 {name=MRP2NB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 670 0 0 {name=l225 lab=ENP2}
C {devices/lab_pin.sym} 1120 730 0 0 {name=l226 lab=VSS}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l227 lab=TRIM[4]}
C {devices/lab_pin.sym} 1120 700 0 0 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=MRN2PA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 0 {name=l229 lab=VIN}
C {devices/lab_pin.sym} 920 830 0 0 {name=l230 lab=RN2}
C {devices/lab_pin.sym} 880 800 0 0 {name=l231 lab=TB2}
C {devices/lab_pin.sym} 920 800 0 0 {name=l232 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 900 0 0 {name=MRN2PB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 870 0 0 {name=l233 lab=RN2}
C {devices/lab_pin.sym} 920 930 0 0 {name=l234 lab=ENN2}
C {devices/lab_pin.sym} 880 900 0 0 {name=l235 lab=SGNB}
C {devices/lab_pin.sym} 920 900 0 0 {name=l236 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=MRN2NA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 0 {name=l237 lab=ENN2}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l238 lab=VSS}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l239 lab=TB2}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1000 0 0 {name=MRN2NB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 970 0 0 {name=l241 lab=ENN2}
C {devices/lab_pin.sym} 1120 1030 0 0 {name=l242 lab=VSS}
C {devices/lab_pin.sym} 1080 1000 0 0 {name=l243 lab=SGNB}
C {devices/lab_pin.sym} 1120 1000 0 0 {name=l244 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=MIB3P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l245 lab=VIN}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l246 lab=TB3}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l247 lab=TRIM[3]}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l248 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MIB3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l249 lab=TB3}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l250 lab=VSS}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l251 lab=TRIM[3]}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l252 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 500 0 0 {name=MRP3PA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l253 lab=VIN}
C {devices/lab_pin.sym} 1420 530 0 0 {name=l254 lab=RP3}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l255 lab=TB3}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l256 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=MRP3PB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l257 lab=RP3}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l258 lab=ENP3}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l259 lab=TRIM[4]}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l260 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 700 0 0 {name=MRP3NA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 670 0 0 {name=l261 lab=ENP3}
C {devices/lab_pin.sym} 1420 730 0 0 {name=l262 lab=VSS}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l263 lab=TB3}
C {devices/lab_pin.sym} 1420 700 0 0 {name=l264 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 700 0 0 {name=MRP3NB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 670 0 0 {name=l265 lab=ENP3}
C {devices/lab_pin.sym} 1620 730 0 0 {name=l266 lab=VSS}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l267 lab=TRIM[4]}
C {devices/lab_pin.sym} 1620 700 0 0 {name=l268 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=MRN3PA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 770 0 0 {name=l269 lab=VIN}
C {devices/lab_pin.sym} 1420 830 0 0 {name=l270 lab=RN3}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l271 lab=TB3}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l272 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 900 0 0 {name=MRN3PB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 870 0 0 {name=l273 lab=RN3}
C {devices/lab_pin.sym} 1420 930 0 0 {name=l274 lab=ENN3}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l275 lab=SGNB}
C {devices/lab_pin.sym} 1420 900 0 0 {name=l276 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1000 0 0 {name=MRN3NA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 970 0 0 {name=l277 lab=ENN3}
C {devices/lab_pin.sym} 1420 1030 0 0 {name=l278 lab=VSS}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l279 lab=TB3}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l280 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=MRN3NB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 970 0 0 {name=l281 lab=ENN3}
C {devices/lab_pin.sym} 1620 1030 0 0 {name=l282 lab=VSS}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l283 lab=SGNB}
C {devices/lab_pin.sym} 1620 1000 0 0 {name=l284 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -100 1200 0 0 {name=CP0 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 1170 0 0 {name=l285 lab=DP}
C {devices/lab_pin.sym} -100 1230 0 0 {name=l286 lab=BP0}
T {unit cap, sets the LSB against the integration cap} -60 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1300 0 0 {name=MONP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -80 1270 0 0 {name=l287 lab=BP0}
C {devices/lab_pin.sym} -80 1330 0 0 {name=l288 lab=VSS}
C {devices/lab_pin.sym} -120 1300 0 0 {name=l289 lab=ENP0}
C {devices/lab_pin.sym} -80 1300 0 0 {name=l290 lab=VSS}
T {on: bottom plate to VSS, switch scales with the bit} -40 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1300 0 0 {name=MOFFP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1270 0 0 {name=l291 lab=DP}
C {devices/lab_pin.sym} 120 1330 0 0 {name=l292 lab=BP0}
C {devices/lab_pin.sym} 80 1300 0 0 {name=l293 lab=ENP0}
C {devices/lab_pin.sym} 120 1300 0 0 {name=l294 lab=VIN}
T {off: plates shorted, so the bottom plate never floats} 160 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 1500 0 0 {name=CN0 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 1470 0 0 {name=l295 lab=DN}
C {devices/lab_pin.sym} -100 1530 0 0 {name=l296 lab=BN0}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1600 0 0 {name=MONN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -80 1570 0 0 {name=l297 lab=BN0}
C {devices/lab_pin.sym} -80 1630 0 0 {name=l298 lab=VSS}
C {devices/lab_pin.sym} -120 1600 0 0 {name=l299 lab=ENN0}
C {devices/lab_pin.sym} -80 1600 0 0 {name=l300 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1600 0 0 {name=MOFFN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1570 0 0 {name=l301 lab=DN}
C {devices/lab_pin.sym} 120 1630 0 0 {name=l302 lab=BN0}
C {devices/lab_pin.sym} 80 1600 0 0 {name=l303 lab=ENN0}
C {devices/lab_pin.sym} 120 1600 0 0 {name=l304 lab=VIN}
C {sg13g2_pr/cap_cmim.sym} 400 1200 0 0 {name=CP1[1:0] model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l305 lab=DP}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l306 lab=BP1}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1300 0 0 {name=MONP1 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1270 0 0 {name=l307 lab=BP1}
C {devices/lab_pin.sym} 420 1330 0 0 {name=l308 lab=VSS}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l309 lab=ENP1}
C {devices/lab_pin.sym} 420 1300 0 0 {name=l310 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1300 0 0 {name=MOFFP1 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1270 0 0 {name=l311 lab=DP}
C {devices/lab_pin.sym} 620 1330 0 0 {name=l312 lab=BP1}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l313 lab=ENP1}
C {devices/lab_pin.sym} 620 1300 0 0 {name=l314 lab=VIN}
C {sg13g2_pr/cap_cmim.sym} 400 1500 0 0 {name=CN1[1:0] model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1470 0 0 {name=l315 lab=DN}
C {devices/lab_pin.sym} 400 1530 0 0 {name=l316 lab=BN1}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=MONN1 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l317 lab=BN1}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l318 lab=VSS}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l319 lab=ENN1}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l320 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1600 0 0 {name=MOFFN1 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1570 0 0 {name=l321 lab=DN}
C {devices/lab_pin.sym} 620 1630 0 0 {name=l322 lab=BN1}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l323 lab=ENN1}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l324 lab=VIN}
C {sg13g2_pr/cap_cmim.sym} 900 1200 0 0 {name=CP2[3:0] model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1170 0 0 {name=l325 lab=DP}
C {devices/lab_pin.sym} 900 1230 0 0 {name=l326 lab=BP2}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1300 0 0 {name=MONP2 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1270 0 0 {name=l327 lab=BP2}
C {devices/lab_pin.sym} 920 1330 0 0 {name=l328 lab=VSS}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l329 lab=ENP2}
C {devices/lab_pin.sym} 920 1300 0 0 {name=l330 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1300 0 0 {name=MOFFP2 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1270 0 0 {name=l331 lab=DP}
C {devices/lab_pin.sym} 1120 1330 0 0 {name=l332 lab=BP2}
C {devices/lab_pin.sym} 1080 1300 0 0 {name=l333 lab=ENP2}
C {devices/lab_pin.sym} 1120 1300 0 0 {name=l334 lab=VIN}
C {sg13g2_pr/cap_cmim.sym} 900 1500 0 0 {name=CN2[3:0] model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1470 0 0 {name=l335 lab=DN}
C {devices/lab_pin.sym} 900 1530 0 0 {name=l336 lab=BN2}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1600 0 0 {name=MONN2 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1570 0 0 {name=l337 lab=BN2}
C {devices/lab_pin.sym} 920 1630 0 0 {name=l338 lab=VSS}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l339 lab=ENN2}
C {devices/lab_pin.sym} 920 1600 0 0 {name=l340 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1600 0 0 {name=MOFFN2 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1570 0 0 {name=l341 lab=DN}
C {devices/lab_pin.sym} 1120 1630 0 0 {name=l342 lab=BN2}
C {devices/lab_pin.sym} 1080 1600 0 0 {name=l343 lab=ENN2}
C {devices/lab_pin.sym} 1120 1600 0 0 {name=l344 lab=VIN}
C {sg13g2_pr/cap_cmim.sym} 1400 1200 0 0 {name=CP3[7:0] model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1170 0 0 {name=l345 lab=DP}
C {devices/lab_pin.sym} 1400 1230 0 0 {name=l346 lab=BP3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1300 0 0 {name=MONP3 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1270 0 0 {name=l347 lab=BP3}
C {devices/lab_pin.sym} 1420 1330 0 0 {name=l348 lab=VSS}
C {devices/lab_pin.sym} 1380 1300 0 0 {name=l349 lab=ENP3}
C {devices/lab_pin.sym} 1420 1300 0 0 {name=l350 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1300 0 0 {name=MOFFP3 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1270 0 0 {name=l351 lab=DP}
C {devices/lab_pin.sym} 1620 1330 0 0 {name=l352 lab=BP3}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l353 lab=ENP3}
C {devices/lab_pin.sym} 1620 1300 0 0 {name=l354 lab=VIN}
C {sg13g2_pr/cap_cmim.sym} 1400 1500 0 0 {name=CN3[7:0] model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1470 0 0 {name=l355 lab=DN}
C {devices/lab_pin.sym} 1400 1530 0 0 {name=l356 lab=BN3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1600 0 0 {name=MONN3 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1570 0 0 {name=l357 lab=BN3}
C {devices/lab_pin.sym} 1420 1630 0 0 {name=l358 lab=VSS}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l359 lab=ENN3}
C {devices/lab_pin.sym} 1420 1600 0 0 {name=l360 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1600 0 0 {name=MOFFN3 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1570 0 0 {name=l361 lab=DN}
C {devices/lab_pin.sym} 1620 1630 0 0 {name=l362 lab=BN3}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l363 lab=ENN3}
C {devices/lab_pin.sym} 1620 1600 0 0 {name=l364 lab=VIN}
