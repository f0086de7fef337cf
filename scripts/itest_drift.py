#!/usr/bin/env python3
"""The test current's drift over temperature and supply (PC-2): the design
constants d_k of model/itest_drift.txt, and the itest bench's figures of them.

The tester reads I_k at the itest pin at 27 C and 1.8 V; the host refreshes
each range's gain in the system with the same decade into iin at the die's
own temperature T and supply vdd, and takes the current there as
    I_k(T, vdd) = I_k(27 C, 1.8 V) (1 + d_k(T, vdd)),
    d_k = a1 (T - 27) + a2 (T - 27)^2 + b1 (vdd - 1.8)      (T in C, vdd in V)
with a1, a2, b1 per decade, fitted at tt and the same at every corner.

benches/itest.sp prints one line a decade and point,
    itd: TAG T VDD K I_PIN I_IIN
(TAG c: the corner's own temperature and supply; e: the corner's temperature
at a supply end 1.62 or 1.98 V; r: 27 C and 1.8 V; I_PIN into the tester's
0 V ammeter on the itest pin, I_IIN into iin held at 12.5 mV), then
"itd: end".

    python3 scripts/itest_drift.py post
        the itest bench's post script: reads $SIGNOFF_DIR/run.log and
        model/itest_drift.txt and prints, at the corner's process,
          it_drift_pct_K      100 (I_K(T, vdd) / I_K(27, 1.8) - 1), into iin
          it_pin_drift_pct_K  the same at the itest pin
          it_resid_pct_K      100 (I_K(T, vdd) / (I_K(27, 1.8) (1 + d_K)) - 1),
                              into iin
          it_resid_max_pct    the largest |residual| over the six decades,
                              into iin and at the pin
          it_resid_ends_max_pct  the same at the corner's temperature and the
                              supply ends (1.62 and 1.98 V) and its own supply
        (T and vdd the corner's own). Without the constants it prints the
        drift alone and exits 1.
    python3 scripts/itest_drift.py fit RUNS COMMIT
        (make itest-drift) reads every run.log under RUNS, the itest bench at
        tt at -40, 27 and 85 C (each with its supply ends: the grid of
        -40/27/85 C by 1.62/1.8/1.98 V), fits a1, a2, b1 of each decade by
        least squares to the current into iin over the nine points and
        writes model/itest_drift.txt.
A line unread, a point missing or a value out of reason exits 1.
"""
import glob
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONST_FILE = os.path.join(ROOT, "model", "itest_drift.txt")
TEMPS = (-40.0, 27.0, 85.0)
VDDS = (1.62, 1.8, 1.98)
# decades k = 0..5: 1 mA / 10^k, the last (10 nA) for fine mode's trim of R4h
NDEC = 6


def fail(msg):
    print("itest_drift: %s" % msg)
    sys.exit(1)


def read_log(path):
    """Points {(tag, T, vdd, k): (i_pin, i_iin)} of one run.log."""
    pts = {}
    ended = False
    try:
        lines = open(path).read().splitlines()
    except OSError as e:
        fail("%s unread: %s" % (path, e))
    for l in lines:
        if not l.startswith("itd:"):
            continue
        w = l.split()
        if w[1:] == ["end"]:
            ended = True
            continue
        try:
            tag, t, v, k, ip, ii = w[1], float(w[2]), float(w[3]), int(w[4]), float(w[5]), float(w[6])
        except (IndexError, ValueError):
            fail("%s: unparsed line %r" % (path, l))
        if len(w) != 7 or tag not in "cer" or k not in range(NDEC) or not (ip > 0 and ii > 0):
            fail("%s: line out of reason %r" % (path, l))
        pts[(tag, round(t, 2), round(v, 3), k)] = (ip, ii)
    if not ended:
        fail("%s: the deck stopped before its last line" % path)
    return pts


def ref_of(pts, path):
    ref = {k: pts.get(("r", 27.0, 1.8, k)) for k in range(NDEC)}
    if None in ref.values():
        fail("%s: the 27 C, 1.8 V point is missing for some decade" % path)
    return ref


def d_k(c, t, v):
    a1, a2, b1 = c
    return a1 * (t - 27) + a2 * (t - 27) ** 2 + b1 * (v - 1.8)


def read_constants():
    c = {}
    try:
        with open(CONST_FILE) as f:
            for l in f:
                if l.startswith("#") or not l.strip():
                    continue
                w = l.split()
                if len(w) != 4:
                    raise ValueError("line %r" % l)
                c[int(w[0])] = tuple(float(x) for x in w[1:])
    except (OSError, ValueError) as e:
        return None, "model/itest_drift.txt unread: %s" % e
    if sorted(c) != list(range(NDEC)):
        return None, "model/itest_drift.txt: decades %s, not 0..%d" % (sorted(c), NDEC - 1)
    return c, None


