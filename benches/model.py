#!/usr/bin/env python3
"""model: the real-number model against the transistors at one corner.

A command bench of signoff (cells bank, scamp, clkgen, itest, bias, cmp,
cmpn through $SIGNOFF_HEADER and $SIGNOFF_NETLIST). Ranges are numbered
0..9: R0..R4, then R0h..R4h (5 + k, fine mode). At the corner it
1. characterises the blocks (model/characterise.py: the bank's I(V), the input
   node's capacitance, the test source, clkgen's edges, the amplifier's
   transfer) and writes the model's parameter file;
2. runs the model (model/sukdecade_rnm.sv with rtl/ctrl.sv, Icarus): an
   automatic conversion at each mid-decade current, each range forced at
   both ends of its decade (range k at 20 nA x 10^(4-k) and ten times that),
   and a conversion in fine mode (frc = 6) at each mid-step current (35.6 nA
   .. 1.12 mA, two a decade: the middle, on a log scale, of each step R_kh
   and R_k of the fine search);
   with its noise off (no +noise_uv): the transistor runs below are
   noiseless transients, so a noisy sample would only blur the comparison
   (the trim bench runs the model with each conversion's noise);
3. runs the transistors (bank, itest off as its idle view
   benches/itest_idle.spice, scamp, the three comparators as VOUT's load,
   clkgen, bias, the bench source 1 Mohm || 5 pF) with each
   case's current on the model's final range, held, from the operating point
   in phase 1: VOUT at the end of the last two samples (R4: 8 and 12 us;
   R4h, whose node relaxes with ~2.8 us: 12 and 16 us; R0 to R3 and R0h to
   R3h, whose node settles within ~0.5 us: 4 and 8 us), and v(iin) at p1e
   falling in the last (the sample);
and prints
   dev_pct       largest |model - transistors| / transistors of VOUT - VRST at
                 the five mid-decade currents, in %           (row model); the
                 transistors' VOUT of both samples is compared and the
                 larger difference kept, so that the held run's distance from
                 its periodic state counts against the model
   dev_ends_pct  the same at both ends of each decade        (row model_ends)
   range_ok      1 when the model's final range at each mid-decade current is
                 the range of that current by the nominal decades
   dev_fine_pct  as dev_pct, in fine mode at the ten mid-step currents, each
                 on the model's final range            (row model_fine)
   fine_range_ok 1 when the model's final range and half at each mid-step
                 current are those of the nominal resistors, as
                 benches/conv_fine.sp's step_ok: k the first of 0..4 with
                 I (R_k || 1 Mohm) >= 2.5 mV (else 4), R_kh when
                 I (R_k || 1 Mohm) < 7.9 mV              (row model_fine_range)
   vs_model_mv_I / vs_tran_mv_I   the sampled input at each mid-decade current
                 I, model and transistors (FC-4, DR-5)
   steady_pct    largest change of the transistors' VOUT - VRST between the
                 two samples, in % of it (printed, no row; it is inside
                 dev_pct and dev_ends_pct already)
A failed simulation, an unread line or a missing DONE exits 1 with no figure.
"""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import characterise as ch  # noqa: E402

MID = [63e-9, 630e-9, 6.3e-6, 63e-6, 630e-6]
TAG = {63e-9: "63n", 630e-9: "630n", 6.3e-6: "6u3", 63e-6: "63u", 630e-6: "630u"}
# fine mode's mid-step currents: 20 nA x 10^(j/2 + 1/4), j = 0..9, rounded
# as the specification's table gives them
MID_FINE = [35.6e-9, 112e-9, 356e-9, 1.12e-6, 3.56e-6, 11.2e-6, 35.6e-6,
            112e-6, 356e-6, 1.12e-3]


def nominal_range(i):
    """The range of a current by the nominal decades (as conv's code_ok)."""
    for k, lo in enumerate([200e-6, 20e-6, 2e-6, 200e-9]):
        if i >= lo:
            return k
    return 4


def nominal_step(i):
    """The range (0..9) of a current in fine mode by the nominal resistors
    R_k = 12.5 ohm x 10^k in parallel with the bench source's 1 Mohm (as
    benches/conv_fine.sp's step_ok)."""
    def rp(k):
        r = 12.5 * 10 ** k
        return r * 1e6 / (r + 1e6)
    k = next((k for k in range(5) if i * rp(k) >= 2.5e-3), 4)
    return k + 5 if i * rp(k) < 7.9e-3 else k


