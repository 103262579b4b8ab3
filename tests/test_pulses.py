"""Clock multiplexer pulse checks."""

import numpy as np
import pytest

import measure
import pulses


def clock(times, period, duty, vdd=1.8, edge=50e-12):
    phase = np.mod(times, period)
    return vdd * (np.clip(phase / edge, 0, 1) - np.clip((phase - duty * period) / edge, 0, 1))


def test_widths_of_a_known_clock():
    print("1 GHz clock, 40 % high")
    time = np.linspace(0, 20e-9, 40001)
    highs, lows = pulses.pulse_widths(time, clock(time, 1e-9, 0.4), 0.9, 1e-9)
    assert np.allclose(highs, 400e-12, atol=2e-12) and np.allclose(lows, 600e-12, atol=2e-12)
    highs, lows = pulses.pulse_widths(time, 1.8 - clock(time, 1e-9, 0.4), 0.9, 1e-9)
    assert np.allclose(highs, 600e-12, atol=2e-12) and np.allclose(lows, 400e-12, atol=2e-12)


def test_widths_need_a_whole_pulse():
    time = np.linspace(0, 20e-9, 4001)
    with pytest.raises(measure.MeasureError):
        pulses.pulse_widths(time, np.zeros(time.size), 0.9, 1e-9)


def test_runts_are_counted():
    print("one pulse that stops at half the supply")
    time = np.linspace(0, 10e-9, 10001)
    wave = clock(time, 2e-9, 0.5)
    assert pulses.runt_pulses(time, wave, 0.36, 1.44, 0.5e-9) == 0
    wave[(time > 3.9e-9) & (time < 5.1e-9)] *= 0.5
    assert pulses.runt_pulses(time, wave, 0.36, 1.44, 0.5e-9) == 1


def test_longest_gap_includes_the_ends():
    assert pulses.longest_gap([2e-9, 3e-9, 9e-9], 0.0, 10e-9) == pytest.approx(6e-9)
    assert pulses.longest_gap([], 0.0, 10e-9) == pytest.approx(10e-9)


def test_states_follow_select_and_reset():
    print("reference, ring by select, reference in reset, ring after its release")
    time = np.arange(10) * 1e-9
    sel = np.array([0, 0, 1, 1, 1, 1, 1, 1, 0, 0]) * 1.8
    rst_n = np.array([1, 1, 1, 1, 0, 0, 1, 1, 1, 1]) * 1.8
    found = pulses.states(time, sel, rst_n, 0.9)
    assert [(ring, by_reset) for _, _, ring, by_reset in found] == [
        (False, False), (True, False), (False, False), (True, True), (False, False)]
    assert [begin for begin, *_ in found] == pytest.approx([0, 2e-9, 4e-9, 6e-9, 8e-9])


def test_missing_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        pulses.main()
    (tmp_path / "mux.txt").write_text("0 1 2\n1 2 3\n")
    with pytest.raises(SystemExit):
        pulses.main()
