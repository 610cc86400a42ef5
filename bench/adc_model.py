#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# adc_model.py             trim search, DNL and ENOB on the model
# ------------------------------------------------------------------------------
# The block parameters come from fresh runs at tt and at the corner. The
# tester's forced-decision search runs on the tt model, and its code is held
# at the corner for a code-density ramp and a coherent sine. The ramp runs
# twice, with the comparator pair at the widest split that the comparator
# spread row allows, in both orders, and without the model's noise: the DNL
# is that of the static transfer, and 17 hits a code of a noisy ramp would
# read about 0.2 LSB of counting noise on every code. The sine keeps the
# noise.

import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from poicyc import LSB, VREF, blocks, linearity, model, ngspice, table  # noqa: E402

SEED = 1

# forced-decision search: one DC input near +Vref/4, cycle 1 forced to 0 and
# to +1, each converted this often so that the model's noise averages out
SEARCH_INPUT = 0.1234
SEARCH_CONVERSIONS = 128

# code-density ramp past both ends of full scale, and a coherent sine
RAMP_HITS = 16.7
RAMP_SPAN = 0.505
SINE_POINTS = 4096
SINE_CYCLES = 127
SINE_AMPLITUDE = 0.485
PAIR_SPLIT = 0.030


def search(converter):
    """Trim code from the tester's procedure, and the differences it measured."""
    def difference(code):
        rows = [(SEARCH_INPUT, code, 1, 1, decision) for decision in (0, 1) for _ in range(SEARCH_CONVERSIONS)]
        codes = converter.convert(rows, seed=SEED + code)
        return float(codes[:SEARCH_CONVERSIONS].mean() - codes[SEARCH_CONVERSIONS:].mean())
    return linearity.trim_search(difference)


def ramp(converter, code):
    """Worst DNL and INL over the two orders of the comparator pair."""
    steps = int(round(2 * RAMP_SPAN / LSB * RAMP_HITS))  # not a whole number a code, so no code meets a pattern
    levels = numpy.linspace(-RAMP_SPAN, RAMP_SPAN, steps)
    rows = [(level, code, 0, 1, 0) for level in levels]
    base = model.noiseless(converter.parameters)
    results = {}
    for label, sign in (("wide_high", 1), ("wide_low", -1)):
        pair = {**base, "threshold_hi": base["threshold_hi"] + sign * PAIR_SPLIT,
                "threshold_lo": base["threshold_lo"] - sign * PAIR_SPLIT}
        shifted = model.Converter(converter.image, converter.folder, pair, f"{converter.name}_{label}")
        results[label] = linearity.code_density(shifted.convert(rows, seed=SEED))
        converter.seconds += shifted.seconds
    return results


def sine(converter, code):
    cycles = linearity.coherent_cycles(SINE_POINTS, SINE_CYCLES)
    phase = 2 * numpy.pi * cycles * numpy.arange(SINE_POINTS) / SINE_POINTS
    rows = [(SINE_AMPLITUDE * numpy.sin(angle), code, 0, 1, 0) for angle in phase]
    return linearity.sine_figures(converter.convert(rows, seed=SEED), cycles)


def input_noise_uv(parameters):
    """Input-referred noise estimate: the sampled noise, then the amplify and
    transfer noise of every cycle divided by the gain ahead of it. The hold
    output's noise reaches only the comparators."""
    total = parameters["noise_sampling"] ** 2
    ahead = 1.0
    for cycle in range(8):
        ahead *= parameters["first_gain"] if cycle == 0 else parameters["recurring_gain"]
        total += (parameters["noise_amplify"] ** 2 + parameters["noise_transfer"] ** 2) / ahead ** 2
    return numpy.sqrt(total) * 1e6


def main():
    settings = ngspice.environment()
    folder = Path(settings["dir"])
    temperature = model.environment_temperature()
    image = model.build(folder)

    corner_figures, seconds = blocks.extract(settings, folder, temperature, "corner")
    if settings["corner"] == "tt":
        typical_figures = corner_figures
    else:
        typical, typical_temperature = blocks.typical_settings(settings, folder)
        typical_figures, more = blocks.extract(typical, folder, typical_temperature, "typical")
        seconds += more

    typical_model = model.Converter(image, folder, model.model_parameters(typical_figures), "typical")
    code, measured = search(typical_model)
    corner_model = model.Converter(image, folder, model.model_parameters(corner_figures), "corner")
    densities = ramp(corner_model, code)
    spectrum = sine(corner_model, code)

    lines = [f"# stage model parameters at {settings['corner']} from adc_model's block runs, with the trim code",
             "# that the forced-decision search found on the tt model"]
    lines += [f"{name} {value:.9g}" for name, value in model.model_parameters(corner_figures).items()]
    (folder / "model.params").write_text("\n".join(lines + [f"trim_code {code}", ""]))

    for name, value in sorted(corner_figures.items()):
        print(f"param_{name} = {value:.9g}")
    for tried, difference in measured:
        print(f"search code {tried:3d}   difference {difference:+8.3f} LSB")
    worst = max(densities, key=lambda label: densities[label].worst_dnl)
    for label, density in densities.items():
        print(f"dnl_{label}_lsb = {density.worst_dnl:.4f}")
        print(f"inl_{label}_lsb = {density.worst_inl:.4f}")
    print(f"trim_code = {code}")
    print(f"noise_uv = {input_noise_uv(corner_figures):.1f}")
    print(f"inl_lsb = {densities[worst].worst_inl:.4f}")
    print(f"dnl_lsb = {densities[worst].worst_dnl:.4f}")
    print(f"sndr_db = {spectrum.sndr_db:.3f}")
    print(f"enob = {spectrum.enob:.3f}")
    print(f"model_cpu_s = {typical_model.seconds + corner_model.seconds:.1f}")
    print(f"cpu_s = {seconds + typical_model.seconds + corner_model.seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except table.MeasurementError as error:
        sys.exit(f"adc_model.py: {error}")
