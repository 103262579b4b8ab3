"""Planq loop model bench."""

import argparse
import json
import math
import pathlib
import resource
import sys

import numpy as np

import blocks
import measure
import phase_noise
from bench import (BANDS, CONTROL_POINTS, FREF, RING_PERIODS, RING_SETTLE, BenchError, Run, report, ring_frequencies,
                   windowed_ring)
from model import mash, pll, spectra

# Four points a band and a 50 ps charge step. Against five points and 25 ps at tt (model_check run
# of the bench that set them) the Kvco at every word's lock point moved by 0.64 % at most, where
# dropping +0.25 V as well would have moved it 2.24 %, and Icp, Cs, Cz and Cp by 0.13 % at most.
# A 100 ps step raised the least bandwidth at tt by 0.7 %, nearly all of its 0.8 % over the row's
# 1 MHz, so the model bench keeps 50 ps. The gain bench's 200 ps moved Icp by +0.87 %, Cs and Cz
# by -1.7 % and every bandwidth extreme by +2.6 % at most (model_check run at tt). At ss and -40 C
# its run beside the 100 ps one read both bandwidth extremes about 5 % higher, and its rows at the
# crossings stay 13 % or more inside their limits.
MODEL_POINTS = (-0.5, 0.0, 0.25, 0.5)
CHARGE_STEP = 50e-12
GAIN_CHARGE_STEP = 200e-12
CHECK_STEPS = (25e-12, 50e-12, 100e-12, 200e-12)
# The ring noise runs at 20 ps gave the same 11.23 ps of integer jitter at tt as at 10 ps, each
# source's part within 0.005 ps (model_check run).
NOISE_STEP = 20e-12
CHECK_NOISE_STEPS = (10e-12, NOISE_STEP)
# Each band's frequency at vd = 0 as a share of band 7's, and each point's as a share of its
# band's at vd = 0, from the model run at tt. At ss and ff and at both crossings the shares of
# band 0 lay within 5 % of these and the shape within 7 % (model and model_gain runs).
LADDER = (0.358, 0.395, 0.441, 0.498, 0.576, 0.675, 0.814, 1.0)
SHAPE = ((-0.5, 0.815), (0.0, 1.0), (0.25, 1.075), (0.5, 1.145))
PROBE = (7, 0.0)
# A point's window holds RING_PERIODS periods after RING_SETTLE at its predicted frequency over
# WINDOW_MARGIN, at WINDOW_STEPS steps a period of the prediction times WINDOW_MARGIN. A point
# outside that runs again with a window from its own edges. Against the deck's own windows
# (about 100 steps a period) every point at tt moved by 0.19 % at most, the Kvco at each word's
# lock point by 0.36 %, and the bandwidth extremes by 0.3 %, with 6 of 513 words on the
# neighbouring band (model_check run).
WINDOW_MARGIN = 1.12
WINDOW_STEPS = 40
EXTREMES = (("bw_min", "bandwidth", min, 1e6, "mhz"), ("bw_max", "bandwidth", max, 1e6, "mhz"),
            ("pm_min", "margin", min, 1.0, "deg"),
            ("bw3db_min", "bw3db", min, 1e6, "mhz"), ("bw3db_max", "bw3db", max, 1e6, "mhz"))


