#!/usr/bin/env python3
"""Model bench"""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from yerix import extraction, measure, model  # noqa: E402
import static_path  # noqa: E402

TRIM = 16
SOURCE_OHM = 50
CLAMP_VOLTS = 12.8e-3    # OUTN held at one unary cell alone on the nominal load
CLAMP_SIEMENS = 10.0
EDGE = 50e-12
BIAS_ONSET = 0.8e-9      # after the falling CLK edge
CLOCK_KICK = (0.1e-9, 0.5e-9)    # before and after a rising CLK edge

# Codes registered at the rising edges k x 5 ns: 0, 0, 240, 255, 255, 0. Every
# unary cell moves up at 12.5 ns while the binary cells stay and sense VBC and
# VBP, the binary cells move up at 17.5 ns, the masters follow the 0 from about
# 26 ns while 255 is held, and every cell moves down at 27.5 ns. A clamp holds
# OUTN near 0 V until 7.5 ns while code 0 is held, so every cell is read at
# both ends of the transfer, and its release reads each cell's capacitance.
DATA = [(0.0, 0), (7.5e-9, 240), (12.5e-9, 255), (22.5e-9, 0)]
CLAMP_OFF = 7.5e-9
STOP = 33e-9
UNARY_EDGE, BINARY_EDGE, MASTER_EDGE, DOWN_EDGE = 2, 3, 5, 5     # falling, falling, rising, falling

# Trapezoidal steps damped with xmu, as in the linearity bench. A figure of the
# model needs about 1% of a unit, far above what reltol 1e-3 leaves.
OPTIONS = "method=trap xmu=0.2 reltol=1e-3 klu"

# The operating point can stop with 'timestep too small' in the kit's ESD
# diode on OUTP, and which settings pass it depends on the draw: at ss_hot,
# sample 4, the circuit passed without rshunt and failed with it, and the
# planted model fault did the reverse; at ff_cold, sample 2, the planted fault
# failed the first three settings at trim code 9 and passed with a junction
# gmin of 1e-10 alone. A failed operating point is therefore tried again with
# the next settings, and the log names the ones used.
RETRIES = ["", "rshunt=1e12", "rshunt=1e12 chgtol=1e-16 gmin=1e-11", "gmin=1e-10"]
OPERATING_POINT_FAILED = re.compile(r"(?i)transient op failed|operating point could not be simulated|"
                                    r"shipped trim: the operating point")

# The block run can stop on a timestep too small while the masters switch at
# about 26.5 ns. At tt, sample 8, with the loads' shared return, the step had
# grown to 0.1 ns through that transition, the next step of 0.2 ns failed, and
# every step cut from it failed too, down to 2.5e-22 s. A run that stops is
# therefore run again with a smaller largest step, and the log names the step.
MAX_STEPS = [0.2e-9, 0.1e-9, 0.05e-9]
STOPPED = re.compile(r"(?i)timestep too small|simulation\(s\) aborted")

ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|simulation interrupted|simulation\(s\) aborted|"
                    r"timestep too small|is not available|no such vector")


def cell_name(node):
    """c1..c15 or b0..b3 from a cell's node C."""
    match = re.fullmatch(r"(B?)C(\d+)", node, re.IGNORECASE)
    if not match:
        raise static_path.PathError("cannot name the cell on node %s" % node)
    return ("b" if match.group(1) else "c") + match.group(2)


def probed_top(name="yerix_probed"):
    """yerix_analog with each switch pair's outputs brought out, so the bench can put an ammeter in each."""
    switch_ports = static_path.subckt_ports((ROOT / "cells" / "swpair.spice").read_text(), "swpair")
    lines, ports, cells, inside = [], None, [], False
    for line in static_path.logical_lines(static_path.TOP.read_text()):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == "yerix_analog":
            inside = True
            ports = [word for word in words[2:] if "=" not in word]
            lines.append(None)
        elif inside and words[0].lower().startswith(".ends"):
            inside = False
            lines.append(".ends %s" % name)
        elif inside and words[0][0] in "xX" and static_path.instance(line)[2].lower() == "swpair":
            label, nodes, subckt, parameters = static_path.instance(line)
            node = dict(zip(switch_ports, nodes))
            cell = cell_name(node["C"])
            cells.append(cell)
            node["OUTP"], node["OUTN"] = "P_%s" % cell.upper(), "N_%s" % cell.upper()
            lines.append(" ".join([label] + [node[port] for port in switch_ports] + [subckt] + parameters))
        else:
            lines.append(line)
    if ports is None or len(cells) != 19:
        raise static_path.PathError("expected yerix_analog with 19 switch pairs")
    probes = ["P_%s" % cell.upper() for cell in cells] + ["N_%s" % cell.upper() for cell in cells]
    lines[lines.index(None)] = " ".join([".subckt", name] + ports + probes)
    return lines, ports, cells


