"""Known-answer and failure tests of scripts/snm.py (hold static noise margin)."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import snm  # noqa: E402

SCRIPT = os.path.join(ROOT, "scripts", "snm.py")
HEADER_A = " v-sweep           v(x1.q)           v(x1.qb)"
HEADER_B = " v-sweep           v(x1.qb)          v(x1.q)"


# ---------------------------------------------------------------- curve builders
def step_vtc(vin, vdd, t):
    """Ideal step inverter of threshold t, sampled on vin, with an exact vertical at t."""
    vin = np.sort(np.concatenate([vin, [t, t]]))
    vout = np.where(vin < t, vdd, 0.0)
    # the second copy of t carries the low output: a vertical segment (t, vdd) -> (t, 0)
    i = int(np.searchsorted(vin, t))
    vout[i] = vdd
    vout[i + 1 :] = 0.0
    return vin, vout


def pwl_vtc(vin, vdd, gain, t=None):
    """Piecewise-linear inverter: slope -gain through (t, vdd/2), clipped to the rails."""
    t = vdd / 2 if t is None else t
    return vin, np.clip(vdd / 2 - gain * (vin - t), 0.0, vdd)


def tanh_vtc(vin, vdd, gain, t):
    return vin, vdd / 2 * (1 - np.tanh(gain * (vin - t) / vdd * 2))


def butterfly(vtc_a, vtc_b):
    """curve A: qb = fA(q) swept on q; curve B: q = fB(qb) swept on qb; both as (q, qb)."""
    qa, qba = vtc_a
    qbb, qb_ = vtc_b
    return (qa, qba), (qb_, qbb)


def write_files(folder, vtc_a, vtc_b):
    """Write hold_a.txt / hold_b.txt as the deck's wrdata does (sweep, driven, recorded)."""
    for name, header, (vin, vout) in (
        ("hold_a.txt", HEADER_A, vtc_a),
        ("hold_b.txt", HEADER_B, vtc_b),
    ):
        with open(os.path.join(folder, name), "w") as fh:
            fh.write(header + " \n")
            for x, y in zip(vin, vout):
                fh.write(f" {x:.10e}  {x:.10e}  {y:.10e} \n")


def run_cli(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, SCRIPT], cwd=ROOT, env=env, capture_output=True, text=True
    )


def printed_snm(stdout):
    lines = [ln for ln in stdout.splitlines() if ln.startswith("snm_mv = ")]
    assert len(lines) == 1, stdout
    return float(lines[0].split("=")[1])


def brute_force_lobe(f_lowleft_pts, f_upper, smax):
    """Largest axis-aligned square with its lower-left corner at one of the points and its
    upper-right corner on the curve y = f_upper(x) (decreasing): direct, unrotated search."""
    best = 0.0
    for x0, y0 in f_lowleft_pts:
        if f_upper(x0) <= y0:
            continue
        lo, hi = 0.0, smax
        for _ in range(60):
            m = 0.5 * (lo + hi)
            if f_upper(x0 + m) > y0 + m:
                lo = m
            else:
                hi = m
        best = max(best, lo)
    return best


VDD = 1.6
SWEEP = np.linspace(0.0, VDD, 1601)


# ---------------------------------------------------------------- known answers
def test_step_inverters_symmetric_gives_half_vdd():
    a, b = butterfly(step_vtc(SWEEP, VDD, VDD / 2), step_vtc(SWEEP, VDD, VDD / 2))
    q0, q1 = snm.lobes(a, b)
    assert q0 == pytest.approx(VDD / 2, abs=1e-9)
    assert q1 == pytest.approx(VDD / 2, abs=1e-9)
    assert snm.snm(a, b) == pytest.approx(0.8, abs=1e-9)


@pytest.mark.parametrize(
    "ta, tb, want_q0, want_q1",
    [
        # lobe q0 (q low, qb high) spans q in [0, ta], qb in [tb, vdd]: side min(ta, vdd - tb)
        # lobe q1 (q high, qb low) spans q in [ta, vdd], qb in [0, tb]: side min(vdd - ta, tb)
        (0.56, 0.80, 0.56, 0.80),  # inverter A trips low: the q0 lobe is the smaller
        (0.96, 0.80, 0.80, 0.64),  # inverter A trips high: the q1 lobe is the smaller
        (0.80, 0.48, 0.80, 0.48),  # inverter B trips low: q1 smaller
        (0.80, 1.04, 0.56, 0.80),  # inverter B trips high: q0 smaller
    ],
)
def test_skewed_step_butterfly_takes_smaller_lobe(ta, tb, want_q0, want_q1):
    a, b = butterfly(step_vtc(SWEEP, VDD, ta), step_vtc(SWEEP, VDD, tb))
    q0, q1 = snm.lobes(a, b)
    assert q0 == pytest.approx(want_q0, abs=1e-9)
    assert q1 == pytest.approx(want_q1, abs=1e-9)
    assert snm.snm(a, b) == pytest.approx(min(want_q0, want_q1), abs=1e-9)


