"""Tests of the flow bench's readings of OpenSTA and ORFS logs"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def read(name):
    return (CASES / name).read_text()


# constraint checks
def test_clean_constraints_count_nothing():
    counts = flow.setup_warnings(read("check_clean.log"), "check_clean.log")
    print(f"clean: {counts}")
    assert set(counts) == {figure for _, figure in flow.CHECKS}
    assert not any(counts.values())


def test_clock_on_a_missing_port_is_counted():
    counts = flow.setup_warnings(read("check_slip.log"), "check_slip.log")
    print(f"slip: {counts}")
    assert counts["unclocked_pins"] == 189
    assert counts["unconstrained_endpoints"] == 188
    assert counts["inputs_without_delay"] == 1


def test_unknown_warning_fails():
    with pytest.raises(flow.FlowError, match="unknown check_setup warning"):
        flow.setup_warnings(read("check_unknown.log"), "check_unknown.log")


def test_check_that_did_not_finish_fails():
    with pytest.raises(flow.FlowError, match="did not finish"):
        flow.setup_warnings(read("check_cut.log"), "check_cut.log")


# stage logs
def test_stage_times_sum_the_step_logs(tmp_path):
    (tmp_path / "5_1_grt.log").write_text(read("5_1_grt.log"))
    (tmp_path / "5_2_route.log").write_text(read("5_1_grt.log"))
    assert flow.stage_times(tmp_path, "5_1") == pytest.approx((51.2, 139.52))
    assert flow.stage_times(tmp_path, ("5_1", "5_2")) == pytest.approx((102.4, 279.04))


def test_stage_without_a_time_gives_none(tmp_path):
    (tmp_path / "5_1_grt.log").write_text("Took 11 seconds: pin_access\n")
    assert flow.stage_times(tmp_path, "5_1") is None


def test_tagged_figure_must_be_there():
    assert flow.tagged("setup = 0.0123\nhold = 0.0045\n", "hold", "sta.log") == "0.0045"
    with pytest.raises(flow.FlowError, match="no setup"):
        flow.tagged("hold = 0.0045\n", "setup", "sta.log")
