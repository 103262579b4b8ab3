"""Planq ring tuning range bench."""

import argparse
import math
import sys

import numpy as np

import blocks
import measure
from model import pll
from bench import (BANDS, CONTROL_POINTS, RING_ALONE, RING_FULL, RING_PERIODS, RING_SETTLE, VCO_START_NODE, BenchError,
                   Run, levels, ring_deck, ring_floor_hz, ring_frequencies, settled_frequency, windowed_ring)

CONTROL_ENDS = (-0.5, 0.5)
# Least steps a period of any sweep point's own frequency. Against the settled ring deck's 64 steps a period of
# each point's ceiling (75 to 150 of its own), 40 read every band end 0.01 to 0.22 % lower and moved the overlap
# by -0.10 to +0.09 points in the seven runs that CI makes (signoff sim runs of this bench before and after).
SWEEP_STEPS = 40
# The range's two band ends run first, in a window of 0.75 times their floor frequency and a step from
# 2.1 times it. At ss and -40 C the ring ran at 0.80 and 0.97 times the floor there, and at ff and 125 C
# band 7 at +0.5 V at 1.96 times it.
ANCHORS = ((0, -0.5), (7, 0.5))
ANCHOR_SPAN = (0.75, 2.1)
# Each other band end over the anchor of its side, for its window and step: the middle of the seven runs that
# CI makes (tt, ss and ff at -40 and 125 C, ff at 125 C and 1.71 V), which lay within 5 % of it.
BAND_SHAPE = {(1, -0.5): 1.103, (2, -0.5): 1.234, (3, -0.5): 1.397, (4, -0.5): 1.614, (5, -0.5): 1.898,
              (6, -0.5): 2.308, (7, -0.5): 2.861,
              (0, 0.5): 0.384, (1, 0.5): 0.422, (2, 0.5): 0.470, (3, 0.5): 0.530, (4, 0.5): 0.603, (5, 0.5): 0.699,
              (6, 0.5): 0.829}
SHAPE_MARGIN = 0.06
# A rerun takes its window and step from its first run's edges after 2 ns, which include the ring's fast start.
AGAIN_SPAN = (0.9, 1.1)
MODULI = (11, 22)
WORD_BITS = 5
# The divider's check starts after the ring has settled, as the band ends are read.
TOP_SETTLE = RING_SETTLE
# Cycles of 11 at the slower band end, after the settling time. The flop takes the word on the first divided
# edge after its enable, or on the next when that edge meets the enable, and one cycle of 11 and one of 22 follow.
TOP_CYCLES = 4.2
# Steps a period of the slower band end. Against a step of 8 to 10 ps, the ring at the filter's top ran
# 0.43 % slow at 24 steps and 1.07 % at 16 at tt and -40 C, and 0.33 % slow at 20 ps and 0.87 % at 30 ps
# at tt and 125 C. The run's time falls less than its steps, since ngspice's own step control takes over.
TOP_STEPS = 24
# the check's long run at the two band ends that set the overlap
LONG_SETTLE = 40e-9
LONG_PERIODS = 40


def schedule():
    """Points (band, vd) of the sweep, each end of every band."""
    return [(band, vd) for vd in CONTROL_ENDS for band in BANDS]


def word_lines(moduli, bits=WORD_BITS):
    """Word bits for a step from the first modulus to the second, each through a driver.

    A bit that both moduli share is a bench level. One that differs follows the word flop's q where it
    rises and its qb where it falls, so every bit changes on the same divided edge.
    """
    first, second = moduli
    if first == second or not all(0 < word < 2 ** bits for word in moduli):
        raise measure.MeasureError(f"moduli {moduli} are not two different {bits}-bit words")
    lines = []
    for bit in reversed(range(bits)):
        old, new = first >> bit & 1, second >> bit & 1
        if old == new:
            lines += [f"vp{bit}s p{bit}s 0 {'{vdd}' if old else '0'}", f"xp{bit} vb 0 p{bit}s p{bit} drive"]
        else:
            lines.append(f"xp{bit} vb 0 {'word' if new else 'wordb'} p{bit} drive")
    return lines


