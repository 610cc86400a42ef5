# ------------------------------------------------------------------------------
# test_blocks.py           block parameters of the converter model
# ------------------------------------------------------------------------------

import math

import numpy
import pytest

from poicyc import blocks, phases
from poicyc.table import MeasurementError

KNOWN = {
    "sampling_gain": 0.998, "sampling_cubic": 0.004, "hold_offset": 0.0012,
    "first_gain": 2.012, "first_dac_plus": 0.503, "first_dac_minus": 0.5012, "first_offset": -0.0007,
    "transfer_minus": 0.00037, "transfer_zero": -0.00016, "transfer_plus": -0.00002,
    "recurring_gain": 1.987, "recurring_offset": -0.0004, "recurring_dac_plus": 0.497, "recurring_dac_minus": 0.4991,
    "recurring_gain_code0": 2.021,
}
TAU_NS = 1.8


def gain_at(code):
    """Recurring gain on the straight line in C1/C2 through the known codes."""
    low, high = 1 / (KNOWN["recurring_gain_code0"] - 1), 1 / (KNOWN["recurring_gain"] - 1)
    ratio = low + (high - low) * code / blocks.REFERENCE_CODE
    return 1 + 1 / ratio


def synthetic_run():
    """A stage run whose residues follow the model's equations with KNOWN, and
    settle with one time constant from each switch closing."""
    run = blocks.stage_plan()
    targets, held, last = [], 0.0, 0.0
    for slot, phase in enumerate(run.phases):
        vin, code = run.inputs[slot], run.codes[slot]
        decision = {"amp+": 1, "amp-": -1}.get(phase, 0)
        previous = run.phases[slot - 1] if slot else "pre"
        if phase in ("pre", "track"):
            value = 0.0
        elif phase == "hold":
            held = KNOWN["sampling_gain"] * (vin + KNOWN["sampling_cubic"] * vin ** 3) + KNOWN["hold_offset"]
            value = held
        elif phase.startswith("amp") and previous == "hold":
            dac = KNOWN["first_dac_plus"] if decision > 0 else KNOWN["first_dac_minus"]
            value = KNOWN["first_gain"] * held - decision * dac + KNOWN["first_offset"]
        elif phase.startswith("amp"):
            dac = KNOWN["recurring_dac_plus"] if decision > 0 else KNOWN["recurring_dac_minus"]
            value = gain_at(code) * last - decision * dac + KNOWN["recurring_offset"]
        else:
            label = "plus" if last > 0.125 else ("zero" if last > -0.125 else "minus")
            value = last + KNOWN[f"transfer_{label}"]
        targets.append(value)
        last = value
    time = numpy.arange(0, phases.edge(len(run.phases)), 0.05e-9)
    output = numpy.zeros_like(time)
    start = 0.0
    for slot, target in enumerate(targets):
        close = phases.edge(slot) + phases.CLOSE
        inside = (time >= phases.edge(slot)) & (time < phases.edge(slot + 1))
        moved = numpy.clip(time[inside] - close, 0, None) * 1e9
        output[inside] = target + (start - target) * numpy.exp(-moved / TAU_NS)
        start = output[inside][-1]
    return run, {"time": time, "outp": output / 2, "outn": -output / 2}


def test_stage_figures_give_back_the_parameters():
    run, data = synthetic_run()
    found = blocks.stage_figures(run, data)
    for name, value in KNOWN.items():
        assert found[name] == pytest.approx(value, rel=2e-4, abs=2e-6), name
    assert found["tau"] == pytest.approx(TAU_NS, rel=0.05)
    step = (1 / (gain_at(blocks.REFERENCE_CODE) - 1) - 1 / (gain_at(0) - 1)) / blocks.REFERENCE_CODE
    assert found["ratio_step"] == pytest.approx(step, rel=1e-3)
    assert found["ratio_step"] > 0


def test_stage_figures_fail_on_a_clipped_residue():
    run, data = synthetic_run()
    data["outp"] = numpy.clip(data["outp"], -0.1, 0.1)
    data["outn"] = numpy.clip(data["outn"], -0.1, 0.1)
    with pytest.raises(MeasurementError):
        blocks.stage_figures(run, data)


def test_plan_keeps_amplify_on_even_slots():
    run = blocks.stage_plan()
    amplify = [slot for slot, phase in enumerate(run.phases) if phase.startswith("amp")]
    assert amplify and all(slot % 2 == 0 for slot in amplify)


# ==============================================================================
# Settling
# ==============================================================================

