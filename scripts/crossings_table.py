#!/usr/bin/env python3
"""The crossings' table (review finding RV-2): reads the runs of `make
crossings` (CROSS_DIR/CORNER/RUN.log, each the output of one `signoff sim
signoff/crossings.toml` and its exit status) and judges each figure beside the
rows of signoff/sukdecade.toml and its locked limits file that judge that
figure. Prints a Markdown table for doc/design-notes.md and the list of misses.

A row that names fewer corners is applied at a crossing when the crossing's
nearest specification corner (NEAREST below) is among them: the crossings
stand between the specification's corners, so ota_gbw (20 MHz) judges every
crossing but the slow and hot one, which ota_gbw_hot (12 MHz) judges. power
names tt alone, which no crossing is near: its figure is printed unjudged.
The mismatch rows need samples, which these single runs do not have.

Exit status 1 when a run is missing, failed or printed no figure where a row
expects one, or when a miss has no row crossing_ROW in signoff/pending (the
project's list of what is not met); else 0.

Usage: python3 scripts/crossings_table.py CROSS_DIR [--all]
(--all: also the figures that no row judges, such as each range's resistance)
"""
import os
import re
import sys
import tomllib

CROSSINGS = ["xs_cold_low", "xs_hot_low", "xf_hot_162_low", "xf_hot_high", "xsf_cold", "xfs_cold"]
# Each crossing's nearest corner of the specification: same process speed and
# temperature side (sf and fs at 1.62 V and -40 C stand beside ss_cold).
NEAREST = {
    "xs_cold_low": "ss_cold",
    "xs_hot_low": "ss_hot",
    "xf_hot_162_low": "ff_hot",
    "xf_hot_high": "ff_hot",
    "xsf_cold": "ss_cold",
    "xfs_cold": "ss_cold",
}
BENCHES = ["bank", "itest", "bias", "clkgen", "cmp", "cmp_op", "ota_op", "scamp", "noise", "power"]
IIN = ["63n", "196n", "2m"]
SKIP_SAMPLED = "the row needs mismatch samples"


def load_rows(root):
    """Every [[spec]] row of the sign-off configuration and its includes."""
    rows = []

    def read(path):
        with open(os.path.join(root, path), "rb") as f:
            cfg = tomllib.load(f)
        inc = cfg.get("include")
        for p in ([inc] if isinstance(inc, str) else inc or []):
            read(p)
        rows.extend(cfg.get("spec", []))

    read("signoff/sukdecade.toml")
    return rows


def runs():
    """(run name, bench, iin or None) in table order."""
    out = [(b, b, None) for b in BENCHES]
    out += [("conv_" + i, "conv", i) for i in IIN]
    return out


def parse_log(path):
    """Figures {name: (least, greatest)} of one run, whether the run is broken,
    and its text. signoff sim prints each figure as name=value, or name=a..b
    where the bench printed several values; it exits 1 when a row misses (it
    judges every row of the bench, whatever corners and currents the row
    names), so a run is broken when it printed no figures, or exited with
    another status, or with 1 and no row missed."""
    if not os.path.exists(path):
        return None, True, "missing"
    text = open(path).read()
    m = re.search(r"^exit status (\d+)$", text, re.M)
    status = int(m.group(1)) if m else None
    figs = {}
    for line in text.splitlines():
        m = re.match(r"^(\S+) (\S+)(?: \S+=\S+)*: (\S+=.*)$", line)
        if not m or line.startswith("row "):
            continue
        for item in m.group(3).split(", "):
            k, _, v = item.partition("=")
            try:
                vals = [float(x) for x in v.split("..")]
                figs[k.strip()] = (min(vals), max(vals))
            except ValueError:
                figs[k.strip()] = None
    row_missed = re.search(r"^row \S+, missed", text, re.M) is not None
    broken = not figs or status not in (0, 1) or (status == 1 and not row_missed)
    return figs, broken, text


def applies(row, corner, iin):
    """Whether the row judges its figure at this crossing and current, with the reason if not."""
    if row.get("samples"):
        return False, SKIP_SAMPLED
    at = row.get("at")
    if at:
        if iin is None or "iin" not in at or iin not in at["iin"]:
            return False, "the row's currents are others"
    corners = row.get("corners")
    if corners and NEAREST[corner] not in corners:
        return False, "the row names " + ", ".join(corners)
    return True, ""


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(">= %g" % row["min"])
    if "max" in row:
        parts.append("<= %g" % row["max"])
    return " and ".join(parts) + ((" " + row["unit"]) if row.get("unit") else "")


def worst(row, v):
    """The end of (least, greatest) nearer the row's limits."""
    lo, hi = v
    if "min" in row and "max" in row:
        return lo if margin(row, (lo, lo)) < margin(row, (hi, hi)) else hi
    return lo if "min" in row else hi


def met(row, v):
    lo, hi = v
    return ("min" not in row or lo >= row["min"]) and ("max" not in row or hi <= row["max"])


