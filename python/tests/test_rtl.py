# ------------------------------------------------------------------------------
# test_rtl.py              counts of the Icarus benches
# ------------------------------------------------------------------------------

import pytest

from poicyc import rtl
from poicyc.table import MeasurementError

FAILING = """\
FAIL at 905425.0 ns: code 257, RSD sum of the decisions 513 (vin -0.450000000 V)
FAIL at 906425.0 ns: amplify 1 at 904625.0 ns selected 010, decision 1
1239 conversions, 146 of them within 1e-4 of a threshold
failures = 2
checks = 9913
"""


def test_reads_failures_and_checks():
    assert rtl.bench_counts(FAILING) == (2, 9913)


def test_clean_run_reads_zero_failures():
    assert rtl.bench_counts("1239 conversions\nfailures = 0\nchecks = 1500\n\n") == (0, 1500)


def test_missing_checks_line_fails():
    with pytest.raises(MeasurementError, match="does not end|ends with"):
        rtl.bench_counts("failures = 0\n")


def test_counts_in_the_wrong_order_fail():
    with pytest.raises(MeasurementError, match="ends with"):
        rtl.bench_counts("checks = 1500\nfailures = 0\n")


def test_garbled_count_fails():
    with pytest.raises(MeasurementError, match="ends with"):
        rtl.bench_counts("failures = 0\nchecks = 15x0\n")


def test_counts_that_are_not_last_fail():
    with pytest.raises(MeasurementError, match="ends with"):
        rtl.bench_counts("failures = 0\nchecks = 1500\nseq_bench.sv:700: $finish called at 1 (1ps)\n")


def test_unprinted_failure_fails():
    with pytest.raises(MeasurementError, match="1 failures printed, 2 counted"):
        rtl.bench_counts(FAILING.replace("FAIL at 906425.0 ns", "note at 906425.0 ns"))


def test_more_failures_than_checks_fail():
    with pytest.raises(MeasurementError, match="2 failures in 1 checks"):
        rtl.bench_counts(FAILING.replace("checks = 9913", "checks = 1"))


def test_fatal_stop_fails():
    with pytest.raises(MeasurementError, match="fatal"):
        rtl.bench_counts("FATAL: seq_bench.sv:380: seq_bench: no valid within 60 clocks\nfailures = 0\nchecks = 9\n")
