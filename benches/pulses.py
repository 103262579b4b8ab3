"""Planq clock multiplexer pulse checks."""

import os
import pathlib
import sys

import numpy as np

import measure

COLUMNS = ["clkout", "ck", "ref", "sel", "rst_n", "vdd"]
SUPPLY_UP = 40e-9
TO_REFERENCE = 50e-9
TO_RING_BY_SELECT = 50e-9
TO_RING_AFTER_RESET = 5e-9
SHORTEST_REFERENCE_WINDOW = 30e-9
LONGEST_GAP = 60e-9


def pulse_widths(time, value, level, start):
    """(high widths, low widths) of the whole pulses after start, between crossings of level."""
    rises = measure.crossings(time, value, level, rising=True)
    falls = measure.crossings(time, value, level, rising=False)
    rises, falls = rises[rises > start], falls[falls > start]
    edges = sorted([(t, True) for t in rises] + [(t, False) for t in falls])
    highs, lows = [], []
    for (begin, rising), (end, _) in zip(edges, edges[1:]):
        (highs if rising else lows).append(end - begin)
    if not highs or not lows:
        raise measure.MeasureError(f"no whole pulse after {start:g} s")
    return np.array(highs), np.array(lows)


def runt_pulses(time, value, low, high, start):
    """Pulses after start that rise through low but not through high before falling back through low."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    keep = time > start
    runts = 0
    armed = value[keep][0] < low
    reached = False
    for sample in value[keep]:
        if armed and sample >= low:
            armed, reached = False, False
        if not armed:
            reached = reached or sample >= high
            if sample < low:
                runts += int(not reached)
                armed = True
    return runts


def longest_gap(edges, start, stop):
    """Longest time from start to stop without an edge."""
    edges = np.asarray(edges, dtype=float)
    marks = np.concatenate([[start], edges[(edges > start) & (edges < stop)], [stop]])
    return float(np.max(np.diff(marks)))


def states(time, sel, rst_n, level):
    """Intervals (begin, end, on ring, entered by a reset release) of the select state, ring while both are high."""
    time = np.asarray(time, dtype=float)
    ring = (np.asarray(sel) > level) & (np.asarray(rst_n) > level)
    reset = np.asarray(rst_n) > level
    change = np.flatnonzero(ring[1:] != ring[:-1]) + 1
    bounds = np.concatenate([[0], change, [time.size - 1]])
    intervals = []
    for first, last in zip(bounds[:-1], bounds[1:]):
        by_reset = bool(first > 0 and ring[first] and not reset[first - 1])
        intervals.append((float(time[first]), float(time[last]), bool(ring[first]), by_reset))
    return intervals


def window_failures(table, level):
    """Steady parts of each select state whose clkout rising edges differ from the selected clock's by more than one."""
    out = measure.crossings(table["t"], table["clkout"], level)
    sources = {True: measure.crossings(table["t"], table["ck"], level),
               False: measure.crossings(table["t"], table["ref"], level)}
    failures, checked = 0, {True: 0, False: 0}
    for begin, end, ring, by_reset in states(table["t"], table["sel"], table["rst_n"], level):
        settle = (TO_RING_AFTER_RESET if by_reset else TO_RING_BY_SELECT) if ring else TO_REFERENCE
        start = max(begin + settle, SUPPLY_UP)
        if end - start < (1e-9 if ring else SHORTEST_REFERENCE_WINDOW):
            continue
        got = np.count_nonzero((out > start) & (out <= end))
        want = np.count_nonzero((sources[ring] > start) & (sources[ring] <= end))
        checked[ring] += 1
        if abs(int(got) - int(want)) > 1:
            name = "ring" if ring else "reference"
            print(f"mux: {got} clkout edges against {want} {name} edges from {start * 1e9:.1f} to {end * 1e9:.1f} ns",
                  file=sys.stderr)
            failures += 1
    return failures, checked


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        table = measure.read_table(folder / "mux.txt", COLUMNS)
    except measure.MeasureError as error:
        raise SystemExit(f"mux: {error}") from None
    supply = float(np.max(table["vdd"]))
    half = supply / 2
    print(f"mux: {table['t'].size} points up to {table['t'][-1] * 1e9:.0f} ns", file=sys.stderr)

    # walk every clkout pulse once the supply is up
    try:
        highs, lows = pulse_widths(table["t"], table["clkout"], half, SUPPLY_UP)
    except measure.MeasureError as error:
        raise SystemExit(f"mux: {error}") from None
    print(f"pulses = {highs.size}")
    print(f"min_high_ps = {np.min(highs) * 1e12:.1f}")
    print(f"min_low_ps = {np.min(lows) * 1e12:.1f}")
    print(f"min_pulse_ps = {min(np.min(highs), np.min(lows)) * 1e12:.1f}")

    # count runts and stops
    failures = 0
    runts = runt_pulses(table["t"], table["clkout"], 0.2 * supply, 0.8 * supply, SUPPLY_UP)
    print(f"runt_pulses = {runts}")
    failures += runts > 0
    gap = longest_gap(measure.crossings(table["t"], table["clkout"], half), SUPPLY_UP, table["t"][-1])
    print(f"longest_gap_ns = {gap * 1e9:.2f}")
    if gap > LONGEST_GAP:
        print(f"mux: clkout stopped for {gap * 1e9:.1f} ns", file=sys.stderr)
        failures += 1

    # compare each steady state with its selected clock
    mismatched, checked = window_failures(table, half)
    failures += mismatched
    print(f"ring_windows = {checked[True]}")
    print(f"reference_windows = {checked[False]}")
    if checked[True] < 3 or checked[False] < 3:
        print("mux: fewer than three steady windows of each clock were checked", file=sys.stderr)
        failures += 1
    print(f"check_failures = {failures}")


if __name__ == "__main__":
    main()
