#!/usr/bin/env python3
"""Flow bench of the logic"""
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "build/flow/results/ihp-sg13g2/yerix_logic/base"
LOGS = ROOT / "build/flow/logs/ihp-sg13g2/yerix_logic/base"
REPORTS = ROOT / "build/flow/reports/ihp-sg13g2/yerix_logic/base"
CORNERS = ("slow", "fast")

# What the step bench simulates between the d_cosim core and the ON and BIN
# pins (benches/logic.inc): the 10 ps input bridge, the 100 ps output ramp to
# its midpoint, and sg13g2_buf_2 at 60 ps input slew and least load in the
# kit's sg13g2_stdcell_fast_1p32V_m40C Liberty.
STEP_CHAIN_PS = 10 + 50 + 56

SLACK_HEADER = re.compile(r"report: slack (max|min) (slow|fast)")
SLACK_ROW = re.compile(r"(\S+)\s+(-?\d+(?:\.\d+)?)")
SHORTEST_HEADER = "report: shortest output fast"
ARRIVAL = re.compile(r"(-?\d+\.\d+)\s+data arrival time")
LOGIC_DELAY = re.compile(r"(?m)^alterparam logicdelay=(\d+(?:\.\d+)?)p\s*$")


DRC_CATEGORY = re.compile(r"<name>([^<]+)</name>\s*<description>([^<]*)</description>")
DRC_ITEM = re.compile(r"<item>.*?<category>'?([^<']+)'?</category>.*?</item>", re.S)


class ReportError(Exception):
    pass


def parse_report(text):
    """Worst setup and hold slack over both corners, and the shortest fast output arrival, in ns."""
    slack = {}
    section, lines = None, []
    sections = []
    for line in text.splitlines():
        if line.startswith("report: "):
            sections.append((section, lines))
            section, lines = line.strip(), []
        else:
            lines.append(line)
    sections.append((section, lines))

    arrival = None
    for header, body in sections:
        if header is None:
            continue
        match = SLACK_HEADER.fullmatch(header)
        if match:
            key = (match.group(1), match.group(2))
            if key in slack:
                raise ReportError("two sections for %s %s" % key)
            values = []
            for line in body:
                row = SLACK_ROW.fullmatch(line.strip())
                if row and row.group(1) not in ("Group", "Slack"):
                    values.append(float(row.group(2)))
            if not values:
                raise ReportError("no slack under %r" % header)
            slack[key] = min(values)
        elif header == SHORTEST_HEADER:
            text_body = "\n".join(body)
            if "Path Type: min" not in text_body or "Corner: fast" not in text_body:
                raise ReportError("the shortest output path is not a min path at the fast corner")
            found = ARRIVAL.findall(text_body)
            if not found:
                raise ReportError("no data arrival time for the shortest output")
            arrival = float(found[0])
        else:
            raise ReportError("unknown section %r" % header)

    for kind in ("max", "min"):
        for corner in CORNERS:
            if (kind, corner) not in slack:
                raise ReportError("no %s slack at the %s corner" % (kind, corner))
    if arrival is None:
        raise ReportError("no shortest output path")
    setup = min(slack[("max", corner)] for corner in CORNERS)
    hold = min(slack[("min", corner)] for corner in CORNERS)
    return setup, hold, arrival


def violations(route, final, drc_report):
    """Route DRC errors, antenna nets and electrical rule violations of the final layout."""
    if "detailedroute__route__drc_errors" not in route:
        raise ReportError("detailedroute__route__drc_errors is missing from the flow metrics")
    listed = len(re.findall(r"(?m)^\s*violation type", drc_report))
    total = max(int(route["detailedroute__route__drc_errors"]), listed)
    keys = [(route, "detailedroute__antenna__violating__nets"),
            (final, "finish__timing__drv__max_slew"),
            (final, "finish__timing__drv__max_cap"),
            (final, "finish__timing__drv__max_fanout")]
    for metrics, key in keys:
        if key not in metrics:
            raise ReportError("%s is missing from the flow metrics" % key)
        total += int(metrics[key])
    return total


