#!/usr/bin/env python3
"""Draw the datasheet plots from a characterisation or sign-off run."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from yerix import measure, model  # noqa: E402


class PlotError(Exception):
    pass


def spec_folders(runs):
    # make's characterisation keeps one signoff sim folder a bench, a sign-off run one a configuration
    return sorted(runs.glob("*/spec"))


def run_folder(runs, bench):
    for spec in spec_folders(runs):
        for corner in ("tt", "tt_sample_1"):
            folder = spec / bench / corner
            if folder.is_dir():
                return folder
    raise PlotError("no typical run of %s in %s" % (bench, runs))


def titled(axis, text, run):
    axis.set_title("%s\n%s" % (text, run), fontsize=9)


def linearity(runs, out, run):
    folder = run_folder(runs, "linearity")
    levels = np.loadtxt(folder / "linearity_levels.txt")
    inl, dnl = measure.inl_dnl(levels)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(np.arange(256), inl, lw=1)
    top.set_ylabel("INL (LSB)")
    bottom.plot(np.arange(255), dnl, lw=1)
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    titled(top, "Static transfer, %s, extracted array" % folder.name.replace("_", " "), run)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "linearity_inl_dnl.png", dpi=90)


def step(runs, out, run):
    record = measure.read_wrdata(run_folder(runs, "step") / "step_nominal.txt", vectors=9)
    time, vdiff = record[0], record[1][0]

    # the step from code 0 to 255 with code 0 registered in its period (step_post.JUDGED)
    launch = 22.5e-9
    window = (time > launch - 1e-9) & (time < launch + 5e-9)
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot((time[window] - launch) * 1e9, vdiff[window] * 1e3, lw=1)
    axis.set_xlabel("time from the falling CLK edge (ns)")
    axis.set_ylabel("OUTP - OUTN (mV)")
    titled(axis, "Full-scale step, code 0 to 255, next code 0, tt, extracted array", run)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "step.png", dpi=90)


def startup(runs, out, run):
    time, (vsum, vdiff, *_) = measure.read_wrdata(run_folder(runs, "startup") / "startup.txt", vectors=6)
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(time * 1e6, vsum * 10, lw=1, label="full scale, (OUTP + OUTN) / 100 ohm")
    axis.plot(time * 1e6, vdiff * 10, lw=1, label="(OUTP - OUTN) / 100 ohm")
    axis.set_xlabel("time from the start of the supply ramp (us)")
    axis.set_ylabel("current (mA)")
    titled(axis, "Start-up, supplies ramped in 1 us, tt, extracted array", run)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "startup.png", dpi=90)


def spectrum(runs, out, run):
    # the model's tone at the worst corner and sample of the run
    records = [path for spec in spec_folders(runs) for path in sorted(spec.glob("model/*/model_tone.txt"))]
    if not records:
        raise PlotError("no model tone in %s" % runs)
    worst = None
    for path in records:
        signal = np.loadtxt(path)[:, 1]
        sfdr, _ = model.sfdr_dbc(signal)
        if worst is None or sfdr < worst[0]:
            worst = (sfdr, path, signal)
    sfdr, path, signal = worst
    magnitude = np.abs(np.fft.rfft(signal - np.mean(signal)))
    decibels = 20 * np.log10(np.maximum(magnitude / magnitude[model.TONE_CYCLES], 1e-12))
    bins = np.arange(1, 2049)
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(bins * 200.0 / model.TONE_SAMPLES, decibels[bins], lw=0.7)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBc")
    axis.set_ylim(-100, 5)
    titled(axis, "Model, 10.0098 MHz tone, %s, SFDR %.1f dBc" % (path.parent.name.replace("_", " "), sfdr), run)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "model_spectrum.png", dpi=90)


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: tools/plots.py RUNS OUT RUN, where RUN names the run in each title")
    runs, out, run = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    out.mkdir(parents=True, exist_ok=True)

    # draw what the run holds, and fail at the end for any plot left out
    missing = []
    for plot in (linearity, step, startup, spectrum):
        try:
            plot(runs, out, run)
        except (PlotError, OSError, ValueError, model.ModelError) as error:
            missing.append(plot.__name__)
            print("plots: %s not drawn: %s" % (plot.__name__, error))
            continue
        print("plots: %s drawn in %s" % (plot.__name__, out))
    if missing:
        sys.exit("plots: %d of 4 not drawn" % len(missing))


if __name__ == "__main__":
    main()
