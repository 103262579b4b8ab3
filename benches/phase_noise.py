"""Planq ring phase noise from the impulse sensitivity function."""

import pathlib
import re
import sys

import numpy as np

import measure
from bench import COMMON_MODE, ROOT, levels

OFFSETS_HZ = 10.0 ** np.round(4.0 + 0.1 * np.arange(35), 1)
KICKS = 30
KICK_SPACING = 3
KICK_CHARGE = 3e-15
KICK_WIDTH = 15e-12
BIAS_POINTS = 36
SETTLE = 8e-9
RUN_STEP = 10e-12
SCALE = 1e-9
# the parts of each bias point must add up to onoise_spectrum within this
SUM_TOLERANCE_DB = 0.5
BENCH = "bench"

# Source groups by instance path, first match wins. A ring device sees the cycle's bias,
# every other device is a slow modulation of the ring current.
GROUPS = (
    ("ring", re.compile(r"\.xvco\.x(s|stage)\d\.")),
    ("bias", re.compile(r"\.xbias\.")),
    ("control", re.compile(r"\.xvco\.x(ctl_\w+|tp|tn|mp|mn|rs|nf|pf|pi|pc|pcb|nc|rt|ct|rf|cf)\.")),
    ("lines", re.compile(r"\.xvco\.x(static_\w+|dn|copy|dp|nb|cb)\.")),
    ("vco_other", re.compile(r"\.xvco\.")),
)


def group_of(name):
    """Source group of one noise vector's instance path, or None for bench devices."""
    for group, pattern in GROUPS:
        if pattern.search(name):
            return group
    return None


def circuit(run, vd, band):
    """Bias and ring at one band and control voltage, with the bench's supplies."""
    vcm = run.vdd * COMMON_MODE
    return [f".param vdd={run.vdd}",
            "vcore vdd 0 {vdd}",
            "vbench vb 0 {vdd}",
            "ven ens 0 {vdd}",
            "xen vb 0 ens en drive",
            *levels(band, 3, "band"),
            f"vcp vcp 0 dc {vcm + vd / 2:.4f} ac 1",
            f"vcn vcn 0 dc {vcm - vd / 2:.4f}",
            "xbias vdd 0 en ib_pump ib_amp ib_vco bias",
            "xpump ib_pump 0 bias_load",
            "xamp ib_amp 0 bias_load",
            "xvco vdd 0 vcp vcn band2 band1 band0 ib_vco ck ckout vco"]


def includes(run, title, options):
    return [f"* {title}",
            f'.include "{run.header}"',
            f'.include "{run.netlist}"',
            f'.include "{ROOT}/benches/drivers.sp"',
            options, ""]


