"""Loop model."""

import math

import numpy as np
import pytest

from model import pll, spectra

# 800 MHz at word 16, Kvco/f = 0.4 per volt
KVCO = 0.4 * 800e6
TUNING_V = [-0.5, -0.25, 0.0, 0.25, 0.5]
TUNING_HZ = [646e6, 720.3e6, 799.9e6, 879e6, 965.6e6]


def design_loop(**changes):
    values = dict(icp=16.5e-6, cs=1.2e-12, cz=27e-12, cp=0.9e-12)
    values.update(changes)
    return pll.Loop(**values)


def test_crossover_and_margin_of_the_design_values():
    print("crossover of Icp 16.5 uA, Cs 1.2 pF, Cz 27 pF, Cp 0.9 pF, N 16")
    # Above the zero |Z| is T·a/(Cp·(1 − r)) = Cz/(Ct·Cs·fref), so |L| = Icp/π · Cz/(Ct·Cs·fref) · Kvco/(N·f)
    # gives 1.69 MHz, and the zero's own lift brings it to 1.77 MHz. At 1.77 MHz (ωT = 0.222) the margin is
    # the zero 1 − a·z^-1 (72.5 deg), less 1.25 periods of hold (15.9), plus half a period of lead from each
    # of the two sums 1/(1 − z^-1) (2 x 6.4) and 3.1 from the network's pole at z = −0.32: 72.5 deg.
    bandwidth, margin = design_loop().crossover(16, KVCO)
    assert bandwidth == pytest.approx(1.77e6, rel=0.01)
    assert margin == pytest.approx(72.5, abs=0.5)


def test_crossover_follows_the_pump_current():
    print("twice the pump current")
    base, _ = design_loop().crossover(16, KVCO)
    doubled, _ = design_loop(icp=33e-6).crossover(16, KVCO)
    assert doubled / base == pytest.approx(2.0, rel=0.05)


def test_oscillator_integrates_vd_at_low_offsets():
    print("the held ring's phase per volt against 2 pi Kvco/(N s) at 10 kHz")
    loop = design_loop()
    expected = 2 * np.pi * KVCO / (16 * 2j * np.pi * 1e4)
    assert loop.oscillator_z(1e4, 16, KVCO) == pytest.approx(expected, rel=2e-3)


def test_filter_is_the_networks_difference_equation():
    print("vd after a charge sequence, from the coefficients and from the network's recursion")
    loop = design_loop()
    a, r = 27 / 28.2, 27 / 28.2 * (1 - 1.2 / 0.9)
    assert (loop.share, loop.pole) == (pytest.approx(a), pytest.approx(r))
    charges = np.array([1e-13, 0.0, -5e-14, 2e-14, 0.0, 0.0, 3e-14])
    steps, last_step, last_charge = [], 0.0, 0.0
    for charge in charges:
        last_step = r * last_step + (charge - a * last_charge) / 0.9e-12
        last_charge = charge
        steps.append(last_step)
    b, den = loop.filter_coefficients()
    current = charges / loop.period
    levels = np.zeros(charges.size)
    for n in range(charges.size):
        inputs = [current[n - k] if n - k >= 0 else 0.0 for k in range(b.size)]
        outputs = [levels[n - k] if n - k >= 0 else 0.0 for k in range(1, den.size)]
        levels[n] = np.dot(b, inputs) - np.dot(den[1:], outputs)
    assert levels == pytest.approx(np.cumsum(steps), rel=1e-9, abs=1e-12)
    for frequency in (1e4, 3e5, 2e6, 2e7):
        z = np.exp(2j * np.pi * frequency / 50e6)
        assert complex(loop.filter_z(frequency)) == pytest.approx(np.polyval(b[::-1], 1 / z) / np.polyval(den[::-1], 1 / z))
    print("the integral and the pole, summed, against Z(z)")
    integral, pole = loop.filter_parts()
    for frequency in (1e4, 2e6, 2e7):
        inverse = np.exp(-2j * np.pi * frequency / 50e6)
        parts = (integral / (1 - inverse) + pole / (1 - r * inverse)) * loop.period
        assert parts == pytest.approx(complex(loop.filter_z(frequency)))
    # above the zero |Z| is Cz/(Ct·Cs·fref)
    assert abs(loop.filter_z(2e6)) == pytest.approx(27 / 27.9 / (1.2e-12 * 50e6), rel=0.1)


