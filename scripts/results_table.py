#!/usr/bin/env python3
"""Write README.md's results from the sign-off runs of one commit.

Usage: python3 scripts/results_table.py [RUNS COMMIT]
  default: the runs of the last `make test` in this tree (build/signoff/:
  NAME/spec/table.md, NAME/spec/values.csv and NAME.log for NAME =
  sukdecade, bank, scamp), made on HEAD; or the build/signoff folder of a
  run made in a clean clone of COMMIT.

The results go between the README's markers `<!-- results:begin -->` and
`<!-- results:end -->`, headed by the commit and each run's last line, so
the README names the run that made each figure. They lead with the
specification's rows (the [[spec]] rows of the locked limits file, in its
order), then the project's own rows, then the drawn blocks' own runs. Each
row says what it was judged on: the bench's view from BENCH_VIEW below,
checked against the netlist that signoff reports for the row in values.csv
('configured': every block the bench holds on its configured netlist, here
the drawn blocks' extraction; 'schematic': at least one block on its
schematic; 'layout': the drawn block's own extraction, in its kind-analog
configuration). A bench missing from BENCH_VIEW, a row with no figure in the
run, or a view that disagrees with signoff's report stops the script with
no output. The commit is read with git; a work tree with changes is refused.
"""
import csv
import pathlib
import subprocess
import sys
import tomllib

BEGIN, END = "<!-- results:begin -->", "<!-- results:end -->"

CONFIGS = [("sukdecade", "the whole specification"),
           ("bank", "the drawn bank alone: DRC, LVS, extraction and its own rows"),
           ("scamp", "the drawn scamp alone: DRC, LVS, extraction and its own row")]

# What each bench holds, as its deck or command does: (view, netlist that
# signoff must report for its rows). The core is bank + scamp, drawn and
# extracted (capacitance); cmp, cmpn, clkgen, itest and bias have no layout.
CORE_AND_SCH = "extracted core (bank, scamp); the other blocks on their schematics"
BENCH_VIEW = {
    "conv": (CORE_AND_SCH, "schematic"),
    "conv_fine": (CORE_AND_SCH, "schematic"),
    "loadstep_fine": (CORE_AND_SCH, "schematic"),
    "power": (CORE_AND_SCH, "schematic"),
    "loadstep": (CORE_AND_SCH, "schematic"),
    "loadstep_frc": (CORE_AND_SCH, "schematic"),
    "testmode": (CORE_AND_SCH, "schematic"),
    "scamp": ("extracted scamp; clkgen and the comparators on their schematics", "schematic"),
    "noise": ("extracted bank and scamp (.noise); the OTA alone of the phase-2 run from "
              "spice/scamp.spice", "configured"),
    "bank": ("extracted bank", "configured"),
    "drift": ("extracted bank; itest and bias on their schematics", "schematic"),
    "itest": ("schematic (itest, bias)", "schematic"),
    "cmp": ("schematic (cmp, cmpn)", "schematic"),
    "cmp_op": ("schematic (cmp, cmpn)", "schematic"),
    "ota_op": ("schematic (the OTA, the comparators)", "schematic"),
    "clkgen": ("schematic (clkgen)", "schematic"),
    "bias": ("schematic (bias)", "schematic"),
    "model": ("model against transistors (extracted core; the other blocks on their "
              "schematics)", "schematic"),
    "trim": ("model (its parameters from transistor runs at the corner: extracted core, "
             "the other blocks on their schematics)", "schematic"),
    "refresh": ("model (its parameters from transistor runs at the corner and at the "
                "corner's process, 27 C and 1.8 V: extracted core, the other blocks on their "
                "schematics)", "schematic"),
    "ctrl": ("RTL (rtl/ctrl.sv in Icarus)", None),
    "flow": ("the logic routed on sky130hd (OpenROAD)", None),
    "bank_pins": ("extracted bank", "layout"),
    "bank_wiring": ("drawn bank (Magic's resistance extraction)", "layout"),
    "scamp_ped": ("extracted scamp", "layout"),
}


def verdict_of(log):
    """The last SIGNOFF line of a run's log, or '' when there is none."""
    if not log.is_file():
        return ""
    lines = [l for l in log.read_text().splitlines() if l.startswith("SIGNOFF ")]
    return lines[-1] if lines else ""


def figures_of(log):
    """The run's 'figures:' line (areas of the drawn cells), or ''."""
    if not log.is_file():
        return ""
    lines = [l for l in log.read_text().splitlines() if l.startswith("figures:")]
    return lines[-1] if lines else ""


