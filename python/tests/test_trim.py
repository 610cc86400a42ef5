# ------------------------------------------------------------------------------
# test_trim.py             stage gains, trim fit and code search
# ------------------------------------------------------------------------------

import pytest

from poicyc import table, trim

C2 = 250.0
STEP = 0.1235


def gain(code, fixed=242.0):
    return 1 + C2 / (fixed + STEP * code)


def gains(codes, fixed=242.0):
    return {code: gain(code, fixed) for code in codes}


def crossing(fixed=242.0):
    return (C2 - fixed) / STEP


# ==============================================================================
# Gains from residues
# ==============================================================================

def test_recurring_gain_from_three_residues_with_offset():
    residues = [-0.1]
    for _ in range(2):
        residues.append(2.001 * residues[-1] + 0.003)
    assert trim.recurring_gain(residues) == pytest.approx(2.001, abs=1e-9)


def test_recurring_gain_catches_swapped_or_halved_residues():
    with pytest.raises(table.MeasurementError, match="outside"):
        trim.recurring_gain([-0.4, -0.2, -0.1])
    with pytest.raises(table.MeasurementError, match="outside"):
        trim.recurring_gain([-0.1, -0.2, -0.6])


def test_recurring_gain_needs_three_distinct_residues():
    with pytest.raises(table.MeasurementError, match="three"):
        trim.recurring_gain([-0.1, -0.2])
    with pytest.raises(table.MeasurementError, match="spans"):
        trim.recurring_gain([-0.1, -0.1, -0.1])
    with pytest.raises(table.MeasurementError, match="spans"):
        trim.recurring_gain([-0.1, float("nan"), -0.4])


def test_pair_gain_is_output_step_over_input_step():
    assert trim.pair_gain("amplify", (0.2004, -0.1996), (0.1, -0.1), (1.9, 2.1)) == pytest.approx(2.0)
    assert trim.pair_gain("amplify", (-0.1996, 0.2004), (-0.1, 0.1), (1.9, 2.1)) == pytest.approx(2.0)
    with pytest.raises(table.MeasurementError, match="outside"):
        trim.pair_gain("amplify", (-0.1996, 0.2004), (0.1, -0.1), (1.9, 2.1))
    with pytest.raises(table.MeasurementError, match="spans"):
        trim.pair_gain("amplify", (0.2, -0.2), (0.1, 0.1), (1.9, 2.1))


def test_sampling_gains_and_spread():
    holds = {0.1: (0.1002 + 0.003, -0.1002 + 0.003), 0.45: (0.4491, -0.4491)}
    found = trim.sampling_gains(holds)
    assert found[0.1] == pytest.approx(1.002)
    assert found[0.45] == pytest.approx(0.998)
    assert trim.spread_pct(found) == pytest.approx(0.4, rel=1e-3)
    assert trim.spread_pct({0.45: 0.998, 0.1: 1.002}) == pytest.approx(0.4, rel=1e-3)


def test_sampling_gain_catches_a_factor_of_two_and_a_sign():
    with pytest.raises(table.MeasurementError, match="outside"):
        trim.sampling_gains({0.25: (0.5, -0.5)})
    with pytest.raises(table.MeasurementError, match="outside"):
        trim.sampling_gains({0.25: (-0.25, 0.25)})
    with pytest.raises(table.MeasurementError):
        trim.sampling_gains({})
    with pytest.raises(table.MeasurementError, match="two"):
        trim.spread_pct({0.1: 1.0})


def test_dac_step_corrects_for_the_held_inputs():
    assert trim.dac_step(0.2, -0.3, 0.1, 0.1, 2.0) == pytest.approx(0.5)
    assert trim.dac_step(0.2, -0.3, 0.1, 0.1001, 2.0) == pytest.approx(0.5002)
    with pytest.raises(table.MeasurementError, match="DAC step"):
        trim.dac_step(-0.3, 0.2, 0.1, 0.1, 2.0)


