"""Planq reference spur bench."""

import math
import os
import re
import sys

import numpy as np

import blocks
import measure
import phasors
from bench import (BANDS, COMMON_MODE, FREF, INPUT_LEVEL, PERIOD, RING_ALONE, VCO_START_NODE, BenchError, Run, levels,
                   ring_deck, ring_frequencies)
from model import pll

TARGET = 800e6
HARMONICS = 2
START = 5e-9
RELEASE = START + 1e-9
# The band search's bisection ends on the two bands whose centres bracket the target, and at tt these
# two do, so the search runs them first in one deck.
FIRST_BANDS = (4, 5)
# vd is sampled 0.4 of a period after each reference edge, late in the sampling phase, where no
# switch of the filter moves
QUIET_PHASE = 0.4

# filter alone: the first lag from the start, then the second
# The pair lies about where the filter alone holds vd: 98.4 deg at tt on the drawn filter, and 94.2 to
# 101.6 deg over the mismatch samples at tt (bench runs outside CI).
LAGS = (92.0, 100.0)
FIRST_CYCLES = 6
SECOND_CYCLES = 5
# The start moves the Cz voltage by 1.8 to 3 mV in its first cycle and by under 1 mV after it, so
# the first lag's fits leave out one cycle.
FIRST_SKIP = 1
# The filter's state is taken late in the transfer phase, where the coupled run starts.
STATE_PHASE = 0.9

# filter and ring from the filter's state
COUPLED_WARM = 1
# Once the filter's common-mode ripple was shielded, three cycles read vd's drift with a scatter of
# about 70 uV a cycle, 0.8 deg of lag at ff, and three runs did not reach 1 deg of lock there (bench
# run outside CI). Five cycles, and the mean of every run's lock for the next lag, read through it.
COUPLED_WINDOW = 5
COUPLED_RUNS = 5
# The real ring's kicks on the control lines add 140 to 170 uV a cycle to the drift that the copy of
# its input gives at tt, ss and ff, so the first coupled run starts this far below the filter's lock,
# through the filter's own slope.
RING_DRIFT = 150e-6
# The coupled run's drift of vd, read as lag through the filter's own slope, may stand this far from
# lock. In a bench run at tt the ring's figure read -21.23 dBc at 89.99 deg and -21.20 at 91.42.
COUPLED_LAG_TOLERANCE = 1.0

# ring alone under control tones, each line through the ring bench's 1 kohm
SINE_SETTLE = 8e-9
SINE_PERIODS = 2
DM_TONES_V = (0.01, 0.01)
CM_TONES_V = (0.04, 0.04)
# the static common-mode gain from two operating points this far apart
CM_STEP_V = 0.04

# largest time steps, and the finer ones that check them
# In runs of the tt decks of commit c93a46b the ring's 40 ps moved its own spur by -0.02 dB (-0.31 dB at 100
# MHz) from 25 ps, on the same filter state. The filter keeps 100 ps: at 200 ps its state moved the ring's
# spur by -0.09 dB and left vd drifting 0.71 deg of lag from lock, and the common-mode creep of a mismatch
# sample settled at +0.90 a cycle in place of about +0.7, moving its estimate by +0.85 dB. The sine bench
# keeps 20 ps, since 30 ps moved the common-mode gain by -1.4 % and the estimate by -0.13 dB.
STEPS = {"filter": 100e-12, "ring": 40e-12, "sine": 20e-12}
FINE_STEPS = {"filter": 50e-12, "ring": 10e-12, "sine": 5e-12}

# the filter's storage nodes as the schematic names them, the two sides' in pairs
FILTER_PAIRS = [("vcp", "vcn"), ("xlf.pp", "xlf.pn"), ("xlf.vgp", "xlf.vgn"), ("xlf.xp", "xlf.xn"),
                ("xlf.xsp.r", "xlf.xsn.r"), ("xlf.xsp.a", "xlf.xsn.a"), ("xlf.xsp.middle", "xlf.xsn.middle"),
                ("xlf.xcm.ptop", "xlf.xcm.ntop"), ("xlf.xcm.pbot", "xlf.xcm.nbot")]
FILTER_COMMON = ["xlf.vcm", "xlf.vin", "xlf.cmc", "xlf.vbp"]
FILTER_STATE = [node for pair in FILTER_PAIRS for node in pair] + FILTER_COMMON


class SpurError(RuntimeError):
    """A spur measurement that cannot give its figure."""


