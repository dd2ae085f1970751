"""Tests of the whole-macro stimulus: expected words, input windows and the error sums."""
import re
from pathlib import Path

import pytest

import gen_array
import gen_stimulus as gs

ROOT = Path(__file__).resolve().parent.parent


def test_read_checks_follow_writes_and_holds():
    contents = {1: 0x1111, 2: 0x2222}
    cycles = [(1, 2, 0xBEEF, 1, 1),   # read 1, write 2
              (0, 1, 0x0BAD, 1, 2),   # we low: row 1 keeps its word
              (1, 1, 0x1234, 0, 1),   # re low: rd keeps 0xBEEF
              (0, 0, 0, 1, 1)]
    checks, final = gs.read_checks(cycles, contents, (5.0,))
    assert [word for _, _, word in checks] == [0x1111, 0xBEEF, 0xBEEF, 0x1234]
    assert final == {1: 0x1234, 2: 0xBEEF}
    assert checks[0][1] == pytest.approx(gs.edge(0) + 5.0)


def test_no_check_before_the_first_read():
    checks, _ = gs.read_checks([(1, 3, 7, 0, 0), (1, 4, 8, 1, 3)], {}, (5.0, 19.9))
    assert [(k, word) for k, _, word in checks] == [(1, 7), (1, 7)]


def level_at(points, t):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= t <= t1:
            return v0 if t - t0 < t1 - t else v1
    return points[-1][1]


def test_inputs_are_valid_only_inside_the_window():
    values = [1, 0, 0, 1]
    points = gs.pwl_points(values, True)
    for k, value in enumerate(values):
        t = gs.edge(k)
        assert level_at(points, t - gs.SETUP_NS + gs.EDGE_NS) == value
        assert level_at(points, t + gs.HOLD_NS - gs.EDGE_NS) == value
        if k + 1 < len(values):
            # outside the window the pin carries the inverse of what the next edge needs
            assert level_at(points, t + gs.HOLD_NS + gs.EDGE_NS) == 1 - values[k + 1]
            assert level_at(points, gs.edge(k + 1) - gs.SETUP_NS - gs.EDGE_NS) == 1 - values[k + 1]


def test_pattern_reads_the_checkerboard_back_with_both_ports_active():
    a, b = 5, 10
    cycles = [(1, b, 0xC3A5, 0, a), (1, a, 0xAAAA, 1, b), (1, a, 0x5555, 1, b)]
    text = gs.pattern()
    # cycle 3 writes nothing and reads row A, which must then hold the checkerboard
    assert re.search(r"rd_c3_5p0ns_b0 find v\(rd0\) at=70\.00n", text)
    checks, final = gs.read_checks(cycles + [(0, b, 0x3C5A, 1, a)], {}, (5.0,))
    assert checks[-1][2] == 0x5555
    assert final[a] == 0x5555


def test_power_touches_every_address_once_per_port():
    text = gs.power()
    writes, reads = [], []
    for k in range(gs.WORDS):
        assert f"rd_c{k}_19p9ns_b0" in text
    generator_cycles = _power_cycles()
    for we, wa, wd, re_, ra in generator_cycles:
        assert we == 1 and re_ == 1 and wa != ra
        writes.append(wa)
        reads.append(ra)
    assert sorted(writes) == list(range(gs.WORDS)) == sorted(reads)
    assert len(set(re.findall(r"\.ic v\((\S+?)_qb?\)", text))) == gs.WORDS * gs.BITS


def test_power_inputs_change_at_most_once_a_cycle():
    text = gs.power()
    for match in re.finditer(r"^vs_(\w+) s_\w+ 0 pwl\((.*)\)$", text, re.M):
        if match.group(1) == "clk":
            continue
        tokens = match.group(2).split()
        times = [float(tokens[i][:-1]) for i in range(0, len(tokens), 2)]
        # a change is a pair of corners one edge apart, so a cycle holds at most two corners
        for k in range(gs.WORDS):
            start = gs.edge(k) - gs.PERIOD_NS
            inside = [t for t in times[1:] if start <= t < start + gs.PERIOD_NS]
            assert len(inside) <= 2, (match.group(1), k, inside)


