#!/usr/bin/env python3
"""Datasheet curves from recorded runs: access against supply, butterfly, write-margin spread, power."""
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from mc_summary import collect, read_figure  # noqa: E402
from snm import read_curve  # noqa: E402

RUN_FOLDER = re.compile(r"^(?P<corner>[a-z]+(?:_[a-z]+)?)(?P<params>(?:_[a-z]+_-?[\d.]+)*)$")
PARAM = re.compile(r"_(?P<name>[a-z]+)_(?P<value>-?[\d.]+)")
POWER_GROUPS = (
    ("p_control_uw", "control and clock"),
    ("p_sense_uw", "precharge and sense"),
    ("p_write_uw", "write drivers"),
    ("p_decoder_uw", "decoders"),
    ("p_register_uw", "input registers"),
    ("p_latch_uw", "output latches"),
    ("p_cell_uw", "cells"),
)


def folder_params(name):
    """Corner and parameters of a run folder such as tt_vdd_1.6_temp_-40."""
    match = RUN_FOLDER.match(name)
    if not match:
        raise ValueError(f"{name}: not a run folder name")
    params = {m["name"]: float(m["value"]) for m in PARAM.finditer(match["params"])}
    return match["corner"], params


def access_points(bench_folder):
    """{temp: [(vdd, t_access_ns)]} from the access runs of one corner, sorted by supply."""
    curves = {}
    for folder in sorted(Path(bench_folder).iterdir()):
        if not folder.is_dir():
            continue
        _, params = folder_params(folder.name)
        if "vdd" not in params or "temp" not in params:
            raise ValueError(f"{folder}: the run has no vdd and temp")
        value = read_figure(folder, "t_access_ns")
        curves.setdefault(params["temp"], []).append((params["vdd"], value))
    if not curves:
        raise ValueError(f"{bench_folder}: no access runs")
    return {temp: sorted(points) for temp, points in curves.items()}


def plot_access(bench_folder, out):
    curves = access_points(bench_folder)
    figure, axes = plt.subplots(figsize=(5, 3.4))
    for temp in sorted(curves):
        vdd, access = zip(*curves[temp])
        axes.plot(vdd, access, marker="o", label=f"{temp:g} C")
    axes.axhline(5.0, color="grey", linestyle="--", linewidth=1, label="limit")
    axes.set_xlabel("supply (V)")
    axes.set_ylabel("clk to rd (ns)")
    axes.set_title("Read access, typical process, extracted column", fontsize=10)
    axes.set_ylim(0, 5.5)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    for temp in sorted(curves):
        print(f"access {temp:g} C: " + ", ".join(f"{v:g} V {t:.3f} ns" for v, t in curves[temp]))


def plot_butterfly(bench_folder, out):
    figure, axes = plt.subplots(figsize=(4, 4))
    folders = sorted(f for f in Path(bench_folder).iterdir() if f.is_dir())
    if not folders:
        raise ValueError(f"{bench_folder}: no hold runs")
    for folder in folders:
        corner, params = folder_params(folder.name)
        q_a, qb_a = read_curve(str(folder / "hold_a.txt"), "v(x1.q)")
        q_b, qb_b = read_curve(str(folder / "hold_b.txt"), "v(x1.qb)")
        snm = read_figure(folder, "snm_mv")
        line = axes.plot(q_a, qb_a, linewidth=1.2, label=f"{corner}, {snm:.0f} mV")[0]
        axes.plot(q_b, qb_b, linewidth=1.2, color=line.get_color())
        print(f"butterfly {folder.name}: hold SNM {snm:.1f} mV")
    axes.set_xlabel("q (V)")
    axes.set_ylabel("qb (V)")
    axes.set_title("Hold butterfly at 1.6 V, no mismatch", fontsize=10)
    axes.set_aspect("equal")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


MARGIN_PLOTS = {
    "write": ("Write margin at 1.6 V under mismatch", 200),
    "write_weak": ("Write margin in the weak-write pass, 1.6 V, 27 C", 100),
}


def plot_write_margin(run_folder, samples, out, bench="write"):
    title, limit = MARGIN_PLOTS[bench]
    values = collect(run_folder, bench, samples)
    figure, axes = plt.subplots(figsize=(5, 3.4))
    for corner in sorted(values):
        axes.hist(values[corner], bins=40, histtype="step", linewidth=1.2,
                  label=f"{corner}, {len(values[corner])} samples")
    axes.axvline(limit, color="grey", linestyle="--", linewidth=1, label="mean less 4 sigma limit")
    axes.set_xlabel("word-line write margin (mV)")
    axes.set_ylabel("samples")
    axes.set_title(title, fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    for corner in sorted(values):
        print(f"{bench} margin {corner}: {len(values[corner])} samples, lowest {min(values[corner]):.1f} mV")


def power_breakdown(run):
    """[(group, uW)] and the total from one power run's folder; the groups must add up to it."""
    groups = [(label, read_figure(Path(run), name)) for name, label in POWER_GROUPS]
    total = read_figure(Path(run), "p_uw")
    if abs(sum(value for _, value in groups) - total) > 0.01 * abs(total):
        raise ValueError(f"{run}: the groups add to {sum(v for _, v in groups):.1f} uW, not {total:.1f}")
    return groups, total


def plot_power(run, out):
    groups, total = power_breakdown(run)
    figure, axes = plt.subplots(figsize=(5, 3.4))
    labels = [label for label, _ in groups][::-1]
    values = [value for _, value in groups][::-1]
    axes.barh(labels, values, color="#1e88e5")
    for index, value in enumerate(values):
        axes.text(value + 1, index, f"{value:.1f}", va="center", fontsize=8)
    axes.set_xlabel("power (uW)")
    axes.set_title(f"Power at tt, 1.8 V, 27 C, 50 MHz: {total:.1f} uW", fontsize=10)
    axes.set_xlim(0, max(values) * 1.2)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    print(f"power: {total:.1f} uW; " + ", ".join(f"{label} {value:.1f}" for label, value in groups))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="plot", required=True)
    access = sub.add_parser("access")
    access.add_argument("runs", help="the access bench's run folders (spec/access)")
    access.add_argument("out")
    butterfly = sub.add_parser("butterfly")
    butterfly.add_argument("runs", help="the hold bench's run folders (spec/hold)")
    butterfly.add_argument("out")
    margin = sub.add_parser("write-margin")
    margin.add_argument("run", help="the out folder of make mc")
    margin.add_argument("--samples", type=int, required=True)
    margin.add_argument("--bench", choices=sorted(MARGIN_PLOTS), default="write")
    margin.add_argument("out")
    power = sub.add_parser("power")
    power.add_argument("run", help="the folder of a power run at tt")
    power.add_argument("out")
    args = parser.parse_args(argv)
    try:
        if args.plot == "access":
            plot_access(args.runs, args.out)
        elif args.plot == "butterfly":
            plot_butterfly(args.runs, args.out)
        elif args.plot == "write-margin":
            plot_write_margin(args.run, args.samples, args.out, args.bench)
        else:
            plot_power(args.run, args.out)
    except (ValueError, OSError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
