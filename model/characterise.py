"""Parameters of the real-number model at one corner, from short transistor
runs of the blocks, and the model's runs in Icarus (sukdecade).

The model and trim command benches (benches/model.py, benches/trim.py) call
characterise() in their own run folder: each simulates the blocks itself
through signoff's $SIGNOFF_HEADER (the corner's models, .temp, vdd) and
$SIGNOFF_NETLIST (the listed blocks, the drawn ones extracted), and writes no
cache. Every failed simulation raises SimError, and the bench exits non-zero.

Runs, each one ngspice deck with one thread:
  blocks_dc   bank + itest + scamp at DC: the bank's I(V) on each of its ten
              ranges, R0..R4 and R0h..R4h (the off devices' leakage and the
              off test source included), the test source's current into iin
              (tm = 01) and into the itest pin held at 0 V (tm = 10) for each
              of its six decades; then AC at iin: the input node's
              capacitance in phase 2 (Cs off iin) and in phase 1 (Cs on)
  phases      bias + clkgen + scamp (+ the three comparators as VOUT's load) on the
              real clock, iin an ideal source stepped in each phase 2: clkgen's
              edges after clk, and VOUT at the end of phase 2 against the
              sampled V_IN (pedestal, gain, curvature, top rail)
  noise       (the trim and refresh benches: noise()) one conversion's
              input-referred noise on each range, the estimate of
              benches/noise.sp (the trim bench's on all ten)

Ranges are numbered 0..9 here and in the model's files: 0..4 the decades
R0..R4, 5 + k the half-decade resistor R_kh = sqrt(10) R_k (fine mode).
Test decades 0..5: I_k = 1 mA / 10^k; R_k is trimmed with I_k, R_kh with
I_(k+1) (PC-3).
"""

import os
import re
import subprocess

# bank I(V) grid: fine over the in-range inputs, coarse up to the rail
# (2.5 mV steps: linear interpolation errs < 0.1% of the current at 2.5 mV)
V_FINE = [i * 2.5e-3 for i in range(0, 25)]               # 0 .. 60 mV
V_COARSE = [0.1 + i * 0.2 for i in range(0, 9)]           # 0.1 .. 1.7 V
# scamp transfer: V_IN levels, one a cycle (the first cycle warms up)
SCAMP_LEVELS = [0.0, 0.0, 2.5e-3, 10e-3, 25e-3, 45e-3, 0.2]
TCLK = 4e-6
NR = 10        # ranges: R0..R4, then R0h..R4h
ND = 6         # test decades: 1 mA .. 10 nA
VTHF = 0.39    # fine mode's half-step threshold (VRST + 190 mV)
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class SimError(Exception):
    pass


def corner():
    """The corner signoff gives, from its environment."""
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
            "SIGNOFF_CORNER", "SIGNOFF_TEMP"]
    miss = [n for n in need if not os.environ.get(n)]
    if miss:
        raise SimError("not run by signoff: %s unset" % ", ".join(miss))
    return {
        "name": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": os.environ["SIGNOFF_DIR"],
    }


def at_point(c, temp, vdd, sub):
    """The corner c's process at another temperature and supply: a copy of
    signoff's header with its .temp and vdd lines replaced, and a run folder
    of its own, DIR/sub (the refresh bench's trim point: the corner's process
    at 27 C and 1.8 V)."""
    d = os.path.join(c["dir"], sub)
    os.makedirs(d, exist_ok=True)
    try:
        with open(c["header"]) as f:
            text = f.read()
    except OSError as e:
        raise SimError("header: %s" % e)
    text, nt = re.subn(r"^\s*\.temp\s+\S+\s*$", ".temp %g" % temp, text, flags=re.M | re.I)
    text, nv = re.subn(r"^\s*\.param\s+vdd\s*=\s*\S+\s*$", ".param vdd=%g" % vdd, text,
                       flags=re.M | re.I)
    if nt != 1 or nv != 1:
        raise SimError("header: %d .temp and %d vdd lines, not one each" % (nt, nv))
    header = os.path.join(d, "header.spice")
    with open(header, "w") as f:
        f.write(text)
    return dict(c, name="%s_%gC_%gV" % (c["name"], temp, vdd), vdd=float(vdd),
                temp=float(temp), header=header, dir=d)


