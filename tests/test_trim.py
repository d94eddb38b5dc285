# Tests of the trim procedure

import itertools
import re
from dataclasses import dataclass

import numpy as np
import pytest

from yerix.trim import (CODES, CONFIRM_TOLERANCE, FULL_SCALE_CODE, LAW_ZERO, LIMIT, MAX_ACCURACY, MEASURE_CODES,
                        NOMINAL_CODE, PAIR_SPREAD, PAIR_TOLERANCE, RESIDUAL_STEPS, TARGET_MA, YERIX, ZERO_RISE, ZERO_SPREAD, Design,
                        Reading, TrimError, TrimLine, fit_line, forced_currents, guard_band, ladder_fs, law_line,
                        load_window, main, measure_loads, one_point_code, pick_code, planned_readings, slope_window, trim,
                        trim_at_pins, zero_window)

ALL_CODES = np.arange(32)
BIT_PAIRS = list(itertools.combinations(range(5), 2))
ACCURACY = 0.005
TEN_BIT = Design(full_scale_ma=8.184, load_ohm=25.0)


def swap_bits(code, first, second):
    low, high = (code >> first) & 1, (code >> second) & 1
    code &= ~((1 << first) | (1 << second))
    return code | (low << second) | (high << first)


def brute_force_code(sheet, gain=1.0):
    return int(np.argmin(np.abs(ladder_fs(ALL_CODES, sheet, gain) - TARGET_MA)))


def shipped_error(code, sheet, gain=1.0, design=YERIX):
    return float(ladder_fs(code, sheet, gain, design) / design.full_scale_ma - 1)


def shifted_fs(code, sheet, gain=1.0, design=YERIX, zero_shift=0.0):
    # The law with the zero of 1/FS moved by zero_shift codes and the full scale at code 16 kept
    zero = LAW_ZERO + zero_shift
    nominal = ladder_fs(NOMINAL_CODE, sheet, gain, design)
    return nominal * (zero - NOMINAL_CODE) / (zero - np.asarray(code, dtype=float))


# Tester's pin interface

@dataclass(frozen=True)
class Contact:
    force_ohm: float = 0.0
    sense_ohm: float = 0.0
    lost: float = 0.0           # part of the forced current that never reaches the pad
    kelvin: bool = True         # False: the meter senses through the force contact


class Meter:
    def __init__(self, source_error=0.0, noise=0.0, seed=1):
        self.source_error = source_error
        self.noise = noise
        self.random = np.random.default_rng(seed)

    def current(self, force_ma):
        return force_ma * (1 + self.source_error)

    def voltage(self, volts):
        return volts * (1 + self.noise * self.random.standard_normal())


class LadderPart:
    """A part on the tester: ladder law, rppd loads, a return shared by both loads, contacts and a meter."""

    def __init__(self, sheet, load_sheet=None, swap=None, gain=1.0, contacts=None, meter=None, shared_ohm=0.0,
                 design=YERIX, zero_shift=0.0, write_offset=0):
        self.sheet = sheet
        self.design = design
        self.zero_shift = zero_shift
        self.write_offset = write_offset
        self.load_kohm = design.load_ohm * 1e-3 * (load_sheet or sheet) / 260.0
        self.shared_kohm = shared_ohm * 1e-3
        self.swap = swap
        self.gain = gain
        self.contacts = {"OUTP": Contact(), "OUTN": Contact()}
        self.contacts.update(contacts or {})
        self.meter = meter or Meter()
        self.log = []

    def full_scale(self, code):
        if self.zero_shift:
            return float(shifted_fs(code, self.sheet, self.gain, self.design, self.zero_shift))
        return float(ladder_fs(code, self.sheet, self.gain, self.design))

    def delivered(self, code):
        # The tester's TRIM write lands write_offset codes away from the code it asks for
        code += self.write_offset
        if self.swap:
            code = swap_bits(code, *self.swap)
        return self.full_scale(code)

    def read(self, reading):
        self.log.append(reading)
        assert reading.dac_code in (0, FULL_SCALE_CODE)
        on_pad = (reading.pad == "OUTP") == (reading.dac_code == FULL_SCALE_CODE)
        full_scale = self.delivered(reading.trim_code)
        dac = full_scale if on_pad else 0.0

        # The sense contact carries no current, so only the force contact can drop a voltage
        contact = self.contacts[reading.pad]
        forced = self.meter.current(reading.force_ma) * (1 - contact.lost)
        volts = (dac + forced) * self.load_kohm + (full_scale + forced) * self.shared_kohm
        if not contact.kelvin:
            volts += forced * contact.force_ohm * 1e-3
        return self.meter.voltage(volts)


def single_load_trim(part, accuracy=ACCURACY, force_ma=None):
    # Old procedure: OUTP load only, the full scale forced, no pair
    design = part.design
    force_ma = force_ma or design.full_scale_ma
    load_kohm = part.read(Reading("OUTP", MEASURE_CODES[0], 0, force_ma)) / force_ma
    return trim(lambda code: part.read(Reading("OUTP", code, FULL_SCALE_CODE)) / load_kohm, accuracy, design=design)


# Measured codes

def test_every_bit_has_its_own_pattern():
    patterns = [tuple((code >> bit) & 1 for code in MEASURE_CODES) for bit in range(5)]
    print("bit patterns over", MEASURE_CODES, patterns)
    assert len(set(patterns)) == 5
    assert (0, 0, 0) not in patterns and (1, 1, 1) not in patterns


