"""Tests of the matched-group table check and its writer."""
import shutil
from pathlib import Path

import pytest

import groups

ROOT = Path(__file__).resolve().parent.parent
TABLE = """
[read_stack]
cell = "rf_bitcell"
w = {w}
l = 0.15
w_min = 0.42
w_max = 1.26
w_step = 0.07
"""


def write_table(tmp_path, w="0.63", extra=""):
    path = tmp_path / "groups.toml"
    path.write_text(TABLE.format(w=w) + extra)
    return path


@pytest.fixture
def cells(tmp_path):
    folder = tmp_path / "cells"
    folder.mkdir()
    shutil.copy(ROOT / "cells" / "rf_bitcell.sch", folder)
    return folder


def test_project_schematics_match_the_table():
    table = groups.load_table(ROOT / "sizing" / "groups.toml")
    assert groups.check(table, ROOT / "cells") == []


def test_apply_then_check_moves_both_devices(tmp_path, cells):
    table = groups.load_table(write_table(tmp_path, "0.84"))
    assert len(groups.check(table, cells)) == 2
    groups.apply(table, cells)
    assert groups.check(table, cells) == []
    widths = [w for _, w, _ in groups.tagged_devices((cells / "rf_bitcell.sch").read_text(), "read_stack")]
    assert widths == [0.84, 0.84]


def test_one_device_off_the_table_is_caught(tmp_path, cells):
    table = groups.load_table(write_table(tmp_path))
    groups.apply(table, cells)
    text = (cells / "rf_bitcell.sch").read_text()
    first = text.index("group=read_stack")
    start = text.rindex("W=0.63", 0, first)
    (cells / "rf_bitcell.sch").write_text(text[:start] + "W=0.7" + text[start + 6:])
    problems = groups.check(table, cells)
    assert len(problems) == 1 and "W=0.7" in problems[0]


def test_untagged_cell_and_missing_cell_fail(tmp_path, cells):
    text = (cells / "rf_bitcell.sch").read_text().replace("group=read_stack\n", "")
    (cells / "rf_bitcell.sch").write_text(text)
    table = groups.load_table(write_table(tmp_path))
    assert "tags 0 devices" in groups.check(table, cells)[0]
    (cells / "rf_bitcell.sch").unlink()
    assert "missing" in groups.check(table, cells)[0]


@pytest.mark.parametrize("w", ["0.64", "1.33", "0.35"])
def test_sizes_off_the_grid_or_out_of_bounds_are_refused(tmp_path, w):
    with pytest.raises(ValueError):
        groups.load_table(write_table(tmp_path, w))


def test_garbled_table_is_refused(tmp_path):
    path = tmp_path / "groups.toml"
    path.write_text("[read_stack]\ncell = rf_bitcell\n")
    with pytest.raises(Exception):
        groups.load_table(path)
    path.write_text('[read_stack]\ncell = "rf_bitcell"\nw = 0.63\n')
    with pytest.raises(ValueError, match="no l"):
        groups.load_table(path)


def test_bench_parameters_follow_the_table(tmp_path, cells):
    table = groups.load_table(write_table(tmp_path, "0.84"))
    params = tmp_path / "rf_groups.spice"
    assert any("rf_groups.spice" in p for p in groups.check(table, cells, params))
    groups.apply(table, cells, params)
    assert groups.check(table, cells, params) == []
    assert ".param read_stack_w=0.84 read_stack_l=0.15" in params.read_text()
    params.write_text(params.read_text().replace("0.84", "0.63"))
    assert len(groups.check(table, cells, params)) == 1


def test_layout_widths_follow_the_table(tmp_path):
    text = groups.tcl_text(groups.load_table(write_table(tmp_path, "0.91")))
    assert "set read_stack_w 0.910\n" in text and "set read_stack_l 0.150\n" in text
    whole = groups.load_table(write_table(tmp_path, "1.12").parent / "groups.toml")
    assert "set read_stack_w 1.120\n" in groups.tcl_text(whole)


def test_a_group_in_two_cells_moves_in_both(tmp_path, cells):
    shutil.copy(ROOT / "cells" / "rf_repcell.sch", cells)
    path = tmp_path / "groups.toml"
    path.write_text(TABLE.format(w="0.77").replace('cell = "rf_bitcell"', 'cell = ["rf_bitcell", "rf_repcell"]'))
    table = groups.load_table(path)
    assert len(groups.check(table, cells)) == 4
    groups.apply(table, cells)
    assert groups.check(table, cells) == []
    for name in ("rf_bitcell", "rf_repcell"):
        widths = [w for _, w, _ in groups.tagged_devices((cells / f"{name}.sch").read_text(), "read_stack")]
        assert widths == [0.77, 0.77]
    (cells / "rf_repcell.sch").unlink()
    assert any("rf_repcell" in line for line in groups.check(table, cells))
