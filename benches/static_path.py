# Static signal path of the analog top level

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from yerix import trim as trim_procedure  # noqa: E402
TOP = ROOT / "cells" / "yerix_analog.spice"
DRIVER = ROOT / "cells" / "latchdrv.spice"
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Kit cells standing in for each latch driver. Both outputs swing rail to rail
# on VDDA and VSSA, as the driver's output stage does, so the switch gates sit
# at the levels that the drivers hold.
GP_CELL = "sg13g2_inv_4"
GN_CELL = "sg13g2_buf_4"


class PathError(Exception):
    pass


@dataclass(frozen=True)
class Cell:
    name: str          # c1 to c15, b0 to b3
    data: str          # top-level port that selects the cell (ON or BIN)
    switch: str        # swpair instance in the top level


def logical_lines(text):
    # join continuation lines and drop comments
    lines = []
    for line in text.splitlines():
        stripped = line.split(";")[0].strip()
        if not stripped or stripped.startswith("*") or stripped == "+":
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subckt_ports(text, name):
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return [word for word in words[2:] if "=" not in word]
    raise PathError("no subcircuit %s" % name)


def instance(line):
    # split an X line into its name, nodes, subcircuit and parameters
    words = line.split()
    plain = [word for word in words[1:] if "=" not in word]
    return words[0], plain[:-1], plain[-1], [word for word in words[1:] if "=" in word]


def outp_devices(netlist_text):
    """Names of the swpair devices that carry current out through OUTP, lower case."""
    return output_devices(netlist_text, "OUTP")


def output_devices(netlist_text, output):
    """Names of the swpair devices that carry current out through OUTP or OUTN, lower case."""
    ports = subckt_ports(netlist_text, "swpair")
    inside, devices = False, []
    for line in logical_lines(netlist_text):
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == "swpair"
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words[0][0] in "xX":
            name, nodes, model, _ = instance(line)
            # skip the kick-cancelling dummies, whose drain and source are both on the output
            node = ports[ports.index(output)]
            if model.lower() in ("sg13_lv_pmos", "sg13_lv_nmos") and nodes[0] == node and nodes[2] != node:
                devices.append((name.lower(), model.lower()))
    if not devices:
        raise PathError("swpair has no device with its drain on %s" % output)
    return devices


def static_top(netlist_text, name="yerix_static"):
    """The top level with every latch driver replaced by kit cells; returns its lines, ports and cells."""
    driver_ports = subckt_ports(DRIVER.read_text(), "latchdrv")
    switch_ports = subckt_ports(netlist_text, "swpair")
    lines, ports, drivers, switches, inside = [], None, {}, [], False
    for line in logical_lines(TOP.read_text()):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == "yerix_analog":
            inside = True
            ports = [word for word in words[2:] if "=" not in word]
            lines.append(" ".join([".subckt", name] + ports))
        elif inside and words[0].lower().startswith(".ends"):
            inside = False
            lines.append(".ends %s" % name)
        elif inside and words[0][0] in "xX" and instance(line)[2].lower() == "latchdrv":
            label, nodes, _, _ = instance(line)
            node = dict(zip(driver_ports, nodes))
            drivers[node["GP"]] = node["D"]
            lines.append("XG%sP %s %s %s %s %s" % (label[1:], node["GP"], node["D"], node["VDDA"], node["VSSA"], GP_CELL))
            lines.append("XG%sN %s %s %s %s %s" % (label[1:], node["GN"], node["D"], node["VDDA"], node["VSSA"], GN_CELL))
        else:
            if inside and words[0][0] in "xX" and instance(line)[2].lower() == "swpair":
                switches.append(instance(line))
            lines.append(line)
    if ports is None:
        raise PathError("%s holds no yerix_analog" % TOP)

    # name each cell by its node C, and find the data port that steers it
    cells = []
    for label, nodes, _, _ in switches:
        node = dict(zip(switch_ports, nodes))
        if node["GP"] not in drivers:
            raise PathError("no driver on %s of %s" % (node["GP"], label))
        match = re.fullmatch(r"(B?)C(\d+)", node["C"], re.IGNORECASE)
        if not match:
            raise PathError("cannot name the cell on node %s" % node["C"])
        cells.append(Cell(("b" if match.group(1) else "c") + match.group(2), drivers[node["GP"]], label.lower()))
    if len(cells) != 19 or len({cell.name for cell in cells}) != 19:
        raise PathError("expected 19 cells, found %s" % [cell.name for cell in cells])
    return lines, ports, cells


