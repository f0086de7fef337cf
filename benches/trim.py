#!/usr/bin/env python3
"""trim: the per-range trim and the reading formula, on the model, at one corner.

A command bench of signoff (cells bank, scamp, clkgen, itest, bias, cmp,
cmpn through $SIGNOFF_HEADER and $SIGNOFF_NETLIST). At the corner it
characterises the blocks (model/characterise.py; the test source's currents
into iin and into the itest pin come from its transistor run), then runs the
real-number model (model/sukdecade_rnm.sv with rtl/ctrl.sv) as a tester would
(architecture, Trim and reading):
  per range k, sense current off: frc = k, tm = 00 gives V0_k, tm = 10 gives
  I_k at the itest pin, tm = 01 gives V1_k, each at the second DONE after the
  change; G_k = (V1_k - V0_k) / I_k;
then the automatic search at ten currents a decade, 20 nA to 2 mA (51), each
read as
  I = (VOUT - V0_k) / (G_k (1 + c_k (VOUT - V1_k)))
on its final range k, with c_k the design constants of model/trim_ck.txt
(fitted at tt, the same at every corner). It prints
  err_pct       largest |I - I_sense| / I_sense, in %       (rows trim, trim_1pct)
  err_rK_pct    the same on the points read on range K
  points        currents read (at least 50)
  ck_fit_K      the c_k that would fit this corner's own points best (1/V);
                at tt, scripts/trim_ck.py copies them into model/trim_ck.txt
and writes trim.csv (each current) and trim_table.csv (V0, I, V1, G, c per
range) in its run folder, for the datasheet. A failed simulation or an unread
line exits 1 with no figure.
"""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import characterise as ch  # noqa: E402

CURRENTS = [20e-9 * 10 ** (j / 10) for j in range(51)]   # 20 nA .. 2 mA
CK_FILE = os.path.join(ROOT, "model", "trim_ck.txt")


def read_ck():
    ck = {}
    try:
        with open(CK_FILE) as f:
            for l in f:
                w = l.split("#")[0].split()
                if w:
                    ck[int(w[0])] = float(w[1])
    except (OSError, ValueError, IndexError) as e:
        raise ch.SimError("model/trim_ck.txt unread: %s" % e)
    if sorted(ck) != list(range(5)):
        raise ch.SimError("model/trim_ck.txt: ranges %s, not 0..4" % sorted(ck))
    return ck


def reading(vout, t, c):
    v0, i_k, v1 = t
    g = (v1 - v0) / i_k
    return (vout - v0) / (g * (1 + c * (vout - v1)))


def worst(pts, t, c):
    return max(abs(reading(v, t, c) / i - 1) for i, v in pts)


def fit_ck(pts, t):
    """The c that makes the largest error on these points least (a scan,
    then a finer one about the best)."""
    if not pts:
        return 0.0
    best = min((worst(pts, t, x / 100.0), x / 100.0) for x in range(-300, 301))
    c0 = best[1]
    best = min((worst(pts, t, c0 + x / 10000.0), c0 + x / 10000.0) for x in range(-100, 101))
    return best[1]


def main():
    c = ch.corner()
    d = c["dir"]
    ck = read_ck()
    p = ch.characterise(c)
    params = os.path.join(d, "params.txt")
    ch.write_params(p, params)
    vvp = ch.build_model(d)

    jobs = ["trim %d" % k for k in range(5)] + ["conv %.6g" % i for i in CURRENTS]
    res = ch.run_model(d, vvp, params, jobs, "trim_runs")
    table = {}
    for r in res[:5]:
        k, v0, i_k, v1 = int(r[1]), float(r[2]), float(r[3]), float(r[4])
        if not (i_k > 0 and v1 > v0):
            raise ch.SimError("range %d: test reading V0 %g, I %g, V1 %g" % (k, v0, i_k, v1))
        table[k] = (v0, i_k, v1)
    per = {k: [] for k in range(5)}
    rows = []
    for r, i in zip(res[5:], CURRENTS):
        k, vout = int(r[2]), float(r[3])
        if k not in table:
            raise ch.SimError("no one-hot range at %g A" % i)
        per[k].append((i, vout))
        ir = reading(vout, table[k], ck[k])
        rows.append((i, k, vout, ir, 100 * (ir / i - 1)))
    with open(os.path.join(d, "trim.csv"), "w") as f:
        f.write("i_a,range,vout_v,i_read_a,err_pct\n")
        for r in rows:
            f.write("%.6g,%d,%.6g,%.6g,%.4g\n" % r)
    with open(os.path.join(d, "trim_table.csv"), "w") as f:
        f.write("range,v0_v,i_test_a,v1_v,g_v_per_a,c_per_v\n")
        for k in range(5):
            v0, i_k, v1 = table[k]
            f.write("%d,%.6g,%.6g,%.6g,%.6g,%.6g\n" % (k, v0, i_k, v1, (v1 - v0) / i_k, ck[k]))
    print("err_pct = %.4g" % max(abs(r[4]) for r in rows))
    for k in range(5):
        e = [abs(r[4]) for r in rows if r[1] == k]
        if e:
            print("err_r%d_pct = %.4g" % (k, max(e)))
    print("points = %d" % len(rows))
    for k in range(5):
        print("ck_fit_%d = %.5g" % (k, fit_ck(per[k], table[k])))


if __name__ == "__main__":
    try:
        main()
    except ch.SimError as e:
        print("trim: %s" % e)
        sys.exit(1)
