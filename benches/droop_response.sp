droop_response: zone thresholds, comp group turn-on and HOLD delays on VOUT ramps

* ------------------------------------------------------------------------------
* droop_response.sp     Droop path delays, HOLD delays, thresholds, currents
* ------------------------------------------------------------------------------

.param t_ramp = 40n
.param t_bits = 85n
.param t_hold = 110n
.param t_free = 140n
.include $ROOT/spice/droop_path.spice

* ------------------------------------------------------------------------------
* Supply, taps, bias and enable
* ------------------------------------------------------------------------------

vsupply   supply    0          {vdd}
rsupply   supply    vin_node   1
csupply   vin_node  0          100p
vin       vin_node  VIN        0
varray_in vin_node  ARRAY_VIN  0

* Tap sources through the ladder's source impedance and decoupling
vh_src    vh_src    0          0.84
rh        vh_src    VH         40k
ch        VH        0          1p
vl_src    vl_src    0          0.76
rl        vl_src    VL         40k
cl        VL        0          1p
vl1_src   vl1_src   0          0.72
rl1       vl1_src   VL1        40k
cl1       VL1       0          1p

* Copy of the bias cell's diode, fed from its own supply so that path_ua
* counts the droop path alone
vbias_sup bias_sup  0          {vdd}
ibias     bias_sup  NBIAS      5u
xdiode    NBIAS     NBIAS      0 0 sg13_lv_nmos w=1u l=8u ng=1 m=1

venable   zen_src   0          {vdd}
renable   zen_src   ZEN        50

* ------------------------------------------------------------------------------
* VOUT ramps
* ------------------------------------------------------------------------------

* A stiff source stands in for C_OUT and the load, so that each ramp keeps its
* slope while the groups or the array switch. The droop ramp falls at 10 mV/ns
* to 0.66 V so that both flags fire, then returns to 0.70 V, still below VL1
* less the hysteresis, where the group current is read in vsense. Back at
* 0.80 V the array bits are set, VOUT rises through VH at 14.5 mV/ns (HOLD
* set) and then falls at 15 mV/ns (HOLD release), stopping short of VL.
vramp     ramp_src  0          pwl(0 0.80 {t_ramp} 0.80 {t_ramp+14n} 0.66 {t_ramp+18n} 0.70
+                                  75n 0.70 80n 0.80 {t_hold} 0.80
+                                  {t_hold+6.2069n} 0.89 {t_free} 0.89
+                                  {t_free+7.3333n} 0.78 {t_free+30n} 0.78)
rramp     ramp_src  ramp_node  0.1
vsense    VOUT      ramp_node  0
varray    ARRAY_OUT ramp_node  0

* Every bit is set, so each of the 80 drivers swings its unit gate on HOLD
vbits     BITS      0          pwl(0 0 {t_bits} 0 {t_bits+0.2n} {vdd})

* ------------------------------------------------------------------------------
* Droop path and its loads
* ------------------------------------------------------------------------------

xdroop    VIN 0 VOUT VH VL VL1 NBIAS ZEN ZEN ZH ZL ZL1 HOLD droop_path

xarray    ARRAY_VIN 0 ARRAY_OUT HOLD
+ BITS BITS BITS BITS BITS BITS BITS BITS BITS BITS
+ BITS BITS BITS BITS BITS BITS BITS BITS BITS BITS
+ BITS BITS BITS BITS BITS BITS BITS BITS BITS BITS
+ BITS BITS BITS BITS BITS BITS BITS BITS BITS BITS
+ BITS BITS BITS BITS BITS BITS BITS BITS BITS BITS
+ BITS BITS BITS BITS BITS BITS BITS BITS BITS BITS
+ BITS BITS BITS BITS BITS BITS BITS BITS BITS BITS
+ BITS BITS BITS BITS BITS BITS BITS BITS BITS BITS
+ power_array

* top-level wires and synchroniser inputs, as in the top cell
cload_zh   ZH       0          5f
cload_zl   ZL       0          5f
cload_zl1  ZL1      0          5f
xwire_hold HOLD     0          cparasitic c=40f

.options method=gear reltol=1e-4
.save v(VIN) v(VOUT) v(VH) v(VL) v(VL1) v(ZH) v(ZL) v(ZL1) v(HOLD)
+ v(xdroop.GATE1) v(xdroop.GATE2) i(vin) i(vsense)

.control
set num_threads=1

* unit gates of the array
let bit = 0
while bit < 64
  save v(xarray.fgate[$&bit])
  let bit = bit + 1
end
let bit = 0
while bit < 16
  save v(xarray.cgate[$&bit])
  let bit = bit + 1
end

