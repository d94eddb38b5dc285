#!/usr/bin/env python3
"""Draw the datasheet plots from the typical characterisation runs."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from yerix import measure, model  # noqa: E402

RUNS = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "build" / "signoff"


def run_folder(bench):
    # take the typical run of signoff sim, else that of the last signoff run
    for config in ("yerix.sim.%s" % bench, "yerix"):
        for corner in ("tt", "tt_sample_1"):
            folder = RUNS / config / "spec" / bench / corner
            if folder.is_dir():
                return folder
    sys.exit("no typical run of %s in %s; run make characterise first" % (bench, RUNS))


def linearity(out):
    folder = run_folder("linearity")
    levels = np.loadtxt(folder / "linearity_levels.txt")
    inl, dnl = measure.inl_dnl(levels)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(np.arange(256), inl, lw=1)
    top.set_ylabel("INL (LSB)")
    bottom.plot(np.arange(255), dnl, lw=1)
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    top.set_title("Static transfer, %s, extracted array" % folder.name.replace("_", " "))
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "linearity_inl_dnl.png", dpi=90)


def step(out):
    record = measure.read_wrdata(run_folder("step") / "step_nominal.txt", vectors=9)
    time, vdiff = record[0], record[1][0]

    # the step from code 0 to 255 with code 0 registered in its period (step_post.JUDGED)
    launch = 22.5e-9
    window = (time > launch - 1e-9) & (time < launch + 5e-9)
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot((time[window] - launch) * 1e9, vdiff[window] * 1e3, lw=1)
    axis.set_xlabel("time from the falling CLK edge (ns)")
    axis.set_ylabel("OUTP - OUTN (mV)")
    axis.set_title("Full-scale step, code 0 to 255, next code 0, tt, extracted array")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "step.png", dpi=90)


def startup(out):
    time, (vsum, vdiff, *_) = measure.read_wrdata(run_folder("startup") / "startup.txt", vectors=6)
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(time * 1e6, vsum * 10, lw=1, label="full scale, (OUTP + OUTN) / 100 ohm")
    axis.plot(time * 1e6, vdiff * 10, lw=1, label="(OUTP - OUTN) / 100 ohm")
    axis.set_xlabel("time from the start of the supply ramp (us)")
    axis.set_ylabel("current (mA)")
    axis.set_title("Start-up, supplies ramped in 1 us, tt, extracted array")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "startup.png", dpi=90)


def spectrum(out):
    # the model's tone at the worst corner and sample of the run
    records = sorted((RUNS / "yerix").glob("spec/model/*/model_tone.txt")) + sorted(RUNS.glob("yerix.sim.model/spec/model/*/model_tone.txt"))
    if not records:
        sys.exit("no model tone in %s; run the model bench first" % RUNS)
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
    axis.set_title("Model, 10.0098 MHz tone, %s, SFDR %.1f dBc" % (path.parent.name.replace("_", " "), sfdr), fontsize=10)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "model_spectrum.png", dpi=90)


def main(out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for plot in (linearity, step, startup, spectrum):
        plot(out)
        print("plots: %s drawn" % plot.__name__)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "doc/plots")
