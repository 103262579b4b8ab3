"""Planq tone phasors."""

import math

import numpy as np

import measure

GRID = 2000
RINGING_RATIOS = np.linspace(-0.9, -0.05, 171)
SETTLING_RATIOS = np.linspace(-0.9, 0.9, 181)


class PhasorError(ValueError):
    """A record that cannot give the phasor asked of it."""


def waveform_phasors(time, value, start, cycles, period, harmonics=2, grid=GRID):
    """Complex amplitudes of the first harmonics of 1/period over whole cycles from start.

    A harmonic h of amplitude A and phase θ, A·cos(2π·h·t/period + θ) with t the record's own time,
    gives A·exp(jθ). The line through the window's two ends is taken off first, so a drift does
    not leak into the harmonics, and the waveform is resampled on grid points a cycle.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise PhasorError("a waveform needs equal time and value arrays of two points or more")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise PhasorError("a waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise PhasorError("a waveform's time does not increase")
    if cycles < 1 or period <= 0:
        raise PhasorError("a phasor needs one cycle or more of a positive period")
    stop = start + cycles * period
    if start < time[0] or stop > time[-1]:
        raise PhasorError(f"the window {start * 1e9:.2f} to {stop * 1e9:.2f} ns is not inside the waveform")
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < 20 * cycles:
        raise PhasorError(f"the window holds {inside} points, too few for {cycles} cycles")

    # resample and take off the chord
    points = cycles * grid
    grid_time = start + np.arange(points) * (stop - start) / points
    first, last = np.interp([start, stop], time, value)
    resampled = np.interp(grid_time, time, value) - first - (last - first) * (grid_time - start) / (stop - start)

    # refer each harmonic to the record's time zero
    spectrum = np.fft.rfft(resampled) * 2.0 / points
    orders = np.arange(1, harmonics + 1)
    return spectrum[cycles * orders] * np.exp(-2j * np.pi * orders * start / period)


def edge_window(edges, tone_hz):
    """(edges, periods): the edges within a whole number of the tone's periods from the first, checked."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 8 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise PhasorError("a phase tone needs eight or more increasing, finite edge times")
    if not tone_hz > 0:
        raise PhasorError("the tone frequency must be positive")
    periods = math.floor((edges[-1] - edges[0]) * tone_hz + 1e-9)
    if periods < 2:
        raise PhasorError(f"the edges span {periods} periods of the tone, fewer than two")
    return edges[edges <= edges[0] + periods / tone_hz + 1e-15], periods


def edge_fit(edges, tone_hz, harmonics=2, order=1):
    """(phasors, frequency) of a clock's edge times: its complex phase modulation in radians at each
    harmonic of tone_hz, and its mean frequency over the window with the tones taken out.

    The phase, 2π per edge, is fitted by least squares with a polynomial of the given order in
    time (1 is the clock's own frequency and phase, as measure.phase_tones takes them off) and a
    cosine and sine at each harmonic, over a whole number of the tone's periods. A modulation
    φ(t) = a·cos(ωt) + b·sin(ωt), with t the record's own time, gives a − jb, so that
    φ(t) = Re{Φ·exp(jωt)}.
    """
    edges, _ = edge_window(edges, tone_hz)
    if order not in (1, 2):
        raise PhasorError(f"the detrend order must be 1 or 2, got {order}")
    if edges.size < 4 * harmonics + 2 + 2 * order:
        raise PhasorError(f"{edges.size} edges cannot resolve {harmonics} harmonics of the tone")

    # fit the phase about the first edge, the tones in the record's own time
    count = np.arange(edges.size, dtype=float)
    period = np.polyfit(count, edges, 1)[0]
    local = edges - edges[0]
    columns = [local ** power for power in range(order + 1)]
    for harmonic in range(1, harmonics + 1):
        angle = 2 * np.pi * harmonic * tone_hz * edges
        columns += [np.cos(angle), np.sin(angle)]
    matrix = np.column_stack(columns)
    scale = np.max(np.abs(matrix), axis=0)
    solution, *_ = np.linalg.lstsq(matrix / scale, 2 * np.pi * (count - local / period), rcond=None)
    solution = solution / scale

    # the phase's slope at the window's middle is the frequency offset from 1/period
    middle = 0.5 * local[-1]
    slope = sum(power * solution[power] * middle ** (power - 1) for power in range(1, order + 1))
    tones = solution[order + 1:]
    return tones[0::2] - 1j * tones[1::2], 1.0 / period + slope / (2 * np.pi)


def mode_gains(responses, tone_hz):
    """(differential, common-mode) gains in Hz/V, complex, from two runs at one tone.

    Each response is (phase phasor, vcp phasor, vcn phasor) of one run. A frequency deviation
    Δf = (1/2π)·dφ/dt turns a phase phasor Φ into j·f·Φ, so the ring's phase obeys
    j·f·Φ = Gd·(P − N) + Gc·(P + N)/2. The two runs give two such equations, so their drives
    must differ in mode (one mainly differential, one mainly common-mode).
    """
    if len(responses) != 2:
        raise PhasorError(f"the mode gains need two runs, got {len(responses)}")
    if not tone_hz > 0:
        raise PhasorError("the tone frequency must be positive")
    rows, phases = [], []
    for phase, plus, minus in responses:
        values = np.array([phase, plus, minus], dtype=complex)
        if not np.all(np.isfinite(values)):
            raise PhasorError("a response holds a value that is not finite")
        rows.append([plus - minus, 0.5 * (plus + minus)])
        phases.append(1j * tone_hz * phase)
    rows = np.array(rows)
    # The two drives must not be parallel, or the modes cannot be told apart.
    if abs(np.linalg.det(rows)) <= 0.1 * np.prod(np.linalg.norm(rows, axis=1)):
        raise PhasorError("the two runs drive the modes in nearly the same proportion")
    differential, common = np.linalg.solve(rows, np.array(phases))
    return complex(differential), complex(common)


