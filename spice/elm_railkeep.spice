* ------------------------------------------------------------------------------
* elm_railkeep.spice    Regulator top cell
* ------------------------------------------------------------------------------

.subckt elm_railkeep VIN VSS VOUT VREF IBIAS CLK EN LOCKED
+ CODE_10 CODE_9 CODE_8 CODE_7 CODE_6 CODE_5 CODE_4 CODE_3
+ CODE_2 CODE_1 CODE_0 TRIM_4 TRIM_3 TRIM_2 TRIM_1 TRIM_0
+ PRESET PRESET_CODE_10 PRESET_CODE_9 PRESET_CODE_8 PRESET_CODE_7 PRESET_CODE_6 PRESET_CODE_5 PRESET_CODE_4
+ PRESET_CODE_3 PRESET_CODE_2 PRESET_CODE_1 PRESET_CODE_0 PRESET_TRIM_4 PRESET_TRIM_3 PRESET_TRIM_2 PRESET_TRIM_1
+ PRESET_TRIM_0

* ------------------------------------------------------------------------------
* Analog blocks
* ------------------------------------------------------------------------------

xladder   VREF VH VT VL VL1 VSS ref_ladder
xbias     VIN VSS IBIAS ENI NBIAS bias
xdroop    VIN VSS VOUT VH VL VL1 NBIAS ZEN HEN ZH ZL ZL1 HOLD droop_path
xcmp      VIN VSS VOUT VT CAL CMPCLK TRIM_4 TRIM_3 TRIM_2 TRIM_1 TRIM_0 CMP strongarm
xarray    VIN VSS VOUT HOLD
+ COARSE_15 COARSE_14 COARSE_13 COARSE_12 COARSE_11 COARSE_10 COARSE_9 COARSE_8
+ COARSE_7 COARSE_6 COARSE_5 COARSE_4 COARSE_3 COARSE_2 COARSE_1 COARSE_0
+ FINE_63 FINE_62 FINE_61 FINE_60 FINE_59 FINE_58 FINE_57 FINE_56
+ FINE_55 FINE_54 FINE_53 FINE_52 FINE_51 FINE_50 FINE_49 FINE_48
+ FINE_47 FINE_46 FINE_45 FINE_44 FINE_43 FINE_42 FINE_41 FINE_40
+ FINE_39 FINE_38 FINE_37 FINE_36 FINE_35 FINE_34 FINE_33 FINE_32
+ FINE_31 FINE_30 FINE_29 FINE_28 FINE_27 FINE_26 FINE_25 FINE_24
+ FINE_23 FINE_22 FINE_21 FINE_20 FINE_19 FINE_18 FINE_17 FINE_16
+ FINE_15 FINE_14 FINE_13 FINE_12 FINE_11 FINE_10 FINE_9 FINE_8
+ FINE_7 FINE_6 FINE_5 FINE_4 FINE_3 FINE_2 FINE_1 FINE_0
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
xwire_hen    HEN    VSS cparasitic c=10f
xwire_hold   HOLD   VSS cparasitic c=40f
xwire_zh     ZH     VSS cparasitic c=5f
xwire_zl     ZL     VSS cparasitic c=5f
xwire_zl1    ZL1    VSS cparasitic c=5f

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------

* The logic has its own supply source, so a bench can read its current apart
* from the analog blocks. Decks include the controller view they run: the
* d_cosim wrapper or the gate-level netlist from the flow.
vlogic    VIN VDDL 0
xctrl     VDDL VSS CLKI ENI CMP ZH ZL ZL1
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
+ railkeep_ctrl

.ends elm_railkeep
