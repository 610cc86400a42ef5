# ------------------------------------------------------------------------------
# linearity.py             code density, sine figures and trim search
# ------------------------------------------------------------------------------

import math
from typing import NamedTuple

import numpy

from . import FULL_SCALE_CODES, MID_CODE, VREF
from .table import MeasurementError

END_CODES = (1, FULL_SCALE_CODES)
LEAST_SINE_POINTS = 4096


class Density(NamedTuple):
    dnl: numpy.ndarray
    inl: numpy.ndarray
    worst_dnl: float
    worst_inl: float


class Sine(NamedTuple):
    sndr_db: float
    enob: float
    signal_dbfs: float


def _codes(codes):
    """A record of output codes as integers; anything else is an error."""
    try:
        array = numpy.asarray(codes)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"unreadable codes: {error}") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError(f"codes must be one non-empty row, not of shape {array.shape}")
    if array.dtype.kind == "f":
        if not numpy.all(numpy.isfinite(array)) or numpy.any(array != numpy.round(array)):
            raise MeasurementError("codes include non-integer or non-finite values")
        array = array.astype(numpy.int64)
    elif array.dtype.kind not in "iu":
        raise MeasurementError(f"codes must be integers, not {array.dtype}")
    outside = array[(array < END_CODES[0]) | (array > END_CODES[1])]
    if outside.size:
        raise MeasurementError(f"code {outside[0]} lies outside {END_CODES[0]} to {END_CODES[1]}")
    return array.astype(numpy.int64)


# ==============================================================================
# Code density
# ==============================================================================

def code_density(codes, least_hits=16):
    """DNL and end-point INL in LSB, indexed by code, from the codes of an input
    ramp that runs beyond full scale at both ends.

    The end codes have no width and stay NaN. The INL of a code is the running
    sum of DNL up to it, which is the error of its upper transition against the
    line through the first and last transitions.
    """
    array = _codes(codes)
    hits = numpy.bincount(array, minlength=FULL_SCALE_CODES + 1)
    inner = slice(END_CODES[0] + 1, END_CODES[1])
    mean = hits[inner].mean()
    if mean < least_hits:
        raise MeasurementError(f"{mean:.3g} hits a code on average, under the {least_hits} a DNL needs")
    for end in END_CODES:
        if hits[end] < least_hits:
            raise MeasurementError(f"end code {end} has {hits[end]} hits, so the ramp stops short of full scale")

    dnl = numpy.full(hits.size, numpy.nan)
    inl = numpy.full(hits.size, numpy.nan)
    dnl[inner] = hits[inner] / mean - 1
    inl[inner] = numpy.cumsum(dnl[inner])
    return Density(dnl, inl, float(numpy.nanmax(numpy.abs(dnl))), float(numpy.nanmax(numpy.abs(inl))))


# ==============================================================================
# Sine record
# ==============================================================================

def _primes(limit):
    """Primes below limit, limit 3 or more."""
    sieve = numpy.ones(limit, dtype=bool)
    sieve[:2] = False
    for number in range(2, math.isqrt(limit - 1) + 1):
        if sieve[number]:
            sieve[number * number::number] = False
    return numpy.nonzero(sieve)[0]


def _is_prime(number):
    return number > 1 and all(number % factor for factor in range(2, math.isqrt(number) + 1))


def coherent_cycles(points, wanted):
    """The prime cycle count nearest wanted that is coprime with points; on a tie the lower one."""
    if not isinstance(points, (int, numpy.integer)) or points < 8 or not 0 < wanted < points / 2:
        raise MeasurementError(f"no coherent cycle count near {wanted} in a record of {points} points")
    found = [int(prime) for prime in _primes(math.ceil(points / 2)) if math.gcd(int(prime), points) == 1]
    if not found:
        raise MeasurementError(f"no prime cycle count is coprime with {points} points")
    return min(found, key=lambda cycles: (abs(cycles - wanted), cycles))


