#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gain_trim.py             stage gains and trim code search
# ------------------------------------------------------------------------------
# One transient a sample. Conversions with d = 0 throughout give the
# recurring gain at the start code and then at the codes that the search
# asks for, the trim pins being moved while the C1 trim series node is reset
# in pretrack. Every search conversion meets phase_gen's CMFB clock counter
# in the same state; the chosen code is then converted once more one clock
# later, which meets the other CMFB capacitor set in the amplify phases, and
# the row takes the larger of the two errors, because the converter may
# start a conversion on either. A block of conversions at the chosen code
# then gives the sampling, first amplify, transfer and DAC figures. ngspice
# is stopped after each search conversion, so the next code follows from the
# residues so far.

import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from poicyc import gains, ngspice, phases, table, trim  # noqa: E402

FILES = ["spice/stage.spice", "bench/stage_board.inc", "bench/phase_board.inc"]
START_CODE = 64
SEARCH_LIMIT = 4
STOP_AFTER = 0.5e-9


def alter(source, points):
    words = " ".join(f"{time:.6e} {value:.6g}" for time, value in points)
    return f"alter @{source}[pwl] = [ {words} ]"


def schedule_sources(run, vdd):
    """Commands that set every sequencer, input and trim source to a plan.

    The plans of one run share the slots already simulated, so only the
    sources' future moves.
    """
    commands = [alter(f"vseq_{signal}", points) for signal, points in phases.sequencer_points(run.phases, vdd).items()]
    commands += [alter(f"vin{name[-1]}", points) for name, points in phases.input_points(run.inputs).items()]
    commands += [alter(f"vt{bit}", points) for bit, points in phases.trim_points(run.phases, run.codes, vdd).items()]
    return commands


def main():
    settings = ngspice.environment()
    folder = Path(settings["dir"])
    vdd = float(settings["vdd"])

    # the deck starts with one search conversion; the transient is long enough for all
    searched = [START_CODE]
    run = gains.plan(searched, START_CODE)
    longest = len(gains.plan([START_CODE] * SEARCH_LIMIT, START_CODE).phases)
    body = [phases.sources(run.phases, vdd), phases.input_sources(run.inputs),
            ".options reltol=1e-4",
            f".tran 0.5n {(phases.edge(longest) + 2 * STOP_AFTER) * 1e9:.2f}n",
            ".save v(outp) v(outn)"]
    text = ngspice.deck("poicyc stage gains and trim search", settings, FILES, "\n".join(body), folder)

    session = ngspice.Session(text, folder, "gain_trim", minutes=60)
    try:
        # the transient operating point alone, as in the other stage benches
        session.send("optran 0 0 0 1n 1u 0")
        measured = {}
        while True:
            session.send(*schedule_sources(run, vdd))
            name = f"code{len(searched) - 1}"
            session.advance(phases.edge(run.end(name)) + STOP_AFTER)
            measured[searched[-1]] = gains.recurring(run, session.table(["outp", "outn"]), name)
            code = trim.next_code(measured) if len(searched) < SEARCH_LIMIT else None
            if code is None:
                break
            searched.append(code)
            run = gains.plan(searched, code)
        chosen, error = trim.best_code(measured)
        run = gains.plan(searched, chosen)
        session.send(*schedule_sources(run, vdd))
        simulated = phases.edge(len(run.phases))
        session.advance(simulated)
        data = session.table(["outp", "outn"])
        shifted = gains.recurring(run, data, "shifted")
        block = gains.block_figures(run, data)
    finally:
        seconds = session.close()

    for amplitude, gain in block["sampling"].items():
        print(f"gain_sampling_{round(amplitude * 1000)}mv = {gain:.6f}")
    print(f"gain_sampling = {numpy.mean(list(block['sampling'].values())):.6f}")
    for name in ("gain_sampling_spread_pct", "gain_amplify_first", "gain_transfer", "gain_first", "dac_step_v"):
        print(f"{name} = {block[name]:.6f}")
    for code, gain in sorted(measured.items()):
        print(f"gain_recurring_{code} = {gain:.6f}")
    print(f"start_code = {START_CODE}")
    print(f"codes_searched = {len(measured)}")
    print(f"fitted_code = {trim.predicted_code(measured):.2f}")
    print(f"trim_code = {chosen}")
    print(f"trim_bracketed = {int(trim.bracketed(measured))}")
    print(f"gain_recurring = {measured[chosen]:.6f}")
    print(f"gain_recurring_shifted = {shifted:.6f}")
    print(f"gain_split_pct = {(block['gain_first'] / measured[chosen] - 1) * 100:.5f}")
    shifted_error = trim.gain_error_pct(shifted)
    print(f"gain_error_search_pct = {error:.5f}")
    print(f"gain_error_shifted_pct = {shifted_error:.5f}")
    print(f"gain_error_pct = {max(error, shifted_error, key=abs):.5f}")
    print(f"simulated_ns = {simulated * 1e9:.0f}")
    print(f"cpu_s = {seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (table.MeasurementError, ValueError) as error:
        sys.exit(f"gain_trim.py: {error}")
