# ------------------------------------------------------------------------------
# phases.py                sequencer outputs for stage benches
# ------------------------------------------------------------------------------
# Stage benches stand in for the sequencer with sources that switch as its
# registers do: 0.3 ns after each rising clock edge, 0.1 ns edges.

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


def edge(slot):
    """Time of the rising clock edge that starts a slot."""
    return FIRST_EDGE + slot * PERIOD


def sources(schedule, vdd):
    """SPICE sources seq_<signal> for a list of phase names, one per clock period."""
    unknown = [name for name in schedule if name not in ACTIVE]
    if unknown:
        raise ValueError(f"unknown phase {unknown[0]}; phases are {', '.join(ACTIVE)}")
    lines = []
    for signal in SIGNALS:
        level = [vdd if signal in ACTIVE[name] else 0.0 for name in schedule]
        points = [(0.0, level[0])]
        for slot in range(1, len(schedule)):
            if level[slot] != level[slot - 1]:
                start = edge(slot) + CLOCK_TO_OUTPUT
                points += [(start, level[slot - 1]), (start + EDGE, level[slot])]
        words = " ".join(f"{time * 1e9:.2f}n {value:g}" for time, value in points)
        lines.append(f"Vseq_{signal} {signal} 0 pwl({words})")
    return "\n".join(lines)
