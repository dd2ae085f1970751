#!/usr/bin/env python3
"""Write the seeded stimulus and check files of the whole-macro benches into tests/cases/."""
import argparse
import random
from pathlib import Path

PERIOD_NS = 20.0
FIRST_EDGE_NS = 5.0
EDGE_NS = 0.1
# Published input window around the rising clk edge (datasheet, Ports)
SETUP_NS = 0.3
HOLD_NS = 0.6
BITS = 16
WORDS = 16
ADDRESS_BITS = 4
PATTERN_SEED = 0
POWER_SEED = 2026
# the pattern bench drives rf16x16, the power and leakage benches rf16x16_core. The column is
# simulated from its flat extraction, where the net q of cell 5 is xcell5_q inside the column;
# signoff maps such names only in the deck itself, not in an included file like these.
WRAPPED_CELL = "xdut.xcore.xarray.xcol{column}.xcell{row}_"
CORE_CELL = "xdut.xarray.xcol{column}.xcell{row}_"

PINS = (["we"] + [f"wa{i}" for i in range(ADDRESS_BITS)] + [f"wd{i}" for i in range(BITS)]
        + ["re"] + [f"ra{i}" for i in range(ADDRESS_BITS)])


def edge(cycle):
    return FIRST_EDGE_NS + cycle * PERIOD_NS


def pin_levels(cycle):
    """Levels of every input pin for one cycle: (we, wa, wd, re, ra)."""
    we, wa, wd, re, ra = cycle
    levels = {"we": we, "re": re}
    levels.update({f"wa{i}": (wa >> i) & 1 for i in range(ADDRESS_BITS)})
    levels.update({f"ra{i}": (ra >> i) & 1 for i in range(ADDRESS_BITS)})
    levels.update({f"wd{i}": (wd >> i) & 1 for i in range(BITS)})
    return levels


def pwl_points(values, valid_only_in_window):
    """PWL corners for one pin. Outside the setup/hold window the pin carries the opposite
    of the value that the next edge needs, so a register that samples early or late fails."""
    points = [(0.0, values[0])]
    level = values[0]

    def move(t, new):
        nonlocal level
        if new != level:
            points.append((t, level))
            points.append((t + EDGE_NS, new))
            level = new

    for k, value in enumerate(values):
        t_edge = edge(k)
        if valid_only_in_window:
            move(t_edge - SETUP_NS - EDGE_NS / 2, value)
            if k + 1 < len(values):
                move(t_edge + HOLD_NS - EDGE_NS / 2, 1 - values[k + 1])
        else:
            move(t_edge - PERIOD_NS / 2, value)
    return points


def source_lines(cycles, window=True):
    """Input sources. With window, each input is valid only inside the setup and hold window;
    without, it changes once at mid-cycle when its next level differs, as real logic would."""
    rows = [pin_levels(c) for c in cycles]
    lines = ["* inputs, valid only inside the setup and hold window" if window
             else "* inputs, changed at mid-cycle, at most once a cycle"]
    for pin in PINS:
        points = pwl_points([r[pin] for r in rows], window)
        text = " ".join(f"{t:.2f}n {'{vdd}' if v else '0'}" for t, v in points)
        lines.append(f"vs_{pin} s_{pin} 0 pwl({text})")
    lines.append(clock_line(len(cycles)))
    return lines


def clock_line(n_edges):
    """clk source with n_edges rising edges, 50% duty."""
    clock = [(0.0, 0)]
    for k in range(n_edges):
        t = edge(k)
        clock += [(t - EDGE_NS / 2, 0), (t + EDGE_NS / 2, 1),
                  (t + PERIOD_NS / 2 - EDGE_NS / 2, 1), (t + PERIOD_NS / 2 + EDGE_NS / 2, 0)]
    text = " ".join(f"{t:.2f}n {'{vdd}' if v else '0'}" for t, v in clock)
    return f"vs_clk s_clk 0 pwl({text})"


def read_checks(cycles, contents, sample_offsets_ns):
    """Expected rd at each sample. contents maps address to word before cycle 0; a cycle with
    re low expects rd to keep the last word read."""
    words = dict(contents)
    checks = []
    shown = None
    for k, (we, wa, wd, re, ra) in enumerate(cycles):
        if re:
            shown = words.get(ra)
        if shown is not None:
            for offset in sample_offsets_ns:
                checks.append((k, edge(k) + offset, shown))
        if we:
            words[wa] = wd
    return checks, words


