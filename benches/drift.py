"""Planq holdover drift bench.

The filter runs on the reference at the lock point of word 16, loaded by the ring's own control input,
until the reference stops high or low. Hold rises eight divided cycles later, the bound of the
loss-of-reference logic, and the filter is held for 10 us. The output frequency is read in windows of
one reference period over the whole 10 us, from the filter's two outputs, vcp and vcn:

- From the last five reference cycles before the stop to three periods after hold, the transistor
  ring runs on the recorded outputs themselves, and each window's frequency is read from its edges
  against the five cycles before the stop.
- Over the rest, the transistor ring runs at the means of the windows where a straight-line map of
  frequency on vd and common mode, vd or the common mode departs most, and at the last window. A step
  of the outputs' common mode moves the ring's slow tail bias, which relaxes over microseconds, so these
  windows carry the difference between the ring on the recorded outputs and the ring at the means in
  the last replayed window.

The row is the largest departure.
"""

import sys

import numpy as np

import blocks
import measure
from bench import (COMMON_MODE, INPUT_LEVEL, PERIOD, RING_SETTLE, BenchError, Run, levels, nearest_band,
                   ring_frequencies, ring_top, ring_window)

TARGET = 800e6
KV_DESIGN = 0.4
START = 20e-9
# reference cycles before the stop, the last five of which set the frequency that the output departs from
RUNNING_CYCLES = 8
BASELINE_CYCLES = 5
# hold rises eight divided cycles after the stop, the latest that the loss-of-reference logic raises it
DIVIDED_CYCLES = 8
HOLD_TIME = 10e-6
HOLD_STEP = 20e-9
WINDOW = PERIOD
STOPS = ("high", "low")
# the steps of vd and of the common mode for the map from the outputs to the ring's frequency
MAP_STEP = 0.02
# windows whose output voltages lie closer than this are one ring point
SAME_VOLTS = 1e-5
# the ring runs on the recorded outputs up to three periods after hold
REPLAY_AFTER_HOLD = 3


def lock_point(middle):
    """Band nearest the target at mid control, and the vd at which the design's Kvco/f of 0.4 per volt puts the target."""
    band = measure.nearest_band(middle, TARGET)
    vd = float(np.clip((TARGET / middle[band] - 1) / KV_DESIGN, -0.45, 0.45))
    return band, vd


def reference_source(name, stop, period, vdd):
    """Reference that runs RUNNING_CYCLES cycles from START and then stays at its stopped level."""
    words = ["0 0"]
    for cycle in range(RUNNING_CYCLES):
        rise = START + cycle * period
        words += [f"{rise:.6e} 0", f"{rise + 100e-12:.6e} {vdd}",
                  f"{rise + period / 2:.6e} {vdd}", f"{rise + period / 2 + 100e-12:.6e} 0"]
    if stop == "high":
        rise = START + RUNNING_CYCLES * period
        words += [f"{rise:.6e} 0", f"{rise + 100e-12:.6e} {vdd}"]
    return f"vref_{name} refs_{name} 0 pwl({' '.join(words)})"


def divided_source(period, cycles, vdd):
    """Divided clock at the lock point, rising a quarter period after each reference edge, for a number of cycles."""
    words = ["0 0"]
    for cycle in range(cycles):
        rise = START + cycle * period + period / 4
        words += [f"{rise:.6e} 0", f"{rise + 100e-12:.6e} {vdd}",
                  f"{rise + period / 2:.6e} {vdd}", f"{rise + period / 2 + 100e-12:.6e} 0"]
    return f"vdiv divs 0 pwl({' '.join(words)})"


