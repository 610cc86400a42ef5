#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim_transistors.py      forced-decision trim search on transistors and model
# ------------------------------------------------------------------------------
# One transient of the whole converter holds every conversion of the search.
# ngspice stops after each pair (cycle 1 forced to 0, then to +1), the next
# trim code follows from the differences so far, and the trim and force
# sources are given a new plan whose changes lie in the coming pretrack, so
# only their future moves. The transistor runs are noiseless, so each code is
# extended by its last residue (read at the output in the last transfer
# phase) and last decision.

import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from poicyc import blocks, codes, linearity, model, ngspice, phases, table  # noqa: E402
from adc_agree import amplify_clock  # noqa: E402
from adc_model import SEARCH_INPUT, search  # noqa: E402

FILES = ["spice/stage.spice", "spice/poicyc.spice", "spice/sequencer.spice", "bench/converter.inc"]
SEARCH_BITS = 7
FORCE_CYCLE = 1
FORCE_LEVELS = (0, 1)

# rst_n rises at 60 ns and the sequencer counts 24 clocks from the next edge,
# so the first pretrack starts at edge 25; conversions follow back to back
FIRST_PRETRACK = 25
CONVERSION_CLOCKS = 20

# Trim and force pins move 25 ns into pretrack, after the data of the last
# conversion have been read and well before track.
CHANGE_DELAY = 25e-9
STOP_AFTER = 15e-9
READ_BEFORE = 0.5e-9
VALID_WINDOW = 5e-9

SIGNALS = ["inp", "inn", "valid", *(f"data{bit}" for bit in range(codes.BITS)),
           "xdut.trk", "xdut.outp", "xdut.outn", "xdut.hi", "xdut.lo",
           "xdut.ck1", "xdut.selp", "xdut.seln", "xdut.selcm"]


def pretrack(conversion):
    """Time of the clock edge that starts the pretrack phase of a conversion."""
    return phases.edge(FIRST_PRETRACK + conversion * CONVERSION_CLOCKS)


# ==============================================================================
# Sources
# ==============================================================================

def pin_levels(plan):
    """{source: level per conversion} of the trim and force pins for
    a plan of (trim code, forced decision) per conversion."""
    levels = {f"vt{bit}": [code >> bit & 1 for code, _ in plan] for bit in range(phases.TRIM_BITS)}
    levels["vfen"] = [1] * len(plan)
    for bit in range(4):
        levels[f"vfc{bit}"] = [FORCE_CYCLE >> bit & 1] * len(plan)
    levels["vfd1"] = [int(decision < 0) for _, decision in plan]
    levels["vfd0"] = [int(decision != 0) for _, decision in plan]
    return levels


def alter_commands(plan, vdd):
    """alter commands that set every trim and force source to a plan; each
    rises with the supplies and changes only in the pretrack of a conversion."""
    commands = []
    for source, levels in pin_levels(plan).items():
        points = [(0.0, 0.0), (phases.SUPPLY_RAMP, vdd * levels[0])]
        for conversion in range(1, len(levels)):
            if levels[conversion] != levels[conversion - 1]:
                start = pretrack(conversion) + CHANGE_DELAY
                points += [(start, vdd * levels[conversion - 1]),
                           (start + phases.SOURCE_EDGE, vdd * levels[conversion])]
        words = " ".join(f"{time:.6e} {value:.6g}" for time, value in points)
        commands.append(f"alter @{source}[pwl] = [ {words} ]")
    return commands


def body(conversions):
    stop = pretrack(conversions) + STOP_AFTER + 5e-9
    level = lambda sign: phases.VCM + sign * SEARCH_INPUT / 2  # noqa: E731
    return "\n".join([
        f"Vinp inp_src 0 dc {level(+1):.6f}",
        f"Vinn inn_src 0 dc {level(-1):.6f}",
        f".tran 5n {stop * 1e9:.1f}n uic",
        ".save " + " ".join(f"v({name})" for name in SIGNALS),
    ])


# ==============================================================================
# Conversions
# ==============================================================================

