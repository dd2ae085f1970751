#!/usr/bin/env python3
"""Matched device groups: check the schematics against sizing/groups.toml, or write the table into them."""
import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEVICE = re.compile(r"^C \{sky130_fd_pr/[np]fet_01v8\.sym\}[^{]*\{(?P<body>[^}]*)\}", re.M)


def load_table(path):
    table = tomllib.loads(Path(path).read_text())
    for name, group in table.items():
        for key in ("cell", "w", "l", "w_min", "w_max", "w_step"):
            if key not in group:
                raise ValueError(f"group {name}: no {key}")
        if not group["w_min"] <= group["w"] <= group["w_max"]:
            raise ValueError(f"group {name}: w={group['w']} outside [{group['w_min']}, {group['w_max']}]")
        steps = (group["w"] - group["w_min"]) / group["w_step"]
        if abs(steps - round(steps)) > 1e-6:
            raise ValueError(f"group {name}: w={group['w']} is not on the {group['w_step']} um grid")
    return table


def tagged_devices(text, group):
    """(match, W, L) of each device whose attributes carry group=NAME."""
    found = []
    for match in DEVICE.finditer(text):
        body = match.group("body")
        if re.search(rf"^group={re.escape(group)}$", body, re.M):
            width = float(re.search(r"^W=(\S+)$", body, re.M).group(1))
            length = float(re.search(r"^L=(\S+)$", body, re.M).group(1))
            found.append((match, width, length))
    return found


def check(table, cells):
    problems = []
    for name, group in table.items():
        path = cells / f"{group['cell']}.sch"
        if not path.exists():
            problems.append(f"{name}: {path} is missing")
            continue
        devices = tagged_devices(path.read_text(), name)
        if len(devices) < 2:
            problems.append(f"{name}: {path.name} tags {len(devices)} devices, a matched group needs 2")
        for _, width, length in devices:
            if abs(width - group["w"]) > 1e-9 or abs(length - group["l"]) > 1e-9:
                problems.append(f"{name}: {path.name} has W={width} L={length}, the table {group['w']}/{group['l']}")
    return problems


def apply(table, cells):
    for name, group in table.items():
        path = cells / f"{group['cell']}.sch"
        text = path.read_text()
        pieces, last = [], 0
        for match, _, _ in tagged_devices(text, name):
            body = match.group("body")
            body = re.sub(r"^W=\S+$", f"W={group['w']:g}", body, flags=re.M)
            body = re.sub(r"^L=\S+$", f"L={group['l']:g}", body, flags=re.M)
            pieces += [text[last:match.start("body")], body]
            last = match.end("body")
        path.write_text("".join(pieces) + text[last:])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=["check", "apply"])
    parser.add_argument("--table", default=str(ROOT / "sizing" / "groups.toml"))
    parser.add_argument("--cells", default=str(ROOT / "cells"))
    args = parser.parse_args()
    table = load_table(args.table)
    cells = Path(args.cells)
    if args.action == "apply":
        apply(table, cells)
    problems = check(table, cells)
    for line in problems:
        print(line, file=sys.stderr)
    if problems:
        sys.exit(1)
    print(f"groups: {len(table)} groups match {args.table}")


if __name__ == "__main__":
    main()
