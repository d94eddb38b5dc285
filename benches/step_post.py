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
JUDGED = {"rise": (22.5e-9, 1), "fall": (27.5e-9, -1)}
REFERENCE = {"rise": 32.5e-9, "fall": 47.5e-9}
HIGH_END = 42.5e-9
LOW_END = 57.5e-9
LAST_STEP = 47.5e-9

# An overshoot under 0.05 LSB reads a decay time of 0, because its tail is
# lost among the step's own ripple.
OVERSHOOT_FLOOR = 0.05

# The bias after the last step is compared with the same clock phase three
# periods later, where code 0 has been held for 15 ns.
SETTLED = LAST_STEP + 3 * PERIOD


class Figures:
    def __init__(self):
        self.missing = []

    def put(self, name, scale, digits, compute):
        # A figure that can't be measured is printed nowhere; the script goes on
        # with the others and exits non-zero at the end, which voids the run
        try:
            value = compute()
        except ValueError as error:
            print("%s not measured: %s" % (name, error), file=sys.stderr)
            self.missing.append(name)
            return None
        print("%s = %.*f" % (name, digits, value * scale))
        return value


def falling_edge(time, clock, near):
    # take the 50% crossing of the clock pin nearest the nominal launch
    level = 0.5 * (clock.max() + clock.min())
    above = clock > level
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(falls) == 0:
        raise ValueError("no falling clock edge in the record")
    crossings = [time[i] + (level - clock[i]) * (time[i + 1] - time[i]) / (clock[i + 1] - clock[i]) for i in falls]
    best = min(crossings, key=lambda t: abs(t - near))
    if abs(best - near) > 0.1 * PERIOD:
        raise ValueError("no falling clock edge near %.2f ns" % (near * 1e9))
    return best


def mean_before(time, value, stop):
    # average the last 0.4 ns up to 0.1 ns before stop
    window = (time >= stop - 0.5e-9) & (time <= stop - 0.1e-9)
    if window.sum() < 2:
        raise ValueError("too few points before %.2f ns" % (stop * 1e9))
    return float(value[window].mean())


class Record:
    def __init__(self, name, time, vdiff, clock, supplya, supplyd):
        self.name, self.time, self.vdiff, self.clock = name, time, vdiff, clock
        self.supplya, self.supplyd = supplya, supplyd
        self.settled = None
        # A record that ends after the judged steps takes its held levels from
        # a full record of the same run (levels_from), which holds the same codes
        self.levels_from = None
        self.overshoots = {}

    def edge(self, near):
        return falling_edge(self.time, self.clock, near)

    def levels(self):
        # Held levels of codes 255 and 0, and the LSB between them
        if self.levels_from is not None:
            return self.levels_from.levels()
        high = mean_before(self.time, self.vdiff, self.edge(HIGH_END))
        low = mean_before(self.time, self.vdiff, self.edge(LOW_END))
        lsb = (high - low) / UNITS
        if lsb <= 0:
            raise ValueError("%s: step is not positive, %.4g V to %.4g V" % (self.name, low, high))
        return high, low, lsb

    def steps(self):
        launches = [JUDGED["rise"], JUDGED["fall"]]
        if self.levels_from is None:
            launches += [(REFERENCE["rise"], 1), (REFERENCE["fall"], -1)]
        for launch, direction in launches:
            edge = self.edge(launch)
            yield launch, edge, edge + 0.99 * PERIOD, direction

    def settle(self):
        # Settle of every step, judged up to the next launch
        if self.settled is not None:
            return self.settled
        high, low, lsb = self.levels()
        times = []
        for launch, edge, stop, direction in self.steps():
            window = (self.time >= edge - 0.1e-9) & (self.time <= stop)
            final = high if direction > 0 else low
            times.append(measure.settling_time(self.time[window], self.vdiff[window], edge, final, 0.5 * lsb))
        print("%s: settle rise %.3f fall %.3f ns" % (self.name, times[0] * 1e9, times[1] * 1e9)
              + (", unchanged code %.3f, %.3f ns" % (times[2] * 1e9, times[3] * 1e9) if len(times) > 2 else ""),
              file=sys.stderr)
        self.settled = max(times)
        return self.settled

    def kick(self):
        # Wrong-way excursion of every step from its level at the launch
        kicks = []
        for launch, edge, stop, direction in self.steps():
            start = float(np.interp(edge, self.time, self.vdiff))
            kicks.append(measure.excursion(self.time, self.vdiff, edge, stop, start, -direction))
        return max(kicks)

    def overshoot(self, kind):
        # Overshoot of a judged step past its held level, in LSB, and its decay time
        if kind in self.overshoots:
            return self.overshoots[kind]
        high, low, lsb = self.levels()
        launch, direction = JUDGED[kind]
        edge = self.edge(launch)
        final = high if direction > 0 else low
        peak, decay = measure.overshoot(self.time, self.vdiff, edge, edge + 0.99 * PERIOD, final, direction,
                                        OVERSHOOT_FLOOR * lsb)
        print("%s: %s overshoot %.3f LSB, decay %.3f ns" % (self.name, kind, peak / lsb, decay * 1e9),
              file=sys.stderr)
        self.overshoots[kind] = peak / lsb, decay
        return self.overshoots[kind]

    def held(self):
        # Held output with the next code against the same step without it, from the rising edge on
        lsb = self.levels()[2]
        return max(measure.aligned_difference(self.time, self.vdiff, self.edge(JUDGED[kind][0]), self.time,
                                              self.vdiff, self.edge(REFERENCE[kind]), 0.5 * PERIOD, 0.99 * PERIOD)
                   for kind in JUDGED) / lsb

    def droop(self, supply):
        # Fall of a supply pair below its level while code 0 was held
        first = self.edge(JUDGED["rise"][0])
        quiet = mean_before(self.time, supply, first)
        return measure.excursion(self.time, supply, first, self.edge(LAST_STEP) + PERIOD, quiet, -1)


