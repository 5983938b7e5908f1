.. ----------------------------------------------------------------------------
.. design_review.rst     Review findings and the runs that cover them
.. ----------------------------------------------------------------------------

=============================
elm-railkeep: design review
=============================

1. Findings on the plan
=======================

The plan was reviewed against the requirements before any design work, by
hand calculation and difference-equation runs of the controller rules. Each
finding below has a failing case, a severity, the fix that the plan carries,
and the test or run that covers it. Where that test is not yet in the
project, the entry names the later work, which is also on signoff/pending.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Light load at high VIN (typical or fast, 0.1 mA). A search over the
       coarse bank alone clamps at zero with no change of sign and restarts
       forever, so LOCKED never rises
     - high
     - One code N from 0 to 1088, median start, the step halves at each
       change of sign, and a move blocked at a clamp counts as one. A cycle
       limit ends in TRACK, never in a restart
     - Logic bench cases at 0.1 and 0.4 mA with units of 3 to 25 uA (all
       pass except a 6 uA unit at 0.1 mA, which settles at 11.9 us); regulate
       at 1.32 V and 0.1 mA locks at typical and fast, and stopped in ngspice
       at slow
   * - R2
     - Hand-off and re-lock at 3 mA. A re-lock step of four coarse units
       drives VOUT past VH and the loop oscillates
     - high
     - The search runs down to single units. Re-lock starts at the present
       code with a step of 32. No move after LOCKED exceeds 32 units
     - Logic bench zone-flag cases (all pass); load_step regulates at every
       corner on the schematic, with peak_after_mv of 185 and 267 mV at
       typical and fast, which still cross VH
   * - R3
     - Fine tracking at 1.32 V and light load. The array acts as a current
       source, so a sign-only loop with 25 ns latency swings 110 to 175 mV
     - high
     - Decision on the falling clock edge and a hold band from two decisions
       at TRIM + 1 and TRIM - 1. The one-unit proportional kick is now a
       dither: the code is N plus one in every cycle whose latest decision
       reads low, and next to its last turn N moves only after five pairs
       past the band
     - Logic bench plant at 1.32 V, 0.1 and 0.4 mA (fast 0.1 mA ripple 30.2
       mV with the kick, 8.1 mV with the dither); regulate at 1.32 V, 0.1 mA
       gives 7.0 mV at typical and 15.9 mV at fast (signoff sim, revision
       e8d227f); every regulate run in the sign-off run
   * - R4
     - Calibration with VOUT undriven. An ideal sink pulls VOUT below ground,
       and CAL gates that joined VT to VOUT collapse the reference
     - high
     - PMOS-only series switch from the INP pin, off during CAL, and a PMOS
       shunt from the internal input to INN. Bench loads are kit NMOS
       mirrors (benches/fixture.spice)
     - regulate prints vt_cal_mv (799.5 to 799.7 mV in every completed run)
       and trim_code. The same-seed comparison of offset_mc and a top-level
       run is not yet made
   * - R5
     - Zone comparator headroom at 0.9 V, slow, -40 C. A diode load leaves
       the input pair in triode
     - medium
     - Current-source first-stage loads within 0.15 V of VIN and a threshold
       that keeps 80 mV above saturation at both crossings
     - droop_response bench (10 mV/ns ramp) at every corner: ZL delay 2.39 ns
       at slow and 2.88 ns at fast on the schematic of the revised
       comparator. Operating point: the tail at VL1 keeps 254 mV above
       saturation at slow and 400 mV at fast, the pair at VH 211 and 233 mV.
       At the fast, 0.9 V, 125 C crossing the pair at VH is 79 mV out of
       saturation (the first comparator was 64 mV out), which stays open
   * - R6
     - Gate-level quiescent run of the whole sequence would take over 100 CPU
       minutes
     - high
     - Warm start into TRACK with VOUT at 0.8 V for a 2 us run
     - make quiescent-gates (benches/quiescent_gates.sp, routed controller).
       It takes hours on 35,498 transistors, so it is outside sign-off and
       has not finished; the sign-off quiescent run keeps the controller in
       d_cosim (pending: quiescent, gate_level_quiescent)
   * - R7
     - Settling against ripple and error at fast, 1.32 V, 3 mA. Peaks reach
       18 to 21 mV while the error and ripple rows pass
     - high
     - Budget of mean error plus half the ripple of 12 mV or less
     - regulate prints peak_error_mv beside settle_us (railkeep/measure.py,
       tested in tests/test_measure.py)
   * - R8
     - Controller current at typical. The thermometer registers alone take
       about 40 uA against a 35 uA budget
     - medium
     - Clock the registers only in the group at the code's edge
     - Made: every register sits in one of 19 groups behind the kit's
       integrated clock gate, the thermometer outputs in groups of eight.
       The gate-level logic draws 51 uA with EN low at typical, 1.2 V (716
       uA before), and the typical Liberty gives about 405 uW in TRACK, so
       the budget is still missed. logic_ua needs the 2.1 us gate-level run
       (make quiescent-gates), which has not been run (pending: quiescent,
       gate_level_quiescent)

