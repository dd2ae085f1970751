#!/usr/bin/env python3
"""Switched capacitance, C V^2 f, budget and measured power of each supply group at typical."""
import argparse
import fnmatch
import os
import re
import subprocess
import sys
import tomllib
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "power.sp"
HEADER = ROOT / "benches" / "budget" / "net_charge.sp"
ACTIVITY = ROOT / "benches" / "budget" / "activity.toml"
STIMULUS = ROOT / "tests" / "cases" / "power.spice"
CELLS = ROOT / "build" / "cells"
EXTRACTED = ROOT / "build" / "extracted"
MACRO = "xdut."

VDD = 1.8
FREQUENCY_HZ = 50e6
RAMP_NS = 1.0

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
         "t": 1e12, "mil": 25.4e-6}
TOKEN = re.compile(r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(?P<suffix>meg|mil|[fpnumkgt])?[a-z]*"
                   r"|(?P<name>[a-z_][a-z0-9_]*)|(?P<operator>\*\*|[-+*/()]))")
DATA_SOURCE = re.compile(r"^vs_wd\d+\s+\S+\s+0\s+pwl\((.*)\)", re.M)
READ_CHECK = re.compile(r"^\.meas tran e_rd_c(\d+)_\w+_b(\d+) param='.*\? (\d) : (\d)'", re.M)
MEASURE = re.compile(r"^\s*(q_(?:up|down)_\d+)\s*=\s*(\S+)", re.M)
FIGURE = re.compile(r"^\s*(p(?:_\w+)?_uw)\s*=\s*(\S+)", re.M)


class BudgetError(Exception):
    """A netlist, the activity table or a simulation that can't be used."""


@dataclass
class Device:
    name: str
    model: str
    nodes: tuple
    params: tuple


@dataclass
class Circuit:
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)  # (name, node, node, farads)
    rails: set = field(default_factory=lambda: {"0"})


# expressions

def evaluate(text, context):
    """A SPICE number or a quoted expression of numbers and parameters."""
    text = text.strip().strip("'{}").lower()
    python = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise BudgetError(f"can't read {text!r}")
        position = match.end()
        if match["number"]:
            python.append(repr(float(match["number"]) * SCALE.get(match["suffix"], 1.0)))
        elif match["name"]:
            if match["name"] not in context:
                raise BudgetError(f"{text!r}: {match['name']} is not defined")
            python.append(repr(context[match["name"]]))
        else:
            python.append(match["operator"])
    try:
        return float(eval(" ".join(python), {"__builtins__": {}}, {}))
    except (SyntaxError, ZeroDivisionError, TypeError) as error:
        raise BudgetError(f"can't evaluate {text!r}: {error}") from None


def evaluate_all(assignments, context):
    """Parameters that may use each other, such as ad='W * 0.29' after w=0.42."""
    values, left = {}, dict(assignments)
    while left:
        done = {}
        for key, text in left.items():
            try:
                done[key] = evaluate(text, {**context, **values})
            except BudgetError:
                continue
        if not done:
            evaluate(next(iter(left.values())), {**context, **values})
        values.update(done)
        left = {key: text for key, text in left.items() if key not in done}
    return values


# netlists

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def tokens(line):
    line = re.sub(r"\s*=\s*", "=", line)
    return re.findall(r"[^\s=']+='[^']*'|[^\s=]+=\{[^}]*\}|'[^']*'|\{[^}]*\}|\S+", line)


def split_call(words):
    """(nodes, subcircuit or model, {key: text}) of an instance line without its name."""
    nodes = [word for word in words if "=" not in word]
    if not nodes:
        raise BudgetError(f"an instance with no subcircuit: {words}")
    return nodes[:-1], nodes[-1], dict(word.split("=", 1) for word in words if "=" in word)


