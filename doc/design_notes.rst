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
