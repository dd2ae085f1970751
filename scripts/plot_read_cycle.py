#!/usr/bin/env python3
"""Plot the read cycles of the access bench at typical into doc/read_cycle.png."""
import argparse
import shutil
import subprocess
import tempfile
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "regfile.sim.access" / "spec" / "access" / "tt"
TRACES = (("clk", "v(clk)"), ("pre_b", "v(pre_b)"), ("rwl7", "v(rwl7)"),
          ("rwl12", "v(rwl12)"), ("rbl", "v(xcol.rbl)"), ("rdone", "v(rdone)"), ("lat_en", "v(lat_en)"),
          ("rd", "v(rd)"))


def read_columns(path, count):
    """wrdata output: time and value pairs, one pair per vector on each line."""
    rows = []
    for line in Path(path).read_text().split("\n"):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * count:
            raise ValueError(f"{path}: a line holds {len(fields)} fields, not {2 * count}")
        rows.append([float(x) for x in fields])
    if not rows:
        raise ValueError(f"{path}: no data")
    time = [row[0] for row in rows]
    return time, [[row[2 * k + 1] for row in rows] for k in range(count)]


def simulate(run, work):
    for name in ("run.sp", "cells.spice"):
        shutil.copy(run / name, work / name)
    deck = (work / "run.sp").read_text()
    vectors = " ".join(v for _, v in TRACES)
    control = f".control\nrun\nwrdata traces.txt {vectors}\n.endc\n.end"
    (work / "run.sp").write_text(deck.rstrip().removesuffix(".end") + "\n" + control + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    if done.returncode != 0 or not (work / "traces.txt").exists():
        raise RuntimeError("ngspice failed on the copied access deck:\n" + done.stdout[-2000:])
    return read_columns(work / "traces.txt", len(TRACES))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(RUN), help="a run folder of the access bench")
    parser.add_argument("--out", default=str(ROOT / "doc" / "read_cycle.png"))
    args = parser.parse_args()
    with tempfile.TemporaryDirectory() as work:
        time, traces = simulate(Path(args.run), Path(work))
    figure, axes = plt.subplots(len(TRACES), 1, sharex=True, figsize=(6.4, 7.0))
    for axis, (label, _), values in zip(axes, TRACES, traces):
        axis.plot([t * 1e9 for t in time], values, linewidth=1)
        axis.set_ylabel(label, rotation=0, ha="right", va="center")
        axis.set_ylim(-0.2, 2.0)
        axis.set_yticks([0, 1.8])
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (ns)")
    axes[-1].set_xlim(20, 85)
    axes[0].set_title("Reads of rows 7, 12 and 15 (1, 1, 0) at tt, 1.8 V, 27 C (extracted column and replica)", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, dpi=80)


if __name__ == "__main__":
    main()
