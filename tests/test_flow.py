from pathlib import Path

import pytest

import bench_flow
import measure

CASES = Path(__file__).resolve().parent / "cases"


# slack at each corner

def test_corner_slack_takes_the_worse_check_at_each_corner():
    worst, slack = bench_flow.read_corner_slack(CASES / "flow_corner_slack_good.rpt")
    assert worst == {"slow": 0.1234, "fast": 0.042}
    assert slack[("fast", "setup")] == 2.5


def test_corner_slack_in_the_other_order():
    # setup is the worse at fast and hold at slow, and the lines come fast first
    worst, _ = bench_flow.read_corner_slack(CASES / "flow_corner_slack_swapped.rpt")
    assert worst == {"slow": -0.3, "fast": -0.05}


@pytest.mark.parametrize("name", ["flow_corner_slack_truncated.rpt", "flow_corner_slack_garbled.rpt",
                                  "flow_corner_slack_absent.rpt"])
def test_bad_corner_slack_fails(name):
    with pytest.raises(measure.MeasureError):
        bench_flow.read_corner_slack(CASES / name)


@pytest.mark.parametrize("text", ["", "slow setup 0.1\nslow hold inf\nslow stop 1\nfast setup 0.1\nfast hold 0.1\nfast stop 1\n",
                                  "slow setup 0.1\nslow setup 0.2\nslow hold 0.1\nfast setup 0.1\nfast hold 0.1\n",
                                  "slow setup 0.1\nslow hold 0.1\nfast setup 0.1\nfast hold 0.1\ntypical setup 0.1\n"])
def test_empty_infinite_repeated_or_unknown_slack_fails(tmp_path, text):
    path = tmp_path / "slack.rpt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        bench_flow.read_corner_slack(path)


# detailed routing

def test_route_violations_come_from_the_last_iteration():
    assert bench_flow.read_route_violations(CASES / "flow_route_good.log") == 3


def test_clean_route_gives_zero():
    assert bench_flow.read_route_violations(CASES / "flow_route_clean.log") == 0


@pytest.mark.parametrize("name", ["flow_route_unfinished.log", "flow_route_garbled.log", "flow_route_absent.log"])
def test_bad_route_log_fails(name):
    with pytest.raises(measure.MeasureError):
        bench_flow.read_route_violations(CASES / name)


# power at typical

def test_power_is_the_total_in_milliwatts():
    assert bench_flow.read_power(CASES / "flow_power_good.rpt") == pytest.approx(0.4125, abs=1e-6)


@pytest.mark.parametrize("name", ["flow_power_truncated.rpt", "flow_power_garbled.rpt", "flow_power_absent.rpt"])
def test_bad_power_report_fails(name):
    with pytest.raises(measure.MeasureError):
        bench_flow.read_power(CASES / name)


# flops of the routed netlist

def test_flops_count_every_flop_and_nothing_else():
    # two dfrtp, a dfstp, an edfxtp and an sdfxtp, beside a latch, a delay gate and a clock gate
    assert bench_flow.count_flops(CASES / "flow_netlist_good.v") == 5


def test_truncated_or_missing_netlist_fails(tmp_path):
    truncated = tmp_path / "truncated.v"
    truncated.write_text("".join((CASES / "flow_netlist_good.v").read_text().splitlines(keepends=True)[:20]))
    for path in (truncated, CASES / "flow_netlist_absent.v"):
        with pytest.raises(measure.MeasureError):
            bench_flow.count_flops(path)
