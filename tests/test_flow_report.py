"""Tests of the reader of the rf_bist flow's reports."""
import re
import shutil
from pathlib import Path

import pytest

import flow_report

CASES = Path(__file__).parent / "cases"

# where each case goes in a flow's WORK_HOME
LAYOUT = {
    "flow_report_slow.txt": "reports/sky130hd/rf_bist/base/6_corner_slow.rpt",
    "flow_report_fast.txt": "reports/sky130hd/rf_bist/base/6_corner_fast.rpt",
    "flow_report_drc.txt": "reports/sky130hd/rf_bist/base/5_route_drc.rpt",
    "flow_report_antennas.txt": "reports/sky130hd/rf_bist/base/drt_antennas.log",
    "flow_report_route.txt": "logs/sky130hd/rf_bist/base/5_2_route.log",
}

KNOWN = {
    "violations": 3,
    "setup_slack_slow_ns": -0.3125,
    "hold_slack_slow_ns": 0.25,
    "setup_slack_fast_ns": 1.625,
    "hold_slack_fast_ns": 0.0625,
    "derate_pct": 5.0,
}


@pytest.fixture
def work(tmp_path):
    for case, place in LAYOUT.items():
        (tmp_path / place).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, tmp_path / place)
    return tmp_path


def edit(work, case, old, new):
    path = work / LAYOUT[case]
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def reverse_paths(text, title):
    """The same report with the paths of one section in the opposite order."""
    head, rest = text.split(f"== {title}\n", 1)
    body, tail = rest.split("\n== ", 1)
    summary, *paths = re.split(r"(?m)^(?=Startpoint:)", body)
    paths = [path.rstrip("\n") + "\n\n" for path in paths]
    return f"{head}== {title}\n{summary}{''.join(reversed(paths))}\n== {tail}"


def test_known_answer(work):
    found = flow_report.figures(work)
    assert found.keys() == KNOWN.keys()
    assert found["violations"] == KNOWN["violations"]
    for name, value in KNOWN.items():
        assert found[name] == pytest.approx(value, abs=1e-6), name


def test_main_prints_each_figure_once(work, capsys):
    assert flow_report.main([str(work)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["violations = 3", "setup_slack_slow_ns = -0.3125", "hold_slack_slow_ns = 0.2500",
                     "setup_slack_fast_ns = 1.6250", "hold_slack_fast_ns = 0.0625", "derate_pct = 5.0000"]


@pytest.mark.parametrize("title", ["setup", "hold"])
def test_worse_slack_in_either_order(work, title):
    path = work / LAYOUT["flow_report_slow.txt"]
    turned = reverse_paths(path.read_text(), title)
    assert turned != path.read_text()
    path.write_text(turned)
    found = flow_report.figures(work)
    assert found["setup_slack_slow_ns"] == pytest.approx(-0.3125, abs=1e-6)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.25, abs=1e-6)


def test_picoseconds_are_converted(work):
    edit(work, "flow_report_fast.txt", "time 1ns", "time 1ps")
    found = flow_report.figures(work)
    assert found["setup_slack_fast_ns"] == pytest.approx(1.625e-3, abs=1e-9)


@pytest.mark.parametrize("lines, expected", [
    ("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n", 5.0),
    ("set_timing_derate -early 0.9800\nset_timing_derate -late 1.0500\n", 2.0),
    ("set_timing_derate -cell_delay -early 0.9500\nset_timing_derate -net_delay -early 0.9500\n"
     "set_timing_derate -late 1.0500\n", 5.0),
    ("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
     "set_timing_derate -cell_delay -early 0.9800 [get_cells {fail_q$_DFFE_NN0P_}]\n", 2.0),
    ("set_timing_derate -late 1.0500\n", 0.0),
    ("set_timing_derate -cell_delay -early 0.9500\nset_timing_derate -cell_delay -late 1.0500\n", 0.0),
    ("", 0.0),
])
def test_derate_is_the_smallest_margin_applied(work, lines, expected):
    edit(work, "flow_report_slow.txt", "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n", lines)
    assert flow_report.figures(work)["derate_pct"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("case", sorted(LAYOUT))
def test_a_missing_report_fails(work, case, capsys):
    (work / LAYOUT[case]).unlink()
    assert flow_report.main([str(work)]) != 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("case, old, new", [
    ("flow_report_slow.txt", "== hold\n", ""),
    ("flow_report_slow.txt", "== derate\n", ""),
    ("flow_report_slow.txt", "time 1ns", "time 1us"),
    ("flow_report_slow.txt", "worst slack max -0.3125", "worst slack max -0.31x5"),
    ("flow_report_slow.txt", "worst slack max -0.3125", "worst slack max -0.6250"),
    ("flow_report_slow.txt", "-0.3125   slack (VIOLATED)", "-0.31.25   slack (VIOLATED)"),
    ("flow_report_slow.txt", "Path Type: min", "Path Type: max"),
    ("flow_report_slow.txt", "set_timing_derate -late 1.0500", "set_timing_derate -late"),
    ("flow_report_fast.txt", "at the fast corner", "at the slow corner"),
    ("flow_report_fast.txt", "worst slack min 0.0625\n", ""),
    ("flow_report_drc.txt", "violation type: Short", "Short"),
    ("flow_report_route.txt", "[INFO DRT-0199]   Number of violations = 2.", ""),
])
def test_a_garbled_report_fails(work, case, old, new):
    edit(work, case, old, new)
    with pytest.raises(flow_report.ReportError):
        flow_report.figures(work)


def test_route_log_without_an_antenna_check_fails(work):
    path = work / LAYOUT["flow_report_route.txt"]
    path.write_text(re.sub(r"(?m)^.*ANT-0002.*\n", "", path.read_text()))
    with pytest.raises(flow_report.ReportError, match="antenna"):
        flow_report.figures(work)


def test_antenna_count_without_its_report_fails(work):
    (work / LAYOUT["flow_report_antennas.txt"]).write_text("")
    with pytest.raises(flow_report.ReportError, match="antenna"):
        flow_report.figures(work)