def test_any_swap_leaves_a_residual_or_breaks_the_order():
    codes = np.array(MEASURE_CODES, dtype=float)
    smallest = np.inf
    for first, second in BIT_PAIRS:
        inverse = 1 / ladder_fs([swap_bits(code, first, second) for code in MEASURE_CODES])
        if np.any(np.diff(inverse) >= 0):
            continue
        slope, intercept = np.polyfit(codes, inverse, 1)
        smallest = min(smallest, np.max(np.abs(inverse - intercept - slope * codes)) / -slope)
    print(f"smallest residual of a monotonic swap {smallest:.3f} steps")
    assert smallest > 1.1 > 4 * RESIDUAL_STEPS


# Fit of 1/FS against the ladder law

@pytest.mark.parametrize("sheet", [235.0, 260.0, 281.0, 285.0])
def test_fit_picks_the_brute_force_code(sheet):
    result = trim(lambda code: float(ladder_fs(code, sheet)), ACCURACY)
    error = shipped_error(result.code, sheet)
    print(f"{sheet} ohm/sq: code {result.code}, ships {error:+.2%}")
    assert result.code == brute_force_code(sheet)
    assert abs(error) <= LIMIT
    assert result.line.residual_steps < 1e-9
    assert set(result.readings) == set(MEASURE_CODES)


def test_straight_line_through_fs_picks_one_code_off_at_281():
    sheet = 281.0
    codes = np.array(MEASURE_CODES, dtype=float)
    slope, intercept = np.polyfit(codes, ladder_fs(codes, sheet), 1)
    linear_code = int(np.argmin(np.abs(intercept + slope * ALL_CODES - TARGET_MA)))
    best = brute_force_code(sheet)
    print(f"281 ohm/sq: FS line picks {linear_code} ({shipped_error(linear_code, sheet):+.2%}), "
          f"law picks {best} ({shipped_error(best, sheet):+.2%})")
    assert linear_code == best - 1
    assert trim(lambda code: float(ladder_fs(code, sheet)), ACCURACY).code == best


@pytest.mark.parametrize("sheet, gain", [(250.0, 0.97), (270.0, 1.03)])
def test_fit_absorbs_a_gain_error(sheet, gain):
    result = trim(lambda code: float(ladder_fs(code, sheet, gain)), ACCURACY)
    assert result.code == brute_force_code(sheet, gain)
    assert abs(shipped_error(result.code, sheet, gain)) <= LIMIT


@pytest.mark.parametrize("fraction, expected", [(0.3, 16), (0.7, 17)])
def test_nearest_code_in_both_directions(fraction, expected):
    low, high = ladder_fs([16, 17])
    target = low + fraction * (high - low)
    assert trim(lambda code: float(ladder_fs(code)), ACCURACY, target_ma=target).code == expected


def test_nearest_code_is_nearest_in_current():
    # Aim between the harmonic and the arithmetic mean, where rounding the line's code would pick 17
    low, high = (float(value) for value in ladder_fs([16, 17]))
    target = (2 / (1 / low + 1 / high) + (low + high) / 2) / 2
    assert abs(low - target) < abs(high - target)
    assert trim(lambda code: float(ladder_fs(code)), ACCURACY, target_ma=target).code == 16


@pytest.mark.parametrize("target", [1.55, 2.75])
def test_target_outside_the_range_is_refused(target):
    with pytest.raises(TrimError, match="trim range"):
        trim(lambda code: float(ladder_fs(code)), ACCURACY, target_ma=target)


def test_pick_code_at_the_ends():
    line = TrimLine(slope=-0.0064, intercept=1 / 2.04 + 16 * 0.0064, residual_steps=0.0)
    assert pick_code(line, float(line.full_scale(0)) * 0.997) == 0
    assert pick_code(line, float(line.full_scale(31)) * 1.003) == 31


def test_slope_window_covers_the_sheet_range():
    low, high = slope_window()
    for sheet in (235.0, 285.0):
        inverse = 1 / ladder_fs([0, 31], sheet)
        slope = (inverse[0] - inverse[1]) / 31
        assert low < slope < high


# End codes

@pytest.mark.parametrize("code, beyond", [(0, 1.004), (31, 0.996)])
def test_end_code_in_limit_is_accepted(code, beyond):
    # Aim just past the end of the range, so the end code reads 0.4% off the target
    target = float(ladder_fs(code)) / beyond
    result = trim(lambda trim_code: float(ladder_fs(trim_code)), ACCURACY, target_ma=target)
    print(f"target {target:.4f} mA: code {result.code} reads {result.confirmed_ma:.4f} mA")
    assert result.code == code


@pytest.mark.parametrize("code, beyond", [(0, 1.012), (31, 0.988)])
def test_end_code_outside_the_guard_band_is_rejected(code, beyond):
    # 1.2% off is inside the 1.5% limit but outside it less a 0.5% guard band
    target = float(ladder_fs(code)) / beyond
    with pytest.raises(TrimError, match=f"code {code}, the end of the trim range"):
        trim(lambda trim_code: float(ladder_fs(trim_code)), ACCURACY, target_ma=target)


# Guard band and stated accuracy

@pytest.mark.parametrize("accuracy", [0.0, 0.005, MAX_ACCURACY])
def test_stated_accuracy_accepted(accuracy):
    assert guard_band(accuracy) == accuracy


