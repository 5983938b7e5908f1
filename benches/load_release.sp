load_release: warm start at 3 mA, then release to 0.1 mA in 20 ns
* ------------------------------------------------------------------------------
* load_release.sp       Release from 3 to 0.1 mA after a warm start
* ------------------------------------------------------------------------------

* From the code stored at 3 mA, LOCKED rises 1.54 us after EN at typical and
* 2.54 us after it at slow, so a release at 4 us follows over 1 us of lock.
.param t_enable=0.1u
.param t_release=4u
.param preset=1 preset_code={code_3m} preset_trim=0
.include $ROOT/spice/droop_path.spice
.include $ROOT/spice/elm_railkeep.spice
.include $ROOT/spice/railkeep_ctrl_cosim.spice
.include $ROOT/benches/fixture.spice

iload_ref load_sup LOADREF pwl(0 300u {t_release} 300u {t_release+20n} 10u)

.save v(VOUT) v(LOCKED)

.control
tran 0.5n 6.5u
let vout = v(VOUT)
let locked = v(LOCKED)
set wr_singlescale
set wr_vecnames
wrdata load_release.dat vout locked
.endc
.end
