model_vout: array, comp groups, zone thresholds, load sink and C_OUT on VOUT
* ------------------------------------------------------------------------------
* model_vout.sp         Model parameters of every block on VOUT
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supply, taps, bias and enables
* ------------------------------------------------------------------------------

vsupply   supply    0          {vdd}
rsupply   supply    VIN        1
csupply   VIN       0          100p

* Tap sources through the ladder's source impedance, moved by the sweeps
vh_src    vh_src    0          0.84
rh        vh_src    VH         40k
ch        VH        0          1p
vl_src    vl_src    0          0.76
rl        vl_src    VL         40k
cl        VL        0          1p
vl1_src   vl1_src   0          0.72
rl1       vl1_src   VL1        40k
cl1       VL1       0          1p

* The ladder itself, read for the tap voltages
vreference ref_src  0          1.0
rreference ref_src  VREF       100
xladder   VREF TAP_VH TAP_VT TAP_VL TAP_VL1 0 ref_ladder

ibias     VIN       IBIAS      5u
xbias     VIN 0 IBIAS VIN NBIAS bias

vzen      zen_src   0          0
rzen      zen_src   ZEN        50
vhen      hen_src   0          0
rhen      hen_src   HEN        50

* ------------------------------------------------------------------------------
* VOUT and the blocks on it, each through its own sense source
* ------------------------------------------------------------------------------

vout      VOUT      0          0.8 ac 1
vgroups   PATH_OUT  VOUT       0
varray    ARRAY_OUT VOUT       0
vcap      CAP_OUT   VOUT       0

xdroop    VIN 0 PATH_OUT VH VL VL1 NBIAS ZEN HEN ZH ZL ZL1 HOLD droop_path
xcout     CAP_OUT 0 c_out