def progress(text):
    print(f"spur: {text}", file=sys.stderr, flush=True)


def report(name, value, digits=4):
    if not math.isfinite(value):
        raise SystemExit(f"spur: {name} is not finite")
    print(f"{name} = {value:.{digits}g}", flush=True)


def mismatch_sample(header_text):
    """Whether the run's header switches the kit's mismatch on."""
    match = re.search(r"^\.param\s+mc_mm_switch\s*=\s*(\S+)", header_text, re.M | re.I)
    if not match:
        raise SpurError("the header does not set MC_MM_SWITCH")
    return float(match[1]) != 0.0


# arithmetic

def lag_window(edges, first, cycles):
    """Reference edges of cycles first to first + cycles, inclusive of the closing edge."""
    edges = np.asarray(edges, dtype=float)
    if first < 0 or edges.size < first + cycles + 1:
        raise SpurError(f"the run gave {edges.size} reference edges, not {first + cycles + 1}")
    return edges[first:first + cycles + 1]


def ripple_phasors(table, window, names=("vd", "cm")):
    """{name: phasors at 50 and 100 MHz} of each waveform over the window's whole cycles from the quiet phase."""
    start = window[0] + QUIET_PHASE * PERIOD
    cycles = window.size - 1
    found = {}
    for name in names:
        try:
            found[name] = phasors.waveform_phasors(table["t"], table[name], start, cycles, PERIOD, HARMONICS)
        except phasors.PhasorError as error:
            raise SpurError(f"{name}: {error}") from None
    return found


def integrator_samples(table, edges):
    """The differential voltage across the two Cz, vcp - xn less vcn - xp, at each edge's quiet phase.

    It moves with vd wherever the filter ramps steadily, but it carries only the integrated charge,
    without the network's alternating ringing and the slow settling of the x nodes that vd shows
    for many cycles after the start.
    """
    times = np.asarray(edges, dtype=float) + QUIET_PHASE * PERIOD
    nodes = {"vcp": "vcp", "vcn": "vcn", "xp": "xlf.xp", "xn": "xlf.xn"}
    missing = [node for node in nodes.values() if node not in table]
    if missing:
        raise SpurError(f"the filter run lacks {', '.join(missing)}")
    if times.size == 0 or times[0] < table["t"][0] or times[-1] > table["t"][-1]:
        raise SpurError("a quiet-phase sample lies outside the filter run")
    value = {key: np.interp(times, table["t"], table[node]) for key, node in nodes.items()}
    return (value["vcp"] - value["xn"]) - (value["vcn"] - value["xp"])


def state_at(table, names, time):
    """{node: volts} of the storage nodes at one time of a run."""
    if not table["t"][0] <= time <= table["t"][-1]:
        raise SpurError(f"the state time {time * 1e9:.2f} ns lies outside the run")
    return {name: float(np.interp(time, table["t"], table[name])) for name in names}


def bracket(centres, target_hz):
    """(low, high): the adjacent bands whose centres hold the target, or the next band to run as (band, None)."""
    known = sorted(centres)
    if not known:
        raise SpurError("the band search has no band centre")
    for low, high in zip(known, known[1:]):
        if high == low + 1 and centres[low] < target_hz <= centres[high]:
            return low, high
    if centres[known[0]] >= target_hz and known[0] > min(BANDS):
        return known[0] - 1, None
    if centres[known[-1]] < target_hz and known[-1] < max(BANDS):
        return known[-1] + 1, None
    if known[0] == min(BANDS) or known[-1] == max(BANDS):
        return (known[0], known[0] + 1) if centres[known[0]] >= target_hz else (known[-1] - 1, known[-1])
    raise SpurError(f"bands {known} give no bracket of {target_hz / 1e6:.0f} MHz")


# decks

def netlist_name(node, flat):
    """A storage node as the netlist names it. An extracted filter is flat, so xsp.r becomes xsp_r."""
    if not flat or node.count(".") < 2:
        return node
    return node.replace(".", "_").replace("_", ".", 1)


def filter_nodes(flat):
    return [netlist_name(node, flat) for node in FILTER_STATE]


