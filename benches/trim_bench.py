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

TESTER_TEMP = 27
TESTER_VDD = 1.2
# Plain Newton from the initial guess never converges on this circuit, and
# each operating point then goes through gmin stepping anyway. Skipping the
# first attempt takes about a tenth off the iterations.
OPTIONS = "reltol=1e-4 noopiter"
# A point of a DC sweep that does not converge from the point before gets a
# plain Newton attempt and then gmin stepping, whatever noopiter says. Without a
# shunt the ladder's floating nodes made that matrix singular, and gmin stepping
# stalled at the first point of a sweep (tt, sample 8). A shunt of 1 Tohm on
# every node moves no reading by more than a few pA.
SWEEP_OPTIONS = OPTIONS + " gshunt=1e-12"

# Tester's pin interface. Each output pad has a force and a sense contact, and
# the meter's low side senses the VSSA pad, so no reading carries the drop of
# the forced or the DAC current in a contact or in the VSSA package.
FORCE_CONTACT_OHM = 3.0
SENSE_CONTACT_OHM = 3.0
TESTER_ACCURACY = 0.005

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


class BenchTester:
    """The tester's readings of one part through ngspice, one operating point a reading.

    The DAC code and TRIM are static inputs, so every reading is the operating
    point at its own trim code and DAC code. Beside each full-scale reading the
    tester keeps the current that the part delivers into OUTP, summed over the
    OUTP-side switch devices. Kit cells hold the switch gates at the rails
    that the latch drivers hold, so no clock runs.
    """

    def __init__(self, folder, header_text, netlist, plan):
        self.folder = folder
        self.header_text = header_text
        self.netlist = netlist
        self.plan = tuple(plan)
        netlist_text = Path(netlist).read_text()
        self.top, self.ports, cells = static_path.static_top(netlist_text)
        probes = static_path.probes(cells, static_path.outp_devices(netlist_text))
        self.probes = [name for cell in cells for name in probes[cell.name]]
        self.runs = 0
        self.readings = {}
        self.delivered = {}

    def pins(self):
        # force and sense contacts on OUTP and OUTN, sense contact on VSSA
        lines = []
        for pad in ("outp", "outn"):
            lines += ["IFORCE%s 0 %s_force 0" % (pad.upper(), pad),
                      "RFORCE%s %s_force %s %g" % (pad.upper(), pad, pad, FORCE_CONTACT_OHM),
                      "RSENSE%s %s %s_sense %g" % (pad.upper(), pad, pad, SENSE_CONTACT_OHM)]
        return lines + ["RSENSEVSSA vssa vssa_sense %g" % SENSE_CONTACT_OHM]

    def body(self, name, steps, header_text):
        """The deck up to its control block, every source that a reading sets a function of VSTEP.

        Step number n is the operating point at VSTEP = n, so one DC sweep of
        VSTEP takes every reading.
        """
        vdd = static_path.header_value(header_text, "vdd")
        vddd = static_path.header_value(header_text, "vddd")

        def sweep(values):
            values = list(values) + [values[-1]]
            return "pwl(v(step), %s)" % ", ".join("%d, %g" % point for point in enumerate(values))

        # trim store, data inputs and forced currents
        sources = {"VT%d" % bit: "BT%d trim%d_s 0 V = %s" % (bit, bit, sweep([vdd if step.trim_code >> bit & 1 else 0 for step in steps]))
                   for bit in range(5)}
        fixture = [sources.get(line.split()[0], line) if line.strip() else line
                   for line in static_path.fixture(self.ports, steps[0].trim_code)]
        if len([line for line in fixture if line.startswith("BT")]) != 5:
            raise BenchError("the fixture has no trim-store sources VT0 to VT4")
        deck = ["* Yerix trim reading"] + static_path.includes(name + ".header.spice", self.netlist) + self.top + fixture
        deck += ["BDATA data_s 0 V = %s" % sweep([vddd if step.dac_code else 0 for step in steps])]
        deck += ["R%s data_s %s 50" % (port, port.lower()) for port in static_path.data_ports(self.ports)]
        deck += self.pins()
        deck += ["BIFORCE%s 0 %s_force I = %s" % (pad, pad.lower(), sweep([step.force_ma * 1e-3 if pad == step.pad else 0 for step in steps]))
                 for pad in ("OUTP", "OUTN")]
        return deck + ["VSTEP step 0 0"]

    def simulate(self, name, deck):
        (self.folder / (name + ".sp")).write_text("\n".join(deck) + "\n")
        result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=self.folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.folder / (name + ".log")).write_text(log)
        if result.returncode != 0 or ERRORS.search(log):
            raise BenchError("ngspice failed on %s, see %s.log" % (name, name))
        return log

    def run(self, steps, header_text=None):
        """Operating points for trim.Reading steps; returns the sensed voltage and the delivered current of each.

        The first step is an operating point of its own. The others are the
        points of a DC sweep that starts there, with every node set to that
        operating point, so each point starts from the one before. Separate
        operating points each go through about 1,000 Newton iterations of gmin
        stepping. The sweep takes a few a point, and about 900 where the DAC
        code changes, because every switch changes side there at once.
        """
        self.runs += 1
        name = "reading%d" % self.runs
        header_text = header_text or self.header_text
        (self.folder / (name + ".header.spice")).write_text(header_text)
        for step in steps:
            if step.dac_code not in (0, trim.FULL_SCALE_CODE) or step.pad not in ("OUTP", "OUTN"):
                raise BenchError("the bench reads DAC codes 0 and %d on OUTP or OUTN, not %s" % (trim.FULL_SCALE_CODE, step))
        body = self.body(name, steps, header_text)
        vectors = ["outp_sense", "outn_sense", "vssa_sense"] + ["probe%d" % index for index in range(len(self.probes))]
        saved = ["v(%s)" % sense for sense in vectors[:3]] + self.probes
        print("trim: %s, %d operating points" % (name, len(steps)), file=sys.stderr)

        # first step, and every node voltage for the sweep
        deck = body + [".option %s" % OPTIONS, ".control", "op", "echo reading 0"]
        deck += ["print %s" % vector for vector in saved] + ["print all > %s.nodes" % name, ".endc", ".end"]
        logs = [(self.simulate(name, deck), saved)]
        if len(steps) > 1:
            nodes = []
            for line in (self.folder / (name + ".nodes")).read_text().splitlines():
                node, equals, value = line.partition("=")
                if equals and "#" not in node:
                    nodes.append("v(%s)=%s" % (node.strip(), value.split()[0]))
            if not nodes:
                raise BenchError("%s.nodes holds no node voltage" % name)

            # sweep from the first step, printing each later point under its own marker
            deck = body + [".nodeset " + " ".join(nodes[index:index + 8]) for index in range(0, len(nodes), 8)]
            deck += [".option %s" % SWEEP_OPTIONS, ".control", "save " + " ".join(saved), "dc vstep 0 %d 1" % (len(steps) - 1)]
            deck += ["let %s = %s" % pair for pair in zip(vectors, saved)]
            for number in range(1, len(steps)):
                deck += ["echo reading %d" % number] + ["print %s[%d]" % (vector, number) for vector in vectors]
            logs.append((self.simulate(name + "_sweep", deck + [".endc", ".end"]), None))

        # split each log at the readings' markers
        texts = {}
        for log, names in logs:
            parts = re.split(r"(?m)^reading (\d+)\s*$", log)
            texts.update((int(number), (text, names)) for number, text in zip(parts[1::2], parts[2::2]))
        if sorted(texts) != list(range(len(steps))):
            raise BenchError("%s holds readings %s, expected 0 to %d" % (name, sorted(texts), len(steps) - 1))
        results = []
        for number, step in enumerate(steps):
            text, names = texts[number]
            values = measure.read_printed(text, names or ["%s[%d]" % (vector, number) for vector in vectors])
            outp, outn, vssa = values[:3]
            volts = (outp if step.pad == "OUTP" else outn) - vssa
            current = measure.branch_current(values[3:]) * 1e3 if step.dac_code else None
            results.append((float(volts), current))
            forced = "%g mA forced" % step.force_ma if step.force_ma else "nothing forced"
            print("trim: trim code %2d, DAC code %3d, %s: %s %.3f mV to VSSA (%.3f mV to the bench ground)%s"
                  % (step.trim_code, step.dac_code, forced, step.pad,
                     volts * 1e3, (volts + vssa) * 1e3,
                     ", %.4f mA delivered into OUTP" % current if current is not None else ""), file=sys.stderr)
        return results

    def read(self, reading):
        # run every planned reading still missing in one ngspice run
        if reading not in self.readings:
            batch = [step for step in self.plan if step not in self.readings] if reading in self.plan else [reading]
            for step, (volts, current) in zip(batch, self.run(batch)):
                self.readings[step] = volts
                if not step.force_ma and step.pad == "OUTP" and step.dac_code == trim.FULL_SCALE_CODE:
                    self.delivered[step.trim_code] = current
        return self.readings[reading]