def read_deck(path, library, params, top, environment):
    """Subcircuits into library, .param into params, and the top level's lines into top."""
    subckt = None
    skipping = False
    for line in logical_lines(Path(path).read_text()):
        keyword = line.split()[0].lower()
        words = line.split() if keyword == ".include" else tokens(line.lower())
        if keyword == ".control":
            skipping = True
        elif keyword == ".endc":
            skipping = False
        elif skipping:
            continue
        elif keyword == ".include":
            included = words[1].strip("'\"")
            for name in sorted(environment, key=len, reverse=True):
                included = included.replace(f"${name}", environment[name])
            if "$" in included:
                raise BudgetError(f"{path}: can't expand {words[1]}")
            if "libs.tech" in included:
                continue
            read_deck(Path(path).parent / included, library, params, top, environment)
        elif keyword == ".param" and subckt is not None:
            subckt["defaults"].update(word.split("=", 1) for word in words[1:])
        elif keyword == ".param":
            for word in words[1:]:
                key, text = word.split("=", 1)
                params[key] = evaluate(text, params)
        elif keyword == ".subckt":
            subckt = library[words[1]] = {
                "ports": [word for word in words[2:] if "=" not in word],
                "defaults": dict(word.split("=", 1) for word in words[2:] if "=" in word),
                "lines": []}
        elif keyword.startswith(".ends"):
            subckt = None
        elif keyword.startswith("."):
            continue
        elif subckt is not None:
            subckt["lines"].append(words)
        else:
            top.append(words)


def read_circuit(bench=BENCH, cells=CELLS, extracted=EXTRACTED, environment=None):
    """The power bench's circuit, flat, with the project's cells and the drawn blocks' extractions."""
    if environment is None:
        environment = {"ROOT": str(ROOT), "PDK_ROOT": os.environ.get("PDK_ROOT", "")}
    library, params, top = {}, {}, []
    read_deck(bench, library, params, top, environment)
    for folder in (cells, extracted):
        for path in sorted(Path(folder).glob("*.spice")):
            read_deck(path, library, params, [], environment)
    circuit = Circuit()
    for words in top:
        if words[0][0] == "v" and len(words) > 2 and words[2] == "0":
            circuit.rails.add(words[1])
    expand(top, "", {}, params, library, circuit)
    return circuit


def expand(lines, prefix, ports, context, library, circuit):
    def net(name):
        if name in ("0", "gnd"):
            return "0"
        return ports.get(name, prefix + name)

    for words in lines:
        kind, name = words[0][0], prefix + words[0]
        if kind == "c":
            if len(words) != 4:
                raise BudgetError(f"{name}: a capacitor needs two nodes and a value")
            circuit.capacitors.append((name, net(words[1]), net(words[2]), evaluate(words[3], context)))
        elif kind in "xm":
            nodes, model, assignments = split_call(words[1:])
            if kind == "x" and model in library:
                definition = library[model]
                if len(nodes) != len(definition["ports"]):
                    raise BudgetError(f"{name}: {len(nodes)} nodes for {len(definition['ports'])} ports of {model}")
                inner = {**context, **evaluate_all(definition["defaults"], context)}
                inner.update(evaluate_all(assignments, context))
                mapping = {port: net(node) for port, node in zip(definition["ports"], nodes)}
                expand(definition["lines"], name + ".", mapping, inner, library, circuit)
            else:
                circuit.devices.append(device(name, model, [net(n) for n in nodes], assignments, context))
        elif kind in "vi":
            continue
        else:
            raise BudgetError(f"{name}: element kind {kind!r} is not handled")


def is_resistor(model):
    return "__res_" in model


def device(name, model, nodes, assignments, context):
    if not (("fet" in model and len(nodes) == 4) or (is_resistor(model) and len(nodes) == 3)):
        raise BudgetError(f"{name}: {model} is neither a subcircuit, a four-terminal transistor "
                          "nor a kit resistor")
    values = evaluate_all(assignments, context)
    return Device(name, model, tuple(nodes), tuple(sorted(values.items())))


