#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# adc_agree.py             five DC conversions on transistors
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from poicyc import codes, ngspice, table  # noqa: E402

INPUTS = [-0.3716, -0.1581, 0.0113, 0.1839, 0.4207]
FIRST_CHANGE = 1.76e-6
CONVERSION = 1e-6
SIGNALS = ["vin", "trk", "valid", *(f"data{bit}" for bit in range(codes.BITS))]


def input_source(name, sign):
    points = [(0.0, INPUTS[0])]
    for index, level in enumerate(INPUTS[1:]):
        start = FIRST_CHANGE + index * CONVERSION
        points += [(start, INPUTS[index]), (start + 1e-9, level)]
    words = " ".join(f"{time:.4g} {0.55 + sign * level / 2:.5f}" for time, level in points)
    return f"V{name} {name}_src 0 pwl({words})"


def body():
    """Input sources and run; without quit, batch mode runs the .tran a second time."""
    stop = FIRST_CHANGE + len(INPUTS) * CONVERSION - 0.3e-6
    return "\n".join([
        input_source("inp", +1), input_source("inn", -1),
        f".tran 1n {stop:.4g} uic",
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        "save v(inp) v(inn) v(xdut.trk) " + " ".join(SIGNALS[2:]),
        "run",
        "let vin = v(inp) - v(inn)", "let trk = v(xdut.trk)",
        "wrdata conversions.txt " + " ".join(SIGNALS),
        "quit",
        ".endc",
    ])


def main():
    settings = ngspice.environment()
    folder = Path(settings["dir"])
    files = ["spice/stage.spice", "spice/poicyc.spice", "spice/sequencer.spice", "bench/converter.inc"]
    text = ngspice.deck("poicyc five DC conversions", settings, files, body(), folder)
    _, seconds = ngspice.run(text, folder, "transistors", minutes=90)
    pairs = codes.conversions(table.read_wrdata(folder / "conversions.txt", SIGNALS), float(settings["vdd"]))
    if len(pairs) != len(INPUTS):
        raise table.MeasurementError(f"{len(pairs)} conversions, {len(INPUTS)} expected")
    errors = codes.code_errors(pairs)
    for (vin, code), error in zip(pairs, errors):
        print(f"vin {vin * 1e3:9.3f} mV   code {code:4d}   error {error:+6.2f} LSB")
    print(f"max_error_lsb = {max(abs(errors)):.4f}")
    print(f"cpu_s = {seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except table.MeasurementError as error:
        sys.exit(f"adc_agree.py: {error}")