def _power_cycles():
    """Recover the cycles from the PWL levels at each edge."""
    text = gs.power()
    sources = {m.group(1): m.group(2) for m in re.finditer(r"^vs_(\w+) s_\w+ 0 pwl\((.*)\)$", text, re.M)}

    def level(pin, t):
        tokens = sources[pin].split()
        points = [(float(tokens[i][:-1]), 0 if tokens[i + 1] == "0" else 1) for i in range(0, len(tokens), 2)]
        return level_at(points, t)

    cycles = []
    for k in range(gs.WORDS):
        t = gs.edge(k)
        word = lambda stem, n: sum(level(f"{stem}{i}", t) << i for i in range(n))
        cycles.append((level("we", t), word("wa", 4), word("wd", 16), level("re", t), word("ra", 4)))
    return cycles


def test_error_terms_count_the_wrong_side_only():
    lines = gs.check_lines([(0, 10.0, 0b10)], {3: 0b01}, 100.0, gs.CORE_CELL)
    text = "\n".join(lines)
    # a read bit expected 1 is wrong below vdd/2, one expected 0 is wrong above it
    assert "e_rd_c0_5p0ns_b1 param='rd_c0_5p0ns_b1 > vdd/2 ? 0 : 1'" in text
    assert "e_rd_c0_5p0ns_b0 param='rd_c0_5p0ns_b0 > vdd/2 ? 1 : 0'" in text
    # a cell expected 1 has q above qb
    assert "e_cell_r3_b0 param='cell_r3_b0 > 0 ? 0 : 1'" in text
    assert "e_cell_r3_b1 param='cell_r3_b1 > 0 ? 1 : 0'" in text
    total = re.search(r"errors param='(.*?)'", text, re.S).group(1)
    assert total.count("e_") == 2 * gs.BITS


def test_committed_files_match_their_generators():
    for name, make in (("pattern.spice", gs.pattern), ("power.spice", gs.power), ("leakage.spice", gs.leakage)):
        assert (ROOT / "tests" / "cases" / name).read_text() == make(), name
    assert (ROOT / "spice" / "rf_column.spice").read_text() == gen_array.column()
    assert (ROOT / "spice" / "rf_array.spice").read_text() == gen_array.array()


def test_window_setup_pin_moves_its_offset_before_the_test_edge():
    offsets = (0.4, -0.1)
    for value in (1, 0):
        points = gs.window_points("setup", value, offsets)
        for k, offset in enumerate(offsets):
            prep, test = gs.edge(2 * k + 1), gs.edge(2 * k + 2)
            assert level_at(points, prep) == 1 - value
            assert level_at(points, test - offset - gs.EDGE_NS) == 1 - value
            assert level_at(points, test - offset + gs.EDGE_NS) == value


def test_window_hold_pin_leaves_its_offset_after_the_test_edge():
    offsets = (0.4, 0.1)
    for value in (1, 0):
        points = gs.window_points("hold", value, offsets)
        for k, offset in enumerate(offsets):
            prep, test = gs.edge(2 * k + 1), gs.edge(2 * k + 2)
            assert level_at(points, prep) == 1 - value
            assert level_at(points, test) == value
            assert level_at(points, test + offset - gs.EDGE_NS) == value
            assert level_at(points, test + offset + gs.EDGE_NS) == 1 - value


def evaluate_window(lines, measured):
    """Evaluate the generated .meas param lines in order, as ngspice does, from given
    measured values; returns every value."""
    values = dict(measured)
    for line in lines:
        found = re.match(r"\.meas tran (\w+) param='(.*)'$", line)
        if not found:
            continue
        expr = re.sub(r"(\w+) \? (\w+) : 9", r"(\2 if \1 else 9)", found.group(2))
        values[found.group(1)] = eval(expr, {"min": min, "max": max}, values)
    return values


