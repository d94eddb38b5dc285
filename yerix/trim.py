# Full-scale trim procedure

import argparse
import math
import sys
from dataclasses import dataclass
from typing import Callable, Optional, Protocol

import numpy as np

TARGET_MA = 2.04
LIMIT = 0.015
CODES = range(32)
NOMINAL_CODE = 16
FULL_SCALE_CODE = 255

# Ladder law, R(code) = ROOT_OHM + (NOMINAL_CODE - code) x SEGMENT_OHM at nominal sheet
ROOT_OHM = 37.5e3
SEGMENT_OHM = 488.0
SHEET_NOMINAL = 260.0
SHEET_RANGE = (235.0, 285.0)

# Loads, each read as the slope between two forced currents
LOAD_NOMINAL_OHM = 100.0
LOAD_MARGIN = 0.05

# The two rppd loads differ by PAIR_SPREAD rms from their own mismatch, so the
# pair tolerance lies 4.2 sigma out and refuses about 3 good parts in 100,000.
# A loss of forced current at one pad shows as the same share of difference.
PAIR_SPREAD = 0.0012
PAIR_TOLERANCE = 0.005

# Largest stated tester accuracy. The guard band takes it off the limit, and
# the window left must hold half a trim step at code 31 (0.81%).
MAX_ACCURACY = 0.0069

# Trim codes read by the tester
#
# Each TRIM bit has its own pattern over the three codes and none is stuck at
# 0 or 1, so a swap of any two bits changes at least one code that is read.
#
#   code  bit4 bit3 bit2 bit1 bit0
#      5     0    0    1    0    1
#     18     1    0    0    1    0
#     25     1    1    0    0    1
MEASURE_CODES = (5, 18, 25)

# Window on the 1/FS slope, from the law over SHEET_RANGE widened by a margin
# for mirror gain and reference offset
SLOPE_MARGIN = 0.10

# Residual tolerance in trim steps. The law puts the three points on one line
# in 1/FS, so only switch resistance and meter error are left. Any swap of two
# bits leaves at least 1.1 steps with MEASURE_CODES.
RESIDUAL_STEPS = 0.25

# Confirmation tolerance, under half the smallest step (1.09%) so a code one
# step away from the prediction is caught
CONFIRM_TOLERANCE = 0.005

# Zero of the 1/FS line. The ladder's ratio puts it at NOMINAL_CODE +
# ROOT_OHM / SEGMENT_OHM whatever the sheet or a constant gain, and a constant
# offset on every TRIM write, confirmation included, moves it by exactly the
# offset, which no other check sees.
LAW_ZERO = NOMINAL_CODE + ROOT_OHM / SEGMENT_OHM

# The circuit's zero sits 0.37 codes above the law at ff and 0.58 at tt and ss
# (27 C, 1.2 V, no mismatch). The switches' resistance gives 0.03 to 0.16 codes
# of that and the compression of the reference mirrors the rest.
ZERO_RISE = 0.6

# Mismatch of the reference mirrors (refpass XMN1/XMN2 and XMP/XMK, the biasgen
# reference units) moves the zero by 0.55 codes, one sigma of 20 draws at tt.
# Four sigma either side keeps good parts, so only a write offset of about three
# codes or more is refused. A one-code offset cannot be told from mismatch.
ZERO_SPREAD = 2.2

# Error between the three full-scale readings, all on one meter range. The
# stated accuracy is mostly a gain error common to them and leaves the zero alone.
READING_SPREAD = 0.0002


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class Design:
    full_scale_ma: float = TARGET_MA
    load_ohm: float = LOAD_NOMINAL_OHM


YERIX = Design()


@dataclass(frozen=True)
class Reading:
    pad: str            # OUTP or OUTN
    trim_code: int
    dac_code: int
    force_ma: float = 0.0


class Tester(Protocol):
    # Set TRIM and the DAC code, force force_ma into the pad's force contact,
    # and return the voltage (V) from the pad's sense contact to the VSSA sense contact
    def read(self, reading: Reading) -> float: ...


@dataclass(frozen=True)
class Loads:
    outp_ohm: float
    outn_ohm: float
    mismatch: float


@dataclass(frozen=True)
class TrimLine:
    slope: float
    intercept: float
    residual_steps: float

    @property
    def zero(self):
        return -self.intercept / self.slope

    def full_scale(self, code):
        return 1.0 / (self.intercept + self.slope * np.asarray(code, dtype=float))


