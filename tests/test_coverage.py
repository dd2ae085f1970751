"""Coverage count and miss list of scripts/march_coverage.py."""

import pytest

import march_coverage as cov
from logic_bench import BenchError


def figures(missed_by_class=None, pct=None, weak_missed=0, weak_normal_fails=0):
    missed_by_class = missed_by_class or {}
    values = {}
    for name, size in cov.CLASSES.items():
        values[f"{name}_faults"] = size
        values[f"{name}_missed"] = missed_by_class.get(name, 0)
    values["faults"] = sum(cov.CLASSES.values())
    values["missed"] = sum(missed_by_class.values())
    values["weak_write_faults"] = cov.WEAK_WRITE
    values["weak_write_normal_fails"] = weak_normal_fails
    values["weak_write_missed"] = weak_missed
    values["address_errors"] = 0
    values["unfinished"] = 0
    values["selfcheck_failures"] = 0
    values["coverage_pct"] = pct if pct is not None else 100.0
    return {name: float(value) for name, value in values.items()}


def test_full_coverage():
    class_pct = cov.check_counts(figures(), [])
    assert class_pct == {name: 100.0 for name in cov.CLASSES}


def test_two_misses_known_answer():
    # 2 of 3840 idempotent faults, 6782 of 6784 in all
    values = figures({"idempotent": 2}, pct=99.9705)
    class_pct = cov.check_counts(values, ["cfid_rise_1 w0.b0 -> w0.b1", "cfid_fall_0 w0.b1 -> w0.b0"])
    assert class_pct["idempotent"] == pytest.approx(99.947917, abs=1e-6)
    assert class_pct["stuck_at"] == 100.0
    assert cov.coverage_pct(6784, 2) == pytest.approx(99.970519, abs=1e-6)


@pytest.mark.parametrize("pct", [100.0, 99.9410, 100.0295, -99.9705])
def test_percentage_that_disagrees_with_the_counts_fails(pct):
    with pytest.raises(BenchError, match="coverage_pct"):
        cov.check_counts(figures({"idempotent": 2}, pct=pct), ["a", "b"])


def test_miss_list_must_match_the_count():
    with pytest.raises(BenchError, match="listed"):
        cov.check_counts(figures({"inversion": 1}, pct=99.9853), [])


def test_class_sizes_are_fixed():
    values = figures()
    values["stuck_at_faults"] = 256.0
    with pytest.raises(BenchError, match="stuck_at"):
        cov.check_counts(values, [])


def test_classes_must_add_up():
    values = figures({"transition": 1}, pct=99.9853)
    values["missed"] = 2.0
    with pytest.raises(BenchError, match="add up"):
        cov.check_counts(values, ["a", "b"])


def test_read_missed():
    text = "missed: sa0 w3.b4\ncoverage.missed = 2\nmissed: cfin_rise w9.b2 -> w10.b2\n"
    assert cov.read_missed(text) == ["sa0 w3.b4", "cfin_rise w9.b2 -> w10.b2"]
    with pytest.raises(BenchError):
        cov.read_missed("missed:   \n")


def test_missing_figure_fails():
    text = "\n".join(f"coverage.{name} = {value:g}" for name, value in figures().items()
                     if name != "coverage_pct")
    with pytest.raises(BenchError, match="coverage_pct"):
        cov.read_figures(text, "coverage", cov.FIGURES)


# weak-write faults

def test_weak_write_misses_are_listed_apart():
    values = figures({"inversion": 1}, pct=99.9853, weak_missed=2, weak_normal_fails=1)
    missed = ["weak_fall w3.b4", "cfin_rise w9.b2 -> w10.b2", "weak_rise w15.b0"]
    class_pct = cov.check_counts(values, missed)
    assert class_pct["inversion"] == pytest.approx(99.947917, abs=1e-6)
    assert cov.is_weak_write("weak_rise w15.b0")
    assert not cov.is_weak_write("tf_rise w15.b0")


def test_weak_write_miss_list_must_match_the_count():
    with pytest.raises(BenchError, match="weak-write"):
        cov.check_counts(figures(weak_missed=1), [])
    with pytest.raises(BenchError, match="weak-write"):
        cov.check_counts(figures(), ["weak_fall w0.b0"])


def test_weak_write_class_size_is_fixed():
    values = figures()
    values["weak_write_faults"] = 256.0
    with pytest.raises(BenchError, match="weak-write"):
        cov.check_counts(values, [])


def test_normal_pass_failures_are_misses():
    with pytest.raises(BenchError, match="normal pass"):
        cov.check_counts(figures(weak_normal_fails=1), [])


def test_missing_weak_write_figure_fails():
    text = "\n".join(f"coverage.{name} = {value:g}" for name, value in figures().items()
                     if name != "weak_write_normal_fails")
    with pytest.raises(BenchError, match="weak_write_normal_fails"):
        cov.read_figures(text, "coverage", cov.FIGURES)
