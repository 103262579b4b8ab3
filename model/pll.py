"""Sampled loop model."""

import math
from dataclasses import dataclass, field

import numpy as np

FREF = 50e6
CONTROL_RANGE = (-0.5, 0.5)
WORDS = range(12, 21)
WORD_STEPS = 64
# The sequencer counts divided edges over WINDOW reference cycles against COUNT_TARGET, every band at the
# mid preset and the band that it picks once more at the bottom preset (rtl/sequencer.sv, rtl/monitor.sv).
WINDOW = 256
COUNT_TARGET = 256
# The model reads a band's bottom-preset count at the control range's bottom; the filter's bottom preset
# lies at -0.465 to -0.521 V at the sign-off corners (model bench, CI on 4e872ce).
PRESET_BOTTOM_V = CONTROL_RANGE[0]
# The detector locks its divided edge 90 degrees after the reference rising edge, and the filter's
# transfer starts half a period after that edge; vd holds its old value over the share between.
LOCK_DEG = 90.0
TRANSFER_DEG = 180.0
HOLD_BEFORE_TRANSFER = (TRANSFER_DEG - LOCK_DEG) / 360.0


class ModelError(ValueError):
    """Parameters that cannot describe a working loop."""


class CalibrationError(ModelError):
    """A band search that ends in cal_fail because the band that it picks does not hold the target."""


def word_grid(steps=WORD_STEPS):
    """Every word from 12 to 20 in steps of 1/steps, the fractional words included."""
    low, high = WORDS[0], WORDS[-1]
    return low + np.arange((high - low) * steps + 1) / steps


def horner(coefficients, x):
    """A polynomial at x, highest power first, as np.polyval gives it without its per-call set-up."""
    value = np.zeros(np.shape(x))
    for coefficient in coefficients:
        value = value * x + coefficient
    return value


@dataclass
class Band:
    """One band's tuning curve, frequency in Hz against differential control voltage vd."""

    control_v: np.ndarray
    hz: np.ndarray

    def __post_init__(self):
        self.control_v = np.asarray(self.control_v, dtype=float)
        self.hz = np.asarray(self.hz, dtype=float)
        if self.control_v.size < 2 or self.control_v.shape != self.hz.shape:
            raise ModelError("a band needs two points or more, one frequency for each control voltage")
        if not np.all(np.isfinite(self.hz)) or np.any(self.hz <= 0):
            raise ModelError("a band frequency is missing or not positive")
        order = np.argsort(self.control_v)
        self.control_v, self.hz = self.control_v[order], self.hz[order]
        if np.any(np.diff(self.hz) <= 0):
            raise ModelError("a band's frequency must rise with vd")
        degree = min(3, self.control_v.size - 1)
        self.fit = np.polyfit(self.control_v, self.hz, degree)
        self.derivative = np.polyder(self.fit)
        low, high = self.control_v[0], self.control_v[-1]
        self.ends = (np.polyval(self.fit, low), self.slope(low), np.polyval(self.fit, high), self.slope(high))

    def frequency(self, vd):
        """Frequency at vd, from the fit inside the measured span and straight lines beyond it."""
        vd = np.asarray(vd, dtype=float)
        low, high = self.control_v[0], self.control_v[-1]
        low_hz, low_slope, high_hz, high_slope = self.ends
        inside = horner(self.fit, np.clip(vd, low, high))
        below = low_hz + low_slope * (vd - low)
        above = high_hz + high_slope * (vd - high)
        return np.where(vd < low, below, np.where(vd > high, above, inside))

    def slope(self, vd):
        """Local gain Kvco in Hz/V."""
        low, high = self.control_v[0], self.control_v[-1]
        return horner(self.derivative, np.clip(vd, low, high))

    def lock_point(self, target_hz):
        """The vd at which the band reaches the target, by bisection over the extended curve."""
        return float(self.lock_points([target_hz])[0])

    def lock_points(self, targets_hz):
        """lock_point() of each target at once."""
        targets = np.asarray(targets_hz, dtype=float)
        low, high = np.full(targets.shape, -2.0), np.full(targets.shape, 2.0)
        reach = (self.frequency(low) < targets) & (targets < self.frequency(high))
        if not np.all(reach):
            raise ModelError(f"{targets[~reach][0] / 1e6:.1f} MHz is out of this band's reach")
        for _ in range(60):
            middle = 0.5 * (low + high)
            slow = self.frequency(middle) < targets
            low = np.where(slow, middle, low)
            high = np.where(slow, high, middle)
        return 0.5 * (low + high)


