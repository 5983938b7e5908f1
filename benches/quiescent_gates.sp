quiescent_gates: supply, reference, bias and logic current in TRACK, gate-level controller
* ------------------------------------------------------------------------------
* quiescent_gates.sp    Quiescent current with the routed controller
* ------------------------------------------------------------------------------

* The controller is the flow's routed netlist on the kit's standard cells,
* which a whole start-up would take hours to simulate. The run therefore
* starts warm, with VOUT at 0.80 V and the balance code stored at this
* supply, and PRESET skips the trim.
.param iload=0.1m
.param t_enable=0.1u
.param preset=1 preset_code={code_01m} preset_trim=0
.include $ROOT/spice/droop_path.spice
.include $ROOT/spice/elm_railkeep.spice
.include $ROOT/build/gates/railkeep_ctrl.spice
.include $ROOT/benches/fixture.spice

* Load wakes with the code
* The stored code reaches the array 0.44 us after EN. The array is off
* until then, and the load alone would pull VOUT 0.3 V down.
.param t_load=0.54u
iload_ref load_sup LOADREF pwl(0 0 {t_load} 0 {t_load+20n} {iload/10})

* ------------------------------------------------------------------------------
* Start without an operating point
* ------------------------------------------------------------------------------

* The operating point of the routed controller (35,498 transistors) sat 2.5
* hours in gmin stepping without converging, so the run starts by uic. EN is
* low until t_enable and resets every register asynchronously, so the logic
* needs no start state. The supply, the ladder taps and VOUT are set here,
* because uic starts every other node at 0 V, and with VIN at 0 V the power
* array's junctions empty C_OUT within picoseconds.
.ic v(vin_node)={vdd} v(VIN)={vdd} v(VOUT)=0.8
.ic v(xdut.vh)=0.84 v(xdut.vt)=0.80 v(xdut.vl)=0.76 v(xdut.vl1)=0.72

* KLU factors the 128,000 equations about as fast as ngspice's default
* sparse solver evaluates the devices. The deck has no .noise, which KLU
* would break.
.options klu

.save i(vin) i(vref) i(vibias) i(vload) i(v.xdut.vlogic) v(VOUT) v(LOCKED)
.save v(CODE_10) v(CODE_9) v(CODE_8) v(CODE_7) v(CODE_6) v(CODE_5)
.save v(CODE_4) v(CODE_3) v(CODE_2) v(CODE_1) v(CODE_0)

* The 0.5 ns step limit of the d_cosim decks serves the controller's output
* delay there. Gates have none, so steps may grow to 2 ns between clock edges.
.control
tran 0.5n 2.1u 0 2n uic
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
