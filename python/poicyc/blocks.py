# ------------------------------------------------------------------------------
# blocks.py                block parameters of the converter model
# ------------------------------------------------------------------------------
# One stage transient gives the gains, offsets, DAC steps and settling, and
# the OTA bench (.op, .ac, .noise) gives the loop bandwidth, the input noise
# and the ladder taps that set the comparator thresholds. ngspice's devices
# are silent in transient and it has no periodic noise analysis, so the noise
# of each phase is an estimate from .noise and kT/C.

import math
import re
from pathlib import Path

import numpy

from . import gains, ngspice, phases
from .table import MeasurementError, read_wrdata

STAGE_FILES = ["spice/stage.spice", "bench/stage_board.inc"]
OTA_DECK = "bench/ota_ac.sp"

# The stage run starts from a DC operating point in pretrack, so one pretrack
# slot ahead of the first conversion gives the same figures as five.
STAGE_LEAD = ["pre"]
REFERENCE_CODE = 64
SLOPE_CODE = 0

# Amplify slots in the stage run fall on even slot indices. AMPLIFY_CK1 is
# the level of the CMFB clock ck1 in the converter's amplify phases, read from
# a converter run at tt (design note 5.1) and checked by adc_agree at every
# corner; the stage run's ck1 is high in the even slots when it is 1.
AMPLIFY_CK1 = 0
CK1_SLOT_PARITY = 0 if AMPLIFY_CK1 else 1

# C1 (fixed part and mid trim), C2 and C3 per side, for kT/C
C12 = 500e-15
C3 = 250e-15
BOLTZMANN = 1.380649e-23

# feedback factors of the OTA in hold, amplify and transfer with the summing
# node's own capacitance, for the noise estimate
BETA = {"hold": 0.9, "amplify": 0.45, "transfer": 0.8}


# ==============================================================================
# Stage run
# ==============================================================================

def stage_plan():
    """Conversions of the stage run. Each one starts with pretrack and takes an
    even number of slots, so every amplify phase meets the same CMFB clock."""
    run = gains.Plan(STAGE_LEAD)
    run.add("recurring", -0.05, gains.RECURRING, REFERENCE_CODE)
    run.add("plus", 0.45, ["pre", "track", "hold", "amp+", "xfr", "amp+"], REFERENCE_CODE)
    run.add("minus", -0.45, ["pre", "track", "hold", "amp-", "xfr", "amp-"], REFERENCE_CODE)
    run.add("down", -0.05, ["pre", "track", "hold", "amp-"], REFERENCE_CODE)
    run.add("up", 0.05, ["pre", "track", "hold", "amp+"], REFERENCE_CODE)
    run.add("slope", -0.05, gains.RECURRING, SLOPE_CODE)
    for name in run.names:
        amplify = [slot for slot in range(run.start[name], run.end(name)) if run.phases[slot].startswith("amp")]
        if any(slot % 2 for slot in amplify):
            raise MeasurementError(f"conversion {name} has an amplify slot off the CMFB clock parity")
    return run


def _trim_alters(run, vdd):
    words = []
    for bit, points in phases.trim_points(run.phases, run.codes, vdd).items():
        values = " ".join(f"{time:.6e} {value:.6g}" for time, value in points)
        words.append(f"alter @vt{bit}[pwl] = [ {values} ]")
    return words


def stage_body(run, vdd, table_name):
    stop = phases.edge(len(run.phases))
    return "\n".join([
        phases.drive_sources(run.phases, vdd, CK1_SLOT_PARITY),
        phases.input_sources(run.inputs),
        f".tran 0.5n {stop * 1e9:.2f}n",
        ".control",
        *_trim_alters(run, vdd),
        "save v(outp) v(outn)",
        "run",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {table_name} v(outp) v(outn)",
        "quit",
        ".endc",
    ])


def _solve(rows, values, name):
    """Least-squares solution of rows x = values, which must be well posed."""
    matrix = numpy.array(rows, dtype=float)
    if numpy.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise MeasurementError(f"{name}: the residues do not fix the unknowns")
    solution, *_ = numpy.linalg.lstsq(matrix, numpy.array(values, dtype=float), rcond=None)
    return solution


