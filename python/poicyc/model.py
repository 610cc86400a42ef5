# ------------------------------------------------------------------------------
# model.py                 conversions on the real-number model
# ------------------------------------------------------------------------------

import os
import resource
import shutil
import subprocess
from pathlib import Path

import numpy

from . import ngspice
from .table import MeasurementError

SOURCES = ["model/poicyc_convert.sv", "model/poicyc_model.sv", "model/poicyc_stage.sv", "rtl/poicyc_sequencer.sv"]

# parameters that the stage model reads; extraction figures outside this set
# are reported but not passed on
PARAMETERS = ["vref", "sampling_gain", "sampling_cubic", "hold_offset", "first_gain", "first_offset", "first_dac_minus", "first_dac_plus",
              "transfer_gain", "transfer_offset", "transfer_minus", "transfer_zero", "transfer_plus", "recurring_gain", "recurring_offset", "recurring_dac_minus",
              "recurring_dac_plus",
              "trim_reference", "ratio_step", *(f"trim_weight{bit}" for bit in range(7)),
              "threshold_hi", "threshold_lo", "slew", "tau", "gap",
              "noise_sampling", "noise_hold", "noise_amplify", "noise_transfer"]
NOISE = ["noise_sampling", "noise_hold", "noise_amplify", "noise_transfer"]


def build(folder):
    """Compile the model converter into folder; returns the image's path."""
    compiler = shutil.which("iverilog")
    if not compiler or not shutil.which("vvp"):
        raise MeasurementError("Icarus Verilog (iverilog, vvp) is not installed")
    image = Path(folder) / "poicyc_model.vvp"
    done = subprocess.run([compiler, "-g2012", "-s", "poicyc_convert", "-o", str(image),
                           *(str(ngspice.ROOT / source) for source in SOURCES)], capture_output=True, text=True)
    if done.returncode:
        raise MeasurementError(f"iverilog failed: {(done.stdout + done.stderr).strip()}")
    return image


class Converter:
    """The compiled model with one set of stage parameters; counts its CPU seconds."""

    def __init__(self, image, folder, parameters, name):
        unknown = sorted(set(parameters) - set(PARAMETERS))
        if unknown:
            raise MeasurementError(f"unknown model parameters: {', '.join(unknown)}")
        self.image = Path(image)
        self.folder = Path(folder)
        self.name = name
        self.parameters = dict(parameters)
        self.runs = 0
        self.seconds = 0.0
        self.path = self.folder / f"{name}.params"
        self.path.write_text("".join(f"{key} {value:.9g}\n" for key, value in self.parameters.items()))

    def convert(self, rows, seed=1):
        """Codes of rows of (vin, trim, force_en, force_cycle, force_d), one conversion each."""
        if not len(rows):
            raise MeasurementError("no inputs to convert")
        self.runs += 1
        stem = self.folder / f"{self.name}_{self.runs}"
        inputs, codes = stem.with_suffix(".in"), stem.with_suffix(".codes")
        inputs.write_text("".join(f"{vin:.9f} {int(trim)} {int(force)} {int(cycle)} {int(decision)}\n"
                                  for vin, trim, force, cycle, decision in rows))
        codes.unlink(missing_ok=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        done = subprocess.run(["vvp", "-n", str(self.image), f"+stage={self.path}", f"+inputs={inputs}",
                               f"+codes={codes}", f"+seed={int(seed)}"],
                              capture_output=True, text=True, cwd=self.folder, stdin=subprocess.DEVNULL)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.seconds += after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
        log = done.stdout + done.stderr
        if done.returncode or "FATAL" in log or "ERROR" in log:
            raise MeasurementError(f"model run {stem.name} failed: {log.strip()[-300:]}")
        if not codes.is_file():
            raise MeasurementError(f"model run {stem.name} wrote no codes")
        found = numpy.loadtxt(codes, dtype=numpy.int64, ndmin=1)
        if len(found) != len(rows):
            raise MeasurementError(f"model run {stem.name} gave {len(found)} codes for {len(rows)} inputs")
        return found


def noiseless(parameters):
    return {**parameters, **{name: 0.0 for name in NOISE if name in parameters}}


def model_parameters(figures):
    return {key: value for key, value in figures.items() if key in PARAMETERS}


def environment_temperature():
    value = os.environ.get("SIGNOFF_TEMP")
    if value is None:
        raise MeasurementError("SIGNOFF_TEMP is unset")
    return float(value)
