#!/usr/bin/env python3
"""Write the datasheet, doc/datasheet.md, and its curves from one sign-off run.

    python3 scripts/datasheet.py RUNS COMMIT
    make datasheet        RUNS = build/signoff, COMMIT = HEAD: after `make test`
                          on a committed tree

RUNS is the folder of `make test`'s three sign-off runs (signoff/sukdecade.toml,
signoff/bank.toml, signoff/scamp.toml); COMMIT is the commit they ran on. Every
figure of the datasheet is read from the run, and the datasheet and each curve
name the run (bench, corner, commit). It reads:
  RUNS/sukdecade/report.json, RUNS/bank/report.json, RUNS/scamp/report.json
      each run's verdict (or the last SIGNOFF line of RUNS/NAME.log, which
      `make signoff` writes); the lvs check's area of bank and scamp; the
      hashes of each run's inputs, which must be COMMIT's files
  RUNS/NAME/spec/values.csv and RUNS/NAME/spec/table.md (NAME = sukdecade,
      bank, scamp): each row's values at every corner, point and sample, and
      its status and worst point as signoff judged them
  RUNS/sukdecade/spec/trim/CORNER/trim.csv, trim_table.csv, trim_noise.csv
      and command.log: the model's automatic search at 51 currents, read with
      the trim, for each seeded part (each conversion's noise in); part 0's
      trim; one conversion's noise on each range and the frames averaged
      (N_T, N_R); the error's worst and rms over the parts
  RUNS/sukdecade/spec/trim/CORNER/trim_fine.csv, trim_table_half.csv,
      trim_noise_half.csv and command.log: the same for fine mode (frc = 6):
      the search at 78 currents, the half-decade resistors' trim with the next
      decade's test current (N_TH frames), one conversion's noise on each R_kh
  RUNS/sukdecade/spec/conv_fine/CORNER_iin_X/run.log: fine mode on
      transistors at the fine_window row's currents (vout_v, range, half)
  RUNS/sukdecade/spec/refresh/CORNER/command.log and refresh.csv: one trim at
      27 C and 1.8 V read at the corner with the in-system refresh (the
      reading's worst error over the parts, the refresh points' v(iin) and
      VOUT, the currents at which a range was not refreshed)
  RUNS/sukdecade/spec/drift/CORNER/drift_t.csv and drift_v.csv: R_k and I_k
      against temperature and supply at the corner's process (the refresh
      interval, with the refresh's worst error)
  RUNS/sukdecade/spec/model/CORNER/cases.csv: the model against the transistors
  RUNS/sukdecade/spec/conv/CORNER_iin_X/run.log: vin_max_mv at the input_node
      row's currents
  RUNS/sukdecade/spec/scamp/tt/run.sp, run.log and RUNS/sukdecade/spice/
      (.spiceinit): the scamp bench at tt, rerun with a wrdata line for the
      step's waveform (in build/datasheet/scamp_tt/, never committed); the
      rerun must print the run's own gain
  RUNS/sukdecade/spec/flow/tt/command.log: the logic's power_uw_slow and
      power_uw_fast
  at COMMIT (git show): signoff/sukdecade.toml and the files it includes
      (rows, limits, corners, currents), signoff/bank.toml, signoff/scamp.toml,
      model/trim_ck.txt (the reading formula's c_k, which must be the c_k of
      each corner's trim_table.csv), doc/bank-layout.png, doc/scamp-layout.png
and writes doc/datasheet.md, doc/datasheet-vout.png, doc/datasheet-fine.png,
doc/datasheet-input-node.png, doc/datasheet-trim-error.png and
doc/datasheet-scamp-step.png.

When a file, a row's value at one of its corners or points, or a figure is
missing, it writes nothing: it names each missing item and exits 1. A figure
is never replaced by a blank or a zero.

    python3 scripts/datasheet.py RUNS COMMIT --stand-in DIR
writes the same files into DIR (never doc/) from a partial run folder, with
each missing item written as "MISSING" in place and a banner saying that the
datasheet is not from a sign-off run; it still lists what is missing and exits
1 when anything is.
"""
import csv
import hashlib
import io
import itertools
import json
import math
import os
import re
import subprocess
import sys
import tomllib

# the refresh procedure's pairs and frames a block (benches/refresh.py's N_F
# = REF_PAIRS x REF_BLOCK, checked against each run)
REF_PAIRS = 16
REF_BLOCK = 32
REF_OFFSET = 2048   # frames for the offset on R0 (benches/refresh.py's N_O)
# ibias's share of the reading's 2% (the architecture's 0.5% for the test
# current's drift after its constant, less that constant's residual, at most
# 0.12% at the corners and 0.38% at the crossings: itest bench)
IBIAS_PCT = 0.3
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Rows of the electrical characteristics, by section: every row of the
# specification (signoff/sukdecade.limits.toml) and the project's rows that a
# user of the part reads; (config, row). The texts are the rows' own "about".
SECTIONS = [
    ("Conversion (the whole circuit on transistors)", [
        ("sukdecade", "input_node"), ("sukdecade", "decisions"),
        ("sukdecade", "mid_code"), ("sukdecade", "mid_window"),
        ("sukdecade", "mismatch_code"), ("sukdecade", "mismatch_window"),
        ("sukdecade", "noise")]),
    ("Fine mode, frc = 6 (the whole circuit on transistors)", [
        ("sukdecade", "fine_step"), ("sukdecade", "fine_window"),
        ("sukdecade", "fine_input_node"), ("sukdecade", "fine_decisions"),
        ("sukdecade", "fine_settle"), ("sukdecade", "fine_noise"),
        ("sukdecade", "loadstep_fine_restart"), ("sukdecade", "loadstep_fine_no_wrong_result"),
        ("sukdecade", "loadstep_fine_recovers")]),
    ("Amplifier (scamp)", [
        ("sukdecade", "gain"), ("sukdecade", "settling"),
        ("sukdecade", "scamp_pedestal"), ("scamp", "scamp_pedestal_drawn"),
        ("sukdecade", "scamp_flatness")]),
    ("Trim and model (the real-number model)", [
        ("sukdecade", "trim"), ("sukdecade", "trim_1pct"), ("sukdecade", "trim_parts"),
        ("sukdecade", "model"), ("sukdecade", "refresh"), ("sukdecade", "refresh_1pct"),
        ("sukdecade", "refresh_iin"), ("sukdecade", "refresh_vout"),
        ("sukdecade", "model_fine"), ("sukdecade", "model_fine_range"),
        ("sukdecade", "trim_fine"), ("sukdecade", "trim_fine_points"),
        ("sukdecade", "trim_iin_max"), ("sukdecade", "trim_vout_max")]),
    ("Resistor bank and input node", [
        ("sukdecade", "bank_r0"), ("bank", "bank_r0_pins"), ("bank", "bank_wiring"),
        ("bank", "bank_iin_2ma"), ("sukdecade", "bank_ratio_min"),
        ("sukdecade", "bank_ratio_max"), ("sukdecade", "bank_curvature"),
        ("sukdecade", "bank_leakage"), ("sukdecade", "bank_overlap"),
        ("sukdecade", "bank_kick"), ("sukdecade", "bank_half_ratio_min"),
        ("sukdecade", "bank_half_ratio_max"), ("sukdecade", "bank_half_curvature"),
        ("sukdecade", "bank_half_overlap"), ("sukdecade", "bank_half_kick")]),
    ("Test current source (itest)", [
        ("sukdecade", "itest_accuracy"), ("sukdecade", "itest_compliance"),
        ("sukdecade", "itest_leakage"), ("sukdecade", "itest_drift_resid"),
        ("sukdecade", "itest_drift_resid_ends")]),
    ("Load step and the host's rule", [
        ("sukdecade", "loadstep_no_wrong_result"), ("sukdecade", "loadstep_recovers"),
        ("sukdecade", "loadstep_overrange_restart"), ("sukdecade", "loadstep_frc_trip_prompt"),
        ("sukdecade", "loadstep_frc_no_done"), ("sukdecade", "loadstep_frc_input_node"),
        ("sukdecade", "loadstep_frc_none_kept")]),
    ("Logic (rtl/ctrl.sv)", [
        ("sukdecade", "logic_failures"), ("sukdecade", "logic_checks"),
        ("sukdecade", "flow_setup_slack"), ("sukdecade", "flow_hold_slack")]),
]
# the frame's edges (clkgen), in the timing section
TIMING_ROWS = ["clk_lclk", "clk_p1e", "clk_p2_after_p1e", "clk_p1_after_p2",
               "clk_p1_after_p1e", "clk_p2_after_p1", "clk_lclk_fall",
               "clk_strobe_width", "clk_strobe_before_p1e"]
# the power section's rows besides the supply power
POWER_ROWS = ["power", "ota_current", "cmp_power", "cmpn_power", "clk_power"]

PNG = {
    "vout": "doc/datasheet-vout.png",
    "fine": "doc/datasheet-fine.png",
    "input_node": "doc/datasheet-input-node.png",
    "trim_error": "doc/datasheet-trim-error.png",
    "step": "doc/datasheet-scamp-step.png",
}
LAYOUT_PNG = {"bank": "doc/bank-layout.png", "scamp": "doc/scamp-layout.png"}
FIGSIZE, DPI = (6.0, 4.0), 100      # 600 x 400 pixels
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "M": 1e6, "G": 1e9}


class Missing:
    """What the run lacks. In a datasheet run any entry fails it; in a
    stand-in each is written as MISSING in place."""

    def __init__(self):
        self.items = []

    def add(self, what):
        if what not in self.items:
            self.items.append(what)
        return "MISSING"


miss = Missing()


def fmt(x):
    """A figure as the datasheet prints it: four significant digits, with no
    exponent from 1e3 to 1e6."""
    if x == int(x) and abs(x) < 1e4:
        return "%d" % x
    if 1e3 <= abs(x) < 1e6:
        return "%.0f" % float("%.4g" % x)
    return "%.4g" % x


def si(text):
    """'63n' -> 6.3e-8."""
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnumkMG]?)", str(text).strip())
    if not m:
        raise ValueError("not a number with an SI prefix: %r" % text)
    return float(m.group(1)) * SI.get(m.group(2), 1.0)


def amps(x):
    """6.3e-8 -> '63 nA'."""
    for f, p in ((1e-3, "m"), (1e-6, "u"), (1e-9, "n")):
        if abs(x) >= f:
            return "%.3g %sA" % (x / f, p)
    return "%.3g A" % x


def canon(where):
    """A point's 'where' with each numeric value as a float ('tt stepcyc=3
    tm=01' and signoff's 'tt stepcyc=3.0 tm=1.0' are one point); values
    with an SI prefix (iin=63n) and samples are left as they are."""
    out = []
    for w in where.split():
        k, eq, v = w.partition("=")
        if eq:
            try:
                v = repr(float(v))
            except ValueError:
                pass
        out.append(k + eq + v)
    return " ".join(out)


def folder_of(where):
    """signoff's run folder of a point, e.g. 'tt iin=63n' -> 'tt_iin_63n'."""
    return re.sub(r"[^\w.+-]", "_", where)


# ---- the configuration at COMMIT ----

def git(*args):
    p = subprocess.run(["git", *args], cwd=ROOT, capture_output=True)
    return p.returncode, p.stdout


def at_commit(commit, path, binary=False):
    rc, out = git("show", "%s:%s" % (commit, path))
    if rc != 0:
        miss.add("%s is not in commit %s" % (path, commit))
        return None
    return out if binary else out.decode()