def filter_deck(run, vd, hold_time, end_time, ring_input):
    """Bias, detector and filter for each stopped state of the reference, loaded by the ring's control
    input and held at hold_time."""
    vdd, vcm, vin = run.vdd, COMMON_MODE * run.vdd, INPUT_LEVEL * run.vdd
    cycles = RUNNING_CYCLES + DIVIDED_CYCLES
    lines = [run.preamble("Planq holdover drift, filter held with the ring's control input"),
             f".param vdd={vdd}",
             "vcore vdd 0 {vdd}",
             "vbench vb 0 {vdd}",
             "ven ens 0 {vdd}",
             "xen vb 0 ens en drive",
             *levels(0, 2, "preset"),
             *levels(4, 3, "icp"),

             "* hold after the eighth divided cycle with no reference edge",
             f"vhold holds 0 pwl(0 0 {hold_time:.6e} 0 {hold_time + 100e-12:.6e} {{vdd}})",
             "xhold vb 0 holds hold drive",

             "* divided edges at the lock point, a quarter period after each reference edge, until hold",
             divided_source(PERIOD, cycles, vdd),
             "xdiv vb 0 divs div drive",
             ring_input]
    for stop in STOPS:
        lines += [f"* reference stopped {stop}",
                  reference_source(stop, stop, PERIOD, vdd),
                  f"rref_{stop} refs_{stop} ref_{stop} 100",
                  f"xbias_{stop} vdd 0 en ib_pump_{stop} ib_amp_{stop} ib_vco_{stop} bias",
                  f"xdet_{stop} vdd 0 ref_{stop} div up_{stop} dn_{stop} detector",
                  f"xlf_{stop} vdd 0 ref_{stop} up_{stop} dn_{stop} icp2 icp1 icp0 preset1 preset0 hold "
                  f"ib_pump_{stop} ib_amp_{stop} vcp_{stop} vcn_{stop} loopfilter",
                  "* the ring's own bias reference, control pair and stage gates as the filter's load",
                  f"xinput_{stop} vdd 0 vcp_{stop} vcn_{stop} ib_vco_{stop} ring_input",
                  f".ic v(vcp_{stop})={vcm + vd / 2:.4f} v(vcn_{stop})={vcm - vd / 2:.4f}",
                  f".ic v(xlf_{stop}.xp)={vin:.4f} v(xlf_{stop}.xn)={vin:.4f}"
                  f" v(xlf_{stop}.vgp)={vin:.4f} v(xlf_{stop}.vgn)={vin:.4f}"]
    probes = " ".join(f"v(vcp_{stop}) v(vcn_{stop})" for stop in STOPS)
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              # The sources mark every edge before hold as a breakpoint, which the step control
              # resolves. The held filter has no switching, so a 20 ns step keeps the 10 us cheap: at tt
              # and 125 C it moved vd at the end by 2 uV from a 5 ns step, and took 27 CPU-s against 42.
              f"tran 10p {end_time:.6e} 0 {HOLD_STEP:.3g}",
              f"wrdata held.txt {probes}",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def window_means(time, value, starts, width):
    """Mean of a piecewise-linear trace over each window [start, start + width), by its running integral."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    starts = np.asarray(starts, dtype=float)
    if width <= 0:
        raise measure.MeasureError("a window needs a positive width")
    if starts.size == 0 or starts[0] < time[0] or starts[-1] + width > time[-1] * (1 + 1e-9):
        raise measure.MeasureError("a window lies outside the trace")
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    ends = np.minimum(starts + width, time[-1])
    return (np.interp(ends, time, area) - np.interp(starts, time, area)) / width


def departure_pct(base_hz, hz):
    """Signed departure of a frequency from the base, in percent of the base."""
    if not base_hz > 0 or not hz > 0:
        raise measure.MeasureError("a departure needs two positive frequencies")
    return (hz / base_hz - 1) * 100.0


def worst(offsets):
    """The item of largest size from {name: signed offset}; ties go to the first name."""
    if not offsets:
        raise measure.MeasureError("no offset to judge")
    return max(offsets.items(), key=lambda item: abs(item[1]))


def output_map(base, vd_step, level_step):
    """(slope per volt of vd, slope per volt of common mode) of the frequency, as shares of base, from two steps."""
    return (departure_pct(base, vd_step) / 100 / MAP_STEP, departure_pct(base, level_step) / 100 / MAP_STEP)


def chosen_windows(vd, level, base, slopes):
    """{reason: window index} of the windows that the ring runs at on transistors for one stop.

    The map from the outputs to frequency is a straight line in vd and in the common mode; the
    windows where it, vd and the common mode depart most from the base, and the last window.
    """
    vd = np.asarray(vd, dtype=float)
    level = np.asarray(level, dtype=float)
    if vd.size == 0 or vd.shape != level.shape:
        raise measure.MeasureError("the windows need vd and common mode of equal length")
    estimate = slopes[0] * (vd - base[0]) + slopes[1] * (level - base[1])
    return {"map": int(np.argmax(np.abs(estimate))), "vd": int(np.argmax(np.abs(vd - base[0]))),
            "common": int(np.argmax(np.abs(level - base[1]))), "end": int(vd.size - 1)}


def ring_point(band, vd, level, points, tolerance=SAME_VOLTS):
    """The ring point (band, vd, level) for these voltages, joined to one in points within tolerance."""
    if not np.isfinite(vd) or not np.isfinite(level):
        raise measure.MeasureError("an output voltage is not a number")
    for point in points:
        if abs(point[1] - vd) <= tolerance and abs(point[2] - level) <= tolerance:
            return point
    point = (band, float(vd), float(level))
    points.append(point)
    return point


def held_outputs(run, vd_lock):
    """(stop time, window starts, {stop: (vd, common) per window}, base (vd, common), table) of the filter's
    run from the lock point through each stop and 10 us of hold."""
    stop_time = START + RUNNING_CYCLES * PERIOD
    hold_time = stop_time + DIVIDED_CYCLES * PERIOD
    end_time = stop_time + HOLD_TIME
    ring_input = blocks.ring_input(run.netlist.read_text())
    run.simulate("drift_filter", filter_deck(run, vd_lock, hold_time, end_time + HOLD_STEP, ring_input))
    table = measure.read_table(run.folder / "held.txt", [f"{node}_{stop}" for stop in STOPS for node in ("vcp", "vcn")])
    (run.folder / "held.txt").unlink()

    # the outputs' means over the base and over each window of the 10 us after the stop
    starts = stop_time + WINDOW * np.arange(int(round(HOLD_TIME / WINDOW)))
    base_start = np.array([stop_time - BASELINE_CYCLES * PERIOD])
    outputs = {}
    base = None
    for stop in STOPS:
        vcp, vcn = table[f"vcp_{stop}"], table[f"vcn_{stop}"]
        means = {name: window_means(table["t"], trace, starts, WINDOW) for name, trace in (("vcp", vcp), ("vcn", vcn))}
        outputs[stop] = (means["vcp"] - means["vcn"], (means["vcp"] + means["vcn"]) / 2)
        before = [window_means(table["t"], trace, base_start, BASELINE_CYCLES * PERIOD)[0] for trace in (vcp, vcn)]
        # Both stops run the same circuit from the same sources until the stop.
        this = (before[0] - before[1], (before[0] + before[1]) / 2)
        if base is None:
            base = this
        elif max(abs(this[0] - base[0]), abs(this[1] - base[1])) > SAME_VOLTS:
            raise BenchError(f"the two stops differ before the stop: vd {this[0]:.6f} V against {base[0]:.6f} V")
    return stop_time, starts, outputs, base, table


def replay_deck(run, band, table, stop, first, last, step, base, flat=False):
    """The ring on transistors, its control lines driven through 1 kohm by one stop's recorded vcp and vcn
    from first to last, after RING_SETTLE at the base's means, base = (vd, common). flat holds the
    base's means throughout, for the ring's own drift from its operating point.

    The ring starts from its operating point at the means, as it runs in lock, where its slow tail
    bias sits at the outputs' mean common mode and not at one phase's level.
    """
    if first < table["t"][0] or last > table["t"][-1]:
        raise measure.MeasureError("the replay lies outside the filter's run")
    inside = (table["t"] > first) & (table["t"] < last)
    # the trace's own points, and its values at the replay's two ends
    times = np.concatenate([[first], table["t"][inside], [last]])
    time = np.concatenate([[0.0, RING_SETTLE - 0.1e-9], RING_SETTLE + times - first])
    start = {"vcp": base[1] + base[0] / 2, "vcn": base[1] - base[0] / 2}
    sources = []
    for node in ("vcp", "vcn"):
        trace = np.full(times.size, start[node]) if flat else np.interp(times, table["t"], table[f"{node}_{stop}"])
        values = np.concatenate([[start[node], start[node]], trace])
        sources.append(f"v{node} {node}s 0 pwl(" + " ".join(f"{a:.6e} {b:.6f}" for a, b in zip(time, values)) + ")")
    return "\n".join([*ring_top(run, "Planq holdover drift, ring on the filter's recorded outputs", band, sources),
                      f"tran {step / 4:.3e} {time[-1]:.6e} 0 {step:.3e}",
                      "wrdata replay.txt v(ck)",
                      ".endc", ".end", ""])


def replayed_windows(run, band, table, stop, stop_time, starts, base, count, flat=False):
    """(base Hz, [Hz of each of the first count windows]) of the ring on one stop's recorded outputs, or on
    the base's means with flat."""
    first = stop_time - BASELINE_CYCLES * PERIOD
    last = stop_time + count * WINDOW
    _, step = ring_window(band, base[0])
    name = f"drift_replay_{'flat' if flat else stop}"
    run.simulate(name, replay_deck(run, band, table, stop, first, last, step, base, flat))
    ring = measure.read_table(run.folder / "replay.txt", ["ck"])
    (run.folder / "replay.txt").unlink()
    edges = measure.crossings(ring["t"], ring["ck"], run.vdd / 2) - RING_SETTLE + first

    def frequency(start, width):
        inside = edges[(edges >= start) & (edges < start + width)]
        if inside.size < 3:
            raise measure.MeasureError(f"fewer than three ring edges in the window at {start * 1e9:.1f} ns")
        return measure.mean_frequency(inside)

    return frequency(first, BASELINE_CYCLES * PERIOD), [frequency(starts[index], WINDOW) for index in range(count)]


