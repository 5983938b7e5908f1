model_step: warm start at the 0.4 mA code, then 0.4 to 3 mA in 20 ns
* ------------------------------------------------------------------------------
* model_step.sp         Warm-start load step for the model comparison
* ------------------------------------------------------------------------------

* The model bench puts the corner header, the cells, preset_bit_0 to
* preset_bit_10, t_step and t_stop ahead of this deck.
.param t_enable = 20n
.param t_code   = 464n
.include $ROOT/spice/elm_railkeep.spice
.include $ROOT/spice/railkeep_ctrl_cosim.spice

* ------------------------------------------------------------------------------
* Supply, reference and bias
* ------------------------------------------------------------------------------

vsupply   supply    0          {vdd}
rsupply   supply    vin_node   1
csupply   vin_node  0          100p
vin       vin_node  VIN        0

vreference ref_src  0          1.0
rreference ref_src  ref_node   100
vref      ref_node  VREF       0

vbias_sup bias_sup  0          {vdd}
ibias_src bias_sup  bias_node  5u
vibias    bias_node IBIAS      0

* ------------------------------------------------------------------------------
* Clock, enable and warm-start pins
* ------------------------------------------------------------------------------

vclock    clk_src   0  pulse(0 {vdd} 12.5n 0.2n 0.2n 12.3n 25n)
rclock    clk_src   CLK 50
.include $ROOT/benches/decision_steps.spice
venable   en_src    0  pulse(0 {vdd} {t_enable} 0.2n 0.2n 1 2)
renable   en_src    EN 50

vpreset   PRESET    0  {vdd}
vcode10   PRESET_CODE_10 0 {vdd*preset_bit_10}
vcode9    PRESET_CODE_9  0 {vdd*preset_bit_9}
vcode8    PRESET_CODE_8  0 {vdd*preset_bit_8}
vcode7    PRESET_CODE_7  0 {vdd*preset_bit_7}
vcode6    PRESET_CODE_6  0 {vdd*preset_bit_6}
vcode5    PRESET_CODE_5  0 {vdd*preset_bit_5}
vcode4    PRESET_CODE_4  0 {vdd*preset_bit_4}
vcode3    PRESET_CODE_3  0 {vdd*preset_bit_3}
vcode2    PRESET_CODE_2  0 {vdd*preset_bit_2}
vcode1    PRESET_CODE_1  0 {vdd*preset_bit_1}
vcode0    PRESET_CODE_0  0 {vdd*preset_bit_0}

* ------------------------------------------------------------------------------
* Regulator
* ------------------------------------------------------------------------------

xdut VIN 0 VOUT VREF IBIAS CLK EN LOCKED
+ CODE_10 CODE_9 CODE_8 CODE_7 CODE_6 CODE_5 CODE_4 CODE_3
+ CODE_2 CODE_1 CODE_0 TRIM_4 TRIM_3 TRIM_2 TRIM_1 TRIM_0
+ PRESET PRESET_CODE_10 PRESET_CODE_9 PRESET_CODE_8 PRESET_CODE_7 PRESET_CODE_6 PRESET_CODE_5 PRESET_CODE_4
+ PRESET_CODE_3 PRESET_CODE_2 PRESET_CODE_1 PRESET_CODE_0 0 0 0 0
+ 0
+ elm_railkeep

cread_locked LOCKED 0 10f
cread_trim4  TRIM_4 0 10f
cread_trim3  TRIM_3 0 10f
cread_trim2  TRIM_2 0 10f
cread_trim1  TRIM_1 0 10f
cread_trim0  TRIM_0 0 10f

* ------------------------------------------------------------------------------
* Load sink
* ------------------------------------------------------------------------------

* VOUT starts at its target with the array off, and the 0.4 mA load comes on
* as the stored code reaches the array (the 18th clock after EN), so the
* warm start begins balanced instead of from an empty C_OUT.
vload_sup load_sup  0          2.0
xload_ref LOADREF   LOADREF 0 0 sg13_lv_nmos w=20u l=1u ng=2 m=1
xload     load_node LOADREF 0 0 sg13_lv_nmos w=20u l=1u ng=2 m=10
vload     VOUT      load_node  0
iload_ref load_sup  LOADREF    pwl(0 0 {t_code-4n} 0 {t_code+1n} 40u
+                                  {t_step} 40u {t_step+20n} 300u)
.ic v(VOUT)=0.8

* ------------------------------------------------------------------------------
* Solver settings
* ------------------------------------------------------------------------------

* As the regulator fixture: gear, reltol 1e-3 and a 0.5 ns step for the
* controller's events, rshunt for the extracted droop path's operating point
.options method=gear reltol=1e-3 rshunt=1e12

.save v(VOUT) v(LOCKED) v(xdut.ZH) v(xdut.ZL) v(xdut.ZL1) v(xdut.HOLD)
+ v(CODE_10) v(CODE_9) v(CODE_8) v(CODE_7) v(CODE_6) v(CODE_5)
+ v(CODE_4) v(CODE_3) v(CODE_2) v(CODE_1) v(CODE_0) i(vload)

.tran 0.5n {t_stop}

.control
set num_threads=1
run
let vout = v(VOUT)
let locked = v(LOCKED)
let zh = v(xdut.ZH)
let zl = v(xdut.ZL)
let zl1 = v(xdut.ZL1)
let hold = v(xdut.HOLD)
let iload = i(vload)
let code10 = v(CODE_10)
let code9 = v(CODE_9)
let code8 = v(CODE_8)
let code7 = v(CODE_7)
let code6 = v(CODE_6)
let code5 = v(CODE_5)
let code4 = v(CODE_4)
let code3 = v(CODE_3)
let code2 = v(CODE_2)
let code1 = v(CODE_1)
let code0 = v(CODE_0)
set wr_singlescale
set wr_vecnames
wrdata model_step.dat vout locked zh zl zl1 hold iload code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
.endc
.end
