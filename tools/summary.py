#!/usr/bin/env python3
"""Figures against limits of a characterisation or sign-off run."""
import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = {"yerix": ROOT / "signoff" / "yerix.toml", "csarray": ROOT / "signoff" / "csarray.toml"}
PENDING = ROOT / "signoff" / "pending"
LOGS = ("run.log", "post.log", "command.log")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(%s)(?![\w.])" % NUMBER)

# The plan's limits of figures that no locked row judges yet, by pending key
PLANNED = {
    "held_output": {"figure": "step.held_disturbance_lsb", "max": 0.1, "unit": "LSB"},
}


class SummaryError(Exception):
    pass


def load_config(path):
    data = tomllib.loads(path.read_text())
    include = data.get("include")
    if include:
        below = load_config(ROOT / include)
        data["spec"] = below.get("spec", []) + data.get("spec", [])
        data["bench"] = below.get("bench", []) + data.get("bench", [])
    return data


def rows_of(config):
    return load_config(config).get("spec", [])


def benches_of(config):
    return [bench["name"] for bench in load_config(config).get("bench", [])]


def pending_keys():
    keys = {}
    for line in PENDING.read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition(" ")
            keys[key] = reason.strip()
    return keys


def where_of(folder_name):
    return folder_name.replace("_sample_", " sample ").replace("_temp_", " temp=").replace("_vdd_", " vdd=")


def printed(spec_folder, bench):
    """Every 'name = number' that the runs of a bench printed, by name, with the run's folder."""
    found = {}
    for run in sorted((spec_folder / bench).glob("*/")):
        for log in LOGS:
            path = run / log
            if not path.exists():
                continue
            for line in path.read_text(errors="replace").splitlines():
                match = VALUE.match(line)
                if match:
                    found.setdefault(match[1].lower(), []).append((where_of(run.name), float(match[2])))
    return found


def judged(spec_folder):
    """The row values that signoff wrote to values.csv, by row."""
    path = spec_folder / "values.csv"
    values = {}
    if not path.exists():
        return values
    with path.open() as handle:
        for entry in csv.DictReader(handle):
            values.setdefault(entry["row"], []).append((entry["where"], float(entry["value"])))
    return values


def limit_text(row):
    unit = " " + row["unit"] if row.get("unit") else ""
    if "min" in row and "max" in row:
        return "%g to %g%s" % (row["min"], row["max"], unit)
    if "max" in row:
        return "at most %g%s" % (row["max"], unit)
    if "min" in row:
        return "at least %g%s" % (row["min"], unit)
    return "reported"


def margin(row, value):
    # a row with no limit reports its greatest value
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins) if margins else -value


def worst(row, entries):
    """The entry nearest its limit or past it; for a row with both limits, the lowest and the highest."""
    if "min" in row and "max" in row:
        low, high = min(entries, key=lambda entry: entry[1]), max(entries, key=lambda entry: entry[1])
        return [low] if low[1] == high[1] else [low, high]
    return [min(entries, key=lambda entry: margin(row, entry[1]))]


def figure_text(row, chosen):
    unit = " " + row["unit"] if row.get("unit") else ""
    return " to ".join("%.4g" % entry[1] for entry in chosen) + unit


class Run:
    """One folder of runs: make's characterisation (one signoff sim folder a bench) or a sign-off run."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.list = self.folder / "benches.txt"
        if self.list.exists():
            self.kind = "characterisation"
            self.entries = [line.split(":", 1) for line in self.list.read_text().split()]
        elif any((self.folder / name / "report.json").exists() for name in CONFIGS):
            self.kind = "sign-off"
            self.entries = [(str(config.relative_to(ROOT)), bench)
                            for config in CONFIGS.values() for bench in benches_of(config)]
        else:
            raise SummaryError("%s holds neither benches.txt (make) nor a sign-off report" % self.folder)

    def spec_folder(self, config, bench):
        if self.kind == "characterisation":
            return self.folder / bench / "spec"
        return self.folder / Path(config).stem / "spec"

    def bench_config(self, bench):
        for config, name in self.entries:
            if name == bench:
                return config
        return None

    def values(self, name, row):
        """A row's values: those signoff judged, else the figure as its bench printed it."""
        bench, _, figure = row["figure"].rpartition(".")
        config = self.bench_config(bench)
        if config is None:
            return [], ""
        spec = self.spec_folder(config, bench)
        entries = judged(spec).get(name, [])
        if entries:
            return entries, ""
        entries = printed(spec, bench).get(figure.lower(), [])
        return entries, "as printed" if entries else ""

    def figure(self, bench, name):
        config = self.bench_config(bench)
        if config is None:
            return []
        return printed(self.spec_folder(config, bench), bench).get(name.lower(), [])

    def bench_failures(self):
        """Benches that could not run or whose runs failed, with the reason."""
        failures = []
        for config, bench in self.entries:
            if self.kind == "sign-off":
                continue
            log = self.folder / ("%s.log" % bench)
            status = self.folder / ("%s.status" % bench)
            if not status.exists() or not log.exists():
                failures.append((bench, "no exit status; a build step failed or make stopped before it ended"))
                continue
            text = log.read_text(errors="replace")
            lines = text.splitlines()
            code = int(status.read_text().split()[0])
            unmeasured = [line for line in lines if re.match(r"row \S+, not measured", line)]
            # signoff sim prints a run's fault in place of its figures
            fault = re.compile(r"%s \S.*: (\d+ of \d+ runs failed|.*; see )" % re.escape(bench))
            faulted = [line for line in lines if fault.match(line)]
            missed = [line for line in lines if re.match(r"row \S+, missed", line)]
            if "Not a sign-off." not in text:
                failures.append((bench, lines[-1] if lines else "signoff sim printed nothing"))
            elif unmeasured or faulted:
                failures.append((bench, (faulted or unmeasured)[0]))
            elif code != 0 and not missed:
                failures.append((bench, "signoff sim ended with status %d; see %s" % (code, log)))
        return failures

    def verdicts(self):
        if self.kind != "sign-off":
            return []
        verdicts = []
        for name in CONFIGS:
            report = self.folder / name / "report.json"
            if report.exists():
                verdicts.append("%s %s" % (name, json.loads(report.read_text())["verdict"]))
        return verdicts


