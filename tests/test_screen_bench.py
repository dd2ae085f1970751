"""Known answers and failures of the screen bench's netlist edits, outcome, bisection and figures."""
import re

import pytest

import screen_bench as sb
from model_bench import BenchError

HEADER = """* fs_hot
.include /pdk/models.spice
.option seed=1
.temp 125
.param vdd=1.8
"""

BITCELL = """* The cells of bench screen
.subckt rf_bitcell wwl wbl wblb rwl rbl vdd vss
XM1 q qb vdd vdd sky130_fd_pr__pfet_01v8 l=0.2 w=0.42 ad='W * 0.29'
XM2 q qb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
XM3 qb q vdd vdd sky130_fd_pr__pfet_01v8 l=0.2 w=0.42
XM4 qb q vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
XM5 wbl wwl q vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.7
+ nrs=0 m=1
XM6 qb wwl wblb vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.7
XM7 rbl rwl rs vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.7
XM8 rs q vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.7
.ends rf_bitcell
.subckt rf_wdrv d wbl wblb vdd vss
XM6 wbl n1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84
.ends
"""


def outcome_figures(**changes):
    """A write that flipped the defective cell from 1 to 0 at 1.6 V."""
    figures = {"wl_on": 7.5e-9, "wl_top": 1.44, "wl_off": 15.9e-9, "q_end": 0.0, "qb_end": 1.6,
               "row_q_end": 0.0, "row_qb_end": 1.6, "column_q_end": 1.6, "column_qb_end": 0.0}
    return figures | changes


# header

def test_header_takes_our_temperature_and_supply():
    header = sb.bench_header(HEADER, -40, 1.6)
    assert re.findall(r"(?m)^\.temp .*$", header) == [".temp -40"]
    assert re.findall(r"(?m)^\.param vdd.*$", header) == [".param vdd=1.6"]
    assert ".include /pdk/models.spice" in header


@pytest.mark.parametrize("header", [
    HEADER.replace(".temp 125\n", ""),
    HEADER.replace(".param vdd=1.8\n", ""),
    HEADER + ".temp 27\n",
])
def test_header_without_exactly_one_line_each_fails(header):
    with pytest.raises(BenchError):
        sb.bench_header(header, 27, 1.6)


# defective cell

def test_continuations_are_joined():
    assert sb.logical_lines("a b\n+ c\n+ d\ne") == ["a b c d", "e"]


def test_defect_on_the_q_side_moves_the_bitline_terminal():
    cell = sb.defective_cell(BITCELL, "wbl", 43500.0).splitlines()
    assert cell[0] == ".subckt rf_bitcell_defect wwl wbl wblb rwl rbl vdd vss"
    assert cell[-1] == ".ends"
    assert cell[-2] == "rdefect wbl wbl_defect 43500"
    access = [line for line in cell if line.startswith("XM5")]
    assert access == ["XM5 wbl_defect wwl q vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.7 nrs=0 m=1"]
    assert any(line.startswith("XM6 qb wwl wblb ") for line in cell)
    assert not any("rf_wdrv" in line for line in cell)


def test_defect_is_found_by_terminals_whichever_way_round():
    cell = sb.defective_cell(BITCELL, "wblb", 1e6).splitlines()
    assert any(line.startswith("XM6 qb wwl wblb_defect vss ") for line in cell)
    assert cell[-2] == "rdefect wblb wblb_defect 1e+06"


def test_zero_defect_is_a_short():
    assert sb.defective_cell(BITCELL, "wbl", 0.0).splitlines()[-2] == "vdefect wbl wbl_defect 0"


@pytest.mark.parametrize("netlist", [
    BITCELL.replace("XM5 wbl wwl", "XM5 wbl wwl_b"),
    BITCELL.replace("XM7 rbl rwl rs", "XM7 wbl wwl rs"),
    BITCELL.replace(".subckt rf_bitcell wwl", ".subckt rf_bitcell wl"),
    BITCELL.replace("rf_bitcell", "rf_cell"),
    BITCELL.replace(".ends rf_bitcell\n", "").replace(".ends\n", ""),
])
def test_defect_without_one_clear_access_device_fails(netlist):
    with pytest.raises(BenchError):
        sb.defective_cell(netlist, "wbl", 1e3)


def test_negative_defect_fails():
    with pytest.raises(BenchError):
        sb.defective_cell(BITCELL, "wbl", -1.0)


# deck

def test_deck_holds_the_defect_in_row_5_and_sets_every_cell(tmp_path):
    settings = {"netlist": str(tmp_path / "cells.spice")}
    defect = sb.defective_cell(BITCELL, "wbl", 1e3)
    deck = sb.write_deck(sb.DECK.read_text(), settings, tmp_path / "header_27.spice", defect, 1, 1)
    assert "@" not in deck
    assert re.search(r"(?m)^xcell5 wwl5 wbl wblb 0 rbl vdd 0 rf_bitcell_defect$", deck)
    assert len(re.findall(r"(?m)^xcell\d+ .* rf_bitcell$", deck)) == 15
    assert len(re.findall(r"(?m)^xrow\d+ wwl5 .* rf_bitcell$", deck)) == 15
    assert len(re.findall(r"v\(x(?:cell|row)\d+\.q\)=1\.6 ", deck)) == 31
    assert re.search(r"(?m)^vwk wk 0 \{vdd\}$", deck)
    assert re.search(r"(?m)^vs_wd s_wd 0 pwl\(0 \{vdd\} 1n \{vdd\} 1\.1n 0\)$", deck)