@pytest.mark.parametrize("gain", [2.0, 3.0, 8.0])
def test_piecewise_linear_inverters_analytic(gain):
    # symmetric clipped-linear VTC of gain g: the square reaches from the rail to VIL,
    # side = vdd/2 * (1 - 1/g)   (g=3, vdd=1.6: 533.3 mV)
    # sample the clip corners VIL, VIH exactly, so the polyline is the analytic curve
    corners = [VDD / 2 * (1 - 1 / gain), VDD / 2 * (1 + 1 / gain)]
    sweep = np.union1d(SWEEP, corners)
    a, b = butterfly(pwl_vtc(sweep, VDD, gain), pwl_vtc(sweep, VDD, gain))
    want = VDD / 2 * (1 - 1 / gain)
    q0, q1 = snm.lobes(a, b)
    assert q0 == pytest.approx(want, abs=1e-9)
    assert q1 == pytest.approx(want, abs=1e-9)


def test_skewed_smooth_butterfly_both_ways_against_brute_force():
    """tanh inverters with a skewed threshold: the rotated measurement must equal a direct
    square search in the (q, qb) plane, and pick the smaller lobe whichever way it leans."""
    fine = np.linspace(0.0, VDD, 3201)
    results = []
    for ta in (0.62, 0.98):  # A trips low, then high; B stays at vdd/2
        vtc_a = tanh_vtc(fine, VDD, 6.0, ta)
        vtc_b = tanh_vtc(fine, VDD, 6.0, VDD / 2)
        a, b = butterfly(vtc_a, vtc_b)

        def fa(x, ta=ta):  # qb = fA(q)
            return tanh_vtc(np.asarray(x), VDD, 6.0, ta)[1]

        def fb(y):  # q = fB(qb)
            return tanh_vtc(np.asarray(y), VDD, 6.0, VDD / 2)[1]

        # fB^-1 as a function of q, for the q1 lobe's upper-right corner on curve B
        order = np.argsort(b[0])
        fb_inv = lambda x, o=order: np.interp(x, b[0][o], b[1][o])  # noqa: E731
        ys = np.linspace(0.0, VDD, 2001)
        ref_q0 = brute_force_lobe([(float(fb(y)), y) for y in ys], fa, VDD)
        ref_q1 = brute_force_lobe([(x, float(fa(x))) for x in ys], fb_inv, VDD)
        q0, q1 = snm.lobes(a, b)
        assert q0 == pytest.approx(ref_q0, abs=1e-3)
        assert q1 == pytest.approx(ref_q1, abs=1e-3)
        results.append((q0, q1))
    (lo_q0, lo_q1), (hi_q0, hi_q1) = results
    assert lo_q0 < lo_q1 - 0.1  # A trips low: the q0 lobe shrinks
    assert hi_q1 < hi_q0 - 0.1  # A trips high: the q1 lobe shrinks


def test_rail_end_solver_noise_keeps_both_lobes():
    """A real sweep's first point can land a microvolt above the rail, so the curves no longer
    cross right at the stable point; the lobe that reaches that corner must still count."""
    sweep = np.union1d(SWEEP, [0.64, 0.96])
    vtc_a = pwl_vtc(sweep, VDD, 5.0)
    vtc_b = pwl_vtc(sweep, VDD, 5.0)
    # the stable points a few nV inside the corners, as a real cell's leakage puts them
    vtc_a = (vtc_a[0], np.clip(vtc_a[1], 4e-9, VDD - 3e-8))
    vtc_b = (vtc_b[0], np.clip(vtc_b[1], 5e-9, VDD - 3e-8))
    want = VDD / 2 * (1 - 1 / 5.0)
    for bump in (+8e-7, -8e-7):
        out = vtc_a[1].copy()
        out[0] += bump  # curve A's first point off by a solver tolerance
        q0, q1 = snm.lobes(*butterfly((vtc_a[0], out), vtc_b))
        assert q0 == pytest.approx(want, abs=1e-5)
        assert q1 == pytest.approx(want, abs=1e-5)


def test_cli_prints_millivolts_of_smaller_lobe(tmp_path):
    write_files(tmp_path, step_vtc(SWEEP, VDD, 0.56), step_vtc(SWEEP, VDD, 0.80))
    res = run_cli(tmp_path)
    assert res.returncode == 0, res.stderr
    assert printed_snm(res.stdout) == pytest.approx(560.0, abs=1e-3)


def test_cli_reads_columns_by_name_not_position(tmp_path):
    """hold_a.txt with its q and qb columns written the other way round gives the same answer."""
    write_files(tmp_path, step_vtc(SWEEP, VDD, 0.96), step_vtc(SWEEP, VDD, 0.80))
    vin, vout = step_vtc(SWEEP, VDD, 0.96)
    with open(tmp_path / "hold_a.txt", "w") as fh:
        fh.write(" v-sweep v(x1.qb) v(x1.q)\n")
        for x, y in zip(vin, vout):
            fh.write(f" {x:.10e} {y:.10e} {x:.10e}\n")
    res = run_cli(tmp_path)
    assert res.returncode == 0, res.stderr
    assert printed_snm(res.stdout) == pytest.approx(640.0, abs=1e-3)


