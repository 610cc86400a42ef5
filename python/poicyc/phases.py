# ------------------------------------------------------------------------------
# phases.py                sequencer outputs for stage benches
# ------------------------------------------------------------------------------
# Stage benches stand in for the sequencer with sources that switch as its
# registers do: 0.3 ns after each rising clock edge, 0.1 ns edges. Input and
# trim sources move a fixed time after the edge of the slot that changes them.

SIGNALS = ["bias_en", "pre", "trk", "smp", "t12cmi", "t12sum", "t3cmi", "t3sum",
           "b1out", "b2out", "selp", "seln", "selcm", "cmp"]
ACTIVE = {
    "idle":  {"bias_en", "pre", "smp", "t12cmi", "t3cmi"},
    "pre":   {"bias_en", "pre", "smp", "t12cmi", "t3cmi"},
    "track": {"bias_en", "trk", "smp", "t12cmi", "t3cmi"},
    "hold":  {"bias_en", "t12sum", "t3cmi", "b1out", "b2out", "cmp"},
    "amp+":  {"bias_en", "t12sum", "t3cmi", "b1out", "selp"},
    "amp0":  {"bias_en", "t12sum", "t3cmi", "b1out", "selcm"},
    "amp-":  {"bias_en", "t12sum", "t3cmi", "b1out", "seln"},
    "xfr":   {"bias_en", "t12cmi", "t3sum", "b1out", "b2out", "cmp"},
}
FIRST_EDGE = 25e-9
PERIOD = 50e-9
CLOCK_TO_OUTPUT = 0.3e-9
EDGE = 0.1e-9

# bench sources; the board's supplies rise from zero over SUPPLY_RAMP, and
# the input and trim sources rise with them
VCM = 0.55
SUPPLY_RAMP = 20e-9
INPUT_DELAY = 1e-9
TRIM_DELAY = 10e-9
SOURCE_EDGE = 1e-9
TRIM_BITS = 7


def edge(slot):
    """Time of the rising clock edge that starts a slot."""
    return FIRST_EDGE + slot * PERIOD


def _check(schedule):
    unknown = [name for name in schedule if name not in ACTIVE]
    if unknown:
        raise ValueError(f"unknown phase {unknown[0]}; phases are {', '.join(ACTIVE)}")


def _steps(levels, delay, rise, start=None):
    """PWL points of a level per slot, moving delay after the edge of each slot that changes it.

    With start, the source rises from start to the first level over SUPPLY_RAMP.
    """
    points = [(0.0, levels[0])] if start is None else [(0.0, start), (SUPPLY_RAMP, levels[0])]
    for slot in range(1, len(levels)):
        if levels[slot] != levels[slot - 1]:
            start = edge(slot) + delay
            points += [(start, levels[slot - 1]), (start + rise, levels[slot])]
    return points


def pwl(points):
    return " ".join(f"{time * 1e9:.2f}n {value:.6g}" for time, value in points)


def sequencer_points(schedule, vdd):
    """{signal: PWL points} of the sequencer outputs for a list of phase names, one per clock period."""
    _check(schedule)
    found = {}
    for signal in SIGNALS:
        level = [vdd if signal in ACTIVE[name] else 0.0 for name in schedule]
        found[signal] = _steps(level, CLOCK_TO_OUTPUT, EDGE)
    return found


def sources(schedule, vdd):
    """SPICE sources seq_<signal> for a list of phase names."""
    return "\n".join(f"Vseq_{signal} {signal} 0 pwl({pwl(points)})"
                     for signal, points in sequencer_points(schedule, vdd).items())


def input_points(levels):
    """{"inp": points, "inn": points} about VCM for a differential input per slot."""
    return {name: _steps([VCM + sign * value / 2 for value in levels], INPUT_DELAY, SOURCE_EDGE, start=0.0)
            for name, sign in (("inp", 1), ("inn", -1))}


def input_sources(levels):
    """Sources inp_src and inn_src for a differential input per slot."""
    return "\n".join(f"Vin{name[-1]} {name}_src 0 pwl({pwl(points)})" for name, points in input_points(levels).items())


def trim_points(schedule, codes, vdd):
    """PWL points of each trim pin source, for a trim code per slot.

    A code may only change in a slot in which the C1 trim series node is reset
    (pre or track), because C1 holds charge in every other slot.
    """
    _check(schedule)
    if len(codes) != len(schedule):
        raise ValueError(f"{len(codes)} trim codes for {len(schedule)} slots")
    for slot, code in enumerate(codes):
        if not 0 <= code < 1 << TRIM_BITS or int(code) != code:
            raise ValueError(f"trim code {code} in slot {slot} is outside 0 to {(1 << TRIM_BITS) - 1}")
        if slot and code != codes[slot - 1] and "smp" not in ACTIVE[schedule[slot]]:
            raise ValueError(f"trim code changes in slot {slot} ({schedule[slot]}), where C1 holds charge")
    found = {}
    for bit in range(TRIM_BITS):
        levels = [vdd if int(code) >> bit & 1 else 0.0 for code in codes]
        found[bit] = _steps(levels, TRIM_DELAY, SOURCE_EDGE, start=0.0)
    return found