def test_charge_left_on_cs_delays_the_transfer():
    print("a quarter of Cs's voltage left by each transfer, against the recursion and the loop without it")
    left = 0.25
    loop, clean = design_loop(left=left), design_loop()
    b, den = loop.filter_coefficients()
    charge = 1e-13
    current = np.zeros(6)
    current[0] = charge / loop.period
    levels = np.zeros(current.size)
    for n in range(current.size):
        inputs = [current[n - k] if n - k >= 0 else 0.0 for k in range(b.size)]
        outputs = [levels[n - k] if n - k >= 0 else 0.0 for k in range(1, den.size)]
        levels[n] = np.dot(b, inputs) - np.dot(den[1:], outputs)
    moved = charge * (1 - left) * left ** np.arange(current.size)
    assert levels == pytest.approx(_network_levels(clean, moved), rel=1e-9, abs=1e-12)
    print("the charge's first transfer moves three quarters of the clean loop's step")
    band = pll.Band(TUNING_V, TUNING_HZ)
    vd_lock = band.lock_point(800e6)
    _, slow = pll.simulate(loop, band, 16, vd_lock, 105.0, 3)
    _, fast = pll.simulate(clean, band, 16, vd_lock, 105.0, 3)
    assert slow[0] - vd_lock == pytest.approx((1 - left) * (fast[0] - vd_lock), rel=1e-6)
    print("the residue costs margin, and a share of 1 or more fails")
    assert loop.crossover(16, KVCO)[1] < clean.crossover(16, KVCO)[1]
    with pytest.raises(pll.ModelError):
        design_loop(left=1.0)
    with pytest.raises(pll.ModelError):
        design_loop(left=-0.1)


def _network_levels(loop, charges):
    """vd after each transfer of the network from the charges that reach it, by its recursion."""
    r, a = loop.pole, loop.share
    steps, last_step, last_charge = [], 0.0, 0.0
    for charge in charges:
        last_step = r * last_step + (charge - a * last_charge) / loop.cp
        last_charge = charge
        steps.append(last_step)
    return np.cumsum(steps)


def test_detector_charge_is_linear_and_pulls_up_when_cleared():
    loop = design_loop()
    full = 16.5e-6 * 20e-9 / 2
    assert loop.charge(90.0) == pytest.approx(0.0, abs=1e-21)
    assert loop.charge(135.0) == pytest.approx(full / 2)
    assert loop.charge(45.0) == pytest.approx(-full / 2)
    assert loop.charge(270.0) == pytest.approx(full)
    print("detector gain Icp/pi")
    assert loop.kd == pytest.approx(16.5e-6 / math.pi)


def test_band_selection_picks_the_nearest_centre_in_both_orders():
    lower = pll.Band(TUNING_V, TUNING_HZ)
    upper = pll.Band(TUNING_V, [f * 1.25 for f in TUNING_HZ])
    assert pll.select_band({0: lower, 1: upper}, 820e6) == 0
    assert pll.select_band({0: upper, 1: lower}, 820e6) == 1
    assert pll.select_band({0: lower, 1: upper}, 950e6) == 1


def test_lock_point_and_local_gain():
    band = pll.Band(TUNING_V, TUNING_HZ)
    vd = band.lock_point(800e6)
    assert vd == pytest.approx(0.0, abs=0.01)
    assert band.slope(vd) == pytest.approx(319e6, rel=0.03)
    with pytest.raises(pll.ModelError):
        band.lock_point(5e9)