def transient_deck(run, band, vd, stop, step, kicks):
    """Free-running ring, kicked on n1 at the given times."""
    lines = includes(run, "Planq ring kicks", ".option method=trap klu rshunt=1e12")
    lines += circuit(run, vd, band)
    # Load ck and ckout with the divider's and the mux's input capacitance. The ring nodes see
    # them only through two inverters, and the divider alone takes most of the run's time.
    lines += ["cck ck 0 20f", "cckout ckout 0 10f"]
    if kicks:
        amplitude = KICK_CHARGE / (KICK_WIDTH - 5e-12)
        points = ["0 0"]
        for time in kicks:
            points += [f"{time - KICK_WIDTH / 2:.6e} 0", f"{time - KICK_WIDTH / 2 + 5e-12:.6e} {amplitude:.6e}",
                       f"{time + KICK_WIDTH / 2 - 5e-12:.6e} {amplitude:.6e}", f"{time + KICK_WIDTH / 2:.6e} 0"]
        lines.append(f"ikick 0 xvco.n1 pwl({' '.join(points)})")
    lines += [".ic v(xvco.n1)=0",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "optran 1 1 1 0.1n 5n 0",
              f"tran {step / 4:.4e} {stop:.6e} 0 {step:.4e}",
              "wrdata ring_nodes.txt v(xvco.n1) v(xvco.n2) v(xvco.n3)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def noise_deck(run, band, vd, points, gains):
    """Ring nodes held at each bias point of the cycle, with the noise of the ISF-weighted node currents."""
    lines = includes(run, "Planq ring noise at the cycle's bias points", ".options sparse rshunt=1e12")
    lines += circuit(run, vd, band)
    lines += ["cck ck 0 20f", "cckout ckout 0 10f"]
    for node in range(3):
        lines.append(f"vforce{node + 1} xvco.n{node + 1} 0 dc {points[0][node]:.5f}")
    # Sum the node currents weighted by the ISF, so that each device's correlated currents add.
    lines += [f"hsum1 sum1 0 vforce1 {gains[0][0]:.6e}",
              f"hsum2 sum2 sum1 vforce2 {gains[0][1]:.6e}",
              f"hsum3 phase_rate sum2 vforce3 {gains[0][2]:.6e}",
              ".control",
              "set num_threads=1",
              "set filetype=ascii"]
    for index, (voltages, weights) in enumerate(zip(points, gains)):
        lines += [f"alter vforce{node + 1} dc={voltages[node]:.5f}" for node in range(3)]
        lines += [f"alter hsum{node + 1} gain={weights[node]:.6e}" for node in range(3)]
        lines += ["noise v(phase_rate) vcp dec 10 5e3 5e7 1",
                  "setplot noise1",
                  f"write noise{index}.raw",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_raw(path):
    """{vector name: array} of an ngspice ascii raw file."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from None
    head, _, body = text.partition("Values:")
    points = re.search(r"No\. Points:\s+(\d+)", head)
    if "Variables:" not in head or not points:
        raise measure.MeasureError(f"{path} is not an ngspice ascii raw file")
    variables = head.split("Variables:")[-1].strip().splitlines()
    names = [line.split()[1] for line in variables if len(line.split()) > 1]
    count = int(points.group(1))
    numbers = np.array(body.split())
    if not names or len(names) != len(variables) or numbers.size != count * (len(names) + 1):
        raise measure.MeasureError(f"{path}: {numbers.size} values for {count} points of {len(names)} vectors")
    try:
        table = numbers.reshape(count, len(names) + 1)[:, 1:].astype(float)
    except ValueError:
        raise measure.MeasureError(f"{path}: a value is not a number") from None
    return {name: table[:, column] for column, name in enumerate(names)}


def device_spectra(raw):
    """(frequency, {device: (thermal, flicker)}) in output V^2/Hz from one noise1 plot.

    ngspice names a transistor's noise onoise.DEVICE, with its flicker part in onoise.DEVICE.1overf
    and its other parts (.id, .rd, .igs, ...) in onoise.DEVICE.PART, all of them inside the total.
    A resistor's is onoise_DEVICE with _thermal and _1overf parts, and res_high_po gives two
    resistors, DEVICE.rbody and DEVICE.rhead. A noise vector of any other form fails.
    """
    if "frequency" not in raw:
        raise measure.MeasureError("the noise plot has no frequency vector")
    frequency = raw["frequency"]
    names = {name for name in raw if name.startswith("onoise") and name != "onoise_spectrum"}
    transistors = {name for name in names if name.startswith("onoise.") and f"{name}.1overf" in raw}
    resistors = {name for name in names if name.startswith("onoise_")
                 and f"{name}_1overf" in raw and f"{name}_thermal" in raw}
    devices = {}
    for name in transistors | resistors:
        flicker = raw[f"{name}.1overf" if name in transistors else f"{name}_1overf"] ** 2
        device = name.removeprefix("onoise.").removeprefix("onoise_")
        devices[device] = (np.maximum(raw[name] ** 2 - flicker, 0.0), flicker)

    # fail on any noise vector that is neither a total nor one of its parts
    parts = {name for name in names if name.rsplit(".", 1)[0] in transistors}
    parts |= {name for name in names if re.sub(r"_(1overf|thermal)$", "", name) in resistors}
    unknown = sorted(names - transistors - resistors - parts)
    if unknown:
        raise measure.MeasureError(f"{len(unknown)} noise vectors of no known form, the first {unknown[0]}")
    if not devices:
        raise measure.MeasureError("the noise plot holds no device noise")
    return frequency, devices


def group_spectra(devices):
    """{group: thermal plus flicker} of one bias point, with the bench's own devices under BENCH."""
    groups = {}
    for device, (thermal, flicker) in devices.items():
        group = group_of(device) or BENCH
        groups[group] = groups.get(group, 0.0) + thermal + flicker
    return groups


def check_sum(raw, groups, tolerance_db=SUM_TOLERANCE_DB):
    """Worst distance in dB of the groups' sum from onoise_spectrum; fails beyond tolerance_db."""
    if "onoise_spectrum" not in raw:
        raise measure.MeasureError("the noise plot has no onoise_spectrum")
    spectrum = raw["onoise_spectrum"] ** 2
    total = sum(groups.values())
    if np.any(spectrum <= 0) or np.any(np.asarray(total) <= 0):
        raise measure.MeasureError("onoise_spectrum or the sum of the groups is not positive")
    distance = 10 * np.log10(total / spectrum)
    worst = float(distance[np.argmax(np.abs(distance))])
    if abs(worst) > tolerance_db:
        raise measure.MeasureError(f"the groups add up to {worst:+.2f} dB from onoise_spectrum")
    return worst


def periodic_interpolate(phases, values, at):
    """Linear interpolation of a sampled periodic function of phase in [0, 1)."""
    order = np.argsort(phases)
    phases, values = np.asarray(phases)[order], np.asarray(values)[order]
    phases = np.concatenate([phases - 1.0, phases, phases + 1.0])
    values = np.concatenate([values, values, values])
    return np.interp(np.mod(at, 1.0), phases, values)


def kick_shifts(trains, kick_times, period, settle_cycles=1.2):
    """Edge shift caused by each kick, from a least-squares fit of steps and a slow drift.

    trains are the kicked run's crossing trains (one node, one direction each). Each train's
    crossings before the first kick set its unkicked line, so every later crossing's deviation is
    known. Crossings within settle_cycles after a kick are left out of the fit.
    """
    kick_times = np.asarray(kick_times, dtype=float)
    rows, deviations = [], []
    for number, edges in enumerate(trains):
        edges = np.sort(np.asarray(edges, dtype=float))
        before = edges[edges < kick_times[0] - 0.1 * period]
        if before.size < 4:
            raise measure.MeasureError(f"a crossing train has {before.size} crossings before the first kick")
        count = np.round((edges - before[0]) / period)
        slope, offset = np.polyfit(count[:before.size], before, 1)
        deviation = edges - (offset + slope * count)
        keep = edges > kick_times[0] - 4 * period
        for time in kick_times:
            keep &= ~((edges > time - 0.1 * period) & (edges < time + settle_cycles * period))
        columns = [np.full(edges.size, float(index == number)) for index in range(len(trains))]
        columns += [(edges - kick_times[0]) / period]
        columns += [(edges > time).astype(float) for time in kick_times]
        rows.append(np.column_stack(columns)[keep])
        deviations.append(deviation[keep])
    solution, *_ = np.linalg.lstsq(np.vstack(rows), np.concatenate(deviations), rcond=None)
    return solution[len(trains) + 1:]


def isf_from_shifts(shifts, period, charge):
    """ISF in radians per coulomb at each kick phase; an earlier edge is a phase advance."""
    return -2 * np.pi * np.asarray(shifts) / period / charge


def part_rates(spectra_by_point):
    """{group: phase-rate density} over the bias points, with the bench's own devices under BENCH.

    spectra_by_point is a list over the cycle's bias points of {device: (thermal, flicker)} in
    (rad/s)^2/Hz. A ring device's thermal noise is white and cyclostationary, so its density is
    averaged over the points. Its flicker noise and every other device's noise are slow beside the
    cycle and modulate the ring current coherently, so their amplitudes are averaged before squaring.
    """
    names = sorted(set().union(*[set(spectra) for spectra in spectra_by_point]))
    rate = {}
    for device in names:
        group = group_of(device) or BENCH
        thermal = np.array([point[device][0] for point in spectra_by_point if device in point])
        flicker = np.array([point[device][1] for point in spectra_by_point if device in point])
        if group == "ring":
            density = thermal.mean(axis=0) + np.sqrt(flicker).mean(axis=0) ** 2
        else:
            density = np.sqrt(thermal + flicker).mean(axis=0) ** 2
        rate[group] = rate.get(group, 0.0) + density
    return rate


def rate_to_dbc(frequency, density, offsets):
    """L(f) in dBc/Hz at offsets of a phase-rate density in (rad/s)^2/Hz."""
    density = np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(np.maximum(density, 1e-300))))
    return 10 * np.log10(density / (2 * (2 * np.pi * offsets) ** 2))