def config(commit, path, seen=()):
    """A signoff configuration with its includes, as one dict of lists."""
    text = at_commit(commit, path)
    if text is None:
        return {"spec": [], "corner": [], "bench": [], "cell": []}
    try:
        d = tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        miss.add("%s at %s is not TOML: %s" % (path, commit, e))
        return {"spec": [], "corner": [], "bench": [], "cell": []}
    inc = d.get("include", [])
    out = {k: list(d.get(k, [])) for k in ("spec", "corner", "bench", "cell")}
    out["kind"] = d.get("kind")
    for p in [inc] if isinstance(inc, str) else inc:
        if p in seen:
            continue
        sub = config(commit, p, seen + (path,))
        for k in ("spec", "corner", "bench", "cell"):
            out[k] += sub[k]
        out["kind"] = out["kind"] or sub["kind"]
    return out


# ---- reading the run ----

def read_text(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError:
        miss.add("%s is missing" % os.path.relpath(path, ROOT))
        return None


def read_csv(path, header):
    """Rows of a CSV as lists of strings; with a header, it must be that one."""
    text = read_text(path)
    if text is None:
        return None
    rows = [r for r in csv.reader(io.StringIO(text)) if r]
    if header is not None:
        if not rows or rows[0] != header:
            miss.add("%s: its header is not %s" % (rel(path), ",".join(header)))
            return None
        rows = rows[1:]
    if not rows:
        miss.add("%s holds no rows" % rel(path))
        return None
    return rows


def rel(path):
    return os.path.relpath(path, ROOT)


def floats(rows, path, n):
    try:
        out = [[float(x) for x in r] for r in rows]
    except ValueError:
        miss.add("%s: a row that is not numbers" % rel(path))
        return None
    if any(len(r) != n or not all(map(math.isfinite, r)) for r in out):
        miss.add("%s: a row without %d finite numbers" % (rel(path), n))
        return None
    return out


def range_table(path, header, ranges=range(5)):
    """A CSV with one row a range, in order (0..4, or 5..9 for R0h..R4h),
    every cell a number; None (and the reason in miss) when it is not."""
    rows = read_csv(path, header)
    if rows is not None:
        rows = floats(rows, path, len(header))
    if rows is not None and [int(r[0]) for r in rows] != list(ranges):
        miss.add("%s does not hold ranges %d..%d" % (rel(path), ranges[0], ranges[-1]))
        return None
    return rows


def figures(text, path, names):
    """The 'name = number' lines of a bench's log, for the names asked."""
    got = {}
    for l in (text or "").splitlines():
        m = re.match(r"^(\w+) = (\S+)$", l.strip())
        if m and m.group(1) in names:
            try:
                got.setdefault(m.group(1), []).append(float(m.group(2)))
            except ValueError:
                pass
    out = {}
    for n in names:
        if text is not None and n not in got:
            miss.add("%s prints no '%s = number' line" % (rel(path), n))
        elif n in got:
            out[n] = got[n]
    return out


class Run:
    """One configuration's run: its values, table and verdict."""

    def __init__(self, runs, name, cfg):
        self.name = name
        self.dir = os.path.join(runs, name)
        self.cfg = cfg
        self.rows = {r["name"]: r for r in cfg["spec"]}
        self.benches = {b["name"]: b for b in cfg["bench"]}
        self.corners = [c["name"] for c in cfg["corner"]]
        self.values = {}
        vpath = os.path.join(self.dir, "spec", "values.csv")
        for r in read_csv(vpath, ["row", "where", "value", "unit", "netlist"]) or []:
            if len(r) != 5:
                miss.add("%s: a row of %d fields" % (rel(vpath), len(r)))
                continue
            try:
                v = float(r[2])
            except ValueError:
                miss.add("%s: row %s at %s has no number" % (rel(vpath), r[0], r[1]))
                continue
            self.values.setdefault(r[0], []).append((canon(r[1]), v, r[3], r[4]))
        self.table = {}
        tpath = os.path.join(self.dir, "spec", "table.md")
        for l in (read_text(tpath) or "").splitlines()[2:]:
            cols = [c.strip().replace("\\|", "|") for c in re.split(r"(?<!\\)\|", l)[1:-1]]
            if len(cols) == 8:
                self.table[cols[0]] = dict(zip(
                    ["about", "limit", "worst", "unit", "where", "least", "greatest", "status"], cols))
        self.report = None
        text = read_text(os.path.join(self.dir, "report.json"))
        if text is not None:
            try:
                self.report = json.loads(text)
            except json.JSONDecodeError:
                miss.add("%s/report.json is not JSON" % rel(self.dir))

    def corner_conditions(self, name):
        """'T, vdd' of a corner, from the configuration."""
        for c in self.cfg["corner"]:
            if c["name"] == name and "temp" in c and "vdd" in c:
                return "%s, %s" % (fmt(c["temp"]), fmt(c["vdd"]))
        return miss.add("the temperature and vdd of corner %s" % name)

    def check_inputs(self, commit):
        """Each input that report.json hashed and COMMIT holds must be
        COMMIT's file, or the run is not of that commit."""
        if not self.report:
            return
        inputs = self.report.get("inputs")
        if not isinstance(inputs, dict) or not inputs:
            miss.add("%s/report.json lists no inputs" % rel(self.dir))
            return
        for path, digest in sorted(inputs.items()):
            if os.path.isabs(path) or path.startswith("build/"):
                continue
            rc, data = git("show", "%s:%s" % (commit, path))
            if rc != 0:
                continue
            if hashlib.sha256(data).hexdigest() != digest:
                miss.add("run %s's input %s is not the file of commit %s: the run is not of "
                         "that commit" % (self.name, path, commit))

    def verdict(self):
        """The run's last SIGNOFF line (RUNS/NAME.log), else report.json's verdict."""
        log = self.dir + ".log"
        if os.path.isfile(log):
            lines = [l for l in open(log).read().splitlines() if l.startswith("SIGNOFF ")]
            if lines:
                return lines[-1]
        if self.report and self.report.get("verdict"):
            return "SIGNOFF %s %s (report.json)" % (self.report["verdict"], self.name)
        return miss.add("the verdict of run %s (%s.log or report.json)" % (self.name, rel(self.dir)))

    def area(self, cell):
        key = "%s.area_um2" % cell
        try:
            lvs = self.report["checks"]["lvs"]
            return float(lvs["figures"][key]["value"]), lvs["status"]
        except (TypeError, KeyError, ValueError):
            miss.add("%s/report.json holds no lvs figure %s" % (rel(self.dir), key))
            return None, None

    def expected(self, row):
        """The points ('where' strings) a row must have values at; None for a
        command bench that no corner bears on (any one point)."""
        bench = self.benches.get(row["figure"].split(".")[0], {})
        if bench.get("no_corners"):
            return None
        corners = row.get("corners") or self.corners
        at = {k.lower(): (v if isinstance(v, list) else [v]) for k, v in sorted(row.get("at", {}).items())}
        names = list(at)
        return [canon(" ".join([c] + ["%s=%s" % (n, v) for n, v in zip(names, combo)]))
                for c in corners for combo in itertools.product(*at.values())]

    def row(self, name):
        """(row, values, table entry) of a row, checking that it holds a value
        at every corner and point (and every sample) it is judged at."""
        row = self.rows.get(name)
        if row is None:
            miss.add("row %s is not in the %s configuration at this commit" % (name, self.name))
            return None, [], None
        vals = self.values.get(name, [])
        exp = self.expected(row)
        if exp is None:
            if not vals:
                miss.add("%s/spec/values.csv: row %s has no value" % (rel(self.dir), name))
        else:
            for w in exp:
                if row.get("samples"):
                    got = {v[0] for v in vals if v[0].startswith(w + " sample ")}
                    if len(got) < row["samples"]:
                        miss.add("%s/spec/values.csv: row %s has %d of %d samples at %s"
                                 % (rel(self.dir), name, len(got), row["samples"], w))
                elif not any(v[0] == w for v in vals):
                    miss.add("%s/spec/values.csv: row %s has no value at %s" % (rel(self.dir), name, w))
        entry = self.table.get(row.get("about", name))
        if entry is None:
            miss.add("%s/spec/table.md has no line for row %s" % (rel(self.dir), name))
        elif vals and (entry["least"] != "%.5g" % min(v[1] for v in vals) or
                       entry["greatest"] != "%.5g" % max(v[1] for v in vals)):
            miss.add("%s/spec: table.md and values.csv disagree on row %s" % (rel(self.dir), name))
        return row, vals, entry


def limit_text(row):
    lo, hi = row.get("min"), row.get("max")
    if lo is not None and hi is not None:
        return "%s to %s" % (fmt(lo), fmt(hi))
    if hi is not None:
        return "at most %s" % fmt(hi)
    return "at least %s" % fmt(lo)


def conditions(run, row):
    exp = run.expected(row)
    if exp is None:
        return "no corner bears on it (%s)" % run.benches[row["figure"].split(".")[0]]["no_corners"].split(";")[0]
    corners = row.get("corners") or run.corners
    parts = [", ".join(corners) if len(corners) < len(run.corners) else "%d corners" % len(corners)]
    for k, v in sorted(row.get("at", {}).items()):
        v = v if isinstance(v, list) else [v]
        parts.append("%s = %s" % (k, v[0]) if len(v) == 1 else "%d values of %s" % (len(v), k))
    if row.get("samples"):
        parts.append("%d mismatch samples" % row["samples"])
    return "; ".join(parts)


def char_line(run, name):
    """One line of an electrical-characteristics table."""
    row, vals, entry = run.row(name)
    if row is None:
        return "| %s | MISSING |  |  |  |  |  |  |  |" % name
    nums = [v[1] for v in vals]
    unit = row.get("unit", "")
    if vals:
        lo, hi = fmt(min(nums)), fmt(max(nums))
        corners = row.get("corners") or run.corners
        tt = [v[1] for v in vals if v[0].split()[0] == "tt"]
        if run.expected(row) is None and not tt:
            typ = "not run at tt"
        elif "tt" not in corners:
            typ = "not run at tt"
        elif not tt:
            typ = miss.add("%s: row %s at tt" % (run.name, name))
        elif fmt(min(tt)) == fmt(max(tt)):
            typ = fmt(tt[0])
        else:
            typ = "%s to %s" % (fmt(min(tt)), fmt(max(tt)))
    else:
        lo = hi = typ = "MISSING"      # named by run.row()
    where = entry["where"] if entry else "MISSING"
    # signoff's "on the schematic" means that the bench holds a block with no
    # layout (comparators, clkgen, itest, bias), not that the core was not
    # extracted; the view each row was judged on is in README's results
    status = entry["status"].replace(" on the schematic", "") if entry else "MISSING"
    about = row.get("about", name).replace("|", "\\|")
    stretch = ", stretch" if row.get("stretch") else ""
    return "| %s (`%s`, %s bench%s) | %s | %s | %s | %s | %s | %s | %s | %s |" % (
        about, name, row["figure"].split(".")[0], stretch, conditions(run, row), lo, typ, hi, unit, limit_text(row),
        where, status)


CHAR_HEAD = ("| Parameter (row) | Conditions | Min | Typ (tt) | Max | Unit | Limit | Worst at | Status |\n"
             "|---|---|---|---|---|---|---|---|---|")


# ---- curves ----

def plt_module():
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        return plt
    except ImportError:
        sys.exit("datasheet: matplotlib is missing (python3 -m pip install matplotlib)")


def save(plt, fig, path, source):
    fig.text(0.01, 0.01, source, fontsize=6.5, color="0.35", ha="left", va="bottom")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)


def style(ax):
    ax.grid(True, which="both", lw=0.4, color="0.85")
    ax.tick_params(labelsize=7.5)