# ramp decks

def loads(circuit):
    """Every net of the macro, except the rails, with what sits on it."""
    on_net = defaultdict(lambda: ([], []))
    for item in circuit.devices:
        for node in set(item.nodes):
            on_net[node][0].append(item)
    for name, first, second, farads in circuit.capacitors:
        if first != second:
            on_net[first][1].append(farads)
            on_net[second][1].append(farads)
    macro = {n for item in circuit.devices if item.name.startswith(MACRO) for n in item.nodes}
    macro |= {n for name, first, second, _ in circuit.capacitors if name.startswith(MACRO) for n in (first, second)}
    return {n: on_net[n] for n in sorted(macro - circuit.rails)}


def signature(net, devices, capacitors):
    """What the ramp on net sees, with the wiring to 1 zF. Nets with equal signatures share one ramp."""
    shapes = sorted((d.model, tuple(node == net for node in d.nodes), d.params) for d in devices)
    return tuple(shapes), round(sum(capacitors) * 1e21)


def ramp_lines(index, shape):
    """The ramp circuit of one signature: the net is n<index>, every other terminal off."""
    shapes, capacitance_zf = shape
    node = f"n{index}"
    lines = [f"v{index} {node} 0 pwl(0 0 0.2n 0 {0.2 + RAMP_NS:g}n {{vdd}} {2 * RAMP_NS + 0.2:g}n {{vdd}} "
             f"{3 * RAMP_NS + 0.2:g}n 0)"]
    for count, (model, on_net, params) in enumerate(shapes):
        off = "vdd_rail" if "pfet" in model else "0"
        if is_resistor(model):
            # both ends on the ramp, so only the body's capacitance to its well charges
            nodes = f"{node} {node} {node if on_net[2] else '0'}"
        else:
            nodes = " ".join(node if here else off for here in on_net)
        values = " ".join(f"{key}={value:.6g}" for key, value in params)
        lines.append(f"x{index}_{count} {nodes} {model} {values}")
    if capacitance_zf:
        lines.append(f"c{index} {node} 0 {capacitance_zf * 1e-21:.6g}")
    lines.append(f".meas tran q_up_{index} integ i(v{index}) from=0.2n to={0.2 + RAMP_NS:g}n")
    lines.append(f".meas tran q_down_{index} integ i(v{index}) from={2 * RAMP_NS + 0.2:g}n to={3 * RAMP_NS + 0.2:g}n")
    return lines


def deck(shapes, header):
    body = [".param vdd={:g}".format(VDD), "vdd_rail vdd_rail 0 {vdd}"]
    for index, shape in enumerate(shapes):
        body += ramp_lines(index, shape)
    body += [".option reltol=1e-4", f".tran 5p {3 * RAMP_NS + 0.4:g}n", ".end"]
    return header.rstrip("\n") + "\n" + "\n".join(body) + "\n"


def capacitances_ff(log, count):
    """Each ramp's capacitance from its two charges. The source's current is negative while it
    charges the net, so the falling ramp's integral less the rising one's is twice C vdd."""
    found = {}
    for name, text in MEASURE.findall(log):
        try:
            found[name] = float(text)
        except ValueError:
            raise BudgetError(f"{name} = {text}") from None
    values = []
    for index in range(count):
        try:
            up, down = found[f"q_up_{index}"], found[f"q_down_{index}"]
        except KeyError:
            raise BudgetError(f"ramp {index} printed no charge") from None
        capacitance = (down - up) / (2 * VDD) * 1e15
        if not capacitance > 0:
            raise BudgetError(f"ramp {index}: {capacitance:g} fF")
        values.append(capacitance)
    return values