def window_measures(pin, value, offsets, clk_to_q, final_right, vdd=1.8):
    """Measured values of one flop, with q stepping clk_to_q[k] ns after each clk pin edge."""
    measured = {"vdd": vdd}
    for k, offset in enumerate(offsets):
        test = gs.edge(2 * k + 2)
        name = f"{pin}_k{k}"
        clk = (test + 0.2) * 1e-9
        measured[f"clk_{name}"] = clk
        quantity = "setup" if pin in ("ra0", "ra1") else "hold"
        measured[f"d_{name}"] = clk - offset * 1e-9 if quantity == "setup" else clk + offset * 1e-9
        cross = clk + clk_to_q[k] * 1e-9
        start, stop = test * 1e-9, (test + gs.WINDOW_SPAN_NS) * 1e-9
        measured[f"area_{name}"] = vdd * (stop - cross) if value else vdd * (cross - start)
        right = final_right[k]
        measured[f"end_{name}"] = (vdd if value else 0.0) if right else (0.0 if value else vdd)
    return measured


@pytest.mark.parametrize("pin, quantity, value", gs.WINDOW_FLOPS)
def test_window_figure_is_the_smallest_offset_of_the_unbroken_passing_run(pin, quantity, value):
    offsets = (0.6, 0.4, 0.2, 0.0, -0.2)
    lines = gs.window_flop_lines(pin, quantity, value, offsets)
    tag = "rise" if value else "fall"
    # offsets 0.6 and 0.4 pass, 0.2 pushes clk to q out by 20%, 0.0 passes again, -0.2 ends wrong
    measured = window_measures(pin, value, offsets, [0.5, 0.52, 0.6, 0.5, 0.5], [1, 1, 1, 1, 0])
    measured[f"cq_nominal_{tag}"] = 0.5
    values = evaluate_window(lines, measured)
    assert values[f"cq_{pin}_k2"] == pytest.approx(0.6, abs=1e-6)
    assert values[f"{quantity}_{tag}_ns"] == pytest.approx(0.4, abs=1e-6)
    # a wrong final level fails even on time
    measured = window_measures(pin, value, offsets, [0.5] * 5, [1, 1, 1, 0, 1])
    measured[f"cq_nominal_{tag}"] = 0.5
    assert evaluate_window(lines, measured)[f"{quantity}_{tag}_ns"] == pytest.approx(0.2, abs=1e-6)
    # nothing passes: the figure is 9 ns, far over any window
    measured = window_measures(pin, value, offsets, [0.5] * 5, [0] * 5)
    measured[f"cq_nominal_{tag}"] = 0.5
    assert evaluate_window(lines, measured)[f"{quantity}_{tag}_ns"] == 9


def test_window_takes_the_worse_polarity_in_both_orders():
    text = gs.inputs()
    lines = text.splitlines()
    for rise, fall, worst in ((0.1, -0.2, 0.1), (-0.2, 0.1, 0.1)):
        values = evaluate_window([l for l in lines if l.startswith(".meas tran setup_ns")],
                                 {"setup_rise_ns": rise, "setup_fall_ns": fall})
        assert values["setup_ns"] == worst
    assert any(l.startswith(".meas tran hold_ns param='max(hold_rise_ns, hold_fall_ns)'") for l in lines)
    # the nominal clk to q is defined before the first pass flag that uses it
    first_use = next(i for i, l in enumerate(lines) if "cq_nominal_rise" in l and "pass_" in l)
    defined = next(i for i, l in enumerate(lines) if l.startswith(".meas tran cq_nominal_rise"))
    assert defined < first_use


@pytest.mark.parametrize("quantity, value", [("setup", 2), ("hld", 1), ("", 0)])
def test_window_rejects_a_garbled_test(quantity, value):
    with pytest.raises(ValueError):
        gs.window_flop_lines("ra0", quantity, value, (0.2, 0.1))