def test_horner_gives_polyval_exactly():
    print("polynomials of degree 0, 1 and 3 at an array and at a scalar")
    for coefficients in ([2.5], [1.5, -0.25], [0.3, -1.2, 310e6, 766e6]):
        points = np.linspace(-0.6, 0.6, 13)
        assert np.array_equal(pll.horner(coefficients, points), np.polyval(coefficients, points))
        assert np.shape(pll.horner(coefficients, points)) == points.shape
        assert pll.horner(coefficients, 0.25) == np.polyval(coefficients, 0.25)
    assert pll.horner([1.0, -2.0, 1.0], 3.0) == 4.0


def test_cal_misses_count_targets_outside_every_reach():
    print("one band of 646 to 966 MHz against targets inside and outside it")
    bands = {0: pll.Band(TUNING_V, TUNING_HZ)}
    assert pll.cal_misses(bands, [700e6, 800e6, 950e6]) == []
    assert pll.cal_misses(bands, [600e6, 800e6, 1000e6]) == [600e6, 1000e6]


def test_cold_start_from_the_bottom_locks_and_a_fast_start_runs_away():
    print("release from -0.5 V and from 8 % fast at word 16")
    loop = design_loop()
    band = pll.Band(TUNING_V, TUNING_HZ)
    locked, lags, levels = pll.locks(loop, band, 16, -0.5)
    assert locked
    assert levels[-1] == pytest.approx(band.lock_point(800e6), abs=0.01)
    locked, _, levels = pll.locks(loop, band, 16, band.lock_point(1.08 * 800e6))
    assert not locked
    # held at the clamp, which each transfer's kick leaves by up to 0.35 V
    assert np.min(levels[-100:]) > band.lock_point(800e6) + 0.25
    assert np.max(levels[-100:]) == pytest.approx(loop.vd_limits[1])


def test_step_response_corrects_a_late_edge():
    print("first divided edge 15 degrees late")
    loop = design_loop()
    band = pll.Band(TUNING_V, TUNING_HZ)
    lags = pll.step_response(loop, band, 16, band.lock_point(800e6), 15.0, 40)
    assert lags[0] == pytest.approx(105.0, abs=0.01)
    assert lags[1] < lags[0]
    assert abs(lags[-1] - 90.0) < 3.0
    early = pll.step_response(loop, band, 16, band.lock_point(800e6), -15.0, 3)
    assert early[1] > early[0]


def test_jitter_of_a_flat_spectrum():
    print("-100 dBc/Hz from 10 kHz to 25 MHz at 800 MHz")
    offsets = np.geomspace(1e4, 2.5e7, 35)
    psd = spectra.ssb_to_phase_psd(np.full(offsets.size, -100.0))
    # sqrt(2e-10 · (2.5e7 − 1e4)) / (2π · 800 MHz)
    assert spectra.jitter_s(offsets, psd, 800e6) == pytest.approx(14.07e-12, rel=0.005, abs=0)


def test_jitter_of_a_falling_spectrum():
    print("20 dB a decade from -60 dBc/Hz at 10 kHz")
    offsets = np.geomspace(1e4, 2.5e7, 35)
    psd = spectra.ssb_to_phase_psd(-60.0 - 20 * np.log10(offsets / 1e4))
    # 2e-6 · 1e8 · (1/1e4 − 1/2.5e7) rad²
    expected = math.sqrt(2e-6 * 1e8 * (1e-4 - 1 / 2.5e7)) / (2 * math.pi * 800e6)
    assert spectra.jitter_s(offsets, psd, 800e6) == pytest.approx(expected, rel=0.005)


