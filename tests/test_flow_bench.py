"""Flow bench: reading the corner timing logs and the router's violation count."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "benches"))

import flow_bench  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def test_slacks_are_read_in_ns():
    assert flow_bench.read_worst_slacks(case("slow.log")) == pytest.approx((4.2980, 0.24443), abs=1e-4)
    assert flow_bench.read_worst_slacks(case("fast.log")) == pytest.approx((4.8180, 0.15075), abs=1e-4)


def test_worst_corner_is_taken_in_either_order():
    slow = flow_bench.read_worst_slacks(case("slow.log"))
    fast = flow_bench.read_worst_slacks(case("fast.log"))
    # setup is worst at slow and hold at fast
    expected = pytest.approx((4.2980, 0.15075), abs=1e-4)
    assert flow_bench.worst_over_corners({"slow": slow, "fast": fast}) == expected
    assert flow_bench.worst_over_corners({"fast": fast, "slow": slow}) == expected


def test_negative_slack_stays_negative():
    negative = flow_bench.read_worst_slacks(case("slow_negative.log"))
    assert negative == pytest.approx((-0.125, 0.031), abs=1e-6)
    fast = flow_bench.read_worst_slacks(case("fast.log"))
    assert flow_bench.worst_over_corners({"slow": negative, "fast": fast}) == pytest.approx((-0.125, 0.031), abs=1e-6)
    assert flow_bench.worst_over_corners({"fast": fast, "slow": negative}) == pytest.approx((-0.125, 0.031), abs=1e-6)


@pytest.mark.parametrize("name", ["unconstrained.log", "garbled.log", "no_hold.log", "in_ns.log"])
def test_bad_timing_log_raises(name):
    with pytest.raises(flow_bench.BenchError):
        flow_bench.read_worst_slacks(case(name))


def test_no_corner_raises():
    with pytest.raises(flow_bench.BenchError):
        flow_bench.worst_over_corners({})


def test_last_router_count_is_taken():
    assert flow_bench.read_route_violations(case("route_early.log"), case("route_early.rpt")) == 12
    assert flow_bench.read_route_violations(case("route_clean.log"), case("route_clean.rpt")) == 0


def test_router_count_must_match_its_report():
    with pytest.raises(flow_bench.BenchError):
        flow_bench.read_route_violations(case("route_early.log"), case("route_clean.rpt"))
    with pytest.raises(flow_bench.BenchError):
        flow_bench.read_route_violations(case("route_clean.log"), case("route_early.rpt"))


def test_missing_router_count_raises():
    with pytest.raises(flow_bench.BenchError):
        flow_bench.read_route_violations("", case("route_clean.rpt"))
    with pytest.raises(flow_bench.BenchError):
        flow_bench.read_route_violations(case("garbled.log"), "")
