"""Ring phase-noise arithmetic."""

import pathlib

import numpy as np
import pytest

import measure
import phase_noise

CASES = pathlib.Path(__file__).resolve().parent / "cases"
FREQUENCY = np.array([1e4, 1e5, 1e6, 1e7, 1e8])


def test_offsets_hold_the_quoted_points():
    print("offsets of the phase-noise table")
    offsets = list(phase_noise.OFFSETS_HZ)
    assert 1e5 in offsets and 1e6 in offsets
    assert offsets[0] <= 1e4 and offsets[-1] >= 2.5e7
    assert np.all(np.diff(np.log10(offsets)) > 0)


def test_white_phase_rate_gives_known_phase_noise():
    print("a slow source of 1e6 (rad/s)^2/Hz at every bias point")
    spectra = [{"m.xbias.xa.m": (np.full(5, 1e6), np.zeros(5))}] * 4
    result = phase_noise.phase_noise_from_spectra(FREQUENCY, spectra, offsets=np.array([1e6]))
    expected = 10 * np.log10(1e6 / (2 * (2 * np.pi * 1e6) ** 2))
    assert result["bias"][0] == pytest.approx(expected, abs=1e-6)
    assert result["total"][0] == pytest.approx(expected, abs=1e-6)


def test_ring_thermal_averages_power_and_flicker_averages_amplitude():
    print("a ring device at densities 1 and 9 over two bias points")
    thermal = [{"m.xvco.xs1.xns.m": (np.full(5, value), np.zeros(5))} for value in (1.0, 9.0)]
    flicker = [{"m.xvco.xs1.xns.m": (np.zeros(5), np.full(5, value))} for value in (1.0, 9.0)]
    offsets = np.array([1e6])
    scale = 10 * np.log10(2 * (2 * np.pi * 1e6) ** 2)
    white = phase_noise.phase_noise_from_spectra(FREQUENCY, thermal, offsets)["ring"][0] + scale
    slow = phase_noise.phase_noise_from_spectra(FREQUENCY, flicker, offsets)["ring"][0] + scale
    assert white == pytest.approx(10 * np.log10(5.0), abs=1e-6)
    assert slow == pytest.approx(10 * np.log10(4.0), abs=1e-6)


def test_groups_add_in_power():
    print("two groups of equal noise add 3 dB")
    spectra = [{"m.xbias.xa.m": (np.full(5, 1.0), np.zeros(5)), "m.xvco.xdn.m": (np.full(5, 1.0), np.zeros(5))}]
    result = phase_noise.phase_noise_from_spectra(FREQUENCY, spectra, np.array([1e5]))
    assert result["total"][0] - result["bias"][0] == pytest.approx(10 * np.log10(2.0), abs=1e-9)
    assert set(result) == {"bias", "lines", "total"}


def test_bench_devices_have_no_group():
    assert phase_noise.group_of("m.xpump.xn1.msky130_fd_pr__nfet_01v8") is None
    assert phase_noise.group_of("m.xvco.xs2.xnw.msky130_fd_pr__nfet_01v8") == "ring"
    assert phase_noise.group_of("m.xvco.xtp.msky130_fd_pr__nfet_01v8") == "control"


def test_no_device_noise_fails():
    with pytest.raises(measure.MeasureError):
        phase_noise.phase_noise_from_spectra(FREQUENCY, [{"m.xpump.xn1.m": (np.ones(5), np.ones(5))}])


def test_kick_shifts_recover_steps_under_a_drift():
    print("three trains with steps of -2, 1 and 3 ps and a drift of 0.01 ps a cycle")
    period = 1e-9
    kicks = np.array([20.3, 23.6, 26.9]) * period
    steps = np.array([-2e-12, 1e-12, 3e-12])
    trains = []
    for offset in (0.0, 0.33, 0.5):
        edges = (np.arange(40) + offset) * period
        shifted = edges + 0.01e-12 * np.arange(40)
        for time, step in zip(kicks, steps):
            shifted = shifted + np.where(edges > time, step, 0.0)
        trains.append(shifted)
    found = phase_noise.kick_shifts(trains, kicks, period)
    assert np.allclose(found, steps, atol=1e-15)


def test_kick_shifts_need_edges_before_the_first_kick():
    with pytest.raises(measure.MeasureError):
        phase_noise.kick_shifts([np.arange(10) * 1e-9], [1.5e-9], 1e-9)


def test_earlier_edge_is_positive_isf():
    print("a 1 ps earlier edge for 2 fC in a 1 ns cycle")
    isf = phase_noise.isf_from_shifts(np.array([-1e-12, 1e-12]), 1e-9, 2e-15)
    assert isf[0] == pytest.approx(2 * np.pi * 1e-3 / 2e-15)
    assert isf[1] == pytest.approx(-isf[0])


def test_periodic_interpolation_wraps():
    phases = np.array([0.1, 0.6])
    values = np.array([1.0, 3.0])
    assert phase_noise.periodic_interpolate(phases, values, np.array([0.85]))[0] == pytest.approx(2.0)
    assert phase_noise.periodic_interpolate(phases, values, np.array([-0.15]))[0] == pytest.approx(2.0)


def test_raw_file_splits_thermal_and_flicker():
    print("an ascii raw file of one transistor and one resistor")
    frequency, devices = phase_noise.device_spectra(phase_noise.read_raw(CASES / "noise_two_devices.raw"))
    assert np.allclose(frequency, [1e5, 1e6])
    thermal, flicker = devices["m.xvco.xs1.xns.msky130_fd_pr__nfet_01v8"]
    assert np.allclose(flicker, [16e-18, 4e-18])
    assert np.allclose(thermal, [9e-18, 9e-18])
    assert np.allclose(devices["r.xvco.xrs.r1"][0], [4e-18, 4e-18])


def test_garbled_or_missing_raw_file_fails(tmp_path):
    garbled = tmp_path / "garbled.raw"
    garbled.write_text((CASES / "noise_two_devices.raw").read_text().replace("\t2.0e-9\n", "\n", 1))
    with pytest.raises(measure.MeasureError):
        phase_noise.read_raw(garbled)
    with pytest.raises(measure.MeasureError):
        phase_noise.read_raw(tmp_path / "missing.raw")
