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
from bench import BANDS, CONTROL_POINTS, FREF, BenchError, Run, report
from model import mash, pll, spectra

# Four points a band and a 50 ps charge step. Against five points and 25 ps at tt (model_check run
# of the bench that set them) the Kvco at every word's lock point moved by 0.64 % at most, where
# dropping +0.25 V as well would have moved it 2.24 %, and Icp, Cs, Cz and Cp by 0.13 % at most.
# The gain bench's 100 ps moved Cs and Cz by 0.69 % and every bandwidth extreme by 0.8 % at most,
# which its rows at the crossings, 17 % or more inside their limits in its runs there, can bear.
MODEL_POINTS = (-0.5, 0.0, 0.25, 0.5)
CHARGE_STEP = 50e-12
GAIN_CHARGE_STEP = 100e-12
CHECK_STEPS = (25e-12, 50e-12, 100e-12)
EXTREMES = (("bw_min", "bandwidth", min, 1e6, "mhz"), ("bw_max", "bandwidth", max, 1e6, "mhz"),
            ("pm_min", "margin", min, 1.0, "deg"),
            ("bw3db_min", "bw3db", min, 1e6, "mhz"), ("bw3db_max", "bw3db", max, 1e6, "mhz"))


def progress(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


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


def integer_jitter(run, loop_model, row, pumped, filtered):
    """Jitter in s at the row's word with every source through its own transfer, printing each part."""
    ring = phase_noise.phase_noise(run, row["band"], row["vd"])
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
            report(f"jitter_{name.replace(' ', '_')}_ps", spectra.jitter_s(offsets, psd, carrier) * 1e12)
    at_1m = int(np.argmin(abs(offsets - 1e6)))
    report("ring_pn_1m_dbc", float(ring["total"][at_1m]))
    report("ktc_pa_per_rthz", math.sqrt(ktc) * 1e12)
    report("pump_pa_per_rthz", math.sqrt(pump_psd) * 1e12)
    total = spectra.jitter_s(offsets, noise["total"], carrier)
    report("jitter_ps", total * 1e12)
    np.savetxt(run.folder / "phase_noise_out.txt", np.column_stack([offsets] + [noise[name] for name in noise]),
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
    """ngspice's CPU seconds by deck, then the bench's own Python."""
    run.print_seconds()
    own = resource.getrusage(resource.RUSAGE_SELF)
    python = own.ru_utime + own.ru_stime
    print(f"cpu_python_s = {python:.0f}")
    print(f"cpu_bench_s = {python + sum(run.seconds.values()):.0f}")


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
    """(curves, filter, pump, charge response) at the run's corner. Without noise the filter's
    operating point gives its common mode alone, and no presets or noise."""
    volts = ", ".join(f"{vd:+.2f}" for vd in points)
    if noise:
        progress(f"corner {run.corner}, every band at vd = {volts} V")
        curves = attempt("tuning", lambda: blocks.band_curves(run, points))
        progress("filter noise, presets and common mode")
        filtered = attempt("filter noise", lambda: blocks.filter_noise(run))
    else:
        progress(f"corner {run.corner}, every band at vd = 0, and the bands that the search picks at vd = {volts} V")
        curves = attempt("tuning", lambda: blocks.searched_band_curves(run, points, FREF * pll.word_grid()))
        progress("filter common mode")
        filtered = attempt("filter common mode", lambda: {"vcm": blocks.filter_common_mode(run)})
    pumped = None
    if filtered:
        progress("pump current, pump noise and capacitors")
        pumped = attempt("pump", lambda: blocks.pump(run, filtered["vcm"]))
    response = None
    if pumped and filtered:
        progress(f"detector and pump charge against lag, filter response, {step * 1e12:.0f} ps steps")
        response = attempt("charge response",
                           lambda: blocks.charge_response(run, pumped["capacitances"], filtered["vcm"], step))
    return curves, filtered, pumped, response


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
    searched, filtered, pumped, response = measure_gain(run, attempt, MODEL_POINTS, GAIN_CHARGE_STEP, noise=False)
    if not (searched and filtered and pumped and response):
        attempt.stop()
    curves, centres = searched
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
    curves, filtered, pumped, response = measure_gain(run, attempt, points, CHARGE_STEP)
    limits = None
    if plant_path is not None and filtered:
        progress("filter limits and hold drift")
        limits = attempt("filter limits", lambda: blocks.filter_limits(run, filtered["vcm"]))
    if not (curves and pumped and filtered and response) or (plant_path is not None and not limits):
        attempt.stop()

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
                             lambda: integer_jitter(run, loop_model, word16, pumped, filtered))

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
    """(worst share, its row) by which the Kvco at each word's lock point on a curve of fewer points
    differs from the reference rows' Kvco, each curve taking its own lock point."""
    bands = blocks.build_bands({band: {vd: curve[vd] for vd in points} for band, curve in curves.items()})
    rows = pll.sweep_words(loop_model, bands, [row["word"] for row in reference_rows])
    if any(row["band"] != reference["band"] for row, reference in zip(rows, reference_rows)):
        raise pll.ModelError("a word took another band on the curves of fewer points")
    shares = [row["kvco"] / reference["kvco"] - 1 for row, reference in zip(rows, reference_rows)]
    worst = int(np.argmax(np.abs(shares)))
    return shares[worst], rows[worst], rows


def check_bench(run):
    """Five points a band against fewer, and the charge run's step against finer ones, at one corner."""
    attempt = Attempts()
    curves, filtered, pumped, fine = measure_gain(run, attempt, CONTROL_POINTS, CHECK_STEPS[0])
    responses = {CHECK_STEPS[0]: fine}
    for step in CHECK_STEPS[1:]:
        if pumped and filtered:
            progress(f"charge response again, {step * 1e12:.0f} ps steps")
            responses[step] = attempt(f"charge response at {step * 1e12:.0f} ps", lambda: blocks.charge_response(
                run, pumped["capacitances"], filtered["vcm"], step, f"charge_{step * 1e12:.0f}ps"))
    if not (curves and filtered and pumped and all(responses.values())):
        attempt.stop()
    report_curves(curves)
    bands = blocks.build_bands(curves)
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
        chosen = extremes(rows)
        for name, key, _, scale, unit in EXTREMES:
            report(f"{name}_{unit}_{suffix}", chosen[name][key] / scale)

    # control points against five
    for dropped in ((-0.25,), (0.25,), (-0.25, 0.25)):
        points = [vd for vd in CONTROL_POINTS if vd not in dropped]
        label = "without_" + "_".join(point_name(vd) for vd in dropped)
        share, row, rows = slope_errors(fine_loop, curves, points, reference)
        report(f"slope_error_{label}_pct", 100 * share, 3)
        print(f"model: {label}: Kvco moved most, {100 * share:+.2f} %, at word {row['word']:g}, band {row['band']}, "
              f"vd {row['vd']:+.3f} V", file=sys.stderr)
        chosen = extremes(rows)
        for name, key, _, scale, unit in EXTREMES:
            report(f"{name}_{unit}_{label}", chosen[name][key] / scale)
    print_seconds(run)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plant", type=pathlib.Path, help="also write the logic bench's plant table here")
    parser.add_argument("--gain", action="store_true",
                        help="only bandwidth and margin over every word, from the tuning, pump and charge runs")
    parser.add_argument("--check", action="store_true",
                        help="the tuning curves' points and the charge run's step against finer ones")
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
