quiescent: supply, reference and bias current less the load in TRACK

.param iload=0.1m
.param t_enable=0.1u
.include $ROOT/spice/droop_path.spice
.include $ROOT/spice/elm_railkeep.spice
.include $ROOT/benches/fixture.spice

iload_ref load_sup LOADREF {iload/10}

.save i(vin) i(vref) i(vibias) i(vload) v(LOCKED)

.control
tran 0.5n 8u
let ivin = i(vin)
let ivref = i(vref)
let iibias = i(vibias)
let iload = i(vload)
set wr_singlescale
set wr_vecnames
wrdata quiescent.dat ivin ivref iibias iload
.endc
.end
