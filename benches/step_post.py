#!/usr/bin/env python3
"""Full-scale steps with the next code registered, at nominal and minimum logic delay."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from yerix import measure  # noqa: E402

PERIOD = 5e-9
UNITS = 255

# launches of the judged steps, with their direction and final code
JUDGED = {"rise": (32.5e-9, 1), "fall": (37.5e-9, -1)}
REFERENCE = {"rise": 42.5e-9, "fall": 57.5e-9}
HIGH_END = 52.5e-9
LOW_END = 67.5e-9
LAST_STEP = 57.5e-9


def falling_edge(time, clock, near):
    # take the 50% crossing of the clock pin nearest the nominal launch
    level = 0.5 * (clock.max() + clock.min())
    above = clock > level
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(falls) == 0:
        sys.exit("no falling clock edge in the record")
    crossings = [time[i] + (level - clock[i]) * (time[i + 1] - time[i]) / (clock[i + 1] - clock[i]) for i in falls]
    best = min(crossings, key=lambda t: abs(t - near))
    if abs(best - near) > 0.1 * PERIOD:
        sys.exit("no falling clock edge near %.2f ns" % (near * 1e9))
    return best


def mean_before(time, value, stop):
    # average the last 0.4 ns up to 0.1 ns before stop
    window = (time >= stop - 0.5e-9) & (time <= stop - 0.1e-9)
    if window.sum() < 2:
        sys.exit("too few points before %.2f ns" % (stop * 1e9))
    return float(value[window].mean())


def judge(name, time, vdiff, clock, vddd):
    edges = {near: falling_edge(time, clock, near) for near in
             (JUDGED["rise"][0], JUDGED["fall"][0], REFERENCE["rise"], REFERENCE["fall"], HIGH_END, LOW_END)}
    high = mean_before(time, vdiff, edges[HIGH_END])
    low = mean_before(time, vdiff, edges[LOW_END])
    lsb = (high - low) / UNITS
    if lsb <= 0:
        sys.exit("%s: step is not positive, %.4g V to %.4g V" % (name, low, high))

    # Settle and kick of every step, judged up to the next launch
    settle, kick = [], []
    for launch, direction in (JUDGED["rise"], JUDGED["fall"], (REFERENCE["rise"], 1), (REFERENCE["fall"], -1)):
        edge = edges[launch]
        stop = edge + 0.99 * PERIOD
        window = (time >= edge - 0.1e-9) & (time <= stop)
        final = high if direction > 0 else low
        settle.append(measure.settling_time(time[window], vdiff[window], edge, final, 0.5 * lsb))
        start = float(np.interp(edge, time, vdiff))
        kick.append(measure.excursion(time, vdiff, edge, stop, start, -direction))

    # Held output with the next code against the same step without it, from the rising edge on
    held = max(measure.aligned_difference(time, vdiff, edges[JUDGED[kind][0]], time, vdiff,
                                          edges[REFERENCE[kind]], 0.5 * PERIOD, 0.99 * PERIOD)
               for kind in JUDGED)

    # VDDD droop against its level while code 0 was held
    quiet = mean_before(time, vddd, edges[JUDGED["rise"][0]])
    droop = measure.excursion(time, vddd, edges[JUDGED["rise"][0]], edges[LOW_END], quiet, -1)

    print("%s: lsb %.4f mV, settle rise %.3f fall %.3f ns (unchanged code %.3f, %.3f ns), kick %.1f mV, "
          "held %.4f LSB, droop %.1f mV" % (name, lsb * 1e3, settle[0] * 1e9, settle[1] * 1e9, settle[2] * 1e9,
                                            settle[3] * 1e9, max(kick) * 1e3, held / lsb, droop * 1e3),
          file=sys.stderr)
    return {"settle": max(settle), "kick": max(kick), "held": held / lsb, "droop": droop, "edges": edges}


def bias(time, vbc, vbp, gm, gds, current, edges):
    # Sensitivity of full scale from the unit source of this run. VBP moves every
    # source current by gm, VBC moves it by gds through the cascode's source node.
    index = np.searchsorted(time, edges[JUDGED["rise"][0]])
    unit_gm, unit_gds, unit = float(gm[index]), float(gds[index]), abs(float(current[index]))
    if not (unit_gm > 0 and unit_gds > 0 and unit > 0):
        sys.exit("unit source has gm %g, gds %g and current %g" % (unit_gm, unit_gds, unit))
    first = edges[JUDGED["rise"][0]]
    last = edges[LAST_STEP]
    results = {}
    for name, value, slope in (("vbc", vbc, unit_gds), ("vbp", vbp, unit_gm)):
        before = float(np.interp(first, time, value))
        results[name] = measure.excursion(time, value, first, time[-1], before, 0)

        # 0.1 LSB of full scale, as a voltage on this node
        tolerance = 0.1 * unit / (UNITS * slope)
        after = time >= last - 0.1e-9
        results[name + "_recovery"] = measure.settling_time(time[after], value[after], last, float(value[-1]), tolerance)
        results[name + "_tolerance"] = tolerance
    return results


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, (vdiff, clock, vddd, vbc, vbp, gm, gds, current) = measure.read_wrdata(folder / "step_nominal.txt", vectors=8)
    nominal = judge("nominal delay", time, vdiff, clock, vddd)
    fast_time, (fast_vdiff, fast_clock, fast_vddd) = measure.read_wrdata(folder / "step_minimum.txt", vectors=3)
    minimum = judge("minimum delay", fast_time, fast_vdiff, fast_clock, fast_vddd)
    settled = bias(time, vbc, vbp, gm, gds, current, nominal["edges"])

    print("settle_nominal_ns = %.4f" % (nominal["settle"] * 1e9))
    print("settle_minimum_ns = %.4f" % (minimum["settle"] * 1e9))
    print("settle_ns = %.4f" % (max(nominal["settle"], minimum["settle"]) * 1e9))
    print("excursion_mv = %.2f" % (max(nominal["kick"], minimum["kick"]) * 1e3))
    print("held_disturbance_lsb = %.4f" % max(nominal["held"], minimum["held"]))
    print("vddd_droop_mv = %.2f" % (max(nominal["droop"], minimum["droop"]) * 1e3))
    print("vbc_excursion_mv = %.2f" % (settled["vbc"] * 1e3))
    print("vbp_excursion_mv = %.2f" % (settled["vbp"] * 1e3))
    print("bias_recovery_ns = %.3f" % (max(settled["vbc_recovery"], settled["vbp_recovery"]) * 1e9))
    print("bias tolerance: VBC %.3f mV, VBP %.4f mV" % (settled["vbc_tolerance"] * 1e3, settled["vbp_tolerance"] * 1e3),
          file=sys.stderr)


if __name__ == "__main__":
    main()
