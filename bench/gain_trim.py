#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gain_trim.py             stage gains and trim code search
# ------------------------------------------------------------------------------
# One transient a sample. A block of conversions at the start code gives the
# sampling, first amplify, transfer and DAC figures and a first recurring
# gain. Conversions with d = 0 throughout then give the recurring gain at the
# predicted code and its neighbours, the trim pins being moved between them
# while the C1 trim series node is reset in track. ngspice is stopped after
# each conversion, so the next code follows from the residues so far.

import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from poicyc import ngspice, phases, table, trim  # noqa: E402

FILES = ["spice/stage.spice", "bench/stage_board.inc"]
START_CODE = 64
SEARCH_LIMIT = 3

# The bootstrap capacitor is charged in this idle slot after the operating
# point, before the first track.
LEAD = ["pre"]

SAMPLING = [0.1, 0.25, 0.45]
FIRST = ["track", "hold", "amp0", "xfr", "amp0"]
HOLD = ["track", "hold"]
DAC = ["track", "hold", "amp+"]

# Residues of about -0.1, -0.2 and -0.4 V, inside the output range
RECURRING_INPUT = -0.05
RECURRING = ["track", "hold", "amp0", "xfr", "amp0", "xfr", "amp0"]

# a residue is read this long before the clock edge that ends its slot
READ_BEFORE = 0.5e-9
STOP_AFTER = 1e-9


class Plan:
    """Slots of the whole run and, by name, the slots of each conversion."""

    def __init__(self):
        self.phases = list(LEAD)
        self.inputs = [SAMPLING[0]] * len(LEAD)
        self.start = {}
        self.names = []

    def add(self, name, vin, schedule):
        self.start[name] = len(self.phases)
        self.names.append(name)
        self.phases += schedule
        self.inputs += [vin] * len(schedule)

    def end(self, name):
        """Index of the slot after the conversion."""
        following = self.names.index(name) + 1
        return self.start[self.names[following]] if following < len(self.names) else len(self.phases)

    def read(self, data, name, phase, count=1):
        """Residues at the end of the count-th slot of that phase in the conversion."""
        slots = [slot for slot in range(self.start[name], self.end(name)) if self.phases[slot] == phase]
        if len(slots) < count:
            raise table.MeasurementError(f"conversion {name} has no {phase} slot {count}")
        at = phases.edge(slots[count - 1] + 1) - READ_BEFORE
        if at > data["time"][-1]:
            raise table.MeasurementError(f"conversion {name} was not simulated as far as {at * 1e9:.1f} ns")
        return float(numpy.interp(at, data["time"], data["outp"] - data["outn"]))


def plan():
    run = Plan()
    for amplitude in SAMPLING:
        for sign, label in ((1, "p"), (-1, "m")):
            run.add(f"s{label}{amplitude}", sign * amplitude, FIRST if amplitude == SAMPLING[0] else HOLD)
    run.add("dac", SAMPLING[0], DAC)
    for search in range(SEARCH_LIMIT):
        run.add(f"code{search}", RECURRING_INPUT, RECURRING)
    return run


def trim_sources(run, codes, vdd):
    commands = []
    for bit, points in phases.trim_points(run.phases, codes, vdd).items():
        words = " ".join(f"{time:.6e} {value:.6g}" for time, value in points)
        commands.append(f"alter @vt{bit}[pwl] = [ {words} ]")
    return commands