TRAN_NET = """
* ---- force ----
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias ibias ib_ota ib_it ib_clk vdd 0 bias
* clk high first: the operating point is phase 1 with Cs on iin (S1, S3
* closed), a state of the running circuit; clk falls at 2 us, and cycles
* start at 4, 8 and 12 us
Vclk clk 0 PULSE({vdd} 0 2u 2n 2n 1998n 4u)
Ven en 0 {vdd}
Vs0 s0 0 0
Vs1 s1 0 0
Vs2 s2 0 0
Vs3 s3 0 0
Vs4 s4 0 0
Vs5 s5 0 0
Vs6 s6 0 0
Vs7 s7 0 0
Vs8 s8 0 0
Vs9 s9 0 0
Vlo lo 0 0
Vrst vrst 0 0.2
Vthr vthr 0 0.26
Vovr vovr 0 1.15
Vthf vthf 0 0.39
* the specification's bench source: ideal current || 1 Mohm || 5 pF
Isns 0 iin dc 0
Rsns iin 0 1Meg
Csns iin 0 5p
Vpin pin 0 0
Cout vout 0 1p
* ---- DUT: the chip's analog blocks, the range held, test source off ----
* (the test source as benches/itest_idle.spice: its selects are tied low
* here, and the view keeps what the rest of the chip sees of it)
Xclkg clk ib_clk p1 p1e p2 strb lclk vdd 0 clkgen
* s0..s4 select R0..R4, s5..s9 R0h..R4h
Xbank iin s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 en vdd 0 bank
Xitest iin pin ib_it lo lo lo lo lo lo lo lo en vdd 0 itest_idle
Xamp iin vout vrst p1 p1e p2 ib_ota vdd 0 scamp
Xcmpa vout vthr strb cmpq vdd 0 cmp
Xcmpb vout vovr strb ovrq vdd 0 cmpn
Xcmpf vout vthf strb cmpfq vdd 0 cmp
* ---- options ----
* Gear: under the trapezoidal rule with 100 ns steps, iin rings at the
* charge-sharing edge on R4 and VOUT at 63 nA wandered 0.337 to 0.366 V from
* cycle to cycle (tt); Gear holds it to 0.2 mV from cycle 2 on, in the same
* time (doc/design-notes.md, "The model's transistor runs")
.options klu method=gear
.save v(vout) v(iin) v(p1e)
"""


def held_times(k):
    """The held run's two VOUT times and its last p1e fall on range k."""
    if k == 9:
        return 12e-6, 16e-6, 14e-6
    if k == 4:
        return 8e-6, 12e-6, 10e-6
    return 4e-6, 8e-6, 6e-6


def tran_deck(vdd, cases):
    """One ngspice session: each case (current, range) in turn. From the
    operating point in phase 1, the whole cycles end at 4, 8, 12 and 16 us.
    On R0 to R3 the input node settles in well under 0.1 us (12.5 kohm at
    most on ~8 pF), and on R0h to R3h within ~0.5 us (40 kohm), so the
    sample of the first half cycle (VOUT at 4 us) is already a periodic one:
    8.1 us, VOUT at 4 and 8 us, the sample at p1e falling near 6 us. On R4
    (about 1 us) the node is still approaching: 12.1 us, VOUT at 8 and 12
    us, the sample near 10 us. On R4h (~2.8 us): 16.1 us, VOUT at 12 and 16
    us, the sample near 14 us."""
    v = repr(vdd)
    ctl = [".control", "set num_threads=1"]
    for n, (i, k) in enumerate(cases):
        t1, t2, tf = held_times(k)
        ctl += ["alter Vs%d dc = %s" % (j, v if j == k else "0") for j in range(10)]
        ctl += ["alter Isns dc = %.6g" % i,
                "tran 100n %g" % (t2 + 0.1e-6),
                "let n = length(time)",
                "let vo = v(vout)",
                "let i2 = mean(time lt %g) * n - 1" % (t1 - 1e-9),
                "let i3 = mean(time lt %g) * n - 1" % (t2 - 1e-9),
                "let vo2 = vo[i2]",
                "let vo3 = vo[i3]",
                # p1e falling in the last whole cycle (clk falls at tf)
                "let hi = v(p1e) gt %s" % repr(vdd / 2),
                "let c = (time gt %g) * (hi lt 0.5)" % tf,
                "let tf = vecmin(time*c + (1-c))",
                "let isf = mean(time lt tf) * n - 1",
                "let vi = v(iin)",
                "let vsa = vi[isf]",
                'echo "ch:case %d $&vo2 $&vo3 $&vsa $&tf"' % n,
                "destroy all"]
    ctl += ['echo "ch:end"', ".endc"]
    return (".include %s\n" % os.path.join(ROOT, "benches", "itest_idle.spice")
            + TRAN_NET.replace("{vdd}", v) + "\n".join(ctl) + "\n")


