#!/usr/bin/env python3
"""refresh: one trim at 27 C and 1.8 V, read over the temperature and supply
range with the in-system refresh of each range's gain, on the model with each
conversion's noise, over seeded parts, at one corner (RV-4, PC-1 to PC-4).

A command bench of signoff (cells bank, scamp, clkgen, itest, bias, cmp,
cmpn through $SIGNOFF_HEADER and $SIGNOFF_NETLIST). At the corner's process
it characterises the blocks twice (model/characterise.py), each run in this
bench:
  trim point   the corner's process at 27 C and 1.8 V (the header's .temp
               and vdd replaced; folder at27/): the tester's conditions
  read point   the corner itself (its temperature and vdd)
and estimates one conversion's input-referred noise on each range at both
(characterise.noise()). Then, for each seeded part, the real-number model
(model/sukdecade_rnm.sv with rtl/ctrl.sv):

  1. The tester, at the trim point, as benches/trim.py (architecture, Trim
     and reading): per range k, frc = k, tm = 00 gives V0_k, tm = 10 gives
     I_k at the itest pin, tm = 01 gives V1_k, V0_k and V1_k each the mean of
     N_T frames; G_k = (V1_k - V0_k) / I_k.
  2. The host, at the read point, at ten currents a decade from 20 nA to
     2 mA in rising order (51), as the datasheet's refresh procedure says:
     a. a reading: the automatic search, the mean of N_R frames: range k and
        VOUT;
     o. when the reading is on R4 (20 to 200 nA), the offset: frc = 0,
        tm = 00, the mean VOUT of N_O frames on R0, V00'; the amplifier's
        offset has moved by dV0 = V00' - V0_0 - G_0 I_s since the trim (the
        sense current's share on R0, G_0 I_s, at most 56 uV at VOUT, with
        I_s from this reading), and every range's V0_k and V1_k move by dV0
        in the formula below (the refresh cannot see the offset: the sense
        current flows; its drift, -17 uV at the input from 27 to -40 C at
        ss, is 0.7% of a decade's bottom);
     b. when VOUT + 1.5 (V1_k - V0_k) <= 1.1 V (PC-3: the test current's step
        on top of the reading, with room for R_k's rise, up to 1.44 times
        its 27 C value at ss, 1.62 V, 85 C, and I_k's drift), a refresh of
        range k with the sense current flowing: frc = k, V0' with tm = 00
        and V1' with tm = 01, each the mean of N_F frames (pairs alternating
        with the sense current held), each point through the reading
        formula before the difference (PC-1):
          f_k(V) = (V - V0_k - dV0) / (1 + c_k (V - V1_k - dV0))
          G'_k = (f_k(V1') - f_k(V0')) / (I_k (1 + d_k(T, vdd)))
        with V0_k, V1_k and I_k the tester's, c_k the design constants of
        model/trim_ck.txt and d_k the test current's drift constants of
        model/itest_drift.txt (PC-2; T and vdd the die's, which the host
        knows); the host keeps G'_k / G_k for range k;
     c. the current read as I = f_k(VOUT) / (G_k r_k) with the latest dV0
        (0 until the first offset), r_k the ratio kept by the latest refresh
        of range k (this current's own refresh when b ran;
        a range's lower currents come first, so each range is refreshed
        before its top, where b does not run, is read). A reading on a range
        never refreshed at the read point ends the bench with no figure.
  The model's forced frames carry the logic's trip (PC-4): a refresh point
  whose frame tripped (no DONE, or CODE not R_k) or whose VOUT reaches VOVR
  is dropped by the host's rule; none may be here (figure dropped).

Short form: one sample whose noise has the rms sigma_k / sqrt(N) stands for
the mean of N frames (the model's "avg N"; benches/trim.py's header gives
why it is the mean's own law, and doc/design-notes.md shows the two forms
side by side there). The sense current is held constant in the model, so a
pair's alternation, which cancels the sense current's drift between frames
on the part, is not simulated; the datasheet budgets that drift.

Parts: PARTS seeded parts; each part's trim and readings draw their own
noise (the model's +seed: 202 + 7919 p for the trim, 303 + 7919 p for the
readings, 404 + 7919 p for the offsets and refreshes; fixed by the part's index, never
by commit). The tester's ammeter reading of I_k is taken as exact, and
ibias as constant (the datasheet budgets its drift).

It prints
  err_pct            largest |I - I_sense| / I_sense over the parts and the
                     51 currents, in %                     (rows refresh_*)
  err_rms_pct        rms of that error, in %
  err_rK_pct         the largest |error| on the points read on range K
  err_norefresh_pct  the largest |error| of the same readings with the
                     tester's G_k alone (no refresh): what the refresh mends
  points, parts      currents read by every part, parts read
  refreshed          points (over all parts) at which a range was refreshed
  dropped            refresh points dropped by the host's rule (must be 0)
  ref_vin_max_mv     the highest v(iin) over every refresh point's V1' frame
  ref_vout_max_v     the highest VOUT of a refresh point (V1')     (PC-3)
  n_f, n_o           frames for each refresh point, and for the offset
  offsets            offsets refreshed by every part (the readings on R4)
  dv0_uv             part 0's first dV0, at VOUT, in uV
  r_K                part 0's G'_k / G_k at its first refresh of range K
  it_drift_pct_K     I_k at the read point against the trim point, in %
  it_resid_pct_K     what d_k leaves of it, in %
and each refresh point of part 0 as a line "point ..." with its range,
current, v(iin) and VOUT. It writes refresh.csv (every part's reading at
each current) and refresh_points.csv (every refresh point) in its run
folder. A failed simulation or an unread line exits 1 with no figure.
"""