def unit_source(record, gm, gds, current):
    # Sensitivity of full scale from the unit source of this run. VBP moves every
    # source current by gm, VBC moves it by gds through the cascode's source node.
    index = np.searchsorted(record.time, record.edge(JUDGED["rise"][0]))
    unit_gm, unit_gds, unit = float(gm[index]), float(gds[index]), abs(float(current[index]))
    if not (unit_gm > 0 and unit_gds > 0 and unit > 0):
        raise ValueError("unit source has gm %g, gds %g and current %g" % (unit_gm, unit_gds, unit))
    return unit_gm, unit_gds, unit


def bias_excursion(record, value):
    first = record.edge(JUDGED["rise"][0])
    before = float(np.interp(first, record.time, value))
    return measure.excursion(record.time, value, first, record.edge(LAST_STEP) + PERIOD, before, 0)


def bias_recovery(record, value, slope, unit):
    # 0.1 LSB of full scale, as a voltage on this node
    tolerance = 0.1 * unit / (UNITS * slope)
    last = record.edge(LAST_STEP)
    settled = record.edge(SETTLED)
    recovery = measure.recovery_time(record.time, value, last, record.time, value, settled, 0.99 * PERIOD, tolerance)
    print("%s: bias recovery %.3f ns within %.4f mV" % (record.name, recovery * 1e9, tolerance * 1e3), file=sys.stderr)
    return recovery


def load(name, path, vectors):
    time, values = measure.read_wrdata(path, vectors=vectors)
    record = Record(name, time, *values[:4])
    record.extra = values[4:]
    return record


def main():
    sys.stdout.reconfigure(line_buffering=True)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = Figures()

    # Read both runs, each on its own
    records, problems = [], []
    for name, path, vectors in (("nominal delay", "step_nominal.txt", 9), ("minimum delay", "step_minimum.txt", 4)):
        try:
            records.append(load(name, folder / path, vectors))
        except ValueError as error:
            print("%s run not read: %s" % (name, error), file=sys.stderr)
            problems.append(name)
            records.append(None)
    nominal = records[0]
    if nominal is not None and records[1] is not None:
        records[1].levels_from = nominal

    def each(method):
        def compute():
            if problems:
                raise ValueError("the %s run is missing" % " and ".join(problems))
            return max(method(record) for record in records)
        return compute

    def from_nominal(method):
        def compute():
            if nominal is None:
                raise ValueError("the nominal delay run is missing")
            return method(nominal)
        return compute

    # Step figures, the worse of both logic delays
    for record, name in zip(records, ("settle_nominal_ns", "settle_minimum_ns")):
        if record is not None:
            figures.put(name, 1e9, 4, record.settle)
    figures.put("settle_ns", 1e9, 4, each(Record.settle))
    figures.put("excursion_mv", 1e3, 2, each(Record.kick))
    for kind, suffix in (("rise", ""), ("fall", "_fall")):
        figures.put("overshoot%s_lsb" % suffix, 1, 3, each(lambda record, kind=kind: record.overshoot(kind)[0]))
        figures.put("overshoot%s_decay_ns" % suffix, 1e9, 3, each(lambda record, kind=kind: record.overshoot(kind)[1]))
    # The minimum-delay record ends after the judged steps, so the held output
    # and the droops come from the nominal record, which holds every step
    figures.put("held_disturbance_lsb", 1, 4, from_nominal(Record.held))
    figures.put("vdda_droop_mv", 1e3, 2, from_nominal(lambda record: record.droop(record.supplya)))
    figures.put("vddd_droop_mv", 1e3, 2, from_nominal(lambda record: record.droop(record.supplyd)))

    # Bias lines against VDDA, nominal delay
    def recovery(record):
        vbc, vbp, gm, gds, current = record.extra
        unit_gm, unit_gds, unit = unit_source(record, gm, gds, current)
        return max(bias_recovery(record, vbc, unit_gds, unit), bias_recovery(record, vbp, unit_gm, unit))

    figures.put("vbc_excursion_mv", 1e3, 2, from_nominal(lambda record: bias_excursion(record, record.extra[0])))
    figures.put("vbp_excursion_mv", 1e3, 2, from_nominal(lambda record: bias_excursion(record, record.extra[1])))
    figures.put("bias_recovery_ns", 1e9, 3, from_nominal(recovery))

    if figures.missing:
        sys.exit("step: not measured: %s" % ", ".join(figures.missing))


if __name__ == "__main__":
    main()