def one_point(folder, header_text, netlist):
    """The macro benches' pick on the same static path: trim_code and trim_fs16_ma of shipped_trim_lines.

    The run keeps its own corner header; the control lines move the operating
    point to 27 C and 1.2 V at code 16 themselves, as in every macro bench. The
    DAC code is 255, as in the tester's full-scale readings.
    """
    netlist_text = Path(netlist).read_text()
    top, ports, cells = static_path.static_top(netlist_text)
    (folder / "one_point.header.spice").write_text(header_text)
    deck = ["* Yerix one-point trim"] + static_path.includes("one_point.header.spice", netlist) + top
    deck += static_path.fixture(ports, trim.NOMINAL_CODE)
    deck += ["VDATA data_s 0 {supplyd}"] + ["R%s data_s %s 50" % (port, port.lower()) for port in static_path.data_ports(ports)]
    deck += [".option %s" % OPTIONS]
    deck += static_path.shipped_trim_lines("xtop", [cell.switch for cell in cells], static_path.switch_devices(netlist_text))
    deck += [".end"]
    (folder / "one_point.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "one_point.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "one_point.log").write_text(log)
    if result.returncode != 0 or ERRORS.search(log):
        raise BenchError("ngspice failed on one_point, see one_point.log")
    try:
        return static_path.read_shipped_trim(log)
    except static_path.PathError as error:
        raise BenchError("one_point.log: %s" % error)


