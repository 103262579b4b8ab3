"""Tone phasors, ring gains and their combination."""

import cmath
import math

import numpy as np
import pytest

import measure
import phasors

PERIOD = 20e-9
FREF = 50e6


def uneven_time(stop, seed=3):
    """A time grid with uneven steps, as a transient writes it."""
    steps = np.random.default_rng(seed).uniform(5e-12, 25e-12, size=int(stop / 10e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def modulated_edges(carrier_hz, gains_hz_per_v, drives_v, start=3e-9, stop=90e-9):
    """Rising edges of a clock whose frequency is carrier + Re{K·V·exp(jωt)} for each tone (ω, K, V)."""
    time = np.linspace(0.0, stop, 400001)
    phase = 2 * np.pi * carrier_hz * time
    for (hz, gain), drive in zip(gains_hz_per_v, drives_v):
        # the phase of a frequency Re{F·exp(jωt)} is Re{F·exp(jωt)/(jω)}·2π
        phase += 2 * np.pi * np.real(gain * drive * np.exp(2j * np.pi * hz * time) / (2j * np.pi * hz))
    edges = np.interp(2 * np.pi * np.arange(1, int(phase[-1] / (2 * np.pi))), phase, time)
    return edges[edges >= start]


def test_waveform_phasors_of_known_tones_under_drift():
    print("4 mV at 50 MHz and 37 deg, 1.5 mV at 100 MHz and -120 deg, on a 40 uV a cycle drift, uneven steps")
    time = uneven_time(120e-9)
    value = (4e-3 * np.cos(2 * np.pi * FREF * time + math.radians(37))
             + 1.5e-3 * np.cos(4 * np.pi * FREF * time - math.radians(120)) + 40e-6 * time / PERIOD)
    for start in (8.0e-9, 31.3e-9):
        found = phasors.waveform_phasors(time, value, start, 3, PERIOD)
        assert found[0] == pytest.approx(4e-3 * cmath.exp(1j * math.radians(37)), abs=2e-5)
        assert found[1] == pytest.approx(1.5e-3 * cmath.exp(-1j * math.radians(120)), abs=2e-5)


def test_gains_of_a_known_modulation():
    print("224 MHz/V at -8 deg differential and 125 MHz/V at +26 deg common-mode, read from edges")
    dm_gain = 224e6 * cmath.exp(-1j * math.radians(8))
    cm_gain = 125e6 * cmath.exp(1j * math.radians(26))
    runs = []
    for plus, minus in ((5e-3, -5e-3), (40e-3 * cmath.exp(0.3j), 40e-3 * cmath.exp(0.3j))):
        deviation = dm_gain * (plus - minus) + cm_gain * 0.5 * (plus + minus)
        edges = modulated_edges(799e6, [(FREF, deviation)], [1.0])
        found, carrier = phasors.edge_fit(edges, FREF)
        assert abs(found[1]) < 1e-4
        assert carrier == pytest.approx(799e6, rel=1e-6)
        runs.append((found[0], plus, minus))
    dm, cm = phasors.mode_gains(runs, FREF)
    assert dm == pytest.approx(dm_gain, rel=3e-3)
    assert cm == pytest.approx(cm_gain, rel=3e-3)
    print("a falling gain reads 180 deg away, and the amplitudes agree with measure.phase_tones")
    edges = modulated_edges(801e6, [(FREF, -200e6 * 0.02), (2 * FREF, 90e6 * 0.01j)], [1.0, 1.0])
    found, _ = phasors.edge_fit(edges, FREF)
    assert 1j * FREF * found[0] / 0.02 == pytest.approx(-200e6, rel=3e-3)
    assert np.abs(found) == pytest.approx(measure.phase_tones(edges, FREF), rel=1e-6)


def test_second_order_detrend_ignores_a_frequency_ramp():
    print("a 2 MHz/us ramp under 30 mrad at 50 MHz: the quadratic fit keeps the tone")
    time = np.linspace(0, 100e-9, 200001)
    phase = 2 * np.pi * (800e6 * time + 0.5 * 2e12 * time ** 2) + 0.03 * np.cos(2 * np.pi * FREF * time)
    edges = np.interp(2 * np.pi * np.arange(1, 75), phase, time)
    quadratic, _ = phasors.edge_fit(edges, FREF, order=2)
    assert quadratic[0] == pytest.approx(0.03, abs=2e-4)


def test_mode_gains_from_two_runs_in_both_orders():
    print("differential 224 MHz/V at -8 deg and common-mode 125 MHz/V at +26 deg, drives with some leakage")
    dm_gain = 224e6 * cmath.exp(-1j * math.radians(8))
    cm_gain = 125e6 * cmath.exp(1j * math.radians(26))
    runs = []
    for plus, minus in ((5e-3, -4.9e-3 + 0.2e-3j), (40e-3 + 1e-3j, 39.5e-3)):
        phase = (dm_gain * (plus - minus) + cm_gain * 0.5 * (plus + minus)) / (1j * FREF)
        runs.append((phase, plus, minus))
    for order in (runs, runs[::-1]):
        dm, cm = phasors.mode_gains(order, FREF)
        assert dm == pytest.approx(dm_gain, rel=1e-9)
        assert cm == pytest.approx(cm_gain, rel=1e-9)
    print("the gains swapped come back swapped")
    swapped = [((cm_gain * (plus - minus) + dm_gain * 0.5 * (plus + minus)) / (1j * FREF), plus, minus)
               for _, plus, minus in runs]
    dm, cm = phasors.mode_gains(swapped, FREF)
    assert dm == pytest.approx(cm_gain, rel=1e-9) and cm == pytest.approx(dm_gain, rel=1e-9)


def test_mode_gains_refuse_parallel_or_missing_runs():
    print("two differential runs, one run, or a nan each fail")
    with pytest.raises(phasors.PhasorError):
        phasors.mode_gains([(0.01, 5e-3, -5e-3), (0.02, 10e-3, -10e-3)], FREF)
    with pytest.raises(phasors.PhasorError):
        phasors.mode_gains([(0.01, 5e-3, -5e-3)], FREF)
    with pytest.raises(phasors.PhasorError):
        phasors.mode_gains([(0.01, 5e-3, -5e-3), (float("nan"), 40e-3, 40e-3)], FREF)


def test_combination_of_both_ripples_in_both_orders():
    print("3.2 mV differential and 62 mV common-mode through 224 and 125 MHz/V at 50 MHz")
    dm_gain = 224e6 * cmath.exp(-1j * math.radians(8))
    cm_gain = 125e6 * cmath.exp(1j * math.radians(26))
    dm_ripple = 3.2e-3 * cmath.exp(-1j * math.radians(45))
    cm_ripple = 62e-3 * cmath.exp(-1j * math.radians(75))
    both = phasors.combined_phase(dm_gain, cm_gain, dm_ripple, cm_ripple, FREF)
    assert both == pytest.approx((dm_gain * dm_ripple + cm_gain * cm_ripple) / (1j * FREF), rel=1e-12)
    assert abs(both) == pytest.approx(0.1693, abs=1e-3)
    print("each ripple alone, and the ripples swapped, give their own figures")
    dm_only = phasors.combined_phase(dm_gain, cm_gain, dm_ripple, 0.0, FREF)
    cm_only = phasors.combined_phase(dm_gain, cm_gain, 0.0, cm_ripple, FREF)
    assert abs(dm_only) == pytest.approx(224e6 * 3.2e-3 / FREF, rel=1e-9)
    assert abs(cm_only) == pytest.approx(125e6 * 62e-3 / FREF, rel=1e-9)
    assert both == pytest.approx(dm_only + cm_only, rel=1e-12)
    swapped = phasors.combined_phase(dm_gain, cm_gain, cm_ripple, dm_ripple, FREF)
    assert abs(swapped) == pytest.approx(0.2814, abs=1e-3) and abs(swapped) > 1.5 * abs(both)
    print("a gain at 100 MHz turns half as much phase")
    assert abs(phasors.combined_phase(dm_gain, cm_gain, dm_ripple, cm_ripple, 2 * FREF)) == pytest.approx(abs(both) / 2)
    assert phasors.spur_levels([both])[0] == pytest.approx(20 * math.log10(abs(both) / 2))
    with pytest.raises(phasors.PhasorError):
        phasors.combined_phase(dm_gain, float("nan"), dm_ripple, cm_ripple, FREF)


def test_lock_lag_and_interpolation_to_it():
    print("drifts of -330 and -112 uV at 88 and 92 deg lock at 94.04 deg")
    lock = phasors.lock_lag([88.0, 92.0], [-330e-6, -112e-6])
    assert lock == pytest.approx(92.0 + 112 / 54.5, abs=1e-9)
    assert phasors.lock_lag([92.0, 88.0], [-112e-6, -330e-6]) == pytest.approx(lock, abs=1e-12)
    print("complex ripples linear in the lag are carried to it, beyond and between the two lags")
    first, second = 3.2e-3 - 1.1e-3j, 3.0e-3 - 1.4e-3j
    assert phasors.at_lag([88.0, 92.0], [first, second], lock) == pytest.approx(
        second + (lock - 92.0) / 4.0 * (second - first))
    assert phasors.at_lag([88.0, 92.0], [first, second], 90.0) == pytest.approx(0.5 * (first + second))
    assert phasors.at_lag([92.0, 88.0], [second, first], 88.0) == pytest.approx(first)
    arrays = phasors.at_lag([88.0, 92.0], [np.array([first, 1.0]), np.array([second, 3.0])], 90.0)
    assert arrays == pytest.approx(np.array([0.5 * (first + second), 2.0]))


def test_lock_lag_refuses_a_flat_far_or_garbled_pair():
    print("equal drifts, a root 10 deg outside, a nan and a single lag each fail")
    with pytest.raises(phasors.PhasorError):
        phasors.lock_lag([88.0, 92.0], [-1e-4, -1e-4])
    with pytest.raises(phasors.PhasorError):
        phasors.lock_lag([88.0, 92.0], [-300e-6, -290e-6])
    with pytest.raises(phasors.PhasorError):
        phasors.lock_lag([88.0, 92.0], [float("nan"), -1e-4])
    with pytest.raises(phasors.PhasorError):
        phasors.lock_lag([88.0], [-1e-4])
    with pytest.raises(phasors.PhasorError):
        phasors.at_lag([88.0, 88.0], [1.0, 2.0], 90.0)
    with pytest.raises(phasors.PhasorError):
        phasors.at_lag([88.0, 92.0], [1.0, float("nan")], 90.0)


def test_settled_drift_sees_through_the_ringing():
    print("-110 uV a cycle under a 7.7 mV kick ringing at -0.36 a cycle")
    count = np.arange(6)
    samples = 0.125 - 110e-6 * count + 7.7e-3 * (-0.36) ** count
    drift, ratio = phasors.settled_drift(samples)
    assert drift == pytest.approx(-110e-6, abs=1e-6)
    assert ratio == pytest.approx(-0.36, abs=0.006)
    assert abs(np.polyfit(count, samples, 1)[0] + 110e-6) > 500e-6
    print("a rising drift reads rising")
    assert phasors.settled_drift(0.1 + 40e-6 * count - 2e-3 * (-0.4) ** count)[0] == pytest.approx(40e-6, abs=1e-6)
    with pytest.raises(phasors.PhasorError):
        phasors.settled_drift(samples[:4])
    with pytest.raises(phasors.PhasorError):
        phasors.settled_drift(np.where(count == 2, np.nan, samples))


def test_settled_phasor_of_a_creep_and_a_ringing():
    print("62 mV creeping in at +0.7 a cycle, and 3.2 mV ringing at -0.4")
    count = np.arange(5)
    creep = 62e-3 * cmath.exp(-1j * 1.3) + (-6e-3 + 4e-3j) * 0.7 ** count
    value, ratio = phasors.settled_phasor(creep)
    assert value == pytest.approx(62e-3 * cmath.exp(-1j * 1.3), abs=1e-6)
    assert ratio == pytest.approx(0.7, abs=0.01)
    ringing = 3.2e-3 + 1e-3j + (1e-3 - 2e-3j) * (-0.4) ** count
    assert phasors.settled_phasor(ringing)[0] == pytest.approx(3.2e-3 + 1e-3j, abs=1e-8)
    with pytest.raises(phasors.PhasorError):
        phasors.settled_phasor(ringing[:2])


def test_garbled_or_short_records_fail():
    print("few, reversed or nan edges, a window past the end, a zero drive and a zero spur each fail")
    edges = modulated_edges(800e6, [(FREF, 200e6)], [0.01])
    with pytest.raises(phasors.PhasorError):
        phasors.edge_fit(edges[:6], FREF)
    with pytest.raises(phasors.PhasorError):
        phasors.edge_fit(edges[edges < edges[0] + 30e-9], FREF)
    with pytest.raises(phasors.PhasorError):
        phasors.edge_fit(edges[::-1], FREF)
    broken = edges.copy()
    broken[5] = np.nan
    with pytest.raises(phasors.PhasorError):
        phasors.edge_fit(broken, FREF)
    with pytest.raises(phasors.PhasorError):
        phasors.edge_fit(edges, FREF, order=3)
    time = uneven_time(60e-9)
    value = np.sin(2 * np.pi * FREF * time)
    with pytest.raises(phasors.PhasorError):
        phasors.waveform_phasors(time, value, 30e-9, 2, PERIOD)
    with pytest.raises(phasors.PhasorError):
        phasors.waveform_phasors(time, value[:-1], 5e-9, 2, PERIOD)
    with pytest.raises(phasors.PhasorError):
        phasors.waveform_phasors(time[::300], value[::300], 5e-9, 2, PERIOD)
    with pytest.raises(phasors.PhasorError):
        phasors.mode_gains([(0.01, 0.0, 0.0), (0.02, 40e-3, 40e-3)], FREF)
    with pytest.raises(measure.MeasureError):
        phasors.spur_levels([0.0])
