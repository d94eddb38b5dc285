# Tests of the static-transfer and branch-current measurements

import sys
from pathlib import Path

import numpy as np
import pytest

from yerix.measure import branch_current, cell_currents, inl_dnl_worst, read_printed, step_levels

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import static_path  # noqa: E402

CASES = Path(__file__).parent / "cases"
STEP = 3e-9


def staircase(levels, points=30, tau=0.1e-9):
    # one settling step a level, each first-order from the level before
    time, value = [0.0], [levels[0]]
    for index, level in enumerate(levels):
        start = index * STEP
        local = np.linspace(0, STEP, points)[1:]
        before = levels[index - 1] if index else level
        time += list(start + local)
        value += list(level + (before - level) * np.exp(-local / tau))
    return np.array(time), np.array(value)


# Levels at the end of each step

def test_step_levels_reads_each_level():
    levels = -0.2 + 1.6e-3 * np.arange(256)
    levels[100] += 0.4 * 1.6e-3
    time, value = staircase(levels)
    found, drift = step_levels(time, value, STEP * np.arange(1, 257), 1e-9)
    assert np.max(np.abs(found - levels)) < 1e-9
    assert np.max(drift) < 1e-9
    assert inl_dnl_worst(found) == pytest.approx((0.4, 0.4), abs=1e-6)


def test_step_levels_reports_a_slow_step():
    levels = np.array([0.0, 1.0, 2.0, 3.0])
    time, value = staircase(levels, points=300, tau=0.5e-9)
    _, drift = step_levels(time, value, STEP * np.arange(1, 5), 1e-9)
    expected = np.exp(-2e-9 / 0.5e-9) - np.exp(-3e-9 / 0.5e-9)
    assert drift[1] == pytest.approx(expected, rel=0.05)
    assert drift[0] == 0


@pytest.mark.parametrize("ends, window", [
    (STEP * np.arange(1, 5), 4e-9),           # window longer than a step
    (STEP * np.arange(1, 6), 1e-9),           # last step beyond the record
    (STEP * np.arange(4, 0, -1), 1e-9),       # steps out of order
    ([], 1e-9),
    (STEP * np.arange(1, 5), 0.0),
    (None, 1e-9)])
def test_step_levels_rejects_bad_steps(ends, window):
    time, value = staircase(np.array([0.0, 1.0, 2.0, 3.0]))
    with pytest.raises(ValueError):
        step_levels(time, value, ends, window)


def test_step_levels_rejects_garbled_record():
    time, value = staircase(np.array([0.0, 1.0, 2.0, 3.0]))
    value[10] = np.nan
    with pytest.raises(ValueError):
        step_levels(time, value, STEP * np.arange(1, 5), 1e-9)
    with pytest.raises(ValueError):
        step_levels(time[::-1], value, STEP * np.arange(1, 5), 1e-9)


# Each cell alone

def test_cell_currents_take_each_cell_at_its_own_step():
    time = np.linspace(0, 3 * STEP, 31)
    table = np.zeros((3, time.size))
    for index, current in enumerate((128e-6, 8e-6, 64e-6)):
        table[index, (time > index * STEP) & (time <= (index + 1) * STEP)] = current
    found = cell_currents(time, table, STEP * np.arange(1, 4))
    assert found == pytest.approx([128e-6, 8e-6, 64e-6], rel=1e-9)
    found = cell_currents(time, table[::-1], STEP * np.arange(3, 0, -1))
    assert found == pytest.approx([64e-6, 8e-6, 128e-6], rel=1e-9)


def test_cell_currents_reject_reversed_sign_and_bad_tables():
    time = np.linspace(0, STEP, 11)
    with pytest.raises(ValueError, match="sign"):
        cell_currents(time, -8e-6 * np.ones((1, 11)), [STEP])
    with pytest.raises(ValueError):
        cell_currents(time, 8e-6 * np.ones((2, 11)), [STEP])
    with pytest.raises(ValueError):
        cell_currents(time, 8e-6 * np.ones((1, 10)), [STEP])
    with pytest.raises(ValueError):
        cell_currents(time, 8e-6 * np.ones((1, 11)), [2 * STEP])
    with pytest.raises(ValueError):
        cell_currents(time, None, [STEP])