* sentinels: a measure that fails leaves its figure unprinted
let t_vl = -1
let t_vl1 = -1
let t_zl = -1
let t_zl1 = -1
let t_gate1 = -1
let t_gate2 = -1
let v_supply = 0
let half = 0
let gate1_end = 0
let gate2_end = 0
let t_vl_alone = -1
let i_path = 0
let i_both = 0
let t_half = -1
let i_group1 = 0
let t_vh = -1
let t_zh = -1
let t_off = -1
let t_on = -1
let t_release = -1
let gates_missed = 0
let zh_up = -1
let zh_down = -1
let zl_up = -1
let zl_down = -1
let zl1_up = -1
let zl1_down = -1

* ------------------------------------------------------------------------------
* Run 1: both flags fire, then HOLD sets and releases
* ------------------------------------------------------------------------------

tran 20p 170n
meas tran v_supply find v(VIN) at=35n > /dev/null
let half = v_supply / 2
meas tran i_path avg i(vin) from=30n to=38n > /dev/null
meas tran t_vl when v(VOUT)=v(VL) fall=1 > /dev/null
meas tran t_vl1 when v(VOUT)=v(VL1) fall=1 > /dev/null
meas tran t_zl when v(ZL)=$&half rise=1 > /dev/null
meas tran t_zl1 when v(ZL1)=$&half rise=1 > /dev/null

* The groups are mirrors, so each gate settles at its own level above VSS.
* The driver delay runs to 90 % of the swing from VIN to that level.
meas tran gate1_end find v(xdroop.GATE1) at=66n > /dev/null
meas tran gate2_end find v(xdroop.GATE2) at=66n > /dev/null
let gate1_on = gate1_end + (v_supply - gate1_end) / 10
let gate2_on = gate2_end + (v_supply - gate2_end) / 10
meas tran t_gate1 when v(xdroop.GATE1)=$&gate1_on fall=1 > /dev/null
meas tran t_gate2 when v(xdroop.GATE2)=$&gate2_on fall=1 > /dev/null
meas tran i_both avg i(vsense) from=68n to=75n > /dev/null

* HOLD set: VH crossing to the last unit gate within 10 % of VIN. VIN is read
* with the array held off, the level the gates settle at.
let vin_held = 0
meas tran vin_held find v(VIN) at=139n > /dev/null
let gate_off = 0.9 * vin_held
meas tran t_vh when v(VOUT)=v(VH) rise=1 from=100n > /dev/null
meas tran t_zh when v(ZH)=$&half rise=1 from=100n > /dev/null
let t_gate = -1
let bit = 0
while bit < 64
  let t_gate = -1
  meas tran t_gate when v(xarray.fgate[$&bit])=$&gate_off rise=1 from=100n > /dev/null
  if t_gate < 0
    let gates_missed = gates_missed + 1
  end
  if t_gate > t_off
    let t_off = t_gate
  end
  let bit = bit + 1
end
let bit = 0
while bit < 16
  let t_gate = -1
  meas tran t_gate when v(xarray.cgate[$&bit])=$&gate_off rise=1 from=100n > /dev/null
  if t_gate < 0
    let gates_missed = gates_missed + 1
  end
  if t_gate > t_off
    let t_off = t_gate
  end
  let bit = bit + 1
end

* ------------------------------------------------------------------------------
* Run 2: VL1 moved out of reach, so group 1 is on alone
* ------------------------------------------------------------------------------

alter vl1_src dc=0.5
tran 20p 75n
meas tran i_group1 avg i(vsense) from=68n to=75n > /dev/null
let i_half = i_group1 / 2
meas tran t_vl_alone when v(VOUT)=v(VL) fall=1 > /dev/null
meas tran t_half when i(vsense)=$&i_half rise=1 > /dev/null

* ------------------------------------------------------------------------------
* Runs 3 and 4: thresholds, VOUT swept up and down with ZEN low
* ------------------------------------------------------------------------------

* Each sweep starts from the operating point of the one before, so the
* comparators keep their state and the two sweeps show the hysteresis.
alter vl1_src dc=0.72
alter venable dc=0

* At slow the downward sweep lost convergence at a trip point and stopped in
* the transient fallback. A 1 TOhm shunt on every node lets it through, with
* the same thresholds within 0.1 mV as a run with a quarter of the step.
option rshunt=1e12
dc vramp 0.68 0.88 0.2m
meas dc zh_up when v(ZH)=$&half rise=1 > /dev/null
meas dc zl_up when v(ZL)=$&half fall=1 > /dev/null
meas dc zl1_up when v(ZL1)=$&half fall=1 > /dev/null
dc vramp 0.88 0.68 -0.2m
meas dc zh_down when v(ZH)=$&half fall=1 > /dev/null
meas dc zl_down when v(ZL)=$&half rise=1 > /dev/null
meas dc zl1_down when v(ZL1)=$&half rise=1 > /dev/null

