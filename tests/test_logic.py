# Tests of the logic and flow bench parsers

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import flow_bench  # noqa: E402
import logic_bench  # noqa: E402

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def read(name):
    return (CASES / name).read_text()


# Testbench logs

def test_failing_bench_log_counts_failures():
    assert logic_bench.parse_bench_log(read("logic_tb_failing.txt")) == (3697, 2)


def test_clean_bench_log_reads_zero():
    assert logic_bench.parse_bench_log("logic_tb: 3697 checks, 0 failures\n") == (3697, 0)


def test_garbled_bench_log_fails():
    with pytest.raises(logic_bench.LogError, match="unparsed"):
        logic_bench.parse_bench_log(read("logic_tb_garbled.txt"))


def test_bench_log_without_summary_fails():
    with pytest.raises(logic_bench.LogError, match="no summary"):
        logic_bench.parse_bench_log(read("logic_tb_truncated.txt"))


def test_empty_bench_log_fails():
    with pytest.raises(logic_bench.LogError):
        logic_bench.parse_bench_log("")


def test_bench_log_with_no_checks_fails():
    with pytest.raises(logic_bench.LogError, match="no checks"):
        logic_bench.parse_bench_log("logic_tb: 0 checks, 0 failures\n")


def test_bench_log_listing_more_than_it_counts_fails():
    with pytest.raises(logic_bench.LogError, match="listed"):
        logic_bench.parse_bench_log(read("logic_tb_failing.txt").replace("2 failures", "1 failures"))


def test_reset_log_counts_unknown_bits():
    assert logic_bench.parse_reset_log(read("logic_reset_unknown.txt")) == (23, 2)


def test_reset_summary_in_bench_log_fails():
    with pytest.raises(logic_bench.LogError):
        logic_bench.parse_bench_log("logic_reset_tb: 23 checks, 0 unknown output bits\n")


# Flow timing report

def test_flow_report_reads_worst_slack_and_shortest_output():
    setup, hold, arrival = flow_bench.parse_report(read("flow_report.txt"))
    assert setup == pytest.approx(0.6604)
    assert hold == pytest.approx(0.2654)
    assert arrival == pytest.approx(0.5049)


def test_flow_report_takes_worst_corner_in_either_order():
    setup, hold, _ = flow_bench.parse_report(read("flow_report_swapped.txt"))
    assert setup == pytest.approx(1.4398)
    assert hold == pytest.approx(0.0944)


def test_flow_report_missing_corner_fails():
    with pytest.raises(flow_bench.ReportError, match="min slack at the fast"):
        flow_bench.parse_report(read("flow_report_no_fast_hold.txt"))


def test_flow_report_without_paths_fails():
    with pytest.raises(flow_bench.ReportError, match="no slack"):
        flow_bench.parse_report(read("flow_report_garbled.txt"))


def test_flow_report_empty_fails():
    with pytest.raises(flow_bench.ReportError):
        flow_bench.parse_report("")


# Violations and the step bench's delay

def test_violations_add_up():
    route = {"detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 1}
    final = {"finish__timing__drv__max_slew": 3, "finish__timing__drv__max_cap": 0, "finish__timing__drv__max_fanout": 4}
    assert flow_bench.violations(route, final, "") == 10
    assert flow_bench.violations(route, final, "  violation type: Short\n" * 5) == 13


def test_missing_violation_count_fails():
    final = {"finish__timing__drv__max_slew": 0, "finish__timing__drv__max_cap": 0}
    with pytest.raises(flow_bench.ReportError, match="max_fanout"):
        flow_bench.violations({"detailedroute__route__drc_errors": 0,
                               "detailedroute__antenna__violating__nets": 0}, final, "")
    with pytest.raises(flow_bench.ReportError, match="drc_errors"):
        flow_bench.violations({}, final, "")


def test_step_bench_delay_is_read():
    assert flow_bench.step_logic_delay("tran 1n 2n\nalterparam logicdelay=388p\nreset\n") == 388
    assert flow_bench.step_logic_delay((ROOT / "benches/step.sp").read_text()) > 0


def test_step_bench_delay_missing_or_twice_fails():
    with pytest.raises(flow_bench.ReportError):
        flow_bench.step_logic_delay("tran 1n 2n\n")
    with pytest.raises(flow_bench.ReportError):
        flow_bench.step_logic_delay("alterparam logicdelay=388p\nalterparam logicdelay=59p\n")


# KLayout rules of the final layout

def test_density_rules_are_counted_apart():
    assert flow_bench.layout_rules(read("flow_drc.lyrdb")) == (15, 0)


def test_spacing_error_counts_as_violation():
    assert flow_bench.layout_rules(read("flow_drc_spacing.lyrdb")) == (15, 1)


def test_truncated_drc_report_fails():
    with pytest.raises(flow_bench.ReportError):
        flow_bench.layout_rules(read("flow_drc_truncated.lyrdb"))


# LSB of the model's ideal parameter file

def test_lsb_is_the_smallest_cell_into_the_load():
    text = (CASES / "model_ideal.txt").read_text()
    assert logic_bench.lsb_volts(text) == pytest.approx(0.8e-3, rel=1e-12)
    doubled = text.replace("load outp 100 ", "load outp 200 ").replace("load outn 100 ", "load outn 200 ")
    assert logic_bench.lsb_volts(doubled) == pytest.approx(1.6e-3, rel=1e-12)


def test_unequal_loads_or_missing_cell_fail():
    text = (CASES / "model_ideal.txt").read_text()
    with pytest.raises(logic_bench.LogError, match="differ"):
        logic_bench.lsb_volts(text.replace("load outn 100 ", "load outn 101 "))
    with pytest.raises(logic_bench.LogError, match="BIN0"):
        logic_bench.lsb_volts(text.replace("cell BIN0", "cell BINX"))