def rows_of(cfg):
    """[[spec]] rows of a configuration and the files it includes, in order:
    (name, figure, about, from_lock)."""
    out = []
    data = tomllib.loads(cfg.read_text())
    inc = data.get("include")
    if inc:
        for r in rows_of(pathlib.Path(inc)):
            out.append(r[:3] + (inc.endswith(".limits.toml"),))
    for s in data.get("spec", []):
        out.append((s["name"], s["figure"], s.get("about", ""), False))
    return out


class Missing(Exception):
    pass


def table_for(rows, runs, name):
    """Markdown rows for the given spec rows of run NAME."""
    table = {}
    for l in (runs / name / "spec" / "table.md").read_text().splitlines()[2:]:
        cells = [c.strip() for c in l.strip().strip("|").split(" | ")]
        if len(cells) == 8:
            table[cells[0].replace("\\|", "|")] = cells
    nets = {}
    with open(runs / name / "spec" / "values.csv") as f:
        for r in csv.DictReader(f):
            nets.setdefault(r["row"], set()).add(r["netlist"])
    lines = ["| Row | What | Limit | Worst | Unit | Where | Judged on | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for rname, figure, about, _ in rows:
        bench = figure.split(".")[0]
        if bench not in BENCH_VIEW:
            raise Missing(f"bench {bench} (row {rname}) has no view in BENCH_VIEW")
        view, net = BENCH_VIEW[bench]
        cells = table.get(about.replace("|", "\\|")) or table.get(about)
        if cells is None:
            raise Missing(f"row {rname} is not in {name}'s table.md")
        got = nets.get(rname)
        if not got:
            raise Missing(f"row {rname} has no value in {name}'s values.csv")
        if net is not None and got != {net}:
            raise Missing(f"row {rname}: signoff reports netlist {sorted(got)}, "
                          f"BENCH_VIEW says {net}")
        _, limit, worst, unit, where, _, _, status = cells
        status = status.replace(" on the schematic", "")
        lines.append(f"| {rname} | {about.replace('|', '/')} | {limit} | {worst} | {unit} | "
                     f"{where} | {view} | {status} |")
    return "\n".join(lines)


def main(argv):
    runs = pathlib.Path(argv[1] if len(argv) > 1 else "build/signoff")
    given_commit = argv[2] if len(argv) > 2 else None
    for name, _ in CONFIGS:
        for f in (runs / name / "spec" / "table.md", runs / name / "spec" / "values.csv"):
            if not f.is_file():
                print(f"results_table: {f} is missing: run `make test` first", file=sys.stderr)
                return 1
        if not verdict_of(runs / f"{name}.log"):
            print(f"results_table: no verdict in {runs / (name + '.log')}", file=sys.stderr)
            return 1
    if given_commit:
        commit = subprocess.run(["git", "rev-parse", "--short=12", given_commit],
                                capture_output=True, text=True, check=True).stdout.strip()
    else:
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
        if dirty:
            print("results_table: the work tree has changes; commit first", file=sys.stderr)
            return 1
        commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"],
                                capture_output=True, text=True, check=True).stdout.strip()
    try:
        main_rows = rows_of(pathlib.Path("signoff/sukdecade.toml"))
        spec = [r for r in main_rows if r[3]]
        own = [r for r in main_rows if not r[3]]
        log = runs / "sukdecade.log"
        parts = [f"From `make test` on commit `{commit}`: the three sign-off runs, each "
                 "with its last line. Generated by scripts/results_table.py.",
                 f"**The specification's rows** (signoff/sukdecade.limits.toml, locked), "
                 f"run sukdecade: `{verdict_of(log)}`\n\n" + table_for(spec, runs, "sukdecade"),
                 "**The project's own rows** (signoff/sukdecade.toml), same run:\n\n"
                 + table_for(own, runs, "sukdecade")]
        for name, what in CONFIGS[1:]:
            log = runs / f"{name}.log"
            fig = figures_of(log)
            rows = rows_of(pathlib.Path(f"signoff/{name}.toml"))
            parts.append(f"**{name}** ({what}): `{verdict_of(log)}`" +
                         (f"; {fig.replace('figures: ', '')}" if fig else "") + "\n\n"
                         + table_for(rows, runs, name))
    except (Missing, OSError, KeyError) as e:
        print(f"results_table: {e}", file=sys.stderr)
        return 1
    block = BEGIN + "\n" + "\n\n".join(parts) + "\n" + END
    readme = pathlib.Path("README.md")
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        print("results_table: README.md has no results markers", file=sys.stderr)
        return 1
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(head + block + tail)
    print(f"README.md: results of commit {commit}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
