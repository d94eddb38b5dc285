#!/usr/bin/env python3
"""Write doc/datasheet.rst from its template and the sign-off run's figures."""
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
import summary  # noqa: E402
from yerix import model  # noqa: E402

TEMPLATE = ROOT / "doc" / "datasheet.rst.in"
LAYOUT = ROOT / "build" / "layout" / "csarray.gds"
NOT_IN_RUN = "not in this run"

# flow corners, as flow/config.mk names their Liberty files
STA_CORNERS = {"slow": "slow corner, 1.08 V and 125 C", "fast": "fast corner, 1.32 V and -40 C"}
SLACK_HEADER = re.compile(r"report: slack (max|min) (slow|fast)")
SLACK_ROW = re.compile(r"(\S+)\s+(-?\d+(?:\.\d+)?)")

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
KIT_DEVICES = {"sg13_lv_nmos": "mos", "sg13_lv_pmos": "mos", "rppd": "resistor", "cap_cmim": "mim"}


class DatasheetError(Exception):
    pass


def corners():
    limits = tomllib.loads((ROOT / "signoff" / "yerix.limits.toml").read_text())
    return [corner["name"] for corner in limits["corner"]]


def rst_table(header, table):
    # a list table keeps long row descriptions readable
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + table:
        lines.append("   * - %s" % cells[0])
        lines += ["     - %s" % cell for cell in cells[1:]]
    return "\n".join(lines)


def area_text(value):
    return "{:,.0f} um2".format(value)


# Electrical rows

def netlist_source(spec_folder, bench):
    """Extracted, schematic or both, from the netlist that a run of the bench simulated."""
    runs = sorted((spec_folder / bench).glob("*/cells.spice"))
    if not runs:
        return "schematic"
    text = runs[0].read_text(errors="replace")
    names = re.findall(r"(?im)^\.subckt\s+(\S+)", text)
    extracted = re.findall(r"(?im)^\*\s*(\S+), extracted by Magic", text)
    if extracted and set(names) <= set(extracted):
        return "extracted"
    if extracted:
        return "%s extracted, other blocks schematic" % ", ".join(extracted)
    return "schematic"


def sta_worst(spec_folder):
    """The flow corner of the least setup (max) and hold (min) slack, from the flow's report."""
    report = next(iter(sorted((spec_folder / "flow").glob("*/report.log"))), None)
    if report is None:
        return {}
    slack, key = {}, None
    for line in report.read_text(errors="replace").splitlines():
        header = SLACK_HEADER.fullmatch(line.strip())
        if header:
            key = (header[1], header[2])
            continue
        if line.startswith("report: "):
            key = None
            continue
        row = SLACK_ROW.fullmatch(line.strip())
        if key and row and row[1] not in ("Group", "Slack"):
            slack.setdefault(key[0], []).append((float(row[2]), key[1]))
    return {kind: min(values)[1] for kind, values in slack.items()}


def source(run, config_name, row):
    bench, _, figure = row["figure"].rpartition(".")
    if bench == "model":
        return "model"
    if bench == "logic":
        return "Icarus"
    spec = run.spec_folder(str(summary.CONFIGS[config_name].relative_to(ROOT)), bench)
    if bench == "flow":
        corner = sta_worst(spec).get({"setup_slack_ns": "max", "hold_slack_ns": "min"}.get(figure, ""))
        if corner:
            return "STA, %s" % STA_CORNERS[corner]
        if figure == "power_mw":
            return "OpenROAD estimate, %s" % STA_CORNERS["fast"]
        return "routed logic (OpenROAD)"
    return netlist_source(spec, bench)


def electrical(run):
    pending = summary.pending_keys()
    header = ("Row", "Limit", "Worst", "Where", "Bench", "Source", "Status")
    table = []
    for name, config in summary.CONFIGS.items():
        for row in summary.rows_of(config):
            bench = row["figure"].rpartition(".")[0]
            entries, how = run.values(row["name"], row)
            key = "%s:spec:%s" % (name, row["name"])
            if not entries:
                status = "pending" if key in pending else "no value"
                table.append((row["about"], summary.limit_text(row), "no value", "", bench, source(run, name, row),
                              status))
                continue
            chosen = summary.worst(row, entries)
            where = ", ".join(entry[0] for entry in chosen)
            if bench in ("logic", "flow"):
                where = "one run, no analog corner"
            elif how and row.get("samples"):
                where += " (no mismatch)"
            within = all(summary.margin(row, entry[1]) >= 0 for entry in entries)
            status = "met" if within else "pending" if key in pending else "missed"
            if "min" not in row and "max" not in row:
                status = "reported"
            if row.get("stretch"):
                status += " (stretch)"
            table.append((row["about"], summary.limit_text(row), summary.figure_text(row, chosen), where, bench,
                          source(run, name, row), status))
    return rst_table(header, table)


