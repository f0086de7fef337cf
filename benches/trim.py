#!/usr/bin/env python3
"""trim: the per-range trim and the reading formula, on the model with each
conversion's noise, over seeded parts, at one corner.

A command bench of signoff (cells bank, scamp, clkgen, itest, bias, cmp,
cmpn through $SIGNOFF_HEADER and $SIGNOFF_NETLIST). At the corner it
characterises the blocks (model/characterise.py: the test source's currents
into iin and into the itest pin come from its transistor run) and estimates
one conversion's input-referred noise on each range, sigma_k (the estimate of
benches/noise.sp on each range, the bank on range k with the sense current at
the bottom of decade k), then runs the real-number model
(model/sukdecade_rnm.sv with rtl/ctrl.sv) as a tester and a host would
(architecture, Trim and reading):
  per range k, sense current off: frc = k, tm = 00 gives V0_k, tm = 10 gives
  I_k at the itest pin, tm = 01 gives V1_k, each at the second DONE after the
  change, V0_k and V1_k each the mean of N_T frames; G_k = (V1_k - V0_k) / I_k;
then the automatic search at ten currents a decade, 20 nA to 2 mA (51), each
reading the mean of N_R frames, read as
  I = (VOUT - V0_k) / (G_k (1 + c_k (VOUT - V1_k)))
on its final range k, with c_k the design constants of model/trim_ck.txt
(fitted at tt, the same at every corner).

Parts: PARTS seeded parts, each with its own noise draws for its trim and its
readings (the model's +seed, fixed by the part's index: 101 + 7919 p, never
by commit). The tester's ammeter reading of I_k is taken as exact.

The short form (the bench's own): one sample whose noise has the rms
sigma_k / sqrt(N) stands for the mean of N frames (the model's "avg N" job
scales every sample's noise by 1/sqrt(N)). It is the mean's own law:
  - the chain from the sample to VOUT is linear: the amplifier's quadratic
    term (gain_curv, about -0.05 /V) makes the mean of N VOUTs differ from
    VOUT of the mean sample by gain_curv sigma^2 (1 - 1/N), under 1 nV;
  - each conversion's noise is a fresh draw, independent of the others (kT/C
    and the OTA noise are sampled anew each cycle; the 1/f part that would
    correlate them is stored and cancelled, and the estimate counts it
    anyway), so the mean of N draws of rms sigma has rms sigma / sqrt(N);
  - the reading formula is linear in VOUT but for its factor
    1 + c_k (VOUT - V1_k), which one frame's noise (24 sigma, about 3 mV at
    VOUT) moves by c_k x 3 mV, 6e-5: the mean of N readings and the reading
    of the mean VOUT differ by a second-order term under 1e-5 of a reading;
  - at a decade edge single frames land on two ranges (the search compares
    noisy samples with VTHR): range k at its bottom (V_IN near VTHR's input)
    and range k+1 near its top. The host reads each frame through its own
    range's trim, so each frame is the current within that range's trim
    error, and the mean of N has a reading noise between the two ranges'
    (a share p of frames at range k's bottom: variance (p s_k^2 + (1-p)
    s_k+1^2) / N), never more than range k's bottom. The short form's one
    sample, its noise already 1/sqrt(N), finds one range, nearly always
    range k+1 just below the edge: there it shows less noise than the long
    form, but no more than at the current just above the edge, where it
    reads range k's bottom with its full share. The worst error over the
    currents, a decade's bottom, is the same in both forms.
The long form (SUKDECADE_TRIM_LONG=1 in the environment; CI never sets it)
simulates each of the N frames and averages: V0_k and V1_k the mean of N_T
frames' VOUT, and each reading the mean of N_R frames' readings, each frame
read through its own range's trim. doc/design-notes.md ("The trim with the
part's noise") holds the two forms' figures at tt. SUKDECADE_TRIM_PARTS sets
another count of parts and SUKDECADE_TRIM_FIRST the first part's index (0),
so that the long form's parts can be split over two runs (neither is set by
CI).

It prints
  err_pct          largest |I - I_sense| / I_sense over the parts and the 51
                   currents, in %                        (rows trim, trim_1pct)
  err_rms_pct      rms of the error over the parts and the currents, in %
  err_rms_max_pct  the largest, over the currents, of the error's rms over
                   the parts (a decade's bottom), in %
  err_rK_pct       the largest |error| on the points read on range K
  err_nonoise_pct  the largest |error| of one noiseless part (the formula's
                   and the corners' own error)
  points           currents read by every part (at least 51)  (row trim_points)
  parts            parts read (at least 20): a part whose trim step gave no
                   DONE (OVR tripped the forced frame, so the tester rejects
                   it) is not read                           (row trim_parts)
  nodone           trim steps that gave no DONE, over the noiseless part and
                   the seeded ones                           (row trim_done)
  noise_uv_rK      one conversion's input-referred rms noise on range K that
                   the model used, in uV
  noise_pct_rK     the same against the input at the bottom of decade K, in %:
                   VTHR's input (the least that freezes range K < 4), and R4's
                   noiseless sample at 20 nA
  n_t, n_r         frames averaged for each of V0_k and V1_k, and a reading
  ck_fit_K         the c_k that would fit this corner's noiseless points best
                   (1/V), K = 0..4 and 0h..4h; at tt, scripts/trim_ck.py
                   copies them into model/trim_ck.txt
Fine mode (frc = 6, issue 14): each part also trims R0h..R4h (frc3 = 1, frc
= k, test decade k + 1, V0_kh and V1_kh each the mean of N_TH frames) and
reads the fine search at 78 currents (the 51 above, and each of the nine
step edges that the noiseless model finds, x 0.995, 1.002 and 1.02), a
result with half through R_kh's trim and c_kh, one without through R_k's:
  fine_err_pct, fine_err_rms_pct, fine_err_rK_pct, fine_err_nonoise_pct,
  fine_points      as err_*, points above, in fine mode    (rows trim_fine,
                                                            trim_fine_points)
  noise_uv_rKh, fine_bottom_mv_rK, fine_noise_pct_rK
                   sigma on R_kh; the least input of a fine result on each of
                   the ten ranges and sigma as % of it
  n_th             frames averaged for each of V0_kh and V1_kh
  trim_vin_mv_rK, trim_vout_v_rK
                   the noiseless part's trim point on each of the ten ranges:
                   v(iin) and VOUT with the test current in
  trim_vin_max_mv, trim_vout_max_v
                   the highest of those over every part (rows trim_iin_max,
                   trim_vout_max; PC-3)
and writes in its run folder, for the datasheet: trim.csv (every part's
reading at each current), trim_table.csv (part 0's trim: V0, I, V1, G, c per
range), trim_parts.csv (every part's trim) and trim_noise.csv (sigma_k, the
bottom sample and sigma_k as % of it, N_T, N_R), trim_fine.csv,
trim_table_half.csv, trim_parts_half.csv and trim_noise_half.csv (the same
for fine mode and R0h..R4h, ranges 5..9), trim_points.csv (every part's trim
points) and trim_edges.csv. A failed simulation or an unread line exits 1
with no figure.
"""

