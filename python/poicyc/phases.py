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