def top_window(slower_hz, settle=TOP_SETTLE, cycles=TOP_CYCLES, modulus=MODULI[0], steps=TOP_STEPS):
    """(stop, largest step) of the divider's run, from a ring frequency no higher than the run's."""
    if not slower_hz > 0:
        raise measure.MeasureError("the divider's run needs a positive ring frequency")
    return settle + cycles * modulus / slower_hz, 1 / (steps * slower_hz)


def top_deck(run, name, band, control, window, moduli=MODULI):
    """The ring in one band at control levels (vcp, vcn), loaded by the divider, the mux and the output buffer.

    The word steps from one modulus to the other on the first divided edge after TOP_SETTLE, through a flop
    clocked by div as the logic's word register is. The run writes NAME.txt.
    """
    vdd = run.vdd
    vcp, vcn = control
    stop, step = window
    lines = [run.preamble("Planq divider at the top of the range"),
             # Newton alone reaches each operating point from the .ic start. The default gmin stepping
             # reached the same one and took about 3 s a point.
             ".option itl1=400 gminsteps=0",
             f".param vdd={vdd}",
             "vcore vdd 0 {vdd}",
             "vbench vb 0 {vdd}",

             "* enable and select the ring",
             "ven ens 0 {vdd}",
             "xen vb 0 ens en drive",
             "vsel sels 0 {vdd}",
             "xsel vb 0 sels sel drive",

             "* band, control voltages through 1 kohm",
             *levels(band, 3, "band"),
             f"vcp vcps 0 {vcp:.6f}",
             f"vcn vcns 0 {vcn:.6f}",
             "rcp vcps vcp 1k",
             "rcn vcns vcn 1k",

             "* word flop on div, enabled once the ring has settled",
             f"vwen wens 0 pwl(0 0 {TOP_SETTLE:.6e} 0 {TOP_SETTLE + 100e-12:.6e} {vdd:.4f})",
             "xwen vb 0 wens wen drive",
             "xword wen div word wordb vb 0 div_dff",
             *word_lines(moduli),

             "* bias on transistors, ring loaded by divider, mux and output buffer",
             *RING_FULL,
             f".ic v({VCO_START_NODE})=0 v(word)=0",
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             # Fall back on a 5 ns transient operating point, as the ring bench of the loop does.
             "optran 1 1 1 0.1n 5n 0",
             f"tran {step / 4:.3e} {stop:.6e} 0 {step:.3e}",
             f"wrdata {name}.txt v(ck) v(div) v(word)",
             ".endc", ".end", ""]
    return "\n".join(lines)


def top_table(run, name, band, control, window):
    """Run the divider deck and return its table of ck, div and the word flop's output."""
    run.simulate(name, top_deck(run, name, band, control, window))
    path = run.folder / f"{name}.txt"
    table = measure.read_table(path, ["ck", "div", "word"])
    path.unlink()
    return table


def word_switch(time, word, level, settle=TOP_SETTLE):
    """Time at which the word flop's output rises. It must start low and rise once, after settle."""
    word = np.asarray(word, dtype=float)
    rises = measure.crossings(time, word, level)
    falls = measure.crossings(time, word, level, rising=False)
    if word[0] >= level:
        raise measure.MeasureError("the word flop starts high")
    if rises.size != 1 or falls.size:
        raise measure.MeasureError(f"the word flop rose {rises.size} times and fell {falls.size} times, not once")
    if rises[0] < settle:
        raise measure.MeasureError(f"the word changed at {rises[0] * 1e9:.2f} ns, before {settle * 1e9:.1f} ns")
    return float(rises[0])


def overlap_pct(curves):
    """Least overlap of adjacent bands as a share of the lower band's span, in percent.

    curves maps each band to its (frequency at vd = -0.5, frequency at vd = +0.5). For bands k and k + 1
    the overlap is f_k(+0.5) - f_k+1(-0.5), taken over f_k(+0.5) - f_k(-0.5).
    """
    bands = sorted(curves)
    if len(bands) < 2 or bands != list(range(bands[0], bands[0] + len(bands))):
        raise measure.MeasureError(f"an overlap needs adjacent bands, got {bands}")
    shares = []
    for low, high in zip(bands, bands[1:]):
        bottom, top = curves[low]
        if not top > bottom:
            raise measure.MeasureError(f"band {low} does not rise with the control voltage")
        shares.append((top - curves[high][0]) / (top - bottom) * 100.0)
    return min(shares)


