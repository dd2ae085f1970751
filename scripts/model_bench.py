#!/usr/bin/env python3
"""Model bench: rf16x16_model's parameters from block benches, and its read access against the transistors."""

import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
MODEL = ROOT / "model" / "rf16x16_model.sv"
TESTBENCH = DECKS / "model_access_tb.sv"
TESTBENCH_TOP = "model_access_tb"

SPICE_JOBS = 3
ONES = (7, 12)
DC_STEP_V = 0.002
MIN_DC_POINTS = 50

# The capacitance ramp lasts about as long as a read's discharge. The result moves by 2 % between
# 50 ps and 1 ns, so one fixed ramp serves every corner.
CAP_RAMP_S = 0.1e-9

# lat_en's 10 to 50 % edge is 0.4 of the straight ramp that stands for it in the latch bench; the
# upper half is left out, as a slow lat_en pulse can end before it gets there
LATEN_SWING = 0.4

SPICE_ERROR = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|^\s*error:|failed!|timestep too small|simulation\(s\) aborted|no such vector|"
    r"unable to open|is not a valid .* line|^\s*undefined parameter|^\s*too (few|many) parameters|"
    r"^\s*warning.*(ic on non-existent node|checkvalid|(upper|lower) limit)",
    re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")


class BenchError(Exception):
    """A simulation failed, or a figure is missing or unreadable."""


# environment

def corner_settings(environment):
    names = ("CORNER", "VDD", "TEMP", "DIR", "HEADER", "NETLIST")
    missing = [f"SIGNOFF_{name}" for name in names if not environment.get(f"SIGNOFF_{name}")]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run this through signoff")
    settings = {name.lower(): environment[f"SIGNOFF_{name}"] for name in names}
    for name in ("vdd", "temp"):
        settings[name] = number(settings[name], f"SIGNOFF_{name.upper()}")
    for name in ("header", "netlist"):
        if not Path(settings[name]).is_file():
            raise BenchError(f"{settings[name]}: missing")
    return settings


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{what}: {text!r}")
    return value


# decks

def cell_separator(netlist):
    """'_' where rf_column is the flat extraction (xcell7_q), '.' where it is the schematic (xcell7.q)."""
    body = re.search(r"(?ims)^\.subckt\s+rf_column\b(.*?)^\.ends", netlist)
    if not body:
        raise BenchError("the netlist holds no rf_column")
    if re.search(r"(?im)^x\S*\s.*\srf_bitcell\s*$", body[1]):
        return "."
    if re.search(r"\bxcell0_q\b", body[1]):
        return "_"
    raise BenchError("rf_column names neither xcell0.q nor xcell0_q")


def cell_state(instance, separator, vdd, directive):
    """Rows in ONES hold 1, every other row 0."""
    levels = []
    for row in range(16):
        q, qb = (vdd, 0) if row in ONES else (0, vdd)
        node = f"{instance}.xcell{row}{separator}"
        levels.append(f"v({node}q)={q:g} v({node}qb)={qb:g}")
    return f"{directive} " + "\n+ ".join(levels)


def cell_sources(instance, separator, vdd):
    """The data of cell_state, held by sources on q, for a DC analysis."""
    return "\n".join(f"vq_{instance}_{row} {instance}.xcell{row}{separator}q 0 {vdd if row in ONES else 0:g}"
                      for row in range(16))


def fill(template, values):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@[A-Z_0-9]+@", text)))
    if left:
        raise BenchError(f"deck placeholders left unset: {', '.join(left)}")
    return text


def spice_errors(log):
    return [line.strip() for line in log.splitlines() if SPICE_ERROR.search(line)]


def measures(log, names):
    """The named 'name = value' figures of a log. ngspice prints its measures again when it quits."""
    found = {}
    for name, text in VALUE.findall(log):
        if name in names:
            value = number(text, name)
            if found.setdefault(name, value) != value:
                raise BenchError(f"{name} printed twice, as {found[name]:g} and {value:g}")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    return found


