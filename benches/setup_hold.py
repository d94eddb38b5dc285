#!/usr/bin/env python3
"""Setup and hold bench"""
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from yerix import measure  # noqa: E402

STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# A capture passes when it reaches the right level and its delay from the CLK
# pin is at most this much longer than with the data settled well before the edge.
PUSH_OUT = 1.10

ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|simulation interrupted|simulation\(s\) aborted|"
                    r"timestep too small|is not available|no such vector")


@dataclass
class Probe:
    name: str
    kind: str          # setup or hold
    captured: int      # the level that the test edge must capture
    offset: float      # nominal data edge from the test edge, setup before it and hold after it
    slot: str = ""     # register slot, "plain" (D[6:0]) or "inverted" (D[7])


def probe_groups(prefix, groups):
    """Probes for (kind, captured, slot, offsets) groups, numbered in order."""
    probes = []
    for kind, captured, slot, offsets in groups:
        for offset in offsets:
            probes.append(Probe("%s%d" % (prefix, len(probes)), kind, captured, offset, slot))
    return probes


def data_source(name, probe, test_edge, middle, edge, vddd):
    """PWL source: the complement of the captured level at the first edge, the captured level at the test edge."""
    if probe.kind == "setup":
        changes = [test_edge - probe.offset]
    else:
        changes = [middle, test_edge + probe.offset]
    level = 1 - probe.captured
    points = ["0 %g" % (vddd * level)]
    for time in changes:
        points += ["%.3fp %g" % (time * 1e12, vddd * level), "%.3fp %g" % ((time + edge) * 1e12, vddd * (1 - level))]
        level = 1 - level
    return "V%s %s 0 pwl(%s)" % (name.upper(), name, " ".join(points))


# Input register

# The routed netlist of the stock flow (build/flow, 6_final.v and 6_final.spef)
# puts each D pin through sg13g2_buf_1 into sg13g2_dfrbpq_1, D[7] through one
# more sg13g2_inv_1 because its register resets to 1, and the CLK pin through
# one sg13g2_buf_2 into two sg13g2_buf_2 leaves of four registers each. The
# inverted slot has the longest data path and sets the setup time; a plain slot
# has the shortest and sets the hold time. Wire loads are the SPEF totals, and
# each Q carries its fanout's Liberty pin capacitance (typical library).
SLOTS = {
    # D pin wire, buffered D wire, inverter output wire, Q load
    "plain": ("4.0f", "0.3f", None, "17f"),        # bit 6: nand2b_2, inv_1 and nor2b_2 on Q
    "inverted": ("4.7f", "0.3f", "0.14f", "6f"),   # bit 7: buf_1 and nor2b_2 on Q
}
REGISTER_TREES = 2

# A short first clock pulse loads the complement of each probe's captured
# level, and the test edge follows one normal low phase later. The largest
# offset of each group is its reference. The D pins are driven by 50 ps ramps,
# about the output slew of the SDC's driving cell sg13g2_buf_2 at this load in
# the kit's Liberty, so the grid offsets hold at the pin at every corner.
REGISTER_FIRST = 0.2e-9
REGISTER_TEST = 3.5e-9
REGISTER_MIDDLE = 1.5e-9
REGISTER_STOP = REGISTER_TEST + 1.0e-9
REGISTER_SETUP = [0.01e-9, 0.05e-9, 0.09e-9, 0.5e-9]
REGISTER_HOLD = [0.04e-9, 0.085e-9, 0.135e-9, 0.5e-9]


def register_probes():
    probes = probe_groups("r", [("setup", 1, "inverted", REGISTER_SETUP), ("setup", 0, "inverted", REGISTER_SETUP),
                                ("hold", 1, "plain", REGISTER_HOLD), ("hold", 0, "plain", REGISTER_HOLD)])
    if len(probes) != 8 * REGISTER_TREES:
        raise SystemExit("setup_hold: %d register probes for %d clock trees" % (len(probes), REGISTER_TREES))
    return probes