def run_deck(c, name, body, timeout=1800):
    """Write DIR/name.sp (header, netlist, body) and run it in ngspice.
    Returns the lines it echoed that start with 'ch:'."""
    d = c["dir"]
    init = os.path.join(d, "spice")
    os.makedirs(init, exist_ok=True)
    # some SKY130 bins stop on a fatal model check without hsa
    with open(os.path.join(init, ".spiceinit"), "w") as f:
        f.write("set ngbehavior=hsa\nset num_threads=1\n")
    deck = os.path.join(d, name + ".sp")
    with open(deck, "w") as f:
        f.write("* %s (written by model/characterise.py)\n" % name)
        f.write(".include %s\n.include %s\n" % (c["header"], c["netlist"]))
        f.write(body)
        f.write("\n.end\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=init)
    log = os.path.join(d, name + ".log")
    try:
        p = subprocess.run(["ngspice", "-b", deck], cwd=d, env=env,
                           capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimError("%s: ngspice timed out" % name)
    with open(log, "w") as f:
        f.write(p.stdout)
        f.write(p.stderr)
    out = [l[3:].strip() for l in p.stdout.splitlines() if l.startswith("ch:")]
    if p.returncode != 0 or re.search(r"^\s*(Error|error):", p.stdout + p.stderr, re.M):
        raise SimError("%s: ngspice failed (exit %d), see %s" % (name, p.returncode, log))
    if not out or out[-1] != "end":
        raise SimError("%s: the deck stopped before its last line, see %s" % (name, log))
    return out[:-1]


def read_wrdata(path):
    """(x, y) rows of an ngspice wrdata file with one vector."""
    rows = []
    try:
        with open(path) as f:
            head = f.readline()
            for l in f:
                w = l.split()
                rows.append((float(w[0]), float(w[1])))
    except (OSError, ValueError, IndexError) as e:
        raise SimError("%s: %s" % (path, e))
    if not rows:
        raise SimError("%s: empty" % path)
    return rows


def fields(lines, tag):
    """Rows 'tag a b c ...' as lists of floats."""
    rows = []
    for l in lines:
        w = l.split()
        if w and w[0] == tag:
            try:
                rows.append([float(x) for x in w[1:]])
            except ValueError:
                raise SimError("unparsed line: %r" % l)
    if not rows:
        raise SimError("no '%s' lines" % tag)
    return rows


BLOCKS_NET = """
* A 1e14 ohm shunt on every node: the off half-decade chain R4h (its two
* inner nodes between off devices) and the 10 nA decade's off legs left the
* Jacobian near-singular, and every point of every sweep fell to dynamic gmin
* stepping (tt: 265 s for one range's 25 points against 8 s with the shunt,
* scratch rerun of this deck). At 60 mV the shunt passes 0.6 fA, and it moved
* R4h's current at 25 mV by 5e-7 of itself, R1's not at all, and the 10 nA
* decade into iin by 2e-5 of itself (tt, the same scratch runs).
.options rshunt=1e14
* ---- force: supply, bias reference, logic levels as DC sources ----
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias ibias ib_ota ib_it ib_clk vdd 0 bias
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
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vd5 d5 0 0
Vtoin toin 0 0
Vtopin topin 0 0
* scamp in phase 2 (S1 off iin) unless altered
Vp1 p1 0 0
Vp1e p1e 0 0
Vp2 p2 0 {vdd}
Vrst vrst 0 0.2
* iin forced by Vf; Vbk and Vti measure the bank's and the test source's currents
Vf iin 0 dc 0 ac 1
Vbk iin ibk 0
Vti iin iti 0
* the tester's 0 V ammeter on the itest pin
Vpin pin 0 0
Cout vout 0 1p
* ---- DUT ----
* s0..s4 select R0..R4, s5..s9 R0h..R4h
Xbank ibk s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 en vdd 0 bank
* the test source's own en: low while the bank is swept (below)
Veni eni 0 0
Xitest iti pin ib_it d0 d1 d2 d3 d4 d5 toin topin eni vdd 0 itest
{amp}
"""


def blocks_deck(vdd):
    """DC runs of the input node's blocks, one range at a time, then AC at
    iin."""
    v = repr(vdd)

    def only(prefix, k, n=NR):
        return "".join("alter %s%d dc = %s\n" % (prefix, j, v if j == k else "0")
                       for j in range(n))

    # an operating point first: without it the first sweep's first point
    # (R0 at 0 V) read -4 uA at ss_cold, an unsettled solution
    ctl = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op"]
    for k in range(NR):
        # the bank's I(V) on range k, test source off
        ctl += [only("Vs", k).rstrip(),
                "dc Vf 0 0.06 0.0025", "wrdata bankdc_a%d.txt i(Vbk)" % k,
                "dc Vf 0.1 1.7 0.2", "wrdata bankdc_b%d.txt i(Vbk)" % k]
    # the test source enabled from here on (the decades, then the node's
    # capacitance with the source idle, as in a conversion). While the bank
    # was swept it was disabled: i(Vbk) is the bank's current alone either
    # way, and with the source enabled but idle every point of the sweeps
    # needed gmin stepping at ff, 27 C (its off chains float there), which
    # took 7 to 19 minutes a deck (doc/design-notes.md, "The refresh")
    ctl += ["alter Veni dc = %s" % v]
    for k in range(ND):
        # decade k on the range it trims (R_k; decade 5, 10 nA, on R4h):
        # tm = 01 into iin at 0 and 25 mV, tm = 10 into the pin at 0 V
        ctl += [only("Vs", k if k < 5 else 9).rstrip(), only("Vd", k, ND).rstrip(),
                "alter Vtoin dc = %s" % v, "alter Vtopin dc = 0",
                "dc Vf 0 0.025 0.025",
                "let it = -i(Vti)", "let a = it[0]", "let b = it[1]",
                'echo "ch:itin %d $&a $&b"' % k,
                "alter Vtoin dc = 0", "alter Vtopin dc = %s" % v,
                "dc Vf 0 0.025 0.025",
                "let ip = i(Vpin)", "let a = ip[0]", "let b = ip[1]",
                'echo "ch:itpin %d $&a $&b"' % k]
    # input-node capacitance on R4 at 10 mV: phase 2 (Cs off iin), then
    # phase 1 (S1 on, x held by the OTA through S3)
    ctl += ["alter Vtopin dc = 0", only("Vd", -1, ND).rstrip(), only("Vs", 4).rstrip(),
            "alter Vf dc = 0.01",
            "ac lin 1 1Meg 1Meg", "let c2 = -imag(i(Vf)) / (2*pi*1e6)",
            'echo "ch:cnode2 $&c2"',
            "alter Vp2 dc = 0", "alter Vp1 dc = %s" % v, "alter Vp1e dc = %s" % v,
            "ac lin 1 1Meg 1Meg", "let c1 = -imag(i(Vf)) / (2*pi*1e6)",
            'echo "ch:cnode1 $&c1"']
    ctl += ['echo "ch:end"', ".endc"]
    # the amplifier is in these DC runs too (S1 open): without it, the 100 nA
    # decade's current into iin read 257 nA at tt against 102 nA at the pin,
    # a false solution of its long series chains
    return (BLOCKS_NET.replace("{vdd}", v)
            .replace("{amp}", "Xamp iin vout vrst p1 p1e p2 ib_ota vdd 0 scamp")
            + "\n".join(ctl) + "\n")


def phases_deck(vdd):
    """bias + clkgen + scamp on the real clock; iin an ideal source stepped
    in each phase 2 (S1 open), one level a cycle."""
    pwl = ["0 %g" % SCAMP_LEVELS[0]]
    for n, lv in enumerate(SCAMP_LEVELS[1:], start=1):
        # change 1 us before the cycle starts, in phase 2 of the cycle before
        t = n * TCLK - 1e-6
        pwl.append("%g %g %g %g" % (t, SCAMP_LEVELS[n - 1], t + 1e-9, lv))
    tstop = len(SCAMP_LEVELS) * TCLK + 0.2e-6
    return """
* ---- force ----
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias ibias ib_ota ib_it ib_clk vdd 0 bias
Vclk clk 0 PULSE(0 {vdd} 0 2n 2n 1998n 4u)
Vrst vrst 0 0.2
Vthr vthr 0 0.26
Vovr vovr 0 1.15
Vthf vthf 0 %g
Vin iin 0 PWL(%s)
Cout vout 0 1p
* ---- DUT: the phases from clkgen, VOUT loaded as on the chip ----
Xclkg clk ib_clk p1 p1e p2 strb lclk vdd 0 clkgen
Xamp iin vout vrst p1 p1e p2 ib_ota vdd 0 scamp
Xcmpa vout vthr strb cmpq vdd 0 cmp
Xcmpb vout vovr strb ovrq vdd 0 cmpn
Xcmpf vout vthf strb cmpfq vdd 0 cmp
* Gear, as the model bench's transistor runs (the trapezoidal rule moved
* VOUT by 0.4 mV here)
.options klu method=gear
.save v(clk) v(p1) v(p1e) v(p2) v(strb) v(lclk) v(vout) v(iin)
.control
set num_threads=1
tran 10n %g
let vh = {vdd}/2
* edges of cycle 2 (clk rises at 4 us, falls at 6 us)
let t0 = 4e-6
let tf = 6e-6
foreach s p1 p1e p2 strb lclk
  let hi = v($s) gt vh
  let w = (time gt t0) * (time lt t0 + 4e-6)
  let n = length(time)
  let up = (hi[1,n-1] - hi[0,n-2]) gt 0.5
  let dn = (hi[0,n-2] - hi[1,n-1]) gt 0.5
  let tt = time[1,n-1]
  let ww = w[1,n-1]
  let tup = vecmin(tt*up*ww + (1-up*ww)) - t0
  let tdn = vecmin(tt*dn*ww + (1-dn*ww)) - t0
  echo "ch:edge $s $&tup $&tdn"
end
* VOUT just before each clk rising edge (end of the cycle's phase 2)
let n = length(time)
let vo = v(vout)
%s
echo "ch:end"
.endc
""" % (VTHF, " ".join(pwl), tstop, "\n".join(
        "let ic = mean(time lt %g) * n - 1\nlet vx = vo[ic]\necho \"ch:vout %d $&vx\""
        % (m * TCLK - 1e-9, m) for m in range(1, len(SCAMP_LEVELS) + 1)))


def characterise(c):
    """Run the two characterisation decks at corner c; return a dict."""
    vdd = c["vdd"]
    p = {"corner": c["name"], "vdd": vdd, "vrst": 0.2, "vthr": 0.26, "vovr": 1.15,
         "vthf": VTHF}
    lines = run_deck(c, "blocks_dc", blocks_deck(vdd))
    bank = {}
    for k in range(NR):
        # i(Vbk) is the current from iin into the bank
        pts = sorted(read_wrdata(os.path.join(c["dir"], "bankdc_a%d.txt" % k)) +
                     read_wrdata(os.path.join(c["dir"], "bankdc_b%d.txt" % k)))
        if len(pts) != len(V_FINE) + len(V_COARSE):
            raise SimError("bank range %d: %d points" % (k, len(pts)))
        bank[k] = pts
    p["bank"] = bank
    p["it_in"] = {int(r[0]): (r[1], r[2]) for r in fields(lines, "itin")}
    p["it_pin"] = {int(r[0]): (r[1], r[2]) for r in fields(lines, "itpin")}
    # one source, steered: into iin and into the pin it must agree within
    # 1% (the architecture's transfer budget is 0.1%), and the pin's current
    # must not move with iin; else the DC solution is not to be trusted
    for k in range(ND):
        a, b = p["it_in"].get(k, (0, 0)), p["it_pin"].get(k, (0, 0))
        if not (b[0] > 0 and abs(a[0] / b[0] - 1) < 0.01 and abs(b[1] / b[0] - 1) < 0.01):
            raise SimError("test source decade %d: %g A into iin, %g and %g A into "
                           "the pin: inconsistent DC solution" % (k, a[0], b[0], b[1]))
    (c2,), = fields(lines, "cnode2")
    (c1,), = fields(lines, "cnode1")
    p["c_node"] = c2
    p["c_share"] = c1 - c2
    if not (0 < c2 < 50e-12 and 0 < c1 - c2 < 5e-12):
        raise SimError("input-node capacitance out of reason: %g, %g" % (c2, c1))
    lines = run_deck(c, "phases", phases_deck(vdd).replace("{vdd}", repr(vdd)))
    edges = {}
    for l in lines:
        w = l.split()
        if w[0] == "edge":
            edges[w[1]] = (float(w[2]), float(w[3]))
    if sorted(edges) != ["lclk", "p1", "p1e", "p2", "strb"]:
        raise SimError("clkgen edges missing: %s" % sorted(edges))
    for s, (u, d) in edges.items():
        if not (0 <= u < TCLK and 0 <= d < TCLK):
            raise SimError("clkgen edge %s not found in cycle 2" % s)
    p["edges"] = edges
    vo = {int(r[0]): r[1] for r in fields(lines, "vout")}
    # cycle m samples level m - 1 (set in the phase 2 before it) and hands
    # VOUT at its end; cycle 1 warms up, the last level drives VOUT to its rail
    n = len(SCAMP_LEVELS)
    pts = [(SCAMP_LEVELS[m - 1], vo[m] - 0.2) for m in range(2, n)]
    p["scamp_pts"] = pts
    p["vout_max"] = vo[n]
    p["ped"], p["gain"], p["gain_curv"] = quad_fit(pts)
    return p


def quad_fit(pts):
    """Least-squares y = a + b x + c x^2 (normal equations, Cramer's rule)."""
    m = [[sum(x ** (i + j) for x, _ in pts) for j in range(3)] for i in range(3)]
    r = [sum(y * x ** i for x, y in pts) for i in range(3)]

    def det(q):
        return (q[0][0] * (q[1][1] * q[2][2] - q[1][2] * q[2][1])
                - q[0][1] * (q[1][0] * q[2][2] - q[1][2] * q[2][0])
                + q[0][2] * (q[1][0] * q[2][1] - q[1][1] * q[2][0]))

    d = det(m)
    if d == 0:
        raise SimError("amplifier transfer: singular fit")
    out = []
    for k in range(3):
        q = [row[:] for row in m]
        for i in range(3):
            q[i][k] = r[i]
        out.append(det(q) / d)
    return out[0], out[1], out[2]


def write_params(p, path):
    """The model's parameter file: one 'name value' a line, then the bank's
    tables. model/sukdecade_rnm.sv reads it in this order."""
    e = p["edges"]
    with open(path, "w") as f:
        f.write("corner_%s 0\n" % p["corner"])
        for name, val in [
            ("vdd", p["vdd"]), ("vrst", p["vrst"]), ("vthr", p["vthr"]),
            ("vovr", p["vovr"]), ("vthf", p["vthf"]), ("vout_max", p["vout_max"]),
            ("c_node", p["c_node"]), ("c_share", p["c_share"]),
            ("ped", p["ped"]), ("gain", p["gain"]), ("gain_curv", p["gain_curv"]),
            ("t_strb_rise", e["strb"][0]), ("t_strb_fall", e["strb"][1]),
            ("t_lclk_rise", e["lclk"][0]), ("t_lclk_fall", e["lclk"][1]),
            ("t_p1e_rise", e["p1e"][0]), ("t_p1e_fall", e["p1e"][1]),
            ("t_p2_fall", e["p2"][1]), ("t_p2_rise", e["p2"][0]),
            ("t_p1_rise", e["p1"][0]), ("t_p1_fall", e["p1"][1])]:
            f.write("%s %.9g\n" % (name, val))
        for k in range(ND):
            f.write("it_in%d %.9g %.9g\n" % (k, p["it_in"][k][0], p["it_in"][k][1]))
            f.write("it_pin%d %.9g\n" % (k, p["it_pin"][k][0]))
        n = len(p["bank"][0])
        f.write("bank_points %d\n" % n)
        for j in range(n):
            f.write("%.9g" % p["bank"][0][j][0])
            for k in range(NR):
                f.write(" %.9g" % p["bank"][k][j][1])
            f.write("\n")


# ---- one conversion's input-referred noise on each range ----
#
# The estimate of benches/noise.sp (read its header), on each range k instead
# of R4 alone (the decades, or all ten ranges: R_kh with the sense current at
# the bottom of its step, the same 20 nA x 10^(4-k), 7.9 mV on R_kh). The amplifier samples, so three .noise runs on static copies
# of the circuit, each integrated from 1 Hz to 10 GHz (all of it aliases
# into the sample), are added as uncorrelated powers:
#   run 1 (each k)  phase 1 (S1, S3 closed), the bank on range k, the bench
#                   source I_k || 1 Mohm || 5 pF on iin with I_k at the bottom
#                   of decade k (20 nA x 10^(4-k)): the charge left on x when
#                   p1e opens, referred to V_IN,
#                     q1 = v(a) - v(x) + (Cf/Cs)(v(vout) - v(x)) - (Cp/Cs) v(x):
#                   the sampled kT/C of Cs with the node (bank, source, S1)
#                   and the OTA and S3 noise stored at p1e
#   run 2           phase 2: the OTA with Cs (plate a on vss) and Cf, DC
#                   held by a noiseless 1 Tohm across Cf: its noise at vout
#                   over the gain 24, what it adds while the result is read
#   Cp/Cs           from run 2's closed-loop gain from vrst at 10 kHz,
#                   1 + (Cs + Cp)/Cf
# sigma_k = sqrt(q1_k^2 + (vout_2 / 24)^2). The OTA's 1/f noise, stored in
# phase 1 and cancelled in phase 2, is counted in both runs, so sigma errs
# high, as the noise bench's does. Runs 1 hold scamp as $SIGNOFF_NETLIST
# gives it (extracted once drawn, a flat cell); run 2 needs scamp_ota alone,
# which a flat extraction does not define: it is taken from
# spice/scamp.spice (that subcircuit only, never a second scamp). No KLU:
# KLU breaks .noise.

NOISE_NET = """
.options reltol=1e-4
.param cpr = 0
Vdd vdd 0 {vdd}
Vrst vrst 0 dc 0.2 ac 1
Von on 0 {vdd}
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
Iib1 ib1 0 10u
Iib2 ib2 0 10u
* run 1: phase 1 on the bank's range k, the bench source on iin
Isig 0 iin {isig}
Rsrc iin 0 1meg
Csrc iin 0 5p
Xbank iin s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 on vdd 0 bank
Xs1 iin out1 vrst on on 0 ib1 vdd 0 scamp
Cl1 out1 0 1.03p
Bq1 q1 0 V = v(xs1.a) - v(xs1.x) + (v(out1) - v(xs1.x)) / 24 - cpr * v(xs1.x)
* run 2: phase 2, the OTA with Cs (plate a on vss) and Cf, vout's load
Xota2 x2 vrst out2 ib2 vdd 0 scamp_ota
XCs2 x2 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=24
XCf2 x2 out2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Rdc2 out2 x2 1T noisy=0
Cl2 out2 0 1.03p
"""


def scamp_ota_text(netlist):
    """scamp_ota from spice/scamp.spice when the netlist lacks it (a flat
    extraction of scamp), else nothing (the schematic's netlist has it)."""
    try:
        with open(netlist) as f:
            net = f.read()
        with open(os.path.join(ROOT, "spice", "scamp.spice")) as f:
            sch = f.read()
    except OSError as e:
        raise SimError("noise: %s" % e)
    if re.search(r"^\s*\.subckt\s+scamp_ota\s", net, re.M | re.I):
        return ""
    m = re.search(r"^\s*\.subckt\s+scamp_ota\s.*?^\s*\.ends\b[^\n]*\n", sch,
                  re.M | re.S | re.I)
    if not m:
        raise SimError("noise: no scamp_ota in spice/scamp.spice")
    body = m.group(0)
    if re.search(r"^\s*\.subckt\s+scamp\s", body, re.M | re.I):
        raise SimError("noise: scamp_ota's text holds scamp")
    return "* scamp_ota, from spice/scamp.spice (the flat extraction has none)\n" + body


def noise_deck(vdd, ota, nr):
    v = repr(vdd)
    ctl = [".control", "set num_threads=1", "op",
           # Cp/Cs from the phase-2 gain from vrst
           "ac lin 1 10k 10k", "let g2 = abs(v(out2))", "let cprv = (g2 - 1) / 24 - 1",
           "set cprs = $&cprv", "alterparam cpr = $cprs", "reset",
           'echo "ch:cpr $cprs"',
           "noise v(out2) Vrst dec 20 1 10G", "setplot noise2",
           "let n2 = onoise_total", 'echo "ch:amp $&n2"']
    plot = 2
    for k in range(nr):
        plot += 2
        ctl += ["alter Vs%d dc = %s" % (j, v if j == k else "0") for j in range(NR)]
        ctl += ["alter Isig dc = %g" % (20e-9 * 10 ** (4 - k % 5)),
                "noise v(q1) Vrst dec 20 1 10G", "setplot noise%d" % plot,
                "let n1 = onoise_total", 'echo "ch:run1 %d $&n1"' % k]
    ctl += ['echo "ch:end"', ".endc"]
    return (NOISE_NET.replace("{vdd}", v).replace("{isig}", "1n") + ota
            + "\n".join(ctl) + "\n")


def noise(c, nr=5):
    """One conversion's input-referred rms noise (V) on each range k < nr at
    the corner (nr = 5: the decades; NR: the ten ranges): {k: sigma_k}, and
    the parts {k: (q1_k, amp)}."""
    lines = run_deck(c, "noise", noise_deck(c["vdd"], scamp_ota_text(c["netlist"]), nr))
    (cpr,), = fields(lines, "cpr")
    (amp,), = fields(lines, "amp")
    run1 = {int(r[0]): r[1] for r in fields(lines, "run1")}
    if sorted(run1) != list(range(nr)):
        raise SimError("noise: run 1 read on ranges %s, not 0..%d" % (sorted(run1), nr - 1))
    # Cp is the OTA's input and x's strays: a few % of Cs
    if not (0 <= cpr < 0.5):
        raise SimError("noise: Cp/Cs = %g out of reason" % cpr)
    a = amp / 24
    sig, parts = {}, {}
    for k in range(nr):
        if not (1e-6 < run1[k] < 1e-3 and 1e-7 < a < 1e-3):
            raise SimError("noise: range %d: %g V stored, %g V amplified, out of reason"
                           % (k, run1[k], a))
        sig[k] = (run1[k] ** 2 + a ** 2) ** 0.5
        parts[k] = (run1[k], a)
    return sig, parts


# ---- the model itself, in Icarus ----

def build_model(d):
    vvp = os.path.join(d, "rnm.vvp")
    src = [os.path.join(ROOT, f) for f in
           ("model/sukdecade_rnm.sv", "model/sukdecade_rnm_tb.sv", "rtl/ctrl.sv")]
    p = subprocess.run(["iverilog", "-g2012", "-o", vvp] + src,
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise SimError("iverilog: " + p.stderr.strip())
    return vvp


def run_model(d, vvp, params, jobs, name, plusargs=(), timeout=1800):
    """Run the model on a job list; return its result lines, split.
    plusargs: more of the model's options (+noise_uv=..., +seed=N)."""
    jf = os.path.join(d, name + ".jobs")
    with open(jf, "w") as f:
        f.write("\n".join(jobs) + "\n")
    try:
        p = subprocess.run(["vvp", "-n", vvp, "+params=" + params, "+jobs=" + jf] + list(plusargs),
                           capture_output=True, text=True, cwd=d, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimError("%s: the model run timed out" % name)
    with open(os.path.join(d, name + ".log"), "w") as f:
        f.write(p.stdout + p.stderr)
    lines = p.stdout.splitlines()
    if p.returncode != 0 or "rnm_tb: end" not in lines:
        raise SimError("%s: the model run failed, see %s.log" % (name, name))
    res = [l.split() for l in lines
           if l.split() and l.split()[0] in ("conv", "convf", "force", "forcet", "trim", "avg",
                                             "convn", "convfn", "trimn")]
    if len(res) != len(jobs):
        raise SimError("%s: %d results for %d jobs" % (name, len(res), len(jobs)))
    return res
