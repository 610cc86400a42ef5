# ------------------------------------------------------------------------------
# test_linearity.py        code density, sine figures and trim search
# ------------------------------------------------------------------------------

import math

import numpy
import pytest

from poicyc import LSB, MID_CODE, VREF, linearity, table

HITS = 32
MARGIN = 2.0


def ideal_transitions():
    """Lower edge of every code from 2 to 1023, in LSB from mid scale, at index code."""
    edges = numpy.full(1024, numpy.nan)
    edges[2:] = numpy.arange(2, 1024) - MID_CODE - 0.5
    return edges


def ramp(edges, hits=HITS, margin=MARGIN):
    """Codes of a ramp from -(512 + margin) to 512 + margin LSB, hits points an LSB, none on an edge."""
    points = int(round((2 * MID_CODE + 2 * margin) * hits))
    inputs = -(MID_CODE + margin) + (numpy.arange(points) + 0.5) / hits
    return 1 + numpy.searchsorted(edges[2:], inputs, side="right")


def resized(changes):
    """Ideal transitions with each code in changes widened by its value in LSB, half on either side."""
    edges = ideal_transitions()
    for code, change in changes.items():
        edges[code] -= change / 2
        edges[code + 1] += change / 2
    return edges


def sine(amplitude, cycles, points, noise=0.0, third=0.0, seed=1):
    phase = 2 * numpy.pi * cycles * numpy.arange(points) / points + 0.3
    values = amplitude * numpy.sin(phase) + third * numpy.sin(3 * phase)
    if noise:
        values += numpy.random.default_rng(seed).normal(0, noise, points)
    return numpy.round(MID_CODE + values).astype(int)


def quantised_sndr(amplitude):
    return 6.02 * 10 + 1.76 + 20 * math.log10(amplitude / MID_CODE)


# ==============================================================================
# Code density
# ==============================================================================

def test_ideal_ramp_has_no_dnl():
    found = linearity.code_density(ramp(ideal_transitions()))
    assert numpy.all(numpy.isnan(found.dnl[[0, 1, 1023]]))
    assert numpy.nanmax(numpy.abs(found.dnl)) == pytest.approx(0, abs=1e-12)
    assert found.worst_inl == pytest.approx(0, abs=1e-9)
    assert found.dnl.size == found.inl.size == 1024


def test_random_ramp_stays_within_its_statistics():
    inputs = numpy.random.default_rng(3).uniform(-(MID_CODE + MARGIN), MID_CODE + MARGIN, 1028 * 64)
    codes = 1 + numpy.searchsorted(ideal_transitions()[2:], inputs, side="right")
    found = linearity.code_density(codes)
    assert found.worst_dnl < 5 / math.sqrt(64)
    assert numpy.nansum(found.dnl) == pytest.approx(0, abs=1e-9)
    assert found.inl[1022] == pytest.approx(0, abs=1e-9)


def test_wide_code_takes_half_of_each_neighbour():
    found = linearity.code_density(ramp(resized({700: 1.0})))
    assert found.dnl[699:702] == pytest.approx([-0.5, 1.0, -0.5], abs=1e-12)
    assert found.inl[698:702] == pytest.approx([0, -0.5, 0.5, 0], abs=1e-12)
    assert (found.worst_dnl, found.worst_inl) == (pytest.approx(1.0), pytest.approx(0.5))


def test_missing_code_gives_minus_one_and_its_neighbour_twice_the_width():
    edges = ideal_transitions()
    edges[601] = edges[602]
    found = linearity.code_density(ramp(edges))
    assert found.dnl[600:603] == pytest.approx([1.0, -1.0, 0.0], abs=1e-12)
    assert found.worst_dnl == pytest.approx(1.0)


def test_inl_is_end_point_and_follows_the_transitions():
    edges = ideal_transitions()
    place = (numpy.arange(1024) - 512.5) / 510.5
    edges[2:] += 1.5 * (1 - place[2:] ** 2)
    found = linearity.code_density(ramp(edges))
    assert found.inl[2:1022] == pytest.approx(1.5 * (1 - place[3:1023] ** 2), abs=1.5 / HITS)
    assert found.worst_inl == pytest.approx(1.5, abs=1.5 / HITS)


def test_worst_dnl_either_order():
    for changes in ({300: -0.5, 800: 0.375}, {300: 0.375, 800: -0.5}, {300: 0.5, 800: -0.375}):
        found = linearity.code_density(ramp(resized(changes)))
        for code, change in changes.items():
            assert found.dnl[code - 1:code + 2] == pytest.approx([-change / 2, change, -change / 2])
        assert found.worst_dnl == pytest.approx(0.5)


