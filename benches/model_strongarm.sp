model_strongarm: StrongARM threshold at trim codes 0 and +4
* ------------------------------------------------------------------------------
* model_strongarm.sp    Model parameters of the StrongARM
* ------------------------------------------------------------------------------

.param vcm    = 0.8
.param vstart = -0.02
.param vstop  = 0.04
.param tramp  = 1.5u
.param mag2   = 0

* ------------------------------------------------------------------------------
* Supply, clock and controls
* ------------------------------------------------------------------------------

vsupply   supply  0      {vdd}
rsupply   supply  vin    1
csupply   vin     0      100p

* rising edges at 12.6 ns + k 25 ns, the decision instants
vclock    clk_src 0      pulse(0 {vdd} 12.5n 0.2n 0.2n 12.3n 25n)
rclock    clk_src clk    50
vcal      cal     0      0

vtrim4    t4      0      0
vtrim3    t3      0      0
vtrim2    t2      0      {vdd*mag2}
vtrim1    t1      0      0
vtrim0    t0      0      0

* ------------------------------------------------------------------------------
* Inputs as in the regulator
* ------------------------------------------------------------------------------

* INP is VOUT on its output capacitor, INN the VT tap with its decoupling.
* The ramp rises 1 mV a cycle.
vramp     ramp    0      pwl(0 {vcm+vstart} 50n {vcm+vstart} {50n+tramp} {vcm+vstop})
rramp     ramp    inp    10
cout      inp     0      200p
vtap      tap     0      {vcm}
rtap      tap     inn    40k
ctap      inn     0      5p

xdut      vin 0 inp inn cal clk t4 t3 t2 t1 t0 out strongarm

xwire_vt  inn     0      cparasitic c=30f
xwire_clk clk     0      cparasitic c=15f
xwire_cmp out     0      cparasitic c=10f
xwire_cal cal     0      cparasitic c=10f

.options method=gear reltol=1e-4
.save v(inp) v(inn) v(out)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 0.25n 1.6u
let difference = v(inp) - v(inn)
let out = v(out)
wrdata model_trip_0.dat difference out

alterparam mag2 = 1
reset
tran 0.25n 1.6u
let difference = v(inp) - v(inn)
let out = v(out)
wrdata model_trip_4.dat difference out
.endc

.end
