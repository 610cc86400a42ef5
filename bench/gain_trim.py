#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gain_trim.py             interstage gain and trim code search
# ------------------------------------------------------------------------------
# Each point converts +-0.1 V through hold, two amplify and two transfer phases
# with every decision 0. The first-cycle gain is the step of the first
# transfer output over the input step, the recurring gain that of the second
# transfer output over the first. Transfer outputs are what C1 and C2 sample.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from poicyc import ngspice, phases, table, trim  # noqa: E402

SCHEDULE = ["pre", "track", "track", "hold", "amp0", "xfr", "amp0", "xfr"]
INPUT = 0.1
FIT_CODES = [0, 64, 127]
FILES = ["spice/stage.spice", "bench/stage_board.inc"]


def name(code, sign):
    return f"{code}_{'p' if sign > 0 else 'm'}"


def body(points, vdd):
    first = phases.edge(6) - 0.5e-9
    second = phases.edge(8) - 0.5e-9
    lines = [phases.sources(SCHEDULE, vdd),
             ".param vin_d = 0",
             "Vinp inp_src 0 {0.55 + vin_d/2}",
             "Vinn inn_src 0 {0.55 - vin_d/2}",
             ".options reltol=1e-4",
             f".tran 0.5n {phases.edge(8) + 1e-9:.4g}",
             ".control",
             "save v(outp) v(outn)"]
    for code, sign in points:
        lines += [f"alterparam trim_code = {code}", f"alterparam vin_d = {sign * INPUT}", "reset", "run",
                  "let residue = v(outp) - v(outn)",
                  f"meas tran x1_{name(code, sign)} find residue at={first:.5g}",
                  f"meas tran x2_{name(code, sign)} find residue at={second:.5g}"]
    # without quit, batch mode runs the .tran once more after the control block
    return "\n".join(lines + ["quit", ".endc"])


def gains(settings, folder, codes, label):
    """{code: (first-cycle gain, recurring gain)}, and the CPU seconds."""
    points = [(code, sign) for code in codes for sign in (-1, 1)]
    text = ngspice.deck(f"poicyc stage gain, {label}", settings, FILES, body(points, float(settings["vdd"])), folder)
    log, seconds = ngspice.run(text, folder, label, minutes=60)
    values = table.figures(log)
    found = {}
    for code in codes:
        x1m, x1p, x2m, x2p = table.need(values, *(f"x{cycle}_{name(code, sign)}" for cycle in (1, 2) for sign in (-1, 1)))
        if abs(x1p - x1m) < INPUT:
            raise table.MeasurementError(f"code {code}: the first residue moved {x1p - x1m:.3g} V for a {2 * INPUT} V input step")
        found[code] = ((x1p - x1m) / (2 * INPUT), (x2p - x2m) / (x1p - x1m))
    return found, seconds


def main():
    settings = ngspice.environment()
    folder = Path(settings["dir"])
    fitted, seconds = gains(settings, folder, FIT_CODES, "fit")
    centre = trim.fitted_code({code: sum(pair) / 2 for code, pair in fitted.items()})
    search, more = gains(settings, folder, trim.neighbours(centre), "search")
    code, error = trim.best_code(search)

    for code_seen, (first, recurring) in sorted((fitted | search).items()):
        print(f"gain_first_{code_seen} = {first:.6f}")
        print(f"gain_recurring_{code_seen} = {recurring:.6f}")
    first, recurring = search[code]
    print(f"fitted_code = {centre:.2f}")
    print(f"trim_code = {code}")
    print(f"gain_first = {first:.6f}")
    print(f"gain_recurring = {recurring:.6f}")
    print(f"gain_split_pct = {trim.gain_error_pct(first) - trim.gain_error_pct(recurring):.5f}")
    print(f"gain_error_pct = {error:.5f}")
    print(f"cpu_s = {seconds + more:.1f}")


if __name__ == "__main__":
    try:
        main()
    except table.MeasurementError as error:
        sys.exit(f"gain_trim.py: {error}")