def post():
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        fail("SIGNOFF_DIR unset: not run by signoff")
    path = os.path.join(d, "run.log")
    pts = read_log(path)
    ref = ref_of(pts, path)
    own = {k: [(t, v) for (tag, t, v, kk) in pts if tag == "c" and kk == k] for k in range(NDEC)}
    if any(len(own[k]) != 1 for k in range(NDEC)):
        fail("the corner's own point is missing or doubled for some decade")
    tc, vc = own[0][0]
    # the corner's temperature at the supply ends and its own supply
    ends = {}
    for k in range(NDEC):
        for v in (1.62, 1.98):
            p = pts.get(("e", tc, v, k)) or (pts[("c", tc, vc, k)] if abs(v - vc) < 1e-3 else None)
            if p is None:
                fail("decade %d: no point at %g C, %g V" % (k, tc, v))
            ends[(k, v)] = p
        ends[(k, vc)] = pts[("c", tc, vc, k)]
    drift = {k: [100 * (pts[("c", tc, vc, k)][j] / ref[k][j] - 1) for j in (0, 1)] for k in range(NDEC)}
    for k in range(NDEC):
        print("it_drift_pct_%d = %.5g" % (k, drift[k][1]))
        print("it_pin_drift_pct_%d = %.5g" % (k, drift[k][0]))
    c, err = read_constants()
    if c is None:
        fail(err)

    def resid(k, t, v, p, j):
        return 100 * (p[j] / (ref[k][j] * (1 + d_k(c[k], t, v))) - 1)

    own_r = {k: [resid(k, tc, vc, pts[("c", tc, vc, k)], j) for j in (0, 1)] for k in range(NDEC)}
    for k in range(NDEC):
        print("it_resid_pct_%d = %.5g" % (k, own_r[k][1]))
    print("it_resid_max_pct = %.5g" % max(abs(x) for k in range(NDEC) for x in own_r[k]))
    print("it_resid_ends_max_pct = %.5g"
          % max(abs(resid(k, tc, v, p, j)) for (k, v), p in ends.items() for j in (0, 1)))


def fit(runs, commit):
    logs = sorted(glob.glob(os.path.join(runs, "**", "run.log"), recursive=True))
    if not logs:
        fail("no run.log under %s" % runs)
    grid = {}
    refs = []
    for path in logs:
        pts = read_log(path)
        ref = ref_of(pts, path)
        refs.append(ref)
        for (tag, t, v, k), p in pts.items():
            grid[(t, v, k)] = p[1] / ref[k][1] - 1
    # every run holds the same reference point: they must agree
    for ref in refs[1:]:
        for k in range(NDEC):
            if abs(ref[k][1] / refs[0][k][1] - 1) > 1e-5:
                fail("decade %d: the 27 C, 1.8 V current differs between runs" % k)
    import numpy as np
    rows = []
    worst = 0.0
    for k in range(NDEC):
        pts = [(t, v, grid.get((t, v, k))) for t in TEMPS for v in VDDS]
        missing = [(t, v) for t, v, y in pts if y is None]
        if missing:
            fail("decade %d: no point at %s (runs at -40, 27 and 85 C?)" % (k, missing))
        a = np.array([[t - 27, (t - 27) ** 2, v - 1.8] for t, v, _ in pts])
        y = np.array([y for _, _, y in pts])
        sol = np.linalg.lstsq(a, y, rcond=None)[0]
        c = tuple(float("%.5g" % x) for x in sol)
        res = max(abs(100 * ((1 + yy) / (1 + d_k(c, t, v)) - 1)) for t, v, yy in pts)
        worst = max(worst, res)
        rows.append((k, c, res))
    with open(CONST_FILE, "w") as f:
        f.write("# Generated by scripts/itest_drift.py (make itest-drift) from the itest\n")
        f.write("# bench at tt on commit %s, at -40/27/85 C by 1.62/1.8/1.98 V: the\n" % commit)
        f.write("# test current's drift per decade k (into iin), the same at every corner:\n")
        f.write("# I_k(T, vdd) = I_k(27 C, 1.8 V) (1 + d_k),\n")
        f.write("# d_k = a1 (T - 27) + a2 (T - 27)^2 + b1 (vdd - 1.8), T in C, vdd in V.\n")
        f.write("# Least squares over the nine points; largest residual there %.3f%%.\n" % worst)
        f.write("# k a1 a2 b1\n")
        for k, (a1, a2, b1), _ in rows:
            f.write("%d %.5g %.5g %.5g\n" % (k, a1, a2, b1))
    for k, c, res in rows:
        print("decade %d: a1 %.5g /K, a2 %.5g /K2, b1 %.5g /V; residual at tt %.3f%%" % ((k,) + c + (res,)))


def main():
    if sys.argv[1:] == ["post"]:
        post()
    elif len(sys.argv) == 4 and sys.argv[1] == "fit":
        fit(sys.argv[2], sys.argv[3])
    else:
        sys.exit("usage: itest_drift.py post | itest_drift.py fit RUNS COMMIT")


if __name__ == "__main__":
    main()