def _within(name, value, low, high):
    if not math.isfinite(value) or not low <= value <= high:
        raise MeasurementError(f"{name} {value:.6g} is outside {low} to {high}")
    return value


def _phase_window(run, name, phase, count):
    slots = [slot for slot in range(run.start[name], run.end(name)) if run.phases[slot] == phase]
    slot = slots[count - 1]
    return phases.edge(slot) + phases.CLOSE, phases.edge(slot + 1) - gains.READ_BEFORE


def settling(time, output, window):
    """(slew in V/ns, time constant in ns) of an output moving within a window.

    The slew is the steepest slope once the output has moved a tenth of the
    step, past the charge sharing at the switch edges; where the step is too
    small to slew it is a lower bound. The time constant comes from the error
    against the final value while it falls from a fifth of the step to 1 mV.
    """
    start, end = window
    inside = (time >= start) & (time <= end)
    if inside.sum() < 20:
        raise MeasurementError("the settling window holds too few time points")
    moments, values = time[inside], output[inside]
    error = numpy.abs(values - values[-1])
    step = error[0]
    if step < 0.02:
        raise MeasurementError(f"a settling step of {step * 1e3:.1f} mV is too small to read")
    moved = numpy.nonzero(error < 0.9 * step)[0]
    if not len(moved) or moved[0] >= len(values) - 2:
        raise MeasurementError("the output does not move within the window")
    later = slice(moved[0], None)
    slew = float(numpy.max(numpy.abs(numpy.diff(values[later]) / numpy.diff(moments[later])))) * 1e-9
    tail = (error < 0.2 * step) & (error > 1e-3)
    tail &= numpy.arange(len(error)) >= numpy.argmax(tail)
    if tail.sum() < 5:
        raise MeasurementError("the settling tail holds too few time points")
    slope, _ = numpy.polyfit(moments[tail] * 1e9, numpy.log(error[tail]), 1)
    if slope >= 0:
        raise MeasurementError("the residue does not settle")
    return slew, -1 / slope


