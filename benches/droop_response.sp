droop_response: zone detection and comp group turn-on on a 10 mV/ns VOUT ramp

* ------------------------------------------------------------------------------
* droop_response.sp     Droop path delays, group currents and supply current
* ------------------------------------------------------------------------------

.param t_ramp=40n
.include $ROOT/spice/droop_path.spice

* ------------------------------------------------------------------------------
* Supply, taps, bias and enable
* ------------------------------------------------------------------------------

vsupply   supply    0          {vdd}
rsupply   supply    vin_node   1
csupply   vin_node  0          100p
vin       vin_node  VIN        0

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
* VOUT ramp
* ------------------------------------------------------------------------------

* A stiff source stands in for C_OUT and the load, so that the ramp keeps its
* 10 mV/ns while the groups turn on. The ramp runs on to 0.66 V so that both
* flags fire, then returns to 0.70 V, still below VL1 less the hysteresis,
* where the group current is read in vsense.
vramp     ramp_src  0          pwl(0 0.80 {t_ramp} 0.80 {t_ramp+14n} 0.66 {t_ramp+18n} 0.70)
rramp     ramp_src  ramp_node  0.1
vsense    VOUT      ramp_node  0

* ------------------------------------------------------------------------------
* Droop path and its loads
* ------------------------------------------------------------------------------

xdroop    VIN 0 VOUT VH VL VL1 NBIAS ZEN ZEN ZH ZL ZL1 HOLD droop_path

* top-level wire and synchroniser input on each flag
cload_zh  ZH        0          5f
cload_zl  ZL        0          5f
cload_zl1 ZL1       0          5f
cload_hold HOLD     0          40f

.options method=gear reltol=1e-4
.save v(VIN) v(VOUT) v(VL) v(VL1) v(ZL) v(ZL1) v(xdroop.GATE1) v(xdroop.GATE2)
+ i(vin) i(vsense)

.control
set num_threads=1

* sentinels: a measure that fails leaves its figure unprinted
let t_vl = -1
let t_vl1 = -1
let t_zl = -1
let t_zl1 = -1
let t_gate1 = -1
let t_gate2 = -1
let v_supply = 0
let gate1_end = 0
let gate2_end = 0
let t_vl_alone = -1
let i_path = 0
let i_both = 0
let t_half = -1
let i_group1 = 0

* ------------------------------------------------------------------------------
* Run 1: both flags fire
* ------------------------------------------------------------------------------

tran 20p 75n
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
.endc
.end
