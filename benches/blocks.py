"""Planq block measurements."""

import math
import re
import sys

import numpy as np

import measure
from bench import (BANDS, CONTROL_POINTS, INPUT_LEVEL, PERIOD, ROOT, BenchError, levels, need, parse_values,
                   ring_floor_hz, ring_frequencies)
from model import pll

NOISE_SWEEP = "dec 20 1e4 2.5e7"
# the filter's two reference levels, echoed from an operating point
LEVEL_ECHOES = ["let common = v(xlf.vcm)", 'echo "filter vcm = $&common"',
                "let network = v(xlf.vin)", 'echo "filter vin = $&network"']
CHARGE_START = 20e-9
# lags in degrees, alternating about 90 so that vd stays near the middle
CHARGE_LAGS = (90, 90, 135, 10, 170, 30, 150, 50, 130, 70, 110, 20, 160, 90)
# The drawn filter's charge runs fit within 2.7 % of the steps' rms and give Cr within 3 % of the
# drawn capacitor at tt and at ss, -40 C. One whose transfer left 16 % of Cs behind missed by 17 mV,
# about 8 %, and its fitted Cr came out at 0.46 of the drawn value.
FIT_RESIDUAL_SHARE = 0.05
FIT_CAPACITOR_SPREAD = 0.25
SIDE_CAPACITORS = ("xcs", "xcr", "xca", "xcp", "xcz")


SCHEMATIC = ROOT / "cells" / "loopfilter.sp"


class BlockError(BenchError):
    """A block simulation that did not give the figure asked of it."""


def noise_preamble(run, title):
    """The run's preamble with the sparse solver, because KLU breaks .noise."""
    return run.preamble(title, "noise")


def noise_input(lines):
    """Give the supply an AC value, which .noise needs on its input source."""
    return [line.replace("vcore vdd 0 {vdd}", "vcore vdd 0 dc {vdd} ac 1") for line in lines]


# ring tuning

def scaled_curves(centres, reference_band, reference_curve):
    """Every band's curve from its vd = 0 frequency and one measured band's shape.

    The ring current is I0·(1 + kv·vd) in every band, so each band's curve is its centre times the
    reference band's curve normalised to its own centre.
    """
    shape = {vd: hz / reference_curve[0.0] for vd, hz in reference_curve.items()}
    curves = {}
    for band, centre in centres.items():
        curves[band] = {vd: centre * ratio for vd, ratio in shape.items()}
    curves[reference_band] = dict(reference_curve)
    return curves


def tuning(run, target_hz, every_point=False):
    """({band: {vd: Hz}}, measured band): every band at vd = 0 and the band nearest the target over the range."""
    if every_point:
        measured = ring_frequencies(run, "ring_all", [(band, vd) for band in BANDS for vd in CONTROL_POINTS])
        curves = {band: {vd: measured[(band, vd)] for vd in CONTROL_POINTS} for band in BANDS}
        return curves, None
    centres = {band: hz for (band, _), hz in ring_frequencies(run, "ring_centres", [(band, 0.0) for band in BANDS]).items()}
    reference = measure.nearest_band(centres, target_hz)
    others = [(reference, vd) for vd in CONTROL_POINTS if vd != 0.0]
    curve = {vd: hz for (_, vd), hz in ring_frequencies(run, "ring_curve", others).items()}
    curve[0.0] = centres[reference]
    return scaled_curves(centres, reference, curve), reference


def band_curves(run, control_points=CONTROL_POINTS, name="ring_bands"):
    """{band: {vd: Hz}} of every band, each point measured by the settled ring deck with windows sized by a probe."""
    speed, measured = probe_speed(run)
    points = [(band, vd) for band in BANDS for vd in control_points]
    measured.update(ring_frequencies(run, name, [point for point in points if point not in measured], speed=speed))
    return checked_curves({band: {vd: measured.get((band, vd)) for vd in control_points} for band in BANDS},
                          control_points)


def ring_speed(hz, probe=(7, 0.0)):
    """The ring's speed against the deck's floors, from the probe's Hz, for windows sized to the corner.

    Band 7 at vd = 0 runs fastest against its floor, 1.15 times it at ss and -40 C, where band 5 at
    -0.5 V ran at 0.76 of its own. A speed that leaves the probe 1.8 times over its floor leaves every
    point about 1.2 times over its own.
    """
    return hz / (1.8 * ring_floor_hz(*probe))


def probe_speed(run, probe=(7, 0.0)):
    """(speed, {probe: Hz}) from one point run with the deck's own windows."""
    measured = ring_frequencies(run, "ring_probe", [probe])
    speed = ring_speed(measured[probe], probe)
    print(f"{run.name}: ring windows taken at {speed:.2f} times the floors", file=sys.stderr)
    return speed, measured