def stage_figures(run, data):
    """Model parameters from the residues of the stage run."""
    read = lambda name, phase, count=1: run.read(data, name, phase, count)  # noqa: E731
    found = {}

    # hold output = o + g x + g c x^3
    sampled = ("recurring", "plus", "minus", "down", "up")
    inputs = {name: run.inputs[run.start[name]] for name in sampled}
    holds = {name: read(name, "hold") for name in sampled}
    offset, gain, cubic = _solve([[1, x, x ** 3] for x in inputs.values()], list(holds.values()), "sampling")
    found["sampling_gain"] = _within("sampling gain", gain, 0.95, 1.05)
    found["sampling_cubic"] = cubic / gain
    found["hold_offset"] = offset

    # first residue = G1 h - d D1(d) + o1, with a DAC step of its own for
    # each decision, because VREFP and VREFN reach C2 through switches of
    # their own. The inputs of -0.05 and +0.05 V with d = -1 and +1 keep every
    # residue inside the output swing.
    decisions = {"recurring": ("amp0", 0), "down": ("amp-", -1), "up": ("amp+", 1), "plus": ("amp+", 1),
                 "minus": ("amp-", -1)}
    rows = [[holds[name], -(decision > 0), decision < 0, 1] for name, (_, decision) in decisions.items()]
    first_gain, dac_plus, dac_minus, first_offset = _solve(
        rows, [read(name, phase) for name, (phase, _) in decisions.items()], "first amplify")
    found["first_gain"] = _within("first amplify gain", first_gain, 1.9, 2.1)
    found["first_dac_plus"] = _within("first DAC step for d = +1", dac_plus, 0.4, 0.6)
    found["first_dac_minus"] = _within("first DAC step for d = -1", dac_minus, 0.4, 0.6)
    found["first_offset"] = first_offset

    # The transfer output misses the residue by an amount that follows the
    # comparators' decision in that phase, not a straight line in the residue
    # (design note 5.2), so the transfer is taken as unity with one error for
    # each decision: -0.2 V (d = -1) and -0.1 V (d = 0) from the recurring
    # conversions, +0.4 V (d = +1) from the plus conversion.
    transfers = {"minus": [("recurring", 2), ("slope", 2)], "zero": [("recurring", 1), ("slope", 1)]}
    for label, places in transfers.items():
        found[f"transfer_{label}"] = float(numpy.mean([read(name, "xfr", count) - read(name, "amp0", count)
                                                       for name, count in places]))
    found["transfer_plus"] = read("plus", "xfr") - read("plus", "amp+")
    for label in ("minus", "zero", "plus"):
        _within(f"transfer error after d = {label}", found[f"transfer_{label}"], -0.01, 0.01)
    found["transfer_gain"] = 1.0
    found["transfer_offset"] = 0.0
    transfer_gain = 1.0

    # next residue = K (transfer output) - d D + c, K = G / gt
    def recurring(name):
        transfers = [read(name, "xfr", count) for count in (1, 2)]
        residues = [read(name, "amp0", count) for count in (2, 3)]
        return _solve([[out, 1] for out in transfers], residues, f"recurring gain of {name}")

    ratio, constant = recurring("recurring")
    found["recurring_gain"] = _within("recurring gain", ratio * transfer_gain, 1.9, 2.1)
    found["recurring_offset"] = constant
    found["recurring_dac_plus"] = _within("recurring DAC step for d = +1",
                                          ratio * read("plus", "xfr") + constant - read("plus", "amp+", 2), 0.4, 0.6)
    found["recurring_dac_minus"] = _within("recurring DAC step for d = -1",
                                           read("minus", "amp-", 2) - ratio * read("minus", "xfr") - constant, 0.4, 0.6)
    slope_ratio, _ = recurring("slope")
    slope_gain = _within(f"recurring gain at code {SLOPE_CODE}", slope_ratio * transfer_gain, 1.9, 2.1)
    found["trim_reference"] = REFERENCE_CODE
    found["ratio_step"] = (1 / (found["recurring_gain"] - 1) - 1 / (slope_gain - 1)) / (REFERENCE_CODE - SLOPE_CODE)
    found["recurring_gain_code0"] = slope_gain

    # settling of the last amplify step and of the large hold step
    output = data["outp"] - data["outn"]
    _, tau = settling(data["time"], output, _phase_window(run, "recurring", "amp0", 3))
    slew, _ = settling(data["time"], output, _phase_window(run, "plus", "hold", 1))
    found["tau"] = _within("settling time constant", tau, 0.1, 20)
    found["slew"] = _within("slew rate", slew, 0.01, 10)
    found["gap"] = phases.CLOSE * 1e9
    return found


# ==============================================================================
# OTA bench
# ==============================================================================

def ota_body():
    """The OTA bench deck without its title and its includes, which the netlist supplies."""
    lines = (ngspice.ROOT / OTA_DECK).read_text().split("\n")[1:]
    return "\n".join(line for line in lines if not line.lower().startswith((".include", ".end")) or
                     line.lower().startswith(".endc"))


def printed(log, name):
    """A figure printed as 'name = value'; a missing or unreadable one is an error."""
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", log)
    if not found:
        raise MeasurementError(f"{name} was not printed")
    try:
        return float(found[-1])
    except ValueError:
        raise MeasurementError(f"{name} = {found[-1]} is not a number") from None


def ota_figures(log):
    figures = {name: printed(log, name) for name in ("dc_gain_db", "ugf_mhz", "output_noise_uv", "ladder_taps_mv")}
    if figures["dc_gain_db"] <= 0:
        raise MeasurementError("the OTA bench reports a failed operating point")
    return figures


def noise_estimates(ota, kelvin):
    """rms differential noise of each phase in V, from the OTA bench's output
    noise in the transfer loop and kT/C.

    The closed loop's output noise grows as 1/beta, so the transfer figure is
    scaled to the other phases. The hold output's noise reaches only the
    comparators, because amplify takes the charge on C1 and C2.
    """
    transfer = (ota["output_noise_uv"] * 1e-6) ** 2
    scaled = {phase: transfer * BETA["transfer"] / beta for phase, beta in BETA.items()}
    thermal = lambda capacitance: 2 * BOLTZMANN * kelvin / capacitance  # noqa: E731
    return {
        "noise_sampling": math.sqrt(thermal(C12)),
        "noise_hold": math.sqrt(scaled["hold"]),
        "noise_amplify": math.sqrt(scaled["amplify"] + thermal(C3)),
        "noise_transfer": math.sqrt(scaled["transfer"] + thermal(C12)),
    }


