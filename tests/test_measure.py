# Tests of the bench measurements

from pathlib import Path

import numpy as np
import pytest

from yerix.measure import (glitch_area, inl_dnl, inl_dnl_worst, level_error, read_wrdata,
                           settling_time, supply_power)

CASES = Path(__file__).parent / "cases"
LSB_V = 0.8e-3


def ramp(errors=None, count=256):
    levels = -0.1 + np.arange(count) * LSB_V
    for code, error in (errors or {}).items():
        levels[code] += error * LSB_V
    return levels


# INL and DNL

def test_ideal_ramp_reads_zero():
    inl, dnl = inl_dnl(ramp())
    assert inl.shape == (256,) and dnl.shape == (255,)
    assert np.max(np.abs(inl)) < 1e-9 and np.max(np.abs(dnl)) < 1e-9


@pytest.mark.parametrize("positive, negative, worst", [(0.3, -0.5, 0.5), (0.5, -0.3, 0.5)])
def test_inl_dnl_known_errors(positive, negative, worst):
    inl, dnl = inl_dnl(ramp({100: positive, 200: negative}))
    assert inl[100] == pytest.approx(positive, abs=1e-9)
    assert inl[200] == pytest.approx(negative, abs=1e-9)
    assert dnl[99] == pytest.approx(positive, abs=1e-9)
    assert dnl[100] == pytest.approx(-positive, abs=1e-9)
    assert dnl[199] == pytest.approx(negative, abs=1e-9)
    assert inl_dnl_worst(ramp({100: positive, 200: negative})) == pytest.approx((worst, worst), abs=1e-9)


def test_end_point_lsb_is_the_span():
    levels = ramp({255: 2.0})
    inl, _ = inl_dnl(levels)
    assert inl[128] == pytest.approx(-256 / 257, abs=1e-9)


def test_any_count_when_asked():
    inl, dnl = inl_dnl(np.arange(16.0) ** 1.0, count=None)
    assert inl.size == 16 and dnl.size == 15


@pytest.mark.parametrize("levels", [
    None, [], ramp()[:255], np.append(ramp()[:-1], np.nan), ramp()[::-1], np.full(256, 0.1),
    ["0.1"] * 256, ramp().reshape(16, 16)])
def test_inl_dnl_rejects_bad_levels(levels):
    with pytest.raises(ValueError):
        inl_dnl(levels)


# Level error after a gain and offset fit

@pytest.mark.parametrize("sign", [1, -1])
def test_level_error_ramp(sign):
    codes = np.arange(256)
    gain = 8e-6
    levels = 1e-4 + gain * codes

    # Add an error orthogonal to the fit, 0.7 LSB on one side and 0.35 LSB on the other
    levels[[0, 254]] -= sign * 0.35 * gain
    levels[127] += sign * 0.7 * gain

    worst, fitted_gain, fitted_offset = level_error(codes, levels)
    assert worst == pytest.approx(0.7, rel=1e-6)
    assert fitted_gain == pytest.approx(gain, rel=1e-9)
    assert fitted_offset == pytest.approx(1e-4, rel=1e-6)


def test_level_error_sine():
    codes = np.round(127.5 + 127.5 * np.sin(2 * np.pi * 3 * np.arange(64) / 64))
    levels = -0.102 + 0.8e-3 * codes
    worst, gain, offset = level_error(codes, levels)
    assert worst < 1e-9
    assert gain == pytest.approx(0.8e-3, rel=1e-9)
    assert offset == pytest.approx(-0.102, rel=1e-9)

    # Move one sample by a full LSB
    levels[10] += 0.8e-3
    assert 0.5 < level_error(codes, levels)[0] < 1.0


@pytest.mark.parametrize("codes, levels", [
    (np.arange(8), None), (np.arange(8), np.arange(7.0)), (np.arange(8), -np.arange(8.0)),
    (np.full(8, 3), np.arange(8.0)), (np.arange(8), [0, 1, 2, np.nan, 4, 5, 6, 7]), ([], [])])
def test_level_error_rejects_bad_input(codes, levels):
    with pytest.raises(ValueError):
        level_error(codes, levels)


# Settling