def data_port_of_cell():
    """Which top-level select (ON or BIN) steers each cell, through the latch driver on either gate line."""
    driver_ports = static_path.subckt_ports(static_path.DRIVER.read_text(), "latchdrv")
    switch_ports = static_path.subckt_ports((ROOT / "cells" / "swpair.spice").read_text(), "swpair")
    drivers, switches = {}, []
    for line in static_path.logical_lines(static_path.TOP.read_text()):
        if line[0] not in "xX":
            continue
        label, nodes, subckt, _ = static_path.instance(line)
        if subckt.lower() == "latchdrv":
            node = dict(zip(driver_ports, nodes))
            drivers[node["GP"]] = drivers[node["GN"]] = node["D"]
        elif subckt.lower() == "swpair":
            switches.append(dict(zip(switch_ports, nodes)))
    ports = {}
    for node in switches:
        if node["GP"] not in drivers:
            raise static_path.PathError("no latch driver on the gate lines of cell %s" % node["C"])
        ports[cell_name(node["C"])] = drivers[node["GP"]]
    if sorted(ports.values()) != sorted(model.CELLS):
        raise static_path.PathError("the cells' selects are not ON0..ON14 and BIN0..BIN3 once each")
    return ports


def deck(header, netlist, record, options=OPTIONS, max_step=MAX_STEPS[0]):
    top, ports, cells = probed_top()
    lines = ["* Yerix model block runs"] + static_path.includes(header, netlist)
    lines += static_path.expand_includes(ROOT / "benches" / "logic.inc")
    lines += top

    # supplies through the package estimate, logic on its own supply
    # and the trimming convention of static_path.trim_store for the shipped trim code
    lines += ["VSUPA vdda_s 0 {supplya}", "VSUPD vddd_s 0 {supplyd}", "VSUPL vddl 0 {supplyd}"]
    lines += (ROOT / "benches" / "package.inc").read_text().splitlines()
    lines += ["XPKGA vdda_s 0 vdda vssa package", "XPKGD vddd_s 0 vddd vssd package"]

    # reference, trim store, clock and reset through real source impedances
    lines += ["VREFS vref_s 0 0.6", "RREFS vref_s vref 1k", "CREFS vref 0 5p"]
    lines += static_path.trim_store(TRIM)
    lines += ["VCLKS clk_s 0 pulse(0 {vddd} 0 %g %g %g 5n)" % (EDGE, EDGE, 2.5e-9 - EDGE), "RCLKS clk_s clk %d" % SOURCE_OHM]
    lines += ["VRSTS rst_s 0 {vddd}", "RRSTS rst_s rst_n %d" % SOURCE_OHM]

    # data bits
    for bit in range(8):
        points = []
        for index, (start, code) in enumerate(DATA):
            level = "{vddd}" if code >> bit & 1 else "0"
            if index == 0:
                points.append("0 %s" % level)
            else:
                before = "{vddd}" if DATA[index - 1][1] >> bit & 1 else "0"
                points.append("%gn %s %gn %s" % (start * 1e9, before, (start + EDGE) * 1e9, level))
        lines += ["VD%d d%d_s 0 pwl(%s)" % (bit, bit, " ".join(points)), "RD%d d%d_s d%d %d" % (bit, bit, bit, SOURCE_OHM)]

    # clamp of OUTN against VSSA
    lines.append("VCLAMP clamp_on 0 pwl(0 1 %gn 1 %gn 0)" % (CLAMP_OFF * 1e9, (CLAMP_OFF + EDGE) * 1e9))
    lines.append("BCLAMP outn vssa i=v(clamp_on)*(v(outn,vssa)-%g)*%g" % (CLAMP_VOLTS, CLAMP_SIEMENS))

    # logic and analog macro, with an ammeter on every switch output
    names = [port.lower() for port in ports]
    lines.append("XLOGIC clk rst_n d7 d6 d5 d4 d3 d2 d1 d0 %s vddl vssd yerix_logic_cosim"
                 % " ".join(name for name in names if re.fullmatch(r"(on|bin)\d+", name)))
    probes = ["p_%s" % cell for cell in cells] + ["n_%s" % cell for cell in cells]
    lines.append("XANALOG %s %s yerix_probed" % (" ".join(names), " ".join(probes)))
    for cell in cells:
        lines += ["VAP%s p_%s outp 0" % (cell, cell), "VAN%s n_%s outn 0" % (cell, cell)]

    vectors = ["v(clk)", "v(outp)", "v(outn)", "v(xanalog.xload.return)"] + ["i(vap%s)" % cell for cell in cells] + ["i(van%s)" % cell for cell in cells]
    # the shipped trim code, found before the block runs; the supplies and the
    # trim store are DC sources, so they move without a reset
    header_text = Path(header).read_text()
    lines += [".option %s" % options]
    lines += static_path.shipped_trim_alter_lines(
        "xanalog", static_path.switch_pairs(), static_path.switch_devices(), static_path.header_temp(header_text),
        static_path.header_value(header_text, "vdd"), static_path.header_value(header_text, "vddd"),
        ["vsupa"], ["vsupd", "vsupl"], static_path.TRIM_SOURCES)
    lines += [".control", "set xtrtol=7", "save %s" % " ".join(vectors),
              "tran 0.02n %gn 0 %gn" % (STOP * 1e9, max_step * 1e9), "wrdata %s %s" % (record, " ".join(vectors)),
              "rusage all", ".endc", ".end"]
    return lines, cells, len(vectors)


