.. ----------------------------------------------------------------------------
.. crossings.rst         Corner crossings outside sign-off
.. ----------------------------------------------------------------------------

===========================
elm-railkeep: crossings
===========================

1. Conditions
=============

The sign-off corners pair slow process with 0.9 V and -40 C, and fast process
with 1.32 V and 125 C. The crossings below are the other combinations that the
specification's ranges allow, and the passives against the transistors. They
are defined in crossings/crossings.toml and run by ``make crossings``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VIN
     - Temperature
     - Passives
   * - slow_hot
     - ss
     - 0.9 V
     - 125 C
     - wcs
   * - fast_hot_low
     - ff
     - 0.9 V
     - 125 C
     - bcs
   * - fast_cold_high
     - ff
     - 1.32 V
     - -40 C
     - bcs
   * - slow_best_passives
     - ss
     - 0.9 V
     - -40 C
     - bcs
   * - fast_worst_passives
     - ff
     - 1.32 V
     - 125 C
     - wcs

2. Results
==========

The table below was generated from one run of trim_span and unit_spread at
the five crossings, on the schematic, at revision 7c52bb3
(``signoff sim crossings/crossings.toml trim_span unit_spread --corner ...``).
Every run completed. The smaller trim span side stays above the
specification's 40 mV at every crossing (41.9 mV at slow MOS with best-case
passives is the least). The fine unit reaches 29.7 uA at fast MOS with
worst-case passives, and the array's leakage at code 0 is 1.6 uA there.

droop_response and load_step were not run at the crossings in this revision,
because the zone comparator was being redesigned for offset and speed. Those
rows read "no value" below and stay on signoff/pending under the key
crossings.

.. include:: crossings_table.rst