@pytest.mark.parametrize("accuracy", [0.0070, 0.0081, 0.01, 0.015])
def test_stated_accuracy_above_the_largest_is_refused(accuracy):
    with pytest.raises(TrimError, match="accuracy .* is above 0.69%"):
        trim_at_pins(LadderPart(260.0), accuracy)


@pytest.mark.parametrize("accuracy, message", [
    (None, "no reading"),
    ("0.5%", "not a number"),
    (True, "not a number"),
    (float("nan"), "not finite"),
    (-0.001, "negative"),
])
def test_garbled_accuracy_is_refused(accuracy, message):
    part = LadderPart(260.0)
    with pytest.raises(TrimError, match=message):
        trim_at_pins(part, accuracy)
    assert part.log == []


def test_largest_guard_band_keeps_every_part_in_range():
    # Half a step at code 31 is 0.81%, so an exact meter never rejects a part at 0.69%
    sheets = np.linspace(235.0, 285.0, 201)
    worst = 0.0
    for sheet in sheets:
        result = trim_at_pins(LadderPart(sheet), MAX_ACCURACY)
        worst = max(worst, abs(result.confirmed_ma / TARGET_MA - 1))
    print(f"largest confirmation error over {len(sheets)} sheets {worst:.3%}, window {LIMIT - MAX_ACCURACY:.2%}")
    assert worst <= LIMIT - MAX_ACCURACY


@pytest.mark.parametrize("factor", [1.012, 0.988])
def test_confirmation_in_limit_but_in_the_guard_band(monkeypatch, factor):
    # 1.2% off passes the 1.5% limit and fails it less a 0.5% guard band
    monkeypatch.setattr("yerix.trim.CONFIRM_TOLERANCE", 0.05)
    with pytest.raises(TrimError, match=r"outside 2.04 mA \+- 1.00%"):
        trim(reader({16: TARGET_MA * factor}), ACCURACY)
    assert trim(reader({16: TARGET_MA * factor}), 0.002).code == 16


# Readings at the pins

def test_pin_reading_follows_the_load():
    part = LadderPart(260.0, load_sheet=260.0 * 1.1)
    loads = measure_loads(part)
    assert loads.outp_ohm == pytest.approx(110.0, rel=1e-12)
    assert loads.outn_ohm == pytest.approx(110.0, rel=1e-12)
    result = trim_at_pins(LadderPart(260.0, load_sheet=286.0), ACCURACY)
    assert result.readings[18] == pytest.approx(float(ladder_fs(18)), rel=1e-12)


def test_readings_are_what_a_tester_takes():
    part = LadderPart(260.0)
    trim_at_pins(part, ACCURACY)
    assert tuple(part.log[:7]) == planned_readings()
    assert [reading.force_ma for reading in part.log[:4]] == [1.0, 2.0, 1.0, 2.0]
    assert part.log[7] == Reading("OUTP", 16, FULL_SCALE_CODE)
    assert len(part.log) == 8


def test_ladder_and_load_both_high():
    sheet = 286.0
    result = trim_at_pins(LadderPart(sheet), ACCURACY)
    print(f"pins, 10% high: code {result.code}, ships {shipped_error(result.code, sheet):+.2%}")
    assert result.code == brute_force_code(sheet) == 23
    assert abs(shipped_error(result.code, sheet)) <= LIMIT

    # Divide by a nominal 100 ohm instead
    pins = LadderPart(sheet)
    nominal = trim(lambda code: pins.read(Reading("OUTP", code, FULL_SCALE_CODE)) / 0.1, ACCURACY)
    print(f"pins over 100 ohm: code {nominal.code}, ships {shipped_error(nominal.code, sheet):+.2%}")
    assert nominal.code == 16
    assert shipped_error(nominal.code, sheet) < -LIMIT


@pytest.mark.parametrize("outp, outn", [(0.0, 0.2), (0.2, 0.0), (-0.2, 0.2), (None, 0.2), (0.2, None),
                                        ("0.2", 0.2), (0.2, float("nan")), (float("inf"), 0.2)])
def test_garbled_load_reading(outp, outn):
    class Part(LadderPart):
        def read(self, reading):
            if reading.force_ma:
                return outp if reading.pad == "OUTP" else outn
            return super().read(reading)

    with pytest.raises(TrimError, match="load voltage"):
        trim_at_pins(Part(260.0), ACCURACY)


@pytest.mark.parametrize("force", [(0.0, 2.0), (1.0, -2.0), (1.0, None), (float("nan"), 2.0), ("1", "2"),
                                   (2.0, 1.0), (2.0, 2.0), (2.0,), "2"])
def test_garbled_forced_current(force):
    with pytest.raises(TrimError, match="forced current"):
        trim_at_pins(LadderPart(260.0), ACCURACY, force_ma=force)


# Force and sense contacts

@pytest.mark.parametrize("sheet", [235.0, 260.0, 286.0])
def test_force_contact_resistance_with_kelvin(sheet):
    contacts = {pad: Contact(force_ohm=5.0, sense_ohm=20.0) for pad in ("OUTP", "OUTN")}
    result = trim_at_pins(LadderPart(sheet, contacts=contacts), ACCURACY)
    print(f"{sheet} ohm/sq, 5 ohm force contacts, Kelvin: code {result.code}, "
          f"loads {result.loads.outp_ohm:.2f} and {result.loads.outn_ohm:.2f} ohm, "
          f"ships {shipped_error(result.code, sheet):+.2%}")
    assert result.loads.outp_ohm == pytest.approx(100.0 * sheet / 260.0, rel=1e-12)
    assert result.code == brute_force_code(sheet)
    assert abs(shipped_error(result.code, sheet)) <= LIMIT


