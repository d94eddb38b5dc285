# Tests of the real-number model, its parameter file and its spectrum

import sys
from pathlib import Path

import numpy as np
import pytest

from yerix import extraction, model

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import static_path  # noqa: E402

CASES = Path(__file__).parent / "cases"
IDEAL = CASES / "model_ideal.txt"
LSB_VOLTS = 2 * model.UNIT_AMPERE * model.LOAD_OHM

needs_model = pytest.mark.skipif(not model.MODEL_RUN.exists(), reason="build/model/model_run is not built (make model)")


def held_record(codes, points=model.POINTS):
    # each code held for a whole period, as an ideal DAC's continuous output
    return np.repeat((2 * np.asarray(codes, dtype=float) - 255) * LSB_VOLTS / 2, points)


def tone(amplitude, cycles, samples=model.TONE_SAMPLES, points=model.POINTS):
    phase = 2 * np.pi * cycles * (np.arange(samples * points) + 0.5) / (samples * points)
    return amplitude * np.sin(phase)


# Spectrum

def test_ideal_eight_bit_tone_reads_above_65_dbc():
    sfdr, _ = model.sfdr_dbc(held_record(model.tone_codes()))
    print("ideal 8-bit tone: %.2f dBc" % sfdr)
    assert sfdr > 65


def test_tone_of_exactly_ten_megahertz_is_not_the_chosen_bin():
    # 20 samples a cycle puts the quantization error on the harmonics
    codes = np.clip(np.round(127.5 + 127.5 * np.sin(2 * np.pi * 205 * np.arange(4100) / 4100)), 0, 255)
    assert model.tone_codes(205, 4096)[0] == 128
    assert not np.array_equal(codes[:4096], model.tone_codes())


@pytest.mark.parametrize("level_dbc", [-60.0, -54.0, -70.0])
def test_injected_spur_reads_its_own_level(level_dbc):
    signal = tone(1.0, 205) + tone(10 ** (level_dbc / 20), 615)
    sfdr, spur = model.sfdr_dbc(signal)
    assert spur == 615
    assert sfdr == pytest.approx(-level_dbc, abs=0.01)


def test_worst_of_two_spurs_in_either_order():
    for first, second in ((-60.0, -66.0), (-66.0, -60.0)):
        signal = tone(1.0, 205) + tone(10 ** (first / 20), 410) + tone(10 ** (second / 20), 615)
        sfdr, spur = model.sfdr_dbc(signal)
        assert sfdr == pytest.approx(60.0, abs=0.01)
        assert spur == (410 if first > second else 615)


def test_spur_above_the_band_is_not_counted():
    signal = tone(1.0, 205) + tone(10 ** (-40 / 20), 3000)
    sfdr, _ = model.sfdr_dbc(signal)
    assert sfdr > 200


def test_record_of_the_wrong_length_fails():
    with pytest.raises(model.ModelError):
        model.sfdr_dbc(np.zeros(model.TONE_SAMPLES * model.POINTS + 3))
    with pytest.raises(model.ModelError):
        model.sfdr_dbc(np.full(model.TONE_SAMPLES * model.POINTS, np.nan))


# Parameter file

def test_ideal_file_reads_back():
    parameters = model.read(IDEAL)
    assert parameters.current["ON3"] == pytest.approx(128e-6)
    assert parameters.current["BIN0"] == pytest.approx(8e-6)
    assert parameters.load_ohm["outn"] == 100


def write_changed(tmp_path, old, new):
    text = IDEAL.read_text()
    assert old in text
    path = tmp_path / "parameters.txt"
    path.write_text(text.replace(old, new))
    return path


BROKEN = [
    ("cell ON7 128e-6 0\n", ""),                                  # missing
    ("cell ON7 128e-6 0\n", "cell ON7 128e-6 x0\n"),              # garbled number
    ("cell ON7 128e-6 0\n", "cell ON7 128e-6\n"),                 # short
    ("cell ON7 128e-6 0\n", "cell ON7 128e-6 0\ncell ON7 128e-6 0\n"),   # repeated
    ("step bin2 down", "step bin5 down"),                          # unknown name
    ("bias recovery 0 0.8e-9 1e-9", "bias recovery 0 0.8e-9"),     # short
]


@pytest.mark.parametrize("old, new", BROKEN)
def test_broken_file_fails_in_python(tmp_path, old, new):
    with pytest.raises(model.ModelError):
        model.read(write_changed(tmp_path, old, new))


