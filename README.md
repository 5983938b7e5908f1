# elm-railkeep

elm-railkeep is a capacitor-less digital LDO hard macro on IHP SG13G2. It
holds an always-on logic domain at 0.80 V within 15 mV, from a 0.9 to 1.32 V
supply, from -40 to 125 C, with loads of 0.1 to 3 mA on 200 pF of on-chip
cap_cmim. At enable it trims its own comparator offset, searches the power
array code and then tracks at 20 MHz. Load steps are caught by an
asynchronous zone-detector loop: continuous-time comparators on two low zones
fire two compensation groups directly, with no clock in the path.

## 1. Block diagram

```
  VREF 1.0 V ──[ref_ladder]── VH 0.84  VT 0.80  VL 0.76  VL1 0.72
                                 │        │        │        │
  VOUT ──┬──────────────► [droop_path: zone comparators ── drivers ── comp groups]──► VOUT
         │                  ZH ZL ZL1 │                   ▲ ZEN
         ├──► [strongarm + trim] ─CMP─► [controller (SV, d_cosim)] ─COARSE[16] FINE[64]─► [power_array] ──► VOUT
         │          ▲ CAL CMPCLK TRIM[5]    ▲ CLK 40 MHz, EN
        ═╧═ c_out 200 pF cap_cmim     IBIAS 5 uA ──[bias]──► zone comparators
```

The blocks are listed below. Leaf cells are xschem schematics in xschem/,
netlisted at build time. droop_path and the top cell are hand-written SPICE in
spice/. The controller is SystemVerilog in rtl/ and runs inside ngspice
through d_cosim and Verilator.

| Block           | Source                       | Content                                                         |
|-----------------|------------------------------|-----------------------------------------------------------------|
| ref_ladder      | xschem/ref_ladder.sch        | 25 rppd units of 8 kOhm, taps VH VT VL VL1, cap_cmim decoupling |
| bias            | xschem/bias.sch              | NMOS diode for the 5 uA IBIAS pin, gate line NBIAS              |
| zone_comparator | xschem/zone_comparator.sch   | NMOS-input two-stage continuous-time comparator, hysteresis     |
| droop_path      | spice/droop_path.spice       | three zone comparators, two drivers, two comp groups            |
| strongarm       | xschem/strongarm.sch         | StrongARM with SR latch, 5-bit capacitive trim, CAL isolation   |
| power_array     | xschem/power_array.sch       | 16 coarse and 64 fine PMOS units, one driver each               |
| c_out           | xschem/c_out.sch             | 200 pF of cap_cmim                                              |
| elm_railkeep    | spice/elm_railkeep.spice     | top cell, clock and enable buffers, controller bridges          |
| railkeep_ctrl   | rtl/railkeep_ctrl.sv         | OFF, CAL, SEARCH, TRACK state machine                           |

## 2. Pins

The macro has the following pins.

| Pin                                         | Direction | Function                                            |
|---------------------------------------------|-----------|-----------------------------------------------------|
| VIN                                         | supply    | 0.9 to 1.32 V, array source and every block         |
| VSS                                         | ground    |                                                     |
| VOUT                                        | output    | 0.80 V, 0.1 to 3 mA                                 |
| VREF                                        | input     | 1.0 V reference, drawn from by the ladder only      |
| IBIAS                                       | input     | 5 uA bias current sunk by the macro                 |
| CLK                                         | input     | 40 MHz controller clock                             |
| EN                                          | input     | enable, active high                                 |
| LOCKED                                      | output    | high once tracking holds                            |
| CODE[10:0], TRIM[4:0]                       | output    | present array code and trim, for read-back          |
| PRESET, PRESET_CODE[10:0], PRESET_TRIM[4:0] | input     | warm start from a stored code and trim              |

## 3. Results

RESULTS_TABLE

## 4. Use

The project needs the `signoff` command on PATH. It is the sign-off tool
that judges every figure against the specification. Only a run whose last
line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing
item stands on signoff/pending. ngspice 45 with d_cosim, Verilator, Icarus
Verilog, xschem, the IHP SG13G2 PDK under PDK_ROOT, Python 3 with numpy and
pytest are needed as well.

The whole regulator (enable, calibration, lock and the 0.4 to 3 mA step with
20 ns edges) runs with

    make sim CORNER=typical VIN=1.2 TEMP=27

and the tests (pytest, then `signoff run` on each configuration in signoff/,
then the list of open items) run with

    make test

`make mc BLOCK=cmp N=50` runs the trimmed-comparator Monte Carlo at the slow
corner, at -40 and 125 C.
