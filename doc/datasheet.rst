.. ----------------------------------------------------------------------------
.. datasheet.rst         elm-railkeep datasheet
.. ----------------------------------------------------------------------------

==========================
elm-railkeep: datasheet
==========================

1. Description
==============

elm-railkeep is a capacitor-less digital LDO hard macro on IHP SG13G2. It
holds an always-on logic domain at 0.80 V within 15 mV from a 0.9 to 1.32 V
supply, from -40 to 125 C, with loads of 0.1 to 3 mA on 200 pF of on-chip
cap_cmim. A PMOS power array of 16 coarse and 64 fine thermometer units
feeds VOUT, and a clocked StrongARM comparator with a 5-bit offset trim
compares VOUT with the 0.80 V tap of a resistor ladder. A SystemVerilog
controller trims the comparator, searches the array code and tracks it at
20 MHz.

Load steps are caught by an asynchronous zone-detector loop. Continuous-time
comparators on VL (0.76 V) and VL1 (0.72 V) fire two compensation groups
directly, with no clock in the path. A third comparator on VH (0.84 V) holds
every array unit off (HOLD) until VOUT falls back below VH. The controller
then re-locks the code on the latched zone flags.

A stored code and trim can be loaded at enable (warm start), which skips
the calibration and the search.

2. Block diagram
================

The macro contains the blocks shown below.

::

  VREF 1.0 V --[ref_ladder]-- VH 0.84  VT 0.80  VL 0.76  VL1 0.72
                                 |        |        |        |
  VOUT --+--------------> [droop_path: zone comparators -- drivers -- comp groups]--> VOUT
         |                  ZH ZL ZL1 |    ^ ZEN HEN          HOLD ---------------+
         +--> [strongarm + trim] -CMP-> [controller] -COARSE[16] FINE[64]-> [power_array] --> VOUT
         |          ^ CAL CMPCLK TRIM[5]    ^ CLK 40 MHz, EN
        =+= c_out 200 pF cap_cmim     IBIAS 5 uA --[bias]--> zone comparators

.. list-table::
   :header-rows: 1

   * - Block
     - Function
   * - ref_ladder
     - 25 rppd units from VREF, taps VH, VT, VL and VL1
   * - bias
     - NMOS diode for the 5 uA IBIAS pin, gate line NBIAS
   * - droop_path
     - three zone comparators, two comp drivers and groups, hold driver
   * - strongarm
     - StrongARM with SR latch, 5-bit capacitive trim, CAL isolation
   * - power_array
     - 16 coarse and 64 fine PMOS units, one NAND driver each with HOLD
   * - c_out
     - 200 pF of cap_cmim
   * - controller
     - OFF, CAL, SEARCH, TRACK and re-lock state machine

3. Pins
=======

The macro has the pins listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VIN
     - supply
     - 0.9 to 1.32 V, array source and every block
   * - VSS
     - ground
     -
   * - VOUT
     - output
     - 0.80 V, 0.1 to 3 mA
   * - VREF
     - input
     - 1.0 V reference, drawn from by the ladder only
   * - IBIAS
     - input
     - 5 uA bias current sunk by the macro
   * - CLK
     - input
     - 40 MHz controller clock
   * - EN
     - input
     - enable, active high. It must be held low while VIN comes up, because
       the controller is reset only while EN is low (section 6)
   * - LOCKED
     - output
     - high once tracking holds
   * - CODE[10:0], TRIM[4:0]
     - output
     - present array code and trim, for read-back
   * - PRESET, PRESET_CODE[10:0], PRESET_TRIM[4:0]
     - input
     - warm start from a stored code and trim

4. Operating conditions
=======================

The figures of this datasheet hold within the conditions below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - VIN
     - 0.9
     - 1.2
     - 1.32
     - V
   * - Junction temperature
     - -40
     - 27
     - 125
     - C
   * - Load current
     - 0.1
     -
     - 3
     - mA
   * - VREF
     -
     - 1.0
     -
     - V
   * - IBIAS
     -
     - 5
     -
     - uA
   * - CLK frequency, 0.2 ns edges
     -
     - 40
     -
     - MHz

The corners are typical (tt, 1.2 V, 27 C), slow (ss, 0.9 V, -40 C, worst-case
passives) and fast (ff, 1.32 V, 125 C, best-case passives). Every bench
drives VIN through 1 Ohm with 100 pF, VREF through 100 Ohm and CLK through
50 Ohm with 0.2 ns edges, and sinks the load through kit NMOS devices.

5. Electrical characteristics
=============================

.. include:: electrical.rst

The droop path (zone comparators, drivers and comp groups) is simulated as
extracted from its layout in every row. The ladder, bias, StrongARM, power
array and output capacitor are simulated on their schematics with junction
areas and estimated wire loads, and the controller runs as RTL inside
ngspice. The offset rows are the StrongARM alone with mismatch, 50 samples
at each temperature. Comparator noise in the offset search is a seeded
source sized from a .noise run, because ngspice devices are silent in a
transient.