import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import characterise as ch  # noqa: E402
import trim as tr  # noqa: E402

CURRENTS = tr.CURRENTS
DRIFT_FILE = os.path.join(ROOT, "model", "itest_drift.txt")
T_TRIM, VDD_TRIM = 27.0, 1.8
N_T = tr.N_T          # frames for each of the tester's V0_k and V1_k
N_R = tr.N_R          # frames for a reading
N_F = 512             # frames for each of a refresh's V0' and V1'
N_O = 2048            # frames for the offset refreshed on R0
HEADROOM = 1.5        # the host's allowance on the test step (G_k I_k)
V_REF_MAX = 1.1       # highest VOUT of a refresh point (PC-3)
PARTS = 20


def read_drift():
    """{k: (a1, a2, b1)}: d_k = a1 (T - 27) + a2 (T - 27)^2 + b1 (vdd - 1.8)."""
    dk = {}
    try:
        with open(DRIFT_FILE) as f:
            for l in f:
                w = l.split("#")[0].split()
                if w:
                    if len(w) != 4:
                        raise ValueError("line %r" % l.strip())
                    dk[int(w[0])] = tuple(float(x) for x in w[1:])
    except (OSError, ValueError) as e:
        raise ch.SimError("model/itest_drift.txt unread: %s" % e)
    if sorted(dk) != list(range(6)):
        raise ch.SimError("model/itest_drift.txt: decades %s, not 0..5" % sorted(dk))
    return dk


def drift(dk, k, t, vdd):
    a1, a2, b1 = dk[k]
    return a1 * (t - T_TRIM) + a2 * (t - T_TRIM) ** 2 + b1 * (vdd - VDD_TRIM)


def f_k(v, t, c):
    v0, _, v1 = t
    return (v - v0) / (1 + c * (v - v1))


def shift(t, dv):
    """The tester's (V0_k, I_k, V1_k) with the offset refreshed in the
    system: the transfer moved by dv at VOUT."""
    return (t[0] + dv, t[1], t[2] + dv)


def noise_arg(sigma):
    return "+noise_uv=" + ",".join("%.4f" % (1e6 * sigma[k]) for k in range(5))


