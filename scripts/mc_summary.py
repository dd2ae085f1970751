#!/usr/bin/env python3
"""Summary of a long mismatch run of the hold, write, weak-write and read-timing benches (make mc).

Reads each sample's figure from its run folder (run.log, or post.log for the hold margin),
and prints per bench and corner: samples, mean, sigma, lowest sample, mean less 4 sigma, and
how many sigmas below the mean the lowest sample falls, against what a Gaussian tail gives.
"""
import argparse
import math
import re
import statistics
import sys
from pathlib import Path

FIGURES = {"hold": "snm_mv", "write": "wl_margin_mv", "write_weak": "wl_margin_mv",
           "timing": "margin_open_mv"}
# the cell benches run at a set supply (ss_cold_vdd_1.6_sample_7), the weak-write bench at a set
# temperature too (fs_hot_temp_27_vdd_1.6_sample_7), the timing bench at the corner's own
SAMPLE_FOLDER = re.compile(r"^(?P<corner>\w+?)(?:_temp_(?P<temp>-?[\d.]+))?(?:_vdd_(?P<vdd>[\d.]+))?"
                           r"_sample_(?P<sample>\d+)$")


def read_figure(folder, name):
    """The last 'name = value' printed in the sample's logs."""
    value = None
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", re.M)
    for log in ("run.log", "post.log"):
        path = folder / log
        if path.exists():
            for match in pattern.finditer(path.read_text(errors="replace")):
                value = match.group(1)
    if value is None:
        raise ValueError(f"{folder}: no '{name} = number' line")
    try:
        number = float(value)
    except ValueError:
        raise ValueError(f"{folder}: {name} = {value} is not a number") from None
    if not math.isfinite(number):
        raise ValueError(f"{folder}: {name} = {value}")
    return number


def collect(run_folder, bench, samples):
    """{corner: [values in sample order]} for one bench; every sample must be there."""
    found = {}
    bench_folder = Path(run_folder) / "spec" / bench
    if not bench_folder.is_dir():
        raise ValueError(f"{bench_folder}: no runs of {bench}")
    for folder in sorted(bench_folder.iterdir()):
        match = SAMPLE_FOLDER.match(folder.name)
        if not match:
            continue
        found.setdefault(match["corner"], {})[int(match["sample"])] = read_figure(folder, FIGURES[bench])
    if not found:
        raise ValueError(f"{bench_folder}: no sample folders")
    for corner, values in found.items():
        missing = sorted(set(range(1, samples + 1)) - set(values))
        if missing:
            raise ValueError(f"{bench} at {corner}: {len(missing)} of {samples} samples missing, first {missing[0]}")
    return {corner: [values[k] for k in sorted(values)] for corner, values in found.items()}


def expected_lowest_sigmas(count):
    """Where the lowest of count Gaussian samples falls on average, in sigmas (Blom's estimate)."""
    return statistics.NormalDist().inv_cdf((1 - 0.375) / (count + 0.25))


def summary(values):
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    lowest = min(values)
    return {
        "samples": len(values),
        "mean": mean,
        "sigma": sigma,
        "lowest": lowest,
        "m4sigma": mean - 4 * sigma,
        "lowest_sigmas": (lowest - mean) / sigma,
        "gaussian_sigmas": expected_lowest_sigmas(len(values)),
    }


def table(rows):
    lines = ["| Bench | Corner | Samples | Mean (mV) | Sigma (mV) | Lowest (mV) | Mean - 4 sigma (mV) "
             "| Lowest (sigmas) | Gaussian lowest (sigmas) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for bench, corner, s in rows:
        lines.append(f"| {bench} | {corner} | {s['samples']} | {s['mean']:.1f} | {s['sigma']:.1f} | "
                     f"{s['lowest']:.1f} | {s['m4sigma']:.1f} | {s['lowest_sigmas']:.2f} | "
                     f"{s['gaussian_sigmas']:.2f} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--out")
    parser.add_argument("--bench", action="append", choices=sorted(FIGURES),
                        help="a bench to summarise, once for each; hold and write when none is given")
    args = parser.parse_args()
    rows = []
    for bench in args.bench or ["hold", "write"]:
        for corner, values in sorted(collect(args.run_folder, bench, args.samples).items()):
            rows.append((bench, corner, summary(values)))
    text = table(rows)
    sys.stdout.write(text)
    if args.out:
        Path(args.out).write_text(text)


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"mc_summary: {error}")
