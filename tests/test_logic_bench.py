"""Figure reading and failure paths of scripts/logic_bench.py."""

import pytest

import logic_bench as lb

OUTPUT = """FAIL at 1520.0 ns: system read of 4 returned 0000, expected c0de
logic.checks = 4638
logic.failures = 1
logic.unknown_outputs = 0
logic.window_violations = 0
logic.conflicts = 2
rf_bist_tb.sv:497: $finish called at 42775000 (1ps)
"""


def test_figures_known_answer():
    figures = lb.read_figures(OUTPUT, "logic", lb.FIGURES)
    assert figures == {"checks": 4638, "failures": 1, "unknown_outputs": 0,
                       "window_violations": 0, "conflicts": 2}
    assert lb.whole_numbers(figures, lb.FIGURES)["failures"] == 1


def test_other_prefixes_are_left_alone():
    text = OUTPUT + "coverage.faults = 6784\n"
    assert "faults" not in lb.read_figures(text, "logic", lb.FIGURES)


@pytest.mark.parametrize("missing", lb.FIGURES)
def test_missing_figure_fails(missing):
    text = "\n".join(line for line in OUTPUT.splitlines() if not line.startswith(f"logic.{missing} "))
    with pytest.raises(lb.BenchError, match=missing):
        lb.read_figures(text, "logic", lb.FIGURES)


@pytest.mark.parametrize("bad", [
    "logic.failures = none",
    "logic.failures = nan",
    "logic.failures = inf",
    "logic.failures: 0",
    "logic.failures = 0 0",
    "logic.failures =",
    "logic.failures = 0",  # printed twice
])
def test_garbled_figure_fails(bad):
    with pytest.raises(lb.BenchError):
        lb.read_figures(OUTPUT + bad + "\n", "logic", lb.FIGURES)


@pytest.mark.parametrize("value", [-1, 0.5])
def test_count_must_be_whole(value):
    with pytest.raises(lb.BenchError):
        lb.whole_numbers({"failures": value}, ["failures"])


def test_compile_error_fails(tmp_path):
    with pytest.raises(lb.BenchError, match="iverilog failed"):
        lb.simulate("no_such_top", lb.BENCH, tmp_path)


def test_garbled_output_gives_exit_code(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(lb, "simulate", lambda *args: OUTPUT.replace("= 4638", "= many"))
    assert lb.main() == 1