def clock_points(first, second, test, high, low):
    """PWL points after the initial level: a first pulse from first to second, and the test edge."""
    points = []
    for time, before, after in ((first, low, high), (second, high, low), (test, low, high)):
        points += ["%.3fp %s" % (time * 1e12, before), "%.3fp %s" % ((time + 50e-12) * 1e12, after)]
    return " ".join(points)


def register_deck(header, netlist, probes, vddd, record):
    lines = ["* Yerix input register setup and hold",
             ".include %s" % header, ".include %s" % netlist, ".include %s" % os.path.expandvars(STDCELLS),
             ".option reltol=1e-3 vntol=1e-7 method=gear klu",
             "",
             "* logic supply",
             "VSUPL vddl 0 {vddd}",
             "",
             "* First and test rising edges. Each tree has its own 50 ohm pin resistor,",
             "* so the trees don't load each other.",
             "VCLKS clk_s 0 pwl(0 0 %s)" % clock_points(REGISTER_FIRST, REGISTER_FIRST + 0.8e-9, REGISTER_TEST, "{vddd}", "0")]
    for tree in range(REGISTER_TREES):
        lines += ["",
                  "* clock tree %d as routed" % tree,
                  "RCLK%d clk_s clk%d 50" % (tree, tree),
                  "CCLK%d clk%d 0 4.5f" % (tree, tree),
                  "XROOT%d root%d clk%d vddl 0 sg13g2_buf_2" % (tree, tree, tree),
                  "CROOT%d root%d 0 3.5f" % (tree, tree),
                  "XLEAF%d_0 leaf%d_0 root%d vddl 0 sg13g2_buf_2" % (tree, tree, tree),
                  "XLEAF%d_1 leaf%d_1 root%d vddl 0 sg13g2_buf_2" % (tree, tree, tree),
                  "CLEAF%d_0 leaf%d_0 0 3.2f" % (tree, tree),
                  "CLEAF%d_1 leaf%d_1 0 3.7f" % (tree, tree)]

    # Add one register slot for each probe, four on each leaf
    for number, probe in enumerate(probes):
        leaf = "leaf%d_%d" % (number // 8, number // 4 % 2)
        pin_wire, buffer_wire, inverter_wire, q_load = SLOTS[probe.slot]
        name = probe.name
        lines += ["",
                  "* %s: %s of a %d at %.0f ps, %s slot" % (name, probe.kind, probe.captured, probe.offset * 1e12, probe.slot),
                  data_source("d" + name, probe, REGISTER_TEST, REGISTER_MIDDLE, 50e-12, vddd),
                  "CD%s d%s 0 %s" % (name, name, pin_wire),
                  "XIN%s b%s d%s vddl 0 sg13g2_buf_1" % (name, name, name),
                  "CB%s b%s 0 %s" % (name, name, buffer_wire)]
        register_input = "b" + name
        if inverter_wire:
            lines += ["XINV%s i%s b%s vddl 0 sg13g2_inv_1" % (name, name, name),
                      "CI%s i%s 0 %s" % (name, name, inverter_wire)]
            register_input = "i" + name
        lines += ["XREG%s q%s %s %s vddl vddl 0 sg13g2_dfrbpq_1" % (name, name, leaf, register_input),
                  "CQ%s q%s 0 %s" % (name, name, q_load)]

    vectors = ["v(clk0)"] + ["v(d%s)" % probe.name for probe in probes] + ["v(q%s)" % probe.name for probe in probes]
    lines += ["", ".control", "save %s" % " ".join(vectors),
              "tran 20p %gp" % (REGISTER_STOP * 1e12),
              "wrdata %s %s" % (record, " ".join(vectors)),
              "rusage all", ".endc", ".end"]
    return lines, vectors


# Latch masters

# Every one of the 19 drivers on CLKD is a probe of weight 16, with its own
# sg13g2_buf_2 on the select, switch pair, node C and gate wires, and its 16
# array units as one source and one cascode of 16 times the unit's width. The
# first falling edge loads the complement of each probe's captured level into
# its slave, and the test edge follows one normal high phase later. The
# setup groups' reference has the select 2.0 ns ahead of the falling edge,
# where its delay has long stopped changing.
MASTER_FIRST = 0.2e-9
MASTER_TEST = 3.4e-9
MASTER_MIDDLE = 1.4e-9
MASTER_STOP = MASTER_TEST + 1.0e-9
MASTER_SETUP_ONE = [0.3e-9, 0.45e-9, 0.6e-9, 2.0e-9]
MASTER_SETUP_ZERO = [0.3e-9, 0.4e-9, 0.5e-9, 0.6e-9, 0.75e-9, 0.9e-9, 1.1e-9, 2.0e-9]
MASTER_HOLD_ONE = [-0.2e-9, -0.13e-9, -0.06e-9, 0.5e-9]
MASTER_HOLD_ZERO = [-0.16e-9, -0.08e-9, 0.5e-9]


def master_probes():
    return probe_groups("m", [("setup", 1, "", MASTER_SETUP_ONE), ("setup", 0, "", MASTER_SETUP_ZERO),
                              ("hold", 1, "", MASTER_HOLD_ONE), ("hold", 0, "", MASTER_HOLD_ZERO)])


def master_deck(header, netlist, probes, vddd, record):
    lines = ["* Yerix latch masters setup and hold",
             ".include %s" % header, ".include %s" % netlist, ".include %s" % (ROOT / "cells" / "refgen.spice"),
             ".include %s" % os.path.expandvars(STDCELLS), ".include %s" % (ROOT / "benches" / "package.inc"),
             ".option reltol=1e-3 vntol=1e-7 method=gear itl4=100 klu",
             "",
             "* supplies through the package, the logic on its own bench supply",
             "VSUPA vdda_s 0 {vdd}",
             "VSUPD vddd_s 0 {vddd}",
             "VSUPL vddl 0 {vddd}",
             "XPKGA vdda_s 0 vdda vssa package",
             "XPKGD vddd_s 0 vddd vssd package",
             "XDECAP vdda vssa decap",
             "XCDD1 vddd vssd cap_cmim w=81.6u l=81.6u",
             "XCDD2 vddd vssd cap_cmim w=81.6u l=81.6u",
             "XCDD3 vddd vssd cap_cmim w=81.6u l=81.6u",
             "XCDD4 vddd vssd cap_cmim w=81.6u l=81.6u",
             "",
             "* reference and bias, trim code 16",
             "VREFS vref_s 0 0.6",
             "RREFS vref_s vref 1k",
             "CREFS vref 0 5p",
             "VTRIM trim_s 0 {vdd}",
             "RTRIM4 trim_s trim4 1k",
             "XREF vdda vssa vref trim4 vssa vssa vssa vssa iref refgen",
             "XBIAS vdda vssa iref vbp vbc biasgen",
             "XWBP vbp vdda cparasitic c=250f",
             "XWBC vbc vdda cparasitic c=250f",
             "",
             "* CLK pin through 50 ohm into clkbuf, first and test falling edges",
             "VCLKS clk_s 0 pwl(0 {vddd} %s)" % clock_points(MASTER_FIRST, MASTER_FIRST + 0.7e-9, MASTER_TEST, "0", "{vddd}"),
             "RCLKS clk_s clk 50",
             "XCLK clk clkd vddd vssd clkbuf",
             "XWCLK clkd vssd cparasitic c=100f",
             "",
             "* output bus of 19 cells and the loads",
             "XWOP outp vssa cparasitic c=475f",
             "XWON outn vssa cparasitic c=475f",
             "XLOAD outp outn vdda vssa loads",
             "",
             ".subckt cellprobe SELECT CLKD OUTP OUTN VBP VBC VDDA VSSA VDDD VSSD VDDL",
             "XBUF D SELECT VDDL VSSD sg13g2_buf_2",
             "XDRV D CLKD GP GN VDDD VSSD VDDA VSSA latchdrv weight=16",
             "XSW C GP GN OUTP OUTN VDDA swpair weight=16",
             "XWC C VDDA cparasitic c=60f",
             "XWP GP VSSA cparasitic c=15f",
             "XWN GN VSSA cparasitic c=15f",
             "XMS S VBP VDDA VDDA sg13_lv_pmos w=96u l=1.33u ; 16 array unit sources as one device",
             "XMC C VBC S VDDA sg13_lv_pmos w=128u l=0.4u ; their 16 cascodes as one device",
             ".ends cellprobe"]
    for probe in probes:
        name = probe.name
        lines += ["",
                  "* %s: %s of a %d at %.0f ps" % (name, probe.kind, probe.captured, probe.offset * 1e12),
                  data_source("s" + name, probe, MASTER_TEST, MASTER_MIDDLE, 100e-12, vddd),
                  "X%s s%s clkd outp outn vbp vbc vdda vssa vddd vssd vddl cellprobe" % (name.upper(), name)]

    vectors = ["v(clk)", "v(vssd)"]
    vectors += ["v(x%s.d)" % probe.name for probe in probes]
    vectors += ["v(x%s.gp)" % probe.name for probe in probes] + ["v(x%s.gn)" % probe.name for probe in probes]
    lines += ["", ".control", "save %s" % " ".join(vectors),
              "tran 20p %gp" % (MASTER_STOP * 1e12),
              "wrdata %s %s" % (record, " ".join(vectors)),
              "rusage all", ".endc", ".end"]
    return lines, vectors


# Waveforms

def crossings(time, value, level):
    """Times and directions (+1 up, -1 down) where value crosses level."""
    above = value > level
    index = np.nonzero(above[:-1] != above[1:])[0]
    times = time[index] + (level - value[index]) * (time[index + 1] - time[index]) / (value[index + 1] - value[index])
    return times, np.where(above[index + 1], 1, -1)


def nearest(times, directions, direction, near, span):
    chosen = [t for t, d in zip(times, directions) if d == direction and abs(t - near) < span]
    if len(chosen) != 1:
        raise ValueError("%d %s crossings near %.3f ns" % (len(chosen), "rising" if direction > 0 else "falling", near * 1e9))
    return chosen[0]


@dataclass
class Capture:
    offset: float          # measured data edge from the clock edge, setup before and hold after it
    delay: float           # clock pin to output, None when the output ends at the wrong level
    once: bool             # the output crossed exactly once, in the right direction


def capture(time, output, level, clock_edge, direction, data_edge, kind, stop):
    # Accept one crossing in the right direction after the clock edge
    window = (time >= clock_edge) & (time <= stop)
    times, directions = crossings(time[window], output[window], level)
    right = len(times) == 1 and directions[0] == direction
    offset = clock_edge - data_edge if kind != "hold" else data_edge - clock_edge
    return Capture(offset, times[0] - clock_edge if right else None, right)


def boundary(captures, limit):
    """Least offset that still passes, interpolated on the delay where the next smaller one is only late."""
    ordered = sorted(captures, key=lambda item: -item.offset)
    if not ordered[0].once or ordered[0].delay > limit:
        raise ValueError("the largest offset fails")
    passing = ordered[0]
    for item in ordered[1:]:
        if item.once and item.delay <= limit:
            passing = item
            continue
        if item.once:
            fraction = (limit - passing.delay) / (item.delay - passing.delay)
            return passing.offset + fraction * (item.offset - passing.offset), False
        return passing.offset, False
    return passing.offset, True


def judge(label, time, outputs, data, data_level, output_level, test_edge, probes, sense):
    """Worst setup and hold over the groups; sense(probe) gives the output's expected direction."""
    results = {}
    stop = time[-1]
    for kind in ("setup", "hold"):
        worst = None
        for captured in (1, 0):
            group = [probe for probe in probes if probe.kind == kind and probe.captured == captured]
            items = []
            for probe in group:
                # Find the data edge, toward the captured level for setup and away from it for hold
                direction = 1 if captured else -1
                if kind == "hold":
                    direction = -direction
                nominal = test_edge - probe.offset if kind == "setup" else test_edge + probe.offset
                times, directions = crossings(time, data[probe.name], data_level)
                data_edge = nearest(times, directions, direction, nominal, 0.5e-9)
                items.append(capture(time, outputs[probe.name], output_level, test_edge, sense(probe),
                                     data_edge, kind, stop))
            reference = max(items, key=lambda item: item.offset)
            if reference.delay is None:
                raise ValueError("%s: the %s reference misses the capture of a %d" % (label, kind, captured))
            limit = PUSH_OUT * reference.delay
            for probe, item in zip(group, items):
                print("%s: %s %s of a %d, offset %.1f ps, delay %s, limit %.1f ps"
                      % (label, probe.name, kind, captured, item.offset * 1e12,
                         "missed" if item.delay is None else "%.1f ps" % (item.delay * 1e12), limit * 1e12),
                      file=sys.stderr)
            value, below = boundary(items, limit)
            if below:
                print("%s: %s of a %d passes down to the grid's least offset" % (label, kind, captured), file=sys.stderr)
            print("%s: %s of a %d, %.1f ps" % (label, kind, captured, value * 1e12), file=sys.stderr)
            worst = value if worst is None else max(worst, value)
        results[kind] = worst
    return results


def run(folder, name, lines):
    (folder / (name + ".sp")).write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / (name + ".log")).write_text(log)
    if result.returncode != 0 or ERRORS.search(log):
        sys.exit("setup_hold: ngspice failed on %s, see %s.log" % (name, name))