import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import characterise as ch  # noqa: E402

CURRENTS = [20e-9 * 10 ** (j / 10) for j in range(51)]   # 20 nA .. 2 mA
CK_FILE = os.path.join(ROOT, "model", "trim_ck.txt")
# Frames averaged (doc/design-notes.md, "The trim with the part's noise"):
# each of V0_k and V1_k, and each reading
N_T = 1024
N_R = 512
# each of V0_kh and V1_kh on a half-decade resistor, trimmed with the next
# decade's current: its test step at the input, I_(k+1) R_kh (~4 mV), is
# sqrt(10) below R_k's, so the trim's noise terms at the bottom of step R_kh
# are ~9x those at R_k's for the same frames; N_TH = 8 N_T holds them to the
# decades' share of a reading's noise there (doc/design-notes.md, "The model
# and the trim over ten ranges (fine mode)")
N_TH = 8192
PARTS = 20
HALF = 5          # range 5 + k is R_kh
NR = 10


def rname(k):
    """R0..R4 as '0'..'4', R0h..R4h as '0h'..'4h'."""
    return "%d" % k if k < HALF else "%dh" % (k - HALF)


def seed(p):
    return 101 + 7919 * p


def read_ck():
    """{range: c}, ranges 0..9 (R0..R4, then R0h..R4h as 5..9)."""
    ck = {}
    try:
        with open(CK_FILE) as f:
            for l in f:
                w = l.split("#")[0].split()
                if w:
                    k = int(w[0][:-1]) + HALF if w[0].endswith("h") else int(w[0])
                    ck[k] = float(w[1])
    except (OSError, ValueError, IndexError) as e:
        raise ch.SimError("model/trim_ck.txt unread: %s" % e)
    if sorted(ck) != list(range(NR)):
        raise ch.SimError("model/trim_ck.txt: ranges %s, not 0..4 and 0h..4h" % sorted(ck))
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