@needs_model
@pytest.mark.parametrize("old, new", BROKEN)
def test_broken_file_stops_the_model(tmp_path, old, new):
    path = write_changed(tmp_path, old, new)
    with pytest.raises(model.ModelError):
        model.run(path, [0, 255], 6, tmp_path)


@needs_model
def test_missing_file_stops_the_model(tmp_path):
    with pytest.raises(model.ModelError):
        model.run(tmp_path / "absent.txt", [0, 255], 6, tmp_path)


# Model runs

@needs_model
def test_static_transfer_with_no_mismatch_is_exact(tmp_path):
    levels = model.static_transfer(IDEAL, tmp_path)
    expected = (2 * np.arange(256) - 255) * LSB_VOLTS / 2
    assert np.max(np.abs(levels - expected)) < 1e-9


@needs_model
def test_static_transfer_follows_cell_currents_and_conductance(tmp_path):
    # one cell 1 LSB high and some output conductance, against the closed form
    parameters = model.read(IDEAL)
    parameters.current["ON5"] += model.UNIT_AMPERE
    parameters.conductance = {cell: 2e-7 * model.units(cell) for cell in model.CELLS}
    path = tmp_path / "parameters.txt"
    parameters.write(path)
    levels = model.static_transfer(path, tmp_path)

    order = static_path.switching_order()
    expected = model.static_levels(parameters, lambda code: static_path.data_levels(code, order))
    assert np.max(np.abs(levels - expected)) < 1e-3 * LSB_VOLTS
    assert np.max(np.diff(levels)) - np.median(np.diff(levels)) > 0.9 * LSB_VOLTS


@needs_model
def test_ideal_model_tone_reads_above_65_dbc(tmp_path):
    sfdr, spur, _, record = model.tone_sfdr(IDEAL, tmp_path)
    print("ideal model tone: %.2f dBc, worst spur at bin %d" % (sfdr, spur))
    assert record.size == model.TONE_SAMPLES * model.POINTS
    assert sfdr > 65


@needs_model
def test_rise_fall_skew_lowers_the_sfdr(tmp_path):
    # 0.3 ns between the two directions leaves a code-dependent error
    parameters = model.read(IDEAL)
    for kind in model.TYPES:
        parameters.step[(kind, "down")].delay += 0.3e-9
    path = tmp_path / "parameters.txt"
    parameters.write(path)
    sfdr, _, _, _ = model.tone_sfdr(path, tmp_path)
    print("0.3 ns skew: %.2f dBc" % sfdr)
    assert sfdr < 60


# Fits

@pytest.mark.parametrize("delay, tau, slow", [(0.4e-9, 50e-12, 0.1), (0.2e-9, 100e-12, 0.0)])
def test_step_fit_recovers_a_known_step(delay, tau, slow):
    time = np.arange(0, 6e-9, 5e-12)
    edge = 1e-9
    age = np.clip(time - edge - delay, 0, None)
    remaining = np.where(time < edge + delay, 1.0, (1 - slow) * np.exp(-age / tau) + slow * np.exp(-age / 1e-9))
    step, residual = model.fit_step(time, remaining, edge)
    assert step.delay == pytest.approx(delay, abs=5e-12)
    assert step.tau == pytest.approx(tau, rel=0.05)
    assert residual < 1e-3


def test_step_fit_fails_on_a_step_that_never_moves():
    time = np.arange(0, 6e-9, 5e-12)
    with pytest.raises(model.ModelError):
        model.fit_step(time, np.ones_like(time), 1e-9)


def test_decay_fit_reads_sign_and_time_constant():
    time = np.arange(0, 5e-9, 5e-12)
    for amplitude in (0.02, -0.02):
        value = amplitude * np.exp(-time / 0.4e-9)
        found, tau = model.fit_decay(time, value, 0.0, 5e-9)
        assert found == pytest.approx(amplitude, rel=1e-3)
        assert tau == pytest.approx(0.4e-9, rel=1e-3)


# Cell currents and output conductances

def test_cell_lines_read_a_known_line():
    # 128 uA and 0.3 uS, 8 uA and 0.02 uS, read at the cell alone and at full scale
    volts = np.array([[0.0128, 0.204], [0.0008, 0.204]])
    amperes = np.array([[128e-6 - 0.3e-6 * 0.0128, 128e-6 - 0.3e-6 * 0.204],
                        [8e-6 - 0.02e-6 * 0.0008, 8e-6 - 0.02e-6 * 0.204]])
    current, conductance = extraction.cell_lines(volts, amperes)
    print("cell lines:", current, conductance)
    assert current == pytest.approx([128e-6, 8e-6], rel=1e-12)
    assert conductance == pytest.approx([0.3e-6, 0.02e-6], rel=1e-9)


