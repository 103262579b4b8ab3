"""Loop bench measurements."""

import numpy as np
import pytest

import measure

PERIOD = 20e-9


def square(times, period, delay=0.0, vdd=1.8, edge=100e-12):
    """A clock with finite edges, sampled at the given times."""
    phase = np.mod(times - delay, period) / period
    rise = np.clip(phase * period / edge, 0, 1)
    fall = np.clip((phase - 0.5) * period / edge, 0, 1)
    return vdd * (rise - fall)


def test_crossings_find_each_edge_in_its_direction():
    print("crossings of a 50 MHz clock delayed by 3 ns")
    time = np.linspace(0, 200e-9, 20001)
    clock = square(time, PERIOD, delay=3e-9)
    rising = measure.crossings(time, clock, 0.9)
    falling = measure.crossings(time, clock, 0.9, rising=False)
    assert rising.size == 10 and falling.size == 10
    assert np.allclose(rising, 3.05e-9 + PERIOD * np.arange(10), atol=1e-12)
    assert np.allclose(falling, 13.05e-9 + PERIOD * np.arange(10), atol=1e-12)


def test_crossings_refuse_unequal_arrays():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)


def test_lag_of_known_delays():
    print("lag of divided edges 5 ns and 7 ns after the reference")
    ref = PERIOD * np.arange(8)
    assert np.allclose(measure.detector_lag_deg(ref, ref + 5e-9, PERIOD), 90.0)
    assert np.allclose(measure.detector_lag_deg(ref, ref + 7e-9, PERIOD), 126.0)


def test_lag_marks_a_missing_edge():
    ref = PERIOD * np.arange(6)
    div = np.delete(ref + 5e-9, 3)
    lags = measure.detector_lag_deg(ref, div, PERIOD)
    assert np.isnan(lags[3]) and np.allclose(np.delete(lags, 3), 90.0)
    with pytest.raises(measure.MeasureError):
        measure.lock_error_deg(lags)


def test_lock_error_is_a_distance_either_side():
    print("lock error of mean lags 95 and 85 degrees")
    assert measure.lock_error_deg([94.0, 96.0]) == pytest.approx(5.0)
    assert measure.lock_error_deg([84.0, 86.0]) == pytest.approx(5.0)
    assert measure.lock_error_deg([100.0, 100.0]) == pytest.approx(10.0)
    with pytest.raises(measure.MeasureError):
        measure.lock_error_deg([])


