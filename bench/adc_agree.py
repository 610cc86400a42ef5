#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# adc_agree.py             five DC conversions on transistors and the model
# ------------------------------------------------------------------------------
# The model runs without noise, as the transistors do, with the parameters of
# fresh block runs at the same corner and the same trim code. The stage run
# of the block parameters meets one of the two CMFB capacitor sets in its
# amplify phases, so the converter's amplify phases are checked to meet the
# same one.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from poicyc import blocks, codes, model, ngspice, table  # noqa: E402

INPUTS = [-0.3716, -0.1581, 0.0113, 0.1839, 0.4207]
FIRST_CHANGE = 1.76e-6
CONVERSION = 1e-6
TRIM_CODE = 64
SIGNALS = ["vin", "trk", "valid", *(f"data{bit}" for bit in range(codes.BITS))]
CLOCKS = ["ck1", "amplify"]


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
        f".tran 5n {stop:.4g} uic",
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        "save v(inp) v(inn) v(xdut.trk) v(xdut.ck1) v(xdut.selp) v(xdut.seln) v(xdut.selcm) " + " ".join(SIGNALS[2:]),
        "run",
        "let vin = v(inp) - v(inn)", "let trk = v(xdut.trk)", "let ck1 = v(xdut.ck1)",
        "let amplify = v(xdut.selp) + v(xdut.seln) + v(xdut.selcm)",
        "wrdata conversions.txt " + " ".join(SIGNALS),
        "wrdata clocks.txt " + " ".join(CLOCKS),
        "quit",
        ".endc",
    ])


def amplify_clock(data, vdd):
    """Level of ck1 (0 or 1) in the converter's amplify phases, 40 ns into each."""
    starts = codes.rising_edges(data["time"], data["amplify"], vdd / 2)
    if not len(starts):
        raise table.MeasurementError("the converter run has no amplify phase")
    levels = {codes.logic_level(data["time"], data["ck1"], start + 40e-9, vdd) for start in starts
              if start + 40e-9 < data["time"][-1]}
    if len(levels) != 1:
        raise table.MeasurementError("the converter's amplify phases meet both CMFB capacitor sets")
    return levels.pop()


def main():
    settings = ngspice.environment()
    folder = Path(settings["dir"])
    files = ["spice/stage.spice", "spice/poicyc.spice", "spice/sequencer.spice", "bench/converter.inc"]
    text = ngspice.deck("poicyc five DC conversions", settings, files, body(), folder)
    _, seconds = ngspice.run(text, folder, "transistors", minutes=90)
    vdd = float(settings["vdd"])
    pairs = codes.conversions(table.read_wrdata(folder / "conversions.txt", SIGNALS), vdd)
    if len(pairs) != len(INPUTS):
        raise table.MeasurementError(f"{len(pairs)} conversions, {len(INPUTS)} expected")
    errors = codes.code_errors(pairs)
    clock = amplify_clock(table.read_wrdata(folder / "clocks.txt", CLOCKS), vdd)
    if clock != blocks.AMPLIFY_CK1:
        raise table.MeasurementError(f"the converter's amplify phases meet ck1 = {clock}, the block run "
                                     f"ck1 = {blocks.AMPLIFY_CK1}")

    figures, block_seconds = blocks.extract(settings, folder, model.environment_temperature(), "corner")
    converter = model.Converter(model.build(folder), folder, model.noiseless(model.model_parameters(figures)), "agree")
    modelled = converter.convert([(vin, TRIM_CODE, 0, 1, 0) for vin, _ in pairs])
    differences = [int(found) - code for found, (_, code) in zip(modelled, pairs)]

    for (vin, code), error, found in zip(pairs, errors, modelled):
        print(f"vin {vin * 1e3:9.3f} mV   code {code:4d}   error {error:+6.2f} LSB   model {found:4d}")
    for name, value in sorted(figures.items()):
        print(f"param_{name} = {value:.9g}")
    print(f"max_error_lsb = {max(abs(errors)):.4f}")
    print(f"max_difference_lsb = {max(abs(difference) for difference in differences)}")
    print(f"block_cpu_s = {block_seconds + converter.seconds:.1f}")
    print(f"cpu_s = {seconds + block_seconds + converter.seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except table.MeasurementError as error:
        sys.exit(f"adc_agree.py: {error}")
