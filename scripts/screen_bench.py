#!/usr/bin/env python3
"""Write-access resistance that stops a write, in normal mode hot and cold and in the weak-write pass."""

import concurrent.futures
import os
import re
import sys
import threading
from pathlib import Path

from model_bench import BenchError, fill, run_spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "screen" / "write_cycle.sp"

SPICE_JOBS = 3
VDD = 1.6
ROW = 5
OTHER_COLUMNS = 15
R_HIGH_OHM = 1e6
R_STEP_OHM = 1e3

# The write ends when wl_en_w falls with clk at 15 ns. We read the cell 3.5 ns later and require
# the word line to have been below 10 % for at least 2 ns by then.
T_CHECK_S = 18.5e-9
SETTLED_S = 2e-9

# condition: temperature, wk
CONDITIONS = {
    "normal_cold": (-40.0, 0),
    "normal_hot": (125.0, 0),
    "weak": (27.0, 1),
}

# side: bitline with the resistor, and the bit the cell holds before the write
SIDES = {
    "q": ("wbl", 1),
    "qb": ("wblb", 0),
}

MEASURES = ("wl_on", "wl_top", "wl_off", "q_end", "qb_end", "row_q_end", "row_qb_end", "column_q_end",
            "column_qb_end")

CELL_PORTS = ["wwl", "wbl", "wblb", "rwl", "rbl", "vdd", "vss"]


# environment

def corner_settings(environment):
    names = ("CORNER", "PROCESS", "DIR", "HEADER", "NETLIST")
    missing = [f"SIGNOFF_{name}" for name in names if not environment.get(f"SIGNOFF_{name}")]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run this through signoff")
    settings = {name.lower(): environment[f"SIGNOFF_{name}"] for name in names}
    for name in ("header", "netlist"):
        if not Path(settings[name]).is_file():
            raise BenchError(f"{settings[name]}: missing")
    return settings


def bench_header(header, temp, vdd):
    """The corner's header with our own temperature and supply in place of its own."""
    lines = {
        r"\.temp\s+\S+": f".temp {temp:g}",
        r"\.param\s+vdd\s*=\s*\S+": f".param vdd={vdd:g}",
    }
    for pattern, line in lines.items():
        header, count = re.subn(rf"(?im)^[ \t]*{pattern}[ \t]*$", line, header)
        if count != 1:
            raise BenchError(f"the header holds {count} lines like '{line}', not one")
    return header


# defective cell

