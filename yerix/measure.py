# Bench measurements

from pathlib import Path

import numpy as np


def _vector(name, values, minimum=1):
    if values is None:
        raise ValueError(f"{name} is missing")
    raw = np.asarray(values)
    if raw.dtype.kind not in "iuf":
        raise ValueError(f"{name} is not numeric (dtype {raw.dtype})")
    array = raw.astype(float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} points, needs at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or inf")
    return array


def _scalar(name, value):
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name} is not a number: {value!r}")
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite: {value!r}")
    return float(value)


def _waveform(t, v):
    time = _vector("t", t, minimum=2)
    value = _vector("v", v, minimum=2)
    if time.size != value.size:
        raise ValueError(f"t has {time.size} points but v has {value.size}")
    if np.any(np.diff(time) <= 0):
        raise ValueError("t is not strictly increasing")
    return time, value


def _window(time, value, start, stop):
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, value)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([edges[0]], value[inside], [edges[1]])))


def _integral_abs(time, error):
    # Split each segment at its zero crossing so |error| is integrated exactly
    left, right = error[:-1], error[1:]
    width = np.diff(time)
    same_sign = left * right >= 0
    magnitude = np.abs(left) + np.abs(right)
    crossing = np.divide(left**2 + right**2, 2 * magnitude,
                         out=np.zeros_like(magnitude), where=magnitude > 0)
    return float(np.sum(width * np.where(same_sign, magnitude / 2, crossing)))


# Static linearity, end-point fit

def inl_dnl(levels, count=256):
    level = _vector("levels", levels, minimum=3)
    if count is not None and level.size != count:
        raise ValueError(f"levels has {level.size} entries, expected {count}")
    lsb = (level[-1] - level[0]) / (level.size - 1)
    if lsb <= 0:
        raise ValueError(f"end-point span is not increasing (LSB {lsb:g}), outputs swapped?")
    dnl = np.diff(level) / lsb - 1
    inl = (level - (level[0] + np.arange(level.size) * lsb)) / lsb
    return inl, dnl


def inl_dnl_worst(levels, count=256):
    inl, dnl = inl_dnl(levels, count)
    return float(np.max(np.abs(inl))), float(np.max(np.abs(dnl)))


def level_error(codes, levels):
    code = _vector("codes", codes, minimum=3)
    level = _vector("levels", levels, minimum=3)
    if code.size != level.size:
        raise ValueError(f"codes has {code.size} entries but levels has {level.size}")
    if np.ptp(code) == 0:
        raise ValueError("codes are all equal, no gain can be fitted")

    # Fit gain and offset
    gain, offset = np.polyfit(code, level, 1)
    if gain <= 0:
        raise ValueError(f"fitted gain {gain:g} is not positive, outputs swapped?")

    residual = level - (gain * code + offset)
    return float(np.max(np.abs(residual)) / gain), float(gain), float(offset)


# Step settling

def settling_time(t, v, t_edge, final, tolerance):
    time, value = _waveform(t, v)
    edge = _scalar("t_edge", t_edge)
    final = _scalar("final", final)
    tolerance = _scalar("tolerance", tolerance)
    if tolerance <= 0:
        raise ValueError(f"tolerance must be positive, got {tolerance:g}")
    if not time[0] <= edge <= time[-1]:
        raise ValueError(f"t_edge {edge:g} is outside the record {time[0]:g} to {time[-1]:g}")
    if abs(value[-1] - final) > tolerance:
        raise ValueError(f"waveform ends at {value[-1]:g}, outside {final:g} +- {tolerance:g}")

    # Keep the record from the edge on
    after = time > edge
    start = np.interp(edge, time, value)
    time = np.concatenate(([edge], time[after]))
    value = np.concatenate(([start], value[after]))

    outside = np.flatnonzero(np.abs(value - final) > tolerance)
    if outside.size == 0:
        return 0.0

    # Interpolate the last exit from the band
    last = outside[-1]
    border = final + tolerance if value[last] > final else final - tolerance
    fraction = (border - value[last]) / (value[last + 1] - value[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - edge)


# Glitch impulse, area in V*s for t in s and v in V

def glitch_area(t, v, t_start, t_stop, v_before, v_after, t_switch):
    time, value = _waveform(t, v)
    start = _scalar("t_start", t_start)
    stop = _scalar("t_stop", t_stop)
    switch = _scalar("t_switch", t_switch)
    before = _scalar("v_before", v_before)
    after = _scalar("v_after", v_after)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} is empty or outside the record "
                         f"{time[0]:g} to {time[-1]:g}")
    if not start <= switch <= stop:
        raise ValueError(f"t_switch {switch:g} is outside the window {start:g} to {stop:g}")

    # Integrate each side of the ideal step on its own
    area = 0.0
    if switch > start:
        early_time, early_value = _window(time, value, start, switch)
        area += _integral_abs(early_time, early_value - before)
    if stop > switch:
        late_time, late_value = _window(time, value, switch, stop)
        area += _integral_abs(late_time, late_value - after)
    return area


