#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py                 datasheet curves from bench runs
# ------------------------------------------------------------------------------
# Reads the run folders that make datasheet-plots fills and writes the PNG
# files of the datasheet into doc/. Each plot names its bench, its corner and
# the commit that the run was made from.

import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from poicyc import linearity, table  # noqa: E402

try:
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
except ImportError:
    sys.exit("plots.py: matplotlib is not installed (python3 -m pip install matplotlib)")

SIZE = (6.0, 3.4)
DPI = 90


def figure(title, source):
    fig, axes = pyplot.subplots(figsize=SIZE, dpi=DPI)
    axes.set_title(title, fontsize=10)
    fig.text(0.01, 0.01, source, fontsize=6, color="0.4")
    axes.grid(True, color="0.85", linewidth=0.5)
    return fig, axes


def save(fig, name):
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(ROOT / "doc" / name)
    pyplot.close(fig)
    print(f"wrote doc/{name}")


def need(path):
    if not path.is_file():
        raise table.MeasurementError(f"{path} is missing; run make datasheet-plots")
    return path


def linearity_plots(folder, source):
    """DNL and INL of both comparator-pair orders, and the output spectrum."""
    fig, (dnl_axes, inl_axes) = pyplot.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.5), dpi=DPI, sharex=True)
    for label, colour in (("wide_high", "tab:blue"), ("wide_low", "tab:orange")):
        codes = numpy.loadtxt(need(folder / f"corner_{label}_1.codes"), dtype=numpy.int64)
        density = linearity.code_density(codes)
        dnl_axes.plot(density.dnl, color=colour, linewidth=0.5, label=label.replace("_", " "))
        inl_axes.plot(density.inl, color=colour, linewidth=0.5)
    dnl_axes.set_ylabel("DNL (LSB)")
    inl_axes.set_ylabel("INL (LSB)")
    inl_axes.set_xlabel("code")
    dnl_axes.set_title("DNL and INL after trim, model at tt, comparator pair at +-30 mV", fontsize=10)
    dnl_axes.legend(fontsize=7)
    for axes in (dnl_axes, inl_axes):
        axes.grid(True, color="0.85", linewidth=0.5)
    fig.text(0.01, 0.01, source, fontsize=6, color="0.4")
    save(fig, "datasheet_linearity.png")

    codes = numpy.loadtxt(need(folder / "corner_1.codes"), dtype=numpy.int64)
    spectrum = numpy.abs(numpy.fft.rfft(codes - codes.mean())) ** 2
    power = 10 * numpy.log10(spectrum / spectrum.max() + 1e-30)
    fig, axes = figure("Output spectrum, 4096 points, model at tt (dBc)", source)
    axes.plot(numpy.arange(len(power)) / len(codes), power, linewidth=0.5)
    axes.set_xlabel("frequency / sample rate")
    axes.set_ylabel("power (dBc)")
    axes.set_ylim(-140, 5)
    save(fig, "datasheet_spectrum.png")


def ota_plot(folder, source):
    data = table.read_wrdata(need(folder / "ota_ac.txt"), ["gain_db", "phase_deg"], scale="frequency")
    fig, axes = figure("OTA open-loop gain and phase, transfer load, drawn OTA at tt", source)
    axes.semilogx(data["frequency"], data["gain_db"], color="tab:blue")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)", color="tab:blue")
    phase = axes.twinx()
    phase.semilogx(data["frequency"], data["phase_deg"], color="tab:red", linewidth=0.8)
    phase.set_ylabel("phase (deg)", color="tab:red")
    save(fig, "datasheet_ota.png")


def settling_plot(folder, source):
    data = table.read_wrdata(need(folder / "residue_step.txt"), ["residue", "common"])
    time = data["time"]
    final = numpy.interp(525e-9, time, data["residue"])
    after = (time >= 320e-9) & (time <= 374e-9)
    error = numpy.abs(data["residue"][after] - final) * 1e3
    fig, axes = figure("Residue error after a 1 V step, drawn OTA at slow", source)
    axes.semilogy((time[after] - 325e-9) * 1e9, numpy.maximum(error, 1e-3))
    axes.axhline(0.5, color="tab:red", linewidth=0.8)
    axes.axvline(35, color="0.5", linewidth=0.8)
    axes.set_xlabel("time after the clock edge (ns)")
    axes.set_ylabel("error (mV)")
    save(fig, "datasheet_settling.png")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plots.py RUN COMMIT (a signoff run folder, or make datasheet-plots' folder of bench runs)")
    run, commit = Path(sys.argv[1]), sys.argv[2]
    # a signoff run holds every bench under spec/, make datasheet-plots one run a bench
    if (run / "spec").is_dir():
        folder = lambda bench, corner: run / "spec" / bench / corner  # noqa: E731
    else:
        folder = lambda bench, corner: run / bench / "spec" / bench / corner  # noqa: E731
    source = lambda bench, corner: f"{bench} at {corner}, run of commit {commit}"  # noqa: E731
    linearity_plots(folder("adc_model", "tt"), source("adc_model", "tt"))
    ota_plot(folder("ota_ac", "tt"), source("ota_ac", "tt"))
    settling_plot(folder("residue_settle", "slow"), source("residue_settle", "slow"))


if __name__ == "__main__":
    try:
        main()
    except table.MeasurementError as error:
        sys.exit(f"plots.py: {error}")