def layout_rules(lyrdb):
    """KLayout items of the final GDS, as (density, other) counts."""
    if "<report-database>" not in lyrdb or "</report-database>" not in lyrdb:
        raise ReportError("the KLayout DRC report is not a whole report database")
    descriptions = dict(DRC_CATEGORY.findall(lyrdb))
    density, other = 0, 0
    for category in DRC_ITEM.findall(lyrdb):
        if category not in descriptions:
            raise ReportError("KLayout item of unknown rule %s" % category)
        text = descriptions[category].lower()
        if "density" in text or "coverage ratio" in text:
            density += 1
        else:
            other += 1
    return density, other


def step_logic_delay(text):
    """The minimum logic delay that the step bench simulates, in ps."""
    found = LOGIC_DELAY.findall(text)
    if len(found) != 1:
        raise ReportError("step bench: expected one alterparam logicdelay line, found %d" % len(found))
    return float(found[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow_bench"))
    folder.mkdir(parents=True, exist_ok=True)

    # check the tools
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            sys.exit("flow: %s is not on the PATH" % tool)
    if not os.environ.get("FLOW_HOME"):
        sys.exit("flow: FLOW_HOME is not set")

    # run the stock flow to the final layout
    print("flow: running flow/run.sh", file=sys.stderr)
    with open(folder / "flow.log", "w") as log:
        result = subprocess.run([str(ROOT / "flow/run.sh")], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        sys.exit("flow: flow/run.sh failed (exit %d), see %s" % (result.returncode, folder / "flow.log"))
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (RESULTS / name).is_file():
            sys.exit("flow: %s is missing" % (RESULTS / name))
    for name in ("5_route_drc.rpt", "6_drc.lyrdb"):
        if not (REPORTS / name).is_file():
            sys.exit("flow: %s is missing" % (REPORTS / name))

    # time the final layout at each corner
    print("flow: timing 6_final.odb at slow and fast", file=sys.stderr)
    environment = dict(os.environ, FLOW_RESULTS=str(RESULTS))
    result = subprocess.run(["openroad", "-no_init", "-exit", str(ROOT / "flow/report.tcl")],
                            cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "report.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?m)^\[ERROR", result.stdout + result.stderr):
        sys.exit("flow: the timing report failed, see %s" % (folder / "report.log"))
    report = result.stdout[result.stdout.find("report: "):] if "report: " in result.stdout else ""
    try:
        setup, hold, arrival = parse_report(report)
        route = json.loads((LOGS / "5_2_route.json").read_text())
        final = json.loads((LOGS / "6_report.json").read_text())
        count = violations(route, final, (REPORTS / "5_route_drc.rpt").read_text())
        density, other = layout_rules((REPORTS / "6_drc.lyrdb").read_text())
        step_delay = step_logic_delay((ROOT / "benches/step.sp").read_text())
        power = final["finish__power__total"]
    except (ReportError, OSError, KeyError, ValueError) as error:
        sys.exit("flow: %s" % error)

    # the step bench must not simulate a shorter logic delay than the layout has
    shortest_ps = arrival * 1e3
    print("flow: shortest fast clock-to-output %.1f ps, step bench simulates %.1f ps"
          % (shortest_ps, step_delay + STEP_CHAIN_PS), file=sys.stderr)
    if shortest_ps < step_delay + STEP_CHAIN_PS:
        sys.exit("flow: the shortest fast clock-to-output delay, %.1f ps, is below the step bench's %.1f ps"
                 % (shortest_ps, step_delay + STEP_CHAIN_PS))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("flow: %.1f CPU s" % (usage.ru_utime + usage.ru_stime), file=sys.stderr)
    print("setup_slack_ns = %.4f" % setup)
    print("hold_slack_ns = %.4f" % hold)
    print("violations = %d" % (count + other))
    # Density and coverage are rules of the whole chip, over its fill, so a
    # bare block breaks them. They are printed apart and counted in no row.
    print("density_rules = %d" % density)
    print("shortest_output_ns = %.4f" % arrival)
    # fast corner, 1.32 V and -40 C: the flow reports power at its last corner only
    print("power_mw = %.5f" % (float(power) * 1e3))


if __name__ == "__main__":
    main()
