#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# adc_codes.py             codes and code error of a converter run
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from poicyc import codes, table  # noqa: E402

SIGNALS = ["vin", "trk", "valid", *(f"data{bit}" for bit in range(codes.BITS))]


def report(folder, vdd, expected, same_input):
    """Print each conversion, and the worst offset-removed code error or, for
    repeated conversions of one input, the first code's distance from the rest."""
    data = table.read_wrdata(Path(folder) / "conversions.txt", SIGNALS)
    pairs = codes.conversions(data, vdd)
    if len(pairs) != expected:
        raise table.MeasurementError(f"{len(pairs)} conversions, {expected} expected")
    errors = codes.code_errors(pairs) if len(pairs) > 1 else None
    with open(Path(folder) / "codes.txt", "w") as listing:
        for index, (vin, code) in enumerate(pairs):
            line = f"vin {vin * 1e3:9.3f} mV   code {code:4d}   "
            line += f"error {errors[index]:+6.2f} LSB" if errors is not None else f"ideal {codes.ideal_code(vin):7.2f}"
            print(line)
            listing.write(line + "\n")
    print(f"conversions = {len(pairs)}")
    if same_input:
        first = pairs[0][1]
        print(f"first_difference_lsb = {max(abs(first - code) for _, code in pairs[1:])}")
    elif errors is not None:
        print(f"max_error_lsb = {max(abs(errors)):.4f}")
    print(f"cpu_s = {table.analysis_seconds((Path(folder) / 'run.log').read_text()):.1f}")


if __name__ == "__main__":
    counts = {"adc_typical": 6, "first_conversion": 3, "idle_conversion": 2, "demo": 1}
    if len(sys.argv) != 2 or sys.argv[1] not in counts:
        sys.exit(f"usage: adc_codes.py {{{'|'.join(counts)}}}")
    if not {"SIGNOFF_DIR", "SIGNOFF_VDD"} <= set(os.environ):
        sys.exit("adc_codes.py: SIGNOFF_DIR and SIGNOFF_VDD must be set (signoff sets them)")
    try:
        report(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]), counts[sys.argv[1]], sys.argv[1] in ("first_conversion", "idle_conversion"))
    except table.MeasurementError as error:
        sys.exit(f"adc_codes.py: {error}")
