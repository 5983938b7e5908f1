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

| Block               | Source                     | Content                                                          |
|---------------------|----------------------------|------------------------------------------------------------------|
| ref_ladder          | xschem/ref_ladder.sch      | 25 rppd units of 8 kOhm, taps VH VT VL VL1, cap_cmim decoupling  |
| bias                | xschem/bias.sch            | NMOS diode for the 5 uA IBIAS pin, gate line NBIAS               |
| zone_comparator     | xschem/zone_comparator.sch | NMOS-input two-stage continuous-time comparator, hysteresis      |
| droop_path          | spice/droop_path.spice     | three zone comparators, two comp drivers and groups, hold driver |
| strongarm           | xschem/strongarm.sch       | StrongARM with SR latch, 5-bit capacitive trim, CAL isolation    |
| power_array         | xschem/power_array.sch     | 16 coarse and 64 fine PMOS units, one NAND driver each with HOLD |
| c_out               | xschem/c_out.sch           | 200 pF of cap_cmim                                               |
| elm_railkeep        | spice/elm_railkeep.spice   | top cell, clock and enable buffers, controller bridges           |
| railkeep_ctrl       | rtl/railkeep_ctrl.sv       | OFF, CAL, SEARCH, TRACK and RELOCK state machine                 |
| railkeep_clock_gate | rtl/railkeep_clock_gate.sv | latch-based clock gate, the kit's sg13g2_lgcp_1 after synthesis  |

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
| EN                                          | input     | enable, active high. EN must be held low while VIN comes up, and rise once VIN is within 0.9 to 1.32 V. The controller is reset only while EN is low, so with EN tied to VIN the trim and the code are undefined |
| LOCKED                                      | output    | high once tracking holds                            |
| CODE[10:0], TRIM[4:0]                       | output    | present array code and trim, for read-back          |
| PRESET, PRESET_CODE[10:0], PRESET_TRIM[4:0] | input     | warm start from a stored code and trim              |

## 3. Results

The table below gives each row of the specification and the project's own
rows with its best figures over the corners and the run that made them. The
droop path is simulated as extracted from its layout in every whole-regulator
run, and the other analog blocks on their schematics with estimated wire
loads. The controller runs as RTL in d_cosim unless the row says otherwise.
The datasheet (doc/datasheet.rst) carries the table of the last whole
sign-off run, with minimum, typical and maximum for every row.

| Row                                | Limit          | Result                                                   | Run, netlist                                                   | Status |
|------------------------------------|----------------|----------------------------------------------------------|----------------------------------------------------------------|--------|
| VOUT mean error                    | 15 mV          | 0.11 to 4.84 mV in all 12 runs                           | regulate, CI sign-off run of 29bd7f1, 3 corners x 0.9/1.32 V x 0.1/3 mA | met |
| Ripple                             | 30 mV          | 15.9 mV fast, 7.0 mV typical, 3.2 mV slow at their worst (1.32 V); 0.15 to 0.59 mV at 0.9 V | regulate, as above                   | met |
| Settling from enable               | 10 us          | 2.82 to 5.43 us                                          | regulate, as above                                             | met |
| Zone flags after LOCKED            | 0              | 0 in all 12 runs                                         | regulate, as above                                             | met |
| Whole sequence, typical and every corner | regulated = 1 | 1 at slow, typical and fast                       | load_step, CI sign-off run of 29bd7f1 | met |
| Undershoot, 0.4 to 3 mA            | 180 mV (120)   | 109.64 slow, 90.26 typical, 110.89 fast                  | load_step, as above                                            | met, stretch met |
| Peak after the step (project)      | 40 mV          | 2.9 slow, 25.1 typical, 55.5 fast                        | load_step, as above                                            | open |
| Recovery after the step (project)  | 1.5 us         | 1.76 slow, 1.99 typical, 1.63 fast                       | load_step, as above                                            | open |
| Release peak (project)             | 40 mV (90 each HOLD cycle) | 76.2 slow, 91.3 typical, 93.3 fast           | load_release from a warm start at 3 mA, CI sign-off run of 29bd7f1 | open |
| Release recovery (project)         | 1.5 us         | 1.30 typical, 1.61 fast, none at slow                    | load_release, as above                                         | open |
| Residual offset after trim         | 48 of 50       | 50 of 50 at -40 C and at 125 C (-3.25 to 2.74 mV)        | offset_mc, schematic with mismatch, slow, 0.9 V, CI sign-off run of 29bd7f1 | met |
| Untrimmed offset (sigma)           | reported       | 6.71 mV at -40 C, 8.35 mV at 125 C                       | offset_mc, as above                                            | reported |
| Trim span, smaller side            | 40 mV          | 43.2 slow, 54.4 typical, 69.8 fast; 41.9 mV least over the five crossings | trim_span, schematic, CI sign-off run of 29bd7f1 and crossings run | met |
| Quiescent current                  | 150 uA (80)    | missed. No iq_ua is printed, but the logic alone draws about 405 uW in TRACK on the typical Liberty (some 340 uA at 1.2 V), beside the analog part's 63.2 uA | analog part from quiescent, CI sign-off run of 29bd7f1. Logic from OpenSTA report_power on the routed controller replaying the logic bench's typical 0.1 mA case, outside CI (/work/runs/gating/power) | missed |
| Model against transistors          | 20 %           | 0.55 typical, 1.43 slow, 0.43 fast                       | model bench, model and warm-start transistor step, CI sign-off run of 29bd7f1 | met |
| Logic slack, slow / fast Liberty   | 0 ns           | 0.570 / 0.078 ns, register to register 1.014 ns within 12.5 ns at slow | flow, routed, CI sign-off run of 29bd7f1       | met |
| Routing violations                 | 0              | 0, with 6186 cells, 69 363 um2 of cells on a 0.167 mm2 die | flow, as above                                               | met |
| Logic bench failures               | 0              | 5 listed misses of 70 cases                              | logic, Icarus, CI sign-off run of 29bd7f1                                     | open |
| Unknown outputs after reset        | 0              | 0                                                        | logic, Icarus                                                  | met |
| Droop response (droop path row)    | 3 ns           | 4.89 typical, 5.80 slow, 5.33 fast                       | droop_response, extracted, signoff run of droop_path, CI sign-off run of 29bd7f1  | open |
| HOLD set / release (project)       | 3.4 / 3 ns     | 4.60 to 5.00 and 5.48 to 5.50 ns                         | droop_response on the extracted droop path, CI sign-off run of 29bd7f1 | open |
| Droop path area                    | reported       | 11 498 um2                                               | droop_path, drawn layout                                       | reported |

