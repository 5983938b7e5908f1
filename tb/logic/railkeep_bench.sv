// -----------------------------------------------------------------------------
// railkeep_bench.sv       Self-checking controller bench on the plant
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module railkeep_bench;

    // -------------------------------------------------------------------------
    // Limits and timing
    // -------------------------------------------------------------------------

    localparam real CLOCK_PERIOD  = 25.0;      // ns
    localparam real TIME_STEP     = 0.1;       // ns
    localparam real RUN_TIME      = 17000.0;   // ns after en
    localparam real EVENT_TIME    = 10500.0;   // ns after en
    localparam real WINDOW        = 3000.0;    // ns, late window
    localparam real RELOCK_TIME   = 3000.0;    // ns, step to regulated window
    localparam real PEAK_STEP     = 40.0e-3;   // VH, no re-lock crosses it
    localparam real PEAK_RELEASE  = 90.0e-3;   // on every HOLD cycle of a release
    localparam real REGULATED     = 1000.0;    // ns, regulated window
    localparam real BAND          = 15.0e-3;
    localparam real RIPPLE_MAX    = 30.0e-3;
    localparam real SETTLE_MAX    = 10000.0;   // ns
    localparam real TRIM_STEP     = 3.0e-3;
    localparam real FLAG_LONG     = 40.0;      // ns
    localparam real FLAG_SHORT    = 4.0;       // ns
    localparam int  MOVE_MAX      = 32;
    localparam int  EDGES_MAX     = 512;

    localparam int NONE = 0, STEP = 1, FLAG = 2;
    localparam int ZH = 0, ZL = 1, ZL1 = 2, ZL_SHORT = 3;
    localparam int IN_OFF = 0, IN_CAL = 1, IN_SEARCH = 2, IN_TRACK = 3, IN_LOCKED = 4;

    // -------------------------------------------------------------------------
    // Controller and plant
    // -------------------------------------------------------------------------

    logic        clk = 1'b0;
    logic        en  = 1'b0;
    logic        force_zh = 1'b0, force_zl = 1'b0, force_zl1 = 1'b0;
    logic        preset = 1'b0;
    logic [10:0] preset_code = '0;
    logic [4:0]  preset_trim = '0;
    logic        cmp, plant_zh, plant_zl, plant_zl1;
    logic [15:0] coarse;
    logic [63:0] fine;
    logic [4:0]  trim;
    logic        cal, zen, hen, locked;
    logic [10:0] code;

    always #(CLOCK_PERIOD / 2.0) clk = ~clk;

    // Injected flags reach the controller only, the comp groups follow the plant
    railkeep_ctrl dut (
        .clk         (clk),
        .en          (en),
        .cmp         (cmp),
        .zh          (plant_zh  | force_zh),
        .zl          (plant_zl  | force_zl),
        .zl1         (plant_zl1 | force_zl1),
        .preset      (preset),
        .preset_code (preset_code),
        .preset_trim (preset_trim),
        .coarse      (coarse),
        .fine        (fine),
        .trim        (trim),
        .cal         (cal),
        .zen         (zen),
        .hen         (hen),
        .locked      (locked),
        .code        (code)
    );

    railkeep_plant plant (
        .clk    (clk),
        .coarse (coarse),
        .fine   (fine),
        .trim   (trim),
        .cal    (cal),
        .zen    (zen),
        .hen    (hen),
        .cmp    (cmp),
        .zh     (plant_zh),
        .zl     (plant_zl),
        .zl1    (plant_zl1)
    );

    // -------------------------------------------------------------------------
    // Per-cycle checks
    // -------------------------------------------------------------------------

    bit     measuring = 0;
    real    start_time;
    real    lock_time;
    string  lock_by;
    integer unknown_bits, decode_errors, max_move, cal_trim;
    bit     cal_seen;
    logic [10:0] last_code;

    function automatic integer unknown_count();
        logic [115:0] outputs;
        integer       total;
        outputs = {coarse, fine, trim, cal, zen, hen, locked, code};
        total = 0;
        for (int i = 0; i < 116; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) total++;
        return total;
    endfunction

    function automatic bit decode_ok();
        integer blocks, units;
        logic [15:0] coarse_expect;
        logic [63:0] fine_expect;
        blocks = code / 64;
        if (blocks > 16) blocks = 16;
        units = code - 64 * blocks;
        for (int i = 0; i < 16; i++) coarse_expect[i] = i < blocks;
        for (int j = 0; j < 64; j++) fine_expect[j] = j < units;
        return code <= 1088 && coarse === coarse_expect && fine === fine_expect;
    endfunction

    // Optional per-cycle trace of the selected cases
    integer trace_file = 0;
    integer steps_file = 0;

    // Controller inputs just before each rising edge and outputs just after
    // it, for a replay through the cycle model
    always @(negedge clk) if (measuring && steps_file != 0) begin
        #(CLOCK_PERIOD / 2.0 - 0.01);
        $fdisplay(steps_file, "in %b %b %b%b%b %b%b%b", en, cmp, dut.zone_latch[0], dut.zone_latch[1],
                  dut.zone_latch[2], dut.zh, dut.zl, dut.zl1);
    end

    always @(posedge clk) if (measuring && steps_file != 0) begin
        #(1.0);
        $fdisplay(steps_file, "out %0d %0d %0d %b", code, dut.state, trim, locked);
    end

    always @(posedge en) if (steps_file != 0) $fdisplay(steps_file, "enable");

    always @(negedge clk) if (measuring && trace_file != 0)
        $fdisplay(trace_file, "%0.3f %0d %0d %0d %0d %0.4f %b%b%b %b %b%b %b", ($realtime - start_time) / 1000.0,
                  dut.state, locked, code, dut.level, plant.vout, plant_zh, plant_zl, plant_zl1, cmp,
                  dut.zone_seen, dut.zone_level, dut.decision);

    always @(negedge clk) if (measuring) begin
        unknown_bits = unknown_bits + unknown_count();
        if (!decode_ok()) decode_errors++;
        if (locked === 1'b1 && lock_time < 0.0) begin
            lock_time = $realtime - start_time;
            lock_by   = dut.turns == 3'd4 ? "turns" : "holds";
        end
        if (!cal_seen && cal === 1'b0) begin
            cal_seen = 1;
            cal_trim = trim[4] ? -integer'(trim[3:0]) : integer'(trim[3:0]);
        end
        if (locked === 1'b1 && code !== last_code) begin
            if (code > last_code && code - last_code > max_move) max_move = code - last_code;
            if (last_code > code && last_code - code > max_move) max_move = last_code - code;
        end
        last_code = code;
    end

    // -------------------------------------------------------------------------
    // Controller state seen by the bench
    // -------------------------------------------------------------------------

    real entry_time [0:3];

    always @(dut.state) if (measuring && entry_time[dut.state] < 0.0)
        entry_time[dut.state] = $realtime;

    function automatic string state_name();
        case (dut.state)
            2'd0:    return "OFF";
            2'd1:    return "CAL";
            2'd2:    return "SEARCH";
            default: return locked === 1'b1 ? "LOCKED" : "TRACK";
        endcase
    endfunction

    function automatic string place_name(integer place);
        case (place)
            IN_OFF:    return "OFF";
            IN_CAL:    return "CAL";
            IN_SEARCH: return "SEARCH";
            IN_TRACK:  return "TRACK";
            default:   return "LOCKED";
        endcase
    endfunction

    // -------------------------------------------------------------------------
    // Case runner
    // -------------------------------------------------------------------------

    integer cases = 0, failures = 0;
    integer first_case = 0, last_case = 1000, index = 0;

    // Unit currents from the unit spread bench, group currents at VOUT
    // 0.70 V, zone, driver and HOLD delays and hysteresis from the
    // schematic droop response bench
    task automatic set_corner(string corner);
        if (corner == "slow") begin
            plant.vin            = 0.9;
            plant.unit_nominal   = 4.4e-6;
            plant.capacitance    = 220.0e-12;
            plant.group1_nominal = 1.61e-3;
            plant.group2_nominal = 2.22e-3;
            plant.zone_delay     = 2.39;
            plant.driver_delay   = 0.55;
            plant.hold_delay     = 1.13;
            plant.hysteresis     = 7.0e-3;
        end else if (corner == "fast") begin
            plant.vin            = 1.32;
            plant.unit_nominal   = 29.7e-6;
            plant.capacitance    = 180.0e-12;
            plant.group1_nominal = 3.36e-3;
            plant.group2_nominal = 5.59e-3;
            plant.zone_delay     = 2.88;
            plant.driver_delay   = 0.26;
            plant.hold_delay     = 0.33;
            plant.hysteresis     = 7.0e-3;
        end else begin
            plant.vin            = 1.2;
            plant.unit_nominal   = 22.5e-6;
            plant.capacitance    = 200.0e-12;
            plant.group1_nominal = 3.04e-3;
            plant.group2_nominal = 4.92e-3;
            plant.zone_delay     = 2.41;
            plant.driver_delay   = 0.30;
            plant.hold_delay     = 0.43;
            plant.hysteresis     = 7.2e-3;
        end
    endtask

    task automatic note(inout bit pass, inout string reason, input string what);
        pass   = 0;
        if (reason == "") reason = what;
        else              reason = {reason, ",", what};
    endtask

    // The corner is set before the call, so unit and cap overrides apply on top
    task automatic run_case(string name, real load_before, real load_after, integer event_kind,
                            integer flag_kind, integer place, real offset_mv);
        real    now, error, settle_end, window_start, flag_start, flag_length;
        real    last_outside, window_min, window_max, window_sum, quiet_start, mean, ripple;
        real    edge_times [0:EDGES_MAX-1];
        integer window_samples, edges, zone_events, steps, unregulated;
        real    trim_residual, worst_error, peak_after, last_exit;
        logic   zone_any, zone_before;
        bit     injected, flag_on, pass, relocked;
        string  injected_in, reason, tail;

        // Power down and restart
        en = 1'b0;
        force_zh = 1'b0; force_zl = 1'b0; force_zl1 = 1'b0;
        plant.load   = load_before;
        plant.offset = offset_mv * 1.0e-3;
        plant.seed   = index + 10;
        plant.reset_state();
        #(200.0);
        @(posedge clk);
        #(3.7);
        en           = 1'b1;
        start_time   = $realtime;
        lock_time    = -1.0;
        lock_by      = "-";
        unknown_bits = 0; decode_errors = 0; max_move = 0; cal_seen = 0; cal_trim = 99;
        last_code    = code;
        for (int i = 0; i < 4; i++) entry_time[i] = -1.0;
        entry_time[0] = start_time;
        measuring    = 1;

        settle_end     = (event_kind == STEP || (event_kind == FLAG && place == IN_LOCKED)) ? EVENT_TIME : RUN_TIME;
        window_start   = RUN_TIME - WINDOW;
        last_outside   = 0.0;
        window_min     = 10.0; window_max = -10.0; window_sum = 0.0; window_samples = 0;
        edges          = 0;
        unregulated    = 0;
        worst_error    = 0.0;
        peak_after     = -1.0;
        last_exit      = 0.0;
        relocked       = 0;
        zone_before    = 1'b0;
        injected       = 0; flag_on = 0; injected_in = "-";
        flag_start     = 0.0;
        flag_length    = flag_kind == ZL_SHORT ? FLAG_SHORT : FLAG_LONG;
        steps          = $rtoi(RUN_TIME / TIME_STEP);

        for (int k = 0; k < steps; k++) begin
            #(TIME_STEP);
            now   = $realtime - start_time;
            error = plant.vout - 0.8;

            // Load step
            if (event_kind == STEP && now >= EVENT_TIME) plant.load = load_after;

            // Zone flag injection, timed from the controller state
            if (event_kind == FLAG && !injected) begin
                case (place)
                    IN_OFF:    injected = now >= 150.0;
                    IN_CAL:    injected = entry_time[1] >= 0.0 && $realtime >= entry_time[1] + 500.0;
                    IN_SEARCH: injected = entry_time[2] >= 0.0 && $realtime >= entry_time[2] + 80.0;
                    IN_TRACK:  injected = entry_time[3] >= 0.0 && $realtime >= entry_time[3] + 60.0;
                    default:   injected = now >= EVENT_TIME;
                endcase
                if (injected) begin
                    injected_in = state_name();
                    flag_on     = 1;
                    flag_start  = now;
                end
            end
            if (flag_on && now >= flag_start + flag_length) flag_on = 0;
            force_zh  = flag_on && flag_kind == ZH;
            force_zl  = flag_on && (flag_kind == ZL || flag_kind == ZL_SHORT);
            force_zl1 = flag_on && flag_kind == ZL1;

            // Settling, from en to the last exit from the band
            if (now <= settle_end && (error > BAND || error < -BAND)) last_outside = now;

            // A microsecond in band before the step, and another three
            // microseconds after it
            if (event_kind == STEP && (error > BAND || error < -BAND) &&
                ((now >= EVENT_TIME - REGULATED && now < EVENT_TIME) ||
                 (now >= EVENT_TIME + RELOCK_TIME && now < EVENT_TIME + RELOCK_TIME + REGULATED)))
            begin
                unregulated++;
                if (error > worst_error || -error > worst_error) worst_error = error > 0.0 ? error : -error;
            end

            // Peak and recovery after the load step. After a step up the
            // peak counts from the re-lock on, past the groups' own
            // overshoot, and after a release from the step on.
            if (event_kind == STEP && now >= EVENT_TIME) begin
                if (dut.state == 3'd4) relocked = 1;
                if ((relocked || load_after < load_before) && error > peak_after) peak_after = error;
                if (error > BAND || error < -BAND) last_exit = now - EVENT_TIME;
            end

            // Late window
            if (now >= window_start) begin
                if (plant.vout < window_min) window_min = plant.vout;
                if (plant.vout > window_max) window_max = plant.vout;
                window_sum = window_sum + plant.vout;
                window_samples++;
            end

            // Zone flags from the plant
            zone_any = plant_zh | plant_zl | plant_zl1;
            if (zone_any === 1'b1 && zone_before !== 1'b1 && edges < EDGES_MAX) begin
                edge_times[edges] = now;
                edges++;
            end
            zone_before = zone_any;
        end
        measuring = 0;

        // Verdict
        mean   = window_sum / window_samples - 0.8;
        ripple = window_max - window_min;
        if (settle_end == RUN_TIME)
            quiet_start = lock_time > last_outside ? lock_time : last_outside;
        else
            quiet_start = window_start;
        if (lock_time < 0.0) quiet_start = 0.0;
        zone_events = 0;
        for (int i = 0; i < edges; i++) if (edge_times[i] > quiet_start) zone_events++;
        trim_residual = offset_mv * 1.0e-3 + TRIM_STEP * cal_trim;

        pass   = 1;
        reason = "";
        if (lock_time < 0.0)                        note(pass, reason, "no_lock");
        if (mean > BAND || mean < -BAND)            note(pass, reason, "mean");
        if (ripple > RIPPLE_MAX)                    note(pass, reason, "ripple");
        if (zone_events != 0)                       note(pass, reason, "zone");
        if (last_outside > SETTLE_MAX)              note(pass, reason, "settle");
        if (trim_residual > TRIM_STEP || trim_residual < -TRIM_STEP) note(pass, reason, "trim");
        if (unknown_bits != 0)                      note(pass, reason, "unknown");
        if (decode_errors != 0)                     note(pass, reason, "decode");
        if (max_move > MOVE_MAX)                    note(pass, reason, "move");
        if (unregulated != 0)                       note(pass, reason, "regulated");
        if (event_kind == STEP && peak_after > (load_after > load_before ? PEAK_STEP : PEAK_RELEASE))
                                                    note(pass, reason, "peak");
        if (event_kind == FLAG && injected_in != place_name(place))
                                                    note(pass, reason, "place");
        if (preset === 1'b1 && entry_time[1] >= 0.0) note(pass, reason, "cal_entered");
        if (preset === 1'b1 && entry_time[2] < 0.0)  note(pass, reason, "no_search");

        cases++;
        tail = "";
        if (!pass) begin
            failures++;
            tail = {" reason=", reason};
        end
        $display("CASE %0s %0s lock_us=%0.3f settle_us=%0.3f mean_mv=%0.2f ripple_mv=%0.2f zone_events=%0d trim=%0d trim_target=%0.2f unknowns=%0d decode_errors=%0d max_move=%0d worst_mv=%0.1f peak_mv=%0.1f recovery_us=%0.3f injected=%0s lock_by=%0s%0s",
                 name, pass ? "PASS" : "FAIL", lock_time / 1000.0, last_outside / 1000.0,
                 mean * 1000.0, ripple * 1000.0, zone_events, cal_trim, -offset_mv / 3.0,
                 unknown_bits, decode_errors, max_move, worst_error * 1000.0, peak_after * 1000.0,
                 last_exit / 1000.0, injected_in, lock_by, tail);
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    string  corners [0:2] = '{"slow", "typical", "fast"};
    real    loads   [0:2] = '{0.1e-3, 0.4e-3, 3.0e-3};
    real    units   [0:3] = '{3.0e-6, 6.0e-6, 12.0e-6, 25.0e-6};
    real    offsets [0:8] = '{20.0, -20.0, 0.0, 11.0, -14.0, 7.0, -5.0, 17.0, -19.0};
    string  flags   [0:3] = '{"zh", "zl", "zl1", "zl_short"};
    real    relock_units [0:1] = '{3.5e-6, 23.0e-6};
    string  warm_names   [0:3] = '{"0.4mA_code_at_3mA", "3mA_code_at_0.4mA", "0.1mA_code_at_3mA", "3mA_code_at_0.1mA"};
    real    warm_stored  [0:3] = '{0.4e-3, 3.0e-3, 0.1e-3, 3.0e-3};
    real    warm_loads   [0:3] = '{3.0e-3, 0.4e-3, 3.0e-3, 0.1e-3};

    task automatic maybe(output bit run);
        run = index >= first_case && index <= last_case;
        index++;
    endtask

    // Stored code in units, and the stored trim that CAL would find
    task automatic warm_case(string name, real stored_units, real load, real offset_mv);
        preset      = 1'b1;
        preset_code = 11'($rtoi(stored_units + 0.5));
        preset_trim = offset_mv > 0.0 ? {1'b1, 4'($rtoi(offset_mv / 3.0 + 0.5))}
                                      : {1'b0, 4'($rtoi(-offset_mv / 3.0 + 0.5))};
        run_case(name, load, load, NONE, 0, 0, offset_mv);
        preset      = 1'b0;
        preset_code = '0;
        preset_trim = '0;
    endtask

    initial begin
        bit run;
        void'($value$plusargs("first=%d", first_case));
        void'($value$plusargs("last=%d", last_case));
        if ($test$plusargs("trace")) trace_file = $fopen("trace.txt", "w");
        if ($test$plusargs("steps")) steps_file = $fopen("steps.txt", "w");
        #(100.0);

        // Loads at each corner
        foreach (corners[c]) foreach (loads[l]) begin
            maybe(run);
            if (run) begin
                set_corner(corners[c]);
                run_case($sformatf("load_%0s_%0.1fmA", corners[c], loads[l] * 1.0e3), loads[l], loads[l],
                         NONE, 0, 0, offsets[3 * c + l]);
            end
        end

        // Loads half a unit between two codes
        foreach (corners[c]) begin
            maybe(run);
            if (run) begin
                set_corner(corners[c]);
                run_case($sformatf("between_%0s_0.4mA", corners[c]), 0.4e-3 + plant.unit_nominal / 2.0,
                         0.4e-3 + plant.unit_nominal / 2.0, NONE, 0, 0, offsets[c + 4]);
            end
        end

        // Fine unit sweep at high VIN
        foreach (units[u]) foreach (loads[l]) if (l < 2) begin
            maybe(run);
            if (run) begin
                set_corner("fast");
                plant.unit_nominal = units[u];
                plant.capacitance  = 200.0e-12;
                run_case($sformatf("unit_%0duA_%0.1fmA", $rtoi(units[u] * 1.0e6), loads[l] * 1.0e3),
                         loads[l], loads[l], NONE, 0, 0, offsets[(2 * u + l) % 9]);
            end
        end

        // Zone flags in each state
        foreach (flags[f]) for (int p = IN_OFF; p <= IN_LOCKED; p++) begin
            maybe(run);
            if (run) begin
                set_corner("typical");
                run_case($sformatf("flag_%0s_in_%0s", flags[f], place_name(p)), 0.4e-3, 0.4e-3,
                         FLAG, f, p, offsets[(f + p) % 9]);
            end
        end

        // Load step after lock
        foreach (corners[c]) begin
            maybe(run);
            if (run) begin
                set_corner(corners[c]);
                run_case($sformatf("step_%0s_0.4_to_3mA", corners[c]), 0.4e-3, 3.0e-3, STEP, 0, 0, offsets[c + 1]);
            end
        end

        // Release after lock
        foreach (corners[c]) begin
            maybe(run);
            if (run) begin
                set_corner(corners[c]);
                run_case($sformatf("release_%0s_3_to_0.1mA", corners[c]), 3.0e-3, 0.1e-3, STEP, 0, 0, offsets[8 - c]);
            end
        end

        // Warm start from a stored code 20 units off and the trim CAL would find
        foreach (corners[c]) begin
            maybe(run);
            if (run) begin
                set_corner(corners[c]);
                warm_case($sformatf("warm_%0s_0.4mA", corners[c]), $floor(0.4e-3 / plant.unit_nominal) + 20.0,
                          0.4e-3, offsets[c + 2]);
            end
        end

        // Step and release with the unit current of the transistor array
        for (int e = 0; e < 2; e++) begin
            maybe(run);
            if (run) begin
                set_corner("typical");
                plant.unit_nominal = 26.0e-6;
                run_case(e == 0 ? "step_typical_26uA_0.4_to_3mA" : "release_typical_26uA_3_to_0.1mA",
                         e == 0 ? 0.4e-3 : 3.0e-3, e == 0 ? 3.0e-3 : 0.1e-3, STEP, 0, 0, offsets[e + 3]);
            end
        end

        // Re-lock at the two ends of the unit current, with the flag latency
        // of the synchronisers: the step, the release and a step that
        // leaves group 1 pulsing
        foreach (relock_units[u]) for (int e = 0; e < 3; e++) begin
            maybe(run);
            if (run) begin
                set_corner(u == 0 ? "slow" : "typical");
                plant.unit_nominal = relock_units[u];
                run_case($sformatf("relock_%0s_%0.1fuA_%0s", u == 0 ? "slow" : "typical", relock_units[u] * 1.0e6,
                                   e == 0 ? "0.4_to_3mA" : e == 1 ? "3_to_0.1mA" : "0.4_to_1.2mA"),
                         e == 1 ? 3.0e-3 : 0.4e-3, e == 0 ? 3.0e-3 : e == 1 ? 0.1e-3 : 1.2e-3,
                         STEP, 0, 0, offsets[(u + e + 5) % 9]);
            end
        end

        // Group 1 pulsing at fast on a 0.8 mA step
        maybe(run);
        if (run) begin
            set_corner("fast");
            run_case("pulsing_fast_0.4_to_1.2mA", 0.4e-3, 1.2e-3, STEP, 0, 0, offsets[6]);
        end

        // Warm start from the code stored at another load, both ways
        foreach (corners[c]) for (int e = 0; e < 4; e++) begin
            maybe(run);
            if (run) begin
                set_corner(corners[c]);
                warm_case($sformatf("warm_%0s_%0s", corners[c], warm_names[e]),
                          warm_stored[e] / plant.unit_nominal, warm_loads[e], offsets[(c + e + 3) % 9]);
            end
        end

        $display("BENCH cases=%0d failures=%0d", cases, failures);
        $finish;
    end

endmodule
