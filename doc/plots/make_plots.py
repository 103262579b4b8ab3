"""Draw the datasheet plots from the recorded runs."""

import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
HERE = pathlib.Path(__file__).resolve().parent
CORNERS = ("tt", "ss", "ff")
CORNER_TITLES = {"tt": "tt, 27 °C, 1.80 V", "ss": "ss, 125 °C, 1.71 V, high R and C",
                 "ff": "ff, -40 °C, 1.89 V, low R and C"}
STAMP = {"Software": "python3 doc/plots/make_plots.py"}


def tuning_points(log):
    """{band: [(vd, MHz)]} from the ring_tuning bench's printout."""
    found = re.findall(r"^tuning_band(\d)_([mp])(\d+)_mhz = (\S+)$", log.read_text(), re.M)
    if not found:
        raise SystemExit(f"plots: no tuning lines in {log}")
    bands = {}
    for band, side, vd, mhz in found:
        bands.setdefault(int(band), []).append(((-1 if side == "m" else 1) * int(vd) / 100, float(mhz)))
    return {band: sorted(points) for band, points in bands.items()}


def tuning(logs, label, target):
    """Tuning curves of every band, one panel for each corner."""
    figure, panels = plt.subplots(1, len(logs), figsize=(9, 3.4), dpi=100, sharey=True)
    for axes, (corner, log) in zip(panels, logs.items()):
        for band, points in sorted(tuning_points(log).items()):
            axes.plot(*zip(*points), marker="o", markersize=2.5, linewidth=1, label=f"band {band}")
        axes.axhspan(600, 1000, color="0.9", zorder=0)
        axes.set_title(CORNER_TITLES[corner], fontsize=8)
        axes.set_xlabel("vd = vcp - vcn (V)")
        axes.grid(True, linewidth=0.3)
    panels[0].set_ylabel("ring frequency (MHz)")
    panels[-1].legend(fontsize=6, ncol=2)
    figure.suptitle(f"Ring tuning, schematic ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, metadata=STAMP)
    print(f"plots: wrote {target}")


def lock(cycles, label, target):
    """Detector lag and control voltage per reference cycle of the loop bench's lock stage."""
    data = np.loadtxt(cycles, ndmin=2)
    if data.shape[1] != 3 or data.shape[0] < 12:
        raise SystemExit(f"plots: {cycles} does not hold the lock stage's cycles")
    time = (data[:, 0] - data[0, 0]) * 1e9
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=True)
    upper.plot(time, data[:, 1], marker=".", markersize=2, linewidth=0.8)
    upper.axhline(90, color="0.6", linewidth=0.8)
    upper.set_ylim(80, 120)
    upper.set_ylabel("divided edge lag (deg)")
    upper.set_title(f"Lock at tt, word 16: 16 transistor cycles at lock, then the divided edge 15 deg late\n({label})",
                    fontsize=8)
    lower.plot(time, data[:, 2] * 1e3, marker=".", markersize=2, linewidth=0.8)
    lower.set_ylabel("vd (mV)")
    lower.set_xlabel("time from the first reference edge (ns)")
    figure.tight_layout()
    figure.savefig(target, metadata=STAMP)
    print(f"plots: wrote {target}")


def output_noise(table, label, target):
    """The loop output's phase noise by source from the model bench's sums."""
    header = table.read_text().splitlines()[0].lstrip("# ").split()
    data = np.loadtxt(table, ndmin=2)
    if data.shape[1] != len(header) or header[0] != "offset_hz" or "total" not in header:
        raise SystemExit(f"plots: {table} does not hold the model's output phase noise")
    offsets = data[:, 0]

    # convert each source to L(f) and draw the total on top
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=100)
    for index, name in enumerate(header[1:], start=1):
        level = 10 * np.log10(np.maximum(data[:, index] / 2, 1e-30))
        if name == "total":
            axes.semilogx(offsets, level, color="black", linewidth=2, label="total")
        else:
            axes.semilogx(offsets, level, linewidth=1, label=name.replace("_", " "))
    axes.set_ylim(-150, -70)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) at 800 MHz (dBc/Hz)")
    axes.set_title(f"Output phase noise by source at tt, estimate\n({label})", fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(target, metadata=STAMP)
    print(f"plots: wrote {target}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tuning", type=pathlib.Path, nargs="+",
                        default=[ROOT / "build" / "signoff" / "planq.sim.ring_tuning"],
                        help="ring_tuning output folder, or one for each of tt, ss and ff")
    parser.add_argument("--signoff", type=pathlib.Path, default=ROOT / "build" / "signoff" / "planq",
                        help="output folder of a signoff run of signoff/planq.toml")
    parser.add_argument("--tuning-label", default="run ring_tuning")
    parser.add_argument("--signoff-label", default="signoff run of signoff/planq.toml")
    parser.add_argument("--no-tuning", action="store_true",
                        help="leave the tuning plot as it is, for a run that did not touch the ring")
    options = parser.parse_args()

    # check every source before drawing
    if len(options.tuning) not in (1, len(CORNERS)):
        raise SystemExit("plots: give one ring_tuning folder, or one for each of tt, ss and ff")
    folders = options.tuning * len(CORNERS) if len(options.tuning) == 1 else options.tuning
    logs = {} if options.no_tuning else {corner: folder / "spec" / "ring_tuning" / corner / "command.log"
                                         for corner, folder in zip(CORNERS, folders)}
    cycles = options.signoff / "spec" / "loop" / "tt" / "lock_cycles.txt"
    noise = options.signoff / "spec" / "model" / "tt" / "phase_noise_out.txt"
    missing = [str(path) for path in [*logs.values(), cycles, noise] if not path.is_file()]
    if missing:
        raise SystemExit("plots: missing " + ", ".join(missing))

    # draw
    if logs:
        tuning(logs, options.tuning_label, HERE / "tuning.png")
    lock(cycles, f"loop bench, whole transistor loop, extracted filter, {options.signoff_label}", HERE / "lock_tt.png")
    output_noise(noise, f"model bench, extracted filter, {options.signoff_label}", HERE / "phase_noise_out_tt.png")


if __name__ == "__main__":
    sys.exit(main())