# ==============================================================================
# Switch drives without phase_gen
# ==============================================================================
# Block benches that must run short drive the stage's switches straight from
# sources timed as phase_gen's outputs at tt: top plates open 0.85 ns after
# the rising edge, bottom plates 1.0 ns, closing switches rise at 2.05 ns,
# the CMFB clocks swap in the same interval, and the comparator strobe rises
# 0.3 ns after the falling edge of hold and transfer and falls 1.9 ns after
# the next rising edge.
OPEN_TOP = 0.85e-9
OPEN_BOTTOM = 1.0e-9
CLOSE = 2.05e-9
CK_OPEN = 1.0e-9
CK_CLOSE = 2.1e-9
STROBE_RISE = 25.3e-9
STROBE_FALL = 1.9e-9
DRIVE_EDGE = 0.15e-9

# phase_gen output: (sequencer signal, plate side, complement)
DRIVES = {
    "pre_l":    ("pre", "bottom", False),
    "trk_l":    ("trk", "bottom", False),
    "smp_e":    ("smp", "top", False),
    "smp_eb":   ("smp", "top", True),
    "smp_l":    ("smp", "bottom", False),
    "smp_lb":   ("smp", "bottom", True),
    "t12cmi_e": ("t12cmi", "top", False),
    "t12sum_e": ("t12sum", "top", False),
    "t3cmi_e":  ("t3cmi", "top", False),
    "t3sum_e":  ("t3sum", "top", False),
    "b1out_l":  ("b1out", "bottom", False),
    "b1out_lb": ("b1out", "bottom", True),
    "b2out_l":  ("b2out", "bottom", False),
    "b2out_lb": ("b2out", "bottom", True),
    "selp_l":   ("selp", "bottom", False),
    "selp_lb":  ("selp", "bottom", True),
    "seln_l":   ("seln", "bottom", False),
    "seln_lb":  ("seln", "bottom", True),
    "selcm_l":  ("selcm", "bottom", False),
    "selcm_lb": ("selcm", "bottom", True),
}


def _switch_points(states, opening, vdd, complement):
    """PWL points of a switch drive from its on/off state per slot."""
    level = (lambda on: 0.0 if on else vdd) if complement else (lambda on: vdd if on else 0.0)
    points = [(0.0, level(states[0]))]
    for slot in range(1, len(states)):
        if states[slot] != states[slot - 1]:
            start = edge(slot) + (opening if states[slot - 1] else CLOSE)
            points += [(start, level(states[slot - 1])), (start + DRIVE_EDGE, level(states[slot]))]
    return points


def drive_points(schedule, vdd, ck1_slot_parity):
    """{node: PWL points} of every phase_gen output for a list of phase names.

    ck1 is high in the slots whose index has the given parity, ck2 in the others.
    """
    _check(schedule)
    found = {}
    for node, (signal, side, complement) in DRIVES.items():
        states = [signal in ACTIVE[name] for name in schedule]
        found[node] = _switch_points(states, OPEN_TOP if side == "top" else OPEN_BOTTOM, vdd, complement)
    for node, parity in (("ck1", ck1_slot_parity), ("ck2", 1 - ck1_slot_parity)):
        states = [slot % 2 == parity for slot in range(len(schedule))]
        points = [(0.0, vdd if states[0] else 0.0)]
        for slot in range(1, len(states)):
            start = edge(slot) + (CK_OPEN if states[slot - 1] else CK_CLOSE)
            points += [(start, vdd if states[slot - 1] else 0.0), (start + DRIVE_EDGE, vdd if states[slot] else 0.0)]
        found[node] = points
    found["ota_en"] = [(0.0, vdd if "bias_en" in ACTIVE[schedule[0]] else 0.0)]
    strobe = [(0.0, 0.0)]
    for slot, name in enumerate(schedule):
        if "cmp" in ACTIVE[name]:
            rise, fall = edge(slot) + STROBE_RISE, edge(slot + 1) + STROBE_FALL
            strobe += [(rise, 0.0), (rise + DRIVE_EDGE, vdd), (fall, vdd), (fall + DRIVE_EDGE, 0.0)]
    found["strobe"] = strobe
    return found


def drive_sources(schedule, vdd, ck1_slot_parity):
    """SPICE sources of every phase_gen output, each through 200 ohm as from a kit gate."""
    lines = []
    for node, points in drive_points(schedule, vdd, ck1_slot_parity).items():
        lines += [f"Vdrv_{node} drv_{node} 0 pwl({pwl(points)})", f"Rdrv_{node} drv_{node} {node} 200"]
    return "\n".join(lines)
