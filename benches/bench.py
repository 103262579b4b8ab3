"""Planq bench runner, constants and ring deck."""

import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

import measure
import netlist

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

FREF = 50e6
PERIOD = 1 / FREF
BANDS = range(8)
CONTROL_POINTS = (-0.5, -0.25, 0.0, 0.25, 0.5)
VCO_START_NODE = "xvco.n1"
# the loop filter's output common mode and its switched network's level, as shares of the supply
COMMON_MODE = 0.56
INPUT_LEVEL = 0.15

# A ring started from its operating point runs up to 1.5 % fast at the top band for its first
# few nanoseconds, so every frequency is read after 8 ns and over 10 periods or more.
RING_SETTLE = 8e-9
RING_PERIODS = 10
# 64 steps a period of the fastest ring that a point can be: at 1.48 GHz the frequency moved
# 0.06 % from 67 steps a period to 135, and 0.28 % at 34.
RING_STEPS = 64


class BenchError(RuntimeError):
    """A simulation or measurement that did not give the figure asked of it."""


class Run:
    """One corner's working folder, netlists and conditions, as the sign-off command hands them over."""

    def __init__(self, name="bench"):
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
                   if not os.environ.get(key)]
        if missing:
            raise SystemExit(f"{name}: {', '.join(missing)} not set; run this through `signoff sim`")
        self.name = name
        self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner = os.environ["SIGNOFF_CORNER"]
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SystemExit(f"{name}: {path} is missing")
        text = self.netlist.read_text()
        self.flat_filter = not re.search(r"^\.subckt\s+lf_side\b", text, re.M | re.I)
        # Simulate the extracted filter with its parallel fingers joined, as the schematic writes them.
        try:
            joined, fingers, devices = netlist.join_fingers(text)
        except netlist.NetlistError as error:
            raise SystemExit(f"{name}: {error}") from None
        if fingers > devices:
            self.netlist = self.folder / "cells_joined.spice"
            self.netlist.write_text(joined)
            print(f"{name}: {fingers} transistor fingers joined into {devices} devices", file=sys.stderr)
        self.seconds = {}
        self.reversals = {}

    @property
    def temperature(self):
        value = os.environ.get("SIGNOFF_TEMP")
        if value is None:
            raise BenchError("SIGNOFF_TEMP is not set")
        return float(value)

    def simulate(self, name, text):
        """Run one deck in the working folder and return its log. Any ngspice error stops the bench.

        The deck has no time limit of its own: the sign-off command's minutes are the bench's only clock.
        """
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.seconds[name] = self.seconds.get(name, 0.0) + (after.ru_utime - before.ru_utime
                                                             + after.ru_stime - before.ru_stime)
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        # The Icarus shim reports a time reversal when ngspice rejects a step after the logic has
        # advanced. It waits for ngspice to catch up, so the message is counted and not taken as a failure.
        self.reversals[name] = len(re.findall(r"^Error: time reversal .* in Icarus Shim VPI!$", log, re.M))
        trouble = [line for line in log.splitlines()
                   if re.search(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector", line, re.I)
                   and "in Icarus Shim VPI" not in line]
        if done.returncode or trouble:
            raise SystemExit(f"{self.name}: ngspice failed in {name}: "
                             f"{(trouble or ['exit code %d' % done.returncode])[0].strip()}")
        print(f"{self.name}: {name} took {self.seconds[name]:.0f} CPU-s", file=sys.stderr, flush=True)
        return log

    def preamble(self, title, options=""):
        return "\n".join([
            f"* {title}",
            f'.include "{self.header}"',
            f'.include "{self.netlist}"',
            f'.include "{ROOT}/benches/drivers.sp"',
            # A relative tolerance of 3e-3 halves the Newton iterations of the loop. The loop filter's
            # unit bench gave the same charge steps to five digits at 1e-3 and 3e-3.
            ".option method=trap reltol=3e-3",
            # KLU takes the loop's 5,000 equations about 1.45 times faster with identical edges.
            # It breaks .noise, whose decks ask for the sparse solver instead.
            ".options sparse" if options == "noise" else ".option klu",
            # A 1 Tohm shunt on every node gives the band capacitors' open bottom plates and the
            # filter's switched nodes a DC path, so the operating point converges at ff and -40 C.
            ".option rshunt=1e12",
            "",
        ])

    def print_seconds(self):
        for name, seconds in self.seconds.items():
            print(f"cpu_{name}_s = {seconds:.0f}")
        print(f"cpu_total_s = {sum(self.seconds.values()):.0f}")
        print_cpu()


def print_cpu():
    """Print the CPU seconds of this bench's process and every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"cpu_bench_s = {seconds:.0f}")


def levels(code, bits, prefix):
    """Bench sources for a control word, msb first, each through a driver."""
    lines = []
    for bit in reversed(range(bits)):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines.append(f"v{prefix}{bit}s {prefix}{bit}s 0 {level}")
        lines.append(f"x{prefix}{bit} vb 0 {prefix}{bit}s {prefix}{bit} drive")
    return lines


def report(name, value, digits=4):
    """Print one figure as the sign-off command reads it."""
    print(f"{name} = {value:.{digits}g}", flush=True)


def parse_values(log, tag):
    """{name: value} of every 'tag name = value' line that a deck echoed."""
    found = {}
    for name, value in re.findall(rf"^{tag}\s+(\S+)\s*=\s*(\S+)\s*$", log, re.M):
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchError(f"{tag} {name}: '{value}' is not a number") from None
    return found


def need(values, names, what):
    missing = [name for name in names if name not in values or not np.isfinite(values[name])]
    if missing:
        raise BenchError(f"{what}: no value for {', '.join(missing)}")
    return [values[name] for name in names]


# bias and ring, loaded by the divider, the mux and the output buffer with its clock root
RING_FULL = ["xbias vdd 0 en ib_pump ib_amp ib_vco bias",
             "xpump ib_pump 0 bias_load",
             "xamp ib_amp 0 bias_load",
             "xvco vdd 0 vcp vcn band2 band1 band0 ib_vco ck ckout vco",
             "xdiv vdd 0 ck p4 p3 p2 p1 p0 div divider",
             "xmux vdd 0 vdd 0 ckout sel clk mux",
             "xout vdd 0 clk clkout outbuf",
             "cload clkout 0 200f"]

# The same ring with the divider's and the mux's input gates as capacitors. The ring nodes see
# them only through two inverters, and the divider alone takes most of a run's time: at band 3
# and tt the frequencies of the two agreed within 0.003 %.
RING_ALONE = RING_FULL[:4] + ["cck ck 0 20f", "cckout ckout 0 10f"]


def ring_floor_hz(band, vd):
    """A frequency under the ring's at this point on every corner and temperature, for its window.

    300 MHz at the bottom of band 0, 15 % a band, and 35 % more at vd = +0.5 V, reached in a straight
    line from vd = 0: at ss band 4 ran at +0.25 V 1.31 times its frequency at -0.5 V, under a floor
    that stepped to 1.35 times above vd = 0 (model run at ss).
    """
    return 300e6 * 1.15 ** band * (1.0 + 0.7 * min(max(vd, 0.0), 0.5))


def ring_ceiling_hz(band, vd):
    """A frequency over the ring's at this point, for its time step. ff at -40 C runs 1.8 times the floor.

    Below vd = 0 the ring speeds up by about a quarter from -0.5 V, and ff at 125 C and 1.71 V ran
    band 0 at vd = 0 at 2.2 times the floor (model_gain run), so the ceiling there rises from twice
    the floor at -0.5 V to 2.5 times at 0. Above vd = 0 it stays at 2.7 times the bottom's floor up
    to +0.5 V.
    """
    bottom = 300e6 * 1.15 ** band
    if vd <= 0:
        return 2.0 * bottom * (1.0 + 0.5 * min(max(vd + 0.5, 0.0), 0.5))
    return 2.7 * bottom * (1.0 + max(vd - 0.5, 0.0))


def ring_window(band, vd, periods=RING_PERIODS, speed=1.0):
    """(stop time, largest step) of a point: the settling time, then periods of its floor frequency.

    speed scales the floor, and the ceiling where it is under 1, for a corner whose ring runs slower
    or faster than the floors assume.
    """
    return (RING_SETTLE + periods / (speed * ring_floor_hz(band, vd)),
            1.0 / (RING_STEPS * min(speed, 1.0) * ring_ceiling_hz(band, vd)))


def ring_top(run, title, band, sources, loads=RING_ALONE):
    """A ring deck's lines up to its first analysis: supplies, band and divider word, the two control
    sources (their lines for nodes vcps and vcns) each through 1 kohm, the loads and the operating point."""
    return [run.preamble(title),
            f".param vdd={run.vdd}",
            "vcore vdd 0 {vdd}",
            "vbench vb 0 {vdd}",
            "ven ens 0 {vdd}",
            "xen vb 0 ens en drive",
            "vsel sels 0 {vdd}",
            "xsel vb 0 sels sel drive",
            *levels(band, 3, "band"),
            *levels(16, 5, "p"),
            *sources,
            "rcp vcps vcp 1k",
            "rcn vcns vcn 1k",
            *loads,
            f".ic v({VCO_START_NODE})=0",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            # Fall back on a 5 ns transient operating point, not the default 10 us one, which stalls
            # on a running ring. A bias that has not started in that time leaves the ring still.
            "optran 1 1 1 0.1n 5n 0"]


def ring_deck(run, name, points, loads=RING_ALONE, common=None, periods=RING_PERIODS, speed=1.0, windows=None):
    """Bias and ring at each (band, vd) point, each from its own operating point; run k writes NAME_k.txt.

    The control lines sit at vd about common (the filter's output common mode), each through 1 kohm.
    A point (band, vd, level) sits about its own common mode, level. windows, one (stop, step) a
    point, replaces ring_window()'s.
    """
    vcm = run.vdd * COMMON_MODE if common is None else common
    lines = ring_top(run, "Planq ring frequency", 0, [f"vcp vcps 0 {vcm:.6f}", f"vcn vcns 0 {vcm:.6f}"], loads)
    for index, point in enumerate(points):
        band, vd = point[:2]
        level = point[2] if len(point) > 2 else vcm
        stop, step = ring_window(band, vd, periods, speed) if windows is None else windows[index]
        lines += [f"alter vband{bit}s dc={run.vdd if band >> bit & 1 else 0}" for bit in range(3)]
        lines += [f"alter vcp dc={level + vd / 2:.6f}",
                  f"alter vcn dc={level - vd / 2:.6f}",
                  f"tran {step / 4:.3e} {stop:.6e} 0 {step:.3e}",
                  f"wrdata {name}_{index}.txt v(ck)",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def settled_frequency(time, value, level, settle=RING_SETTLE, periods=RING_PERIODS):
    """Frequency from the rising edges after settle, or None when they span fewer than periods periods."""
    edges = measure.crossings(time, value, level)
    edges = edges[edges >= settle]
    if edges.size < periods + 1:
        return None
    return measure.mean_frequency(edges)


def retry_window(band, vd, edges, periods=RING_PERIODS, speed=1.0):
    """(stop time, largest step) for a second run of a point, from the rising edges of its first.

    A ring slower than its floor gets a window of periods at 0.8 times the frequency its edges show,
    and one faster than its ceiling a step of RING_STEPS a period at 1.25 times it. With fewer than
    three edges the window is three times as long.
    """
    stop, step = ring_window(band, vd, periods, speed)
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        return RING_SETTLE + 3 * (stop - RING_SETTLE), step
    hz = measure.mean_frequency(edges)
    return (max(stop, RING_SETTLE + (periods + 2) / (0.8 * hz)),
            min(step, 1.0 / (RING_STEPS * 1.25 * hz)))


def windowed_ring(run, name, windows, steps, again, loads=RING_ALONE, common=None):
    """{(band, vd): Hz} of each point of windows {(band, vd): (stop, step)} on the settled ring deck.

    A point with fewer than RING_PERIODS periods after RING_SETTLE, or with fewer than steps time steps
    in a period, runs once more in a window again(point, window, edges) from the rising edges of its
    first run. One that still falls short stops the bench.
    """
    found = {}
    for attempt in range(2):
        if not windows:
            break
        label = name if attempt == 0 else f"{name}_again"
        points = list(windows)
        run.simulate(label, ring_deck(run, label, points, loads, common, windows=[windows[point] for point in points]))
        retried = {}
        for number, point in enumerate(points):
            path = run.folder / f"{label}_{number}.txt"
            table = measure.read_table(path, ["ck"])
            path.unlink()
            band, vd = point[:2]
            hz = settled_frequency(table["t"], table["ck"], run.vdd / 2)
            ceiling = 1.0 / (steps * windows[point][1])
            if hz is not None and hz <= ceiling:
                found[point] = hz
            elif attempt == 0:
                edges = measure.crossings(table["t"], table["ck"], run.vdd / 2)
                print(f"{run.name}: band {band} at {vd:+.2f} V runs again with a window and step from its edges",
                      file=sys.stderr)
                retried[point] = again(point, windows[point], edges[edges > 2e-9])
            elif hz is None:
                raise BenchError(f"band {band} at {vd:+.2f} V gave fewer than {RING_PERIODS} periods "
                                 f"after {RING_SETTLE * 1e9:.0f} ns in two runs")
            else:
                raise BenchError(f"band {band} at {vd:+.2f} V ran at {hz / 1e6:.1f} MHz, over the "
                                 f"{ceiling / 1e6:.0f} MHz that set its time step, in two runs")
        windows = retried
    return found


def ring_frequencies(run, name, points, loads=RING_ALONE, common=None, speed=1.0):
    """{(band, vd): Hz} of each point, read after RING_SETTLE over RING_PERIODS periods or more.

    A point may be (band, vd, level), with its own common mode, as in ring_deck().

    A point under its floor frequency, or over the ceiling that set its step, is run once more with a
    window and a step taken from its own edges; one that still falls short stops the bench. speed is
    as for ring_window().
    """
    windows = {point: ring_window(*point[:2], RING_PERIODS, speed) for point in points}
    return windowed_ring(run, name, windows, RING_STEPS,
                         lambda point, window, edges: retry_window(*point[:2], edges, RING_PERIODS, speed), loads, common)


def nearest_band(run, name, target_hz, common=None):
    """(band, {band: Hz at vd = 0}) of the band nearest the target at mid control, by bisection.

    The bands rise with their code, so three or four bands are run.
    """
    centres = {}

    def centre(band):
        if band not in centres:
            centres[band] = ring_frequencies(run, f"{name}{band}", [(band, 0.0)], common=common)[(band, 0.0)]
        return centres[band]

    low, high = min(BANDS), max(BANDS)
    while high - low > 1:
        middle = (low + high) // 2
        if centre(middle) < target_hz:
            low = middle
        else:
            high = middle
    centre(low)
    centre(high)
    return measure.nearest_band(centres, target_hz), centres


def start_point(run, target_hz):
    """Band and control voltage for the target, as the band search would pick them: nearest at mid control."""
    band, middle = nearest_band(run, "ring_band", target_hz)
    curve = ring_frequencies(run, "ring_curve", [(band, vd) for vd in (-0.25, 0.25)])
    curve = {vd: hz for (_, vd), hz in curve.items()}
    curve[0.0] = middle[band]
    vd = measure.interpolate_root(list(curve.items()), target_hz)
    return band, vd, middle, curve