def test_swapped_axes_are_not_a_butterfly(tmp_path):
    """Curve A with q and qb swapped lies on curve B: no lobes, so it must fail, not pass."""
    a, b = butterfly(pwl_vtc(SWEEP, VDD, 4.0), pwl_vtc(SWEEP, VDD, 4.0))
    with pytest.raises(snm.SnmError, match="two lobes"):
        snm.lobes((a[1], a[0]), b)


# ---------------------------------------------------------------- curves with one lobe or none
def test_low_gain_single_crossing_fails():
    # gain 0.5: the curves cross once, the cell is monostable
    vtc = (SWEEP, VDD - 0.5 * SWEEP)
    with pytest.raises(snm.SnmError, match="two lobes"):
        snm.lobes(*butterfly(vtc, vtc))


def test_offset_monostable_fails_and_cli_exits_nonzero(tmp_path):
    # gain 3 inverters with thresholds far apart: one crossing only
    vtc_a = pwl_vtc(SWEEP, VDD, 3.0, t=0.25)
    vtc_b = pwl_vtc(SWEEP, VDD, 3.0, t=1.35)
    with pytest.raises(snm.SnmError, match="two lobes"):
        snm.lobes(*butterfly(vtc_a, vtc_b))
    write_files(tmp_path, vtc_a, vtc_b)
    res = run_cli(tmp_path)
    assert res.returncode != 0
    assert "two lobes" in res.stderr
    assert "snm_mv" not in res.stdout


# ---------------------------------------------------------------- bad inputs
def good_files(folder):
    write_files(folder, pwl_vtc(SWEEP, VDD, 5.0), pwl_vtc(SWEEP, VDD, 5.0))


def test_good_files_pass(tmp_path):
    good_files(tmp_path)
    res = run_cli(tmp_path)
    assert res.returncode == 0, res.stderr
    assert printed_snm(res.stdout) == pytest.approx(640.0, abs=1e-3)


@pytest.mark.parametrize("name", ["hold_a.txt", "hold_b.txt"])
def test_missing_file_fails(tmp_path, name):
    good_files(tmp_path)
    os.remove(tmp_path / name)
    res = run_cli(tmp_path)
    assert res.returncode != 0
    assert "missing" in res.stderr and name in res.stderr
    assert "snm_mv" not in res.stdout


def test_no_run_folder_fails():
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    res = subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=env, capture_output=True, text=True)
    assert res.returncode != 0 and "SIGNOFF_DIR" in res.stderr


def corrupt(path, how):
    lines = open(path).read().splitlines()
    if how == "empty":
        text = ""
    elif how == "blank_lines":
        text = "\n\n  \n"
    elif how == "header_only":
        text = lines[0] + "\n"
    elif how == "no_header":
        text = "\n".join(lines[1:]) + "\n"
    elif how == "wrong_names":
        text = "\n".join([" v-sweep v(x1.a) v(x1.b)"] + lines[1:]) + "\n"
    elif how == "non_numeric":
        lines[700] = lines[700].replace("e-01", "e-O1", 1).replace("e+00", "e+OO", 1)
        text = "\n".join(lines) + "\n"
    elif how == "nan":
        f = lines[500].split()
        f[2] = "nan"
        lines[500] = " ".join(f)
        text = "\n".join(lines) + "\n"
    elif how == "ragged":
        lines[300] = " ".join(lines[300].split()[:2])
        text = "\n".join(lines) + "\n"
    elif how == "truncated":
        text = "\n".join(lines[:5]) + "\n"
    elif how == "binary":
        with open(path, "wb") as fh:
            fh.write(bytes(range(256)) * 8)
        return
    elif how == "shuffled":
        body = lines[1:]
        rng = np.random.default_rng(1)
        rng.shuffle(body)
        text = "\n".join([lines[0]] + body) + "\n"
    elif how == "not_inverting":
        rows = [ln.split() for ln in lines[1:]]
        rows = [[r[0], r[1], r[1]] for r in rows]  # output follows input
        text = "\n".join([lines[0]] + [" ".join(r) for r in rows]) + "\n"
    elif how == "partial_sweep":
        text = "\n".join(lines[:400]) + "\n"
    else:
        raise ValueError(how)
    with open(path, "w") as fh:
        fh.write(text)


@pytest.mark.parametrize("name", ["hold_a.txt", "hold_b.txt"])
@pytest.mark.parametrize(
    "how",
    [
        "empty",
        "blank_lines",
        "header_only",
        "no_header",
        "wrong_names",
        "non_numeric",
        "nan",
        "ragged",
        "truncated",
        "binary",
        "shuffled",
        "not_inverting",
        "partial_sweep",
    ],
)
def test_garbled_input_fails(tmp_path, name, how):
    good_files(tmp_path)
    corrupt(tmp_path / name, how)
    res = run_cli(tmp_path)
    assert res.returncode != 0, (how, res.stdout)
    assert "snm.py: error:" in res.stderr and name in res.stderr, res.stderr
    assert "snm_mv" not in res.stdout
