#!/usr/bin/env python3
"""Hold static noise margin of rf_bitcell from the butterfly written by benches/hold.sp.

The hold bench writes two transfer curves of the same cell instance (same mismatch draw)
into its run folder ($SIGNOFF_DIR):

    hold_a.txt   q driven, qb recorded   (inverter M3/M4: qb = f2(q))
    hold_b.txt   qb driven, q recorded   (inverter M1/M2: q  = f1(qb))

Each is ngspice `wrdata` output with `wr_vecnames` and `wr_singlescale`: a header line
naming the columns (sweep, then v(x1.q) and v(x1.qb) in either order) and one row of
numbers per sweep point.

Both curves are placed in the (q, qb) plane and rotated by 45 degrees (Seevinck):
u = (q - qb)/sqrt2 runs along each curve, w = (q + qb)/sqrt2 is the direction of an
axis-aligned square's diagonal. With monotonic curves the largest square in a lobe has
its diagonal corners on the two curves, so its side is max|wA(u) - wB(u)|/sqrt2 over
that lobe. The two lobes are the regions, enclosed by crossings of the curves, where
wA - wB is positive and negative; the hold SNM is the side of the square in the SMALLER
lobe. Both curves are treated as piecewise linear, so on the union of their breakpoints
the result is exact for those polylines.

Prints `snm_mv = <number>` and exits 0; exits 2 with a message on stderr when a file is
missing, empty, non-numeric or garbled, or when the curves do not form two lobes.
Plain numpy + stdlib.
"""

import math
import os
import sys

import numpy as np

Q = "v(x1.q)"
QB = "v(x1.qb)"
FILES = (("hold_a.txt", Q), ("hold_b.txt", QB))  # file name, the node that the sweep drives
MIN_POINTS = 10
ZERO_V = 1e-9  # |wA - wB| at or below this counts as the curves touching
END_TOUCH_V = 1e-3  # at an end of the overlap the curves touch (a stable point at the rail) within this
MIN_LOBE_V = 1e-4  # a lobe whose square is smaller than 0.1 mV is no lobe
SQRT2 = math.sqrt(2.0)


class SnmError(Exception):
    """The input can't give a hold SNM."""


def read_curve(path, driven):
    """Read one wrdata file; return (q, qb) arrays in file order.

    `driven` is the column name of the swept node, which must rise monotonically.
    """
    if not os.path.isfile(path):
        raise SnmError(f"{path}: missing (did the hold deck run its wrdata lines?)")
    with open(path, "r", errors="replace") as fh:
        lines = [ln.strip() for ln in fh if ln.strip()]
    if not lines:
        raise SnmError(f"{path}: empty")
    header = lines[0].lower().split()
    if len(header) != 3 or Q not in header or QB not in header or header[0] in (Q, QB):
        raise SnmError(
            f"{path}: garbled header {lines[0]!r}; expected the sweep, {Q} and {QB}"
        )
    rows = []
    for n, ln in enumerate(lines[1:], start=2):
        fields = ln.split()
        if len(fields) != len(header):
            raise SnmError(f"{path}:{n}: {len(fields)} fields, expected {len(header)}: {ln!r}")
        try:
            vals = [float(f) for f in fields]
        except ValueError:
            raise SnmError(f"{path}:{n}: not a number: {ln!r}") from None
        if not all(math.isfinite(v) for v in vals):
            raise SnmError(f"{path}:{n}: non-finite value: {ln!r}")
        rows.append(vals)
    if len(rows) < MIN_POINTS:
        raise SnmError(f"{path}: {len(rows)} data rows, need at least {MIN_POINTS}")
    data = np.array(rows)
    q = data[:, header.index(Q)]
    qb = data[:, header.index(QB)]
    x = q if driven == Q else qb
    y = qb if driven == Q else q
    span = float(np.ptp(x))
    top = float(max(np.max(np.abs(q)), np.max(np.abs(qb))))
    if span <= 0.0 or span < 0.8 * top:
        raise SnmError(
            f"{path}: the driven node {driven} spans {span:.4g} V of {top:.4g} V; "
            "the sweep should run rail to rail"
        )
    if np.any(np.diff(x) < -1e-6 * top):
        raise SnmError(f"{path}: the driven node {driven} does not rise monotonically")
    if not y[0] - y[-1] > 0.5 * span:
        raise SnmError(
            f"{path}: {'qb' if driven == Q else 'q'} goes from {y[0]:.4g} V to {y[-1]:.4g} V "
            "over the sweep; not an inverter's transfer curve"
        )
    return q, qb


