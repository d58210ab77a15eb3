import shutil
import subprocess
from pathlib import Path

import pytest

from batchopexg import controller_flow

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
TIMING = (CASES / "controller_timing.log").read_text()
ROUTE_LOG = (CASES / "controller_route.log").read_text()
ROUTE_REPORT = (CASES / "controller_route_drc.rpt").read_text()


def timing_lines(slow_setup, fast_setup, slow_hold, fast_hold):
    return (f"slack slow setup {slow_setup}\nslack slow hold {slow_hold}\n"
            f"slack fast setup {fast_setup}\nslack fast hold {fast_hold}\n")


def test_slacks_known_answer():
    found = controller_flow.slacks(TIMING)
    assert found == {("slow", "setup"): -0.25, ("slow", "hold"): 0.4, ("fast", "setup"): 1.5, ("fast", "hold"): 0.08}


@pytest.mark.parametrize("slow, fast", [(0.3, 0.6), (0.6, 0.3), (-0.3, 0.6), (0.6, -0.3)])
def test_worst_corner_in_both_orders(tmp_path, slow, fast):
    write_work(tmp_path, timing_lines(slow, fast, fast, slow) + "[INFO ANT-0002] Found 0 net violations.\n")
    values = controller_flow.figures(tmp_path)
    assert values["setup_slack_ns"] == min(slow, fast)
    assert values["hold_slack_ns"] == min(slow, fast)
    assert values["setup_slack_slow_ns"] == slow
    assert values["hold_slack_fast_ns"] == slow


@pytest.mark.parametrize("text", [
    "slack slow setup 0.5\nslack slow hold 0.1\nslack fast setup 0.5\n",
    timing_lines(0.5, "nan", 0.1, 0.1),
    timing_lines(0.5, "1e+30", 0.1, 0.1),
    timing_lines(0.5, "0.5ns", 0.1, 0.1),
    timing_lines(0.5, 0.5, 0.1, 0.1) + "slack slow setup 0.7\n",
    timing_lines(0.5, 0.5, 0.1, 0.1).replace("fast", "typ"),
    "",
])
def test_slacks_refuse_missing_or_garbled(text):
    with pytest.raises(controller_flow.Unreadable):
        controller_flow.slacks(text)


def test_route_violations_from_log_and_report():
    assert controller_flow.route_violations(ROUTE_LOG, ROUTE_REPORT) == 2
    assert controller_flow.route_violations(ROUTE_LOG.replace("= 2.", "= 0."), "") == 0


@pytest.mark.parametrize("log, report", [
    (ROUTE_LOG.replace("= 2.", "= 3."), ROUTE_REPORT),
    (ROUTE_LOG.replace("DRT-0199", "DRT-0198"), ROUTE_REPORT),
    (ROUTE_LOG, "Short at 40.08 52.5\nSpacing at 61.2 30.1\n"),
    ("", ""),
])
def test_route_violations_refuse_disagreement_or_garbage(log, report):
    with pytest.raises(controller_flow.Unreadable):
        controller_flow.route_violations(log, report)


def test_antenna_violations():
    assert controller_flow.antenna_violations(TIMING) == 1
    with pytest.raises(controller_flow.Unreadable):
        controller_flow.antenna_violations("slack slow setup 1.0\n")


def write_work(work, timing):
    (work / "timing.log").write_text(timing)
    for folder in (controller_flow.LOGS, controller_flow.REPORTS):
        (work / folder).mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / "controller_route.log", work / controller_flow.LOGS / "5_2_route.log")
    shutil.copy(CASES / "controller_route_drc.rpt", work / controller_flow.REPORTS / "5_route_drc.rpt")


def test_main_prints_figures(tmp_path, capsys):
    write_work(tmp_path, TIMING)
    assert controller_flow.main(["controller_flow", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "violations = 3\n" in out
    assert "setup_slack_ns = -0.25\n" in out
    assert "hold_slack_ns = 0.08\n" in out


def test_main_fails_on_a_missing_report(tmp_path, capsys):
    write_work(tmp_path, TIMING)
    (tmp_path / controller_flow.REPORTS / "5_route_drc.rpt").unlink()
    assert controller_flow.main(["controller_flow", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


def reset_test(netlist):
    return subprocess.run([ROOT / "tests/controller/run_reset.sh", netlist], cwd=ROOT, capture_output=True, text=True)


def test_reset_counts_unknown_and_floating_outputs():
    done = reset_test(CASES / "controller_unreset.v")
    assert done.returncode == 0, done.stderr
    assert done.stdout == "unknown_outputs = 2\n"


def test_reset_of_the_rtl_is_clean():
    done = reset_test(ROOT / "rtl/test_controller.sv")
    assert done.returncode == 0, done.stderr
    assert done.stdout == "unknown_outputs = 0\n"


@pytest.mark.parametrize("netlist", [CASES / "controller_reset_garbled.v", CASES / "no_such_netlist.v"])
def test_reset_fails_without_a_readable_netlist(netlist):
    done = reset_test(netlist)
    assert done.returncode != 0
    assert "unknown_outputs" not in done.stdout