def check_temperature(log, temp):
    used = {float(value) for value in TEMPERATURE.findall(log)}
    if not used:
        raise BenchError("ngspice ran no analysis")
    if any(abs(value - temp) > 0.01 for value in used):
        raise BenchError(f"ran at {sorted(used)} C, not at the corner's {temp:g} C")


def run_spice(folder, name, text, temp, names=(), outputs=()):
    deck, log_path = folder / f"{name}.sp", folder / f"{name}.log"
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    deck.write_text(text)
    with open(log_path, "w") as log_file:
        done = subprocess.run(["ngspice", deck.name], cwd=folder, stdin=subprocess.DEVNULL,
                              stdout=log_file, stderr=subprocess.STDOUT)
    log = log_path.read_text(errors="replace")
    try:
        if done.returncode:
            raise BenchError(f"ngspice exited with {done.returncode}")
        if errors := spice_errors(log):
            raise BenchError(errors[0])
        check_temperature(log, temp)
        for output in outputs:
            if not (folder / output).is_file():
                raise BenchError(f"wrote no {output}")
        return measures(log, names)
    except BenchError as error:
        raise BenchError(f"{name}: {error}; see {log_path}") from None


# column at DC

def read_table(path, columns, min_rows=MIN_DC_POINTS):
    """Columns of an ngspice wrdata file with wr_vecnames, by vector name."""
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"{path}: empty")
    header = [name.lower() for name in lines[0]]
    absent = [name for name in columns if name.lower() not in header]
    if absent:
        raise BenchError(f"{path}: no column {', '.join(absent)} in {' '.join(lines[0])}")
    rows = []
    for count, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise BenchError(f"{path}:{count}: {len(fields)} fields, {len(header)} names")
        rows.append([number(field, f"{path}:{count}") for field in fields])
    if len(rows) < min_rows:
        raise BenchError(f"{path}: {len(rows)} rows, fewer than {min_rows}")
    return {name: [row[header.index(name.lower())] for row in rows] for name in columns}


def crossing(xs, ys, level):
    """The one x where y crosses level, interpolated; the curve must cross it exactly once."""
    found = [xs[0]] if ys[0] == level else []
    for k in range(1, len(xs)):
        before, after = ys[k - 1] - level, ys[k] - level
        if before < 0 <= after or before > 0 >= after:
            found.append(xs[k - 1] + (xs[k] - xs[k - 1]) * before / (before - after))
    if len(found) != 1:
        raise BenchError(f"the curve crosses {level:g} {len(found)} times, not once")
    return found[0]


def swing_average(xs, ys, low, high):
    """Mean of y over x from low to high (x rising), trapezoidal, with the ends interpolated."""
    if not high > low:
        raise BenchError(f"empty swing from {low:g} to {high:g}")
    if any(b <= a for a, b in zip(xs, xs[1:])):
        raise BenchError("the sweep does not rise")
    if low < xs[0] or high > xs[-1]:
        raise BenchError(f"the sweep {xs[0]:g} to {xs[-1]:g} does not cover {low:g} to {high:g}")

    def at(x):
        k = max(1, min(len(xs) - 1, next(j for j, value in enumerate(xs) if value >= x)))
        return ys[k - 1] + (ys[k] - ys[k - 1]) * (x - xs[k - 1]) / (xs[k] - xs[k - 1])

    points = [(low, at(low))] + [(x, y) for x, y in zip(xs, ys) if low < x < high] + [(high, at(high))]
    area = sum((x1 - x0) * (y0 + y1) / 2 for (x0, y0), (x1, y1) in zip(points, points[1:]))
    return area / (high - low)


