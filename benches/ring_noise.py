"""Planq ring phase noise bench."""

import sys

import numpy as np

import phase_noise
from bench import Run, start_point

TARGET_HZ = 800e6


def main():
    run = Run("ring_noise")
    print(f"ring_noise: corner {run.corner}, ring near {TARGET_HZ / 1e6:.0f} MHz", file=sys.stderr)
    band, vd, _, _ = start_point(run, TARGET_HZ)
    print(f"band = {band}")
    print(f"vd = {vd:.4f}")
    result = phase_noise.phase_noise_parts(run, band, vd)
    np.savetxt(run.folder / "phase_noise.txt", np.column_stack([phase_noise.OFFSETS_HZ] + [result[g] for g in sorted(result)]),
               header="offset_hz " + " ".join(f"{g}_dbc" for g in sorted(result)))
    at_100k = int(np.argmin(abs(phase_noise.OFFSETS_HZ - 1e5)))
    at_1m = int(np.argmin(abs(phase_noise.OFFSETS_HZ - 1e6)))
    print(f"pn_100k_dbc = {result['total'][at_100k]:.2f}")
    print(f"pn_1m_dbc = {result['total'][at_1m]:.2f}")
    for group in sorted(result):
        if group != "total":
            print(f"pn_100k_{group}_dbc = {result[group][at_100k]:.2f}")
            print(f"pn_1m_{group}_dbc = {result[group][at_1m]:.2f}")
    run.print_seconds()


if __name__ == "__main__":
    main()