def trim_table(res, tag, failed=None, ranges=range(5), points=None):
    """{k: (V0, I, V1)} from the model's trim lines, which must cover
    `ranges`. A range whose step gave no DONE ("trim K nodone": OVR tripped
    the forced frame, so the tester rejects the part) is left out of the
    table and added to the list `failed` when one is given; without it, it
    is an error. points, when given, gets {k: (VIN_MAX, VOUT_MAX)} of each
    range's steps."""
    table, nodone = {}, []
    for r in res:
        if r[0] != tag:
            continue
        if len(r) == 3 and r[2] == "nodone":
            nodone.append(int(r[1]))
            continue
        k, v0, i_k, v1 = int(r[1]), float(r[2]), float(r[3]), float(r[4])
        if not (i_k > 0 and v1 > v0):
            raise ch.SimError("range %d: test reading V0 %g, I %g, V1 %g" % (k, v0, i_k, v1))
        table[k] = (v0, i_k, v1)
        if points is not None:
            if len(r) != 7:
                raise ch.SimError("range %d: trim line without v(iin) and VOUT" % k)
            points[k] = (float(r[5]), float(r[6]))
    if nodone and failed is None:
        raise ch.SimError("no DONE in the trim of ranges %s" % nodone)
    if failed is not None:
        failed.extend(nodone)
    if sorted(list(table) + nodone) != list(ranges):
        raise ch.SimError("trim read on ranges %s, not %s" % (sorted(list(table) + nodone),
                                                              list(ranges)))
    return table


def read_conv(r, i, table, ck):
    """One reading (short form): (range, vout, i_read)."""
    k, vout = int(r[2]), float(r[3])
    if k not in table:
        raise ch.SimError("no one-hot range at %g A" % i)
    return k, vout, reading(vout, table[k], ck[k])


def read_convn(r, i, table, ck):
    """N frames (long form), each read through its own range's trim: the
    range of most frames, the mean VOUT, the mean reading."""
    n = int(r[2])
    w = r[3:]
    if len(w) != 2 * n:
        raise ch.SimError("convn at %g A: %d fields for %d frames" % (i, len(w), n))
    ks = [int(w[2 * f]) for f in range(n)]
    vs = [float(w[2 * f + 1]) for f in range(n)]
    if any(k not in table for k in ks):
        raise ch.SimError("a frame with no one-hot range at %g A" % i)
    reads = [reading(v, table[k], ck[k]) for k, v in zip(ks, vs)]
    k = max(set(ks), key=ks.count)
    return k, sum(vs) / n, sum(reads) / n