@dataclass(frozen=True)
class TrimResult:
    code: int
    line: TrimLine
    readings: dict
    predicted_ma: float
    confirmed_ma: float
    window: float
    loads: Optional[Loads] = None


def ladder_fs(code, sheet=SHEET_NOMINAL, gain=1.0, design=YERIX):
    resistance = ROOT_OHM + (NOMINAL_CODE - np.asarray(code, dtype=float)) * SEGMENT_OHM
    return gain * design.full_scale_ma * ROOT_OHM / (sheet / SHEET_NOMINAL * resistance)


def slope_window(design=YERIX):
    per_code = SEGMENT_OHM / (ROOT_OHM * design.full_scale_ma)
    low, high = (sheet / SHEET_NOMINAL * per_code for sheet in SHEET_RANGE)
    return low * (1 - SLOPE_MARGIN), high * (1 + SLOPE_MARGIN)


def zero_window(codes=MEASURE_CODES):
    # Move of the fitted zero per unit error of each reading, worst signs
    codes = np.asarray(codes, dtype=float)
    centred = codes - codes.mean()
    weights = 1 / len(codes) + (LAW_ZERO - codes.mean()) * centred / np.sum(centred ** 2)
    meter = READING_SPREAD * float(np.sum(np.abs(weights * (LAW_ZERO - codes))))
    return LAW_ZERO - ZERO_SPREAD - meter, LAW_ZERO + ZERO_RISE + ZERO_SPREAD + meter


def load_window(design=YERIX):
    low, high = (design.load_ohm * sheet / SHEET_NOMINAL for sheet in SHEET_RANGE)
    return low * (1 - LOAD_MARGIN), high * (1 + LOAD_MARGIN)


def forced_currents(design=YERIX):
    # The full scale to one significant figure and half of it, 1 and 2 mA for Yerix
    high = float(f"{design.full_scale_ma:.1g}")
    return high / 2, high


def _number(name, value):
    if value is None:
        raise TrimError(f"{name}: no reading")
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise TrimError(f"{name}: reading {value!r} is not a number")
    if not math.isfinite(value):
        raise TrimError(f"{name}: reading {value!r} is not finite")
    return float(value)


def _positive(name, value):
    value = _number(name, value)
    if value <= 0:
        raise TrimError(f"{name}: reading {value!r} is not positive")
    return value


def guard_band(accuracy):
    # Refuse a tester whose stated accuracy leaves less than half a step at code 31
    accuracy = _number("stated tester accuracy", accuracy)
    if accuracy < 0:
        raise TrimError(f"stated tester accuracy {accuracy!r} is negative")
    if accuracy > MAX_ACCURACY:
        raise TrimError(f"stated tester accuracy {accuracy:.2%} is above {MAX_ACCURACY:.2%}, "
                        "the guard band would reject parts trimmed to the nearest code")
    return accuracy


# Readings at the pins

def load_readings(force_ma=None):
    # OUTP at code 0 and OUTN at full scale, each pad idle while the DAC current flows on the other
    force_ma = force_ma or forced_currents()
    return tuple(Reading(pad, MEASURE_CODES[0], dac_code, current)
                 for pad, dac_code in (("OUTP", 0), ("OUTN", FULL_SCALE_CODE)) for current in force_ma)


def full_scale_reading(code):
    return Reading("OUTP", code, FULL_SCALE_CODE)


def planned_readings(force_ma=None):
    return load_readings(force_ma) + tuple(full_scale_reading(code) for code in MEASURE_CODES)


def _forced_pair(force_ma):
    if force_ma is None or isinstance(force_ma, str) or len(force_ma) != 2:
        raise TrimError(f"forced currents {force_ma!r} are not a pair")
    low, high = (_positive("forced current", current) for current in force_ma)
    if high <= low:
        raise TrimError(f"forced current {high:g} mA is not above {low:g} mA")
    return low, high


