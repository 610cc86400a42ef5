# ------------------------------------------------------------------------------
# ngspice.py               decks and runs for command benches
# ------------------------------------------------------------------------------

import os
import re
import resource
import select
import subprocess
import time
from pathlib import Path

from .table import MeasurementError, read_wrdata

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


class Session:
    """An ngspice run in pipe mode, steered from Python between stops of one transient.

    Every exchange ends with an echoed marker line, so a reply is read up to
    that line. The whole session shares one deadline.
    """

    def __init__(self, text, folder, name, minutes=30):
        self.folder = Path(folder)
        self.name = name
        self.deadline = time.monotonic() + minutes * 60
        self.minutes = minutes
        self.count = 0
        self.started = False
        self.log = []
        self.pending = ""
        (self.folder / f"{name}.sp").write_text(text)
        self.before = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.send(f"source {name}.sp")

    def send(self, *commands):
        """Run commands; returns what ngspice printed. Raises on an error line."""
        self.count += 1
        marker = f"@@done{self.count}"
        try:
            for command in [*commands, f"echo {marker}"]:
                self.process.stdin.write(command + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            self._fail("ngspice stopped before its commands were sent")
        reply = []
        while True:
            while "\n" not in self.pending:
                left = self.deadline - time.monotonic()
                if left <= 0:
                    self._fail(f"ngspice had not finished after {self.minutes} minutes")
                ready, _, _ = select.select([self.process.stdout], [], [], min(left, 5))
                if ready:
                    chunk = os.read(self.process.stdout.fileno(), 1 << 16)
                    if not chunk:
                        self._fail("ngspice ended in the middle of a command")
                    self.pending += chunk.decode(errors="replace")
            line, self.pending = self.pending.split("\n", 1)
            if line.strip() == marker:
                break
            reply.append(line + "\n")
        text = "".join(reply)
        self.log.append(text)
        bad = [line.strip() for line in reply if FATAL.search(line)]
        if bad:
            self._fail(f"ngspice failed: {bad[0]}")
        return text

    def advance(self, until):
        """Run the transient on to the first time point after until (s)."""
        reply = self.send(f"stop when time > {until:.6e}", "resume" if self.started else "run", "delete all",
                          "let session_time = time[length(time) - 1]", "print session_time")
        self.started = True
        found = re.search(r"(?m)^session_time\s*=\s*(\S+)", reply)
        if not found or float(found.group(1)) < until:
            self._fail(f"the transient ended before {until * 1e9:.1f} ns")
        return float(found.group(1))

    def table(self, nodes, file="session.txt"):
        """The run so far, as columns of the given node voltages."""
        path = self.folder / file
        path.unlink(missing_ok=True)
        self.send("set wr_singlescale", "set wr_vecnames", f"wrdata {file} {' '.join(f'v({node})' for node in nodes)}")
        return read_wrdata(path, nodes)

    def close(self):
        """End ngspice; returns its CPU seconds."""
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            try:
                rest, _ = self.process.communicate(timeout=60)
                self.log.append(self.pending + rest)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.communicate()
        (self.folder / f"{self.name}.log").write_text("".join(self.log))
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        return after.ru_utime - self.before.ru_utime + after.ru_stime - self.before.ru_stime

    def _fail(self, message):
        if self.process.poll() is None:
            self.process.kill()
        self.process.communicate()
        (self.folder / f"{self.name}.log").write_text("".join(self.log))
        raise MeasurementError(f"{self.name}: {message}; see {self.folder / (self.name + '.log')}")
