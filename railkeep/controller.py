# ------------------------------------------------------------------------------
# controller.py         Cycle model of the power array controller
# ------------------------------------------------------------------------------
"""The controller of rtl/railkeep_ctrl.sv, one call a rising clock edge.

Each register of the RTL is an attribute of the same name, and ``clock``
computes every next value from the present ones as the RTL's combinational
block does, then updates them all at once.
"""

OFF, CAL, SEARCH, TRACK, RELOCK = range(5)
FLAGS, LADDER, BISECT = range(3)

CODE_MAX      = 1088
CODE_START    = 544
STEP_START    = 256
STEP_WARM     = 32
STEP_FLOOR    = 8
MOVE_LIMIT    = 32
APPROACH      = 4
LADDER_FROM   = 64
DWELL_CYCLES  = 8
HALF_DWELL    = 4
GALLOP_CYCLES = 1
BISECT_CYCLES = 4
BIAS_CYCLES   = 16
SETTLE_CYCLES = 2
SLOT_CYCLES   = 18
VOTE_MAJORITY = 9
SEARCH_CYCLES = 127
LOCK_TURNS    = 4
LOCK_HOLDS    = 16
STRIDE_MAX    = 16
TURN_JUMP     = 16
PIVOT_HOLDS   = 4
HUNT_PAIRS    = 5
MOVE_SPACING  = 3
FLAG_LATENCY  = 3


def sign_magnitude(value):
    return (16 if value < 0 else 0) | (abs(value) & 15)


def trim_value(word):
    return -(word & 15) if word & 16 else word & 15


def moved(start, up, amount):
    if up:
        return min(start + amount, CODE_MAX)
    return 0 if amount > start else start - amount


def toward(start, aim):
    if aim > start:
        return start + MOVE_LIMIT if aim - start > MOVE_LIMIT else aim
    return start - MOVE_LIMIT if start - aim > MOVE_LIMIT else aim


