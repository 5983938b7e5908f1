* ------------------------------------------------------------------------------
* elm_railkeep.spice    Regulator top cell
* ------------------------------------------------------------------------------

.subckt elm_railkeep VIN VSS VOUT VREF IBIAS CLK EN LOCKED
+ CODE[10] CODE[9] CODE[8] CODE[7] CODE[6] CODE[5] CODE[4] CODE[3]
+ CODE[2] CODE[1] CODE[0] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0]
+ PRESET PRESET_CODE[10] PRESET_CODE[9] PRESET_CODE[8] PRESET_CODE[7] PRESET_CODE[6] PRESET_CODE[5] PRESET_CODE[4]
+ PRESET_CODE[3] PRESET_CODE[2] PRESET_CODE[1] PRESET_CODE[0] PRESET_TRIM[4] PRESET_TRIM[3] PRESET_TRIM[2] PRESET_TRIM[1]
+ PRESET_TRIM[0]

* ------------------------------------------------------------------------------
* Analog blocks
* ------------------------------------------------------------------------------

xladder   VREF VH VT VL VL1 VSS ref_ladder
xbias     VIN VSS IBIAS ENI NBIAS bias
xdroop    VIN VSS VOUT VH VL VL1 NBIAS ZEN ZH ZL ZL1 droop_path
xcmp      VIN VSS VOUT VT CAL CMPCLK TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] CMP strongarm
xarray    VIN VSS VOUT
+ COARSE[15] COARSE[14] COARSE[13] COARSE[12] COARSE[11] COARSE[10] COARSE[9] COARSE[8]
+ COARSE[7] COARSE[6] COARSE[5] COARSE[4] COARSE[3] COARSE[2] COARSE[1] COARSE[0]
+ FINE[63] FINE[62] FINE[61] FINE[60] FINE[59] FINE[58] FINE[57] FINE[56]
+ FINE[55] FINE[54] FINE[53] FINE[52] FINE[51] FINE[50] FINE[49] FINE[48]
+ FINE[47] FINE[46] FINE[45] FINE[44] FINE[43] FINE[42] FINE[41] FINE[40]
+ FINE[39] FINE[38] FINE[37] FINE[36] FINE[35] FINE[34] FINE[33] FINE[32]
+ FINE[31] FINE[30] FINE[29] FINE[28] FINE[27] FINE[26] FINE[25] FINE[24]
+ FINE[23] FINE[22] FINE[21] FINE[20] FINE[19] FINE[18] FINE[17] FINE[16]
+ FINE[15] FINE[14] FINE[13] FINE[12] FINE[11] FINE[10] FINE[9] FINE[8]
+ FINE[7] FINE[6] FINE[5] FINE[4] FINE[3] FINE[2] FINE[1] FINE[0]
+ power_array
xcout     VOUT VSS c_out

* ------------------------------------------------------------------------------
* Clock and enable input buffers
* ------------------------------------------------------------------------------

* CMPCLK is the inverted clock, so the StrongARM decides on the falling CLK edge
xclk1n    CMPCLK CLK    VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1 m=1
xclk1p    CMPCLK CLK    VIN VIN sg13_lv_pmos w=2u   l=0.13u ng=1 m=1
xclk2n    CLKI   CMPCLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xclk2p    CLKI   CMPCLK VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1

xen1n     ENN   EN    VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xen1p     ENN   EN    VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xen2n     ENI   ENN   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xen2p     ENI   ENN   VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1

* ------------------------------------------------------------------------------
* Estimated wire loads, until the blocks are drawn
* ------------------------------------------------------------------------------

xwire_vt     VT     VSS cparasitic c=30f
xwire_vh     VH     VSS cparasitic c=20f
xwire_vl     VL     VSS cparasitic c=20f
xwire_vl1    VL1    VSS cparasitic c=20f
xwire_nbias  NBIAS  VSS cparasitic c=20f
xwire_cmpclk CMPCLK VSS cparasitic c=15f
xwire_cmp    CMP    VSS cparasitic c=10f
xwire_cal    CAL    VSS cparasitic c=10f
xwire_zen    ZEN    VSS cparasitic c=10f
xwire_zh     ZH     VSS cparasitic c=5f
xwire_zl     ZL     VSS cparasitic c=5f
xwire_zl1    ZL1    VSS cparasitic c=5f

* ------------------------------------------------------------------------------
* Controller in d_cosim, one library a 32-bit output page
* ------------------------------------------------------------------------------

* Bridges switch at VIN/2 of the corner, with 100 ps edges and delays set here
* because XSPICE's 1 ns defaults would add a whole nanosecond to every path.
.model bridge_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
.model controller_page0 d_cosim simulation="$ROOT/build/cosim/railkeep_cosim_page0.so"
.model controller_page1 d_cosim simulation="$ROOT/build/cosim/railkeep_cosim_page1.so"
.model controller_page2 d_cosim simulation="$ROOT/build/cosim/railkeep_cosim_page2.so"
.model controller_page3 d_cosim simulation="$ROOT/build/cosim/railkeep_cosim_page3.so"