def test_settling_reads_slew_and_time_constant():
    time = numpy.arange(0, 50e-9, 0.02e-9)
    slew, tau, step = 0.25, 2.0, 1.0    # V/ns, ns, V
    linear = slew * tau
    slewing = (step - linear) / slew
    moved = time * 1e9
    error = numpy.where(moved < slewing, step - slew * moved, linear * numpy.exp(-(moved - slewing) / tau))
    found_slew, found_tau = blocks.settling(time, 0.3 - error, (0.0, 48e-9))
    assert found_slew == pytest.approx(slew, rel=0.02)
    assert found_tau == pytest.approx(tau, rel=0.02)
    falling_slew, falling_tau = blocks.settling(time, -0.3 + error, (0.0, 48e-9))
    assert (falling_slew, falling_tau) == pytest.approx((found_slew, found_tau))


def test_settling_fails_on_a_small_or_late_step():
    time = numpy.arange(0, 50e-9, 0.05e-9)
    with pytest.raises(MeasurementError):
        blocks.settling(time, 0.005 * numpy.exp(-time / 2e-9), (0.0, 48e-9))
    with pytest.raises(MeasurementError):
        blocks.settling(time, numpy.where(time < 47.9e-9, 0.0, 0.2), (0.0, 48e-9))


# ==============================================================================
# OTA figures and noise
# ==============================================================================

LOG = """ugf_mhz = 121.2
output_noise_uv = 300
ladder_taps_mv = 125
dc_gain_db = 90.5
"""


def test_ota_figures_read_the_log():
    assert blocks.ota_figures(LOG) == {"dc_gain_db": 90.5, "ugf_mhz": 121.2, "output_noise_uv": 300.0,
                                       "ladder_taps_mv": 125.0}


@pytest.mark.parametrize("log", [LOG.replace("ugf_mhz = 121.2\n", ""), LOG.replace("300", "nan?"),
                                 LOG.replace("dc_gain_db = 90.5", "dc_gain_db = 0")])
def test_ota_figures_fail_on_a_missing_or_failed_figure(log):
    with pytest.raises(MeasurementError):
        blocks.ota_figures(log)


def test_noise_estimates_follow_kt_over_c_and_the_loop():
    kelvin = 300.0
    quiet = blocks.noise_estimates({"output_noise_uv": 0.0}, kelvin)
    assert quiet["noise_sampling"] == pytest.approx(math.sqrt(2 * 1.380649e-23 * kelvin / 500e-15))
    assert quiet["noise_sampling"] == pytest.approx(128.7e-6, rel=0.01)
    assert quiet["noise_hold"] == 0
    loud = blocks.noise_estimates({"output_noise_uv": 300.0}, kelvin)
    assert loud["noise_transfer"] ** 2 - quiet["noise_transfer"] ** 2 == pytest.approx(300e-6 ** 2)
    amplify = (loud["noise_amplify"] ** 2 - quiet["noise_amplify"] ** 2) / 300e-6 ** 2
    assert amplify == pytest.approx(blocks.BETA["transfer"] / blocks.BETA["amplify"])
    assert blocks.noise_estimates({"output_noise_uv": 0.0}, 2 * kelvin)["noise_sampling"] == pytest.approx(
        math.sqrt(2) * quiet["noise_sampling"])


# ==============================================================================
# Typical header
# ==============================================================================

SLOW = """* slow
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
.lib /kit/models/cornerHBT.lib hbt_wcs
.lib /kit/models/cornerDIO.lib dio_ss
.option seed=1 method=gear
.temp 85
.param vdd=1.08
"""


def test_typical_header_takes_the_tt_corner():
    text = blocks.typical_header(SLOW)
    assert ".lib /kit/models/cornerMOSlv.lib mos_tt" in text
    assert ".lib /kit/models/cornerRES.lib res_typ" in text
    assert ".lib /kit/models/cornerDIO.lib dio_tt" in text
    assert ".temp 27" in text and ".param vdd=1.2" in text
    assert "wcs" not in text and "_ss" not in text


def test_typical_header_keeps_mismatch_and_fails_on_unknowns():
    mismatch = SLOW.replace("mos_ss\n", "mos_ss_mismatch\n")
    assert "mos_tt_mismatch" in blocks.typical_header(mismatch)
    with pytest.raises(MeasurementError):
        blocks.typical_header(SLOW.replace("cornerCAP.lib", "nokit.lib"))
    with pytest.raises(MeasurementError):
        blocks.typical_header(SLOW.replace(".temp 85\n", ""))
