* ------------------------------------------------------------------------------
* railkeep_ctrl_cosim.spice  Controller in d_cosim, for the top cell
* ------------------------------------------------------------------------------

* The gate-level view from the flow (scripts/gate_netlist.py) has the same
* name and ports. VDD is unused here, because the bridges take their levels
* from the corner's vdd.
.subckt railkeep_ctrl VDD VSS CLK EN CMP ZH ZL ZL1
+ PRESET PRESET_CODE_10 PRESET_CODE_9 PRESET_CODE_8 PRESET_CODE_7 PRESET_CODE_6 PRESET_CODE_5 PRESET_CODE_4
+ PRESET_CODE_3 PRESET_CODE_2 PRESET_CODE_1 PRESET_CODE_0 PRESET_TRIM_4 PRESET_TRIM_3 PRESET_TRIM_2 PRESET_TRIM_1
+ PRESET_TRIM_0 COARSE_15 COARSE_14 COARSE_13 COARSE_12 COARSE_11 COARSE_10 COARSE_9
+ COARSE_8 COARSE_7 COARSE_6 COARSE_5 COARSE_4 COARSE_3 COARSE_2 COARSE_1
+ COARSE_0 FINE_63 FINE_62 FINE_61 FINE_60 FINE_59 FINE_58 FINE_57
+ FINE_56 FINE_55 FINE_54 FINE_53 FINE_52 FINE_51 FINE_50 FINE_49
+ FINE_48 FINE_47 FINE_46 FINE_45 FINE_44 FINE_43 FINE_42 FINE_41
+ FINE_40 FINE_39 FINE_38 FINE_37 FINE_36 FINE_35 FINE_34 FINE_33
+ FINE_32 FINE_31 FINE_30 FINE_29 FINE_28 FINE_27 FINE_26 FINE_25
+ FINE_24 FINE_23 FINE_22 FINE_21 FINE_20 FINE_19 FINE_18 FINE_17
+ FINE_16 FINE_15 FINE_14 FINE_13 FINE_12 FINE_11 FINE_10 FINE_9
+ FINE_8 FINE_7 FINE_6 FINE_5 FINE_4 FINE_3 FINE_2 FINE_1
+ FINE_0 TRIM_4 TRIM_3 TRIM_2 TRIM_1 TRIM_0 CAL ZEN
+ HEN LOCKED CODE_10 CODE_9 CODE_8 CODE_7 CODE_6 CODE_5
+ CODE_4 CODE_3 CODE_2 CODE_1 CODE_0

* XSPICE port lists take no bracketed net names, so buses are NAME_BIT here.
* Bridges switch at VIN/2 of the corner, with 100 ps edges and delays set here
* because XSPICE's 1 ns defaults would add a whole nanosecond to every path.
.model bridge_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
* The controller's clock-to-output delay is 1.5 ns. It must stay above the
* benches' 0.5 ns maximum step, because d_cosim otherwise truncates the step to
* an output in the past and can collapse it ("timestep too small").
.model controller d_cosim simulation="$ROOT/build/cosim/railkeep_cosim.so" delay=1.5n

