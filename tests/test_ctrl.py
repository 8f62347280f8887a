# ---------------------------------------------------------------------------
# test_ctrl.py: known answers for the test controller figures
# ---------------------------------------------------------------------------

import pathlib
import stat
import sys

import pytest

ROOT = pathlib.Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "flow"))
import ctrl_sim  # noqa: E402
import kick_flow  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------------------
# Icarus logs
# ---------------------------------------------------------------------------

def test_failures_counted():
    assert ctrl_sim.read_figure(case("ctrl_tb_two_fails.log"), "failures", "FAIL ") == 2


def test_unknown_outputs_counted():
    assert ctrl_sim.read_figure(case("ctrl_reset_three_unknown.log"), "unknown_outputs", "UNKNOWN ") == 3


def test_figures_are_not_mixed_up():
    text = case("ctrl_tb_two_fails.log") + case("ctrl_reset_three_unknown.log")
    assert ctrl_sim.read_figure(text, "failures", "FAIL ") == 2
    assert ctrl_sim.read_figure(text, "unknown_outputs", "UNKNOWN ") == 3


def test_a_longer_name_is_not_the_figure():
    text = "prior_failures = 5\nfailures = 0\n"
    assert ctrl_sim.read_figure(text, "failures", "FAIL ") == 0


@pytest.mark.parametrize("name, says", [("ctrl_tb_garbled.log", "not a count"),
                                        ("ctrl_tb_short_tally.log", "3 printed, 1 lines"),
                                        ("ctrl_tb_twice.log", "printed 2 times"),
                                        ("ctrl_tb_cut.log", "printed 0 times")])
def test_bad_log_fails(name, says):
    with pytest.raises(ctrl_sim.SimError, match=says):
        ctrl_sim.read_figure(case(name), "failures", "FAIL ")


def test_negative_count_fails():
    with pytest.raises(ctrl_sim.SimError, match="not a count"):
        ctrl_sim.read_figure("failures = -1\n", "failures", "FAIL ")


def test_missing_simulator_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(ctrl_sim, "IVERILOG", "noiverilog")
    assert ctrl_sim.main(["ctrl_sim.py", str(tmp_path)]) == 1
    assert "not found" in capsys.readouterr().err


def test_rtl_that_does_not_compile_fails(monkeypatch, tmp_path, capsys):
    broken = tmp_path / "kick_test.sv"
    broken.write_text("module kick_test (input logic tclk;\nendmodule\n")
    monkeypatch.setattr(ctrl_sim, "RTL", broken)
    assert ctrl_sim.main(["ctrl_sim.py", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "iverilog exited" in captured.err
    assert "failures =" not in captured.out


# ---------------------------------------------------------------------------
# Flow reports
# ---------------------------------------------------------------------------

def test_slacks_of_each_corner():
    assert kick_flow.read_slacks(case("sta_slow.log")) == (2.0505, 0.8092)
    assert kick_flow.read_slacks(case("sta_fast.log")) == (3.1638, 0.2137)


def test_corner_names_follow_the_log():
    slow = kick_flow.corner_figures("slow", case("sta_slow.log"))
    fast = kick_flow.corner_figures("fast", case("sta_fast.log"))
    assert slow == {"setup_slack_slow_ns": 2.0505, "hold_slack_slow_ns": 0.8092}
    assert fast == {"setup_slack_fast_ns": 3.1638, "hold_slack_fast_ns": 0.2137}


def test_negative_slack_keeps_its_sign():
    assert kick_flow.read_slacks(case("sta_negative.log")) == (-0.1234, 0.0420)


@pytest.mark.parametrize("name, says", [("sta_no_paths.log", "no constrained path"),
                                        ("sta_no_hold.log", "min: printed 0 times"),
                                        ("sta_garbled.log", "not a number")])
def test_bad_timing_log_fails(name, says):
    with pytest.raises(kick_flow.FlowError, match=says):
        kick_flow.read_slacks(case(name))


def test_route_violations_after_the_last_iteration():
    assert kick_flow.read_violations(CASES / "route_four.json") == 4


@pytest.mark.parametrize("name, says", [("route_no_total.json", "no detailedroute"),
                                        ("route_text_count.json", "not a count"),
                                        ("route_cut.json", "not JSON"),
                                        ("route_absent.json", "missing")])
def test_bad_route_metrics_fail(name, says):
    with pytest.raises(kick_flow.FlowError, match=says):
        kick_flow.read_violations(CASES / name)


def test_settings_printed_by_orfs():
    text = case("orfs_settings.log")
    assert kick_flow.read_setting(text, "CORNERS") == "slow fast"
    assert kick_flow.read_setting(text, "SLOW_LIB_FILES").endswith("__ss_100C_1v60.lib")
    assert kick_flow.read_setting(text, "FAST_LIB_FILES").endswith("__ff_n40C_1v95.lib")


def test_each_corner_gets_its_own_library():
    text = case("orfs_settings.log")
    assert kick_flow.corner_library(text, "slow").endswith("__ss_100C_1v60.lib")
    assert kick_flow.corner_library(text, "fast").endswith("__ff_n40C_1v95.lib")


def test_swapped_libraries_fail():
    with pytest.raises(kick_flow.FlowError, match="not one ss Liberty"):
        kick_flow.corner_library(case("orfs_settings_swapped.log"), "slow")
    with pytest.raises(kick_flow.FlowError, match="not one ff Liberty"):
        kick_flow.corner_library(case("orfs_settings_swapped.log"), "fast")


@pytest.mark.parametrize("name, says", [("LOG_DIR", "empty"), ("TYP_LIB_FILES", "printed 0 times")])
def test_bad_setting_fails(name, says):
    with pytest.raises(kick_flow.FlowError, match=says):
        kick_flow.read_setting(case("orfs_settings.log"), name)


def test_missing_flow_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert kick_flow.main(["kick_flow.py", str(tmp_path)]) == 1
    assert "FLOW_HOME" in capsys.readouterr().err


def test_failing_flow_step_fails(monkeypatch, tmp_path, capsys):
    tools = tmp_path / "tools"
    tools.mkdir()
    make = tools / "make"
    make.write_text("#!/bin/sh\necho 'Error: 3_3_place_gp failed'\nexit 2\n")
    make.chmod(make.stat().st_mode | stat.S_IXUSR)
    (tmp_path / "Makefile").write_text("")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    work = tmp_path / "work"
    assert kick_flow.main(["kick_flow.py", str(work)]) == 1
    assert "make exited 2" in capsys.readouterr().err
    assert "3_3_place_gp failed" in (work / "make.log").read_text()