def test_cell_lines_read_a_cell_with_no_current():
    # a cell steered the wrong way leaks a few nA on the side read, of either sign
    volts = np.array([[0.0128, 0.204], [0.0128, 0.204]])
    amperes = np.array([[128e-6, 127.9e-6], [-7e-10, -7.4e-11]])
    current, conductance = extraction.cell_lines(volts, amperes)
    assert abs(current[1]) < 1e-9 and abs(conductance[1]) < 1e-8
    assert current[0] == pytest.approx(128e-6, rel=1e-3)


def test_cell_lines_take_the_secant_in_either_order():
    volts = np.array([[0.2, 0.0, 0.1]])
    amperes = np.array([[127.9e-6, 128.0e-6, 127.99e-6]])
    forward = extraction.cell_lines(volts, amperes)
    reverse = extraction.cell_lines(volts[:, ::-1], amperes[:, ::-1])
    assert forward[0] == pytest.approx([128.0e-6], rel=1e-12)
    assert forward[1] == pytest.approx([0.5e-6], rel=1e-9)
    assert reverse[0] == pytest.approx(forward[0], rel=1e-12)
    assert reverse[1] == pytest.approx(forward[1], rel=1e-9)


@pytest.mark.parametrize("volts, amperes, match", [
    (None, [[1e-6, 1e-6]], "missing"),
    ([[0.0, 0.2]], None, "missing"),
    ([[0.0, 0.2]], [[8e-6, -8e-6]], "sign"),
    ([[0.0, 0.2]], [[-0.2e-6, -0.2e-6]], "sign"),
    ([[0.0, 0.2]], [[8e-6, np.nan]], "NaN"),
    ([["0", "0.2"]], [[8e-6, 8e-6]], "numeric"),
    ([[0.0, 0.2]], [[8e-6, 8e-6], [8e-6, 8e-6]], "shape"),
    ([[0.0], [0.2]], [[8e-6], [8e-6]], "two readings"),
    ([[0.10, 0.12]], [[8e-6, 8e-6]], "span"),
])
def test_cell_lines_reject_bad_readings(volts, amperes, match):
    with pytest.raises(extraction.ExtractionError, match=match):
        extraction.cell_lines(volts, amperes)


# Shipped trim code read from a bench's log

@pytest.mark.parametrize("log, expected", [
    ("trim_code = 22\ntrim_fs16_ma = 1.8728\n", (22, 1.8728)),
    ("note\ntrim_code = 8\ntrim_fs16_ma = 2.26\nmore\n", (8, 2.26)),
])
def test_shipped_trim_read(log, expected):
    assert static_path.read_shipped_trim(log) == expected


@pytest.mark.parametrize("log", [
    "",                                                            # no pick at all
    "trim_code = 0\ntrim_fs16_ma = NAN\n",                         # a failed operating point
    "trim_code = 16\ntrim_fs16_ma = 1e43\n",                       # an unconverged one
    "trim_code = 16\ntrim_fs16_ma = -2.0\n",
    "trim_code = 2.5\ntrim_fs16_ma = 2.0\n",
    "trim_code = 40\ntrim_fs16_ma = 2.0\n",
    "trim_code = 16\ntrim_fs16_ma = 2.0\ntrim_code = 17\ntrim_fs16_ma = 2.0\n",   # two picks in one run
])
def test_shipped_trim_rejects(log):
    with pytest.raises(static_path.PathError):
        static_path.read_shipped_trim(log)


def test_shipped_trim_alter_lines_restore_the_corner():
    lines = static_path.shipped_trim_alter_lines("xtop", ["xsu1"], [("xmp", "sg13_lv_pmos")], 85, 1.08, 1.32,
                                                 ["vsupa"], ["vsupd"], static_path.TRIM_SOURCES)
    text = "\n".join(lines)
    print(text)
    # the tester's state before the operating point, code 16 = bit 4 alone
    before = text[:text.index("\nop\n")]
    assert "option temp=27" in before and "alter vsupa dc=1.2" in before and "alter vsupd dc=1.2" in before
    assert "alter vt4 dc=1.2" in before and all("alter vt%d dc=0" % bit in before for bit in range(4))
    # the corner after it, with no reset that would reload the circuit
    after = text[text.index("\nop\n"):]
    assert after.rstrip().endswith("option temp=85\n.endc") and "reset" not in lines
    assert "alter vsupa dc=1.08" in after and "alter vsupd dc=1.32" in after
    assert all("alter vt%d dc=$&trim_level" % bit in after for bit in range(5))