class Controller:

    RESET = dict(
        state=OFF, count=0, slot=0, votes=0, cal_sign=0, cal_mag=0, level=0, step=0,
        last_up=False, last_valid=False, upper=False, high_first=False, primed=False,
        turns=0, pinned=False, pin_count=0, bracket=0, bracketed=False, quiet=0,
        warm=False, armed=False, pivot=0, stride=1, streak=0, lean=0, lean_up=False, rising=False,
        leap=1, blind=(0, 0, 0, 0), cleared=False, phase=FLAGS, offset=0, floor_at=0,
        ceiling=0, target=0, rung=0, nudge=(False, False), blank=0,
        code=0, trim=0, cal=True, zen=False, hen=False, locked=False,
        level_last=0, level_older=0, decision=False, decision_last=False,
        zone_meta=(False,) * 3, zone_seen=(False,) * 3, zone_last=(False,) * 3,
        level_meta=(False,) * 3, zone_level=(False,) * 3)

    def __init__(self, preset=False, preset_code=0, preset_trim=0):
        self.preset = preset
        self.preset_code = preset_code
        self.preset_trim = preset_trim
        self.release = [False, False]
        self.__dict__.update(self.RESET)

    # --------------------------------------------------------------------------
    # Rising clock edge
    # --------------------------------------------------------------------------

    def clock(self, enable, cmp, zone_latch, zone_in):
        """One rising edge. cmp and zone_in (ZH, ZL, ZL1) are the levels at the
        edge, zone_latch is set for a flag that was high since the last edge."""
        if not enable:
            self.release = [False, False]
            self.__dict__.update(self.RESET)
            return

        # registers leave reset one edge after the synchroniser releases
        running = self.release[1]
        self.release = [True, self.release[0]]
        if not running:
            return

        update = self.next_state()
        self.level_older = self.level_last
        self.level_last = self.level
        self.decision_last = self.decision
        self.decision = bool(cmp)
        self.zone_last = self.zone_seen
        self.zone_seen = self.zone_meta
        self.zone_meta = tuple(bool(flag) for flag in zone_latch)
        self.zone_level = self.level_meta
        self.level_meta = tuple(bool(flag) for flag in zone_in)
        self.__dict__.update(update)

    # --------------------------------------------------------------------------
    # Next state
    # --------------------------------------------------------------------------

    def next_state(self):
        s = self
        d = {name: getattr(s, name) for name in (
            "state", "count", "slot", "votes", "cal_sign", "cal_mag", "level", "step",
            "last_up", "last_valid", "high_first", "primed", "turns", "pinned",
            "pin_count", "bracket", "bracketed", "quiet", "warm", "armed", "pivot",
            "stride", "streak", "lean", "lean_up", "rising", "leap", "blind", "cleared", "phase",
            "offset", "floor_at", "ceiling", "target", "rung", "nudge", "code", "trim", "cal",
            "locked")}
        d["upper"] = not s.upper
        d["blank"] = s.blank - 1 if s.blank else 0

        value = -s.cal_mag if s.cal_sign else s.cal_mag
        trim_plus = value if value == 15 else value + 1
        trim_minus = value if value == -15 else value - 1

        # zone reads, blanked after a landing except the flag moved away from
        low_any_seen = s.zone_seen[1] or s.zone_seen[2]
        low_any_last = s.zone_last[1] or s.zone_last[2]
        low_seen = s.armed and (s.blank == 0 or (s.state == RELOCK and not s.rising)) and low_any_seen
        high_seen = s.armed and (s.blank == 0 or (s.state == RELOCK and s.rising)) and s.zone_seen[0]
        low_event = low_seen and low_any_last
        high_event = high_seen and s.zone_last[0]
        ahead = low_seen if s.rising else high_seen
        behind = (high_seen and not (low_any_seen or low_any_last)) if s.rising else low_seen
        deep = (s.zone_seen[2] or s.zone_level[1] or s.zone_level[2]) if s.rising else s.zone_level[0]

        floor_leap = max(s.level >> 6, 1)
        ceiling_leap = min(max(s.level >> 4, 4), MOVE_LIMIT)
        start_relock = False

        # ----------------------------------------------------------------------
        # Bias start-up, then trim or warm start
        # ----------------------------------------------------------------------

        if s.state == OFF:
            d.update(code=0, trim=0, cal=True, count=s.count + 1)
            if s.count == 0:
                d["warm"] = s.preset
            if s.count == BIAS_CYCLES - 1:
                d.update(count=0, slot=0, votes=0, cal_sign=0, cal_mag=0, state=CAL)
                if s.warm:
                    level = min(s.preset_code, CODE_MAX)
                    d.update(state=SEARCH, cal_sign=s.preset_trim >> 4, cal_mag=s.preset_trim & 15,
                             level=level, step=STEP_WARM, last_valid=False, pinned=False,
                             bracket=level, bracketed=True, armed=True, code=level,
                             trim=s.preset_trim, cal=False)

        # ----------------------------------------------------------------------
        # Offset trim, sign first, then magnitude MSB first
        # ----------------------------------------------------------------------

        elif s.state == CAL:
            votes_total = s.votes + int(s.decision)
            majority = votes_total >= VOTE_MAJORITY
            d["count"] = s.count + 1
            if s.count >= SETTLE_CYCLES:
                d["votes"] = votes_total
            if s.count == SLOT_CYCLES - 1:
                if s.slot == 0:
                    d["cal_sign"] = int(not majority)
                elif majority != bool(s.cal_sign):
                    d["cal_mag"] = s.cal_mag | (8 >> (s.slot - 1))
                d.update(count=0, votes=0, slot=s.slot + 1)
                d["trim"] = (d["cal_sign"] << 4) | d["cal_mag"] | (8 >> s.slot)
                if s.slot == 4:
                    d.update(state=SEARCH, level=CODE_START, step=STEP_START, last_valid=False,
                             code=CODE_START, trim=(d["cal_sign"] << 4) | d["cal_mag"], cal=False)

        # ----------------------------------------------------------------------
        # Halving search, first cycle skipped for the stale decision
        # ----------------------------------------------------------------------

        elif s.state == SEARCH:
            d["count"] = (s.count + 1) & 127
            if s.step == 0 or s.count == SEARCH_CYCLES:
                d.update(state=TRACK, count=0, turns=0, last_valid=False, primed=False,
                         quiet=MOVE_SPACING, pivot=s.level, stride=1, streak=0, lean=0, upper=True,
                         code=s.level, trim=sign_magnitude(trim_plus))
            elif s.count != 0:
                move_up = not s.decision
                turn = s.last_valid and move_up != s.last_up
                step_use = (s.step >> 2 if s.bracketed else s.step >> 1) if turn else s.step
                origin = s.level_older if turn else s.level
                blocked = False
                level = s.level
                if turn and s.bracketed:
                    level = (s.bracket + s.level_older) >> 1
                elif step_use != 0:
                    blocked = origin + step_use > CODE_MAX if move_up else step_use > origin
                    level = moved(origin, move_up, step_use)
                if turn:
                    d.update(bracket=level, bracketed=True)
                if blocked:
                    d["bracketed"] = False
                d["step"] = step_use >> 1 if blocked and not (s.pinned and not turn) else step_use
                d["pin_count"] = (s.pin_count + 1) & 15 if blocked and s.pinned and not move_up else 0
                if s.pin_count == 15 and step_use > STEP_FLOOR:
                    d["step"] = step_use >> 1
                d.update(pinned=blocked, last_up=move_up, last_valid=True, level=level, code=level)
            start_relock = low_event or high_event

        # ----------------------------------------------------------------------
        # Fine tracking, one update every two cycles
        # ----------------------------------------------------------------------

        elif s.state == TRACK:
            d["primed"] = True
            d["trim"] = sign_magnitude(trim_minus if s.upper else trim_plus)
            if not s.upper:
                d["high_first"] = s.decision
            nudge = [s.nudge[0] or low_seen, s.nudge[1] or high_seen]

            if s.upper and s.primed:
                move_up = not s.high_first and not s.decision
                move_down = s.high_first and s.decision

                # next to the last turning point a move waits for several pairs past the band
                if move_up or move_down:
                    same = s.lean != 0 and s.lean_up == move_up
                    d["lean"] = (s.lean if s.lean == 7 else s.lean + 1) if same else 1
                else:
                    d["lean"] = 0
                d["lean_up"] = move_up
                if s.last_valid and s.stride == 1 and s.pivot == s.level and d["lean"] < HUNT_PAIRS:
                    move_up = move_down = False

                nudged = nudge[0] != nudge[1]
                if nudged:
                    move_up, move_down = nudge[0], nudge[1]
                nudge = [False, False]
                moving = move_up or move_down
                turn = moving and s.last_valid and s.last_up != move_up
                centre = (s.pivot + s.level + int(s.level > s.pivot)) >> 1
                if s.quiet != MOVE_SPACING:
                    d["quiet"] = s.quiet + 1

                level = s.level
                if turn:
                    level = moved(s.level, move_up, 1) if centre == s.level else centre
                    if centre > s.level and centre - s.level > TURN_JUMP:
                        level = s.level + TURN_JUMP
                    if s.level > centre and s.level - centre > TURN_JUMP:
                        level = s.level - TURN_JUMP
                    d.update(pivot=level, stride=1, streak=0, quiet=0)
                elif moving and (s.quiet == MOVE_SPACING or nudged):
                    level = moved(s.level, move_up, s.stride)
                    d.update(quiet=0, streak=(s.streak + 1) & 3)
                    if s.streak == 3 and s.stride != STRIDE_MAX:
                        d["stride"] = s.stride << 1
                elif not moving and s.count >= PIVOT_HOLDS - 1:
                    d.update(pivot=s.level, stride=1, streak=0)
                d["level"] = level

                if moving:
                    d["count"] = 0
                    if turn and s.turns != LOCK_TURNS:
                        d["turns"] = s.turns + 1
                    d.update(last_up=move_up, last_valid=True)
                elif s.count != LOCK_HOLDS:
                    d["count"] = s.count + 1
                if d["turns"] == LOCK_TURNS or d["count"] == LOCK_HOLDS:
                    d.update(locked=True, armed=True)
            d["nudge"] = tuple(nudge)

            # one unit more for a cycle while the latest decision is low
            if s.primed:
                d["code"] = min(d["level"] + int(not s.decision), CODE_MAX)
            start_relock = low_event or high_event

        # ----------------------------------------------------------------------
        # Re-lock on the latched flags, landing, ladder and bisection
        # ----------------------------------------------------------------------

        elif s.state == RELOCK:
            blind = [0, s.blind[0], s.blind[1], s.blind[2]]
            d["count"] = (s.count + 1) & 127
            finish = False
            level = s.level
            if s.rising:
                crossed = s.decision and s.decision_last and not (low_any_seen or low_any_last)
            else:
                crossed = not s.decision and not s.decision_last and not (s.zone_seen[0] or s.zone_last[0])

            if behind:
                undo = s.blind[0] + s.blind[1] + s.blind[2]
                level = toward(s.level, moved(s.level, not s.rising, undo))
                d.update(rising=not s.rising, phase=FLAGS, leap=1, cleared=False)
                blind = [0, 0, 0, 0]
            elif s.phase == FLAGS:
                if ahead:
                    level = moved(s.level, s.rising, s.leap)
                    blind[0] = abs(level - s.level) & 63
                    d["cleared"] = False
                    if deep:
                        d["leap"] = ceiling_leap if s.leap >= ceiling_leap >> 1 else s.leap << 1
                    elif s.leap > floor_leap:
                        d["leap"] = s.leap >> 1
                elif not s.cleared:
                    d.update(cleared=True, leap=1)
                else:
                    undo = s.blind[1] + s.blind[2] + s.blind[3]
                    target = moved(s.level, not s.rising, undo)
                    rung = max(target >> 5, APPROACH)
                    d.update(target=target, rung=rung, phase=LADDER, offset=rung, count=0,
                             blank=FLAG_LATENCY)
                    level = toward(s.level, moved(target, s.rising, rung))
                    # at light load TRACK alone carries VOUT from the zone edge
                    if target < LADDER_FROM:
                        level = toward(s.level, target)
                        finish = True
            else:
                if s.phase == LADDER:
                    if ahead and s.offset <= s.rung << 1:
                        d.update(phase=FLAGS, leap=floor_leap, cleared=False)
                    elif crossed and s.offset <= s.rung << 2:
                        finish = True
                        d["offset"] = s.offset >> 1
                    elif crossed:
                        d.update(phase=BISECT, count=0, floor_at=max(s.offset - (s.rung << 2), 0),
                                 ceiling=s.offset,
                                 offset=s.offset - (s.rung << 1) if s.offset > s.rung << 1 else s.offset >> 1)
                    else:
                        dwell = (DWELL_CYCLES if s.offset <= s.rung else
                                 HALF_DWELL if s.offset <= s.rung << 1 else GALLOP_CYCLES)
                        still_short = not s.decision if s.rising else s.decision
                        if s.count >= dwell and s.offset < 480 and still_short:
                            d.update(count=0, offset=s.offset << 1 if s.offset < s.rung << 1
                                     else s.offset + s.rung)
                elif s.count == BISECT_CYCLES:
                    d["count"] = 0
                    if crossed:
                        d["ceiling"] = s.offset
                    else:
                        d["floor_at"] = s.offset
                    low = s.floor_at if crossed else s.offset
                    high = s.offset if crossed else s.ceiling
                    d["offset"] = ((low + high) & 1023) >> 1
                    if (s.offset - s.floor_at if crossed else s.ceiling - s.offset) <= 2:
                        finish = True
                if d["phase"] != FLAGS:
                    level = toward(s.level, moved(s.target, s.rising, min(d["offset"], 511)))
            d.update(blind=tuple(blind), level=level, code=level)

            if finish:
                d.update(blank=FLAG_LATENCY, state=TRACK, phase=FLAGS, count=0, last_valid=False,
                         primed=False, quiet=MOVE_SPACING, pivot=level, stride=1, streak=0,
                         lean=0, nudge=(False, False), upper=True,
                         trim=sign_magnitude(trim_plus))

        # a held zone flag in SEARCH or TRACK starts a re-lock from the present code
        if start_relock:
            d.update(state=RELOCK, rising=low_event, leap=1, blind=(0, 0, 0, 0), cleared=False,
                     phase=FLAGS, nudge=(False, False), level=s.level, code=s.level,
                     trim=(s.cal_sign << 4) | s.cal_mag)

        d["zen"] = d["hen"] = d["armed"]
        return d