def test_ring_noise_is_suppressed_inside_the_loop():
    loop = design_loop()
    offsets = np.array([1e4, 1e5, 1e7, 2.5e7])
    gains = spectra.transfers(loop, offsets, 16, KVCO)
    assert gains["oscillator"][0] < 1e-3
    assert gains["oscillator"][2] == pytest.approx(1.0, abs=0.3)
    # at half the reference L is real, so the ring's noise there is multiplied by 1/(1 + L)^2
    nyquist = complex(loop.open_loop(2.5e7, 16, KVCO))
    assert abs(nyquist.imag) < 1e-9 * abs(nyquist)
    assert gains["oscillator"][3] == pytest.approx(1 / (1 + nyquist.real) ** 2)
    print("pump noise at low offsets is multiplied by (N/Kd)^2")
    assert gains["current"][0] == pytest.approx((16 * math.pi / 16.5e-6) ** 2, rel=0.01)


def test_ktc_current_of_one_capacitor():
    # kT·C at 300 K and 1 pF is 4.14e-33 C², so 2·kT·C·fref is 4.14e-25 A²/Hz
    psd = spectra.sampled_ktc_current_psd([1e-12], [1], 300 - 273.15, 50e6)
    assert psd == pytest.approx(2 * 1.380649e-23 * 300 * 1e-12 * 50e6, abs=0)


def test_spur_of_a_known_tone():
    print("phase tone of 0.02 rad peak at 6.25 MHz, each sideband -40 dBc")
    samples = np.arange(1 << 14)
    phase = 0.02 * np.sin(2 * np.pi * 6.25e6 * samples / 50e6) + 1e-7 * np.cos(2 * np.pi * 1e6 * samples / 50e6)
    offsets, _, tones = spectra.spectrum(phase, 50e6)
    offset, level = spectra.worst_tone(offsets, tones, 1e4)
    assert offset == pytest.approx(6.25e6)
    assert level == pytest.approx(-40.0, abs=0.2)


def test_worst_tone_in_both_orders():
    samples = np.arange(1 << 14)
    first = 0.02 * np.sin(2 * np.pi * 1e6 * samples / 50e6)
    second = 0.002 * np.sin(2 * np.pi * 5e6 * samples / 50e6)
    for phase, where in ((first + second, 1e6), (first / 10 + second * 10, 5e6)):
        offsets, _, tones = spectra.spectrum(phase, 50e6)
        assert spectra.worst_tone(offsets, tones, 1e4)[0] == pytest.approx(where, rel=1e-3)


