"""Planq closed-loop bench."""

import argparse
import re
import subprocess
import sys

import numpy as np

import measure
import blocks
from bench import COMMON_MODE, FREF, PERIOD, ROOT, VCO_START_NODE, Run, levels, start_point
from model import mash, pll

CHECK_ERROR_DEG = 15.0
CHECK_CYCLES = 10
SETTLE_START = 20e-9
PRESET_CYCLES = 49
# The preset taps follow the supply and the op amp's outputs load them, so the bottom lies
# 0.45 to 0.53 V below zero over the corners. A swapped or dead tap lands far outside.
PRESET_BOTTOM = -0.5
PRESET_TOLERANCE = 0.08


def release_time(start):
    """When preset 10 is released, after its cycles from the reference's first edge at start."""
    return start + PRESET_CYCLES * PERIOD + 1e-9


def supplies_and_reference(run, start, release=None):
    """Supplies, the reference through 100 ohm from its first edge at start, and the filter's controls.

    With a release time, preset 10 holds vd at the bottom of the range until then, as the sequencer does.
    """
    if release is None:
        preset = levels(0, 2, "preset")
    else:
        preset = [f"vpreset1s preset1s 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 100e-12:.6e} 0)",
                  "xpreset1 vb 0 preset1s preset1 drive",
                  "vpreset0s preset0s 0 0",
                  "xpreset0 vb 0 preset0s preset0 drive"]
    return [f".param vdd={run.vdd}",
            "vcore vdd 0 {vdd}",
            "vbench vb 0 {vdd}",

            "* reference through 100 ohm, low until the start",
            f"vref refs 0 pulse(0 {{vdd}} {start:.6e} 100p 100p {PERIOD / 2 - 100e-12:.6e} {PERIOD:.6e})",
            "rref refs ref 100",

            "* static controls",
            "ven ens 0 {vdd}",
            "xen vb 0 ens en drive",
            "vhold holds 0 0",
            "xhold vb 0 holds hold drive",
            *preset,
            *levels(4, 3, "icp")]


# the loop filter's storage nodes, whose values end the settling run and start the transistor cycles
FILTER_STATE = ["vcp", "vcn", "xlf.pp", "xlf.pn", "xlf.vgp", "xlf.vgn", "xlf.xp", "xlf.xn",
                "xlf.xsp.r", "xlf.xsp.a", "xlf.xsp.middle", "xlf.xsn.r", "xlf.xsn.a", "xlf.xsn.middle",
                "xlf.vcm", "xlf.cmc", "xlf.vbn",
                "xlf.xcm.ptop", "xlf.xcm.pbot", "xlf.xcm.ntop", "xlf.xcm.nbot"]


def filter_nodes(run):
    """The storage nodes as the run's netlist names them. An extracted filter is flat, so xsp.r becomes xsp_r."""
    if not run.flat_filter:
        return FILTER_STATE
    return [node.replace(".", "_").replace("_", ".", 1) if node.count(".") > 1 else node for node in FILTER_STATE]


def filter_state(run, log):
    """{node: volts} of the filter's storage nodes at the end of a run, from its printed last values."""
    state = {}
    for node in filter_nodes(run):
        match = re.search(rf"^v\({re.escape(node)}\)\[last\] = (\S+)\s*$", log, re.M)
        if not match:
            raise SystemExit(f"loop: the settling run printed no end value of {node}")
        state[node] = float(match[1])
    return state


def filter_start(run, vd, prefix):
    """Initial conditions that put the filter's outputs at vd with its inner nodes at the common mode."""
    vcm = run.vdd * COMMON_MODE
    return [f".ic v({prefix}vcp)={vcm + vd / 2:.4f} v({prefix}vcn)={vcm - vd / 2:.4f}",
            f".ic v({prefix}xlf.xp)={vcm:.4f} v({prefix}xlf.xn)={vcm:.4f}"
            f" v({prefix}xlf.vgp)={vcm:.4f} v({prefix}xlf.vgn)={vcm:.4f}"]


