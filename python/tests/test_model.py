# ------------------------------------------------------------------------------
# test_model.py            conversions on the real-number model
# ------------------------------------------------------------------------------

import numpy
import pytest

from poicyc import LSB, MID_CODE, model
from poicyc.table import MeasurementError

@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("model"))


def ideal(levels):
    return numpy.clip(numpy.round(MID_CODE + numpy.asarray(levels) / LSB), 1, 1023).astype(int)


def test_ideal_stage_gives_the_ideal_transfer(image, tmp_path):
    converter = model.Converter(image, tmp_path, {}, "ideal")
    levels = numpy.linspace(-0.52, 0.52, 157) + 0.1 * LSB
    assert list(converter.convert([(level, 64, 0, 1, 0) for level in levels])) == list(ideal(levels))


def test_recurring_gain_error_moves_the_codes(image, tmp_path):
    levels = [0.3, -0.3, 0.2]
    high = model.Converter(image, tmp_path, {"recurring_gain": 2.02}, "high").convert(
        [(level, 64, 0, 1, 0) for level in levels])
    assert list(high) != list(ideal(levels))


def test_forced_decision_changes_the_code_path_only(image, tmp_path):
    converter = model.Converter(image, tmp_path, {}, "forced")
    codes = converter.convert([(0.1234, 64, 1, 1, decision) for decision in (0, 1)])
    assert abs(int(codes[0]) - int(codes[1])) <= 1


def test_unknown_parameter_and_empty_input_fail(image, tmp_path):
    with pytest.raises(MeasurementError):
        model.Converter(image, tmp_path, {"nokit_gain": 1.0}, "bad")
    with pytest.raises(MeasurementError):
        model.Converter(image, tmp_path, {}, "empty").convert([])


def test_noiseless_zeroes_only_the_noise():
    parameters = {"noise_amplify": 3e-4, "recurring_gain": 1.99}
    assert model.noiseless(parameters) == {"noise_amplify": 0.0, "recurring_gain": 1.99}
