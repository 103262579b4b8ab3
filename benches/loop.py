"""Planq closed-loop bench."""

import argparse
import math
import re
import subprocess
import sys

import numpy as np

import measure
import blocks
from bench import (COMMON_MODE, CONTROL_POINTS, FREF, INPUT_LEVEL, PERIOD, RING_PERIODS, RING_SETTLE, ROOT,
                   VCO_START_NODE, Run, levels, nearest_band, ring_frequencies, start_point)
from model import mash, pll

CHECK_ERROR_DEG = 15.0
# ten cycles at lock, then the reference moves so that the divided edge comes CHECK_ERROR_DEG later
CHECK_CYCLES = 10
# After a stage's start the filter's cycle-mean common mode falls by 3.5 to 5 mV over six cycles, and the
# ring runs about 100 ppm faster at the same vd once it has (ff). The lock cycles follow six cycles that
# let it settle, and the last probe runs as long as that and on, so that its cycles from the same point
# give the lock stage's last correction.
WARM_CYCLES = 6
STEP_CYCLES = 4
# the step's baseline, the mean lag of the last lock cycles
BASELINE_CYCLES = 5
# The transistor cycles at the settled lag fail when their lag drifts by more than this across them.
LOCK_DRIFT_DEG = 1.0
HARMONICS = 2
# largest time step of the whole transistor loop
# From one state at tt, 40 ps against 25 ps ran the ring 0.19 % slower, which the probes take up, moved
# the spur by 0.08 dB, and took 32 % fewer time points.
STEP = 40e-12
# At ff, 40 ps rejected 392 of 2486 time points in a probe, at 9.2 Newton iterations a point, and the
# lock cycles' frequency wandered by 500 ppm from cycle to cycle, against 75 at tt, so that the probes'
# correction left the lag drifting +1.84 deg. At 30 and 20 ps the lock cycles drifted +0.57 and +0.83
# deg, and 20 ps took the same CPU as 40 in the probe.
CORNER_STEPS = {"ff": 30e-12}
# The loop model's charge run at 100 ps moved its fitted Cp, Cz and Icp by 0.13 % at most against 25 ps.
CHARGE_STEP = 100e-12

# settling run from the lock point
SETTLE_START = 2e-9
# The settling run starts with the divided edge this late. Started 3 deg late, its lag rose to 98.4 deg
# and turned there within ten cycles, which its drift alone took for settled (tt).
SETTLE_ERROR_DEG = 15.0
# preset 01 and hold are held from the operating point until this time after the first reference edge
SETTLE_RELEASE = 1e-9
# The settling run goes in chunks of reference cycles, each from the last one's end state, until the
# lag over its last cycles drifts by no more than the tolerance. A run that has not settled after the
# last chunk stops the bench.
SETTLE_CHUNK_CYCLES = 10
SETTLE_CHUNKS = 10
SETTLE_WINDOW = 8
SETTLE_DRIFT_DEG = 0.2
# the reference's first rising edge in every chunk after the first, which starts 0.5 ns before it
CHUNK_START = 0.5e-9

# The open run of the whole loop reads the ring after it has settled from its operating point, and a
# divided edge after LEAD that ends a regular divided period starts the reference of the transistor
# cycles. A run that holds none is made once more over OPEN_STOP_LONG.
OPEN_STOP = 40e-9
OPEN_STOP_LONG = 70e-9
LEAD = RING_SETTLE
# The closed loop runs in stages, each from every node of the open run's end with the filter's
# outputs moved apart by a correction: three probes, then the lock cycles. The settled filter starts each
# at lock, which a stage continued from a probe's end did not, since the probe's slewing lag left
# charge on Cr that took 2 to 6 mV off vd in the next stage's first transfer (tt). In each probe's
# first cycle the filter's cycle-mean common mode falls by 40 to 70 mV from the open run's, as the
# transfers start again; its later cycles give the ring's frequency against their own mean vd, which
# the loop moves by up to 10 mV within a probe (ff). A line through those cycles of every probe so far
# sets the next stage's correction (lock_correction). The first probe runs at the open run's placement.
# The last probe runs on through the lock stage's warm-up and four lock cycles.
PROBES = 3
PROBE_CYCLES = 3
LAST_PROBE_CYCLES = WARM_CYCLES + 4
# The probe runs on for a quarter cycle so that ring edges stand on both sides of its last reference edge.
PROBE_TAIL = 0.25
# A continued stage's reference starts no sooner than this after the stage's start, so that two ring
# edges stand before its first edge, from which a cycle's frequency is read.
STAGE_LEAD = 3e-9
# The stages continue the open run from a time point ahead of a regular divided edge by the lag, the
# reference's delay, STAGE_LEAD and this margin, which covers the edge's move under a vd correction and
# the spacing of time points. From the open run's end, the stages waited 8 ns (tt) and 19 ns (ff) for
# their reference.
RESTART_MARGIN = 0.5e-9
# The reference's edge crosses half the supply this long after its source starts to rise, through its
# 100 ohm and the detector's input, until the first probe measures it. A reference placed without it
# came 1.0 to 1.5 deg early, and the lock cycles' first transfer took 3.3 mV off vd (tt).
REFERENCE_DELAY = 50e-12
# every node of the core except the bench's static sources, whose operating point is their own
CONTINUED_PORTS = ("div", "clkout")
VD_CORRECTION_LIMIT = 0.1

# preset 10 of the filter
PRESET_CYCLES = 49
# The preset taps follow the supply and the op amp's outputs load them, so the bottom lies
# 0.45 to 0.53 V below zero over the corners. A swapped or dead tap lands far outside.
PRESET_BOTTOM = -0.5
PRESET_TOLERANCE = 0.08


def release_time(start):
    """When preset 10 is released, after its cycles from the reference's first edge at start."""
    return start + PRESET_CYCLES * PERIOD + 1e-9