2. Cases from the second review
===============================

Four further cases were raised against the plan by reading it. Each held for
the plan as written and is entered here with the rule taken.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Rule taken
     - Status
   * - S1
     - At slow, 0.9 V, 3 mA one unit moves VOUT by about 0.1 mV an update, so
       the hold band stops every change of direction and LOCKED and ZEN never
       rise
     - LOCKED and ZEN also rise after a fixed count of consecutive holding
       TRACK updates. regulate prints zone_events as -1 while LOCKED is low,
       which fails the zone_quiet row
     - fixed: LOCKED and ZEN also rise after 16 consecutive holding updates
       (rtl/railkeep_ctrl.sv). Logic bench cases at 3 mA lock this way, and
       regulate prints zone_events as -1 while LOCKED is low
   * - S2
     - After a 3 to 0.1 mA release at fast, 1.32 V, a comp group much
       stronger than needed and TRACK stepping down can sustain a limit cycle
       between VL and VH, with ZL pulses shorter than a clock
     - Short ZL pulses are latched, and downward moves are blocked for a
       number of updates after a zone-low event. The load_release bench
       (3 to 0.1 mA at 8 us) carries the project rows release_peak and
       release_regulated
     - replaced by the re-lock of the second cut (finding H1 below): every
       flag is latched and read at each clock, a single flag read in TRACK
       moves the code at the next update, and HOLD catches the release. The
       logic bench release cases and the transistor load_release bench carry
       it; whatever they leave unmet stands on signoff/pending
   * - S3
     - The comparator decision steered the code logic directly, with 4.5 ns
       left at slow, and a late decision could be seen differently by
       different registers
     - CMP passes one capture register before any other logic, and the
       tracking loop is sized with that latency
     - fixed: one capture register (decision) samples CMP and every
       decision is taken from it. flow/constraint.sdc constrains CMP as
       arriving 8 ns after the falling clock edge, and the flow bench
       (make flow) meets both slack rows with it (0.583 and 0.071 ns in the
       CI sign-off run of revision 465d13b)
   * - S4
     - A warm start from a code stored at another load settles in about
       48 us, because TRACK moves one unit an update and zone flags are
       ignored before LOCKED
     - After PRESET, SEARCH starts from the loaded code with the 32-unit
       step, then TRACK. The logic bench gets warm starts from 0 V with a
       changed load
     - fixed in the controller: with PRESET high at enable, PRESET_CODE and
       PRESET_TRIM are loaded, CAL is skipped and SEARCH starts from the
       loaded code with the 32-unit step. Logic bench warm-start cases at the
       three corners, and the warm_start bench on transistors at the three
       corners (settling 2.08 to 3.35 us, start-up overshoot still open)

