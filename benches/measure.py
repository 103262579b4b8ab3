"""Planq waveform measurements."""

import math

import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked of it."""


def read_table(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale into {name: array}, with time as 't'."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 1 + len(columns):
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected {1 + len(columns)} for time, {', '.join(columns)}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    table = {"t": time}
    for index, name in enumerate(columns):
        table[name] = data[:, index + 1]
    return table


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("crossings needs two equal arrays of two points or more")
    above = value >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def detector_lag_deg(ref_rise, div_rise, period):
    """Lag of the divided edge behind each reference rising edge, in degrees of the reference.

    Each reference edge is paired with the first divided edge in the reference period that it
    starts. A period with no divided edge gives nan, so a slipped cycle is not hidden.
    """
    ref_rise = np.asarray(ref_rise, dtype=float)
    div_rise = np.asarray(div_rise, dtype=float)
    if period <= 0:
        raise MeasureError("the reference period must be positive")
    lags = np.full(ref_rise.size, np.nan)
    place = np.searchsorted(div_rise, ref_rise)
    for number, (edge, index) in enumerate(zip(ref_rise, place)):
        if index < div_rise.size and div_rise[index] - edge < period:
            lags[number] = (div_rise[index] - edge) / period * 360.0
    return lags


def window_lags(lags):
    """A window's lags as an array, refused when it is empty or a cycle has no divided edge."""
    lags = np.asarray(lags, dtype=float)
    if lags.size == 0:
        raise MeasureError("no reference cycle in the window")
    if np.any(np.isnan(lags)):
        raise MeasureError(f"{int(np.isnan(lags).sum())} of {lags.size} cycles have no divided edge")
    return lags


def lock_error_deg(lags, target=90.0):
    """Distance of the mean lag from the lock point. Every cycle in the window must have a lag."""
    return abs(float(np.mean(window_lags(lags))) - target)


def worst_error_deg(lags, target=90.0):
    """Largest distance of one cycle's lag from the lock point. Every cycle in the window must have a lag."""
    return float(np.max(np.abs(window_lags(lags) - target)))


def lag_drift_deg(lags):
    """Change of the lag across a window from its least-squares line. Every cycle must have a lag."""
    lags = np.asarray(lags, dtype=float)
    if lags.size < 3:
        raise MeasureError(f"a drift needs three cycles or more, got {lags.size}")
    if np.any(np.isnan(lags)):
        raise MeasureError(f"{int(np.isnan(lags).sum())} of {lags.size} cycles have no divided edge")
    slope = np.polyfit(np.arange(lags.size), lags, 1)[0]
    return float(slope * (lags.size - 1))


def settled(lags, tolerance_deg=1.0):
    """Whether a window of lags has no slip and drifts by no more than the tolerance across it.

    A drift of 1 degree across 32 reference cycles is a frequency error of 87 ppm.
    """
    try:
        return abs(lag_drift_deg(lags)) <= tolerance_deg
    except MeasureError:
        return False


def correction_deg(lags, tail=3):
    """Change of the lag from the first cycle to the mean of the last few. Every cycle must have a lag."""
    lags = np.asarray(lags, dtype=float)
    if lags.size < tail + 1:
        raise MeasureError(f"a correction needs {tail + 1} cycles or more, got {lags.size}")
    if np.any(np.isnan(lags)):
        raise MeasureError(f"{int(np.isnan(lags).sum())} of {lags.size} cycles have no divided edge")
    return float(np.mean(lags[-tail:]) - lags[0])


def mean_frequency(edges):
    """Mean frequency of a train of edges, from the least-squares slope of edge time against count."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise MeasureError("a frequency needs three edges or more")
    count = np.arange(edges.size, dtype=float)
    period = np.polyfit(count, edges, 1)[0]
    if period <= 0:
        raise MeasureError("edge times do not increase")
    return 1.0 / period


def frequency_error_ppm(edges, target_hz):
    """Error of the mean edge frequency from the target, in parts per million."""
    if target_hz <= 0:
        raise MeasureError("the target frequency must be positive")
    return (mean_frequency(edges) / target_hz - 1.0) * 1e6


def mean_power_mw(time, current, volts, start, stop):
    """Mean power drawn from a supply over a window, from its source current (ngspice's sign)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError("the window holds fewer than two points")
    charge = np.trapezoid(current[inside], time[inside])
    return -charge / (time[inside][-1] - time[inside][0]) * volts * 1e3


def interpolate_root(points, target):
    """The abscissa where a monotonic table of (x, y) reaches y = target, by linear interpolation."""
    points = sorted(points)
    if len(points) < 2:
        raise MeasureError("a search needs two points or more")
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if (y0 - target) * (y1 - target) <= 0 and y0 != y1:
            return x0 + (target - y0) * (x1 - x0) / (y1 - y0)
    raise MeasureError(f"{target:g} lies outside {min(y for _, y in points):g} to {max(y for _, y in points):g}")


def nearest_band(frequencies, target):
    """The band whose frequency at mid control is nearest the target; ties go to the lower band."""
    known = {band: value for band, value in frequencies.items() if value is not None and math.isfinite(value)}
    if not known:
        raise MeasureError("no band oscillated")
    return min(sorted(known), key=lambda band: abs(known[band] - target))


def cycle_counts(slow_edges, fast_edges):
    """Number of fast edges in each interval between consecutive slow edges (a divider's modulus)."""
    slow_edges = np.asarray(slow_edges, dtype=float)
    fast_edges = np.asarray(fast_edges, dtype=float)
    if slow_edges.size < 2:
        raise MeasureError("a modulus needs two divided edges or more")
    return np.diff(np.searchsorted(fast_edges, slow_edges, side="right"))


def best_alignment(measured, expected):
    """(shift, mismatches) of the placement of a measured sequence in an expected one with fewest mismatches."""
    measured = np.asarray(measured)
    expected = np.asarray(expected)
    if measured.size == 0 or expected.size < measured.size:
        raise MeasureError("the expected sequence must be at least as long as the measured one")
    misses = [int(np.count_nonzero(expected[shift:shift + measured.size] != measured))
              for shift in range(expected.size - measured.size + 1)]
    shift = int(np.argmin(misses))
    return shift, misses[shift]


def step_error_pct(measured, predicted):
    """Largest gap between two step responses after the first cycle, as a share of the measured step."""
    measured = np.asarray(measured, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if measured.size < 2 or measured.shape != predicted.shape:
        raise MeasureError("a step comparison needs two equal records of two cycles or more")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(predicted))):
        raise MeasureError("a step record has a cycle with no divided edge")
    if measured[0] == 0:
        raise MeasureError("the measured step is zero")
    return float(np.max(np.abs(predicted[1:] - measured[1:])) / abs(measured[0]) * 100)


