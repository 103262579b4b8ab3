"""Draw the ring's phase noise by source."""

import argparse
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
HERE = pathlib.Path(__file__).resolve().parent
RUN = ROOT / "build" / "signoff" / "planq.sim.ring_noise" / "spec" / "ring_noise" / "tt"


def read(table):
    """{column name: array} of the ring_noise bench's phase_noise.txt."""
    if not table.is_file():
        raise SystemExit(f"plot_phase_noise: {table} is missing; run `make ring-noise` first")
    header = table.read_text().splitlines()[0].lstrip("# ").split()
    data = np.loadtxt(table, ndmin=2)
    if data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise SystemExit(f"plot_phase_noise: {table} does not hold {len(header)} finite columns")
    return {name: data[:, index] for index, name in enumerate(header)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=pathlib.Path, default=RUN, help="ring_noise run folder")
    parser.add_argument("--out", type=pathlib.Path, default=HERE / "phase_noise_tt.png")
    options = parser.parse_args()
    columns = read(options.run / "phase_noise.txt")
    offsets = columns.pop("offset_hz")

    # draw each source group, then the total
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=100)
    for name in sorted(columns):
        if name not in ("total_dbc", "bench_dbc"):
            axes.semilogx(offsets, columns[name], linewidth=1, label=name.removesuffix("_dbc"))
    axes.semilogx(offsets, columns["total_dbc"], color="black", linewidth=2, label="total")
    axes.axhline(-96, color="0.5", linestyle="--", linewidth=0.8)
    axes.set_ylim(max(-140, columns["total_dbc"].min() - 50), columns["total_dbc"].max() + 10)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title("Ring phase noise by source at tt, schematic estimate (run ring_noise)", fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(options.out, metadata={"Software": "python3 doc/plots/plot_phase_noise.py"})
    print(f"plot_phase_noise: wrote {options.out}")


if __name__ == "__main__":
    main()