def measure_loads(tester: Tester, force_ma=None, design=YERIX) -> Loads:
    force_ma = _forced_pair(force_ma or forced_currents(design))
    readings = load_readings(force_ma)
    volts = [_positive(f"{reading.pad} load voltage at {reading.force_ma:g} mA", tester.read(reading))
             for reading in readings]

    # Take each load as the slope, so the drop of the DAC current in the shared return cancels
    step = force_ma[1] - force_ma[0]
    outp, outn = ((volts[index + 1] - volts[index]) / step * 1e3 for index in (0, 2))

    # Check each load against the rppd range
    low, high = load_window(design)
    for pad, ohm in (("OUTP", outp), ("OUTN", outn)):
        if not low <= ohm <= high:
            raise TrimError(f"{pad} load reads {ohm:.2f} ohm, outside the rppd range {low:.1f} to {high:.1f} ohm, "
                            "open or lossy force contact")

    # Compare the pair. Both loads track the sheet, so a lossy contact on one pad shows here
    mismatch = abs(outp - outn) / ((outp + outn) / 2)
    if mismatch > PAIR_TOLERANCE:
        raise TrimError(f"loads read {outp:.2f} ohm on OUTP and {outn:.2f} ohm on OUTN, {mismatch:.2%} apart, "
                        f"more than {PAIR_TOLERANCE:.1%}, part of the forced current lost")
    return Loads(outp, outn, mismatch)


def pin_read_fs(tester: Tester, loads: Loads) -> Callable[[int], float]:
    # Divide each OUTP reading by the OUTP load, its own side
    def read_fs(code):
        return _positive(f"OUTP voltage at trim code {code}", tester.read(full_scale_reading(code))) / loads.outp_ohm * 1e3

    return read_fs


# Fit and pick

def fit_line(readings, design=YERIX):
    codes = np.array(sorted(readings), dtype=float)
    full_scale = np.array([readings[code] for code in sorted(readings)])

    # Check the readings rise with the code
    if np.all(full_scale == full_scale[0]):
        raise TrimError(f"identical readings of {full_scale[0]:.4f} mA, meter stuck")
    if np.any(np.diff(full_scale) <= 0):
        shown = ", ".join(f"{value:.4f}" for value in full_scale)
        raise TrimError(f"readings {shown} mA at codes {codes.astype(int).tolist()} do not rise with the code")

    # Fit 1/FS against the code
    slope, intercept = np.polyfit(codes, 1.0 / full_scale, 1)
    if slope >= 0:
        raise TrimError(f"1/FS slope {slope:.5g} per code is not negative")
    low, high = slope_window(design)
    if not low <= -slope <= high:
        raise TrimError(f"1/FS slope {slope:.5g} per code is outside {-high:.5g} to {-low:.5g}")

    # Check the three points lie on the line
    residual = np.max(np.abs(1.0 / full_scale - (intercept + slope * codes))) / -slope
    if residual > RESIDUAL_STEPS:
        raise TrimError(f"1/FS residual {residual:.3f} steps exceeds {RESIDUAL_STEPS}, "
                        "garbled readings or swapped TRIM bits")

    # Check the zero against the ladder's ratio
    line = TrimLine(float(slope), float(intercept), float(residual))
    low, high = zero_window(codes)
    if not low <= line.zero <= high:
        offset = round(LAW_ZERO + ZERO_RISE / 2 - line.zero)
        raise TrimError(f"1/FS line reaches zero at code {line.zero:.2f}, outside {low:.2f} to {high:.2f} "
                        f"from the ladder's ratio, as if every TRIM write were {offset:+d} codes off")
    return line


def pick_code(line, target_ma=TARGET_MA):
    predicted = line.full_scale(CODES)
    if np.any(predicted <= 0):
        raise TrimError("fitted line predicts a non-positive full scale")
    return int(CODES[int(np.argmin(np.abs(predicted - target_ma)))])


# One-point pick of the benches

def law_line(fs_nominal_ma):
    """The 1/FS line that the ladder's ratio law draws through the full scale at NOMINAL_CODE.

    R(code) / R(NOMINAL_CODE) = 1 + (NOMINAL_CODE - code) x SEGMENT_OHM / ROOT_OHM, and the
    full scale goes as 1/R, so 1/FS(code) = (1 + (NOMINAL_CODE - code) x step) / FS(NOMINAL_CODE).
    """
    fs_nominal_ma = _positive("full scale at trim code %d" % NOMINAL_CODE, fs_nominal_ma)
    step = SEGMENT_OHM / ROOT_OHM
    return TrimLine(-step / fs_nominal_ma, (1 + NOMINAL_CODE * step) / fs_nominal_ma, 0.0)


def one_point_code(fs_nominal_ma, target_ma=TARGET_MA):
    """The code that the tester ships, from the full scale (mA) at NOMINAL_CODE, 27 C and 1.2 V.

    The benches read the whole array current at code 16 in one operating point and
    pick by the ratio law, with the criterion of pick_code. benches/static_path.py
    writes the same arithmetic as ngspice control lines (shipped_trim_lines).
    """
    return pick_code(law_line(fs_nominal_ma), _positive("target", target_ma))


