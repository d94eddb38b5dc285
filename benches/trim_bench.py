#!/usr/bin/env python3
"""Trim bench"""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from yerix import measure, trim  # noqa: E402
import static_path  # noqa: E402

FORCE_MA = 2.0
TESTER_TEMP = 27
TESTER_VDD = 1.2
OPTIONS = "reltol=1e-4"

ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|simulation interrupted|simulation\(s\) aborted|"
                    r"timestep too small|no such vector|is not available")


def header_at(text, temp, vdd):
    # move the run to the tester's temperature and supply, keeping process and seed
    text, count = re.subn(r"(?m)^\.temp\s+\S+", ".temp %g" % temp, text)
    if count != 1:
        raise SystemExit("trim: header has %d .temp lines" % count)
    text = re.sub(r"(?m)^\.param\s+vdd\s*=\s*\S+", ".param vdd=%g" % vdd, text)
    return re.sub(r"(?m)^\.param\s+vddd\s*=\s*\S+", ".param vddd=%g" % vdd, text)


class BenchError(Exception):
    pass


class BenchReader:
    """Pin readings of one part through ngspice, one operating point a reading.

    The DAC code and TRIM are static inputs, so every reading is the operating
    point at its own trim code and DAC code. Beside each pin voltage the reader
    keeps the current that the part delivers into OUTP, summed over the
    OUTP-side switch devices. Kit cells hold the switch gates at the rails
    that the latch drivers hold, so no clock runs.
    """

    def __init__(self, folder, header_text, netlist):
        self.folder = folder
        self.header_text = header_text
        self.netlist = netlist
        netlist_text = Path(netlist).read_text()
        self.top, self.ports, cells = static_path.static_top(netlist_text)
        probes = static_path.probes(cells, static_path.outp_devices(netlist_text))
        self.probes = [name for cell in cells for name in probes[cell.name]]
        self.runs = 0
        self.readings = {}
        self.delivered = {}

    def run(self, steps, header_text=None):
        """Operating points for (trim code, DAC at full scale, forced current) steps; returns v(outp) and the delivered current of each."""
        self.runs += 1
        name = "reading%d" % self.runs
        header_text = header_text or self.header_text
        (self.folder / (name + ".header.spice")).write_text(header_text)
        vdd = static_path.header_value(header_text, "vdd")
        vddd = static_path.header_value(header_text, "vddd")

        deck = ["* Yerix trim reading"] + static_path.includes(name + ".header.spice", self.netlist) + self.top
        deck += static_path.fixture(self.ports, steps[0][0])
        deck += ["VDATA data_s 0 0"] + ["R%s data_s %s 50" % (port, port.lower()) for port in static_path.data_ports(self.ports)]
        deck += ["IFORCE 0 outp 0", ".option %s" % OPTIONS, ".control"]
        for number, (code, full_scale, force) in enumerate(steps):
            deck += ["alter vt%d dc = %g" % (bit, vdd if code >> bit & 1 else 0) for bit in range(5)]
            deck += ["alter vdata dc = %g" % (vddd if full_scale else 0), "alter iforce dc = %gm" % (FORCE_MA if force else 0),
                     "op", "echo reading %d" % number, "print v(outp)"] + ["print %s" % probe for probe in self.probes]
        deck += [".endc", ".end"]
        (self.folder / (name + ".sp")).write_text("\n".join(deck) + "\n")
        print("trim: %s, steps %s" % (name, steps), file=sys.stderr)

        result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=self.folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.folder / (name + ".log")).write_text(log)
        if result.returncode != 0 or ERRORS.search(log):
            raise BenchError("ngspice failed on %s, see %s.log" % (name, name))

        # split the log at each reading's marker
        parts = re.split(r"(?m)^reading (\d+)\s*$", log)
        if len(parts) != 2 * len(steps) + 1 or [int(number) for number in parts[1::2]] != list(range(len(steps))):
            raise BenchError("%s.log holds %d readings, expected %d" % (name, len(parts) // 2, len(steps)))
        results = []
        for (code, full_scale, force), text in zip(steps, parts[2::2]):
            values = measure.read_printed(text, ["v(outp)"] + self.probes)
            current = measure.branch_current(values[1:]) * 1e3 if full_scale else None
            results.append((float(values[0]), current))
            print("trim: trim code %2d, %s: OUTP %.3f mV%s" % (code, "full scale" if full_scale else "code 0, forced",
                  values[0] * 1e3, ", %.4f mA delivered" % current if full_scale else ""), file=sys.stderr)
        return results

    def force_load(self):
        # read the load and the three measurement codes in one run
        codes = list(trim.MEASURE_CODES)
        results = self.run([(codes[0], False, True)] + [(code, True, False) for code in codes])
        for code, (level, current) in zip(codes, results[1:]):
            self.readings[code] = level
            self.delivered[code] = current
        return FORCE_MA, results[0][0]

    def full_scale(self, code):
        if code in self.readings:
            return self.readings.pop(code)
        (level, current), = self.run([(code, True, False)])
        self.delivered[code] = current
        return level


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]

    # trim as the tester does, at 27 C and 1.2 V
    reader = BenchReader(folder, header_at(header_text, TESTER_TEMP, TESTER_VDD), netlist)
    try:
        result = trim.trim_at_pins(reader)
    except (BenchError, trim.TrimError) as error:
        sys.exit("trim: %s" % error)
    print("trim: code %d chosen, %.4f mA predicted, %.4f mA at the pins, %.4f mA delivered"
          % (result.code, result.predicted_ma, result.confirmed_ma, reader.delivered[result.code]), file=sys.stderr)

    # Hold the code at the run's own supply and temperature. TRIM is a static
    # input from the trim store, so the part settles to this operating point
    # after any power-up; the startup bench covers the way there.
    try:
        (_, held), = reader.run([(result.code, True, False)], header_text)
    except BenchError as error:
        sys.exit("trim: %s" % error)
    print("trim_code = %d" % result.code)
    print("fs_trim_ma = %.5f" % reader.delivered[result.code])
    print("tester_fs_ma = %.5f" % result.confirmed_ma)
    print("fs_hold_ma = %.5f" % held)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("trim: %d ngspice runs, %.1f CPU s" % (reader.runs, usage.ru_utime + usage.ru_stime), file=sys.stderr)


if __name__ == "__main__":
    main()