# Size

def subckts():
    """Every subcircuit of cells/: its parameter defaults and instance lines."""
    found = {}
    for path in sorted((ROOT / "cells").glob("*.spice")):
        name = None
        for line in path.read_text().splitlines():
            line = line.split(";")[0].strip()
            words = line.split()
            if line.lower().startswith(".subckt"):
                name = words[1].lower()
                found[name] = (dict(word.split("=", 1) for word in words[2:] if "=" in word), [])
            elif line.lower().startswith(".ends"):
                name = None
            elif name and line[:1].lower() == "x":
                found[name][1].append(words)
    return found


def evaluate(text, scope):
    text = re.sub(r"(\d+(?:\.\d+)?(?:e[-+]?\d+)?)([fpnumk])\b", lambda match: "(%s*%g)" % (match[1], SUFFIX[match[2]]),
                  text.strip("{}'"))
    return float(eval(text, {"__builtins__": {}}, scope))


def device_area(cell, scope, cells, skip):
    """Summed W x L in um2 of the kit's MOS, rppd and MIM devices below a cell."""
    totals = {"mos": 0.0, "resistor": 0.0, "mim": 0.0}
    for words in cells[cell][1]:
        model_name = [word for word in words[1:] if "=" not in word][-1].lower()
        if model_name in skip:
            continue
        values = {key: evaluate(text, scope) for key, text in (word.split("=", 1) for word in words if "=" in word)}
        if model_name in KIT_DEVICES:
            totals[KIT_DEVICES[model_name]] += values["w"] * values["l"] * 1e12
        elif model_name in cells:
            inner = {key: evaluate(text, {}) for key, text in cells[model_name][0].items()} | values
            for kind, area in device_area(model_name, inner, cells, skip).items():
                totals[kind] += area
    return totals


def drawn_size():
    if not LAYOUT.exists():
        raise DatasheetError("%s is missing; run make layout first" % LAYOUT.relative_to(ROOT))
    try:
        import klayout.db as db
    except ImportError:
        db = None

    # without KLayout's module, take the size that the layout script printed
    if db is None:
        found = re.search(r"(?m)^csarray: ([\d.]+) x ([\d.]+) um", (LAYOUT.parent / "magic.log").read_text())
        if not found:
            raise DatasheetError("no klayout module and no size in build/layout/magic.log")
        return float(found[1]), float(found[2])
    layout = db.Layout()
    layout.read(str(LAYOUT))
    box = layout.cell("csarray").dbbox()
    return box.width(), box.height()


def logic_die():
    text = (ROOT / "flow" / "config.mk").read_text()
    corners = [float(word) for word in re.search(r"(?m)^export DIE_AREA = (.*)$", text)[1].split()]
    return corners[2] - corners[0], corners[3] - corners[1]


def size():
    width, height = drawn_size()
    array = width * height
    logic_width, logic_height = logic_die()
    cells = subckts()
    wires = {"csarray", "cparasitic", "decap"}
    rest = device_area("yerix_analog", {}, cells, wires)
    decap = device_area("decap", {}, cells, set())
    array_devices = device_area("csarray", {}, cells, set())["mos"]
    ratio = array / array_devices
    others = (rest["mos"] + rest["resistor"]) * ratio
    total = array + logic_width * logic_height + decap["mos"] + decap["resistor"] + rest["mim"] + others
    table = [
        ("csarray", "%.2f x %.2f um, %s" % (width, height, area_text(array)),
         "drawn, bounding box of ``build/layout/csarray.gds`` (``make layout``)"),
        ("yerix_logic", "%.0f x %.0f um, %s" % (logic_width, logic_height, area_text(logic_width * logic_height)),
         "die of the routed logic (``flow/config.mk``), not yet placed in a macro layout"),
        ("decap", "about " + area_text(decap["mos"] + decap["resistor"]),
         "estimate: gate and resistor area of its schematic"),
        ("MIM capacitors (VDDD decoupling, bias, reference, loads)", "about " + area_text(rest["mim"]),
         "estimate: capacitor area of the schematics; MIM lies between Metal5 and TopMetal1 and can sit above other blocks"),
        ("refgen, biasgen, clkbuf, 19 latchdrv, 19 swpair, loads", "about " + area_text(others),
         "estimate: their MOS and rppd area, %s, times %.1f, the ratio of drawn to device area of csarray" % (
             area_text(rest["mos"] + rest["resistor"]), ratio)),
        ("Macro", "about %.2f mm2" % (total * 1e-6),
         "sum of the above with nothing overlapping, before the ESD diodes, wiring and pin ring"),
    ]
    return rst_table(("Block", "Size", "Basis"), table)