# Operating-point prints and the delivered current

def test_read_printed_known_values():
    text = (CASES / "op_print.txt").read_text()
    values = read_printed(text, ["v(outp)", "@n.xtop.xsu1.xmp.nsg13_lv_pmos[ids]", "@n.xtop.xsb0.xmp.nsg13_lv_pmos[ids]"])
    assert values == pytest.approx([0.20412, 1.2803e-4, 8.0015e-6])


@pytest.mark.parametrize("case", ["op_print_missing.txt", "op_print_garbled.txt", "wrdata_empty.txt"])
def test_read_printed_rejects_missing_or_garbled(case):
    with pytest.raises(ValueError):
        read_printed((CASES / case).read_text(), ["v(outp)", "@n.xtop.xsu1.xmp.nsg13_lv_pmos[ids]"])


def test_branch_current_sums_and_checks_sign():
    assert branch_current([128e-6] * 15 + [64e-6, 32e-6, 16e-6, 8e-6]) == pytest.approx(2.04e-3, rel=1e-12)
    with pytest.raises(ValueError, match="sign"):
        branch_current([128e-6, -8e-6])
    with pytest.raises(ValueError):
        branch_current([])
    with pytest.raises(ValueError):
        branch_current([0.0, 0.0])
    with pytest.raises(ValueError):
        branch_current([np.nan])


# Code to cell map, taken from the logic

def test_switching_order_from_the_logic():
    rows, columns = static_path.switching_order()
    assert sorted(rows) == [0, 1, 2, 3] and sorted(columns) == [0, 1, 2, 3]


def test_data_levels_are_a_thermometer():
    order = static_path.switching_order()
    previous = set()
    for code in range(0, 256, 16):
        levels = static_path.data_levels(code, order)
        on = {port for port, level in levels.items() if port.startswith("ON") and level}
        assert len(on) == code >> 4
        assert previous <= on
        previous = on
    assert static_path.data_levels(0xA5, order)["BIN0"] == 1
    assert static_path.data_levels(0xA5, order)["BIN1"] == 0
    assert static_path.data_levels(0xA5, order)["BIN2"] == 1
    assert static_path.data_levels(0xA5, order)["BIN3"] == 0


def test_data_levels_follow_the_order():
    # first unary cell is logical row 0, column 0
    rows, columns = static_path.switching_order()
    site = 4 * rows[0] + columns[0]
    binary_site = 4 * rows[3] + columns[3]
    expected = "ON%d" % (site - (site > binary_site))
    levels = static_path.data_levels(16, (rows, columns))
    assert [port for port, level in levels.items() if level] == [expected]


# Static top level

ROOT = Path(__file__).resolve().parent.parent


def test_static_top_replaces_every_driver():
    switch = (ROOT / "cells" / "swpair.spice").read_text()
    lines, ports, cells = static_path.static_top(switch)
    assert len(cells) == 19 and {cell.name for cell in cells} >= {"c1", "c15", "b0", "b3"}
    assert not any(line.split()[-1] == "latchdrv" for line in lines if line[0] in "xX")
    assert sum(line.split()[-1] in (static_path.GP_CELL, static_path.GN_CELL) for line in lines) == 38
    assert {cell.data for cell in cells} == {"ON%d" % i for i in range(15)} | {"BIN%d" % b for b in range(4)}
    assert "OUTP" in ports and "OUTN" in ports


def test_outp_devices_found_and_missing():
    switch = (ROOT / "cells" / "swpair.spice").read_text()
    assert static_path.outp_devices(switch) == [("xmp", "sg13_lv_pmos")]
    with pytest.raises(static_path.PathError):
        static_path.outp_devices(switch.replace("XMP OUTP", "XMP OUTN"))
    with pytest.raises(static_path.PathError):
        static_path.outp_devices("* no switch pair\n")