def progress(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def shape(vd):
    """A point's frequency as a share of its band's at vd = 0, on straight lines between SHAPE's points."""
    volts, shares = zip(*SHAPE)
    return float(np.interp(vd, volts, shares))


def predicted_window(hz, margin=WINDOW_MARGIN):
    """(stop time, largest step) of a point predicted to run at hz."""
    return RING_SETTLE + RING_PERIODS * margin / hz, 1.0 / (WINDOW_STEPS * margin * hz)


def retry_window(stop, step, edges):
    """(stop time, largest step) for a second run of a point from the rising edges of its first.

    The window is the prediction's about the frequency that the edges show, with a margin of a
    quarter, and never shorter or coarser than the first. With fewer than three edges it is three
    times as long.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        return RING_SETTLE + 3 * (stop - RING_SETTLE), step
    again_stop, again_step = predicted_window(measure.mean_frequency(edges), 1.25)
    return max(stop, again_stop), min(step, again_step)


def windowed_frequencies(run, name, predicted):
    """{(band, vd): Hz} of each point of predicted ({point: Hz}) on the settled ring deck, in its predicted window.

    A point with fewer than RING_PERIODS periods after RING_SETTLE, or over the frequency that set its
    step, runs once more in a window from its own edges. One that still falls short stops the bench.
    """
    windows = {point: predicted_window(predicted[point]) for point in sorted(predicted)}
    return windowed_ring(run, name, windows, WINDOW_STEPS, lambda point, window, edges: retry_window(*window, edges))


def tuning_curves(run, points, targets_hz=None):
    """({band: {vd: Hz}}, {band: Hz at vd = 0}): every band at vd = 0, then the other points of every
    band, or only of the bands that the search picks for some target.

    Band 7 at vd = 0 runs first in the deck's own window. Every other point runs in a window
    predicted from it, a band's centre by LADDER and any other point from its centre by SHAPE.
    """
    measured = ring_frequencies(run, "ring_probe", [PROBE])
    probe_hz = measured[PROBE]
    centres = {(band, 0.0): probe_hz * LADDER[band] / LADDER[PROBE[0]] for band in BANDS if (band, 0.0) != PROBE}
    measured.update(windowed_frequencies(run, "ring_centres", centres))
    centres = {band: measured[(band, 0.0)] for band in BANDS}
    bands = list(BANDS) if targets_hz is None else pll.picked_bands(centres, targets_hz)
    others = {(band, vd): centres[band] * shape(vd) for band in bands for vd in points if vd != 0.0}
    measured.update(windowed_frequencies(run, "ring_curves", others))
    curves = {band: {vd: measured.get((band, vd)) for vd in points} for band in bands}
    return blocks.checked_curves(curves, points, bands), centres


def spur_fractions():
    """Fractions of 2^16 swept for spurs: near each integer, eighths, quarters, half, and a few between."""
    modulus = mash.MODULUS
    return sorted({1 << 6, modulus - (1 << 6), modulus // 8, modulus // 4, 3 * modulus // 8, modulus // 2,
                   5 * modulus // 8, 3 * modulus // 4, 7 * modulus // 8, 1 << 10, modulus // 3})


def plant_table(command, corner, curves, icp, loop_model, presets, limits):
    """The plant table of the logic bench, as a dict ready for JSON."""
    control = sorted(next(iter(curves.values())))
    return {"made_by": command,
            "corner": corner,
            "fref_hz": FREF,
            "control_v": control,
            "band_hz": [[float(curves[band][vd]) for vd in control] for band in BANDS],
            "icp_a": [float(value) for value in icp],
            "cs_f": loop_model.cs,
            "cz_f": loop_model.cz,
            "cp_f": loop_model.cp,
            "preset_v": {"mid": presets["mid"], "bottom": presets["bottom"]},
            "hold_drift_v_per_s": limits["hold_drift"],
            "vd_limits": [limits["lowest"], limits["highest"]]}


def integer_jitter(run, loop_model, row, pumped, filtered, step=phase_noise.RUN_STEP, suffix=""):
    """Jitter in s at the row's word with every source through its own transfer, printing each part,
    each figure's name ending in suffix."""
    ring = phase_noise.phase_noise(run, row["band"], row["vd"], step)
    offsets = np.asarray(phase_noise.OFFSETS_HZ, dtype=float)
    pump_psd = blocks.pump_input_psd(pumped["noise_up"], pumped["noise_down"])
    capacitors, events = blocks.ktc_events(pumped["capacitances"])
    ktc = spectra.sampled_ktc_current_psd(capacitors, events, run.temperature, FREF)
    control_psd = np.interp(offsets, filtered["noise_hz"], filtered["noise"])
    groups = {name: values for name, values in ring.items() if name != "total"}
    noise = spectra.output_phase_noise(loop_model, offsets, row["word"], row["kvco"], ring_dbc=groups,
                                       current_psd={"pump": pump_psd, "ktc": ktc},
                                       control_psd={"filter": control_psd})
    carrier = row["word"] * FREF
    for name, psd in noise.items():
        if name != "total":
            report(f"jitter_{name.replace(' ', '_')}_ps{suffix}", spectra.jitter_s(offsets, psd, carrier) * 1e12)
    at_1m = int(np.argmin(abs(offsets - 1e6)))
    report(f"ring_pn_1m_dbc{suffix}", float(ring["total"][at_1m]))
    report(f"ktc_pa_per_rthz{suffix}", math.sqrt(ktc) * 1e12)
    report(f"pump_pa_per_rthz{suffix}", math.sqrt(pump_psd) * 1e12)
    total = spectra.jitter_s(offsets, noise["total"], carrier)
    report(f"jitter_ps{suffix}", total * 1e12)
    np.savetxt(run.folder / f"phase_noise_out{suffix}.txt",
               np.column_stack([offsets] + [noise[name] for name in noise]),
               header="offset_hz " + " ".join(name.replace(" ", "_") for name in noise))
    return total


def fractional_sweep(loop_model, bands, word_int=16):
    """((fraction, dBc, offset) of the worst tone, worst quantization jitter in s) over the spur fractions."""
    fractions = spur_fractions()
    centres = pll.band_centres(bands)
    targets = [(word_int + fraction / mash.MODULUS) * FREF for fraction in fractions]
    kvcos = []
    for target in targets:
        band = bands[pll.select_band(bands, target, centres)]
        kvcos.append(float(band.slope(band.lock_point(target))))
    worst = (None, -math.inf, None)
    worst_jitter = 0.0
    records = spectra.fractional_runs(loop_model, word_int, fractions, kvcos)
    for fraction, target, record in zip(fractions, targets, records):
        # A loop that diverges holds no lock, so its tone is taken at the carrier's level.
        if isinstance(record, pll.ModelError):
            print(f"model: fraction {fraction}/65536: {record}, tone taken as 0 dBc", file=sys.stderr)
            return (fraction, 0.0, 0.0), math.inf
        offset, level, offsets, psd = record
        quantization = spectra.record_jitter_s(offsets, psd, target)
        print(f"model: fraction {fraction}/65536 worst tone {level:.1f} dBc at {offset / 1e6:.3f} MHz, "
              f"quantization jitter {quantization * 1e12:.1f} ps", file=sys.stderr)
        worst_jitter = max(worst_jitter, quantization)
        if level > worst[1]:
            worst = (fraction, level, offset)
    return worst, worst_jitter


def point_name(vd):
    return f"{'m' if vd < 0 else 'p'}{abs(round(vd * 100)):02d}"


def report_curves(curves, centres=None):
    centres = {band: curve[0.0] for band, curve in curves.items()} if centres is None else centres
    for band, hz in sorted(centres.items()):
        report(f"band{band}_mhz", hz / 1e6, 5)
    for band in sorted(curves):
        for vd, hz in sorted(curves[band].items()):
            if vd != 0.0:
                report(f"band{band}_{point_name(vd)}_mhz", hz / 1e6, 5)


def extremes(rows):
    """{name: the row that sets it} of each figure in EXTREMES, the first such word on a tie."""
    if not rows:
        raise pll.ModelError("no word to take an extreme of")
    return {name: pick(rows, key=lambda row: row[key]) for name, key, pick, _, _ in EXTREMES}


def report_words(run, rows):
    """Print the extremes over every word, each with the word, band and vd that set it, and keep every row."""
    np.savetxt(run.folder / "words.txt",
               [[row["word"], row["band"], row["vd"], row["kvco"], row["bandwidth"], row["margin"], row["bw3db"]]
                for row in rows],
               header="word band vd_v kvco_hz_per_v crossover_hz margin_deg bw3db_hz", fmt="%.8g")
    for row in rows:
        if row["word"] == round(row["word"]):
            print(f"model: word {row['word']:g} band {row['band']} vd {row['vd']:+.3f} V "
                  f"Kvco {row['kvco'] / 1e6:.0f} MHz/V bandwidth {row['bandwidth'] / 1e6:.3f} MHz "
                  f"(-3 dB {row['bw3db'] / 1e6:.3f} MHz) margin {row['margin']:.1f} deg", file=sys.stderr)
    chosen = extremes(rows)
    for name, key, _, scale, unit in EXTREMES:
        row = chosen[name]
        report(f"{name}_{unit}", row[key] / scale)
        shown = "MHz" if unit == "mhz" else unit
        print(f"model: {name} {row[key] / scale:.4g} {shown} at word {row['word']:g} "
              f"({row['word'] * FREF / 1e6:.2f} MHz), band {row['band']}, vd {row['vd']:+.3f} V", file=sys.stderr)
    for name, *_ in EXTREMES:
        row = chosen[name]
        report(f"{name}_word", row["word"], 7)
        print(f"{name}_band = {row['band']}")
        report(f"{name}_vd_v", row["vd"], 3)


def print_seconds(run):
    """The bench's own Python seconds, then ngspice's by deck and the whole bench's."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_python_s = {own.ru_utime + own.ru_stime:.0f}")
    run.print_seconds()


class Attempts:
    """Runs each step, keeping its failure for the end so that the other figures still print."""

    def __init__(self):
        self.failures = []

    def __call__(self, what, action):
        try:
            return action()
        except (BenchError, measure.MeasureError, pll.ModelError, SystemExit, OSError, ValueError) as error:
            self.failures.append(f"{what}: {error}")
            print(f"model: {what} failed: {error}", file=sys.stderr, flush=True)
            return None

    def stop(self):
        raise SystemExit("model: " + "; ".join(self.failures))


def measure_gain(run, attempt, points, step, noise=True):
    """((curves, centres), filter, pump, charge response) at the run's corner. Without noise only the
    bands that the search picks are measured away from vd = 0, and the filter's operating point gives
    its common mode alone, with no presets or noise."""
    volts = ", ".join(f"{vd:+.2f}" for vd in points)
    if noise:
        progress(f"corner {run.corner}, every band at vd = {volts} V")
        tuned = attempt("tuning", lambda: tuning_curves(run, points))
        progress("filter noise, presets and common mode")
        filtered = attempt("filter noise", lambda: blocks.filter_noise(run))
    else:
        progress(f"corner {run.corner}, every band at vd = 0, and the bands that the search picks at vd = {volts} V")
        tuned = attempt("tuning", lambda: tuning_curves(run, points, FREF * pll.word_grid()))
        progress("filter common mode")
        filtered = attempt("filter common mode", lambda: blocks.filter_levels(run))
    pumped = None
    if filtered:
        progress("pump current, pump noise and capacitors")
        pumped = attempt("pump", lambda: blocks.pump(run, filtered["vin"]))
    response = None
    if pumped and filtered:
        progress(f"detector and pump charge against lag, filter response, {step * 1e12:.0f} ps steps")
        response = attempt("charge response",
                           lambda: blocks.charge_response(run, pumped["capacitances"], filtered, step))
    return tuned, filtered, pumped, response


def report_loop(pumped, response, filtered):
    for code, value in enumerate(pumped["icp"]):
        report(f"icp{code}_ua", value * 1e6)
    report("icp_down_ua", pumped["icp_down"] * 1e6)
    for name, value in pumped["capacitances"].items():
        report(f"{name[1:]}_netlist_pf", value * 1e12)
    phases, charges = blocks.charge_curve(response["lags"], response["charges"])
    report("icp_charge_ua", blocks.effective_icp(phases, charges) * 1e6)
    report("charge_lock_fc", float(np.interp(90.0, phases, charges)) * 1e15)
    report("cs_pf", response["cr"] * 1e12)
    report("cz_pf", response["cz"] * 1e12)
    report("cp_pf", response["cp"] * 1e12)
    report("filter_fit_residual_mv", response["residual"] * 1e3)
    report("transfer_left_pct", response["left"] * 100)
    if "preset_mid" in filtered:
        report("preset_mid_v", filtered["preset_mid"])
        report("preset_bottom_v", filtered["preset_bottom"])
    report("filter_vcm_v", filtered["vcm"])
    report("filter_vin_v", filtered["vin"])


def sweep(attempt, loop_model, bands, run, centres=None):
    """Every word's figures on the grid, printed, or None."""
    progress(f"bandwidth and margin at {len(pll.word_grid())} words, 12 to 20 in 1/{pll.WORD_STEPS} steps")
    rows = attempt("words", lambda: pll.sweep_words(loop_model, bands, pll.word_grid(), centres))
    if rows:
        attempt("word extremes", lambda: report_words(run, rows))
    return rows


def gain_bench(run):
    """Bandwidth and margin over every word from the tuning curves, the pump and the charge response alone."""
    attempt = Attempts()
    tuned, filtered, pumped, response = measure_gain(run, attempt, MODEL_POINTS, GAIN_CHARGE_STEP, noise=False)
    if not (tuned and filtered and pumped and response):
        attempt.stop()
    curves, centres = tuned
    report_curves(curves, centres)
    report_loop(pumped, response, filtered)
    sweep(attempt, blocks.build_loop(response), blocks.build_bands(curves), run, centres)
    print_seconds(run)
    if attempt.failures:
        attempt.stop()


def model_bench(run, plant_path=None, command=""):
    """Measure every block at the run's corner, run the loop model on the results and print its figures."""
    attempt = Attempts()

    # measure the blocks
    points = CONTROL_POINTS if plant_path is not None else MODEL_POINTS
    tuned, filtered, pumped, response = measure_gain(run, attempt, points, CHARGE_STEP)
    limits = None
    if plant_path is not None and filtered:
        progress("filter limits and hold drift")
        limits = attempt("filter limits", lambda: blocks.filter_limits(run, filtered))
    if not (tuned and pumped and filtered and response) or (plant_path is not None and not limits):
        attempt.stop()
    curves, _ = tuned

    # print the measured parameters
    report_curves(curves)
    report_loop(pumped, response, filtered)
    if limits:
        report("vd_lowest_v", limits["lowest"])
        report("vd_highest_v", limits["highest"])
        report("hold_drift_v_per_s", limits["hold_drift"])
    bands = blocks.build_bands(curves)
    loop_model = blocks.build_loop(response, limits)

    # bandwidth and margin at every word
    rows = sweep(attempt, loop_model, bands, run)
    word16 = None
    if rows:
        word16 = next(row for row in rows if row["word"] == 16)
        report("kvco_mhz_per_v", word16["kvco"] / 1e6)
        report("lock_vd_v", word16["vd"])
        print(f"lock_band = {word16['band']}")

    # band selection over the same words, and cold start
    misses = attempt("band selection", lambda: pll.cal_misses(bands, FREF * pll.word_grid()))
    if misses is not None:
        for target in misses:
            print(f"model: word {target / FREF:g} missed: no band holds {target / 1e6:.2f} MHz", file=sys.stderr)
        print(f"cal_misses = {len(misses)}")
    progress("cold start at every integer word")
    started = attempt("cold start", lambda: pll.cold_start(loop_model, bands))
    if started is not None:
        print(f"cold_start_misses = {len(started[0])}")
        print(f"fast_start_locks = {len(started[1])}")

    # step response at word 16
    if word16:
        lags = pll.step_response(loop_model, bands[word16["band"]], 16, word16["vd"], 15.0, 10)
        report("step_lag_first_deg", lags[0])
        report("step_lag_tenth_deg", lags[-1])

    # integer-mode jitter at 800 MHz
    jitter_int = None
    if word16 and word16["margin"] <= 0:
        # Noise transfers of a loop without margin mean nothing, so the row is left without a figure.
        progress("no jitter figure, the loop at word 16 has no phase margin")
    elif word16:
        progress("ring phase noise at the lock point")
        jitter_int = attempt("integer-mode jitter",
                             lambda: integer_jitter(run, loop_model, word16, pumped, filtered, NOISE_STEP))

    # fractional spurs and fractional-mode jitter
    if rows:
        progress("fractional spurs over 800 to 850 MHz")
        swept = attempt("fractional spurs", lambda: fractional_sweep(loop_model, bands))
        if swept:
            (fraction, level, offset), worst_jitter = swept
            report("frac_spur_dbc", level)
            print(f"frac_spur_fraction = {fraction}")
            report("frac_spur_offset_mhz", offset / 1e6)
            print(f"frac_diverged = {int(math.isinf(worst_jitter))}")
            if math.isfinite(worst_jitter):
                report("jitter_quantization_ps", worst_jitter * 1e12)
            if jitter_int is not None and math.isfinite(worst_jitter):
                report("jitter_frac_ps", math.sqrt(jitter_int ** 2 + worst_jitter ** 2) * 1e12)

    # plant table
    if plant_path is not None:
        table = plant_table(command, run.corner, curves, pumped["icp"], loop_model,
                            {"mid": filtered["preset_mid"], "bottom": filtered["preset_bottom"]}, limits)
        plant_path.write_text(json.dumps(table, indent=1) + "\n")
        progress(f"plant table written to {plant_path}")

    print_seconds(run)
    if attempt.failures:
        attempt.stop()


def slope_errors(loop_model, curves, points, reference_rows):
    """(worst share, its row, every row, words on another band) by which the Kvco at each word's lock
    point on other curves differs from the reference rows' Kvco, each curve taking its own lock point.

    A word that lies midway between two bands may take the other band on curves measured in other
    windows, so only the words that keep their band are compared.
    """
    bands = blocks.build_bands({band: {vd: curve[vd] for vd in points} for band, curve in curves.items()})
    rows = pll.sweep_words(loop_model, bands, [row["word"] for row in reference_rows])
    kept = [(row, reference) for row, reference in zip(rows, reference_rows) if row["band"] == reference["band"]]
    if not kept:
        raise pll.ModelError("every word took another band on the other curves")
    shares = [row["kvco"] / reference["kvco"] - 1 for row, reference in kept]
    worst = int(np.argmax(np.abs(shares)))
    return shares[worst], kept[worst][0], rows, len(rows) - len(kept)


def report_extremes(rows, suffix):
    chosen = extremes(rows)
    for name, key, _, scale, unit in EXTREMES:
        report(f"{name}_{unit}_{suffix}", chosen[name][key] / scale)


def check_bench(run):
    """The predicted ring windows, the points a band, the charge run's step and the ring noise runs'
    step against finer ones, at one corner."""
    attempt = Attempts()
    tuned, filtered, pumped, fine = measure_gain(run, attempt, CONTROL_POINTS, CHECK_STEPS[0])
    reference_curves = None
    if tuned:
        progress("every band at every control point again, in the deck's own windows")
        reference_curves = attempt("tuning in the deck's windows", lambda: reference_tuning(run, tuned[0]))
    responses = {CHECK_STEPS[0]: fine}
    for step in CHECK_STEPS[1:]:
        if pumped and filtered:
            progress(f"charge response again, {step * 1e12:.0f} ps steps")
            responses[step] = attempt(f"charge response at {step * 1e12:.0f} ps", lambda: blocks.charge_response(
                run, pumped["capacitances"], filtered, step, f"charge_{step * 1e12:.0f}ps"))
    if not (tuned and reference_curves and filtered and pumped and all(responses.values())):
        attempt.stop()
    curves, _ = tuned
    report_curves(reference_curves)
    bands = blocks.build_bands(reference_curves)
    loops = {step: blocks.build_loop(response) for step, response in responses.items()}
    fine_loop = loops[CHECK_STEPS[0]]

    # charge run's step against the finest
    reference = pll.sweep_words(fine_loop, bands, pll.word_grid())
    for step, loop_model in loops.items():
        suffix = f"{step * 1e12:.0f}ps"
        report(f"icp_charge_ua_{suffix}", loop_model.icp * 1e6, 5)
        for name in ("cs", "cz", "cp"):
            report(f"{name}_pf_{suffix}", getattr(loop_model, name) * 1e12, 5)
        if step != CHECK_STEPS[0]:
            for name in ("icp", "cs", "cz", "cp"):
                shift = getattr(loop_model, name) / getattr(fine_loop, name) - 1
                report(f"{name}_shift_{suffix}_pct", 100 * shift, 3)
            lags = np.linspace(10.0, 170.0, 161)
            full = fine_loop.icp * fine_loop.period / 2
            shift = np.max(np.abs(loop_model.charge(lags) - fine_loop.charge(lags))) / full
            report(f"charge_curve_shift_{suffix}_pct", 100 * shift, 3)
        rows = reference if step == CHECK_STEPS[0] else pll.sweep_words(loop_model, bands, pll.word_grid())
        report_extremes(rows, suffix)

    # predicted windows against the deck's own
    shifts = {point: curves[point[0]][point[1]] / reference_curves[point[0]][point[1]] - 1
              for point in ((band, vd) for band in BANDS for vd in CONTROL_POINTS)}
    worst = max(shifts, key=lambda point: abs(shifts[point]))
    report("window_shift_pct", 100 * shifts[worst], 3)
    print(f"model: predicted windows moved band {worst[0]} at {worst[1]:+.2f} V most, "
          f"{100 * shifts[worst]:+.3f} %", file=sys.stderr)
    for label, tried, points in (("windows", curves, CONTROL_POINTS), ("bench", curves, MODEL_POINTS),
                                 ("without_m25", reference_curves, MODEL_POINTS),
                                 ("without_p25", reference_curves, (-0.5, -0.25, 0.0, 0.5)),
                                 ("without_m25_p25", reference_curves, (-0.5, 0.0, 0.5))):
        compared = attempt(f"Kvco {label}", lambda: slope_errors(fine_loop, tried, points, reference))
        if not compared:
            continue
        share, row, rows, moved = compared
        report(f"slope_error_{label}_pct", 100 * share, 3)
        print(f"band_changes_{label} = {moved}")
        print(f"model: {label}: Kvco moved most, {100 * share:+.2f} %, at word {row['word']:g}, band {row['band']}, "
              f"vd {row['vd']:+.3f} V, {moved} words on another band", file=sys.stderr)
        report_extremes(rows, label)

    # ring noise runs' step against the finest
    word16 = next(row for row in reference if row["word"] == 16)
    for step in CHECK_NOISE_STEPS:
        progress(f"ring phase noise at word 16, {step * 1e12:.0f} ps steps")
        attempt(f"integer-mode jitter at {step * 1e12:.0f} ps", lambda: integer_jitter(
            run, fine_loop, word16, pumped, filtered, step, f"_{step * 1e12:.0f}ps"))
    print_seconds(run)
    if attempt.failures:
        attempt.stop()


def reference_tuning(run, curves):
    """{band: {vd: Hz}} of the same points, each in the deck's own window at the probe's speed."""
    speed = blocks.ring_speed(curves[PROBE[0]][PROBE[1]], PROBE)
    points = [(band, vd) for band in BANDS for vd in CONTROL_POINTS if (band, vd) != PROBE]
    measured = ring_frequencies(run, "ring_reference", points, speed=speed)
    measured[PROBE] = curves[PROBE[0]][PROBE[1]]
    return blocks.checked_curves({band: {vd: measured.get((band, vd)) for vd in CONTROL_POINTS} for band in BANDS},
                                 CONTROL_POINTS)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plant", type=pathlib.Path, help="also write the logic bench's plant table here")
    parser.add_argument("--gain", action="store_true",
                        help="only bandwidth and margin over every word, from the tuning, pump and charge runs")
    parser.add_argument("--check", action="store_true",
                        help="the ring windows and points, the charge run's step and the ring noise step "
                             "against finer ones")
    options = parser.parse_args()
    run = Run("model")
    if options.gain:
        gain_bench(run)
    elif options.check:
        check_bench(run)
    else:
        model_bench(run, options.plant, " ".join(["python3", "benches/loop_model.py", *sys.argv[1:]]))


if __name__ == "__main__":
    main()