@dataclass
class Loop:
    """Pump, switched-capacitor filter and timing of the sampled loop.

    The capacitances are single-ended equivalents of the network: cs carries each transfer's share
    into the integrator (Cr of the drawn filter, the Cs of the prototype's ωz = Cs·fref/Cz), cz is
    the zero capacitor and cp the output capacitor. Per transfer the network obeys

        Δvd[n] = r·Δvd[n−1] + (Q[n] − a·Q[n−1])/Cp,   a = Cz/(Cz + Cs),   r = a·(1 − Cs/Cp),

    which is the filter's own difference equation, fitted to the transistor filter by the model bench.
    A transfer that leaves the share left of Cs's voltage behind moves (1 − left)·(Q[n] + R[n−1]) and
    keeps R[n] = left·(Q[n] + R[n−1]), so the charge reaching the network is Q(z)·(1 − left)/(1 − left·z^-1).
    """

    icp: float
    cs: float
    cz: float
    cp: float
    fref: float = FREF
    vd_limits: tuple = (-0.65, 0.65)
    left: float = 0.0
    charge_phase_deg: np.ndarray = field(default=None)
    charge_c: np.ndarray = field(default=None)

    def __post_init__(self):
        for name in ("icp", "cs", "cz", "cp", "fref"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ModelError(f"{name} must be a positive number, got {value!r}")
        if not (isinstance(self.left, (int, float)) and 0.0 <= self.left < 1.0):
            raise ModelError(f"the share left on Cs must lie in [0, 1), got {self.left!r}")
        if (self.charge_phase_deg is None) != (self.charge_c is None):
            raise ModelError("the charge curve needs both its phases and its charges")
        if self.charge_phase_deg is not None:
            phase = np.asarray(self.charge_phase_deg, dtype=float)
            charge = np.asarray(self.charge_c, dtype=float)
            if phase.size < 3 or phase.shape != charge.shape or not np.all(np.isfinite(charge)):
                raise ModelError("the charge curve needs three finite points or more")
            order = np.argsort(phase)
            self.charge_phase_deg, self.charge_c = phase[order], charge[order]
            full = self.icp * self.period / 2
            self.charge_ends = (np.concatenate(([0.0], self.charge_phase_deg, [180.0])),
                                np.concatenate(([-full], self.charge_c, [full])))

    @property
    def period(self):
        return 1.0 / self.fref

    @property
    def kd(self):
        """Detector gain in A/rad."""
        return self.icp / math.pi

    @property
    def share(self):
        """a, the share of the zero capacitor's voltage that a transfer leaves behind."""
        return self.cz / (self.cz + self.cs)

    @property
    def pole(self):
        """r, the pole of the network in z."""
        return self.share * (1.0 - self.cs / self.cp)

    def charge(self, lag_deg):
        """Detector and pump charge for a divided edge lag_deg after the reference rising edge.

        Linear Icp·T·(lag − 90°)/180° unless a measured curve is given. An edge outside the high
        phase is cleared, so the whole window is up.
        """
        lag = np.asarray(lag_deg, dtype=float)
        full = self.icp * self.period / 2
        if self.charge_phase_deg is None:
            inside = self.icp * self.period * (lag - LOCK_DEG) / 180.0
        else:
            inside = np.interp(lag, *self.charge_ends)
        return np.where((lag >= 0) & (lag < 180), inside, full)

    def filter_coefficients(self):
        """(b, a) of Z(z) in powers of z^-1, from the cycle's average current Q[n]/T to vd, the charge
        left on Cs included."""
        gain = self.period * (1.0 - self.left) / self.cp
        network = np.array([1.0, -(1.0 + self.pole), self.pole])
        return (np.array([gain, -self.share * gain, 0.0, 0.0]),
                np.convolve(network, [1.0, -self.left]))

    def filter_parts(self):
        """Volts per coulomb that reaches the network, into the integral, 1/(1 − z^-1), and into the pole,
        1/(1 − r·z^-1)."""
        integral = (1.0 - self.share) / ((1.0 - self.pole) * self.cp)
        return integral, (self.share - self.pole) / ((1.0 - self.pole) * self.cp)

    def filter_z(self, f):
        """Z(z) on the unit circle at frequency f, in ohms."""
        inverse = np.exp(-2j * np.pi * np.asarray(f, dtype=float) / self.fref)
        b, a = self.filter_coefficients()
        return np.polyval(b[::-1], inverse) / np.polyval(a[::-1], inverse)

    def oscillator_z(self, f, word, kvco):
        """Divided phase in radians per volt of vd, sampled at the lock lag once a cycle.

        Between two samples vd holds its last value until the transfer and the new one after it,
        so θ[n+1] − θ[n] = 2π·Kvco/N·T·(h·vd[n−1] + (1 − h)·vd[n]) with h = HOLD_BEFORE_TRANSFER.
        """
        inverse = np.exp(-2j * np.pi * np.asarray(f, dtype=float) / self.fref)
        h = HOLD_BEFORE_TRANSFER
        return 2 * np.pi * kvco / word * self.period * ((1 - h) * inverse + h * inverse ** 2) / (1 - inverse)

    def open_loop(self, f, word, kvco):
        """L at frequency f for a divide ratio and an oscillator gain in Hz/V."""
        return self.kd * self.filter_z(f) * self.oscillator_z(f, word, kvco)

    def crossover(self, word, kvco):
        """(bandwidth in Hz, phase margin in degrees) at |L| = 1, the phase unwrapped from 100 Hz.

        A sampled loop must cross below half the reference. Where the gain is still one or more
        there, L is real and negative and the loop has no margin: the bandwidth is given as half
        the reference and the margin as 180° plus the phase there, which is zero or less.
        """
        bandwidth, margin = self.crossovers([word], [kvco])
        return float(bandwidth[0]), float(margin[0])

    def crossovers(self, words, kvcos):
        """Arrays of crossover and margin, as crossover() gives them, for each word and its Kvco."""
        words = np.asarray(words, dtype=float)
        kvcos = np.asarray(kvcos, dtype=float)
        if words.shape != kvcos.shape or words.size == 0:
            raise ModelError("every word needs one oscillator gain")
        if not (np.all(kvcos > 0) and np.all(words > 0)):
            raise ModelError("the oscillator gain and the word must be positive")
        low = np.full(words.shape, 1e2)
        high = np.full(words.shape, 0.5 * self.fref)
        if np.any(np.abs(self.open_loop(low, words, kvcos)) <= 1):
            raise ModelError("the loop gain is below one at 100 Hz")
        beyond = np.abs(self.open_loop(high, words, kvcos)) >= 1
        for _ in range(80):
            middle = np.sqrt(low * high)
            above = np.abs(self.open_loop(middle, words, kvcos)) > 1
            low = np.where(above, middle, low)
            high = np.where(above, high, middle)
        bandwidth = np.where(beyond, 0.5 * self.fref, np.sqrt(low * high))
        grid = np.geomspace(1e2, bandwidth, 2000)
        phase = np.unwrap(np.angle(self.open_loop(grid, words, kvcos)), axis=0)
        return bandwidth, 180.0 + np.degrees(phase[-1])

    def closed_loop_bandwidth(self, word, kvco):
        """Frequency in Hz where |L/(1 + L)| falls 3 dB under its value at 100 Hz."""
        return float(self.closed_loop_bandwidths([word], [kvco])[0])

    def closed_loop_bandwidths(self, words, kvcos):
        words = np.asarray(words, dtype=float)
        kvcos = np.asarray(kvcos, dtype=float)
        return closed_loop_bandwidth(lambda f: self.open_loop(f, words, kvcos), high=0.5 * self.fref)


def closed_loop_bandwidth(gain, low=1e2, high=0.5 * FREF, points=4000):
    """Where |L/(1 + L)| first falls 3 dB under its value at low, for each loop that gain describes.

    gain(f) gives the open-loop gains L at frequencies f of shape (m, 1), one column a loop. The
    first grid point under the mark is refined by bisection. A loop that never falls 3 dB by high
    is given high.
    """

    def closed(f):
        value = gain(f)
        return np.abs(value / (1 + value))

    start = closed(np.array([[low]]))[0]
    if not np.all(np.isfinite(start)) or np.any(start <= 0):
        raise ModelError("the closed loop has no finite gain at the lowest frequency")
    mark = start / math.sqrt(2.0)
    grid = np.geomspace(low, high, points)
    under = closed(grid[:, None]) < mark
    fallen = under.any(axis=0)
    first = np.argmax(under, axis=0)
    lower = grid[np.maximum(first - 1, 0)]
    upper = grid[first]
    for _ in range(60):
        middle = np.sqrt(lower * upper)
        below = closed(middle[None, :])[0] < mark
        upper = np.where(below, middle, upper)
        lower = np.where(below, lower, middle)
    return np.where(fallen, np.sqrt(lower * upper), high)


def band_search(counts, target=COUNT_TARGET):
    """The band that the sequencer's search picks from each band's window count at the mid preset, as
    rtl/sequencer.sv runs it.

    The search finds the highest band whose count is not above the target, from band 4 down one bit at
    a time, counting band 0 too when every band runs fast. It takes the nearest band counted, or, when
    the last band counted and the nearest before it lie within one count, counts both again and keeps
    the smaller sum of errors, the last band counted on a tie. The counts here are each window's mean,
    so a recount repeats them. Whether the sequencer keeps the band is band_holds().
    """
    counts = [float(count) for count in counts]
    if len(counts) != 8 or not all(math.isfinite(count) and count >= 0 for count in counts):
        raise ModelError("the band search needs eight finite counts")
    band, bit, result = 4, 2, 0
    best_band, best_error = 4, math.inf
    zero_window = False
    while True:
        error = abs(counts[band] - target)
        next_result = band if counts[band] <= target else result
        nearer = error < best_error
        pick_error, other_error = (error, best_error) if nearer else (best_error, error)
        close = other_error - pick_error <= 1 and band != best_band
        last_best_band, last_best_error = best_band, best_error
        if nearer:
            best_band, best_error = band, error
        result = next_result
        if bit != 0:
            bit -= 1
            band = next_result | (1 << bit)
        elif next_result == 0 and not zero_window:
            zero_window = True
            band = 0
        elif close:
            first_sum, second_sum = 2 * error, 2 * last_best_error
            return last_best_band if second_sum < first_sum else band
        else:
            return band if nearer else last_best_band


def band_holds(mid_count, bottom_count, target=COUNT_TARGET):
    """Whether the sequencer keeps a picked band, from its counts at the mid and at the bottom preset.

    The loop is released from the bottom preset and rises, so the band must count no more than the target
    there. Above the mid preset a band rises less than it does below it (every band at every crossing of
    tt, ss and ff with 1.71 to 1.89 V and -40 to 125 C, make vco-crossings), so the mid count stepped up
    by its distance from the bottom count lies over the band's top, and a target under that step is kept.
    """
    return bottom_count <= target and 2 * mid_count - bottom_count >= target


def search(mid_counts, bottom_count, target=COUNT_TARGET):
    """The band that the sequencer keeps: band_search() on the mid counts, then band_holds() on the picked
    band's mid count and bottom_count(band). Raises CalibrationError where the sequencer sets cal_fail."""
    band = band_search(mid_counts, target)
    bottom = bottom_count(band)
    if not band_holds(mid_counts[band], bottom, target):
        raise CalibrationError(f"band {band} counts {mid_counts[band]:.1f} at the mid preset and {bottom:.1f} "
                               f"at the bottom against {target}, so it does not hold the target")
    return band


def band_centres(bands):
    """{band: Hz at vd = 0}, the measured point where a curve holds one, as the sequencer counts it.

    A least-squares fit through five points misses its own points by a little, enough to turn a word
    that lies midway between two bands from one to the other.
    """
    centres = {}
    for code, band in bands.items():
        at_zero = np.flatnonzero(band.control_v == 0.0)
        centres[code] = float(band.hz[at_zero[0]]) if at_zero.size else float(band.frequency(0.0))
    return centres


def select_band(bands, target_hz, centres=None):
    """The band that the sequencer keeps for the target, from the mean counts at vd = 0 and the picked band's
    count at the bottom preset. Raises CalibrationError where the sequencer sets cal_fail.

    centres ({band: Hz at vd = 0}) defaults to the bands' own curves. With fewer than eight of them
    (a model of one band, say) the band nearest at vd = 0 is taken, ties to the lower band.
    """
    centres = band_centres(bands) if centres is None else centres
    if not centres:
        raise ModelError("no band to choose from")

    def curve(code):
        if code not in bands:
            raise ModelError(f"the search picks band {code} for {target_hz / 1e6:.2f} MHz, which has no curve")
        return bands[code]

    if len(centres) < 8:
        code = min(sorted(centres), key=lambda code: abs(centres[code] - target_hz))
        curve(code)
        return code
    if sorted(centres) != list(range(8)):
        raise ModelError("the band search needs the counts of bands 0 to 7")
    return search([WINDOW * centres[code] / target_hz for code in range(8)],
                  lambda code: WINDOW * float(curve(code).frequency(PRESET_BOTTOM_V)) / target_hz)


def picked_bands(centres, targets_hz):
    """The bands that the search picks for any of the targets, from every band's frequency at vd = 0."""
    if sorted(centres) != list(range(8)):
        raise ModelError("the band search needs the counts of bands 0 to 7")
    return sorted({band_search([WINDOW * centres[code] / target for code in range(8)]) for target in targets_hz})


def word_figures(loop, bands, word):
    """Band, lock point, Kvco, bandwidth and margin at one word."""
    return sweep_words(loop, bands, [word])[0]


def sweep_words(loop, bands, words=WORDS, centres=None):
    """Band, lock point, Kvco, crossover, margin and −3 dB bandwidth at each word, the lock point and
    Kvco from the chosen band's own curve. centres as for select_band()."""
    words = np.asarray(list(words), dtype=float)
    if words.size == 0:
        raise ModelError("no word to sweep")
    centres = band_centres(bands) if centres is None else centres
    codes = np.array([select_band(bands, word * loop.fref, centres) for word in words])
    points = np.zeros(words.size)
    kvcos = np.zeros(words.size)
    for code in set(codes.tolist()):
        chosen = codes == code
        points[chosen] = bands[code].lock_points(words[chosen] * loop.fref)
        kvcos[chosen] = bands[code].slope(points[chosen])
    bandwidths, margins = loop.crossovers(words, kvcos)
    closed = loop.closed_loop_bandwidths(words, kvcos)
    return [{"word": float(word), "band": int(code), "vd": float(vd), "kvco": float(kvco),
             "bandwidth": float(bandwidth), "margin": float(margin), "bw3db": float(bw3db),
             "held": bool(CONTROL_RANGE[0] <= vd <= CONTROL_RANGE[1])}
            for word, code, vd, kvco, bandwidth, margin, bw3db
            in zip(words, codes, points, kvcos, bandwidths, margins, closed)]


def cal_misses(bands, targets_hz):
    """Targets for which the search fails, or whose selected band does not reach them inside the control range."""
    misses = []
    centres = band_centres(bands)
    for target in targets_hz:
        try:
            band = bands[select_band(bands, target, centres)]
        except CalibrationError:
            misses.append(target)
            continue
        low, high = band.frequency(CONTROL_RANGE[0]), band.frequency(CONTROL_RANGE[1])
        if not low <= target <= high:
            misses.append(target)
    return misses


def simulate_runs(loop, bands, words, vd_starts, first_lags_deg, cycles):
    """simulate() for several runs at once, one band, word, start and first lag each; arrays of (runs, cycles)."""
    words = np.asarray(words, dtype=float)
    runs = words.size
    if not (len(bands) == runs and np.size(vd_starts) == runs and np.size(first_lags_deg) == runs):
        raise ModelError("every run needs one band, word, start and first lag")
    groups = {}
    for index, band in enumerate(bands):
        groups.setdefault(id(band), (band, []))[1].append(index)
    groups = [(band, np.array(indices)) for band, indices in groups.values()]

    def frequencies(vd):
        values = np.empty(runs)
        for band, indices in groups:
            values[indices] = band.frequency(vd[indices])
        return values

    period = loop.period
    before = period * TRANSFER_DEG / 360.0
    integral_gain, pole_gain = loop.filter_parts()
    low_limit, high_limit = loop.vd_limits
    vd = np.clip(np.asarray(vd_starts, dtype=float), low_limit, high_limit)
    integral, pole, residue = vd.copy(), np.zeros(runs), np.zeros(runs)

    # divided phase in cycles, so that each first edge lands first_lag_deg after t = 0
    rate = frequencies(vd) / words
    phase = -rate * period * np.asarray(first_lags_deg, dtype=float) / 360.0
    lags = np.full((runs, cycles), np.nan)
    levels = np.zeros((runs, cycles))
    for n in range(cycles):
        # first divided edge in the high phase
        next_edge = np.floor(phase) + 1
        crossing = (next_edge - phase) / rate
        inside = crossing < period / 2
        lags[:, n] = np.where(inside, crossing / period * 360.0, np.nan)
        charge = loop.charge(np.where(inside, lags[:, n], 180.0))
        phase = phase + rate * before

        # transfer and hold, the charge left on Cs kept for the next transfer
        held = charge + residue
        residue = loop.left * held
        moved = held - residue
        integral = integral + integral_gain * moved
        pole = loop.pole * pole + pole_gain * moved
        # Clamp the integral alone at the filter's limits: the pole's part of a kick comes back
        # over the next cycles, and dropping it at a limit would hold a slipping loop there.
        integral = np.minimum(np.maximum(integral, low_limit - pole), high_limit - pole)
        vd = integral + pole
        levels[:, n] = vd
        rate = frequencies(vd) / words
        phase = phase + rate * (period - before)
    return lags, levels


def simulate(loop, band, word, vd_start, first_lag_deg, cycles):
    """Cycle-by-cycle loop with the measured band and charge curve.

    Returns the lag of the first divided edge in each reference cycle (nan where none lands in the
    high phase) and vd after each transfer. The transfer starts TRANSFER_DEG after the reference
    rising edge, and the oscillator follows the new vd from then on.
    """
    lags, levels = simulate_runs(loop, [band], [word], [vd_start], [first_lag_deg], cycles)
    return lags[0], levels[0]


def step_response(loop, band, word, vd_lock, error_deg, cycles=10):
    """Detector lag in each reference cycle after the first divided edge lands error_deg late."""
    lags, _ = simulate(loop, band, word, vd_lock, 90.0 + error_deg, cycles)
    return lags


def locked_at_end(lags, window=100, tolerance_deg=10.0):
    """Whether every lag of the last window lies near 90°."""
    tail = np.asarray(lags)[-window:]
    return bool(np.all(np.isfinite(tail)) and np.all(np.abs(tail - 90.0) < tolerance_deg))


def locks(loop, band, word, vd_start, cycles=2000, window=100, tolerance_deg=10.0):
    """Whether the loop released from vd_start ends locked: every lag of the last window near 90°."""
    lags, levels = simulate(loop, band, word, vd_start, 90.0, cycles)
    return locked_at_end(lags, window, tolerance_deg), lags, levels


def cold_start(loop, bands, words=WORDS, cycles=2000):
    """Words that fail to lock from vd = -0.5 V, and words that lock when started 8 % fast."""
    words = list(words)
    chosen, starts = [], []
    for word in words:
        target = word * loop.fref
        band = bands[select_band(bands, target)]
        # A band that cannot reach 8 % fast starts at the top of the filter's range.
        try:
            fast = min(band.lock_point(1.08 * target), loop.vd_limits[1])
        except ModelError:
            fast = loop.vd_limits[1]
        chosen.append(band)
        starts.append(fast)
    count = len(words)
    lags, _ = simulate_runs(loop, chosen * 2, words * 2, [CONTROL_RANGE[0]] * count + starts, [90.0] * (2 * count),
                            cycles)
    missed = [word for word, run in zip(words, lags[:count]) if not locked_at_end(run)]
    ran_in = [word for word, run in zip(words, lags[count:]) if locked_at_end(run)]
    return missed, ran_in