def coupled_state(states, lag, flat):
    """{node: volts} at a lag from the two lags' states.

    Each pair's difference is carried to the lag by linear interpolation. Its common mode, and the
    nodes without a pair, come from the second lag alone, since the common-mode feedback still creeps
    through the run and the first lag's state is the younger by several cycles.
    """
    found = {}
    for pair in FILTER_PAIRS:
        plus, minus = (netlist_name(node, flat) for node in pair)
        if plus not in states or minus not in states:
            raise SpurError(f"the filter's state lacks {plus} or {minus}")
        difference = phasors.at_lag(LAGS, [states[plus][k] - states[minus][k] for k in range(2)], lag).real
        common = 0.5 * (states[plus][1] + states[minus][1])
        found[plus], found[minus] = common + 0.5 * difference, common - 0.5 * difference
    for node in FILTER_COMMON:
        name = netlist_name(node, flat)
        if name not in states:
            raise SpurError(f"the filter's state lacks {name}")
        found[name] = states[name][1]
    return {node: float(volts) for node, volts in found.items()}


def filter_lines(run, reference, divided):
    """Bias, detector and filter from filter_top, without its stand-in loads, released 1 ns into the first ref high.

    Preset 01 and hold are held through the operating point. Preset sets the integrator's inner nodes
    from the ports while .ic holds the outputs, and hold puts Cs at the common mode. Cr and Ca, left
    floating about 0.6 V low in preset, then sample before the first transfer, which would otherwise
    pull the virtual grounds' common mode to about 0.5 V for a dozen cycles.
    """
    lines = blocks.filter_top(run, reference, divided)
    release = f"pwl(0 {{vdd}} {RELEASE:.6e} {{vdd}} {RELEASE + 100e-12:.6e} 0)"
    replaced = {"vpreset0s preset0s 0 0": f"vpreset0s preset0s 0 {release}",
                "vholds holds 0 0": f"vholds holds 0 {release}",
                "xring_bias ib_vco 0 bias_load": None,
                "xloadp vcp 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4": None,
                "xloadn vcn 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4": None}
    missing = [line for line in replaced if line not in lines]
    if missing:
        raise SpurError(f"the filter bench no longer has the line '{missing[0]}'")
    return [replaced.get(line, line) for line in lines if replaced.get(line, line) is not None]


def reference_source(first_edge):
    return (f"vref refs 0 pulse(0 {{vdd}} {first_edge:.6e} 100p 100p {PERIOD / 2 - 100e-12:.6e} "
            f"{PERIOD:.6e})")


def filter_deck(run, lags_deg, vd, stop, nodes, step):
    """Bias, detector and filter from vd, loaded by the ring's input, the divided edge lags_deg[k] after ref edge k."""
    vcm = COMMON_MODE * run.vdd
    return "\n".join([run.preamble("Planq reference spur, pump and filter at two lags"),
                      *filter_lines(run, reference_source(START), blocks.divided_source(lags_deg, START, run.vdd)),
                      "xinput vdd 0 vcp vcn ib_vco ring_input",
                      blocks.ring_input(run.netlist.read_text()),
                      f".ic v(vcp)={vcm + vd / 2:.4f} v(vcn)={vcm - vd / 2:.4f}",
                      *blocks.inner_start(INPUT_LEVEL * run.vdd),
                      ".control",
                      "set num_threads=1",
                      f"tran 10p {stop:.6e} 0 {step:.3e}",
                      "set wr_singlescale",
                      "wrdata filter.txt v(ref) v(div) " + " ".join(f"v({node})" for node in nodes),
                      ".endc", ".end", ""])


def coupled_deck(run, band, lag_deg, state, stop, step):
    """Bias, detector, filter and ring from the filter's state, the divided edge at lag_deg.

    The run's time zero is STATE_PHASE into a reference cycle, so the first reference edge
    comes (1 − STATE_PHASE) of a period later. The divided clock has the filter deck's edges, so
    that one source lag is one lag at the detector's pins in both.
    """
    first = (1.0 - STATE_PHASE) * PERIOD
    divided = blocks.divided_source([lag_deg] * (int(stop / PERIOD) + 2), first, run.vdd)
    lines = blocks.filter_top(run, reference_source(first), divided)
    for old in ("xring_bias ib_vco 0 bias_load", "xloadp vcp 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4",
                "xloadn vcn 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4"):
        if old not in lines:
            raise SpurError(f"the filter bench no longer has the line '{old}'")
        lines.remove(old)
    ring = [line for line in RING_ALONE if not line.startswith(("xbias ", "xpump ", "xamp "))]
    return "\n".join([run.preamble("Planq reference spur, filter and ring"),
                      *lines,
                      *levels(band, 3, "band"),
                      *ring,
                      *[f".ic v({node})={volts:.5f}" for node, volts in state.items()],
                      f".ic v({VCO_START_NODE})=0",
                      ".control",
                      "set num_threads=1",
                      f"tran {step / 4:.3e} {stop:.6e} 0 {step:.3e}",
                      "set wr_singlescale",
                      "wrdata coupled.txt v(ref) v(div) v(ck) v(vcp) v(vcn)",
                      ".endc", ".end", ""])