def divider_miscounts(div_rise, ck_rise, start, switch, stop, moduli=MODULI, either=1):
    """Divided cycles inside start to stop whose ring count breaks the sequence of the two moduli.

    The word changes at switch from the first modulus to the second. A cycle that starts before the switch
    must count the first modulus. The first either cycles that start after it may count either, since the
    divider samples its word once a cycle, and every later one must count the second. Returns (miscounts,
    cycles before the switch, cycles after it). With no miscount, too few cycles on either side fail the count.
    """
    div_rise = np.asarray(div_rise, dtype=float)
    inside = div_rise[(div_rise >= start) & (div_rise <= stop)]
    counts = measure.cycle_counts(inside, ck_rise)
    first, second = moduli
    before = [count for begin, count in zip(inside[:-1], counts) if begin < switch]
    after = [count for begin, count in zip(inside[:-1], counts) if begin >= switch]
    misses = sum(count != first for count in before)
    misses += sum(count not in moduli for count in after[:either]) + sum(count != second for count in after[either:])
    if not misses and (len(before) < 1 or len(after) < either + 1):
        raise measure.MeasureError(f"{len(before)} cycles before the word change at {switch * 1e9:.2f} ns and "
                                   f"{len(after)} after it, counts {counts.tolist()}; the check needs one and "
                                   f"{either + 1}")
    return misses, len(before), len(after)


def sweep_window(low_hz, high_hz, periods=RING_PERIODS):
    """(stop, largest step) of a point that runs between low_hz and high_hz: the settling time and one period
    more than periods at low_hz, and SWEEP_STEPS steps a period at high_hz."""
    if not 0 < low_hz <= high_hz:
        raise measure.MeasureError(f"a sweep window needs 0 < {low_hz:g} <= {high_hz:g} Hz")
    return RING_SETTLE + (periods + 1) / low_hz, 1 / (SWEEP_STEPS * high_hz)


def shaped_windows(anchors):
    """{point: (stop, step)} of every band end but the anchors, each guessed from the anchor of its side."""
    windows = {}
    for point in schedule():
        if point in ANCHORS:
            continue
        guess = anchors[ANCHORS[point[1] > 0]] * BAND_SHAPE[point]
        windows[point] = sweep_window(guess * (1 - SHAPE_MARGIN), guess * (1 + SHAPE_MARGIN))
    return windows