def main():
    c = ch.corner()
    d = c["dir"]
    p = ch.characterise(c)
    params = os.path.join(d, "params.txt")
    ch.write_params(p, params)
    vvp = ch.build_model(d)
    vrst = p["vrst"]

    # the model: automatic conversions at the mid currents, forced ends
    ends = []
    for k in range(5):
        lo = 20e-9 * 10 ** (4 - k)
        ends += [(lo, k), (10 * lo, k)]
    jobs = (["conv %.6g" % i for i in MID] + ["force %d %.6g" % (k, i) for i, k in ends]
            + ["convf %.6g" % i for i in MID_FINE])
    res = ch.run_model(d, vvp, params, jobs, "model_runs")
    cases = []
    mod = []
    for r, i in zip(res[:5], MID):
        cases.append((i, int(r[2])))
        mod.append((float(r[3]), float(r[4])))
    for r, (i, k) in zip(res[5:15], ends):
        if int(r[2]) != k:
            raise ch.SimError("forced R%d read back range %s" % (k, r[2]))
        cases.append((i, k))
        mod.append((float(r[3]), float(r[4])))
    for r, i in zip(res[15:], MID_FINE):
        if r[0] != "convf":
            raise ch.SimError("model results out of order: %s" % " ".join(r))
        cases.append((i, int(r[2])))
        mod.append((float(r[3]), float(r[4])))
    for i, k in cases:
        if k < 0:
            raise ch.SimError("the model gave no one-hot range at %g A" % i)

    # the transistors, each case on the model's final range
    lines = ch.run_deck(c, "tran_cases", tran_deck(c["vdd"], cases))
    tr = {int(r[0]): r[1:] for r in ch.fields(lines, "case")}
    if sorted(tr) != list(range(len(cases))):
        raise ch.SimError("transistor cases missing: %s" % sorted(tr))
    dev = []
    steady = 0.0
    for n, ((i, k), (vm, vsm)) in enumerate(zip(cases, mod)):
        vo2, vo3, vst, tf = tr[n]
        tfe = held_times(k)[2]
        if not (tfe < tf < tfe + 0.1e-6):
            raise ch.SimError("case %d: p1e did not fall in the last whole cycle" % n)
        steady = max(steady, 100 * abs(vo3 - vo2) / abs(vo3 - vrst))
        # against both whole cycles: the reference's own drift counts
        # against the model
        dev.append(100 * max(abs(vm - vo3), abs(vm - vo2)) / abs(vo3 - vrst))
        with open(os.path.join(d, "cases.csv"), "a") as f:
            f.write("%g,%d,%.6g,%.6g,%.6g,%.6g,%.4g\n" % (i, k, vm, vo3, vsm, vst, dev[-1]))
    range_ok = int(all(k == nominal_range(i) for (i, k) in cases[:5]))
    fine_ok = int(all(k == nominal_step(i) for (i, k) in cases[15:]))
    print("dev_pct = %.4g" % max(dev[:5]))
    print("dev_ends_pct = %.4g" % max(dev[5:15]))
    print("range_ok = %d" % range_ok)
    print("dev_fine_pct = %.4g" % max(dev[15:]))
    print("fine_range_ok = %d" % fine_ok)
    for n, i in enumerate(MID):
        print("vs_model_mv_%s = %.5g" % (TAG[i], 1000 * mod[n][1]))
        print("vs_tran_mv_%s = %.5g" % (TAG[i], 1000 * tr[n][2]))
    print("steady_pct = %.4g" % steady)


if __name__ == "__main__":
    try:
        main()
    except ch.SimError as e:
        print("model: %s" % e)
        sys.exit(1)
