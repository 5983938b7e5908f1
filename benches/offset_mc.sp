offset_mc: StrongARM offset before and after calibration by the controller
* ------------------------------------------------------------------------------
* offset_mc.sp          StrongARM offset, trimmed by the controller
* ------------------------------------------------------------------------------

.param vcm       = 0.8
.param noise_rms = 0.3m
.param t_first   = 50n
.param t_run     = 0.9u
.param t_enable  = 0.6u
.param t_second  = 3.5u
.param span_one  = 48m
.param span_two  = 5m
.param ramp_one  = 0.8u
.param ramp_two  = 0.625u

* ------------------------------------------------------------------------------
* Supply, clocks and enable
* ------------------------------------------------------------------------------

vsupply   supply    0        {vdd}
rsupply   supply    vin      1
csupply   vin       0        100p

vclock    clk_src   0        pulse(0 {vdd} 12.5n 0.2n 0.2n 12.3n 25n)
.include $ROOT/benches/decision_steps.spice
rclock    clk_src   clk      50
venable   en_src    0        pulse(0 {vdd} {t_enable} 0.2n 0.2n 1 2)
renable   en_src    en       50
vrun      run       0        pulse(0 {vdd} {t_run} 0.2n 0.2n 1 2)
vlow      low       0        0

* comparator clock inverted from the system clock, as in the top cell
xclk1n    cmpclk clk    0   0   sg13_lv_nmos w=1u   l=0.13u ng=1 m=1
xclk1p    cmpclk clk    vin vin sg13_lv_pmos w=2u   l=0.13u ng=1 m=1
xclk2n    clki   cmpclk 0   0   sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xclk2p    clki   cmpclk vin vin sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

* VOUT ramps across the untrimmed threshold, sits at 0 V while the controller
* calibrates (the array is off then), then ramps across the trimmed threshold.
* A step of 150 mV closes each ramp, so OUT rises in every sample.
vramp     ramp      0        pwl(0 {vcm-span_one} {t_first} {vcm-span_one}
+                                {t_first+ramp_one} {vcm+span_one} {t_first+ramp_one+5n} {vcm+0.15}
+                                {t_run+10n} {vcm+0.15} {t_run+30n} 0 {t_second-150n} 0
+                                {t_second-100n} {vcm-span_two} {t_second} {vcm-span_two}
+                                {t_second+ramp_two} {vcm+span_two} {t_second+ramp_two+5n} {vcm+0.15})

* Comparator noise is added to VOUT, since ngspice devices are silent in
* transient. It is an estimate from .noise of the input pair with its tail on
* and its drains held mid-swing, integrated to 500 MHz (a 1 ns integration):
* 0.17 mV rms at slow -40 C, 0.20 mV at typical and 0.29 mV at slow 125 C.
* One seeded Gaussian value per clock cycle of 0.3 mV rms covers all three.
* It steps 1.5 ns into the reset half and settles through the output
* capacitor (2 ns) before the next evaluation. A step at the clock edge
* itself would put two breakpoints a rounding error apart and cost about a
* quarter of the run time. Thresholds are read on the noise-free ramp.
vnoise    ramp      noisy    dc 0 trrandom(2 25n 14n {noise_rms} 0)
rramp     noisy     inp      10
cout      inp       0        200p

vtap      tap       0        {vcm}
rtap      tap       inn      40k
ctap      inn       0        5p

xdut      vin 0 inp inn cal cmpclk trim4 trim3 trim2 trim1 trim0 out strongarm

xwire_vt  inn       0        cparasitic c=30f
xwire_clk cmpclk    0        cparasitic c=15f
xwire_cmp out       0        cparasitic c=10f
xwire_cal cal       0        cparasitic c=10f

* ------------------------------------------------------------------------------
* Controller in d_cosim, instantiated as in the top cell
* ------------------------------------------------------------------------------

.model bridge_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
* Output delay above the 2.5 ns maximum step, so d_cosim never truncates a step
.model controller d_cosim simulation="$ROOT/build/cosim/railkeep_cosim.so" delay=3n

abridge_in [low low low low low low
+ low low low low low low
+ low low low low low low
+ low low out en clki]
+ [d_ptrim4 d_ptrim3 d_ptrim2 d_ptrim1 d_ptrim0 d_pcode10
+ d_pcode9 d_pcode8 d_pcode7 d_pcode6 d_pcode5 d_pcode4
+ d_pcode3 d_pcode2 d_pcode1 d_pcode0 d_preset d_zl1
+ d_zl d_zh d_cmp d_en d_clk] bridge_in
actrl [d_ptrim4 d_ptrim3 d_ptrim2 d_ptrim1 d_ptrim0 d_pcode10 d_pcode9 d_pcode8
+ d_pcode7 d_pcode6 d_pcode5 d_pcode4 d_pcode3 d_pcode2 d_pcode1 d_pcode0
+ d_preset d_zl1 d_zl d_zh d_cmp d_en d_clk]
+ [d_spare1 d_spare2 d_spare3 d_spare4 d_spare5 d_spare6 d_spare7 d_spare8
+ d_spare9 d_spare10 d_spare11 d_spare12 d_spare13 d_w18 d_w17 d_w16
+ d_w15 d_w14 d_w13 d_w12 d_w11 d_w10 d_w9 d_w8
+ d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0
+ d_w63 d_w62 d_w61 d_w60 d_w59 d_w58 d_w57 d_w56
+ d_w55 d_w54 d_w53 d_w52 d_w51 d_w50 d_w49 d_w48
+ d_w47 d_w46 d_w45 d_w44 d_w43 d_w42 d_w41 d_w40
+ d_w39 d_w38 d_w37 d_w36 d_w35 d_w34 d_w33 d_w32
+ d_w95 d_w94 d_w93 d_w92 d_w91 d_w90 d_w89 d_w88
+ d_w87 d_w86 d_w85 d_w84 d_w83 d_w82 d_w81 d_w80
+ d_w79 d_w78 d_w77 d_w76 d_w75 d_w74 d_w73 d_w72
+ d_w71 d_w70 d_w69 d_w68 d_w67 d_w66 d_w65 d_w64
+ d_spare14 d_spare15 d_spare16 d_spare17 d_spare18 d_spare19 d_spare20 d_spare21
+ d_spare22 d_spare23 d_spare24 d_spare25 d_spare26 d_spare27 d_spare28 d_spare29
+ d_w111 d_w110 d_w109 d_w108 d_w107 d_w106 d_w105 d_w104
+ d_w103 d_w102 d_w101 d_w100 d_w99 d_w98 d_w97 d_w96] controller

