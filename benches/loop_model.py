"""Planq loop model bench."""

import argparse
import json
import math
import pathlib
import sys

import numpy as np

import blocks
import measure
import phase_noise
from bench import BANDS, FREF, BenchError, Run, report
from model import mash, pll, spectra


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
    worst = (None, -math.inf, None)
    worst_jitter = 0.0
    for fraction in spur_fractions():
        target = (word_int + fraction / mash.MODULUS) * FREF
        band = bands[pll.select_band(bands, target)]
        kvco = float(band.slope(band.lock_point(target)))
        # A loop that diverges holds no lock, so its tone is taken at the carrier's level.
        try:
            offset, level, offsets, psd = spectra.fractional(loop_model, word_int, fraction, kvco)
        except pll.ModelError as error:
            print(f"model: fraction {fraction}/65536: {error}, tone taken as 0 dBc", file=sys.stderr)
            return (fraction, 0.0, 0.0), math.inf
        quantization = spectra.record_jitter_s(offsets, psd, target)
        print(f"model: fraction {fraction}/65536 worst tone {level:.1f} dBc at {offset / 1e6:.3f} MHz, "
              f"quantization jitter {quantization * 1e12:.1f} ps", file=sys.stderr)
        worst_jitter = max(worst_jitter, quantization)
        if level > worst[1]:
            worst = (fraction, level, offset)
    return worst, worst_jitter


def model_bench(run, plant_path=None, command="", target_hz=800e6):
    """Measure every block at the run's corner, run the loop model on the results and print its figures."""
    failures = []

    def attempt(what, action):
        try:
            return action()
        except (BenchError, measure.MeasureError, pll.ModelError, SystemExit, OSError, ValueError) as error:
            failures.append(f"{what}: {error}")
            print(f"model: {what} failed: {error}", file=sys.stderr, flush=True)
            return None

    # measure the blocks
    progress(f"corner {run.corner}, tuning curves")
    tuned = attempt("tuning", lambda: blocks.tuning(run, target_hz, every_point=plant_path is not None))
    progress("filter noise, presets and common mode")
    filtered = attempt("filter noise", lambda: blocks.filter_noise(run))
    pumped = None
    if filtered:
        progress("pump current, pump noise and capacitors")
        pumped = attempt("pump", lambda: blocks.pump(run, filtered["vcm"]))
    response = None
    if pumped and filtered:
        progress("detector and pump charge against lag, filter response")
        response = attempt("charge response",
                           lambda: blocks.charge_response(run, pumped["capacitances"], filtered["vcm"]))
    limits = None
    if plant_path is not None and filtered:
        progress("filter limits and hold drift")
        limits = attempt("filter limits", lambda: blocks.filter_limits(run, filtered["vcm"]))
    if not (tuned and pumped and filtered and response) or (plant_path is not None and not limits):
        raise SystemExit("model: " + "; ".join(failures))

    # print the measured parameters
    curves, reference = tuned
    bands = blocks.build_bands(curves)
    for band in BANDS:
        report(f"band{band}_mhz", curves[band][0.0] / 1e6, 5)
    if reference is not None:
        print(f"curve_band = {reference}")
        for vd, hz in sorted(curves[reference].items()):
            report(f"curve_{'m' if vd < 0 else 'p'}{abs(round(vd * 100)):02d}_mhz", hz / 1e6, 5)
    for code, value in enumerate(pumped["icp"]):
        report(f"icp{code}_ua", value * 1e6)
    report("icp_down_ua", pumped["icp_down"] * 1e6)
    for name, value in pumped["capacitances"].items():
        report(f"{name[1:]}_netlist_pf", value * 1e12)
    phases, charges = blocks.charge_curve(response["lags"], response["charges"])
    icp = blocks.effective_icp(phases, charges)
    report("icp_charge_ua", icp * 1e6)
    report("charge_lock_fc", float(np.interp(90.0, phases, charges)) * 1e15)
    report("cs_pf", response["cr"] * 1e12)
    report("cz_pf", response["cz"] * 1e12)
    report("cp_pf", response["cp"] * 1e12)
    report("filter_fit_residual_mv", response["residual"] * 1e3)
    report("transfer_left_pct", response["left"] * 100)
    if limits:
        report("vd_lowest_v", limits["lowest"])
        report("vd_highest_v", limits["highest"])
        report("hold_drift_v_per_s", limits["hold_drift"])
    report("preset_mid_v", filtered["preset_mid"])
    report("preset_bottom_v", filtered["preset_bottom"])
    report("filter_vcm_v", filtered["vcm"])

    loop_model = blocks.build_loop(response, limits)

    # bandwidth and margin at every word
    progress("bandwidth and margin at every word")
    rows = attempt("words", lambda: pll.sweep_words(loop_model, bands))
    if rows:
        for row in rows:
            print(f"model: word {row['word']} band {row['band']} vd {row['vd']:+.3f} V Kvco {row['kvco'] / 1e6:.0f} MHz/V "
                  f"bandwidth {row['bandwidth'] / 1e6:.3f} MHz margin {row['margin']:.1f} deg", file=sys.stderr)
        report("bw_min_mhz", min(row["bandwidth"] for row in rows) / 1e6)
        report("bw_max_mhz", max(row["bandwidth"] for row in rows) / 1e6)
        report("pm_min_deg", min(row["margin"] for row in rows))
        word16 = next(row for row in rows if row["word"] == 16)
        report("kvco_mhz_per_v", word16["kvco"] / 1e6)
        report("lock_vd_v", word16["vd"])
        print(f"lock_band = {word16['band']}")

    # band selection and cold start
    targets = FREF * (12 + np.arange(8 * 8 + 1) / 8)
    misses = attempt("band selection", lambda: pll.cal_misses(bands, targets))
    if misses is not None:
        print(f"cal_misses = {len(misses)}")
    progress("cold start at every word")
    started = attempt("cold start", lambda: pll.cold_start(loop_model, bands))
    if started is not None:
        print(f"cold_start_misses = {len(started[0])}")
        print(f"fast_start_locks = {len(started[1])}")

    # step response at word 16
    if rows:
        lags = pll.step_response(loop_model, bands[word16["band"]], 16, word16["vd"], 15.0, 10)
        report("step_lag_first_deg", lags[0])
        report("step_lag_tenth_deg", lags[-1])

    # integer-mode jitter at 800 MHz
    jitter_int = None
    if rows and word16["margin"] <= 0:
        # Noise transfers of a loop without margin mean nothing, so the row is left without a figure.
        progress("no jitter figure, the loop at word 16 has no phase margin")
    elif rows:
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

    run.print_seconds()
    if failures:
        raise SystemExit("model: " + "; ".join(failures))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plant", type=pathlib.Path, help="also write the logic bench's plant table here")
    options = parser.parse_args()
    run = Run("model")
    model_bench(run, options.plant, " ".join(["python3", "benches/loop_model.py", *sys.argv[1:]]))


if __name__ == "__main__":
    main()
