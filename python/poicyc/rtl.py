# ------------------------------------------------------------------------------
# rtl.py                   counts printed by the Icarus benches
# ------------------------------------------------------------------------------

import re

from .table import MeasurementError

COUNT = re.compile(r"^(failures|checks) = (\d+)$")


def bench_counts(text):
    """(failures, checks) from the two closing lines of a self-checking bench's log."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if any(line.startswith("FATAL") for line in lines):
        raise MeasurementError("the bench stopped on a fatal error")
    if len(lines) < 2:
        raise MeasurementError("the log does not end with 'failures = N' and 'checks = N'")
    closing = [COUNT.match(line) for line in lines[-2:]]
    if not all(closing) or [match.group(1) for match in closing] != ["failures", "checks"]:
        raise MeasurementError(f"the log ends with {lines[-2:]!r}, not 'failures = N' and 'checks = N'")
    failures, checks = (int(match.group(2)) for match in closing)
    printed = sum(line.startswith("FAIL at ") for line in lines)
    if printed != failures:
        raise MeasurementError(f"{printed} failures printed, {failures} counted")
    if failures > checks:
        raise MeasurementError(f"{failures} failures in {checks} checks")
    return failures, checks