# Tables of one bench at each corner

def per_corner(run, bench, columns):
    """One row a corner, one column a printed figure with its format; None when the bench has no run at all."""
    spec = run.spec_folder("signoff/yerix.toml", bench)
    if not (spec / bench).is_dir():
        return None
    figures = summary.printed(spec, bench)
    table = []
    for corner in corners():
        cells = [corner]
        for name, form in columns:
            values = [value for where, value in figures.get(name, []) if where.split()[0] == corner]
            cells.append(form % values[-1] if values else NOT_IN_RUN)
        table.append(cells)
    return table


def power(run, name):
    table = per_corner(run, "sine", [("power_vdda_mw", "%.3f"), ("power_vddd_mw", "%.3f"), ("power_vddl_mw", "%.3f"),
                                     ("power_mw", "%.3f")])
    if table is None:
        return "Power per supply: %s (no sine bench)." % NOT_IN_RUN
    logic = run.figure("flow", "power_mw")
    text = rst_table(("Corner", "VDDA (mW)", "VDDD (mW)", "VDDL (mW)", "VDDA and VDDD (mW)"), table)
    text += ("\n\nEach figure is the mean over the 64 clocks of the full-scale sine (sine bench, %s). "
             "In the benches VDDL feeds only the 19 output buffers of the logic model, and the sine deck "
             "records the currents of VDDA and VDDD alone. " % name)
    if logic:
        text += ("The routed logic's own estimate is %s mW (flow bench, OpenROAD, %s, %s)."
                 % ("%.3f" % logic[-1][1], STA_CORNERS["fast"], name))
    else:
        text += "The routed logic's own estimate is %s." % NOT_IN_RUN
    return text


def compliance(run, name):
    table = per_corner(run, "headroom", [("margin_mv", "%.1f"), ("source_margin_mv", "%.1f"),
                                         ("cascode_margin_mv", "%.1f"), ("switch_margin_mv", "%.1f")])
    if table is None:
        return "Output compliance: %s (no headroom bench)." % NOT_IN_RUN

    # load and full-scale output of the trim bench at 27 C and 1.2 V
    trim = summary.printed(run.spec_folder("signoff/yerix.toml", "trim"), "trim")
    loads = []
    for cells in table:
        load = [value for where, value in trim.get("load_outp_ohm", []) if where.split()[0] == cells[0]]
        current = [value for where, value in trim.get("fs_trim_ma", []) if where.split()[0] == cells[0]]
        cells.append("%.2f" % load[-1] if load else NOT_IN_RUN)
        cells.append("%.3f" % (load[-1] * current[-1] * 1e-3) if load and current else NOT_IN_RUN)
        loads += load[-1:]
    text = rst_table(("Corner", "Least margin (mV)", "Source (mV)", "Cascode (mV)", "Switch (mV)",
                      "Load of OUTP (ohm)", "OUTP at code 255 (V)"), table)
    text += ("\n\nThe margins are VSD - VDSAT of the source, cascode and switch at code 255 with the on-chip loads, "
             "the lower of a unary unit and the smallest binary unit (headroom bench, %s). The load and the output "
             "at code 255 are read at 27 C and 1.2 V with the shipped trim code, and the load holds the rppd and "
             "its share of the return strap (trim bench, same run). " % name)
    if loads:
        text += "Yerix is characterised with its on-chip loads alone, over the load range of %.2f to %.2f ohm. " % (
            min(loads), max(loads))
    text += ("An external load or bias on OUTP and OUTN moves the output voltage and with it the switch margin, "
             "and is not covered.")
    return text