def test_force_contact_resistance_on_one_contact():
    # Sensing through the 5 ohm force contact reads 105 ohm on both pads, so the pair agrees
    sheet = 260.0
    contacts = {pad: Contact(force_ohm=5.0, kelvin=False) for pad in ("OUTP", "OUTN")}
    part = LadderPart(sheet, contacts=contacts)
    loads = measure_loads(part)
    assert loads.outp_ohm == pytest.approx(105.0, rel=1e-12)
    result = trim_at_pins(part, ACCURACY)
    error = shipped_error(result.code, sheet)
    print(f"one contact: loads read {loads.outp_ohm:.2f} ohm, code {result.code}, ships {error:+.2%}")
    assert 0.04 < error < 0.06
    assert error > LIMIT


@pytest.mark.parametrize("sense_ohm", [0.0, 50.0, 1000.0])
def test_sense_contact_carries_no_current(sense_ohm):
    contacts = {pad: Contact(force_ohm=3.0, sense_ohm=sense_ohm) for pad in ("OUTP", "OUTN")}
    result = trim_at_pins(LadderPart(260.0, contacts=contacts), ACCURACY)
    assert result.loads.outp_ohm == pytest.approx(100.0, rel=1e-12)


@pytest.mark.parametrize("pad", ["OUTP", "OUTN"])
def test_lost_forced_current_is_rejected_by_the_pair(pad):
    # 15% lost at 286 ohm/sq reads 93.5 ohm, inside the rppd range
    sheet = 286.0
    part = LadderPart(sheet, contacts={pad: Contact(lost=0.15)})
    low, high = load_window()
    assert low < 110.0 * 0.85 < high
    with pytest.raises(TrimError, match=r"loads read .* apart, more than 0.5%"):
        trim_at_pins(part, ACCURACY)


def test_lost_forced_current_ships_low_with_one_load():
    sheet = 286.0
    result = single_load_trim(LadderPart(sheet, contacts={"OUTP": Contact(lost=0.15)}))
    error = shipped_error(result.code, sheet)
    print(f"15% lost at OUTP, OUTP load only: code {result.code}, ships {error:+.2%}")
    assert error < -0.10


@pytest.mark.parametrize("outp, outn", [(1.006, 1.0), (1.0, 1.006), (1.004, 1.0), (1.0, 1.004)])
def test_load_pair_in_both_orders(outp, outn):
    # Each pad's own load is scaled by its factor
    class Part(LadderPart):
        def read(self, reading):
            volts = super().read(reading)
            return volts * (outp if reading.pad == "OUTP" else outn) if reading.force_ma else volts

    if abs(outp - outn) / ((outp + outn) / 2) > PAIR_TOLERANCE:
        with pytest.raises(TrimError, match="apart"):
            trim_at_pins(Part(260.0), ACCURACY)
    else:
        assert trim_at_pins(Part(260.0), ACCURACY).loads.mismatch == pytest.approx(0.004 / 1.002, rel=1e-9)


class PairPart(LadderPart):
    """A part whose OUTP and OUTN loads differ by their own mismatch."""

    def __init__(self, sheet, outp=1.0, outn=1.0, **kwargs):
        super().__init__(sheet, **kwargs)
        self.nominal_kohm = self.load_kohm
        self.factors = {"OUTP": outp, "OUTN": outn}

    def read(self, reading):
        self.load_kohm = self.nominal_kohm * self.factors[reading.pad]
        return super().read(reading)


def pair_refusals(spread, parts=2000, seed=5):
    # Share of good parts over the sheet range that the pair check refuses
    random = np.random.default_rng(seed)
    refused = 0
    for sheet, outp, outn in zip(random.uniform(235.0, 285.0, parts),
                                 1 + spread / np.sqrt(2) * random.standard_normal(parts),
                                 1 + spread / np.sqrt(2) * random.standard_normal(parts)):
        try:
            trim_at_pins(PairPart(sheet, outp, outn), ACCURACY)
        except TrimError as error:
            assert "apart" in str(error)
            refused += 1
    return refused / parts


@pytest.mark.parametrize("spread, low, high", [(PAIR_SPREAD, 0.0, 0.001), (0.0064, 0.35, 0.6)])
def test_pair_check_against_the_load_spread(spread, low, high):
    # The loads' own spread refuses almost no part; a spread of 0.64% (rppd 6 by 2.04 um) refuses about half
    share = pair_refusals(spread)
    print(f"loads {spread:.2%} rms apart: {share:.1%} of good parts refused")
    assert low <= share <= high


@pytest.mark.parametrize("pad", ["OUTP", "OUTN"])
@pytest.mark.parametrize("edge", [-4, 4])
def test_one_percent_lost_is_refused_at_the_edge_of_the_spread(pad, edge):
    # Loads four sigma apart either way, and 1% of the forced current lost at one pad
    factors = {"outp": 1 + edge * PAIR_SPREAD / 2, "outn": 1 - edge * PAIR_SPREAD / 2}
    part = PairPart(260.0, contacts={pad: Contact(lost=0.01)}, **factors)
    with pytest.raises(TrimError, match=r"loads read .* apart, more than 0.5%"):
        trim_at_pins(part, ACCURACY)


