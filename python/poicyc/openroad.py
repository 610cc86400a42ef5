# ------------------------------------------------------------------------------
# openroad.py              OpenROAD and OpenSTA report readers
# ------------------------------------------------------------------------------

import math
import re

from poicyc.table import MeasurementError


def _number(word, what):
    try:
        value = float(word)
    except ValueError:
        raise MeasurementError(f"{what}: '{word}' is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{what} is {word}; no path was timed")
    return value


def worst_slack(text, side):
    """Worst slack in ns from report_worst_slack, side 'max' (setup) or 'min' (hold)."""
    if side not in ("max", "min"):
        raise ValueError(f"side must be max or min, not {side}")
    found = re.findall(rf"(?m)^worst slack {side}\s+(\S+)\s*$", text)
    if not found:
        raise MeasurementError(f"no 'worst slack {side}' line")
    return _number(found[-1], f"worst slack {side}")


def total_power(text):
    """Total power in W from report_power; its parts must add up to the total."""
    if "(Watts)" not in text:
        raise MeasurementError("no power table in Watts")
    found = re.findall(r"(?m)^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text)
    if not found:
        raise MeasurementError("no 'Total' row in the power table")
    internal, switching, leakage, total = (_number(word, "power") for word in found[-1])
    if total <= 0 or min(internal, switching, leakage) < 0:
        raise MeasurementError(f"total power {total} W with parts {internal}, {switching}, {leakage}")
    if abs(internal + switching + leakage - total) > 1e-3 * total:
        raise MeasurementError(f"power parts add up to {internal + switching + leakage} W, not {total} W")
    return total


def antenna_violations(text):
    """Nets that break the antenna rule, from check_antennas' last ANT-0002 line."""
    found = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", text)
    if not found:
        raise MeasurementError("no check_antennas result (ANT-0002)")
    return int(found[-1])


def route_violations(log, report):
    """DRC violations left by the detailed router: its last count, which its report must list."""
    found = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", log)
    if not found:
        raise MeasurementError("no detailed-route violation count (DRT-0199)")
    count = int(found[-1])
    listed = len(re.findall(r"(?m)^\s*violation type:", report))
    if listed != count:
        raise MeasurementError(f"the router counts {count} violations and its report lists {listed}")
    return count