* ------------------------------------------------------------------------------
* HOLD release, back on run 1
* ------------------------------------------------------------------------------

* From VOUT crossing ZH's own falling threshold to the last unit gate back
* within 10 % of its on level
setplot tran1
let gate_level = 0
meas tran gate_level find v(xarray.cgate[0]) at=169n > /dev/null
let gate_on = gate_level + (vin_held - gate_level) / 10
if zh_down > 0
  meas tran t_release when v(VOUT)=$&zh_down fall=1 from=140n > /dev/null
end
let bit = 0
while bit < 64
  let t_gate = -1
  meas tran t_gate when v(xarray.fgate[$&bit])=$&gate_on fall=1 from=140n > /dev/null
  if t_gate < 0
    let gates_missed = gates_missed + 1
  end
  if t_gate > t_on
    let t_on = t_gate
  end
  let bit = bit + 1
end
let bit = 0
while bit < 16
  let t_gate = -1
  meas tran t_gate when v(xarray.cgate[$&bit])=$&gate_on fall=1 from=140n > /dev/null
  if t_gate < 0
    let gates_missed = gates_missed + 1
  end
  if t_gate > t_on
    let t_on = t_gate
  end
  let bit = bit + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

if t_zl > 0 & t_vl > 0
  let zl_delay_ns = (t_zl - t_vl) * 1e9
  echo "zl_delay_ns = $&zl_delay_ns"
end
if t_zl1 > 0 & t_vl1 > 0
  let zl1_delay_ns = (t_zl1 - t_vl1) * 1e9
  echo "zl1_delay_ns = $&zl1_delay_ns"
end
if t_gate1 > 0 & t_zl > 0 & gate1_end lt v_supply - 0.2
  let driver1_ns = (t_gate1 - t_zl) * 1e9
  echo "driver1_ns = $&driver1_ns"
end
if t_gate2 > 0 & t_zl1 > 0 & gate2_end lt v_supply - 0.2
  let driver2_ns = (t_gate2 - t_zl1) * 1e9
  echo "driver2_ns = $&driver2_ns"
end
* half of the group 1 current at 0.70 V, reached on the ramp near 0.73 V
if t_half > 0 & i_group1 > 0
  let droop_response_ns = (t_half - t_vl_alone) * 1e9
  echo "droop_response_ns = $&droop_response_ns"
end
if i_group1 > 0
  let group1_ma = i_group1 * 1e3
  echo "group1_ma = $&group1_ma"
end
if i_both > 0 & i_group1 > 0
  let group2_ma = (i_both - i_group1) * 1e3
  echo "group2_ma = $&group2_ma"
end
if i_path > 0
  let path_ua = i_path * 1e6
  echo "path_ua = $&path_ua"
end

if t_zh > 0 & t_vh > 0
  let zh_delay_ns = (t_zh - t_vh) * 1e9
  echo "zh_delay_ns = $&zh_delay_ns"
end
if gates_missed = 0 & t_off > 0 & t_vh > 0
  let hold_set_ns = (t_off - t_vh) * 1e9
  echo "hold_set_ns = $&hold_set_ns"
end
if gates_missed = 0 & t_on > 0 & t_release > 0
  let hold_release_ns = (t_on - t_release) * 1e9
  echo "hold_release_ns = $&hold_release_ns"
end

* offset is the middle of the two thresholds against the tap
if zh_up > 0 & zh_down > 0
  let zh_offset_mv = ((zh_up + zh_down) / 2 - 0.84) * 1e3
  let zh_hysteresis_mv = (zh_up - zh_down) * 1e3
  echo "zh_offset_mv = $&zh_offset_mv"
  echo "zh_hysteresis_mv = $&zh_hysteresis_mv"
end
if zl_up > 0 & zl_down > 0
  let zl_offset_mv = ((zl_up + zl_down) / 2 - 0.76) * 1e3
  let zl_hysteresis_mv = (zl_up - zl_down) * 1e3
  echo "zl_offset_mv = $&zl_offset_mv"
  echo "zl_hysteresis_mv = $&zl_hysteresis_mv"
end
if zl1_up > 0 & zl1_down > 0
  let zl1_offset_mv = ((zl1_up + zl1_down) / 2 - 0.72) * 1e3
  let zl1_hysteresis_mv = (zl1_up - zl1_down) * 1e3
  echo "zl1_offset_mv = $&zl1_offset_mv"
  echo "zl1_hysteresis_mv = $&zl1_hysteresis_mv"
end
.endc
.end