def sine_source(name, node, level, tones):
    """A DC level in series with one sine source for each (frequency, amplitude) tone, from node."""
    lines, here = [], node
    for number, (hz, volts) in enumerate(tones):
        lines.append(f"v{name}{number} {here} {name}{number} sin(0 {volts:.6g} {hz:.6g})")
        here = f"{name}{number}"
    lines.append(f"v{name}dc {here} 0 {level:.6f}")
    return lines


def sine_deck(run, band, vd, common, runs, stop, step):
    """The ring deck at (band, vd), its control lines through their 1 kohm, one run for each (name, offset, tones).

    Each run is (name, common-mode offset, [(hz, differential volts, common-mode volts)]), every run
    with the same tone frequencies. A differential tone of amplitude a puts a/2 on vcp and −a/2 on vcn.
    The deck keeps the ring deck's devices in their order, so that a mismatch sample draws the same
    ring and bias as the band search did.
    """
    def sides(offset, tones):
        level = common + offset
        return {"cp": (level + vd / 2, [(hz, 0.5 * dm + cm) for hz, dm, cm in tones]),
                "cn": (level - vd / 2, [(hz, -0.5 * dm + cm) for hz, dm, cm in tones])}

    lines = ring_deck(run, "sine", [], common=common).splitlines()
    first = sides(*runs[0][1:])
    for side in ("cp", "cn"):
        old = f"v{side} v{side}s 0 {common:.6f}"
        if old not in lines:
            raise SpurError(f"the ring deck no longer has the line '{old}'")
        place = lines.index(old)
        lines[place:place + 1] = sine_source(side, f"v{side}s", *first[side])
    control = [f"alter vband{bit}s dc={run.vdd if band >> bit & 1 else 0}" for bit in range(3)]
    for number, (name, offset, tones) in enumerate(runs):
        if number:
            for side, (level, values) in sides(offset, tones).items():
                control.append(f"alter v{side}dc dc={level:.6f}")
                control += [f"alter @v{side}{index}[sin] = [ 0 {volts:.6g} {hz:.6g} ]"
                            for index, (hz, volts) in enumerate(values)]
        control += [f"tran {step / 4:.3e} {stop:.6e} 0 {step:.3e}",
                    f"wrdata {name}.txt v(ck) v(vcp) v(vcn)",
                    "destroy all"]
    place = lines.index(".endc")
    return "\n".join(lines[:place] + control + lines[place:]) + "\n"


# runs

def start_point(run, target_hz):
    """Band and control voltage for the target, as the band search picks them: the band nearest at mid
    control of the two whose centres bracket the target, then vd on its curve through -0.25, 0 and +0.25 V."""
    centres = {}
    bands = list(FIRST_BANDS)
    while True:
        found = ring_frequencies(run, "ring_band" + "_".join(map(str, bands)), [(band, 0.0) for band in bands])
        centres.update({band: found[(band, 0.0)] for band in bands})
        low, high = bracket(centres, target_hz)
        if high is not None:
            break
        bands = [low]
    band = measure.nearest_band({low: centres[low], high: centres[high]}, target_hz)
    curve = ring_frequencies(run, "ring_curve", [(band, vd) for vd in (-0.25, 0.25)])
    curve = {vd: hz for (_, vd), hz in curve.items()}
    curve[0.0] = centres[band]
    return band, measure.interpolate_root(list(curve.items()), target_hz), centres, curve


def read_run(run, name, columns):
    path = run.folder / f"{name}.txt"
    try:
        table = measure.read_table(path, columns)
    except measure.MeasureError as error:
        raise SpurError(str(error)) from None
    path.unlink()
    if "vcp" in table and "vcn" in table:
        table["vd"] = table["vcp"] - table["vcn"]
        table["cm"] = 0.5 * (table["vcp"] + table["vcn"])
    return table


