#!/usr/bin/env python3
"""Layout-aware sizing of the matched groups against the frozen schematic access time.

Each step tries one step up and one step down of every group, each in a worker copy of the
project that is netlisted, redrawn, extracted and simulated at typical, and moves to the
candidate whose extracted access time is closest to the reference (ties go to the smaller
area). After twelve steps the best sizes seen are written back into sizing/groups.toml, the
schematics and the bench parameters, and every evaluation is written to sizing/loop_record.csv.
"""
import argparse
import concurrent.futures
import csv
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import gdstk

import freeze_reference
import groups

ROOT = Path(__file__).resolve().parent.parent
STEPS = 12
# access times closer than this are a tie, which the smaller area breaks
TIE_NS = 0.001
# the groups are drawn in the column and in the replica bitline, so the area is both rectangles
GDS = (Path("build/layout/rf_column.gds"), Path("build/layout/rf_replica.gds"))
# the typical corner alone, at its own temperature, on one core
ACCESS_RUN = "access tt temp=27.0"
COPY_EXCLUDES = ("build", ".git", "__pycache__", ".pytest_cache")


def reference_error_pct(access_ns, reference_ns):
    if reference_ns <= 0:
        raise ValueError(f"reference {reference_ns} ns is not an access time")
    return 100.0 * abs(access_ns - reference_ns) / reference_ns


def on_grid(value):
    return round(value, 6)


def neighbours(sizes, table):
    """(group, direction, sizes) of every one-step move that stays within the bounds."""
    moves = []
    for name, group in table.items():
        for direction in (1, -1):
            width = on_grid(sizes[name] + direction * group["w_step"])
            if group["w_min"] - 1e-9 <= width <= group["w_max"] + 1e-9:
                moves.append((name, direction, {**sizes, name: width}))
    return moves


def rank(result, reference_ns):
    """Sort key: the error in whole ties, then the area."""
    access_ns, area_um2 = result
    return (round(abs(access_ns - reference_ns) / TIE_NS), area_um2)


def run(table, reference_ns, evaluate_many, steps=STEPS):
    """The loop. evaluate_many takes a list of sizes and returns (access_ns, area_um2) for each.
    Returns (records, best sizes)."""
    sizes = {name: group["w"] for name, group in table.items()}
    seen = {}

    def results(candidates):
        fresh = [c for c in candidates if tuple(sorted(c.items())) not in seen]
        for candidate, result in zip(fresh, evaluate_many(fresh) if fresh else []):
            seen[tuple(sorted(candidate.items()))] = result
        return [seen[tuple(sorted(c.items()))] for c in candidates]

    (start,) = results([sizes])
    records = [dict(step=0, group="", direction=0, kept=True, sizes=sizes, result=start)]
    best = (rank(start, reference_ns), sizes)
    for step in range(1, steps + 1):
        moves = neighbours(sizes, table)
        outcome = results([candidate for _, _, candidate in moves])
        chosen = min(range(len(moves)), key=lambda i: rank(outcome[i], reference_ns))
        for i, (name, direction, candidate) in enumerate(moves):
            records.append(dict(step=step, group=name, direction=direction, kept=i == chosen,
                                sizes=candidate, result=outcome[i]))
        sizes = moves[chosen][2]
        if rank(outcome[chosen], reference_ns) < best[0]:
            best = (rank(outcome[chosen], reference_ns), sizes)
    return records, best[1]


def set_widths(text, sizes):
    """groups.toml text with each group's w replaced."""
    for name, width in sizes.items():
        pattern = re.compile(rf"(^\[{re.escape(name)}\]\n(?:(?!^\[).*\n)*?^w = )\S+$", re.M)
        text, count = pattern.subn(rf"\g<1>{width:g}", text)
        if count != 1:
            raise ValueError(f"groups table has no single w for {name}")
    return text


def read_top(path):
    """The single top cell of a GDS file and its bounding rectangle."""
    library = gdstk.read_gds(str(path))
    tops = library.top_level()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, expected one")
    box = tops[0].bounding_box()
    if box is None:
        raise ValueError(f"{path}: empty layout")
    return tops[0], box


def gds_area_um2(path):
    _, ((x0, y0), (x1, y1)) = read_top(path)
    return (x1 - x0) * (y1 - y0)


