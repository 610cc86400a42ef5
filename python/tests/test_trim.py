# ------------------------------------------------------------------------------
# test_trim.py             trim fit and code choice
# ------------------------------------------------------------------------------

import pytest

from poicyc import table, trim

C2 = 250.0
STEP = 0.127


def gain(code, fixed=242.0):
    return 1 + C2 / (fixed + STEP * code)


def test_fit_finds_the_code_of_unity_ratio():
    gains = {code: gain(code) for code in (0, 64, 127)}
    assert trim.fitted_code(gains) == pytest.approx((C2 - 242.0) / STEP, abs=1e-6)


def test_fit_follows_a_shifted_array():
    gains = {code: gain(code, fixed=244.0) for code in (0, 64, 127)}
    assert trim.fitted_code(gains) == pytest.approx((C2 - 244.0) / STEP, abs=1e-6)


def test_miswired_array_fails():
    gains = {code: gain(127 - code) for code in (0, 64, 127)}
    with pytest.raises(table.MeasurementError, match="miswired"):
        trim.fitted_code(gains)


def test_error_is_half_the_gain_deviation_in_percent():
    assert trim.gain_error_pct(2.002) == pytest.approx(0.1)
    assert trim.gain_error_pct(1.998) == pytest.approx(-0.1)


def test_worst_error_either_order():
    assert trim.worst_error(2.0001, 1.9996) == pytest.approx(-0.02)
    assert trim.worst_error(1.9996, 2.0001) == pytest.approx(-0.02)
    assert trim.worst_error(2.0004, 1.9999) == pytest.approx(0.02)


def test_best_code_takes_the_smaller_worst_error():
    measured = {62: (2.0006, 2.0004), 63: (2.0001, 1.9998), 64: (1.9996, 1.9994)}
    assert trim.best_code(measured) == (63, pytest.approx(-0.01))


def test_neighbours_stay_in_range():
    assert trim.neighbours(63.4) == [62, 63, 64]
    assert trim.neighbours(-3) == [0, 1]
    assert trim.neighbours(130) == [126, 127]