def lag_fits(samples, by_cycle, ratios=None):
    """One lag's drift of the integrator's samples, with its ringing ratio, and the settled ripple of each
    waveform's per-cycle phasors. ratios, {name: [ratio at each harmonic]}, fixes the ripple's settling
    ratios in place of a scan."""
    drift, ringing = phasors.settled_drift(samples)
    ripple, found = {}, {}
    for name, values in by_cycle.items():
        values = np.asarray(values, dtype=complex)
        settled = [phasors.settled_phasor(values[:, number], *([[ratios[name][number]]] if ratios else []))
                   for number in range(values.shape[1])]
        ripple[name] = np.array([value for value, _ in settled])
        found[name] = [ratio for _, ratio in settled]
    return {"drift": drift, "ringing": ringing, "ripple": ripple, "ratios": found}


def cycle_phasors(table, edges, cycles):
    """{name: per-cycle phasors} of vd and cm, cycle n from edge n's quiet phase to edge n + 1's."""
    found = {"vd": [], "cm": []}
    for number in cycles:
        window = ripple_phasors(table, edges[number:number + 2])
        for name in found:
            found[name].append(window[name])
    return {name: np.array(values) for name, values in found.items()}


def filter_stop(states):
    """End of the filter run: the second lag's state late in its last cycle, or without states its last
    quiet-phase sample, a hundredth of a cycle on, which rounding can otherwise put after the run's end."""
    return START + (FIRST_CYCLES + SECOND_CYCLES + (STATE_PHASE if states else QUIET_PHASE) + 0.01) * PERIOD


def filter_alone(run, vd, steps, states=True):
    """Filter alone at the two lags: each lag's drift and settled ripple, the lock lag, the ripple there,
    with states each lag's state for the coupled run, and the output common mode."""
    nodes = filter_nodes(run.flat_filter)
    total = FIRST_CYCLES + SECOND_CYCLES
    lags = [LAGS[0]] * FIRST_CYCLES + [LAGS[1]] * (SECOND_CYCLES + 1)
    run.simulate("filter", filter_deck(run, lags, vd, filter_stop(states), nodes, steps["filter"]))
    table = read_run(run, "filter", ["ref", "div", *nodes])
    half = run.vdd / 2
    ref_rise = measure.crossings(table["t"], table["ref"], half)
    div_rise = measure.crossings(table["t"], table["div"], half)
    edges = lag_window(ref_rise, 0, total)
    pin_lags = measure.detector_lag_deg(edges, div_rise, PERIOD)
    samples = integrator_samples(table, edges)

    # each lag's drift, ringing and settled ripple, the second lag first
    # The first lag's few cycles after the start cannot tell a creep's ratio from its end value, so
    # its ripple settles at the ratios that the second lag's cleaner record shows.
    segments = [None, None]
    ratios = None
    for index, lag, first, last in ((1, LAGS[1], FIRST_CYCLES + 1, total), (0, LAGS[0], FIRST_SKIP, FIRST_CYCLES - 1)):
        # The sample at the second lag's first edge already feels its pump window, so neither lag takes it.
        fits = lag_fits(samples[first:last + 1], cycle_phasors(table, edges, range(first, last)), ratios)
        ratios = fits["ratios"]
        offset = float(np.mean(pin_lags[first:last])) - lag
        if not np.isfinite(offset):
            raise SpurError(f"a cycle at {lag:g} deg has no divided edge")
        fits.update(pin_offset=offset,
                    state=state_at(table, nodes, START + (last + STATE_PHASE) * PERIOD) if states else None)
        segments[index] = fits
        progress(f"lag {lag:g} deg at the source, {lag + offset:.3f} at the pins: Cz drifts {fits['drift'] * 1e6:+.2f} "
                 f"uV a cycle, ringing {fits['ringing']:+.2f}, 50 MHz ripple {abs(fits['ripple']['vd'][0]) * 1e6:.1f} uV "
                 f"differential and {abs(fits['ripple']['cm'][0]) * 1e6:.0f} uV common-mode, settling "
                 f"{ratios['vd'][0]:+.2f} and {ratios['cm'][0]:+.2f} a cycle")

    # lock lag, and the ripple and state there
    drifts = [segment["drift"] for segment in segments]
    lock = phasors.lock_lag(LAGS, drifts)
    ripple = {name: phasors.at_lag(LAGS, [segment["ripple"][name] for segment in segments], lock)
              for name in ("vd", "cm")}
    kept = {node: [segment["state"][node] for segment in segments] for node in nodes} if states else None
    # Average over whole cycles, since the ripple's part of a cycle would move the mean with the run's end.
    late = edges[FIRST_CYCLES + 1:]
    return {"lock": lock, "pin_lag": lock + float(np.mean([segment["pin_offset"] for segment in segments])),
            "slope": (drifts[1] - drifts[0]) / (LAGS[1] - LAGS[0]), "drifts": drifts, "ripple": ripple,
            "states": kept, "common": float(np.mean(cycle_means(table, "cm", late))),
            "vd": float(np.mean(cycle_means(table, "vd", late)))}