* din node list, MSB first
abridge_in [PRESET_TRIM[4] PRESET_TRIM[3] PRESET_TRIM[2] PRESET_TRIM[1] PRESET_TRIM[0] PRESET_CODE[10]
+ PRESET_CODE[9] PRESET_CODE[8] PRESET_CODE[7] PRESET_CODE[6] PRESET_CODE[5] PRESET_CODE[4]
+ PRESET_CODE[3] PRESET_CODE[2] PRESET_CODE[1] PRESET_CODE[0] PRESET ZL1
+ ZL ZH CMP ENI CLKI]
+ [d_ptrim4 d_ptrim3 d_ptrim2 d_ptrim1 d_ptrim0 d_pcode10
+ d_pcode9 d_pcode8 d_pcode7 d_pcode6 d_pcode5 d_pcode4
+ d_pcode3 d_pcode2 d_pcode1 d_pcode0 d_preset d_zl1
+ d_zl d_zh d_cmp d_en d_clk] bridge_in
actrl0 [d_ptrim4 d_ptrim3 d_ptrim2 d_ptrim1 d_ptrim0 d_pcode10 d_pcode9 d_pcode8
+ d_pcode7 d_pcode6 d_pcode5 d_pcode4 d_pcode3 d_pcode2 d_pcode1 d_pcode0
+ d_preset d_zl1 d_zl d_zh d_cmp d_en d_clk]
+ [d_spare31 d_spare30 d_spare29 d_spare28 d_spare27 d_spare26 d_spare25 d_spare24
+ d_spare23 d_spare22 d_spare21 d_spare20 d_spare19 d_w18 d_w17 d_w16
+ d_w15 d_w14 d_w13 d_w12 d_w11 d_w10 d_w9 d_w8
+ d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0] controller_page0
actrl1 [d_ptrim4 d_ptrim3 d_ptrim2 d_ptrim1 d_ptrim0 d_pcode10 d_pcode9 d_pcode8
+ d_pcode7 d_pcode6 d_pcode5 d_pcode4 d_pcode3 d_pcode2 d_pcode1 d_pcode0
+ d_preset d_zl1 d_zl d_zh d_cmp d_en d_clk]
+ [d_w63 d_w62 d_w61 d_w60 d_w59 d_w58 d_w57 d_w56
+ d_w55 d_w54 d_w53 d_w52 d_w51 d_w50 d_w49 d_w48
+ d_w47 d_w46 d_w45 d_w44 d_w43 d_w42 d_w41 d_w40
+ d_w39 d_w38 d_w37 d_w36 d_w35 d_w34 d_w33 d_w32] controller_page1
actrl2 [d_ptrim4 d_ptrim3 d_ptrim2 d_ptrim1 d_ptrim0 d_pcode10 d_pcode9 d_pcode8
+ d_pcode7 d_pcode6 d_pcode5 d_pcode4 d_pcode3 d_pcode2 d_pcode1 d_pcode0
+ d_preset d_zl1 d_zl d_zh d_cmp d_en d_clk]
+ [d_w95 d_w94 d_w93 d_w92 d_w91 d_w90 d_w89 d_w88
+ d_w87 d_w86 d_w85 d_w84 d_w83 d_w82 d_w81 d_w80
+ d_w79 d_w78 d_w77 d_w76 d_w75 d_w74 d_w73 d_w72
+ d_w71 d_w70 d_w69 d_w68 d_w67 d_w66 d_w65 d_w64] controller_page2
actrl3 [d_ptrim4 d_ptrim3 d_ptrim2 d_ptrim1 d_ptrim0 d_pcode10 d_pcode9 d_pcode8
+ d_pcode7 d_pcode6 d_pcode5 d_pcode4 d_pcode3 d_pcode2 d_pcode1 d_pcode0
+ d_preset d_zl1 d_zl d_zh d_cmp d_en d_clk]
+ [d_spare127 d_spare126 d_spare125 d_spare124 d_spare123 d_spare122 d_spare121 d_spare120
+ d_spare119 d_spare118 d_spare117 d_spare116 d_spare115 d_spare114 d_spare113 d_spare112
+ d_w111 d_w110 d_w109 d_w108 d_w107 d_w106 d_w105 d_w104
+ d_w103 d_w102 d_w101 d_w100 d_w99 d_w98 d_w97 d_w96] controller_page3
abridge_out [d_w0 d_w1 d_w2 d_w3 d_w4 d_w5 d_w6 d_w7
+ d_w8 d_w9 d_w10 d_w11 d_w12 d_w13 d_w14 d_w15
+ d_w16 d_w17 d_w18 d_w32 d_w33 d_w34 d_w35 d_w36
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
+ [CODE[0] CODE[1] CODE[2] CODE[3] CODE[4] CODE[5] CODE[6] CODE[7]
+ CODE[8] CODE[9] CODE[10] TRIM[0] TRIM[1] TRIM[2] TRIM[3] TRIM[4]
+ CAL ZEN LOCKED COARSE[0] COARSE[1] COARSE[2] COARSE[3] COARSE[4]
+ COARSE[5] COARSE[6] COARSE[7] COARSE[8] COARSE[9] COARSE[10] COARSE[11] COARSE[12]
+ COARSE[13] COARSE[14] COARSE[15] FINE[0] FINE[1] FINE[2] FINE[3] FINE[4]
+ FINE[5] FINE[6] FINE[7] FINE[8] FINE[9] FINE[10] FINE[11] FINE[12]
+ FINE[13] FINE[14] FINE[15] FINE[16] FINE[17] FINE[18] FINE[19] FINE[20]
+ FINE[21] FINE[22] FINE[23] FINE[24] FINE[25] FINE[26] FINE[27] FINE[28]
+ FINE[29] FINE[30] FINE[31] FINE[32] FINE[33] FINE[34] FINE[35] FINE[36]
+ FINE[37] FINE[38] FINE[39] FINE[40] FINE[41] FINE[42] FINE[43] FINE[44]
+ FINE[45] FINE[46] FINE[47] FINE[48] FINE[49] FINE[50] FINE[51] FINE[52]
+ FINE[53] FINE[54] FINE[55] FINE[56] FINE[57] FINE[58] FINE[59] FINE[60]
+ FINE[61] FINE[62] FINE[63]] bridge_out

.ends elm_railkeep