# Average supply power

def supply_power(t, v, i):
    time, voltage = _waveform(t, v)
    current = _vector("i", i, minimum=2)
    if current.size != time.size:
        raise ValueError(f"t has {time.size} points but i has {current.size}")

    power = voltage * current
    average = float(np.sum(np.diff(time) * (power[:-1] + power[1:]) / 2) / (time[-1] - time[0]))

    # Refuse a supply that absorbs power because ngspice reports a source current flowing into +
    if average < 0:
        raise ValueError(f"average power {average:g} is negative, current sign reversed?")
    return average


# ngspice wrdata files

def read_wrdata(path, vectors=None, header=False):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from error

    if header:
        if not lines:
            raise ValueError(f"{path}: empty file")
        lines = lines[1:]

    rows = []
    for number, line in enumerate(lines, start=1 + int(header)):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
        if len(fields) != len(rows[0]):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(rows[0])}")
    if not rows:
        raise ValueError(f"{path}: no data rows")

    # Check the column pairs
    table = np.array(rows)
    if table.shape[1] % 2:
        raise ValueError(f"{path}: {table.shape[1]} columns, expected time and value pairs")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: NaN or inf in the data")
    found = table.shape[1] // 2
    if vectors is not None and found != vectors:
        raise ValueError(f"{path}: {found} vectors, expected {vectors}")
    time = table[:, 0]
    if np.any(table[:, 0::2] != time[:, None]):
        raise ValueError(f"{path}: time columns disagree")
    if time.size > 1 and np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time is not strictly increasing")
    return time, table[:, 1::2].T.copy()


# Static transfer, one level a step

def step_levels(t, v, ends, window):
    time, value = _waveform(t, v)
    end = _vector("ends", ends, minimum=1)
    window = _scalar("window", window)
    if window <= 0:
        raise ValueError(f"window must be positive, got {window:g}")
    if end.size > 1 and np.any(np.diff(end) <= window):
        raise ValueError("steps are not longer than the window")
    slack = 1e-9 * (time[-1] - time[0])
    if end[0] - window < time[0] - slack or end[-1] > time[-1] + slack:
        raise ValueError(f"steps {end[0] - window:g} to {end[-1]:g} fall outside the record "
                         f"{time[0]:g} to {time[-1]:g}")

    # Read each level at its step's end, and its drift over the window before
    levels = np.interp(end, time, value)
    drift = np.abs(levels - np.interp(end - window, time, value))
    return levels, drift


def cell_currents(t, currents, ends):
    time = _vector("t", t, minimum=2)
    end = _vector("ends", ends, minimum=1)
    if np.any(np.diff(time) <= 0):
        raise ValueError("t is not strictly increasing")
    if currents is None:
        raise ValueError("currents is missing")
    table = np.asarray(currents)
    if table.dtype.kind not in "iuf" or table.ndim != 2:
        raise ValueError(f"currents must be a numeric table of cells by time, got shape {table.shape}")
    if table.shape != (end.size, time.size):
        raise ValueError(f"currents has shape {table.shape}, expected {(end.size, time.size)}")
    if not np.all(np.isfinite(table)):
        raise ValueError("currents holds NaN or inf")
    slack = 1e-9 * (time[-1] - time[0])
    if end.min() < time[0] - slack or end.max() > time[-1] + slack:
        raise ValueError("a step end falls outside the record")

    # Take each cell's current at the end of its own step
    values = np.array([np.interp(instant, time, row) for instant, row in zip(end, table.astype(float))])
    if np.any(values <= 0):
        raise ValueError(f"cell currents {values[values <= 0]} are not positive, current sign reversed?")
    return values


# Operating-point values printed by ngspice as NAME = VALUE

def read_printed(text, names):
    if text is None:
        raise ValueError("no ngspice output")
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        key = name.strip().lower()
        if equals and key in (wanted.lower() for wanted in names):
            try:
                found[key] = float(value.split()[0])
            except (ValueError, IndexError):
                raise ValueError(f"cannot read {line.strip()!r}") from None
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise ValueError(f"no value printed for {', '.join(missing)}")
    values = np.array([found[name.lower()] for name in names])
    if not np.all(np.isfinite(values)):
        raise ValueError("a printed value is NaN or inf")
    return values


def branch_current(device_currents):
    current = _vector("device currents", device_currents)
    if np.any(current < 0):
        raise ValueError(f"device currents {current[current < 0]} flow out of the output, sign reversed?")
    total = float(np.sum(current))
    if total <= 0:
        raise ValueError("no current flows into the output")
    return total


# Excursion and disturbance of a stepped output