def column_dc(table, vdd, v_precharge):
    """Sense trip, and the mean currents over the swing from precharge to the trip.

    We read i(vrbl_on) and i(vrbl_off) as flowing from the bitline into the sweep source, so the
    keeper's push is positive and the read stack's pull negative. The column with no word line
    gives the keeper less the other cells' leakage, and the difference gives the stack alone.
    """
    rbl = table["v(sweep)"]
    if min(table["q_read"]) < 0.9 * vdd or max(table["q_zero"]) > 0.1 * vdd:
        raise BenchError("the column's cells do not hold the access bench's data")
    v_trip = crossing(rbl, table["v(xoff.sout)"], vdd / 2)
    keeper = [current * 1e6 for current in table["i(vrbl_off)"]]
    stack = [(off - on) * 1e6 for on, off in zip(table["i(vrbl_on)"], table["i(vrbl_off)"])]
    return {
        "v_trip": v_trip,
        "dv_trip_mv": (v_precharge - v_trip) * 1e3,
        "i_stack_ua": swing_average(rbl, stack, v_trip, v_precharge),
        "i_keeper_ua": swing_average(rbl, keeper, v_trip, v_precharge),
    }


# bitline

def capacitance_ff(q_down, q_up, swing_v):
    """Charge over swing of the bitline from a ramp down and an equal ramp back up, in fF.

    The source takes C * swing plus the static charge going down and gives C * swing back less
    the same static charge coming up, so half the difference is the capacitance's alone.
    """
    if not swing_v > 0:
        raise BenchError(f"swing of {swing_v:g} V")
    capacitance = (q_down - q_up) / (2 * swing_v) * 1e15
    if not capacitance > 0:
        raise BenchError(f"bitline capacitance of {capacitance:g} fF")
    return capacitance


def bitline_ns(c_rbl_ff, dv_trip_mv, i_stack_ua, i_keeper_ua):
    """Discharge from precharge to the trip; fF * mV / uA is ps."""
    if not i_stack_ua > i_keeper_ua:
        raise BenchError(f"the read stack's {i_stack_ua:g} uA does not beat the keeper's {i_keeper_ua:g} uA")
    return c_rbl_ff * dv_trip_mv / (i_stack_ua - i_keeper_ua) * 1e-3


def slope_v_per_ns(c_rbl_ff, i_stack_ua, i_keeper_ua):
    """uA / fF is V/ns."""
    return (i_stack_ua - i_keeper_ua) / c_rbl_ff


# model

def error_pct(model, transistors):
    if not transistors > 0:
        raise BenchError(f"transistor access time of {transistors:g} ns")
    return 100 * abs(model - transistors) / transistors


def worst(*times):
    return max(times)


