# ------------------------------------------------------------------------------
# test_table.py            ngspice tables and figures
# ------------------------------------------------------------------------------

import pytest

from poicyc import table


def write(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    return path


def test_reads_columns_by_name(tmp_path):
    path = write(tmp_path, " time  vin  valid\n 0 0.1 0\n 1e-9 0.2 1.2\n")
    data = table.read_wrdata(path, ["valid", "vin"])
    assert list(data["vin"]) == [0.1, 0.2]
    assert list(data["valid"]) == [0, 1.2]


def test_node_voltages_answer_to_their_node_name(tmp_path):
    path = write(tmp_path, " time  vin  v(valid)\n 0 0.1 0\n 1e-9 0.2 1.2\n")
    assert list(table.read_wrdata(path, ["valid"])["valid"]) == [0, 1.2]


def test_missing_file_fails(tmp_path):
    with pytest.raises(table.MeasurementError, match="no such"):
        table.read_wrdata(tmp_path / "absent.txt", ["vin"])


def test_missing_column_fails(tmp_path):
    with pytest.raises(table.MeasurementError, match="no column valid"):
        table.read_wrdata(write(tmp_path, "time vin\n0 1\n"), ["valid"])


def test_garbled_row_fails(tmp_path):
    with pytest.raises(table.MeasurementError):
        table.read_wrdata(write(tmp_path, "time vin\n0 1\n1e-9 x\n"), ["vin"])
    with pytest.raises(table.MeasurementError):
        table.read_wrdata(write(tmp_path, "time vin\n0 1\n1e-9\n"), ["vin"])
    with pytest.raises(table.MeasurementError, match="backwards"):
        table.read_wrdata(write(tmp_path, "time vin\n1e-9 1\n0 1\n"), ["vin"])


def test_figures_and_need():
    values = table.figures("gain = 2.001\nnoise = nan\nx = failed\ngain = 2.002\n")
    assert values["gain"] == 2.002
    assert table.need(values, "gain") == [2.002]
    with pytest.raises(table.MeasurementError, match="noise"):
        table.need(values, "noise")
    with pytest.raises(table.MeasurementError, match="x"):
        table.need(values, "x")


def test_analysis_seconds_takes_the_last_report():
    log = "Total analysis time (seconds) = 1.5\nx = 2\nTotal analysis time (seconds) = 284.007\n"
    assert table.analysis_seconds(log) == 284.007


def test_missing_analysis_time_fails():
    with pytest.raises(table.MeasurementError, match="rusage time"):
        table.analysis_seconds("x = 1\n")


def test_inner_node_voltages_answer_to_their_path(tmp_path):
    path = write(tmp_path, " time  v(xst.sump)\n 0 0.3\n 1e-9 0.31\n")
    assert list(table.read_wrdata(path, ["xst.sump"])["xst.sump"]) == [0.3, 0.31]