def run_deck(text, folder, count):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (folder / "net_charge.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "net_charge.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "net_charge.log").write_text(log)
    if done.returncode != 0 or re.search(r"^\s*error|simulation\(s\) aborted|timestep too small", log, re.I | re.M):
        raise BudgetError(f"ngspice failed, see {folder / 'net_charge.log'}")
    return capacitances_ff(log, count)


def measure_nets(circuit, header, folder):
    """{net: capacitance in fF} of every net of the macro. Each net is ramped up and down by its
    own source, with every device on it on its kit model and every other terminal held where
    the device is off, so the charge holds gate, junction, overlap and wiring capacitance."""
    on_net = loads(circuit)
    keys = {net: signature(net, *items) for net, items in on_net.items()}
    shapes = sorted(set(keys.values()), key=repr)
    values = dict(zip(shapes, run_deck(deck(shapes, header), folder, len(shapes))))
    return {net: values[key] for net, key in keys.items()}


# activity and groups

def read_activity(path=ACTIVITY):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BudgetError(f"{path}: {error}") from None
    groups, entries = table.get("group", {}), table.get("net", [])
    if not groups or not entries:
        raise BudgetError(f"{path}: needs [group.*] and [[net]] entries")
    for entry in entries:
        if set(entry) != {"match", "group", "charges"} or entry["group"] not in groups:
            raise BudgetError(f"{path}: bad entry {entry}")
        if not 0 <= entry["charges"] <= 4:
            raise BudgetError(f"{path}: {entry['match']} charges {entry['charges']} times a cycle")
    return groups, entries


def assign(nets, entries):
    """{net: entry}, each net to the first entry that matches it. Every net needs one, and
    every pattern must match a net, so a changed netlist can't pass unnoticed."""
    chosen, used = {}, set()
    for net in nets:
        for number, entry in enumerate(entries):
            pattern = next((p for p in entry["match"] if fnmatch.fnmatchcase(net, p)), None)
            if pattern:
                chosen[net] = entry
                used.add((number, pattern))
                break
    missing = [net for net in nets if net not in chosen]
    if missing:
        raise BudgetError(f"{len(missing)} nets have no activity: {', '.join(missing[:12])}")
    stale = [p for number, entry in enumerate(entries) for p in entry["match"] if (number, p) not in used]
    if stale:
        raise BudgetError(f"patterns that match no net: {', '.join(stale)}")
    return chosen


def power_uw(switched_ff):
    return switched_ff * 1e-15 * VDD ** 2 * FREQUENCY_HZ * 1e6


def budget(capacitance, groups, entries):
    """Per group: total capacitance on its switching nets, switched capacitance a cycle and C V^2 f."""
    chosen = assign(sorted(capacitance), entries)
    rows = {key: {"capacitance_ff": 0.0, "switched_ff": 0.0} for key in groups}
    for net, entry in chosen.items():
        row = rows[entry["group"]]
        if entry["charges"] > 0:
            row["capacitance_ff"] += capacitance[net]
        row["switched_ff"] += entry["charges"] * capacitance[net]
    for row in rows.values():
        row["predicted_uw"] = power_uw(row["switched_ff"])
    return rows


def measured_figures(run_log):
    """The power bench's p_*_uw figures from its log."""
    figures = {}
    for name, text in FIGURE.findall(Path(run_log).read_text()):
        try:
            figures[name] = float(text)
        except ValueError:
            raise BudgetError(f"{run_log}: {name} = {text}") from None
    if "p_uw" not in figures:
        raise BudgetError(f"{run_log}: no p_uw, so no finished power run")
    return figures