def test_phase_loop_matches_the_closed_loop():
    print("500 kHz phase wobble at the detector through the sampled loop")
    loop = design_loop()
    count = 8192
    tone = 50e6 * 80 / count
    wobble = 1e-3 * np.sin(2 * np.pi * tone * np.arange(count) / 50e6)
    output = spectra.phase_loop(loop, 16, KVCO, wobble)[count // 2:]

    def amplitude(values):
        return abs(np.sum(values * np.exp(-2j * np.pi * tone * np.arange(values.size) / 50e6))) * 2 / values.size

    gain = loop.open_loop(tone, 16, KVCO)
    assert amplitude(output) / amplitude(wobble[count // 2:]) == pytest.approx(abs(16 * gain / (1 + gain)), rel=0.01)


def test_divider_phase_of_a_known_sequence():
    phase = spectra.divider_phase([16, 17, 15, 16], 16)
    assert np.allclose(phase, 2 * np.pi / 16 * np.array([0, 0, 1, 0]))


def test_missing_and_garbled_inputs_fail():
    with pytest.raises(pll.ModelError):
        design_loop(cs=-1e-12)
    with pytest.raises(pll.ModelError):
        design_loop(icp=float("nan"))
    with pytest.raises(pll.ModelError):
        pll.Band(TUNING_V, [646e6, float("nan"), 799.9e6, 879e6, 965.6e6])
    with pytest.raises(pll.ModelError):
        pll.Band(TUNING_V, TUNING_HZ[::-1])
    with pytest.raises(pll.ModelError):
        pll.Band([0.0], [800e6])
    with pytest.raises(pll.ModelError):
        spectra.integrate([1e5, 1e6], [1e-10, 1e-10])
    with pytest.raises(pll.ModelError):
        spectra.integrate([1e4, 2.5e7], [1e-10, -1e-10])
    with pytest.raises(pll.ModelError):
        pll.select_band({}, 800e6)
    with pytest.raises(pll.ModelError):
        spectra.output_phase_noise(design_loop(), np.array([1e4, 2.5e7]), 16, KVCO)


def test_fractional_spur_of_the_dithered_mash():
    print("word 16.25 through the design loop")
    loop = design_loop()
    offset, level, _, _ = spectra.fractional(loop, 16, 1 << 14, KVCO, length=1 << 13, settle=1024)
    assert -90.0 < level < -30.0
    assert 0 < offset <= 25e6


def test_jitter_of_a_record_spectrum():
    print("white record spectrum of 1e-10 rad²/Hz on a 1 kHz grid")
    offsets = np.arange(0, 25.001e6, 1e3)
    # 1e-10 · (2.5e7 − 1e4) rad² at 800 MHz
    expected = math.sqrt(1e-10 * 2.499e7) / (2 * math.pi * 800e6)
    assert spectra.record_jitter_s(offsets, np.full(offsets.size, 1e-10), 800e6) == pytest.approx(expected, rel=0.002)
    with pytest.raises(pll.ModelError):
        spectra.record_jitter_s(offsets[:1000], np.full(1000, 1e-10), 800e6)


def test_a_loop_too_fast_for_its_reference_shows_no_margin():
    print("ten times the oscillator gain")
    bandwidth, margin = design_loop().crossover(16, 10 * KVCO)
    assert bandwidth == pytest.approx(25e6)
    assert margin < 1e-6


def test_an_unstable_loop_refuses_a_spur_figure():
    print("ten times the oscillator gain, so the sampled loop diverges")
    with pytest.raises(pll.ModelError):
        spectra.fractional(design_loop(), 16, 1 << 14, 10 * KVCO, length=1 << 12, settle=512)


def test_cold_start_of_a_band_that_cannot_reach_8_percent_fast():
    print("a band that cannot reach 8 % fast within 2 V, started at the top of the filter")
    narrow = pll.Band(TUNING_V, [790e6, 795e6, 800e6, 805e6, 810e6])
    missed, ran_in = pll.cold_start(design_loop(vd_limits=(-0.65, 0.65)), {4: narrow}, words=[16], cycles=600)
    assert ran_in == []


def test_fractional_record_leaves_out_the_pipeline_fill(monkeypatch):
    print("word 16.75: the record starts with the modulator's own sequence, not the fill")
    from model import mash
    captured = {}

    def record(loop, words, kvcos, input_phases):
        captured["phase"] = np.asarray(input_phases)[0]
        return np.zeros(np.shape(input_phases))

    monkeypatch.setattr(spectra, "phase_loops", record)
    spectra.fractional(design_loop(), 16, 49152, KVCO, length=1 << 10, settle=64)
    unpipelined = 16 + mash.mash_carries(49152, length=(1 << 10) + 64)[2]
    assert np.allclose(captured["phase"], spectra.divider_phase(unpipelined, 16.75))


def test_word_grid_holds_every_sixty_fourth_from_12_to_20():
    print("words 12 to 20 in 1/64 steps")
    words = pll.word_grid()
    assert words.size == 513
    assert words[0] == 12.0 and words[-1] == 20.0
    assert np.all(np.diff(words) == 1 / 64)
    assert 16.25 in words and 19.78125 in words and 16.0 in words


def ladder(errors, target=256.0):
    """Eight rising counts with the given signed distances from the target."""
    return [target + error for error in errors]


def test_band_search_takes_the_nearer_of_unequal_counts_in_both_orders():
    print("bands 3 and 4 about the target, each nearer in turn")
    assert pll.band_search(ladder([-120, -90, -60, -10, +5, +40, +80, +130])) == 4
    assert pll.band_search(ladder([-120, -90, -60, -5, +10, +40, +80, +130])) == 3
    print("bands 5 and 6, each nearer in turn")
    assert pll.band_search(ladder([-200, -150, -120, -90, -40, -6, +20, +60])) == 5
    assert pll.band_search(ladder([-200, -150, -120, -90, -40, -20, +6, +60])) == 6
    print("the top and bottom bands")
    assert pll.band_search(ladder([-200, -150, -120, -90, -70, -50, -30, -8])) == 7
    assert pll.band_search(ladder([+2, +30, +60, +90, +120, +150, +180, +210])) == 0
    assert pll.band_search(ladder([-9, +7, +60, +90, +120, +150, +180, +210])) == 1


def test_band_search_recounts_two_bands_within_a_count():
    print("bands 3 and 4 within one count: the recount keeps the nearer, in both orders")
    assert pll.band_search(ladder([-120, -90, -60, -5.2, +5.8, +40, +80, +130])) == 3
    assert pll.band_search(ladder([-120, -90, -60, -5.8, +5.2, +40, +80, +130])) == 4
    print("an exact tie goes to the band counted last: 3 below band 4, 5 above it")
    assert pll.band_search(ladder([-120, -90, -60, -7, +7, +40, +80, +130])) == 3
    assert pll.band_search(ladder([-200, -150, -120, -90, -7, +7, +40, +80])) == 5


def test_band_search_refuses_garbled_counts():
    with pytest.raises(pll.ModelError):
        pll.band_search([250.0] * 7)
    with pytest.raises(pll.ModelError):
        pll.band_search(ladder([-120, -90, -60, float("nan"), +5, +40, +80, +130]))


def test_band_holds_from_its_bottom_to_its_mid_count_stepped_up():
    print("band 0 at ff, 125 C and 1.89 V at word 12: 292.9 counts at the mid preset, 237.9 at -0.5 V")
    assert pll.band_holds(292.9, 237.9)
    print("a bottom count over the target: the loop released there cannot come down to it")
    assert not pll.band_holds(292.9, 256.5)
    assert pll.band_holds(292.9, 256.0)
    print("a slow band: 230 at mid and 190 at the bottom steps up to 270, and 220 and 190 to 250")
    assert pll.band_holds(230.0, 190.0)
    assert not pll.band_holds(220.0, 190.0)
    print("the ring at half speed: 128 and 104 step up to 152")
    assert not pll.band_holds(128.0, 104.0)


def test_search_keeps_a_far_band_that_holds_the_target_and_refuses_one_that_does_not():
    print("every band fast at word 12, band 0 nearest at 36.9 counts")
    counts = ladder([+36.9, +66.3, +105, +153, +214, +296, +415, +565])
    assert pll.search(counts, lambda band: 237.9 if band == 0 else math.nan) == 0
    with pytest.raises(pll.CalibrationError):
        pll.search(counts, lambda band: 260.0)
    print("every band slow at half speed")
    with pytest.raises(pll.CalibrationError):
        pll.search(ladder([-200, -190, -180, -170, -160, -150, -140, -128]), lambda band: 104.0)


def test_band_search_agrees_with_the_nearest_count_on_random_ladders():
    print("2000 random rising ladders: the search's pick against the nearest count")
    generator = np.random.default_rng(7)
    for _ in range(2000):
        counts = np.sort(generator.uniform(150, 400, 8))
        errors = np.abs(counts - 256)
        assert pll.band_search(counts) == int(np.argmin(errors))


def test_select_band_counts_each_curve_at_vd_0():
    print("eight bands 15 % apart, counted over 256 reference cycles at word 16")
    bands = {code: pll.Band(TUNING_V, [f * 1.15 ** (code - 4) for f in TUNING_HZ]) for code in range(8)}
    assert pll.select_band(bands, 800e6) == 4
    assert pll.select_band(bands, 1.15 * 800e6) == 5
    assert pll.select_band(bands, 0.9 * 800e6) == 3
    # band 4 at 799.9 MHz counts 255.97 at word 16, band 3 at 695.6 MHz counts 222.6
    assert pll.WINDOW * 799.9e6 / 800e6 == pytest.approx(255.97, abs=0.01)


def test_select_band_keeps_band_0_far_above_600_mhz_while_its_bottom_lies_under():
    print("the ring at ff, 125 C and 1.89 V (vco bench): band 0 557.1 MHz at -0.5 V, 685.7 at 0, 794.3 at +0.5")
    ends = [(557.11, 685.73, 794.33), (612.70, 755.37, 874.74), (685.52, 846.16, 979.16), (775.06, 958.05, 1106.90),
            (895.20, 1101.29, 1263.04), (1057.26, 1295.15, 1472.89), (1303.03, 1572.60, 1758.92),
            (1644.88, 1923.09, 2103.50)]
    bands = {code: pll.Band([-0.5, 0.0, 0.5], [hz * 1e6 for hz in points]) for code, points in enumerate(ends)}
    assert pll.select_band(bands, 600e6) == 0
    assert pll.cal_misses(bands, 50e6 * pll.word_grid()) == []
    print("the same band 0 raised 8 %: its bottom then lies over 600 MHz, and the search refuses it")
    bands[0] = pll.Band([-0.5, 0.0, 0.5], [hz * 1.08e6 for hz in ends[0]])
    with pytest.raises(pll.CalibrationError):
        pll.select_band(bands, 600e6)


def test_sweep_takes_each_words_own_band_and_slope():
    print("every word on the grid: the searched band, its own lock point and slope")
    bands = {code: pll.Band(TUNING_V, [f * (1 + 0.01 * code) * 1.15 ** (code - 4) for f in TUNING_HZ])
             for code in range(8)}
    for code in range(8):
        # give each band a slope of its own, so that a borrowed curve shows
        bands[code] = pll.Band(TUNING_V, [bands[code].hz[2] + (f - 799.9e6) * (1 + 0.1 * code) for f in TUNING_HZ])
    rows = pll.sweep_words(design_loop(), bands, pll.word_grid()[::16])
    assert len(rows) == 33
    for row in rows:
        target = row["word"] * 50e6
        assert row["band"] == pll.select_band(bands, target)
        assert bands[row["band"]].frequency(row["vd"]) == pytest.approx(target, rel=1e-9)
        assert row["kvco"] == pytest.approx(float(bands[row["band"]].slope(row["vd"])))
        bandwidth, margin = design_loop().crossover(row["word"], row["kvco"])
        assert (row["bandwidth"], row["margin"]) == (pytest.approx(bandwidth), pytest.approx(margin))


def test_closed_loop_bandwidth_of_a_first_order_loop():
    print("L = fc/(j f): |L/(1 + L)| is 3 dB down at fc exactly, for fc of 1 and 2.5 MHz")
    corners = np.array([1e6, 2.5e6])
    found = pll.closed_loop_bandwidth(lambda f: corners / (1j * f))
    assert found == pytest.approx(corners, rel=1e-6)


def test_closed_loop_bandwidth_of_a_second_order_loop():
    print("type-2 loop, fn 1 MHz, damping 0.707: 3 dB at fn·sqrt(1 + 2ζ² + sqrt((1 + 2ζ²)² + 1)) = 2.058 MHz")
    natural, damping = 1e6, 0.707

    def gain(f):
        s = 2j * np.pi * f / (2 * np.pi * natural)
        return (1 + 2 * damping * s) / s ** 2

    expected = natural * math.sqrt(1 + 2 * damping ** 2 + math.sqrt((1 + 2 * damping ** 2) ** 2 + 1))
    assert expected == pytest.approx(2.058e6, rel=1e-3)
    assert pll.closed_loop_bandwidth(gain)[0] == pytest.approx(expected, rel=1e-6)
    print("a loop that never falls 3 dB by half the reference is given half the reference")
    assert pll.closed_loop_bandwidth(lambda f: 1e9 / (1j * f + 0 * f))[0] == pytest.approx(25e6)


def test_closed_loop_bandwidth_of_the_design_loop_lies_above_its_crossover():
    print("design loop at word 16: the peaking type-2 loop's 3 dB point lies above |L| = 1")
    loop = design_loop()
    bandwidth, _ = loop.crossover(16, KVCO)
    closed = loop.closed_loop_bandwidth(16, KVCO)
    assert 1.1 * bandwidth < closed < 2.5 * bandwidth
    gain = loop.open_loop(closed, 16, KVCO)
    low = loop.open_loop(1e2, 16, KVCO)
    assert abs(gain / (1 + gain)) == pytest.approx(abs(low / (1 + low)) / math.sqrt(2), rel=1e-6)


def test_runs_together_match_each_run_alone():
    print("a bottom start and a late step at two words, run together and alone")
    loop = design_loop()
    lower = pll.Band(TUNING_V, TUNING_HZ)
    upper = pll.Band(TUNING_V, [f * 1.2 for f in TUNING_HZ])
    lags, levels = pll.simulate_runs(loop, [lower, upper], [16, 19], [-0.5, 0.1], [90.0, 110.0], 300)
    for index, (band, word, start, lag) in enumerate(((lower, 16, -0.5, 90.0), (upper, 19, 0.1, 110.0))):
        alone = pll.simulate(loop, band, word, start, lag, 300)
        assert np.array_equal(lags[index], alone[0], equal_nan=True)
        assert np.array_equal(levels[index], alone[1])


def test_fractional_records_together_match_each_alone():
    print("words 16.25 and 16.5 through the design loop, together and alone")
    loop = design_loop()
    together = spectra.fractional_runs(loop, 16, [1 << 14, 1 << 15], [KVCO, 1.1 * KVCO], length=1 << 12, settle=256)
    for (fraction, kvco), result in zip(((1 << 14, KVCO), (1 << 15, 1.1 * KVCO)), together):
        alone = spectra.fractional(loop, 16, fraction, kvco, length=1 << 12, settle=256)
        assert alone[:2] == result[:2]
        assert np.array_equal(alone[3], result[3])


def test_picked_bands_are_those_the_search_takes_for_some_word():
    print("bands at 476 to 1330 MHz at vd = 0 against words 12 to 20: bands 2 to 6")
    centres = dict(enumerate([475.7e6, 524.8e6, 586.4e6, 662.6e6, 765.6e6, 897.9e6, 1082e6, 1330e6]))
    assert pll.picked_bands(centres, 50e6 * pll.word_grid()) == [2, 3, 4, 5, 6]
    assert pll.picked_bands(centres, [800e6]) == [4]
    with pytest.raises(pll.ModelError):
        pll.picked_bands({code: hz for code, hz in centres.items() if code != 7}, [800e6])
    print("a band that the search picks but has no curve")
    bands = {4: pll.Band(TUNING_V, TUNING_HZ)}
    with pytest.raises(pll.ModelError):
        pll.select_band(bands, 1000e6, centres)
    assert pll.select_band(bands, 800e6, centres) == 4


def test_band_centres_take_the_measured_point_at_vd_0():
    print("five points whose cubic fit misses the one at vd = 0 by 0.5 MHz")
    hz = [646e6, 720.3e6, 800.5e6, 879e6, 965.6e6]
    band = pll.Band(TUNING_V, hz)
    assert abs(float(band.frequency(0.0)) - 800.5e6) > 1e5
    assert pll.band_centres({4: band})[4] == 800.5e6
    print("a curve without vd = 0 takes its fit there")
    shifted = pll.Band([-0.5, -0.1, 0.2, 0.5], [646e6, 770e6, 848e6, 965.6e6])
    assert pll.band_centres({4: shifted})[4] == pytest.approx(float(shifted.frequency(0.0)))