def again_window(window, edges):
    """(stop, step) of a second run from the rising edges of the first. With fewer than three edges the
    window is three times as long."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        stop, step = window
        return RING_SETTLE + 3 * (stop - RING_SETTLE), step
    rough = measure.mean_frequency(edges)
    return sweep_window(AGAIN_SPAN[0] * rough, AGAIN_SPAN[1] * rough)


def windowed_frequencies(run, name, windows):
    """{point: Hz} of each point of windows {point: (stop, step)} in one deck, read after RING_SETTLE over
    RING_PERIODS periods or more.

    A point with fewer periods, or with fewer than SWEEP_STEPS steps in a period, runs once more in a second
    deck with a window from its edges. One that still falls short stops the bench.
    """
    return windowed_ring(run, name, windows, SWEEP_STEPS, lambda point, window, edges: again_window(window, edges))


def band_ends(run, name):
    """{(band, vd): Hz} of both ends of every band: the anchors first, then the others in windows from them."""
    floors = {point: ring_floor_hz(*point) for point in ANCHORS}
    anchors = windowed_frequencies(run, f"{name}_range", {point: sweep_window(ANCHOR_SPAN[0] * floor,
                                                                               ANCHOR_SPAN[1] * floor)
                                                          for point, floor in floors.items()})
    return anchors | windowed_frequencies(run, name, shaped_windows(anchors))


def sweep(run):
    """Run the sweep and print every band end, the range and the overlap. Returns {band: [low end, high end]}."""
    points = schedule()
    found = band_ends(run, "vco_sweep")
    print("vco: frequency of each band end", file=sys.stderr)
    curves = {band: [None, None] for band in BANDS}
    for band, vd in points:
        print(f"band{band}_{'low' if vd < 0 else 'high'}_mhz = {found[(band, vd)] / 1e6:.2f}")
        curves[band][vd > 0] = found[(band, vd)]
    print(f"fmin_mhz = {curves[min(BANDS)][0] / 1e6:.2f}")
    print(f"fmax_mhz = {curves[max(BANDS)][1] / 1e6:.2f}")
    print(f"overlap_pct = {overlap_pct(curves):.2f}")
    return curves


def search_misses(curves, centres, targets_hz):
    """(missed, unheld): the targets that a band holds inside the control range but that the band search
    refuses or sends to a band that does not hold them, and the targets that no band holds.

    curves {band: [Hz at -0.5 V, Hz at +0.5 V]}, centres {band: Hz at vd = 0}, the mid preset at which the
    search counts each band. The model's band selection runs on each band's three points, so the picked
    band's count at the bottom preset is read at -0.5 V.
    """
    bands = {band: pll.Band([CONTROL_ENDS[0], 0.0, CONTROL_ENDS[1]], [curves[band][0], centres[band], curves[band][1]])
             for band in BANDS}
    unheld = [target for target in targets_hz if not any(low <= target <= high for low, high in curves.values())]
    return [target for target in pll.cal_misses(bands, targets_hz) if target not in unheld], unheld


def search_figures(run, curves):
    """Count every band at the mid preset, run the sequencer's band search on the counts at every word
    from 12 to 20 in 1/64 steps, and print the words that it misses."""
    print("vco: every band at vd = 0, and the band search at every word", file=sys.stderr)
    windows = {(band, 0.0): sweep_window(*curves[band]) for band in BANDS}
    found = windowed_frequencies(run, "vco_centres", windows)
    centres = {band: found[(band, 0.0)] for band in BANDS}
    for band in BANDS:
        print(f"band{band}_centre_mhz = {centres[band] / 1e6:.2f}")
    # The search keeps a band up to its centre stepped up by the centre's distance from the bottom. Every
    # band rises less above vd = 0 than below it where this lies over its top.
    over = min((2 * centres[band] - curves[band][0]) / curves[band][1] - 1 for band in BANDS)
    print(f"centre_step_over_top_pct = {over * 100:.2f}")
    missed, unheld = search_misses(curves, centres, pll.FREF * pll.word_grid())
    for target in missed:
        print(f"vco: word {target / pll.FREF:g} missed: a band holds {target / 1e6:.2f} MHz, but the search "
              f"does not keep it", file=sys.stderr)
    print(f"search_misses = {len(missed)}")
    print(f"search_unheld = {len(unheld)}")


def divider_top(run, curves):
    """Print the loop filter's highest control voltage and the divider's count with the highest band there."""
    half = run.vdd / 2

    # find the highest control voltage that the loop filter holds
    print("vco: the loop filter pumped to its top", file=sys.stderr)
    top = blocks.filter_highest(run)
    print(f"filter_top_vd = {top['vd']:.4f}")
    print(f"filter_top_vcp_v = {top['vcp']:.4f}")
    print(f"filter_top_vcn_v = {top['vcn']:.4f}")
    print(f"filter_top_creep_mv = {top['creep'] * 1e3:.2f}")

    # count 11 and then 22 there, the word changed by a flop on a divided edge
    print("vco: divider count at the top of the highest band", file=sys.stderr)
    slower = curves[max(BANDS)][1 if top["vd"] >= CONTROL_ENDS[-1] else 0]
    stop, step = top_window(slower)
    table = top_table(run, "vco_top", max(BANDS), (top["vcp"], top["vcn"]), (stop, step))
    top_hz = settled_frequency(table["t"], table["ck"], half)
    if top_hz is None:
        raise measure.MeasureError(f"the ring ran fewer than {RING_PERIODS} periods in the divider's run")
    print(f"divider_top_mhz = {top_hz / 1e6:.2f}")
    switch = word_switch(table["t"], table["word"], half)
    ck_rise = measure.crossings(table["t"], table["ck"], half)
    div_rise = measure.crossings(table["t"], table["div"], half)
    # The flop changes the word just after a divided edge, long before the divider loads it 8 ck later,
    # so the next cycle must count 22.
    misses, firsts, seconds = divider_miscounts(div_rise, ck_rise, TOP_SETTLE, switch, stop, either=0)
    print(f"divider_switch_ns = {switch * 1e9:.3f}")
    print(f"divider_cycles_before = {firsts}")
    print(f"divider_cycles_after = {seconds}")
    print(f"divider_miscounts = {misses}")


def long_frequencies(run, name, points, loads=RING_ALONE):
    """{(band, vd): Hz} of each point read after LONG_SETTLE over LONG_PERIODS periods or more, in one deck."""
    points = list(points)
    # ring_deck runs RING_SETTLE and then periods of each point's floor frequency
    periods = math.ceil((LONG_SETTLE - RING_SETTLE) * max(ring_floor_hz(*point) for point in points)) + LONG_PERIODS
    run.simulate(name, ring_deck(run, name, points, loads, periods=periods))
    found = {}
    for index, point in enumerate(points):
        path = run.folder / f"{name}_{index}.txt"
        table = measure.read_table(path, ["ck"])
        path.unlink()
        hz = settled_frequency(table["t"], table["ck"], run.vdd / 2, LONG_SETTLE, LONG_PERIODS)
        if hz is None:
            raise BenchError(f"band {point[0]} at {point[1]:+.2f} V: fewer than {LONG_PERIODS} periods after "
                             f"{LONG_SETTLE * 1e9:.0f} ns")
        found[point] = hz
    return found


def check(run, curves):
    """Rerun five band ends with the ring loaded by the divider, the mux and the buffer, and the two that set the
    overlap of bands 6 and 7 over a long window, and print how far the sweep's readings lie from each."""
    points = [(0, -0.5), (2, -0.5), (7, 0.5), (6, 0.5), (7, -0.5)]
    reference = ring_frequencies(run, "vco_check", points, loads=RING_FULL)
    for band, vd in points:
        side = "low" if vd < 0 else "high"
        difference = (curves[band][vd > 0] / reference[(band, vd)] - 1) * 100
        print(f"check_band{band}_{side}_mhz = {reference[(band, vd)] / 1e6:.2f}")
        print(f"check_band{band}_{side}_diff_pct = {difference:.3f}")

    # read the overlap's two ends after 40 ns
    ends = [(6, 0.5), (7, -0.5)]
    long = long_frequencies(run, "vco_long", ends)
    for band, vd in ends:
        side = "low" if vd < 0 else "high"
        difference = (curves[band][vd > 0] / long[(band, vd)] - 1) * 100
        print(f"long_band{band}_{side}_mhz = {long[(band, vd)] / 1e6:.2f}")
        print(f"long_band{band}_{side}_diff_pct = {difference:.3f}")
    overlap_ends = {6: (curves[6][0], long[(6, 0.5)]), 7: (long[(7, -0.5)], curves[7][1])}
    print(f"long_overlap_band6_pct = {overlap_pct(overlap_ends):.2f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true",
                        help="only sweep and compare five band ends with the ring loaded by the divider, the mux "
                             "and the buffer, and two over a long window")
    parser.add_argument("--tuning", action="store_true", help="only measure every band at five control voltages")
    parser.add_argument("--ends", action="store_true", help="only measure the ends of the lowest and highest bands")
    options = parser.parse_args()
    run = Run("vco")
    print(f"vco: corner {run.corner}, {run.vdd} V", file=sys.stderr)
    try:
        if options.tuning:
            curves = ring_frequencies(run, "ring_tuning", [(band, vd) for band in BANDS for vd in CONTROL_POINTS])
            for (band, vd), hz in sorted(curves.items()):
                side = "m" if vd < 0 else "p"
                print(f"tuning_band{band}_{side}{abs(round(vd * 100)):02d}_mhz = {hz / 1e6:.2f}")
        elif options.ends:
            ends = ring_frequencies(run, "ring_ends", [(0, -0.5), (0, 0.5), (7, -0.5), (7, 0.5)])
            for (band, vd), hz in sorted(ends.items()):
                print(f"band{band}_{'low' if vd < 0 else 'high'}_mhz = {hz / 1e6:.2f}")
        elif options.check:
            check(run, sweep(run))
        else:
            curves = sweep(run)
            search_figures(run, curves)
            divider_top(run, curves)
    except (measure.MeasureError, BenchError) as error:
        raise SystemExit(f"vco: {error}") from None
    run.print_seconds()


if __name__ == "__main__":
    main()