def simulate(folder, name, label, deck):
    """Run one deck and read back its record, name.txt."""
    lines, vectors = deck
    print("setup_hold: %s, %d vectors" % (label, len(vectors)), file=sys.stderr)
    run(folder, name, lines)
    return measure.read_wrdata(folder / (name + ".txt"), vectors=len(vectors))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    header_text = Path(header).read_text()
    vddd = float(re.search(r"(?m)^\.param\s+vddd\s*=\s*(\S+)", header_text).group(1))
    half = vddd / 2

    # Simulate the input register
    probes = register_probes()
    time, values = simulate(folder, "register", "input register", register_deck(header, netlist, probes, vddd, "register.txt"))
    count = len(probes)
    data = {probe.name: values[1 + number] for number, probe in enumerate(probes)}
    outputs = {probe.name: values[1 + count + number] for number, probe in enumerate(probes)}

    def register_sense(probe):
        # Q follows D, and the inverted slot's register holds the complement
        direction = 1 if probe.captured else -1
        return -direction if probe.slot == "inverted" else direction

    try:
        clock_times, clock_directions = crossings(time, values[0], half)
        test_edge = nearest(clock_times, clock_directions, 1, REGISTER_TEST, 0.2e-9)
        register = judge("register", time, outputs, data, half, half, test_edge, probes, register_sense)
    except ValueError as error:
        sys.exit("setup_hold: register: %s" % error)

    # Simulate the latch masters
    probes = master_probes()
    time, values = simulate(folder, "master", "latch masters", master_deck(header, netlist, probes, vddd, "master.txt"))
    count = len(probes)
    ground = values[1]
    data = {probe.name: values[2 + number] - ground for number, probe in enumerate(probes)}
    outputs = {probe.name: values[2 + 2 * count + number] - values[2 + count + number]
               for number, probe in enumerate(probes)}

    def master_sense(probe):
        # GN - GP rises when a 1 is captured
        return 1 if probe.captured else -1

    try:
        clock_times, clock_directions = crossings(time, values[0], half)
        test_edge = nearest(clock_times, clock_directions, -1, MASTER_TEST, 0.2e-9)
        master = judge("master", time, outputs, data, half, 0.0, test_edge, probes, master_sense)
    except ValueError as error:
        sys.exit("setup_hold: master: %s" % error)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("setup_hold: two ngspice runs, %.1f CPU s" % (usage.ru_utime + usage.ru_stime), file=sys.stderr)
    print("d_setup_ns = %.4f" % (register["setup"] * 1e9))
    print("d_hold_ns = %.4f" % (register["hold"] * 1e9))
    print("master_setup_ns = %.4f" % (master["setup"] * 1e9))
    print("master_hold_ns = %.4f" % (master["hold"] * 1e9))


if __name__ == "__main__":
    main()