def logical_lines(text):
    """SPICE lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def subckt_lines(netlist, name):
    lines = logical_lines(netlist)
    starts = [k for k, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{name}\s", line)]
    if len(starts) != 1:
        raise BenchError(f"the netlist holds {len(starts)} subcircuits {name}, not one")
    start = starts[0]
    for end in range(start + 1, len(lines)):
        if re.match(r"(?i)\.ends\b", lines[end]):
            return lines[start:end + 1]
    raise BenchError(f"{name} has no .ends")


def defective_cell(netlist, bitline, resistance):
    """rf_bitcell as rf_bitcell_defect, with a resistance between the bitline and its write access device.

    The device is found by its terminals (gate on wwl, one diffusion on the bitline), not by its name.
    A zero resistance is a 0 V source, which ngspice takes as an exact short.
    """
    lines = subckt_lines(netlist, "rf_bitcell")
    ports = lines[0].split()[2:]
    if [port.lower() for port in ports] != CELL_PORTS:
        raise BenchError(f"rf_bitcell has ports {' '.join(ports)}, not {' '.join(CELL_PORTS)}")
    if not resistance >= 0:
        raise BenchError(f"a defect of {resistance:g} Ohm")

    inner = f"{bitline}_defect"
    body = lines[1:-1]
    if any(inner in line.lower().split() for line in body):
        raise BenchError(f"rf_bitcell already has a net {inner}")

    found = []
    for index, line in enumerate(body):
        fields = line.split(None, 5)
        if len(fields) < 5 or fields[0][0].lower() not in "xm":
            continue
        drain, gate, source = (field.lower() for field in fields[1:4])
        if gate == "wwl" and bitline in (drain, source):
            found.append(index)
    if len(found) != 1:
        raise BenchError(f"rf_bitcell has {len(found)} devices between wwl and {bitline}, not one")

    fields = body[found[0]].split(None, 5)
    fields[1:4] = [inner if field.lower() == bitline else field for field in fields[1:4]]
    body[found[0]] = " ".join(fields)
    element = f"vdefect {bitline} {inner} 0" if resistance == 0 else f"rdefect {bitline} {inner} {resistance:.6g}"
    return "\n".join([f".subckt rf_bitcell_defect {' '.join(ports)}", *body, element, ".ends"])


# deck

def cell_state(instances, bit, vdd):
    levels = [f"v({name}.q)={vdd * bit:g} v({name}.qb)={vdd * (1 - bit):g}" for name in instances]
    return ".ic " + "\n+ ".join(levels)


def write_deck(template, settings, header, defect, wk, start_bit):
    new_bit = 1 - start_bit
    level = {0: "0", 1: "{vdd}"}
    column = [f"xcell{row}" for row in range(16)]
    others = [f"xrow{index}" for index in range(OTHER_COLUMNS)]
    return fill(template, {
        "HEADER": header,
        "NETLIST": settings["netlist"],
        "ROOT": ROOT,
        "DEFECT": defect,
        "WK": level[wk],
        "D_OLD": level[start_bit],
        "D_NEW": level[new_bit],
        "D_NEW_B": level[start_bit],
        "ROW_WIRES": "\n".join(f"xrow_wire{row} wwl{row} 0 row_wire" for row in range(16)),
        "ROW_CELLS": "\n".join(f"{name} wwl{ROW} row_bl row_blb 0 rbl vdd 0 rf_bitcell" for name in others),
        "COLUMN_CELLS": "\n".join(
            f"xcell{row} wwl{row} wbl wblb 0 rbl vdd 0 {'rf_bitcell_defect' if row == ROW else 'rf_bitcell'}"
            for row in range(16)),
        "STATE": cell_state(column + others, start_bit, VDD),
        "T_CHECK": f"{T_CHECK_S:g}",
    })


# outcome

def stored_bit(q, qb, vdd, what):
    if q > vdd / 2 > qb:
        return 1
    if qb > vdd / 2 > q:
        return 0
    raise BenchError(f"{what} is unresolved at q = {q:.3g} V, qb = {qb:.3g} V")


def write_outcome(figures, start_bit, vdd):
    """True when the defective cell took the new bit, False when it kept the old one.

    The cells around it must behave: the row's other cell takes the new bit, and the column's
    unselected cell keeps the old one.
    """
    if not figures["wl_top"] > vdd / 2:
        raise BenchError(f"the word line reached only {figures['wl_top']:.3g} V")
    if figures["wl_off"] > T_CHECK_S - SETTLED_S:
        raise BenchError(f"the word line was low only from {figures['wl_off'] * 1e9:.3g} ns")
    if stored_bit(figures["row_q_end"], figures["row_qb_end"], vdd, "the row's healthy cell") == start_bit:
        raise BenchError("the row's healthy cell was not written")
    if stored_bit(figures["column_q_end"], figures["column_qb_end"], vdd, "the column's idle cell") != start_bit:
        raise BenchError("the column's idle cell lost its bit")
    return stored_bit(figures["q_end"], figures["qb_end"], vdd, "the defective cell") != start_bit


def bisect(fails, low, high, step):
    """The smallest failing value found, within step of the largest passing one."""
    if fails(low):
        raise BenchError(f"the write fails already at {low:g}")
    if not fails(high):
        raise BenchError(f"the write still passes at {high:g}")
    while high - low > step:
        middle = (low + high) / 2
        if fails(middle):
            high = middle
        else:
            low = middle
    return high


# figures

def screen_figures(limits, wl_tops, vdd):
    """The printed figures from the failing resistances (Ohm) and the word line's top at R = 0 (V).

    Both are keyed by (condition, side).
    """
    figures = {}
    for side in SIDES:
        for condition in CONDITIONS:
            figures[f"r_{condition}_kohm_{side}"] = limits[condition, side] / 1e3

    def normal(side):
        return min(limits["normal_cold", side], limits["normal_hot", side])

    weakest = min(SIDES, key=normal)
    figures["r_normal_kohm"] = normal(weakest) / 1e3
    figures["r_weak_kohm"] = limits["weak", weakest] / 1e3
    figures["screen_ratio"] = max(limits["weak", side] / normal(side) for side in SIDES)
    figures["wl_drop_mv"] = max((vdd - wl_tops["weak", side]) * 1e3 for side in SIDES)
    figures["wl_drop_normal_mv"] = max((vdd - top) * 1e3 for (condition, side), top in wl_tops.items()
                                       if condition != "weak")
    return figures


# the bench

def search(settings, template, headers, condition, side, stop, trials):
    """Bisection of one condition and side, its runs one after another."""
    folder = Path(settings["dir"])
    netlist = Path(settings["netlist"]).read_text(errors="replace")
    temp, wk = CONDITIONS[condition]
    bitline, start_bit = SIDES[side]
    tops = {}

    def fails(resistance):
        if stop.is_set():
            raise BenchError("stopped after another search failed")
        name = f"{condition}_{side}_{len(tops):02d}"
        deck = write_deck(template, settings, headers[temp], defective_cell(netlist, bitline, resistance), wk,
                          start_bit)
        figures = run_spice(folder, name, deck, temp, MEASURES)
        try:
            failed = not write_outcome(figures, start_bit, VDD)
        except BenchError as error:
            raise BenchError(f"{name}: {error}") from None
        tops[resistance] = figures["wl_top"]
        trials.append((condition, side, resistance, failed, figures))
        return failed

    limit = bisect(fails, 0.0, R_HIGH_OHM, R_STEP_OHM)
    return limit, tops[0.0]


def bench(settings):
    folder = Path(settings["dir"]).resolve()
    template = DECK.read_text()
    header = Path(settings["header"]).read_text(errors="replace")
    headers = {}
    for temp in {temp for temp, _ in CONDITIONS.values()}:
        path = folder / f"header_{temp:g}.spice"
        path.write_text(bench_header(header, temp, VDD))
        headers[temp] = path

    stop, trials = threading.Event(), []
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=SPICE_JOBS)
    jobs = {pool.submit(search, settings, template, headers, condition, side, stop, trials): (condition, side)
            for condition in CONDITIONS for side in SIDES}
    limits, wl_tops = {}, {}
    try:
        for job in concurrent.futures.as_completed(jobs):
            try:
                limits[jobs[job]], wl_tops[jobs[job]] = job.result()
            except BaseException:
                stop.set()
                raise
    finally:
        pool.shutdown(cancel_futures=True)
        write_trials(folder / "trials.csv", trials)
    return screen_figures(limits, wl_tops, VDD)


def write_trials(path, trials):
    rows = ["condition,side,r_ohm,failed," + ",".join(MEASURES)]
    for condition, side, resistance, failed, figures in sorted(trials, key=lambda trial: trial[:3]):
        rows.append(f"{condition},{side},{resistance:.6g},{int(failed)},"
                    + ",".join(f"{figures[name]:.6g}" for name in MEASURES))
    path.write_text("\n".join(rows) + "\n")


def main():
    try:
        figures = bench(corner_settings(os.environ))
    except (BenchError, OSError) as error:
        print(f"screen bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