RINGING_T = [0, 1, 2, 3, 4, 5, 6]
RINGING_V = [0, 0, 1.2, 0.9, 1.06, 1.0, 1.0]


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_takes_the_last_exit(sign):
    value = sign * np.array(RINGING_V)
    assert settling_time(RINGING_T, value, 1.0, sign * 1.0, 0.05) == pytest.approx(3 + 1 / 6, rel=1e-9)


def test_settling_of_an_exponential():
    edge, tau = 1e-9, 0.2e-9
    time = np.concatenate((np.linspace(0, edge, 11), edge + np.geomspace(1e-15, 5e-9, 4000)))
    value = np.where(time > edge, 1 - np.exp(-(time - edge) / tau), 0.0)
    expected = tau * np.log(512)
    assert settling_time(time, value, edge, 1.0, 1 / 512) == pytest.approx(expected, rel=1e-3)


def test_settling_inside_band_is_zero():
    assert settling_time([0, 1, 2], [0.0, 1.01, 1.0], 1.0, 1.0, 0.05) == 0.0


def test_settling_interpolates_from_the_edge():
    assert settling_time([0, 2], [0.0, 1.0], 1.0, 1.0, 0.1) == pytest.approx(0.8, rel=1e-9)


@pytest.mark.parametrize("t, v, edge", [
    (RINGING_T, RINGING_V[:-1] + [1.2], 1.0),
    ([0, 1, 3, 2, 4, 5, 6], RINGING_V, 1.0),
    (RINGING_T, RINGING_V, 7.0),
    (RINGING_T, RINGING_V, -1.0),
    (RINGING_T, RINGING_V[:-1], 1.0),
    (RINGING_T, RINGING_V[:-1] + [np.nan], 1.0),
    (None, RINGING_V, 1.0),
    (RINGING_T, RINGING_V, None)])
def test_settling_rejects_bad_input(t, v, edge):
    with pytest.raises(ValueError):
        settling_time(t, v, edge, 1.0, 0.05)


# Glitch area

def glitch_record(before, after, bump, seed=3):
    switch, rise, width = 10e-9, 100e-12, 40e-12
    corners_t = [0, switch - rise / 2, switch + rise / 2, 10.3e-9, 10.3e-9 + width / 2, 10.3e-9 + width, 20e-9]
    corners_v = [before, before, after, after, after + bump, after, after]
    generator = np.random.default_rng(seed)
    time = np.union1d(corners_t, generator.uniform(0, 20e-9, 300))
    return time, np.interp(time, corners_t, corners_v), switch


@pytest.mark.parametrize("before, after, bump", [
    (-0.1, 0.1, 0.05), (-0.1, 0.1, -0.05), (0.1, -0.1, 0.05), (0.1, -0.1, -0.05)])
def test_glitch_area_known(before, after, bump):
    time, value, switch = glitch_record(before, after, bump)
    expected = 0.2 * 100e-12 / 4 + 0.05 * 40e-12 / 2
    assert glitch_area(time, value, 5e-9, 15e-9, before, after, switch) == pytest.approx(expected, rel=1e-9)


def test_glitch_area_sees_a_late_edge():
    time, value, switch = glitch_record(-0.1, 0.1, 0.0)
    late = glitch_area(time, value, 5e-9, 15e-9, -0.1, 0.1, switch + 50e-12)
    assert late == pytest.approx(0.2 * 100e-12 / 2, rel=1e-9)
    assert glitch_area(time, value, 5e-9, 15e-9, 0.1, -0.1, switch) > 1e-9


def test_glitch_area_splits_at_zero_crossings():
    assert glitch_area([0, 1], [1.0, -1.0], 0, 1, 0.0, 0.0, 1.0) == pytest.approx(0.5, rel=1e-12)


@pytest.mark.parametrize("window", [(5e-9, 25e-9, 10e-9), (15e-9, 5e-9, 10e-9), (5e-9, 15e-9, 16e-9),
                                    (5e-9, 15e-9, None)])
def test_glitch_area_rejects_bad_window(window):
    time, value, _ = glitch_record(-0.1, 0.1, 0.05)
    start, stop, switch = window
    with pytest.raises(ValueError):
        glitch_area(time, value, start, stop, -0.1, 0.1, switch)


def test_glitch_area_rejects_nan():
    time, value, switch = glitch_record(-0.1, 0.1, 0.05)
    value[40] = np.nan
    with pytest.raises(ValueError):
        glitch_area(time, value, 5e-9, 15e-9, -0.1, 0.1, switch)