def test_lag_drift_has_the_ramp_sign_and_size():
    print("drift of a 2 degree ramp over 32 cycles, rising and falling")
    ramp = np.linspace(89.0, 91.0, 32)
    assert measure.lag_drift_deg(ramp) == pytest.approx(2.0, abs=1e-9)
    assert measure.lag_drift_deg(ramp[::-1]) == pytest.approx(-2.0, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.lag_drift_deg([90.0, np.nan, 90.0, 90.0])
    with pytest.raises(measure.MeasureError):
        measure.lag_drift_deg([90.0, 90.0])


def test_settled_window_against_a_drifting_one():
    print("settled: a steady window passes, a drift of 1.5 degrees or a slip fails")
    steady = 90 + 0.3 * (-1.0) ** np.arange(32)
    assert measure.settled(steady)
    assert not measure.settled(np.linspace(90.0, 91.5, 32))
    assert not measure.settled(np.linspace(91.5, 90.0, 32))
    assert not measure.settled(np.append(steady, np.nan))


def test_frequency_of_edges_and_its_error_sign():
    print("frequency of 800 MHz edges, 100 ppm slow and fast")
    edges = 1.25e-9 * np.arange(2000)
    assert measure.mean_frequency(edges) == pytest.approx(800e6, rel=1e-9)
    slow = edges * (1 + 1e-4)
    assert measure.frequency_error_ppm(slow, 800e6) == pytest.approx(-100.0, abs=0.1)
    fast = edges / (1 + 1e-4)
    assert measure.frequency_error_ppm(fast, 800e6) == pytest.approx(100.0, abs=0.1)
    assert measure.frequency_error_ppm(edges, 400e6) == pytest.approx(1e6, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.mean_frequency([1e-9, 2e-9])


def test_power_from_a_supply_current():
    print("power of 2 mA drawn from 1.8 V, then 1 mA for the second half")
    time = np.linspace(0, 1e-6, 1001)
    current = np.where(time < 0.5e-6, -2e-3, -1e-3)
    assert measure.mean_power_mw(time, current, 1.8, 0, 0.4e-6) == pytest.approx(3.6)
    assert measure.mean_power_mw(time, current, 1.8, 0.6e-6, 1e-6) == pytest.approx(1.8)
    assert measure.mean_power_mw(time, -current, 1.8, 0, 0.4e-6) == pytest.approx(-3.6)
    with pytest.raises(measure.MeasureError):
        measure.mean_power_mw(time, current, 1.8, 0.5e-6, 2e-6)


def test_root_of_rising_and_falling_tables():
    rising = [(-0.5, 700e6), (0.0, 800e6), (0.5, 900e6)]
    assert measure.interpolate_root(rising, 850e6) == pytest.approx(0.25)
    falling = [(-0.5, 900e6), (0.0, 800e6), (0.5, 700e6)]
    assert measure.interpolate_root(falling, 850e6) == pytest.approx(-0.25)
    with pytest.raises(measure.MeasureError):
        measure.interpolate_root(rising, 950e6)


def test_nearest_band_in_both_orders():
    print("band nearest 800 MHz among unequal neighbours")
    assert measure.nearest_band({0: 790e6, 1: 812e6}, 800e6) == 0
    assert measure.nearest_band({0: 812e6, 1: 790e6}, 800e6) == 1
    assert measure.nearest_band({3: 810e6, 2: 790e6}, 800e6) == 2
    assert measure.nearest_band({0: None, 1: 700e6}, 800e6) == 1
    with pytest.raises(measure.MeasureError):
        measure.nearest_band({0: None, 1: float("nan")}, 800e6)


def test_reader_refuses_missing_and_garbled_files(tmp_path):
    print("reading a good, a missing, a short and a garbled table")
    good = tmp_path / "good.txt"
    good.write_text("0 0.1 0.2\n1e-9 0.3 0.4\n")
    table = measure.read_table(good, ["a", "b"])
    assert np.allclose(table["b"], [0.2, 0.4])
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.txt", ["a", "b"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1 x\n1e-9 0.3 0.4\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(garbled, ["a", "b"])
    narrow = tmp_path / "narrow.txt"
    narrow.write_text("0 0.1\n1e-9 0.3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(narrow, ["a", "b"])
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("1e-9 0.1 0.2\n0 0.3 0.4\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(backwards, ["a", "b"])


def test_cycle_counts_give_each_modulus():
    print("moduli 16, 17, 15, 18 counted from 800 MHz edges")
    fast = 1.25e-9 * np.arange(200) + 0.3e-9
    moduli = [16, 17, 15, 18]
    slow = fast[np.cumsum([0] + moduli)] + 0.1e-9
    assert list(measure.cycle_counts(slow, fast)) == moduli
    with pytest.raises(measure.MeasureError):
        measure.cycle_counts([1e-9], fast)


def test_alignment_finds_the_shift_and_counts_misses():
    expected = np.array([16, 15, 17, 18, 16, 16, 15, 17, 16, 18])
    assert measure.best_alignment(expected[3:7], expected) == (3, 0)
    wrong = expected[3:7].copy()
    wrong[1] = 15
    assert measure.best_alignment(wrong, expected)[1] == 1
    with pytest.raises(measure.MeasureError):
        measure.best_alignment(expected, expected[:3])


def test_correction_follows_the_lag_in_both_directions():
    print("a lag pulled from 105 deg to 95 deg, and the same record reversed")
    lags = np.linspace(105.0, 95.0, 10)
    assert measure.correction_deg(lags) == pytest.approx(-(10.0 - 10.0 / 9.0))
    assert measure.correction_deg(lags[::-1]) == pytest.approx(10.0 - 10.0 / 9.0)


def test_correction_refuses_a_slipped_or_short_record():
    with pytest.raises(measure.MeasureError):
        measure.correction_deg([100.0, np.nan, 96.0, 95.0, 94.0])
    with pytest.raises(measure.MeasureError):
        measure.correction_deg([100.0, 96.0, 95.0])


def test_step_error_is_the_worst_gap_as_a_share_of_the_step():
    print("step of 15 degrees, model 3 degrees off in the third cycle")
    measured = np.array([15.0, 10.0, 6.0, 3.0])
    predicted = np.array([15.0, 9.0, 9.0, 3.0])
    assert measure.step_error_pct(measured, predicted) == pytest.approx(20.0)
    assert measure.step_error_pct(-measured, -predicted) == pytest.approx(20.0)
    assert measure.step_error_pct(measured, measured) == 0.0
    with pytest.raises(measure.MeasureError):
        measure.step_error_pct(measured, predicted[:3])
    with pytest.raises(measure.MeasureError):
        measure.step_error_pct([15.0, np.nan, 3.0], [15.0, 9.0, 3.0])
    with pytest.raises(measure.MeasureError):
        measure.step_error_pct([0.0, 1.0], [0.0, 1.0])


def test_phase_tones_of_a_known_modulation():
    print("an 800 MHz clock with 30 ps of timing modulation at 50 MHz and 5 ps at 100 MHz, drifting 1 ppm")
    period = 1.25e-9 * (1 + 1e-6)
    nominal = 3e-9 + period * np.arange(161)
    shift = 30e-12 * np.sin(2 * np.pi * 50e6 * nominal + 0.4) + 5e-12 * np.cos(2 * np.pi * 100e6 * nominal)
    tones = measure.phase_tones(nominal + shift, 50e6)
    assert tones[0] == pytest.approx(2 * np.pi * 30e-12 / 1.25e-9, rel=0.01)
    # The edges shift by the 50 MHz tone itself, which moves the second harmonic by about 3 %.
    assert tones[1] == pytest.approx(2 * np.pi * 5e-12 / 1.25e-9, rel=0.05)
    print("30 ps at 800 MHz is 0.151 rad, each sideband -22.5 dBc")
    assert measure.spur_dbc(tones[0]) == pytest.approx(-22.45, abs=0.05)


def test_phase_tones_order_and_a_clean_clock():
    print("the larger tone is found at its own harmonic, in either order")
    nominal = 1.25e-9 * np.arange(161)
    low = nominal + 5e-12 * np.sin(2 * np.pi * 50e6 * nominal) + 20e-12 * np.sin(2 * np.pi * 100e6 * nominal)
    tones = measure.phase_tones(low, 50e6)
    assert tones[1] > 3.9 * tones[0]
    high = nominal + 20e-12 * np.sin(2 * np.pi * 50e6 * nominal) + 5e-12 * np.sin(2 * np.pi * 100e6 * nominal)
    tones = measure.phase_tones(high, 50e6)
    assert tones[0] > 3.9 * tones[1]
    assert np.all(measure.phase_tones(nominal, 50e6) < 1e-9)


def test_phase_tones_refuse_short_or_garbled_edges():
    nominal = 1.25e-9 * np.arange(161)
    with pytest.raises(measure.MeasureError):
        measure.phase_tones(nominal[:20], 50e6)
    garbled = nominal.copy()
    garbled[30] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.phase_tones(garbled, 50e6)
    with pytest.raises(measure.MeasureError):
        measure.phase_tones(nominal[::-1], 50e6)
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(0.0)


def test_tone_free_frequency_ignores_the_modulation():
    print("an 800 MHz clock 50 ppm fast with 30 ps at 50 MHz, at three phases: the plain fit leans, this one does not")
    count = np.arange(1200)
    nominal = count / 800e6
    for phase in (0.0, 1.0, 2.0):
        edges = nominal * (1 - 50e-6) + 30e-12 * np.sin(2 * np.pi * 50e6 * nominal + phase)
        edges = edges[edges <= 180e-9]
        assert (measure.tone_free_frequency(edges, 50e6) / 800e6 - 1) * 1e6 == pytest.approx(50.0, abs=0.1)
    assert abs((measure.mean_frequency(edges) / 800e6 - 1) * 1e6 - 50.0) > 5.0
    slow = nominal * (1 + 50e-6)
    assert (measure.tone_free_frequency(slow[slow <= 180e-9], 50e6) / 800e6 - 1) * 1e6 == pytest.approx(-50.0, abs=0.1)


def test_tone_free_frequency_refuses_short_or_garbled_edges():
    print("too few edges, less than two tone periods, or edges out of order")
    nominal = np.arange(400) / 800e6
    with pytest.raises(measure.MeasureError):
        measure.tone_free_frequency(nominal[:6], 50e6)
    with pytest.raises(measure.MeasureError):
        measure.tone_free_frequency(nominal[:30], 50e6)
    garbled = nominal.copy()
    garbled[[40, 41]] = garbled[[41, 40]]
    with pytest.raises(measure.MeasureError):
        measure.tone_free_frequency(garbled, 50e6)
    with pytest.raises(measure.MeasureError):
        measure.tone_free_frequency(nominal, 0.0)


def test_period_frequency_reads_a_modulated_clock_over_one_period():
    print("period_frequency: 800 MHz clock with 30 ps of 50 MHz modulation, one reference period")
    frequency, tone, depth = 800.3e6, 50e6, 30e-12
    count = np.arange(80)
    edges = count / frequency
    for _ in range(20):
        edges = count / frequency - depth * np.sin(2 * np.pi * tone * edges + 0.7)
    measured = measure.period_frequency(edges, 3.1e-9, 1 / tone)
    assert abs(measured / frequency - 1) < 2e-6
    assert abs(measure.period_frequency(edges, 9.7e-9, 1 / tone) / frequency - 1) < 2e-6


def test_period_frequency_sees_a_slow_clock_and_refuses_a_short_record():
    print("period_frequency: 0.6 % slow clock, and a record that ends inside the period")
    edges = np.arange(40) / (800e6 * 0.994)
    assert abs(measure.period_frequency(edges, 2e-9, 20e-9) / 800e6 - 0.994) < 1e-6
    with pytest.raises(measure.MeasureError):
        measure.period_frequency(edges, 40e-9, 20e-9)
    with pytest.raises(measure.MeasureError):
        measure.period_frequency(edges[::-1], 2e-9, 20e-9)
