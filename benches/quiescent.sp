quiescent: supply, reference and bias current in TRACK, controller in d_cosim
* ------------------------------------------------------------------------------
* quiescent.sp          Analog quiescent current, controller in d_cosim
* ------------------------------------------------------------------------------

* The same warm start as quiescent_gates.sp, with the controller in d_cosim,
* which draws nothing. The logic's current comes from the gate-level run,
* which takes hours and stays outside sign-off.
.param iload=0.1m
.param t_enable=0.1u
.param preset=1 preset_code={code_01m} preset_trim=0
.include $ROOT/spice/droop_path.spice
.include $ROOT/spice/elm_railkeep.spice
.include $ROOT/spice/railkeep_ctrl_cosim.spice
.include $ROOT/benches/fixture.spice

* Load wakes with the code
* The stored code reaches the array 0.44 us after EN. The array is off
* until then, and the load alone would pull VOUT 0.3 V down.
.param t_load=0.54u
iload_ref load_sup LOADREF pwl(0 0 {t_load} 0 {t_load+20n} {iload/10})
.ic v(VOUT)=0.8

.save i(vin) i(vref) i(vibias) i(vload) i(v.xdut.vlogic) v(VOUT) v(LOCKED)
.save v(CODE_10) v(CODE_9) v(CODE_8) v(CODE_7) v(CODE_6) v(CODE_5)
.save v(CODE_4) v(CODE_3) v(CODE_2) v(CODE_1) v(CODE_0)

.control
tran 0.5n 2.1u
let ivin = i(vin)
let ivref = i(vref)
let iibias = i(vibias)
let iload = i(vload)
let ilogic = i(v.xdut.vlogic)
let vout = v(VOUT)
let locked = v(LOCKED)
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
wrdata quiescent.dat ivin ivref iibias iload ilogic vout locked code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
.endc
.end
