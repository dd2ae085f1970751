#!/usr/bin/env python3
"""Fault coverage of the March C- engine on the rf16x16 model, in one Icarus run."""

import sys

from logic_bench import BenchError, read_figures, run_folder, simulate, whole_numbers

BENCH = "benches/logic/rf_bist_coverage_tb.sv"
TOP = "rf_bist_coverage_tb"

# fault classes and their sizes: every bit twice, and 960 ordered adjacent pairs
CLASSES = {"stuck_at": 512, "transition": 512, "idempotent": 3840, "inversion": 1920}
COUNTS = (*(f"{name}_{part}" for name in CLASSES for part in ("faults", "missed")),
          "faults", "missed", "address_errors", "unfinished", "selfcheck_failures")
FIGURES = (*COUNTS, "coverage_pct")
MISSED = "missed:"
MISSED_FILE = "missed_faults.txt"

# the bench prints the percentage with four decimals
PCT_TOLERANCE = 6e-5


def read_missed(text):
    """Names of the faults on the lines 'missed: NAME', in order."""
    missed = []
    for line in text.splitlines():
        if line.startswith(MISSED):
            name = line[len(MISSED):].strip()
            if not name:
                raise BenchError(f"a missed fault without a name: {line!r}")
            missed.append(name)
    return missed


def coverage_pct(faults, missed):
    return 100.0 * (faults - missed) / faults


def check_counts(figures, missed):
    """Cross-check the coverage figures and the list of misses; return the coverage of each
    class in percent."""
    counts = whole_numbers(figures, COUNTS)
    for name, size in CLASSES.items():
        if counts[f"{name}_faults"] != size:
            raise BenchError(f"{counts[name + '_faults']} {name} faults, expected {size}")
        if counts[f"{name}_missed"] > size:
            raise BenchError(f"{counts[name + '_missed']} {name} faults missed out of {size}")

    if counts["faults"] != sum(CLASSES.values()):
        raise BenchError(f"{counts['faults']} faults, expected {sum(CLASSES.values())}")
    class_missed = sum(counts[f"{name}_missed"] for name in CLASSES)
    if counts["missed"] != class_missed:
        raise BenchError(f"{counts['missed']} missed faults, but the classes add up to {class_missed}")
    if len(missed) != counts["missed"]:
        raise BenchError(f"{counts['missed']} missed faults, but {len(missed)} are listed")

    expected = coverage_pct(counts["faults"], counts["missed"])
    if abs(figures["coverage_pct"] - expected) > PCT_TOLERANCE:
        raise BenchError(f"coverage_pct = {figures['coverage_pct']}, but "
                         f"{counts['missed']} of {counts['faults']} missed gives {expected:.4f}")
    return {name: coverage_pct(size, counts[f"{name}_missed"]) for name, size in CLASSES.items()}


def main():
    folder = run_folder("build/coverage")
    try:
        output = simulate(TOP, BENCH, folder)
        figures = read_figures(output, "coverage", FIGURES)
        missed = read_missed(output)
        class_pct = check_counts(figures, missed)
    except BenchError as error:
        print(f"coverage: {error}", file=sys.stderr)
        return 1

    missed_file = folder / MISSED_FILE
    missed_file.write_text("".join(f"{name}\n" for name in missed))

    for line in output.splitlines():
        if line.startswith("selfcheck failed"):
            print(line)
    for name in missed:
        print(f"{MISSED} {name}")
    print(f"missed faults listed in {missed_file}")

    # signoff reads the names without the bench's prefix
    for name in COUNTS:
        print(f"{name} = {int(figures[name])}")
    for name, pct in class_pct.items():
        print(f"{name}_pct = {pct:.4f}")
    print(f"coverage_pct = {coverage_pct(int(figures['faults']), int(figures['missed'])):.4f}")

    if figures["selfcheck_failures"] != 0:
        print(f"coverage: {int(figures['selfcheck_failures'])} self-checks failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