def searched_band_curves(run, control_points, targets_hz):
    """({band: {vd: Hz}} of the bands that the search picks for some target, {band: Hz at vd = 0} of every band).

    The search needs every band's count at vd = 0, and a band that it never picks bears on no word.
    """
    speed, measured = probe_speed(run)
    centres = [(band, 0.0) for band in BANDS]
    measured.update(ring_frequencies(run, "ring_centres", [point for point in centres if point not in measured],
                                     speed=speed))
    centres = {band: measured[(band, 0.0)] for band in BANDS}
    picked = pll.picked_bands(centres, targets_hz)
    others = [vd for vd in control_points if vd != 0.0]
    measured.update(ring_frequencies(run, "ring_picked", [(band, vd) for band in picked for vd in others], speed=speed))
    curves = {band: {vd: measured.get((band, vd)) for vd in control_points} for band in picked}
    return checked_curves(curves, control_points, picked), centres


def checked_curves(curves, control_points, bands=BANDS):
    """The curves unchanged, once every band holds a finite, rising frequency at every control point."""
    if sorted(curves) != list(bands):
        raise BlockError(f"tuning curves for bands {sorted(curves)}, not {list(bands)}")
    for band, curve in sorted(curves.items()):
        if sorted(curve) != sorted(control_points):
            raise BlockError(f"band {band} is measured at vd = {sorted(curve)}, not {sorted(control_points)}")
        values = np.array([np.nan if curve[vd] is None else curve[vd] for vd in sorted(curve)], dtype=float)
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise BlockError(f"band {band} has a missing or non-positive frequency")
        if np.any(np.diff(values) <= 0):
            raise BlockError(f"band {band}'s frequency does not rise with vd")
    return curves


def subcircuit_text(netlist_text, subckt):
    """The lines of one subcircuit, or None when the netlist does not hold it."""
    body = re.search(rf"^\.subckt\s+{subckt}\b.*?^\.ends\b[^\n]*", netlist_text, re.M | re.S | re.I)
    return body.group(0) if body else None


def filter_subcircuit(run, subckt):
    """A loop filter subcircuit from the run's netlist, or from the schematic when the filter is extracted flat.

    A capacitance-only extraction leaves DC and the capacitor devices as drawn, so the pump's current and
    noise and the side capacitors' values read the same from either.
    """
    text = run.netlist.read_text()
    found = subcircuit_text(text, subckt)
    if found:
        return found, False
    found = subcircuit_text(SCHEMATIC.read_text(), subckt)
    if not found:
        raise BlockError(f"subcircuit {subckt} is in neither the netlist nor the schematic")
    return found, True


def mim_lines(netlist_text, subckt, names):
    """{instance: (w, l, m)} of the named cap_mim_m3_1 instances inside one subcircuit."""
    body = subcircuit_text(netlist_text, subckt)
    if not body:
        raise BlockError(f"subcircuit {subckt} is not in the netlist")
    found = {}
    for line in body.splitlines():
        fields = line.split()
        if fields and fields[0].lower() in names and "sky130_fd_pr__cap_mim_m3_1" in line:
            size = dict(re.findall(r"\b([wlm])\s*=\s*([0-9.eE+-]+)", line))
            if "w" not in size or "l" not in size:
                raise BlockError(f"{fields[0]} has no w or l")
            found[fields[0].lower()] = (float(size["w"]), float(size["l"]), float(size.get("m", 1)))
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"{subckt} has no capacitor {', '.join(missing)}")
    return found