CORNER_COLOURS = {"tt": "tab:blue", "ss_cold": "tab:cyan", "ss_hot": "tab:red", "ff_hot": "tab:orange"}


def colour(c):
    return CORNER_COLOURS.get(c, None)


def plot_vout(plt, trims, corners, commit, out):
    fig, ax = plt.subplots(figsize=FIGSIZE)
    ax2 = ax.twinx()
    for c in corners:
        if c not in trims:
            continue
        i = [r[0] for r in trims[c]]
        ax.semilogx(i, [r[2] for r in trims[c]], "-", lw=1.2, color=colour(c), label="VOUT, " + c)
        ax2.semilogx(i, [r[1] for r in trims[c]], ":", drawstyle="steps-mid", lw=1.0,
                     color=colour(c))
    ax.axhline(0.15, color="0.4", lw=0.6, ls="--")
    ax.axhline(1.35, color="0.4", lw=0.6, ls="--")
    ax.set_xlabel("sense current (A)", fontsize=8)
    ax.set_ylabel("VOUT at DONE falling (V); window 0.15 to 1.35 V", fontsize=8)
    ax2.set_ylabel("final range k (dotted): R_k = 12.5 ohm x 10^k", fontsize=8)
    ax2.set_ylim(-0.5, 4.5)
    ax2.set_yticks(range(5))
    ax2.tick_params(labelsize=7.5)
    style(ax)
    ax.legend(fontsize=7, loc="upper right")
    ax.set_title("VOUT and range against current, automatic search (real-number model)", fontsize=9)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    save(plt, fig, out, "trim bench (model), spec/trim/CORNER/trim.csv, corners %s, commit %s"
         % (", ".join(c for c in corners if c in trims), commit))


def noise_table(w, tab, corners, suffix, name):
    """One conversion's noise on each of five ranges (R0..R4, or R0h..R4h
    with suffix "h"), a row a corner, from each corner's trim_noise*.csv."""
    w("| corner | %s |" % " | ".join("R%d%s" % (k, suffix) for k in range(5)))
    w("|---|---|---|---|---|---|")
    for c in corners:
        if c in tab:
            w("| %s | %s |" % (c, " | ".join("%s uV, %s %% of %s mV" % (fmt(r[1]), fmt(r[3]), fmt(r[2]))
                                           for r in tab[c])))
        else:
            w("| %s | MISSING: spec/trim/%s/%s | | | | |" % (c, c, name))


def step_of(k, half):
    """The ten ranges in order of resistance: R0, R0h, R1, R1h, .. R4h as 0..9."""
    return 2 * k + (1 if half else 0)


def plot_fine(plt, fine, conv_f, corners, commit, out, extracted):
    """Fine mode: VOUT and the final range (step) against current, the
    model's search for the trim bench's first part (lines) and the
    transistors' conversions at the fine_window row's currents (markers)."""
    fig, ax = plt.subplots(figsize=FIGSIZE)
    ax2 = ax.twinx()
    for c in corners:
        if c in fine:
            i = [r[0] for r in fine[c]]
            ax.semilogx(i, [r[2] for r in fine[c]], "-", lw=1.2, color=colour(c),
                        label="VOUT, %s (model)" % c)
            ax2.semilogx(i, [step_of(int(r[1]) % 5, int(r[1]) >= 5) for r in fine[c]], ":",
                         drawstyle="steps-mid", lw=1.0, color=colour(c))
        pts = sorted(conv_f.get(c, {}).items())
        if pts:
            ax.semilogx([p[0] for p in pts], [p[1][0] for p in pts], "o", ms=3.5, mfc="none",
                        color=colour(c), label="VOUT, %s (transistors)" % c)
    ax.axhline(0.30, color="0.4", lw=0.6, ls="--")
    ax.axhline(1.0, color="0.4", lw=0.6, ls="--")
    ax.set_xlabel("sense current (A)", fontsize=8)
    ax.set_ylabel("VOUT at DONE falling (V); fine_window 0.30 to 1.0 V", fontsize=8)
    ax2.set_ylabel("final range (dotted): R0, R0h, R1, .. R4h", fontsize=8)
    ax2.set_ylim(-0.5, 9.5)
    ax2.set_yticks(range(10))
    ax2.set_yticklabels(["R0", "R0h", "R1", "R1h", "R2", "R2h", "R3", "R3h", "R4", "R4h"])
    ax2.tick_params(labelsize=7)
    style(ax)
    ax.legend(fontsize=6.5, loc="upper right", ncol=2)
    ax.set_title("Fine mode (frc = 6): VOUT and range against current\n"
                 "(lines: real-number model; markers: transistors, %s extracted)" % extracted,
                 fontsize=9)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    save(plt, fig, out, "trim bench (model), trim_fine.csv; conv_fine bench, run.log; "
         "corners %s; commit %s" % (", ".join(c for c in corners if c in fine or c in conv_f),
                                    commit))


def plot_input_node(plt, vin, corners, limit, commit, out, extracted):
    fig, ax = plt.subplots(figsize=FIGSIZE)
    for c in corners:
        pts = sorted(vin.get(c, {}).items())
        if pts:
            ax.semilogx([p[0] for p in pts], [p[1] for p in pts], "o-", ms=3, lw=1.0,
                        color=colour(c), label=c)
    ax.axhline(limit, color="tab:red", lw=0.8, ls="--")
    ax.text(0.98, limit / (limit * 1.1) - 0.045, "limit %s mV" % fmt(limit), fontsize=7,
            color="tab:red", ha="right", transform=ax.transAxes)
    ax.set_ylim(0, limit * 1.1)
    ax.set_xlabel("sense current (A)", fontsize=8)
    ax.set_ylabel("highest input-node voltage over a conversion (mV)", fontsize=8)
    style(ax)
    ax.legend(fontsize=7, loc="upper left")
    ax.set_title("Input node against current (transistors, %s extracted)" % extracted, fontsize=9)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    save(plt, fig, out, "conv bench, spec/conv/CORNER_iin_X/run.log (vin_max_mv), corners %s, commit %s"
         % (", ".join(c for c in corners if vin.get(c)), commit))


def plot_trim_error(plt, stats, parts, corners, lim, lim_stretch, commit, out):
    """The worst |error| over the seeded parts at each current (solid), and
    its rms over the parts (dashed), at each corner."""
    fig, ax = plt.subplots(figsize=FIGSIZE)
    for c in corners:
        if c in stats:
            i = [r[0] for r in stats[c]]
            ax.semilogx(i, [r[1] for r in stats[c]], "o-", ms=2.5, lw=1.0,
                        color=colour(c), label="%s, worst of %d parts" % (c, parts[c]))
            ax.semilogx(i, [r[2] for r in stats[c]], "--", lw=0.8, color=colour(c))
    # the scale follows the errors; a limit off that scale is named instead
    top = 1.25 * max(r[1] for c in stats for r in stats[c])
    top = max(top, 0.05)
    off = []
    for y, ls, name in ((lim, "--", "limit"), (lim_stretch, ":", "stretch")):
        if y <= top:
            ax.axhline(y, color="tab:red", lw=0.8, ls=ls)
        else:
            off.append("%s %s %%" % (name, fmt(y)))
    ax.set_ylim(0, top)
    if off:
        ax.text(0.02, 0.97, "off this scale: " + ", ".join(off), transform=ax.transAxes,
                fontsize=7, color="tab:red", va="top")
    ax.set_xlabel("sense current (A)", fontsize=8)
    ax.set_ylabel("|reading error| after trim (%%), worst and rms (dashed)\n"
                  "over the parts; limit %s (stretch %s)" % (fmt(lim), fmt(lim_stretch)), fontsize=8)
    style(ax)
    ax.legend(fontsize=7, loc="upper right")
    ax.set_title("Trimmed reading error, each conversion's noise in, trimmed and read\n"
                 "at each corner (model, seeded parts)", fontsize=9)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    save(plt, fig, out, "trim bench (model), spec/trim/CORNER/trim.csv (err_pct), corners %s, commit %s"
         % (", ".join(c for c in corners if c in stats), commit))


def plot_step(plt, wave, vdd, commit, out, extracted):
    import numpy as np
    t, vo, p1e, p1, p2 = (np.array(wave[k]) for k in ("time", "v(vout)", "v(p1e)", "v(p1)", "v(p2)"))
    # the deck's cycle 2: clk rises at 7.9 us, V_IN 25 mV; its VOUT at 11.9 us;
    # the same input settled after a 20 us amplify phase at 45.9 us
    v0 = float(np.interp(7.9e-6, t, vo))
    vl = float(np.interp(45.9e-6, t, vo))
    fig, (a, b) = plt.subplots(1, 2, figsize=FIGSIZE, gridspec_kw={"width_ratios": [3, 2]})
    w = (t >= 7.8e-6) & (t <= 11.95e-6)
    for sig, name, col in ((p1e, "p1e: S3 on (reset, offset stored)", "0.80"),
                           (p1, "p1: S1 on (Cs tracks iin)", "#cfe3f5"),
                           (p2, "p2: amplify", "#d8f0d0")):
        hi = (sig > vdd / 2) & w
        a.fill_between(t[w] * 1e6, 0, 1.0, where=hi[w], color=col, alpha=0.7, lw=0,
                       transform=a.get_xaxis_transform(), label=name)
    a.plot(t[w] * 1e6, vo[w], "-", color="tab:blue", lw=1.2, label="VOUT")
    a.axhline(vl, color="0.3", lw=0.6, ls="--")
    a.axvline(11.9, color="0.3", lw=0.6, ls=":")
    a.text(11.85, 0.5 * (v0 + vl), "clk rises:\nVOUT read", fontsize=6.5, ha="right")
    a.set_xlabel("time (us)", fontsize=8)
    a.set_ylabel("VOUT (V)", fontsize=8)
    a.set_title("One cycle, V_IN 0 -> 25 mV", fontsize=8.5)
    a.legend(fontsize=6.5, loc="lower right")
    style(a)
    # the amplify phase: from p2 rising in the cycle (clkgen's edge, read from
    # the waveform) up to the next clk rising (11.9 us)
    t2 = float(t[(t > 9.5e-6) & (t < 11.9e-6) & (p2 > vdd / 2)][0])
    amp = (t >= t2) & (t <= 11.9e-6)
    err = np.abs(vo[amp] - vl)
    b.semilogy((t[amp] - t2) * 1e6, np.maximum(err, 1e-7) * 1e3, "-", color="tab:blue", lw=1.0)
    b.axhline(0.01 * abs(vl - v0) * 1e3, color="tab:red", lw=0.8, ls="--")
    b.text(0.05, 0.01 * abs(vl - v0) * 1e3 * 1.3, "1% of the step", fontsize=7, color="tab:red")
    b.set_xlabel("time in the amplify phase (us)", fontsize=8)
    b.set_ylabel("|VOUT - settled VOUT| (mV)", fontsize=8)
    b.set_title("Settling in the 2 us phase", fontsize=8.5)
    style(b)
    fig.suptitle("Amplifier step at tt (scamp %s)" % extracted, fontsize=9)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    save(plt, fig, out, "scamp bench at tt, rerun of spec/scamp/tt/run.sp with wrdata, commit %s" % commit)


# ---- the scamp rerun ----