def rows_table(run, pending):
    """One line a row: limit, worst figure, where, status."""
    table = []
    missed = []
    for config_name, config in CONFIGS.items():
        for row in rows_of(config):
            entries, how = run.values(row["name"], row)
            key = "%s:spec:%s" % (config_name, row["name"])
            if not entries:
                status = "pending" if key in pending else "no value"
                table.append((row["name"], limit_text(row), "none", "", status))
                if status == "no value":
                    missed.append(row["name"])
                continue
            chosen = worst(row, entries)
            where = ", ".join(entry[0] for entry in chosen)
            if how and row.get("samples"):
                where += " (no mismatch)"
            within = all(margin(row, entry[1]) >= 0 for entry in entries)
            if "min" not in row and "max" not in row:
                status = "reported"
            elif within:
                status = "met"
            elif key in pending:
                status = "pending"
            else:
                status = "missed"
                if not row.get("stretch"):
                    missed.append(row["name"])
            if row.get("stretch"):
                status += " (stretch)"
            table.append((row["name"], limit_text(row), figure_text(row, chosen), where, status))

    # add the figures that only the plan bounds
    for key, row in PLANNED.items():
        bench, _, name = row["figure"].rpartition(".")
        entries = run.figure(bench, name)
        if not entries:
            table.append((key, limit_text(row), "none", "", "pending, not in this run"))
            continue
        chosen = worst(row, entries)
        state = "met" if all(margin(row, entry[1]) >= 0 for entry in entries) else "pending"
        table.append((key, limit_text(row), figure_text(row, chosen), ", ".join(entry[0] for entry in chosen), state))
    return table, missed


def print_table(header, table):
    widths = [max(len(str(cells[column])) for cells in [header] + table) for column in range(len(header))]
    for cells in [header] + table:
        print("  " + "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip())


def summary(folder):
    run = Run(folder)
    pending = pending_keys()
    print("")
    print("Summary of %s (%s)" % (folder, run.kind))

    # list the benches that failed
    failures = run.bench_failures()
    if run.kind == "characterisation":
        ends = [path.stat().st_mtime for path in run.folder.glob("*.status")]
        minutes = (max(ends) - run.list.stat().st_mtime) / 60 if ends else 0.0
        print("Benches: %d, of which %d failed or did not run, in %.0f minutes" % (
            len(run.entries), len(failures), minutes))
        for bench, reason in failures:
            print("  failed %s: %s" % (bench, reason))
    for verdict in run.verdicts():
        print("Verdict: %s" % verdict)

    # judge each row
    table, missed = rows_table(run, pending)
    print_table(("Row", "Limit", "Figure", "Where", "Status"), table)

    # name the pending keys that are not rows
    rows = {row["name"] for config in CONFIGS.values() for row in rows_of(config)}
    others = [key for key in pending if key.rpartition(":")[2] not in rows]
    print("Pending in signoff/pending: %s" % ", ".join(others or ["none"]))

    if failures or missed:
        print("summary: %d of %d benches failed, %d rows missed or without a value (%s)" % (
            len(failures), len(run.entries), len(missed), ", ".join(missed) or "none"))
        return 1
    if run.kind == "characterisation":
        print("summary: every bench ran, and every row is met, reported or pending")
    else:
        print("summary: every row is met, reported or pending")
    return 0


def bench_list(first):
    """config:bench of every bench of both configurations, those named in first in that order."""
    entries = []
    for config in (CONFIGS["yerix"], CONFIGS["csarray"]):
        entries += [(str(config.relative_to(ROOT)), bench) for bench in benches_of(config)]
    order = {name: index for index, name in enumerate(first)}
    known = {bench for _, bench in entries}

    # a name that no configuration holds is still run, so that signoff reports it
    entries += [("signoff/yerix.toml", name) for name in first if name not in known]
    entries.sort(key=lambda entry: order.get(entry[1], len(order)))
    return ["%s:%s" % entry for entry in entries]


def main():
    parser = argparse.ArgumentParser(prog="tools/summary.py")
    parser.add_argument("folder", nargs="?", help="make's characterisation folder or a sign-off run folder")
    parser.add_argument("--list", nargs="*", metavar="BENCH", help="print config:bench of every bench, these first")
    arguments = parser.parse_args()
    if arguments.list is not None:
        print(" ".join(bench_list(arguments.list)))
        return 0
    if not arguments.folder:
        parser.error("name a run folder")
    try:
        return summary(arguments.folder)
    except SummaryError as error:
        print("summary: %s" % error, file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