def input_of(p, vth):
    """The sampled input that brings VOUT to vth (ped + gain V + gain_curv
    V^2 = vth - VRST)."""
    a, b, cc = p["gain_curv"], p["gain"], p["ped"] - (vth - p["vrst"])
    v = (-b + math.sqrt(b * b - 4 * a * cc)) / (2 * a) if a else -cc / b
    if not 1e-3 < v < 20e-3:
        raise ch.SimError("threshold %g V at the input %g V out of reason" % (vth, v))
    return v


def dc_current(p, k, v):
    """The sense current that holds the node at v on range k at DC (the
    bank's table and the bench source's 1 Mohm)."""
    pts = p["bank"][k]
    for (v0, i0), (v1, i1) in zip(pts, pts[1:]):
        if v0 <= v <= v1:
            return i0 + (i1 - i0) * (v - v0) / (v1 - v0) + v / 1e6
    raise ch.SimError("range %d: %g V outside the bank's table" % (k, v))


# the currents read about each step edge, as factors of the edge: the top of
# the step below it, the bottom of the step above it, and 2% into that step
EDGE_AT = (0.995, 1.002, 1.02)
EDGE_ROUNDS = 10         # bisection: the edge to ln(1.4/0.85) / 2^10, 0.05%


def step_edges(p, d, vvp, params):
    """The fine search's nine step edges at the corner on the noiseless
    model: the sense current above which the search ends on the step above.
    Decade edge k = 0..3: R_(k+1) below, R_kh above (R_k frozen at VTHR, its
    half step taken); half edge k = 0..4: R_kh below, R_k above (VTHF). Each
    starts from the bank's DC table (the node at the threshold's input),
    brackets it within -15%..+40% and bisects it on a log scale. The sample
    sits below the DC node by the charge-sharing dip (~3.5% on R4), and R4's
    freezing decision judges a node that has been on R4 for one cycle (tau
    ~1 us): the R4h / R4 edge is 12 to 19% above its DC estimate (tt)."""
    vr, vf = input_of(p, p["vthr"]), input_of(p, p["vthf"])
    # (DC estimate, range below, range above)
    eds = ([(dc_current(p, k, vr), k + 1, HALF + k) for k in range(4)]
           + [(dc_current(p, k, vf), HALF + k, k) for k in range(5)])
    lo = [e * 0.85 for e, _, _ in eds]
    hi = [e * 1.4 for e, _, _ in eds]
    res = ch.run_model(d, vvp, params, ["convf %.9g" % i for i in lo + hi], "edges0")
    for n, (e, below, above) in enumerate(eds):
        if int(res[n][2]) != below or int(res[len(eds) + n][2]) != above:
            raise ch.SimError("step edge near %g A: read ranges %s and %s, not %d and %d"
                              % (e, res[n][2], res[len(eds) + n][2], below, above))
    for m in range(EDGE_ROUNDS):
        mid = [math.sqrt(a * b) for a, b in zip(lo, hi)]
        res = ch.run_model(d, vvp, params, ["convf %.9g" % i for i in mid], "edges%d" % (m + 1))
        for n, (e, below, above) in enumerate(eds):
            k = int(res[n][2])
            if k == above:
                hi[n] = mid[n]
            elif k == below:
                lo[n] = mid[n]
            else:
                raise ch.SimError("step edge near %g A: range %d read at %g A" % (e, k, mid[n]))
    return sorted(hi)