# Supply power

def test_supply_power_on_an_uneven_grid():
    time = np.array([0, 1, 3, 4]) * 1e-9
    current = np.array([1, 3, 3, 1]) * 1e-3
    assert supply_power(time, np.full(4, 1.2), current) == pytest.approx(3.0e-3, rel=1e-12)


def test_supply_power_weights_voltage_and_current_together():
    time = [0.0, 1.0, 2.0]
    assert supply_power(time, [1.0, 1.0, 2.0], [2.0, 0.0, 0.0]) == pytest.approx(0.5, rel=1e-12)


@pytest.mark.parametrize("t, v, i", [
    ([0, 1e-9], [1.2, 1.2], [-1e-3, -1e-3]),
    ([0, 1e-9], [1.2, 1.2], [1e-3]),
    ([0, 1e-9], [1.2, 1.2], None),
    ([1e-9, 0], [1.2, 1.2], [1e-3, 1e-3]),
    ([0, 1e-9], [1.2, np.inf], [1e-3, 1e-3])])
def test_supply_power_rejects_bad_input(t, v, i):
    with pytest.raises(ValueError):
        supply_power(t, v, i)


# wrdata files

def test_read_wrdata():
    time, values = read_wrdata(CASES / "wrdata_two_vectors.txt", vectors=2)
    assert time.tolist() == [0.0, 1e-9, 3e-9]
    assert values.shape == (2, 3)
    assert values[0].tolist() == [0.1, 0.15, 0.2]
    assert values[1].tolist() == [-2e-3, -2.5e-3, -1e-3]


@pytest.mark.parametrize("name", ["wrdata_short_row.txt", "wrdata_garbled.txt", "wrdata_empty.txt",
                                  "wrdata_time_mismatch.txt", "wrdata_missing.txt"])
def test_read_wrdata_rejects_bad_files(name):
    with pytest.raises(ValueError):
        read_wrdata(CASES / name)


def test_read_wrdata_checks_the_vector_count():
    with pytest.raises(ValueError):
        read_wrdata(CASES / "wrdata_two_vectors.txt", vectors=3)


# Excursion and aligned difference

from yerix.measure import aligned_difference, excursion  # noqa: E402

KICK_T = [0.0, 1.0, 1.1, 1.2, 1.5, 3.0]
KICK_V = [0.0, 0.0, -0.3, -0.1, 0.8, 1.0]


@pytest.mark.parametrize("sign, expected", [(-1, 0.3), (1, 1.0), (0, 1.0)])
def test_excursion_of_a_kicked_step(sign, expected):
    assert excursion(KICK_T, KICK_V, 1.0, 3.0, 0.0, sign) == pytest.approx(expected)


def test_excursion_of_a_falling_step_is_upward():
    falling = -np.array(KICK_V)
    assert excursion(KICK_T, falling, 1.0, 3.0, 0.0, 1) == pytest.approx(0.3)
    assert excursion(KICK_T, falling, 1.0, 3.0, 0.0, -1) == pytest.approx(1.0)


def test_excursion_without_a_kick_is_zero():
    assert excursion([0, 1, 2], [0.0, 0.5, 1.0], 0.0, 2.0, 0.0, -1) == 0.0


def test_excursion_interpolates_the_window_edges():
    assert excursion([0, 2], [0.0, -2.0], 0.0, 0.5, 0.0, -1) == pytest.approx(0.5)


@pytest.mark.parametrize("t, v, window, sign", [
    (KICK_T, KICK_V, (1.0, 4.0), -1),
    (KICK_T, KICK_V, (2.0, 1.0), -1),
    (KICK_T, KICK_V[:-1], (1.0, 3.0), -1),
    (KICK_T, KICK_V[:-1] + [np.nan], (1.0, 3.0), -1),
    (KICK_T, KICK_V, (1.0, 3.0), 2),
    (None, KICK_V, (1.0, 3.0), 0)])
def test_excursion_rejects_bad_input(t, v, window, sign):
    with pytest.raises(ValueError):
        excursion(t, v, window[0], window[1], 0.0, sign)


def held_record(edge, bump):
    time = np.linspace(0, 10, 1001)
    value = 1.0 - np.exp(-np.clip(time - edge, 0, None)) + bump * np.exp(-((time - edge - 3.0) / 0.2) ** 2)
    return time, value


