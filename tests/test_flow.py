"""flow/figures.py on short typed-in excerpts of the router's log and DRC report and of flow/sta.tcl's reports."""
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
spec = importlib.util.spec_from_file_location("flow_figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)
ReportError = figures.ReportError


def text(name):
    return (CASES / name).read_text()


# ROUTING

def test_route_clean():
    assert figures.route_violations(text("route_clean.log"), text("drc_clean.rpt")) == 0


def test_route_violations_left():
    assert figures.route_violations(text("route_left.log"), text("drc_left.rpt")) == 2


def test_route_log_and_drc_report_disagree():
    with pytest.raises(ReportError, match="lists 2"):
        figures.route_violations(text("route_clean.log"), text("drc_left.rpt"))
    with pytest.raises(ReportError, match="lists 0"):
        figures.route_violations(text("route_left.log"), text("drc_clean.rpt"))


def test_route_unfinished_or_unread():
    with pytest.raises(ReportError, match="completed"):
        figures.route_violations(text("route_unfinished.log"), text("drc_clean.rpt"))
    with pytest.raises(ReportError, match="Number of violations"):
        figures.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")
    garbled = text("route_clean.log").replace("Number of violations = 0.", "Number of violations = O.")
    with pytest.raises(ReportError):
        # the last count is unreadable, so the one before it would be taken: the DRC report then disagrees
        figures.route_violations(garbled, text("drc_clean.rpt"))
    with pytest.raises(ReportError, match="no violation entry"):
        figures.route_violations(text("route_clean.log"), "Short at met1\n")


# TIMING

def test_slow_corner_known_answers():
    report = text("sta_slow.rpt")
    assert figures.worst_slack(report, "setup") == pytest.approx(-0.2367, abs=1e-9)
    assert figures.worst_slack(report, "hold") == pytest.approx(0.3531, abs=1e-9)
    assert figures.corner_of(report) == ("slow", "sky130_fd_sc_hd__ss_100C_1v60.lib")


def test_worst_path_in_either_order():
    for name in ("sta_slow.rpt", "sta_slow_reversed.rpt"):
        report = text(name)
        assert figures.path_slacks(figures.section(report, "setup"), "max") in ([1.3148, -0.2367], [-0.2367, 1.3148])
        assert figures.worst_slack(report, "setup") == pytest.approx(-0.2367, abs=1e-9)
        assert figures.worst_slack(report, "hold") == pytest.approx(0.3531, abs=1e-9)


def test_fast_corner_setup_and_hold_not_swapped():
    report = text("sta_fast.rpt")
    assert figures.worst_slack(report, "setup") == pytest.approx(1.3095, abs=1e-9)
    assert figures.worst_slack(report, "hold") == pytest.approx(0.1231, abs=1e-9)


def test_swapped_sections_fail():
    report = text("sta_slow.rpt")
    swapped = report.replace("== setup", "== hold_").replace("== hold\n", "== setup\n").replace("== hold_", "== hold")
    with pytest.raises(ReportError, match="path type"):
        figures.worst_slack(swapped, "setup")


def test_missing_section_fails():
    report = text("sta_slow.rpt")
    without_hold = report[:report.index("== hold")] + report[report.index("== worst"):]
    assert figures.worst_slack(without_hold, "setup") == pytest.approx(-0.2367, abs=1e-9)
    with pytest.raises(ReportError, match="no section 'hold'"):
        figures.worst_slack(without_hold, "hold")
    with pytest.raises(ReportError, match="no section 'power'"):
        figures.logic_power_w(report)


def test_garbled_slack_lines_fail():
    report = text("sta_slow.rpt")
    for old, new in (("-0.2367   slack (VIOLATED)", "-0.2a67   slack (VIOLATED)"),
                     ("-0.2367   slack (VIOLATED)", "0.2367   slack (VIOLATED)"),
                     ("1.3148   slack (MET)", "-1.3148   slack (MET)"),
                     ("1.3148   slack (MET)", "")):
        with pytest.raises(ReportError):
            figures.worst_slack(report.replace(old, new), "setup")
    with pytest.raises(ReportError, match="unread lines"):
        figures.worst_slack(report.replace("Startpoint: ", "Start point: "), "setup")
    with pytest.raises(ReportError, match="found no path"):
        head = report[:report.index("== setup")] + "== setup\nNo paths found.\n"
        figures.worst_slack(head + report[report.index("== hold"):], "setup")


def test_empty_section_fails():
    report = text("sta_fast.rpt")
    empty = report[:report.index("== setup")] + "== setup\n\n" + report[report.index("== hold"):]
    with pytest.raises(ReportError, match="no path"):
        figures.worst_slack(empty, "setup")
    assert figures.worst_slack(empty, "hold") == pytest.approx(0.1231, abs=1e-9)


def test_worst_slack_must_agree():
    report = text("sta_slow.rpt").replace("setup -0.2367", "setup -0.5367")
    with pytest.raises(ReportError, match="worst slack"):
        figures.worst_slack(report, "setup")


# POWER

def test_energy_known_answer():
    power = figures.logic_power_w(text("sta_typical.rpt"))
    assert power == pytest.approx(1.171377e-3, rel=1e-9)
    # 1.171377 mW at 4 Gb/s
    assert figures.energy_pj_per_bit(power) == pytest.approx(0.29284425, rel=1e-6)


def test_power_garbled_fails():
    report = text("sta_typical.rpt")
    with pytest.raises(ReportError, match="add up"):
        figures.logic_power_w(report.replace("1.171377e-03 100.0%", "2.171377e-03 100.0%"))
    with pytest.raises(ReportError, match="unread"):
        figures.logic_power_w(report.replace("1.171377e-03 100.0%", "1.17I377e-03 100.0%"))
    with pytest.raises(ReportError, match="Watts"):
        figures.logic_power_w(report.replace("(Watts)", ""))


# THE COMMAND

def run(tmp_path, **replace):
    files = {"route-log": "route_clean.log", "drc": "drc_clean.rpt", "slow": "sta_slow.rpt",
             "fast": "sta_fast.rpt", "typical": "sta_typical.rpt"}
    files.update(replace)
    args = []
    for option, name in files.items():
        args += [f"--{option}", str(CASES / name) if name else str(tmp_path / "absent.rpt")]
    return subprocess.run([sys.executable, str(ROOT / "flow" / "figures.py"), *args], capture_output=True, text=True)


def test_command_prints_the_figures(tmp_path):
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["route_violations = 0", "setup_slack_ss_ns = -0.2367",
                                        "hold_slack_ss_ns = 0.3531", "setup_slack_ff_ns = 1.3095",
                                        "hold_slack_ff_ns = 0.1231", "energy_pj_per_bit = 0.2928"]


def test_command_fails_without_figures(tmp_path):
    for replace in ({"typical": None}, {"drc": None}, {"slow": "sta_fast.rpt"}, {"route-log": "route_unfinished.log"}):
        done = run(tmp_path, **replace)
        assert done.returncode != 0
        assert " = " not in done.stdout
