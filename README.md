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

The figures below come from the runs named beside them, at revision dee7840
or later (the controller, the benches and the drawn droop path as committed).
The whole-regulator figures are from the runs of `signoff run
signoff/elm-railkeep.toml` (the run that `make test` starts) that completed
within this revision's working time, with the droop path extracted from its
layout and the other blocks on the schematic. The whole sign-off run did not
complete there, so the rows without a figure below have none yet for this
revision. No model exists yet. Each row names the specification's limit.

| Row                          | Limit          | Result                                   | Bench, where                                   | Status |
|------------------------------|----------------|------------------------------------------|------------------------------------------------|--------|
| VOUT mean error              | 15 mV          | 0.11 to 3.43 mV in all 12 runs            | regulate, extracted droop path, 3 corners x 0.9/1.32 V x 0.1/3 mA | met |
| Ripple                       | 30 mV          | 22.1 mV fast, 19.5 mV typical and 17.2 mV slow at 1.32 V 0.1 mA, under 0.04 mV elsewhere | regulate, as above | met |
| Settling from enable         | 10 us          | 2.82 to 6.99 us                           | regulate, as above                             | met |
| Zone flags after LOCKED      | 0              | 0 in all 12 runs                          | regulate, as above                             | met |
| VT during CAL                | 800 mV         | 799.5 to 799.7 mV                         | regulate, as above                             | reported |
| Residual offset after trim   | 48 of 50       | 50 of 50 at -40 C and at 125 C, residual -3.24 to 2.40 mV | offset_mc, schematic with mismatch, slow, 0.9 V | met |
| Untrimmed offset (sigma)     | reported       | 6.79 mV at -40 C, 8.28 mV at 125 C        | offset_mc, as above                            | reported |
| Trim span, smaller side      | 40 mV          | 41.9 mV least over five crossings         | trim_span, schematic, crossings run            | met |
| Whole sequence, typical      | regulated = 1  | 1                                         | load_step, extracted droop path, typical       | met |
| Whole sequence, every corner | regulated = 1  | 1 at slow and typical, no figure at fast  | load_step, extracted droop path                | open: fast run times out |
| Undershoot, 0.4 to 3 mA      | 180 mV (120)   | 111.2 mV slow, 91.0 mV typical            | load_step, extracted droop path                | met where run |
| Peak after the step (project)| 40 mV          | 26.5 mV slow, 28.9 mV typical             | load_step, extracted droop path                | met where run |
| Recovery after the step (project) | 1.5 us    | 3.00 us slow, 1.79 us typical             | load_step, extracted droop path                | open |
| Droop response (project row) | 3 ns           | 4.88 / 5.77 / 5.32 ns                     | droop_response, extracted, typical/slow/fast   | open |
| HOLD set / release (project) | 3.4 / 3 ns     | 4.59 / 4.97 and 5.41 / 5.39 ns            | droop_response, extracted, typical/fast        | open |
| Droop path area              | reported       | 11 358 um2 (69.8 by 162.8 um)             | droop_path.toml, drawn layout                  | reported |
| Quiescent current            | 150 uA (80)    | no iq_ua until the logic runs on transistors | quiescent                                   | open |
| Logic bench failures         | 0              | 11 listed misses of 58 cases              | logic, Icarus                                  | open |
| Unknown outputs after reset  | 0              | 0                                         | logic, Icarus                                  | met |

The offset_mc and crossing figures come from `signoff sim` runs made on this
revision's comparator (its StrongARM and power array are unchanged since).
The droop response and HOLD delays on the extracted layout come from
`signoff run signoff/droop_path.toml` and the droop response bench. The
zone comparator's input offset sigma is 3.4 to 5.6 mV (20 samples at typical
and slow, schematic, `make mc BLOCK=zone N=20` on the schematic).

load_release and quiescent were stopped at the end of this revision's
working time, and load_step at fast does not finish within its 45-minute
time-out. The spec stage of that sign-off run took 77 minutes on 8 cores. Every regulator run that ended in this
revision ran to its end with no stop. The stops of the first cut came at
near-balanced StrongARM decisions and are gone with time points every 0.1 ns
through each decision (benches/decision_steps.spice). The rppd vmax warnings
that remain (6 to 14 in typical runs) all come from the first Newton
iterations of the operating point, none from the transient.

CPU time is the open problem of this revision. One regulate run (8 us) took
24 to 30 CPU minutes and one load_step run (12 us) about 44 CPU minutes in the
sign-off run with eight runs at a time, against the plan's 5 and 8. A time
point costs about three times what it did in the first cut. The extracted
droop path accounts for a factor of about 1.5 (0.6 us of regulate: 249 CPU s
extracted against 169 s on the schematic, under the same load), and the
decision time points for 15 percent. The whole sign-off run then needs about
two hours on 8 cores.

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