@pytest.mark.parametrize("first, second", [(0.02, 0.0), (0.0, 0.02), (0.05, -0.01)])
def test_aligned_difference_sees_the_bump_in_either_record(first, second):
    time, judged = held_record(1.0, first)
    time_ref, reference = held_record(2.5, second)
    found = aligned_difference(time, judged, 1.0, time_ref - 0.013, reference, 2.487, 1.5, 5.0)
    assert found == pytest.approx(abs(first - second), rel=0.02)


def test_aligned_difference_removes_an_offset():
    time, judged = held_record(1.0, 0.0)
    assert aligned_difference(time, judged + 0.3, 1.0, time, judged, 1.0, 1.5, 5.0) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("edge, start, stop", [(1.0, 1.5, 9.5), (1.0, 2.0, 1.0), (-2.0, 1.5, 5.0)])
def test_aligned_difference_rejects_bad_windows(edge, start, stop):
    time, judged = held_record(1.0, 0.0)
    with pytest.raises(ValueError):
        aligned_difference(time, judged, edge, time, judged, 1.0, start, stop)


def test_aligned_difference_rejects_nan():
    time, judged = held_record(1.0, 0.0)
    garbled = judged.copy()
    garbled[500] = np.nan
    with pytest.raises(ValueError):
        aligned_difference(time, garbled, 1.0, time, judged, 1.0, 1.5, 5.0)


# Recovery against a quiet record of the same phase

from yerix.measure import recovery_time, spice_number  # noqa: E402


def clocked_bias(disturbance, tau, period=5.0, start=50.0):
    time = np.linspace(0, 100, 40001)
    ripple = 0.02 * np.sin(2 * np.pi * time / period) + 0.01 * np.sin(4 * np.pi * time / period)
    step = np.where(time > start, disturbance * np.exp(-np.clip(time - start, 0, None) / tau), 0.0)
    return time, ripple + step


@pytest.mark.parametrize("sign", [1, -1])
def test_recovery_ignores_the_clock_ripple(sign):
    time, value = clocked_bias(sign * 0.5, 2.0)
    found = recovery_time(time, value, 50.0, time, value, 85.0, 10.0, 0.5 * np.exp(-3))
    assert found == pytest.approx(6.0, abs=0.01)


def test_recovery_scales_with_the_time_constant():
    time, value = clocked_bias(0.5, 1.0)
    assert recovery_time(time, value, 50.0, time, value, 85.0, 10.0, 0.5 * np.exp(-3)) == pytest.approx(3.0, abs=0.01)


def test_recovery_within_the_band_is_zero():
    time, value = clocked_bias(0.001, 2.0)
    assert recovery_time(time, value, 50.0, time, value, 85.0, 10.0, 0.01) == 0.0


def test_recovery_fails_when_still_off_at_the_window_end():
    time, value = clocked_bias(0.5, 20.0)
    with pytest.raises(ValueError):
        recovery_time(time, value, 50.0, time, value, 85.0, 10.0, 0.01)


@pytest.mark.parametrize("edge, reference, stop, tolerance", [
    (50.0, 95.0, 10.0, 0.01), (-5.0, 85.0, 10.0, 0.01), (50.0, 85.0, -1.0, 0.01), (50.0, 85.0, 10.0, 0.0),
    (50.0, 85.0, 10.0, None)])
def test_recovery_rejects_bad_windows(edge, reference, stop, tolerance):
    time, value = clocked_bias(0.5, 2.0)
    with pytest.raises(ValueError):
        recovery_time(time, value, edge, time, value, reference, stop, tolerance)


def test_recovery_rejects_nan():
    time, value = clocked_bias(0.5, 2.0)
    value[100] = np.nan
    with pytest.raises(ValueError):
        recovery_time(time, value, 50.0, time, value, 85.0, 10.0, 0.01)


# SPICE numbers

@pytest.mark.parametrize("text, value", [("0", 0.0), ("3u", 3e-6), ("3e-6", 3e-6), ("2.5meg", 2.5e6), ("1.5M", 1.5e-3),
                                         ("10n", 1e-8), (" 4 ", 4.0)])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "3x", "abc", "nan", None])
def test_spice_number_rejects_garbage(text):
    with pytest.raises(ValueError):
        spice_number(text)