def settle_deck(run, fit, word, phase, stop, release):
    """Deck of the settling run: bias, detector and filter on transistors, oscillator and divider behavioural.

    The filter starts at vd = 0, where the band search leaves it, and preset 10 takes it to the bottom
    of the range until the release. The oscillator is the polynomial fit of the band's frequency against
    vd from the ring runs at this corner, integrated into a phase in divided cycles. The divided clock
    rises as the phase passes each whole number, and reaches the detector through a transistor driver.
    """
    frequency = "0"
    for coefficient in fit:
        frequency = f"({coefficient:.8e})+(v(vcp)-v(vcn))*({frequency})"
    lines = [run.preamble("Planq loop settling, behavioural oscillator and divider"),
             *supplies_and_reference(run, SETTLE_START, release),

             "* transistor blocks",
             "xbias vdd 0 en ib_pump ib_amp ib_vco bias",
             "xring_bias ib_vco 0 bias_load",
             "xdet vdd 0 ref div up dn detector",
             "xlf vdd 0 ref up dn icp2 icp1 icp0 preset1 preset0 hold ib_pump ib_amp vcp vcn loopfilter",

             "* gate load of the ring's control pair, 66 fF a side in the ring's own bench",
             "xloadp vcp 0 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6",
             "xloadn vcn 0 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6",

             "* oscillator and divider as one phase, in divided cycles",
             f"bphase 0 phase i=({frequency})/{word}",
             "cphase phase 0 1",
             "bdivided divided 0 v={vdd}*(0.5+0.5*tanh(60*sin(2*pi*v(phase))))",
             "xdiv vb 0 divided div drive",

             f".ic v(phase)={phase:.6f}",
             *filter_start(run, 0.0, ""),
             ".control",
             "set num_threads=1",
             # Against a 25 ps step, a 100 ps step moved the lag by 1.1 degrees at most and 200 ps by 6.
             f"tran 10p {stop:.6e} 0 100p",
             "set wr_singlescale",
             "wrdata settle.txt v(ref) v(div) v(vcp) v(vcn)",
             "let last = length(time) - 1",
             *[f"print v({node})[last]" for node in filter_nodes(run)],
             ".endc",
             ".end", ""]
    return "\n".join(lines)


def loop_deck(run, band, vd, start, stop, word_int, word_frac, release=None, state=None):
    """Deck of the whole transistor loop with the MASH in co-simulation, preset 10 until any release.

    The filter starts at vd with its inner nodes at the common mode, or from a state of its nodes.
    """
    if state:
        start_lines = [f".ic v(xcore.{node})={volts:.5f}" for node, volts in state.items()]
    else:
        start_lines = filter_start(run, vd, "xcore.")
    vdd, vcm = run.vdd, run.vdd / 2
    lines = [run.preamble("Planq closed loop"),
             f'.include "{ROOT}/cells/planq_core.sp"',
             *supplies_and_reference(run, start, release),
             "vsel sels 0 {vdd}",
             "xsel vb 0 sels sel drive",
             "vrst rsts 0 pwl(0 0 3n 0 3.1n {vdd})",
             "xrst vb 0 rsts rst_n drive",
             *levels(band, 3, "band"),

             "* MASH in co-simulation",
             f".model mash_logic d_cosim simulation=\"ivlng\" delay=1p",
             f"+ sim_args=[\"mash2_cosim.vvp\" \"+word_int={word_int}\" \"+word_frac={word_frac}\" \"+frac_en=1\"]",
             f".model in_bridge adc_bridge(in_low={0.3 * vdd:.3f} in_high={0.7 * vdd:.3f} rise_delay=10p fall_delay=10p)",
             f".model out_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vcm} input_load=1f t_rise=50p t_fall=50p)",
             "adiv [div] [div_d] in_bridge",
             "arst [rst_n] [rst_d] in_bridge",
             "amash [div_d rst_d] [p4_d p3_d p2_d p1_d p0_d] mash_logic",
             "aout [p4_d p3_d p2_d p1_d p0_d] [p4s p3s p2s p1s p0s] out_bridge",
             *[f"xp{bit} vb 0 p{bit}s p{bit} drive" for bit in range(5)],

             "* core and its clock root",
             "xcore vdd 0 en ref rst_n sel hold preset1 preset0 icp2 icp1 icp0 band2 band1 band0 p4 p3 p2 p1 p0 div clkout planq_core",
             "cload clkout 0 200f",

             "* start the filter",
             *start_lines,
             f".ic v(xcore.{VCO_START_NODE})=0",
             ".control",
             "set num_threads=1",
             # A truncation tolerance of 3 halves the run again, for about 1 ps of edge drift a cycle,
             # which the loop itself corrects.
             "set xtrtol=3",
             "optran 1 1 1 0.1n 5n 0",
             f"tran 10p {stop:.6e} 0 25p",
             "set wr_singlescale",
             "wrdata loop.txt v(ref) v(div) v(xcore.ck) v(xcore.vcp) v(xcore.vcn) i(vcore)",
             ".endc",
             ".end", ""]
    return "\n".join(lines)


