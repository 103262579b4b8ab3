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
RUNS = ROOT / "build" / "signoff"


def tuning(log, target):
    """Tuning curves of every band from the ring_tuning bench's printout."""
    text = log.read_text()
    found = [(band, (-1 if side == "m" else 1) * int(vd), mhz)
             for band, side, vd, mhz in re.findall(r"^tuning_band(\d)_([mp])(\d+)_mhz = (\S+)$", text, re.M)]
    if not found:
        raise SystemExit(f"plots: no tuning lines in {log}")
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=100)
    for band in sorted({int(band) for band, _, _ in found}):
        points = sorted((int(vd) / 100, float(mhz)) for b, vd, mhz in found if int(b) == band)
        axes.plot(*zip(*points), marker="o", markersize=3, label=f"band {band}")
    axes.axhspan(600, 1000, color="0.9", zorder=0)
    axes.set_xlabel("vd = vcp - vcn (V)")
    axes.set_ylabel("ring frequency (MHz)")
    axes.set_title("Ring tuning at tt, schematic (run ring_tuning)", fontsize=9)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(target)
    print(f"plots: wrote {target}")


def lock(cycles, target):
    """Detector lag and control voltage per reference cycle of the closed-loop run."""
    data = np.loadtxt(cycles)
    time = (data[:, 0] - data[0, 0]) * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=True)
    upper.plot(time, data[:, 1], marker=".", markersize=3)
    upper.axhline(90, color="0.6", linewidth=0.8)
    upper.set_ylabel("divided edge lag (deg)")
    upper.set_title("Loop settling at tt, word 16 (run loop, settling run)\nschematic blocks, behavioural ring and divider", fontsize=9)
    lower.plot(time, data[:, 2] * 1e3, marker=".", markersize=3)
    lower.set_ylabel("vd (mV)")
    lower.set_xlabel("time from the first reference edge (us)")
    figure.tight_layout()
    figure.savefig(target)
    print(f"plots: wrote {target}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=pathlib.Path, default=RUNS, help="folder of the signoff sim runs")
    runs = parser.parse_args().runs
    sources = {
        "tuning": runs / "planq.sim.ring_tuning" / "spec" / "ring_tuning" / "tt" / "command.log",
        "lock": runs / "planq.sim.loop" / "spec" / "loop" / "tt" / "cycles.txt",
    }
    missing = [str(path) for path in sources.values() if not path.is_file()]
    if missing:
        raise SystemExit("plots: run `make tuning` and `make` first; missing " + ", ".join(missing))
    tuning(sources["tuning"], HERE / "tuning_tt.png")
    lock(sources["lock"], HERE / "lock_tt.png")


if __name__ == "__main__":
    sys.exit(main())
