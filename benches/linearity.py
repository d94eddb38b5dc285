#!/usr/bin/env python3
"""Linearity bench"""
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

CODES = 256
STEP = 4e-9              # one code a step, gates moved in EDGE
UNARY_STEP = 10e-9       # a step that switches a unary cell rings for longer
WIDE_STEP = 6e-9         # so does one that switches the 64 uA binary cell on the extracted array
EDGE = 0.1e-9
DRIFT_WINDOW = 1e-9      # each level must be flat over the last ns of its step
DRIFT_LIMIT = 0.01       # LSB
TRIM = 16
SOURCE_OHM = 50
AGREEMENT_LIMIT = 0.05   # LSB, full-scale current of the model against the same run

# Trapezoidal steps at reltol 1e-3 read every level within 0.001 LSB of a run
# at reltol 1e-4 for less than half its CPU time. Plain trapezoidal steps of
# 1 ns ring point to point on the 0.1 ns output pole, so xmu=0.2 damps them.
# The default solver reorders the matrix of some mismatch draws into one that
# takes 40 times longer to factor, so KLU is used.
OPTIONS = "method=trap xmu=0.2 reltol=1e-3 klu"

ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|simulation interrupted|simulation\(s\) aborted|"
                    r"timestep too small|is not available|no such vector")


def steps(cells, order):
    # codes 0 to 255, then each cell alone
    patterns = [static_path.data_levels(code, order) for code in range(CODES)]
    for cell in cells:
        alone = {port: 0 for port in patterns[0]}
        alone[cell.data] = 1
        patterns.append(alone)
    return patterns


def durations(patterns):
    unary = [tuple(level for port, level in sorted(pattern.items()) if port.startswith("ON")) for pattern in patterns]
    widest = [pattern.get("BIN3", 0) for pattern in patterns]
    lengths = [STEP]
    for index in range(1, len(patterns)):
        if unary[index] != unary[index - 1]:
            lengths.append(UNARY_STEP)
        elif widest[index] != widest[index - 1]:
            lengths.append(WIDE_STEP)
        else:
            lengths.append(STEP)
    return lengths


def data_source(port, levels, starts):
    volts = ["0", "{vddd}"]
    points = ["0 %s" % volts[levels[0]]]
    for start, before, after in zip(starts[1:], levels, levels[1:]):
        if after != before:
            points.append("%.6gn %s %.6gn %s" % (start * 1e9, volts[before], (start + EDGE) * 1e9, volts[after]))
    return ["V%s %s_s 0 pwl(%s)" % (port, port.lower(), " ".join(points)),
            "R%s %s_s %s %d" % (port, port.lower(), port.lower(), SOURCE_OHM)]


def deck(header, netlist, top, ports, patterns, ends, probes, record):
    lines = ["* Yerix static transfer"] + static_path.includes(header, netlist) + top
    lines += static_path.fixture(ports, TRIM)

    # data inputs of the driver cells
    for port in static_path.data_ports(ports):
        lines += data_source(port, [pattern[port] for pattern in patterns], [0.0] + list(ends[:-1]))

    stop = ends[-1]
    vectors = "v(outp) v(outn) v(xtop.xload.return) " + " ".join(probes)

    # the shipped trim code, found before the transfer is run; supplies and trim store move without a reset
    lines += [".option %s" % OPTIONS]
    header_text = Path(header).read_text()
    lines += static_path.shipped_trim_alter_lines(
        "xtop", static_path.switch_pairs(), static_path.switch_devices(Path(netlist).read_text()),
        static_path.header_temp(header_text), static_path.header_value(header_text, "vdd"),
        static_path.header_value(header_text, "vddd"), ["vsupa"], ["vsupd"], static_path.TRIM_SOURCES)
    lines += [".control", "save %s" % vectors,
              "tran 0.5n %.6gn 0 1n" % (stop * 1e9), "wrdata %s %s" % (record, vectors), "rusage all", ".endc", ".end"]
    return lines


