# ------------------------------------------------------------------------------
# test_gains.py            slot plans and figures of the gain run
# ------------------------------------------------------------------------------

import numpy
import pytest

from poicyc import gains, phases, table

SAMPLING = 0.9993
AMPLIFY_FIRST = 1.9984
TRANSFER = 1.0004
DAC = 0.4991
OFFSET = 0.0021


def recurring_amplify(code):
    return 2.0006 - 0.000494 * (code - 64)


def residues(run):
    """Output of an ideal stage with offsets at the end of every slot."""
    found = []
    last = 0.0
    for slot, phase in enumerate(run.phases):
        if phase in ("pre", "track"):
            last = 0.0
        elif phase == "hold":
            held = SAMPLING * run.inputs[slot] + OFFSET
            last = held
        elif phase.startswith("amp"):
            step = {"amp+": DAC, "amp0": 0.0, "amp-": -DAC}[phase]
            previous = run.phases[slot - 1]
            gain = AMPLIFY_FIRST if previous == "hold" else recurring_amplify(run.codes[slot])
            last = gain * last - step + OFFSET
        elif phase == "xfr":
            last = TRANSFER * last + OFFSET
        found.append(last)
    return found


def waveform(run, swap=False, slots=None):
    """A table with the residues held over the last nanosecond of each slot."""
    values = residues(run)[:slots]
    times, outputs = [], []
    for slot, value in enumerate(values):
        end = phases.edge(slot + 1)
        times += [end - 1e-9, end - 0.1e-9]
        outputs += [value, value]
    sign = -1 if swap else 1
    outputs = numpy.array(outputs)
    return {"time": numpy.array(times), "outp": 0.55 + sign * outputs / 2, "outn": 0.55 - sign * outputs / 2}


def test_plan_puts_the_search_first_and_moves_the_code_in_track():
    run = gains.plan([64, 61], 62)
    assert run.phases[:len(gains.LEAD) + 2] == ["pre"] * (len(gains.LEAD) + 1) + ["track"]
    assert run.names[:3] == ["code0", "code1", "shifted"]
    assert run.codes[run.start["code1"]] == 61
    assert run.codes[run.start["shifted"]] == 62
    assert run.codes[run.start["sp0.1"]] == 62
    assert all(run.phases[run.start[name]] in ("pre", "track") for name in run.names)
    phases.trim_points(run.phases, run.codes, 1.2)


def test_search_conversions_keep_the_clock_parity_and_the_shifted_one_flips_it():
    run = gains.plan([64, 61, 63], 63)
    starts = [run.start[f"code{number}"] for number in range(3)]
    assert len({start % 2 for start in starts}) == 1
    amplify = [slot for slot in range(run.start["shifted"], run.end("shifted")) if run.phases[slot] == "amp0"]
    first = [slot for slot in range(starts[0], run.end("code0")) if run.phases[slot] == "amp0"]
    assert amplify[0] % 2 != first[0] % 2


def test_figures_of_an_ideal_stage():
    run = gains.plan([64, 66], 66)
    data = waveform(run)
    found = gains.block_figures(run, data)
    for gain in found["sampling"].values():
        assert gain == pytest.approx(SAMPLING, abs=1e-9)
    assert found["gain_sampling_spread_pct"] == pytest.approx(0, abs=1e-9)
    assert found["gain_amplify_first"] == pytest.approx(AMPLIFY_FIRST, abs=1e-9)
    assert found["gain_transfer"] == pytest.approx(TRANSFER, abs=1e-9)
    assert found["gain_first"] == pytest.approx(SAMPLING * AMPLIFY_FIRST, abs=1e-9)
    assert found["dac_step_v"] == pytest.approx(DAC, abs=1e-9)
    for name, code in (("code0", 64), ("code1", 66), ("shifted", 66)):
        assert gains.recurring(run, data, name) == pytest.approx(recurring_amplify(code) * TRANSFER, abs=1e-9)


def test_swapped_outputs_fail():
    run = gains.plan([64], 64)
    with pytest.raises(table.MeasurementError, match="outside"):
        gains.block_figures(run, waveform(run, swap=True))


def test_run_cut_short_fails():
    run = gains.plan([64], 64)
    data = waveform(run, slots=len(run.phases) - 1)
    with pytest.raises(table.MeasurementError, match="not simulated"):
        gains.block_figures(run, data)
    with pytest.raises(table.MeasurementError, match="no amp0 slot 4"):
        run.read(waveform(run), "code0", "amp0", 4)