vhold     ARRAY_HOLD 0         0
vcoarse   COARSE    0          0
* Fine bits set from a code sweep, FINE_0 first, so that one DC sweep adds
* one unit a step
vcode     CODE      0          0
bfine0   FINE_0   0 v = v(CODE) > 0.5 ? {vdd} : 0
bfine1   FINE_1   0 v = v(CODE) > 1.5 ? {vdd} : 0
bfine2   FINE_2   0 v = v(CODE) > 2.5 ? {vdd} : 0
bfine3   FINE_3   0 v = v(CODE) > 3.5 ? {vdd} : 0
bfine4   FINE_4   0 v = v(CODE) > 4.5 ? {vdd} : 0
bfine5   FINE_5   0 v = v(CODE) > 5.5 ? {vdd} : 0
bfine6   FINE_6   0 v = v(CODE) > 6.5 ? {vdd} : 0
bfine7   FINE_7   0 v = v(CODE) > 7.5 ? {vdd} : 0
bfine8   FINE_8   0 v = v(CODE) > 8.5 ? {vdd} : 0
bfine9   FINE_9   0 v = v(CODE) > 9.5 ? {vdd} : 0
bfine10  FINE_10  0 v = v(CODE) > 10.5 ? {vdd} : 0
bfine11  FINE_11  0 v = v(CODE) > 11.5 ? {vdd} : 0
bfine12  FINE_12  0 v = v(CODE) > 12.5 ? {vdd} : 0
bfine13  FINE_13  0 v = v(CODE) > 13.5 ? {vdd} : 0
bfine14  FINE_14  0 v = v(CODE) > 14.5 ? {vdd} : 0
bfine15  FINE_15  0 v = v(CODE) > 15.5 ? {vdd} : 0
bfine16  FINE_16  0 v = v(CODE) > 16.5 ? {vdd} : 0
bfine17  FINE_17  0 v = v(CODE) > 17.5 ? {vdd} : 0
bfine18  FINE_18  0 v = v(CODE) > 18.5 ? {vdd} : 0
bfine19  FINE_19  0 v = v(CODE) > 19.5 ? {vdd} : 0
bfine20  FINE_20  0 v = v(CODE) > 20.5 ? {vdd} : 0
bfine21  FINE_21  0 v = v(CODE) > 21.5 ? {vdd} : 0
bfine22  FINE_22  0 v = v(CODE) > 22.5 ? {vdd} : 0
bfine23  FINE_23  0 v = v(CODE) > 23.5 ? {vdd} : 0
bfine24  FINE_24  0 v = v(CODE) > 24.5 ? {vdd} : 0
bfine25  FINE_25  0 v = v(CODE) > 25.5 ? {vdd} : 0
bfine26  FINE_26  0 v = v(CODE) > 26.5 ? {vdd} : 0
bfine27  FINE_27  0 v = v(CODE) > 27.5 ? {vdd} : 0
bfine28  FINE_28  0 v = v(CODE) > 28.5 ? {vdd} : 0
bfine29  FINE_29  0 v = v(CODE) > 29.5 ? {vdd} : 0
bfine30  FINE_30  0 v = v(CODE) > 30.5 ? {vdd} : 0
bfine31  FINE_31  0 v = v(CODE) > 31.5 ? {vdd} : 0
bfine32  FINE_32  0 v = v(CODE) > 32.5 ? {vdd} : 0
bfine33  FINE_33  0 v = v(CODE) > 33.5 ? {vdd} : 0
bfine34  FINE_34  0 v = v(CODE) > 34.5 ? {vdd} : 0
bfine35  FINE_35  0 v = v(CODE) > 35.5 ? {vdd} : 0
bfine36  FINE_36  0 v = v(CODE) > 36.5 ? {vdd} : 0
bfine37  FINE_37  0 v = v(CODE) > 37.5 ? {vdd} : 0
bfine38  FINE_38  0 v = v(CODE) > 38.5 ? {vdd} : 0
bfine39  FINE_39  0 v = v(CODE) > 39.5 ? {vdd} : 0
bfine40  FINE_40  0 v = v(CODE) > 40.5 ? {vdd} : 0
bfine41  FINE_41  0 v = v(CODE) > 41.5 ? {vdd} : 0
bfine42  FINE_42  0 v = v(CODE) > 42.5 ? {vdd} : 0
bfine43  FINE_43  0 v = v(CODE) > 43.5 ? {vdd} : 0
bfine44  FINE_44  0 v = v(CODE) > 44.5 ? {vdd} : 0
bfine45  FINE_45  0 v = v(CODE) > 45.5 ? {vdd} : 0
bfine46  FINE_46  0 v = v(CODE) > 46.5 ? {vdd} : 0
bfine47  FINE_47  0 v = v(CODE) > 47.5 ? {vdd} : 0
bfine48  FINE_48  0 v = v(CODE) > 48.5 ? {vdd} : 0
bfine49  FINE_49  0 v = v(CODE) > 49.5 ? {vdd} : 0
bfine50  FINE_50  0 v = v(CODE) > 50.5 ? {vdd} : 0
bfine51  FINE_51  0 v = v(CODE) > 51.5 ? {vdd} : 0
bfine52  FINE_52  0 v = v(CODE) > 52.5 ? {vdd} : 0
bfine53  FINE_53  0 v = v(CODE) > 53.5 ? {vdd} : 0
bfine54  FINE_54  0 v = v(CODE) > 54.5 ? {vdd} : 0
bfine55  FINE_55  0 v = v(CODE) > 55.5 ? {vdd} : 0
bfine56  FINE_56  0 v = v(CODE) > 56.5 ? {vdd} : 0
bfine57  FINE_57  0 v = v(CODE) > 57.5 ? {vdd} : 0
bfine58  FINE_58  0 v = v(CODE) > 58.5 ? {vdd} : 0
bfine59  FINE_59  0 v = v(CODE) > 59.5 ? {vdd} : 0
bfine60  FINE_60  0 v = v(CODE) > 60.5 ? {vdd} : 0
bfine61  FINE_61  0 v = v(CODE) > 61.5 ? {vdd} : 0
bfine62  FINE_62  0 v = v(CODE) > 62.5 ? {vdd} : 0
bfine63  FINE_63  0 v = v(CODE) > 63.5 ? {vdd} : 0

xarray    VIN 0 ARRAY_OUT ARRAY_HOLD
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 COARSE
+ FINE_63 FINE_62 FINE_61 FINE_60 FINE_59 FINE_58 FINE_57 FINE_56
+ FINE_55 FINE_54 FINE_53 FINE_52 FINE_51 FINE_50 FINE_49 FINE_48
+ FINE_47 FINE_46 FINE_45 FINE_44 FINE_43 FINE_42 FINE_41 FINE_40
+ FINE_39 FINE_38 FINE_37 FINE_36 FINE_35 FINE_34 FINE_33 FINE_32
+ FINE_31 FINE_30 FINE_29 FINE_28 FINE_27 FINE_26 FINE_25 FINE_24
+ FINE_23 FINE_22 FINE_21 FINE_20 FINE_19 FINE_18 FINE_17 FINE_16
+ FINE_15 FINE_14 FINE_13 FINE_12 FINE_11 FINE_10 FINE_9 FINE_8
+ FINE_7 FINE_6 FINE_5 FINE_4 FINE_3 FINE_2 FINE_1 FINE_0
+ power_array

* wires and synchroniser inputs, as in the top cell
xwire_hold HOLD     0          cparasitic c=40f
xwire_zh   ZH       0          cparasitic c=5f
xwire_zl   ZL       0          cparasitic c=5f
xwire_zl1  ZL1      0          cparasitic c=5f