def check_lines(checks, final_words, end_ns, cell):
    lines, names = ["* read checks"], []
    for k, t, word in checks:
        for bit in range(BITS):
            name = f"rd_c{k}_{t - edge(k):.1f}ns_b{bit}".replace(".", "p")
            want = (word >> bit) & 1
            lines.append(f".meas tran {name} find v(rd{bit}) at={t:.2f}n")
            names.append((name, want))
    lines.append("* cell states at the end")
    lines.append(".save " + " ".join(f"v(rd{bit})" for bit in range(BITS)))
    for row, word in sorted(final_words.items()):
        for bit in range(BITS):
            node = cell.format(column=bit, row=row)
            name = f"cell_r{row}_b{bit}"
            lines.append(f".save v({node}q) v({node}qb)")
            # ngspice allows at most 99 par() calls, so q and qb are measured apart
            lines.append(f".meas tran q_{name} find v({node}q) at={end_ns:.2f}n")
            lines.append(f".meas tran qb_{name} find v({node}qb) at={end_ns:.2f}n")
            lines.append(f".meas tran {name} param='q_{name} - qb_{name}'")
            names.append((name, (word >> bit) & 1))
    lines.append("* a bit is wrong when it sits on the wrong side of vdd/2 (cells: of zero)")
    terms = []
    for name, want in names:
        bar = "0" if name.startswith("cell_") else "vdd/2"
        test = f"{name} > {bar} ? 0 : 1" if want else f"{name} > {bar} ? 1 : 0"
        lines.append(f".meas tran e_{name} param='{test}'")
        terms.append(f"e_{name}")
    total = []
    for i in range(0, len(terms), 8):
        total.append(" + ".join(terms[i:i + 8]))
    lines.append(".meas tran errors param='" + "\n+ + ".join(total) + "'")
    return lines


def preset_lines(contents, cell):
    lines = ["* array preset"]
    for row, word in sorted(contents.items()):
        for bit in range(BITS):
            node = cell.format(column=bit, row=row)
            high, low = ("q", "qb") if (word >> bit) & 1 else ("qb", "q")
            lines.append(f".ic v({node}{high})={{vdd}} v({node}{low})=0")
    return lines


def pattern():
    a, b, word = 5, 10, 0xC3A5
    board, inverse = 0x5555, 0xAAAA
    # (we, wa, wd, re, ra)
    cycles = [(1, b, word, 0, a),
              (1, a, inverse, 1, b),
              (1, a, board, 1, b),
              (0, b, ~word & 0xFFFF, 1, a),
              (1, a, inverse, 1, b),
              (0, b, ~word & 0xFFFF, 0, a),
              (0, a, board, 1, a),
              (0, a, board, 1, b)]
    checks, final = read_checks(cycles, {}, (5.0, PERIOD_NS - 0.1))
    end = edge(len(cycles))
    text = (["* Generated by scripts/gen_stimulus.py (pattern); edit the script, not this file"]
            + source_lines(cycles) + check_lines(checks, final, end - 0.1, WRAPPED_CELL)
            + [f".tran 0.1n {end:.1f}n"])
    return "\n".join(text) + "\n"


def power(seed=POWER_SEED):
    generator = random.Random(seed)
    preset = generator.sample(range(1 << BITS), WORDS)
    contents = dict(enumerate(preset))
    writes = generator.sample(range(WORDS), WORDS)
    while True:
        reads = generator.sample(range(WORDS), WORDS)
        if all(r != w for r, w in zip(reads, writes)):
            break
    data = [generator.randrange(1 << BITS) for _ in range(WORDS)]
    cycles = [(1, w, d, 1, r) for w, d, r in zip(writes, data, reads)]
    checks, final = read_checks(cycles, contents, (PERIOD_NS - 0.1,))
    end = edge(len(cycles))
    text = ([f"* Generated by scripts/gen_stimulus.py (power, seed {seed}); edit the script, not this file"]
            + preset_lines(contents, CORE_CELL) + source_lines(cycles, window=False)
            + check_lines(checks, final, end - 0.1, CORE_CELL)
            + [f".param t_start={edge(0):.1f}n t_stop={end:.1f}n",
               f".tran 0.1n {end:.1f}n"])
    return "\n".join(text) + "\n"