3. Findings on the first cut
============================

The first transistor cut was read and run at every corner. Each finding
below names the case as run, its severity, the fix and the run that covers
it. All runs are on the schematic unless the row says extracted.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - regulate at typical, 1.32 V, 3 mA stopped with "timestep too small"
       at 5.26 us, with 1117 rppd vmax warnings. Later regulate at slow,
       1.32 V, 0.1 mA (4.977 us) and load_step at typical (10.476 us)
       stopped the same way
     - high
     - The stops come at near-balanced StrongARM decisions, 1 to 3 ns after
       CMPCLK rises, where the Newton solve diverges. The rppd warnings are
       a symptom: at the stop every rppd reports them. rshunt, extra Newton
       iterations, transmission-gate trim shorts and a comparator without
       trim did not remove them. The benches now place time points every
       0.1 ns through each decision (benches/decision_steps.spice)
     - A comparator seed sweep: 5 stops in 80 runs before, none in 80 with
       the time points. regulate at slow, 1.32 V, 0.1 mA now runs to its end
       (ripple 17.2 mV, settling 5.20 us), as do the other regulate runs and
       load_step at slow and typical that ended in this revision's sign-off
       run. Their remaining rppd warnings all came from the plain Newton
       pass of the operating point, which noopiter now skips: regulate at
       typical, 1.32 V, 3 mA (202 warnings before) and load_step at fast
       (131 before) log none. The regulate operating points at typical then
       still logged 132 in the first gmin steps, and none with the ladder
       taps set by .nodeset (the regulate deck's operating point at the
       three corners and both crossings, and load_release at typical run
       whole). The model's vout deck still logs them in its DC sweeps
       (pending, rppd_vmax)
   * - L2
     - offset_mc at slow, -40 C: samples 5, 16 and 50 stopped during CAL
     - high
     - Same cause as L1, in a bench with no rppd and no controller
     - offset_mc at slow, -40 and 125 C, 50 samples each, every sample run
   * - L3
     - ripple_mv of a few hundredths of a millivolt refused by signoff as
       "not printed in mV"
     - high
     - The regulate bench takes ripple_mv and vout_error_mv as printed: the
       hold band can stop the code and the array and load settle to a DC
       balance
     - regulate at typical, 1.32 V, 3 mA gives 0.0259 mV, met
   * - L4
     - load_step at typical rang up to +185 mV and load_release peaked at
       386 mV
     - high
     - HOLD in droop_path (ZH gated by HEN) and a two-input driver per
       array unit. The re-lock moves on latched flags, in moves sized as a
       share of the present code, lands by taking back the moves made on
       stale flags, then climbs a ladder of offsets on the StrongARM
     - Logic bench step and release cases at the three corners and at 3.5
       and 23 uA a unit; load_step and load_release at every corner in the
       sign-off run
   * - L5
     - Fast process, -40 C, 1.32 V, 0.1 mA: ripple 42.2 mV and peak error
       30.9 mV in regulate, and VOUT at 1.19 V during SEARCH
     - high
     - HOLD was not armed in SEARCH, because on the plant it made the
       search end 180 units high at 3 mA. The light-load ripple with a
       large unit came from the proportional kick and the move spacing,
       which held each code for about 200 ns. TRACK now dithers one unit on
       the latest decision and waits out hunting next to a turn, so the
       plant with the fast unit (29.7 uA) tracks at 0.1 and 0.4 mA with 8.1
       and 6.3 mV of ripple (30 mV before)
     - load_step at the fast_cold_high crossing regulates again: undershoot
       96.2 mV, peak after the step 31.0 mV, recovery 1.20 us (signoff sim
       crossings/crossings.toml load_step, revision e7967f0,
       /work/runs/me/cross_fch); logic bench cases load_fast_0.1mA,
       load_fast_0.4mA and between_fast_0.4mA pass
   * - L6
     - CPU time: regulate 12 and load_step 17 CPU minutes against budgets
       of 5 and 8
     - medium
     - Partly fixed. ngspice's trtol of 1 for decks with XSPICE devices is
       set back to 7 (xtrtol in the sign-off configuration), the decision
       steps are sparser and the comp groups have half the extracted
       devices. regulate takes about 17 CPU minutes and load_step about 27,
       still over the budgets of 5 and 8, so the row stays open
     - The README records the CPU time of each bench from the sign-off run
       (pending item ci_time)
   * - L7
     - EN tied to VIN gives no reset, so LOCKED, ZEN and HEN stay unknown
       and CAL has not ended 5 us later (Icarus)
     - medium
     - EN held low while VIN comes up (pin tables, datasheet section 6)
     - no bench in the project