def ring_gains(run, band, vd, common, steps, static=True):
    """The ring's differential and common-mode gains at 50 and 100 MHz from its edges under control tones,
    and with static, its static common-mode gain from two operating points."""
    tones = [FREF * (number + 1) for number in range(HARMONICS)]
    runs = [("sine_dm", 0.0, [(hz, volts, 0.0) for hz, volts in zip(tones, DM_TONES_V)]),
            ("sine_cm", 0.0, [(hz, 0.0, volts) for hz, volts in zip(tones, CM_TONES_V)])]
    if static:
        runs.append(("sine_static", CM_STEP_V, [(hz, 0.0, 0.0) for hz in tones]))
    # the ring's first edge after the settling comes up to a period late
    stop = SINE_SETTLE + SINE_PERIODS / FREF + 4e-9
    run.simulate("sine", sine_deck(run, band, vd, common, runs, stop, steps["sine"]))
    found = {}
    for name, _, _ in runs:
        table = read_run(run, name, ["ck", "vcp", "vcn"])
        edges = measure.crossings(table["t"], table["ck"], run.vdd / 2)
        edges = edges[edges >= SINE_SETTLE]
        window, periods = phasors.edge_window(edges, FREF)
        if periods < SINE_PERIODS:
            raise SpurError(f"{name}: the ring's edges span {periods} periods of the reference, not {SINE_PERIODS}")
        phase, hz = phasors.edge_fit(edges, FREF, HARMONICS)
        plus, minus = (phasors.waveform_phasors(table["t"], table[side], window[0], periods, PERIOD, HARMONICS)
                       for side in ("vcp", "vcn"))
        found[name] = {"phase": phase, "plus": plus, "minus": minus, "hz": hz}
    gains = []
    for number, hz in enumerate(tones):
        gains.append(phasors.mode_gains([(found[name]["phase"][number], found[name]["plus"][number],
                                          found[name]["minus"][number]) for name in ("sine_dm", "sine_cm")], hz))
    static = (found["sine_static"]["hz"] - found["sine_dm"]["hz"]) / CM_STEP_V if static else None
    return {"dm": [gain[0] for gain in gains], "cm": [gain[1] for gain in gains], "cm_static": static,
            "hz": found["sine_dm"]["hz"]}


def cycle_means(table, name, edges):
    """Mean of a waveform over each reference cycle, by the trapezoid rule on its own time steps."""
    means = []
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = (table["t"] > begin) & (table["t"] < end)
        time = np.concatenate([[begin], table["t"][inside], [end]])
        value = np.interp(time, table["t"], table[name])
        means.append(np.trapezoid(value, time) / (end - begin))
    return np.array(means)


def coupled_run(run, name, band, lag, state, step):
    """Filter and ring from a filter state at a lag: the ring's phase tones, its frequency, the ripple at
    its pins and the drift of vd's cycle means."""
    total = COUPLED_WARM + COUPLED_WINDOW
    first = (1.0 - STATE_PHASE) * PERIOD
    stop = first + (total + 0.5) * PERIOD
    run.simulate(name, coupled_deck(run, band, lag, state, stop, step))
    table = read_run(run, "coupled", ["ref", "div", "ck", "vcp", "vcn"])
    half = run.vdd / 2
    edges = lag_window(measure.crossings(table["t"], table["ref"], half), 0, total)
    ring = measure.crossings(table["t"], table["ck"], half)
    ring = ring[ring >= edges[COUPLED_WARM]]

    # the ring's own phase
    tones = measure.phase_tones(ring, FREF, HARMONICS)
    window, periods = phasors.edge_window(ring, FREF)
    if periods < COUPLED_WINDOW:
        raise SpurError(f"the ring's edges span {periods} reference periods, not {COUPLED_WINDOW}")
    cycle_hz = [measure.mean_frequency(ring[(ring >= edges[number]) & (ring <= edges[number + 1])])
                for number in range(COUPLED_WARM, total)]

    # ripple at the ring's pins, and the drift of vd, whose cycle means average out the ring's own kicks
    by_cycle = cycle_phasors(table, edges, range(COUPLED_WARM, total))
    ripple = {key: np.mean(values, axis=0) for key, values in by_cycle.items()}
    means = cycle_means(table, "vd", edges[COUPLED_WARM:])
    drift = float(np.polyfit(np.arange(means.size), means, 1)[0])
    instant = 1.0 / np.diff(window)
    return {"tones": tones, "hz": measure.mean_frequency(window), "cycle_hz": cycle_hz, "ripple": ripple,
            "drift": drift, "lag": lag, "instant": (float(instant.min()), float(instant.max()))}