def read_conversions(data, count, vdd):
    """(code, last residue, last decision, input) of the first count conversions."""
    time = data["time"]
    edges = codes.rising_edges(time, data["valid"], vdd / 2)
    if len(edges) != count:
        raise table.MeasurementError(f"{len(edges)} valid pulses for {count} conversions")
    signals = {"time": time, "vin": data["inp"] - data["inn"], "trk": data["xdut.trk"], "valid": data["valid"],
               **{f"data{bit}": data[f"data{bit}"] for bit in range(codes.BITS)}}
    pairs = codes.conversions(signals, vdd)
    residue = data["xdut.outp"] - data["xdut.outn"]
    found = []
    for conversion in range(count):
        end = pretrack(conversion + 1)
        if abs(edges[conversion] - end) > VALID_WINDOW:
            raise table.MeasurementError(f"valid of conversion {conversion} rises at {edges[conversion] * 1e9:.1f} ns, "
                                         f"not at the edge at {end * 1e9:.1f} ns")
        at = end - READ_BEFORE
        if at > time[-1]:
            raise table.MeasurementError(f"conversion {conversion} was not simulated as far as {at * 1e9:.1f} ns")
        vin, code = pairs[conversion]
        decision = codes.last_decision(time, data["xdut.hi"], data["xdut.lo"], at, vdd, code)
        found.append((code, float(numpy.interp(at, time, residue)), decision, vin))
    return found


def transistor_search(settings, folder):
    """(trim code, [(code, difference)], rows of each conversion, CPU seconds)."""
    vdd = float(settings["vdd"])
    most = 2 * (SEARCH_BITS + 1)
    text = ngspice.deck("poicyc forced-decision trim search", settings, FILES, body(most), folder)
    session = ngspice.Session(text, folder, "trim_transistors", minutes=100)
    plan = []
    rows = []
    data = {}

    def measure(code):
        plan.extend((code, decision) for decision in FORCE_LEVELS)
        session.send(*alter_commands(plan, vdd))
        session.advance(pretrack(len(plan)) + STOP_AFTER)
        data.update(session.table(SIGNALS))
        found = read_conversions(data, len(plan), vdd)[-len(FORCE_LEVELS):]
        extended = [linearity.extended_code(converted, residue, decision)
                    for converted, residue, decision, _ in found]
        rows.extend((code, forced, *row, value) for forced, row, value in zip(FORCE_LEVELS, found, extended))
        return extended[0] - extended[1]

    try:
        code, measured = linearity.trim_search(measure, SEARCH_BITS)
    finally:
        seconds = session.close()
    clock = amplify_clock({"time": data["time"], "ck1": data["xdut.ck1"],
                           "amplify": data["xdut.selp"] + data["xdut.seln"] + data["xdut.selcm"]}, vdd)
    if clock != blocks.AMPLIFY_CK1:
        raise table.MeasurementError(f"the converter's amplify phases meet ck1 = {clock}, the block run "
                                     f"ck1 = {blocks.AMPLIFY_CK1}")
    return code, measured, rows, seconds


# ==============================================================================
# Run
# ==============================================================================

def main():
    settings = ngspice.environment()
    folder = Path(settings["dir"])

    # model with this sample's own blocks
    figures, block_seconds = blocks.extract(settings, folder, model.environment_temperature(), "sample")
    converter = model.Converter(model.build(folder), folder, model.model_parameters(figures), "search")
    model_code, model_measured = search(converter)

    code, measured, rows, transistor_seconds = transistor_search(settings, folder)

    for trim, forced, converted, residue, decision, vin, extended in rows:
        print(f"transistors trim {trim:3d}   force {forced:+d}   vin {vin * 1e3:8.3f} mV   code {converted:4d}   "
              f"r8 {residue * 1e3:+8.2f} mV   d9 {decision:+d}   extended {extended:9.3f}")
    for trim, difference in measured:
        print(f"transistors search code {trim:3d}   difference {difference:+8.3f} LSB")
    for trim, difference in model_measured:
        print(f"model search code {trim:3d}   difference {difference:+8.3f} LSB")
    for name, value in sorted(figures.items()):
        print(f"param_{name} = {value:.9g}")
    print(f"sample_seed = {os.environ.get('SIGNOFF_SEED', 'none')}")
    print(f"model_trim_code = {model_code}")
    print(f"transistor_trim_code = {code}")
    print(f"trim_code_gap = {code - model_code}")
    print(f"transistor_codes_searched = {len(measured)}")
    print(f"transistor_cpu_s = {transistor_seconds:.1f}")
    print(f"block_cpu_s = {block_seconds + converter.seconds:.1f}")
    print(f"cpu_s = {transistor_seconds + block_seconds + converter.seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except table.MeasurementError as error:
        sys.exit(f"trim_transistors.py: {error}")
