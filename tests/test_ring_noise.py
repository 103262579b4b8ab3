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
    print("a pump, a ring stage and a control device by instance path")
    assert phase_noise.group_of("m.xpump.xn1.msky130_fd_pr__nfet_01v8") is None
    assert phase_noise.group_of("m.xvco.xs2.xnw.msky130_fd_pr__nfet_01v8") == "ring"
    assert phase_noise.group_of("m.xvco.xtp.msky130_fd_pr__nfet_01v8") == "control"


def test_no_device_noise_fails():
    print("bench devices alone give no phase noise")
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


RAW = CASES / "noise_devices.raw"
TRANSISTOR = "m.xvco.xs1.xns.msky130_fd_pr__nfet_01v8"
RESISTOR = "r.xvco.xctl_rt"


def test_raw_file_keeps_every_device_by_name():
    print("the transistor, both halves of res_high_po and the bench resistor in a raw file from ngspice")
    raw = phase_noise.read_raw(RAW)
    frequency, devices = phase_noise.device_spectra(raw)
    assert np.allclose(frequency, [1e4, 1e5, 1e6, 1e7, 1e8])
    assert set(devices) == {TRANSISTOR, f"{RESISTOR}.rbody", f"{RESISTOR}.rhead", "rload"}
    thermal, flicker = devices[TRANSISTOR]
    assert np.allclose(flicker, raw[f"onoise.{TRANSISTOR}.1overf"] ** 2)
    assert np.allclose(thermal + flicker, raw[f"onoise.{TRANSISTOR}"] ** 2)
    for part in ("rbody", "rhead"):
        thermal, flicker = devices[f"{RESISTOR}.{part}"]
        assert np.allclose(thermal, raw[f"onoise_{RESISTOR}.{part}_thermal"] ** 2)
        assert np.allclose(flicker, raw[f"onoise_{RESISTOR}.{part}_1overf"] ** 2)


def test_raw_file_groups_add_up_to_onoise_spectrum():
    print("ring, control and bench parts against onoise_spectrum")
    raw = phase_noise.read_raw(RAW)
    _, devices = phase_noise.device_spectra(raw)
    groups = phase_noise.group_spectra(devices)
    assert set(groups) == {"ring", "control", phase_noise.BENCH}
    assert np.allclose(groups["control"], sum(devices[f"{RESISTOR}.{part}"][0] + devices[f"{RESISTOR}.{part}"][1]
                                              for part in ("rbody", "rhead")))
    assert abs(phase_noise.check_sum(raw, groups)) < 0.01


def test_sum_check_catches_a_dropped_resistor_or_a_doubled_group():
    print("the sum without the control resistor, with the ring part doubled, and without onoise_spectrum")
    raw = phase_noise.read_raw(RAW)
    _, devices = phase_noise.device_spectra(raw)
    groups = phase_noise.group_spectra(devices)
    with pytest.raises(measure.MeasureError):
        phase_noise.check_sum(raw, {name: value for name, value in groups.items() if name != "control"})
    with pytest.raises(measure.MeasureError):
        phase_noise.check_sum(raw, {**groups, "ring": 2 * groups["ring"]})
    with pytest.raises(measure.MeasureError):
        phase_noise.check_sum({name: value for name, value in raw.items() if name != "onoise_spectrum"}, groups)


def test_noise_vector_of_unknown_form_fails():
    print("a resistor's flicker part without its thermal part")
    raw = phase_noise.read_raw(RAW)
    del raw[f"onoise_{RESISTOR}.rhead_thermal"]
    with pytest.raises(measure.MeasureError):
        phase_noise.device_spectra(raw)


def test_ring_resistors_fall_in_their_groups():
    print("the ring's and the bias cell's res_high_po by instance path")
    assert phase_noise.group_of("r.xvco.xctl_rt.rbody") == "control"
    assert phase_noise.group_of("r.xvco.xctl_rs.rhead") == "control"
    assert phase_noise.group_of("r.xvco.xstatic_rn.rbody") == "lines"
    assert phase_noise.group_of("r.xbias.xctat_r1.rhead") == "bias"
    assert phase_noise.group_of("rload") is None


def test_bench_devices_stay_out_of_the_total():
    print("a bench device 10 dB above a bias device")
    spectra = [{"m.xbias.xa.m": (np.full(5, 1.0), np.zeros(5)), "m.xpump.xn1.m": (np.full(5, 10.0), np.zeros(5))}]
    result = phase_noise.phase_noise_from_spectra(FREQUENCY, spectra, np.array([1e5]))
    assert result["total"][0] == pytest.approx(result["bias"][0], abs=1e-9)
    assert result[phase_noise.BENCH][0] - result["bias"][0] == pytest.approx(10.0, abs=1e-9)


def test_garbled_or_missing_raw_file_fails(tmp_path):
    print("a raw file short of one value, one with a word for a value, and none at all")
    text = RAW.read_text()
    garbled = tmp_path / "garbled.raw"
    lines = text.splitlines(keepends=True)
    last_value = max(index for index, line in enumerate(lines) if line.startswith("\t"))
    garbled.write_text("".join(lines[:last_value] + lines[last_value + 1:]))
    with pytest.raises(measure.MeasureError):
        phase_noise.read_raw(garbled)
    garbled.write_text(text.replace(lines[last_value], "\tnan-ish\n"))
    with pytest.raises(measure.MeasureError):
        phase_noise.read_raw(garbled)
    garbled.write_text(text.split("Values:")[0])
    with pytest.raises(measure.MeasureError):
        phase_noise.read_raw(garbled)
    with pytest.raises(measure.MeasureError):
        phase_noise.read_raw(tmp_path / "missing.raw")
