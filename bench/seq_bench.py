#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# seq_bench.py             sequencer bench around the converter model
# ------------------------------------------------------------------------------

import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from poicyc import rtl, table  # noqa: E402

SOURCES = ["rtl/poicyc_sequencer.sv", "model/poicyc_stage.sv", "model/poicyc_model.sv", "tests/rtl/seq_bench.sv"]
SHOWN_FAILURES = 20


def run(command, log):
    with open(log, "w") as output:
        return subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT).returncode


def tail(path, count=10):
    return "\n".join(path.read_text(errors="replace").splitlines()[-count:])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq_bench").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise table.MeasurementError(f"{tool} is not installed")

    # build from source
    image = folder / "seq_bench.vvp"
    build_log = folder / "iverilog.log"
    if run(["iverilog", "-g2012", "-s", "seq_bench", "-o", str(image), *SOURCES], build_log) != 0:
        raise table.MeasurementError(f"iverilog failed:\n{tail(build_log)}")

    # run and count
    log = folder / "seq_bench.log"
    status = run(["vvp", "-n", str(image)], log)
    if status != 0:
        raise table.MeasurementError(f"vvp stopped with status {status}:\n{tail(log)}")
    text = log.read_text(errors="replace")
    failures, checks = rtl.bench_counts(text)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    shown = [line for line in text.splitlines() if line.startswith("FAIL at ")][:SHOWN_FAILURES]
    for line in shown:
        print(line)
    if failures > len(shown):
        print(f"{failures - len(shown)} more failures in {log}")
    print(f"failures = {failures}")
    print(f"checks = {checks}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except table.MeasurementError as error:
        sys.exit(f"seq_bench.py: {error}")