def compile_mash(run):
    """Build the co-simulation image into the working folder, with a lower-case name for ngspice."""
    target = run.folder / "mash2_cosim.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(target), str(ROOT / "tb/mash2_cosim.sv"), str(ROOT / "rtl/mash2.sv")],
                          capture_output=True, text=True)
    if done.returncode:
        raise SystemExit(f"loop: iverilog failed: {done.stderr.strip()}")


def first_divided_edges(run, band, vd, word_int, word_frac, state=None):
    """Divided edges of the loop held open by a reference that has not started yet."""
    deck = loop_deck(run, band, vd, 1.0, 50e-9, word_int, word_frac, state=state)
    run.simulate("loop_open", deck.replace("loop.txt", "open.txt"))
    table = measure.read_table(run.folder / "open.txt", ["ref", "div", "ck", "vcp", "vcn", "supply"])
    return measure.crossings(table["t"], table["div"], run.vdd / 2)


def report(name, compute, digits=3):
    """Print one figure, or nan with the reason when the waveform cannot give it."""
    try:
        value = compute()
    except measure.MeasureError as error:
        print(f"loop: {name} not measured: {error}", file=sys.stderr)
        value = float("nan")
    print(f"{name} = {value:.{digits}f}")
    return value


def transistor_run(run, name, band, vd, error_deg, cycles, word_int, word_frac, preset=False, state=None, edges=None):
    """Run the whole transistor loop from vd with the first divided edge error_deg late; return its waveforms.

    With preset, preset 10 holds the filter for the first cycles and the run goes on for cycles after the release.
    edges are the divided edges of the same loop held open, from a caller that has built the MASH's
    co-simulation image, or None to build it and run the open loop here.
    """
    if edges is None:
        compile_mash(run)
        edges = first_divided_edges(run, band, vd, word_int, word_frac, state)
    usable = edges[edges > 25e-9]
    if usable.size == 0:
        raise SystemExit("loop: the divider gave no edge in the open-loop run")
    start = usable[0] - PERIOD * (0.25 + error_deg / 360.0)
    release = release_time(start) if preset else None
    stop = (release or start) + cycles * PERIOD
    run.simulate(name, loop_deck(run, band, vd, start, stop, word_int, word_frac, release, state))
    table = measure.read_table(run.folder / "loop.txt", ["ref", "div", "ck", "vcp", "vcn", "supply"])
    (run.folder / "loop.txt").unlink()
    (run.folder / "open.txt").unlink(missing_ok=True)
    return table, release or start, stop


def edges_of(run, table):
    half = run.vdd / 2
    ref_rise = measure.crossings(table["t"], table["ref"], half)
    div_rise = measure.crossings(table["t"], table["div"], half)
    return ref_rise, div_rise, measure.detector_lag_deg(ref_rise, div_rise, PERIOD)


def report_counts(run, table, div_rise, window_start, window_stop, word_int, word_frac, name=""):
    """Compare the ring cycles counted in each divided period with the MASH's sequence.

    name, when given, labels the run in the log in place of printing the counts as figures."""
    ck_rise = measure.crossings(table["t"], table["ck"], run.vdd / 2)
    window_div = div_rise[(div_rise >= window_start) & (div_rise <= window_stop)]
    moduli = measure.cycle_counts(window_div, ck_rise)
    expected = mash.mash_p(word_int, word_frac, frac_en=True, length=4 * div_rise.size + 64)
    shift, misses = measure.best_alignment(moduli, expected)
    if name:
        print(f"loop: {name} counted {moduli.size} divided periods, {misses} against the MASH", file=sys.stderr)
    else:
        print(f"mash_cycles = {moduli.size}")
        print(f"mash_mismatches = {misses}")
    return ck_rise, misses


