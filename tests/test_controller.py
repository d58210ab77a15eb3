import re
import shutil
import subprocess
from pathlib import Path

import pytest

from batchopexg import controller_flow

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
LOGIC_RTL = [ROOT / "rtl" / name for name in ("test_controller.sv", "reset_sequencer.sv", "channel_logic.sv")]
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


def reset_test(*netlists):
    return subprocess.run([ROOT / "tests/controller/run_reset.sh", *netlists], cwd=ROOT, capture_output=True, text=True)


def test_reset_counts_unknown_and_floating_outputs():
    done = reset_test(CASES / "controller_unreset.v")
    assert done.returncode == 0, done.stderr
    assert done.stdout == "unknown_outputs = 3\n"


def test_reset_of_the_rtl_is_clean():
    done = reset_test(*LOGIC_RTL)
    assert done.returncode == 0, done.stderr
    assert done.stdout == "unknown_outputs = 0\n"


def test_reset_fails_without_a_netlist():
    done = reset_test()
    assert done.returncode != 0
    assert "unknown_outputs" not in done.stdout


@pytest.mark.parametrize("netlist", [CASES / "controller_reset_garbled.v", CASES / "no_such_netlist.v"])
def test_reset_fails_without_a_readable_netlist(netlist):
    done = reset_test(netlist)
    assert done.returncode != 0
    assert "unknown_outputs" not in done.stdout


# The testbench on a copy of the RTL, with a planted release at the rising edge

def bench_figures(rtl_folder, work):
    vvp = work / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", vvp, *(rtl_folder / path.name for path in LOGIC_RTL),
                    ROOT / "tests/controller/controller_tb.sv"], check=True)
    out = subprocess.run(["vvp", "-n", vvp], check=True, capture_output=True, text=True).stdout
    return {name: int(value) for name, value in re.findall(r"(?m)^(failures|checks) = (\d+)$", out)}


def test_bench_passes_the_rtl(tmp_path):
    found = bench_figures(ROOT / "rtl", tmp_path)
    assert found["failures"] == 0
    assert found["checks"] > 50000


def test_bench_catches_a_release_at_the_rising_edge(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    subprocess.run(["git", "apply", ROOT / "tests/controller/sequencer_rising_release.patch"], cwd=tmp_path, check=True)
    assert "posedge CLK or negedge enabled)\n    if (!enabled) running" in (tmp_path / "rtl/reset_sequencer.sv").read_text()
    found = bench_figures(tmp_path / "rtl", tmp_path)
    assert found["failures"] > 100