def sine_figures(codes, cycles):
    """SNDR, ENOB and signal level of a coherent sine record, from its spectrum
    without a window. Every bin but DC and the signal counts as noise and distortion.
    """
    array = _codes(codes)
    points = array.size
    if points < LEAST_SINE_POINTS:
        raise MeasurementError(f"{points} points, a sine record needs {LEAST_SINE_POINTS} at least")
    if not isinstance(cycles, (int, numpy.integer)) or not 1 < cycles < points / 2:
        raise MeasurementError(f"cycle count {cycles!r} is not an integer between 1 and {points // 2}")
    if not _is_prime(int(cycles)) or math.gcd(int(cycles), points) != 1:
        raise MeasurementError(f"{cycles} cycles in {points} points is not a prime coprime with the record")
    clipped = numpy.isin(array, END_CODES)
    if numpy.any(clipped):
        raise MeasurementError(f"{numpy.count_nonzero(clipped)} codes at {END_CODES[0]} or {END_CODES[1]}, "
                               "so the sine is clipped")

    # one-sided power
    spectrum = numpy.fft.rfft(array - array.mean())
    power = numpy.abs(spectrum) ** 2
    power[1:] *= 2
    if points % 2 == 0:
        power[-1] /= 2

    signal = power[cycles]
    noise = power[1:].sum() - signal
    if numpy.argmax(power[1:]) + 1 != cycles:
        raise MeasurementError(f"the largest bin is {numpy.argmax(power[1:]) + 1}, not the signal at {cycles}")
    if noise <= 0:
        raise MeasurementError("the record has no noise, so it was not quantised")
    sndr = 10 * math.log10(signal / noise)
    amplitude = 2 * abs(spectrum[cycles]) / points
    return Sine(sndr, (sndr - 1.76) / 6.02, 20 * math.log10(amplitude / MID_CODE))


# ==============================================================================
# Trim search
# ==============================================================================

def trim_search(measure, bits=7):
    """(code, [(code, difference)]) of the forced-decision search.

    measure(code) gives the mean code difference with cycle 1 forced to 0 and
    to +1, positive while the recurring gain is above 2. A larger code lowers
    the gain, so a trial bit is kept while the difference stays positive. The
    code found is then weighed against the next one up.
    """
    if not isinstance(bits, int) or bits < 1:
        raise MeasurementError(f"trim width {bits!r} is not a positive number of bits")
    top = (1 << bits) - 1
    measured = {}

    def difference(code):
        if code not in measured:
            try:
                value = float(measure(code))
            except (TypeError, ValueError) as error:
                raise MeasurementError(f"unreadable code difference at trim code {code}: {error}") from None
            if not math.isfinite(value):
                raise MeasurementError(f"code difference {value} at trim code {code}")
            measured[code] = value
        return measured[code]

    # bisection, MSB first
    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        if difference(trial) > 0:
            code = trial

    # nearer of the pair
    if code < top and abs(difference(code + 1)) < abs(difference(code)):
        code += 1
    return code, list(measured.items())


def extended_code(code, last_residue, last_decision, vref=VREF):
    """Code plus the residue after the last decision, as a fraction of an LSB.

    Transistor runs are noiseless, so a code difference alone is an integer and
    the residue supplies the rest of the conversion.
    """
    if isinstance(code, bool) or not isinstance(code, (int, numpy.integer)) or not END_CODES[0] <= code <= END_CODES[1]:
        raise MeasurementError(f"code {code!r} is not an integer from {END_CODES[0]} to {END_CODES[1]}")
    if isinstance(last_decision, bool) or last_decision not in (-1, 0, 1):
        raise MeasurementError(f"last decision {last_decision!r} is not -1, 0 or +1")
    try:
        usable = math.isfinite(last_residue) and vref > 0
    except TypeError:
        usable = False
    if not usable:
        raise MeasurementError(f"last residue {last_residue!r} V or reference {vref!r} V is unusable")
    last_decision = int(last_decision)

    # v = Vref sum(d_i 2^-i) + r_9 2^-9 and D - 512 = 512 v / Vref - r_9 / Vref,
    # so v / LSB + 512 = D + r_9 / Vref
    rest = 2 * last_residue - last_decision * vref
    if abs(rest) > vref:
        raise MeasurementError(f"residue {last_residue:.4g} V with decision {last_decision:+d} leaves {rest:.4g} V, "
                               "over one LSB, so the residue or its decision is wrong or the input is over range")
    return int(code) + rest / vref
