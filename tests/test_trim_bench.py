# Tests of the trim bench's nearest code and refusal figures

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import trim_bench  # noqa: E402
from yerix import trim  # noqa: E402


class Delivered:
    def __init__(self, currents):
        self.delivered = dict(currents)
        self.runs = 1


def ladder(fs16_ma):
    # Delivered current at every code by the ladder's ratio law
    line = trim.law_line(fs16_ma)
    return {code: float(line.full_scale(code)) for code in trim.CODES}


@pytest.mark.parametrize("fs16_ma, expected", [(2.04, 16), (2.01, 17), (2.1, 14), (1.6, 31), (2.6, 0)])
def test_nearest_code_known_answer(fs16_ma, expected):
    print(f"full scale {fs16_ma} mA at code 16: nearest code {expected}")
    code, current = trim_bench.nearest_code(Delivered(ladder(fs16_ma)))
    assert code == expected
    assert current == pytest.approx(ladder(fs16_ma)[expected])


@pytest.mark.parametrize("low, high, expected", [(2.036, 2.046, 16), (2.034, 2.042, 17)])
def test_nearest_code_on_either_side(low, high, expected):
    # Code 16 below the target and code 17 above it, nearer on one side and then on the other
    currents = {code: 1.5 + 0.01 * code for code in trim.CODES}
    currents.update({16: low, 17: high})
    assert trim_bench.nearest_code(Delivered(currents))[0] == expected


def test_nearest_code_refuses_a_missing_code():
    currents = ladder(2.04)
    del currents[20]
    with pytest.raises(SystemExit, match="no delivered current at trim codes \\[20\\]"):
        trim_bench.nearest_code(Delivered(currents))


@pytest.mark.parametrize("fs16_ma, good", [(2.04, 1), (2.30, 1), (1.60, 0), (2.70, 0)])
def test_refused_part_is_good_only_inside_the_window(fs16_ma, good, capsys):
    # Codes 0 and 31 cannot bring 1.60 or 2.70 mA at code 16 within 1% of 2.04 mA
    trim_bench.refused(Delivered(ladder(fs16_ma)))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    print(printed)
    assert printed["refused"] == "1"
    assert printed["refused_good"] == str(good)


def test_tester_plan_reads_every_code_once():
    force = trim.forced_currents()
    plan = trim_bench.tester_plan(force)
    planned = trim.planned_readings(force)
    assert tuple(plan[:len(planned)]) == planned
    full_scale = [step.trim_code for step in plan if step == trim.full_scale_reading(step.trim_code)]
    assert sorted(full_scale) == list(trim.CODES)
    assert len(set(plan)) == len(plan)