def combined_phase(gain_dm, gain_cm, ripple_dm, ripple_cm, tone_hz):
    """Phase modulation in radians, complex, of the ring under a differential and a common-mode ripple.

    The gains are frequency deviations per volt (Hz/V) and the ripples the tone's phasors of
    vcp − vcn and (vcp + vcn)/2 in volts.
    """
    values = np.array([gain_dm, gain_cm, ripple_dm, ripple_cm], dtype=complex)
    if not np.all(np.isfinite(values)):
        raise PhasorError("a gain or ripple is not finite")
    if not tone_hz > 0:
        raise PhasorError("the tone frequency must be positive")
    return complex((gain_dm * ripple_dm + gain_cm * ripple_cm) / (1j * tone_hz))


def lock_lag(lags, drifts, reach=1.0):
    """Lag at which the drift of vd is zero, on the line through two (lag, drift) points.

    The lag may lie outside the pair by up to reach times their spacing, where the drift is still
    taken as linear in the lag.
    """
    lags = np.asarray(lags, dtype=float)
    drifts = np.asarray(drifts, dtype=float)
    if lags.shape != (2,) or drifts.shape != (2,):
        raise PhasorError("a lock lag needs two lags with a drift each")
    if not (np.all(np.isfinite(lags)) and np.all(np.isfinite(drifts))):
        raise PhasorError("a lag or drift is not finite")
    if lags[0] == lags[1] or drifts[0] == drifts[1]:
        raise PhasorError(f"the two runs gave no slope: drifts {drifts[0]:.3g} and {drifts[1]:.3g} at "
                          f"{lags[0]:.3f} and {lags[1]:.3f} deg")
    root = lags[0] - drifts[0] * (lags[1] - lags[0]) / (drifts[1] - drifts[0])
    spacing = abs(lags[1] - lags[0])
    if not lags.min() - reach * spacing <= root <= lags.max() + reach * spacing:
        raise PhasorError(f"the lock lag {root:.2f} deg lies too far outside {lags.min():.2f} to {lags.max():.2f} deg")
    return float(root)


def at_lag(lags, values, lag):
    """Complex values, linear in the lag, taken from two lags to another."""
    lags = np.asarray(lags, dtype=float)
    values = np.asarray(values, dtype=complex)
    if lags.shape != (2,) or values.shape[:1] != (2,):
        raise PhasorError("an interpolation needs two lags with a value each")
    if not (np.all(np.isfinite(lags)) and np.all(np.isfinite(values)) and np.isfinite(lag)):
        raise PhasorError("a lag or value is not finite")
    if lags[0] == lags[1]:
        raise PhasorError("an interpolation needs two different lags")
    share = (lag - lags[0]) / (lags[1] - lags[0])
    return values[0] + share * (values[1] - values[0])


def settled_drift(samples, ratios=RINGING_RATIOS):
    """(drift, ratio) of samples taken once a cycle after a step: a line plus a ringing that decays
    by a ratio each cycle, s[n] = a + drift·n + c·ratio^n, fitted by least squares over a scan of ratios.

    The switched-capacitor network answers a step of charge with an alternating ringing (about −0.37
    a cycle at tt), which a straight line over a few cycles would read as part of the drift.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 5 or not np.all(np.isfinite(samples)):
        raise PhasorError("a settled drift needs five or more finite samples")
    count = np.arange(samples.size, dtype=float)
    best = None
    for ratio in ratios:
        matrix = np.column_stack([np.ones_like(count), count, ratio ** count])
        solution, *_ = np.linalg.lstsq(matrix, samples, rcond=None)
        error = float(np.sum((matrix @ solution - samples) ** 2))
        if best is None or error < best[0]:
            best = (error, float(ratio), float(solution[1]))
    return best[2], best[1]


def settled_phasor(phasors_by_cycle, ratios=SETTLING_RATIOS):
    """(value, ratio): the value that complex per-cycle phasors settle to, with the ratio a cycle by
    which they approach it, fitted as v[n] = value + c·ratio^n by least squares over a scan of ratios.

    The differential ripple rings with the network's alternating ratio, and the common-mode ripple
    creeps with the common-mode feedback's ratio of about +0.7 a cycle.
    """
    values = np.asarray(phasors_by_cycle, dtype=complex)
    if values.ndim != 1 or values.size < 3 or not np.all(np.isfinite(values)):
        raise PhasorError("a settled phasor needs three or more finite cycles")
    count = np.arange(values.size, dtype=float)
    best = None
    for ratio in ratios:
        if not -1.0 < ratio < 1.0:
            raise PhasorError(f"a ratio of {ratio} does not settle")
        matrix = np.column_stack([np.ones_like(count), ratio ** count]).astype(complex)
        solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
        error = float(np.sum(np.abs(matrix @ solution - values) ** 2))
        if best is None or error < best[0]:
            best = (error, float(ratio), complex(solution[0]))
    return best[2], best[1]


def spur_levels(phase_rad):
    """Sideband level in dBc of each complex phase modulation."""
    return [measure.spur_dbc(abs(value)) for value in np.atleast_1d(phase_rad)]