Every figure above comes from the clean-clone CI sign-off run of revision
29bd7f1 (SIGNOFF OPEN, every failing item on signoff/pending) unless its
row names another run. The datasheet's electrical characteristics hold every
figure of that run.

The model's yield at VIN 0.9 V (2,000 samples, seed 1) is given below, with
the controller rules of revision fbcb1e0. Its sigmas come from 8 mismatch
samples of each block at each corner. At fast 2 of the 8 samples have no ZH
trip point, so `make yield` stops after the block runs with that error, and
the model step (`python3 -m railkeep.model yield`) was then run by hand on
the 6 samples that ran (signoff/pending, yield_fast).

| Corner  | Lock yield | Undershoot 180 mV or less | 120 mV or less | Undershoot mean / max |
|---------|------------|---------------------------|----------------|-----------------------|
| typical | 100 %      | 100 %                     | 95.7 %         | 108.2 / 132.2 mV      |
| slow    | 100 %      | 100 %                     | 91.55 %        | 113.2 / 133.3 mV      |
| fast    | 98.4 %     | 100 %                     | 76.2 %         | 113.4 / 137.3 mV      |

Run time of each bench, from the clean-clone CI sign-off run of revision
29bd7f1 (8 runs at once on 8 cores, one ngspice thread a run), measured by
scripts/run_times.py as the time from a run's deck to its last file. The
flow's two threads and the logic bench shared the cores with them in the
first half of the run, so these minutes are somewhat above each run's CPU
time. The plan's budgets are design budgets, not CI gates, and every one
that is missed stands on signoff/pending (ci_time, gate_level_quiescent).

| Bench                    | Runs | Minutes a run (least to most) | Plan's budget a run | Minutes in all |
|--------------------------|------|-------------------------------|---------------------|----------------|
| regulate                 | 12   | 13.1 to 18.1                  | 5                   | 190.7          |
| load_step                | 3    | 25.8 to 27.9                  | 8                   | 81.1           |
| load_release             | 3    | 11.3 to 12.0                  | none                | 35.1           |
| offset_mc (one sample)   | 100  | 0.4 to 0.7                    | 0.5                 | 48.1           |
| model (block decks, step)| 12   | 0.6 to 7.1                    | none                | 29.2           |
| droop_response           | 5    | 2.9 to 5.4                    | none                | 18.6           |
| quiescent (d_cosim)      | 1    | 3.7                           | none                | 3.7            |
| quiescent, gate level    | 0    | 110 ns in about 23 CPU minutes, so about 5 to 6 hours for the 2.1 us window (not run) | 25 | -    |
| trim_span                | 3    | 1.1 to 1.2                    | none                | 3.5            |
| faults (three patches)   | 15   | 0.6 to 5.1                    | none                | 26.4           |
| whole sign-off run       | 154  | -                             | 200 CPU minutes     | 436.4          |

The whole CI run of that revision took 75 min 46 s on 8 cores, with 437 CPU
minutes of user time, against the plan's 60 minutes. The latest clean-clone
CI run, of revision 0dfb554, gives the same datasheet table and took
86 min 36 s (the sign-off of elm-railkeep 3660 s, its faults 1115 s). Its
CPU time was not recorded (signoff/pending, ci_time).

## 4. Use

The project needs the `signoff` command on PATH. It is the sign-off tool
that judges every figure against the specification. Only a run whose last
line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing
item stands on signoff/pending. ngspice 45 with d_cosim, Verilator, Icarus
Verilog, xschem, Magic, KLayout, Netgen, the IHP SG13G2 PDK under PDK_ROOT,
Python 3 with numpy and pytest, and the kit's OpenROAD flow under FLOW_HOME,
are needed as well (matplotlib only for `make curves`).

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
| `make model CORNER=fast` | the model bench at one corner, model and transistor undershoot side by side |
| `make yield`             | 2,000 model samples at VIN 0.9 V at the three corners, lock and droop yield |
| `make flow`              | the controller through the kit's OpenROAD flow (slow and fast Liberty)  |
| `make quiescent-gates`   | quiescent current with the routed controller on transistors (hours)    |
| `make curves`            | the datasheet's curves from the run folders named in the Makefile      |
| `make datasheet`         | the datasheet's electrical table from the last sign-off run            |
