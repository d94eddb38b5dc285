#!/usr/bin/env python3
"""Model against transistors on the sine bench's tone"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from yerix import measure, model  # noqa: E402
import sine_post  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
HARMONICS = [2, 3, 4, 5]
TONE_BIN = 3                        # 3 cycles in the 64 codes
SAMPLES = 64
POINTS = model.POINTS
RESET_CODE = 128                    # held by the input register from reset until the first code
RESET_PERIODS = 4
TOLERANCE_DB = 2.0


def interval_means(time, value, start, count, width):
    """Mean of a waveform over count intervals of width from start, from its integral."""
    edges = start + width * np.arange(count + 1)
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise ValueError("the record does not span %.1f to %.1f ns" % (edges[0] * 1e9, edges[-1] * 1e9))
    running = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    return np.diff(np.interp(edges, time, running)) / width


def harmonics_dbc(record):
    """Harmonics of the tone below it, from a record of whole periods of the 64 codes."""
    spectrum = np.abs(np.fft.rfft(record - np.mean(record)))
    tone = spectrum[TONE_BIN]
    figures = {order: 20 * np.log10(tone / spectrum[order * TONE_BIN]) for order in HARMONICS}
    figures["sfdr"], figures["worst_bin"] = model.sfdr_dbc(record, cycles=TONE_BIN, samples=SAMPLES)

    # The 64 codes change sign over 32 samples, so their quantization leaves every
    # even bin empty, and the even bins off the harmonics show the even-order floor.
    floor = [bin for bin in range(2, SAMPLES // 2 + 1, 2) if bin % TONE_BIN]
    figures["even_floor"] = float(np.median(20 * np.log10(tone / spectrum[floor])))
    return figures


def transistor_records(tone_folder, lead):
    """Continuous record (16 means a period) and end-of-period samples of one tone run."""
    time, (difference,) = measure.read_wrdata(tone_folder / "tone.txt", vectors=1)
    start = sine_post.FIRST_LAUNCH + lead * model.PERIOD
    continuous = interval_means(time, difference, start, SAMPLES * POINTS, model.PERIOD / POINTS)
    settled = continuous.reshape(SAMPLES, POINTS)[:, -1]
    return continuous, settled


def model_records(parameters, stimulus, folder):
    """The same two records from the model, on the tone bench's codes."""
    lead = len(stimulus) - SAMPLES
    sequence = [RESET_CODE] * RESET_PERIODS + list(stimulus) + [stimulus[-1]] * 2
    time, outp, outn = model.run(parameters, sequence, len(sequence), folder)
    difference = outp - outn
    count = SAMPLES * POINTS

    # model_run launches code k at the falling edge (k + 1) periods in, and
    # each point is the mean of the sixteenth of a period that it centres
    start = (RESET_PERIODS + lead + 1) * model.PERIOD
    inside = np.nonzero((time > start) & (time < start + SAMPLES * model.PERIOD))[0]
    if inside.size != count:
        raise model.ModelError("model output holds %d points of the tone, expected %d" % (inside.size, count))
    continuous = difference[inside]
    settled = continuous.reshape(SAMPLES, POINTS)[:, -1]
    return continuous, settled


def own_dbc(record, reference):
    """Harmonics of record beyond those of reference, after matching the tone's gain and delay."""
    spectrum = np.fft.rfft(record - np.mean(record))
    linear = np.fft.rfft(reference - np.mean(reference))
    match = linear[TONE_BIN] / spectrum[TONE_BIN]
    figures = {}
    for order in HARMONICS:
        aligned = spectrum[order * TONE_BIN] * abs(match) * np.exp(1j * order * np.angle(match))
        figures[order] = 20 * np.log10(abs(linear[TONE_BIN]) / abs(aligned - linear[order * TONE_BIN]))
    return figures


def linear_parameters(parameters):
    """The corner's linear DAC: exact unit currents and the fitted load, every cell on the unary rising step."""
    linear = model.ideal()
    linear.load_ohm, linear.load_tau = parameters.load_ohm, parameters.load_tau
    rising = parameters.step[("unary", "up")]
    linear.step = {key: model.Step(rising.delay, rising.tau, 0.0, rising.slow_tau) for key in linear.step}
    return linear