def test_worst_inl_either_order():
    for low, high in ((0.25, -0.625), (0.625, -0.25), (-0.625, 0.25)):
        edges = ideal_transitions()
        edges[301] += low
        edges[801] += high
        found = linearity.code_density(ramp(edges))
        assert found.inl[[299, 300, 301, 799, 800, 801]] == pytest.approx([0, low, 0, 0, high, 0], abs=1e-12)
        assert found.worst_inl == pytest.approx(0.625)


def test_integral_floats_read_as_codes():
    codes = ramp(ideal_transitions())
    assert linearity.code_density(codes.astype(float)).worst_dnl == pytest.approx(0, abs=1e-12)


def test_short_or_partial_ramp_fails():
    with pytest.raises(table.MeasurementError, match="on average"):
        linearity.code_density(ramp(ideal_transitions(), hits=8))
    codes = ramp(ideal_transitions())
    with pytest.raises(table.MeasurementError, match="end code 1023"):
        linearity.code_density(codes[codes < 1023])
    with pytest.raises(table.MeasurementError, match="end code 1 "):
        linearity.code_density(codes[codes > 1])


def test_garbled_codes_fail():
    codes = ramp(ideal_transitions())
    for bad in ([], [[512, 513]], ["512"], [512.5] * 100, [numpy.nan], [True, False], None):
        with pytest.raises(table.MeasurementError):
            linearity.code_density(bad)
    for outside in (0, 1024, -3):
        with pytest.raises(table.MeasurementError, match="outside"):
            linearity.code_density(numpy.append(codes, outside))


# ==============================================================================
# Sine record
# ==============================================================================

def test_quantised_sine_gives_the_ideal_sndr():
    for amplitude, cycles, points in ((500, 257, 4096), (250, 509, 8192)):
        found = linearity.sine_figures(sine(amplitude, cycles, points), cycles)
        assert found.sndr_db == pytest.approx(quantised_sndr(amplitude), abs=0.2)
        assert found.enob == pytest.approx((found.sndr_db - 1.76) / 6.02)
        assert found.signal_dbfs == pytest.approx(20 * math.log10(amplitude / MID_CODE), abs=0.01)


def test_noise_and_distortion_count_against_the_signal():
    expected = 10 * math.log10((400 ** 2 / 2) / (3.0 ** 2 + 1 / 12))
    assert linearity.sine_figures(sine(400, 509, 8192, noise=3.0), 509).sndr_db == pytest.approx(expected, abs=0.2)
    expected = 10 * math.log10((400 ** 2 / 2) / (20 ** 2 / 2 + 1 / 12))
    assert linearity.sine_figures(sine(400, 257, 4096, third=20), 257).sndr_db == pytest.approx(expected, abs=0.1)


def test_record_checks():
    with pytest.raises(table.MeasurementError, match="4096"):
        linearity.sine_figures(sine(400, 127, 4095), 127)
    with pytest.raises(table.MeasurementError, match="prime"):
        linearity.sine_figures(sine(400, 255, 4096), 255)
    with pytest.raises(table.MeasurementError, match="coprime"):
        linearity.sine_figures(sine(400, 41, 4100), 41)
    with pytest.raises(table.MeasurementError, match="largest bin"):
        linearity.sine_figures(sine(400, 257, 4096), 251)
    for cycles in (2048, 1, 257.0):
        with pytest.raises(table.MeasurementError, match="cycle count"):
            linearity.sine_figures(sine(400, 257, 4096), cycles)


def test_clipped_sine_fails():
    with pytest.raises(table.MeasurementError, match="clipped"):
        linearity.sine_figures(numpy.clip(sine(520, 257, 4096), 1, 1023), 257)
    codes = sine(400, 257, 4096)
    codes[100] = 1
    with pytest.raises(table.MeasurementError, match="clipped"):
        linearity.sine_figures(codes, 257)


def test_garbled_sine_fails():
    codes = sine(400, 257, 4096).astype(float)
    for index, value in ((7, numpy.nan), (7, 512.5), (7, 1024), (7, 0)):
        bad = codes.copy()
        bad[index] = value
        with pytest.raises(table.MeasurementError):
            linearity.sine_figures(bad, 257)
    with pytest.raises(table.MeasurementError):
        linearity.sine_figures(codes.reshape(64, 64), 257)


