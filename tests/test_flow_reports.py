import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import reports  # noqa: E402
from reports import ReportError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# routed timing

def test_setup_slack_keeps_its_sign():
    assert reports.worst_slack(case("setup_slow.rpt"), "max", reports.SETUP_LIBERTY) == pytest.approx(-0.139, abs=1e-6)


def test_hold_slack():
    assert reports.worst_slack(case("hold_fast.rpt"), "min", reports.HOLD_LIBERTY) == pytest.approx(0.222, abs=1e-6)


def test_setup_at_the_fast_corner_fails():
    text = case("setup_slow.rpt").replace("ss_100C_1v60", "ff_n40C_1v95")
    with pytest.raises(ReportError, match="timed with"):
        reports.worst_slack(text, "max", reports.SETUP_LIBERTY)


def test_hold_report_is_not_read_as_setup():
    text = case("hold_fast.rpt").replace("ff_n40C_1v95", "ss_100C_1v60")
    with pytest.raises(ReportError):
        reports.worst_slack(text, "max", reports.SETUP_LIBERTY)


@pytest.mark.parametrize("garbled", ["worst slack max -0.1x39", "worst slack max", "worst slack -0.139"])
def test_garbled_slack_fails(garbled):
    text = case("setup_slow.rpt").replace("worst slack max -0.139", garbled)
    with pytest.raises(ReportError):
        reports.worst_slack(text, "max", reports.SETUP_LIBERTY)


def test_two_worst_slacks_fail():
    text = case("setup_slow.rpt") + "worst slack max 0.500\n"
    with pytest.raises(ReportError, match="2 matches"):
        reports.worst_slack(text, "max", reports.SETUP_LIBERTY)


# routing violations

def test_clean_route():
    assert reports.drc_count(case("drc_clean.rpt"), case("route_clean.log")) == 0
    assert reports.antenna_count(case("route_clean.log")) == 0


def test_violations_left_by_routing():
    assert reports.drc_count(case("drc_two.rpt"), case("route_dirty.log")) == 2
    assert reports.antenna_count(case("route_dirty.log")) == 1


def test_last_routing_count_counts_in_both_orders():
    rising = case("route_dirty.log").replace("Number of violations = 135.", "Number of violations = 0.")
    assert reports.drc_count(case("drc_two.rpt"), rising) == 2
    assert reports.drc_count(case("drc_clean.rpt"), case("route_clean.log")) == 0


def test_last_antenna_check_counts_in_both_orders():
    log = case("route_dirty.log")
    swapped = log.replace("Found 0 net violations", "Found X net violations")
    swapped = swapped.replace("Found 1 net violations", "Found 0 net violations").replace("Found X", "Found 1")
    assert reports.antenna_count(log) == 1
    assert reports.antenna_count(swapped) == 0


def test_report_and_log_disagree():
    with pytest.raises(ReportError, match="2 in the log"):
        reports.drc_count(case("drc_clean.rpt"), case("route_dirty.log"))
    with pytest.raises(ReportError, match="2 violations in the report, 0"):
        reports.drc_count(case("drc_two.rpt"), case("route_clean.log"))


def test_unfinished_route_fails():
    log = "\n".join(line for line in case("route_clean.log").splitlines() if not line.startswith("Elapsed"))
    with pytest.raises(ReportError, match="did not finish"):
        reports.drc_count(case("drc_clean.rpt"), log)
    with pytest.raises(ReportError, match="did not finish"):
        reports.antenna_count(log)


def test_route_log_without_count_fails():
    log = "\n".join(line for line in case("route_clean.log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(ReportError, match="not found"):
        reports.drc_count(case("drc_clean.rpt"), log)


# power

def test_power_in_milliwatts():
    assert reports.total_power_mw(case("power_typical.rpt")) == pytest.approx(0.7739054, rel=1e-6)


def test_power_at_another_corner_fails():
    text = case("power_typical.rpt").replace("tt_025C_1v80", "ss_100C_1v60")
    with pytest.raises(ReportError, match="timed with"):
        reports.total_power_mw(text)


def test_power_without_activity_fails():
    text = case("power_typical.rpt").replace("vcd          1275", "vcd          0").replace(
        "unannotated     0", "unannotated     1275")
    with pytest.raises(ReportError, match="no activity"):
        reports.total_power_mw(text)


@pytest.mark.parametrize("old, new", [
    ("7.739054e-04 100.0%", "100.0%"),
    ("Total                5.685940e-04", "Total                5.6859x0e-04"),
    ("Power (Watts)", "Power"),
])
def test_garbled_power_fails(old, new):
    text = case("power_typical.rpt")
    assert old in text
    with pytest.raises(ReportError):
        reports.total_power_mw(text.replace(old, new))


def test_total_must_be_the_sum():
    text = case("power_typical.rpt").replace("7.739054e-04 100.0%", "1.739054e-03 100.0%")
    with pytest.raises(ReportError, match="sum"):
        reports.total_power_mw(text)


# the bench's figures from a flow folder

def flow_folder(root, dirty=False):
    reports_folder = root / "reports/sky130hd/sequencer/base"
    logs_folder = root / "logs/sky130hd/sequencer/base"
    reports_folder.mkdir(parents=True)
    logs_folder.mkdir(parents=True)
    shutil.copy(CASES / ("drc_two.rpt" if dirty else "drc_clean.rpt"), reports_folder / "5_route_drc.rpt")
    (reports_folder / "drt_antennas.log").write_text("")
    shutil.copy(CASES / ("route_dirty.log" if dirty else "route_clean.log"), logs_folder / "5_2_route.log")
    shutil.copy(CASES / "setup_slow.rpt", root / "timing_setup.rpt")
    shutil.copy(CASES / "hold_fast.rpt", root / "timing_hold.rpt")
    shutil.copy(CASES / "power_typical.rpt", root / "power.rpt")
    return root


def run(folder):
    return subprocess.run([sys.executable, str(ROOT / "flow" / "reports.py"), str(folder)],
                          capture_output=True, text=True)


def test_printed_figures(tmp_path):
    result = run(flow_folder(tmp_path, dirty=True))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "violations = 3",
        "setup_slack_ns = -0.139",
        "hold_slack_ns = 0.222",
        "sequencer_power_mw = 0.7739",
    ]


@pytest.mark.parametrize("missing", ["power.rpt", "timing_hold.rpt",
                                     "reports/sky130hd/sequencer/base/drt_antennas.log"])
def test_missing_report_prints_no_figure(tmp_path, missing):
    folder = flow_folder(tmp_path)
    (folder / missing).unlink()
    result = run(folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "missing" in result.stderr