def margin(row, v):
    """Distance of (least, greatest) to the nearer limit as a share of that limit (or of 1 when it is 0)."""
    lo, hi = v
    m = []
    if "min" in row:
        m.append((lo - row["min"]) / (abs(row["min"]) or 1.0))
    if "max" in row:
        m.append((row["max"] - hi) / (abs(row["max"]) or 1.0))
    return min(m)


def fmt(v):
    if v is None:
        return "none"
    if isinstance(v, tuple):
        lo, hi = fmt(v[0]), fmt(v[1])
        return lo if lo == hi else lo + ".." + hi
    if v == 0:
        return "0"
    a = abs(v)
    if a >= 1000 or a < 1e-3:
        return "%.3g" % v
    return "%.4g" % v


def main():
    args = [a for a in sys.argv[1:] if a != "--all"]
    show_all = "--all" in sys.argv[1:]
    if len(args) != 1:
        sys.exit(__doc__)
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    cross_dir = args[0]
    rows = load_rows(root)
    pending = open(os.path.join(root, "signoff/pending")).read()
    pending_keys = {ln.split()[0] for ln in pending.splitlines() if ln.strip() and not ln.startswith("#")}
    commit = "unknown"
    cp = os.path.join(cross_dir, "commit")
    if os.path.exists(cp):
        commit = open(cp).read().strip()

    broken, misses, near = [], [], []
    lines = []
    lines.append("Runs of `make crossings` on commit `%s` (signoff sim signoff/crossings.toml, "
                 "--samples 0; bank and scamp extracted). Generated by scripts/crossings_table.py." % commit)
    lines.append("")
    lines.append("| Run | Figure | Row | Limit | " + " | ".join(CROSSINGS) + " |")
    lines.append("|---|---|---|---|" + "---|" * len(CROSSINGS))
    for run, bench, iin in runs():
        logs = {c: parse_log(os.path.join(cross_dir, c, run + ".log")) for c in CROSSINGS}
        for c, (figs, bad, text) in logs.items():
            if bad:
                broken.append("%s at %s: %s" % (run, c, "no log" if figs is None else
                                                 "failed (see its log)"))
        names = []
        for c in CROSSINGS:
            for k in (logs[c][0] or {}):
                if k not in names:
                    names.append(k)
        for r in rows:
            b, _, k = r["figure"].partition(".")
            if b == bench and k not in names:
                names.append(k)
        label = run if iin is None else "conv %s" % iin
        for k in names:
            judging = [r for r in rows if r["figure"] == "%s.%s" % (bench, k)]
            used = [r for r in judging if any(applies(r, c, iin)[0] for c in CROSSINGS)]
            if not used:
                cells = [fmt((logs[c][0] or {}).get(k)) for c in CROSSINGS]
                # a row that judges this figure at other corners or currents only
                own = [r for r in judging if not r.get("samples")]
                if own:
                    why = applies(own[0], CROSSINGS[0], iin)[1]
                    lines.append("| %s | %s | %s (not judged: %s) | %s | %s |" % (
                        label, k, own[0]["name"], why, limit_text(own[0]), " | ".join(cells)))
                elif show_all:
                    lines.append("| %s | %s | (none) | | %s |" % (label, k, " | ".join(cells)))
                continue
            for r in used:
                cells = []
                for c in CROSSINGS:
                    figs = logs[c][0] or {}
                    v = figs.get(k)
                    ok, why = applies(r, c, iin)
                    if not ok:
                        cells.append(fmt(v) + " (not judged)" if v is not None else "none")
                        continue
                    if v is None:
                        cells.append("**none**")
                        broken.append("%s at %s: no figure %s for row %s" % (run, c, k, r["name"]))
                        continue
                    if met(r, v):
                        m = margin(r, v)
                        cells.append(fmt(v))
                        if m < 0.05 and r.get("unit"):
                            near.append((r["name"], c, iin, worst(r, v), m))
                    else:
                        cells.append("**%s missed**" % fmt(v))
                        misses.append((r["name"], c, iin, worst(r, v), limit_text(r)))
                lines.append("| %s | %s | %s | %s | %s |" % (
                    label, k, r["name"] + (" (stretch)" if r.get("stretch") else ""), limit_text(r), " | ".join(cells)))
    print("\n".join(lines))
    print()
    unlisted = []
    for name, c, iin, v, lim in misses:
        key = "crossing_" + name
        if key not in pending_keys:
            unlisted.append(key)
        print("MISSED %s at %s%s: %s against %s (signoff/pending: %s)" % (
            name, c, "" if iin is None else " iin=" + iin, fmt(v), lim,
            key if key in pending_keys else "NOT LISTED"))
    for name, c, iin, v, m in near:
        print("NEAR %s at %s%s: %s, %.1f%% of its limit left" % (
            name, c, "" if iin is None else " iin=" + iin, fmt(v), 100 * m))
    for b in broken:
        print("FAILED RUN " + b)
    print("crossings: %d misses, %d within 5%% of a limit, %d failed runs or figures; %s" % (
        len(misses), len(near), len(broken),
        "misses not in signoff/pending: " + ", ".join(sorted(set(unlisted))) if unlisted else "every miss is in signoff/pending"))
    sys.exit(1 if broken or unlisted else 0)


if __name__ == "__main__":
    main()
