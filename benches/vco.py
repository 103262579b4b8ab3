"""Planq ring tuning range bench."""

import argparse
import sys

import numpy as np

import measure
from bench import (BANDS, COMMON_MODE, CONTROL_POINTS, RING_FULL, RING_SETTLE, VCO_START_NODE, BenchError, Run,
                   levels, ring_frequencies)

CONTROL_ENDS = (-0.5, 0.5)
MODULI = (11, 22)
# Divided cycles of the first modulus at the top. The first edge from the operating point came within
# two at every corner, and after the word changes the divider takes two cycles of 22.
TOP_START = 2.5
TOP_AFTER = 5.2
# The word changes 2 ns after a divided rising edge, inside the 5 ns the divider allows its logic.
WORD_DELAY = 2e-9
# The divider's check starts after the ring has settled, as the band ends are read.
TOP_SETTLE = RING_SETTLE
# 30 ps agreed with finer steps within 0.1 % at the top band, well inside the divider's margin.
TOP_STEP = 30e-12


def schedule():
    """Points (band, vd) of the sweep, each end of every band."""
    return [(band, vd) for vd in CONTROL_ENDS for band in BANDS]


def word_source(bit, moduli, switch, vdd):
    """Source of one word bit, stepping from the first modulus to the second at switch."""
    first, second = (vdd * (word >> bit & 1) for word in moduli)
    return f"vp{bit}s p{bit}s 0 pwl(0 {first:.4f} {switch:.6e} {first:.4f} {switch + 100e-12:.6e} {second:.4f})"


def top_deck(run, name, point, stop, switch, moduli=MODULI):
    """The ring at one (band, vd) point, loaded by the divider, the mux and the output buffer, from its operating point.

    The word steps from one modulus to the other at switch. The run writes NAME.txt.
    """
    vdd, vcm = run.vdd, COMMON_MODE * run.vdd
    band, vd = point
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

             "* band and word, control voltages through 1 kohm",
             *levels(band, 3, "band"),
             *[line for bit in range(5) for line in (word_source(bit, moduli, switch, vdd), f"xp{bit} vb 0 p{bit}s p{bit} drive")],
             f"vcp vcps 0 {vcm + vd / 2:.6f}",
             f"vcn vcns 0 {vcm - vd / 2:.6f}",
             "rcp vcps vcp 1k",
             "rcn vcns vcn 1k",

             "* bias on transistors, ring loaded by divider, mux and output buffer",
             *RING_FULL,
             f".ic v({VCO_START_NODE})=0",
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             # Fall back on a 5 ns transient operating point, as the ring bench of the loop does.
             "optran 1 1 1 0.1n 5n 0",
             f"tran 10p {stop:.6e} 0 {TOP_STEP:.3g}",
             f"wrdata {name}.txt v(ck) v(div)",
             ".endc", ".end", ""]
    return "\n".join(lines)


def top_table(run, name, point, stop, switch):
    """Run the divider deck and return its table of ck and div."""
    run.simulate(name, top_deck(run, name, point, stop, switch))
    path = run.folder / f"{name}.txt"
    table = measure.read_table(path, ["ck", "div"])
    path.unlink()
    return table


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


def divider_miscounts(div_rise, ck_rise, start, switch, stop, moduli=MODULI):
    """Divided cycles inside start to stop whose ring count breaks the sequence of the two moduli.

    The word changes at switch from the first modulus to the second. A cycle that starts before the switch
    must count the first modulus. The first cycle that starts after it may count either, since the divider
    samples its word once a cycle, and every later one must count the second. Returns (miscounts, cycles
    before the switch, cycles after it). With no miscount, too few cycles on either side fail the count.
    """
    div_rise = np.asarray(div_rise, dtype=float)
    inside = div_rise[(div_rise >= start) & (div_rise <= stop)]
    counts = measure.cycle_counts(inside, ck_rise)
    first, second = moduli
    before = [count for begin, count in zip(inside[:-1], counts) if begin < switch]
    after = [count for begin, count in zip(inside[:-1], counts) if begin >= switch]
    misses = sum(count != first for count in before)
    misses += sum(count not in moduli for count in after[:1]) + sum(count != second for count in after[1:])
    if not misses and (len(before) < 1 or len(after) < 2):
        raise measure.MeasureError(f"{len(before)} cycles before the word change at {switch * 1e9:.2f} ns and "
                                   f"{len(after)} after it, counts {counts.tolist()}; the check needs one and two")
    return misses, len(before), len(after)


def sweep(run):
    """Run the sweep and print every band end, the range, the overlap and the divider count at the top."""
    half = run.vdd / 2
    points = schedule()
    found = ring_frequencies(run, "vco_sweep", points)
    print("vco: frequency of each band end", file=sys.stderr)
    curves = {band: [None, None] for band in BANDS}
    for band, vd in points:
        print(f"band{band}_{'low' if vd < 0 else 'high'}_mhz = {found[(band, vd)] / 1e6:.2f}")
        curves[band][vd > 0] = found[(band, vd)]
    print(f"fmin_mhz = {curves[min(BANDS)][0] / 1e6:.2f}")
    print(f"fmax_mhz = {curves[max(BANDS)][1] / 1e6:.2f}")
    print(f"overlap_pct = {overlap_pct(curves):.2f}")

    # find the first divided edge at the ring's top, then change the word from 11 to 22 after it
    print("vco: divider count at the top of the highest band", file=sys.stderr)
    cycle = MODULI[0] / curves[max(BANDS)][1]
    top_point = (max(BANDS), CONTROL_ENDS[-1])
    first = top_table(run, "vco_top_start", top_point, TOP_SETTLE + TOP_START * cycle, 1.0)
    edges = measure.crossings(first["t"], first["div"], half)
    edges = edges[edges >= TOP_SETTLE]
    if edges.size == 0:
        raise measure.MeasureError(f"no divided edge within {TOP_START} cycles of 11 at the top")
    # The same start gives the same edges until the word changes, which it does as the logic would.
    switch = edges[0] + WORD_DELAY
    stop = switch + TOP_AFTER * cycle
    top = top_table(run, "vco_top", top_point, stop, switch)
    ck_rise = measure.crossings(top["t"], top["ck"], half)
    div_rise = measure.crossings(top["t"], top["div"], half)
    misses, firsts, seconds = divider_miscounts(div_rise, ck_rise, TOP_SETTLE, switch, stop)
    print(f"divider_cycles_before = {firsts}")
    print(f"divider_cycles_after = {seconds}")
    print(f"divider_miscounts = {misses}")
    return curves


def check(run, curves):
    """Rerun a few points with the ring loaded by the divider, the mux and the buffer, and print the difference."""
    points = [(0, -0.5), (2, -0.5), (7, 0.5)]
    reference = ring_frequencies(run, "vco_check", points, loads=RING_FULL)
    for band, vd in points:
        side = "low" if vd < 0 else "high"
        difference = (curves[band][vd > 0] / reference[(band, vd)] - 1) * 100
        print(f"check_band{band}_{side}_mhz = {reference[(band, vd)] / 1e6:.2f}")
        print(f"check_band{band}_{side}_diff_pct = {difference:.3f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true",
                        help="compare three points with the ring loaded by the divider, the mux and the buffer")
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
        else:
            curves = sweep(run)
            if options.check:
                check(run, curves)
    except (measure.MeasureError, BenchError) as error:
        raise SystemExit(f"vco: {error}") from None
    run.print_seconds()


if __name__ == "__main__":
    main()
