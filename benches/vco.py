"""Planq ring tuning range bench."""

import argparse
import sys

import numpy as np

import loop
import measure

BANDS = range(8)
CONTROL_ENDS = (-0.5, 0.5)
# Skip the ring's start, which runs up to 3 % fast for its first 2 ns at the top band.
SETTLE = 2.5e-9
# The sweep agreed with the loop bench's ring deck within 0.1 % at 30 ps, and lost 0.8 % with 35 ps at
# the top band and with 54 ps at the bottom band.
STEP_MAX = 30e-12
MODULI = (11, 22)
RETRY = 3
# Divided cycles of the first modulus at the top. The first edge from the operating point came within
# two at every corner, and after the word changes the divider takes two cycles of 22.
TOP_START = 2.5
TOP_AFTER = 5.2
# The word changes 2 ns after a divided rising edge, inside the 5 ns the divider allows its logic.
WORD_DELAY = 2e-9
COMMON_SHARE = loop.COMMON_MODE


def guess(band, vd):
    """A frequency below the band end, from 300 MHz at the bottom of band 0, 15 % a band and 35 % across one.

    It lies under every band end at 125 C on every corner. Slow and cold runs below it, and those points
    are run again with longer windows.
    """
    return 300e6 * 1.15 ** band * (1.35 if vd > 0 else 1.0)


def windows(band, vd):
    """Measured time after the ring starts, 1.3 periods of the guess.

    A window then holds 1.5 periods or more of a ring above the guess, and with them a whole period of its
    rising or its falling edges.
    """
    return 1.3 / guess(band, vd)


def schedule():
    """Points (band, vd, stop time) of the sweep, each end of every band."""
    return [(band, vd, SETTLE + windows(band, vd)) for vd in CONTROL_ENDS for band in BANDS]


def word_source(bit, moduli, switch, vdd):
    """Source of one word bit, stepping from the first modulus to the second at switch."""
    first, second = (vdd * (word >> bit & 1) for word in moduli)
    return f"vp{bit}s p{bit}s 0 pwl(0 {first:.4f} {switch:.6e} {first:.4f} {switch + 100e-12:.6e} {second:.4f})"