def hold_run(folder, header_text, netlist, tester):
    """A run of row fs_held: the shipped code held at the run's own supply and temperature.

    The code is the one-point pick at 27 C and 1.2 V, as in every macro bench;
    the run of the same corner at 27 C and 1.2 V shows that it is the code that
    the whole procedure ships, and fails where it is not. TRIM is a static input
    from the trim store, so the part settles to this operating point after any
    power-up; the start-up bench covers the way there.
    """
    try:
        code, fs16_ma = one_point(folder, header_text, netlist)
        (_, held), = tester.run([trim.full_scale_reading(code)], header_text)
    except BenchError as error:
        sys.exit("trim: %s" % error)
    print("trim: hold run, code %d from the one-point pick (%.5f mA at code 16), held %.4f mA"
          % (code, fs16_ma, held), file=sys.stderr)
    print("trim_code = %d" % code)
    print("one_point_code = %d" % code)
    print("one_point_fs16_ma = %.5f" % fs16_ma)
    print("fs_hold_ma = %.5f" % held)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("trim: the one-point run and %d hold run, %.1f CPU s" % (tester.runs, usage.ru_utime + usage.ru_stime),
          file=sys.stderr)


def tester_plan(force_ma):
    """The procedure's planned readings, then the full scale at every other trim code.

    The sweep reaches each further code in a few Newton iterations, so the
    confirmation at the chosen code needs no run of its own, and the code
    nearest the target is known for every part.
    """
    plan = list(trim.planned_readings(force_ma))
    done = {step.trim_code for step in plan if step == trim.full_scale_reading(step.trim_code)}
    last = plan[-1].trim_code
    rest = [code for code in trim.CODES if code > last] + [code for code in reversed(trim.CODES) if code < last]
    return plan + [trim.full_scale_reading(code) for code in rest if code not in done]


def nearest_code(tester):
    """The trim code whose delivered current is nearest the target, and that current."""
    missing = [code for code in trim.CODES if code not in tester.delivered]
    if missing:
        sys.exit("trim: no delivered current at trim codes %s" % missing)
    code = min(trim.CODES, key=lambda code: abs(tester.delivered[code] - trim.TARGET_MA))
    return code, tester.delivered[code]