def model_agreement(folder, time, values, cells, table, table_n, ends, levels, lsb):
    """Largest difference of the model's static transfer from the transistors' over all codes, in LSB."""
    def at(wave, instant):
        return float(np.interp(instant, time, wave))

    # Read each output against the loads' own return. The shared return carries
    # the whole full-scale current at every code, so against VSSA each side reads
    # an offset that the model's load would take for a gain error.
    outp, outn = values[0] - values[2], values[1] - values[2]
    alone, code0, code255 = ends[CODES:CODES + len(cells)], ends[0], ends[CODES - 1]

    # Read each cell alone and at full scale, the range that the transfer
    # spans. Its current falls faster in the first 15 mV than above, so an
    # incremental conductance at either end would bow the whole transfer.
    parameters = model.ideal()
    current, conductance = extraction.cell_lines([[at(outp, end), at(outp, code255)] for end in alone],
                                                 [[at(wave, end), at(wave, code255)] for wave, end in zip(table, alone)])
    full_scale, measured = 0.0, 0.0
    for cell, wave, cell_current, cell_conductance in zip(cells, table, current, conductance):
        parameters.current[cell.data] = cell_current
        parameters.conductance[cell.data] = cell_conductance
        full_scale += cell_current - cell_conductance * at(outp, code255)
        measured += at(wave, code255)
    parameters.load_ohm = {"outp": at(outp, code255) / measured,
                           "outn": at(outn, code0) / sum(at(wave, code0) for wave in table_n)}
    parameters.notes = ["Yerix static model parameters from the linearity run in %s" % folder.name,
                        "The dynamic entries are the ideal ones, which a static transfer does not see."]

    # the cells alone must add up to the full-scale current of the same run
    full_scale_error = abs(full_scale - measured) / (measured / (CODES - 1))
    if full_scale_error > AGREEMENT_LIMIT:
        sys.exit("linearity: the model's cell currents miss the full-scale current by %.3f LSB" % full_scale_error)

    path = folder / "model_static_parameters.txt"
    parameters.write(path)
    model.read(path)
    model_levels = model.static_transfer(path, folder)
    np.savetxt(folder / "model_static_levels.txt", model_levels)
    return float(np.max(np.abs(model_levels - levels)) / lsb), full_scale_error


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    header = os.environ["SIGNOFF_HEADER"]

    # build the path and its stimulus
    top, ports, cells = static_path.static_top(Path(netlist).read_text())
    devices = static_path.outp_devices(Path(netlist).read_text())
    patterns = steps(cells, static_path.switching_order())
    probes = static_path.probes(cells, devices)
    probes_n = static_path.probes(cells, static_path.output_devices(Path(netlist).read_text(), "OUTN"))
    record = "linearity.txt"
    ends = np.cumsum(durations(patterns))
    names = [name for cell in cells for name in probes[cell.name]] + [name for cell in cells for name in probes_n[cell.name]]
    text = deck(header, netlist, top, ports, patterns, ends, names, record)
    (folder / "linearity.sp").write_text("\n".join(text) + "\n")
    print("linearity: %d steps in %.1f ns, %d cells" % (len(patterns), ends[-1] * 1e9, len(cells)), file=sys.stderr)

    # simulate
    result = subprocess.run(["ngspice", "-b", "linearity.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "linearity.log").write_text(log)
    if result.returncode != 0 or ERRORS.search(log):
        sys.exit("linearity: ngspice failed, see %s" % (folder / "linearity.log"))
    trim_code, trim_fs16_ma = static_path.read_shipped_trim(log)
    cpu = re.search(r"(?im)^\s*Total elapsed time \(seconds\)\s*=\s*(\S+)", log)
    vectors = 3 + len(names)
    time, values = measure.read_wrdata(folder / record, vectors=vectors)
    print("linearity: %d points, ngspice %s s" % (time.size, cpu.group(1) if cpu else "unknown"), file=sys.stderr)

    # levels of the 256 codes
    differential = values[0] - values[1]
    levels, drift = measure.step_levels(time, differential, ends[:CODES], DRIFT_WINDOW)
    inl, dnl = measure.inl_dnl(levels)
    lsb = (levels[-1] - levels[0]) / (CODES - 1)
    np.savetxt(folder / "linearity_levels.txt", levels)
    if np.max(drift) / lsb > DRIFT_LIMIT:
        sys.exit("linearity: code %d still moves %.4f LSB in its last ns"
                 % (int(np.argmax(drift)), np.max(drift) / lsb))

    # each cell alone, its OUTP-side drain currents summed
    column, table, table_n = 3, [], []
    for cell in cells:
        count = len(probes[cell.name])
        table.append(np.sum(values[column:column + count], axis=0))
        column += count
    for cell in cells:
        count = len(probes_n[cell.name])
        table_n.append(np.sum(values[column:column + count], axis=0))
        column += count
    alone_ends = ends[CODES:CODES + len(cells)]
    currents = measure.cell_currents(time, table, alone_ends)

    # the model's static transfer from the same run
    error, full_scale_error = model_agreement(folder, time, values, cells, table, table_n, ends, levels, lsb)
    print("linearity: model full-scale current within %.4f LSB of the run" % full_scale_error, file=sys.stderr)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("linearity: ngspice %.1f CPU s" % (usage.ru_utime + usage.ru_stime), file=sys.stderr)
    print("trim_code = %d" % trim_code)
    print("trim_fs16_ma = %.5f" % trim_fs16_ma)
    print("lsb_mv = %.5f" % (lsb * 1e3))
    print("drift_lsb = %.5f" % (np.max(drift) / lsb))
    print("inl_lsb = %.5f" % np.max(np.abs(inl)))
    print("dnl_lsb = %.5f" % np.max(np.abs(dnl)))
    print("model_error_lsb = %.5f" % error)
    for cell, current in sorted(zip(cells, currents), key=lambda pair: (pair[0].name[0] == "b", int(pair[0].name[1:]))):
        print("cell_%s_ua = %.5f" % (cell.name, current * 1e6))


if __name__ == "__main__":
    main()
