# Real-number model: parameters, runs and spectrum

import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parent.parent
MODEL_RUN = ROOT / "build" / "model" / "model_run"

PERIOD = 5e-9
POINTS = 16                       # output points a clock period, as model_run.sv
UNIT_AMPERE = 8e-6
LOAD_OHM = 100.0

CELLS = ["ON%d" % index for index in range(15)] + ["BIN%d" % bit for bit in range(4)]
TYPES = ["unary", "bin0", "bin1", "bin2", "bin3"]
DIRECTIONS = ["up", "down"]

# tone of the SFDR row
TONE_CYCLES = 205
TONE_SAMPLES = 4096
BAND_HZ = 100e6


class ModelError(ValueError):
    pass


def units(cell):
    return 16 if cell.startswith("ON") else 1 << int(cell[3:])


def cell_type(cell):
    return "unary" if cell.startswith("ON") else "bin" + cell[3:]


@dataclass
class Step:
    delay: float                  # from the falling CLK edge, s
    tau: float
    slow: float                   # share that settles with slow_tau
    slow_tau: float


@dataclass
class Parameters:
    load_ohm: dict                # outp, outn
    load_tau: dict
    current: dict                 # by cell, A at 0 V on its output
    conductance: dict             # by cell, S
    step: dict                    # by (type, direction)
    kick: dict                    # by (type, direction): (into the side gained, into the side left), C a unit
    bias_per_unit: float
    bias_onset: float             # from the falling CLK edge
    bias_tau: float
    master_held: float            # C a unit into the held side
    master_other: float
    master_delay: float           # from the rising CLK edge
    master_tau: float
    notes: list = field(default_factory=list)

    def lines(self):
        text = ["# %s" % note for note in self.notes]
        for side in ("outp", "outn"):
            text.append("load %s %.9g %.6g" % (side, self.load_ohm[side], self.load_tau[side]))
        for cell in CELLS:
            text.append("cell %s %.9g %.6g" % (cell, self.current[cell], self.conductance[cell]))
        for kind in TYPES:
            for direction in DIRECTIONS:
                step = self.step[(kind, direction)]
                text.append("step %s %s %.6g %.6g %.6g %.6g" % (kind, direction, step.delay, step.tau, step.slow, step.slow_tau))
        for kind in TYPES:
            for direction in DIRECTIONS:
                text.append("kick %s %s %.6g %.6g" % ((kind, direction) + tuple(self.kick[(kind, direction)])))
        text.append("bias recovery %.6g %.6g %.6g" % (self.bias_per_unit, self.bias_onset, self.bias_tau))
        text.append("master kick %.6g %.6g %.6g %.6g" % (self.master_held, self.master_other, self.master_delay, self.master_tau))
        return text

    def write(self, path):
        Path(path).write_text("\n".join(self.lines()) + "\n")


def ideal():
    """Exact unit currents, no output conductance and no feedthrough."""
    return Parameters(
        load_ohm={"outp": LOAD_OHM, "outn": LOAD_OHM}, load_tau={"outp": 1e-12, "outn": 1e-12},
        current={cell: units(cell) * UNIT_AMPERE for cell in CELLS}, conductance={cell: 0.0 for cell in CELLS},
        step={(kind, direction): Step(0.2e-9, 20e-12, 0.0, 1e-9) for kind in TYPES for direction in DIRECTIONS},
        kick={(kind, direction): (0.0, 0.0) for kind in TYPES for direction in DIRECTIONS},
        bias_per_unit=0.0, bias_onset=0.8e-9, bias_tau=1e-9, master_held=0.0, master_other=0.0, master_delay=1e-9, master_tau=100e-12)


