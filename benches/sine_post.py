#!/usr/bin/env python3
"""Sine figures: level error after a gain and offset fit, and supply power."""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from yerix import measure  # noqa: E402

PERIOD = 5e-9
FIRST_SAMPLE = 5.45 * PERIOD
FIRST_LAUNCH = 4.5 * PERIOD


def read_codes(path):
    codes = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("*") or line.startswith("0.0 "):
            continue
        bits = line.split()[1:]
        if len(bits) != 8 or any(b not in ("0s", "1s") for b in bits):
            sys.exit("unreadable stimulus line: %r" % line)
        codes.append(int("".join(b[0] for b in bits), 2))
    return np.array(codes)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    codes = read_codes(ROOT / "benches" / "sine_codes.txt")
    time, vectors = measure.read_wrdata(folder / "sine.txt")
    if len(vectors) not in (3, 4):
        sys.exit("sine record holds %d vectors, expected vdiff, pa, pd and an optional pl" % len(vectors))
    vdiff, power_a, power_d = vectors[:3]
    print("sine: %d codes, %d points" % (len(codes), len(time)), file=sys.stderr)

    # sample each code just before the next latch edge
    instants = FIRST_SAMPLE + PERIOD * np.arange(len(codes))
    if instants[-1] > time[-1]:
        sys.exit("sine record ends before the last code")
    levels = np.interp(instants, time, vdiff)
    error, _, _ = measure.level_error(codes, levels)

    # average supply power over the 64 clocks of the sine
    window = (time >= FIRST_LAUNCH) & (time <= FIRST_LAUNCH + len(codes) * PERIOD)
    power = measure.supply_power(time[window], np.ones(window.sum()), power_a[window] + power_d[window])
    print("level_error_lsb = %.4f" % error)
    print("power_mw = %.4f" % (power * 1e3))

    # print each supply on its own, VDDL only where the deck records it
    for name, trace in zip(("vdda", "vddd", "vddl"), vectors[1:]):
        share = measure.supply_power(time[window], np.ones(window.sum()), trace[window])
        print("power_%s_mw = %.4f" % (name, share * 1e3))
    if len(vectors) == 3:
        print("sine: VDDL is not in the record, so its power is not printed", file=sys.stderr)


if __name__ == "__main__":
    main()