def setup_hold(run, name):
    table = per_corner(run, "setup_hold", [("d_setup_ns", "%.3f"), ("d_hold_ns", "%.3f"), ("master_setup_ns", "%.3f"),
                                           ("master_hold_ns", "%.3f")])
    if table is None:
        return "Setup and hold of D against CLK: %s." % NOT_IN_RUN
    text = rst_table(("Corner", "D setup (ns)", "D hold (ns)", "Latch master setup (ns)", "Latch master hold (ns)"), table)
    return text + ("\n\nThe setup_hold bench prints the setup and hold of D against CLK at the pins and those of "
                   "the latch masters inside the macro (%s)." % name)


def held_output(run, name):
    table = per_corner(run, "step", [("held_disturbance_lsb", "%.3f"), ("settle_ns", "%.3f"), ("overshoot_lsb", "%.3f")])
    if table is None:
        return "Held-output disturbance: %s." % NOT_IN_RUN
    planned = summary.PLANNED["held_output"]
    text = rst_table(("Corner", "Held output (LSB)", "Settling (ns)", "Overshoot, rise (LSB)"), table)
    text += ("\n\nThe held output is the largest move of a settled output while the latch masters take a "
             "different next code (step bench, %s). The plan asks for %s, which no locked row holds yet."
             % (name, summary.limit_text(planned)))
    return text


def shipped_codes(run, name):
    table = per_corner(run, "trim", [("trim_code", "%.0f")])
    if table is None:
        return "The shipped codes are %s." % NOT_IN_RUN
    codes = ["%s at %s" % (cells[1], cells[0]) for cells in table]
    return "The tester ships code %s and %s (trim bench, %s)." % (", ".join(codes[:-1]), codes[-1], name)


def unary_delay(run, name):
    spec = run.spec_folder("signoff/yerix.toml", "model")
    folders = sorted((spec / "model").glob("tt*"))
    if not folders:
        raise DatasheetError("no typical run of the model bench under %s" % spec)
    parameters = model.read(folders[0] / "model_parameters.txt")
    step = parameters.step[("unary", "up")]
    return "%.2f ns (model bench, %s, %s)" % (
        (step.delay + 0.693 * step.tau) * 1e9, folders[0].name.replace("_", " "), name)


def main():
    if len(sys.argv) != 3 or not sys.argv[2].strip():
        sys.exit("usage: tools/datasheet.py RUNS NAME, where NAME names the sign-off run, "
                 "for example 'the clean-clone CI run of commit abc1234'")
    build, name = Path(sys.argv[1]), sys.argv[2]
    try:
        run = summary.Run(build)
        if run.kind == "sign-off":
            missing = [config for config in summary.CONFIGS if not (build / config / "spec" / "values.csv").exists()]
            if missing:
                raise DatasheetError("%s has no spec/values.csv for %s" % (build, ", ".join(missing)))
        fields = {
            "RUN": "Every figure in this datasheet comes from %s (``signoff run`` of ``signoff/yerix.toml`` and "
                   "``signoff/csarray.toml``), and each table names the bench that made it." % name,
            "ELECTRICAL": electrical(run),
            "SIZE": size(),
            "POWER": power(run, name),
            "COMPLIANCE": compliance(run, name),
            "SETUPHOLD": setup_hold(run, name),
            "HELD": held_output(run, name),
            "SHIPPED": shipped_codes(run, name),
            "DELAY": unary_delay(run, name),
        }
    except (DatasheetError, summary.SummaryError) as error:
        sys.exit("datasheet: %s" % error)
    text = TEMPLATE.read_text()
    for key, value in fields.items():
        text = text.replace("@%s@" % key, value)
    left = re.search(r"@[A-Z]+@", text)
    if left:
        sys.exit("datasheet: unfilled field in the template: %s" % left.group(0))
    notice = (".. Generated by tools/datasheet.py from doc/datasheet.rst.in and the sign-off\n"
              ".. figures of %s. Edit the template, not this file.\n\n" % name)
    (ROOT / "doc" / "datasheet.rst").write_text(notice + text)
    print("datasheet: doc/datasheet.rst written from %s" % build)


if __name__ == "__main__":
    main()