def expand_includes(path, root=ROOT):
    # inline project includes, because $ROOT is only replaced in signoff's own decks
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*\.include\s+\$ROOT/(\S+)", line, re.IGNORECASE)
        if match:
            lines += expand_includes(root / match.group(1), root)
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return lines


# Code to cell map of the logic

def switching_order(rtl=ROOT / "rtl" / "yerix_logic.sv"):
    """Physical row and column of each logical index 0 to 3, from the logic's localparams."""
    text = Path(rtl).read_text()
    orders = []
    for name in ("ROW_ORDER", "COLUMN_ORDER"):
        match = re.search(r"localparam\s+logic\s*\[7:0\]\s*%s\s*=\s*\{([^}]*)\}" % name, text)
        if not match:
            raise PathError("no %s in %s" % (name, rtl))
        values = [int(item.split("'d")[1]) for item in match.group(1).split(",")]
        if sorted(values) != [0, 1, 2, 3]:
            raise PathError("%s is not an order of 0 to 3: %s" % (name, values))
        orders.append(values[::-1])
    return orders


def data_levels(code, order):
    """ON and BIN levels (0 or 1) by port name for one DAC code."""
    rows, columns = order
    unary, full_rows, partial_columns = code >> 4, code >> 6, (code >> 4) & 3
    row_full, row_partial, column_on = [0] * 4, [0] * 4, [0] * 4
    for index in range(4):
        row_full[rows[index]] = int(index < full_rows)
        row_partial[rows[index]] = int(index == full_rows)
        column_on[columns[index]] = int(index < partial_columns)

    # number the unary sites row-major past the binary site
    binary_site = 4 * rows[3] + columns[3]
    levels, number = {}, 0
    for site in range(16):
        if site == binary_site:
            continue
        row, column = divmod(site, 4)
        levels["ON%d" % number] = row_full[row] | (row_partial[row] & column_on[column])
        number += 1
    for bit in range(4):
        levels["BIN%d" % bit] = code >> bit & 1
    if sum(levels["ON%d" % i] for i in range(15)) != unary:
        raise PathError("code %d turns on %d unary cells" % (code, sum(levels["ON%d" % i] for i in range(15))))
    return levels


# Bench fixture

def header_value(text, name):
    match = re.search(r"(?m)^\.param\s+%s\s*=\s*(\S+)" % name, text)
    if not match:
        raise PathError("header sets no %s" % name)
    return float(match.group(1))


def header_temp(text):
    match = re.search(r"(?m)^\.temp\s+(\S+)", text)
    if not match:
        raise PathError("header sets no temperature")
    return float(match.group(1))


TRIM_SOURCES = ["vt4", "vt3", "vt2", "vt1", "vt0"]


def trim_store(trim=trim_procedure.NOMINAL_CODE):
    """Parameters of the trimming convention and the five trim-store inputs, at code trim.

    With trimming=1 every supply and the trim store sit at the tester's 1.2 V
    (parameters supplya and supplyd), for the operating point of
    shipped_trim_lines; with trimming=0 they sit at the run's own vdd and vddd.
    """
    lines = [".param trimming=0 trim=%d" % trim,
             ".param supplya={trimming ? %g : vdd} supplyd={trimming ? %g : vddd}" % (TESTER_VDD, TESTER_VDD),
             ".func bit(code, n) {floor(code/pow(2, n)) - 2*floor(code/pow(2, n+1))}"]
    for bit in range(5):
        lines += ["VT%d trim%d_s 0 {supplya*bit(trim, %d)}" % (bit, bit, bit),
                  "RT%d trim%d_s trim%d 1k" % (bit, bit, bit)]
    return lines


def fixture(ports, trim):
    """Supplies, reference, trim store and a stopped clock around XTOP; data inputs are the bench's own.

    The supplies and the trim store follow the trimming convention of trim_store,
    so a deck may add shipped_trim_lines("xtop", ...) to run at the shipped code.
    """
    lines = ["VSUPA vdda_s 0 {supplya}", "VSUPD vddd_s 0 {supplyd}"]
    lines += Path(ROOT, "benches", "package.inc").read_text().splitlines()

    # Take the package at DC. The static readings need only its resistance, and
    # its inductance would ring on every step for longer than a step lasts.
    lines += ["XPKGA vdda_s 0 vdda vssa package inductance=1p", "XPKGD vddd_s 0 vddd vssd package inductance=1p"]

    # reference, trim store and clock through real source impedances
    lines += ["VREFS vref_s 0 0.6", "RREFS vref_s vref 1k", "CREFS vref 0 5p"]
    lines += trim_store(trim)
    lines += ["VCLKS clk_s 0 0", "RCLKS clk_s clk 50"]
    lines.append("XTOP %s yerix_static" % " ".join(port.lower() for port in ports))
    return lines