def test_deck_for_the_qb_side_in_normal_mode(tmp_path):
    settings = {"netlist": str(tmp_path / "cells.spice")}
    defect = sb.defective_cell(BITCELL, "wblb", 1e3)
    deck = sb.write_deck(sb.DECK.read_text(), settings, tmp_path / "header_125.spice", defect, 0, 0)
    assert re.search(r"(?m)^vwk wk 0 0$", deck)
    assert re.search(r"(?m)^vs_wd s_wd 0 pwl\(0 0 1n 0 1\.1n \{vdd\}\)$", deck)
    assert len(re.findall(r"v\(x(?:cell|row)\d+\.q\)=0 v\(x(?:cell|row)\d+\.qb\)=1\.6", deck)) == 31


# outcome

def test_outcome_written_and_held():
    assert sb.write_outcome(outcome_figures(), 1, 1.6) is True
    assert sb.write_outcome(outcome_figures(q_end=1.6, qb_end=0.0), 1, 1.6) is False


def test_outcome_of_a_write_from_0_to_1():
    figures = outcome_figures(q_end=1.6, qb_end=0.0, row_q_end=1.6, row_qb_end=0.0, column_q_end=0.0,
                              column_qb_end=1.6)
    assert sb.write_outcome(figures, 0, 1.6) is True


@pytest.mark.parametrize("changes", [
    {"q_end": 0.9, "qb_end": 0.9},
    {"q_end": 0.1, "qb_end": 0.2},
    {"row_q_end": 1.6, "row_qb_end": 0.0},
    {"column_q_end": 0.0, "column_qb_end": 1.6},
    {"wl_top": 0.7},
    {"wl_off": 17e-9},
])
def test_outcome_with_an_unresolved_or_misbehaving_run_fails(changes):
    with pytest.raises(BenchError):
        sb.write_outcome(outcome_figures(**changes), 1, 1.6)


# bisection

def test_bisection_brackets_the_threshold_from_above():
    tried = []

    def fails(resistance):
        tried.append(resistance)
        return resistance >= 43_500

    limit = sb.bisect(fails, 0.0, 1e6, 1e3)
    assert 43_500 <= limit < 44_500
    assert tried[:2] == [0.0, 1e6]
    assert len(tried) == 12
    assert max(r for r in tried if r < 43_500) > limit - 1e3


@pytest.mark.parametrize("threshold", [0.0, 2e6])
def test_bisection_needs_a_pass_below_and_a_failure_above(threshold):
    with pytest.raises(BenchError):
        sb.bisect(lambda resistance: resistance >= threshold, 0.0, 1e6, 1e3)


# figures

def test_figures_take_the_weakest_normal_side_and_the_worst_ratio():
    limits = {("normal_cold", "q"): 70e3, ("normal_hot", "q"): 41e3, ("weak", "q"): 27e3,
              ("normal_cold", "qb"): 40e3, ("normal_hot", "qb"): 50e3, ("weak", "qb"): 32e3}
    tops = {("normal_cold", "q"): 1.6, ("normal_hot", "q"): 1.599, ("weak", "q"): 1.442,
            ("normal_cold", "qb"): 1.6, ("normal_hot", "qb"): 1.6, ("weak", "qb"): 1.440}
    figures = sb.screen_figures(limits, tops, 1.6)
    assert figures["r_normal_hot_kohm_q"] == pytest.approx(41.0)
    assert figures["r_weak_kohm_qb"] == pytest.approx(32.0)
    assert figures["r_normal_kohm"] == pytest.approx(40.0)
    assert figures["r_weak_kohm"] == pytest.approx(32.0)
    assert figures["screen_ratio"] == pytest.approx(0.8)
    assert figures["wl_drop_mv"] == pytest.approx(160.0)
    assert figures["wl_drop_normal_mv"] == pytest.approx(1.0)
    assert len(figures) == 11


# environment

def test_corner_settings_need_every_variable(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(HEADER)
    netlist.write_text(BITCELL)
    environment = {"SIGNOFF_CORNER": "fs_hot", "SIGNOFF_PROCESS": "fs", "SIGNOFF_DIR": str(tmp_path),
                   "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}
    assert sb.corner_settings(environment)["process"] == "fs"
    with pytest.raises(BenchError):
        sb.corner_settings({key: value for key, value in environment.items() if key != "SIGNOFF_PROCESS"})
    with pytest.raises(BenchError):
        sb.corner_settings(environment | {"SIGNOFF_HEADER": str(tmp_path / "absent.spice")})


def test_main_without_signoff_exits_non_zero(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert sb.main() == 1
    assert " = " not in capsys.readouterr().out
