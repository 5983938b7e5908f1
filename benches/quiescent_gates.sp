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

* Each cap_cmim of the kit has its plate behind a 55 mOhm resistor, on an
* internal node that uic would start at 0 V whatever its pin is set to. So
* the plates of C_OUT (37 units) and of the ladder's tap capacitors are set
* by name, and a renamed unit shows as VOUT or a tap starting near 0 V.
.ic v(xdut.xladder.xcvt.1)=0.80 v(xdut.xladder.xctap[2].1)=0.84
+ v(xdut.xladder.xctap[1].1)=0.76 v(xdut.xladder.xctap[0].1)=0.72
.ic v(xdut.xcout.xc[36].1)=0.8 v(xdut.xcout.xc[35].1)=0.8 v(xdut.xcout.xc[34].1)=0.8 v(xdut.xcout.xc[33].1)=0.8
+ v(xdut.xcout.xc[32].1)=0.8 v(xdut.xcout.xc[31].1)=0.8 v(xdut.xcout.xc[30].1)=0.8 v(xdut.xcout.xc[29].1)=0.8
+ v(xdut.xcout.xc[28].1)=0.8 v(xdut.xcout.xc[27].1)=0.8 v(xdut.xcout.xc[26].1)=0.8 v(xdut.xcout.xc[25].1)=0.8
+ v(xdut.xcout.xc[24].1)=0.8 v(xdut.xcout.xc[23].1)=0.8 v(xdut.xcout.xc[22].1)=0.8 v(xdut.xcout.xc[21].1)=0.8
+ v(xdut.xcout.xc[20].1)=0.8 v(xdut.xcout.xc[19].1)=0.8 v(xdut.xcout.xc[18].1)=0.8 v(xdut.xcout.xc[17].1)=0.8
+ v(xdut.xcout.xc[16].1)=0.8 v(xdut.xcout.xc[15].1)=0.8 v(xdut.xcout.xc[14].1)=0.8 v(xdut.xcout.xc[13].1)=0.8
+ v(xdut.xcout.xc[12].1)=0.8 v(xdut.xcout.xc[11].1)=0.8 v(xdut.xcout.xc[10].1)=0.8 v(xdut.xcout.xc[9].1)=0.8
+ v(xdut.xcout.xc[8].1)=0.8 v(xdut.xcout.xc[7].1)=0.8 v(xdut.xcout.xc[6].1)=0.8 v(xdut.xcout.xc[5].1)=0.8
+ v(xdut.xcout.xc[4].1)=0.8 v(xdut.xcout.xc[3].1)=0.8 v(xdut.xcout.xc[2].1)=0.8 v(xdut.xcout.xc[1].1)=0.8
+ v(xdut.xcout.xc[0].1)=0.8

* KLU for the 128,000 equations. The deck has no .noise, which KLU breaks.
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