def long_replay(run, band, vd_lock):
    """Check of the bench's read after the replay: the ring on the recorded outputs of the stop high over
    the whole 10 us, less the ring's own drift from its operating point on the base's means over the
    same time, its largest departure and its last window's."""
    stop_time, starts, _, base, table = held_outputs(run, vd_lock)
    base_hz, windows = replayed_windows(run, band, table, "high", stop_time, starts, base, starts.size)
    own_base, own = replayed_windows(run, band, table, "high", stop_time, starts, base, starts.size, flat=True)
    for index in range(0, starts.size, 25):
        print(f"own_window_{index}_pct = {departure_pct(own_base, own[index]):.4f}")
    replayed = [departure_pct(base_hz, hz) - departure_pct(own_base, own_hz) for hz, own_hz in zip(windows, own)]
    worst_index = int(np.argmax(np.abs(replayed)))
    after = DIVIDED_CYCLES + REPLAY_AFTER_HOLD
    later = after + int(np.argmax(np.abs(replayed[after:])))
    print(f"long_worst_window_us = {(starts[worst_index] - stop_time) * 1e6:.3f}")
    print(f"long_worst_pct = {replayed[worst_index]:.4f}")
    print(f"long_after_replay_worst_window_us = {(starts[later] - stop_time) * 1e6:.3f}")
    print(f"long_after_replay_worst_pct = {replayed[later]:.4f}")
    print(f"long_end_pct = {replayed[-1]:.4f}")
    for index in range(0, starts.size, 25):
        print(f"long_window_{index}_pct = {replayed[index]:.4f}")


