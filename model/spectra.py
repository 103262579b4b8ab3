"""Loop noise, jitter and spurs."""

import math

import numpy as np

from model import mash
from model import pll
from model.pll import ModelError

BOLTZMANN = 1.380649e-23
BAND_HZ = (1e4, 2.5e7)


def integrate(offsets_hz, psd, band=BAND_HZ, points=2000):
    """Integral of a one-sided PSD over the band, interpolated in log-log between the given offsets."""
    offsets_hz = np.asarray(offsets_hz, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if offsets_hz.size < 2 or offsets_hz.shape != psd.shape:
        raise ModelError("a spectrum needs two points or more, one value for each offset")
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise ModelError("a spectrum value is missing or negative")
    if offsets_hz[0] > band[0] * 1.0001 or offsets_hz[-1] < band[1] * 0.9999:
        raise ModelError(f"the spectrum spans {offsets_hz[0]:g} to {offsets_hz[-1]:g} Hz, short of the band")
    grid = np.geomspace(band[0], band[1], points)
    values = np.exp(np.interp(np.log(grid), np.log(offsets_hz), np.log(np.maximum(psd, 1e-300))))
    return float(np.trapezoid(values, grid))


def jitter_s(offsets_hz, phase_psd, carrier_hz, band=BAND_HZ):
    """rms jitter in seconds of a one-sided phase PSD in rad²/Hz."""
    return math.sqrt(integrate(offsets_hz, phase_psd, band)) / (2 * math.pi * carrier_hz)


def record_jitter_s(offsets_hz, psd, carrier_hz, band=BAND_HZ):
    """rms jitter in seconds of a PSD on an evenly spaced grid, summed bin by bin over the band."""
    offsets_hz = np.asarray(offsets_hz, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if offsets_hz.size < 2 or offsets_hz.shape != psd.shape:
        raise ModelError("a spectrum needs two points or more, one value for each offset")
    inside = (offsets_hz >= band[0]) & (offsets_hz <= band[1])
    if not inside.any() or offsets_hz[-1] < band[1] * 0.999:
        raise ModelError("the record's spectrum does not reach the band")
    return math.sqrt(float(np.sum(psd[inside])) * (offsets_hz[1] - offsets_hz[0])) / (2 * math.pi * carrier_hz)


def ssb_to_phase_psd(dbc_per_hz):
    """One-sided phase PSD in rad²/Hz from L(f) in dBc/Hz."""
    return 2.0 * 10.0 ** (np.asarray(dbc_per_hz, dtype=float) / 10.0)


def transfers(loop, offsets_hz, word, kvco):
    """Gains to the output phase: oscillator phase, input current in A, control voltage in V."""
    gain = loop.open_loop(offsets_hz, word, kvco)
    closed = gain / (1 + gain)
    # noise at vd reaches the ring's phase through its integration, 2π·Kvco/s, continuous in time
    s = 2j * np.pi * np.asarray(offsets_hz, dtype=float)
    return {"oscillator": np.abs(1 / (1 + gain)) ** 2,
            "current": np.abs(word / loop.kd * closed) ** 2,
            "control": np.abs(2 * np.pi * kvco / s / (1 + gain)) ** 2}


def sampled_ktc_current_psd(capacitances_f, events_per_cycle, temperature_c, fref):
    """White current PSD in A²/Hz that sampled kT/C charge adds at the filter input.

    Each sampling event leaves a charge of variance kT·C, and a white charge sequence of variance
    q² a period is a current of one-sided PSD 2·q²·fref.
    """
    kelvin = temperature_c + 273.15
    if kelvin <= 0:
        raise ModelError("temperature below absolute zero")
    variance = sum(BOLTZMANN * kelvin * c * n for c, n in zip(capacitances_f, events_per_cycle))
    return 2.0 * variance * fref


def output_phase_noise(loop, offsets_hz, word, kvco, ring_dbc=None, current_psd=None, control_psd=None):
    """Each source's output phase PSD in rad²/Hz, and their sum as 'total'.

    ring_dbc maps group names to L(f) of the free ring, current_psd and control_psd map group
    names to noise at the filter input (A²/Hz) and at vd (V²/Hz).
    """
    gains = transfers(loop, offsets_hz, word, kvco)
    result = {}
    for name, values in (ring_dbc or {}).items():
        result[f"ring {name}"] = ssb_to_phase_psd(values) * gains["oscillator"]
    for name, values in (current_psd or {}).items():
        result[name] = np.broadcast_to(np.asarray(values, dtype=float), np.shape(offsets_hz)) * gains["current"]
    for name, values in (control_psd or {}).items():
        result[name] = np.broadcast_to(np.asarray(values, dtype=float), np.shape(offsets_hz)) * gains["control"]
    if not result:
        raise ModelError("no noise source given")
    result["total"] = sum(result.values())
    return result


def divider_phase(sequence, word):
    """Lag of each divided edge, in radians of the reference, from a divide sequence about its mean word."""
    sequence = np.asarray(sequence, dtype=float)
    return 2 * np.pi / word * np.concatenate(([0.0], np.cumsum(sequence - word)[:-1]))


def phase_loop(loop, word, kvco, input_phase):
    """Output phase in radians, sampled once a reference cycle, for a lag disturbance at the detector.

    The detector follows the loop's charge curve, so its nonlinearity acts on the sum of the
    disturbance and the loop's own correction. Between two samples the ring runs at the old vd
    until the transfer and at the new one after it, as in the model's oscillator_z.
    """
    return phase_loops(loop, [word], [kvco], [input_phase])[0]


def phase_loops(loop, words, kvcos, input_phases):
    """phase_loop() of several records at once, one word, Kvco and disturbance a row."""
    b, a = loop.filter_coefficients()
    words = np.asarray(words, dtype=float)
    input_phases = np.asarray(input_phases, dtype=float)
    if input_phases.ndim != 2 or input_phases.shape[0] != words.size or np.size(kvcos) != words.size:
        raise ModelError("every record needs one word and one oscillator gain")
    step = 2 * np.pi * np.asarray(kvcos, dtype=float) * loop.period
    held = pll.HOLD_BEFORE_TRANSFER
    output = np.zeros(input_phases.shape)
    lock = float(loop.charge(90.0))
    inputs = [np.zeros(words.size)] * b.size
    levels = [np.zeros(words.size)] * (a.size - 1)
    phi = np.zeros(words.size)
    level_last = np.zeros(words.size)
    for n in range(input_phases.shape[1]):
        output[:, n] = phi
        lag = input_phases[:, n] - phi / words
        current = (loop.charge(90.0 + np.degrees(lag)) - lock) * loop.fref
        inputs = [current] + inputs[:-1]
        level = sum(coefficient * value for coefficient, value in zip(b, inputs))
        level = level - sum(coefficient * value for coefficient, value in zip(a[1:], levels))
        levels = [level] + levels[:-1]
        phi = phi + step * (held * level_last + (1 - held) * level)
        level_last = level
    return output


def spectrum(phase, fref):
    """(offsets in Hz, one-sided PSD in rad²/Hz, tone level in dBc at each offset) of a phase record."""
    phase = np.asarray(phase, dtype=float)
    if phase.size < 64:
        raise ModelError("a spectrum needs 64 samples or more")
    phase = phase - phase.mean()
    window = np.hanning(phase.size)
    transform = np.fft.rfft(phase * window)
    power = np.abs(transform) ** 2
    offsets = np.fft.rfftfreq(phase.size, 1.0 / fref)
    psd = 2.0 * power / (fref * np.sum(window ** 2))
    psd[0] = psd[1]
    # A tone of peak A radians spreads over three Hann bins holding 1.5 times the centre bin's power.
    neighbours = power + np.roll(power, 1) + np.roll(power, -1)
    tone_power = 2.0 * neighbours / np.sum(window) ** 2 / 1.5
    tones_dbc = 10 * np.log10(np.maximum(tone_power / 2.0, 1e-300))
    return offsets, psd, tones_dbc


def worst_tone(offsets, tones_dbc, lowest_hz):
    """(offset, level in dBc) of the largest tone above lowest_hz."""
    usable = (offsets >= lowest_hz) & (offsets < offsets[-1])
    if not np.any(usable):
        raise ModelError("no offset in the spectrum above the lowest one asked for")
    index = np.flatnonzero(usable)[np.argmax(tones_dbc[usable])]
    return float(offsets[index]), float(tones_dbc[index])


def fractional(loop, word_int, word_frac, kvco, length=1 << 15, settle=4096, seed=mash.DEFAULT_SEED):
    """Worst spur (offset, dBc) and output phase PSD of the MASH sequence through the loop."""
    result = fractional_runs(loop, word_int, [word_frac], [kvco], length, settle, seed)[0]
    if isinstance(result, ModelError):
        raise result
    return result


def fractional_runs(loop, word_int, fractions, kvcos, length=1 << 15, settle=4096, seed=mash.DEFAULT_SEED):
    """fractional() of several fractions at once: for each, its result or the ModelError that it raised."""
    words = [word_int + fraction / mash.MODULUS for fraction in fractions]
    # Leave out the pipeline's fill, in which p holds word_int: the loop is released with the
    # modulator long running, and the fill's phase step would only make the record slip cycles
    disturbances = []
    for fraction, word in zip(fractions, words):
        sequence = mash.mash_p(word_int, fraction, length=length + settle + mash.PIPELINE_EDGES, seed=seed)
        disturbances.append(divider_phase(sequence[mash.PIPELINE_EDGES:], word))
    phases = phase_loops(loop, words, kvcos, disturbances)[:, settle:]
    results = []
    for word, phase in zip(words, phases):
        # A wander of more than 100 cycles of the output means the loop has no stable lock to measure.
        if not np.all(np.abs(phase) < 200 * np.pi):
            results.append(ModelError(f"the loop diverged at word {word:.5f}"))
            continue
        offsets, psd, tones = spectrum(phase, loop.fref)
        offset, level = worst_tone(offsets, tones, 2 * loop.fref / length)
        results.append((offset, level, offsets, psd))
    return results