def block_figures(run, data):
    """Gains of the start code from the block conversions."""
    low = SAMPLING[0]
    holds = {amplitude: (run.read(data, f"sp{amplitude}", "hold"), run.read(data, f"sm{amplitude}", "hold"))
             for amplitude in SAMPLING}
    sampling = trim.sampling_gains(holds)
    first = [run.read(data, f"s{label}{low}", "amp0") for label in "pm"]
    transfer = [run.read(data, f"s{label}{low}", "xfr") for label in "pm"]
    second = [run.read(data, f"s{label}{low}", "amp0", 2) for label in "pm"]
    amplify_first = trim.pair_gain("first amplify gain", first, holds[low], trim.RECURRING_RANGE)
    found = {
        "sampling": sampling,
        "gain_sampling_spread_pct": trim.spread_pct(sampling),
        "gain_amplify_first": amplify_first,
        "gain_transfer": trim.pair_gain("transfer gain", transfer, first, trim.UNITY_RANGE),
        "gain_amplify_recurring": trim.pair_gain("recurring amplify gain", second, transfer, trim.RECURRING_RANGE),
        "gain_recurring_pair": trim.pair_gain("recurring gain", second, first, trim.RECURRING_RANGE),
        "gain_first": trim.pair_gain("first-cycle gain", first, (low, -low), trim.RECURRING_RANGE),
        "dac_step_v": trim.dac_step(first[0], run.read(data, "dac", "amp+"), holds[low][0],
                                    run.read(data, "dac", "hold"), amplify_first),
    }
    found["gain_split_pct"] = (found["gain_first"] / found["gain_recurring_pair"] - 1) * 100
    return found


def recurring(run, data, name):
    return trim.recurring_gain([run.read(data, name, "amp0", count) for count in (1, 2, 3)])


def main():
    settings = ngspice.environment()
    folder = Path(settings["dir"])
    vdd = float(settings["vdd"])
    run = plan()
    codes = [START_CODE] * len(run.phases)
    stop = phases.edge(len(run.phases)) + 2 * STOP_AFTER
    body = [phases.sources(run.phases, vdd), phases.input_sources(run.inputs),
            ".options reltol=1e-4",
            f".tran 0.5n {stop * 1e9:.2f}n",
            ".save v(outp) v(outn)"]
    text = ngspice.deck("poicyc stage gains and trim search", settings, FILES, "\n".join(body), folder)

    session = ngspice.Session(text, folder, "gain_trim", minutes=60)
    try:
        session.send(*trim_sources(run, codes, vdd))
        block_end = run.end("dac")
        session.advance(phases.edge(block_end) + STOP_AFTER)
        block = block_figures(run, session.table(["outp", "outn"]))
        measured = {}
        code = min(max(int(round(trim.predicted_code({START_CODE: block["gain_recurring_pair"]}))), 0),
                   trim.CODES - 1)
        for search in range(SEARCH_LIMIT):
            name = f"code{search}"
            codes[run.start[name]:] = [code] * (len(run.phases) - run.start[name])
            session.send(*trim_sources(run, codes, vdd))
            simulated = phases.edge(run.end(name))
            session.advance(simulated + STOP_AFTER)
            measured[code] = recurring(run, session.table(["outp", "outn"]), name)
            code = trim.next_code(measured)
            if code is None:
                break
    finally:
        seconds = session.close()

    best, error = trim.best_code(measured)
    for amplitude, gain in block["sampling"].items():
        print(f"gain_sampling_{round(amplitude * 1000)}mv = {gain:.6f}")
    print(f"gain_sampling = {numpy.mean(list(block['sampling'].values())):.6f}")
    for name in ("gain_sampling_spread_pct", "gain_amplify_first", "gain_transfer", "gain_amplify_recurring",
                 "gain_recurring_pair", "gain_first", "gain_split_pct", "dac_step_v"):
        print(f"{name} = {block[name]:.6f}")
    for code, gain in sorted(measured.items()):
        print(f"gain_recurring_{code} = {gain:.6f}")
    fitted = trim.predicted_code(measured)
    print(f"start_code = {START_CODE}")
    print(f"fitted_code = {fitted:.2f}")
    print(f"trim_code = {best}")
    print(f"trim_bracketed = {int(trim.bracketed(measured))}")
    print(f"gain_recurring = {measured[best]:.6f}")
    print(f"gain_error_pct = {error:.5f}")
    print(f"simulated_ns = {simulated * 1e9:.0f}")
    print(f"cpu_s = {seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (table.MeasurementError, ValueError) as error:
        sys.exit(f"gain_trim.py: {error}")
