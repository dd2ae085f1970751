"""Tests of the sizing loop's rule on made-up access-time functions."""
import gdstk
import pytest

import size_loop

TABLE = {
    "read_stack": {"cell": "rf_bitcell", "w": 0.63, "l": 0.15, "w_min": 0.42, "w_max": 1.26, "w_step": 0.07},
    "precharge": {"cell": "rf_rdsense", "w": 1.0, "l": 0.15, "w_min": 0.5, "w_max": 2.0, "w_step": 0.1},
}
TOML = """[read_stack]
cell = "rf_bitcell"
w = 0.63
l = 0.15

[precharge]
cell = "rf_rdsense"
w = 1
l = 0.15
"""


def fake(access, area=lambda sizes: 100.0):
    calls = []

    def evaluate_many(candidates):
        calls.append(len(candidates))
        return [(access(c), area(c)) for c in candidates]

    return evaluate_many, calls


def test_reference_error_is_absolute_and_in_percent():
    assert size_loop.reference_error_pct(2.0, 1.6) == pytest.approx(25.0)
    assert size_loop.reference_error_pct(1.2, 1.6) == pytest.approx(25.0)
    assert size_loop.reference_error_pct(1.6, 1.6) == 0.0
    with pytest.raises(ValueError):
        size_loop.reference_error_pct(1.6, 0.0)


def test_picks_the_move_closest_to_the_reference():
    # access falls 0.1 ns a read-stack step up and rises 0.01 ns a precharge step down
    access = lambda s: 2.0 - (s["read_stack"] - 0.63) / 0.07 * 0.1 + (1.0 - s["precharge"]) / 0.1 * 0.01
    evaluate_many, _ = fake(access)
    records, best = size_loop.run(TABLE, 1.8, evaluate_many, steps=1)
    kept = [r for r in records if r["kept"] and r["step"] == 1]
    assert len(kept) == 1 and kept[0]["group"] == "read_stack" and kept[0]["direction"] == 1
    assert best["read_stack"] == pytest.approx(0.70)


def test_moves_on_to_the_best_neighbour_and_keeps_the_best_seen():
    # the reference is two read-stack steps up; after that every move is worse
    access = lambda s: 2.0 - (s["read_stack"] - 0.63) / 0.07 * 0.1
    evaluate_many, _ = fake(access)
    records, best = size_loop.run(TABLE, 1.8, evaluate_many, steps=5)
    assert best["read_stack"] == pytest.approx(0.77)
    assert best["precharge"] == pytest.approx(1.0)


def test_stops_after_twelve_steps_and_records_every_candidate():
    evaluate_many, calls = fake(lambda s: 3.0 - s["read_stack"])
    records, _ = size_loop.run(TABLE, 0.0, evaluate_many)
    assert max(r["step"] for r in records) == size_loop.STEPS == 12
    assert sum(r["kept"] for r in records) == 13
    assert all(len([r for r in records if r["step"] == k and r["kept"]]) == 1 for k in range(13))


def test_keeps_within_the_bounds():
    # always pushed to a wider read stack, which must stop at its maximum
    evaluate_many, _ = fake(lambda s: 3.0 - s["read_stack"])
    records, best = size_loop.run(TABLE, 0.0, evaluate_many)
    for record in records:
        for name, group in TABLE.items():
            assert group["w_min"] - 1e-9 <= record["sizes"][name] <= group["w_max"] + 1e-9
    assert best["read_stack"] == pytest.approx(1.26)
    edge = {"read_stack": 1.26, "precharge": 0.5}
    moves = size_loop.neighbours(edge, TABLE)
    assert sorted((g, d) for g, d, _ in moves) == [("precharge", 1), ("read_stack", -1)]


def test_a_tie_goes_to_the_smaller_area_in_either_order():
    access = lambda s: 1.8
    for smaller in ("read_stack", "precharge"):
        area = lambda s, smaller=smaller: 100.0 - (s[smaller] - TABLE[smaller]["w"]) * 10
        evaluate_many, _ = fake(access, area)
        records, _ = size_loop.run(TABLE, 1.8, evaluate_many, steps=1)
        kept = [r for r in records if r["kept"] and r["step"] == 1][0]
        assert (kept["group"], kept["direction"]) == (smaller, 1)


def test_a_size_seen_before_is_not_simulated_again():
    evaluate_many, calls = fake(lambda s: 1.8 + abs(s["read_stack"] - 0.63))
    size_loop.run(TABLE, 1.8, evaluate_many, steps=3)
    assert calls[0] == 1 and calls[1] == 4 and sum(calls[2:]) < 8


def test_widths_are_written_into_the_table_text():
    text = size_loop.set_widths(TOML, {"read_stack": 0.7, "precharge": 1.2})
    assert "w = 0.7\n" in text and "w = 1.2\n" in text and "w = 0.63" not in text
    with pytest.raises(ValueError):
        size_loop.set_widths(TOML, {"write_driver": 1.0})


def test_area_of_a_made_up_layout(tmp_path):
    library = gdstk.Library()
    cell = library.new_cell("rf_column")
    cell.add(gdstk.rectangle((0, 0), (6.4, 90.0), layer=68))
    cell.add(gdstk.rectangle((1.0, -2.0), (2.0, 0.0), layer=69))
    path = tmp_path / "column.gds"
    library.write_gds(str(path))
    assert size_loop.gds_area_um2(path) == pytest.approx(6.4 * 92.0)


def test_an_empty_or_missing_layout_fails(tmp_path):
    with pytest.raises(Exception):
        size_loop.gds_area_um2(tmp_path / "missing.gds")
    library = gdstk.Library()
    library.new_cell("rf_column")
    path = tmp_path / "empty.gds"
    library.write_gds(str(path))
    with pytest.raises(ValueError):
        size_loop.gds_area_um2(path)