def data_ports(ports):
    return [port for port in ports if re.fullmatch(r"(ON|BIN)\d+", port)]


def probes(cells, devices):
    """ngspice names of the OUTP-side drain currents of each cell, by cell name."""
    return {cell.name: ["@n.xtop.%s.%s.n%s[ids]" % (cell.switch, name, model) for name, model in devices]
            for cell in cells}


def includes(header, netlist):
    return [".include %s" % header, ".include %s" % netlist, ".include %s" % (ROOT / "cells" / "refgen.spice"),
            ".include %s" % os.path.expandvars(STDCELLS)]


# Shipped trim code
#
# The tester trims each part at 27 C and 1.2 V (yerix/trim.py), so a bench at
# a corner runs at the code that the tester ships for that corner and sample,
# not at code 16. One operating point at 27 C and 1.2 V with code 16 reads the
# whole array current, the switch currents of both sides of every pair, which
# is the full scale whatever the latches hold; the ladder's ratio law gives the
# full scale at every other code (yerix.trim.one_point_code). Each bench finds
# the code in its own run, and then runs at its own corner at that code.

TESTER_TEMP = 27
TESTER_VDD = 1.2
SHIPPED_TRIM = re.compile(r"(?m)^trim_code\s*=\s*(\S+)\s*\n\s*trim_fs16_ma\s*=\s*(\S+)")


def switch_pairs(top_text=None, name="yerix_analog"):
    """The swpair instances of subcircuit name (None: the deck's own top), lower case, in netlist order."""
    found, inside = [], name is None
    for line in logical_lines(top_text if top_text is not None else TOP.read_text()):
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == name
        elif words[0].lower().startswith(".ends"):
            inside = name is None
        elif inside and words[0][0] in "xX" and instance(line)[2].lower() == "swpair":
            found.append(words[0].lower())
    if len(found) != 19:
        raise PathError("expected 19 switch pairs in %s, found %d" % (name or "the deck", len(found)))
    return found


def switch_devices(swpair_text=None):
    """The current-carrying devices of a swpair, drain on OUTP and drain on OUTN (not the kick dummies)."""
    text = swpair_text if swpair_text is not None else (ROOT / "cells" / "swpair.spice").read_text()
    return output_devices(text, "OUTP") + output_devices(text, "OUTN")


def _pick_lines(path, switches, devices):
    """Control lines that read the whole array current of an operating point and pick the code."""
    step = "%g / %g" % (trim_procedure.SEGMENT_OHM, trim_procedure.ROOT_OHM)
    nominal = trim_procedure.NOMINAL_CODE
    lines = ["let trim_fs16 = 0"]
    for switch in switches:
        for name, model in devices:
            lines.append("let trim_fs16 = trim_fs16 + abs(@n.%s%s.%s.n%s[ids])" % (path, switch.lower(), name, model))
    lines += [
        "* a failed operating point leaves NaN or absurd currents, which stop the run",
        "let trim_valid = (trim_fs16 gt 0) * (trim_fs16 lt 10e-3)",
        "if trim_valid eq 0",
        "  echo \"Error: shipped trim: the operating point at trim code %d gave no valid array current\"" % nominal,
        "  quit 1",
        "end",
        "let trim_codes = vector(%d)" % len(trim_procedure.CODES),
        "let trim_fs = trim_fs16 / (1 + (%d - trim_codes) * %s)" % (nominal, step),
        "let trim_error = abs(trim_fs - %ge-3)" % trim_procedure.TARGET_MA,
        "* the lowest code of the least error, as numpy's argmin in pick_code",
        "let trim_code = vecmin(trim_codes + 1000 * (trim_error gt vecmin(trim_error)))",
        "let trim_fs16_ma = 1000 * trim_fs16",
        "echo \"trim_code = $&trim_code\"",
        "echo \"trim_fs16_ma = $&trim_fs16_ma\"",
    ]
    return lines


def _comment(how):
    step = "%g / %g" % (trim_procedure.SEGMENT_OHM, trim_procedure.ROOT_OHM)
    nominal = trim_procedure.NOMINAL_CODE
    return [
        "* Shipped trim code: one operating point at %g C and %g V, code %d, reads the"
        % (TESTER_TEMP, TESTER_VDD, nominal),
        "* whole array current I(OUTP) + I(OUTN), and the ladder's ratio law",
        "* R(code) / R(%d) = 1 + (%d - code) x %s picks the code whose full scale is" % (nominal, nominal, step),
        "* nearest %g mA, as yerix.trim.one_point_code does. %s" % (trim_procedure.TARGET_MA, how),
    ]