def excursion(t, v, start, stop, reference, sign=0):
    time, value = _waveform(t, v)
    start = _scalar("start", start)
    stop = _scalar("stop", stop)
    reference = _scalar("reference", reference)
    if sign not in (-1, 0, 1):
        raise ValueError(f"sign must be -1, 0 or 1, got {sign!r}")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} is not inside the record {time[0]:g} to {time[-1]:g}")

    # Largest departure from the reference in the asked direction, never below zero
    _, inside = _window(time, value, start, stop)
    error = inside - reference
    if sign:
        error = sign * error
    else:
        error = np.abs(error)
    return max(0.0, float(error.max()))


# Overshoot past the final level and its decay time

def overshoot(t, v, start, stop, final, direction, floor=0.0):
    time, value = _waveform(t, v)
    start = _scalar("start", start)
    stop = _scalar("stop", stop)
    final = _scalar("final", final)
    floor = _scalar("floor", floor)
    if direction not in (-1, 1):
        raise ValueError(f"direction must be -1 or 1, got {direction!r}")
    if floor < 0:
        raise ValueError(f"floor must not be negative, got {floor:g}")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} is not inside the record {time[0]:g} to {time[-1]:g}")

    # Find the peak past the final level
    inside_time, inside = _window(time, value, start, stop)
    error = direction * (inside - final)
    peak_index = int(np.argmax(error))
    peak = float(error[peak_index])
    if peak <= floor:
        return max(0.0, peak), 0.0

    # Take the decay as the time from the peak to the first fall to peak / e.
    # An exponential tail reads its time constant; a tail still above peak / e
    # at the end of the window reads the rest of the window, a lower bound.
    level = peak / np.e
    below = np.flatnonzero(error[peak_index:] <= level)
    if below.size == 0:
        return peak, float(stop - inside_time[peak_index])
    index = peak_index + int(below[0])
    fraction = (error[index - 1] - level) / (error[index - 1] - error[index])
    crossing = inside_time[index - 1] + fraction * (inside_time[index] - inside_time[index - 1])
    return peak, float(crossing - inside_time[peak_index])


def _aligned(t, v, edge, t_reference, v_reference, edge_reference, start, stop):
    """Offsets from each record's own edge, start to stop, and the record less the reference there."""
    time, value = _waveform(t, v)
    time_ref, value_ref = _waveform(t_reference, v_reference)
    edge = _scalar("edge", edge)
    edge_ref = _scalar("edge_reference", edge_reference)
    start = _scalar("start", start)
    stop = _scalar("stop", stop)
    if not start < stop:
        raise ValueError(f"start {start:g} must come before stop {stop:g}")
    for name, record, mark in (("record", time, edge), ("reference record", time_ref, edge_ref)):
        if not (record[0] <= mark + start and mark + stop <= record[-1]):
            raise ValueError(f"window {mark + start:g} to {mark + stop:g} is not inside the {name}")

    # Compare both on the union of their time points, each from its own edge
    offset = np.concatenate((time - edge, time_ref - edge_ref))
    offset = np.unique(np.concatenate(([start, stop], offset[(offset > start) & (offset < stop)])))
    difference = np.interp(edge + offset, time, value) - np.interp(edge_ref + offset, time_ref, value_ref)
    return offset, difference


def aligned_difference(t, v, edge, t_reference, v_reference, edge_reference, start, stop):
    _, difference = _aligned(t, v, edge, t_reference, v_reference, edge_reference, start, stop)
    return float(np.max(np.abs(difference - difference[0])))


# Recovery against a quiet record of the same clock phase

def recovery_time(t, v, edge, t_reference, v_reference, edge_reference, stop, tolerance):
    tolerance = _scalar("tolerance", tolerance)
    if tolerance <= 0:
        raise ValueError(f"tolerance must be positive, got {tolerance:g}")

    # Subtract the reference at the same offset from its own edge, so the clock ripple cancels
    offset, difference = _aligned(t, v, edge, t_reference, v_reference, edge_reference, 0.0, stop)
    if abs(difference[-1]) > tolerance:
        raise ValueError(f"still {difference[-1]:g} off the reference at {offset[-1]:g} after the edge, "
                         f"outside +- {tolerance:g}")
    return settling_time(offset, difference, 0.0, 0.0, tolerance)


# SPICE numbers with a scale suffix, as a parameter reaches a script

_SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    if not isinstance(text, str) or not text.strip():
        raise ValueError(f"not a SPICE number: {text!r}")
    word = text.strip().lower()
    for suffix in ("meg", *[key for key in _SCALES if key != "meg"]):
        if word.endswith(suffix) and len(word) > len(suffix):
            try:
                value = float(word[:-len(suffix)]) * _SCALES[suffix]
            except ValueError:
                continue
            break
    else:
        try:
            value = float(word)
        except ValueError:
            raise ValueError(f"not a SPICE number: {text!r}") from None
    if not np.isfinite(value):
        raise ValueError(f"not a finite number: {text!r}")
    return value
