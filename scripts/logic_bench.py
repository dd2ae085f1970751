#!/usr/bin/env python3
"""Logic bench of the March C- engine around the rf16x16 model, in Icarus."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# the model comes first, so the engine's RTL takes its timescale
SOURCES = (
    "model/rf16x16_model.sv",
    "benches/logic/rf_fault_pkg.sv",
    "benches/logic/rf_fault_wrapper.sv",
    "rtl/rf_bist.sv",
)
BENCH = "benches/logic/rf_bist_tb.sv"
TOP = "rf_bist_tb"
FIGURES = ("checks", "failures", "unknown_outputs", "window_violations", "conflicts")
SHOWN_FAILURES = 20


class BenchError(Exception):
    """The bench gave no figures that can be trusted."""


def run_folder(default):
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / default)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def simulate(top, bench, folder):
    """Compile and run one testbench in folder; return what the simulation printed."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")

    image = folder / f"{top}.vvp"
    sources = [str(ROOT / name) for name in (*SOURCES, bench)]
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(image), *sources],
        capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed with exit code {compiled.returncode}; "
                         f"see {folder / 'compile.log'}")

    ran = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / "sim.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp failed with exit code {ran.returncode}; see {folder / 'sim.log'}")
    return ran.stdout


def read_figures(text, prefix, names):
    """Values of the lines 'prefix.name = number'. Every name must be printed exactly once,
    and any other line under the prefix must read as a figure too."""
    figures = {}
    pattern = re.compile(rf"{re.escape(prefix)}\.(\w+) = (\S+)")
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith(prefix + "."):
            continue
        match = pattern.fullmatch(line)
        if not match:
            raise BenchError(f"can't read the line {line!r}")
        name, text_value = match.groups()
        try:
            value = float(text_value)
        except ValueError:
            raise BenchError(f"{prefix}.{name} is not a number: {text_value!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{prefix}.{name} is not finite: {text_value!r}")
        if name in figures:
            raise BenchError(f"{prefix}.{name} is printed twice")
        figures[name] = value

    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"no line '{prefix}.{missing[0]} = number' was printed")
    return figures


def whole_numbers(figures, names):
    """The named figures as non-negative integers."""
    counts = {}
    for name in names:
        value = figures[name]
        if value < 0 or not value.is_integer():
            raise BenchError(f"{name} = {value} is not a count")
        counts[name] = int(value)
    return counts


def main():
    folder = run_folder("build/logic")
    try:
        output = simulate(TOP, BENCH, folder)
        figures = whole_numbers(read_figures(output, "logic", FIGURES), FIGURES)
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    failed = [line for line in output.splitlines() if line.startswith("FAIL")]
    for line in failed[:SHOWN_FAILURES]:
        print(line)
    if len(failed) > SHOWN_FAILURES:
        print(f"... {len(failed) - SHOWN_FAILURES} more in {folder / 'sim.log'}")

    # signoff reads the names without the bench's prefix
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
