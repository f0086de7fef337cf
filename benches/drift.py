#!/usr/bin/env python3
"""drift: figures of benches/drift.sp (its post script).

Reads the deck's "dr: t|v K X R_K I_K" lines from run.log in $SIGNOFF_DIR
(X is the temperature in C or the supply in V; R_K in ohm at 10 mV; I_K the
decade-K test current into the itest pin, A), and prints, each the worst
over the five ranges or decades, in % of the value at 27 C and 1.8 V:
  r_t_lo_pct, r_t_hi_pct   R_k at -40 C and at 85 C (1.8 V)
  r_v_lo_pct, r_v_hi_pct   R_k at 1.62 V and at 1.98 V (27 C)
  r_tc_pct_k               |R_k(30 C) - R_k(24 C)| / 6 K / R_k(27 C), %/K
  r_vc_pct_pct             |R_k(1.82 V) - R_k(1.78 V)| / R_k(1.8 V) over the
                           supply's relative step (0.04 / 1.8), % per %
  it_t_pct, it_v_pct       largest |I_k / I_k(27 C, 1.8 V) - 1| over each sweep
  r_corner_pct             R_k at the corner's own temperature and supply
                           against 27 C and 1.8 V: a reading's error there
                           after one trim at the tester's point, signed
  it_corner_pct            the same for I_k
  swept                    ranges and decades with both sweeps whole (10)
The two worst-of-range figures at each end keep their sign (R_k falls
below its trim value at -40 C and above 1.8 V: negative). It writes
drift_t.csv and drift_v.csv (R_k and I_k against temperature and supply, as
% of the reference) in the run folder for the datasheet. An unread line, a
missing point or a non-positive value exits 1 with no figure.
"""

import os
import sys

TEMPS = [-40, -25, -10, 5, 20, 24, 27, 30, 35, 50, 65, 85]
VDDS = [1.62, 1.66, 1.7, 1.74, 1.78, 1.8, 1.82, 1.86, 1.9, 1.94, 1.98]


def fail(msg):
    print("drift: %s" % msg)
    sys.exit(1)


def main():
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        fail("SIGNOFF_DIR unset: not run by signoff")
    try:
        lines = open(os.path.join(d, "run.log")).read().splitlines()
    except OSError as e:
        fail("run.log unread: %s" % e)
    pts = {"t": {}, "v": {}, "c": {}}
    ended = False
    for l in lines:
        if not l.startswith("dr:"):
            continue
        w = l.split()
        if w[1:] == ["end"]:
            ended = True
            continue
        try:
            kind, k, x, r, i = w[1], int(w[2]), float(w[3]), float(w[4]), float(w[5])
        except (IndexError, ValueError):
            fail("unparsed line: %r" % l)
        if kind not in pts or not (r > 0 and i > 0):
            fail("line out of reason: %r" % l)
        pts[kind][(k, round(x, 3))] = (r, i)
    if not ended:
        fail("the deck stopped before its last line")
    grids = {"t": TEMPS, "v": VDDS}
    refs = {"t": 27, "v": 1.8}
    rel = {"t": {}, "v": {}}
    swept = 0
    for kind in ("t", "v"):
        for k in range(5):
            row = [pts[kind].get((k, round(x, 3))) for x in grids[kind]]
            if None in row:
                fail("%s sweep of range %d has %d of %d points"
                     % (kind, k, len(row) - row.count(None), len(row)))
            r0, i0 = pts[kind][(k, refs[kind])]
            rel[kind][k] = [(100 * (r / r0 - 1), 100 * (i / i0 - 1)) for r, i in row]
            swept += 1
    # the reference point is in both sweeps: they must agree
    for k in range(5):
        a, b = pts["t"][(k, 27)], pts["v"][(k, 1.8)]
        if abs(a[0] / b[0] - 1) > 1e-4:
            fail("range %d: R at 27 C, 1.8 V differs between sweeps: %g, %g" % (k, a[0], b[0]))

    if sorted(k for k, _ in pts["c"]) != list(range(5)):
        fail("the corner's own operating point is missing for some range")
    corner_r = [100 * (pts["c"][(k, 0)][0] / pts["t"][(k, 27)][0] - 1) for k in range(5)]
    corner_i = [100 * (pts["c"][(k, 0)][1] / pts["t"][(k, 27)][1] - 1) for k in range(5)]

    def worst(vals):
        return max(vals, key=abs)

    t, v = rel["t"], rel["v"]
    it = TEMPS.index
    iv = VDDS.index
    fig = {
        "r_t_lo_pct": worst([t[k][0][0] for k in range(5)]),
        "r_t_hi_pct": worst([t[k][-1][0] for k in range(5)]),
        "r_v_lo_pct": worst([v[k][0][0] for k in range(5)]),
        "r_v_hi_pct": worst([v[k][-1][0] for k in range(5)]),
        "r_tc_pct_k": max(abs(t[k][it(30)][0] - t[k][it(24)][0]) / 6 for k in range(5)),
        "r_vc_pct_pct": max(abs(v[k][iv(1.82)][0] - v[k][iv(1.78)][0]) / (100 * 0.04 / 1.8)
                            for k in range(5)),
        "it_t_pct": max(abs(x[1]) for k in range(5) for x in t[k]),
        "it_v_pct": max(abs(x[1]) for k in range(5) for x in v[k]),
        "r_corner_pct": worst(corner_r),
        "it_corner_pct": worst(corner_i),
        "swept": swept,
    }
    for kind, grid, name in (("t", TEMPS, "temp_c"), ("v", VDDS, "vdd_v")):
        with open(os.path.join(d, "drift_%s.csv" % kind), "w") as f:
            f.write(name + "".join(",r%d_pct" % k for k in range(5))
                    + "".join(",i%d_pct" % k for k in range(5)) + "\n")
            for j, x in enumerate(grid):
                f.write("%g" % x + "".join(",%.5g" % rel[kind][k][j][0] for k in range(5))
                        + "".join(",%.5g" % rel[kind][k][j][1] for k in range(5)) + "\n")
    for name, val in fig.items():
        print("%s = %.5g" % (name, val))


if __name__ == "__main__":
    main()
