regulate: enable, calibration, lock and steady state at a fixed load

.param iload=3m
.param t_enable=0.1u
.param preset=0 preset_code=0 preset_trim=0
.include $ROOT/spice/droop_path.spice
.include $ROOT/spice/elm_railkeep.spice
.include $ROOT/spice/railkeep_ctrl_cosim.spice
.include $ROOT/benches/fixture.spice

iload_ref load_sup LOADREF {iload/10}

.save v(VOUT) v(LOCKED) v(xdut.CAL) v(xdut.VT) v(xdut.ZH) v(xdut.ZL) v(xdut.ZL1)
+ v(TRIM_4) v(TRIM_3) v(TRIM_2) v(TRIM_1) v(TRIM_0) i(vload)

.control
tran 0.5n 8u
let vout = v(VOUT)
let locked = v(LOCKED)
let cal = v(xdut.CAL)
let vt = v(xdut.VT)
let zh = v(xdut.ZH)
let zl = v(xdut.ZL)
let zl1 = v(xdut.ZL1)
let trim4 = v(TRIM_4)
let trim3 = v(TRIM_3)
let trim2 = v(TRIM_2)
let trim1 = v(TRIM_1)
let trim0 = v(TRIM_0)
let iload = i(vload)
set wr_singlescale
set wr_vecnames
wrdata regulate.dat vout locked cal vt zh zl zl1 trim4 trim3 trim2 trim1 trim0 iload
.endc
.end