def rerun_scamp(runs, commit):
    """Rerun the scamp bench's tt deck with a wrdata line after its tran; return
    the waveform (dict of lists) and vdd, or None."""
    d = os.path.join(runs, "sukdecade", "spec", "scamp", "tt")
    init = os.path.join(runs, "sukdecade", "spice")
    deck = read_text(os.path.join(d, "run.sp"))
    log = read_text(os.path.join(d, "run.log"))
    if not os.path.isfile(os.path.join(init, ".spiceinit")):
        miss.add("%s/.spiceinit is missing" % rel(init))
        return None, None, None
    if deck is None or log is None:
        return None, None, None
    want = figures(log, os.path.join(d, "run.log"), ["gain", "settle_pct"])
    m = re.search(r"^\.param vdd=(\S+)", deck, re.M)
    trans = re.findall(r"^\s*tran\s.*$", deck, re.M)
    if not m or len(trans) != 1:
        miss.add("%s/run.sp: no '.param vdd=' line or not one tran line" % rel(d))
        return None, None, None
    vdd = float(m.group(1))
    out = os.path.join(ROOT, "build", "datasheet", "scamp_tt")
    os.makedirs(out, exist_ok=True)
    data = os.path.join(out, "step.txt")
    if os.path.exists(data):
        os.remove(data)
    # relative includes are the run folder's (cells.spice)
    deck = re.sub(r"^(\.include\s+)(?![/$])(\S+)",
                  lambda k: k.group(1) + os.path.join(os.path.abspath(d), k.group(2)), deck, flags=re.M)
    deck = deck.replace(trans[0], trans[0] + "\nset wr_singlescale\nset wr_vecnames\n"
                        "wrdata %s v(vout) v(p1e) v(p1) v(p2)" % data, 1)
    path = os.path.join(out, "run.sp")
    with open(path, "w") as f:
        f.write(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=os.path.abspath(init))
    try:
        p = subprocess.run(["ngspice", "-b", path], cwd=out, env=env, capture_output=True,
                           text=True, timeout=1800)
    except (OSError, subprocess.TimeoutExpired) as e:
        miss.add("the scamp rerun (%s) did not run: %s" % (rel(path), e))
        return None, None, None
    with open(os.path.join(out, "run.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    got = figures(p.stdout, os.path.join(out, "run.log"), ["gain"])
    if p.returncode != 0 or "gain" not in got:
        miss.add("the scamp rerun failed (exit %d), see %s" % (p.returncode, rel(out) + "/run.log"))
        return None, None, None
    if "gain" in want and abs(got["gain"][0] / want["gain"][0] - 1) > 1e-4:
        miss.add("the scamp rerun's gain %g is not the run's %g" % (got["gain"][0], want["gain"][0]))
        return None, None, None
    try:
        with open(data) as f:
            head = f.readline().split()
            cols = [[float(x) for x in l.split()] for l in f if l.strip()]
    except (OSError, ValueError) as e:
        miss.add("the scamp rerun's waveform %s: %s" % (rel(data), e))
        return None, None, None
    need = ["time", "v(vout)", "v(p1e)", "v(p1)", "v(p2)"]
    if head != need or not cols or any(len(r) != len(need) for r in cols) or cols[-1][0] < 46e-6:
        miss.add("the scamp rerun's waveform %s is not %s to 46 us" % (rel(data), " ".join(need)))
        return None, None, None
    wave = {k: [r[j] for r in cols] for j, k in enumerate(need)}
    return wave, vdd, want


# ---- the datasheet ----

PINS = """| pin | dir | domain | meaning |
|---|---|---|---|
| iin | analog in | 0 to 50 mV | input node: sense current in, bank drains, S1 |
| itest | analog out | near 0 V | test current 1 mA / 10^k (k = 0..5) with tm = 10: decade k with frc = k, decade k+1 with frc = k and frc3 = 1 (R_kh); the tester holds it near 0 V and measures it |
| vout | analog out | 0.15 to 1.35 V | VRST + 24 V_IN, valid in phase 2; load 1 pF |
| code0..code4 | out | vdd | one-hot final decade of the last conversion, code0 = R0 (12.5 ohm, highest currents); set at the start of the frame's last cycle (8; 11 in fine mode), before DONE rises, held a frame; zero until the first DONE after en |
| half | out | vdd | 1 when the last conversion's range is the half-decade resistor R_kh = sqrt(10) R_k of decade CODE (fine mode, or frc3 forced); registered with CODE |
| done | out | vdd | high in phase 2 of the frame's last cycle (8; 11 in fine mode) when the range is final; the host samples VOUT, CODE and half at its falling edge (clk rising) |
| clk | in | vdd | 250 kHz, 50%: phase 1 = clk high, phase 2 = clk low |
| en | in | vdd | 0: every flop cleared at once, R0 on, test source off, DONE low; release passes two flops. en must be low while vdd comes up: the logic has no power-on reset, and with en high from power-up it can start tripped on any range, giving no DONE until en or frc changes |
| tm0, tm1 | in | vdd | test mode: 00 off, 01 test current into iin, 10 to the itest pin, 11 as 00; acts only with a forced range; two-flop synchroniser, a change restarts the frame (take the second DONE) |
| frc0..frc2 | in | vdd | 0..4 force R0..R4 (no search, test decade = frc; OVR on any range but plain R0 trips: R0, test current off, no DONE until frc changes); 5 and 7 the decade search; 6 the fine search (two steps a decade); two-flop synchroniser, a change restarts the frame |
| frc3 | in | vdd | with frc = 0..4: 1 forces R0h..R4h (test decade frc + 1); with frc = 5..7 no effect on the range, but a change restarts the frame as any change of frc; synchronised with frc |
| vrst, vthr, vthf, vovr | ref in | | 0.20 V reset level; 0.26 V threshold (vrst + 60 mV); 0.39 V fine threshold (vrst + 190 mV; fine mode's half step); 1.15 V overrange (vrst + 0.95 V) |
| ibias | ref in | | 10 uA into an NMOS diode |
| vdd, vss | supply | | 1.62 V to 1.98 V; one ground |
"""

DIAGRAM = """```
        iin (sense current; bench: ideal source || 1 Mohm || 5 pF)
         |
  +------+-----------------------------+-------------------+
  | bank: R0..R4 = 12.5 ohm x 10^k,    | itest: cascoded   |--- itest pin
  | R0h..R4h = sqrt(10) R_k (fine mode)| decade source,    |    (tester ammeter
  | nfet_01v8 in triode, L >= 2.5 um;  | 1 mA / 10^k,      |     near 0 V)
  | R0 in five segments turned on in   | k = 0..5; NMOS    |
  | sequence; make-before-break        | steering, en      |
  | drivers, R0 on while en = 0        |                   |
  +------+-----------------------------+-------------------+
         | V_IN = I x R_k  (2.5 .. 25 mV at the nominal R_k; {vin_top})
  +------v------------------------------------+   cmp:  PMOS-input StrongARM, VOUT vs VTHR -> CMP
  | scamp: S1(p1) iin-Cs, S2(p2) Cs-vss,      |-->  cmpn: NMOS-input StrongARM, VOUT vs VOVR -> OVR
  |  S3(p1e) out-x (+ dummy),                 |     cmpf: a second cmp, VOUT vs VTHF -> CMPF
  |  Cs = 24 Cu, Cf = Cu; Miller OTA, + at VRST|        (each behind a preamplifier; evaluates from
  |                                           |         strb rising, then resets itself)
  +------+------------------------------------+
         VOUT = VRST + 24 V_IN (valid in phase 2)
  clkgen: clk -> p1 p1e p2 strb lclk           ctrl.sv (lclk): search, overrange
  bias: ibias 10 uA -> OTA, itest, clkgen      restart, test mode, forced range,
                                               fine search, frame -> sel, selh,
                                               code, half, done
```"""

FRAME = """```
           cycle 1    cycle 2    cycle 3          cycle 8    cycle 1 (next frame)
clk        ~~~~____   ~~~~____   ~~~~____   ...   ~~~~____   ~~~~____
            p1  p2     p1  p2     p1  p2           p1  p2     p1  p2
range      R0         R0 or R1   ...              final      R0
CODE       last result ...........................| final of this frame ......
DONE       ________   ________   ________         ____~~~~   ________
                                                          ^ clk rises, DONE falls:
                                                            the host samples VOUT and CODE
```
(~ high, _ low.) At each clk rising edge both comparators judge the VOUT of
the phase 2 just ended; lclk then moves the logic, p1e resets VOUT to VRST
and p1 tracks iin; at clk falling the input is sampled and phase 2
amplifies it."""


def main(argv):
    args = [a for a in argv[1:]]
    stand_in = None
    if "--stand-in" in args:
        i = args.index("--stand-in")
        if i + 1 >= len(args):
            sys.exit("usage: datasheet.py RUNS COMMIT [--stand-in DIR]")
        stand_in = args[i + 1]
        del args[i:i + 2]
    if len(args) != 2:
        sys.exit("usage: datasheet.py RUNS COMMIT [--stand-in DIR]")
    runs, commit_arg = os.path.abspath(args[0]), args[1]
    rc, out = git("rev-parse", "--short=12", "--verify", commit_arg + "^{commit}")
    if rc != 0:
        sys.exit("datasheet: %s is not a commit of this repository" % commit_arg)
    commit = out.decode().strip()
    if not os.path.isdir(runs):
        sys.exit("datasheet: %s is not a folder" % runs)
    plt = plt_module()
    # curves are drawn into a staging folder and moved into doc/ only when
    # nothing is missing; a stand-in writes into its own folder
    stage = os.path.abspath(stand_in) if stand_in else os.path.join(ROOT, "build", "datasheet", "doc")
    os.makedirs(stage, exist_ok=True)

    def dest(p):
        return os.path.join(stage, os.path.basename(p))

    cfgs = {"sukdecade": config(commit, "signoff/sukdecade.toml"),
            "bank": config(commit, "signoff/bank.toml"),
            "scamp": config(commit, "signoff/scamp.toml")}
    run = {n: Run(runs, n, c) for n, c in cfgs.items()}
    for r in run.values():
        r.check_inputs(commit)
    suk = run["sukdecade"]
    corners = suk.corners or ["tt"]

    def val(row, where):
        """A row's value at one point of the sukdecade run, as printed."""
        got = [v[1] for v in suk.values.get(row, []) if v[0] == canon(where)]
        if not got:
            miss.add("%s/spec/values.csv: row %s has no value at %s" % (rel(suk.dir), row, where))
            return "?"
        return fmt(got[0])

    def ext(row, pick):
        """A row's least (pick=min) or greatest value over the sukdecade run,
        as printed."""
        got = suk.values.get(row, [])
        if not got:
            miss.add("%s/spec/values.csv: row %s has no value" % (rel(suk.dir), row))
            return "?"
        return fmt(pick(v[1] for v in got))

    # the highest V_IN of a result over the corners (R0 at 2 mA), where it
    # falls and that conversion's VOUT: the input node's greatest value in fine
    # mode, the decade mode's input_node beside it
    got = suk.values.get("fine_input_node", [])
    if got:
        top_at, top = max(got, key=lambda v: v[1])[:2]
        vin_top_short = "to %s mV at %s" % (fmt(top), top_at)
        vin_top = ("%s mV (VOUT %s V, %s; rows `fine_input_node`, `fine_window`; the decade "
                   "mode's `input_node` %s mV)" % (fmt(top), val("fine_window", top_at), top_at,
                                                   ext("input_node", max)))
    else:
        miss.add("%s/spec/values.csv: row fine_input_node has no value" % rel(suk.dir))
        vin_top_short = vin_top = "?"

    # the fine frame's cycles, from the logic at COMMIT
    m = re.search(r"localparam int FINE_CYCLES = (\d+);",
                  at_commit(commit, "rtl/ctrl.sv") or "")
    fine_cycles = int(m.group(1)) if m else 0
    if not m:
        miss.add("rtl/ctrl.sv at %s sets no FINE_CYCLES" % commit)
    spec_dir = os.path.join(runs, "sukdecade", "spec")
    drawn = [c["name"] for c in cfgs["sukdecade"]["cell"] if c.get("layout")]
    extracted = " and ".join(drawn) or "no block"
    scamp_net = "extracted" if "scamp" in drawn else "on its schematic"

    # -- trim (every corner) and the reading formula's c_k
    # trims[c]: the first part's readings (i, range, vout, i_read, err);
    # trim_stats[c]: for each current, (i, worst |err|, rms err) over the parts
    trims, tables, trim_stats, trim_parts = {}, {}, {}, {}
    for c in corners:
        p = os.path.join(spec_dir, "trim", c, "trim.csv")
        rows = read_csv(p, ["part", "i_a", "range", "vout_v", "i_read_a", "err_pct"])
        if rows is not None:
            rows = floats(rows, p, 6)
        if rows is not None:
            by_part = {}
            for r in rows:
                by_part.setdefault(int(r[0]), []).append(r[1:])
            short = [q for q, rr in by_part.items() if len(rr) != 51]
            if short:
                miss.add("%s: parts %s do not hold 51 currents" % (rel(p), short))
            else:
                trims[c] = by_part[min(by_part)]
                trim_parts[c] = len(by_part)
                st = []
                for n, r0 in enumerate(trims[c]):
                    e = [by_part[q][n][4] for q in by_part]
                    if any(by_part[q][n][0] != r0[0] for q in by_part):
                        miss.add("%s: the parts were read at different currents" % rel(p))
                        break
                    st.append((r0[0], max(abs(x) for x in e),
                               math.sqrt(sum(x * x for x in e) / len(e))))
                trim_stats[c] = st
        rows = range_table(os.path.join(spec_dir, "trim", c, "trim_table.csv"),
                           ["range", "v0_v", "i_test_a", "v1_v", "g_v_per_a", "c_per_v"])
        if rows is not None:
            tables[c] = rows
    ck = {}
    text = at_commit(commit, "model/trim_ck.txt")
    if text is not None:
        for l in text.splitlines():
            w = l.split("#")[0].split()
            if w:
                try:
                    # R0..R4 as 0..4, R0h..R4h ("0h".."4h") as 5..9
                    k = int(w[0][:-1]) + 5 if w[0].endswith("h") else int(w[0])
                    ck[k] = float(w[1])
                except (ValueError, IndexError):
                    miss.add("model/trim_ck.txt at %s: unread line %r" % (commit, l))
        if sorted(ck) != list(range(10)):
            miss.add("model/trim_ck.txt at %s holds ranges %s, not 0..4 and 0h..4h"
                     % (commit, sorted(ck)))
            ck = {}
    # one conversion's noise on each range, and the frames averaged
    noise_tab, trim_figs = {}, {}
    for c in corners:
        rows = range_table(os.path.join(spec_dir, "trim", c, "trim_noise.csv"),
                           ["range", "noise_uv", "v_bottom_mv", "noise_pct_bottom", "n_t", "n_r"])
        if rows is not None:
            noise_tab[c] = rows
        p = os.path.join(spec_dir, "trim", c, "command.log")
        f = figures(read_text(p), p, ["err_pct", "err_rms_pct", "err_rms_max_pct", "parts",
                                      "n_t", "n_r"])
        if len(f) == 6:
            trim_figs[c] = {k: v[0] for k, v in f.items()}
    n_avg = set((int(r[4]), int(r[5])) for t in noise_tab.values() for r in t)
    n_avg |= set((int(f["n_t"]), int(f["n_r"])) for f in trim_figs.values())
    if len(n_avg) > 1:
        miss.add("the trim runs averaged different frame counts (N_T, N_R): %s" % sorted(n_avg))
    n_t, n_r = n_avg.pop() if len(n_avg) == 1 else (None, None)
    for c in corners:
        if c in trim_figs and c in trim_parts and int(trim_figs[c]["parts"]) != trim_parts[c]:
            miss.add("spec/trim/%s: command.log reads %d parts, trim.csv holds %d"
                     % (c, int(trim_figs[c]["parts"]), trim_parts[c]))
    for c, t in tables.items():
        if ck and any(abs(r[5] - ck[int(r[0])]) > 1e-9 + 1e-4 * abs(ck[int(r[0])]) for r in t):
            miss.add("spec/trim/%s/trim_table.csv used c_k %s, not model/trim_ck.txt's at %s: "
                     "the run is not of this commit" % (c, [r[5] for r in t], commit))

    # -- fine mode on the model: part 0's search (trim_fine.csv), the
    # half-decade resistors' trim and noise, the fine reading error
    fine, fine_tables, fine_noise, fine_figs = {}, {}, {}, {}
    for c in corners:
        p = os.path.join(spec_dir, "trim", c, "trim_fine.csv")
        rows = read_csv(p, ["part", "i_a", "range", "vout_v", "i_read_a", "err_pct"])
        if rows is not None:
            rows = floats(rows, p, 6)
        if rows is not None:
            p0 = [r[1:] for r in rows if int(r[0]) == min(int(x[0]) for x in rows)]
            if len(p0) < 78:
                miss.add("%s: part 0 holds %d currents, not 78" % (rel(p), len(p0)))
            else:
                fine[c] = p0
        rows = range_table(os.path.join(spec_dir, "trim", c, "trim_table_half.csv"),
                           ["range", "v0_v", "i_test_a", "v1_v", "g_v_per_a", "c_per_v"], range(5, 10))
        if rows is not None:
            fine_tables[c] = rows
        rows = range_table(os.path.join(spec_dir, "trim", c, "trim_noise_half.csv"),
                           ["range", "noise_uv", "v_bottom_mv", "noise_pct_bottom", "n_t", "n_r"], range(5, 10))
        if rows is not None:
            fine_noise[c] = rows
        p = os.path.join(spec_dir, "trim", c, "command.log")
        f = figures(read_text(p), p, ["fine_err_pct", "fine_err_rms_pct", "fine_points", "n_th"])
        if len(f) == 4:
            fine_figs[c] = {k: v[0] for k, v in f.items()}
    n_th = set(int(f["n_th"]) for f in fine_figs.values())
    if len(n_th) > 1:
        miss.add("the trim runs averaged different frame counts on R_kh (N_TH): %s" % sorted(n_th))
    n_th = n_th.pop() if len(n_th) == 1 else None
    for c, t in fine_tables.items():
        if ck and any(abs(r[5] - ck[int(r[0])]) > 1e-9 + 1e-4 * abs(ck[int(r[0])]) for r in t):
            miss.add("spec/trim/%s/trim_table_half.csv used c_k %s, not model/trim_ck.txt's at %s"
                     % (c, [r[5] for r in t], commit))
    # -- fine mode on transistors: VOUT, range and half at the fine_window
    # row's currents (every corner)
    conv_f = {}
    fw_row = suk.rows.get("fine_window")
    if fw_row is None:
        miss.add("row fine_window is not in signoff/sukdecade.toml at %s" % commit)
    for c in fw_row.get("corners", corners) if fw_row else []:
        for x in fw_row["at"]["iin"]:
            p = os.path.join(spec_dir, "conv_fine", folder_of("%s iin=%s" % (c, x)), "run.log")
            f = figures(read_text(p), p, ["vout_v", "range", "half"])
            if len(f) == 3:
                conv_f.setdefault(c, {})[si(x)] = (f["vout_v"][0], int(f["range"][0]),
                                                   int(f["half"][0]))

    # -- the model against the transistors (every corner)
    cases = {}
    for c in corners:
        p = os.path.join(spec_dir, "model", c, "cases.csv")
        rows = read_csv(p, None)
        if rows is not None:
            rows = floats(rows, p, 7)
            if rows is not None:
                cases[c] = rows

    # -- the input node at the input_node row's currents (every corner)
    vin = {}
    node_row = suk.rows.get("input_node")
    node_limit = node_row.get("max") if node_row else None
    if node_row is None:
        miss.add("row input_node is not in signoff/sukdecade.toml at %s" % commit)
        currents = []
    else:
        currents = node_row["at"]["iin"]
    for c in node_row.get("corners", corners) if node_row else []:
        for x in currents:
            p = os.path.join(spec_dir, "conv", folder_of("%s iin=%s" % (c, x)), "run.log")
            f = figures(read_text(p), p, ["vin_max_mv"])
            if "vin_max_mv" in f:
                vin.setdefault(c, {})[si(x)] = f["vin_max_mv"][0]

    # -- the logic's power (flow, one run)
    p = os.path.join(spec_dir, "flow", "tt", "command.log")
    flow_power = figures(read_text(p), p, ["power_uw_slow", "power_uw_fast"])

    # -- areas of the drawn blocks (their own runs' lvs)
    area = {b: run[b].area(b) for b in ("bank", "scamp")}

    # -- layout pictures (committed)
    for b, png in LAYOUT_PNG.items():
        if git("cat-file", "-e", "%s:%s" % (commit, png))[0] != 0:
            miss.add("%s is not in commit %s (make pictures)" % (png, commit))

    # -- the amplifier's step
    wave, vdd, scamp_figs = rerun_scamp(runs, commit)

    # ---- curves ----
    srcs = {}
    trim_row = suk.rows.get("trim", {})
    trim1_row = suk.rows.get("trim_1pct", {})
    if trims:
        plot_vout(plt, trims, corners, commit, dest(PNG["vout"]))
        srcs["vout"] = True
        if trim_row.get("max") is not None and trim1_row.get("max") is not None:
            plot_trim_error(plt, trim_stats, trim_parts, corners, trim_row["max"],
                            trim1_row["max"], commit, dest(PNG["trim_error"]))
            srcs["trim_error"] = True
        else:
            miss.add("rows trim and trim_1pct's limits at %s" % commit)
    if fine and conv_f:
        plot_fine(plt, fine, conv_f, corners, commit, dest(PNG["fine"]), extracted)
        srcs["fine"] = True
    if vin and node_limit is not None:
        plot_input_node(plt, vin, corners, node_limit, commit, dest(PNG["input_node"]), extracted)
        srcs["input_node"] = True
    if wave is not None:
        plot_step(plt, wave, vdd, commit, dest(PNG["step"]), scamp_net)
        srcs["step"] = True

    def fig_ref(key, alt):
        if key not in srcs:
            return "MISSING: %s (%s)" % (alt, PNG[key])
        return "![%s](%s)" % (alt, os.path.basename(PNG[key]))

    # ---- text ----
    L = []
    w = L.append
    w("# sukdecade datasheet")
    w("")
    if stand_in:
        w("**STAND-IN: not from a sign-off run.** Written from the partial run folder `%s` "
          "to try the generator; every item that run lacks reads MISSING. Do not commit it "
          "as the datasheet." % os.path.relpath(runs, ROOT))
        w("")
    w("Generated by scripts/datasheet.py from the sign-off runs of commit `%s` (`make test`: "
      "signoff/sukdecade.toml, signoff/bank.toml, signoff/scamp.toml); do not edit by hand. "
      "Every figure below names its bench and corner; the commit is that one." % commit)
    w("")
    w("Verdicts of the runs:")
    w("")
    for n in ("sukdecade", "bank", "scamp"):
        w("- %s: `%s`" % (n, run[n].verdict()))
    w("")
    w("## What it is")
    w("")
    w("An autoranging transimpedance front end on SKY130 (1.8 V devices) for a power-management "
      "chip's load-current telemetry. A sense current of 20 nA to 2 mA flows into a bank of five "
      "NMOS triode resistors, 12.5 ohm to 125 kohm in decades; a range search steps from the "
      "lowest resistor up once a cycle while the output is below its threshold, in at most five "
      "decisions, so the input node stays low at full load and the bottom decades keep their "
      "signal. An offset-storing switched-capacitor amplifier with a gain of 24 hands the host "
      "chip's ADC VOUT = VRST + 24 x I x R_k, between 0.15 V and 1.35 V, with a one-hot range "
      "code and a done flag. A cascoded decade test-current source and a test mode let a tester "
      "trim each range's gain and offset (see Trim).")
    w("")
    w("## Block diagram")
    w("")
    w(DIAGRAM.replace("{vin_top}", vin_top_short))
    w("")
    w("The layout core is the bank and the switched-capacitor amplifier (scamp), drawn in Magic "
      "from the kit's device generators (layout/bank.tcl, layout/scamp.tcl); every bench that "
      "holds either simulates its capacitance extraction. The comparators, clkgen, itest and "
      "bias are simulated on their schematics (README's results name the view each row was "
      "judged on).")
    w("")
    w("## Pins")
    w("")
    w(PINS)
    # ---- timing
    w("## Timing and the host's rules")
    w("")
    w("One conversion is a frame of 8 cycles of the 250 kHz clock (32 us, 31.25 kS/s). Cycle 1 "
      "selects R0; the decision at the start of each cycle steps to the next resistor while VOUT "
      "is below VTHR, else freezes the range; OVR on a range above R0 returns to R0 and restarts "
      "the frame. DONE is high in phase 2 of cycle 8 when the range is final. With a forced "
      "range above R0 (frc = 1 to 4), OVR trips the frame: R0 is selected, the test current is "
      "turned off and DONE stays low, frame after frame, until frc changes (a change of tm alone "
      "does not release it): a load that steps up while the host refreshes a range's gain "
      "gives no result (PC-4; rows `loadstep_frc_*`).")
    w("")
    w(FRAME)
    w("")
    w("**Fine mode** (frc = 6): two steps a decade. The search is the decade search; the "
      "decision that freezes decade k (VOUT at or above VTHR), or the last one on R4, also reads "
      "the third comparator, and VOUT below VTHF (0.39 V, V_IN 7.9 mV) selects the half-decade "
      "resistor R_kh = sqrt(10) R_k for the rest of the frame: at the nominal resistors every "
      "result has V_IN from 7.9 to 25 mV (VOUT 0.39 to 0.80 V; 20 nA reads ~5 to 6.5 mV on R4h "
      "with the source's 1 Mohm in parallel), against 2.5 to 25 mV in the decade mode, so one "
      "reading's noise and a 10-bit ADC's step are about three times less of it at the bottom of "
      "each step (63 nA: %s%% rms against %s%%, noise bench at tt). The bank's ratios over the "
      "corners (decade %s to %s, half-decade %s to %s: rows `bank_ratio_*`, `bank_half_ratio_*`) "
      "and 2 mA on R0 take the top of either mode to %s. At most 5 decisions; the "
      "frame is %d cycles (%d us), DONE in phase 2 of the last one, CODE and half registered at "
      "its start: R4h comes on at the start of cycle 6 at the latest and settles to %s%% by the "
      "sample that DONE marks (row `fine_settle`). OVR restarts the frame on every range but "
      "plain R0, R0h included (PC-5). frc3 = 1 with frc = 0..4 forces R_kh for an 8-cycle "
      "frame with test decade k + 1."
      % (val("fine_noise", "tt"), val("noise", "tt"), ext("bank_ratio_min", min),
         ext("bank_ratio_max", max), ext("bank_half_ratio_min", min),
         ext("bank_half_ratio_max", max), vin_top, fine_cycles, 4 * fine_cycles,
         val("fine_settle", "ss_hot iin=63n")))
    w("")
    w("The host:")
    w("")
    w("1. samples VOUT and CODE at DONE falling (clk rising); VOUT holds until p1e rises "
      "(row `clk_p1e` below: clk rising to p1e rising);")
    w("2. discards a result with CODE above R0, or half, and VOUT above VOVR (1.15 V): an "
      "overrange caught too late for the logic (a step in the last cycle's phase 1); the next "
      "frame restarts from R0 (the loadstep benches apply this rule: rows `loadstep_*` and, in "
      "fine mode from R0h, `loadstep_fine_*`);")
    w("3. after en rises, reads CODE as zero until the first DONE; after a change of tm or frc, "
      "takes the second DONE (the first may be of a frame in the old mode); with a forced "
      "range, drops a result whose CODE is not the forced range or whose VOUT is at or above "
      "VOVR, and a refresh pair without both DONEs (One trim over temperature and supply);")
    w("4. reads the current as I = (VOUT - VRST) / (24 R) untrimmed, R = R_k = 12.5 ohm x 10^k "
      "for CODE = R_k, or R_kh = sqrt(10) R_k with half, or with the trim's reading formula "
      "(Trim);")
    w("5. holds en low while vdd comes up: the logic has no power-on reset, and with en high "
      "from power-up it can start tripped on any range, giving no DONE until en or frc changes.")
    w("")
    w("Edges of a cycle (clkgen on transistors, every corner; sukdecade run, spec/values.csv, "
      "commit `%s`):" % commit)
    w("")
    w(CHAR_HEAD)
    for name in TIMING_ROWS:
        w(char_line(suk, name))
    w("")
    # ---- electrical characteristics
    w("## Electrical characteristics")
    w("")
    w("Min and max over the corners (and the points and mismatch samples each row is judged at), "
      "typ at tt, from each run's spec/values.csv; limit, worst point and status as signoff "
      "judged them (spec/table.md), commit `%s`. Corners: %s." % (commit, "; ".join(
          "%s (%s, %s V, %s C)" % (c["name"], c.get("process"), fmt(c.get("vdd")), fmt(c.get("temp")))
          for c in cfgs["sukdecade"]["corner"]) or miss.add("corners of signoff/sukdecade.toml")))
    w("Rows from signoff/bank.toml and signoff/scamp.toml are judged on the drawn block alone in "
      "its own run; all others in the sukdecade run.")
    w("")
    for title, rows in SECTIONS:
        w("### " + title)
        w("")
        w(CHAR_HEAD)
        for cfg_name, name in rows:
            w(char_line(run[cfg_name], name))
        w("")
    # ---- curves
    w("## Curves")
    w("")
    w("VOUT and the final range against the sense current, the automatic search at 51 currents from "
      "20 nA to 2 mA at each corner, for the trim bench's first seeded part (each reading the mean "
      "of N_R frames, see Noise and averaging). This is the real-number model "
      "(model/sukdecade_rnm.sv with rtl/ctrl.sv, its parameters characterised from the transistors "
      "at that corner), not a transistor run: trim bench, spec/trim/CORNER/trim.csv, commit `%s`."
      % commit)
    w("")
    w(fig_ref("vout", "VOUT and range against current"))
    w("")
    w("Fine mode (frc = 6): VOUT and the final range (R0, R0h, R1, .. R4h) against the sense "
      "current, the model's search at 78 currents from 20 nA to 2 mA for the trim bench's first "
      "seeded part at each corner (lines; trim bench, spec/trim/CORNER/trim_fine.csv), and the "
      "transistors' conversions at the fine_window row's %d currents (markers; conv_fine bench "
      "with %s extracted, spec/conv_fine/CORNER_iin_X/run.log), commit `%s`. At the nominal "
      "resistors every result has V_IN from 7.9 to 25 mV: VOUT from VTHF (0.39 V) up, but on "
      "R4h at its bottom; the top at the corners is %s."
      % (len(fw_row["at"]["iin"]) if fw_row else 0, extracted, commit, vin_top))
    w("")
    w(fig_ref("fine", "fine mode: VOUT and range against current"))
    w("")
    w("The highest input-node voltage over a whole conversion at the input_node row's %d currents, "
      "each corner, on transistors with %s extracted: conv bench, spec/conv/CORNER_iin_X/run.log "
      "(vin_max_mv), commit `%s`." % (len(currents), extracted, commit))
    w("")
    w(fig_ref("input_node", "input node against current"))
    w("")
    w("The reading error after trim, trimmed and read at the same corner, at the same 51 currents, "
      "with each conversion's noise (model, the trim and each reading averaged as in Noise and "
      "averaging): the worst |error| over the seeded parts at each current, and its rms over "
      "them (dashed). Trim bench, spec/trim/CORNER/trim.csv (err_pct), commit `%s`." % commit)
    w("")
    w(fig_ref("trim_error", "trimmed error against current"))
    w("")
    if scamp_figs is not None and "gain" in scamp_figs and "settle_pct" in scamp_figs:
        gs = "gain %s and settle_pct %s %% in that run" % (
            " / ".join(fmt(g) for g in scamp_figs["gain"]),
            " / ".join(fmt(s) for s in scamp_figs["settle_pct"]))
    else:
        gs = miss.add("the scamp run's gain and settle_pct (spec/scamp/tt/run.log)")
    w("The amplifier on clkgen's phases at tt (scamp %s; both comparators and 1 pF on vout): "
      "one cycle with V_IN stepped from 0 to 25 mV, and the error against the same input settled "
      "over a 20 us phase. The scamp bench's own tt deck (spec/scamp/tt/run.sp) rerun with a wrdata "
      "line, commit `%s`; its printed gain matched the run's (%s)." % (scamp_net, commit, gs))
    w("")
    w(fig_ref("step", "amplifier step"))
    w("")
    # ---- model table
    w("### The model against the transistors")
    w("")
    w("Each case's current held on its final range from the operating point in phase 1: "
      "the transistors' VOUT at the end of the later of two samples (R4: 12 us; R0 to R3, "
      "whose node settles within ns: 8 us), and the sampled input in it; the deviation is "
      "the larger of the model's differences to the two samples. The first five are the "
      "model row's mid-decade currents, the rest both ends of each decade. "
      "Model bench at tt, spec/model/tt/cases.csv, commit `%s`." % commit)
    w("")
    w("| current (A) | range | VOUT model (V) | VOUT transistors (V) | sampled input, model (mV) | sampled input, transistors (mV) | deviation of VOUT - VRST (%) |")
    w("|---|---|---|---|---|---|---|")
    if "tt" in cases:
        for r in cases["tt"]:
            w("| %s | R%d | %s | %s | %s | %s | %s |" % (fmt(r[0]), int(r[1]), fmt(r[2]), fmt(r[3]),
                                                       fmt(1e3 * r[4]), fmt(1e3 * r[5]), fmt(r[6])))
    else:
        w("| MISSING: spec/model/tt/cases.csv | | | | | | |")
    w("")
    # ---- power and area
    w("## Power and area")
    w("")
    prow, pvals, _ = suk.row("power")
    ptt = [v[1] for v in pvals if v[0].split()[0] == "tt"]
    supply = ptt[0] if ptt else None
    if supply is None:
        miss.add("the power row's value at tt")
    w("Supply power while converting at tt, on transistors, test source off, sense current "
      "excluded (power bench, tt, commit `%s`): **%s mW**. The range-search logic runs in "
      "d_cosim in that bench and draws nothing there; its own power comes from the OpenROAD flow "
      "(sky130hd, rtl/ctrl.sv placed and routed, report_power with the activity its bench "
      "simulated; flow bench, spec/flow/tt/command.log, commit `%s`): **%s uW** at the flow's "
      "slow corner and **%s uW** at its fast corner." % (
          commit, fmt(supply) if supply is not None else "MISSING", commit,
          fmt(flow_power["power_uw_slow"][0]) if "power_uw_slow" in flow_power else "MISSING",
          fmt(flow_power["power_uw_fast"][0]) if "power_uw_fast" in flow_power else "MISSING"))
    if supply is not None and len(flow_power) == 2:
        logic = max(flow_power["power_uw_slow"][0], flow_power["power_uw_fast"][0]) / 1000
        w("Their sum, with the larger logic figure: **%s mW** (the power row's limit, %s mW, is on "
          "the supply power alone)." % (fmt(supply + logic), fmt(prow["max"]) if prow else "MISSING"))
    w("")
    w(CHAR_HEAD)
    for name in POWER_ROWS:
        w(char_line(suk, name))
    w("")
    (ab, sb), (asc, ssc) = area["bank"], area["scamp"]
    if ab is not None and asc is not None:
        w("Area of the drawn core, from the lvs check of each block's own run (bank run and scamp "
          "run, report.json, commit `{}`): bank {:,.0f} um2 (lvs {}) + scamp {:,.0f} um2 (lvs {}) = **{:,.0f} um2, "
          "{} mm2**, against the architecture's target of 0.03 mm2.".format(
              commit, ab, sb, asc, ssc, ab + asc, fmt((ab + asc) / 1e6)))
    else:
        w("Area of the drawn core: MISSING (report.json of the bank and scamp runs).")
    w("")
    w("The drawn core (pictures from `make pictures`, KLayout, of the layout that `make layout` "
      "draws at this commit):")
    w("")
    w("![bank layout](bank-layout.png)")
    w("")
    w("![scamp layout](scamp-layout.png)")
    w("")
    # ---- trim
    w("## Trim")
    w("")
    w("The tester trims each range once, with the sense current off (its input at zero current), "
      "en high, the clock and references running, and the itest pin held near 0 V by its "
      "ammeter. A change of tm or frc restarts the frame; each reading is taken at the second "
      "DONE after the change, VOUT at DONE falling.")
    w("")
    nt = "N_T = %d" % n_t if n_t else "N_T = " + miss.add("N_T of the trim runs")
    nr = "N_R = %d" % n_r if n_r else "N_R = " + miss.add("N_R of the trim runs")
    w("For each range k = 0 to 4:")
    w("")
    w("1. set frc = k (R_k forced: no search, test decade k) and tm = 00; from the "
      "second DONE on, read VOUT at %s DONEs in a row (one a frame) and store their mean "
      "= **V0_k**;" % nt)
    w("2. set tm = 10 (the test current to the itest pin); at the second DONE read the itest "
      "pin's current = **I_k** (about 1 mA / 10^k);")
    w("3. set tm = 01 (the same test current into iin); from the second DONE on, store the mean "
      "of VOUT over %s DONEs = **V1_k**;" % nt)
    w("4. store V0_k, V1_k and **G_k = (V1_k - V0_k) / I_k**.")
    w("")
    w("Then set frc = 5 to 7 and tm = 00 for the automatic search. At 27 C and 1.8 V a result "
      "with CODE = R_k is read as")
    w("")
    w("    I = (VOUT - V0_k) / (G_k (1 + c_k (VOUT - V1_k)))")
    w("")
    w("where c_k (1/V) is a design constant of each range, the same for every part: the bank's "
      "curvature left after the two-point trim (triode and velocity saturation). It is fitted by "
      "the trim bench at tt on the model (`make trim-ck`) and committed in model/trim_ck.txt; at "
      "commit `%s`:" % commit)
    w("")
    w("| range | c_k (1/V) |")
    w("|---|---|")
    for k in range(10):
        w("| R%d%s | %s |" % (k % 5, "h" if k >= 5 else "", fmt(ck[k]) if k in ck else "MISSING"))
    w("")
    w("The host's reading is the mean of %s such results in a row (frames), each read "
      "through the trim of its own CODE (near a decade's edge, frames can land on two ranges). "
      "At any other die temperature or supply, G_k is refreshed in the system first (One trim "
      "over temperature and supply)." % nr)
    w("")
    w("The trim the model gives at tt for the bench's first seeded part, V0_k and V1_k each the "
      "mean of N_T frames (trim bench, spec/trim/tt/trim_table.csv, commit `%s`):" % commit)
    w("")
    w("| range | V0_k (V) | I_k (A) | V1_k (V) | G_k (V/A) | c_k (1/V) |")
    w("|---|---|---|---|---|---|")
    if "tt" in tables:
        for r in tables["tt"]:
            w("| R%d | %s | %s | %s | %s | %s |" % (int(r[0]), fmt(r[1]), fmt(r[2]), fmt(r[3]),
                                                   fmt(r[4]), fmt(r[5])))
    else:
        w("| MISSING: spec/trim/tt/trim_table.csv | | | | | |")
    w("")
    w("The largest reading error after this trim at each corner is the row `trim` above, and its "
      "curve is in Curves. The test current reaches the itest pin (0 V) and iin (up to 25 mV) "
      "alike to the row `itest_compliance`.")
    w("")
    # ---- fine mode's trim
    w("### Fine mode: the half-decade resistors")
    w("")
    nth = "N_TH = %d" % n_th if n_th else "N_TH = " + miss.add("N_TH of the trim runs")
    w("For each k = 0 to 4 the tester trims R_kh as above with frc3 = 1 and frc = k (R_kh forced "
      "for an 8-cycle frame, test decade k + 1, PC-3): I_(k+1) R_kh, about 4 mV at the input, "
      "stays inside the input node's window where I_k R_kh (about 40 mV) would not. V0_kh and "
      "V1_kh are each the mean of %s frames: the test step is sqrt(10) below R_k's, so its noise "
      "terms at the bottom of step R_kh are about 9 times R_k's for the same frames, and 8 N_T "
      "holds them to the decades' share of a reading's noise. I_(k+1) is read at the itest pin "
      "with tm = 10 and frc3 = 1, and G_kh = (V1_kh - V0_kh) / I_(k+1). A fine-mode result "
      "(frc = 6) with CODE = k and half = 1 is read through R_kh's trim and c_kh (table of c_k "
      "above), one with half = 0 through R_k's. The whole trim of ten ranges takes "
      "10 x (N_T + N_TH) + 60 frames of 32 us%s; a fine-mode reading averages N_R frames of "
      "%d cycles (%s ms)." % (
          nth, (" = %s s" % fmt((10 * (n_t + n_th) + 60) * 32e-6)) if n_t and n_th else "",
          fine_cycles, fmt(n_r * 4 * fine_cycles / 1000) if n_r else "MISSING"))
    w("")
    w("The half-decade trim at tt for the first seeded part (trim bench, "
      "spec/trim/tt/trim_table_half.csv, commit `%s`):" % commit)
    w("")
    w("| range | V0_kh (V) | I_(k+1) (A) | V1_kh (V) | G_kh (V/A) | c_kh (1/V) |")
    w("|---|---|---|---|---|---|")
    if "tt" in fine_tables:
        for r in fine_tables["tt"]:
            w("| R%dh | %s | %s | %s | %s | %s |" % (int(r[0]) - 5, fmt(r[1]), fmt(r[2]),
                                                    fmt(r[3]), fmt(r[4]), fmt(r[5])))
    else:
        w("| MISSING: spec/trim/tt/trim_table_half.csv | | | | | |")
    w("")
    w("One conversion's rms noise at the input on each R_kh, and as a share of the input at the "
      "bottom of step R_kh (the least input a fine result on it has: VTHF's, about 7.9 mV; R4h: "
      "20 nA) (trim bench, spec/trim/CORNER/trim_noise_half.csv, commit `%s`):" % commit)
    w("")
    noise_table(w, fine_noise, corners, "h", "trim_noise_half.csv")
    w("")
    w("The fine-mode reading error after the trim of ten ranges, each conversion's noise in, "
      "N_R frames a reading, over the seeded parts at the 78 currents of the fine search, "
      "trimmed and read at each corner (row `trim_fine`; trim bench, "
      "spec/trim/CORNER/command.log, commit `%s`):" % commit)
    w("")
    w("| corner | worst error (%) | rms error over parts and currents (%) | currents |")
    w("|---|---|---|---|")
    for c in corners:
        if c in fine_figs:
            f = fine_figs[c]
            w("| %s | %s | %s | %d |" % (c, fmt(f["fine_err_pct"]), fmt(f["fine_err_rms_pct"]),
                                        int(f["fine_points"])))
        else:
            w("| %s | MISSING: spec/trim/%s/command.log | | |" % (c, c))
    w("")
    # ---- noise and averaging
    w("### Noise and averaging")
    w("")
    w("Each conversion's sample carries the front end's input-referred noise: the sampled kT/C of "
      "Cs with the input node and the OTA noise stored in phase 1, and the OTA's in phase 2, "
      "estimated from .noise at each corner with the bank on each range (the estimate of the "
      "noise bench on every range; it counts the OTA's 1/f noise, which the offset storage "
      "cancels, so it errs high). At the bottom of a decade one reading's noise is several "
      "percent of it: V0_k, which every reading on range k subtracts, would keep one "
      "conversion's noise for the part's life, so the tester averages each trim step and the "
      "host each reading. One conversion's rms noise at the input, and as a share of the input "
      "at the bottom of each decade (R0 to R3: the input that brings VOUT to VTHR, about "
      "2.5 mV, the least a result on that range has; R4: 20 nA) (trim bench, "
      "spec/trim/CORNER/trim_noise.csv, commit `%s`):" % commit)
    w("")
    noise_table(w, noise_tab, corners, "", "trim_noise.csv")
    w("")
    if n_t and n_r:
        frame_us = 32.0
        w("Averaging, and what it costs at 8 cycles (32 us) a frame:")
        w("")
        w("| step | frames averaged | time |")
        w("|---|---|---|")
        w("| each of V0_k and V1_k (tester) | N_T = %d | %s ms (+ two frames after each mode "
          "change) |" % (n_t, fmt(n_t * frame_us / 1000)))
        w("| the whole trim, five ranges (tester) | 10 x N_T + 30 | %s s |"
          % fmt((10 * n_t + 30) * frame_us / 1e6))
        w("| one reading (host) | N_R = %d | %s ms (%s readings a second) |"
          % (n_r, fmt(n_r * frame_us / 1000), fmt(1e6 / (n_r * frame_us))))
        w("")
    else:
        w("Averaging: MISSING (N_T and N_R of the trim runs).")
        w("")
    w("A mean of N frames has 1/sqrt(N) of one frame's noise; the frames' noise is independent "
      "(fresh kT/C and OTA noise each cycle; the low-frequency part of the estimate, below 30 Hz, "
      "is the OTA's 1/f, which the offset storage removes). A reading's noise, as a share of "
      "it, falls as 1/V_IN within a decade, so a host that can wait less at the top of a decade "
      "may average fewer frames there (N_R x (2.5 mV / V_IN)^2 keeps the bottom's share); the "
      "figures here average N_R at every current. The reading error with this averaging over "
      "the trim bench's seeded parts (each part: its own noise in its trim and its readings), "
      "51 currents from 20 nA to 2 mA, at each corner (trim bench, spec/trim/CORNER/command.log, "
      "commit `%s`):" % commit)
    w("")
    w("| corner | parts | worst error (%) | rms error over parts and currents (%) | largest rms at one current (%) |")
    w("|---|---|---|---|---|")
    for c in corners:
        if c in trim_figs:
            f = trim_figs[c]
            w("| %s | %d | %s | %s | %s |" % (c, int(f["parts"]), fmt(f["err_pct"]),
                                          fmt(f["err_rms_pct"]), fmt(f["err_rms_max_pct"])))
        else:
            w("| %s | MISSING: spec/trim/%s/command.log | | | |" % (c, c))
    w("")
    # ---- one trim over temperature and supply: the refresh (refresh and
    # drift benches)
    w("## One trim over temperature and supply: the refresh")
    w("")
    w("The bank's gates sit at vdd, so R_k, and with it G_k, follows the die's temperature "
      "and the supply: a gain trimmed at 27 C and 1.8 V reads tens of percent off across "
      "-40 to 85 C and 1.62 to 1.98 V. The host refreshes each range's gain in the system "
      "with the test current, which drifts far less and whose drift the design carries as a "
      "constant per decade.")
    w("")
    w("**The refresh, as the host runs it.** Constants: c_k (model/trim_ck.txt), the test "
      "current's drift d_k(T, vdd) = a1 (T - 27) + a2 (T - 27)^2 + b1 (vdd - 1.8) "
      "(model/itest_drift.txt, T in C, vdd in V), the tester's V0_k, I_k and V1_k, and the "
      "reading formula with the offset refreshed in the system, f_k(V) = (V - V0_k - dV0) / "
      "(1 + c_k (V - V1_k - dV0)), dV0 = 0 until step 2.")
    w("")
    w("1. Read as usual (the search, N_R frames): range k and VOUT.")
    w("2. If the reading is on R4 (20 to 200 nA), refresh the offset: set frc = 0 and tm = 00, "
      "drop the first DONE and average VOUT over the next %d frames (each with CODE = R0) = "
      "V00'; dV0 = V00' - V0_0 - G_0 I, I this reading (the sense current's share on R0, at "
      "most 56 uV at VOUT at 200 nA). The amplifier's offset moves with the die's temperature "
      "(-17 uV at the input from 27 to -40 C at ss, 0.7%% of a decade's bottom), and the gain "
      "refresh can not see it, the sense current flowing. Set frc back." % REF_OFFSET)
    w("3. If VOUT + 1.5 (V1_k - V0_k) <= 1.1 V (the test current's step on top of the "
      "reading, with room for R_k's rise over the range, PC-3), refresh range k now: set "
      "frc = k; then %d pairs, each tm = 00 for %d frames and tm = 01 for %d frames, the first "
      "DONE after each tm change dropped. A frame counts only with its DONE, CODE = R_k and "
      "VOUT below VOVR; a pair missing one is dropped whole (PC-4: a load step during a forced "
      "frame trips it, R0 is selected and DONE stays low until frc changes). V0' and V1' are "
      "the means of the tm = 00 and tm = 01 frames (N_F = %d each). Set frc back to the search "
      "(5 to 7)." % (REF_PAIRS, REF_BLOCK, REF_BLOCK, REF_PAIRS * REF_BLOCK))
    w("4. G'_k = (f_k(V1') - f_k(V0')) / (I_k (1 + d_k(T, vdd))), with the die's temperature "
      "T and the supply vdd now; keep r_k = G'_k / G_k with that T and vdd. Each point goes "
      "through f_k before the difference (PC-1): the raw slope between two high points is the "
      "bank's local slope, 2 to 3% steeper than the gain the formula expects.")
    w("5. Every reading on range k is then I = f_k(VOUT) / (G_k r_k).")
    w("6. Refresh range k again before its reading is used once T has moved by the interval "
      "below, or vdd by its interval, since r_k was kept. Where the current sits above the "
      "limit of step 3 (the top of a range), the refresh waits until the current lets it; a "
      "reading there uses the range's latest r_k. The offset, likewise, is refreshed whenever a "
      "reading lands on R4, and holds over the same interval.")
    w("")
    w("An offset refresh costs %d frames (%s ms at 32 us a frame). A refresh of one range "
      "costs %d frames (%s ms) and gives that current's "
      "reading too. ibias is the test current's reference: its own drift over temperature and "
      "supply enters the refreshed gain one for one, on top of the figures below, which hold "
      "ibias constant; the host's ibias must hold within %s%% over -40 to 85 C and 1.62 to "
      "1.98 V (the interval below keeps that share of the 2%%). The pair alternates so that a slow drift of the sense current cancels; "
      "the model holds the sense current constant." % (
          REF_OFFSET + 1, fmt((REF_OFFSET + 1) * 32.0 / 1000),
          REF_PAIRS * 2 * (REF_BLOCK + 1), fmt(REF_PAIRS * 2 * (REF_BLOCK + 1) * 32.0 / 1000),
          fmt(IBIAS_PCT)))
    w("")
    ref_figs, ref_pts = {}, {}
    names = ["err_pct", "err_rms_pct", "err_norefresh_pct", "parts", "points", "refreshed",
             "ref_vin_max_mv", "ref_vout_max_v", "n_f", "n_o"]
    for c in corners:
        p = os.path.join(spec_dir, "refresh", c, "command.log")
        f = figures(read_text(p), p, names)
        if len(f) == len(names):
            ref_figs[c] = {k: v[0] for k, v in f.items()}
            if int(ref_figs[c]["n_o"]) != REF_OFFSET:
                miss.add("spec/refresh/%s: N_O %d, not the datasheet's %d"
                         % (c, int(ref_figs[c]["n_o"]), REF_OFFSET))
            if int(ref_figs[c]["n_f"]) != REF_PAIRS * REF_BLOCK:
                miss.add("spec/refresh/%s: N_F %d, not the datasheet's %d pairs of %d"
                         % (c, int(ref_figs[c]["n_f"]), REF_PAIRS, REF_BLOCK))
        p = os.path.join(spec_dir, "refresh", c, "refresh.csv")
        rows = read_csv(p, ["part", "i_a", "range", "vout_v", "i_read_a", "err_pct",
                            "err_norefresh_pct", "refreshed"])
        if rows is not None:
            rows = floats(rows, p, 8)
        if rows is not None:
            # the lowest current at which each range was not refreshed (any part)
            top = {}
            for r in rows:
                k = int(r[2])
                if not r[7] and r[1] > 0:
                    top[k] = min(top.get(k, r[1]), r[1])
            ref_pts[c] = top
    ref_row = suk.rows.get("refresh", {})
    w("The reading's accuracy after one trim at 27 C and 1.8 V, read at each corner's own "
      "temperature and supply with the refresh (refresh bench: the model, trimmed at the "
      "corner's process at 27 C and 1.8 V and read at the corner, both points' parameters from "
      "the blocks' transistor runs; seeded parts, each conversion's noise in; 51 currents from "
      "20 nA to 2 mA in rising order; spec/refresh/CORNER/command.log and refresh.csv, "
      "commit `%s`; limit %s%%, goal 1%%):" % (commit, fmt(ref_row.get("max", 2))))
    w("")
    w("| corner | T (C), vdd (V) | parts | worst error (%) | rms (%) | without the refresh, "
      "worst (%) | highest v(iin) at a refresh (mV) | highest VOUT at a refresh (V) | "
      "lowest current not refreshed, R0..R4 |")
    w("|---|---|---|---|---|---|---|---|---|")
    for c in corners:
        if c in ref_figs:
            f = ref_figs[c]
            cd = suk.corner_conditions(c)
            tops = ref_pts.get(c, {})
            w("| %s | %s | %d | %s | %s | %s | %s | %s | %s |" % (
                c, cd, int(f["parts"]), fmt(f["err_pct"]), fmt(f["err_rms_pct"]),
                fmt(f["err_norefresh_pct"]), fmt(f["ref_vin_max_mv"]), fmt(f["ref_vout_max_v"]),
                ", ".join(amps(tops[k]) if k in tops else "-" for k in range(5))))
        else:
            w("| %s | MISSING: spec/refresh/%s | | | | | | | |" % (c, c))
            miss.add("the refresh bench's figures at %s" % c)
    w("")
    # how often: R_k's steepest drift over the drift bench's sweeps
    w("**How often.** A kept r_k holds while R_k stays where it was. The drift bench holds "
      "each corner's process and steps the temperature at 1.8 V and the supply at 27 C "
      "(benches/drift.sp, spec/drift/CORNER/drift_t.csv and drift_v.csv, commit `%s`); the "
      "steepest slope of R_k over each sweep, the worst range, and the interval that keeps a "
      "reading within the refresh row's 2%% (what the worst error above and ibias's %s%% "
      "leave, spent on temperature alone or on supply alone; where both move, their drifts "
      "add):" % (commit, fmt(IBIAS_PCT)))
    w("")
    w("| corner | left (%) | dR/R per K, steepest (%) | dR/R per % of vdd, steepest (%) | "
      "refresh again after (K) | or after (mV of vdd) |")
    w("|---|---|---|---|---|---|")
    ivals = []
    lim = ref_row.get("max", 2)
    for c in corners:
        sl = {}
        for kind, col in (("t", "temp_c"), ("v", "vdd_v")):
            p = os.path.join(spec_dir, "drift", c, "drift_%s.csv" % kind)
            rows = read_csv(p, [col] + ["r%d_pct" % k for k in range(5)]
                            + ["i%d_pct" % k for k in range(5)])
            if rows is not None:
                rows = floats(rows, p, 11)
            if rows is not None:
                rows = sorted(rows)
                step = []
                for r0, r1 in zip(rows, rows[1:]):
                    dx = r1[0] - r0[0]
                    if kind == "v":
                        dx = 100 * dx / 1.8
                    step.append(max(abs((1 + b / 100) / (1 + a / 100) - 1) * 100 / dx
                                    for a, b in zip(r0[1:6], r1[1:6])))
                sl[kind] = max(step)
        if len(sl) != 2 or c not in ref_figs:
            w("| %s | MISSING: spec/drift/%s or the refresh's figures | | | | |" % (c, c))
            miss.add("the drift bench's sweeps or the refresh's figures at %s" % c)
            continue
        left = lim - ref_figs[c]["err_pct"] - IBIAS_PCT
        dt = left / sl["t"]
        dv = 1000 * 1.8 * left / sl["v"] / 100
        ivals.append((dt, dv))
        w("| %s | %.2f | %.3f | %.3f | %.1f | %.0f |" % (c, left, sl["t"], sl["v"], dt, dv))
    w("")
    if ivals:
        w("So a host refreshes a range again once the die has moved **%.1f K** or the supply "
          "**%.0f mV** since that range's last refresh (the least of the corners above), and "
          "sooner where both move." % (min(x[0] for x in ivals), min(x[1] for x in ivals)))
        w("")
    # ---- sources
    w("## Sources")
    w("")
    where = os.path.relpath(runs, ROOT)
    if where.startswith(".."):
        src = "`build/signoff/{sukdecade,bank,scamp}` of a clean clone's `make test` (`bash .ci/run`)"
    else:
        src = "`%s/{sukdecade,bank,scamp}` of `make test`" % where
    w("Runs: %s on commit `%s`. Generator: "
      "scripts/datasheet.py (`make datasheet`). The curves: %s." % (
          src, commit,
          ", ".join(os.path.basename(PNG[k]) for k in PNG)))
    w("")

    text = "\n".join(L) + "\n"
    for m in miss.items:
        print("datasheet: %s" % m, file=sys.stderr)
    if miss.items and not stand_in:
        print("datasheet: %d items missing or not of this commit; nothing written to doc/"
              % len(miss.items),
              file=sys.stderr)
        return 1
    with open(dest("datasheet.md"), "w") as f:
        f.write(text)
    if stand_in:
        print("datasheet: stand-in %s/datasheet.md with %d curves, %d items missing"
              % (stand_in, len(srcs), len(miss.items)))
        return 1 if miss.items else 0
    for k in PNG:
        os.replace(dest(PNG[k]), os.path.join(ROOT, PNG[k]))
    os.replace(dest("datasheet.md"), os.path.join(ROOT, "doc", "datasheet.md"))
    print("datasheet: wrote doc/datasheet.md and %d curves from the runs of %s" % (len(PNG), commit))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