def refused(tester):
    """Figures of a part that the procedure refuses: whether a code would have shipped it in limit.

    A refused part prints no fs_trim_ma, so every row on the trimmed current
    fails for it. refused_good is 1 where the code nearest the target delivers
    inside the limit less the guard band, which a correct procedure ships.
    """
    code, current = nearest_code(tester)
    window = trim.LIMIT - TESTER_ACCURACY
    good = abs(current / trim.TARGET_MA - 1) <= window
    print("trim: code %d is nearest %.2f mA and delivers %.4f mA, %s %.2f mA +- %.2f%%"
          % (code, trim.TARGET_MA, current, "inside" if good else "outside", trim.TARGET_MA, window * 100),
          file=sys.stderr)
    print("refused = 1")
    print("refused_good = %d" % good)
    print("nearest_code = %d" % code)
    print("nearest_fs_ma = %.5f" % current)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("trim: %d reading runs, %.1f CPU s" % (tester.runs, usage.ru_utime + usage.ru_stime), file=sys.stderr)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]

    # trim as the tester does, at 27 C and 1.2 V, each load read between two forced currents
    tester_header = header_at(header_text, TESTER_TEMP, TESTER_VDD)
    force_ma = trim.forced_currents()
    tester = BenchTester(folder, tester_header, netlist, tester_plan(force_ma))
    at_tester = (static_path.header_temp(header_text) == TESTER_TEMP
                 and static_path.header_value(header_text, "vdd") == TESTER_VDD)
    if not at_tester:
        hold_run(folder, header_text, netlist, tester)
        return
    try:
        result = trim.trim_at_pins(tester, TESTER_ACCURACY, force_ma=force_ma)
    except trim.TrimError as error:
        print("trim: the procedure refuses the part: %s" % error, file=sys.stderr)
        refused(tester)
        return
    except BenchError as error:
        sys.exit("trim: %s" % error)
    delivered = tester.delivered[result.code]
    print("refused = 0")
    print("refused_good = 0")
    print("trim: loads read as the slope between %g and %g mA forced" % force_ma, file=sys.stderr)
    print("trim: code %d chosen, loads %.3f and %.3f ohm, %.4f mA predicted, %.4f mA at the pins, %.4f mA delivered"
          % (result.code, result.loads.outp_ohm, result.loads.outn_ohm, result.predicted_ma, result.confirmed_ma,
             delivered), file=sys.stderr)

    # Hold the code at the run's own supply and temperature. TRIM is a static
    # input from the trim store, so the part settles to this operating point
    # after any power-up; the startup bench covers the way there.
    if tester_header == header_text:
        held = delivered
        print("trim: the run is at the tester's 27 C and 1.2 V, so the held code is the confirmation's operating point",
              file=sys.stderr)
    else:
        try:
            (_, held), = tester.run([trim.full_scale_reading(result.code)], header_text)
        except BenchError as error:
            sys.exit("trim: %s" % error)
    print("trim_code = %d" % result.code)
    print("nearest_code = %d" % nearest_code(tester)[0])
    print("fs_trim_ma = %.5f" % delivered)
    print("tester_fs_ma = %.5f" % result.confirmed_ma)
    print("fs_hold_ma = %.5f" % held)
    print("load_outp_ohm = %.4f" % result.loads.outp_ohm)
    print("load_outn_ohm = %.4f" % result.loads.outn_ohm)

    # The macro benches' one-point pick: one operating point at 27 C, 1.2 V and
    # code 16, the ladder's ratio law, the same criterion. It must ship the code
    # that the whole procedure ships, and its ngspice arithmetic must agree with
    # yerix.trim.one_point_code. Both are taken at 27 C and 1.2 V whatever the
    # run, so the run of each corner at the tester's conditions (row fs_trimmed)
    # compares them.
    try:
        code, fs16_ma = one_point(folder, header_text, netlist)
        python_code = trim.one_point_code(fs16_ma)
    except (BenchError, trim.TrimError) as error:
        sys.exit("trim: one-point pick: %s" % error)
    print("one_point_code = %d" % code)
    print("one_point_fs16_ma = %.5f" % fs16_ma)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("trim: %d reading runs and the one-point run, %.1f CPU s" % (tester.runs, usage.ru_utime + usage.ru_stime),
          file=sys.stderr)
    if python_code != code:
        sys.exit("trim: the one-point control lines pick code %d and yerix.trim.one_point_code %d from %.5f mA"
                 % (code, python_code, fs16_ma))
    if code != result.code:
        sys.exit("trim: the one-point pick ships code %d, the tester's procedure code %d" % (code, result.code))


if __name__ == "__main__":
    main()
