"""Planq reference spur bench."""

import math
import sys

import numpy as np

import blocks
import measure
from bench import BANDS, COMMON_MODE, CONTROL_POINTS, FREF, PERIOD, BenchError, Run, ring_frequencies
from model import pll

TARGET = 800e6
START = 5e-9
RELEASE = START + 1e-9
RUN_CYCLES = 14
DRIFT_CYCLES = 4
RIPPLE_CYCLES = 3
HARMONICS = 3
GRID = 2000
# vd is sampled 0.4 of a period after each reference edge, late in the sampling phase, where no
# switch of the filter moves
QUIET_PHASE = 0.4
CONTROL_RANGE = (-0.5, 0.5)
FIRST_LAGS = (90.0, 86.0)
LAG_RANGE = (20.0, 160.0)
LAG_TOLERANCE = 0.2
SEARCH_LIMIT = 6
# A ripple whose fundamental still changes by more than this share from one cycle to the next is not periodic yet.
PERIODIC_SHARE = 0.1
PERIODIC_FLOOR = 2e-6


class SpurError(RuntimeError):
    """A spur measurement that cannot give its figure."""


def progress(text):
    print(f"spur: {text}", file=sys.stderr, flush=True)


def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


# arithmetic

def spur_dbc(kvco_hz_per_v, amplitude_v, offset_hz):
    """Sideband of narrowband FM by a control ripple of amplitude_v at offset_hz, in dBc.

    The ripple moves the frequency by Kvco·A, a modulation index of Kvco·A/offset, and each
    sideband of a small index is half of it.
    """
    if not kvco_hz_per_v > 0 or not offset_hz > 0:
        raise SpurError(f"a spur needs a positive Kvco and offset, got {kvco_hz_per_v} Hz/V and {offset_hz} Hz")
    if not amplitude_v > 0 or not math.isfinite(amplitude_v):
        raise SpurError(f"a spur needs a positive finite ripple, got {amplitude_v} V")
    return 20.0 * math.log10(kvco_hz_per_v * amplitude_v / (2.0 * offset_hz))