# Procedure

def trim(read_fs: Callable[[int], Optional[float]], accuracy, target_ma=None, loads=None,
         design=YERIX) -> TrimResult:
    target_ma = _positive("target", design.full_scale_ma if target_ma is None else target_ma)
    window = LIMIT - guard_band(accuracy)
    readings = {code: _positive(f"code {code}", read_fs(code)) for code in MEASURE_CODES}
    line = fit_line(readings, design)
    code = pick_code(line, target_ma)
    predicted = float(line.full_scale(code))

    # Confirm at the chosen code
    confirmed = _positive(f"confirmation at code {code}", read_fs(code))
    if abs(confirmed / predicted - 1) > CONFIRM_TOLERANCE:
        raise TrimError(f"code {code} reads {confirmed:.4f} mA against {predicted:.4f} mA predicted")

    # Accept inside the limit less the guard band
    error = confirmed / target_ma - 1
    if abs(error) > window:
        accepted = f"outside {target_ma} mA +- {window:.2%} (limit {LIMIT:.1%} less the guard band)"
        if code in (CODES[0], CODES[-1]):
            raise TrimError(f"code {code}, the end of the trim range, reads {confirmed:.4f} mA, {accepted}")
        raise TrimError(f"code {code} reads {confirmed:.4f} mA, {accepted}")
    return TrimResult(code, line, readings, predicted, confirmed, window, loads)


def trim_at_pins(tester: Tester, accuracy, target_ma=None, force_ma=None, design=YERIX) -> TrimResult:
    guard_band(accuracy)
    loads = measure_loads(tester, force_ma, design)
    return trim(pin_read_fs(tester, loads), accuracy, target_ma, loads, design)


# Command line

class TableTester:
    def __init__(self, loads, full_scale):
        self.loads = loads
        self.full_scale = full_scale

    def read(self, reading):
        if reading.force_ma:
            return self.loads.get((reading.pad, reading.force_ma))
        return self.full_scale.get(reading.trim_code)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m yerix.trim",
        description="Pick the TRIM code from the tester's voltages, each sensed against VSSA. "
                    f"Read codes {', '.join(map(str, MEASURE_CODES))} at DAC code {FULL_SCALE_CODE} on OUTP first, "
                    "then add the reading at the code that the first run asks for.")
    parser.add_argument("readings", nargs="+", metavar="CODE=V", help="OUTP voltage at DAC code 255 and this trim code")
    parser.add_argument("--accuracy", required=True, help="stated tester accuracy of a full-scale reading, as a fraction")
    parser.add_argument("--outp-load", required=True, nargs=2, metavar=("V1", "V2"),
                        help="OUTP voltages at DAC code 0 with the low and the high current forced")
    parser.add_argument("--outn-load", required=True, nargs=2, metavar=("V1", "V2"),
                        help="OUTN voltages at DAC code 255 with the low and the high current forced")
    parser.add_argument("--force", type=float, nargs=2, metavar=("MA1", "MA2"),
                        help="low and high forced currents (default: the target to one figure and half of it)")
    parser.add_argument("--target", type=float, default=TARGET_MA, help="target full scale in mA")
    parser.add_argument("--load", type=float, default=LOAD_NOMINAL_OHM, help="nominal load in ohm")
    arguments = parser.parse_args(argv)
    design = Design(arguments.target, arguments.load)
    force_ma = tuple(arguments.force) if arguments.force else forced_currents(design)

    # Parse every number, refusing text
    def number(text):
        try:
            return float(text)
        except ValueError:
            parser.error(f"cannot read {text!r} as a number")

    table = {}
    for item in arguments.readings:
        code, _, value = item.partition("=")
        try:
            table[int(code)] = float(value)
        except ValueError:
            parser.error(f"cannot read {item!r} as CODE=V")
    loads = {}
    for pad, voltages in (("OUTP", arguments.outp_load), ("OUTN", arguments.outn_load)):
        for current, text in zip(force_ma, voltages):
            loads[pad, current] = number(text)
    tester = TableTester(loads, table)

    try:
        result = trim_at_pins(tester, number(arguments.accuracy), force_ma=force_ma, design=design)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"code {result.code}, predicted {result.predicted_ma:.4f} mA, read {result.confirmed_ma:.4f} mA, "
          f"loads {result.loads.outp_ohm:.2f} and {result.loads.outn_ohm:.2f} ohm, "
          f"residual {result.line.residual_steps:.3f} steps, zero at code {result.line.zero:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