def report_window(run, table, ref_rise, lags, window, edges, target):
    """Print the lock figures of a window of reference cycles and keep every cycle's lag and vd.

    edges are the window's edges of a clock whose target frequency is target. Returns the mean vd.
    """
    # A settled window's lock error is its mean lag's. A window that still drifts has no settled lag,
    # so its worst cycle stands for it; one that still slips gives no lock error at all.
    report("lag_drift_deg", lambda: measure.lag_drift_deg(lags[window]))
    settled = measure.settled(lags[window])
    print(f"slipped_cycles = {int(np.isnan(lags[window]).sum())}")
    print(f"settled = {int(settled)}")
    if settled:
        report("lock_error_deg", lambda: measure.lock_error_deg(lags[window]))
    else:
        print("loop: the window has not settled, so its lock error is its worst cycle's", file=sys.stderr)
        report("lock_error_deg", lambda: measure.worst_error_deg(lags[window]))
    report("freq_error_ppm", lambda: abs(measure.frequency_error_ppm(edges, target)), 2)
    report("freq_offset_ppm", lambda: measure.frequency_error_ppm(edges, target), 2)
    report("lag_mean_deg", lambda: float(np.mean(lags[window])))
    report("lag_spread_deg", lambda: float(np.std(lags[window])))
    vd_all = table["vcp"] - table["vcn"]
    inside = (table["t"] >= ref_rise[window][0]) & (table["t"] <= ref_rise[window][-1])
    vd_mean = float(np.mean(vd_all[inside]))
    print(f"end_vd = {vd_mean:.4f}")
    np.savetxt(run.folder / "cycles.txt", np.column_stack([ref_rise, lags, np.interp(ref_rise, table["t"], vd_all)]),
               header="ref_edge_s lag_deg vd_v")
    return vd_mean


def check_preset(vd):
    """Print vd at the release and stop the bench unless preset 10 took it to the bottom of the range."""
    print(f"preset_vd = {vd:.4f}")
    if not abs(vd - PRESET_BOTTOM) <= PRESET_TOLERANCE:
        raise SystemExit(f"loop: preset 10 left vd at {vd:.3f} V, not {PRESET_BOTTOM} V")


def report_pull_in(ref_rise, lags, release, end):
    """Print the slips between the release and end, and the time of the last from the release."""
    after = (ref_rise > release) & (ref_rise < end)
    slips = ref_rise[after][np.isnan(lags[after])]
    print(f"pull_in_slips = {slips.size}")
    print(f"pull_in_us = {(slips[-1] - release) * 1e6 if slips.size else 0.0:.3f}")