@pytest.mark.parametrize("sheet", [235.0, 260.0, 285.0])
def test_small_loss_at_outp_ships_low_by_the_loss(sheet):
    # 0.4% lost at OUTP passes the pair check, reads the OUTP load 0.4% low and ships 0.4% below the reading
    part = PairPart(sheet, contacts={"OUTP": Contact(lost=0.004)})
    result = trim_at_pins(part, ACCURACY)
    delivered = part.delivered(result.code)
    error = delivered / TARGET_MA - 1
    print(f"{sheet} ohm/sq, 0.4% lost at OUTP: code {result.code}, reads {result.confirmed_ma / TARGET_MA - 1:+.2%}, "
          f"ships {error:+.2%}")
    assert result.loads.mismatch == pytest.approx(0.004, rel=0.01)
    assert delivered / result.confirmed_ma == pytest.approx(0.996, rel=1e-9)
    assert abs(error) <= LIMIT


def test_loss_at_outn_ships_the_nearest_code():
    # OUTN's load serves only the check, so a loss there that passes it changes nothing shipped
    sheet = 270.0
    result = trim_at_pins(PairPart(sheet, contacts={"OUTN": Contact(lost=0.004)}), ACCURACY)
    assert result.code == brute_force_code(sheet)


@pytest.mark.parametrize("pad, factor", [("OUTP", 0.8), ("OUTN", 0.8), ("OUTP", 1.3), ("OUTN", 1.3)])
def test_load_outside_the_rppd_range(pad, factor):
    part = LadderPart(260.0, contacts={pad: Contact(lost=1 - factor)})
    with pytest.raises(TrimError, match=f"{pad} load reads .* outside the rppd range"):
        trim_at_pins(part, ACCURACY)


# Return shared by both loads

@pytest.mark.parametrize("design, low, high", [(YERIX, 0.0035, 0.0055), (TEN_BIT, 0.014, 0.021)])
def test_shared_return_biases_a_single_current_reading(design, low, high):
    # The DAC current on the other side drops I_FS x 0.5 ohm in the return, read as load
    for sheet in (235.0, 260.0, 285.0):
        part = LadderPart(sheet, shared_ohm=0.5, design=design)
        result = single_load_trim(part)
        reading_error = result.confirmed_ma / part.delivered(result.code) - 1
        error = shipped_error(result.code, sheet, design=design)
        print(f"{design.load_ohm:g} ohm, {design.full_scale_ma} mA, {sheet} ohm/sq, one current: "
              f"code {result.code}, reads {reading_error:+.2%}, ships {error:+.2%}")
        assert low < -reading_error < high
        assert result.code >= np.argmin(np.abs(ladder_fs(ALL_CODES, sheet, design=design) - design.full_scale_ma))


@pytest.mark.parametrize("design", [YERIX, TEN_BIT])
@pytest.mark.parametrize("sheet", [235.0, 260.0, 285.0])
def test_shared_return_cancels_in_the_slope(design, sheet):
    part = LadderPart(sheet, shared_ohm=0.5, design=design)
    result = trim_at_pins(part, ACCURACY, design=design)
    error = shipped_error(result.code, sheet, design=design)
    print(f"{design.load_ohm:g} ohm, {design.full_scale_ma} mA, {sheet} ohm/sq, slope: code {result.code}, "
          f"loads {result.loads.outp_ohm:.3f} ohm, reads {result.confirmed_ma / part.delivered(result.code) - 1:+.4%}, "
          f"ships {error:+.2%}")
    assert result.loads.outp_ohm == pytest.approx(design.load_ohm * sheet / 260.0 + 0.5, rel=1e-9)
    assert result.confirmed_ma == pytest.approx(part.delivered(result.code), rel=1e-9)
    assert result.code == int(np.argmin(np.abs(ladder_fs(ALL_CODES, sheet, design=design) - design.full_scale_ma)))
    assert abs(error) <= LIMIT


def test_ten_bit_part_ships_past_the_limit_with_a_single_current():
    # The bias and the rounding to the nearest code add up past 1.5% on most sheets
    sheets = np.linspace(235.0, 285.0, 11)
    errors = [shipped_error(single_load_trim(LadderPart(sheet, shared_ohm=0.5, design=TEN_BIT)).code, sheet,
                            design=TEN_BIT) for sheet in sheets]
    print("25 ohm, one current, ships " + ", ".join(f"{error:+.2%}" for error in errors))
    assert max(errors) > 0.02
    assert sum(error > LIMIT for error in errors) >= 6


def test_forced_currents_scale_with_the_design():
    assert forced_currents() == (1.0, 2.0)
    assert forced_currents(TEN_BIT) == (4.0, 8.0)
    assert load_window(TEN_BIT) == pytest.approx(tuple(value / 4 for value in load_window()))


# Meter error

