model_ramp: zone flag delays, comp group and HOLD responses on VOUT ramps
* ------------------------------------------------------------------------------
* model_ramp.sp         Model parameters of the droop path in time
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supply, taps, bias and enables
* ------------------------------------------------------------------------------

vsupply   supply    0          {vdd}
rsupply   supply    vin_node   1
csupply   vin_node  0          100p
vin       vin_node  VIN        0
varray_in vin_node  ARRAY_VIN  0

vh_src    vh_src    0          0.84
rh        vh_src    VH         40k
ch        VH        0          1p
vl_src    vl_src    0          0.76
rl        vl_src    VL         40k
cl        VL        0          1p
vl1_src   vl1_src   0          0.72
rl1       vl1_src   VL1        40k
cl1       VL1       0          1p

ibias     VIN       IBIAS      5u
xbias     VIN 0 IBIAS VIN NBIAS bias

venable   zen_src   0          {vdd}
renable   zen_src   ZEN        50

* ------------------------------------------------------------------------------
* VOUT ramps
* ------------------------------------------------------------------------------

* A stiff source stands in for C_OUT and the load, so that each ramp keeps its
* slope while the groups and the array switch. VOUT falls through VL (and VL1)
* at 10 mV/ns and rests at 0.70 V while the groups turn on, returns to 0.80 V
* at 10 mV/ns while they turn off, then rises through VH at 14.5 mV/ns and
* falls back at 15 mV/ns for HOLD. The slope parameter of the second run
* scales the droop ramps alone.
.param slope = 10e6
vramp     ramp_src  0          pwl(0 0.80 20n 0.80 {20n+0.1/slope} 0.70 {60n+0.1/slope} 0.70
+                                  {60n+0.2/slope} 0.80 {100n+0.2/slope} 0.80
+                                  {100n+0.2/slope+6.2069n} 0.89 {130n+0.2/slope} 0.89
+                                  {130n+0.2/slope+7.3333n} 0.78 {160n+0.2/slope} 0.78)
rramp     ramp_src  ramp_node  0.1
vgroups   PATH_OUT  ramp_node  0
varray    ARRAY_OUT ramp_node  0

* ------------------------------------------------------------------------------
* Droop path and the array it holds
* ------------------------------------------------------------------------------

xdroop    VIN 0 PATH_OUT VH VL VL1 NBIAS ZEN ZEN ZH ZL ZL1 HOLD droop_path

* Every bit is set, so HOLD swings all 80 unit gates
vbits     BITS      0          {vdd}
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

* Each operating point is found by source stepping alone. Plain Newton threw
* the droop path's rppd internal nodes past vmax (480 warnings at typical),
* and gmin stepping after it did the same at slow (122).
.options method=gear reltol=1e-4 noopiter gminsteps=0
.save v(ramp_node) v(ZH) v(ZL) v(ZL1) v(HOLD) i(vgroups) i(varray)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------------
* Group 1 alone at 10 mV/ns, then HOLD
* ------------------------------------------------------------------------------

alter vl1_src dc = 0
tran 100p 190n
let vout = v(ramp_node)
let zh = v(ZH)
let zl = v(ZL)
let zl1 = v(ZL1)
let hold = v(HOLD)
let groups = i(vgroups)
let array = i(varray)
wrdata model_ramp_group1.dat vout zh zl zl1 hold groups array

* ------------------------------------------------------------------------------
* Both groups at 10 mV/ns
* ------------------------------------------------------------------------------

alter vl1_src dc = 0.72
tran 100p 100n
let vout = v(ramp_node)
let zl = v(ZL)
let zl1 = v(ZL1)
let groups = i(vgroups)
wrdata model_ramp_both.dat vout zl zl1 groups

* ------------------------------------------------------------------------------
* Group 1 alone at 2.5 mV/ns, for the flag delay against slope
* ------------------------------------------------------------------------------

alter vl1_src dc = 0
alterparam slope = 2.5e6
reset
alter vl1_src dc = 0
tran 100p 150n
let vout = v(ramp_node)
let zl = v(ZL)
let groups = i(vgroups)
wrdata model_ramp_slow.dat vout zl groups
.endc
.end
