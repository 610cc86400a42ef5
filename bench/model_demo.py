#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_demo.py            sine conversion on the converter model
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from poicyc import linearity, model, table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PARAMETERS = ROOT / "model" / "poicyc_tt.params"
FOLDER = ROOT / "build" / "model_demo"
POINTS = 4096
AMPLITUDE = 0.485


def read_parameters(path):
    found = {}
    for number, line in enumerate(path.read_text().split("\n"), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2:
            raise table.MeasurementError(f"{path} line {number} is not 'name value'")
        found[words[0]] = float(words[1])
    return found


def main():
    if not PARAMETERS.is_file():
        raise table.MeasurementError(f"{PARAMETERS} is missing; make model-params writes it")
    FOLDER.mkdir(parents=True, exist_ok=True)
    parameters = read_parameters(PARAMETERS)
    trim = int(parameters.pop("trim_code"))
    converter = model.Converter(model.build(FOLDER), FOLDER, parameters, "demo")
    cycles = linearity.coherent_cycles(POINTS, 127)
    levels = AMPLITUDE * numpy.sin(2 * numpy.pi * cycles * numpy.arange(POINTS) / POINTS)
    codes = converter.convert([(level, trim, 0, 1, 0) for level in levels])
    figures = linearity.sine_figures(codes, cycles)
    print(f"trim code {trim}, {POINTS} conversions of a {AMPLITUDE * 2:.2f} Vpp sine, {cycles} cycles")
    print("first codes: " + " ".join(str(code) for code in codes[:12]))
    print(f"sndr_db = {figures.sndr_db:.2f}")
    print(f"enob = {figures.enob:.2f}")
    print(f"cpu_s = {converter.seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except table.MeasurementError as error:
        sys.exit(f"model_demo.py: {error}")