* din node list, MSB first
abridge_in [PRESET_TRIM_4 PRESET_TRIM_3 PRESET_TRIM_2 PRESET_TRIM_1 PRESET_TRIM_0 PRESET_CODE_10
+ PRESET_CODE_9 PRESET_CODE_8 PRESET_CODE_7 PRESET_CODE_6 PRESET_CODE_5 PRESET_CODE_4
+ PRESET_CODE_3 PRESET_CODE_2 PRESET_CODE_1 PRESET_CODE_0 PRESET ZL1
+ ZL ZH CMP EN CLK]
+ [d_ptrim4 d_ptrim3 d_ptrim2 d_ptrim1 d_ptrim0 d_pcode10
+ d_pcode9 d_pcode8 d_pcode7 d_pcode6 d_pcode5 d_pcode4
+ d_pcode3 d_pcode2 d_pcode1 d_pcode0 d_preset d_zl1
+ d_zl d_zh d_cmp d_en d_clk] bridge_in
* pages dout0 to dout3, each MSB first; d_spare bits are unused
actrl [d_ptrim4 d_ptrim3 d_ptrim2 d_ptrim1 d_ptrim0 d_pcode10 d_pcode9 d_pcode8
+ d_pcode7 d_pcode6 d_pcode5 d_pcode4 d_pcode3 d_pcode2 d_pcode1 d_pcode0
+ d_preset d_zl1 d_zl d_zh d_cmp d_en d_clk]
+ [d_spare1 d_spare2 d_spare3 d_spare4 d_spare5 d_spare6 d_spare7 d_spare8
+ d_spare9 d_spare10 d_spare11 d_spare12 d_w19 d_w18 d_w17 d_w16
+ d_w15 d_w14 d_w13 d_w12 d_w11 d_w10 d_w9 d_w8
+ d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0
+ d_w63 d_w62 d_w61 d_w60 d_w59 d_w58 d_w57 d_w56
+ d_w55 d_w54 d_w53 d_w52 d_w51 d_w50 d_w49 d_w48
+ d_w47 d_w46 d_w45 d_w44 d_w43 d_w42 d_w41 d_w40
+ d_w39 d_w38 d_w37 d_w36 d_w35 d_w34 d_w33 d_w32
+ d_w95 d_w94 d_w93 d_w92 d_w91 d_w90 d_w89 d_w88
+ d_w87 d_w86 d_w85 d_w84 d_w83 d_w82 d_w81 d_w80
+ d_w79 d_w78 d_w77 d_w76 d_w75 d_w74 d_w73 d_w72
+ d_w71 d_w70 d_w69 d_w68 d_w67 d_w66 d_w65 d_w64
+ d_spare14 d_spare15 d_spare16 d_spare17 d_spare18 d_spare19 d_spare20 d_spare21
+ d_spare22 d_spare23 d_spare24 d_spare25 d_spare26 d_spare27 d_spare28 d_spare29
+ d_w111 d_w110 d_w109 d_w108 d_w107 d_w106 d_w105 d_w104
+ d_w103 d_w102 d_w101 d_w100 d_w99 d_w98 d_w97 d_w96] controller

abridge_out [d_w0 d_w1 d_w2 d_w3 d_w4 d_w5 d_w6 d_w7
+ d_w8 d_w9 d_w10 d_w11 d_w12 d_w13 d_w14 d_w15
+ d_w16 d_w17 d_w18 d_w19 d_w32 d_w33 d_w34 d_w35 d_w36
+ d_w37 d_w38 d_w39 d_w40 d_w41 d_w42 d_w43 d_w44
+ d_w45 d_w46 d_w47 d_w48 d_w49 d_w50 d_w51 d_w52
+ d_w53 d_w54 d_w55 d_w56 d_w57 d_w58 d_w59 d_w60
+ d_w61 d_w62 d_w63 d_w64 d_w65 d_w66 d_w67 d_w68
+ d_w69 d_w70 d_w71 d_w72 d_w73 d_w74 d_w75 d_w76
+ d_w77 d_w78 d_w79 d_w80 d_w81 d_w82 d_w83 d_w84
+ d_w85 d_w86 d_w87 d_w88 d_w89 d_w90 d_w91 d_w92
+ d_w93 d_w94 d_w95 d_w96 d_w97 d_w98 d_w99 d_w100
+ d_w101 d_w102 d_w103 d_w104 d_w105 d_w106 d_w107 d_w108
+ d_w109 d_w110 d_w111]
+ [CODE_0 CODE_1 CODE_2 CODE_3 CODE_4 CODE_5 CODE_6 CODE_7
+ CODE_8 CODE_9 CODE_10 TRIM_0 TRIM_1 TRIM_2 TRIM_3 TRIM_4
+ CAL ZEN LOCKED HEN COARSE_0 COARSE_1 COARSE_2 COARSE_3 COARSE_4
+ COARSE_5 COARSE_6 COARSE_7 COARSE_8 COARSE_9 COARSE_10 COARSE_11 COARSE_12
+ COARSE_13 COARSE_14 COARSE_15 FINE_0 FINE_1 FINE_2 FINE_3 FINE_4
+ FINE_5 FINE_6 FINE_7 FINE_8 FINE_9 FINE_10 FINE_11 FINE_12
+ FINE_13 FINE_14 FINE_15 FINE_16 FINE_17 FINE_18 FINE_19 FINE_20
+ FINE_21 FINE_22 FINE_23 FINE_24 FINE_25 FINE_26 FINE_27 FINE_28
+ FINE_29 FINE_30 FINE_31 FINE_32 FINE_33 FINE_34 FINE_35 FINE_36
+ FINE_37 FINE_38 FINE_39 FINE_40 FINE_41 FINE_42 FINE_43 FINE_44
+ FINE_45 FINE_46 FINE_47 FINE_48 FINE_49 FINE_50 FINE_51 FINE_52
+ FINE_53 FINE_54 FINE_55 FINE_56 FINE_57 FINE_58 FINE_59 FINE_60
+ FINE_61 FINE_62 FINE_63] bridge_out

.ends railkeep_ctrl