* ------------------------------------------------------------------------------
* Trim freeze and CAL gating
* ------------------------------------------------------------------------------

* TRIM takes its final code on the same clock edge as CAL falls, and tracking
* moves it again later. The latch closes 1 ns after CAL falls, so it holds
* the final code rather than the last trial.
.model enable_delay d_buffer rise_delay=1n fall_delay=1n input_load=1f
.model trim_latch   d_dlatch data_delay=100p enable_delay=100p set_delay=100p
+                   reset_delay=100p ic=0 rise_delay=100p fall_delay=100p
.model cal_gate     d_and rise_delay=100p fall_delay=100p input_load=1f

abridge_run [run low] [d_run d_zero] bridge_in
ahold   d_w16 d_hold enable_delay
alatch4 d_w15 d_hold d_zero d_zero d_trim4 d_trim4n trim_latch
alatch3 d_w14 d_hold d_zero d_zero d_trim3 d_trim3n trim_latch
alatch2 d_w13 d_hold d_zero d_zero d_trim2 d_trim2n trim_latch
alatch1 d_w12 d_hold d_zero d_zero d_trim1 d_trim1n trim_latch
alatch0 d_w11 d_hold d_zero d_zero d_trim0 d_trim0n trim_latch

* The untrimmed ramp runs with CAL held low. EN rises 0.3 us before the gate
* opens, so the 16 bias cycles (TRIM at 0) overlap the end of that ramp.
agate   [d_w16 d_run] d_cal cal_gate
abridge_out [d_cal d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+ [cal trim4 trim3 trim2 trim1 trim0] bridge_out

.options method=gear reltol=1e-3
.save v(vin) v(ramp) v(inn) v(out) v(cal) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

.control
set num_threads=1
tran 2.5n 4.2u

* ------------------------------------------------------------------------------
* Thresholds
* ------------------------------------------------------------------------------

* The threshold is taken at the first OUT rise of each ramp, read 0.3 ns
* before the deciding comparator clock edge (a multiple of 25 ns) and the edge
* before it. A ramp that starts above its threshold, or trips only on the
* closing step, reads as its end. The first ramp moves 3 mV a cycle and the
* second 0.4 mV, and the times below follow the parameters above.
let half = 0.5*vecmax(v(vin))
let first_end = 0.85u
let second_end = 4.125u

meas tran cal_end when v(cal)=$&half fall=1 td=1u
meas tran rise_one when v(out)=$&half rise=1 td=50n
meas tran rise_two when v(out)=$&half rise=1 td=3.5u
meas tran out_one find v(out) at=50n
meas tran out_two find v(out) at=3.5u

let edge_one = 25n*floor((rise_one - 0.1n)/25n) - 0.3n
let before_one = edge_one - 25n
let edge_two = 25n*floor((rise_two - 0.1n)/25n) - 0.3n
let before_two = edge_two - 25n
meas tran p_one find v(ramp) at=$&edge_one
meas tran n_one find v(inn) at=$&edge_one
meas tran p_one_before find v(ramp) at=$&before_one
meas tran n_one_before find v(inn) at=$&before_one
meas tran p_two find v(ramp) at=$&edge_two
meas tran n_two find v(inn) at=$&edge_two
meas tran p_two_before find v(ramp) at=$&before_two
meas tran n_two_before find v(inn) at=$&before_two

let untrimmed = 500*((p_one - n_one) + (p_one_before - n_one_before))
let residual = 500*((p_two - n_two) + (p_two_before - n_two_before))
if out_one gt half
  let untrimmed = -48
end
if rise_one gt first_end
  let untrimmed = 48
end
if out_two gt half
  let residual = -5
end
if rise_two gt second_end
  let residual = 5
end

* the second ramp must start after calibration
let valid = cal_end lt 3.35u

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

meas tran b4 find v(trim4) at=4.1u
meas tran b3 find v(trim3) at=4.1u
meas tran b2 find v(trim2) at=4.1u
meas tran b1 find v(trim1) at=4.1u
meas tran b0 find v(trim0) at=4.1u
let magnitude = 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
let code = magnitude*(1 - 2*(b4 gt half))
let pass = abs(residual) le 4

if valid > 0
  echo "trim_pass = $&pass"
  echo "untrimmed_mv = $&untrimmed"
  echo "residual_mv = $&residual"
  echo "trim_code = $&code"
else
  echo "offset_mc: CAL did not end before the second ramp"
end
.endc

.end