def read(path):
    """Read a parameter file back, failing on a missing, repeated or garbled entry."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        names = 3 if words[0] in ("step", "kick") else 2
        key = tuple(words[:names])
        if key in values:
            raise ModelError("line %d repeats %s" % (number, " ".join(key)))
        try:
            values[key] = [float(word) for word in words[names:]]
        except ValueError:
            raise ModelError("line %d is garbled: %s" % (number, line)) from None
        if not all(np.isfinite(values[key])):
            raise ModelError("line %d is not finite: %s" % (number, line))

    def take(key, count):
        if key not in values:
            raise ModelError("no entry %s" % " ".join(key))
        if len(values[key]) != count:
            raise ModelError("entry %s needs %d values" % (" ".join(key), count))
        return values.pop(key)

    loads = {side: take(("load", side), 2) for side in ("outp", "outn")}
    cells = {cell: take(("cell", cell), 2) for cell in CELLS}
    steps = {(kind, direction): Step(*take(("step", kind, direction), 4)) for kind in TYPES for direction in DIRECTIONS}
    kicks = {(kind, direction): tuple(take(("kick", kind, direction), 2)) for kind in TYPES for direction in DIRECTIONS}
    bias = take(("bias", "recovery"), 3)
    master = take(("master", "kick"), 4)
    if values:
        raise ModelError("unknown entries: %s" % ", ".join(" ".join(key) for key in values))
    return Parameters(
        load_ohm={side: loads[side][0] for side in loads}, load_tau={side: loads[side][1] for side in loads},
        current={cell: cells[cell][0] for cell in CELLS}, conductance={cell: cells[cell][1] for cell in CELLS},
        step=steps, kick=kicks, bias_per_unit=bias[0], bias_onset=bias[1], bias_tau=bias[2],
        master_held=master[0], master_other=master[1], master_delay=master[2], master_tau=master[3])


# Model runs

def run(parameters_path, codes, periods, folder, binary=MODEL_RUN):
    """Run the model on codes, repeated over periods clock periods; returns time (s), outp, outn."""
    if not Path(binary).exists():
        raise ModelError("model binary %s is missing (make model)" % binary)
    folder = Path(folder)
    codes_path = folder / "model_codes.txt"
    output_path = folder / "model_output.txt"
    codes_path.write_text("\n".join(str(int(code)) for code in codes) + "\n")
    result = subprocess.run([str(binary), "+model_parameters=%s" % Path(parameters_path).resolve(),
                             "+codes=%s" % codes_path.resolve(), "+output=%s" % output_path.resolve(),
                             "+periods=%d" % periods], cwd=folder, capture_output=True, text=True)
    (folder / "model_run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "Fatal" in result.stdout + result.stderr or not output_path.exists():
        raise ModelError("model run failed: %s" % (result.stdout + result.stderr).strip()[-400:])
    data = np.loadtxt(output_path, ndmin=2)
    if data.shape[1] != 3 or not np.all(np.isfinite(data)):
        raise ModelError("model output is garbled")
    return data[:, 0] * 1e-9, data[:, 1], data[:, 2]


def static_transfer(parameters_path, folder, hold=4, binary=MODEL_RUN):
    """Differential level of every code, the mean over the last period of its hold."""
    codes = [code for code in range(256) for _ in range(hold)]
    time, outp, outn = run(parameters_path, codes, len(codes) + 4, folder, binary)
    differential = outp - outn

    # code c is registered at rising edge c x hold and launched half a period later
    levels = []
    for code in range(256):
        start = (code * hold + hold - 1 + 0.5) * PERIOD + 0.5 * PERIOD
        inside = (time > start) & (time <= start + PERIOD)
        if np.count_nonzero(inside) != POINTS:
            raise ModelError("model output misses code %d" % code)
        levels.append(np.mean(differential[inside]))
    return np.array(levels)


def static_levels(parameters, select):
    """The model's static equations in closed form; select(code) gives each cell's level by name."""
    levels = []
    for code in range(256):
        levels_of_code = select(code)
        on = [cell for cell in CELLS if levels_of_code[cell]]
        off = [cell for cell in CELLS if not levels_of_code[cell]]
        sides = []
        for side, members in (("outp", on), ("outn", off)):
            current = sum(parameters.current[cell] for cell in members)
            conductance = sum(parameters.conductance[cell] for cell in members)
            sides.append(parameters.load_ohm[side] * current / (1.0 + parameters.load_ohm[side] * conductance))
        levels.append(sides[0] - sides[1])
    return np.array(levels)


# Spectrum

def tone_codes(cycles=TONE_CYCLES, samples=TONE_SAMPLES):
    """Full-scale offset-binary sine, rounded to the nearest code."""
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    return np.clip(np.round(127.5 + 127.5 * np.sin(phase)), 0, 255).astype(int)


def sfdr_dbc(signal, cycles=TONE_CYCLES, samples=TONE_SAMPLES, band_hz=BAND_HZ, rate=1 / PERIOD):
    """SFDR of exactly `samples` clock periods of a periodic output, over the band up to band_hz."""
    signal = np.asarray(signal, dtype=float)
    if signal.ndim != 1 or signal.size % samples or not np.all(np.isfinite(signal)):
        raise ModelError("the record must hold a whole number of points for each of %d periods" % samples)
    if not 0 < cycles < samples // 2:
        raise ModelError("tone bin %d is out of range" % cycles)
    spectrum = np.abs(np.fft.rfft(signal - np.mean(signal)))
    last = int(np.floor(band_hz / (rate / samples) + 1e-9))
    if last >= spectrum.size:
        raise ModelError("the band reaches past the record's Nyquist frequency")
    spurs = spectrum[1:last + 1].copy()
    spurs[cycles - 1] = 0.0
    worst = int(np.argmax(spurs)) + 1
    if spurs[worst - 1] <= 0:
        return float("inf"), worst
    return float(20 * np.log10(spectrum[cycles] / spurs[worst - 1])), worst


def tone_sfdr(parameters_path, folder, lead=16, binary=MODEL_RUN):
    """Model on the SFDR tone; returns sfdr_dbc, the worst spur's bin and the record."""
    # the harness repeats the codes, so the last TONE_SAMPLES periods are one whole repeat
    time, outp, outn = run(parameters_path, tone_codes(), TONE_SAMPLES + lead, folder, binary)

    # one whole repeat of the code sequence, aligned on the clock
    differential = outp - outn
    count = TONE_SAMPLES * POINTS
    if differential.size < count:
        raise ModelError("model output is short: %d points" % differential.size)
    record = differential[-count:]
    sfdr, bin_index = sfdr_dbc(record)
    return sfdr, bin_index, time[-count:], record


