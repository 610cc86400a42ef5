# ------------------------------------------------------------------------------
# codes.py                 output codes and DC conversion error
# ------------------------------------------------------------------------------

import numpy

from . import LSB, MID_CODE
from .table import MeasurementError

BITS = 10
UNDECIDED = (0.3, 0.7)


def rising_edges(time, signal, threshold):
    """Times at which signal crosses threshold upwards, interpolated."""
    above = signal > threshold
    index = numpy.nonzero(~above[:-1] & above[1:])[0]
    share = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def falling_edges(time, signal, threshold):
    return rising_edges(time, -signal, -threshold)


def logic_level(time, signal, at, vdd):
    """0 or 1 of a logic node at a time; a level between 30 % and 70 % of vdd is an error."""
    value = numpy.interp(at, time, signal) / vdd
    if UNDECIDED[0] < value < UNDECIDED[1]:
        raise MeasurementError(f"logic level {value:.2f} vdd at {at * 1e9:.1f} ns")
    return int(value >= 0.5)


def conversions(table, vdd, hold=10e-9, sampled_before=0.5e-6):
    """(input volts, code) of every valid pulse.

    Bits are read hold after valid rises. The input is the differential voltage at
    the last fall of trk at least sampled_before ahead of valid.
    """
    time = table["time"]
    found = []
    samples = falling_edges(time, table["trk"], vdd / 2)
    for edge in rising_edges(time, table["valid"], vdd / 2):
        earlier = samples[samples < edge - sampled_before]
        if not len(earlier) or edge + hold > time[-1]:
            raise MeasurementError(f"valid at {edge * 1e9:.1f} ns has no sampling instant or no time to read the bits")
        code = sum(logic_level(time, table[f"data{bit}"], edge + hold, vdd) << bit for bit in range(BITS))
        found.append((float(numpy.interp(earlier[-1], time, table["vin"])), code))
    return found


def last_decision(time, high, low, at, vdd, code):
    """Last decision (-1, 0 or +1) of a conversion from its comparator outputs
    at a time, hi taking precedence as in the sequencer.

    Every earlier decision has an even weight in the code, so the decision
    must have the parity of the code less mid-scale.
    """
    decision = 1 if logic_level(time, high, at, vdd) else 0 if logic_level(time, low, at, vdd) else -1
    if (code - MID_CODE - decision) % 2:
        raise MeasurementError(f"code {code} does not fit the last decision {decision:+d} read at {at * 1e9:.1f} ns")
    return decision


def ideal_code(vin):
    return MID_CODE + vin / LSB


def code_errors(pairs):
    """Code errors in LSB against the ideal mid-tread transfer, the mean (offset) removed."""
    if len(pairs) < 2:
        raise MeasurementError(f"{len(pairs)} conversions, at least 2 are needed to remove the offset")
    error = numpy.array([code - ideal_code(vin) for vin, code in pairs])
    return error - error.mean()


def max_error(pairs):
    return float(numpy.max(numpy.abs(code_errors(pairs))))
