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
     - Each stop is one transient step during a StrongARM decision, 0.9 to
       2.7 ns after CMPCLK rises, that no smaller step recovers. It repeats
       with 100 Newton iterations and in a comparator bench with no
       controller and no bridges (1 stop in 55 seeds). Any change to the
       matrix moves it, even a 1 TOhm resistor across an ideal source, so a
       single completing run proves nothing. At the stop every rppd reports
       internal nodes above 9.9 GV, so those warnings are a symptom of the
       failed Newton solution
     - rshunt=1e12 alone removed the operating-point warnings but moved the
       stops, and transmission-gate trim shorts (4 stops in 80 seeds) or no
       trim network at all (5 in 80) stopped as often as the design (5 in
       80). Time points every 0.1 ns for the 3 ns after each CMPCLK rise
       (benches/decision_steps.spice, breakpoints of a bench source) gave no
       stop in 80 seeds, and offset_mc at slow, -40 and 125 C then ran all
       100 samples (trim_pass 1 at both, residual -3.24 to 2.40 mV)
   * - The regulator's operating point failed at slow, 1.32 V, -40 C with
       the extracted droop path (singular matrix, then gmin and source
       stepping failed), and the run stopped before its first step
     - Not isolated. The same netlist with the schematic droop path
       converges with no warning
     - rshunt=1e12 in the regulator fixture (1.3 pA at 1.32 V), which let the
       operating point converge
   * - With HOLD acting from the start-up search on, the search at 3 mA
       ended 180 units above balance (logic bench plant, typical, code 450
       against 273)
     - While HOLD holds the array off at 3 mA VOUT falls at 15 mV/ns, so it
       cycles across VT and the comparator reads lows above balance
     - HOLD and the comp groups arm at LOCKED, or at once on a warm start.
       The start-up overshoot of finding L5 is left to the search
   * - A re-lock that doubled its move to 32 units passed balance by 88
       units at fast (plant, 25 to 30 uA a unit) and VOUT went to VH
     - The latched flags reach the controller three clocks late, so the
       last moves are made on stale flags, and 32 units are 1 mA at fast
     - Re-lock moves are a share of the present code, from 1/128 to 1/16 of
       it, so they are the same share of the load at every corner, and the
       landing takes back the moves made on stale flags
   * - After a re-lock at slow, 0.9 V the code landed 21 percent short and
       VOUT stayed near VL
     - In triode the array's current falls with its VDS, so the balance at
       VL is far below the balance at VT
     - After the landing the code climbs a ladder of offsets (4 and 8 units
       long enough for a current-source array to reach VT, then doubling)
       and a large bracket is bisected on the StrongARM
   * - A comp group pulse ended a re-lock and misled TRACK at typical
     - A group firing carries VOUT across VT for about 60 ns, and its
       latched flag reaches the controller a cycle after the decision
     - A crossing needs two decisions with no flag read with them, and in
       TRACK a single flag read moves the code at the next update
   * - At fast a re-lock turned back and forth at code 0 after a release
     - One group 1 firing at 0.1 mA carries VOUT past VH, so ZL and ZH are
       read in turn, and the blanking after each landing hid the low flag
     - A high flag read with or just after a low one counts as short, and
       within a re-lock only the flag it moves away from is blanked
   * - Light-load tracking ripple of 30 mV at fast, 0.1 and 0.4 mA and
       between two codes, on the plant with the schematic unit current
       (29.7 uA, 3.4 units at 0.1 mA)
     - One unit moves VOUT by 4.1 mV a clock on 180 pF. Between two codes
       the kick and the move spacing left each code for about 200 ns, and N
       itself turned between the two codes, so the code reached two units
       from balance. Five attempts on the kick and the spacing (move spacing
       2, 1 and 0, spacing by stride, a kick at every update, no kick on a
       turn, no kick below code 16) each left 12 to 50 cases failing
     - The kick became a dither: the code is N plus one for every cycle
       whose latest decision is low, so a load between N and N + 1 is met
       within two clocks. Next to the last turning point N moves only after
       five pairs past the band, because near a whole code VOUT comes back
       slowly and an early move only hunts. Plant ripple 8.1, 6.3 and
       20.4 mV (was 30.2, 30.8 and 24.1). On transistors at 1.32 V and
       0.1 mA the ripple is 7.0 mV at typical (was 19.5) and 15.9 mV at fast
       (was 0.77). A load within a tenth of a unit of a whole code still
       makes N hunt between two codes at fast, 16 to 24 mV on the plant,
       where the old rule held the code still
   * - After the 3 to 0.1 mA release with a 26 uA unit at typical, VOUT left
       the 15 mV band in the regulated window (15.4 mV, plant)
     - The TRACK limit cycle at 0.1 mA was 19.6 mV wide, so its peaks
       reached the band edge
     - The dither above, which brought the ripple to 5.3 mV
   * - With group 1 pulsing on the 0.4 to 1.2 mA step at fast, TRACK and
       re-lock alternated to the end of the run (48 zone events, 66 mV of
       ripple, plant)
     - Every re-lock landed at code 33 against a balance of 40.4, and in
       TRACK the group pulses carried VOUT across VT, so the decisions of a
       pair disagreed and N held until ZL started the next re-lock
     - The dither adds a unit on each low decision and the stride no longer
       falls back on a single hold (see below), so each TRACK interval
       raises the code. The re-locks end at code 38, 2 us after the step
   * - With the dither, the 0.4 to 3 mA step at typical and the re-lock case
       with 23 uA units peaked at 40.7 and 40.4 mV on the plant, past VH
     - The ladder climbed a rung (4 units, about 100 uA) on the cycle VOUT
       crossed VT, and the crossing is confirmed 2.5 clocks later. The
       controller before the dither passed both cases only by the phase of
       the bench's noise: with six noise seeds it passed 4 and 2 of 6
     - A rung is climbed only on a decision that still reads short, and a
       confirmed crossing hands over to TRACK at half the offset instead of
       three quarters. Both cases then pass with all six seeds
   * - With the dither, the 0.4 to 1.2 mA re-lock case with 23 uA units
       recovered in 3.2 us and left the band in the regulated window with
       four of six noise seeds (plant)
     - A dither pulse brings VOUT into the band for one pair, and that single
       hold set the stride back to one, so N climbed one unit every 200 ns
     - The stride and the pivot fall back only after four holds in a row
   * - The kit's DRC flagged pSD.i and pSD.j at the open gate end of devices
       drawn with a bottom gate contact only
     - The generator's guard ring stands too close at the end without a
       contact
     - Every device is drawn with set_y_to_guard 0.6
   * - Narrow devices (w 0.15 to 0.3 um) broke M1.b, M2.b and V1.b
     - The generator's dogbone source and drain contacts sit too close to
       the gate contact
     - gate_to_polycont 0.35, with gate vias left out
   * - Narrow devices and rppd contacts broke M1.d and M2.d (minimum area)
     - The generator's pads are below the minimum area
     - The metal1 of each strip is extended, metal2 joins the channel
       stubs, and the rppd is drawn without vias
   * - Wide VIN and VSS tracks broke M3.e
     - Wide metal needs the larger spacing
     - 0.05 um more space on each side of wide tracks
   * - LVS found three extra NMOS devices
     - The input pairs' dummies, drawn with their gates on VSS, were not
       dropped
     - The dummies sit wholly on TAIL, so they are shorted dummies
   * - The kit's DRC script ran eight threads with one asked for, and once
       exited with status 11
     - Its thread count follows --density_thr
     - scripts/drc.sh passes --density_thr 1 and judges the report, not the
       exit status
   * - The extracted droop response of the first drawing was 5.05 to
       5.80 ns against 3 ns (schematic 2.81 ns at typical)
     - Wiring capacitance of 6 to 9 fF on the comparator's second-stage
       nodes OA, OB and S2, which microamps drive. With all wire
       capacitance removed from the extracted deck it gave 2.51 ns
     - Placement and track order brought typical from 7.3 to 5.05 ns. The
       rest is open (last row)
   * - ZL fired 10.5 mV below VL at fast, which cost 1 ns of the HOLD and
       droop delays
     - MHA put the hysteresis current on A while OUT was low, so the whole
       hysteresis sat on the firing side
     - MHA removed. MHB alone moves the release threshold
   * - Each zone comparator drew 16.0 uA at typical against 15 uA
     - The PB reference branch carried 2.3 uA and the loads were nine units
     - MNR twice as long, a PB diode of two units, loads of eight units and
       cascodes of three: 14.2 uA each, path_ua 47.8 uA
   * - A current-source second stage in the zone comparator gave 2.69 ns at
       fast but a HOLD release of 3.43 ns at typical
     - With the trip at the mirror level, OA must fall further on release
     - The inverter second stage is kept
   * - Zone comparator input offset sigma of 8 to 11 mV (20 samples at
       typical and slow)
     - The threshold moves 10 mV per 10 mV of pair threshold, 8.1 to 8.6 mV
       for the loads and about 2 mV for the mirror. A 4 by 0.5 um pair,
       1 um2 loads and a 0.3 by 0.3 um mirror made 8 to 10 mV
     - A 16 by 0.5 um pair in four fingers a side, loads at l 0.5 um and a
       0.3 by 0.8 um mirror: 3.4 to 5.6 mV (20 samples, typical and slow,
       schematic)
   * - Zone comparator hysteresis of 0.6 mV at slow and 5 mV at fast
     - A minimum-width MHT whose share of the tail moves with narrow-width
       effects
     - MHT of 1.5 by 3 um, whose share of the tail falls when hot: 6.8 to
       7.4 mV at every corner
   * - Zone comparator loads 30 to 40 mV into triode at slow after the
       change to l 0.5 um
     - A higher saturation voltage under the same cascode gate
     - MCR of 0.3 by 0.6 um lowers PC, and the loads sit at about 0 mV
   * - HOLD release of 3.1 ns at typical and 3.3 ns at fast after the
       offset sizing
     - While fired, OA rises to node A, about VIN less 40 mV, and the
       longer mirror discharges it more slowly
     - MCL clamps OA one PMOS threshold above PC while fired: 2.93 and
       2.94 ns on the schematic
   * - Group currents 2.1 times higher at fast than at slow, whatever the
       sink width
     - At slow, 0.9 V the mirror diode, switch and sink leave the sink in
       triode, while at fast it is saturated
     - Sinks of 60 and 84 um keep 1.61 and 2.22 mA at slow, -40 C (1.56 and
       2.21 mA at 125 C) and give 3.36 and 5.59 mA at fast. The aim of 2.5
       and 3.5 mA at fast was not reached within the switched mirror
   * - The droop bench stopped under the droop path configuration with
       "unknown subckt" for the power array
     - The bench gained the netlisted power array as HOLD's load, and the
       configuration listed the drawn droop path alone
     - The power array is listed with its schematic and no layout, so the
       droop row is also judged on the schematic until the array is drawn
   * - Extracted droop response of 4.9 to 5.8 ns against 3 ns (schematic
       2.68 to 3.08 ns) (still open)
     - OA is the one high-impedance node, and it must swing from about 0 V
       to the second-stage trip while the current that charges it grows
       from zero at gm times 10 mV/ns. With 6 fF of wire it alone takes 2.5
       to 3 ns, and 12 to 21 fF on A, B, S2 and TAIL add about 1 ns
     - None yet. Five recorded attempts (current scaling, a lower trip, a
       current-mirror second stage, an idle clamp on OA, feed-forward
       capacitors) did not reach 3 ns within 15 uA. The next step is a
       compact, hand-placed comparator layout or a change of architecture
   * - Release peak above the project's 40 mV row after a 3 to 0.1 mA
       release at every corner (out of reach by analysis)
     - VH is itself +40 mV, and ZH and HOLD can only act once VOUT has
       crossed it, so the peak is VH plus the HOLD set delay times the
       slew, about 14.5 mV/ns for 2.9 mA on 200 pF
     - None within the row. Recorded attempts: without HOLD the first cut
       peaked at 386 mV at typical; with HOLD on the logic bench plant and
       the schematic delays the peak is 79 mV at typical and 92 mV at fast;
       the plan's own budget for it is 90 mV on every HOLD cycle (project
       row release_peak_hold). The 40 mV row stays printed and unmet
   * - One regulate run took 24 to 30 CPU minutes and one load_step about
       44 in the sign-off run, load_step at fast did not end within its
       45-minute time-out, and the whole CI run did not end within two
       hours
     - Three causes. ngspice cuts the truncation-error tolerance from 7 to
       1 in any deck that holds an XSPICE device ("Reducing trtol to 1 for
       xspice 'A' devices"), and the d_cosim controller is one. The
       decision steps put a breakpoint every 0.1 ns for 3 ns after each
       CMPCLK rise. The extraction gives one device a finger, and the comp
       groups and their diodes had 1 um fingers (520 extracted devices in
       the droop path)
     - ``set xtrtol=7`` in the sign-off configuration's [spice] init,
       decision-step vertices every 0.25 ns, and 2 um group fingers (404
       extracted devices, LVS and the layout fault unchanged). The first
       microsecond of regulate at typical, 1.32 V, 3 mA took over 300 CPU s
       before and 143 CPU s after, alone on the machine. The whole run at
       that point gives the same figures as before (vout_error 1.0318
       against 1.0316 mV, settling 3.5493 against 3.5491 us, trim -1, no
       zone event) in 20 minutes (about 17 CPU minutes) with ten runs
       sharing eight cores, and load_step at fast ends in 33 minutes (about
       27 CPU minutes)
   * - After the 0.4 to 3 mA step at fast, VOUT swings from 690 to 854 mV
       for 1.4 us (peak after the step 54.5 mV against the project's 40 mV,
       recovery 1.79 us), extracted droop path. At typical the same swing
       runs from 710 to 825 mV for 1.5 us
     - The comp groups give 3.4 and 5.6 mA at fast against a 2.6 mA step,
       so they raise VOUT by some 30 mV/ns, and the extracted zone
       comparators release about 5 ns after VOUT recrosses VL1. VOUT then
       passes VH, HOLD fires, and the groups and HOLD fire in turn, about
       25 ns a cycle, until the re-lock lands
     - None yet. A faster zone comparator (the open droop response row) or
       group currents that track the corner would end it; the row stays on
       the pending list with its figure
   * - ZH comparator at fast process and VIN 0.9 V with mismatch: in 2 of
       5 samples it never trips below 0.98 V, and the other 3 trip at 825
       to 882 mV (model bench block runs, make yield)
     - The NMOS pair at VH (0.84 V) sits close to VIN at 0.9 V, so its
       tail and loads run short of headroom once the pair's threshold
       moves. Without mismatch the trip stays near VH
     - None yet. The fast yield is computed from the samples that trip
       and stays on the pending list. With 8 samples, 2 have no trip point
       and make yield stops there, so the model step of revision fbcb1e0
       was run by hand on the other 6 (lock yield 98.4 % at fast). The ZH
       pair's headroom at 0.9 V must be rechecked with mismatch
   * - A warm start at typical and fast swings VOUT between 0.75 and 0.84 V
       for about 2 us before LOCKED (code 7 to 15 against a balance of 22)
     - The first search move of 32 units after a preset is larger than
       the whole 0.5 mA load, so the comp groups and HOLD take turns
     - None yet. The model shows the same swing. The model bench's
       transistor step starts 2.5 us after enable, after the swing
   * - A warm start overshoots by up to 142 mV with the 0.4 mA code on a
       3 mA load, and by 334 mV with the 3 mA code on a 0.4 mA load, at
       fast (warm_start bench, extracted droop path)
     - ZEN arms the comp groups at the end of the bias cycles while VOUT is
       still at 0 V, so both groups fire with the stored code. The
       extracted zone comparators take about 5 ns to release while VOUT
       climbs at 45 to 65 mV/ns, and HOLD turns off the array but not the
       groups
     - None yet. Two attempts arming ZEN on a warm start only after the
       synchronised ZL had read clear (HEN at once) were run on transistors
       with the extracted droop path (signoff sim, /work/runs/zen) and not
       kept. After one clear read the peak from enable was 107.8 / 148.6 mV
       at typical / fast, because the search added 32 units a clock through
       the climb and at fast ZL was set again when ZEN armed. After four
       clear reads with the stored code held 16 clocks it was 107.0 / 118.0
       mV, with settling at fast 4.57 us and a 13th logic bench miss. The
       array's own surplus now makes the peak, and HOLD clips it late. A
       search that moves only after ZL1 and ZL have cleared, by a share of
       the code, is the next attempt
   * - The routed controller is 5309 cells and 35,498 transistors (die
       0.155 mm2) against the plan's 7,000 transistors, and the macro with
       C_OUT's 0.133 mm2 is over its 0.2 mm2 budget
     - 314 registers with registered thermometer outputs, the re-lock's
       flag and landing logic, and 263 hold delay cells that the fast
       corner's 0.25 ns clock uncertainty on hold asked for
     - None yet. Decoding the thermometer next to the array, clock gating
       of the thermometer groups as planned, and the uncertainty on setup
       alone are the next steps
   * - The gate-level quiescent run at typical had not finished after 82 CPU
       minutes (plan 25), and the gate-level controller alone at slow,
       0.9 V, -40 C had not either
     - Every one of the 35,498 transistors is a PSP model evaluated at every
       time point, about five times the planned count
     - The sign-off quiescent run keeps the controller in d_cosim and prints
       analog_ua. The gate-level run is make quiescent-gates, outside
       sign-off, and the quiescent row stays on the pending list
   * - Register-to-register slack at the slow Liberty is 12.24 ns, short of
       the 12.5 ns that the 0.9 V supply asks for (the kit's slow Liberty is
       at 1.08 V)
     - The flow's constraint times the 40 MHz clock alone
     - A register-to-register maximum delay of 12.5 ns in the constraint
       file. The flow then meets it with 1.225 ns to spare at the slow
       Liberty (5388 cells, setup and hold slack 0.589 ns slow and 0.083 ns
       fast, no routing violation, flow/run_flow.sh on one core, 935 s CPU)
   * - load_step at slow gives regulated = 0 in the sign-off run with trtol
       7: VOUT is back within 15 mV 3.07 us after the step, at 11.07 us, and
       the run's last microsecond starts at 11 us (the revision before gave
       3.00 us and regulated = 1)
     - After the step group 1 holds VOUT at 760 to 766 mV, just below the
       band, while the re-lock climbs about 600 units of 4.4 uA, and the
       landing then overshoots to 826.5 mV
     - None yet. The recovery row (1.5 us) is missed at every corner for the
       same reason, and both rows stay on the pending list. A larger re-lock
       step at slow, where the unit is a fifth of the typical one, is the
       next attempt
   * - The model bench at slow stopped in the sign-off run of revision
       c6338ea, so model_agreement and model_undershoot had no slow figure
       and the bias diode fault could catch nothing
     - The falling sweep of the zone thresholds (VOUT from 0.98 to 0.68 V in
       0.5 mV steps, -40 C) needed more than the 50 Newton iterations that a
       DC sweep point is allowed where ZL flips at 0.7615 V, and ngspice then
       aborted the sweep
     - itl2 = 200 in the block deck. The sweep alone ran in 39 s, and the
       model bench at slow (signoff sim, /work/runs/model_slow) gave 1.38 %
       and 111.6 mV, the same as the run before the stop
   * - Completed whole-regulator runs logged rppd vmax warnings (202 in
       regulate at typical, 1.32 V, 3 mA, 375 in load_step at typical)
     - Every warning came before the transient's first time point, in the
       plain Newton pass of the operating point from all nodes at 0 V,
       which throws the ladder's rppd internal nodes past 9.9e9 V before
       gmin stepping takes over. The transients logged none
     - noopiter in the fixture, so the operating point starts at gmin
       stepping. The operating point is the same within 66 uV on every node
       except the StrongARM latch, which the first decision sets. regulate
       at typical, 1.32 V, 3 mA then logs no warning and gives the same
       figures (1.0318 mV, 3.5493 us), and load_step at fast logs none with
       undershoot 110.0 against 109.4 mV and recovery 1.79 against 1.78 us
       (signoff sim, /work/runs/noop). In the CI run of revision 465d13b the two regulate runs at
       typical and 0.1 mA still logged 132 and 146 warnings, now in the
       first gmin steps, so the item stays on the pending list
   * - With noopiter, the operating points of regulate at typical (0.9 and
       1.32 V, 0.1 mA) and of load_release at typical still logged 132, 146
       and 4 rppd vmax warnings in the first gmin steps, and the model's
       ramp deck logged 480 at typical in its plain Newton pass
     - The gmin path is chaotic. The same deck logged 132 warnings with a
       stop time of 4 or 8 us and none with 1 ns, and slow and fast logged
       none. The ladder taps start at 0 V, far from their 0.72 to 0.84 V
     - A .nodeset of the four ladder taps in the fixture. The operating point
       of the regulate deck, run alone at typical, slow and fast, at 0.9 and
       1.32 V and 0.1 and 3 mA, and at slow 125 C and fast -40 C, logs no
       warning with it (132 at each typical point without it), with the
       same VOUT. load_release at typical then logs none, with a release peak
       of 90.6 mV and recovery of 2.01 us against 90.0 mV and 2.04 us in CI
       (signoff sim, /work/runs/me/rel_typ). The ramp deck finds its
       operating points by source stepping alone (noopiter gminsteps=0),
       which logs none at the three corners, where noopiter alone still gave
       122 at slow. Its waveforms agree within 0.6 mV and 0.5 uA. The vout
       deck's DC sweeps still log 8, 130 and 19 at typical, slow and fast
       in the gmin steps of a sweep's first point, and noopiter there gave
       6, 280 and 19, so it was not kept (pending rppd_vmax)
   * - load_step at slow missed the function row after the change to trtol
       7, with VOUT flat at 760 to 766 mV on ladder rungs of 4, 8 and 16
       units and then an overshoot to 826.5 mV from the doubling gallop
     - Ladder rungs fixed in units are a fifth of the current at slow, where
       the unit is 4.4 uA, and a doubling rung is seen up to three cycles
       late
     - Rungs of 1/32 of the landing code (at least 4 units), dwelling 8 and
       then 4 cycles, then one rung a cycle, with bisection over the last
       four rungs, and a flag-phase floor of 1/64 of the code. Six attempts
       on the logic bench plant (slow recovery 2.25 us before, 1.65 to
       1.93 us after, a floor of 1/32 rejected for a 41.0 mV peak at
       typical). On transistors with the extracted droop path (signoff sim,
       /work/runs/relock) load_step regulates at every corner, with
       recovery 1.76 / 1.69 / 1.79 us at slow / typical / fast (3.07 / 2.07
       / 1.78 before). The step_recovery row stays open, because the flag
       phase alone takes 1.2 to 1.45 us
   * - The gate-level quiescent run spent 2.5 hours in dynamic gmin stepping
       for its operating point and never began the transient
     - 35,498 PSP transistors with latches that have no unique DC solution
     - A uic start with the KLU solver. EN is low until t_enable and resets
       every register, and VIN, VOUT, the ladder taps and the inner plate of
       every cap_cmim (behind its series resistor, which .ic on the pin does
       not reach) get initial voltages. The transient now starts after
       about 2 minutes of parsing, and 120 ns take 19.8 CPU minutes
       (/work/runs/gates/exp/g1_typ_120n)
   * - The routed controller draws 716 uA at typical, 1.2 V with EN low and
       the clock running, and 916 uA after EN rises (528 and 664 uA at slow,
       0.9 V, -40 C), against the plan's 35 uA for the logic
     - No clock gating of the thermometer registers, so all 314 registers
       and the clock tree toggle at 40 MHz. The flow's power report (slow
       Liberty) gives 0.61 mW of clock and 0.66 mW of registers
     - Every register is clocked in one of 19 groups behind the kit's
       integrated clock gate (rtl/railkeep_clock_gate.sv, sg13g2_lgcp_1 in
       the flow). The thermometer outputs are gated in groups of eight from
       the code, the re-lock registers by state and the others by a compare
       of next and present value. With EN low the logic then drew 126 uA,
       most of it in the clock tree, which CTS had built from sg13g2_buf_16.
       With sg13g2_buf_4 it draws 51 uA with EN low and 66 uA in the first
       10 ns after EN rises (gate level, typical, 1.2 V, 110 ns run,
       /work/runs/gating/ng/gated2_110n). TRACK was not reached on
       transistors. There the typical Liberty gives 405 uW against 1614 uW
       before (OpenSTA report_power with the activity of the routed netlist
       replaying the logic bench's typical 0.1 mA case,
       /work/runs/gating/power), still several times the 35 uA budget, so
       the quiescent row stays open
   * - With the registers gated, the controller built by Verilator started
       the logic bench with CAL low and the re-lock leap and the TRACK stride
       at zero, and load_slow_0.1mA ended with trim 0 instead of -6
     - Verilator starts every variable at zero and sees no falling edge of
       the reset when EN is low from the start. Ungated registers were
       cleared by the clock edges under reset, and gated ones received none
     - Every gate passes one edge as the reset begins. Icarus and a Verilator
       build of the bench then match the ungated controller on every output,
       the state and the code in all 48,234 cycles of the 70 cases
       (/work/runs/gating/lockstep)
   * - The whole CI run took 86 min 35 s and 514 CPU minutes on 8 cores
       against 60 minutes, with one regulate run at 11 to 14 CPU minutes
     - About 88 % of a regulator run's CPU time is spent loading the PSP
       and rppd models, some 5 ms for each Newton iteration of the whole
       circuit, at about 3 iterations a time point. Factoring and solving
       the 3,968 equations take 9 %. In TRACK each 25 ns clock holds 147
       time points. 67 of them lie in the 3 ns of decision steps, where
       every vertex restarts the step at a tenth of the last one, but they
       converge in about 1.6 iterations each and carry some 15 % of the
       iterations. Most of the other 80 sit at the 0.5 ns maximum step or
       follow the clock and code edges
     - None in the solver settings. Each candidate was run on regulate at
       typical, 1.32 V, 3 mA (first 2 us, then the whole run), then at
       slow, 0.9 V, 0.1 mA and on load_step at fast (signoff sim,
       schematic blocks with the extracted droop path, /work/runs/speed).
       KLU gave the same figures in 2 % less CPU time, but its operating
       point failed (next entry). Decision-step vertices every 0.5 ns cut
       the time points by 15 %, regulate at typical from 14.0 to 13.6 CPU
       minutes and at slow from 14.0 to 11.7 with the same figures, but
       changed the outcome of load_step at fast (entry after next). A 1 ns maximum step saved 8 % of the
       iterations over the first 2 us and was not carried further, because
       runs with a 1 ns step had stopped before. The decks already save
       only the vectors that the measurements and curves read
   * - With the KLU solver the operating point of regulate at typical,
       1.32 V, 3 mA failed in dynamic and true gmin stepping and in source
       stepping, ngspice fell back to its transient operating point, and
       the log held 1,556 rppd vmax warnings
     - Not isolated. The same deck with the default Sparse 1.3 solver
       converges in dynamic gmin stepping with no warning, and with KLU the
       operating points of regulate at slow, 0.9 V, 0.1 mA and of load_step
       at fast converged (both runs were stopped after them)
     - The regulator decks keep Sparse 1.3. The KLU run's transient figures
       agreed (vout_error 1.03181 against 1.0318 mV, settling 3.54929 us,
       trim -1, no zone event) in 13.7 against 14.1 CPU minutes
       (/work/runs/speed/klu_reg_typ against base_reg_typ)
   * - load_step at fast ended with regulated = 0 (no recovery, VOUT 784 mV
       at 12 us) when the decision-step vertices alone moved from 0.25 to
       0.5 ns, against regulated = 1 and recovery 1.79 us with 0.25 ns
       (/work/runs/speed/dec05_step_fast against base_step_fast)
     - The two runs part near the end of CAL (2.79 us) and lock on
       different paths. With 0.5 ns the tracking at 0.4 mA sits 15 to 37 mV
       above target before the step, as in crossing_fast_cold_high and the
       logic bench's load_fast_0.4mA case. A tighter run of the same deck
       with a 0.25 ns maximum step follows the 0.25 ns vertices through the
       start-up (the same lock, VOUT within 0.06 mV from 3.5 to 8 us) and
       gives regulated = 1, undershoot 110.92 mV, peak after 56.59 mV and
       recovery 1.95 us against 110.01 mV, 54.25 mV and 1.79 us
       (/work/runs/speed/exp/step_fast_tmax025, 27.3 CPU minutes).
       Vertices every 0.1 ns follow the same start-up (within 0.03 mV) and
       give 109.82 mV, 55.95 mV and recovery 1.54 us
       (/work/runs/speed/exp/step_fast_dec01, 32.1 CPU minutes). The comp
       groups and HOLD fire in turn for about 1.4 us after the step, and
       their cycles land differently with the time points
     - The 0.25 ns vertices stay. At fast the recovery after the step
       moves between 1.54 and 1.95 us and the peak after it between 54.3
       and 56.6 mV with the time points alone, and the start-up can take
       another path, so those figures carry that spread