@pytest.mark.parametrize("sheet", [235.0, 260.0, 281.0, 286.0])
@pytest.mark.parametrize("source_error", [-0.004, 0.004])
@pytest.mark.parametrize("zero_shift", [0.0, ZERO_RISE])
def test_meter_within_its_stated_accuracy(sheet, source_error, zero_shift):
    # Forced current 0.4% off and 0.02% noise, against 0.5% stated
    part = LadderPart(sheet, meter=Meter(source_error, noise=0.0002, seed=7), zero_shift=zero_shift)
    result = trim_at_pins(part, ACCURACY)
    error = part.full_scale(result.code) / TARGET_MA - 1
    print(f"{sheet} ohm/sq, source {source_error:+.1%}, zero {result.line.zero:.2f}: code {result.code}, reads "
          f"{result.confirmed_ma / TARGET_MA - 1:+.2%}, ships {error:+.2%}")
    assert abs(error) <= LIMIT


def test_noisy_meter_worse_than_stated_is_refused():
    # 2% noise against 0.5% stated, 20 parts over the sheet range
    meter = Meter(noise=0.02, seed=11)
    reasons = []
    for sheet in np.linspace(235.0, 285.0, 20):
        with pytest.raises(TrimError) as caught:
            trim_at_pins(LadderPart(sheet, meter=meter), ACCURACY)
        reasons.append(str(caught.value).split(",")[0])
    print("\n".join(reasons))


# TRIM written off by a constant

@pytest.mark.parametrize("sheet", [235.0, 260.0, 285.0])
@pytest.mark.parametrize("gain", [0.97, 1.0, 1.03])
def test_zero_is_fixed_by_the_ladder_ratio(sheet, gain):
    line = fit_line({code: float(ladder_fs(code, sheet, gain)) for code in MEASURE_CODES})
    assert line.zero == pytest.approx(LAW_ZERO, abs=1e-9)
    assert LAW_ZERO == pytest.approx(92.844, abs=1e-3)


@pytest.mark.parametrize("offset", [-2, -1, 0, 1, 2])
def test_write_offset_moves_the_zero_by_the_offset(offset):
    line = fit_line({code: float(ladder_fs(code + offset, 270.0)) for code in MEASURE_CODES})
    assert line.zero == pytest.approx(LAW_ZERO - offset, abs=1e-9)
    assert line.residual_steps < 1e-9


@pytest.mark.parametrize("sheet", [235.0, 260.0, 285.0])
@pytest.mark.parametrize("zero_shift", [0.0, 0.37, 0.58])
@pytest.mark.parametrize("offset", [-4, -3, 3, 4])
def test_write_offset_is_refused(offset, zero_shift, sheet):
    # Zero shifts of the law itself and of the circuit at ff and at tt
    part = LadderPart(sheet, zero_shift=zero_shift, write_offset=offset)
    message = "reaches zero at code .* were " + re.escape(f"{offset:+d}") + " codes off"
    with pytest.raises(TrimError, match=message):
        trim_at_pins(part, ACCURACY)


@pytest.mark.xfail(strict=True, reason="R31 is open: mismatch of the reference mirrors moves the zero by "
                                       "0.55 codes (one sigma), so the window must pass a one-code offset")
@pytest.mark.parametrize("sheet", [235.0, 260.0, 285.0])
@pytest.mark.parametrize("offset", [-1, 1])
def test_write_offset_of_one_code_is_refused(offset, sheet):
    with pytest.raises(TrimError, match="reaches zero"):
        trim_at_pins(LadderPart(sheet, write_offset=offset), ACCURACY)


@pytest.mark.parametrize("sheet", [235.0, 260.0, 285.0])
@pytest.mark.parametrize("offset", [-1, 1])
def test_write_offset_of_one_code_ships_one_code_off(offset, sheet):
    # Readings, fit and confirmation all agree, so only the zero shows the offset
    result = trim_at_pins(LadderPart(sheet, write_offset=offset), ACCURACY)
    error = shipped_error(result.code, sheet)
    print(f"{sheet} ohm/sq, TRIM written {offset:+d}: zero {result.line.zero:.2f}, code {result.code}, "
          f"reads {result.confirmed_ma / TARGET_MA - 1:+.2%}, ships {error:+.2%}")
    assert result.code == brute_force_code(sheet) - offset
    assert result.line.zero == pytest.approx(LAW_ZERO - offset, abs=1e-9)


def test_write_offsets_against_mismatch():
    # 1,000 parts with the circuit's zero at tt and its mismatch, 0.58 and 0.55 codes
    shifts = 0.58 + 0.55 * np.random.default_rng(3).standard_normal(1000)
    refused = {}
    for offset in range(-4, 5):
        count = 0
        for shift in shifts:
            try:
                fit_line({code: float(shifted_fs(code + offset, 260.0, zero_shift=shift)) for code in MEASURE_CODES})
            except TrimError:
                count += 1
        refused[offset] = count / len(shifts)
    print("refused " + ", ".join(f"{offset:+d} {share:.1%}" for offset, share in refused.items()))
    assert refused[0] == 0.0
    assert refused[-4] > 0.95 and refused[4] > 0.95
    assert refused[-1] < 0.1 and refused[1] < 0.1


