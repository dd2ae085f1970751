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
    for name, make in (("pattern.spice", gs.pattern), ("power.spice", gs.power), ("leakage.spice", gs.leakage),
                       ("inputs.spice", gs.inputs)):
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


# Input window: measures run on drawn waveforms
VDD = 1.8
BUFFER_NS = 0.1     # source to pin, for clk and data alike
REOPEN_NS = 11.2    # test edge to the latch opening again
OFFSETS = (0.6, 0.4, 0.2, 0.0, -0.2)


def wave_at(points, t):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= t <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return points[-1][1]


def crossings(points, level, direction):
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (direction == "rise" and v0 < level <= v1) or (direction == "fall" and v0 > level >= v1):
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def clipped(points, start, stop):
    inside = [(t, v) for t, v in points if start < t < stop]
    return [(start, wave_at(points, start))] + inside + [(stop, wave_at(points, stop))]


def run_measures(lines, waves, vdd=VDD):
    """The ngspice measures of the deck, in order, on PWL waves given in ns and volts."""
    values = {"vdd": vdd}
    for line in lines:
        if not line.startswith(".meas"):
            continue
        param = re.fullmatch(r"\.meas tran (\w+) param='(.*)'", line)
        if param:
            expr = re.sub(r"(\w+) \? (\w+) : 9", r"(\2 if \1 else 9)", param.group(2))
            values[param.group(1)] = eval(expr, {"min": min, "max": max}, values)
            continue
        name, kind, net, rest = re.fullmatch(r"\.meas tran (\w+) (\w+) v\((\w+)\)(.*)", line).groups()
        points = waves[net]
        if kind == "when":
            direction, count = re.fullmatch(r"='vdd/2' (rise|fall)=(\d+)", rest).groups()
            values[name] = crossings(points, vdd / 2, direction)[int(count) - 1] * 1e-9
            continue
        if kind == "find":
            values[name] = wave_at(points, float(re.fullmatch(r" at=([\d.]+)n", rest).group(1)))
            continue
        start, stop = (float(x) for x in re.fullmatch(r" from=([\d.]+)n to=([\d.]+)n", rest).groups())
        span = clipped(points, start, stop)
        if kind == "integ":
            values[name] = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(span, span[1:])) * 1e-9
        else:
            values[name] = {"min": min, "max": max}[kind](v for _, v in span)
    return values


def delayed(points):
    """A source as it reaches its pin: one buffer later, in volts."""
    return [(t + BUFFER_NS, v * VDD) for t, v in points]


def clock_wave(n_edges):
    tokens = re.search(r"pwl\((.*)\)", gs.clock_line(n_edges)).group(1).split()
    return delayed([(float(tokens[i][:-1]), 0 if tokens[i + 1] == "0" else 1) for i in range(0, len(tokens), 2)])


def step(points, t, level):
    """Ramp one edge wide from the present level to level, centred on t (ns, fraction of vdd)."""
    if points[-1][1] != level * VDD:
        points += [(t - gs.EDGE_NS / 2, points[-1][1]), (t + gs.EDGE_NS / 2, level * VDD)]


def setup_q(value, offsets, d_to_q):
    """q of a setup latch: d_to_q[k] ns after its data at the pin, or None when the data is shut out."""
    points = [(0.0, (1 - value) * VDD)]
    for k, (offset, delay) in enumerate(zip(offsets, d_to_q)):
        test = gs.edge(2 * k + 2)
        if delay is not None:
            step(points, test - offset + BUFFER_NS + delay, value)
        step(points, test + REOPEN_NS, 1 - value)
    return points


def hold_q(value, offsets, dips):
    """q of a hold latch: when its data leaves, q moves dips[k] of the way to the other rail, and
    comes back unless the dip is whole."""
    points = [(0.0, (1 - value) * VDD)]
    for k, (offset, dip) in enumerate(zip(offsets, dips)):
        prep, test = gs.edge(2 * k + 1), gs.edge(2 * k + 2)
        step(points, prep + REOPEN_NS, value)
        if dip:
            glitch = test + offset + BUFFER_NS + 0.2
            step(points, glitch, value + (1 - 2 * value) * dip)
            if dip < 1:
                step(points, glitch + 0.3, value)
        step(points, test + REOPEN_NS, 1 - value)
    return points


def latch_waves(pin, quantity, value, offsets, outcome):
    waves = {"clk": clock_wave(2 * len(offsets) + 1), pin: delayed(gs.window_points(quantity, value, offsets))}
    make = setup_q if quantity == "setup" else hold_q
    waves[f"ra_q{pin[-1]}"] = make(value, offsets, outcome)
    return waves


def latch_figure(pin, quantity, value, outcome, offsets=OFFSETS):
    lines = gs.window_latch_lines(pin, quantity, value, offsets)
    values = run_measures(lines, latch_waves(pin, quantity, value, offsets, outcome))
    return values, values[f"{quantity}_{'rise' if value else 'fall'}_ns"]


SETUP_LATCHES = [t for t in gs.WINDOW_LATCHES if t[1] == "setup"]
HOLD_LATCHES = [t for t in gs.WINDOW_LATCHES if t[1] == "hold"]


@pytest.mark.parametrize("pin, quantity, value", SETUP_LATCHES)
def test_setup_passes_while_d_to_q_stays_within_ten_percent_of_nominal(pin, quantity, value):
    # 0.215 ns is 7.5% over the nominal 0.2 ns and passes, 0.24 ns is 20% over and fails
    values, figure = latch_figure(pin, quantity, value, [0.2, 0.21, 0.215, 0.24, 0.2])
    tag = "rise" if value else "fall"
    assert values[f"dq_nominal_{tag}"] == pytest.approx(0.2, abs=1e-6)
    assert values[f"dq_{pin}_k2"] == pytest.approx(0.215, abs=1e-6)
    assert values[f"off_{pin}_k2"] == pytest.approx(0.2, abs=1e-6)
    assert figure == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize("pin, quantity, value", SETUP_LATCHES)