* ------------------------------------------------------------------------------
* Load sinks of the regulator testbench
* ------------------------------------------------------------------------------

* One copy steps from 0.4 to 3 mA in 20 ns as the load step does, the other
* carries 3 mA for the sweep of its current against VOUT.
vload_sup load_sup  0          2.0
iload_ref load_sup  LOADREF    pwl(0 40u 20n 40u 40n 300u)
xload_ref LOADREF   LOADREF 0 0 sg13_lv_nmos w=20u l=1u ng=2 m=1
xload     load_node LOADREF 0 0 sg13_lv_nmos w=20u l=1u ng=2 m=10
vload     VOUT      load_node  0

ifull_ref load_sup  FULLREF    300u
xfull_ref FULLREF   FULLREF 0 0 sg13_lv_nmos w=20u l=1u ng=2 m=1
xfull     full_node FULLREF 0 0 sg13_lv_nmos w=20u l=1u ng=2 m=10
vfull     VOUT      full_node  0

* A 1 TOhm shunt on every node carries the comparators through their trip
* points in the threshold sweeps, as in the droop response bench
.options method=gear reltol=1e-4 rshunt=1e12 itl2=200
* itl2 200 (DC sweep iterations a point, default 50): at slow and -40 C the
* falling threshold sweep needs more than 50 Newton steps where ZL flips
* at 0.7615 V, and ngspice then stopped the bench

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let supply_level = @vsupply[dc]

* ------------------------------------------------------------------------------
* Tap voltages and the capacitance on VOUT at 0.8 V
* ------------------------------------------------------------------------------

op
let tap_vh = v(TAP_VH)
let tap_vt = v(TAP_VT)
let tap_vl = v(TAP_VL)
let tap_vl1 = v(TAP_VL1)
echo "figure tap_vh $&tap_vh"
echo "figure tap_vt $&tap_vt"
echo "figure tap_vl $&tap_vl"
echo "figure tap_vl1 $&tap_vl1"

ac lin 1 2meg 2meg
let capacitance = -imag(i(vout)) / (2 * pi * 2e6)
echo "figure capacitance $&capacitance"

* ------------------------------------------------------------------------------
* Array against VOUT: every unit off, 64 fine units, one coarse unit
* ------------------------------------------------------------------------------

dc vout 0 1.4 0.02
let array_off = i(varray)
let load_full = i(vfull)
wrdata model_array_off.dat array_off load_full

alter vcode dc = 64
dc vout 0 1.4 0.02
let array_fine = i(varray)
wrdata model_array_fine.dat array_fine

alter vcode dc = 0
alter vcoarse dc = $&supply_level
dc vout 0 1.4 0.02
let array_coarse = i(varray)
wrdata model_array_coarse.dat array_coarse
alter vcoarse dc = 0

* ------------------------------------------------------------------------------
* Comp groups against VOUT, each held on by its tap
* ------------------------------------------------------------------------------

alter vzen dc = $&supply_level
alter vl_src dc = $&supply_level
alter vl1_src dc = 0
dc vout 0 1.4 0.02
let group1 = i(vgroups)
wrdata model_group1.dat group1

alter vl_src dc = 0
alter vl1_src dc = $&supply_level
dc vout 0 1.4 0.02
let group2 = i(vgroups)
wrdata model_group2.dat group2

alter vl1_src dc = 0
dc vout 0 1.4 0.02
let groups_off = i(vgroups)
wrdata model_groups_off.dat groups_off

* ------------------------------------------------------------------------------
* Zone thresholds, VOUT swept up and then down with ZEN low
* ------------------------------------------------------------------------------

* Each sweep starts from the state the one before left, so the two show the
* hysteresis. The sweeps pass VIN at 0.9 V, because with mismatch ZH can trip
* above 0.88 V there
alter vzen dc = 0
alter vh_src dc = 0.84
alter vl_src dc = 0.76
alter vl1_src dc = 0.72
dc vout 0.68 0.98 0.5m
let zh_up = v(ZH)
let zl_up = v(ZL)
let zl1_up = v(ZL1)
wrdata model_zone_up.dat zh_up zl_up zl1_up
dc vout 0.98 0.68 -0.5m
let zh_down = v(ZH)
let zl_down = v(ZL)
let zl1_down = v(ZL1)
wrdata model_zone_down.dat zh_down zl_down zl1_down

* ------------------------------------------------------------------------------
* Each fine unit at VOUT 0.8 V, one more unit a step
* ------------------------------------------------------------------------------

dc vcode 0 64 1
let code_current = i(varray)
wrdata model_units.dat code_current

* ------------------------------------------------------------------------------
* Load step at VOUT 0.8 V
* ------------------------------------------------------------------------------

tran 0.1n 120n
let load_step = i(vload)
wrdata model_load.dat load_step
.endc
.end