def pump_deck(run, sizes, vin):
    """DC pump current at every code, pump noise while steering up and down, and each capacitor's value.

    The pump's outputs and dump node are held at vin, the switched network's level, where Cs sits in operation.
    """
    lines = [noise_preamble(run, "Planq pump current and noise"),
             f".param vdd={run.vdd}",
             "vcore vdd 0 {vdd}",
             "vbench vb 0 {vdd}",
             "ven ens 0 {vdd}",
             "xen vb 0 ens en drive",
             "xbias vdd 0 en ib_pump ib_amp ib_vco bias",
             "xamp ib_amp 0 bias_load",
             "xring ib_vco 0 bias_load",
             *levels(4, 3, "icp")]

    # steering levels, up first
    for name, level in (("upg", 1), ("upgb", 0), ("dng", 0), ("dngb", 1), ("dmp", 0), ("dmpb", 1)):
        lines += [f"v{name}s {name}s 0 {'{vdd}' if level else '0'}", f"x{name} vb 0 {name}s {name} drive"]
    lines += ["xpu vdd 0 ib_pump upg upgb dng dngb dmp dmpb icp2 icp1 icp0 pp pn vdump lf_pump",
              f"vpp pp 0 {vin:.4f}",
              f"vpn pn 0 {vin:.4f}",
              f"vdump vdump 0 {vin:.4f}",
              "bsense sense 0 v=i(vpp)-i(vpn)"]
    pump_text, borrowed = filter_subcircuit(run, "lf_pump")
    if borrowed:
        lines.append(pump_text)

    # each side capacitor charged by 1 uA for 1 ns
    for name, (w, l, m) in sizes.items():
        lines += [f"xc_{name} c_{name} 0 sky130_fd_pr__cap_mim_m3_1 w={w} l={l} m={m}",
                  f"ic_{name} 0 c_{name} pwl(0 0 0.1n 1u 1.1n 1u 1.2n 0)"]
    lines += [".control", "set num_threads=1"]
    for code in range(8):
        lines += [f"alter vicp{bit}s dc={run.vdd if code >> bit & 1 else 0}" for bit in range(3)]
        lines += ["op", f"let up_{code} = i(vpp) - i(vpn)", f'echo "pump up{code} = $&up_{code}"']
    lines += [f"alter vicp{bit}s dc={run.vdd if 4 >> bit & 1 else 0}" for bit in range(3)]
    lines += [f"noise v(sense) vcore {NOISE_SWEEP}", "setplot previous", "wrdata pump_noise_up.txt onoise_spectrum"]
    for name, level in (("upg", 0), ("upgb", 1), ("dng", 1), ("dngb", 0)):
        lines.append(f"alter v{name}s dc={run.vdd if level else 0}")
    lines += ["op", "let down_4 = i(vpn) - i(vpp)", 'echo "pump down4 = $&down_4"',
              f"noise v(sense) vcore {NOISE_SWEEP}", "setplot previous", "wrdata pump_noise_down.txt onoise_spectrum",
              "tran 10p 1.5n"]
    for name in sizes:
        lines += [f"meas tran dv_{name} find v(c_{name}) at=1.3n", f'echo "cap {name} = $&dv_{name}"']
    lines += [".endc", ".end", ""]
    return "\n".join(noise_input(lines))


def read_noise(path):
    """(frequencies, PSD) of an ngspice onoise spectrum written by wrdata."""
    table = measure.read_table(path, ["psd"])
    return table["t"], table["psd"] ** 2


def pump(run, vin):
    """Pump current by code, its noise at code 4 while steering, and the side capacitors at this corner."""
    side, _ = filter_subcircuit(run, "lf_side")
    sizes = mim_lines(side, "lf_side", SIDE_CAPACITORS)
    log = run.simulate("pump", pump_deck(run, sizes, vin))
    values = parse_values(log, "pump")
    icp = need(values, [f"up{code}" for code in range(8)], "pump current")
    down = need(values, ["down4"], "pump current")[0]
    if not all(value > 0 for value in icp) or not down > 0:
        raise BlockError(f"the pump gave a current of the wrong sign: {icp} {down}")
    steps = np.diff(icp)
    if np.any(steps <= 0):
        raise BlockError("the pump current does not rise with its code")
    frequencies, up_psd = read_noise(run.folder / "pump_noise_up.txt")
    _, down_psd = read_noise(run.folder / "pump_noise_down.txt")

    # the current source moves 1.1 fC into each capacitor
    volts = parse_values(log, "cap")
    capacitances = {name: 1.1e-15 / volts for name, volts in zip(sizes, need(volts, list(sizes), "capacitors"))}
    return {"icp": np.array(icp), "icp_down": down, "noise_hz": frequencies, "noise_up": up_psd,
            "noise_down": down_psd, "capacitances": capacitances}


def pump_input_psd(up_psd, down_psd, high_share=0.5):
    """Differential pump noise at the filter input, white, from the top of the .noise sweep.

    The up and down windows carry the pump's noise into Cs with opposite signs, so noise much slower
    than the reference, the bias's included, cancels in lock. The white part is sampled over the high
    phase, half the period, and folds into a white input of high_share times its density.
    """
    up_psd = np.asarray(up_psd, dtype=float)
    down_psd = np.asarray(down_psd, dtype=float)
    if up_psd.size == 0 or up_psd.shape != down_psd.shape:
        raise BlockError("the pump noise needs one up and one down spectrum of equal length")
    return high_share * 0.5 * (up_psd[-1] + down_psd[-1])