def edges(time, clock, level, kind):
    crossings = []
    above = clock > level
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        rising = above[index + 1]
        if rising == (kind == "rise"):
            t0, t1, v0, v1 = time[index], time[index + 1], clock[index], clock[index + 1]
            crossings.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return np.array(crossings)


def extract(time, values, cells, data_port, vddd):
    """Model parameters from one block run."""
    grid = np.arange(time[0], time[-1], 5e-12)
    clock, outp, outn, shared = (np.interp(grid, time, values[index]) for index in range(4))

    # Read each output against the loads' own return, which carries the whole
    # full-scale current. The model takes each side's load as a voltage over
    # that side's current alone.
    outp, outn = outp - shared, outn - shared
    count = len(cells)
    into_p = {cell: np.interp(grid, time, values[4 + index]) for index, cell in enumerate(cells)}
    into_n = {cell: np.interp(grid, time, values[4 + count + index]) for index, cell in enumerate(cells)}
    falls, rises = edges(grid, clock, vddd / 2, "fall"), edges(grid, clock, vddd / 2, "rise")
    unary_up, binary_up, master, down = falls[UNARY_EDGE], falls[BINARY_EDGE], rises[MASTER_EDGE], falls[DOWN_EDGE]
    members = {kind: [cell for cell in cells if model.cell_type(data_port[cell]) == kind] for kind in model.TYPES}
    unary, binary = members["unary"], [cell for cell in cells if cell not in members["unary"]]

    def at(wave, t):
        return float(np.interp(t, grid, wave))

    def total(group, side):
        return sum((into_p if side == "outp" else into_n)[cell] for cell in group)

    # static states: code 0 with OUTN clamped and free, code 255 before the masters move
    clamped, code0, code255 = CLAMP_OFF - 0.3e-9, unary_up - 0.3e-9, master - 0.2e-9
    secant = extraction.cell_lines([[at(outn, clamped), at(outn, code0)] for cell in cells],
                                   [[at(into_n[cell], clamped), at(into_n[cell], code0)] for cell in cells])
    current, conductance = dict(zip(cells, secant[0])), dict(zip(cells, secant[1]))
    load_ohm = {"outp": at(outp, code255) / at(total(cells, "outp"), code255),
                "outn": at(outn, code0) / at(total(cells, "outn"), code0)}

    def static(group, volts):
        return sum(current[cell] - conductance[cell] * volts for cell in group)

    # full scale of the cell lines against the transistors at code 255
    lsb = at(total(cells, "outp"), code255) / 255.0
    full_scale_error = (at(static(cells, outp), code255) - at(total(cells, "outp"), code255)) / lsb

    # Read each cell's output capacitance from the release of the clamp, while
    # no cell switches. The drain junctions and overlaps of the switch and
    # kicker sit on the well at VDDA, inside the ammeters, so the ammeters
    # carry C dV/dt of every cell on a moving output whether it switches or not.
    # Every fit below takes the channel currents, with that charge added back,
    # and the cells' capacitance joins the output pole.
    rise = at(outn, code0) - at(outn, clamped)
    capacitance = {cell: -model.integral(grid, into_n[cell] - static([cell], outn), CLAMP_OFF, code0) / rise
                   for cell in cells}
    slope_p, slope_n = np.gradient(outp, grid), np.gradient(outn, grid)
    for cell in cells:
        into_p[cell] = into_p[cell] + capacitance[cell] * slope_p
        into_n[cell] = into_n[cell] + capacitance[cell] * slope_n

    # output pole, the cells' capacitance with it: area between the load's target and the output over the unary step
    target = load_ohm["outp"] * total(cells, "outp")
    swing = at(outp, binary_up) - at(outp, code0)
    tau_load = model.integral(grid, target - outp, unary_up, binary_up) / swing
    load_tau = {"outp": max(tau_load, 1e-12), "outn": max(tau_load, 1e-12)}

    # VBC and VBP: the binary cells stay on OUTN while 240 units move up. The
    # fit starts once the gate kicks are over and gives the recovery's time constant.
    sensed = total(binary, "outn") / static(binary, outn) - 1
    onset = unary_up + BIAS_ONSET
    _, bias_tau = model.fit_decay(grid, sensed, onset, binary_up)

    # Size the disturbance from the 15 binary units, sensed by the unary cells
    # held on OUTP, as the area of their relative current to the masters' edge.
    # The 240-unit step swings the sensing cells' own output by 0.2 V and reads
    # several times the disturbance of the tone's steps of at most 40 units, and
    # below 100 MHz the spectrum sees only the area. The kick of the rising CLK
    # edge, which holds the same code, is bridged by a straight line.
    held = total(unary, "outp") / static(unary, outp) - 1
    clock_edge = rises[MASTER_EDGE - 1]
    before, after = clock_edge - CLOCK_KICK[0], clock_edge + CLOCK_KICK[1]
    area = (model.integral(grid, held, binary_up + BIAS_ONSET, before) + model.integral(grid, held, after, master)
            + (at(held, before) + at(held, after)) / 2 * (after - before))
    bias_per_unit = area / (15.0 * bias_tau)
    bias = np.zeros_like(grid)
    for edge, moved in ((unary_up, 240), (binary_up, 15), (down, 255)):
        age = np.clip(grid - edge - BIAS_ONSET, 0, None)
        bias += np.where(grid > edge + BIAS_ONSET, bias_per_unit * moved * np.exp(-age / bias_tau), 0)

    # steering of each cell type, as the share of its current on OUTP
    steps, residuals, kicks = {}, {}, {}
    for kind, group in members.items():
        up = unary_up if kind == "unary" else binary_up

        # leave out the instants where a kick takes the cells' total below half its static value
        group_total = total(group, "outp") + total(group, "outn")
        valid = group_total / at(group_total, code255) > 0.5
        share = total(group, "outp") / np.where(valid, group_total, 1.0)
        steps[(kind, "up")], residuals[(kind, "up")] = model.fit_step(grid, 1 - share, up, valid)
        steps[(kind, "down")], residuals[(kind, "down")] = model.fit_step(grid, share, down, valid)

        # gate kick and node C: charge beyond the fitted steering, a unit, into the side gained and the side left
        unit_count = sum(model.units(data_port[cell]) for cell in group)
        for direction, edge, gained, left in (("up", up, "outp", "outn"), ("down", down, "outn", "outp")):
            step = steps[(kind, direction)]
            age = np.clip(grid - edge - step.delay, 0, None)
            remaining = np.where(grid < edge + step.delay, 1.0,
                                 (1 - step.slow) * np.exp(-age / step.tau) + step.slow * np.exp(-age / step.slow_tau))
            window = (edge, edge + 2.5e-9)
            volts = {"outp": outp, "outn": outn}
            expected_gained = static(group, volts[gained]) * (1 - remaining) * (1 + bias)
            expected_left = static(group, volts[left]) * remaining * (1 + bias)
            kicks[(kind, direction)] = (model.integral(grid, total(group, gained) - expected_gained, *window) / unit_count,
                                        model.integral(grid, total(group, left) - expected_left, *window) / unit_count)

    # masters following the 0 while the 255 is held
    window = (master, down)
    deviation_held = total(cells, "outp") - at(total(cells, "outp"), master)
    deviation_other = total(cells, "outn") - at(total(cells, "outn"), master)
    inside = (grid >= window[0]) & (grid <= window[1])
    weight = np.abs(deviation_held[inside]) + np.abs(deviation_other[inside])
    age = grid[inside] - master
    if np.sum(weight) <= 0:
        raise model.ModelError("no master disturbance to fit")
    mean = float(np.sum(weight * age) / np.sum(weight))
    spread = float(np.sqrt(np.sum(weight * (age - mean) ** 2) / np.sum(weight)))
    master_tau = min(max(spread, 20e-12), 1e-9)

    parameters = model.Parameters(
        load_ohm=load_ohm, load_tau=load_tau,
        current={data_port[cell]: current[cell] for cell in cells},
        conductance={data_port[cell]: conductance[cell] for cell in cells},
        step=steps, kick=kicks, bias_per_unit=bias_per_unit, bias_onset=BIAS_ONSET, bias_tau=bias_tau,
        master_held=model.integral(grid, deviation_held, *window) / 255.0,
        master_other=model.integral(grid, deviation_other, *window) / 255.0,
        master_delay=max(mean - master_tau, 0.0), master_tau=master_tau)
    figures = {"full_scale_error_lsb": full_scale_error,
               "unit_capacitance_ff": sum(capacitance.values()) / 255.0 * 1e15}
    return parameters, residuals, figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    header = os.environ["SIGNOFF_HEADER"]
    header_text = Path(header).read_text()
    vddd = static_path.header_value(header_text, "vddd")

    # block runs on the whole netlist
    record = "model_blocks.txt"
    setting, step, attempt = 0, 0, 0
    while True:
        options = (OPTIONS + " " + RETRIES[setting]).strip()
        lines, cells, vectors = deck(header, netlist, record, options, MAX_STEPS[step])
        (folder / "model_blocks.sp").write_text("\n".join(lines) + "\n")
        print("model: block runs, %d cells with ammeters, %.0f ns, options %s, largest step %g ns"
              % (len(cells), STOP * 1e9, options, MAX_STEPS[step] * 1e9), file=sys.stderr)
        result = subprocess.run(["ngspice", "-b", "model_blocks.sp"], cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (folder / ("model_blocks.log" if attempt == 0 else "model_blocks_%d.log" % attempt)).write_text(log)
        attempt += 1
        if result.returncode == 0 and not ERRORS.search(log):
            break

        # another operating-point setting, or a smaller largest step for a run that stopped
        if OPERATING_POINT_FAILED.search(log) and setting < len(RETRIES) - 1:
            setting += 1
            print("model: the operating point failed, trying again", file=sys.stderr)
        elif STOPPED.search(log) and not OPERATING_POINT_FAILED.search(log) and step < len(MAX_STEPS) - 1:
            step += 1
            print("model: the block run stopped short, trying again with a smaller largest step", file=sys.stderr)
        else:
            sys.exit("model: ngspice failed, see the model_blocks logs in %s" % folder)
    trim_code, trim_fs16_ma = static_path.read_shipped_trim(log)
    time, values = measure.read_wrdata(folder / record, vectors=vectors)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("model: block runs took %.1f CPU s, %d points" % (usage.ru_utime + usage.ru_stime, time.size), file=sys.stderr)

    # parameters of the model
    data_port = data_port_of_cell()
    parameters, residuals, figures = extract(time, values, cells, data_port, vddd)
    parameters.notes = ["Yerix model parameters from the block runs of %s" % folder.name]
    parameters.write(folder / "model_parameters.txt")
    model.read(folder / "model_parameters.txt")
    for key, value in sorted(residuals.items()):
        print("model: step %s %s fit residual %.4f" % (key + (value,)), file=sys.stderr)

    # the tone
    sfdr, worst, record_time, differential = model.tone_sfdr(folder / "model_parameters.txt", folder)
    np.savetxt(folder / "model_tone.txt", np.column_stack([record_time, differential]), fmt="%.6e")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("model: %.1f CPU s in all" % (usage.ru_utime + usage.ru_stime), file=sys.stderr)
    print("trim_code = %d" % trim_code)
    print("trim_fs16_ma = %.5f" % trim_fs16_ma)
    print("sfdr_dbc = %.3f" % sfdr)
    print("worst_spur_mhz = %.4f" % (worst * 200.0 / model.TONE_SAMPLES))
    print("unary_up_delay_ns = %.4f" % (parameters.step[("unary", "up")].delay * 1e9))
    print("unary_down_delay_ns = %.4f" % (parameters.step[("unary", "down")].delay * 1e9))
    print("bias_tau_ns = %.4f" % (parameters.bias_tau * 1e9))
    print("bias_per_unit_ppm = %.2f" % (parameters.bias_per_unit * 1e6))
    for name, value in figures.items():
        print("%s = %.4f" % (name, value))


if __name__ == "__main__":
    main()