def leakage(seed=POWER_SEED + 1, settle_ns=60.0, window_ns=20.0):
    """Two cycles set the registers and the output latches, then the clock stops low."""
    generator = random.Random(seed)
    contents = dict(enumerate(generator.sample(range(1 << BITS), WORDS)))
    cycles = [(1, 0, contents[0], 1, 1), (0, 0, contents[0], 1, 2)]
    checks, final = read_checks(cycles, contents, (PERIOD_NS - 0.1,))
    stop = edge(len(cycles)) + settle_ns
    lines = ["* every cell must hold at least 0.8 vdd between its nodes"]
    weak = []
    for row in range(WORDS):
        for bit in range(BITS):
            name = f"split_r{row}_b{bit}"
            lines.append(f".meas tran {name} param='abs(q_cell_r{row}_b{bit} - qb_cell_r{row}_b{bit})'")
            lines.append(f".meas tran w_{name} param='{name} < 0.8 * vdd ? 1 : 0'")
            weak.append(f"w_{name}")
    total = [" + ".join(weak[i:i + 8]) for i in range(0, len(weak), 8)]
    lines.append(".meas tran weak_cells param='" + "\n+ + ".join(total) + "'")
    text = ([f"* Generated by scripts/gen_stimulus.py (leakage, seed {seed}); edit the script, not this file"]
            + preset_lines(contents, CORE_CELL) + source_lines(cycles)
            + check_lines(checks, final, stop, CORE_CELL) + lines
            + [f".param t_start={stop - window_ns:.1f}n t_stop={stop:.1f}n",
               f".tran 0.1n {stop:.1f}n"])
    return "\n".join(text) + "\n"


# Input window sweep: offsets from the clk pin edge, largest first (ns)
WINDOW_OFFSETS_NS = (0.8, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.0, -0.1, -0.2, -0.3, -0.4)
WINDOW_SPAN_NS = 3.0    # a setup q is integrated over this span from its data step
WINDOW_CHECK_NS = 10.0  # q is read this long after the test edge, before the latch reopens
WINDOW_PUSH_OUT = 1.1   # d to q may grow by 10% at most
# the four read-address latches: (pin, quantity, value captured at the test edge)
WINDOW_LATCHES = (("ra2", "hold", 1), ("ra3", "hold", 0), ("ra0", "setup", 1), ("ra1", "setup", 0))


def check_window_test(quantity, value, offsets):
    if quantity not in ("setup", "hold") or value not in (0, 1):
        raise ValueError(f"no input-window test for {quantity!r} capturing {value!r}")
    # the figure scans the offsets from the largest down
    if not offsets or any(a <= b for a, b in zip(offsets, offsets[1:])):
        raise ValueError(f"window offsets must fall strictly, not {offsets!r}")


def window_points(quantity, value, offsets):
    """PWL corners (time ns, level) of one pin of the input-window bench. Each offset takes two
    clk edges: a prep edge that captures the opposite value and a test edge. A setup pin
    moves to the test value offset ns before the test edge; a hold pin carries the test value
    from 5 ns after the prep edge and leaves it offset ns after the test edge."""
    check_window_test(quantity, value, offsets)
    points = [(0.0, 1 - value)]
    for k, offset in enumerate(offsets):
        prep, test = edge(2 * k + 1), edge(2 * k + 2)
        if quantity == "setup":
            steps = ((test - offset, value), (test + 5.0, 1 - value))
        else:
            steps = ((prep + 5.0, value), (test + offset, 1 - value))
        for t, level in steps:
            points += [(t - EDGE_NS / 2, 1 - level), (t + EDGE_NS / 2, level)]
    return points