# ==============================================================================
# Extraction
# ==============================================================================

def extract(settings, folder, temperature, label):
    """Model parameters at the corner of settings; returns (parameters, CPU seconds)."""
    folder = Path(folder)
    vdd = float(settings["vdd"])
    run = stage_plan()
    text = ngspice.deck(f"poicyc stage parameters {label}", settings, STAGE_FILES,
                        stage_body(run, vdd, f"{label}_stage.txt"), folder)
    _, stage_seconds = ngspice.run(text, folder, f"{label}_stage")
    parameters = stage_figures(run, read_wrdata(folder / f"{label}_stage.txt", ["outp", "outn"]))

    text = ngspice.deck(f"poicyc OTA parameters {label}", settings, [], ota_body(), folder)
    log, ota_seconds = ngspice.run(text, folder, f"{label}_ota")
    ota = ota_figures(log)
    parameters.update(noise_estimates(ota, temperature + 273.15))
    parameters["threshold_hi"] = ota["ladder_taps_mv"] * 1e-3
    parameters["threshold_lo"] = -ota["ladder_taps_mv"] * 1e-3
    parameters["ota_dc_gain_db"] = ota["dc_gain_db"]
    parameters["ota_ugf_mhz"] = ota["ugf_mhz"]
    return parameters, stage_seconds + ota_seconds


# ==============================================================================
# Typical corner
# ==============================================================================
# The trim code is found at tt and held at the corner, so a bench at another
# corner also needs the tt header. It is the corner's header with the kit's
# library sections, temperature and supply of the configuration's tt corner.

LIMITS = "signoff/poicyc.limits.toml"
SECTIONS = {"cornerMOSlv.lib": "mos", "cornerMOShv.lib": "mos", "cornerRES.lib": "res", "cornerCAP.lib": "cap",
            "cornerHBT.lib": "hbt", "cornerDIO.lib": "dio"}


def typical_corner():
    import tomllib
    corners = tomllib.loads((ngspice.ROOT / LIMITS).read_text()).get("corner", [])
    found = [corner for corner in corners if corner.get("name") == "tt"]
    if len(found) != 1:
        raise MeasurementError(f"{LIMITS} has no single tt corner")
    return found[0]


def typical_header(text):
    """The tt header from a corner's header text."""
    corner = typical_corner()
    process = corner["process"]
    names = {"mos": f"mos_{process}", "dio": f"dio_{process}", "res": f"res_{corner.get('res', 'typ')}",
             "cap": f"cap_{corner.get('cap', 'typ')}", "hbt": f"hbt_{corner.get('hbt', 'typ')}"}
    lines, changed = [], set()
    for line in text.split("\n"):
        words = line.split()
        if words[:1] == [".lib"] and len(words) == 3:
            kind = SECTIONS.get(Path(words[1]).name)
            if kind is None:
                raise MeasurementError(f"unknown library in the header: {words[1]}")
            mismatch = "_mismatch" if words[2].endswith("_mismatch") else ""
            line = f".lib {words[1]} {names[kind]}{mismatch}"
            changed.add(kind)
        elif words[:1] == [".temp"]:
            line, _ = f".temp {corner['temp']}", changed.add("temp")
        elif words[:1] == [".param"] and len(words) == 2 and words[1].startswith("vdd="):
            line, _ = f".param vdd={corner['vdd']}", changed.add("vdd")
        lines.append(line)
    missing = {"mos", "res", "cap", "temp", "vdd"} - changed
    if missing:
        raise MeasurementError(f"the header sets no {', '.join(sorted(missing))}")
    return "\n".join(lines)


def typical_settings(settings, folder):
    """settings for the tt corner; the header is written into folder."""
    header = Path(folder) / "typical_header.spice"
    header.write_text(typical_header(Path(settings["header"]).read_text()))
    corner = typical_corner()
    return {**settings, "header": str(header), "vdd": str(corner["vdd"]), "corner": "tt"}, float(corner["temp"])
