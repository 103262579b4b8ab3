"""Stand-ins shared by the unit tests: a sampled clock and a run whose ring decks write clocks."""

import numpy as np


def square(times, frequency, vdd=1.8, edge=50e-12, duty=0.5):
    """A clock with finite edges, sampled at the given times."""
    period = 1 / frequency
    phase = np.mod(times, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - duty * period) / edge, 0, 1)
    return vdd * (rise - fall)


class FakeRing:
    """A run whose ring decks write clocks at given frequencies, one list a deck, in point order."""

    vdd = 1.8
    header = "header.spice"
    netlist = "cells.spice"

    def __init__(self, folder, decks, name="ring"):
        self.folder = folder
        self.decks = list(decks)
        self.texts = []
        self.name = name

    def preamble(self, title):
        return f"* {title}\n"

    def simulate(self, label, text):
        self.texts.append(text)
        stops = [float(line.split()[2]) for line in text.splitlines() if line.startswith("tran ")]
        for index, (stop, hz) in enumerate(zip(stops, self.decks.pop(0))):
            times = np.arange(0.0, stop, 1 / (200 * hz))
            np.savetxt(self.folder / f"{label}_{index}.txt", np.column_stack([times, square(times, hz)]))