def main():
    c = ch.corner()
    d = c["dir"]
    ck = tr.read_ck()
    dk = read_drift()
    parts = int(os.environ.get("SUKDECADE_REFRESH_PARTS", PARTS))

    # the trim point and the read point, each characterised here
    c27 = ch.at_point(c, T_TRIM, VDD_TRIM, "at27")
    p27 = ch.characterise(c27)
    params27 = os.path.join(d, "params_trim.txt")
    ch.write_params(p27, params27)
    sig27, _ = ch.noise(c27)
    pc = ch.characterise(c)
    paramsc = os.path.join(d, "params_read.txt")
    ch.write_params(pc, paramsc)
    sigc, _ = ch.noise(c)
    vvp = ch.build_model(d)

    # the test current's drift at the read point, and what d_k leaves
    it_drift, it_resid = {}, {}
    for k in range(5):
        i27, ic = p27["it_in"][k][0], pc["it_in"][k][0]
        it_drift[k] = 100 * (ic / i27 - 1)
        it_resid[k] = 100 * (ic / (i27 * (1 + drift(dk, k, c["temp"], c["vdd"]))) - 1)

    rows, pts = [], []
    ratio0, dv0_0 = {}, []
    dropped = 0
    for q in range(parts):
        # 1. the tester at the trim point
        res = ch.run_model(d, vvp, params27, ["avg %d" % N_T] + ["trim %d" % k for k in range(5)],
                           "trim_part%02d" % q, [noise_arg(sig27), "+seed=%d" % (202 + 7919 * q)])
        table = tr.trim_table([r for r in res if r[0] != "avg"], "trim")
        g = {k: (table[k][2] - table[k][0]) / table[k][1] for k in range(5)}
        # 2a. the readings at the read point
        res = ch.run_model(d, vvp, paramsc, ["avg %d" % N_R] + ["conv %.6g" % i for i in CURRENTS],
                           "read_part%02d" % q, [noise_arg(sigc), "+seed=%d" % (303 + 7919 * q)])
        conv = []
        for r, i in zip([r for r in res if r[0] != "avg"], CURRENTS):
            k, vout = int(r[2]), float(r[3])
            if k not in table:
                raise ch.SimError("part %d: no one-hot range at %g A" % (q, i))
            conv.append((i, k, vout))
        # 2b. the model's forced frames: the offset on R0 where a reading is
        # on R4, and the refreshes where the headroom allows
        offs = [i for i, k, _ in conv if k == 4]
        todo = [(i, k, vout) for i, k, vout in conv
                if vout + HEADROOM * (table[k][2] - table[k][0]) <= V_REF_MAX]
        jobs = ["avg %d" % N_O] + ["force 0 %.6g" % i for i in offs] + ["avg %d" % N_F]
        for i, k, _ in todo:
            jobs += ["force %d %.6g" % (k, i), "forcet %d %.6g" % (k, i)]
        res = ch.run_model(d, vvp, paramsc, jobs, "refresh_part%02d" % q,
                           [noise_arg(sigc), "+seed=%d" % (404 + 7919 * q)])
        res = [r for r in res if r[0] != "avg"]
        off_v = {}
        for i, r in zip(offs, res[:len(offs)]):
            if r[0] != "force" or r[2] == "nodone" or int(r[2]) != 0 or float(r[3]) >= pc["vovr"]:
                raise ch.SimError("part %d: the offset frame at %g A is not R0's" % (q, i))
            off_v[i] = float(r[3])
        res = res[len(offs):]
        pair = {}
        for n, (i, k, _) in enumerate(todo):
            r0, r1 = res[2 * n], res[2 * n + 1]
            if r0[0] != "force" or r1[0] != "forcet":
                raise ch.SimError("part %d: refresh results out of order at %g A" % (q, i))
            if "nodone" in (r0[2], r1[2]):
                dropped += 1     # a tripped frame: the host drops the pair
                continue
            k0, v0p, k1, v1p, vin1 = int(r0[2]), float(r0[3]), int(r1[2]), float(r1[3]), float(r1[5])
            pts.append((q, i, k, v0p, v1p, vin1))
            if k0 != k or k1 != k or v0p >= pc["vovr"] or v1p >= pc["vovr"]:
                dropped += 1     # the host's rule drops the pair
                continue
            pair[i] = (k, v0p, v1p)
        # 2c. in the sweep's order: the offset where the reading is on R4,
        # the refresh where it ran, then the reading with its range's latest
        # refresh and the latest offset
        last, dv0, n_off = {}, 0.0, 0
        for i, k, vout in conv:
            if i in off_v:
                # R0's frame holds the sense current's share, G_0 I_s (at
                # most 56 uV at VOUT at 200 nA), I_s from this R4 reading
                i_est = f_k(vout, shift(table[4], dv0), ck[4]) / (g[4] * last.get(4, 1.0))
                dv0 = off_v[i] - table[0][0] - g[0] * i_est
                n_off += 1
                if q == 0:
                    dv0_0.append(dv0)
            if i in pair and pair[i][0] == k:
                _, v0p, v1p = pair[i]
                t = shift(table[k], dv0)
                it_host = table[k][1] * (1 + drift(dk, k, c["temp"], c["vdd"]))
                gp = (f_k(v1p, t, ck[k]) - f_k(v0p, t, ck[k])) / it_host
                last[k] = gp / g[k]
                if q == 0 and k not in ratio0:
                    ratio0[k] = gp / g[k]
            if k not in last:
                raise ch.SimError("part %d: %g A read on R%d, which no refresh reached"
                                  % (q, i, k))
            fk = f_k(vout, shift(table[k], dv0), ck[k])
            ir = fk / (g[k] * last[k])
            i0 = f_k(vout, table[k], ck[k]) / g[k]
            rows.append((q, i, k, vout, ir, 100 * (ir / i - 1), 100 * (i0 / i - 1), i in pair))
        offsets = n_off if q == 0 else min(offsets, n_off)

    with open(os.path.join(d, "refresh.csv"), "w") as f:
        f.write("part,i_a,range,vout_v,i_read_a,err_pct,err_norefresh_pct,refreshed\n")
        for r in rows:
            f.write("%d,%.6g,%d,%.6g,%.6g,%.4g,%.4g,%d\n" % r)
    with open(os.path.join(d, "refresh_points.csv"), "w") as f:
        f.write("part,i_a,range,v0p_v,v1p_v,vin_max_v\n")
        for p in pts:
            f.write("%d,%.6g,%d,%.6g,%.6g,%.6g\n" % p)

    if not pts:
        raise ch.SimError("no refresh point")
    for q, i, k, v0p, v1p, vin1 in pts:
        if q == 0:
            print("point  R%d  i_a %.4g  v0p_v %.4f  v1p_v %.4f  iin_max_mv %.3f"
                  % (k, i, v0p, v1p, 1e3 * vin1))
    errs = [r[5] for r in rows]
    points = min(sum(1 for r in rows if r[0] == q) for q in range(parts))
    print("err_pct = %.4g" % max(abs(x) for x in errs))
    print("err_rms_pct = %.4g" % math.sqrt(sum(x * x for x in errs) / len(errs)))
    for k in range(5):
        e = [abs(r[5]) for r in rows if r[2] == k]
        if e:
            print("err_r%d_pct = %.4g" % (k, max(e)))
    print("err_norefresh_pct = %.4g" % max(abs(r[6]) for r in rows))
    print("points = %d" % points)
    print("parts = %d" % parts)
    print("refreshed = %d" % sum(1 for r in rows if r[7]))
    print("dropped = %d" % dropped)
    print("ref_vin_max_mv = %.4g" % (1e3 * max(p[5] for p in pts)))
    print("ref_vout_max_v = %.4g" % max(p[4] for p in pts))
    for k in range(5):
        if k in ratio0:
            print("r_%d = %.5g" % (k, ratio0[k]))
    for k in range(5):
        print("it_drift_pct_%d = %.4g" % (k, it_drift[k]))
    for k in range(5):
        print("it_resid_pct_%d = %.4g" % (k, it_resid[k]))
    print("n_f = %d" % N_F)
    print("n_o = %d" % N_O)
    print("offsets = %d" % offsets)
    if not dv0_0:
        raise ch.SimError("no offset refresh")
    print("dv0_uv = %.4g" % (1e6 * dv0_0[0]))


if __name__ == "__main__":
    try:
        main()
    except ch.SimError as e:
        print("refresh: %s" % e)
        sys.exit(1)
