load_step: whole sequence, then 0.4 to 3 mA in 20 ns at 8 us

.param t_enable=0.1u
.param preset=0 preset_code=0 preset_trim=0
.include $ROOT/spice/droop_path.spice
.include $ROOT/spice/elm_railkeep.spice
.include $ROOT/spice/railkeep_ctrl_cosim.spice
.include $ROOT/benches/fixture.spice

iload_ref load_sup LOADREF pwl(0 40u 8u 40u 8.02u 300u)

.save v(VOUT) v(LOCKED)

.control
tran 0.5n 12u
let vout = v(VOUT)
let locked = v(LOCKED)
set wr_singlescale
set wr_vecnames
wrdata load_step.dat vout locked
.endc
.end
