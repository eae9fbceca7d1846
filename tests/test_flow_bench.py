"""Tests of the flow bench's readers and its worst over the timing corners."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import flow_bench  # noqa: E402
from flow_bench import FlowError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


def test_route_violations_add_drc_errors_and_antenna_nets():
    # 3 left by routing and 2 antenna nets; the iteration counts and pins are not added
    assert flow_bench.route_violations(case("flow_route_good.json")) == 5


@pytest.mark.parametrize("name", ["flow_route_no_antenna.json", "flow_route_cut.json"])
def test_route_violations_fail_on_missing_or_cut_metrics(name):
    with pytest.raises(FlowError):
        flow_bench.route_violations(case(name))


def test_route_violations_fail_on_a_count_that_is_not_one():
    with pytest.raises(FlowError):
        flow_bench.route_violations('{"detailedroute__route__drc_errors": "0", '
                                    '"detailedroute__antenna__violating__nets": 0}')
    with pytest.raises(FlowError):
        flow_bench.route_violations('[0, 0]')


def test_parse_timing_reads_each_figure_with_its_sign():
    values = flow_bench.parse_timing(case("flow_timing_good.txt"))
    assert values == {"setup_slack_ps": 327.987, "hold_slack_ps": -4.25, "drv_violations": 1}


@pytest.mark.parametrize("name", ["flow_timing_garbled.txt", "flow_timing_missing.txt",
                                  "flow_timing_nan.txt"])
def test_parse_timing_fails_on_a_bad_report(name):
    with pytest.raises(FlowError):
        flow_bench.parse_timing(case(name))


def test_parse_timing_fails_on_a_figure_printed_twice():
    with pytest.raises(FlowError):
        flow_bench.parse_timing(case("flow_timing_good.txt") + "hold_slack_ps = 5\n")


def corners(slow_first):
    slow = {"setup_slack_ps": 120.0, "hold_slack_ps": 53.4, "drv_violations": 0}
    fast = {"setup_slack_ps": 800.0, "hold_slack_ps": -7.5, "drv_violations": 2}
    return {"slow": slow, "fast": fast} if slow_first else {"fast": fast, "slow": slow}


@pytest.mark.parametrize("slow_first", [True, False])
def test_worst_takes_the_least_slack_in_either_order(slow_first):
    by_corner = corners(slow_first)
    assert flow_bench.worst(by_corner, "setup_slack_ps") == (120.0, "slow")
    assert flow_bench.worst(by_corner, "hold_slack_ps") == (-7.5, "fast")


def test_worst_fails_with_no_corner():
    with pytest.raises(FlowError):
        flow_bench.worst({}, "setup_slack_ps")


def test_figures_print_ns_from_ps():
    printed = flow_bench.figures(4, corners(True))
    assert printed["route_violations"] == 4
    assert printed["setup_slack_ns"] == "0.1200"
    assert printed["hold_slack_ns"] == "-0.0075"
    assert printed["hold_slack_slow_ns"] == "0.0534"
    assert printed["drv_violations_fast"] == 2


def test_parse_lists_reads_each_list_and_fails_on_a_missing_one(tmp_path):
    first, second = tmp_path / "a.lib", tmp_path / "b.lib.gz"
    first.write_text("library (a) {}")
    second.write_text("library (b) {}")
    text = f"make: entering\nWC_NLDM_LIB_FILES: {first} {second}\nBC_NLDM_LIB_FILES: {second}\n"
    lists = flow_bench.parse_lists(text, ("WC_NLDM_LIB_FILES", "BC_NLDM_LIB_FILES"))
    assert lists == {"WC_NLDM_LIB_FILES": [str(first), str(second)],
                     "BC_NLDM_LIB_FILES": [str(second)]}
    with pytest.raises(FlowError):
        flow_bench.parse_lists(f"WC_NLDM_LIB_FILES: {first}\nBC_NLDM_LIB_FILES: \n",
                               ("WC_NLDM_LIB_FILES", "BC_NLDM_LIB_FILES"))
    with pytest.raises(FlowError):
        flow_bench.parse_lists(f"WC_NLDM_LIB_FILES: {tmp_path / 'gone.lib'}\n",
                               ("WC_NLDM_LIB_FILES",))
