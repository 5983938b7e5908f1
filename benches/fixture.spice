* ------------------------------------------------------------------------------
* fixture.spice         Regulator testbench sources and loads
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supply, reference and bias
* ------------------------------------------------------------------------------

vsupply   supply    0          {vdd}
rsupply   supply    vin_node   1
csupply   vin_node  0          100p
vin       vin_node  VIN        0

vreference ref_src  0          1.0
rreference ref_src  ref_node   100
vref      ref_node  VREF       0

vbias_sup bias_sup  0          {vdd}
ibias_src bias_sup  bias_node  5u
vibias    bias_node IBIAS      0

* ------------------------------------------------------------------------------
* Clock, enable and warm-start pins
* ------------------------------------------------------------------------------

vclock    clk_src   0  pulse(0 {vdd} 12.5n 0.2n 0.2n 12.3n 25n)
rclock    clk_src   CLK 50
.include $ROOT/benches/decision_steps.spice
venable   en_src    0  pulse(0 {vdd} {t_enable} 0.2n 0.2n 1 2)
renable   en_src    EN 50
.include $ROOT/benches/preset.spice

* ------------------------------------------------------------------------------
* Regulator
* ------------------------------------------------------------------------------

xdut VIN 0 VOUT VREF IBIAS CLK EN LOCKED
+ CODE_10 CODE_9 CODE_8 CODE_7 CODE_6 CODE_5 CODE_4 CODE_3
+ CODE_2 CODE_1 CODE_0 TRIM_4 TRIM_3 TRIM_2 TRIM_1 TRIM_0
+ PRESET PRESET_CODE_10 PRESET_CODE_9 PRESET_CODE_8 PRESET_CODE_7 PRESET_CODE_6 PRESET_CODE_5 PRESET_CODE_4
+ PRESET_CODE_3 PRESET_CODE_2 PRESET_CODE_1 PRESET_CODE_0 PRESET_TRIM_4 PRESET_TRIM_3 PRESET_TRIM_2 PRESET_TRIM_1
+ PRESET_TRIM_0
+ elm_railkeep

cread_locked LOCKED 0 10f
cread_trim4  TRIM_4 0 10f
cread_trim3  TRIM_3 0 10f
cread_trim2  TRIM_2 0 10f
cread_trim1  TRIM_1 0 10f
cread_trim0  TRIM_0 0 10f

* ------------------------------------------------------------------------------
* Load sink
* ------------------------------------------------------------------------------

* Kit NMOS mirror, 1:10 from the deck's reference current into LOADREF. Its
* current collapses as VOUT nears ground, where an ideal sink would pull VOUT
* negative before the array is on.
vload_sup load_sup  0          2.0
xload_ref LOADREF   LOADREF 0 0 sg13_lv_nmos w=20u l=1u ng=2 m=1
xload     load_node LOADREF 0 0 sg13_lv_nmos w=20u l=1u ng=2 m=10
vload     VOUT      load_node  0

* ------------------------------------------------------------------------------
* Solver settings
* ------------------------------------------------------------------------------

* reltol 1e-3 gave the start-up within 0.1 mV of a 1e-4 run at half the CPU
* time. Every deck steps at most 0.5 ns, below the controller's 1.5 ns output
* delay, because runs with a 1 ns step stopped with "timestep too small" as a
* zone flag or CMP switched.
* rshunt puts 1 TOhm from every node to ground (1.3 pA at 1.32 V). Without
* it the operating point of the regulator with the extracted droop path failed
* at slow, 1.32 V, -40 C (singular matrix, then gmin and source stepping
* failed). offset_mc samples run with and without it agree within 0.2 uV.
* noopiter starts the operating point at gmin stepping. The plain Newton
* pass from all nodes at 0 V threw the ladder's rppd internal nodes past
* their vmax of 9.9e9 V (up to 375 warnings a run) before gmin stepping took
* over. The transients logged none, and the operating point is the same but
* for the StrongARM latch, which the first decision sets.
.options method=gear reltol=1e-3 rshunt=1e12 noopiter

* The ladder taps are set for the operating point. Without them the typical
* runs threw the ladder's and the droop path's rppd internal nodes past vmax
* (132 warnings) in the first gmin steps, while slow and fast logged none.
.nodeset v(xdut.VH)=0.84 v(xdut.VT)=0.80 v(xdut.VL)=0.76 v(xdut.VL1)=0.72
