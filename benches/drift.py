"""Planq holdover drift bench."""

import sys

import numpy as np

import measure
from bench import COMMON_MODE, INPUT_LEVEL, PERIOD, BenchError, Run, levels, nearest_band, ring_frequencies

TARGET = 800e6
WORD = 16
KV_DESIGN = 0.4
START = 20e-9
RUNNING_CYCLES = 2
DIVIDED_CYCLES = 8
HOLD_TIME = 10e-6
HOLD_STEP = 20e-9
STOPS = ("high", "low")
# Control voltages closer than this are one ring point.
SAME_VD = 1e-6


def lock_point(middle):
    """Band nearest the target at mid control, and the vd at which the design's Kvco/f of 0.4 per volt puts the target."""
    band = measure.nearest_band(middle, TARGET)
    vd = float(np.clip((TARGET / middle[band] - 1) / KV_DESIGN, -0.45, 0.45))
    return band, vd


def reference_source(name, stop, period, vdd):
    """Reference that runs a few cycles from START and then stays at its stopped level."""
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


def filter_deck(run, vd, hold_time, end_time):
    """Bias, detector and filter for each stopped state of the reference, held at hold_time."""
    vdd, vcm, vin = run.vdd, COMMON_MODE * run.vdd, INPUT_LEVEL * run.vdd
    period = PERIOD
    cycles = RUNNING_CYCLES + DIVIDED_CYCLES
    lines = [run.preamble("Planq holdover drift, filter held alone"),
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

             "* divided edges at the lock point, a quarter period after each reference edge",
             divided_source(period, cycles, vdd),
             "xdiv vb 0 divs div drive"]
    for stop in STOPS:
        lines += [f"* reference stopped {stop}",
                  reference_source(stop, stop, period, vdd),
                  f"rref_{stop} refs_{stop} ref_{stop} 100",
                  f"xbias_{stop} vdd 0 en ib_pump_{stop} ib_amp_{stop} ib_vco_{stop} bias",
                  f"xring_bias_{stop} ib_vco_{stop} 0 bias_load",
                  f"xdet_{stop} vdd 0 ref_{stop} div up_{stop} dn_{stop} detector",
                  f"xlf_{stop} vdd 0 ref_{stop} up_{stop} dn_{stop} icp2 icp1 icp0 preset1 preset0 hold "
                  f"ib_pump_{stop} ib_amp_{stop} vcp_{stop} vcn_{stop} loopfilter",
                  "* gate load of the ring's control pair",
                  f"xloadp_{stop} vcp_{stop} 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4",
                  f"xloadn_{stop} vcn_{stop} 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4",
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


def ring_points(band, vd, tolerance=SAME_VD):
    """(points, {key: point}): one ring point for each control voltage of vd, {key: volts}, in the keys' order.

    Both stops hold the same vd until the reference stops, so their first readings share a point.
    """
    points, chosen = [], {}
    for key, volts in vd.items():
        if not np.isfinite(volts):
            raise measure.MeasureError(f"vd at {key} is not a number")
        near = [point for point in points if abs(point[1] - volts) <= tolerance]
        if not near:
            near = [(band, float(volts))]
            points.append(near[0])
        chosen[key] = near[0]
    return points, chosen


def drift_pct(start_hz, end_hz):
    """Signed change of the frequency from start to end, in percent of the start."""
    if not start_hz > 0 or not end_hz > 0:
        raise measure.MeasureError("a drift needs two positive frequencies")
    return (end_hz / start_hz - 1) * 100.0


def worst(offsets):
    """The offset of largest size from {name: signed offset}; ties go to the first name."""
    if not offsets:
        raise measure.MeasureError("no offset to judge")
    return max(offsets.items(), key=lambda item: abs(item[1]))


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

        # hold the filter alone after each stop
        stop_time = START + RUNNING_CYCLES * PERIOD
        hold_time = START + (RUNNING_CYCLES + DIVIDED_CYCLES) * PERIOD
        end_time = hold_time + HOLD_TIME
        run.simulate("drift_filter", filter_deck(run, vd_lock, hold_time, end_time))
        table = measure.read_table(run.folder / "held.txt", [f"{node}_{stop}" for stop in STOPS for node in ("vcp", "vcn")])
        (run.folder / "held.txt").unlink()
        moments = {"stop": stop_time, "hold": hold_time, "end": end_time}
        vd = {}
        for stop in STOPS:
            trace = table[f"vcp_{stop}"] - table[f"vcn_{stop}"]
            for moment, when in moments.items():
                vd[stop, moment] = float(np.interp(when, table["t"], trace))
                print(f"vd_{stop}_{moment}_mv = {vd[stop, moment] * 1e3:.3f}")

        # measure the ring at the control voltages of the start and the end
        # The drift runs from the reference stop, so it holds the eight divided cycles before hold as well.
        points, chosen = ring_points(band, vd)
        measured = ring_frequencies(run, "drift_ring", points)
        found = {key: measured[point] for key, point in chosen.items()}
        offsets = {}
        for stop in STOPS:
            print(f"f_{stop}_start_mhz = {found[stop, 'stop'] / 1e6:.3f}")
            print(f"f_{stop}_hold_mhz = {found[stop, 'hold'] / 1e6:.3f}")
            print(f"f_{stop}_end_mhz = {found[stop, 'end'] / 1e6:.3f}")
            offsets[stop] = drift_pct(found[stop, "stop"], found[stop, "end"])
            print(f"drift_{stop}_pct = {abs(offsets[stop]):.4f}")
            print(f"drift_{stop}_offset_pct = {offsets[stop]:.4f}")
            print(f"drift_{stop}_held_offset_pct = {drift_pct(found[stop, 'hold'], found[stop, 'end']):.4f}")
        _, offset = worst(offsets)
        print(f"drift_offset_pct = {offset:.4f}")
        print(f"drift_pct = {abs(offset):.4f}")
    except (measure.MeasureError, BenchError) as error:
        raise SystemExit(f"drift: {error}") from None
    run.print_seconds()


if __name__ == "__main__":
    main()
