v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zone_comparator.sch    continuous-time zone comparator} 0 -900 0 0 0.4 0.4 {}
T {OUT is high while INP is above INN} 0 -850 0 0 0.25 0.25 {}
C {devices/iopin.sym} 2000 -800 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} 2000 -760 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 2000 -720 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} 2000 -680 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} 2000 -640 0 0 {name=p5 lab=NBIAS}
C {devices/opin.sym} 2000 -600 0 0 {name=p6 lab=OUT}
T {bias} 0 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -650 0 0 {name=MNR l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -650 0 0 {name=l1 lab=NBIAS}
C {devices/lab_pin.sym} 20 -680 0 0 {name=l2 lab=PB}
C {devices/lab_pin.sym} 20 -620 0 0 {name=l3 lab=PBS}
C {devices/lab_pin.sym} 20 -650 0 0 {name=l4 lab=VSS}
T {with MNS in series, half the NBIAS diode's width at four times its length: about 0.65 uA} 60 -670 0 0 0.15 0.15 {}
T {two halves, so that each fits a row of the layout} 60 -652 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -650 0 0 {name=MNS l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -320 -650 0 0 {name=l95 lab=NBIAS}
C {devices/lab_pin.sym} -280 -680 0 0 {name=l96 lab=PBS}
C {devices/lab_pin.sym} -280 -620 0 0 {name=l97 lab=VSS}
C {devices/lab_pin.sym} -280 -650 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MPB l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l5 lab=PB}
C {devices/lab_pin.sym} 20 -530 0 0 {name=l6 lab=VIN}
C {devices/lab_pin.sym} 20 -470 0 0 {name=l7 lab=PB}
C {devices/lab_pin.sym} 20 -500 0 0 {name=l8 lab=VIN}
T {one 0.5u/0.5u unit, the reference of every PMOS source} 60 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -350 0 0 {name=MPN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -350 0 0 {name=l9 lab=PB}
C {devices/lab_pin.sym} 20 -380 0 0 {name=l10 lab=VIN}
C {devices/lab_pin.sym} 20 -320 0 0 {name=l11 lab=NT}
C {devices/lab_pin.sym} 20 -350 0 0 {name=l12 lab=VIN}
T {one unit into the NT diode} 60 -370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MNT l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l13 lab=NT}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l14 lab=NT}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l16 lab=VSS}
T {NMOS unit 1u/1u. Re-mirrored from NBIAS because an l 8u tail} 60 -220 0 0 0.15 0.15 {}
T {at the NBIAS gate voltage needs 0.33 V of VDS at slow} 60 -202 0 0 0.15 0.15 {}
T {cascode gate, VIN less 0.13 V less one PMOS VGS} 500 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -650 0 0 {name=RC w=0.5u l=235u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 -680 0 0 {name=l17 lab=VIN}
C {devices/lab_pin.sym} 500 -620 0 0 {name=l18 lab=X}
T {about 120 kohm at 1.3 uA: the load drains sit 0.12 to 0.2 V below VIN at slow} 560 -670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -500 0 0 {name=MCR l=0.6u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -500 0 0 {name=l19 lab=PC}
C {devices/lab_pin.sym} 520 -530 0 0 {name=l20 lab=X}
C {devices/lab_pin.sym} 520 -470 0 0 {name=l21 lab=PC}
C {devices/lab_pin.sym} 520 -500 0 0 {name=l22 lab=VIN}
T {narrow and long, so that the load drains keep their VDS at slow} 560 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -350 0 0 {name=MNC l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -350 0 0 {name=l23 lab=NT}
C {devices/lab_pin.sym} 520 -380 0 0 {name=l24 lab=PC}
C {devices/lab_pin.sym} 520 -320 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 520 -350 0 0 {name=l26 lab=VSS}
T {two NMOS units} 560 -370 0 0 0.15 0.15 {}
T {folded input stage} 1000 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=MT l=1u w=9u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l27 lab=NT}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l28 lab=TAIL}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l30 lab=VSS}
T {nine NMOS units, about 6 uA. Keeps 0.25 V of VDS} 1060 -220 0 0 0.15 0.15 {}
T {above saturation with INN at 0.72 V, slow, -40 C} 1060 -202 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -350 0 0 {name=MINP l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -350 0 0 {name=l31 lab=INP}
C {devices/lab_pin.sym} 1020 -380 0 0 {name=l32 lab=B}
C {devices/lab_pin.sym} 1020 -320 0 0 {name=l33 lab=TAIL}
C {devices/lab_pin.sym} 1020 -350 0 0 {name=l34 lab=VSS}
T {wide and short for gm in weak inversion and} 1060 -370 0 0 0.15 0.15 {}
T {a low VGS, so the tail keeps its headroom} 1060 -352 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -350 0 0 {name=MINN l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -350 0 0 {name=l35 lab=INN}
C {devices/lab_pin.sym} 1420 -380 0 0 {name=l36 lab=A}
C {devices/lab_pin.sym} 1420 -320 0 0 {name=l37 lab=TAIL}
C {devices/lab_pin.sym} 1420 -350 0 0 {name=l38 lab=VSS}
T {matches MINP. 8 um2 a side for about 2 mV of offset} 1460 -370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -650 0 0 {name=MLA l=0.5u w=4.5u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -650 0 0 {name=l39 lab=PB}
C {devices/lab_pin.sym} 1420 -680 0 0 {name=l40 lab=VIN}
C {devices/lab_pin.sym} 1420 -620 0 0 {name=l41 lab=A}
C {devices/lab_pin.sym} 1420 -650 0 0 {name=l42 lab=VIN}
T {nine PMOS units, as many as the tail, so that} 1460 -670 0 0 0.15 0.15 {}
T {the fold keeps current at the idle input} 1460 -652 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -650 0 0 {name=MLB l=0.5u w=4.5u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -650 0 0 {name=l43 lab=PB}
C {devices/lab_pin.sym} 1020 -680 0 0 {name=l44 lab=VIN}
C {devices/lab_pin.sym} 1020 -620 0 0 {name=l45 lab=B}
C {devices/lab_pin.sym} 1020 -650 0 0 {name=l46 lab=VIN}
T {matches MLA} 1060 -670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -500 0 0 {name=MCA l=0.3u w=0.9u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l47 lab=PC}
C {devices/lab_pin.sym} 1420 -530 0 0 {name=l48 lab=A}
C {devices/lab_pin.sym} 1420 -470 0 0 {name=l49 lab=OA}
C {devices/lab_pin.sym} 1420 -500 0 0 {name=l50 lab=VIN}
T {three cascode units, small for the OA capacitance} 1460 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -500 0 0 {name=MCB l=0.3u w=0.9u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l51 lab=PC}
C {devices/lab_pin.sym} 1020 -530 0 0 {name=l52 lab=B}
C {devices/lab_pin.sym} 1020 -470 0 0 {name=l53 lab=OB}
C {devices/lab_pin.sym} 1020 -500 0 0 {name=l54 lab=VIN}
T {matches MCA} 1060 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -500 0 0 {name=MCL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -500 0 0 {name=l91 lab=PC}
C {devices/lab_pin.sym} 1820 -530 0 0 {name=l92 lab=OA}
C {devices/lab_pin.sym} 1820 -470 0 0 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 1820 -500 0 0 {name=l94 lab=VIN}
T {holds OA one PMOS threshold above PC while OUT is high,} 1860 -520 0 0 0.15 0.15 {}
T {so the release starts nearer the trip point} 1860 -502 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -50 0 0 {name=MMA l=0.8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -50 0 0 {name=l55 lab=OB}
C {devices/lab_pin.sym} 1420 -80 0 0 {name=l56 lab=OA}
C {devices/lab_pin.sym} 1420 -20 0 0 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 1420 -50 0 0 {name=l58 lab=VSS}
T {long for matching, narrow for a small OB capacitance} 1460 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -50 0 0 {name=MMB l=0.8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -50 0 0 {name=l59 lab=OB}
C {devices/lab_pin.sym} 1020 -80 0 0 {name=l60 lab=OB}
C {devices/lab_pin.sym} 1020 -20 0 0 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1020 -50 0 0 {name=l62 lab=VSS}
T {matches MMA} 1060 -70 0 0 0.15 0.15 {}
T {hysteresis, steered by the output} 0 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MHT l=3u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=l63 lab=NT}
C {devices/lab_pin.sym} 20 170 0 0 {name=l64 lab=HT}
C {devices/lab_pin.sym} 20 230 0 0 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 0 {name=l66 lab=VSS}
T {long, so its share of the tail falls when hot: 7 mV at every corner} 60 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 50 0 0 {name=MHB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 50 0 0 {name=l71 lab=OUT}
C {devices/lab_pin.sym} 420 20 0 0 {name=l72 lab=B}
C {devices/lab_pin.sym} 420 80 0 0 {name=l73 lab=HT}
C {devices/lab_pin.sym} 420 50 0 0 {name=l74 lab=VSS}
T {on while OUT is high only, so the hysteresis moves the} 460 30 0 0 0.15 0.15 {}
T {release threshold and leaves the firing threshold alone} 460 48 0 0 0.15 0.15 {}
T {second stage and output buffer} 1000 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=M2P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 200 0 0 {name=l75 lab=OA}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l76 lab=VIN}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l77 lab=S2}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l78 lab=VIN}
T {weak, so the trip point sits low and OA rises less} 1060 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 350 0 0 {name=M2N l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 350 0 0 {name=l79 lab=OA}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l80 lab=S2}
C {devices/lab_pin.sym} 1020 380 0 0 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 1020 350 0 0 {name=l82 lab=VSS}
T {l 0.3u has a lower threshold than l 0.13u} 1060 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=M3P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l83 lab=S2}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l84 lab=VIN}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l85 lab=OUT}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l86 lab=VIN}
T {drives the comp driver NAND and the wire} 1460 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 350 0 0 {name=M3N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 350 0 0 {name=l87 lab=S2}
C {devices/lab_pin.sym} 1420 320 0 0 {name=l88 lab=OUT}
C {devices/lab_pin.sym} 1420 380 0 0 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 1420 350 0 0 {name=l90 lab=VSS}
T {half of M3P, even edges into the NAND} 1460 330 0 0 0.15 0.15 {}