6. Start-up timing
==================

EN must be held low while VIN comes up, and rise once VIN is within 0.9 to
1.32 V. The controller is reset only while EN is low, so with EN tied to VIN
the trim and the code are undefined. The start-up sequence at typical,
1.32 V and 3 mA is given below, from the regulate bench (``signoff sim
signoff/elm-railkeep.toml regulate --corner typical --at vdd=1.32 --at
iload=3m``, extracted droop path, RTL controller). EN rises at 0.1 us.

.. list-table::
   :header-rows: 1

   * - Phase
     - Ends at
     - Content
   * - CAL
     - 2.79 us
     - bias settling, then the 5-bit trim search with the comparator inputs
       shorted and isolated from VOUT
   * - SEARCH
     - not probed
     - array code search from the median at 40 MHz, step halved at each
       change of sign and at a clamp
   * - VOUT within 15 mV
     - 3.55 us
     - settling figure of the regulate bench
   * - LOCKED
     - 4.84 us
     - tracking at 20 MHz holds

.. image:: curve_startup.png
   :width: 560

A warm start (PRESET high at enable) loads the stored code and trim, skips
CAL and arms the zone comparators when the bias cycles end, 0.44 us after EN.
The table below gives the warm_start bench with the 0.4 mA code stored and a
3 mA load, extracted droop path, RTL controller (``signoff sim
signoff/elm-railkeep.toml warm_start --corner X``). The start-up peak is the
highest VOUT above 0.80 V before LOCKED, and it is an open design failure
(signoff/pending, warm_start_overshoot).

.. list-table::
   :header-rows: 1

   * - Corner
     - VOUT within 15 mV
     - LOCKED
     - Start-up peak
   * - typical
     - 2.48 us
     - 3.39 us
     - 78 mV
   * - slow
     - 3.35 us
     - 4.97 us
     - 27 mV
   * - fast
     - 2.08 us
     - 3.44 us
     - 143 mV

With the 3 mA code stored and a 0.4 mA load the peak reaches 222 mV at
typical and 334 mV at fast.

7. Corner crossings
===================

Each block's shortest bench was run once at the crossings that the operating
ranges allow, outside sign-off, with the controller of revision 6059cad. The
table below gives their figures.

.. include:: crossings_table.rst

The controller's tracking rule changed after that run. load_step at
fast_cold_high was run again with the new rule (signoff sim, revision
e7967f0) and now regulates, with an undershoot of 96.2 mV, a peak after the
step of 31.0 mV and a recovery of 1.20 us. The other crossings were not run
again.

8. Area
=======

The areas of the macro's parts are listed below.

.. list-table::
   :header-rows: 1

   * - Part
     - Area
     - Source
   * - droop_path
     - 11 498 um2 (drawn)
     - ``signoff run signoff/droop_path.toml``, bounding box of the layout
   * - c_out
     - 0.133 mm2
     - 37 cap_cmim devices of 60 by 60 um
   * - controller
     - 0.167 mm2 (routed die, 69 363 um2 of cells)
     - ``make flow`` of revision 29bd7f1, 6186 cells, OpenROAD flow with the
       kit's slow and fast Liberty
   * - other blocks
     - not drawn
     -

.. image:: droop_path_layout.png
   :width: 420

9. Curves
=========

The curves below were drawn by ``scripts/plot_curves.py`` from the runs
named with each one.

.. image:: curve_offset.png
   :width: 560

StrongARM input offset before and after trim, at slow and 0.9 V, 50 samples
at -40 C and 50 at 125 C together, schematic with mismatch
(``signoff sim signoff/elm-railkeep.toml offset_mc --corner slow --at
temp=-40,125 --samples 50``). Every sample ends within 4 mV.

.. image:: curve_trim.png
   :width: 560

StrongARM threshold against the trim code at typical, 1.2 V, schematic
(``signoff sim signoff/elm-railkeep.toml trim_transfer --corner typical``).
It runs from -55.0 mV at code -15 to +62.5 mV at code +15, monotonic, in
steps of 2.5 to 5.7 mV.

.. image:: curve_step.png
   :width: 560

VOUT after the 0.4 to 3 mA step (left, load_step of the sign-off run,
typical) and after the 3 to 0.1 mA release from a warm start at 3 mA (right,
``signoff sim signoff/elm-railkeep.toml load_release --corner typical``),
both with the droop path extracted and 20 ns load edges. After the step the
comp groups and HOLD fire in turn for about 1.5 us, with VOUT between 710 and
825 mV, until the re-lock lands. After the release HOLD cycles VOUT between
about 825 and 890 mV for 1 us while the code steps down.