def split_run(run, options, band, curve, word_int, target):
    """Settling run with the behavioural oscillator and divider, then ten cycles on transistors in lock."""
    # fit the band
    points = [(v, hz) for v, hz in sorted(curve.items()) if hz]
    if len(points) < 3:
        raise SystemExit(f"loop: the ring gave {len(points)} of 3 points on band {band}")
    fit = np.polyfit([v for v, _ in points], [hz for _, hz in points], min(3, len(points) - 1))
    print(f"fit_kvco_mhz_per_v = {np.polyval(np.polyder(fit), 0.0) / 1e6:.2f}")

    # preset to the bottom, release on a reference edge and settle
    release = release_time(SETTLE_START)
    first_edge = SETTLE_START + PERIOD * (0.25 + options.error_deg / 360.0)
    phase = -first_edge * np.polyval(fit, 0.0) / word_int
    # End in the reference's low phase after the transfer, where the transistor cycles start.
    stop = SETTLE_START + (PRESET_CYCLES + round(options.settle_us * 1e-6 / PERIOD) + options.window_cycles) * PERIOD - 0.5e-9
    log = run.simulate("settle", settle_deck(run, fit, word_int, phase, stop, release))
    state = filter_state(run, log)
    table = measure.read_table(run.folder / "settle.txt", ["ref", "div", "vcp", "vcn"])
    (run.folder / "settle.txt").unlink()
    ref_rise, div_rise, lags = edges_of(run, table)
    vd_all = table["vcp"] - table["vcn"]
    check_preset(np.interp(release, table["t"], vd_all))
    report_pull_in(ref_rise, lags, release, stop - PERIOD)
    window = (ref_rise > stop - options.window_cycles * PERIOD) & (ref_rise < stop - PERIOD)
    div_window = div_rise[(div_rise >= ref_rise[window][0]) & (div_rise <= ref_rise[window][-1])]
    print("loop: lock figures from the settling run", file=sys.stderr)
    vd_lock = report_window(run, table, ref_rise, lags, window, div_window, target / word_int)

    # ten cycles on transistors from the lock point, once at the settled lag and once with the divided edge late
    lag_lock = float(np.mean(lags[window]))
    compile_mash(run)
    open_edges = first_divided_edges(run, band, vd_lock, word_int, 0, state)
    runs = {}
    for name, error_deg in (("check_lock", lag_lock - 90.0), ("check", CHECK_ERROR_DEG)):
        table, start, stop = transistor_run(run, name, band, vd_lock, error_deg, CHECK_CYCLES, word_int, 0,
                                            state=state, edges=open_edges)
        ref_rise, div_rise, lags_run = edges_of(run, table)
        if ref_rise.size < CHECK_CYCLES:
            raise SystemExit(f"loop: {name} gave {ref_rise.size} reference edges, not {CHECK_CYCLES}")
        ref_rise, lags_run = ref_rise[:CHECK_CYCLES], lags_run[:CHECK_CYCLES]
        _, misses = report_counts(run, table, div_rise, ref_rise[0], ref_rise[-1], word_int, 0, name=name)
        vd_edges = np.interp(ref_rise, table["t"], table["vcp"] - table["vcn"])
        runs[name] = {"table": table, "ref": ref_rise, "lags": lags_run, "vd": vd_edges, "misses": misses}
    lock, step = runs["check_lock"], runs["check"]
    print(f"mash_mismatches = {lock['misses'] + step['misses']}")

    # The transistor ring at the settled vd need not run exactly at the target, since the settling run
    # used a fit of it made with ideal control sources, so the lag of the run at the settled lag drifts.
    # The step's response is the late run's lag less that run's, cycle by cycle.
    print("loop: correction from the late run less the run at the settled lag", file=sys.stderr)
    report("check_lock_drift_deg", lambda: measure.lag_drift_deg(lock["lags"]))
    response = step["lags"] - lock["lags"]
    lag_change = report("check_lag_change_deg", lambda: measure.correction_deg(response))
    # The first transfer steps vd up in proportion to the late edge.
    kick = ((step["vd"][1] - step["vd"][0]) - (lock["vd"][1] - lock["vd"][0])) * 1e3
    print(f"check_kick_mv = {kick:.2f}")
    # power in lock, over the run at the settled lag
    power = report("power_mw", lambda: measure.mean_power_mw(lock["table"]["t"], lock["table"]["supply"], run.vdd,
                                                            lock["ref"][1], lock["ref"][-1]))
    # A wrong count or a correction of the wrong sign voids the lock figures printed above.
    if lock["misses"] or step["misses"] or not lag_change < 0 or not kick > 0 or not np.isfinite(power):
        raise SystemExit("loop: the transistor cycles show a wrong count or a correction of the wrong sign")
    return response


def report_step(loop_model, band, word, response):
    """Print the largest gap between the model's and the transistors' lag after the same step, as a share of it.

    response is the transistors' lag after the step less their lag without it, cycle by cycle. The model's
    lag is taken from its own settled value, and the model starts with the transistors' first error.
    """
    vd = band.lock_point(word * FREF)
    settled_lags, _ = pll.simulate(loop_model, band, word, vd, 90.0, 400)
    lag_model = float(np.mean(settled_lags[-100:]))
    errors = np.asarray(response, dtype=float)
    model = pll.step_response(loop_model, band, word, vd, lag_model - 90.0 + errors[0], errors.size) - lag_model
    for cycle, (measured, predicted) in enumerate(zip(errors, model)):
        print(f"loop: step cycle {cycle}, transistors {measured:+.2f} deg, model {predicted:+.2f} deg", file=sys.stderr)
    report("step_deg", lambda: errors[0])
    report("step_error_pct", lambda: measure.step_error_pct(errors, model), 2)