def check_waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise SpurError("a waveform needs equal time and value arrays of two points or more")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise SpurError("a waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise SpurError("a waveform's time does not increase")
    return time, value


def fourier_amplitudes(time, value, start, cycles, period, harmonics=HARMONICS, grid=GRID):
    """Amplitudes of the first harmonics of 1/period over whole cycles from start.

    The line through the window's two ends is taken off first, so a drift from cycle to cycle does
    not leak into the harmonics. The waveform is resampled on a uniform grid of grid points a cycle.
    """
    time, value = check_waveform(time, value)
    stop = start + cycles * period
    if cycles < 1 or start < time[0] or stop > time[-1]:
        raise SpurError(f"the window {start * 1e9:.2f} to {stop * 1e9:.2f} ns is not inside the waveform")
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < 20 * cycles:
        raise SpurError(f"the window holds {inside} points, too few for {cycles} cycles")
    points = cycles * grid
    grid_time = start + np.arange(points) * (stop - start) / points
    first, last = np.interp([start, stop], time, value)
    resampled = np.interp(grid_time, time, value) - first - (last - first) * (grid_time - start) / (stop - start)
    spectrum = np.fft.rfft(resampled) * 2.0 / points
    return np.abs(spectrum[cycles * np.arange(1, harmonics + 1)])


def drift_per_cycle(time, value, edges, period, phase=QUIET_PHASE):
    """Change of value per cycle, the slope of its samples at one phase of each cycle."""
    time, value = check_waveform(time, value)
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise SpurError(f"a drift needs three cycles or more, got {edges.size}")
    samples = edges + phase * period
    if samples[0] < time[0] or samples[-1] > time[-1]:
        raise SpurError("a drift sample falls outside the waveform")
    return float(np.polyfit(np.arange(edges.size), np.interp(samples, time, value), 1)[0])


def secant(evaluate, first, second, tolerance, limit, bounds=LAG_RANGE):
    """Root of evaluate by the secant method, (root, evaluations).

    The root is the last point evaluated, once the step it predicts is within tolerance. Fails after
    limit evaluations, on a flat pair of points, or on a step out of bounds.
    """
    points = [(first, evaluate(first)), (second, evaluate(second))]
    while True:
        (x0, f0), (x1, f1) = points[-2:]
        if f1 == f0:
            raise SpurError(f"the search gave equal drifts at {x0:.3f} and {x1:.3f}")
        step = -f1 * (x1 - x0) / (f1 - f0)
        if abs(step) <= tolerance:
            return x1, len(points)
        if len(points) >= limit:
            raise SpurError(f"the search did not converge in {limit} runs, the last step was {step:+.3f}")
        x2 = x1 + step
        if not bounds[0] <= x2 <= bounds[1]:
            raise SpurError(f"the search stepped to {x2:.2f}, outside {bounds[0]:g} to {bounds[1]:g}")
        points.append((x2, evaluate(x2)))


# oscillator gain

def bracket_band(centre, bands, target_hz):
    """The band nearest the target at vd = 0, by bisection, since the bands rise with their code.

    centre(band) gives a band's frequency at vd = 0 and is called once for each band probed.
    """
    known = {}

    def probe(band):
        if band not in known:
            known[band] = centre(band)
        return known[band]

    low, high = min(bands), max(bands)
    while high - low > 1:
        middle = (low + high) // 2
        if probe(middle) < target_hz:
            low = middle
        else:
            high = middle
    return measure.nearest_band({low: probe(low), high: probe(high)}, target_hz), known


def oscillator_gain(run):
    """(Kvco in Hz/V, vd, band, {band: Hz at vd = 0}) at the target, from the ring at the run's corner.

    The band search probes three or four bands, and the chosen band is measured over the control range.
    """
    def centre(band):
        return ring_frequencies(run, f"ring_band{band}", [(band, 0.0)])[(band, 0.0)]

    band, centres = bracket_band(centre, BANDS, TARGET)
    others = [(band, vd) for vd in CONTROL_POINTS if vd != 0.0]
    curve = {vd: hz for (_, vd), hz in ring_frequencies(run, "ring_curve", others).items()}
    curve[0.0] = centres[band]
    tuned = pll.Band(sorted(curve), [curve[vd] for vd in sorted(curve)])
    vd = tuned.lock_point(TARGET)
    if not CONTROL_RANGE[0] <= vd <= CONTROL_RANGE[1]:
        raise SpurError(f"band {band} reaches the target at vd = {vd:+.3f} V, outside the control range")
    return float(tuned.slope(vd)), vd, band, centres


# pump and filter at a fixed lag

def filter_deck(run, lag_deg, vd, stop):
    """Bias, detector and filter from vd, with the divided edge lag_deg after each reference edge."""
    vcm = COMMON_MODE * run.vdd
    reference = f"vref refs 0 pulse(0 {{vdd}} {START:.6e} 100p 100p {PERIOD / 2 - 100e-12:.6e} {PERIOD:.6e})"
    divided = (f"vdivs divs 0 pulse(0 {{vdd}} {START + lag_deg / 360.0 * PERIOD:.6e} 100p 100p "
               f"{PERIOD / 2 - 100e-12:.6e} {PERIOD:.6e})")
    text = "\n".join([run.preamble("Planq reference spur, pump and filter at a fixed lag"),
                      *blocks.filter_top(run, reference, divided),
                      f".ic v(vcp)={vcm + vd / 2:.4f} v(vcn)={vcm - vd / 2:.4f}",
                      ".control",
                      "set num_threads=1",
                      # A 50 ps step moved the 50 MHz ripple by 0.3 % against 25 ps and halves the run.
                      f"tran 10p {stop:.6e} 0 50p",
                      "set wr_singlescale",
                      "wrdata spur.txt v(ref) v(div) v(vcp) v(vcn)",
                      ".endc", ".end", ""])

    # Hold preset 01 and hold through the operating point and release them 1 ns into the first
    # reference high phase. Preset sets the integrator's inner nodes from the ports while .ic holds
    # the outputs at vd, and hold puts Cs at the common mode. Cr and Ca, left floating about 0.6 V
    # low in preset, then sample before the first transfer, which would otherwise pull the virtual
    # grounds' common mode to about 0.5 V for a dozen cycles.
    release = f"pwl(0 {{vdd}} {RELEASE:.6e} {{vdd}} {RELEASE + 100e-12:.6e} 0)"
    # Load each output with 66 fF, the ring's control gate in its own bench.
    for old, new in (("vpreset0s preset0s 0 0", f"vpreset0s preset0s 0 {release}"),
                     ("vholds holds 0 0", f"vholds holds 0 {release}"),
                     ("xloadp vcp 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4", "xloadp vcp 0 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6"),
                     ("xloadn vcn 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4", "xloadn vcn 0 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6")):
        if old not in text:
            raise SpurError(f"the filter bench no longer has the line '{old}'")
        text = text.replace(old, new)
    return text


def filter_run(run, number, lag_deg, vd):
    """Waveforms of one run at a lag from vd, with the reference edges."""
    stop = START + RUN_CYCLES * PERIOD + 0.5 * PERIOD
    run.simulate(f"filter{number}", filter_deck(run, lag_deg, vd, stop))
    path = run.folder / "spur.txt"
    try:
        table = measure.read_table(path, ["ref", "div", "vcp", "vcn"])
    except measure.MeasureError as error:
        raise SpurError(str(error)) from None
    path.unlink()
    half = run.vdd / 2
    ref_rise = measure.crossings(table["t"], table["ref"], half)
    div_rise = measure.crossings(table["t"], table["div"], half)
    if ref_rise.size < RUN_CYCLES:
        raise SpurError(f"run {number} gave {ref_rise.size} reference edges, not {RUN_CYCLES}")
    return {"t": table["t"], "vd": table["vcp"] - table["vcn"], "cm": 0.5 * (table["vcp"] + table["vcn"]),
            "edges": ref_rise, "pin_lag": float(np.nanmean(measure.detector_lag_deg(ref_rise, div_rise, PERIOD)))}


def ripple(table, name="vd"):
    """Harmonic amplitudes of vd or cm over the last whole cycles, and the last two cycles' fundamentals."""
    time, value, edges = table["t"], table[name], table["edges"]
    starts = edges + QUIET_PHASE * PERIOD
    starts = starts[starts + PERIOD <= time[-1]]
    if starts.size < RIPPLE_CYCLES + 1:
        raise SpurError("the run is too short for the ripple window")
    window = fourier_amplitudes(time, value, starts[-RIPPLE_CYCLES], RIPPLE_CYCLES, PERIOD)
    before = fourier_amplitudes(time, value, starts[-2], 1, PERIOD, harmonics=1)[0]
    last = fourier_amplitudes(time, value, starts[-1], 1, PERIOD, harmonics=1)[0]
    return window, before, last


def main():
    run = Run("spur")
    progress(f"corner {run.corner}, {run.vdd} V")
    try:
        # oscillator gain at the target
        progress("ring tuning at the target")
        kvco, vd_lock, band, centres = oscillator_gain(run)
        progress(f"Kvco {kvco / 1e6:.1f} MHz/V in band {band} at vd = {vd_lock:+.4f} V")

        # find the lock phase
        runs = {}

        def drift(lag):
            number = len(runs)
            table = filter_run(run, number, lag, vd_lock)
            value = drift_per_cycle(table["t"], table["vd"], table["edges"][-DRIFT_CYCLES - 1:], PERIOD)
            runs[lag] = table
            progress(f"run {number}: lag {lag:.3f} deg at the source, {table['pin_lag']:.3f} at the pins, "
                     f"vd drifts {value * 1e6:+.2f} uV a cycle")
            return value

        lag, count = secant(drift, *FIRST_LAGS, LAG_TOLERANCE, SEARCH_LIMIT)
        locked = runs[lag]
        progress(f"lock phase {lag:.3f} deg at the source, {locked['pin_lag']:.3f} deg at the pins, after {count} runs")

        # ripple at the lock phase
        amplitudes, before, last = ripple(locked)
        progress(f"ripple at 50 MHz {amplitudes[0] * 1e6:.2f} uV, last two cycles {before * 1e6:.2f} and {last * 1e6:.2f} uV")
        if abs(last - before) > PERIODIC_SHARE * last + PERIODIC_FLOOR:
            raise SpurError("the ripple is not periodic by the end of the run")
        common, _, _ = ripple(locked, "cm")
        levels = [spur_dbc(kvco, amplitude, (number + 1) * FREF) for number, amplitude in enumerate(amplitudes)]
    except (SpurError, BenchError, measure.MeasureError, pll.ModelError) as error:
        raise SystemExit(f"spur: {error}") from None

    # figures
    report("ref_spur_dbc", levels[0])
    for number, level in enumerate(levels[1:], start=2):
        report(f"ref_spur_h{number}_dbc", level)
    for number, amplitude in enumerate(amplitudes, start=1):
        report(f"ripple_h{number}_uv", amplitude * 1e6)
    # common-mode ripple, which the ring's control pair rejects
    report("cm_ripple_h1_uv", common[0] * 1e6)
    for number, hz in sorted(centres.items()):
        report(f"band{number}_mhz", hz / 1e6, 5)
    print(f"lock_band = {band}")
    report("kvco_mhz_per_v", kvco / 1e6)
    report("lock_vd_v", vd_lock)
    report("filter_vd_v", float(np.mean(locked["vd"][locked["t"] > locked["edges"][-RIPPLE_CYCLES]])))
    report("lock_lag_deg", locked["pin_lag"], 5)
    report("lock_source_lag_deg", lag, 5)
    print(f"search_runs = {count}")
    run.print_seconds()


if __name__ == "__main__":
    main()