def window_latch_lines(pin, quantity, value, offsets):
    """Measures of one latch: the offset at its pin, a pass flag for each offset and the
    smallest offset from which every larger one passed."""
    check_window_test(quantity, value, offsets)
    if pin not in [f"ra{i}" for i in range(ADDRESS_BITS)]:
        raise ValueError(f"the input-window bench drives no latch at {pin!r}")
    q = f"v(ra_q{pin[-1]})"
    tag = "rise" if value else "fall"
    leave = "fall" if value else "rise"
    right = "> vdd/2" if value else "< vdd/2"
    lines = [f"* {pin}: {quantity}, captures {value}"]
    for k, offset in enumerate(offsets):
        test = edge(2 * k + 2)
        name = f"{pin}_k{k}"
        lines.append(f".meas tran clk_{name} when v(clk)='vdd/2' rise={2 * k + 3}")

        # setup: d to q against the nominal, taken at the largest offset
        if quantity == "setup":
            lines.append(f".meas tran d_{name} when v({pin})='vdd/2' {tag}={k + 1}")
            lines.append(f".meas tran off_{name} param='(clk_{name} - d_{name}) * 1e9'")
            # q cannot move before its data, so the span starts at the source step. A step of q
            # at t gives an area of vdd * (stop - t) rising and vdd * (t - start) falling.
            start = test - offset - EDGE_NS / 2
            stop = start + WINDOW_SPAN_NS
            lines.append(f".meas tran area_{name} integ {q} from={start:.3f}n to={stop:.3f}n")
            if value:
                cross = f"{stop * 1e-9:.5e} - area_{name} / vdd"
            else:
                cross = f"{start * 1e-9:.5e} + area_{name} / vdd"
            lines.append(f".meas tran dq_{name} param='({cross} - d_{name}) * 1e9'")
            if k == 0:
                lines.append(f".meas tran dq_nominal_{tag} param='dq_{name}'")
            rule = f"dq_{name} <= {WINDOW_PUSH_OUT} * dq_nominal_{tag}"

        # hold: q must stay on its side of vdd/2 from the edge to the check
        else:
            lines.append(f".meas tran d_{name} when v({pin})='vdd/2' {leave}={k + 1}")
            lines.append(f".meas tran off_{name} param='(d_{name} - clk_{name}) * 1e9'")
            extreme = "min" if value else "max"
            span = f"from={test:.2f}n to={test + WINDOW_CHECK_NS:.2f}n"
            lines.append(f".meas tran dip_{name} {extreme} {q} {span}")
            rule = f"dip_{name} {right}"

        lines.append(f".meas tran end_{name} find {q} at={test + WINDOW_CHECK_NS:.2f}n")
        lines.append(f".meas tran pass_{name} param='(end_{name} {right}) * ({rule})'")
        prev = f"ok_{pin}_k{k - 1} * " if k else ""
        lines.append(f".meas tran ok_{name} param='{prev}pass_{name}'")

    # smallest offset from which every larger one passed; 9 ns when even the largest failed
    figure = "9"
    for k in range(len(offsets)):
        figure = f"min({figure}, ok_{pin}_k{k} ? off_{pin}_k{k} : 9)"
    lines.append(f".meas tran {quantity}_{tag}_ns param='{figure}'")
    return lines


def inputs(offsets=WINDOW_OFFSETS_NS):
    """Input-window bench: setup and hold of the input latches, both polarities."""
    n_edges = 2 * len(offsets) + 1
    end = edge(n_edges - 1) + 10.5
    lines = ["* Generated by scripts/gen_stimulus.py (inputs); edit the script, not this file",
             "* offsets (ns, at the source): " + " ".join(f"{o:g}" for o in offsets)]
    for pin, quantity, value in WINDOW_LATCHES:
        text = " ".join(f"{t:.3f}n {'{vdd}' if v else '0'}" for t, v in window_points(quantity, value, offsets))
        lines.append(f"vs_{pin} s_{pin} 0 pwl({text})")
    lines.append(clock_line(n_edges))
    lines.append("vs_re s_re 0 {vdd}")
    lines.append(".save v(clk) v(rclk) " + " ".join(f"v({p}) v(ra_q{p[-1]})" for p, _, _ in WINDOW_LATCHES))
    for pin, quantity, value in WINDOW_LATCHES:
        lines += window_latch_lines(pin, quantity, value, offsets)
    lines.append(".meas tran setup_ns param='max(setup_rise_ns, setup_fall_ns)'")
    lines.append(".meas tran hold_ns param='max(hold_rise_ns, hold_fall_ns)'")
    lines.append(f".tran 0.05n {end:.1f}n")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent.parent / "tests" / "cases"))
    out = Path(parser.parse_args().out)
    (out / "pattern.spice").write_text(pattern())
    (out / "power.spice").write_text(power())
    (out / "leakage.spice").write_text(leakage())
    (out / "inputs.spice").write_text(inputs())


if __name__ == "__main__":
    main()