@pytest.mark.parametrize("sheet", [235.0, 260.0, 285.0])
@pytest.mark.parametrize("gain", [0.97, 1.0, 1.03])
@pytest.mark.parametrize("edge", [0, 1])
def test_good_part_at_the_edge_of_the_zero_window(edge, gain, sheet):
    # A part whose zero sits just inside the window ships the code nearest the target
    window = zero_window()
    zero_shift = window[edge] - LAW_ZERO + (0.01 if edge == 0 else -0.01)
    part = LadderPart(sheet, gain=gain, zero_shift=zero_shift)
    result = trim_at_pins(part, ACCURACY)
    error = part.full_scale(result.code) / TARGET_MA - 1
    print(f"{sheet} ohm/sq, gain {gain}, zero {result.line.zero:.2f}: code {result.code}, ships {error:+.2%}")
    assert result.code == int(np.argmin(np.abs(shifted_fs(ALL_CODES, sheet, gain, zero_shift=zero_shift) - TARGET_MA)))
    assert abs(error) <= LIMIT


@pytest.mark.parametrize("edge", [0, 1])
def test_part_just_outside_the_zero_window_is_refused(edge):
    window = zero_window()
    zero_shift = window[edge] - LAW_ZERO + (-0.01 if edge == 0 else 0.01)
    with pytest.raises(TrimError, match="reaches zero"):
        trim_at_pins(LadderPart(260.0, zero_shift=zero_shift), ACCURACY)


def test_zero_window_takes_in_the_circuit():
    # The law and the circuit at ff and at tt or ss keep the mismatch allowance either side
    low, high = zero_window()
    print(f"zero window {low:.2f} to {high:.2f}, law {LAW_ZERO:.2f}")
    for zero in (LAW_ZERO, LAW_ZERO + 0.37, LAW_ZERO + 0.58):
        assert low + ZERO_SPREAD < zero < high - ZERO_SPREAD

    # Three codes off is outside for the law itself
    assert low > LAW_ZERO - 3 and high < LAW_ZERO + 3


# Swapped TRIM bits

@pytest.mark.parametrize("sheet", [235.0, 260.0, 285.0])
@pytest.mark.parametrize("pair", BIT_PAIRS)
def test_swapped_bits_reject_or_ship_in_limit(pair, sheet):
    pins = LadderPart(sheet, swap=pair)
    try:
        result = trim_at_pins(pins, ACCURACY)
    except TrimError as error:
        print(f"bits {pair} swapped, {sheet} ohm/sq: rejected ({error})")
        return
    shipped = swap_bits(result.code, *pair)
    print(f"bits {pair} swapped, {sheet} ohm/sq: code {result.code} ships {shipped_error(shipped, sheet):+.2%}")
    assert abs(shipped_error(shipped, sheet)) <= LIMIT


@pytest.mark.parametrize("sheet", [235.0, 260.0, 285.0])
def test_bits_0_and_3_swapped(sheet):
    # Read codes 12, 18 and 25 where 5, 18 and 25 are asked for
    assert [swap_bits(code, 0, 3) for code in MEASURE_CODES] == [12, 18, 25]
    with pytest.raises(TrimError, match="slope|residual"):
        trim_at_pins(LadderPart(sheet, swap=(0, 3)), ACCURACY)


# Garbled readings

def law_readings(sheet=260.0):
    return {code: float(ladder_fs(code, sheet)) for code in CODES}


def reader(changes):
    table = law_readings()
    table.update(changes)
    return table.get


@pytest.mark.parametrize("name, changes, message", [
    ("missing", {18: None}, "no reading"),
    ("text", {18: "2.09"}, "not a number"),
    ("negative", {5: -1.78}, "not positive"),
    ("zero", {25: 0.0}, "not positive"),
    ("NaN", {18: float("nan")}, "not finite"),
    ("inf", {25: float("inf")}, "not finite"),
    ("stuck", {5: 2.0, 18: 2.0, 25: 2.0}, "stuck"),
    ("falling", {5: 2.31, 25: 1.78}, "rise"),
    ("middle low", {18: 1.70}, "rise"),
    ("middle 3% high", {18: ladder_fs(18) * 1.03}, "residual"),
    ("middle 3% low", {18: ladder_fs(18) * 0.97}, "residual"),
    ("first 3% low", {5: ladder_fs(5) * 0.97}, "residual"),
    ("first 3% high", {5: ladder_fs(5) * 1.03}, "residual"),
    ("last 3% low", {25: ladder_fs(25) * 0.97}, "residual"),
    ("last 3% high", {25: ladder_fs(25) * 1.03}, "residual"),
    ("last in uA", {25: ladder_fs(25) * 1000}, "slope"),
    ("all doubled", {code: 2 * ladder_fs(code) for code in MEASURE_CODES}, "slope"),
    ("confirmation missing", {16: None}, "no reading"),
    ("confirmation text", {16: "2.04"}, "not a number"),
    ("confirmation 1% high", {16: TARGET_MA * (1 + 2 * CONFIRM_TOLERANCE)}, "predicted"),
    ("confirmation 1% low", {16: TARGET_MA * (1 - 2 * CONFIRM_TOLERANCE)}, "predicted"),
])
def test_garbled_readings_raise(name, changes, message):
    with pytest.raises(TrimError, match=message):
        trim(reader(changes), ACCURACY)


def test_target_defaults_to_the_design():
    part = LadderPart(260.0, design=TEN_BIT)
    result = trim_at_pins(part, ACCURACY, design=TEN_BIT)
    assert result.code == 16
    assert result.confirmed_ma == pytest.approx(TEN_BIT.full_scale_ma, rel=1e-12)


@pytest.mark.parametrize("target", ["2.04", float("nan"), 0.0, -2.04])
def test_garbled_target(target):
    with pytest.raises(TrimError, match="target"):
        trim(reader({}), ACCURACY, target_ma=target)


