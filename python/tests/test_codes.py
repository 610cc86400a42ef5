# ------------------------------------------------------------------------------
# test_codes.py            code readout and DC error
# ------------------------------------------------------------------------------

import numpy
import pytest

from poicyc import LSB, codes, table

VDD = 1.2
STEP = 0.1e-9


def waveform(conversions, garble=None):
    """A table like the converter bench writes: trk falls, then valid with the code."""
    time = numpy.arange(0, 1e-6 * (len(conversions) + 1), STEP)
    data = {"time": time, "vin": numpy.zeros_like(time), "trk": numpy.zeros_like(time), "valid": numpy.zeros_like(time)}
    for bit in range(codes.BITS):
        data[f"data{bit}"] = numpy.zeros_like(time)
    for index, (vin, code) in enumerate(conversions):
        start = index * 1e-6
        data["vin"][(time >= start) & (time < start + 1e-6)] = vin
        data["trk"][(time >= start + 50e-9) & (time < start + 150e-9)] = VDD
        valid = (time >= start + 1e-6) & (time < start + 1.05e-6)
        data["valid"][valid] = VDD
        for bit in range(codes.BITS):
            if code >> bit & 1:
                data[f"data{bit}"][(time >= start + 1e-6) & (time < start + 2e-6)] = VDD
    if garble:
        garble(data)
    return data


def test_reads_known_codes():
    wanted = [(-0.25, 256), (0.0, 512), (0.4, 922)]
    assert [code for _, code in codes.conversions(waveform(wanted), VDD)] == [256, 512, 922]


def test_pairs_input_of_its_own_conversion():
    wanted = [(-0.25, 256), (0.3, 819)]
    assert [vin for vin, _ in codes.conversions(waveform(wanted), VDD)] == [-0.25, 0.3]


def test_exact_codes_have_no_error():
    pairs = [(vin, round(codes.ideal_code(vin))) for vin in (-0.4, -0.1, 0.2, 0.45)]
    assert codes.max_error(pairs) <= 0.5


def test_offset_is_removed_but_gain_is_not():
    vins = numpy.linspace(-0.45, 0.45, 6)
    shifted = [(vin, codes.ideal_code(vin) + 7) for vin in vins]
    assert codes.max_error(shifted) == pytest.approx(0, abs=1e-9)
    doubled = [(vin, 512 + 2 * vin / LSB) for vin in vins]
    assert codes.max_error(doubled) == pytest.approx(0.45 / LSB, rel=1e-6)


def test_sign_of_input_matters():
    vins = [-0.3, 0.3]
    swapped = [(vin, codes.ideal_code(-vin)) for vin in vins]
    assert codes.max_error(swapped) == pytest.approx(0.6 / LSB, rel=1e-6)


def test_worst_error_either_order():
    first = [(-0.2, codes.ideal_code(-0.2) + 3), (0.0, codes.ideal_code(0.0)), (0.2, codes.ideal_code(0.2))]
    assert codes.max_error(first) == pytest.approx(2, rel=1e-6)
    assert codes.max_error(first[::-1]) == pytest.approx(2, rel=1e-6)


def test_undecided_bit_fails():
    def half(data):
        data["data3"][:] = VDD / 2
    with pytest.raises(table.MeasurementError, match="logic level"):
        codes.conversions(waveform([(0.0, 512)], half), VDD)


def test_one_conversion_cannot_remove_offset():
    with pytest.raises(table.MeasurementError):
        codes.max_error([(0.0, 512)])


def test_valid_without_sampling_fails():
    def no_track(data):
        data["trk"][:] = 0
    with pytest.raises(table.MeasurementError, match="sampling"):
        codes.conversions(waveform([(0.0, 512)], no_track), VDD)


def comparators(high, low):
    time = numpy.array([0.0, 10e-9, 10.1e-9, 20e-9])
    return time, numpy.array([0, 0, high, high]) * VDD, numpy.array([0, 0, low, low]) * VDD


@pytest.mark.parametrize("high, low, code, wanted", [(1, 1, 641, 1), (0, 1, 640, 0), (0, 0, 639, -1), (1, 0, 513, 1)])
def test_last_decision_from_the_comparators(high, low, code, wanted):
    time, hi, lo = comparators(high, low)
    assert codes.last_decision(time, hi, lo, 15e-9, VDD, code) == wanted


def test_last_decision_against_the_code_parity_fails():
    for high, low, code in [(0, 1, 641), (1, 1, 640), (0, 0, 512)]:
        time, hi, lo = comparators(high, low)
        with pytest.raises(table.MeasurementError, match="does not fit"):
            codes.last_decision(time, hi, lo, 15e-9, VDD, code)


def test_undecided_comparator_fails():
    time, hi, lo = comparators(1, 1)
    with pytest.raises(table.MeasurementError, match="logic level"):
        codes.last_decision(time, hi * 0.5, lo, 15e-9, VDD, 641)
