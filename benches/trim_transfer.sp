trim_transfer: StrongARM threshold at every trim code from -15 to +15
* ------------------------------------------------------------------------------
* trim_transfer.sp     StrongARM trim transfer curve
* ------------------------------------------------------------------------------

.param vcm     = 0.8
.param period  = 25n
.param tsettle = 50n
.param vstart  = -0.1
.param vstop   = 0.1
.param tramp   = 1u
.param sign    = 0
.param mag3    = 0
.param mag2    = 0
.param mag1    = 0
.param mag0    = 0

* ------------------------------------------------------------------------------
* Supply, clock and controls
* ------------------------------------------------------------------------------

vsupply   supply  0      {vdd}
rsupply   supply  vin    1
csupply   vin     0      100p

* rising edges at 12.6 ns + k period, the decision instants
vclock    clk_src 0      pulse(0 {vdd} 12.5n 0.2n 0.2n {period/2-0.2n} {period})
rclock    clk_src clk    50
vcal      cal     0      0

vtrim4    t4      0      {vdd*sign}
vtrim3    t3      0      {vdd*mag3}
vtrim2    t2      0      {vdd*mag2}
vtrim1    t1      0      {vdd*mag1}
vtrim0    t0      0      {vdd*mag0}

* ------------------------------------------------------------------------------
* Inputs as in the regulator
* ------------------------------------------------------------------------------

* INP is VOUT on its output capacitor, INN the VT tap with its decoupling
vramp     ramp    0      pwl(0 {vcm+vstart} {tsettle} {vcm+vstart} {tsettle+tramp} {vcm+vstop})
rramp     ramp    inp    10
cout      inp     0      200p
vtap      tap     0      {vcm}
rtap      tap     inn    40k
ctap      inn     0      5p

xdut      vin 0 inp inn cal clk t4 t3 t2 t1 t0 out strongarm

* ------------------------------------------------------------------------------
* Wire loads and the controller input on OUT
* ------------------------------------------------------------------------------

xwire_vt  inn     0      cparasitic c=30f
xwire_clk clk     0      cparasitic c=15f
xwire_cmp out     0      cparasitic c=10f
xwire_cal cal     0      cparasitic c=10f

.options method=gear reltol=1e-4
.save v(inp) v(inn) v(out)

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Trip search: a coarse ramp of 5 mV a cycle, then 0.25 mV a cycle around it
* ------------------------------------------------------------------------------

setplot const
let codes = vector(31) - 15
let trips = vector(31)
let found = 1

let index = 0
while index lt 31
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

  let low = -0.1
  let high = 0.1
  let cycles = 40
  let pass = 0
  while pass lt 2
    let ramp = cycles*25n
    let stop = 50n + ramp + 25n
    alterparam vstart = $&low
    alterparam vstop = $&high
    alterparam tramp = $&ramp
    reset
    tran 0.25n $&stop

    * OUT rises within the cycle of the deciding edge, and the inputs are read
    * 0.3 ns ahead of that edge and of the one before.
    let half = 0.5*vecmax(v(out))
    let trise = -1
    meas tran trise when v(out)=$&half rise=1 td=50n
    let edge = 12.6n + 25n*floor((trise - 12.6n)/25n)
    let tnow = edge - 0.3n
    let tbefore = edge - 25.3n
    meas tran pnow find v(inp) at=$&tnow
    meas tran nnow find v(inn) at=$&tnow
    meas tran pbefore find v(inp) at=$&tbefore
    meas tran nbefore find v(inn) at=$&tbefore
    let above = pnow - nnow
    let below = pbefore - nbefore
    let trip = 0.5*(above + below)
    set trip_text = "$&trip"
    set below_text = "$&below"
    set above_text = "$&above"
    set rise_text = "$&trise"
    setplot const
    if $rise_text lt 0
      let found = 0
    end
    let trips[index] = $trip_text
    let low = $below_text - 0.001
    let high = $above_text + 0.001
    let cycles = 28
    let pass = pass + 1
  end
  let index = index + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* One threshold a code, named trip_mv_m15 to trip_mv_p15
if found > 0
  let index = 0
  while index lt 31
    let code = codes[index]
    let magnitude = abs(code)
    let trip_mv = 1000*trips[index]
    if code lt 0
      echo "trip_mv_m$&magnitude = $&trip_mv"
    else
      echo "trip_mv_p$&magnitude = $&trip_mv"
    end
    let index = index + 1
  end
else
  echo "trim_transfer: a ramp ended without a decision"
end
.endc

.end
