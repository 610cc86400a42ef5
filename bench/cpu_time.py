#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cpu_time.py              CPU seconds of a plain deck's run
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from poicyc import table  # noqa: E402


def main():
    if "SIGNOFF_DIR" not in os.environ:
        sys.exit("cpu_time.py: SIGNOFF_DIR must be set (signoff sets it)")
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    if not log.is_file():
        sys.exit(f"cpu_time.py: {log} is missing")
    try:
        print(f"cpu_s = {table.analysis_seconds(log.read_text()):.1f}")
    except table.MeasurementError as error:
        sys.exit(f"cpu_time.py: {log}: {error}")


if __name__ == "__main__":
    main()
