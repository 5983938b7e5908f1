# elm-railkeep

elm-railkeep is a capacitor-less digital LDO hard macro on IHP SG13G2. It
holds an always-on logic domain at 0.80 V within 15 mV, from a 0.9 to 1.32 V
supply, from -40 to 125 C, with loads of 0.1 to 3 mA on 200 pF of on-chip
cap_cmim. At enable it trims its own comparator offset, searches the power
array code and then tracks at 20 MHz. Load steps are caught by an
asynchronous zone-detector loop: continuous-time comparators on two low zones
fire two compensation groups directly, with no clock in the path, and a third
comparator above VH holds every array unit off (HOLD) until VOUT falls back.
The controller then re-locks the code on the latched zone flags.

## 1. Block diagram

```
  VREF 1.0 V ──[ref_ladder]── VH 0.84  VT 0.80  VL 0.76  VL1 0.72
                                 │        │        │        │
  VOUT ──┬──────────────► [droop_path: zone comparators ── drivers ── comp groups]──► VOUT
         │                  ZH ZL ZL1 │    ▲ ZEN HEN          HOLD ───────────────┐
         ├──► [strongarm + trim] ─CMP─► [controller (SV, d_cosim)] ─COARSE[16] FINE[64]─► [power_array] ──► VOUT
         │          ▲ CAL CMPCLK TRIM[5]    ▲ CLK 40 MHz, EN
        ═╧═ c_out 200 pF cap_cmim     IBIAS 5 uA ──[bias]──► zone comparators
```

The blocks are listed below. Leaf cells are xschem schematics in xschem/,
netlisted at build time. droop_path and the top cell are hand-written SPICE in
spice/. droop_path is drawn by layout/droop_path.tcl and simulated extracted. The controller is SystemVerilog in rtl/ and runs inside ngspice
through d_cosim and Verilator.

| Block           | Source                       | Content                                                         |
|-----------------|------------------------------|-----------------------------------------------------------------|
| ref_ladder      | xschem/ref_ladder.sch        | 25 rppd units of 8 kOhm, taps VH VT VL VL1, cap_cmim decoupling |
| bias            | xschem/bias.sch              | NMOS diode for the 5 uA IBIAS pin, gate line NBIAS              |
| zone_comparator | xschem/zone_comparator.sch   | NMOS-input two-stage continuous-time comparator, hysteresis     |
| droop_path      | spice/droop_path.spice       | three zone comparators, two comp drivers and groups, hold driver |
| strongarm       | xschem/strongarm.sch         | StrongARM with SR latch, 5-bit capacitive trim, CAL isolation   |
| power_array     | xschem/power_array.sch       | 16 coarse and 64 fine PMOS units, one NAND driver each with HOLD |
| c_out           | xschem/c_out.sch             | 200 pF of cap_cmim                                              |
| elm_railkeep    | spice/elm_railkeep.spice     | top cell, clock and enable buffers, controller bridges          |
| railkeep_ctrl   | rtl/railkeep_ctrl.sv         | OFF, CAL, SEARCH, TRACK and RELOCK state machine                |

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

The figures below come from one whole `signoff run signoff/elm-railkeep.toml`
(the same run that `make test` starts), on the schematics with estimated wire
loads and the controller in d_cosim. No block is drawn yet, so nothing here is
extracted, and no model exists yet. Each row names the specification's limit.

| Row                          | Limit          | Result                  | Bench, where                              | Status |
|------------------------------|----------------|-------------------------|-------------------------------------------|--------|
| Whole sequence, typical      | regulated = 1  | 1                       | load_step, schematic, typical             | met    |
| Whole sequence, every corner | regulated = 1  | 1, 1, 1                 | load_step, schematic, typical/slow/fast   | met    |
| Undershoot, 0.4 to 3 mA      | 180 mV (120)   | 74.9 / 93.4 / 85.7 mV   | load_step, schematic, typical/slow/fast   | met on the schematic; counts on the extracted droop path |
| VOUT mean error              | 15 mV          | 2.61 mV worst of 9 runs | regulate, schematic, 12 runs              | open: 3 runs stopped |
| Ripple                       | 30 mV          | 24.8 mV worst of 9 runs | regulate, schematic                       | open: 3 runs stopped |
| Settling from enable         | 10 us          | 7.39 us worst of 9 runs | regulate, schematic                       | open: 3 runs stopped |
| Zone flags after LOCKED      | 0              | 0 in 9 runs             | regulate, schematic                       | open: 3 runs stopped |
| Residual offset after trim   | 48 of 50       | 96 of 96 samples ran, all within 4 mV | offset_mc, schematic with mismatch, slow at -40 and 125 C | open: 4 samples stopped |
| Trim span, smaller side      | 40 mV          | 54.4 / 43.2 / 69.8 mV   | trim_span, schematic                      | met    |
| Quiescent current            | 150 uA (80)    | analog part 73.5 uA     | quiescent, schematic, typical             | open: logic not on transistors |
| Logic bench failures         | 0              | 6 listed misses         | logic, Icarus                             | open   |
| Unknown outputs after reset  | 0              | 0                       | logic, Icarus                             | met    |
| Release peak (project row)   | 40 mV          | 96.2 mV slow, 386 mV typical | load_release, schematic              | open   |

Three regulate runs (slow at 1.32 V and 0.1 mA, typical and fast at 1.32 V
and 3 mA), one load_release run and four offset_mc samples stopped in
ngspice with "timestep too small" during a slow, near-balanced StrongARM
decision. Those rows stay open on signoff/pending until every run completes.
The model, the logic flow and the droop path layout are not built yet.

That run took 34 minutes on 8 cores (209 CPU minutes). A regulate run (8 us)
takes about 12 CPU minutes and a load_step run (12 us) about 17, against the
plan's budgets of 5 and 8. One offset_mc sample takes about 30 CPU seconds.

## 4. Use

The project needs the `signoff` command on PATH. It is the sign-off tool
that judges every figure against the specification. Only a run whose last
line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing
item stands on signoff/pending. ngspice 45 with d_cosim, Verilator, Icarus
Verilog, xschem, Magic, KLayout, Netgen, the IHP SG13G2 PDK under PDK_ROOT,
Python 3 with numpy and pytest are needed as well.

The whole regulator (enable, calibration, lock and the 0.4 to 3 mA step with
20 ns edges) runs with

    make sim CORNER=typical VIN=1.2 TEMP=27

and the tests (pytest, then `signoff run` on each configuration in signoff/,
then the list of open items) run with

    make test

The other targets are listed below.

| Target                   | Runs                                                                   |
|--------------------------|------------------------------------------------------------------------|
| `make mc BLOCK=cmp N=50` | trimmed-comparator Monte Carlo at the slow corner, at -40 and 125 C    |
| `make mc BLOCK=zone N=20`| zone comparator thresholds and droop response with mismatch            |
| `make mc BLOCK=unit N=5` | fine unit current spread, 64 units a sample, at the three corners      |
| `make layout`            | droop path in Magic, KLayout DRC, extraction (LVS runs in signoff)     |
| `make plot`              | doc/droop_path_layout.png from the layout                              |
| `make crossings`         | each block's shortest bench and one load_step at five corner crossings |