4. Findings on the high-side change
===================================

The plan's HOLD, re-lock rule and recovery budgets were reviewed before they
were built. Each finding below is carried by the bench named beside it.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - A re-lock that halves after a change of sign overshoots by about 2.5
       times its starting error, and ZL clears short of balance
     - high
     - Latched flags read at every clock mark balance in current: a flag
       clear for two reads means the deficit is below about a hysteresis of
       charge a clock. The landing takes back the moves made on stale flags,
       and moves are at most 1/16 of the code. The logic bench checks that
       VOUT stays below VH from the re-lock on
     - Logic bench cases relock_slow_3.5uA_* and relock_typical_23.0uA_*
       (3.5 and 23 uA a unit, three-clock flag latency); load_step
       peak_after_mv (project row step_peak_after) with the ladder in rungs
       of 1/32 of the landing code: 2.9 / 30.0 / 54.3 mV at slow / typical
       / fast (signoff sim, extracted droop path). A flag-phase floor of
       1/32 of the code was tried and gave 41.0 mV at typical on the logic
       bench plant, so the floor is 1/64
   * - H2
     - HOLD and group 1 fight when the HOLD release is slower than 4.7 ns at
       3 mA
     - medium
     - HOLD release of 3 ns or less at typical and fast: a wider hold
       driver on the release edge and a clamp on OA in the zone comparator.
       The schematic gives 2.93 and 2.94 ns. The extracted layout gives 5.41
       and 5.39 ns, so the row stays open with the droop row
     - droop_response prints hold_release_ns with the power array and its
       80 unit gates as the load (project row hold_release)
   * - H3
     - On a release the second HOLD peak reaches +98 mV at typical
     - medium
     - HOLD set of 3.4 ns or less at typical and fast (2.60 and 2.90 ns on
       the schematic, 4.59 and 4.97 ns extracted, open). ZH is the same cell
       with the same bias as ZL. The release peak is judged on every HOLD
       cycle
     - droop_response hold_set_ns (project row hold_set); load_release
       release_peak_after_mv against 90 mV (project row release_peak_hold)
       at every corner; logic bench release cases
   * - H4
     - A warm start with a code stored at another load leaves HOLD and the
       groups off until LOCKED
     - medium
     - With PRESET, HOLD and the groups arm when the bias cycles end, and a
       held flag starts a re-lock from the preset code
     - Logic bench warm-start cases at the three corners with a code from
       another load, and the warm_start bench with the 3 mA code on 0.4 mA
       at typical and fast (re-lock from the preset code, start-up peak of
       222 and 334 mV, pending as warm_start_overshoot). Two attempts at
       arming the groups only after ZL clears gave 107 to 149 mV from the
       array's own surplus and were not kept (design notes)
   * - H5
     - A 0.4 to 1.2 mA step at fast leaves group 1 pulsing for 4 ns in 20,
       which 25 ns samples can miss
     - medium
     - Each flag sets its latch asynchronously, and the latch is read and
       cleared at every clock edge
     - Logic bench cases pulsing_fast_0.4_to_1.2mA and
       relock_*_0.4_to_1.2mA