def read_trim(folder):
    for log in sorted(folder.glob("*.log")):
        match = re.search(r"(?m)^trim_code = (\d+)", log.read_text())
        if match:
            return int(match.group(1))
    return None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder of signoff sim with the model and tone benches")
    parser.add_argument("record", type=Path, help="file to write")
    parser.add_argument("--name", default=None, help="name of the run, for the record")
    arguments = parser.parse_args()

    # the tone bench's codes, its last 64 those of the sine bench
    codes = sine_post.read_codes(ROOT / "benches" / "tone_codes.txt")
    sine = sine_post.read_codes(ROOT / "benches" / "sine_codes.txt")
    if sine.size != SAMPLES or codes.size <= SAMPLES or not np.array_equal(codes[-SAMPLES:], sine):
        sys.exit("model-check: benches/tone_codes.txt does not end in the %d codes of the sine bench" % SAMPLES)
    lead = codes.size - SAMPLES
    work = arguments.run / "model_check"
    work.mkdir(exist_ok=True)

    # ideal model, the quantization floor of the 64 codes
    print("model-check: ideal model", file=sys.stderr)
    ideal_path = work / "ideal.txt"
    model.ideal().write(ideal_path)
    ideal = harmonics_dbc(model_records(ideal_path, codes, work)[0])

    rows, misses, failures = [], [], []
    for corner in CORNERS:
        print("model-check: %s" % corner, file=sys.stderr)
        model_folder = arguments.run / "spec" / "model" / corner
        tone_folder = arguments.run / "spec" / "tone" / corner
        folder = work / corner
        folder.mkdir(exist_ok=True)
        try:
            transistors = transistor_records(tone_folder, lead)
            parameters = model.read(model_folder / "model_parameters.txt")
            modelled = model_records(model_folder / "model_parameters.txt", codes, folder)
            linear_path = folder / "linear.txt"
            linear_parameters(parameters).write(linear_path)
            linear = model_records(linear_path, codes, folder)
        except (OSError, ValueError) as error:
            failures.append("%s: %s" % (corner, error))
            continue
        trims = (read_trim(tone_folder), read_trim(model_folder))
        if trims[0] is None or trims[0] != trims[1]:
            failures.append("%s: trim codes %s of the tone and %s of the model block run differ or are missing" % ((corner,) + trims))
        totals = (harmonics_dbc(transistors[0]), harmonics_dbc(modelled[0]))
        own = (own_dbc(transistors[0], linear[0]), own_dbc(modelled[0], linear[0]))
        settled = (harmonics_dbc(transistors[1]), harmonics_dbc(modelled[1]))
        rows.append((corner, trims, totals, own, settled))
        for order in (2, 3):
            if abs(totals[1][order] - totals[0][order]) > TOLERANCE_DB:
                misses.append("%s H%d: model %.1f dBc, transistors %.1f dBc, %+.1f dB"
                              % (corner, order, totals[1][order], totals[0][order], totals[1][order] - totals[0][order]))

    # record
    def table(title, index, with_ideal):
        header = "%-8s %-5s" % ("corner", "trim") + "".join("   H%d trans  model" % order for order in HARMONICS)
        lines = [title, "", header + ("   SFDR trans  model   even floor trans  model" if with_ideal else "")]
        if with_ideal:
            lines.append("%-8s %-5s" % ("ideal", "") + "".join("         %6.1f" % ideal[order] for order in HARMONICS)
                         + "         %6.1f" % ideal["sfdr"])
        for corner, trims, *figures in rows:
            ours, theirs = figures[index]
            line = "%-8s %-5s" % (corner, trims[0]) + "".join("   %9.1f %6.1f" % (ours[order], theirs[order]) for order in HARMONICS)
            if with_ideal:
                line += "   %9.1f %6.1f   %16.1f %6.1f" % (ours["sfdr"], theirs["sfdr"], ours["even_floor"], theirs["even_floor"])
            lines.append(line)
        return lines + [""]

    lines = ["Model against transistors on the sine bench's tone",
             "",
             "Written by make model-check (tools/model_check.py) from the run %s." % (arguments.name or arguments.run),
             "",
             "The tone is the sine bench's 64 codes (3 cycles, 9.375 MHz at 200 MS/s), led by its",
             "last 8 codes so that the 64 clock periods recorded are one period of a periodic",
             "output. Transistors: benches/tone.sp, the whole macro with its logic, at the trim code",
             "that the tester ships at the corner. Model: the parameters of the model bench's block",
             "run at the same corner, on the same codes. Neither has mismatch. Every figure is in",
             "dBc below the tone, from the output's mean over each sixteenth of a period, the record",
             "that the SFDR rows use.",
             ""]
    lines += table("Harmonics of the output. The ideal row is the ideal model on the same codes, whose "
                   "harmonics are the quantization of the 64 codes alone. The even floor is the median "
                   "of the even bins off the harmonics up to 100 MHz, which the quantization leaves empty.", 0, True)
    lines += table("Harmonics that the circuit adds to its corner's linear DAC (exact unit currents, the "
                   "fitted load and the fitted unary step for every cell), matched in gain and delay "
                   "at the tone.", 1, False)
    lines += table("Harmonics of the last sixteenth of each period (settled output).", 2, False)
    lines.append("Second and third harmonics of the output within %.1f dB: %s"
                 % (TOLERANCE_DB, "yes at every corner" if not misses and not failures else "no"))
    lines += ["miss: %s" % miss for miss in misses]
    lines += ["failed: %s" % failure for failure in failures]
    arguments.record.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