def ktc_events(capacitances):
    """(capacitances, sampling events a cycle) of both sides' switched capacitors."""
    sides = 2
    return ([capacitances["xcs"], capacitances["xcr"], capacitances["xca"]],
            [sides * 1, sides * 2, sides * 2])


# the ring's control input, the filter's load

RING_INPUT = ("xref_diode", "xref_cap", "xctl_")
RING_GATES = ("xps_control", "xns_control")
RING_STAGES = 3


def ring_input(netlist_text):
    """Subcircuit ring_input: the vco cell's bias reference, tails, control pair and control lines, with
    the gates of every stage's control devices as their load."""
    vco = subcircuit_text(netlist_text, "vco")
    stage = subcircuit_text(netlist_text, "vco_stage")
    if not vco or not stage:
        raise BlockError("the netlist has no vco or vco_stage subcircuit")
    lines = [line for line in vco.splitlines() if line.split() and line.split()[0].lower().startswith(RING_INPUT)]
    gates = {}
    for line in stage.splitlines():
        fields = line.split()
        if fields and fields[0].lower() in RING_GATES:
            gates[fields[0].lower()] = fields
    names = {line.split()[0].lower() for line in lines}
    needed = {"xref_diode", "xctl_rt", "xctl_ct", "xctl_tp", "xctl_tn", "xctl_mp", "xctl_mn", "xctl_rs", "xctl_pd",
              "xctl_nd"}
    if needed - names or set(RING_GATES) - set(gates):
        raise BlockError(f"the vco cell lacks {', '.join(sorted((needed - names) | (set(RING_GATES) - set(gates))))}")

    # Tie each stage device's drain to its source, so that its gate loads the line as in the ring.
    for stage_number in range(1, RING_STAGES + 1):
        for name, fields in gates.items():
            source = fields[3]
            lines.append(" ".join([f"{name}{stage_number}", source, *fields[2:]]))
    return "\n".join([".subckt ring_input vdd vss vcp vcn ib_vco", *lines, ".ends ring_input"])


# filter noise, presets and charge response

def filter_top(run, ref_line, div_line):
    """Bias, detector and loop filter with bench controls, loaded by the ring's control pair."""
    return [f".param vdd={run.vdd}",
            "vcore vdd 0 {vdd}",
            "vbench vb 0 {vdd}",
            ref_line,
            "rref refs ref 100",
            div_line,
            "xdivd vb 0 divs div drive",
            "ven ens 0 {vdd}",
            "xen vb 0 ens en drive",
            "vholds holds 0 0",
            "xhold vb 0 holds hold drive",
            *levels(0, 2, "preset"),
            *levels(4, 3, "icp"),
            "xbias vdd 0 en ib_pump ib_amp ib_vco bias",
            "xring_bias ib_vco 0 bias_load",
            "xdet vdd 0 ref div up dn detector",
            "xlf vdd 0 ref up dn icp2 icp1 icp0 preset1 preset0 hold ib_pump ib_amp vcp vcn loopfilter",
            "xloadp vcp 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4",
            "xloadn vcn 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4"]


def filter_noise_deck(run):
    """.noise of vd with ref held high (sampling) and low (transfer), then vd held by each preset."""
    lines = [noise_preamble(run, "Planq filter noise and presets"),
             *filter_top(run, "vref refs 0 {vdd}", "vdivs divs 0 0"),
             ".control",
             "set num_threads=1",
             "op",
             "let held_1 = v(vcp) - v(vcn)",
             'echo "filter vd_high = $&held_1"',
             *LEVEL_ECHOES,
             f"noise v(vcp,vcn) vcore {NOISE_SWEEP}",
             "setplot previous",
             "wrdata filter_noise_high.txt onoise_spectrum",
             "alter vref dc=0",
             "op",
             "let held_2 = v(vcp) - v(vcn)",
             'echo "filter vd_low = $&held_2"',
             f"noise v(vcp,vcn) vcore {NOISE_SWEEP}",
             "setplot previous",
             "wrdata filter_noise_low.txt onoise_spectrum"]
    for name, code in (("mid", 1), ("bottom", 2)):
        lines += [f"alter vpreset{bit}s dc={run.vdd if code >> bit & 1 else 0}" for bit in range(2)]
        lines += ["op", f"let preset_{name} = v(vcp) - v(vcn)", f'echo "filter preset_{name} = $&preset_{name}"']
    lines += [".endc", ".end", ""]
    return "\n".join(noise_input(lines))