def reference_source(start, shift):
    """The reference's source from its first edge at start, with its edges from a cycle on moved earlier.

    shift is (first moved cycle, cycles in all, seconds), or None for a plain pulse train.
    """
    if shift is None:
        return f"vref refs 0 pulse(0 {{vdd}} {start:.6e} 100p 100p {PERIOD / 2 - 100e-12:.6e} {PERIOD:.6e})"
    moved, cycles, seconds = shift
    points = [(0.0, "0")]
    for cycle in range(cycles + 1):
        edge = start + cycle * PERIOD - (seconds if cycle >= moved else 0.0)
        points += [(edge, "0"), (edge + 100e-12, "{vdd}"), (edge + PERIOD / 2, "{vdd}"), (edge + PERIOD / 2 + 100e-12, "0")]
    return "vref refs 0 pwl(" + " ".join(f"{time:.6e} {level}" for time, level in points) + ")"


def supplies_and_reference(run, start, release=None, initial=None, shift=None):
    """Supplies, the reference through 100 ohm from its first edge at start, and the filter's controls.

    With a release time, preset 10 holds vd at the bottom of the range until then, as the sequencer does.
    With an initial time, preset 01 and hold are held through the operating point until then. shift is
    that of reference_source.
    """
    hold = "vhold holds 0 0"
    if initial is not None:
        # Preset ties the common-mode control to its replica bias and hold puts Cs at vin,
        # so the operating point under .ic outputs starts the common-mode loop balanced. Released in the
        # reference's high phase, Cr and Ca sample before the first transfer.
        steps = f"pwl(0 {{vdd}} {initial:.6e} {{vdd}} {initial + 100e-12:.6e} 0)"
        hold = f"vhold holds 0 {steps}"
        preset = ["vpreset1s preset1s 0 0",
                  "xpreset1 vb 0 preset1s preset1 drive",
                  f"vpreset0s preset0s 0 {steps}",
                  "xpreset0 vb 0 preset0s preset0 drive"]
    elif release is None:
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
            reference_source(start, shift),
            "rref refs ref 100",

            "* static controls",
            "ven ens 0 {vdd}",
            "xen vb 0 ens en drive",
            hold,
            "xhold vb 0 holds hold drive",
            *preset,
            *levels(4, 3, "icp")]


