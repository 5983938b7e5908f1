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
     - Decision on the falling clock edge, a one-unit proportional kick, and
       a hold band from two decisions at TRIM + 1 and TRIM - 1
     - Logic bench plant at 1.32 V, 0.1 and 0.4 mA; regulate ripple (24.8 mV
       worst) and zone_events (0) in the nine runs that completed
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
     - droop_response bench (10 mV/ns ramp) at every corner: ZL delay 2.48 ns
       at slow and 3.43 ns at fast; headroom of the tail and pair at least
       0.23 V above saturation at slow, -40 C
   * - R6
     - Gate-level quiescent run of the whole sequence would take over 100 CPU
       minutes
     - high
     - Warm start into TRACK with VOUT at 0.8 V for a 2 us run
     - quiescent with the gate-level netlist (later work: warm start, flow)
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
     - quiescent prints logic_ua (later work: gate-level run)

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
     - fixed in the controller: a ZL pulse shorter than a clock is latched,
       and down moves are blocked for 8 updates after a low-side flag. The
       comp groups are current mirrors, so they no longer grow sevenfold at
       fast. The logic bench release case at fast and the transistor
       load_release bench carry it; whatever they leave unmet stands on
       signoff/pending
   * - S3
     - The comparator decision steered the code logic directly, with 4.5 ns
       left at slow, and a late decision could be seen differently by
       different registers
     - CMP passes one capture register before any other logic, and the
       tracking loop is sized with that latency
     - fixed: one capture register (decision) samples CMP and every
       decision is taken from it. The flow's input constraint comes with the
       flow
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
       three corners. Not yet run on transistors