def whole_run(run, options, band, vd, word_int, word_frac, target):
    """The whole transistor loop from the start point until settled, then a window of cycles."""
    print(f"start_error_deg = {options.error_deg:.1f}")
    cycles = round(options.settle_us * 1e-6 / PERIOD) + options.window_cycles
    preset = options.start == "preset"
    table, start, stop = transistor_run(run, "loop", band, vd, options.error_deg, cycles, word_int, word_frac, preset)
    ref_rise, div_rise, lags = edges_of(run, table)
    if preset:
        check_preset(np.interp(start, table["t"], table["vcp"] - table["vcn"]))
        report_pull_in(ref_rise, lags, start, stop - PERIOD)
    window = (ref_rise > stop - options.window_cycles * PERIOD) & (ref_rise < stop - PERIOD)
    window_start, window_stop = ref_rise[window][0], ref_rise[window][-1]
    ck_rise, _ = report_counts(run, table, div_rise, window_start, window_stop, word_int, word_frac)
    ck_window = ck_rise[(ck_rise >= window_start) & (ck_rise <= window_stop)]

    report_window(run, table, ref_rise, lags, window, ck_window, target)
    report("power_mw", lambda: measure.mean_power_mw(table["t"], table["supply"], run.vdd, window_start, window_stop))
    report("end_freq_mhz", lambda: measure.mean_frequency(ck_window) / 1e6)


def split_main(run, options, word, target):
    """The loop model's blocks at this corner, the settling run, ten transistor cycles and the step comparison."""

    if options.start != "preset":
        raise SystemExit("loop: the settling run starts from preset 10; use --whole for another start")
    loop_model, bands = blocks.measured_loop(run, target)
    for number, model_band in sorted(bands.items()):
        print(f"ring_band{number}_mhz = {float(model_band.frequency(0.0)) / 1e6:.2f}")
    band = pll.select_band(bands, target)
    print(f"start_band = {band}")
    report("found_vd", lambda: bands[band].lock_point(target), 4)
    curve = dict(zip(bands[band].control_v, bands[band].hz))
    response = split_run(run, options, band, curve, word, target)
    report_step(loop_model, bands[band], word, response)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--word", type=float, default=16.0, help="division word, integer part 12 to 20")
    parser.add_argument("--whole", action="store_true",
                        help="settle the whole transistor loop, in place of the settling run and ten transistor cycles")
    parser.add_argument("--start", choices=("preset", "band", "bottom", "fast"), default="preset",
                        help="start: preset 10 from vd = 0 and released, or held by .ic at the control voltage found for"
                             " the target, at the bottom of the range, or 8 %% fast")
    parser.add_argument("--error-deg", type=float, default=40.0, help="phase error at the start, in degrees")
    parser.add_argument("--settle-us", type=float,
                        help="time allowed to settle after the release or start; 6 us, or 1 us in a whole loop held by .ic")
    parser.add_argument("--window-cycles", type=int, default=32, help="reference cycles measured after settling")
    options = parser.parse_args()
    if options.settle_us is None:
        # At ss the extracted loop's last slip comes 2.8 us after the release and its lag then settles
        # with a time constant of about 0.35 us, so 5 us left it still drifting by 3.4 deg in the window.
        options.settle_us = 1.0 if options.whole and options.start != "preset" else 6.0

    run = Run("loop")
    word_int = int(options.word)
    word_frac = round((options.word - word_int) * 65536)
    if word_frac and not options.whole:
        raise SystemExit("loop: the settling run's behavioural divider is integer; use --whole for a fractional word")
    target = (word_int + word_frac / 65536) * FREF
    print(f"loop: corner {run.corner}, word {word_int} + {word_frac}/65536, target {target / 1e6:.3f} MHz", file=sys.stderr)

    if not options.whole:
        split_main(run, options, word_int, target)
        run.print_seconds()
        return

    # find the band and control voltage on the ring
    band, vd, middle, curve = start_point(run, target)
    for number, hz in middle.items():
        print(f"ring_band{number}_mhz = {hz / 1e6:.2f}" if hz else f"ring_band{number}_mhz = nan")
    print(f"start_band = {band}")
    print(f"found_vd = {vd:.4f}")
    if options.start == "preset":
        vd = 0.0
    elif options.start == "bottom":
        vd = -0.5
    elif options.start == "fast":
        vd = measure.interpolate_root([(v, hz) for v, hz in curve.items()], target * 1.08)
    print(f"start_vd = {vd:.4f}")

    whole_run(run, options, band, vd, word_int, word_frac, target)
    print(f"cosim_time_reversals = {sum(run.reversals.values())}")
    run.print_seconds()


if __name__ == "__main__":
    main()
