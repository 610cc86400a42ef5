# ------------------------------------------------------------------------------
# gains.py                 stage gain runs: slot plans and figures
# ------------------------------------------------------------------------------

import numpy

from . import phases, trim
from .table import MeasurementError

# Idle slots after the supplies have risen. The OTA outputs reach about
# 0.78 V 100 ns into the run and settle within 3 mV of their level by 250 ns
# (tt, schematic and extracted), and a conversion that starts earlier comes
# out up to 1.5 % off in gain.
LEAD = ["pre"] * 5

SAMPLING = [0.1, 0.25, 0.45]
FIRST = ["track", "hold", "amp0", "xfr"]
HOLD = ["track", "hold"]
DAC = ["track", "hold", "amp+"]

# Residues of about -0.1, -0.2 and -0.4 V, inside the output range. A
# search conversion starts with pretrack, as the converter's do, and takes an
# even number of clocks, so that every one of them meets the CMFB clock
# counter of phase_gen in the same state. The two CMFB capacitor sets give
# recurring gains 0.22 % apart without mismatch and up to 0.5 % with it
# (design note 3.1), and the converter may meet either, so the chosen code is
# measured once more one clock later.
RECURRING_INPUT = -0.05
RECURRING = ["pre", "track", "hold", "amp0", "xfr", "amp0", "xfr", "amp0"]
SHIFTED = ["pre"] + RECURRING

# a residue is read this long before the clock edge that ends its slot
READ_BEFORE = 0.5e-9


class Plan:
    """Slots of a run with their input and trim code, and the slots of each conversion by name."""

    def __init__(self, lead=LEAD):
        self.lead = list(lead)
        self.phases = []
        self.inputs = []
        self.codes = []
        self.start = {}
        self.names = []

    def add(self, name, vin, schedule, code):
        if not self.names:
            self.phases += self.lead
            self.inputs += [vin] * len(self.lead)
            self.codes += [code] * len(self.lead)
        self.start[name] = len(self.phases)
        self.names.append(name)
        self.phases += schedule
        self.inputs += [vin] * len(schedule)
        self.codes += [code] * len(schedule)

    def end(self, name):
        """Index of the slot after the conversion."""
        following = self.names.index(name) + 1
        return self.start[self.names[following]] if following < len(self.names) else len(self.phases)

    def read(self, data, name, phase, count=1):
        """Residue at the end of the count-th slot of that phase in the conversion."""
        slots = [slot for slot in range(self.start[name], self.end(name)) if self.phases[slot] == phase]
        if len(slots) < count:
            raise MeasurementError(f"conversion {name} has no {phase} slot {count}")
        at = phases.edge(slots[count - 1] + 1) - READ_BEFORE
        if at > data["time"][-1]:
            raise MeasurementError(f"conversion {name} was not simulated as far as {at * 1e9:.1f} ns")
        return float(numpy.interp(at, data["time"], data["outp"] - data["outn"]))


def plan(searched, chosen):
    """The search conversions at their codes, then the chosen code one clock
    later against the CMFB counter, then the block at the chosen code."""
    run = Plan()
    for number, code in enumerate(searched):
        run.add(f"code{number}", RECURRING_INPUT, RECURRING, code)
    run.add("shifted", RECURRING_INPUT, SHIFTED, chosen)
    for amplitude in SAMPLING:
        for sign, label in ((1, "p"), (-1, "m")):
            run.add(f"s{label}{amplitude}", sign * amplitude, FIRST if amplitude == SAMPLING[0] else HOLD, chosen)
    run.add("dac", SAMPLING[0], DAC, chosen)
    return run


def recurring(run, data, name):
    return trim.recurring_gain([run.read(data, name, "amp0", count) for count in (1, 2, 3)])


def block_figures(run, data):
    """Gains of the chosen code from the block conversions."""
    low = SAMPLING[0]
    holds = {amplitude: (run.read(data, f"sp{amplitude}", "hold"), run.read(data, f"sm{amplitude}", "hold"))
             for amplitude in SAMPLING}
    sampling = trim.sampling_gains(holds)
    first = [run.read(data, f"s{label}{low}", "amp0") for label in "pm"]
    transfer = [run.read(data, f"s{label}{low}", "xfr") for label in "pm"]
    amplify_first = trim.pair_gain("first amplify gain", first, holds[low], trim.RECURRING_RANGE)
    return {
        "sampling": sampling,
        "gain_sampling_spread_pct": trim.spread_pct(sampling),
        "gain_amplify_first": amplify_first,
        "gain_transfer": trim.pair_gain("transfer gain", transfer, first, trim.UNITY_RANGE),
        "gain_first": trim.pair_gain("first-cycle gain", first, (low, -low), trim.RECURRING_RANGE),
        "dac_step_v": trim.dac_step(first[0], run.read(data, "dac", "amp+"), holds[low][0],
                                    run.read(data, "dac", "hold"), amplify_first),
    }
