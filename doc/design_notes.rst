.. ----------------------------------------------------------------------------
.. design_notes.rst      Design failures met, with cause and fix
.. ----------------------------------------------------------------------------

=====================
elm-railkeep: notes
=====================

1. Design failures
==================

Each failure below was met in a simulation or a build of this project. The
table gives its cause and the fix that was made.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - Fine unit too weak at 125 C with the first length tried
     - At 0.1 V of dropout a triode PMOS loses mobility faster than threshold
       when hot. W 0.15 um, L 0.25 um gave 3.37 uA at ss, 0.9 V, -40 C but
       only 2.35 uA at 125 C (plain ngspice sweep of one unit, kit models)
     - L 0.18 um: 4.39 uA at -40 C and 3.30 uA at 125 C, so 1088 units reach
       3.59 mA at the weak end. The unit at -40 C is reported against the
       specification's "about 3 uA"
   * - ngspice rejected the controller's bridges ("Arrays of arrays not
       allowed")
     - XSPICE port lists take no bracketed node names, and a bench net such
       as TRIM[4] reaches the bridge through the subcircuit port
     - Buses inside the top cell and on the testbench are named NAME_BIT
   * - Four d_cosim instances (one a 32-bit output page) crashed ngspice
       (segmentation fault after "Duplicate value 1 in cm_irreversible()")
     - ngspice's Verilator shim keeps its model and output state in static
       variables, so only one instance can run in a process. It also reads
       each port with a 32-bit shift, so a single 128-bit output is wrong
     - One instance with one 23-bit input vector and four 32-bit output
       ports. scripts/cosim.sh checks that the generated header lists the
       pages in order
   * - ngspice refused NULL on unused controller outputs
     - d_cosim does not allow NULL connections
     - Unused bits go to unconnected digital nodes (d_spareN)
   * - make cosim found no library
     - vlnggen names its output after the first .v file, and with .sv sources
       alone it writes a bare ".so"
     - scripts/cosim.sh takes that file and copies it to
       build/cosim/railkeep_cosim.so
   * - Zone comparator tail out of saturation at slow, -40 C, with INN at
       0.72 V
     - A tail mirrored straight from NBIAS at L 8 um needs 0.33 V of VDS at
       that corner
     - NBIAS feeds an L 8 um device and a PMOS mirror into a local L 1 um
       diode, which the tail copies with about 0.1 V of saturation voltage
   * - Zone comparator delay of 5 ns
     - With the load drains 50 to 100 mV below VIN the PMOS loads were in
       triode and took the signal current like resistors
     - A PMOS cascode whose gate sits one rppd drop (0.13 V) below VIN holds
       the load drains, and the loads are wide and short
   * - Zone comparator delay still 3.7 to 3.9 ns
     - Set by charging the mirror output and the folding nodes, not by gm
     - Minimum-size mirror (0.3 um by 0.3 um), small cascodes and a weak
       PMOS second stage give 2.4 ns at slow for the comparator alone
   * - A mirror gave four times its intended current
     - A 1 um diode against 2 um tail fingers, where narrow-width effects
       differ
     - Every mirror is built from fingers of equal width
   * - Comp driver took 0.8 ns at slow
     - The NAND and the comparator's output inverter were the slow stages,
       not the last inverter
     - A 3 um NAND NMOS and a 1.2 um by 0.6 um output buffer give 0.50 ns
   * - ZL1 never fired in the droop bench at fast
     - Group 1's 12 mA through the bench's 1 Ohm ramp source held VOUT at
       0.712 V, inside ZL1's hysteresis
     - The droop bench drives VOUT through 0.1 Ohm and ramps to 0.66 V
       before returning to 0.70 V
   * - A whole-regulator run ended in a segmentation fault after 4 minutes
     - The controller library was rebuilt while ngspice had it loaded
     - The library is built once by make before any run, and no run
       rebuilds it
   * - The whole regulator took 7.4 CPU minutes for 5 us at typical
     - The StrongARM's edges and the controller's events force short steps
       at each clock, and reltol 1e-4 added more
     - reltol 1e-3 and a 1 ns maximum step gave the same start-up (within
       0.1 mV at every 0.2 us sample) in 4.0 CPU minutes
   * - Trim step of 8.5 mV at slow and 13 mV at fast in the first StrongARM
     - The threshold shift per trim capacitor scales with the input pair's
       I/gm, which near weak inversion follows temperature
     - Integration capacitors of 7.5 um square and a 4 um tail. The step is
       3.1 mV at slow and 4.95 mV at fast, so the plan's 4 mV aim is missed
       at fast, because a 40 mV span at slow forces it
   * - The negative trim side 12 to 15 percent shorter than the positive
     - The negative trip sits at a lower common mode with less overdrive
     - Sized on the shorter side (43 mV at slow)
   * - CAL saw a false offset, codes +3 and -3 both decided low at slow,
       125 C
     - The internal positive input reached VT through two switches in
       series, so its kickback settled unlike the negative side
     - The CAL shunt goes to the INN pin, with a matched always-off dummy on
       the internal negative input (CAL against normal threshold 0.46 mV)
   * - CAL ended one code low at slow, 125 C (residual -5.7 mV)
     - The SAR keeps the last code that does not cross zero, so the residual
       can be a whole step, and the step there is 4.75 mV
     - During CAL a two-thirds unit capacitor goes on the side opposite the
       magnitude capacitors, which moves the CAL threshold by half a step
       and centres the residual
   * - offset_mc took 56 CPU seconds a sample
     - The seeded noise source stepped on the clock edge, which forced about
       25 short steps a cycle
     - The noise steps 1.5 ns after the edge, ahead of an RC filter, and the
       run is shorter (35 s a sample)
   * - Comp groups seven times stronger at fast than at slow (12.1 against
       1.72 mA for group 1)
     - A PMOS switch driven to VSS carries whatever the corner gives, and it
       is sized for slow, 0.9 V. In the whole regulator this overshot VH
       after the step at typical and can sustain a release limit cycle
     - Each group is a switched current mirror: the driver pulls the gate
       through a switch and an L 0.5 um sink set from NBIAS, so the group
       current is a ratio of the sink. Group 1 now runs from 1.76 mA (slow)
       to 3.98 mA (fast). At slow, 0.9 V the gate still falls near VSS
   * - A shared static replica for both group gates gave 0.93 to 1.34 mA at
       slow
     - Its sink saturated and held the gate 50 to 120 mV above VSS, and the
       group is that sensitive to gate voltage at slow, 0.9 V
     - One switched mirror per group, and groups widened to 88 and 116 um
   * - Group 2 reads 20 to 50 percent above its DC value (still open)
     - When the switches turn on, each sink's drain jumps about 0.4 V and
       couples into the sink gate line, which only a 2.5 uA diode restores
     - A decoupling NMOS halved the jump. A lower impedance on the sink gate
       line is the next step
   * - Whole-regulator runs stopped with "timestep too small" at a clock
       edge, at random times from 5.7 to 9.6 us
     - d_cosim's output delay defaulted to 1 ns, below the 1 ns maximum step
       plus event times, so an output that fell in the past made d_cosim
       truncate the step, and its fallback can shrink it without limit
     - The controller's clock-to-output delay is set to 1.5 ns, so every
       output is scheduled forward (3 ns in offset_mc). Runs with a 1 ns
       maximum step still stopped in two runs as a zone flag or CMP switched,
       and neither of two runs with a 0.5 ns step did, so the regulator benches
       use 0.5 ns. The cause of the remaining stops was not isolated
   * - Re-lock after a false zone flag kept bouncing through VL
     - A 32-unit first step swings VOUT by over 40 mV in one clock at
       typical
     - Re-lock starts at 4 units and doubles up to 32 only while the flag on
       the side it moves away from is still set
   * - The first re-lock turn jumped far from the balance code
     - The midpoint used a turning point from before the event
     - The bracket is the code after each turn or at re-lock start, and a
       clamp clears it
   * - TRACK cycled +-15 mV around an exact code with 25 uA units at fast
     - The midpoint always rounded down, and the kick landed twice before
       its effect was seen
     - The midpoint rounds towards the last code, and a kick is followed by
       one update of the bare code
   * - Every comp group firing at typical and fast overshot VH in the logic
       bench plant
     - With the first groups (7.5 mA at typical) one firing of two zone
       delays lifts VOUT by about 0.2 V
     - The groups became current mirrors (see above), and the re-lock waits
       one cycle after each move
   * - After the 0.4 to 3 mA step at typical on transistors, VOUT swung from
       0.73 to 0.99 V for 3 us
     - With a 26 uA unit one unit moves VOUT by 3.3 mV a clock on 200 pF,
       so the last halvings of the re-lock (4, 2, 1) each overshot by 20 to
       30 mV and ZL and ZH restarted it
     - A re-lock started by a low-side flag returns to TRACK at step 1 once
       its growth has ended. The logic bench case with a 26 uA unit
       reproduces the transistor run
   * - After a release at typical the first moves up from code 0 sent VOUT
       back to 0.9 V
     - The search step left over was 8 against a balance code of 9
     - After LOCKED the halving while held at code 0 goes down to the
       re-lock step of 4
   * - Three regulate runs at 1.32 V, one load_release run and four of 100
       offset_mc samples stopped with "timestep too small" (still open)
     - Each stop came during a slow, near-balanced StrongARM decision (in
       CAL or TRACK), a few nanoseconds after the comparator clock rose. The
       offset_mc case (slow, -40 C, seed 5) repeats in 26 CPU seconds and
       runs through with a 1 ns maximum step, with reltol 1e-4, with
       backward Euler, or with other bridge delays, so the stop depends on
       where the time points fall and the cause is not isolated
     - None yet. The affected rows stay on signoff/pending