def test_confirmation_outside_the_limit(monkeypatch):
    # Widen the prediction tolerance so that the limit check alone is tested
    monkeypatch.setattr("yerix.trim.CONFIRM_TOLERANCE", 0.05)
    for factor in (1.02, 0.98):
        with pytest.raises(TrimError, match="outside"):
            trim(reader({16: TARGET_MA * factor}), ACCURACY)


def test_trim_error_is_a_value_error():
    assert issubclass(TrimError, ValueError)


# Command line

def test_command_line(capsys):
    loads = ["--outp-load", "0.1", "0.2", "--outn-load", "0.1", "0.2", "--accuracy", "0.005"]
    readings = [f"{code}={ladder_fs(code) * 0.1:.6f}" for code in MEASURE_CODES + (16,)]
    assert main(loads + readings) == 0
    assert "code 16" in capsys.readouterr().out
    assert main(loads + readings[:3]) == 1
    assert "no reading" in capsys.readouterr().err
    assert main(["--outp-load", "0.1", "0.2", "--outn-load", "0.1", "0.21", "--accuracy", "0.005"] + readings) == 1
    assert "apart" in capsys.readouterr().err
    assert main(loads[:6] + ["--accuracy", "0.01"] + readings) == 1
    assert "accuracy" in capsys.readouterr().err


def test_command_line_with_a_shared_return(capsys):
    # Voltages of a 25 ohm part with 0.5 ohm shared, read at 4 and 8 mA
    part = LadderPart(260.0, shared_ohm=0.5, design=TEN_BIT)
    volts = {current: part.read(Reading("OUTP", 5, 0, current)) for current in (4.0, 8.0)}
    loads = [f"{volts[4.0]:.6f}", f"{volts[8.0]:.6f}"]
    readings = [f"{code}={part.read(Reading('OUTP', code, FULL_SCALE_CODE)):.6f}" for code in MEASURE_CODES + (16,)]
    arguments = ["--target", "8.184", "--load", "25", "--accuracy", "0.005", "--outp-load", *loads, "--outn-load", *loads]
    assert main(arguments + readings) == 0
    output = capsys.readouterr().out
    print(output)
    assert "code 16" in output and "loads 25.50 and 25.50 ohm" in output


@pytest.mark.parametrize("arguments", [
    ["--outp-load", "0.1", "0.2", "--outn-load", "0.1", "0.2", "5=0.18"],
    ["--outp-load", "0.1", "0.2", "--outn-load", "0.1", "0.2", "--accuracy", "half", "5=0.18"],
    ["--outp-load", "0.1", "0.2", "--outn-load", "0.1", "0.2", "--accuracy", "0.005", "5:0.18"],
    ["--outn-load", "0.1", "0.2", "--accuracy", "0.005", "5=0.18"],
    ["--outp-load", "0.2", "--outn-load", "0.1", "0.2", "--accuracy", "0.005", "5=0.18"],
])
def test_command_line_garbled(arguments):
    with pytest.raises(SystemExit) as caught:
        main(arguments)
    assert caught.value.code == 2


# One-point pick of the benches

def test_one_point_known_answer():
    # At the nominal sheet the law puts 2.04 mA at code 16; a sheet 10% high ships the code that
    # brings ladder_fs back nearest the target
    assert one_point_code(float(ladder_fs(16))) == 16
    assert one_point_code(float(ladder_fs(16, 285.0))) == brute_force_code(285.0)
    assert one_point_code(float(ladder_fs(16, 235.0))) == brute_force_code(235.0)
    assert brute_force_code(285.0) > 16 > brute_force_code(235.0)


def test_one_point_law_line_passes_through_the_readings():
    fs16 = float(ladder_fs(16, 270.0, 0.97))
    line = law_line(fs16)
    assert np.allclose(line.full_scale(ALL_CODES), ladder_fs(ALL_CODES, 270.0, 0.97), rtol=1e-12)


@pytest.mark.parametrize("sheet", [235.0, 247.0, 260.0, 273.0, 285.0])
@pytest.mark.parametrize("gain", [0.9, 0.96, 1.0, 1.03, 1.1])
def test_one_point_agrees_with_pick_code(sheet, gain):
    # a line fitted through the law's full scale at every code, as the tester's fit would be
    full_scale = ladder_fs(ALL_CODES, sheet, gain)
    slope, intercept = np.polyfit(ALL_CODES, 1.0 / full_scale, 1)
    expected = pick_code(TrimLine(float(slope), float(intercept), 0.0))
    assert one_point_code(float(ladder_fs(16, sheet, gain))) == expected == brute_force_code(sheet, gain)


def test_one_point_ends_of_the_range():
    # past either end the end code is chosen, like pick_code
    assert one_point_code(10.0) == CODES[0]
    assert one_point_code(0.5) == CODES[-1]
    assert one_point_code(float(ladder_fs(16, 285.0, 0.8))) == CODES[-1]
    assert one_point_code(float(ladder_fs(16, 235.0, 1.2))) == CODES[0]


@pytest.mark.parametrize("value", [0.0, -2.04, float("nan"), float("inf"), -float("inf"), None, "2.04"])
def test_one_point_refuses_a_bad_reading(value):
    with pytest.raises(TrimError):
        one_point_code(value)
