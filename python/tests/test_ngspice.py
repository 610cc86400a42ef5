# ------------------------------------------------------------------------------
# test_ngspice.py          steered ngspice sessions
# ------------------------------------------------------------------------------

import numpy
import pytest

from poicyc import ngspice, table

RC = """session test
V1 a 0 pwl(0 0)
R1 a b 1k
C1 b 0 1p
.tran 0.1n 30n
.save v(a) v(b)
.end
"""


def test_source_moved_between_stops(tmp_path):
    session = ngspice.Session(RC, tmp_path, "rc", minutes=1)
    try:
        assert session.advance(10e-9) >= 10e-9
        session.send("alter @v1[pwl] = [ 0 0 15n 0 16n 1 ]")
        session.advance(29e-9)
        data = session.table(["a", "b"])
    finally:
        assert session.close() >= 0
    at = lambda time: numpy.interp(time, data["time"], data["b"])
    assert at(9e-9) == pytest.approx(0, abs=1e-9)
    assert at(14.9e-9) == pytest.approx(0, abs=1e-9)
    # a 1 ns ramp into tau = 1 ns ends at 1/e, then closes in with tau
    assert at(20e-9) == pytest.approx(1 - (1 - numpy.exp(-1)) * numpy.exp(-4), abs=1e-4)
    assert (tmp_path / "rc.log").is_file()


def test_error_in_a_command_fails(tmp_path):
    session = ngspice.Session(RC, tmp_path, "rc", minutes=1)
    with pytest.raises(table.MeasurementError, match="rc"):
        session.send("alter @nosuch[pwl] = [ 0 0 ]", "print v(nosuch)")
    session.close()


def test_stop_after_the_end_fails(tmp_path):
    session = ngspice.Session(RC, tmp_path, "rc", minutes=1)
    with pytest.raises(table.MeasurementError, match="ended before"):
        session.advance(40e-9)
    session.close()


def test_garbled_deck_fails(tmp_path):
    with pytest.raises(table.MeasurementError):
        session = ngspice.Session(RC.replace("C1 b 0 1p", "C1 b 0 nosuch"), tmp_path, "rc", minutes=1)
        session.advance(10e-9)
