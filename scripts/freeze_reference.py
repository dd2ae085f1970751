#!/usr/bin/env python3
"""Freeze the schematic read access time at typical into sizing/reference.toml, and beside it
sizing/reference.spice, which the access bench reads for its error against the reference."""
import argparse
import datetime
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COMMAND = ["signoff", "sim", "signoff/regfile.toml", "access", "--corner", "tt"]
# signoff prints one line per run; the line of the corner's own temperature has no "temp="
RUN = "access tt"
FIGURE = re.compile(r"(?:^|, )t_access_ns=([^,\s]+)")


def parse_access(text, run=RUN):
    """t_access_ns of the run whose line starts 'RUN:' (by default the typical corner at its own
    temperature), in ns."""
    lines = re.findall(rf"^{re.escape(run)}: (.*)$", text, re.M)
    if len(lines) != 1:
        raise ValueError(f"expected one '{run}:' line in the run's output, found {len(lines)}")
    values = FIGURE.findall(lines[0])
    if len(values) != 1:
        raise ValueError(f"the '{run}:' line holds no single t_access_ns")
    try:
        value = float(values[0])
    except ValueError:
        raise ValueError(f"t_access_ns = {values[0]} is not a number") from None
    if not 0.1 < value < 50:
        raise ValueError(f"t_access_ns = {value} is not a read access time in ns")
    return value


def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()


# the new read path (replica, timing block, input latches) is a schematic when it is frozen, while
# the column drawn before it is simulated from its extraction
VIEW = "schematic read path, drawn column extracted"


def reference_text(value, command, stamp, commit, dirty, first=None):
    """The reference file. first holds the earlier freeze (t_access_ns, view, run, date,
    commit), kept beside the new one; the loop reads only the top-level figure."""
    state = "with uncommitted changes" if dirty else "clean"
    text = (
        "# Written by scripts/freeze_reference.py: the schematic read access time at typical,\n"
        "# frozen before layout as the reference of the sizing loop\n"
        f'figure = "access.t_access_ns"\n'
        f"t_access_ns = {value:.4f}\n"
        f'corner = "tt"\n'
        f'view = "{VIEW}"\n'
        f'run = "{" ".join(command)}"\n'
        f'date = "{stamp}"\n'
        f'commit = "{commit} ({state})"\n'
    )
    if first:
        text += "\n# the first freeze, before any layout\n[first]\n"
        text += f"t_access_ns = {first['t_access_ns']:.4f}\n"
        text += "".join(f'{key} = "{first[key]}"\n' for key in ("view", "run", "date", "commit"))
    return text


def first_reference(path):
    """The first freeze of an existing reference file: its [first] table, or the file itself
    when it holds one freeze only; None when there is no file."""
    if not path.exists():
        return None
    table = tomllib.loads(path.read_text())
    first = table.get("first", table)
    for key in ("t_access_ns", "view", "run", "date", "commit"):
        if key not in first:
            raise ValueError(f"{path}: the first reference has no {key}")
    return first


def spice_text(value):
    return ("* Written by scripts/freeze_reference.py with sizing/reference.toml: the frozen schematic\n"
            "* read access time at typical, in ns\n"
            f".param t_reference_ns={value:.4f}\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "sizing" / "reference.toml"))
    args = parser.parse_args()
    result = subprocess.run(COMMAND, cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    if result.returncode != 0:
        sys.stderr.write(result.stderr)
        sys.exit(f"freeze: {' '.join(COMMAND)} exited with {result.returncode}")
    value = parse_access(result.stdout)
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ")
    dirty = bool(git("status", "--porcelain", "cells", "spice", "benches", "sizing/groups.toml"))
    out = Path(args.out)
    first = first_reference(out)
    out.write_text(reference_text(value, COMMAND, stamp, git("rev-parse", "--short", "HEAD"), dirty, first))
    out.with_suffix(".spice").write_text(spice_text(value))
    print(f"freeze: t_access_ns = {value:.4f} written to {out} and {out.with_suffix('.spice')}")


if __name__ == "__main__":
    main()