def locked_run(run, band, filtered, steps):
    """The ring's coupled run at the lag where vd holds: the first below the filter's lock by the ring's
    own drift, then runs at the mean of the locks that every run so far points to through the filter's
    own slope."""
    lags, drifts = [], []
    lag = filtered["lock"] - RING_DRIFT / filtered["slope"]
    for number in range(COUPLED_RUNS):
        state = coupled_state(filtered["states"], lag, run.flat_filter)
        coupled = coupled_run(run, f"coupled{number}", band, lag, state, steps["ring"])
        coupled["error"] = coupled["drift"] / filtered["slope"]
        progress(f"filter and ring at {lag:.3f} deg: the ring's spur {measure.spur_dbc(coupled['tones'][0]):.2f} dBc, "
                 f"vd drifts {coupled['drift'] * 1e6:+.1f} uV a cycle, {coupled['error']:+.2f} deg of lag from lock")
        if abs(coupled["error"]) <= COUPLED_LAG_TOLERANCE:
            coupled["runs"] = number + 1
            return coupled
        lags.append(lag)
        drifts.append(coupled["drift"])
        # each run points to a lock through the filter's own slope; their mean steps through the scatter
        lag = float(np.mean([past - drift / filtered["slope"] for past, drift in zip(lags, drifts)]))
        if not LAGS[0] - 10.0 <= lag <= LAGS[1] + 10.0:
            raise SpurError(f"the coupled runs point to a lag of {lag:.2f} deg")
    raise SpurError(f"with the ring the filter's vd still drifts {coupled['drift'] * 1e6:+.1f} uV a cycle after "
                    f"{COUPLED_RUNS} runs, {coupled['error']:+.2f} deg of lag from lock")