# Fits of the block runs

def fit_step(time, remaining, edge, valid=None, window=4.5e-9):
    """Delay from the falling CLK edge, fast and slow time constants of the share still to move.

    Points outside valid are left out of the fit, such as those where a gate
    kick makes the share meaningless.
    """
    inside = (time >= edge) & (time <= edge + window)
    if valid is not None:
        inside &= valid
    age, left = time[inside] - edge, remaining[inside]
    if age.size < 20:
        raise ModelError("too few points for a step fit")
    half = age[np.argmax(left < 0.5)] if np.any(left < 0.5) else None
    if half is None or left[-1] > 0.2:
        raise ModelError("the step does not settle within the window")

    def shape(parameters):
        delay, tau, slow, slow_tau = parameters
        after = np.clip(age - delay, 0, None)
        return np.where(age < delay, 1.0, (1 - slow) * np.exp(-after / tau) + slow * np.exp(-after / slow_tau))

    start = [max(half - 0.05e-9, 0.0), 0.05e-9, 0.02, 1e-9]
    bounds = ([0.0, 5e-12, 0.0, 0.2e-9], [2e-9, 1e-9, 0.5, 20e-9])
    scale = np.array([1e-10, 1e-11, 1e-2, 1e-10])
    result = least_squares(lambda p: shape(p * scale) - left, np.array(start) / scale,
                           bounds=(np.array(bounds[0]) / scale, np.array(bounds[1]) / scale))
    delay, tau, slow, slow_tau = result.x * scale
    return Step(float(delay), float(tau), float(slow), float(slow_tau)), float(np.sqrt(np.mean(result.fun ** 2)))


def fit_decay(time, deviation, start, stop):
    """Amplitude at start and time constant of an exponential decay."""
    inside = (time >= start) & (time <= stop)
    age, value = time[inside] - start, deviation[inside]
    if age.size < 10:
        raise ModelError("too few points for a decay fit")
    start_value = float(np.clip(value[0] * 1e3, -999.0, 999.0))
    result = least_squares(lambda p: p[0] * 1e-3 * np.exp(-age / (p[1] * 1e-9)) - value,
                           [start_value, 1.0], bounds=([-1e3, 0.05], [1e3, 50.0]))
    return float(result.x[0] * 1e-3), float(result.x[1] * 1e-9)


def integral(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    return float(np.trapezoid(value[inside], time[inside]))
