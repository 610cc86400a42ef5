#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# merge_fingers.py         one device per parallel group in the extracted OTA
# ------------------------------------------------------------------------------
# Usage: merge_fingers.py EXTRACTED.spice MERGED.spice
#
# Magic writes each drawn finger of the OTA as a transistor of its own, 445
# in all where the schematic has about a hundred multi-finger devices. MOS
# transistors of one model and the same size, junction areas and perimeters
# whose terminals sit on the same nets are one device repeated: they become
# one transistor with m counting them, which PSP evaluates once and the kit
# multiplies, so currents and charges are those of the separate fingers.
# (Adding the widths into one device with ng fingers is not the same: PSP
# then gave the OTA 9 % more unity-gain frequency than the separate
# fingers.) Dummies with all four terminals on one net carry no current and
# no charge, and are left out. Mismatch keeps its size, because the kit
# scales it with m times the area. Every other element (wiring capacitors,
# resistor segments, MIM capacitors) is copied as it is.

import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
GEOMETRY = ("w", "l", "ad", "as", "pd", "ps")
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SI[match.group(2)]


def parse_mos(words):
    """(name, nets, model, {parameter: text}) of a MOS line, or None for another element."""
    positional = [word for word in words if "=" not in word]
    if len(positional) != 6 or positional[5] not in MOS_MODELS:
        return None
    parameters = OrderedDict(word.split("=", 1) for word in words if "=" in word)
    for name in ("w", "l"):
        if name not in parameters:
            raise NetlistError(f"{words[0]} has no {name}")
    if parameters.get("m", "1") != "1":
        raise NetlistError(f"{words[0]} has m={parameters['m']}; only single devices are merged")
    return positional[0], positional[1:5], positional[5], parameters


def merge(lines):
    """The subcircuit's lines with identical parallel transistors merged; returns (lines, before, after)."""
    groups = OrderedDict()
    output = []
    before = 0
    for line in lines:
        words = line.split()
        found = parse_mos(words) if words and words[0][0] in "Xx" else None
        if not found:
            output.append(line)
            continue
        before += 1
        name, (drain, gate, source, bulk), model, parameters = found
        if drain == gate == source == bulk:
            continue
        if source < drain:
            drain, source = source, drain
            for one, other in (("ad", "as"), ("pd", "ps")):
                parameters[one], parameters[other] = parameters.get(other, "0"), parameters.get(one, "0")
        geometry = tuple((item, number(parameters.get(item, "0"))) for item in GEOMETRY)
        key = (model, drain, gate, source, bulk, geometry, parameters.get("ng", "1"))
        if key not in groups:
            groups[key] = {"words": [name, drain, gate, source, bulk, model], "parameters": parameters,
                           "count": 0, "line": len(output)}
            output.append(None)
        groups[key]["count"] += 1
    for group in groups.values():
        parameters = OrderedDict(group["parameters"])
        parameters["m"] = str(group["count"])
        words = group["words"] + [f"{key}={value}" for key, value in parameters.items()]
        output[group["line"]] = " ".join(words)
    return output, before, len(groups)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    source, target = map(Path, sys.argv[1:])
    if not source.is_file():
        sys.exit(f"merge_fingers.py: {source} is missing; run signoff extract first")
    text = source.read_text().replace("\n+", " ")
    lines = text.split("\n")
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise NetlistError(f"{source} must hold exactly one subcircuit")
    body, before, after = merge(lines[starts[0] + 1:ends[0]])
    header = [f"* {lines[starts[0]].split()[1]}: {source}, parallel fingers merged by layout/merge_fingers.py",
              f"* (generated; {before} transistors in, {after} out, dummies with one net on all terminals left out)"]
    target.write_text("\n".join(header + lines[:starts[0] + 1] + body + lines[ends[0]:]) + "\n")
    print(f"wrote {target}: {before} transistors merged into {after}")


if __name__ == "__main__":
    try:
        main()
    except NetlistError as error:
        sys.exit(f"merge_fingers.py: {error}")