def filter_noise(run, balance_v=0.1):
    log = run.simulate("filter_noise", filter_noise_deck(run))
    values = parse_values(log, "filter")
    high, low, mid, bottom, vcm, vin = need(values, ["vd_high", "vd_low", "preset_mid", "preset_bottom", "vcm", "vin"],
                                            "filter operating points")
    # An unbalanced operating point leaves the op amp railed, and its noise then means nothing.
    if abs(high) > balance_v or abs(low) > balance_v:
        raise BlockError(f"the filter's operating point is unbalanced: vd = {high:.3f} V and {low:.3f} V")
    frequencies, high_psd = read_noise(run.folder / "filter_noise_high.txt")
    _, low_psd = read_noise(run.folder / "filter_noise_low.txt")
    return {"noise_hz": frequencies, "noise": 0.5 * (high_psd + low_psd), "preset_mid": mid, "preset_bottom": bottom,
            "vcm": vcm, "vin": vin}


def filter_levels(run, balance_v=0.1):
    """{vcm, vin}, the filter's output common mode and its switched network's level, with ref held high,
    from its operating point alone."""
    lines = [run.preamble("Planq filter common mode"),
             *filter_top(run, "vref refs 0 {vdd}", "vdivs divs 0 0"),
             ".control",
             "set num_threads=1",
             "op",
             "let held = v(vcp) - v(vcn)",
             'echo "filter vd_high = $&held"',
             *LEVEL_ECHOES,
             ".endc", ".end", ""]
    log = run.simulate("filter_levels", "\n".join(lines))
    high, vcm, vin = need(parse_values(log, "filter"), ["vd_high", "vcm", "vin"], "filter operating point")
    if abs(high) > balance_v:
        raise BlockError(f"the filter's operating point is unbalanced: vd = {high:.3f} V")
    return {"vcm": vcm, "vin": vin}


def inner_start(vin, prefix=""):
    """Initial conditions of the virtual grounds and the zero's plates at vin, which no DC path sets."""
    return [f".ic v({prefix}xlf.xp)={vin:.4f} v({prefix}xlf.xn)={vin:.4f}"
            f" v({prefix}xlf.vgp)={vin:.4f} v({prefix}xlf.vgn)={vin:.4f}"]


def filter_start(operating, vd):
    """Initial conditions with the outputs at vd about the filter's own common mode, inner nodes at vin."""
    vcm = operating["vcm"]
    return [f".ic v(vcp)={vcm + vd / 2:.4f} v(vcn)={vcm - vd / 2:.4f}", *inner_start(operating["vin"])]


def divided_source(lags_deg, start, vdd):
    """A bench PWL divided clock, one rising edge lags_deg after each reference rising edge."""
    points = [(0.0, 0.0)]
    for number, lag in enumerate(lags_deg):
        edge = start + number * PERIOD + lag / 360.0 * PERIOD
        points += [(edge - 50e-12, 0.0), (edge + 50e-12, vdd), (edge + 0.4 * PERIOD, vdd), (edge + 0.4 * PERIOD + 100e-12, 0.0)]
    return "vdivs divs 0 pwl(" + " ".join(f"{t:.5e} {v:.4g}" for t, v in points) + ")"


def charge_deck(run, operating, lags_deg=CHARGE_LAGS, step=25e-12):
    stop = CHARGE_START + len(lags_deg) * PERIOD + 2e-9
    reference = (f"vref refs 0 pulse(0 {{vdd}} {CHARGE_START:.6e} 100p 100p {PERIOD / 2 - 100e-12:.6e} {PERIOD:.6e})")
    lines = [run.preamble("Planq detector and pump charge"),
             *filter_top(run, reference, divided_source(lags_deg, CHARGE_START, run.vdd)),
             *filter_start(operating, 0.0),
             ".control",
             "set num_threads=1",
             f"tran 10p {stop:.6e} 0 {step:.3e}",
             "set wr_singlescale",
             "wrdata charge.txt v(ref) v(div) v(xlf.s2) v(xlf.pp) v(xlf.pn) v(vcp) v(vcn)",
             ".endc", ".end", ""]
    return "\n".join(lines)