def test_error_is_half_the_gain_deviation_in_percent():
    assert trim.gain_error_pct(2.002) == pytest.approx(0.1)
    assert trim.gain_error_pct(1.998) == pytest.approx(-0.1)


# ==============================================================================
# Code search
# ==============================================================================

def test_fit_finds_the_code_of_unity_ratio():
    assert trim.fitted_code(gains((0, 64, 127))) == pytest.approx(crossing(), abs=1e-6)
    assert trim.fitted_code(gains((0, 64, 127), 244.0)) == pytest.approx(crossing(244.0), abs=1e-6)


def test_miswired_array_fails():
    with pytest.raises(table.MeasurementError, match="miswired"):
        trim.fitted_code({code: gain(127 - code) for code in (0, 64, 127)})


def test_one_code_predicts_with_the_design_step():
    assert trim.predicted_code(gains((64,), 242.9)) == pytest.approx(crossing(242.9), abs=1.0)
    assert trim.predicted_code(gains((64,), 241.2)) == pytest.approx(crossing(241.2), abs=1.0)


def test_two_codes_predict_exactly():
    assert trim.predicted_code(gains((64, 58), 242.9)) == pytest.approx(crossing(242.9), abs=1e-6)


def test_search_brackets_the_crossing_in_three_codes():
    for fixed in (241.0, 241.9, 242.0, 242.6, 243.4):
        measured = gains((64,), fixed)
        while (code := trim.next_code(measured)) is not None:
            measured[code] = gain(code, fixed)
            assert len(measured) <= 4
        best, error = trim.best_code(measured)
        assert best == round(crossing(fixed))
        assert abs(error) < 0.0125 + 1e-9


def test_search_stops_at_the_ends_of_the_range():
    measured = {127: gain(127, 230.0), 126: gain(126, 230.0)}
    assert trim.next_code(measured) is None
    measured = {0: gain(0, 251.0)}
    assert trim.next_code(measured) is None


def test_best_code_either_order():
    assert trim.best_code({62: 2.0006, 63: 1.9998, 64: 1.9994}) == (63, pytest.approx(-0.01))
    assert trim.best_code({64: 1.9994, 63: 1.9998, 62: 2.0006}) == (63, pytest.approx(-0.01))
    assert trim.best_code({63: 2.25, 64: 1.75}) == (63, 12.5)
    assert trim.best_code({64: 1.75, 63: 2.25}) == (63, 12.5)


def test_no_codes_fail():
    with pytest.raises(table.MeasurementError):
        trim.best_code({})
    with pytest.raises(table.MeasurementError):
        trim.next_code({})
    with pytest.raises(table.MeasurementError, match="outside"):
        trim.next_code({64: 4.0})


def test_search_ends_early_within_half_the_least_step():
    assert trim.next_code({75: 2.00018}) is None
    assert trim.next_code({75: 1.99982}) is None
    assert trim.next_code({75: 2.00022}) == 76
    assert trim.next_code({75: 1.99978}) == 74


def carry_short(code, fixed=242.0, shortfall=0.65):
    """An array whose 64-unit bit is shortfall units small, as at a major carry."""
    return 1 + C2 / (fixed + STEP * (code - shortfall * (code >= 64)))


def test_search_across_a_short_major_carry():
    for fixed in (242.2, 242.4, 243.2, 240.5):
        measured = {64: carry_short(64, fixed)}
        while (code := trim.next_code(measured)) is not None:
            measured[code] = carry_short(code, fixed)
            assert len(measured) <= 4
        best, error = trim.best_code(measured)
        assert trim.bracketed(measured) or abs(error) < trim.LEAST_STEP_PCT / 2
        assert abs(error) < 0.0125


def test_bracket_is_narrowed_inside():
    measured = gains((59, 64), 242.5)
    assert 59 < trim.next_code(measured) < 64
    assert trim.predicted_code(measured) == pytest.approx(crossing(242.5), abs=1e-6)


def test_prediction_beyond_the_range_takes_the_end_code():
    assert trim.next_code({64: 1.9689}) == 0
    assert trim.next_code({64: 2.035}) == 127
