# Tests of the step overshoot measure

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from yerix.measure import overshoot

ROOT = Path(__file__).resolve().parent.parent
LSB_V = 1.6e-3
FULL = 255 * LSB_V


def step(peak_lsb, tau, direction=1, edge=1e-9, rise=0.1e-9, stop=6e-9, points=3001):
    # Build a ramp to full scale with an exponential tail past it
    time = np.linspace(0.0, stop, points)
    final = direction * FULL
    ramp = np.clip((time - edge) / rise, 0.0, 1.0) * final
    top = edge + rise
    tail = np.where(time >= top, direction * peak_lsb * LSB_V * np.exp(-(time - top) / tau), 0.0)
    ramped = np.where(time >= top, final + tail, ramp)
    return time, ramped, final


@pytest.mark.parametrize("peak_lsb, tau", [(4.4, 0.4e-9), (1.0, 0.3e-9), (0.5, 1.2e-9)])
def test_known_overshoot_reads_back(peak_lsb, tau):
    print(f"checking {peak_lsb} LSB with a {tau * 1e9:.2f} ns tail")
    time, value, final = step(peak_lsb, tau)
    peak, decay = overshoot(time, value, 0.9e-9, 5.9e-9, final, 1)
    assert peak / LSB_V == pytest.approx(peak_lsb, rel=0.02)
    assert decay == pytest.approx(tau, rel=0.03)


def test_falling_step_reads_the_same():
    print("checking a falling step")
    time, value, final = step(2.0, 0.5e-9, direction=-1)
    peak, decay = overshoot(time, value, 0.9e-9, 5.9e-9, final, -1)
    assert peak / LSB_V == pytest.approx(2.0, rel=0.02)
    assert decay == pytest.approx(0.5e-9, rel=0.03)


def test_ringing_tail_reads_its_envelope_crossing():
    print("checking a ringing tail")
    time, value, final = step(3.0, 0.4e-9)
    top = 1.1e-9
    after = time >= top
    value = value.copy()
    value[after] = final + 3.0 * LSB_V * np.exp(-(time[after] - top) / 0.4e-9) * np.cos(
        2 * np.pi * 0.2e9 * (time[after] - top))
    peak, decay = overshoot(time, value, 0.9e-9, 5.9e-9, final, 1)
    assert peak / LSB_V == pytest.approx(3.0, rel=0.02)
    assert 0.3e-9 < decay < 0.45e-9


def test_no_overshoot_reads_zero():
    print("checking a step that stops at its final level")
    time, value, final = step(0.0, 0.4e-9)
    assert overshoot(time, value, 0.9e-9, 5.9e-9, final, 1) == (0.0, 0.0)


def test_undershooting_step_reads_zero():
    print("checking a step that approaches from below")
    time, value, final = step(-1.0, 0.4e-9)
    assert overshoot(time, value, 0.9e-9, 5.9e-9, final, 1) == (0.0, 0.0)


def test_overshoot_under_floor_reads_no_decay():
    print("checking an overshoot under the floor")
    time, value, final = step(0.02, 0.4e-9)
    peak, decay = overshoot(time, value, 0.9e-9, 5.9e-9, final, 1, floor=0.05 * LSB_V)
    assert peak / LSB_V == pytest.approx(0.02, rel=0.05)
    assert decay == 0.0


def test_tail_longer_than_window_reads_the_rest_of_it():
    print("checking a tail that outlasts the window")
    time, value, final = step(1.0, 50e-9)
    peak, decay = overshoot(time, value, 0.9e-9, 5.9e-9, final, 1)
    assert decay == pytest.approx(5.9e-9 - 1.1e-9, rel=0.01)


@pytest.mark.parametrize("change", ["nan", "short", "lengths", "order", "window", "direction", "final"])
def test_garbled_input_fails(change):
    print(f"checking garbled input: {change}")
    time, value, final = step(4.4, 0.4e-9)
    start, stop, direction = 0.9e-9, 5.9e-9, 1
    if change == "nan":
        value = value.copy()
        value[100] = np.nan
    elif change == "short":
        time, value = time[:1], value[:1]
    elif change == "lengths":
        value = value[:-1]
    elif change == "order":
        time = time[::-1]
    elif change == "window":
        stop = 10e-9
    elif change == "direction":
        direction = 0
    elif change == "final":
        final = None
    with pytest.raises(ValueError):
        overshoot(time, value, start, stop, final, direction)


def test_post_script_voids_a_missing_record(tmp_path):
    print("checking the step post script on an empty folder")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "step_post.py")], capture_output=True,
                            text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "overshoot_lsb" in result.stderr