def cycle_samples(table, vdd, cs):
    """(lag in degrees, charge moved by each transfer, vd after it, share of Cs's voltage left) per reference cycle."""
    half = vdd / 2
    ref_rise = measure.crossings(table["t"], table["ref"], half)
    div_rise = measure.crossings(table["t"], table["div"], half)
    lags = measure.detector_lag_deg(ref_rise, div_rise, PERIOD)
    opens = measure.crossings(table["t"], table["s2"], 0.1 * vdd)
    closes = measure.crossings(table["t"], table["s2"], 0.1 * vdd, rising=False)
    cs_volts = table["pp"] - table["pn"]
    vd = table["vcp"] - table["vcn"]
    charges, levels, cycle_lags, left = [], [], [], []
    for number, edge in enumerate(ref_rise):
        start = opens[(opens > edge) & (opens < edge + PERIOD)]
        if start.size == 0:
            continue
        end = closes[(closes > start[0]) & (closes < edge + PERIOD + 2e-9)]
        if end.size == 0:
            continue
        before = np.interp(start[0] - 20e-12, table["t"], cs_volts)
        after = np.interp(end[0], table["t"], cs_volts)
        charges.append(cs * (before - after))
        # Read what is left just before the reference edge that ends the transfer. By s2's own crossing
        # the next up window, which starts on that edge, has already put charge on Cs.
        closing = ref_rise[ref_rise > start[0]]
        remaining = np.interp(closing[0] - 20e-12, table["t"], cs_volts) if closing.size else np.nan
        left.append(remaining / before if abs(before) > 0.01 else np.nan)
        levels.append(np.interp(end[0] + 2e-9, table["t"], vd))
        cycle_lags.append(lags[number])
    if len(charges) < 8:
        raise BlockError(f"only {len(charges)} complete transfers in the charge run")
    return np.array(cycle_lags), np.array(charges), np.array(levels), np.array(left)


