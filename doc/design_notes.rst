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
