from pathlib import Path

import pytest

from frontend_measure import MeasurementError
from frontend_measure.ctrl_flow import corner_slacks, make_variables, route_violations, worst_slacks

CASES = Path(__file__).parent / "cases" / "ctrl_flow"


def case(name):
    return (CASES / name).read_text()


def test_corner_slacks_known():
    assert corner_slacks(case("sta_slow.log")) == (1.25, 0.31)
    assert corner_slacks(case("sta_fast.log")) == (2.4, -0.042)


def test_worst_over_corners_either_order():
    slow, fast = corner_slacks(case("sta_slow.log")), corner_slacks(case("sta_fast.log"))
    assert worst_slacks({"slow": slow, "fast": fast}) == (1.25, -0.042)
    assert worst_slacks({"fast": fast, "slow": slow}) == (1.25, -0.042)
    assert worst_slacks({"slow": (-0.5, 0.2), "fast": (0.7, 0.1)}) == (-0.5, 0.1)
    assert worst_slacks({"fast": (0.7, 0.1), "slow": (-0.5, 0.2)}) == (-0.5, 0.1)
    with pytest.raises(MeasurementError):
        worst_slacks({})


def test_negative_slack_kept():
    text = case("sta_slow.log").replace("worst slack max 1.2500", "worst slack max -0.3750")
    assert corner_slacks(text) == (-0.375, 0.31)


@pytest.mark.parametrize("old, new", [
    ("timing done\n", ""),
    ("worst slack min 0.3100\n", ""),
    ("worst slack max 1.2500", "worst slack max INF"),
    ("worst slack max 1.2500", "worst slack max 1.25.0"),
    ("worst slack min 0.3100\n", "worst slack min 0.3100\nworst slack min 0.2000\n"),
    ("check_setup end\n", "Warning: There are 8 output ports missing set_output_delay.\ncheck_setup end\n"),
    ("check_setup begin\n", ""),
    ("unconnected clkload0/X\n", ""),
    ("Found 0 partially", "Found 2 partially"),
    ("Found 1 unannotated drivers.\n clkload0/X\n", "Found 2 unannotated drivers.\n clkload0/X\n"),
    ("timing done", "Error: sta_slow.log line 7, unknown command.\ntiming done"),
])
def test_corner_slacks_garbled(old, new):
    text = case("sta_slow.log")
    assert old in text
    with pytest.raises(MeasurementError):
        corner_slacks(text.replace(old, new))


def test_corner_slacks_empty():
    with pytest.raises(MeasurementError):
        corner_slacks("")


def test_route_violations_last_count():
    assert route_violations(case("route.log"), case("route_drc.rpt")) == 2
    clean = case("route.log") + "[INFO DRT-0199]   Number of violations = 0.\n"
    assert route_violations(clean, "") == 0


def test_route_violations_errors():
    with pytest.raises(MeasurementError):
        route_violations(case("route.log"), "")
    with pytest.raises(MeasurementError):
        route_violations("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(MeasurementError):
        route_violations(case("route.log").replace("= 2.", "= two."), case("route_drc.rpt"))
    with pytest.raises(MeasurementError):
        route_violations(case("route.log").replace("= 2.", "= 3."), case("route_drc.rpt"))


def test_make_variables():
    values = make_variables(case("variables.txt"))
    assert values["DESIGN_NAME"] == "test_ctrl"
    assert values["SLOW_LIB_FILES"].endswith("ss_100C_1v60.lib")
    assert values["FAST_LIB_FILES"].endswith("ff_n40C_1v95.lib")
    with pytest.raises(MeasurementError):
        make_variables(case("variables.txt").replace("SDC_FILE:", "SDC:"))
    with pytest.raises(MeasurementError):
        make_variables(case("variables.txt").replace("test_ctrl\n", "\n", 1))
