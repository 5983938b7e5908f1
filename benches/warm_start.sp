warm_start: enable from a stored code and trim, settling at a fixed load
* ------------------------------------------------------------------------------
* warm_start.sp         Warm start from a stored code and trim
* ------------------------------------------------------------------------------

* The code stored at the 0.4 mA load meets a 3 mA load at wake.
* --at stored=3m (or 0.1m) takes the code of that load instead.
.param iload=3m
.param stored=0.4m
.param t_enable=0.1u
.param preset=1
.param preset_code={stored > 1m ? code_3m : stored > 0.2m ? code_04m : code_01m}
.param preset_trim=0
.include $ROOT/spice/droop_path.spice
.include $ROOT/spice/elm_railkeep.spice
.include $ROOT/spice/railkeep_ctrl_cosim.spice
.include $ROOT/benches/fixture.spice

iload_ref load_sup LOADREF {iload/10}

.save v(VOUT) v(LOCKED) v(xdut.CAL) v(xdut.ZEN) v(xdut.HOLD) v(xdut.ZH) v(xdut.ZL) v(xdut.ZL1)
+ v(CODE_10) v(CODE_9) v(CODE_8) v(CODE_7) v(CODE_6) v(CODE_5) v(CODE_4) v(CODE_3)
+ v(CODE_2) v(CODE_1) v(CODE_0) v(PRESET) v(PRESET_CODE_10) v(PRESET_CODE_9) v(PRESET_CODE_8)
+ v(PRESET_CODE_7) v(PRESET_CODE_6) v(PRESET_CODE_5) v(PRESET_CODE_4) v(PRESET_CODE_3)
+ v(PRESET_CODE_2) v(PRESET_CODE_1) v(PRESET_CODE_0) v(TRIM_4) v(TRIM_3) v(TRIM_2) v(TRIM_1) v(TRIM_0)
+ i(vload)

.control
tran 0.5n 6u
let vout = v(VOUT)
let locked = v(LOCKED)
let cal = v(xdut.CAL)
let zen = v(xdut.ZEN)
let hold = v(xdut.HOLD)
let zh = v(xdut.ZH)
let zl = v(xdut.ZL)
let zl1 = v(xdut.ZL1)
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
let preset = v(PRESET)
let preset10 = v(PRESET_CODE_10)
let preset9 = v(PRESET_CODE_9)
let preset8 = v(PRESET_CODE_8)
let preset7 = v(PRESET_CODE_7)
let preset6 = v(PRESET_CODE_6)
let preset5 = v(PRESET_CODE_5)
let preset4 = v(PRESET_CODE_4)
let preset3 = v(PRESET_CODE_3)
let preset2 = v(PRESET_CODE_2)
let preset1 = v(PRESET_CODE_1)
let preset0 = v(PRESET_CODE_0)
let trim4 = v(TRIM_4)
let trim3 = v(TRIM_3)
let trim2 = v(TRIM_2)
let trim1 = v(TRIM_1)
let trim0 = v(TRIM_0)
let iload = i(vload)
set wr_singlescale
set wr_vecnames
wrdata warm_start.dat vout locked cal zen hold zh zl zl1 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 preset preset10 preset9 preset8 preset7 preset6 preset5 preset4 preset3 preset2 preset1 preset0 trim4 trim3 trim2 trim1 trim0 iload
.endc
.end
