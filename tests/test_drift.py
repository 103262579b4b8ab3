"""Holdover drift figures."""

import pytest

import drift
import measure


def test_drift_is_signed_in_percent():
    print("800 MHz to 804 MHz and to 796 MHz")
    assert drift.drift_pct(800e6, 804e6) == pytest.approx(0.5)
    assert drift.drift_pct(800e6, 796e6) == pytest.approx(-0.5)


def test_drift_needs_two_frequencies():
    with pytest.raises(measure.MeasureError):
        drift.drift_pct(0.0, 800e6)
    with pytest.raises(measure.MeasureError):
        drift.drift_pct(800e6, float("nan"))


def test_worst_offset_in_either_order():
    assert drift.worst({"high": 0.1, "low": -0.3}) == ("low", -0.3)
    assert drift.worst({"low": -0.3, "high": 0.1}) == ("low", -0.3)
    assert drift.worst({"high": 0.4, "low": -0.3}) == ("high", 0.4)
    with pytest.raises(measure.MeasureError):
        drift.worst({})


def test_lock_point_of_the_nearest_band():
    print("bands at 700, 760 and 900 MHz at mid control")
    band, vd = drift.lock_point({0: 700e6, 1: 760e6, 2: 900e6})
    assert band == 1
    assert vd == pytest.approx((800 / 760 - 1) / 0.4)
    with pytest.raises(measure.MeasureError):
        drift.lock_point({0: None})


def test_ring_points_share_equal_control_voltages():
    print("both stops at -123.7395 mV within 1 nV, two ends 0.7 mV apart, and a pair 2 uV apart")
    vd = {("high", "stop"): -0.1237395260, ("high", "end"): -0.12357, ("low", "stop"): -0.1237395270,
          ("low", "end"): -0.12288}
    points, chosen = drift.ring_points(4, vd)
    assert points == [(4, -0.1237395260), (4, -0.12357), (4, -0.12288)]
    assert chosen[("low", "stop")] == chosen[("high", "stop")] == (4, -0.1237395260)
    assert chosen[("low", "end")] == (4, -0.12288)
    points, _ = drift.ring_points(4, {"a": 0.100000, "b": 0.100002})
    assert points == [(4, 0.1), (4, 0.100002)]
    points, _ = drift.ring_points(4, {"b": 0.100002, "a": 0.1000015})
    assert points == [(4, 0.100002)]


def test_ring_points_refuse_a_missing_voltage():
    with pytest.raises(measure.MeasureError):
        drift.ring_points(4, {"stop": -0.12, "end": float("nan")})
