# ------------------------------------------------------------------------------
# trim.py                  stage gains and the trim code search
# ------------------------------------------------------------------------------
# G = 1 + C2/C1 and C1 grows linearly with the code, so 1/(G - 1) = C1/C2 is
# a straight line in the code. A larger code adds C1 and lowers G.

import math

import numpy

from .table import MeasurementError

CODES = 128
NOMINAL_GAIN = 2.0

# C1/C2 step a code near G = 2, from the 0.0247 % gain step of the trim array,
# and the least gain step that the array's 20 % step tolerance allows
RATIO_STEP = 4.94e-4
LEAST_STEP_PCT = 0.8 * 0.0247

# plausible ranges; a figure outside one comes from a clipped, swapped or
# missing residue
RECURRING_RANGE = (1.9, 2.1)
UNITY_RANGE = (0.95, 1.05)
LEAST_SPAN = 0.02


def gain_error_pct(gain):
    return (gain / NOMINAL_GAIN - 1) * 100


def _within(name, value, limits):
    if not math.isfinite(value) or not limits[0] <= value <= limits[1]:
        raise MeasurementError(f"{name} {value:.6g} is outside {limits[0]} to {limits[1]}")
    return value


def _span(name, high, low):
    span = high - low
    if not math.isfinite(span) or abs(span) < LEAST_SPAN:
        raise MeasurementError(f"{name} spans {span:.3g} V, under the {LEAST_SPAN} V a gain needs")
    return span


# ==============================================================================
# Gains from residues
# ==============================================================================

def pair_gain(name, outputs, inputs, limits):
    """Gain from a pair of conversions: output step over input step."""
    return _within(name, _span(f"{name} output", *outputs) / _span(f"{name} input", *inputs), limits)


def recurring_gain(residues):
    """G of r(k+1) = G r(k) + offset, from three residues of one conversion with d = 0."""
    if len(residues) != 3:
        raise MeasurementError(f"the recurring gain needs three residues, not {len(residues)}")
    first, second, third = residues
    return _within("recurring gain", _span("residue", third, second) / _span("residue", second, first),
                   RECURRING_RANGE)


def sampling_gains(holds):
    """{amplitude: gain} of the hold output, from {amplitude: (hold at +amplitude, hold at -amplitude)}."""
    if not holds:
        raise MeasurementError("no hold outputs")
    found = {}
    for amplitude, (plus, minus) in holds.items():
        if amplitude <= 0:
            raise MeasurementError(f"sampling amplitude {amplitude} V is not positive")
        found[amplitude] = pair_gain(f"sampling gain at {amplitude} V", (plus, minus), (amplitude, -amplitude),
                                     UNITY_RANGE)
    return found


def spread_pct(gains):
    """Largest minus least, in % of the mean."""
    values = list(gains.values()) if isinstance(gains, dict) else list(gains)
    if len(values) < 2:
        raise MeasurementError("a spread needs two gains at least")
    return (max(values) - min(values)) / numpy.mean(values) * 100


def dac_step(zero, plus, hold_zero, hold_plus, first_gain):
    """Residue step from d1 = 0 to d1 = +1 on one input, less any difference in the held inputs."""
    step = (zero - plus) - first_gain * (hold_zero - hold_plus)
    if not 0.3 < step < 0.7:
        raise MeasurementError(f"DAC step {step:.4g} V is outside 0.3 to 0.7 V")
    return step


# ==============================================================================
# Code search
# ==============================================================================

def _bracket(measured):
    """(low, high): the highest code above G = 2 and the lowest at or below it, if low < high."""
    above = [code for code, gain in measured.items() if gain > NOMINAL_GAIN]
    below = [code for code, gain in measured.items() if gain <= NOMINAL_GAIN]
    if above and below and max(above) < min(below):
        return max(above), min(below)
    return None


def _nearest(measured):
    return min(measured, key=lambda code: (abs(measured[code] - NOMINAL_GAIN), code))


def predicted_code(measured):
    """Code at which G = 2, from {code: recurring gain}.

    Inside a bracket this is the line in 1/(G - 1) through its two ends,
    otherwise the design's step from the code nearest G = 2. A two-point line
    outside a bracket would take the step across a major carry, which can be
    a fraction of the design's, and overshoot.
    """
    if not measured:
        raise MeasurementError("no codes were measured")
    for code, gain in measured.items():
        _within(f"recurring gain at code {code}", gain, RECURRING_RANGE)
    span = _bracket(measured)
    if span:
        return fitted_code({code: measured[code] for code in span})
    code = _nearest(measured)
    return code + (1 - 1 / (measured[code] - 1)) / RATIO_STEP


def fitted_code(gains):
    """Code at which G = 2, from {code: gain} at two codes or more."""
    if len(gains) < 2:
        raise MeasurementError("a trim fit needs gains at two codes at least")
    codes = numpy.array(sorted(gains), dtype=float)
    inverse = numpy.array([1 / (gains[code] - 1) for code in sorted(gains)])
    slope, intercept = numpy.polyfit(codes, inverse, 1)
    if slope <= 0:
        raise MeasurementError(f"C1/C2 falls with the trim code (slope {slope:.3g}), so the array is miswired")
    return (1 - intercept) / slope


def bracketed(measured):
    """True once two neighbouring codes lie either side of G = 2, or the end code lies beyond it."""
    for code, gain in measured.items():
        if code + 1 in measured and (gain - NOMINAL_GAIN) * (measured[code + 1] - NOMINAL_GAIN) <= 0:
            return True
    if 0 in measured and measured[0] <= NOMINAL_GAIN:
        return True
    return CODES - 1 in measured and measured[CODES - 1] >= NOMINAL_GAIN


def settled(measured):
    """True once the crossing of G = 2 is bracketed by neighbouring codes, or the
    best code lies within half the array's least step of G = 2.

    No neighbour can beat such a code while every step keeps its 20 %
    tolerance; a major carry outside it can leave a neighbour slightly closer.
    """
    if bracketed(measured):
        return True
    return abs(best_code(measured)[1]) < LEAST_STEP_PCT / 2


def next_code(measured):
    """The next code to measure, or None once the search has settled or nothing is left to try."""
    if settled(measured):
        return None
    guess = int(round(predicted_code(measured)))
    span = _bracket(measured)
    if span:
        return min(max(guess, span[0] + 1), span[1] - 1)
    nearest = _nearest(measured)
    direction = 1 if measured[nearest] > NOMINAL_GAIN else -1
    guess = min(max(guess, 0), CODES - 1)
    if (guess - nearest) * direction <= 0:
        guess = nearest + direction
    while guess in measured:
        guess += direction
    return guess if 0 <= guess < CODES else None


def best_code(measured):
    """(code, gain error in %) of the code whose recurring gain is closest to 2; on a tie the lower code."""
    if not measured:
        raise MeasurementError("no codes were measured")
    code = min(measured, key=lambda one: (abs(gain_error_pct(measured[one])), one))
    return code, gain_error_pct(measured[code])
