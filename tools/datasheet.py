#!/usr/bin/env python3
"""Write doc/datasheet.rst from its template and the sign-off run's figures."""
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from yerix import model  # noqa: E402

CONFIGS = {"yerix": ROOT / "signoff" / "yerix.toml", "csarray": ROOT / "signoff" / "csarray.toml"}
TEMPLATE = ROOT / "doc" / "datasheet.rst.in"


class DatasheetError(Exception):
    pass


def rows_of(config):
    """Every [[spec]] row of a configuration and the files it includes, in order."""
    data = tomllib.loads(config.read_text())
    rows = []
    include = data.get("include")
    if include:
        rows += rows_of(ROOT / include)
    return rows + data.get("spec", [])


def values_of(path):
    if not path.exists():
        raise DatasheetError("%s is missing; run signoff run first" % path)
    with path.open() as handle:
        table = list(csv.DictReader(handle))
    if not table or set(table[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise DatasheetError("%s is not a sign-off values table" % path)
    values = {}
    for entry in table:
        try:
            value = float(entry["value"])
        except ValueError:
            raise DatasheetError("%s: row %s has no number: %r" % (path, entry["row"], entry["value"])) from None
        values.setdefault(entry["row"], []).append((entry["where"], value, entry["unit"]))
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


def worst(row, entries):
    # the value nearest its limit, or past it
    if "min" in row and "max" in row:
        low = min(entries, key=lambda entry: entry[1])
        high = max(entries, key=lambda entry: entry[1])
        return (low, high)
    if "min" in row:
        return (min(entries, key=lambda entry: entry[1]),)
    return (max(entries, key=lambda entry: entry[1]),)


def met(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def source(config_name, row):
    if row["figure"].startswith("model."):
        return "model"
    if config_name == "csarray":
        return "extracted array"
    return "transistors"


def pending_rows():
    keys = set()
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip():
            keys.add(line.split()[0])
    return keys


def electrical(values):
    pending = pending_rows()
    header = ("Row", "Limit", "Worst", "Where", "Source", "Status")
    table = []
    for name, config in CONFIGS.items():
        for row in rows_of(config):
            entries = values[name].get(row["name"])
            if not entries:
                status = "pending" if "%s:spec:%s" % (name, row["name"]) in pending else "no value"
                table.append((row["about"], limit_text(row), "no value", "", source(name, row), status))
                continue
            chosen = worst(row, entries)
            figure = " to ".join("%.4g" % entry[1] for entry in chosen) + (" " + row["unit"] if row.get("unit") else "")
            where = ", ".join(entry[0] for entry in chosen)
            status = "met" if all(met(row, entry[1]) for entry in entries) else "missed"
            if row.get("stretch"):
                status += " (stretch)"
            if "min" not in row and "max" not in row:
                status = "reported"
            table.append((row["about"], limit_text(row), figure, where, source(name, row), status))
    return rst_table(header, table)


def rst_table(header, table):
    # a list table keeps long row descriptions readable
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + table:
        lines.append("   * - %s" % cells[0])
        lines += ["     - %s" % cell for cell in cells[1:]]
    return "\n".join(lines)


def unary_delay(build):
    folders = sorted((build / "yerix" / "spec" / "model").glob("tt*"))
    if not folders:
        raise DatasheetError("no typical run of the model bench under %s" % build)
    parameters = model.read(folders[0] / "model_parameters.txt")
    step = parameters.step[("unary", "up")]
    return "%.2f ns (delay and half the fast step of a unary cell, model bench, %s)" % (
        (step.delay + 0.693 * step.tau) * 1e9, folders[0].name.replace("_", " "))


def main():
    build = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff"
    run = sys.argv[2] if len(sys.argv) > 2 else None
    if not run:
        sys.exit("datasheet: name the run that made the figures, for example 'the clean-clone CI run of commit abc1234'")
    values = {name: values_of(build / name / "spec" / "values.csv") for name in CONFIGS}
    text = TEMPLATE.read_text()
    notice = (".. Generated by tools/datasheet.py from doc/datasheet.rst.in and the sign-off\n"
              ".. figures of %s. Edit the template, not this file.\n\n" % run)
    text = text.replace("@RUN@", "Every figure in this datasheet comes from %s (``signoff run`` of "
                        "``signoff/yerix.toml`` and ``signoff/csarray.toml``)." % run)
    text = text.replace("@ELECTRICAL@", electrical(values))
    text = text.replace("@DELAY@", unary_delay(build))
    if re.search(r"@[A-Z]+@", text):
        raise DatasheetError("unfilled field in the template: %s" % re.search(r"@[A-Z]+@", text).group(0))
    (ROOT / "doc" / "datasheet.rst").write_text(notice + text)
    print("datasheet: doc/datasheet.rst written from %s" % build)


if __name__ == "__main__":
    main()