class Workers:
    """One copy of the project a worker, each netlisted, drawn and simulated in its own folder."""

    def __init__(self, count, folder):
        self.folders = [folder / f"worker{i}" for i in range(count)]

    def prepare(self):
        for target in self.folders:
            if target.exists():
                shutil.rmtree(target)
            shutil.copytree(ROOT, target, ignore=shutil.ignore_patterns(*COPY_EXCLUDES))

    def evaluate(self, target, sizes):
        table_path = target / "sizing" / "groups.toml"
        table_path.write_text(set_widths(table_path.read_text(), sizes))
        log = target / "loop.log"
        commands = [
            [sys.executable, "scripts/groups.py", "apply"],
            ["make", "--no-print-directory", "netlist", "layout"],
            ["signoff", "sim", "signoff/regfile.toml", "access", "--corner", "tt", "--at", "temp=27",
             "-j", "1", "--out", "build/signoff/loop"],
        ]
        output = ""
        with log.open("a") as handle:
            for command in commands:
                done = subprocess.run(command, cwd=target, capture_output=True, text=True)
                handle.write(f"$ {' '.join(command)}\n{done.stdout}{done.stderr}\n")
                if done.returncode != 0:
                    raise RuntimeError(f"{target.name}: {' '.join(command)} exited with {done.returncode}, see {log}")
                output = done.stdout
        return freeze_reference.parse_access(output, ACCESS_RUN), sum(gds_area_um2(target / gds) for gds in GDS)

    def evaluate_many(self, candidates):
        results = []
        for start in range(0, len(candidates), len(self.folders)):
            batch = candidates[start:start + len(self.folders)]
            with concurrent.futures.ThreadPoolExecutor(len(batch)) as pool:
                results += list(pool.map(self.evaluate, self.folders, batch))
            for sizes, (access_ns, area) in zip(batch, results[-len(batch):]):
                print(f"  {sizes}: {access_ns:.4f} ns, {area:.1f} um2", flush=True)
        return results


def write_record(path, records, reference_ns, best, command):
    names = list(records[0]["sizes"])
    with path.open("w", newline="") as handle:
        handle.write(f"# Generated by scripts/size_loop.py ({command}): every evaluation of the loop,\n"
                     f"# extracted access time at typical against the frozen reference {reference_ns:.4f} ns.\n"
                     f"# Best sizes, written back: {', '.join(f'{n} {best[n]:g}' for n in names)}\n")
        writer = csv.writer(handle)
        writer.writerow(["step", "group", "direction", "kept"] + [f"{n}_w_um" for n in names]
                        + ["t_access_ns", "error_pct", "area_um2"])
        for record in records:
            access_ns, area = record["result"]
            writer.writerow([record["step"], record["group"], record["direction"], int(record["kept"])]
                            + [f"{record['sizes'][n]:g}" for n in names]
                            + [f"{access_ns:.4f}", f"{reference_error_pct(access_ns, reference_ns):.3f}",
                               f"{area:.2f}"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=6)
    parser.add_argument("--steps", type=int, default=STEPS)
    parser.add_argument("--record", default=str(ROOT / "sizing" / "loop_record.csv"))
    args = parser.parse_args()

    table_path = ROOT / "sizing" / "groups.toml"
    table = groups.load_table(table_path)
    reference_ns = tomllib.loads((ROOT / "sizing" / "reference.toml").read_text())["t_access_ns"]
    workers = Workers(args.workers, ROOT / "build" / "sizing")
    workers.prepare()
    records, best = run(table, reference_ns, workers.evaluate_many, args.steps)

    write_record(Path(args.record), records, reference_ns, best, "make sizing")
    table_path.write_text(set_widths(table_path.read_text(), best))
    groups.apply(groups.load_table(table_path), ROOT / "cells", ROOT / "spice" / "rf_groups.spice")
    kept = [r for r in records if r["kept"]]
    for record in kept:
        access_ns, area = record["result"]
        print(f"step {record['step']:2d} {record['group'] or 'start':12s} {record['direction']:+d} "
              f"{access_ns:.4f} ns {reference_error_pct(access_ns, reference_ns):6.3f}% {area:8.1f} um2")
    print(f"best sizes {best}, written to {table_path}")


if __name__ == "__main__":
    main()