def model_access(folder, parameters):
    """Build the model testbench with the parameters and read its clk to rd times."""
    binary = folder / "model_access.vvp"
    binary.unlink(missing_ok=True)
    overrides = [f"-P{TESTBENCH_TOP}.{name}={value:.9g}" for name, value in parameters.items()]
    steps = (
        ["iverilog", "-g2012", "-o", str(binary), "-s", TESTBENCH_TOP, *overrides, str(MODEL), str(TESTBENCH)],
        ["vvp", "-n", str(binary)],
    )
    log_path, output = folder / "model.log", ""
    for step in steps:
        done = subprocess.run(step, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
        output += done.stdout + done.stderr
        log_path.write_text(output)
        if done.returncode:
            raise BenchError(f"{step[0]} exited with {done.returncode}; see {log_path}")
    return model_figures(output, parameters)


def model_figures(output, parameters):
    if re.search(r"(?im)^(error|fatal|warning)\b|^read_error:", output):
        raise BenchError("the model testbench reported an error")
    names = ["t_access_01_ns", "t_access_10_ns", "read_errors", "conflicts", "window_violations", *parameters]
    figures = measures(output, names)
    for name, value in parameters.items():
        if not math.isclose(figures[name], value, rel_tol=1e-5):
            raise BenchError(f"the testbench took {name} = {figures[name]:g}, not {value:g}")
    for name in ("read_errors", "conflicts", "window_violations"):
        if figures[name] != 0:
            raise BenchError(f"the model testbench counted {name} = {figures[name]:g}")
    for name in ("t_access_01_ns", "t_access_10_ns"):
        if not figures[name] > 0:
            raise BenchError(f"rd did not move on the read of {name}")
    return figures["t_access_01_ns"], figures["t_access_10_ns"]


# the bench

def bench(settings):
    folder = Path(settings["dir"])
    vdd, temp = settings["vdd"], settings["temp"]
    separator = cell_separator(Path(settings["netlist"]).read_text(errors="replace"))
    common = {"HEADER": settings["header"], "NETLIST": settings["netlist"], "ROOT": ROOT}

    def deck(name, **values):
        return fill((DECKS / f"{name}.sp").read_text(), common | values)

    # the precharge pair pulls rbl fully to the supply
    v_precharge = vdd

    pool = concurrent.futures.ThreadPoolExecutor(max_workers=SPICE_JOBS)
    try:
        dc_state = cell_sources("xon", separator, vdd) + "\n" + cell_sources("xoff", separator, vdd)
        dc_job = pool.submit(run_spice, folder, "column_dc", deck(
            "column_dc", STATE=dc_state, SWEEP_END=f"{vdd + 0.01:g}", STEP=f"{DC_STEP_V:g}",
            Q_READ=f"xon.xcell7{separator}q", Q_ZERO=f"xon.xcell0{separator}q"), temp, outputs=["column_dc.txt"])
        ctrl_job = pool.submit(run_spice, folder, "ctrl", deck("ctrl"), temp,
                               ["t_clk_wlen", "t_wlen_rwlr", "t_rdone_laten", "t_laten_rise"])
        decoder_job = pool.submit(run_spice, folder, "decoder", deck("decoder"), temp, ["t_wlen_rwl", "t_rwl_rise"])

        dc_job.result()
        table = read_table(folder / "column_dc.txt", ["v(sweep)", "i(vrbl_on)", "i(vrbl_off)", "v(xoff.sout)",
                                                      "q_read", "q_zero"])
        column = column_dc(table, vdd, v_precharge)
        v_trip = column["v_trip"]

        path_job = pool.submit(run_spice, folder, "read_path", deck(
            "read_path", STATE=cell_state("xcol", separator, vdd, ".ic"), VTRIP=f"{v_trip:.6g}"), temp,
            ["t_access_01", "t_access_10", "t_clk_wlen", "t_wlen_rwl", "t_rwl_trip", "t_trip_sout", "t_wlen_rwlr",
             "t_rwlr_trip", "t_trip_rdone", "t_rdone_laten", "t_laten_rd", "rd_row3", "rd_row7", "rd_row12",
             "rd_row15", "rd_low11"])
        cap = pool.submit(run_spice, folder, "column_cap", deck(
            "column_cap", STATE=cell_state("xcol", separator, vdd, ".ic"), VPRE=f"{v_precharge:.6g}",
            VTRIP=f"{v_trip:.6g}", TRAMP=f"{CAP_RAMP_S:g}"), temp, ["q_down", "q_up"]).result()
        c_rbl = capacitance_ff(cap["q_down"], cap["q_up"], v_precharge - v_trip)
        slope = slope_v_per_ns(c_rbl, column["i_stack_ua"], column["i_keeper_ua"])

        ctrl = ctrl_job.result()
        sense = pool.submit(run_spice, folder, "column_sense", deck(
            "column_sense", VPRE=f"{v_precharge:.6g}", VTRIP=f"{v_trip:.6g}", SLOPE=f"{slope:.6g}",
            TLAT=f"{ctrl['t_laten_rise'] / LATEN_SWING:.6g}"), temp,
            ["t_sense", "t_latch", "t_laten_rd_fall", "t_laten_rd_rise", "rd_held_one", "rd_held_zero"]).result()
        if sense["rd_held_one"] < vdd / 2 or sense["rd_held_zero"] > vdd / 2:
            raise BenchError("column_sense: the latch lost its data while closed")

        decoder = decoder_job.result()
        path = path_job.result()
    finally:
        pool.shutdown(cancel_futures=True)

    read_path_check(path, vdd)
    parameters = model_parameters(ctrl, decoder, column, c_rbl, sense)
    model_01, model_10 = model_access(folder, parameters)
    return report(parameters, model_01, model_10, path, extras={
        "v_trip_v": v_trip, "rbl_slope_v_per_ns": slope, "t_rwl_edge_ns": decoder["t_rwl_rise"] * 1e9,
        "t_laten_edge_ns": ctrl["t_laten_rise"] * 1e9, "t_laten_rd_rise_ns": sense["t_laten_rd_rise"] * 1e9})


def read_path_check(path, vdd):
    """Rows 3 and 15 read 0, rows 7 and 12 read 1, and rd stays high through the 1 after 1 read."""
    expected = {"rd_row3": False, "rd_row7": True, "rd_row12": True, "rd_row15": False, "rd_low11": True}
    wrong = [name for name, one in expected.items() if (path[name] > vdd / 2) != one]
    if wrong:
        raise BenchError(f"read_path: wrong rd at {', '.join(wrong)}")


def model_parameters(ctrl, decoder, column, c_rbl, sense):
    """The model's parameters in its own units from the block benches' figures (seconds as ngspice prints them).
    The replica is drawn to the column's bitline, stack and sense, so the column's figures serve both."""
    return {
        "T_CLK_WLEN_NS": ctrl["t_clk_wlen"] * 1e9,
        "T_WLEN_RWL_NS": decoder["t_wlen_rwl"] * 1e9,
        "T_WLEN_RWLR_NS": ctrl["t_wlen_rwlr"] * 1e9,
        "C_RBL_FF": c_rbl,
        "DV_TRIP_MV": column["dv_trip_mv"],
        "I_STACK_UA": column["i_stack_ua"],
        "I_KEEPER_UA": column["i_keeper_ua"],
        "T_SENSE_NS": sense["t_sense"] * 1e9,
        "T_RDONE_LATEN_NS": ctrl["t_rdone_laten"] * 1e9,
        # lat_en times 0 and 1 alike; the model takes the slower edge of rd
        "T_LATEN_RD_NS": worst(sense["t_laten_rd_fall"], sense["t_laten_rd_rise"]) * 1e9,
    }


def report(parameters, model_01, model_10, path, extras=None):
    """The printed figures: error, access times, parameters, and each model stage against the read path's."""
    path_01, path_10 = path["t_access_01"] * 1e9, path["t_access_10"] * 1e9
    model, transistors = worst(model_01, model_10), worst(path_01, path_10)
    figures = {"access_error_pct": error_pct(model, transistors),
               "model_access_ns": model, "model_access_01_ns": model_01, "model_access_10_ns": model_10,
               "path_access_ns": transistors, "path_access_01_ns": path_01, "path_access_10_ns": path_10}
    figures |= {name.lower(): value for name, value in parameters.items()}
    bitline = bitline_ns(parameters["C_RBL_FF"], parameters["DV_TRIP_MV"], parameters["I_STACK_UA"],
                         parameters["I_KEEPER_UA"])
    figures["t_bitline_ns"] = bitline
    figures |= extras or {}

    # the read path's bitlines are split where rbl and the replica's cross the column bench's trip
    stages = (
        ("clk_wlen", parameters["T_CLK_WLEN_NS"], path["t_clk_wlen"]),
        ("wlen_rwl", parameters["T_WLEN_RWL_NS"], path["t_wlen_rwl"]),
        ("bitline", bitline, path["t_rwl_trip"]),
        ("sense", parameters["T_SENSE_NS"], path["t_trip_sout"]),
        ("wlen_rwlr", parameters["T_WLEN_RWLR_NS"], path["t_wlen_rwlr"]),
        ("replica_bitline", bitline, path["t_rwlr_trip"]),
        ("replica_sense", parameters["T_SENSE_NS"], path["t_trip_rdone"]),
        ("rdone_laten", parameters["T_RDONE_LATEN_NS"], path["t_rdone_laten"]),
        ("laten_rd", parameters["T_LATEN_RD_NS"], path["t_laten_rd"]),
    )
    for name, stage_model, stage_path in stages:
        figures[f"stage_{name}_model_ns"] = stage_model
        figures[f"stage_{name}_path_ns"] = stage_path * 1e9
    return figures


def main():
    try:
        figures = bench(corner_settings(os.environ))
    except (BenchError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