def _rotated(q, qb, name):
    """Return (u, w) along the curve with u strictly increasing."""
    u = (q - qb) / SQRT2
    w = (q + qb) / SQRT2
    if u[-1] < u[0]:
        u, w = u[::-1], w[::-1]
    du = np.diff(u)
    tol = 1e-9 * max(1.0, float(np.max(np.abs(u))))
    if np.any(du < -tol):
        raise SnmError(f"{name}: the transfer curve folds back (rises faster than 45 degrees)")
    keep = np.concatenate(([True], du > tol))
    # repeated u: keep the last w (the end of a vertical-in-u step is not possible for an inverter,
    # so these are duplicates of one point)
    u, w = u[keep], w[keep]
    if len(u) < 2:
        raise SnmError(f"{name}: the curve collapses to a point")
    return u, w


def lobes(curve_a, curve_b):
    """Square sides (V) of the two butterfly lobes.

    curve_a: (q, qb) samples of qb = f2(q); curve_b: (q, qb) samples of q = f1(qb).
    Returns (side_q0, side_q1): the lobe of the state q=0/qb=1 (u < 0 side) and of
    q=1/qb=0. Raises SnmError unless there are two enclosed lobes.
    """
    ua, wa = _rotated(np.asarray(curve_a[0], float), np.asarray(curve_a[1], float), "curve A")
    ub, wb = _rotated(np.asarray(curve_b[0], float), np.asarray(curve_b[1], float), "curve B")
    lo, hi = max(ua[0], ub[0]), min(ua[-1], ub[-1])
    if not hi > lo:
        raise SnmError("the two transfer curves do not overlap")
    grid = np.union1d(ua[(ua >= lo) & (ua <= hi)], ub[(ub >= lo) & (ub <= hi)])
    grid = np.union1d(grid, [lo, hi])
    d = np.interp(grid, ua, wa) - np.interp(grid, ub, wb)
    sign = np.where(d > ZERO_V, 1, np.where(d < -ZERO_V, -1, 0))

    # runs of one sign; a run is a lobe if both its ends meet a touching point, a crossing,
    # or an end of the overlap where the curves touch. The stable points sit within nanovolts
    # of the rails, at the very ends of the sweeps, so whether the curves cross just before an
    # end or meet at it is below the solver's accuracy: an end where the curves are within
    # END_TOUCH_V (the sweep step) closes a lobe, one where they stay apart (no stable point
    # there) does not.
    found = []  # (sign, peak |d|, u at peak)
    i, n = 0, len(d)
    while i < n:
        if sign[i] == 0:
            i += 1
            continue
        j = i
        while j + 1 < n and sign[j + 1] == sign[i]:
            j += 1
        left_closed = i > 0 or abs(d[0]) <= END_TOUCH_V  # else preceded by a zero or the other sign
        right_closed = j < n - 1 or abs(d[-1]) <= END_TOUCH_V
        if left_closed and right_closed:
            k = i + int(np.argmax(np.abs(d[i : j + 1])))
            found.append((int(sign[i]), abs(float(d[k])), float(grid[k])))
        i = j + 1

    pos = [f for f in found if f[0] > 0 and f[1] / SQRT2 >= MIN_LOBE_V]
    neg = [f for f in found if f[0] < 0 and f[1] / SQRT2 >= MIN_LOBE_V]
    if not pos or not neg:
        crossings = int(np.count_nonzero(np.diff(sign[sign != 0]) != 0))
        raise SnmError(
            f"the curves do not form two lobes ({crossings} crossing(s); "
            f"{len(pos)} lobe(s) above, {len(neg)} below); the cell is not bistable"
        )
    best = [max(pos, key=lambda f: f[1]), max(neg, key=lambda f: f[1])]
    best.sort(key=lambda f: f[2])  # u < 0: q low, qb high
    if best[0][2] >= best[1][2]:
        raise SnmError("the two lobes overlap in position; garbled curves")
    return best[0][1] / SQRT2, best[1][1] / SQRT2


def snm(curve_a, curve_b):
    """Hold SNM in volts: the square side in the smaller lobe."""
    return min(lobes(curve_a, curve_b))


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SnmError("no run folder: set SIGNOFF_DIR or pass the folder as the argument")
    curves = [read_curve(os.path.join(folder, name), driven) for name, driven in FILES]
    side_q0, side_q1 = lobes(*curves)
    print(f"hold lobes: q0 side {side_q0 * 1e3:.2f} mV, q1 side {side_q1 * 1e3:.2f} mV")
    print(f"snm_mv = {min(side_q0, side_q1) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except SnmError as exc:
        print(f"snm.py: error: {exc}", file=sys.stderr)
        sys.exit(2)