def test_setup_figure_is_the_smallest_offset_of_the_unbroken_passing_run(pin, quantity, value):
    # shut out at 0.2 ns, through again at 0.0 ns: only the run from the top counts
    assert latch_figure(pin, quantity, value, [0.2, 0.2, None, 0.2, None])[1] == pytest.approx(0.4, abs=1e-6)
    # through to the end
    assert latch_figure(pin, quantity, value, [0.2] * 5)[1] == pytest.approx(-0.2, abs=1e-6)
    # a latch that shuts out even the largest offset gets 9 ns, far over any window
    assert latch_figure(pin, quantity, value, [None] * 5)[1] == 9


@pytest.mark.parametrize("pin, quantity, value", SETUP_LATCHES)
def test_setup_fails_a_q_that_never_leaves_the_test_value(pin, quantity, value):
    lines = gs.window_latch_lines(pin, quantity, value, OFFSETS)
    waves = latch_waves(pin, quantity, value, OFFSETS, [0.2] * 5)
    waves[f"ra_q{pin[-1]}"] = [(0.0, value * VDD), (500.0, value * VDD)]
    # d to q comes out negative, which no nominal can cover
    assert run_measures(lines, waves)[f"setup_{'rise' if value else 'fall'}_ns"] == 9


@pytest.mark.parametrize("pin, quantity, value", HOLD_LATCHES)
def test_hold_fails_once_a_glitch_crosses_half_supply(pin, quantity, value):
    # a dip 45% of the way to the other rail passes, one of 55% fails though q comes back
    values, figure = latch_figure(pin, quantity, value, [0, 0.1, 0.45, 0.55, 1])
    assert values[f"dip_{pin}_k2"] == pytest.approx((0.55 if value else 0.45) * VDD, abs=1e-6)
    assert values[f"end_{pin}_k3"] == pytest.approx(value * VDD, abs=1e-6)
    assert values[f"off_{pin}_k2"] == pytest.approx(0.2, abs=1e-6)
    assert figure == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize("pin, quantity, value", HOLD_LATCHES)
def test_hold_figure_is_the_smallest_offset_of_the_unbroken_passing_run(pin, quantity, value):
    assert latch_figure(pin, quantity, value, [0, 1, 0, 0, 0])[1] == pytest.approx(0.6, abs=1e-6)
    assert latch_figure(pin, quantity, value, [0] * 5)[1] == pytest.approx(-0.2, abs=1e-6)
    assert latch_figure(pin, quantity, value, [1] * 5)[1] == 9


def deck_waves(outcomes, offsets=gs.WINDOW_OFFSETS_NS):
    waves = {}
    for (pin, quantity, value), outcome in zip(gs.WINDOW_LATCHES, outcomes):
        waves.update(latch_waves(pin, quantity, value, offsets, outcome))
    return waves


def first_failing(count, failing_from, fail, good):
    return [fail if k >= failing_from else good for k in range(count)]


@pytest.mark.parametrize("worse", [1, 0])
def test_deck_reports_the_worse_polarity_in_both_orders(worse):
    offsets = gs.WINDOW_OFFSETS_NS
    # the latches that capture the worse value start failing two offsets earlier
    outcomes = []
    for pin, quantity, value in gs.WINDOW_LATCHES:
        failing_from = 6 if value == worse else 8
        if quantity == "setup":
            outcomes.append(first_failing(len(offsets), failing_from, None, 0.2))
        else:
            outcomes.append(first_failing(len(offsets), failing_from, 1, 0))
    values = run_measures(gs.inputs().splitlines(), deck_waves(outcomes))
    tags = ("rise", "fall") if worse else ("fall", "rise")
    for quantity in ("setup", "hold"):
        assert values[f"{quantity}_{tags[0]}_ns"] == pytest.approx(offsets[5], abs=1e-6)
        assert values[f"{quantity}_{tags[1]}_ns"] == pytest.approx(offsets[7], abs=1e-6)
        assert values[f"{quantity}_ns"] == pytest.approx(offsets[5], abs=1e-6)


def test_deck_fails_without_any_one_of_its_measures():
    lines = gs.inputs().splitlines()
    waves = deck_waves([[0] * 12, [0] * 12, [0.2] * 12, [0.2] * 12])
    assert run_measures(lines, waves)["setup_ns"] == pytest.approx(-0.4, abs=1e-6)
    for stem in ("d_ra0_k3", "area_ra1_k0", "dip_ra2_k5", "end_ra3_k11", "clk_ra0_k11"):
        missing = [l for l in lines if not l.startswith(f".meas tran {stem} ")]
        assert len(missing) == len(lines) - 1
        with pytest.raises(NameError):
            run_measures(missing, waves)


@pytest.mark.parametrize("pin, quantity, value, offsets", [
    ("ra0", "setup", 2, (0.2, 0.1)), ("ra0", "hld", 1, (0.2, 0.1)), ("ra0", "", 0, (0.2, 0.1)),
    ("ra0", "setup", 1, (0.1, 0.2)), ("ra0", "hold", 1, (0.2, 0.2)), ("ra0", "hold", 0, ()),
    ("wd3", "setup", 1, (0.2, 0.1)), ("ra4", "hold", 0, (0.2, 0.1))])
def test_window_rejects_a_garbled_test(pin, quantity, value, offsets):
    with pytest.raises(ValueError):
        gs.window_latch_lines(pin, quantity, value, offsets)
