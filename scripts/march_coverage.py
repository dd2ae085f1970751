#!/usr/bin/env python3
"""Fault coverage of the March C- engine on the rf16x16 model, in one Icarus run."""

import sys
import time

from logic_bench import BenchError, read_figures, run_folder, simulate, whole_numbers

BENCH = "benches/logic/rf_bist_coverage_tb.sv"
TOP = "rf_bist_coverage_tb"

# Every fault runs with weak_en high, as on the tester. A March C- fault counts as found only when
# the normal pass fails, so coverage_pct is the normal pass's own coverage.

# fault classes and their sizes: every bit twice, and 960 ordered adjacent pairs
CLASSES = {"stuck_at": 512, "transition": 512, "idempotent": 3840, "inversion": 1920}

# Weak-write faults, every bit in both directions. A run counts as missed unless the weak-write
# pass fails at the right word, so a normal-pass failure is counted both ways.
WEAK_WRITE = 512
WEAK_COUNTS = ("weak_write_faults", "weak_write_normal_fails", "weak_write_missed")
WEAK_KINDS = ("weak_fall", "weak_rise")

COUNTS = (*(f"{name}_{part}" for name in CLASSES for part in ("faults", "missed")),
          "faults", "missed", *WEAK_COUNTS, "address_errors", "unfinished", "selfcheck_failures")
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


def is_weak_write(name):
    return name.split()[0] in WEAK_KINDS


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
    march_missed = [name for name in missed if not is_weak_write(name)]
    if len(march_missed) != counts["missed"]:
        raise BenchError(f"{counts['missed']} missed faults, but {len(march_missed)} are listed")

    if counts["weak_write_faults"] != WEAK_WRITE:
        raise BenchError(f"{counts['weak_write_faults']} weak-write faults, expected {WEAK_WRITE}")
    if counts["weak_write_missed"] > WEAK_WRITE:
        raise BenchError(f"{counts['weak_write_missed']} weak-write faults missed out of {WEAK_WRITE}")
    if counts["weak_write_normal_fails"] > counts["weak_write_missed"]:
        raise BenchError(f"{counts['weak_write_normal_fails']} weak-write faults failed the normal pass, "
                         f"but only {counts['weak_write_missed']} are counted as missed")
    weak_missed = len(missed) - len(march_missed)
    if weak_missed != counts["weak_write_missed"]:
        raise BenchError(f"{counts['weak_write_missed']} missed weak-write faults, but {weak_missed} are listed")

    expected = coverage_pct(counts["faults"], counts["missed"])
    if abs(figures["coverage_pct"] - expected) > PCT_TOLERANCE:
        raise BenchError(f"coverage_pct = {figures['coverage_pct']}, but "
                         f"{counts['missed']} of {counts['faults']} missed gives {expected:.4f}")
    return {name: coverage_pct(size, counts[f"{name}_missed"]) for name, size in CLASSES.items()}


def main():
    folder = run_folder("build/coverage")
    started = time.monotonic()
    try:
        output = simulate(TOP, BENCH, folder)
        figures = read_figures(output, "coverage", FIGURES)
        missed = read_missed(output)
        class_pct = check_counts(figures, missed)
    except BenchError as error:
        print(f"coverage: {error}", file=sys.stderr)
        return 1
    print(f"coverage: simulation took {time.monotonic() - started:.1f} s")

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