def whole_periods(edges, tone_hz, what):
    """A clock's edge times from the first over the largest whole number of periods of a tone, two or more."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 8 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{what} needs eight or more increasing, finite edge times")
    if not tone_hz > 0:
        raise MeasureError("the tone frequency must be positive")
    periods = math.floor((edges[-1] - edges[0]) * tone_hz + 1e-9)
    if periods < 2:
        raise MeasureError(f"the edges span {periods} periods of the tone, fewer than two")
    return edges[edges <= edges[0] + periods / tone_hz + 1e-15]


def phase_tones(edges, tone_hz, harmonics=2):
    """Peak phase modulation in radians at each harmonic of tone_hz, from a clock's edge times.

    The edges' phase, 2π per edge, is fitted by least squares with a straight line (the clock's own
    frequency and phase) and a sine and cosine at each harmonic of the tone, over a whole number of
    the tone's periods. Returns an array of the amplitudes.
    """
    edges = whole_periods(edges, tone_hz, "a phase tone")
    count = np.arange(edges.size, dtype=float)
    period = np.polyfit(count, edges, 1)[0]
    if edges.size < 4 * harmonics + 4:
        raise MeasureError(f"{edges.size} edges cannot resolve {harmonics} harmonics of the tone")
    phase = 2 * np.pi * count
    time = edges - edges[0]
    # the phase at each edge time is 2π·count, so its deviation from the line gives the modulation
    solution, *_ = np.linalg.lstsq(tone_columns(time, tone_hz, harmonics), phase - 2 * np.pi * time / period,
                                   rcond=None)
    return np.hypot(solution[2::2], solution[3::2])


def tone_columns(time, tone_hz, harmonics):
    """Columns of a least-squares fit: a constant, time, and a cosine and sine at each harmonic of the tone."""
    columns = [np.ones_like(time), time]
    for harmonic in range(1, harmonics + 1):
        angle = 2 * np.pi * harmonic * tone_hz * time
        columns += [np.cos(angle), np.sin(angle)]
    return np.column_stack(columns)


def spur_dbc(amplitude_rad):
    """Level of each sideband of a small sinusoidal phase modulation, in dBc."""
    amplitude_rad = float(amplitude_rad)
    if not amplitude_rad > 0 or not math.isfinite(amplitude_rad):
        raise MeasureError(f"a sideband needs a positive finite modulation, got {amplitude_rad} rad")
    return 20.0 * math.log10(amplitude_rad / 2.0)


def tone_free_frequency(edges, tone_hz, harmonics=2):
    """Mean frequency of a clock's edge times with its phase modulation at the harmonics of tone_hz fitted out.

    Over a few periods of the tone, a straight line through a modulated clock's phase leans with the
    modulation. The fit of phase_tones, the line beside the tone's sines and cosines over a whole
    number of its periods, gives the frequency without that lean.
    """
    edges = whole_periods(edges, tone_hz, "a frequency")
    if edges.size < 2 * harmonics + 4:
        raise MeasureError(f"{edges.size} edges cannot resolve {harmonics} harmonics of the tone")
    time = edges - edges[0]
    solution, *_ = np.linalg.lstsq(tone_columns(time, tone_hz, harmonics), np.arange(edges.size, dtype=float),
                                   rcond=None)
    if not solution[1] > 0:
        raise MeasureError("edge times do not advance the count")
    return float(solution[1])


def edge_phase(edges, time):
    """A clock's phase in cycles at a time, by a cubic through the four edges around it."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 4 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("a phase needs four or more increasing, finite edge times")
    place = int(np.searchsorted(edges, time))
    if place < 2 or place > edges.size - 2:
        raise MeasureError("a phase needs two edges on each side of its time")
    near = edges[place - 2:place + 2]
    scale = near[-1] - near[0]
    fit = np.polyfit((near - near[0]) / scale, np.arange(place - 2, place + 2, dtype=float), 3)
    return float(np.polyval(fit, (time - near[0]) / scale))


def period_frequency(edges, start, period):
    """Mean frequency of a clock over one period of a tone that starts at start.

    A clock modulated only at the tone's harmonics advances its phase by the same amount in every
    period of the tone, so one whole period gives its mean frequency with no fit of the modulation.
    """
    if not period > 0:
        raise MeasureError("the period must be positive")
    return (edge_phase(edges, start + period) - edge_phase(edges, start)) / period
