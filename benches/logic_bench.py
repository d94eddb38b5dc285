#!/usr/bin/env python3
"""Logic bench and reset test"""
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ["rtl/yerix_logic.sv", "rtl/rowcol_decoder.sv", "rtl/cell_logic.sv"]
MODEL = "model/yerix_model.sv"
MODEL_PARAMETERS = "tests/cases/model_ideal.txt"

BENCH_LINE = re.compile(r"logic_tb: FAIL .*")
BENCH_SUMMARY = re.compile(r"logic_tb: (\d+) checks, (\d+) failures")
RESET_LINE = re.compile(r"logic_reset_tb: UNKNOWN .*")
RESET_SUMMARY = re.compile(r"logic_reset_tb: (\d+) checks, (\d+) unknown output bits")


class LogError(Exception):
    pass


def lsb_volts(text):
    """Differential volts of one LSB from a parameter file: the 8 uA cell into the load."""
    loads, unit = {}, None
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0] == "load":
            loads[words[1]] = float(words[2])
        elif len(words) >= 4 and words[0] == "cell" and words[1] == "BIN0":
            unit = float(words[2])
    if set(loads) != {"outp", "outn"} or unit is None:
        raise LogError("the parameter file lacks a load or the BIN0 cell")
    if loads["outp"] != loads["outn"]:
        raise LogError("the two loads differ, %g and %g ohm" % (loads["outp"], loads["outn"]))
    return unit * loads["outp"]


def parse_log(text, line_pattern, summary_pattern, name):
    """Return (checks, count) from a testbench log; anything else in it is an error."""
    listed, summary = 0, None
    for line in text.splitlines():
        if not line.strip():
            continue
        if summary is not None:
            raise LogError("%s: line after the summary: %r" % (name, line))
        match = summary_pattern.fullmatch(line.strip())
        if match:
            summary = (int(match.group(1)), int(match.group(2)))
        elif line_pattern.fullmatch(line.strip()):
            listed += 1
        else:
            raise LogError("%s: unparsed line: %r" % (name, line))
    if summary is None:
        raise LogError("%s: no summary line" % name)
    checks, count = summary
    if checks == 0:
        raise LogError("%s: no checks ran" % name)
    if listed > count:
        raise LogError("%s: %d lines listed against %d counted" % (name, listed, count))
    return checks, count


def parse_bench_log(text):
    return parse_log(text, BENCH_LINE, BENCH_SUMMARY, "logic_tb")


def parse_reset_log(text):
    return parse_log(text, RESET_LINE, RESET_SUMMARY, "logic_reset_tb")


def run(command, folder, log_name):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit("logic: %s failed (exit %d), see %s" % (command[0], result.returncode, folder / log_name))
    if result.stderr.strip():
        sys.exit("logic: %s wrote to stderr, see %s" % (command[0], folder / log_name))
    return result.stdout


def simulate(folder, top, sources, defines, parameters, log_name):
    image = folder / (top + ".vvp")
    compile_command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), "-s", top]
    compile_command += ["-D%s" % define for define in defines]
    compile_command += ["-P%s.%s" % (top, parameter) for parameter in parameters]
    compile_command += [str(ROOT / source) for source in sources]
    result = subprocess.run(compile_command, cwd=folder, capture_output=True, text=True)
    (folder / (top + "_compile.log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.exists():
        sys.exit("logic: %s does not compile, see %s" % (top, folder / (top + "_compile.log")))
    return run(["vvp", "-n", str(image)], folder, log_name)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench"))
    folder.mkdir(parents=True, exist_ok=True)

    # check the tools and the model
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            sys.exit("logic: %s is not on the PATH" % tool)
    for source in LOGIC + [MODEL, MODEL_PARAMETERS, "benches/logic_tb.sv", "benches/logic_reset_tb.sv"]:
        if not (ROOT / source).is_file():
            sys.exit("logic: %s is missing" % source)

    # self-checking bench around the model
    print("logic: every code through the model", file=sys.stderr)
    try:
        lsb = lsb_volts((ROOT / MODEL_PARAMETERS).read_text())
    except (LogError, ValueError) as error:
        sys.exit("logic: %s: %s" % (MODEL_PARAMETERS, error))
    define = 'MODEL_PARAMETERS="%s"' % (ROOT / MODEL_PARAMETERS)
    log = simulate(folder, "logic_tb", ["benches/logic_tb.sv", MODEL] + LOGIC, [define],
                   ["LSB_VOLTS=%.9g" % lsb], "logic_tb.log")
    try:
        checks, failures = parse_bench_log(log)
    except LogError as error:
        sys.exit("logic: %s" % error)
    print("logic: %d checks, %d failures" % (checks, failures), file=sys.stderr)

    # reset test of the logic alone
    print("logic: reset test", file=sys.stderr)
    log = simulate(folder, "logic_reset_tb", ["benches/logic_reset_tb.sv"] + LOGIC, [], [], "logic_reset_tb.log")
    try:
        reset_checks, unknown = parse_reset_log(log)
    except LogError as error:
        sys.exit("logic: %s" % error)
    print("logic: %d reset checks, %d unknown output bits" % (reset_checks, unknown), file=sys.stderr)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("logic: Icarus %.1f CPU s" % (usage.ru_utime + usage.ru_stime), file=sys.stderr)
    print("failures = %d" % failures)
    print("unknown_outputs = %d" % unknown)


if __name__ == "__main__":
    main()