def sweep_deck(run, name, points, switch, moduli=MODULI, common=COMMON_SHARE):
    """One short transient for each (band, vd, stop time), each from its own operating point.

    A band change or a control step inside a run disturbs the ring's starving lines, which then take tens of
    nanoseconds to settle, while a ring started from its operating point runs within 0.1 % of its final
    frequency after 2.5 ns, about five cycles of the top band. The word steps from one modulus to the other at switch in every run. Run k writes NAME_k.txt.
    """
    vdd, vcm = run.vdd, common * run.vdd
    lines = [run.preamble("Planq ring tuning range"),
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
             *loop.levels(0, 3, "band"),
             *[line for bit in range(5) for line in (word_source(bit, moduli, switch, vdd), f"xp{bit} vb 0 p{bit}s p{bit} drive")],
             f"vcp vcps 0 {vcm:.6f}",
             f"vcn vcns 0 {vcm:.6f}",
             "rcp vcps vcp 1k",
             "rcn vcns vcn 1k",

             "* bias on transistors, ring loaded by divider, mux and output buffer",
             *loop.RING_CIRCUIT,
             f".ic v({loop.VCO_START_NODE})=0",
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             # Fall back on a 5 ns transient operating point, as the ring bench of the loop does.
             "optran 1 1 1 0.1n 5n 0"]
    for index, (band, vd, stop) in enumerate(points):
        lines += [f"alter vband{bit}s dc={vdd if band >> bit & 1 else 0}" for bit in range(3)]
        lines += [f"alter vcp dc={vcm + vd / 2:.6f}",
                  f"alter vcn dc={vcm - vd / 2:.6f}",
                  f"tran 10p {stop:.6e} 0 {STEP_MAX:.3g}",
                  f"wrdata {name}_{index}.txt v(ck) v(div)",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sweep_tables(run, name, points, switch, moduli=MODULI, common=COMMON_SHARE):
    """Run the sweep deck and return one table of ck and div for each point."""
    # allow a minute for every 20 ns, about twice what ff takes on a loaded machine
    run.simulate(name, sweep_deck(run, name, points, switch, moduli, common),
                 minutes=2 + sum(stop for *_, stop in points) / 20e-9)
    tables = []
    for index in range(len(points)):
        path = run.folder / f"{name}_{index}.txt"
        tables.append(measure.read_table(path, ["ck", "div"]))
        path.unlink()
    return tables


def window_frequency(time, value, level, start, stop):
    """Frequency from the rising and the falling edges inside a window, each train over its whole periods."""
    periods = 0
    span = 0.0
    for rising in (True, False):
        edges = measure.crossings(time, value, level, rising)
        edges = edges[(edges >= start) & (edges <= stop)]
        if edges.size >= 2:
            periods += edges.size - 1
            span += edges[-1] - edges[0]
    if periods < 1:
        raise measure.MeasureError(f"no whole period between {start:g} and {stop:g} s")
    return periods / span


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


def sweep(run, common):
    """Run the sweep and print every band end, the range, the overlap and the divider count at the top."""
    half = run.vdd / 2
    points = schedule()
    tables = sweep_tables(run, "vco_sweep", points, 1.0, common=common)
    print("vco: frequency of each band end", file=sys.stderr)
    found = {}
    for index, ((band, vd, _), table) in enumerate(zip(points, tables)):
        try:
            found[index] = window_frequency(table["t"], table["ck"], half, SETTLE, SETTLE + windows(band, vd))
        except measure.MeasureError:
            pass

    # Rerun a point slower than its guess with three times its window, once.
    slow = [index for index in range(len(points)) if index not in found]
    if slow:
        print(f"vco: {len(slow)} points below their guess, run again with longer windows", file=sys.stderr)
        again = [(band, vd, SETTLE + RETRY * windows(band, vd)) for band, vd, _ in (points[index] for index in slow)]
        for index, (band, vd, stop), table in zip(slow, again, sweep_tables(run, "vco_slow", again, 1.0, common=common)):
            found[index] = window_frequency(table["t"], table["ck"], half, SETTLE, stop)
    curves = {band: [None, None] for band in BANDS}
    for index, (band, vd, _) in enumerate(points):
        print(f"band{band}_{'low' if vd < 0 else 'high'}_mhz = {found[index] / 1e6:.2f}")
        curves[band][vd > 0] = found[index]
    print(f"fmin_mhz = {curves[min(BANDS)][0] / 1e6:.2f}")
    print(f"fmax_mhz = {curves[max(BANDS)][1] / 1e6:.2f}")
    print(f"overlap_pct = {overlap_pct(curves):.2f}")

    # find the first divided edge at the ring's top, then change the word from 11 to 22 after it
    print("vco: divider count at the top of the highest band", file=sys.stderr)
    cycle = MODULI[0] / curves[max(BANDS)][1]
    top_point = (max(BANDS), CONTROL_ENDS[-1])
    first = sweep_tables(run, "vco_top_start", [(*top_point, SETTLE + TOP_START * cycle)], 1.0, common=common)[0]
    edges = measure.crossings(first["t"], first["div"], half)
    edges = edges[edges >= SETTLE]
    if edges.size == 0:
        raise measure.MeasureError(f"no divided edge within {TOP_START} cycles of 11 at the top")
    # The same start gives the same edges until the word changes, which it does as the logic would.
    switch = edges[0] + WORD_DELAY
    stop = switch + TOP_AFTER * cycle
    top = sweep_tables(run, "vco_top", [(*top_point, stop)], switch, common=common)[0]
    ck_rise = measure.crossings(top["t"], top["ck"], half)
    div_rise = measure.crossings(top["t"], top["div"], half)
    misses, firsts, seconds = divider_miscounts(div_rise, ck_rise, SETTLE, switch, stop)
    print(f"divider_cycles_before = {firsts}")
    print(f"divider_cycles_after = {seconds}")
    print(f"divider_miscounts = {misses}")
    return curves


def check(run, curves):
    """Rerun a few points with the loop bench's ring deck and print the difference from the sweep."""
    points = [(0, -0.5), (2, -0.5), (7, 0.5)]
    reference = loop.ring_frequencies(run, "vco_check", points)
    for band, vd in points:
        if (band, vd) not in reference:
            raise SystemExit(f"vco: band {band} at {vd:+.1f} V did not oscillate in the ring deck")
        side = "low" if vd < 0 else "high"
        difference = (curves[band][vd > 0] / reference[(band, vd)] - 1) * 100
        print(f"check_band{band}_{side}_mhz = {reference[(band, vd)] / 1e6:.2f}")
        print(f"check_band{band}_{side}_diff_pct = {difference:.3f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true",
                        help="compare three points with the loop bench's ring deck, at its common mode of half the supply")
    options = parser.parse_args()
    run = loop.Run()
    print(f"vco: corner {run.corner}, {run.vdd} V", file=sys.stderr)
    try:
        curves = sweep(run, COMMON_SHARE)
    except measure.MeasureError as error:
        raise SystemExit(f"vco: {error}") from None
    if options.check:
        check(run, curves)
    for name, seconds in run.seconds.items():
        print(f"cpu_{name}_s = {seconds:.0f}")


if __name__ == "__main__":
    main()
