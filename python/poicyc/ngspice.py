# ------------------------------------------------------------------------------
# ngspice.py               decks and runs for command benches
# ------------------------------------------------------------------------------

import os
import re
import resource
import subprocess
from pathlib import Path

from .table import MeasurementError

ROOT = Path(__file__).resolve().parents[2]
VVP = ROOT / "build" / "rtl" / "poicyc_sequencer.vvp"

# ngspice stops on these or goes on with a result that means nothing
FATAL = re.compile(r"(?m)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                   r"no such vector|unable to open|could not find|is not available", re.I)


def environment():
    """The corner, header and netlist that signoff hands to a command bench."""
    wanted = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in wanted if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"not run by signoff: {', '.join(missing)} unset")
    return {name.removeprefix("SIGNOFF_").lower(): os.environ[name] for name in wanted}


def project_file(relative, folder):
    """A project SPICE file with $ROOT resolved. The co-simulation image is linked
    into the run folder, because ngspice lowers the case of sim_args paths."""
    text = (ROOT / relative).read_text()
    if "poicyc_sequencer.vvp" in text:
        if not VVP.is_file():
            raise MeasurementError(f"{VVP} is missing; run make rtl first")
        link = Path(folder) / "sequencer.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(VVP)
        text = re.sub(r"\$ROOT/build/rtl/poicyc_sequencer\.vvp", "./sequencer.vvp", text)
    return text.replace("$ROOT", str(ROOT))


def deck(title, settings, files, body, folder):
    """A deck: title, signoff's header and netlist, project files, then the body."""
    parts = [title, f'.include "{settings["header"]}"', f'.include "{settings["netlist"]}"']
    parts += [project_file(name, folder) for name in files]
    return "\n".join(parts + [body, ".end", ""])


def run(text, folder, name, minutes=30):
    """Run a deck in folder; returns the log. Raises on any error line or exit code."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{name}: ngspice had not finished after {minutes} minutes") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line.strip() for line in log.split("\n") if FATAL.search(line)]
    if done.returncode or bad:
        raise MeasurementError(f"{name}: ngspice {'exit ' + str(done.returncode) if done.returncode else 'failed'}: "
                               f"{bad[0] if bad else ''}; see {folder / (name + '.log')}")
    return log, after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
