// -----------------------------------------------------------------------------
// railkeep_ctrl.sv        Power array controller, trim to tracking
// -----------------------------------------------------------------------------

module railkeep_ctrl (
    input  logic        clk,
    input  logic        en,
    input  logic        cmp,
    input  logic        zh,
    input  logic        zl,
    input  logic        zl1,
    input  logic        preset,
    input  logic [10:0] preset_code,
    input  logic [4:0]  preset_trim,
    output logic [15:0] coarse,
    output logic [63:0] fine,
    output logic [4:0]  trim,
    output logic        cal,
    output logic        zen,
    output logic        hen,
    output logic        locked,
    output logic [10:0] code
);

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------

    localparam logic [10:0] CODE_MAX      = 11'd1088;
    localparam logic [10:0] CODE_START    = 11'd544;
    localparam logic [8:0]  STEP_START    = 9'd256;
    localparam logic [8:0]  STEP_WARM     = 9'd32;
    localparam logic [8:0]  STEP_FLOOR    = 9'd8;
    localparam logic [5:0]  MOVE_LIMIT    = 6'd32;
    localparam logic [9:0]  APPROACH      = 10'd4;
    localparam logic [10:0] LADDER_FROM   = 11'd64;
    localparam logic [6:0]  DWELL_CYCLES  = 7'd8;
    localparam logic [6:0]  HALF_DWELL    = 7'd4;
    localparam logic [6:0]  GALLOP_CYCLES = 7'd1;
    localparam logic [6:0]  BISECT_CYCLES = 7'd4;
    localparam logic [6:0]  BIAS_CYCLES   = 7'd16;
    localparam logic [6:0]  SETTLE_CYCLES = 7'd2;
    localparam logic [6:0]  SLOT_CYCLES   = 7'd18;
    localparam logic [4:0]  VOTE_MAJORITY = 5'd9;
    localparam logic [6:0]  SEARCH_CYCLES = 7'd127;
    localparam logic [2:0]  LOCK_TURNS    = 3'd4;
    localparam logic [6:0]  LOCK_HOLDS    = 7'd16;
    localparam logic [4:0]  STRIDE_MAX    = 5'd16;
    localparam logic [10:0] TURN_JUMP     = 11'd16;
    localparam logic [6:0]  PIVOT_HOLDS   = 7'd4;
    localparam logic [2:0]  HUNT_PAIRS    = 3'd5;
    localparam logic [1:0]  MOVE_SPACING  = 2'd3;
    localparam logic [1:0]  FLAG_LATENCY  = 2'd3;

    typedef enum logic [2:0] {OFF, CAL, SEARCH, TRACK, RELOCK} state_t;
    typedef enum logic [1:0] {FLAGS, LADDER, BISECT} phase_t;

    // -------------------------------------------------------------------------
    // Reset synchroniser
    // -------------------------------------------------------------------------

    logic [1:0] release_sync;
    logic       rst_n;

    always_ff @(posedge clk or negedge en)
        if (!en) release_sync <= 2'b00;
        else     release_sync <= {release_sync[0], 1'b1};

    assign rst_n = release_sync[1];

    // -------------------------------------------------------------------------
    // Run clock
    // -------------------------------------------------------------------------

    // Under reset every gate passes one edge and then closes. The reset
    // clears the registers by itself, but a simulator that starts every
    // variable at zero with EN already low (Verilator in d_cosim) sees no
    // reset edge, and that one clock edge clears its registers instead.
    logic parked, reset_edge;

    always_ff @(posedge clk) parked <= !rst_n;

    assign reset_edge = !rst_n && !parked;

    // Registers that take a new value nearly every cycle share one gate,
    // which is closed only under reset. Every other group has its own gate
    // further down.
    logic clk_run;

    railkeep_clock_gate u_gate_run (.clk(clk), .enable(rst_n || reset_edge), .gated_clk(clk_run));

    // -------------------------------------------------------------------------
    // Comparator capture
    // -------------------------------------------------------------------------

    // The StrongARM can resolve late near its threshold, so this register is
    // the only one that samples cmp and every decision is taken from it.
    logic decision, decision_last;

    always_ff @(posedge clk_run or negedge rst_n)
        if (!rst_n) begin
            decision      <= 1'b0;
            decision_last <= 1'b0;
        end else begin
            decision      <= cmp;
            decision_last <= decision;
        end

    // -------------------------------------------------------------------------
    // Zone flags
    // -------------------------------------------------------------------------

    // Each flag sets its latch asynchronously, and the latch is read and
    // cleared at every clock edge, so a pulse of a few nanoseconds between
    // two edges is still seen once. A flag still high at the edge stays set.
    logic [2:0] zone_in, zone_latch, zone_meta, zone_seen, zone_last;
    logic [2:0] level_meta, zone_level;

    assign zone_in = {zl1, zl, zh};

    for (genvar i = 0; i < 3; i++) begin : g_zone
        logic flag;

        assign flag = zone_in[i];

        always_ff @(posedge clk or posedge flag)
            if (flag) zone_latch[i] <= 1'b1;
            else      zone_latch[i] <= 1'b0;
    end

    always_ff @(posedge clk_run or negedge rst_n)
        if (!rst_n) begin
            zone_meta  <= '0;
            zone_seen  <= '0;
            zone_last  <= '0;
            level_meta <= '0;
            zone_level <= '0;
        end else begin
            zone_meta  <= zone_latch;
            zone_seen  <= zone_meta;
            zone_last  <= zone_seen;
            level_meta <= zone_in;
            zone_level <= level_meta;
        end

    // -------------------------------------------------------------------------
    // Helpers
    // -------------------------------------------------------------------------

    function automatic logic [4:0] to_sign_magnitude(logic sign, logic signed [5:0] value);
        return {sign, 4'(sign ? -value : value)};
    endfunction

    function automatic logic [15:0] coarse_of(logic [4:0] blocks);
        for (int i = 0; i < 16; i++) coarse_of[i] = blocks > 5'(i);
    endfunction

    // Above 1023 the coarse bank is full and the remainder, up to 64, is fine
    function automatic logic [63:0] fine_of(logic full, logic [6:0] low);
        logic [6:0] units;
        units = full ? low : {1'b0, low[5:0]};
        for (int j = 0; j < 64; j++) fine_of[j] = units > 7'(j);
    endfunction

    // Code moved by a signed amount, held inside 0 to CODE_MAX
    function automatic logic [10:0] moved(logic [10:0] from, logic up, logic [8:0] amount);
        logic [11:0] sum;
        if (up) begin
            sum = {1'b0, from} + {3'b000, amount};
            return sum > {1'b0, CODE_MAX} ? CODE_MAX : 11'(sum);
        end
        return {2'b00, amount} > from ? '0 : from - {2'b00, amount};
    endfunction

    // One cycle's move towards a code, no larger than the move limit
    function automatic logic [10:0] toward(logic [10:0] from, logic [10:0] aim);
        if (aim > from) return aim - from > 11'(MOVE_LIMIT) ? from + 11'(MOVE_LIMIT) : aim;
        return from - aim > 11'(MOVE_LIMIT) ? from - 11'(MOVE_LIMIT) : aim;
    endfunction

    // -------------------------------------------------------------------------
    // State registers
    // -------------------------------------------------------------------------

    state_t      state,      state_d;
    logic [6:0]  count,      count_d;
    logic [2:0]  slot,       slot_d;
    logic [4:0]  votes,      votes_d;
    logic        cal_sign,   cal_sign_d;
    logic [3:0]  cal_mag,    cal_mag_d;
    logic [10:0] level,      level_d;
    logic [8:0]  step,       step_d;
    logic        last_up,    last_up_d;
    logic        last_valid, last_valid_d;
    logic        upper,      upper_d;
    logic        high_first, high_first_d;
    logic        primed,     primed_d;
    logic [2:0]  turns,      turns_d;
    logic        pinned,     pinned_d;
    logic [3:0]  pin_count,  pin_count_d;
    logic [10:0] bracket,    bracket_d;
    logic        bracketed,  bracketed_d;
    logic [10:0] level_last, level_older;
    logic [1:0]  quiet,      quiet_d;
    logic        warm,       warm_d;
    logic        armed,      armed_d;
    logic [10:0] pivot,      pivot_d;
    logic [4:0]  stride,     stride_d;
    logic [1:0]  streak,     streak_d;
    logic [2:0]  lean,       lean_d;
    logic        lean_up,    lean_up_d;
    logic        rising,     rising_d;
    logic [5:0]  leap,       leap_d;
    logic [3:0][5:0] blind, blind_d;
    logic        cleared,    cleared_d;
    phase_t      phase,      phase_d;
    logic [9:0]  offset,     offset_d;
    logic [9:0]  floor_at,   floor_at_d;
    logic [9:0]  ceiling,    ceiling_d;
    logic [10:0] target,     target_d;
    logic [9:0]  rung,       rung_d;
    logic [1:0]  nudge,      nudge_d;
    logic [1:0]  blank,      blank_d;

    logic [10:0] code_d;
    logic [4:0]  trim_d;
    logic        cal_d, locked_d;

    // -------------------------------------------------------------------------
    // Next state
    // -------------------------------------------------------------------------

    logic signed [5:0] trim_value, trim_plus, trim_minus;
    logic [4:0]        votes_total;
    logic              majority, move_up, move_down, turn, blocked;
    logic [8:0]        step_use;
    logic [10:0]       origin, centre;
    logic              crossed, finish, start_relock;
    logic [9:0]        middle;
    logic [11:0]       midpoint;
    logic [3:0]        trial_bit;
    logic              low_seen, high_seen, low_event, high_event;
    logic              ahead, behind, deep, nudged;
    logic [5:0]        floor_leap, ceiling_leap;
    logic [7:0]        undo;

    always_comb begin
        trim_value = cal_sign ? -$signed({2'b00, cal_mag}) : $signed({2'b00, cal_mag});
        trim_plus  = (trim_value == 6'sd15)  ? trim_value : trim_value + 6'sd1;
        trim_minus = (trim_value == -6'sd15) ? trim_value : trim_value - 6'sd1;

        state_d      = state;
        count_d      = count;
        slot_d       = slot;
        votes_d      = votes;
        cal_sign_d   = cal_sign;
        cal_mag_d    = cal_mag;
        level_d      = level;
        step_d       = step;
        last_up_d    = last_up;
        last_valid_d = last_valid;
        upper_d      = ~upper;
        high_first_d = high_first;
        primed_d     = primed;
        turns_d      = turns;
        pinned_d     = pinned;
        pin_count_d  = pin_count;
        bracket_d    = bracket;
        bracketed_d  = bracketed;
        quiet_d      = quiet;
        warm_d       = warm;
        armed_d      = armed;
        pivot_d      = pivot;
        stride_d     = stride;
        streak_d     = streak;
        lean_d       = lean;
        lean_up_d    = lean_up;
        rising_d     = rising;
        leap_d       = leap;
        blind_d      = blind;
        cleared_d    = cleared;
        phase_d      = phase;
        offset_d     = offset;
        floor_at_d   = floor_at;
        ceiling_d    = ceiling;
        target_d     = target;
        rung_d       = rung;
        nudge_d      = nudge;
        blank_d      = blank == '0 ? blank : blank - 2'd1;
        code_d       = code;
        trim_d       = trim;
        cal_d        = cal;
        locked_d     = locked;

        votes_total = votes + 5'(decision);
        majority    = votes_total >= VOTE_MAJORITY;
        trial_bit   = 4'b1000 >> (slot - 3'd1);
        move_up     = 1'b0;
        move_down   = 1'b0;
        turn        = 1'b0;
        blocked     = 1'b0;
        step_use    = step;
        midpoint    = ({1'b0, bracket} + {1'b0, level_older}) >> 1;
        origin      = level;
        centre      = level;
        crossed     = 1'b0;
        start_relock = 1'b0;
        finish      = 1'b0;
        middle      = '0;
        undo        = '0;
        nudged      = 1'b0;

        // Zone reads, ignored until the groups are armed and for the flag
        // latency after a landing, whose flags describe the code before it.
        // Within a re-lock only the flag it moves away from is held off.
        low_seen   = armed && (blank == '0 || (state == RELOCK && !rising)) && (zone_seen[1] | zone_seen[2]);
        high_seen  = armed && (blank == '0 || (state == RELOCK && rising)) && zone_seen[0];
        low_event  = low_seen  && (zone_last[1] | zone_last[2]);
        high_event = high_seen && zone_last[0];

        // In a re-lock, the flag on the side the code moves away from is
        // ahead, the other one behind. A group firing into VOUT can carry it
        // past VH, while HOLD alone never reaches VL, so a high flag read
        // with or just after a low one still means the array is short. Below VL1 group 1
        // alone is short, and above VH at the edge HOLD has not brought VOUT
        // back.
        ahead  = rising ? low_seen : high_seen;
        behind = rising ? high_seen && !(zone_seen[1] | zone_seen[2] | zone_last[1] | zone_last[2]) : low_seen;
        deep   = rising ? zone_seen[2] | zone_level[1] | zone_level[2] : zone_level[0];

        // The code is about the load over the unit current, so re-lock moves
        // sized as a share of it are the same share of the load at every
        // corner: at most 1/16 of the code, so the moves made on stale
        // flags stay small, and at least 1/64 of it.
        floor_leap   = level[10:6] == '0 ? 6'd1 : 6'(level[10:6]);
        ceiling_leap = level[10:4] < 7'd4 ? 6'd4 : level[10:4] > 7'(MOVE_LIMIT) ? MOVE_LIMIT : 6'(level[10:4]);

        case (state)

            // Bias start-up, then trim or warm start
            OFF: begin
                code_d  = '0;
                trim_d  = '0;
                cal_d   = 1'b1;
                count_d = count + 7'd1;
                if (count == '0) warm_d = preset;
                if (count == BIAS_CYCLES - 7'd1) begin
                    count_d    = '0;
                    slot_d     = '0;
                    votes_d    = '0;
                    cal_sign_d = 1'b0;
                    cal_mag_d  = '0;
                    state_d    = CAL;

                    // A stored code above full scale is taken as full scale.
                    // The groups and HOLD arm at once, so a stored code for
                    // another load is caught by them and re-locked.
                    if (warm) begin
                        state_d      = SEARCH;
                        {cal_sign_d, cal_mag_d} = preset_trim;
                        level_d      = preset_code > CODE_MAX ? CODE_MAX : preset_code;
                        step_d       = STEP_WARM;
                        last_valid_d = 1'b0;
                        pinned_d     = 1'b0;
                        bracket_d    = level_d;
                        bracketed_d  = 1'b1;
                        armed_d      = 1'b1;
                        code_d       = level_d;
                        trim_d       = preset_trim;
                        cal_d        = 1'b0;
                    end
                end
            end

            // Offset trim, sign first, then magnitude MSB first
            CAL: begin
                count_d = count + 7'd1;
                if (count >= SETTLE_CYCLES) votes_d = votes_total;
                if (count == SLOT_CYCLES - 7'd1) begin
                    if (slot == 3'd0) cal_sign_d = ~majority;
                    else if (majority ^ cal_sign) cal_mag_d = cal_mag | trial_bit;
                    count_d = '0;
                    votes_d = '0;
                    slot_d  = slot + 3'd1;
                    trim_d  = {cal_sign_d, cal_mag_d | (4'b1000 >> slot)};
                    if (slot == 3'd4) begin
                        state_d      = SEARCH;
                        level_d      = CODE_START;
                        step_d       = STEP_START;
                        last_valid_d = 1'b0;
                        code_d       = CODE_START;
                        trim_d       = {cal_sign_d, cal_mag_d};
                        cal_d        = 1'b0;
                    end
                end
            end

            // Halving search, first cycle skipped for the stale decision
            SEARCH: begin
                count_d = count + 7'd1;
                if (step == '0 || count == SEARCH_CYCLES) begin
                    state_d      = TRACK;
                    count_d      = '0;
                    turns_d      = '0;
                    last_valid_d = 1'b0;
                    primed_d     = 1'b0;
                    quiet_d      = MOVE_SPACING;
                    pivot_d      = level;
                    stride_d     = 5'd1;
                    streak_d     = '0;
                    lean_d       = '0;
                    upper_d      = 1'b1;
                    code_d       = level;
                    trim_d       = to_sign_magnitude(trim_plus < 0, trim_plus);
                end else if (count != '0) begin
                    move_up  = ~decision;
                    turn     = last_valid && (move_up != last_up);
                    // The middle of a bracket is close to the balance code,
                    // so the step is quartered there.
                    step_use = turn ? (bracketed ? step >> 2 : step >> 1) : step;

                    // A turn is seen two cycles late and the output node
                    // integrates, so N goes back to the middle of the last two
                    // turning points, which is where the charge balances. For
                    // a static load this is the usual half step back.
                    if (turn) origin = level_older;

                    if (turn && bracketed) begin
                        level_d = 11'(midpoint);
                    end else if (step_use != '0) begin
                        blocked = move_up ? {1'b0, origin} + {3'b000, step_use} > {1'b0, CODE_MAX}
                                          : {2'b00, step_use} > origin;
                        level_d = moved(origin, move_up, step_use);
                    end
                    if (turn) begin
                        bracket_d   = level_d;
                        bracketed_d = 1'b1;
                    end
                    if (blocked) bracketed_d = 1'b0;

                    // Halve once per run of blocked moves, so the step is not
                    // used up while VOUT still slews back from a rail.
                    step_d = blocked && !(pinned && !turn) ? step_use >> 1 : step_use;

                    // Pinned at zero, VOUT falls only as fast as a light load
                    // discharges it, so a long pin means a small balance code
                    // and the step halves every 16 blocked moves down to a floor.
                    pin_count_d = blocked && pinned && !move_up ? pin_count + 4'd1 : '0;
                    if (pin_count == 4'd15 && step_use > STEP_FLOOR) step_d = step_use >> 1;

                    pinned_d     = blocked;
                    last_up_d    = move_up;
                    last_valid_d = 1'b1;
                    code_d       = level_d;
                end
                start_relock = low_event || high_event;
            end

            // Fine tracking, one update every two cycles
            TRACK: begin
                primed_d = 1'b1;
                trim_d   = upper ? to_sign_magnitude(trim_minus < 0, trim_minus) : to_sign_magnitude(trim_plus < 0, trim_plus);
                if (!upper) high_first_d = decision;

                // N moves at most once in four updates, because the capture
                // and output registers delay the answer by over one update,
                // and its stride doubles every four moves one way and falls
                // back to one after four holds. At a change
                // of direction N goes to the middle of its excursion, where
                // the charge balances, and rounds towards its last value.
                // A zone flag read once is a sure decision, because a group
                // or HOLD pulse can carry VOUT across VT and mislead the
                // comparator. It moves N at the next update without waiting.
                if (low_seen)  nudge_d[0] = 1'b1;
                if (high_seen) nudge_d[1] = 1'b1;

                if (upper && primed) begin
                    move_up   = !high_first && !decision;
                    move_down = high_first && decision;

                    // Next to the last turning point a move waits for
                    // several pairs past the band. A load near a whole code
                    // keeps VOUT just outside the band while the dither
                    // brings it back slowly, and a move there only hunts.
                    if (!move_up && !move_down)              lean_d = '0;
                    else if (lean == '0 || lean_up != move_up) lean_d = 3'd1;
                    else if (lean != 3'd7)                     lean_d = lean + 3'd1;
                    lean_up_d = move_up;
                    if (last_valid && stride == 5'd1 && pivot == level && lean_d < HUNT_PAIRS) begin
                        move_up   = 1'b0;
                        move_down = 1'b0;
                    end

                    if (nudge_d == 2'b01 || nudge_d == 2'b10) begin
                        nudged    = 1'b1;
                        move_up   = nudge_d[0];
                        move_down = nudge_d[1];
                    end
                    nudge_d   = '0;
                    turn      = (move_up || move_down) && last_valid && last_up != move_up;
                    centre    = 11'(({1'b0, pivot} + {1'b0, level} + {11'd0, level > pivot}) >> 1);
                    if (quiet != MOVE_SPACING) quiet_d = quiet + 2'd1;

                    // A turn between two adjacent codes still moves one unit
                    if (turn) begin
                        level_d = centre == level ? moved(level, move_up, 9'd1) : centre;
                        if (centre > level && centre - level > TURN_JUMP) level_d = level + TURN_JUMP;
                        if (level > centre && level - centre > TURN_JUMP) level_d = level - TURN_JUMP;
                        pivot_d  = level_d;
                        stride_d = 5'd1;
                        streak_d = '0;
                        quiet_d  = '0;
                    end else if ((move_up || move_down) && (quiet == MOVE_SPACING || nudged)) begin
                        quiet_d = '0;
                        level_d = moved(level, move_up, 9'(stride));
                        streak_d = streak + 2'd1;
                        if (streak == 2'd3 && stride != STRIDE_MAX) stride_d = stride << 1;
                    end else if (!move_up && !move_down && count >= PIVOT_HOLDS - 7'd1) begin
                        pivot_d  = level;
                        stride_d = 5'd1;
                        streak_d = '0;
                    end

                    if (move_up || move_down) begin
                        count_d = '0;
                        if (turn && turns != LOCK_TURNS) turns_d = turns + 3'd1;
                        last_up_d    = move_up;
                        last_valid_d = 1'b1;
                    end else if (count != LOCK_HOLDS) begin
                        count_d = count + 7'd1;
                    end
                    if (turns_d == LOCK_TURNS || count_d == LOCK_HOLDS) begin
                        locked_d = 1'b1;
                        armed_d  = 1'b1;
                    end
                end

                // One unit is added for a cycle whenever the latest decision
                // is low. Its effect reaches the comparator within two
                // cycles, so a load between two codes is met by dithering
                // between them instead of a slow limit cycle of N.
                if (primed) code_d = level_d == CODE_MAX ? level_d : level_d + 11'(!decision);

                start_relock = low_event || high_event;
            end

            // Re-lock on the latched flags. The code moves away from the flag
            // every cycle it is seen, and the move doubles while VOUT is
            // still past the outer zone edge, so the groups or HOLD cannot
            // hold it, and halves otherwise. Balance is passed when the flag
            // reads clear twice. The two moves before the first clear read
            // were made on stale flags, so the landing takes them back with
            // the one before, which crossed balance, and lands just short.
            //
            // VOUT still sits at the zone edge after the landing. The code
            // then climbs a ladder of rungs past the landing. A rung is 1/32
            // of the landing code (at least 4 units), about 100 uA at 3 mA
            // at every corner. The first rung is held long enough for a
            // current-source array to carry VOUT to VT and the second half
            // as long, then the code climbs one rung a cycle, because an
            // array in triode (low VIN) needs a quarter more code at VT than
            // at the zone edge. No rung is climbed on a decision that
            // already reads past VT, because that decision may be the first
            // of a crossing and a rung then adds 100 uA to the overshoot. A
            // flip of the StrongARM within four rungs of the landing is left
            // to TRACK at half the offset, since the code has passed balance
            // by the time the crossing is confirmed. A later flip was seen up
            // to four rungs late, so those four rungs are bisected first. A
            // flag seen again on a low rung means the landing is short, and
            // the flags take over again.
            //
            // The opposite flag means the code passed balance on stale
            // flags: the moves since are taken back and the re-lock turns.
            RELOCK: begin
                blind_d = {blind[2:0], 6'd0};
                count_d = count + 7'd1;

                // A group or HOLD pulse carries VOUT across VT for a while,
                // and its flag arrives a cycle after the decision, so a
                // crossing needs two decisions with no flag read with them.
                crossed = (rising ? decision && decision_last : !decision && !decision_last)
                          && !(rising ? zone_seen[1] | zone_seen[2] | zone_last[1] | zone_last[2]
                                      : zone_seen[0] | zone_last[0]);

                if (behind) begin
                    undo      = 8'(blind[0]) + 8'(blind[1]) + 8'(blind[2]);
                    level_d   = toward(level, moved(level, !rising, 9'(undo)));
                    rising_d  = !rising;
                    phase_d   = FLAGS;
                    leap_d    = 6'd1;
                    cleared_d = 1'b0;
                    blind_d   = '0;
                end else if (phase == FLAGS) begin
                    if (ahead) begin
                        level_d    = moved(level, rising, 9'(leap));
                        blind_d[0] = 6'(rising ? level_d - level : level - level_d);
                        cleared_d  = 1'b0;
                        if (deep)                    leap_d = leap >= ceiling_leap >> 1 ? ceiling_leap : leap << 1;
                        else if (leap > floor_leap) leap_d = leap >> 1;
                    end else if (!cleared) begin
                        cleared_d = 1'b1;
                        leap_d    = 6'd1;
                    end else begin
                        undo     = 8'(blind[1]) + 8'(blind[2]) + 8'(blind[3]);
                        target_d = moved(level, !rising, 9'(undo));
                        rung_d   = target_d[10:5] < 6'(APPROACH) ? APPROACH : 10'(target_d[10:5]);
                        phase_d  = LADDER;
                        offset_d = rung_d;
                        count_d  = '0;
                        blank_d  = FLAG_LATENCY;
                        level_d  = toward(level, moved(target_d, rising, 9'(rung_d)));

                        // At light load a rung is a large part of the load,
                        // and TRACK alone carries VOUT from the zone edge
                        if (target_d < LADDER_FROM) begin
                            level_d = toward(level, target_d);
                            finish  = 1'b1;
                        end
                    end
                end else begin
                    if (phase == LADDER) begin
                        if (ahead && offset <= rung << 1) begin
                            phase_d   = FLAGS;
                            leap_d    = floor_leap;
                            cleared_d = 1'b0;
                        end else if (crossed && offset <= rung << 2) begin
                            finish   = 1'b1;
                            offset_d = offset >> 1;
                        end else if (crossed) begin
                            phase_d    = BISECT;
                            count_d    = '0;
                            floor_at_d = offset > rung << 2 ? offset - (rung << 2) : '0;
                            ceiling_d  = offset;
                            offset_d   = offset > rung << 1 ? offset - (rung << 1) : offset >> 1;
                        end else if (count >= (offset <= rung ? DWELL_CYCLES : offset <= rung << 1 ? HALF_DWELL : GALLOP_CYCLES) && offset < 10'd480 && (rising ? !decision : decision)) begin
                            count_d  = '0;
                            offset_d = offset < rung << 1 ? offset << 1 : offset + rung;
                        end
                    end else if (count == BISECT_CYCLES) begin
                        count_d = '0;
                        if (crossed) ceiling_d  = offset;
                        else         floor_at_d = offset;
                        middle   = ((crossed ? floor_at : offset) + (crossed ? offset : ceiling)) >> 1;
                        offset_d = middle;
                        if ((crossed ? offset - floor_at : ceiling - offset) <= 10'd2) finish = 1'b1;
                    end
                    if (phase_d != FLAGS)
                        level_d = toward(level, moved(target, rising, 9'(offset_d > 10'd511 ? 10'd511 : offset_d)));
                end
                code_d = level_d;

                if (finish) begin
                    blank_d      = FLAG_LATENCY;
                    state_d      = TRACK;
                    phase_d      = FLAGS;
                    count_d      = '0;
                    last_valid_d = 1'b0;
                    primed_d     = 1'b0;
                    quiet_d      = MOVE_SPACING;
                    pivot_d      = level_d;
                    stride_d     = 5'd1;
                    streak_d     = '0;
                    lean_d       = '0;
                    nudge_d      = '0;
                    upper_d      = 1'b1;
                    trim_d       = to_sign_magnitude(trim_plus < 0, trim_plus);
                end
            end

            default: state_d = OFF;
        endcase

        // A held zone flag in SEARCH or TRACK starts a re-lock from the
        // present code, on the trim that CAL found
        if (start_relock) begin
            state_d   = RELOCK;
            rising_d  = low_event;
            leap_d    = 6'd1;
            blind_d   = '0;
            cleared_d = 1'b0;
            phase_d   = FLAGS;
            nudge_d   = '0;
            level_d   = level;
            code_d    = level;
            trim_d    = {cal_sign, cal_mag};
        end
    end

    // -------------------------------------------------------------------------
    // Clock gates
    // -------------------------------------------------------------------------

    // A gate is open at least for every edge at which one of its registers
    // takes a new value, so every register holds exactly what it would hold
    // on the free clock. Most enables compare the next value with the
    // present one. The re-lock groups change only in RELOCK or as it starts,
    // and are gated by state, which keeps the compare off their long paths.
    logic [15:0] coarse_d;
    logic [63:0] fine_d;

    assign coarse_d = coarse_of(code_d[10:6]);
    assign fine_d   = fine_of(code_d[10], code_d[6:0]);

    logic       enable_count, enable_track, enable_level, enable_cal;
    logic       enable_search, enable_relock, enable_ladder, enable_code;
    logic [1:0] enable_coarse;
    logic [7:0] enable_fine;

    assign enable_count  = reset_edge || rst_n && {count_d, quiet_d, blank_d} != {count, quiet, blank};
    assign enable_track  = reset_edge || rst_n && {primed_d, lean_d, lean_up_d, nudge_d, last_up_d, last_valid_d, turns_d, streak_d, stride_d}
                                              != {primed, lean, lean_up, nudge, last_up, last_valid, turns, streak, stride};
    assign enable_level  = reset_edge || rst_n && {level_d, level, level_last, pivot_d} != {level, level_last, level_older, pivot};
    assign enable_cal    = reset_edge || rst_n && {slot_d, votes_d, cal_sign_d, cal_mag_d} != {slot, votes, cal_sign, cal_mag};
    assign enable_search = reset_edge || rst_n && {state_d, armed_d, warm_d, step_d, bracket_d, bracketed_d, pinned_d, pin_count_d}
                                              != {state, armed, warm, step, bracket, bracketed, pinned, pin_count};
    assign enable_relock = reset_edge || rst_n && (state == RELOCK || start_relock);
    assign enable_ladder = reset_edge || rst_n && state == RELOCK;
    assign enable_code   = reset_edge || rst_n && {code_d, cal_d, armed_d, locked_d} != {code, cal, zen, locked};

    logic       clk_count, clk_track, clk_level, clk_cal;
    logic       clk_search, clk_relock, clk_ladder, clk_code;
    logic [1:0] clk_coarse;
    logic [7:0] clk_fine;

    railkeep_clock_gate u_gate_count  (.clk(clk), .enable(enable_count),  .gated_clk(clk_count));
    railkeep_clock_gate u_gate_track  (.clk(clk), .enable(enable_track),  .gated_clk(clk_track));
    railkeep_clock_gate u_gate_level  (.clk(clk), .enable(enable_level),  .gated_clk(clk_level));
    railkeep_clock_gate u_gate_cal    (.clk(clk), .enable(enable_cal),    .gated_clk(clk_cal));
    railkeep_clock_gate u_gate_search (.clk(clk), .enable(enable_search), .gated_clk(clk_search));
    railkeep_clock_gate u_gate_relock (.clk(clk), .enable(enable_relock), .gated_clk(clk_relock));
    railkeep_clock_gate u_gate_ladder (.clk(clk), .enable(enable_ladder), .gated_clk(clk_ladder));
    railkeep_clock_gate u_gate_code   (.clk(clk), .enable(enable_code),   .gated_clk(clk_code));

    // Thermometer groups of eight
    // The enables are taken from the code rather than from the decoded
    // groups, whose decoder sits at the end of the longest paths. A group
    // opens when the code moves and the thermometer edge was or will be in
    // it, or crosses it.
    logic [6:0] units, units_d;

    assign units   = code[10]   ? code[6:0]   : {1'b0, code[5:0]};
    assign units_d = code_d[10] ? code_d[6:0] : {1'b0, code_d[5:0]};

    for (genvar g = 0; g < 2; g++) begin : g_coarse_gate
        assign enable_coarse[g] = reset_edge || rst_n && code_d[10:6] != code[10:6];

        railkeep_clock_gate u_gate (.clk(clk), .enable(enable_coarse[g]), .gated_clk(clk_coarse[g]));
    end

    for (genvar g = 0; g < 8; g++) begin : g_fine_gate
        assign enable_fine[g] = reset_edge || rst_n && units_d != units
                                && (units_d[6:3] == 4'(g) || units[6:3] == 4'(g)
                                    || (units_d[6:3] > 4'(g)) != (units[6:3] > 4'(g)));

        railkeep_clock_gate u_gate (.clk(clk), .enable(enable_fine[g]), .gated_clk(clk_fine[g]));
    end

`ifndef SYNTHESIS

    // Closed-gate check
    // A rule change that writes a group behind its closed gate stops the
    // simulation here, because the gated register would silently keep its
    // old value.
    always @(posedge clk)
        if (rst_n) begin
            if (!enable_relock && {rising_d, leap_d, blind_d, cleared_d, phase_d} != {rising, leap, blind, cleared, phase})
                $fatal(1, "railkeep_ctrl: re-lock flags changed behind a closed clock gate");
            if (!enable_ladder && {offset_d, floor_at_d, ceiling_d, target_d, rung_d} != {offset, floor_at, ceiling, target, rung})
                $fatal(1, "railkeep_ctrl: re-lock ladder changed behind a closed clock gate");
            for (int g = 0; g < 2; g++)
                if (!enable_coarse[g] && coarse_d[8*g +: 8] != coarse[8*g +: 8])
                    $fatal(1, "railkeep_ctrl: coarse group %0d changed behind a closed clock gate", g);
            for (int g = 0; g < 8; g++)
                if (!enable_fine[g] && fine_d[8*g +: 8] != fine[8*g +: 8])
                    $fatal(1, "railkeep_ctrl: fine group %0d changed behind a closed clock gate", g);
        end

`endif

    // -------------------------------------------------------------------------
    // Register groups
    // -------------------------------------------------------------------------

    // Update phase
    always_ff @(posedge clk_run or negedge rst_n)
        if (!rst_n) begin
            upper      <= 1'b0;
            high_first <= 1'b0;
        end else begin
            upper      <= upper_d;
            high_first <= high_first_d;
        end

    // Counters
    always_ff @(posedge clk_count or negedge rst_n)
        if (!rst_n) begin
            count <= '0;
            quiet <= '0;
            blank <= '0;
        end else begin
            count <= count_d;
            quiet <= quiet_d;
            blank <= blank_d;
        end

    // Tracking
    always_ff @(posedge clk_track or negedge rst_n)
        if (!rst_n) begin
            primed     <= 1'b0;
            lean       <= '0;
            lean_up    <= 1'b0;
            nudge      <= '0;
            last_up    <= 1'b0;
            last_valid <= 1'b0;
            turns      <= '0;
            streak     <= '0;
            stride     <= 5'd1;
        end else begin
            primed     <= primed_d;
            lean       <= lean_d;
            lean_up    <= lean_up_d;
            nudge      <= nudge_d;
            last_up    <= last_up_d;
            last_valid <= last_valid_d;
            turns      <= turns_d;
            streak     <= streak_d;
            stride     <= stride_d;
        end

    // Level and its history
    always_ff @(posedge clk_level or negedge rst_n)
        if (!rst_n) begin
            level       <= '0;
            level_last  <= '0;
            level_older <= '0;
            pivot       <= '0;
        end else begin
            level       <= level_d;
            level_last  <= level;
            level_older <= level_last;
            pivot       <= pivot_d;
        end

    // Offset trim
    always_ff @(posedge clk_cal or negedge rst_n)
        if (!rst_n) begin
            slot     <= '0;
            votes    <= '0;
            cal_sign <= 1'b0;
            cal_mag  <= '0;
        end else begin
            slot     <= slot_d;
            votes    <= votes_d;
            cal_sign <= cal_sign_d;
            cal_mag  <= cal_mag_d;
        end

    // Mode and search
    always_ff @(posedge clk_search or negedge rst_n)
        if (!rst_n) begin
            state     <= OFF;
            armed     <= 1'b0;
            warm      <= 1'b0;
            step      <= '0;
            bracket   <= '0;
            bracketed <= 1'b0;
            pinned    <= 1'b0;
            pin_count <= '0;
        end else begin
            state     <= state_d;
            armed     <= armed_d;
            warm      <= warm_d;
            step      <= step_d;
            bracket   <= bracket_d;
            bracketed <= bracketed_d;
            pinned    <= pinned_d;
            pin_count <= pin_count_d;
        end

    // Re-lock flags
    always_ff @(posedge clk_relock or negedge rst_n)
        if (!rst_n) begin
            rising  <= 1'b0;
            leap    <= 6'd1;
            blind   <= '0;
            cleared <= 1'b0;
            phase   <= FLAGS;
        end else begin
            rising  <= rising_d;
            leap    <= leap_d;
            blind   <= blind_d;
            cleared <= cleared_d;
            phase   <= phase_d;
        end

    // Re-lock ladder
    always_ff @(posedge clk_ladder or negedge rst_n)
        if (!rst_n) begin
            offset   <= '0;
            floor_at <= '0;
            ceiling  <= '0;
            target   <= '0;
            rung     <= '0;
        end else begin
            offset   <= offset_d;
            floor_at <= floor_at_d;
            ceiling  <= ceiling_d;
            target   <= target_d;
            rung     <= rung_d;
        end

    // -------------------------------------------------------------------------
    // Registered outputs
    // -------------------------------------------------------------------------

    // HOLD and the comp groups arm at lock, or at once on a warm start. HOLD
    // in the start-up search cycles VOUT across VT at heavy load, so the
    // comparator reads lows above balance and the search ends high.
    always_ff @(posedge clk_code or negedge rst_n)
        if (!rst_n) begin
            code   <= '0;
            cal    <= 1'b1;
            zen    <= 1'b0;
            hen    <= 1'b0;
            locked <= 1'b0;
        end else begin
            code   <= code_d;
            cal    <= cal_d;
            zen    <= armed_d;
            hen    <= armed_d;
            locked <= locked_d;
        end

    // The trim steps every cycle in TRACK
    always_ff @(posedge clk_run or negedge rst_n)
        if (!rst_n) trim <= '0;
        else        trim <= trim_d;

    for (genvar g = 0; g < 2; g++) begin : g_coarse
        logic [7:0] bits;

        always_ff @(posedge clk_coarse[g] or negedge rst_n)
            if (!rst_n) bits <= '0;
            else        bits <= coarse_d[8*g +: 8];

        assign coarse[8*g +: 8] = bits;
    end

    for (genvar g = 0; g < 8; g++) begin : g_fine
        logic [7:0] bits;

        always_ff @(posedge clk_fine[g] or negedge rst_n)
            if (!rst_n) bits <= '0;
            else        bits <= fine_d[8*g +: 8];

        assign fine[8*g +: 8] = bits;
    end

endmodule
