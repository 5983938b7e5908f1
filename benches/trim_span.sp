StrongARM trim span
* ------------------------------------------------------------------------------
* trim_span.sp          StrongARM trim span and step
* ------------------------------------------------------------------------------

.param vcm     = 0.8
.param period  = 25n
.param tsettle = 100n
.param vlo     = -0.1
.param vhi     = 0.1
.param tramp   = 2u
.param tstop   = 2.1u
.param sign    = 0
.param mag3    = 0
.param mag2    = 0
.param mag1    = 0
.param mag0    = 0

* supply and clock
VVIN  vin  0 {vdd}
VVSS  vss  0 0
VCLK  clk  0 PULSE(0 {vdd} {period/2-0.1n} 0.2n 0.2n {period/2-0.2n} {period})
VCAL  cal  0 0

* trim code
VT4   t4   0 {vdd*sign}
VT3   t3   0 {vdd*mag3}
VT2   t2   0 {vdd*mag2}
VT1   t1   0 {vdd*mag1}
VT0   t0   0 {vdd*mag0}

* inputs: VOUT through the array, VT through the ladder with its 5 pF
VINP  inp_src 0 PWL(0 {vcm+vlo} {tsettle} {vcm+vlo} {tsettle+tramp} {vcm+vhi})
RINP  inp_src inp 1k
CINP  inp  0 1p
VREFT inn_src 0 {vcm}
RINN  inn_src inn 40k
CINN  inn  0 5p

XDUT  vin vss inp inn cal clk t4 t3 t2 t1 t0 out strongarm

* logic load on OUT
XLP   outb out vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XLN   outb out vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

.options method=gear reltol=1e-4
.save v(inp) v(inn) v(out) v(clk)

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Trip search: coarse ramp, then a fine ramp around it
* ------------------------------------------------------------------------------
setplot const
let codes = vector(3)
let codes[1] = 15
let codes[2] = -15
let trips = vector(3)
let found = 1

let index = 0
while index lt 3
  let magnitude = abs(codes[index])
  let negative = codes[index] lt 0
  let bit3 = floor(magnitude/8)
  let bit2 = floor(magnitude/4) - 2*bit3
  let bit1 = floor(magnitude/2) - 2*floor(magnitude/4)
  let bit0 = magnitude - 2*floor(magnitude/2)
  alterparam sign = $&negative
  alterparam mag3 = $&bit3
  alterparam mag2 = $&bit2
  alterparam mag1 = $&bit1
  alterparam mag0 = $&bit0

  * coarse: 6 mV a cycle over +-90 mV; fine: 0.25 mV a cycle
  let low = -0.09
  let high = 0.09
  let cycles = 30
  let pass = 0
  while pass lt 2
    let ramp = cycles*25n
    let stop = 100n + ramp + 25n
    alterparam vlo = $&low
    alterparam vhi = $&high
    alterparam tramp = $&ramp
    alterparam tstop = $&stop
    reset
    tran 0.5n $&stop

    * the decision was made on the CLK edge before OUT rose; inputs are read
    * 0.5 ns ahead of it, clear of the kickback
    let half = 0.5*vecmax(v(clk))
    let trise = -1
    meas tran trise when v(out)=$&half rise=1 td=100n
    let edge = 12n + 25n*floor((trise - 12.5n)/25n)
    let before = edge - 25n
    meas tran vnow find v(inp) at=$&edge
    meas tran vbefore find v(inp) at=$&before
    meas tran vref find v(inn) at=$&edge
    let trip = 0.5*(vnow + vbefore) - vref
    let below = vbefore - vref - 0.001
    let above = vnow - vref + 0.001
    set result = "$&trip"
    set lowstr = "$&below"
    set highstr = "$&above"
    set risen = "$&trise"
    setplot const
    if $risen lt 0
      let found = 0
    end
    let trips[index] = $result
    let low = $lowstr
    let high = $highstr
    let cycles = 32
    let pass = pass + 1
  end
  let index = index + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let span_pos = 1000*(trips[1] - trips[0])
let span_neg = 1000*(trips[0] - trips[2])
let span = abs(span_pos)
if abs(span_neg) lt span
  let span = abs(span_neg)
end
let step = 1000*(trips[1] - trips[2])/30
let trip0 = 1000*trips[0]
if found > 0
  echo "span_mv = $&span"
  echo "span_pos_mv = $&span_pos"
  echo "span_neg_mv = $&span_neg"
  echo "step_mv = $&step"
  echo "trip0_mv = $&trip0"
else
  echo "trim_span: a ramp ended without a decision"
end
.endc

.end