# the loop filter's storage nodes, whose values end the settling run and start the transistor cycles
FILTER_STATE = ["vcp", "vcn", "xlf.pp", "xlf.pn", "xlf.vgp", "xlf.vgn", "xlf.xp", "xlf.xn",
                "xlf.xsp.r", "xlf.xsp.a", "xlf.xsp.middle", "xlf.xsn.r", "xlf.xsn.a", "xlf.xsn.middle",
                "xlf.vcm", "xlf.vin", "xlf.cmc", "xlf.vbp",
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
        state[node] = last_value(log, node)
    return state


def last_value(log, node):
    """A node's value at the end of a run, from the line that its print of [last] left in the log."""
    match = re.search(rf"^v\({re.escape(node)}\)\[last\] = (\S+)\s*$", log, re.M)
    if not match:
        raise SystemExit(f"loop: the settling run printed no end value of {node}")
    try:
        return float(match[1])
    except ValueError:
        raise SystemExit(f"loop: the end value of {node} is '{match[1]}', not a number") from None


def filter_start(run, vd, prefix, common=None):
    """Initial conditions that put the filter's outputs at vd about the common mode, its inner nodes at vin.

    common is the filter's own common mode in volts, or COMMON_MODE of the supply when not given.
    """
    vcm = run.vdd * COMMON_MODE if common is None else common
    return [f".ic v({prefix}vcp)={vcm + vd / 2:.4f} v({prefix}vcn)={vcm - vd / 2:.4f}",
            *blocks.inner_start(run.vdd * INPUT_LEVEL, prefix)]


def state_start(state, prefix=""):
    """Initial conditions of the filter's storage nodes from a state."""
    return [f".ic v({prefix}{node})={volts:.5f}" for node, volts in state.items()]


def settle_deck(run, fit, word, phase, stop, start_lines, reference_start=SETTLE_START, release=None, initial=None):
    """Deck of the settling run: bias, detector and filter on transistors, oscillator and divider behavioural.

    The oscillator is the polynomial fit of the band's frequency against vd from the ring runs at this
    corner, integrated into a phase in divided cycles from its initial value. The divided clock rises as
    the phase passes each whole number, and reaches the detector through a transistor driver. release
    and initial are those of supplies_and_reference.
    """
    frequency = "0"
    for coefficient in fit:
        frequency = f"({coefficient:.8e})+(v(vcp)-v(vcn))*({frequency})"
    lines = [run.preamble("Planq loop settling, behavioural oscillator and divider"),
             *supplies_and_reference(run, reference_start, release, initial),

             "* transistor blocks",
             "xbias vdd 0 en ib_pump ib_amp ib_vco bias",
             "xdet vdd 0 ref div up dn detector",
             "xlf vdd 0 ref up dn icp2 icp1 icp0 preset1 preset0 hold ib_pump ib_amp vcp vcn loopfilter",

             "* the ring's own control input as the filter's load",
             # The vco cell's own bias reference, control pair and stage gates, so that the filter settles
             # against the load it drives in the whole loop rather than two fixed capacitors.
             "xinput vdd 0 vcp vcn ib_vco ring_input",
             blocks.ring_input(run.netlist.read_text()),

             "* oscillator and divider as one phase, in divided cycles",
             f"bphase 0 phase i=({frequency})/{word}",
             "cphase phase 0 1",
             "bdivided divided 0 v={vdd}*(0.5+0.5*tanh(60*sin(2*pi*v(phase))))",
             "xdiv vb 0 divided div drive",

             f".ic v(phase)={phase:.6f}",
             *start_lines,
             ".control",
             "set num_threads=1",
             # Against a 25 ps step, a 100 ps step moved the lag by 1.1 degrees at most and 200 ps by 6.
             f"tran 10p {stop:.6e} 0 100p",
             "set wr_singlescale",
             "wrdata settle.txt v(ref) v(div) v(vcp) v(vcn) i(vcore)",
             "let last = length(time) - 1",
             "print v(phase)[last]",
             *[f"print v({node})[last]" for node in filter_nodes(run)],
             ".endc",
             ".end", ""]
    return "\n".join(lines)


def settle_chunk(run, name, fit, word, phase, cycles, start_lines, reference_start, initial=None):
    """One chunk of the settling run: (waveforms, filter state at its end, oscillator phase at its end, stop).

    The chunk ends 0.5 ns before the reference edge after its last cycle, in the low phase after the
    transfer, where the next chunk and the transistor cycles start.
    """
    stop = reference_start + cycles * PERIOD - CHUNK_START
    log = run.simulate(name, settle_deck(run, fit, word, phase, stop, start_lines, reference_start, initial=initial))
    state = filter_state(run, log)
    phase_end = last_value(log, "phase")
    table = measure.read_table(run.folder / "settle.txt", ["ref", "div", "vcp", "vcn", "supply"])
    (run.folder / "settle.txt").unlink()
    return table, state, phase_end, stop


def settle_done(lags, window=SETTLE_WINDOW, tolerance_deg=SETTLE_DRIFT_DEG):
    """Whether the last window of a settling run's lags has no slip and drifts within the tolerance."""
    lags = np.asarray(lags, dtype=float)
    return lags.size >= window and measure.settled(lags[-window:], tolerance_deg)


def settle(run, fit, word, vd, common):
    """The settling run from vd with the first divided edge SETTLE_ERROR_DEG late, in chunks until settled.

    Returns the filter state at the end, the reference edges, lags and vd of every cycle on one time
    axis, and the last chunk's waveforms with its reference edges.
    """
    first_edge = SETTLE_START + PERIOD * (0.25 + SETTLE_ERROR_DEG / 360.0)
    phase = -first_edge * np.polyval(fit, vd) / word
    start_lines = filter_start(run, vd, "", common)
    reference_start = SETTLE_START
    initial = SETTLE_START + SETTLE_RELEASE
    offset = 0.0
    edges, lags, levels = [], [], []
    for chunk in range(SETTLE_CHUNKS):
        table, state, phase, stop = settle_chunk(run, f"settle{chunk}", fit, word, phase, SETTLE_CHUNK_CYCLES,
                                                 start_lines, reference_start, initial)
        ref_rise, _, chunk_lags = edges_of(run, table)
        edges.append(ref_rise + offset)
        lags.append(chunk_lags)
        levels.append(np.interp(ref_rise, table["t"], table["vcp"] - table["vcn"]))
        if settle_done(np.concatenate(lags)):
            return state, np.concatenate(edges), np.concatenate(lags), np.concatenate(levels), (table, ref_rise)
        offset += stop
        phase -= np.floor(phase)
        start_lines = state_start(state)
        reference_start = CHUNK_START
        initial = None
    raise SystemExit(f"loop: the settling run has not settled after {SETTLE_CHUNKS * SETTLE_CHUNK_CYCLES} cycles")


def loop_deck(run, band, vd, start, stop, word_int, word_frac, release=None, state=None, step=STEP, divider=None,
              shift=None, nodes=None, save_end=False):
    """Deck of the whole transistor loop with the MASH in co-simulation, preset 10 until any release.

    The filter starts at vd with its inner nodes at the common mode, or from a state of its nodes, and
    the divider from any {node: volts} of its own. nodes, every node of an earlier run's end, starts a
    continuation of that run in place of both, with the core out of reset from the start. save_end
    writes every node at the run's end into end.raw.
    """
    if nodes:
        start_lines = [f".ic v({node})={volts:.7g}" for node, volts in nodes.items()]
    elif state:
        start_lines = state_start(state, "xcore.")
    else:
        start_lines = filter_start(run, vd, "xcore.")
    if not nodes:
        start_lines += [f".ic v({node})={volts:.6f}" for node, volts in (divider or {}).items()]
        start_lines.append(f".ic v(xcore.{VCO_START_NODE})=0")
    # The MASH's model needs a reset to leave its start-up state, and a continuation keeps the core's.
    core_reset = "vrst rsts 0 {vdd}" if nodes else "vrst rsts 0 pwl(0 0 3n 0 3.1n {vdd})"
    vdd, vcm = run.vdd, run.vdd / 2
    lines = [run.preamble("Planq closed loop"),
             f'.include "{ROOT}/cells/planq_core.sp"',
             *supplies_and_reference(run, start, release, shift=shift),
             "vsel sels 0 {vdd}",
             "xsel vb 0 sels sel drive",
             core_reset,
             "xrst vb 0 rsts rst_n drive",
             "vmrst mrsts 0 pwl(0 0 3n 0 3.1n {vdd})",
             "xmrst vb 0 mrsts mash_rst drive",
             *levels(band, 3, "band"),

             "* MASH in co-simulation",
             f".model mash_logic d_cosim simulation=\"ivlng\" delay=1p",
             f"+ sim_args=[\"mash2_cosim.vvp\" \"+word_int={word_int}\" \"+word_frac={word_frac}\" \"+frac_en=1\"]",
             f".model in_bridge adc_bridge(in_low={0.3 * vdd:.3f} in_high={0.7 * vdd:.3f} rise_delay=10p fall_delay=10p)",
             f".model out_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vcm} input_load=1f t_rise=50p t_fall=50p)",
             "adiv [div] [div_d] in_bridge",
             "arst [mash_rst] [rst_d] in_bridge",
             "amash [div_d rst_d] [p4_d p3_d p2_d p1_d p0_d] mash_logic",
             "aout [p4_d p3_d p2_d p1_d p0_d] [p4s p3s p2s p1s p0s] out_bridge",
             *[f"xp{bit} vb 0 p{bit}s p{bit} drive" for bit in range(5)],

             "* core and its clock root",
             "xcore vdd 0 en ref rst_n sel hold preset1 preset0 icp2 icp1 icp0 band2 band1 band0 p4 p3 p2 p1 p0 div clkout planq_core",
             "cload clkout 0 200f",

             "* start the filter, or every node",
             *start_lines,
             ".control",
             "set num_threads=1",
             # A truncation tolerance of 3 halves the run again, for about 1 ps of edge drift a cycle,
             # which the loop itself corrects.
             "set xtrtol=3",
             "optran 1 1 1 0.1n 5n 0",
             f"tran 10p {stop:.6e} 0 {step:.3e}",
             *(["set filetype=binary", "write end.raw"] if save_end else []),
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


def report(name, compute, digits=3, source=None):
    """Print one figure, or nan with the reason when the waveform cannot give it, and any run that made it."""
    try:
        value = compute()
    except measure.MeasureError as error:
        print(f"loop: {name} not measured: {error}", file=sys.stderr)
        value = float("nan")
    print(f"{name} = {value:.{digits}f}")
    if source:
        print(f"loop: {name} from {source}", file=sys.stderr)
    return value


def transistor_run(run, name, band, vd, error_deg, cycles, word_int, word_frac, preset=False, state=None, edges=None,
                   lead=25e-9, step=STEP, divider=None, late_from=None):
    """Run the whole transistor loop from vd with the first divided edge error_deg late; return its waveforms.

    With preset, preset 10 holds the filter for the first cycles and the run goes on for cycles after the release.
    With late_from, the reference's edges from that cycle on come CHECK_ERROR_DEG earlier.
    edges are the divided edges of the same loop held open, from a caller that has built the MASH's
    co-simulation image, or None to build it and run the open loop here. The reference starts before
    the first of them after lead.
    """
    if edges is None:
        compile_mash(run)
        edges = first_divided_edges(run, band, vd, word_int, word_frac, state)
    usable = edges[edges > lead]
    if usable.size == 0:
        raise SystemExit("loop: the divider gave no edge in the open-loop run")
    start = usable[0] - PERIOD * (0.25 + error_deg / 360.0)
    release = release_time(start) if preset else None
    stop = (release or start) + cycles * PERIOD
    shift = None if late_from is None else (late_from, math.ceil(cycles), CHECK_ERROR_DEG / 360.0 * PERIOD)
    run.simulate(name, loop_deck(run, band, vd, start, stop, word_int, word_frac, release, state, step, divider, shift))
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
    """Print vd under preset 10 and stop the bench unless it lies at the bottom of the range."""
    print(f"preset_vd = {vd:.4f}")
    if not abs(vd - PRESET_BOTTOM) <= PRESET_TOLERANCE:
        raise SystemExit(f"loop: preset 10 left vd at {vd:.3f} V, not {PRESET_BOTTOM} V")


def report_pull_in(ref_rise, lags, release, end):
    """Print the slips between the release and end, and the time of the last from the release."""
    after = (ref_rise > release) & (ref_rise < end)
    slips = ref_rise[after][np.isnan(lags[after])]
    print(f"pull_in_slips = {slips.size}")
    print(f"pull_in_us = {(slips[-1] - release) * 1e6 if slips.size else 0.0:.3f}")


def figure(name, value, source, digits=3):
    """Print one figure, and on the log the run that made it."""
    print(f"{name} = {value:.{digits}f}")
    print(f"loop: {name} from {source}", file=sys.stderr)
    return value


def vd_correction(frequency_hz, target_hz, kvco_hz_per_v):
    """Change of vd that brings a ring at frequency_hz to the target, with its gain in Hz/V."""
    if not kvco_hz_per_v > 0 or not np.isfinite(kvco_hz_per_v):
        raise SystemExit(f"loop: a vd correction needs a positive gain, got {kvco_hz_per_v} Hz/V")
    if not frequency_hz > 0 or not target_hz > 0:
        raise SystemExit(f"loop: a vd correction needs positive frequencies, got {frequency_hz} and {target_hz} Hz")
    return (target_hz - frequency_hz) / kvco_hz_per_v


def regular_edge(div_edges, ring_edges, word, lead):
    """The first divided edge after lead that ends a divided period of word ring edges.

    The divider starts from whatever state the operating point leaves in its flip-flops, so its first
    periods can hold other counts. Once a whole period holds the word, the counter runs regularly from
    the edge that ends it. Returns None when no such edge lies in the record.
    """
    div_edges = np.asarray(div_edges, dtype=float)
    for previous, edge in zip(div_edges, div_edges[1:]):
        if edge > lead and measure.cycle_counts([previous, edge], ring_edges)[0] == word:
            return float(edge)
    return None


def restart_time(div_edges, ring_edges, word, ahead, end):
    """The time from which the stages continue the open run: ahead of the last divided edge that ends a
    regular period, with the ring settled, or the run's end when none lies in the record.

    A stage from there meets its first divided edge after little more than ahead, where one from the
    record's end waits up to a reference period for it.
    """
    regular = regular_edge(div_edges, ring_edges, word, LEAD)
    div_edges = np.asarray(div_edges, dtype=float)
    if regular is None:
        return end
    starts = div_edges[div_edges >= regular] - ahead
    starts = starts[(starts >= RING_SETTLE) & (starts <= end)]
    return float(starts[-1]) if starts.size else end


def open_run(run, name, band, vd, word_int, state, step, ahead):
    """The whole loop from a state, held open by a reference that has not started.

    Returns the ring's frequency over its last RING_PERIODS cycles, the vd and common mode of the
    filter's outputs after RING_SETTLE, every node at the restart time, ahead of a regular divided edge
    (restart_time), and the divided and ring edges with that time. The run must hold a divided period
    of the word after LEAD, or it is made once more over a longer time.
    """
    for label, stop in ((name, OPEN_STOP), (f"{name}_long", OPEN_STOP_LONG)):
        deck = loop_deck(run, band, vd, 1.0, stop, word_int, 0, state=state, step=step, save_end=True)
        run.simulate(label, deck.replace("loop.txt", "open.txt"))
        table = measure.read_table(run.folder / "open.txt", ["ref", "div", "ck", "vcp", "vcn", "supply"])
        (run.folder / "open.txt").unlink()
        ring = measure.crossings(table["t"], table["ck"], run.vdd / 2)
        div = measure.crossings(table["t"], table["div"], run.vdd / 2)
        if regular_edge(div, ring, word_int, LEAD) is not None:
            break
    else:
        raise SystemExit(f"loop: the divider gave no regular period in {OPEN_STOP_LONG * 1e9:.0f} ns of {name}")
    restart = restart_time(div, ring, word_int, ahead, float(table["t"][-1]))
    end, nodes = end_nodes(run.folder / "end.raw", restart)
    (run.folder / "end.raw").unlink()
    if ring.size < RING_PERIODS + 1 or ring[-RING_PERIODS - 1] < RING_SETTLE:
        raise SystemExit(f"loop: the ring gave too few edges in {name} after {RING_SETTLE * 1e9:.0f} ns")
    frequency = measure.mean_frequency(ring[-RING_PERIODS - 1:])
    settled = table["t"] >= RING_SETTLE
    vd_open = float(np.mean(table["vcp"][settled] - table["vcn"][settled]))
    common = float(np.mean(table["vcp"][settled] + table["vcn"][settled]) / 2)
    return frequency, vd_open, common, nodes, (div, ring, end)


def end_nodes(path, before=None):
    """(time, {node: volts}) at the last point of a binary raw file that ngspice wrote, or at its last
    point at or before a time."""
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SystemExit(f"loop: {path.name} holds no binary data")
    head = data[:marker].decode(errors="replace")
    count = re.search(r"^No\. Variables:\s*(\d+)", head, re.M)
    points = re.search(r"^No\. Points:\s*(\d+)", head, re.M)
    if not count or not points or "\nVariables:\n" not in head or not re.search(r"^Flags:\s*real", head, re.M):
        raise SystemExit(f"loop: {path.name} has no header of real variables")
    names = re.findall(r"^\s*\d+\s+(\S+)\s+(\S+)\s*$", head.split("\nVariables:\n", 1)[1], re.M)
    values = np.frombuffer(data[marker + len(b"Binary:\n"):], dtype="<f8")
    if len(names) != int(count[1]) or values.size != len(names) * int(points[1]) or not values.size:
        raise SystemExit(f"loop: {path.name} holds {values.size} values, not {len(names)} for each of {points[1]} points")
    values = values.reshape(-1, len(names))
    if names[0][1] != "time":
        raise SystemExit(f"loop: {path.name} does not start with time")
    point = values.shape[0] - 1
    if before is not None:
        point = int(np.searchsorted(values[:, 0], before, side="right")) - 1
        if point < 0:
            raise SystemExit(f"loop: {path.name} holds no point before {before * 1e9:.3f} ns")
    last = values[point]
    if not np.all(np.isfinite(last)):
        raise SystemExit(f"loop: {path.name} does not hold a finite time point there")
    nodes = {}
    for (name, kind), value in zip(names, last):
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if kind == "voltage" and "#" not in node and (node.startswith("xcore.") or node in CONTINUED_PORTS):
            nodes[node] = float(value)
    if not any(node.startswith("xcore.") for node in nodes):
        raise SystemExit(f"loop: {path.name} holds no node of the core")
    return float(last[0]), nodes


def next_divided_edge(div_edges, ring_edges, word, end, frequency):
    """Time of the first divided edge after end, from the ring's edges since the last one.

    The last divided edge trails the ring edge before it by the divider's delay, and the next one
    trails the ring edge word cycles later by the same delay. The ring edges still to come run at
    frequency.
    """
    div_edges = np.asarray(div_edges, dtype=float)
    ring_edges = np.asarray(ring_edges, dtype=float)
    div_edges = div_edges[div_edges <= end]
    if not div_edges.size or not frequency > 0:
        raise SystemExit("loop: no divided edge before the stage's end to count from")
    before = ring_edges[ring_edges < div_edges[-1]]
    if not before.size:
        raise SystemExit("loop: no ring edge before the last divided edge")
    delay = div_edges[-1] - before[-1]
    after = ring_edges[(ring_edges > before[-1]) & (ring_edges <= end)]
    remaining = word - after.size
    if remaining <= 0:
        raise SystemExit(f"loop: {after.size} ring edges after the last divided edge, more than the word {word}")
    return (after[-1] if after.size else before[-1]) + remaining / frequency + delay


def shifted(nodes, delta):
    """Every node of a stage's end with the filter's outputs moved apart by delta volts."""
    if not np.isfinite(delta):
        raise SystemExit(f"loop: a vd correction of {delta} V")
    moved = dict(nodes)
    moved["xcore.vcp"] = nodes["xcore.vcp"] + delta / 2
    moved["xcore.vcn"] = nodes["xcore.vcn"] - delta / 2
    return moved


def closed_cycles(run, table, ref_rise):
    """(ring frequency, mean vd, mean common mode) of each whole reference cycle of a closed stage."""
    ring = measure.crossings(table["t"], table["ck"], run.vdd / 2)
    vd = table["vcp"] - table["vcn"]
    common = (table["vcp"] + table["vcn"]) / 2
    figures = []
    for start, stop in zip(ref_rise[:-1], ref_rise[1:]):
        inside = (table["t"] >= start) & (table["t"] <= stop)
        try:
            frequency = measure.period_frequency(ring, start, PERIOD)
        except measure.MeasureError as error:
            raise SystemExit(f"loop: a cycle gives no frequency: {error}") from None
        figures.append((frequency, float(np.mean(vd[inside])), float(np.mean(common[inside]))))
    if not figures:
        raise SystemExit("loop: the stage holds no whole reference cycle")
    return figures


def lock_correction(probes, target_hz, kvco_hz_per_v, settled_from=None):
    """The vd correction that starts a stage with the ring at the target, from the probes so far.

    Each probe is (correction, mean vd of its first cycle, [(mean vd, ring frequency) of each later
    cycle]). Within a closed probe the loop moves vd from cycle to cycle, so the ring's frequency is
    taken against each cycle's own mean vd: a straight line through every later cycle of every probe
    gives the ring's gain, held to half to twice the fitted Kvco, and the vd at the target. A probe's
    first cycle mean vd sits at its correction plus an offset that the probes share, and the mean of
    those offsets turns the vd at the target into a correction. With settled_from, the last probe's
    cycles from that one on, after the filter's common mode has settled, give the frequency error that
    the gain turns into a change of the last probe's correction.
    """
    points = np.array([point for _, _, cycles in probes for point in cycles], dtype=float)
    starts = np.array([(delta, first) for delta, first, _ in probes], dtype=float)
    if not points.size or not starts.size or not np.all(np.isfinite(points)) or not np.all(np.isfinite(starts)):
        raise SystemExit("loop: the probes give no finite cycle to correct vd from")
    vd, frequency = points[:, 0], points[:, 1]
    slope = kvco_hz_per_v
    if np.ptp(vd) > 0 and vd.size > 1:
        fitted = float(np.polyfit(vd, frequency, 1)[0])
        if 0.5 * kvco_hz_per_v <= fitted <= 2.0 * kvco_hz_per_v:
            slope = fitted
    if settled_from is not None:
        delta, _, cycles = probes[-1]
        late = [closed for _, closed in cycles[settled_from - 1:]]
        if not late:
            raise SystemExit(f"loop: the last probe holds no cycle from its cycle {settled_from} on")
        return delta + vd_correction(float(np.mean(late)), target_hz, slope)
    at_target = float(np.mean(vd)) + vd_correction(float(np.mean(frequency)), target_hz, slope)
    offset = float(np.mean(starts[:, 1] - starts[:, 0]))
    return at_target - offset


def lock_cycles(lags, limit_deg=LOCK_DRIFT_DEG):
    """(mean lag, drift) of the transistor cycles at lock. A cycle without its divided edge, or a drift
    over the limit, stops the bench."""
    lags = np.asarray(lags, dtype=float)
    missing = np.flatnonzero(~np.isfinite(lags))
    if lags.size < 3 or missing.size:
        raise SystemExit(f"loop: the lock cycles {missing.tolist()} of {lags.size} have no divided edge")
    drift = measure.lag_drift_deg(lags)
    return float(np.mean(lags)), drift


def hold_lock(drift, limit_deg=LOCK_DRIFT_DEG):
    """Stop the bench when the lag of the lock cycles drifts by more than the limit across them."""
    if not abs(drift) <= limit_deg:
        raise SystemExit(f"loop: the lag drifts by {drift:+.2f} deg across the lock cycles, more than {limit_deg}")



def report_lock(run, table, ref_rise, lags, target):
    """Print the lock, frequency, spur and power figures of the ten transistor cycles at the settled lag.

    Returns the drift of their lag, which the caller holds to LOCK_DRIFT_DEG once every figure is out.
    """
    source = "run lock, ten transistor cycles at the settled lag after the stage's first six"
    mean, drift = lock_cycles(lags)
    figure("lag_mean_deg", mean, source)
    figure("lag_drift_deg", drift, source)
    figure("lock_error_deg", abs(mean - 90.0), source)
    stop = ref_rise[0] + lags.size * PERIOD
    ring = measure.crossings(table["t"], table["ck"], run.vdd / 2)
    ring = ring[(ring >= ref_rise[0]) & (ring <= stop)]
    try:
        offset = (measure.tone_free_frequency(ring, FREF, HARMONICS) / target - 1.0) * 1e6
        tones = measure.phase_tones(ring, FREF, HARMONICS)
        levels = [measure.spur_dbc(amplitude) for amplitude in tones]
        power = measure.mean_power_mw(table["t"], table["supply"], run.vdd, ref_rise[0], stop)
    except measure.MeasureError as error:
        raise SystemExit(f"loop: the lock cycles give no figure: {error}") from None
    figure("freq_error_ppm", abs(offset), source, 2)
    figure("freq_offset_ppm", offset, source, 2)
    figure("spur_dbc", levels[0], source, 2)
    figure("spur_h2_dbc", levels[1], source, 2)
    figure("power_mw", power, source)
    return drift


def split_run(run, options, band, fit, vd_fit, word_int, target, common):
    """Settling run with the behavioural oscillator and divider from the lock point, then ten cycles on transistors."""

    # settle from the lock point with the first divided edge late
    state, edges, lags, levels, (table, ref_rise) = settle(run, fit, word_int, vd_fit, common)
    np.savetxt(run.folder / "cycles.txt", np.column_stack([edges, lags, levels]), header="ref_edge_s lag_deg vd_v")
    source = "run settle, the settling run with the behavioural oscillator"
    window = lags[-SETTLE_WINDOW:]
    figure("settle_cycles", lags.size, source, 0)
    figure("settle_lag_mean_deg", float(np.mean(window)), source)
    figure("settle_lag_drift_deg", measure.lag_drift_deg(window), source)
    vd_settled = state["vcp"] - state["vcn"]
    figure("settle_vd", vd_settled, source, 4)
    figure("settle_common_mode_v", (state["vcp"] + state["vcn"]) / 2, source, 4)
    try:
        power = measure.mean_power_mw(table["t"], table["supply"], run.vdd, ref_rise[-SETTLE_WINDOW], ref_rise[-1])
    except measure.MeasureError as error:
        raise SystemExit(f"loop: the settling run gives no power: {error}") from None
    figure("settle_power_mw", power, source)

    # open loop from the settled state, for the divided edge that starts the reference
    compile_mash(run)
    source = "run open, the whole transistor loop from the settled state before the reference starts"
    lag = lags[-1]
    ahead = PERIOD * lag / 360.0 + REFERENCE_DELAY + STAGE_LEAD + RESTART_MARGIN
    frequency, vd_open, common_open, open_nodes, open_edges = open_run(run, "open", band, vd_settled, word_int,
                                                                       state, options.step, ahead)
    figure("open_freq_mhz", frequency / 1e6, source, 4)
    figure("open_vd", vd_open, source, 4)
    figure("open_common_mode_v", common_open, source, 4)
    figure("open_restart_ns", open_edges[2] * 1e9, source, 3)

    # The filter idles through the open run with the reference held off, and its common mode moves by
    # 5 to 7 mV there. The stages take the filter's storage nodes from the settling run's end, and every
    # other node of the filter from their own operating point.
    open_nodes = {node: volts for node, volts in open_nodes.items() if not node.startswith("xcore.xlf.")}
    open_nodes.update({f"xcore.{node}": volts for node, volts in state.items()})

    # Three probes of the closed loop and the lock cycles, each from the open run's restart point with vd corrected
    kvco = float(np.polyval(np.polyder(fit), vd_settled))
    div, ring, end = open_edges
    delay = REFERENCE_DELAY
    probes = []
    delta = 0.0
    placement = 0.0
    for number in range(1, PROBES + 1):
        name = f"probe{number}"
        source = (f"run {name}, the whole transistor loop closed from the open run's restart point,"
                  f" vd moved by {delta * 1e3:.2f} mV")
        first_div = next_divided_edge(div, ring, word_int, end, frequency + kvco * delta) - end
        cycles = LAST_PROBE_CYCLES if number == PROBES else PROBE_CYCLES
        table, ref_rise, delay = stage(run, name, band, shifted(open_nodes, delta), first_div, lag - placement,
                                       cycles + PROBE_TAIL, word_int, options.step, delay)
        measured = closed_cycles(run, table, ref_rise[:cycles + 1])
        stage_lags = edges_of(run, table)[2]
        for cycle, ((closed, vd_mean, common_mean), cycle_lag) in enumerate(zip(measured, stage_lags)):
            print(f"loop: {name} cycle {cycle}, lag {cycle_lag:.3f} deg, {(closed / target - 1) * 1e6:+.1f} ppm,"
                  f" mean vd {vd_mean:.5f} V, mean common mode {common_mean:.5f} V", file=sys.stderr)
        closed = measured[-1][0]
        figure(f"{name}_offset_ppm", (closed / target - 1.0) * 1e6, source, 1)
        placement += stage_lags[0] - lag
        if not math.isfinite(placement):
            raise SystemExit(f"loop: {name}'s first divided edge landed outside the reference's high phase")
        figure(f"{name}_placement_deg", placement, source, 3)
        probes.append((delta, measured[0][1], [(vd_mean, closed) for closed, vd_mean, _ in measured[1:]]))
        delta = lock_correction(probes, target, kvco, WARM_CYCLES if number == PROBES else None)
        if not abs(delta) <= VD_CORRECTION_LIMIT:
            raise SystemExit(f"loop: the transistor ring needs vd moved by {delta * 1e3:.0f} mV after {name}")
    figure("vd_correction_mv", delta * 1e3, f"runs probe1 to probe{PROBES}, the ring's frequency in each probe's"
           f" cycles after its first against their mean vd, and probe{PROBES}'s from its cycle {WARM_CYCLES} on", 2)
    first_div = next_divided_edge(div, ring, word_int, end, frequency + kvco * delta) - end

    # ten cycles at lock, then the divided edge late by the step
    # A stage's first divided edge came 0.6 to 1.0 deg after the settled lag it was placed for, at every
    # corner, and the loop then took that up over twenty cycles and more. Each stage after the first
    # places its reference by the misses before it, so that the later probes and the lock cycles start
    # at the settled lag.
    lock = WARM_CYCLES + CHECK_CYCLES
    cycles = lock + STEP_CYCLES
    table, ref_rise, _ = stage(run, "lock", band, shifted(open_nodes, delta), first_div, lag - placement, cycles,
                               word_int, options.step, delay, late_from=lock)
    _, div_rise, lags_run = edges_of(run, table)
    lags_run = lags_run[:cycles]
    if ref_rise.size < cycles or lags_run.size < cycles:
        raise SystemExit(f"loop: the lock run gave {ref_rise.size} reference edges, not {cycles}")
    _, misses = report_counts(run, table, div_rise, ref_rise[0], ref_rise[-1], word_int, 0, name="lock")
    figure("mash_mismatches", misses, "run lock, the ring's cycles counted in each divided period", 0)
    vd_edges = np.interp(ref_rise, table["t"], table["vcp"] - table["vcn"])
    for cycle, ((closed, vd_mean, common_mean), cycle_lag) in enumerate(zip(closed_cycles(run, table, ref_rise),
                                                                            lags_run)):
        print(f"loop: lock cycle {cycle}, lag {cycle_lag:.3f} deg, {(closed / target - 1) * 1e6:+.1f} ppm,"
              f" mean vd {vd_mean:.5f} V, mean common mode {common_mean:.5f} V", file=sys.stderr)
    np.savetxt(run.folder / "lock_cycles.txt", np.column_stack([ref_rise, lags_run, vd_edges]),
               header="ref_edge_s lag_deg vd_v")
    drift = report_lock(run, table, ref_rise[WARM_CYCLES:lock], lags_run[WARM_CYCLES:lock], target)

    # The step's response is the lag after it less the lock cycles' own.
    source = "run lock, its cycles after the step less the mean of its last lock cycles"
    response = lags_run[lock:] - float(np.mean(lags_run[lock - BASELINE_CYCLES:lock]))
    try:
        lag_change = measure.correction_deg(response)
    except measure.MeasureError as error:
        raise SystemExit(f"loop: the step gives no correction: {error}") from None
    figure("check_lag_change_deg", lag_change, source)
    # The first transfer after the step moves vd up in proportion to the late edge.
    steps = np.diff(vd_edges)
    kick = (steps[lock] - float(np.mean(steps[lock - BASELINE_CYCLES:lock]))) * 1e3
    figure("check_kick_mv", kick, source, 2)
    hold_lock(drift)
    if misses or not lag_change < 0 or not kick > 0:
        raise SystemExit("loop: the transistor cycles show a wrong count or a correction of the wrong sign")
    return response


def stage(run, name, band, nodes, first_div, lag_deg, cycles, word, step, delay, late_from=None):
    """A stage of the closed loop from every node of an earlier run's end, its reference placed at lag_deg.

    first_div is the stage's first divided edge from its start, and delay the reference's from its
    source to its crossing. Returns the waveforms over cycles reference cycles, the reference edges and
    the reference's measured delay.
    """
    # In lock the next divided edge comes one reference period later.
    start = first_div - PERIOD * lag_deg / 360.0 - delay
    while start < STAGE_LEAD:
        start += PERIOD
    stop = start + cycles * PERIOD
    shift = None if late_from is None else (late_from, math.ceil(cycles), CHECK_ERROR_DEG / 360.0 * PERIOD)
    run.simulate(name, loop_deck(run, band, 0.0, start, stop, word, 0, step=step, shift=shift, nodes=nodes))
    table = measure.read_table(run.folder / "loop.txt", ["ref", "div", "ck", "vcp", "vcn", "supply"])
    (run.folder / "loop.txt").unlink()
    ref_rise = measure.crossings(table["t"], table["ref"], run.vdd / 2)[:math.ceil(cycles)]
    if not ref_rise.size:
        raise SystemExit(f"loop: {name} gave no reference edge")
    return table, ref_rise, float(ref_rise[0] - start)


def report_step(loop_model, band, word, response):
    """Print the largest gap between the model's and the transistors' lag after the same step, as a share of it.

    response is the transistors' lag after the step less their lag at lock, cycle by cycle. The model's
    lag is taken from its own settled value, and the model starts with the transistors' first error.
    """
    vd = band.lock_point(word * FREF)
    settled_lags, _ = pll.simulate(loop_model, band, word, vd, 90.0, 400)
    lag_model = float(np.mean(settled_lags[-100:]))
    errors = np.asarray(response, dtype=float)
    model = pll.step_response(loop_model, band, word, vd, lag_model - 90.0 + errors[0], errors.size) - lag_model
    for cycle, (measured, predicted) in enumerate(zip(errors, model)):
        print(f"loop: step cycle {cycle}, transistors {measured:+.2f} deg, model {predicted:+.2f} deg", file=sys.stderr)
    source = "run lock, its step against the loop model from the block runs"
    report("step_deg", lambda: errors[0], source=source)
    report("step_error_pct", lambda: measure.step_error_pct(errors, model), 2, source)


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


def lock_band(run, target, common):
    """(band, {vd: Hz}) of the band nearest the target at vd = 0 and its curve, with the control lines about common."""
    band, middle = nearest_band(run, "ring_band", target, common)
    for number, hz in sorted(middle.items()):
        figure(f"ring_band{number}_mhz", hz / 1e6, f"run ring_band{number}, the ring alone at vd = 0", 2)
    points = [(band, vd) for vd in CONTROL_POINTS if vd != 0.0]
    curve = {vd: hz for (_, vd), hz in ring_frequencies(run, "ring_curve", points, common=common).items()}
    curve[0.0] = middle[band]
    return band, curve


def split_main(run, options, word, target):
    """The blocks at this corner, the settling run, ten transistor cycles and the step comparison."""

    # filter operating point, preset 10 and capacitors
    filtered = blocks.filter_noise(run)
    check_preset(filtered["preset_bottom"])
    source = "run filter_noise, the filter's operating points"
    print(f"loop: preset_vd from {source}", file=sys.stderr)
    common = figure("filter_common_mode_v", filtered["vcm"], source, 4)
    capacitances = blocks.pump(run, filtered["vin"])["capacitances"]

    # charge response, the ring's band and its curve about the filter's common mode
    loop_model = blocks.build_loop(blocks.charge_response(run, capacitances, filtered, CHARGE_STEP))
    band, curve = lock_band(run, target, common)
    source = "runs ring_band and ring_curve, the ring alone about the filter's common mode"
    figure("start_band", band, source, 0)
    try:
        tuned = pll.Band(sorted(curve), [curve[vd] for vd in sorted(curve)])
        vd_fit = tuned.lock_point(target)
    except pll.ModelError as error:
        raise SystemExit(f"loop: band {band}: {error}") from None
    figure("found_vd", vd_fit, source, 4)
    figure("fit_kvco_mhz_per_v", float(tuned.slope(vd_fit)) / 1e6, source, 2)

    response = split_run(run, options, band, tuned.fit, vd_fit, word, target, common)
    report_step(loop_model, tuned, word, response)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--word", type=float, default=16.0, help="division word, integer part 12 to 20")
    parser.add_argument("--whole", action="store_true",
                        help="settle the whole transistor loop, in place of the settling run and ten transistor cycles")
    parser.add_argument("--start", choices=("preset", "band", "bottom", "fast"),
                        help="start of the whole loop: preset 10 from vd = 0 and released, or held by .ic at the control"
                             " voltage found for the target, at the bottom of the range, or 8 %% fast")
    parser.add_argument("--error-deg", type=float, default=40.0, help="phase error at the whole loop's start, in degrees")
    parser.add_argument("--settle-us", type=float,
                        help="time the whole loop is allowed to settle after the release or start; 6 us from preset 10,"
                             " else 1 us")
    parser.add_argument("--window-cycles", type=int, default=32, help="reference cycles measured after the whole loop settles")
    parser.add_argument("--step-ps", type=float,
                        help="largest time step of the transistor cycles and their probe, in ps; 40, or 30 at ff")
    options = parser.parse_args()

    run = Run("loop")
    options.step = CORNER_STEPS.get(run.corner, STEP) if options.step_ps is None else options.step_ps * 1e-12
    word_int = int(options.word)
    word_frac = round((options.word - word_int) * 65536)
    target = (word_int + word_frac / 65536) * FREF
    print(f"loop: corner {run.corner}, word {word_int} + {word_frac}/65536, target {target / 1e6:.3f} MHz", file=sys.stderr)

    if not options.whole:
        if word_frac:
            raise SystemExit("loop: the settling run's behavioural divider is integer; use --whole for a fractional word")
        if options.start or options.settle_us is not None:
            raise SystemExit("loop: the settling run starts at the lock point and runs until settled; use --whole for"
                             " another start")
        split_main(run, options, word_int, target)
        run.print_seconds()
        return

    if options.start is None:
        options.start = "preset"
    if options.settle_us is None:
        # At ss the extracted loop's last slip comes 2.8 us after the release and its lag then settles
        # with a time constant of about 0.35 us, so 5 us left it still drifting by 3.4 deg in the window.
        options.settle_us = 6.0 if options.start == "preset" else 1.0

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