def phase_noise_from_spectra(frequency, spectra_by_point, offsets=OFFSETS_HZ):
    """{group: L(f) in dBc/Hz} from per-point device spectra of the ISF-weighted phase rate.

    The total holds the groups. The bench's own devices are left out of it and come back under
    BENCH beside it.
    """
    rate = part_rates(spectra_by_point)
    result = {group: rate_to_dbc(frequency, density, offsets) for group, density in rate.items()}
    groups = [group for group in result if group != BENCH]
    if not groups:
        raise measure.MeasureError("no ring, bias or control device noise found at the bias points")
    result["total"] = 10 * np.log10(sum(10 ** (result[group] / 10) for group in groups))
    return result


def phase_noise(run, band, vd, step=RUN_STEP):
    """{source group: L(f) in dBc/Hz at OFFSETS_HZ}, with the total, of the ring at one band and vd (estimate)."""
    result = phase_noise_parts(run, band, vd, step)
    result.pop(BENCH, None)
    return result


def phase_noise_parts(run, band, vd, step=RUN_STEP):
    """phase_noise's groups and total, with the bench's own devices under BENCH (estimate).

    step is the largest time step of the free and the kicked ring runs.
    """
    folder = run.folder
    # run the free ring to find its period and its waveform
    lead_stop = SETTLE + 16e-9
    run.simulate(f"ring_wave_b{band}", transient_deck(run, band, vd, lead_stop, step, []))
    wave = measure.read_table(folder / "ring_nodes.txt", ["n1", "n2", "n3"])
    half = run.vdd / 2
    rising = measure.crossings(wave["t"], wave["n1"], half)
    rising = rising[rising > SETTLE]
    if rising.size < 4:
        raise measure.MeasureError(f"the ring gave {rising.size} rising edges after {SETTLE * 1e9:.0f} ns")
    period = 1 / measure.mean_frequency(rising)
    print(f"ring_noise: band {band}, vd {vd:+.3f} V, {1e-6 / period:.1f} MHz", file=sys.stderr)

    # take the bias points from the last whole cycle
    first = rising[-2]
    phases = (np.arange(BIAS_POINTS) + 0.5) / BIAS_POINTS
    points = np.column_stack([np.interp(first + phases * period, wave["t"], wave[node]) for node in ("n1", "n2", "n3")])
    delays = [np.mod((measure.crossings(wave["t"], wave[node], half)[-2] - first) / period, 1.0) for node in ("n2", "n3")]

    # kick n1 at phases spread over the cycle, then measure each edge shift
    kick_phases = (np.arange(KICKS) * 0.382 + 0.05) % 1.0
    start = rising[-1] + 2 * period
    kicks = start + (np.arange(KICKS) * KICK_SPACING + kick_phases) * period
    stop = kicks[-1] + (KICK_SPACING + 1) * period
    run.simulate(f"ring_kicks_b{band}", transient_deck(run, band, vd, stop, step, list(kicks)))
    kicked = measure.read_table(folder / "ring_nodes.txt", ["n1", "n2", "n3"])
    trains = [measure.crossings(kicked["t"], kicked[node], half, rising=direction)
              for node in ("n1", "n2", "n3") for direction in (True, False)]
    shifts = kick_shifts([train[train > SETTLE] for train in trains], kicks, period)
    isf = isf_from_shifts(shifts, period, KICK_CHARGE)
    print(f"ring_noise: ISF {isf.min():.3e} to {isf.max():.3e} rad/C over {KICKS} kicks", file=sys.stderr)
    np.savetxt(folder / f"isf_b{band}.txt", np.column_stack([kick_phases, isf]), header="phase isf_rad_per_c")

    # weight each node's current by its ISF at each bias point
    gains = np.column_stack([periodic_interpolate(kick_phases, isf, phases),
                             periodic_interpolate(kick_phases, isf, phases - delays[0]),
                             periodic_interpolate(kick_phases, isf, phases - delays[1])]) * SCALE
    for path in folder.glob("noise*.raw"):
        path.unlink()
    run.simulate(f"ring_noise_b{band}", noise_deck(run, band, vd, points, gains))
    spectra = []
    frequency = None
    worst = 0.0
    for index in range(BIAS_POINTS):
        raw = read_raw(folder / f"noise{index}.raw")
        frequency, devices = device_spectra(raw)
        try:
            distance = check_sum(raw, group_spectra(devices))
        except measure.MeasureError as error:
            raise measure.MeasureError(f"bias point {index}: {error}") from None
        worst = distance if abs(distance) > abs(worst) else worst
        spectra.append({name: (thermal / SCALE ** 2, flicker / SCALE ** 2) for name, (thermal, flicker) in devices.items()})
        (folder / f"noise{index}.raw").unlink()
    print(f"ring_noise: {len(devices)} noise sources a point, "
          f"their groups within {worst:+.3f} dB of onoise_spectrum", file=sys.stderr)
    apart = sorted({device.split(".")[1] if "." in device else device
                    for device in devices if group_of(device) is None})
    print(f"ring_noise: bench devices kept apart from the groups: {', '.join(apart) or 'none'}", file=sys.stderr)
    (folder / "ring_nodes.txt").unlink()
    return phase_noise_from_spectra(frequency, spectra)
