# ------------------------------------------------------------------------------
# trim.py                  interstage gain trim search
# ------------------------------------------------------------------------------
# G = 1 + C2/C1 and C1 grows linearly with the code, so 1/(G - 1) = C1/C2 is
# a straight line in the code. A two-point line in G itself misses the
# curvature by about one step, hence the fit in 1/(G - 1).

import numpy

from .table import MeasurementError

CODES = 128
NOMINAL_GAIN = 2.0


def gain_error_pct(gain):
    return (gain / NOMINAL_GAIN - 1) * 100


def fitted_code(gains):
    """Code at which G = 2, from {code: gain} at three or more codes."""
    if len(gains) < 2:
        raise MeasurementError("a trim fit needs gains at two codes at least")
    codes = numpy.array(sorted(gains), dtype=float)
    inverse = numpy.array([1 / (gains[code] - 1) for code in sorted(gains)])
    slope, intercept = numpy.polyfit(codes, inverse, 1)
    if slope <= 0:
        raise MeasurementError(f"C1/C2 falls with the trim code (slope {slope:.3g}), so the array is miswired")
    return (1 - intercept) / slope


def neighbours(code):
    """The rounded code and one either side, inside the range."""
    middle = min(max(int(round(code)), 0), CODES - 1)
    return sorted({min(max(middle + step, 0), CODES - 1) for step in (-1, 0, 1)})


def worst_error(first, recurring):
    """The signed gain error in % of larger size, of the first and recurring cycles."""
    errors = [gain_error_pct(first), gain_error_pct(recurring)]
    return max(errors, key=abs)


def best_code(measured):
    """(code, signed worst error in %) of the code whose worse cycle is closest to G = 2.

    measured holds {code: (first-cycle gain, recurring-cycle gain)}.
    """
    if not measured:
        raise MeasurementError("no codes were measured")
    code = min(measured, key=lambda one: (abs(worst_error(*measured[one])), one))
    return code, worst_error(*measured[code])