def fit_filter(charges, levels, ratio=None):
    """Effective (Cp, Cz, Cr) of the switched-capacitor network from its response to known charges.

    Per transfer the network obeys Δvd[n] = r·Δvd[n−1] + (Q[n] − a·Q[n−1])/Cp with a = Cz/(Cz + Cr)
    and r = a·(1 − Cr/Cp), so a linear fit of Δvd on its last value and the charges gives all three.
    With the ratio a given, from the capacitors themselves, only r and Cp are fitted.
    """
    charges = np.asarray(charges, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if charges.size != levels.size or charges.size < 6:
        raise BlockError("the filter fit needs six transfers or more, one vd for each charge")
    if not np.all(np.isfinite(charges)) or not np.all(np.isfinite(levels)):
        raise BlockError("a charge or vd of the filter fit is not finite")
    steps = np.diff(levels)
    if ratio is None:
        rows = np.column_stack([steps[:-1], charges[2:], charges[1:-1]])
        solution, *_ = np.linalg.lstsq(rows, steps[1:], rcond=None)
        r, b0, b1 = solution
        a = -b1 / b0 if b0 else float("nan")
    else:
        a = float(ratio)
        rows = np.column_stack([steps[:-1], charges[2:] - a * charges[1:-1]])
        solution, *_ = np.linalg.lstsq(rows, steps[1:], rcond=None)
        r, b0 = solution
    if not b0 > 0:
        raise BlockError("a positive charge did not raise vd")
    cp = 1.0 / b0
    if not 0 < a < 1:
        raise BlockError(f"the charge-sharing ratio {a:.3f} is not between 0 and 1")
    cr = cp * (1.0 - r / a)
    cz = a * cr / (1.0 - a)
    if not cr > 0 or not cz > 0:
        raise BlockError(f"the fit gave Cr = {cr:.3g} F and Cz = {cz:.3g} F")
    residual = float(np.sqrt(np.mean((steps[1:] - rows @ solution) ** 2)))
    size = float(np.sqrt(np.mean(steps[1:] ** 2)))
    if residual > FIT_RESIDUAL_SHARE * size:
        raise BlockError(f"the network's difference equation misses the filter's steps by {residual * 1e3:.2f} mV rms, "
                         f"{100 * residual / size:.1f} % of their size")
    return cp, cz, cr, residual


def switched_response(charges, cp, cz, cr, start=0.0):
    """vd after each transfer of the switched-capacitor network for a sequence of charges."""
    a = cz / (cz + cr)
    vd, x = start, 0.0
    levels = []
    for charge in charges:
        x *= a
        step = (charge + cr * x) / cp
        vd += step
        x -= step
        levels.append(vd)
    return np.array(levels)


def check_fitted_cr(fitted, drawn):
    """Refuse a fitted Cr far from the drawn one, the sign of a response that is not the network's."""
    if not (math.isfinite(fitted) and abs(fitted / drawn - 1) <= FIT_CAPACITOR_SPREAD):
        raise BlockError(f"the filter fit takes Cr as {fitted * 1e12:.3f} pF against {drawn * 1e12:.3f} pF drawn")


def charge_response(run, capacitances, operating, step=25e-12, name="charge"):
    """Detector and filter response to a sequence of lags. The drawn filter's extra charge left on Cs made a
    three-parameter fit ill-conditioned, so the ratio Cz/(Cz + Cr) is taken from the two capacitors."""
    cs = capacitances["xcs"]
    ratio = capacitances["xcz"] / (capacitances["xcz"] + capacitances["xcr"])
    run.simulate(name, charge_deck(run, operating, step=step))
    table = measure.read_table(run.folder / "charge.txt", ["ref", "div", "s2", "pp", "pn", "vcp", "vcn"])
    (run.folder / "charge.txt").unlink()
    lags, charges, levels, left = cycle_samples(table, run.vdd, cs)
    cp, cz, cr, residual = fit_filter(charges, levels, ratio)
    check_fitted_cr(cr, capacitances["xcr"])
    return {"lags": lags, "charges": charges, "levels": levels, "cp": cp, "cz": cz, "cr": cr, "residual": residual,
            "left": float(np.nanmedian(left)) if np.any(np.isfinite(left)) else float("nan")}


def charge_curve(lags, charges):
    """Charge against lag, the cycles with one lag averaged, ascending in lag."""
    lags = np.asarray(lags, dtype=float)
    charges = np.asarray(charges, dtype=float)
    usable = np.isfinite(lags)
    keys = np.round(lags[usable], 1)
    points = {}
    for key, charge in zip(keys, charges[usable]):
        points.setdefault(key, []).append(charge)
    phases = np.array(sorted(points))
    if phases.size < 3:
        raise BlockError("the charge curve needs three lags or more")
    return phases, np.array([np.mean(points[key]) for key in phases])


# filter limits and hold drift, for the plant table

def limit_deck(run, operating, vd_start, lag_deg, hold):
    cycles = 8
    stop = CHARGE_START + cycles * PERIOD
    reference = (f"vref refs 0 pulse(0 {{vdd}} {CHARGE_START:.6e} 100p 100p {PERIOD / 2 - 100e-12:.6e} {PERIOD:.6e})")
    text = "\n".join([run.preamble("Planq filter limit"),
                      *filter_top(run, reference, divided_source([lag_deg] * cycles, CHARGE_START, run.vdd)),
                      *filter_start(operating, vd_start),
                      ".control",
                      "set num_threads=1",
                      f"tran 10p {stop:.6e} 0 50p",
                      "set wr_singlescale",
                      "wrdata limit.txt v(vcp) v(vcn)",
                      ".endc", ".end", ""])
    if hold:
        text = text.replace("vholds holds 0 0", "vholds holds 0 {vdd}")
    return text, stop


def filter_limits(run, operating):
    """Lowest and highest vd, each reached by pumping from beyond it, and the drift of vd in hold."""
    found = {}
    for name, vd_start, lag, hold in (("highest", 1.2, 170.0, False), ("lowest", -1.2, 10.0, False),
                                      ("hold", 0.0, 90.0, True)):
        text, stop = limit_deck(run, operating, vd_start, lag, hold)
        run.simulate(f"limit_{name}", text)
        table = measure.read_table(run.folder / "limit.txt", ["vcp", "vcn"])
        vd = table["vcp"] - table["vcn"]
        late = table["t"] > stop - 4 * PERIOD
        if name == "hold":
            found["hold_drift"] = float(np.polyfit(table["t"][late], vd[late], 1)[0])
        else:
            found[name] = float(np.mean(vd[late]))
    if not found["lowest"] < 0 < found["highest"]:
        raise BlockError(f"the filter's limits {found['lowest']:.3f} and {found['highest']:.3f} V do not span vd = 0")
    return found


# filter top, for the divider at the ring's real top

HIGHEST_LAG = 170.0
HIGHEST_START = 3e-9
# Six cycles at a 200 ps step read vd 4 to 7 mV under eight cycles at 50 ps at tt, in a third of the time.
HIGHEST_CYCLES = 6
HIGHEST_STEP = 200e-12
HIGHEST_PERIODS = 2
# Pumped up from the rails, vd still rose 1.5 to 6 mV in the sixth cycle at tt, ss and ff and both
# temperatures. More than this means the filter has not reached its top.
HIGHEST_CREEP_MAX = 0.01


def highest_deck(run, cycles=HIGHEST_CYCLES, step=HIGHEST_STEP):
    """Bias, detector and filter with the outputs started at the rails and the pump steering up every cycle."""
    stop = HIGHEST_START + cycles * PERIOD
    reference = f"vref refs 0 pulse(0 {{vdd}} {HIGHEST_START:.6e} 100p 100p {PERIOD / 2 - 100e-12:.6e} {PERIOD:.6e})"
    lines = [run.preamble("Planq filter top"),
             *filter_top(run, reference, divided_source([HIGHEST_LAG] * cycles, HIGHEST_START, run.vdd)),
             # start the outputs at the rails, beyond what the op amp can hold
             f".ic v(vcp)={run.vdd:.4f} v(vcn)=0",
             *inner_start(INPUT_LEVEL * run.vdd),
             ".control",
             "set num_threads=1",
             f"tran 10p {stop:.6e} 0 {step:.3e}",
             "set wr_singlescale",
             "wrdata filter_top.txt v(vcp) v(vcn)",
             ".endc", ".end", ""]
    return "\n".join(lines), stop


def window_mean(time, value, start, stop):
    """Time-weighted mean of a sampled trace over start to stop."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or not time[0] <= start < stop <= time[-1]:
        raise BlockError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    trace = np.interp(grid, time, value)
    return float(np.sum(np.diff(grid) * (trace[1:] + trace[:-1]) / 2) / (stop - start))


def highest_reading(time, vcp, vcn, stop, periods=HIGHEST_PERIODS):
    """(vd, vcp, vcn, creep) where the pumped filter stays: means over the last periods before stop, and the
    rise of vd's mean over the last period against the one before it."""
    vd = np.asarray(vcp, dtype=float) - np.asarray(vcn, dtype=float)
    if not np.all(np.isfinite(vd)):
        raise BlockError("the filter top run has a value that is not finite")
    start = stop - periods * PERIOD
    reading = [window_mean(time, trace, start, stop) for trace in (vd, vcp, vcn)]
    creep = window_mean(time, vd, stop - PERIOD, stop) - window_mean(time, vd, stop - 2 * PERIOD, stop - PERIOD)
    if not reading[0] > 0:
        raise BlockError(f"the filter pumped up stays at vd = {reading[0]:.3f} V")
    if abs(creep) > HIGHEST_CREEP_MAX:
        raise BlockError(f"vd still moves {creep * 1e3:+.1f} mV a cycle at the filter's top")
    return (*reading, creep)


def filter_highest(run):
    """{vd, vcp, vcn, creep} of the highest control voltage that the filter holds, reached from beyond it."""
    text, stop = highest_deck(run)
    run.simulate("filter_top", text)
    path = run.folder / "filter_top.txt"
    table = measure.read_table(path, ["vcp", "vcn"])
    path.unlink()
    vd, vcp, vcn, creep = highest_reading(table["t"], table["vcp"], table["vcn"], stop)
    return {"vd": vd, "vcp": vcp, "vcn": vcn, "creep": creep}


# model bench

def effective_icp(phases_deg, charges_c, span_deg=45.0):
    """Pump current Icp that gives the charge curve's slope about 90 degrees, Q = Icp·T·(lag − 90°)/180°."""
    phases_deg = np.asarray(phases_deg, dtype=float)
    charges_c = np.asarray(charges_c, dtype=float)
    near = np.abs(phases_deg - 90.0) <= span_deg
    if near.sum() < 2 or np.ptp(phases_deg[near]) == 0:
        raise BlockError("the charge curve has fewer than two lags near 90 degrees")
    slope = np.polyfit(phases_deg[near], charges_c[near], 1)[0]
    if not slope > 0:
        raise BlockError("a later divided edge did not give more charge")
    return slope * 180.0 / PERIOD


def build_bands(curves):
    return {band: pll.Band(sorted(curve), [curve[vd] for vd in sorted(curve)]) for band, curve in curves.items()}


def build_loop(response, limits=None):
    """The loop model from the charge run, clamped at the filter's measured limits where known."""
    phases, charges = charge_curve(response["lags"], response["charges"])
    # Without the limit runs vd is clamped at the control range with 0.15 V of headroom. Only a
    # fast start reaches the clamp, and it runs away at either value.
    clamp = (limits["lowest"], limits["highest"]) if limits else (-0.65, 0.65)
    # A transfer that overshoots leaves a share just under zero, which the model takes as none.
    left = response["left"]
    if not math.isfinite(left) or left >= 1:
        raise BlockError(f"the share of Cs's voltage left after a transfer is {left}")
    return pll.Loop(icp=effective_icp(phases, charges), cs=response["cr"], cz=response["cz"], cp=response["cp"],
                    vd_limits=clamp, charge_phase_deg=phases, charge_c=charges, left=max(left, 0.0))


def measured_loop(run, target_hz=800e6):
    """(loop model, {band: Band}) from the tuning, pump and charge runs at the run's corner."""
    curves, _ = tuning(run, target_hz)
    filtered = filter_noise(run)
    pumped = pump(run, filtered["vin"])
    response = charge_response(run, pumped["capacitances"], filtered)
    return build_loop(response), build_bands(curves)


