# ------------------------------------------------------------------------------
# test_openroad.py         OpenROAD and OpenSTA report readers
# ------------------------------------------------------------------------------

import pytest

from poicyc import openroad
from poicyc.table import MeasurementError

POWER = """\
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           3.807349e-05 1.334861e-07 9.541028e-08 3.830238e-05  74.0%
Clock                5.341326e-06 6.238664e-06 1.610490e-08 1.159610e-05  22.4%
------------------------------------------------------------------------
Total                4.416163e-05 7.375860e-06 2.362525e-07 5.177374e-05 100.0%
                            85.3%        14.2%         0.5%
"""

DRC = """\
  violation type: Short
    srcs: net12 net40
    bbox = ( 40.1, 50.2 ) - ( 40.3, 50.4 ) on Layer Metal2
  violation type: Metal Spacing
    srcs: net7 PIN/_301_/Y
    bbox = ( 60.1, 20.2 ) - ( 60.3, 20.4 ) on Layer Metal1
"""


def test_worst_slack_takes_its_side():
    text = "worst slack max 18.0418\nworst slack min -0.3182\n"
    assert openroad.worst_slack(text, "max") == 18.0418
    assert openroad.worst_slack(text, "min") == -0.3182
    assert openroad.worst_slack("worst slack min 0.5\nworst slack max 2.5\n", "max") == 2.5


def test_worst_slack_needs_a_timed_path():
    with pytest.raises(MeasurementError, match="no 'worst slack min'"):
        openroad.worst_slack("worst slack max 1.0\n", "min")
    with pytest.raises(MeasurementError, match="no path"):
        openroad.worst_slack("worst slack max INF\n", "max")
    with pytest.raises(MeasurementError, match="not a number"):
        openroad.worst_slack("worst slack max 1.0e\n", "max")


def test_total_power_in_watts():
    assert openroad.total_power(POWER) == pytest.approx(51.77374e-6)


def test_power_parts_must_add_up():
    with pytest.raises(MeasurementError, match="add up"):
        openroad.total_power(POWER.replace("7.375860e-06", "7.375860e-05"))
    with pytest.raises(MeasurementError, match="Total"):
        openroad.total_power(POWER.replace("Total ", "Sum "))
    with pytest.raises(MeasurementError, match="Watts"):
        openroad.total_power("Total 1 2 3 6\n")


def test_antenna_count_is_the_last_check():
    log = "[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 4 pin violations.\n"
    assert openroad.antenna_violations(log) == 3
    assert openroad.antenna_violations(log + "[INFO ANT-0002] Found 0 net violations.\n") == 0
    with pytest.raises(MeasurementError, match="ANT-0002"):
        openroad.antenna_violations("[INFO ANT-0001] Found 0 pin violations.\n")


def test_route_violations_agree_with_the_report():
    log = "[INFO DRT-0199]   Number of violations = 7.\n[INFO DRT-0199]   Number of violations = 2.\n"
    assert openroad.route_violations(log, DRC) == 2
    assert openroad.route_violations("[INFO DRT-0199]   Number of violations = 0.\n", "") == 0
    with pytest.raises(MeasurementError, match="lists 2"):
        openroad.route_violations("[INFO DRT-0199]   Number of violations = 0.\n", DRC)
    with pytest.raises(MeasurementError, match="DRT-0199"):
        openroad.route_violations("Number of violations: 0\n", "")
