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
    localparam logic [8:0]  STEP_RELOCK   = 9'd4;
    localparam logic [8:0]  STEP_FLOOR    = 9'd8;
    localparam logic [10:0] MOVE_LIMIT    = 11'd32;
    localparam logic [6:0]  BIAS_CYCLES   = 7'd16;
    localparam logic [6:0]  SETTLE_CYCLES = 7'd2;
    localparam logic [6:0]  SLOT_CYCLES   = 7'd18;
    localparam logic [4:0]  VOTE_MAJORITY = 5'd9;
    localparam logic [6:0]  SEARCH_CYCLES = 7'd127;
    localparam logic [2:0]  LOCK_TURNS    = 3'd4;
    localparam logic [6:0]  LOCK_HOLDS    = 7'd16;
    localparam logic [3:0]  DOWN_BLOCK    = 4'd8;
    localparam logic [3:0]  SEARCH_BLOCK  = 4'd3;
    localparam logic [4:0]  STRIDE_MAX    = 5'd16;
    localparam logic [10:0] TURN_JUMP     = 11'd16;
    localparam logic [6:0]  PIVOT_HOLDS   = 7'd4;
    localparam logic [1:0]  MOVE_SPACING  = 2'd3;
    localparam logic [1:0]  RELOCK_WAIT   = 2'd1;

    typedef enum logic [1:0] {OFF, CAL, SEARCH, TRACK} state_t;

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
    // Comparator capture
    // -------------------------------------------------------------------------

    // The StrongARM can resolve late near its threshold, so this register is
    // the only one that samples cmp and every decision is taken from it.
    logic decision;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) decision <= 1'b0;
        else        decision <= cmp;

    // -------------------------------------------------------------------------
    // Zone flags
    // -------------------------------------------------------------------------

    logic [2:0] zone_in, zone_held, zone_meta, zone_sync, zone_last;
    logic [2:0] zone_event, zone_clear;
    logic       zone_low, still_low, still_high;

    assign zone_in    = {zl1, zl, zh};
    assign zone_event = zone_sync & zone_last;
    assign zone_clear = zone_event | {3{~locked}};
    assign zone_low   = zone_event[1] | zone_event[2];
    assign still_low  = zone_sync[1] | zone_sync[2];
    assign still_high = zone_sync[0];

    // A flag shorter than a clock sets its flop asynchronously and stays set
    // until the synchronised copy has been seen for two cycles.
    for (genvar i = 0; i < 3; i++) begin : g_zone
        logic flag, held;

        assign flag         = zone_in[i];
        assign zone_held[i] = held;

        always_ff @(posedge clk or posedge flag)
            if (flag)               held <= 1'b1;
            else if (zone_clear[i]) held <= 1'b0;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            zone_meta <= 3'b000;
            zone_sync <= 3'b000;
            zone_last <= 3'b000;
        end else begin
            zone_meta <= zone_held;
            zone_sync <= zone_meta;
            zone_last <= zone_sync;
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
    logic [3:0]  block,      block_d;
    logic        pinned,     pinned_d;
    logic [3:0]  pin_count,  pin_count_d;
    logic [10:0] bracket,    bracket_d;
    logic        bracketed,  bracketed_d;
    logic [10:0] level_last, level_older;
    logic [1:0]  quiet,      quiet_d;
    logic        warm,       warm_d;
    logic [10:0] pivot,      pivot_d;
    logic [4:0]  stride,     stride_d;
    logic [1:0]  streak,     streak_d;
    logic        growing,    growing_d;
    logic        kicked,     kicked_d;
    logic        from_low,   from_low_d;

    logic [10:0] code_d;
    logic [4:0]  trim_d;
    logic        cal_d, locked_d;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state      <= OFF;
            count      <= '0;
            slot       <= '0;
            votes      <= '0;
            cal_sign   <= 1'b0;
            cal_mag    <= '0;
            level      <= '0;
            step       <= '0;
            last_up    <= 1'b0;
            last_valid <= 1'b0;
            upper      <= 1'b0;
            high_first <= 1'b0;
            primed     <= 1'b0;
            turns      <= '0;
            block      <= '0;
            pinned     <= 1'b0;
            pin_count  <= '0;
            quiet      <= '0;
            warm       <= 1'b0;
            pivot      <= '0;
            stride     <= 5'd1;
            streak     <= '0;
            growing    <= 1'b0;
            kicked     <= 1'b0;
            from_low   <= 1'b0;
            bracket    <= '0;
            bracketed  <= 1'b0;
            level_last <= '0;
            level_older <= '0;
        end else begin
            state      <= state_d;
            count      <= count_d;
            slot       <= slot_d;
            votes      <= votes_d;
            cal_sign   <= cal_sign_d;
            cal_mag    <= cal_mag_d;
            level      <= level_d;
            step       <= step_d;
            last_up    <= last_up_d;
            last_valid <= last_valid_d;
            upper      <= upper_d;
            high_first <= high_first_d;
            primed     <= primed_d;
            turns      <= turns_d;
            block      <= block_d;
            pinned     <= pinned_d;
            pin_count  <= pin_count_d;
            quiet      <= quiet_d;
            warm       <= warm_d;
            pivot      <= pivot_d;
            stride     <= stride_d;
            streak     <= streak_d;
            growing    <= growing_d;
            kicked     <= kicked_d;
            from_low   <= from_low_d;
            bracket    <= bracket_d;
            bracketed  <= bracketed_d;
            level_last <= level;
            level_older <= level_last;
        end

    // -------------------------------------------------------------------------
    // Next state
    // -------------------------------------------------------------------------

    logic signed [5:0] trim_value, trim_plus, trim_minus;
    logic [4:0]        votes_total;
    logic              majority, move_up, move_down, turn, blocked, down_allowed;
    logic [8:0]        step_use;
    logic [11:0]       level_sum;
    logic [10:0]       level_top, origin;
    logic [11:0]       midpoint;
    logic [3:0]        trial_bit;
    logic [10:0]       centre;
    logic [11:0]       reach;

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
        pivot_d      = pivot;
        stride_d     = stride;
        streak_d     = streak;
        growing_d    = growing;
        kicked_d     = kicked;
        from_low_d   = from_low;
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
        level_sum   = {1'b0, level} + {3'b000, step_use};
        level_top   = 11'(level_sum);
        midpoint    = ({1'b0, bracket} + {1'b0, level_older}) >> 1;
        origin      = level;
        centre      = level;
        reach       = {1'b0, level};

        // Downward block, in 20 MHz updates in TRACK and clock cycles in SEARCH
        block_d = block;
        if (locked && zone_low) block_d = state == SEARCH ? SEARCH_BLOCK : DOWN_BLOCK;
        else if (block != 4'd0 && (upper || state == SEARCH)) block_d = block - 4'd1;
        down_allowed = block == 4'd0;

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

                    // A stored code above full scale is taken as full scale
                    if (warm) begin
                        state_d      = SEARCH;
                        {cal_sign_d, cal_mag_d} = preset_trim;
                        level_d      = preset_code > CODE_MAX ? CODE_MAX : preset_code;
                        step_d       = STEP_WARM;
                        last_valid_d = 1'b0;
                        pinned_d     = 1'b0;
                        bracket_d    = level_d;
                        bracketed_d  = 1'b1;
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

            // Halving search, first cycle skipped for the stale decision.
            // While a low-side flag is recent the comp groups lift VOUT past
            // VT, so down moves are skipped there and do not count as turns.
            SEARCH: begin
                count_d = count + 7'd1;
                // A re-lock raised by a low-side flag goes back to TRACK at
                // the one-unit step. The comp groups held VOUT near VL until
                // N reached the balance code, and with a large unit the last
                // halvings only hunt around it.
                if (step == '0 || count == SEARCH_CYCLES || (locked && from_low && !growing && step == 9'd1)) begin
                    state_d      = TRACK;
                    count_d      = '0;
                    turns_d      = '0;
                    last_valid_d = 1'b0;
                    primed_d     = 1'b0;
                    quiet_d      = MOVE_SPACING;
                    pivot_d      = level;
                    stride_d     = 5'd1;
                    streak_d     = '0;
                    upper_d      = 1'b1;
                    code_d       = level;
                    trim_d       = to_sign_magnitude(trim_plus < 0, trim_plus);
                end else if (locked && quiet != RELOCK_WAIT && !(growing && step >= 9'd16)) begin
                    // A re-lock with a small step waits a cycle after each
                    // move, because the decision it would use predates it
                    quiet_d = quiet + 2'd1;
                end else if (count != '0 && (down_allowed || !decision)) begin
                    quiet_d  = '0;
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
                        if (move_up) begin
                            level_sum = {1'b0, origin} + {3'b000, step_use};
                            level_top = 11'(level_sum);
                            blocked   = level_sum > {1'b0, CODE_MAX};
                            level_d   = blocked ? CODE_MAX : level_top;
                        end else begin
                            blocked = {2'b00, step_use} > origin;
                            level_d = blocked ? '0 : origin - {2'b00, step_use};
                        end
                    end
                    // After lock no move may exceed the move limit
                    if (locked && level_d > level && level_d - level > MOVE_LIMIT)
                        level_d = level + MOVE_LIMIT;
                    if (locked && level > level_d && level - level_d > MOVE_LIMIT)
                        level_d = level - MOVE_LIMIT;
                    if (turn) begin
                        bracket_d   = level_d;
                        bracketed_d = 1'b1;
                    end
                    if (blocked) bracketed_d = 1'b0;

                    // Halve once per run of blocked moves, so the step is not
                    // used up while VOUT still slews back from a rail.
                    step_d       = blocked && !(pinned && !turn) ? step_use >> 1 : step_use;

                    // Pinned at zero, VOUT falls only as fast as a light load
                    // discharges it, so a long pin means a small balance code
                    // and the step halves every 16 blocked moves down to a floor.
                    pin_count_d = blocked && pinned && !move_up ? pin_count + 4'd1 : '0;
                    if (pin_count == 4'd15 && step_use > (locked ? STEP_RELOCK : STEP_FLOOR)) step_d = step_use >> 1;

                    // A re-lock starts small, and doubles its step up to the
                    // move limit while the zone flag on the side it moves
                    // away from is still set, until the first turn. The
                    // latched pulse that started the re-lock takes four cycles
                    // to leave the synchroniser, so growth waits for them.
                    if (turn || blocked) growing_d = 1'b0;
                    else if (growing && count > 7'd4 && step_use < 9'(MOVE_LIMIT) && (move_up ? still_low : still_high))
                        step_d = step_use << 1;
                    // A re-lock ends on a down move, so TRACK starts with VOUT
                    // at or above VT rather than falling away below it
                    if (locked && move_up && step_d == '0) step_d = 9'd1;

                    pinned_d     = blocked;
                    last_up_d    = move_up;
                    last_valid_d = 1'b1;
                    code_d       = level_d;
                end
            end

            // Fine tracking, one update every two cycles
            TRACK: begin
                primed_d = 1'b1;
                trim_d   = upper ? to_sign_magnitude(trim_minus < 0, trim_minus) : to_sign_magnitude(trim_plus < 0, trim_plus);
                if (!upper) high_first_d = decision;

                // N moves at most once in four updates, because the capture
                // and output registers delay the answer by over one update,
                // and its stride doubles every four moves one way. At a change
                // of direction N goes to the middle of its excursion, where
                // the charge balances, and rounds towards its last value.
                if (upper && primed) begin
                    move_up   = !high_first && !decision;
                    move_down = high_first && decision && down_allowed;
                    turn      = (move_up || move_down) && last_valid && last_up != move_up;
                    centre    = 11'(({1'b0, pivot} + {1'b0, level} + {11'd0, level > pivot}) >> 1);
                    if (quiet != MOVE_SPACING) quiet_d = quiet + 2'd1;

                    if (turn) begin
                        level_d = centre;
                        if (centre > level && centre - level > TURN_JUMP) level_d = level + TURN_JUMP;
                        if (level > centre && level - centre > TURN_JUMP) level_d = level - TURN_JUMP;
                        pivot_d  = level_d;
                        stride_d = 5'd1;
                        streak_d = '0;
                        quiet_d  = '0;
                    end else if ((move_up || move_down) && quiet == MOVE_SPACING) begin
                        quiet_d = '0;
                        reach   = {1'b0, level} + {7'd0, stride};
                        if (move_up)   level_d = reach > {1'b0, CODE_MAX} ? CODE_MAX : 11'(reach);
                        if (move_down) level_d = level > 11'(stride) ? level - 11'(stride) : '0;
                        streak_d = streak + 2'd1;
                        if (streak == 2'd3 && stride != STRIDE_MAX) stride_d = stride << 1;
                    end else if (!move_up && !move_down) begin
                        if (count >= PIVOT_HOLDS - 7'd1) pivot_d = level;
                        stride_d = 5'd1;
                        streak_d = '0;
                    end

                    // A kick shows in the decisions only after the next
                    // update, so the update after a kick applies N alone.
                    code_d   = level_d;
                    kicked_d = 1'b0;
                    if (!kicked && move_up && level_d != CODE_MAX) begin
                        code_d   = level_d + 11'd1;
                        kicked_d = 1'b1;
                    end
                    if (!kicked && move_down && level_d != '0) begin
                        code_d   = level_d - 11'd1;
                        kicked_d = 1'b1;
                    end

                    if (move_up || move_down) begin
                        count_d = '0;
                        if (turn && turns != LOCK_TURNS) turns_d = turns + 3'd1;
                        last_up_d    = move_up;
                        last_valid_d = 1'b1;
                    end else if (count != LOCK_HOLDS) begin
                        count_d = count + 7'd1;
                    end
                    if (turns_d == LOCK_TURNS || count_d == LOCK_HOLDS) locked_d = 1'b1;
                end

                if (locked && |zone_event) begin
                    state_d      = SEARCH;
                    count_d      = '0;
                    step_d       = STEP_RELOCK;
                    growing_d    = 1'b1;
                    from_low_d   = zone_low;
                    quiet_d      = RELOCK_WAIT;
                    level_d      = level;
                    last_valid_d = 1'b0;
                    pinned_d     = 1'b0;
                    bracket_d    = level;
                    bracketed_d  = 1'b1;
                    code_d       = level;
                    trim_d       = {cal_sign, cal_mag};
                end
            end

            default: state_d = OFF;
        endcase
    end

    // -------------------------------------------------------------------------
    // Registered outputs
    // -------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            code   <= '0;
            coarse <= '0;
            fine   <= '0;
            trim   <= '0;
            cal    <= 1'b1;
            zen    <= 1'b0;
            hen    <= 1'b0;
            locked <= 1'b0;
        end else begin
            code   <= code_d;
            coarse <= coarse_of(code_d[10:6]);
            fine   <= fine_of(code_d[10], code_d[6:0]);
            trim   <= trim_d;
            cal    <= cal_d;
            zen    <= locked_d;
            hen    <= locked_d;
            locked <= locked_d;
        end

endmodule
