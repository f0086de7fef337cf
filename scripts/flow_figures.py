#!/usr/bin/env python3
"""Figures of the logic's OpenROAD flow (`make flow`), from its reports.

Usage: make flow; python3 scripts/flow_figures.py $?

Reads build/flow/ (or FLOW_DIR) after the flow and prints "name = number":
  failures        problems: the flow's exit status not 0 (one), and each
                  report section below that is missing or unparsed (one each)
  setup_slack_ns  worst max-delay slack (setup, recovery, the SDC's
                  set_max_delay bounds), over the slow and fast corners both
                  loaded: report_checks -path_delay max of the final report
  hold_slack_ns   worst min-delay slack (hold, removal), the same way
  drc             violations in the final detailed-route DRC report
                  (reports/5_route_drc.rpt), equal to the router's last count
  antenna         nets that break the antenna rule after detailed routing
                  (check_antennas; antenna_pins: the pins)
  cells           standard cells placed, taps and buffers included, fillers
                  excluded (report_cell_usage; taps: the taps among them)
  power_uw_CORNER total power at each corner of report_power, with the
                  activity that flow/power.tcl set
Exits non-zero when any problem is counted: a missing or unparsed section is
never read as a zero.
"""
import os
import re
import sys

CORNERS = ["slow", "fast"]
problems = []
figures = []


def problem(why):
    problems.append(why)
    print(f"flow_figures: {why}")


def read(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        problem(f"cannot read {path}: {e.strerror}")
        return None


def section(text, title, path):
    """The body of the report section headed 'finish TITLE', or None."""
    m = re.search(r"^=+\nfinish " + re.escape(title) + r"\n-+\n(.*?)(?=^=+\n|\Z)",
                  text, re.M | re.S)
    if not m:
        problem(f"no section 'finish {title}' in {path}")
        return None
    return m.group(1)


def slacks(body, title):
    found = [float(v) for v in re.findall(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)", body, re.M)]
    if not found:
        problem(f"no slack in section '{title}'")
    return found


def main():
    if len(sys.argv) != 2 or not re.fullmatch(r"\d+", sys.argv[1]):
        sys.exit("usage: flow_figures.py FLOW_EXIT_STATUS")
    status = int(sys.argv[1])
    if status != 0:
        problem(f"the flow exited with status {status}")
    top = os.environ.get("FLOW_DIR", "build/flow")
    reports, logs = os.path.join(top, "reports"), os.path.join(top, "logs")

    # timing and power: the final report, both corners loaded
    log6 = read(os.path.join(logs, "6_report.log"))
    if log6 is not None:
        for c in CORNERS:
            if not re.search(rf"^read_liberty -corner {c} \S+", log6, re.M):
                problem(f"the final report did not load the {c} corner")
    rpt = os.path.join(reports, "6_finish.rpt")
    text = read(rpt)
    if text is not None:
        body = section(text, "report_checks -path_delay max", rpt)
        if body is not None:
            s = slacks(body, "report_checks -path_delay max")
            if s:
                figures.append(("setup_slack_ns", min(s)))
                ws = section(text, "report_worst_slack", rpt)
                m = ws and re.search(r"^worst slack max (-?\d+\.\d+)", ws, re.M)
                if not m:
                    problem("no 'worst slack max' in section 'report_worst_slack'")
                elif abs(float(m.group(1)) - min(s)) > 0.005:
                    problem(f"worst slack {m.group(1)} is not the worst path's {min(s)}")
        body = section(text, "report_checks -path_delay min", rpt)
        if body is not None:
            s = slacks(body, "report_checks -path_delay min")
            if s:
                figures.append(("hold_slack_ns", min(s)))
        body = section(text, "report_power", rpt)
        if body is not None:
            for c in CORNERS:
                m = re.search(rf"^Corner: {c}\n.*?^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s",
                              body, re.M | re.S)
                try:
                    watts = float(m.group(1)) if m else None
                except ValueError:
                    watts = None
                if watts is None or watts <= 0:
                    problem(f"no total power for corner {c} in section 'report_power'")
                else:
                    figures.append((f"power_uw_{c}", watts * 1e6))

    # DRC: the final detailed-route report, and the router's last count
    drc_rpt = os.path.join(reports, "5_route_drc.rpt")
    drc = read(drc_rpt)
    route = read(os.path.join(logs, "5_2_route.log"))
    if drc is not None and route is not None:
        counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route)
        in_rpt = len(re.findall(r"^\s*violation type:", drc, re.M))
        if not counts:
            problem("no violation count (DRT-0199) in logs/5_2_route.log")
        elif int(counts[-1]) != in_rpt:
            problem(f"{drc_rpt} lists {in_rpt} violations, the router counted {counts[-1]}")
        else:
            figures.append(("drc", in_rpt))

    # antenna: check_antennas after detailed routing (its report file lists
    # the violations; the log gives the counts)
    if read(os.path.join(reports, "drt_antennas.log")) is not None and route is not None:
        nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", route)
        pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations", route)
        if not nets or not pins:
            problem("no antenna counts (ANT-0001, ANT-0002) in logs/5_2_route.log")
        else:
            figures.append(("antenna", int(nets[-1])))
            figures.append(("antenna_pins", int(pins[-1])))

    # cells: report_cell_usage in the final report's log
    if log6 is not None:
        m = re.search(r"^Cell type report:.*?\n(.*?)^\s*Total\s+(\d+)\s", log6, re.M | re.S)
        if not m:
            problem("no 'Cell type report' in logs/6_report.log")
        else:
            rows = dict((name.strip(), int(n)) for name, n in
                        re.findall(r"^\s+([A-Za-z][A-Za-z -]*?)\s+(\d+)\s+\d+\.\d+\s*$", m.group(1), re.M))
            total = int(m.group(2))
            if sum(rows.values()) != total or "Tap cell" not in rows:
                problem("the cell type report does not add up or has no taps")
            else:
                figures.append(("cells", total - rows.get("Fill cell", 0)))
                figures.append(("taps", rows["Tap cell"]))

    for name, value in figures:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"failures = {len(problems)}")
    sys.exit(1 if problems else 0)


if __name__ == "__main__":
    main()