def main():
    c = ch.corner()
    d = c["dir"]
    long_form = os.environ.get("SUKDECADE_TRIM_LONG", "") == "1"
    parts = int(os.environ.get("SUKDECADE_TRIM_PARTS", PARTS))
    first = int(os.environ.get("SUKDECADE_TRIM_FIRST", 0))
    ck = read_ck()
    p = ch.characterise(c)
    params = os.path.join(d, "params.txt")
    ch.write_params(p, params)
    sigma, _ = ch.noise(c, NR)
    vvp = ch.build_model(d)
    edges = step_edges(p, d, vvp, params)
    fine_currents = sorted(CURRENTS + [e * f for e in edges for f in EDGE_AT])
    with open(os.path.join(d, "trim_edges.csv"), "w") as f:
        f.write("edge_a\n" + "".join("%.6g\n" % e for e in edges))
    n_dec, n_fine = len(CURRENTS), len(fine_currents)

    # one noiseless part: the formula's own error, c_k's fit, and the sample
    # at 20 nA (the bottom of R4's decade)
    jobs = (["trim %d" % k for k in range(NR)] + ["conv %.6g" % i for i in CURRENTS]
            + ["convf %.6g" % i for i in fine_currents])
    res = ch.run_model(d, vvp, params, jobs, "trim_nonoise")
    failed0 = []
    points0 = {}
    table0 = trim_table(res[:NR], "trim", failed0, range(NR), points0)
    per = {k: [] for k in range(NR)}
    bottom = {}
    err0, err0f = [], []
    for r, i in zip(res[NR:NR + n_dec], CURRENTS):
        k = int(r[2])
        bottom.setdefault(k, float(r[4]))
        if failed0:
            continue     # the part is rejected at test: no reading
        k, vout, ir = read_conv(r, i, table0, ck)
        per[k].append((i, vout))
        err0.append(abs(100 * (ir / i - 1)))
    if sorted(bottom) != list(range(5)) or CURRENTS[0] != 20e-9 or int(res[NR][2]) != 4:
        raise ch.SimError("the noiseless search read ranges %s, not 0..4 from R4 at 20 nA"
                          % sorted(bottom))
    # the least sample of each step in the fine search
    bottom_f = {}
    for r, i in zip(res[NR + n_dec:], fine_currents):
        if r[0] != "convf":
            raise ch.SimError("model results out of order: %s" % " ".join(r))
        k = int(r[2])
        bottom_f.setdefault(k, float(r[4]))
        if failed0:
            continue
        k, vout, ir = read_conv(r, i, table0, ck)
        if k >= HALF:
            per[k].append((i, vout))
        err0f.append(abs(100 * (ir / i - 1)))
    if sorted(bottom_f) != list(range(NR)):
        raise ch.SimError("the noiseless fine search read ranges %s, not all ten"
                          % sorted(bottom_f))
    # the bottom of decade k < 4 is the input that brings VOUT to VTHR (the
    # search freezes range k at or above it); R4's is the sample at 20 nA
    vthr_in = input_of(p, p["vthr"])
    if not 1e-3 < vthr_in < 5e-3:
        raise ch.SimError("threshold at the input %g V out of reason" % vthr_in)
    for k in range(4):
        bottom[k] = vthr_in

    # the seeded parts: the decades' trim and readings first (their noise
    # draws as before fine mode), then the half-decade resistors' trim and
    # the readings in fine mode
    noise_arg = "+noise_uv=" + ",".join("%.4f" % (1e6 * sigma[k]) for k in range(NR))
    rows, rows_f, tables = [], [], {}
    trim_pts = []            # (part, range, v(iin) max, VOUT max)
    for k in range(NR):
        if k in points0:
            trim_pts.append((-1, k) + points0[k])
    nodone = len(failed0)   # trim steps with no DONE, every part
    points = points_f = 0
    for q in range(first, first + parts):
        if long_form:
            jobs = (["trimn %d %d" % (k, N_T) for k in range(HALF)]
                    + ["convn %.6g %d" % (i, N_R) for i in CURRENTS]
                    + ["trimn %d %d" % (k, N_TH) for k in range(HALF, NR)]
                    + ["convfn %.6g %d" % (i, N_R) for i in fine_currents])
        else:
            jobs = (["avg %d" % N_T] + ["trim %d" % k for k in range(HALF)]
                    + ["avg %d" % N_R] + ["conv %.6g" % i for i in CURRENTS]
                    + ["avg %d" % N_TH] + ["trim %d" % k for k in range(HALF, NR)]
                    + ["avg %d" % N_R] + ["convf %.6g" % i for i in fine_currents])
        res = ch.run_model(d, vvp, params, jobs, "trim_part%02d" % q,
                           [noise_arg, "+seed=%d" % seed(q)], timeout=36000)
        res = [r for r in res if r[0] != "avg"]
        tag = "trimn" if long_form else "trim"
        res_h = res[HALF + n_dec:]
        failed, pts = [], {}
        table = trim_table(res[:HALF], tag, failed, range(HALF), pts)
        table.update(trim_table(res_h[:HALF], tag, failed, range(HALF, NR), pts))
        for k in sorted(pts):
            trim_pts.append((q, k) + pts[k])
        if failed:
            # a trim step with no DONE: the tester rejects the part
            nodone += len(failed)
            continue
        tables[q] = table
        read_one = read_convn if long_form else read_conv
        got = got_f = 0
        for r, i in zip(res[HALF:HALF + n_dec], CURRENTS):
            k, vout, ir = read_one(r, i, table, ck)
            rows.append((q, i, k, vout, ir, 100 * (ir / i - 1)))
            got += 1
        for r, i in zip(res_h[HALF:], fine_currents):
            if r[0] != ("convfn" if long_form else "convf"):
                raise ch.SimError("part %d: results out of order: %s" % (q, " ".join(r[:3])))
            k, vout, ir = read_one(r, i, table, ck)
            rows_f.append((q, i, k, vout, ir, 100 * (ir / i - 1)))
            got_f += 1
        if got != len(CURRENTS) or got_f != n_fine:
            raise ch.SimError("part %d read %d and %d currents" % (q, got, got_f))
        points = got if len(tables) == 1 else min(points, got)
        points_f = got_f if len(tables) == 1 else min(points_f, got_f)
    read = sorted(tables)

    with open(os.path.join(d, "trim.csv"), "w") as f:
        f.write("part,i_a,range,vout_v,i_read_a,err_pct\n")
        for r in rows:
            f.write("%d,%.6g,%d,%.6g,%.6g,%.4g\n" % r)
    with open(os.path.join(d, "trim_fine.csv"), "w") as f:
        f.write("part,i_a,range,vout_v,i_read_a,err_pct\n")
        for r in rows_f:
            f.write("%d,%.6g,%d,%.6g,%.6g,%.4g\n" % r)
    # trim_table.csv, trim_parts.csv and trim_noise.csv hold the decades
    # (the datasheet reads them); *_half.csv the half-decade resistors
    for name, rng in (("", range(HALF)), ("_half", range(HALF, NR))):
        with open(os.path.join(d, "trim_table%s.csv" % name), "w") as f:
            f.write("range,v0_v,i_test_a,v1_v,g_v_per_a,c_per_v\n")
            for k in (rng if read else []):
                v0, i_k, v1 = tables[read[0]][k]
                f.write("%d,%.6g,%.6g,%.6g,%.6g,%.6g\n" % (k, v0, i_k, v1, (v1 - v0) / i_k, ck[k]))
        with open(os.path.join(d, "trim_parts%s.csv" % name), "w") as f:
            f.write("part,seed,range,v0_v,i_test_a,v1_v,g_v_per_a\n")
            for q in read:
                for k in rng:
                    v0, i_k, v1 = tables[q][k]
                    f.write("%d,%d,%d,%.9g,%.6g,%.9g,%.6g\n"
                            % (q, seed(q), k, v0, i_k, v1, (v1 - v0) / i_k))
    with open(os.path.join(d, "trim_noise.csv"), "w") as f:
        f.write("range,noise_uv,v_bottom_mv,noise_pct_bottom,n_t,n_r\n")
        for k in range(HALF):
            f.write("%d,%.4g,%.5g,%.4g,%d,%d\n" % (k, 1e6 * sigma[k], 1e3 * bottom[k],
                                                   100 * sigma[k] / bottom[k], N_T, N_R))
    with open(os.path.join(d, "trim_noise_half.csv"), "w") as f:
        f.write("range,noise_uv,v_bottom_mv,noise_pct_bottom,n_t,n_r\n")
        for k in range(HALF, NR):
            f.write("%d,%.4g,%.5g,%.4g,%d,%d\n" % (k, 1e6 * sigma[k], 1e3 * bottom_f[k],
                                                   100 * sigma[k] / bottom_f[k], N_TH, N_R))
    with open(os.path.join(d, "trim_points.csv"), "w") as f:
        f.write("part,range,vin_max_v,vout_max_v\n")
        for r in trim_pts:
            f.write("%d,%d,%.6g,%.6g\n" % r)

    # a part rejected at test is not read: its figures are not printed, and
    # parts, points and nodone say so (rows trim_parts, trim_points, trim_done)
    if rows:
        errs = [r[5] for r in rows]
        rms_i = []
        for i in CURRENTS:
            e = [r[5] for r in rows if r[1] == i]
            rms_i.append(math.sqrt(sum(x * x for x in e) / len(e)))
        print("err_pct = %.4g" % max(abs(x) for x in errs))
        print("err_rms_pct = %.4g" % math.sqrt(sum(x * x for x in errs) / len(errs)))
        print("err_rms_max_pct = %.4g" % max(rms_i))
        for k in range(5):
            e = [abs(r[5]) for r in rows if r[2] == k]
            if e:
                print("err_r%d_pct = %.4g" % (k, max(e)))
    if err0:
        print("err_nonoise_pct = %.4g" % max(err0))
    print("points = %d" % points)
    print("parts = %d" % len(read))
    print("nodone = %d" % nodone)
    for k in range(5):
        print("noise_uv_r%d = %.4g" % (k, 1e6 * sigma[k]))
    for k in range(5):
        print("noise_pct_r%d = %.4g" % (k, 100 * sigma[k] / bottom[k]))
    print("n_t = %d" % N_T)
    print("n_r = %d" % N_R)
    # fine mode: the readings, the half-decade resistors' noise and frames
    if rows_f:
        errs = [r[5] for r in rows_f]
        print("fine_err_pct = %.4g" % max(abs(x) for x in errs))
        print("fine_err_rms_pct = %.4g" % math.sqrt(sum(x * x for x in errs) / len(errs)))
        for k in range(NR):
            e = [abs(r[5]) for r in rows_f if r[2] == k]
            if e:
                print("fine_err_r%s_pct = %.4g" % (rname(k), max(e)))
    if err0f:
        print("fine_err_nonoise_pct = %.4g" % max(err0f))
    print("fine_points = %d" % points_f)
    for k in range(HALF, NR):
        print("noise_uv_r%s = %.4g" % (rname(k), 1e6 * sigma[k]))
    for k in range(NR):
        print("fine_bottom_mv_r%s = %.4g" % (rname(k), 1e3 * bottom_f[k]))
    for k in range(NR):
        print("fine_noise_pct_r%s = %.4g" % (rname(k), 100 * sigma[k] / bottom_f[k]))
    print("n_th = %d" % N_TH)
    # every trim point's v(iin) and VOUT (PC-3): the noiseless part's on each
    # range, and the highest over every part
    for k in range(NR):
        if k in points0:
            print("trim_vin_mv_r%s = %.4g" % (rname(k), 1e3 * points0[k][0]))
            print("trim_vout_v_r%s = %.4g" % (rname(k), points0[k][1]))
    if trim_pts:
        print("trim_vin_max_mv = %.4g" % (1e3 * max(r[2] for r in trim_pts)))
        print("trim_vout_max_v = %.4g" % max(r[3] for r in trim_pts))
    if not failed0:
        for k in range(NR):
            print("ck_fit_%s = %.5g" % (rname(k), fit_ck(per[k], table0[k])))


if __name__ == "__main__":
    try:
        main()
    except ch.SimError as e:
        print("trim: %s" % e)
        sys.exit(1)