def main():
    fine = "--fine" in sys.argv[1:]
    if set(sys.argv[1:]) - {"--fine"}:
        raise SystemExit(f"spur: unknown arguments {' '.join(sys.argv[1:])}")
    steps = FINE_STEPS if fine else STEPS
    run = Run("spur")
    try:
        sample = mismatch_sample(run.header.read_text())
    except SpurError as error:
        raise SystemExit(f"spur: {error}") from None
    seed = os.environ.get("SIGNOFF_SEED", "unset")
    progress(f"corner {run.corner}, {run.vdd} V, {'mismatch sample' if sample else 'no mismatch'} (seed {seed}), "
             f"{'fine' if fine else 'bench'} steps")
    try:
        # band and vd for the target, as the band search picks them
        band, vd, centres, curve = start_point(run, TARGET)
        kvco = float(pll.Band(sorted(curve), [curve[key] for key in sorted(curve)]).slope(vd))
        progress(f"band {band} reaches {TARGET / 1e6:.0f} MHz at vd = {vd:+.4f} V, Kvco {kvco / 1e6:.1f} MHz/V")

        # filter alone at two lags
        # A mismatch sample makes no coupled run, so its filter needs no state.
        filtered = filter_alone(run, vd, steps, states=not sample)
        progress(f"lock lag {filtered['lock']:.3f} deg at the source, "
                 f"filter output common mode {filtered['common']:.4f} V")

        # ring alone under control tones
        gains = ring_gains(run, band, vd, filtered["common"], steps, static=not sample)
        estimate = [phasors.combined_phase(gains["dm"][number], gains["cm"][number], filtered["ripple"]["vd"][number],
                                           filtered["ripple"]["cm"][number], FREF * (number + 1))
                    for number in range(HARMONICS)]
        parts = [[phasors.combined_phase(gains["dm"][number], gains["cm"][number], dm, cm, FREF * (number + 1))
                  for dm, cm in ((filtered["ripple"]["vd"][number], 0.0), (0.0, filtered["ripple"]["cm"][number]))]
                 for number in range(HARMONICS)]
        estimate_dbc = phasors.spur_levels(estimate)

        # filter and ring together, at the corners
        coupled = None if sample else locked_run(run, band, filtered, steps)
        if coupled:
            ring_dbc = [measure.spur_dbc(value) for value in coupled["tones"]]
            progress(f"the ring's own spur {ring_dbc[0]:.2f} dBc, the estimate {estimate_dbc[0]:.2f} dBc")
    except (SpurError, BenchError, measure.MeasureError, phasors.PhasorError, pll.ModelError) as error:
        raise SystemExit(f"spur: {error}") from None

    # the row's figure
    figures = ring_dbc if coupled else estimate_dbc
    report("ref_spur_dbc", figures[0])
    report("ref_spur_h2_dbc", figures[1])
    report("spur_estimate_dbc", estimate_dbc[0])
    report("spur_estimate_h2_dbc", estimate_dbc[1])
    if coupled:
        report("spur_estimate_error_db", estimate_dbc[0] - ring_dbc[0])
        report("spur_estimate_h2_error_db", estimate_dbc[1] - ring_dbc[1])
    report("spur_estimate_dm_dbc", measure.spur_dbc(abs(parts[0][0])))
    report("spur_estimate_cm_dbc", measure.spur_dbc(abs(parts[0][1])))

    # gains of the ring
    for number, label in enumerate(("50m", "100m")):
        dm, cm = gains["dm"][number], gains["cm"][number]
        report(f"ring_gain_dm_{label}_mhz_per_v", abs(dm) / 1e6)
        report(f"ring_gain_dm_{label}_deg", math.degrees(np.angle(dm)))
        report(f"ring_gain_cm_{label}_khz_per_mv", abs(cm) / 1e6)
        report(f"ring_gain_cm_{label}_deg", math.degrees(np.angle(cm)))
    report("ring_gain_dm_static_mhz_per_v", kvco / 1e6)
    if gains["cm_static"] is not None:
        report("ring_gain_cm_static_khz_per_mv", gains["cm_static"] / 1e6)

    # ripple of the filter alone at the lock lag, and at the ring's pins
    for number, label in enumerate(("50m", "100m")):
        report(f"vd_ripple_{label}_uv", abs(filtered["ripple"]["vd"][number]) * 1e6)
        report(f"cm_ripple_{label}_uv", abs(filtered["ripple"]["cm"][number]) * 1e6)
    if coupled:
        for number, label in enumerate(("50m", "100m")):
            report(f"ring_vd_ripple_{label}_uv", abs(coupled["ripple"]["vd"][number]) * 1e6)
            report(f"ring_cm_ripple_{label}_uv", abs(coupled["ripple"]["cm"][number]) * 1e6)
        report("ring_spur_ps", coupled["tones"][0] / (2 * math.pi * coupled["hz"]) * 1e12)
        report("ring_mhz", coupled["hz"] / 1e6, 6)
        report("ring_cycle_min_mhz", min(coupled["cycle_hz"]) / 1e6, 6)
        report("ring_cycle_max_mhz", max(coupled["cycle_hz"]) / 1e6, 6)
        report("ring_edge_min_mhz", coupled["instant"][0] / 1e6, 5)
        report("ring_edge_max_mhz", coupled["instant"][1] / 1e6, 5)
        report("ring_vd_drift_uv", coupled["drift"] * 1e6)
        report("ring_lag_error_deg", coupled["error"])
        report("ring_lock_source_lag_deg", coupled["lag"], 5)
        print(f"ring_runs = {coupled['runs']}")

    # operating point
    for number, hz in sorted(centres.items()):
        report(f"band{number}_mhz", hz / 1e6, 5)
    print(f"lock_band = {band}")
    report("lock_vd_v", vd)
    report("filter_vd_v", filtered["vd"])
    report("filter_common_v", filtered["common"])
    report("sine_ring_mhz", gains["hz"] / 1e6, 6)
    report("lock_lag_deg", filtered["pin_lag"], 5)
    report("lock_source_lag_deg", filtered["lock"], 5)
    report("drift_first_uv", filtered["drifts"][0] * 1e6)
    report("drift_second_uv", filtered["drifts"][1] * 1e6)
    run.print_seconds()


if __name__ == "__main__":
    main()
