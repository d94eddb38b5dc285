# Static signal path of the analog top level

import os
import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "yerix_analog.spice"
DRIVER = ROOT / "cells" / "latchdrv.spice"
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Kit cells standing in for each latch driver. Both outputs swing rail to rail
# on VDDD, as the driver's output stage does, so the switch gates sit at the
# levels that the drivers hold.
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
            lines.append("XG%sP %s %s %s %s %s" % (label[1:], node["GP"], node["D"], node["VDDD"], node["VSSD"], GP_CELL))
            lines.append("XG%sN %s %s %s %s %s" % (label[1:], node["GN"], node["D"], node["VDDD"], node["VSSD"], GN_CELL))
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


def fixture(ports, trim):
    """Supplies, reference, trim store and a stopped clock around XTOP; data inputs are the bench's own."""
    lines = ["VSUPA vdda_s 0 {vdd}", "VSUPD vddd_s 0 {vddd}"]
    lines += Path(ROOT, "benches", "package.inc").read_text().splitlines()

    # Take the package at DC. The static readings need only its resistance, and
    # its inductance would ring on every step for longer than a step lasts.
    lines += ["XPKGA vdda_s 0 vdda vssa package inductance=1p", "XPKGD vddd_s 0 vddd vssd package inductance=1p"]

    # reference, trim store and clock through real source impedances
    lines += ["VREFS vref_s 0 0.6", "RREFS vref_s vref 1k", "CREFS vref 0 5p"]
    for bit in range(5):
        lines += ["VT%d trim%d_s 0 %s" % (bit, bit, "{vdd}" if trim >> bit & 1 else "0"),
                  "RT%d trim%d_s trim%d 1k" % (bit, bit, bit)]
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