def stimulus_rates(path=STIMULUS):
    """How often the power bench's seeded data does what random data does half the time:
    (write-data bits that change a cycle, bits read as 1, rd bits that change a read)."""
    text = Path(path).read_text().lower()
    changes = bits = 0
    for points in DATA_SOURCE.findall(text):
        levels = points.split()[1::2]
        changes += sum(a != b for a, b in zip(levels, levels[1:]))
        bits += 1
    expected = {}
    for cycle, bit, high, low in READ_CHECK.findall(text):
        expected[int(cycle), int(bit)] = int(low)  # the error is 1 where the read is low
    cycles = 1 + max((cycle for cycle, _ in expected), default=-1)
    if not bits or cycles < 2 or len(expected) != cycles * 16:
        raise BudgetError(f"{path}: no write data or read checks of 16 bits a cycle")
    moved = sum(expected[c, b] != expected[c - 1, b] for c in range(1, cycles) for b in range(16))
    return (changes / (bits * (cycles - 1)), sum(expected.values()) / len(expected),
            moved / (16 * (cycles - 1)))


# report

def table(rows, groups, figures):
    def number(value, digits=1):
        return "-" if value is None else f"{value:.{digits}f}"

    lines = [f"{'group':<28} {'C on nets':>10} {'switched':>9} {'CV2f':>7} {'budget':>7} {'measured':>9}",
             f"{'':<28} {'(fF)':>10} {'(fF)':>9} {'(uW)':>7} {'(uW)':>7} {'(uW)':>9}"]
    totals = [0.0, 0.0, 0.0, 0.0, 0.0]
    for key, group in groups.items():
        row = rows[key]
        measured = figures.get(group.get("measured")) if figures else None
        lines.append(f"{group['name']:<28} {number(row['capacitance_ff'], 0):>10} {number(row['switched_ff']):>9} "
                     f"{number(row['predicted_uw']):>7} {number(group.get('budget_uw')):>7} {number(measured):>9}")
        if group.get("in_total", True):
            for position, value in enumerate((row["capacitance_ff"], row["switched_ff"], row["predicted_uw"],
                                              group.get("budget_uw"), measured)):
                totals[position] += value or 0.0
    lines.append(f"{'total':<28} {totals[0]:>10.0f} {totals[1]:>9.1f} {totals[2]:>7.1f} {totals[3]:>7.1f} "
                 f"{number(totals[4] if figures else None):>9}")
    return "\n".join(lines)


def patterns(capacitance, entries):
    """One line for each pattern of the activity table: its nets, their capacitance and power."""
    chosen = assign(sorted(capacitance), entries)
    lines = [f"{'pattern':<36} {'group':<6} {'nets':>4} {'C each':>7} {'charges':>8} {'switched':>9} {'CV2f':>6}"]
    for entry in entries:
        for pattern in entry["match"]:
            nets = [net for net, owner in chosen.items() if owner is entry and fnmatch.fnmatchcase(net, pattern)]
            total = sum(capacitance[net] for net in nets)
            switched = total * entry["charges"]
            lines.append(f"{pattern:<36} {entry['group']:<6} {len(nets):>4} {total / len(nets):>7.2f} "
                         f"{entry['charges']:>8g} {switched:>9.2f} {power_uw(switched):>6.2f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--activity", type=Path, default=ACTIVITY)
    parser.add_argument("--measured", type=Path, help="run.log of a power run at tt")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "budget")
    args = parser.parse_args(argv)
    try:
        groups, entries = read_activity(args.activity)
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise BudgetError("PDK_ROOT is not set")
        header = HEADER.read_text().replace("$PDK_ROOT", pdk)
        circuit = read_circuit()
        capacitance = measure_nets(circuit, header, args.out)
        rows = budget(capacitance, groups, entries)
        figures = measured_figures(args.measured) if args.measured else None
        data, ones, moves = stimulus_rates()
    except (BudgetError, OSError) as error:
        print(f"power_budget: {error}", file=sys.stderr)
        return 1
    print(patterns(capacitance, entries) + "\n")
    print(table(rows, groups, figures))
    print(f"\npower bench stimulus: write data changes {data:.1%} of bits a cycle, reads {ones:.1%} ones, "
          f"rd changes {moves:.1%} of bits a read")
    return 0


if __name__ == "__main__":
    sys.exit(main())
