"""Holdover drift figures."""

import numpy as np
import pytest

import drift
import measure


def test_departure_is_signed_in_percent():
    print("800 MHz to 804 MHz and to 796 MHz")
    assert drift.departure_pct(800e6, 804e6) == pytest.approx(0.5)
    assert drift.departure_pct(800e6, 796e6) == pytest.approx(-0.5)


def test_departure_needs_two_frequencies():
    with pytest.raises(measure.MeasureError):
        drift.departure_pct(0.0, 800e6)
    with pytest.raises(measure.MeasureError):
        drift.departure_pct(800e6, float("nan"))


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


def test_window_means_of_a_ramp_and_a_step():
    print("a ramp of 1 V/us read in 20 ns windows, and a step inside one window")
    time = np.linspace(0, 1e-6, 101)
    means = drift.window_means(time, time * 1e6, [0.0, 0.5e-6], 20e-9)
    assert means == pytest.approx([0.01, 0.51])
    time = np.array([0.0, 10e-9, 10.001e-9, 40e-9])
    value = np.array([0.0, 0.0, 1.0, 1.0])
    assert drift.window_means(time, value, [0.0, 20e-9], 20e-9) == pytest.approx([0.5, 1.0], abs=1e-4)


def test_window_means_refuse_a_window_outside_the_trace():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        drift.window_means(time, time, [0.99e-6], 20e-9)
    with pytest.raises(measure.MeasureError):
        drift.window_means(time, time, [], 20e-9)
    with pytest.raises(measure.MeasureError):
        drift.window_means(time, time, [0.0], 0.0)


def test_output_map_from_two_steps():
    print("800 MHz at the base, 805.6 MHz 20 mV of vd above it and 800.16 MHz 20 mV of common mode above it")
    slopes = drift.output_map(800e6, 805.6e6, 800.16e6)
    assert slopes == pytest.approx((0.35, 0.01))


def test_chosen_windows_follow_the_map_vd_and_the_common_mode():
    print("vd dips 20 mV in window 2, the common mode falls 90 mV by window 4, five windows")
    vd = np.array([0.100, 0.095, 0.080, 0.098, 0.099])
    level = np.array([1.00, 0.98, 0.95, 0.93, 0.91])
    chosen = drift.chosen_windows(vd, level, (0.100, 1.00), (0.35, 0.02))
    assert chosen == {"map": 2, "vd": 2, "common": 4, "end": 4}
    print("with a common-mode slope ten times vd's the map follows the common mode")
    chosen = drift.chosen_windows(vd, level, (0.100, 1.00), (0.35, 3.5))
    assert chosen["map"] == 4
    with pytest.raises(measure.MeasureError):
        drift.chosen_windows(vd, level[:3], (0.1, 1.0), (0.35, 0.02))


def test_ring_points_join_equal_voltages():
    print("two windows 1 uV apart share a ring point, one 1 mV away does not")
    points = []
    first = drift.ring_point(4, -0.1300, 1.0200, points)
    second = drift.ring_point(4, -0.130001, 1.020001, points)
    third = drift.ring_point(4, -0.1310, 1.0200, points)
    assert first is second
    assert third != first
    assert points == [(4, -0.13, 1.02), (4, -0.131, 1.02)]
    with pytest.raises(measure.MeasureError):
        drift.ring_point(4, float("nan"), 1.0, points)


def test_reference_stops_high_or_low_after_its_running_cycles():
    high = drift.reference_source("high", "high", 20e-9, 1.8)
    low = drift.reference_source("low", "low", 20e-9, 1.8)
    stop = drift.START + drift.RUNNING_CYCLES * 20e-9
    assert high.split()[-2:] == [f"{stop + 100e-12:.6e}", "1.8)"]
    assert low.split()[-2:] == [f"{stop - 10e-9 + 100e-12:.6e}", "0)"]


class Preamble:
    vdd = 1.8

    def preamble(self, title):
        return f"* {title}\n"


def pwl_points(deck, name):
    line = next(line for line in deck.splitlines() if line.startswith(f"v{name} "))
    words = line[line.index("pwl(") + 4:-1].split()
    return [(float(a), float(b)) for a, b in zip(words[::2], words[1::2])]


def test_replay_starts_at_the_base_and_reads_the_trace_between_its_ends():
    print("a trace of vcp rising 1 mV/ns and vcn falling, replayed from 30 ns to 70 ns, base vd 0.1 V at 1.0 V")
    time = np.linspace(0, 100e-9, 11)
    table = {"t": time, "vcp_high": 1.0 + time * 1e6, "vcn_high": 0.9 - time * 1e6}
    deck = drift.replay_deck(Preamble(), 4, table, "high", 35e-9, 65e-9, 1e-11, (0.1, 1.0))
    vcp = pwl_points(deck, "vcp")
    vcn = pwl_points(deck, "vcn")
    assert vcp[0] == pytest.approx((0.0, 1.05)) and vcn[0] == pytest.approx((0.0, 0.95))
    assert vcp[2] == pytest.approx((drift.RING_SETTLE, 1.035))
    assert vcp[-1] == pytest.approx((drift.RING_SETTLE + 30e-9, 1.065))
    assert vcn[-1] == pytest.approx((drift.RING_SETTLE + 30e-9, 0.835))
    assert [t for t, _ in vcp[3:-1]] == pytest.approx([drift.RING_SETTLE + k * 10e-9 for k in (0.5, 1.5, 2.5)])
    with pytest.raises(measure.MeasureError):
        drift.replay_deck(Preamble(), 4, table, "high", 35e-9, 120e-9, 1e-11, (0.1, 1.0))
    print("flat holds the base's means for the ring's own drift")
    deck = drift.replay_deck(Preamble(), 4, table, "high", 35e-9, 65e-9, 1e-11, (0.1, 1.0), flat=True)
    assert {value for _, value in pwl_points(deck, "vcp")} == {1.05}
    assert {value for _, value in pwl_points(deck, "vcn")} == {0.95}