def main():
    run = Run("drift")
    print(f"drift: corner {run.corner}, {run.vdd} V", file=sys.stderr)
    try:
        # find the band and the lock point of word 16
        _, middle = nearest_band(run, "drift_band", TARGET)
        for number, hz in sorted(middle.items()):
            print(f"band{number}_mhz = {hz / 1e6:.2f}")
        band, vd_lock = lock_point(middle)
        print(f"band = {band}")
        print(f"start_vd = {vd_lock:.4f}")
        if "--long" in sys.argv[1:]:
            long_replay(run, band, vd_lock)
            run.print_seconds()
            return

        # run the filter up to each stop and hold it, loaded by the ring's control input
        stop_time, starts, outputs, base, table = held_outputs(run, vd_lock)
        print(f"base_vd_mv = {base[0] * 1e3:.3f}")
        print(f"base_common_v = {base[1]:.4f}")

        # the ring at the base and at a step of vd and of the common mode
        points = []
        base_point = ring_point(band, *base, points)
        vd_point = ring_point(band, base[0] + MAP_STEP, base[1], points)
        level_point = ring_point(band, base[0], base[1] + MAP_STEP, points)
        mapped = ring_frequencies(run, "drift_map", points)
        slopes = output_map(mapped[base_point], mapped[vd_point], mapped[level_point])
        print(f"f_base_mhz = {mapped[base_point] / 1e6:.3f}")
        print(f"map_vd_pct_per_v = {slopes[0] * 100:.3f}")
        print(f"map_common_pct_per_v = {slopes[1] * 100:.3f}")

        # the ring on the recorded outputs through the stop and hold
        count = DIVIDED_CYCLES + REPLAY_AFTER_HOLD
        replays = {stop: replayed_windows(run, band, table, stop, stop_time, starts, base, count) for stop in STOPS}

        # the ring at the means of the last replayed window and of the windows after it that depart most
        chosen = {}
        points = []
        for stop in STOPS:
            vd, level = outputs[stop]
            print(f"vd_{stop}_range_mv = {(vd.min() - base[0]) * 1e3:.3f} to {(vd.max() - base[0]) * 1e3:.3f}")
            print(f"common_{stop}_range_mv = {(level.min() - base[1]) * 1e3:.3f} to {(level.max() - base[1]) * 1e3:.3f}")
            chosen[stop, "replayed"] = (count - 1, ring_point(band, vd[count - 1], level[count - 1], points))
            later = chosen_windows(vd[count:], level[count:], base, slopes)
            for reason, index in later.items():
                chosen[stop, reason] = (count + index, ring_point(band, vd[count + index], level[count + index], points))
        measured = ring_frequencies(run, "drift_ring", points)

        offsets = {}
        for stop in STOPS:
            vd, level = outputs[stop]
            base_hz, windows = replays[stop]
            replayed = [departure_pct(base_hz, hz) for hz in windows]
            worst_index = int(np.argmax(np.abs(replayed)))
            print(f"{stop}_replay_base_mhz = {base_hz / 1e6:.3f}")
            print(f"{stop}_replay_worst_window_us = {(starts[worst_index] - stop_time) * 1e6:.3f}")
            print(f"{stop}_replay_worst_pct = {replayed[worst_index]:.4f}")
            print(f"{stop}_replay_last_pct = {replayed[-1]:.4f}")
            # the tail bias's kick left at the end of the replay, carried over the rest
            _, point = chosen[stop, "replayed"]
            carry = replayed[-1] - departure_pct(mapped[base_point], measured[point])
            print(f"{stop}_carry_pct = {carry:.4f}")
            found = {"replayed": replayed[worst_index]}
            for reason in ("map", "vd", "common", "end"):
                index, point = chosen[stop, reason]
                static = departure_pct(mapped[base_point], measured[point])
                estimate = 100 * (slopes[0] * (vd[index] - base[0]) + slopes[1] * (level[index] - base[1]))
                found[reason] = static + carry
                print(f"{stop}_{reason}_window_us = {(starts[index] - stop_time) * 1e6:.3f}")
                print(f"{stop}_{reason}_vd_mv = {(vd[index] - base[0]) * 1e3:.3f}")
                print(f"{stop}_{reason}_common_mv = {(level[index] - base[1]) * 1e3:.3f}")
                print(f"{stop}_{reason}_static_pct = {static:.4f}")
                print(f"{stop}_{reason}_map_pct = {estimate:.4f}")
                print(f"{stop}_{reason}_pct = {found[reason]:.4f}")
            _, offsets[stop] = worst(found)
            print(f"drift_{stop}_offset_pct = {offsets[stop]:.4f}")
            print(f"drift_{stop}_end_pct = {found['end']:.4f}")
        _, offset = worst(offsets)
        print(f"drift_offset_pct = {offset:.4f}")
        print(f"drift_pct = {abs(offset):.4f}")
    except (measure.MeasureError, BenchError) as error:
        raise SystemExit(f"drift: {error}") from None
    run.print_seconds()


if __name__ == "__main__":
    main()