def shipped_trim_lines(prefix, switches, devices):
    """ngspice .control lines that find the shipped trim code and leave the run at it.

    prefix is the instance path of the level that holds the switch pairs
    ("xdut.xanalog", "xtop", or "" for a bench whose top holds them), switches
    their instance names and devices the (name, model) pairs of a swpair that
    carry current. The deck must define the parameters trimming and trim as
    trim_store does: trimming=1 puts every supply and the trim store at 1.2 V
    from t=0. The lines run that operating point at 27 C and code 16, echo
    trim_code and trim_fs16_ma, and reset the run to trimming=0 at the code,
    which puts the corner's temperature and supplies back in place. A later
    alterparam and reset of the bench keeps the code.
    """
    path = prefix.lower() + "." if prefix else ""
    lines = [".control"] + _comment("reset then puts the run's")
    lines += ["* own temperature and supplies back in place at that code.",
              "alterparam trimming=1",
              "alterparam trim=%d" % trim_procedure.NOMINAL_CODE,
              "reset",
              "option temp=%g" % TESTER_TEMP,
              "op"]
    lines += _pick_lines(path, switches, devices)
    lines += ["alterparam trim=$&trim_code",
              "alterparam trimming=0",
              "reset",
              ".endc"]
    return lines


def shipped_trim_alter_lines(prefix, switches, devices, temp, vdda, vddd, supplies_a, supplies_d, trim_sources):
    """The lines of shipped_trim_lines for a deck whose supplies and trim store are DC sources.

    They move the sources and the temperature with alter and option, with no
    reset, so the circuit is read once: supplies_a and supplies_d name the
    sources at VDDA and at the logic level, trim_sources the trim store's
    sources from bit 4 down to bit 0. The lines put the tester's 27 C and 1.2 V
    and code 16 in place, run the operating point, pick the code, and put the
    corner's temp, vdda and vddd back with the code at vdda, as the trim store
    holds it. The mismatch draw is the circuit's own and stays.
    """
    path = prefix.lower() + "." if prefix else ""
    nominal = trim_procedure.NOMINAL_CODE
    if len(trim_sources) != 5:
        raise PathError("the trim store has %d sources, expected 5" % len(trim_sources))
    lines = [".control"] + _comment("The sources then go back")
    lines += ["* to the corner's temperature and supplies with that code, without a reset.",
              "option temp=%g" % TESTER_TEMP]
    lines += ["alter %s dc=%g" % (source, TESTER_VDD) for source in list(supplies_a) + list(supplies_d)]
    for bit, source in zip(range(4, -1, -1), trim_sources):
        lines.append("alter %s dc=%g" % (source, TESTER_VDD * (nominal >> bit & 1)))
    lines.append("op")
    lines += _pick_lines(path, switches, devices)
    for bit, source in zip(range(4, -1, -1), trim_sources):
        lines += ["let trim_level = %g * (floor(trim_code / %d) - 2 * floor(trim_code / %d))" % (vdda, 2 ** bit, 2 ** (bit + 1)),
                  "alter %s dc=$&trim_level" % source]
    lines += ["alter %s dc=%g" % (source, vdda) for source in supplies_a]
    lines += ["alter %s dc=%g" % (source, vddd) for source in supplies_d]
    lines += ["option temp=%g" % temp, ".endc"]
    return lines


def read_shipped_trim(log):
    """trim_code and trim_fs16_ma from the log of a run with shipped_trim_lines."""
    found = SHIPPED_TRIM.findall(log)
    if len(found) != 1:
        raise PathError("the log holds %d shipped trim codes, expected 1" % len(found))
    try:
        code, fs16_ma = float(found[0][0]), float(found[0][1])
    except ValueError:
        raise PathError("shipped trim code %s or full scale %s is not a number" % found[0]) from None
    if not (math.isfinite(fs16_ma) and 0 < fs16_ma < 10):
        raise PathError("shipped trim full scale %s mA is not valid" % found[0][1])
    if code != int(code):
        raise PathError("shipped trim code %s is not whole" % found[0][0])
    code = int(code)
    if code not in trim_procedure.CODES:
        raise PathError("shipped trim code %d is outside the trim range" % code)
    return code, fs16_ma