def test_coherent_cycles():
    assert linearity.coherent_cycles(4096, 256) == 257
    assert linearity.coherent_cycles(4096, 100) == 101
    assert linearity.coherent_cycles(4096, 99) == 97
    assert linearity.coherent_cycles(4096, 102) == 101
    assert linearity.coherent_cycles(4100, 41) == 43
    assert linearity.coherent_cycles(4100, 5) == 3
    for points, wanted in ((4096, 0), (4096, 2048), (4096, -5), (4096, math.nan), (4096.0, 100)):
        with pytest.raises(table.MeasurementError):
            linearity.coherent_cycles(points, wanted)


# ==============================================================================
# Trim search
# ==============================================================================

def difference(crossing, step=0.00025):
    """Mean code difference of a trim curve with G = 2 at crossing and step a code."""
    return lambda code: 256 * step * (crossing - code)


def test_search_finds_the_code_nearest_the_crossing():
    code, measured = linearity.trim_search(difference(37.4))
    assert code == 37
    assert [one for one, _ in measured] == [64, 32, 48, 40, 36, 38, 37]
    assert dict(measured)[37] == pytest.approx(0.0256)
    assert linearity.trim_search(difference(37.6))[0] == 38


def test_swapped_sign_of_the_difference_runs_to_the_end():
    assert linearity.trim_search(lambda code: -difference(37.4)(code))[0] == 127


def test_search_at_the_ends_and_on_a_tie():
    assert linearity.trim_search(difference(140.0))[0] == 127
    assert linearity.trim_search(difference(126.7))[0] == 127
    code, measured = linearity.trim_search(difference(-3.0))
    assert code == 0
    assert {0, 1} <= dict(measured).keys()
    assert linearity.trim_search(lambda code: 0.5 if code <= 37 else -0.5)[0] == 37
    assert linearity.trim_search(difference(5.4), bits=4)[0] == 5


def test_unusable_difference_fails():
    for value in (math.nan, math.inf, None, "x"):
        with pytest.raises(table.MeasurementError, match="trim code 64"):
            linearity.trim_search(lambda code: value)
    with pytest.raises(table.MeasurementError, match="bits"):
        linearity.trim_search(difference(37.4), bits=0)


# ==============================================================================
# Extended code
# ==============================================================================

def ideal_conversion(vin):
    """(code, r8, d9) of nine 1.5-bit cycles with thresholds at +-Vref/4."""
    residue = vin
    code = MID_CODE
    for cycle in range(1, 10):
        held = residue
        decision = 1 if residue > VREF / 4 else -1 if residue < -VREF / 4 else 0
        code += decision * 2 ** (9 - cycle)
        residue = 2 * residue - decision * VREF
    return code, held, decision


def test_extended_code_gives_the_input_in_lsb():
    inputs = [-0.4997, -0.2501, -0.0003, 0.0, 0.3 * LSB, 0.1234, 0.25, 0.4999]
    inputs += list(numpy.random.default_rng(5).uniform(-0.5, 0.5, 200))
    for vin in inputs:
        code, held, decision = ideal_conversion(vin)
        extended = linearity.extended_code(code, held, decision)
        assert extended == pytest.approx(MID_CODE + vin / LSB, abs=1e-9)
        assert abs(extended - code) <= (0.5 if 1 < code < 1023 else 1.0) + 1e-9


def test_extended_code_catches_a_wrong_residue_or_decision():
    code, held, decision = ideal_conversion(0.1234)
    assert decision == 0
    with pytest.raises(table.MeasurementError, match="over one LSB"):
        linearity.extended_code(code, held, 1 if held < 0 else -1)
    with pytest.raises(table.MeasurementError, match="over one LSB"):
        linearity.extended_code(code, -0.8, 1)
    with pytest.raises(table.MeasurementError, match="over one LSB"):
        linearity.extended_code(*ideal_conversion(0.5 + 2 * LSB))
    for bad in ((0, 0.0, 0), (1024, 0.0, 0), (512.0, 0.0, 0), (True, 0.0, 0)):
        with pytest.raises(table.MeasurementError, match="code"):
            linearity.extended_code(*bad)
    for bad in ((512, 0.0, 2), (512, 0.0, None), (512, math.nan, 0), (512, "0.1", 0)):
        with pytest.raises(table.MeasurementError):
            linearity.extended_code(*bad)
