"""Model bench bookkeeping."""

import json

import numpy as np
import pytest

import bench
import loop_model
from model import mash, pll


def test_plant_table_has_every_key():
    curves = {band: {vd: (500e6 + 60e6 * band) * (1 + 0.4 * vd) for vd in (-0.5, 0.0, 0.5)} for band in range(8)}
    loop = pll.Loop(icp=16.5e-6, cs=1.2e-12, cz=27e-12, cp=0.9e-12)
    table = loop_model.plant_table("python3 benches/loop_model.py --plant x.json", "tt", curves,
                                   [1e-6 * (4 + code) * 2 for code in range(8)], loop,
                                   {"mid": 0.0, "bottom": -0.5}, {"lowest": -0.9, "highest": 0.9, "hold_drift": 1.0})
    text = json.loads(json.dumps(table))
    assert text["control_v"] == [-0.5, 0.0, 0.5]
    assert len(text["band_hz"]) == 8 and text["band_hz"][7][1] == pytest.approx(920e6)
    assert text["cz_f"] == pytest.approx(27e-12, abs=0)
    assert text["vd_limits"] == [-0.9, 0.9]


def test_spur_fractions_hold_the_quoted_fractions():
    print("eighths, quarters, a half and near-integer fractions of 2^16")
    fractions = loop_model.spur_fractions()
    for share in (8, 4, 2):
        assert mash.MODULUS // share in fractions
    assert 1 << 6 in fractions and mash.MODULUS - (1 << 6) in fractions
    assert fractions == sorted(set(fractions))


def word_row(word, bandwidth, margin, bw3db, band=4, vd=0.0):
    return {"word": word, "band": band, "vd": vd, "kvco": 300e6, "bandwidth": bandwidth, "margin": margin,
            "bw3db": bw3db}


def test_extremes_pick_the_worst_word_in_both_orders():
    print("two words, each the worst of one figure, in both orders")
    first = word_row(19.78125, 1.01e6, 70.0, 1.9e6, band=6, vd=-0.28)
    second = word_row(16.5, 1.6e6, 60.0, 2.6e6, band=5, vd=0.1)
    for rows in ([first, second], [second, first]):
        chosen = loop_model.extremes(rows)
        assert chosen["bw_min"] is first and chosen["bw3db_min"] is first
        assert chosen["bw_max"] is second and chosen["bw3db_max"] is second
        assert chosen["pm_min"] is second
    with pytest.raises(pll.ModelError):
        loop_model.extremes([])


def test_words_print_each_extreme_with_its_word_band_and_vd(tmp_path, capsys):
    print("the printed extremes and the word table")

    class Folder:
        folder = tmp_path

    rows = [word_row(12 + k / 64, 1e6 + 1e3 * k, 70.0 - 0.01 * k, 2e6 + 2e3 * k, band=k % 8, vd=0.001 * k)
            for k in range(513)]
    loop_model.report_words(Folder(), rows)
    printed = capsys.readouterr().out
    assert "bw_min_mhz = 1\n" in printed and "bw_max_mhz = 1.512\n" in printed
    assert "pm_min_deg = 64.88\n" in printed
    assert "bw3db_max_mhz = 3.024\n" in printed
    assert "bw_max_word = 20\n" in printed and "bw_max_band = 0\n" in printed and "bw_max_vd_v = 0.512\n" in printed
    assert np.loadtxt(tmp_path / "words.txt").shape == (513, 7)


class RingRun:
    """A run whose ring decks write clocks at each point's frequency, read from the deck's control lines."""

    vdd = 1.8
    name = "ring"
    header = "header.spice"
    netlist = "cells.spice"

    def __init__(self, folder, frequency):
        self.folder = folder
        self.frequency = frequency
        self.texts = {}

    def preamble(self, title):
        return f"* {title}\n"

    def simulate(self, label, text):
        self.texts[label] = text
        band, vd, index = 0, 0.0, 0
        for line in text.splitlines():
            if line.startswith("alter vband"):
                bit, level = int(line[len("alter vband")]), float(line.split("dc=")[1])
                band = band & ~(1 << bit) | (int(level > 0) << bit)
            elif line.startswith("alter vcp"):
                vd = round(2 * (float(line.split("dc=")[1]) - 0.56 * self.vdd), 3)
            elif line.startswith("tran "):
                stop, hz = float(line.split()[2]), self.frequency(band, vd)
                times = np.arange(0.0, stop, 1 / (100 * hz))
                phase = np.mod(times * hz, 1.0)
                np.savetxt(self.folder / f"{label}_{index}.txt", np.column_stack([times, 1.8 * (phase < 0.5)]))
                index += 1

    def windows(self, label):
        """[(stop, step)] of each point of one deck, in its order."""
        return [(float(line.split()[2]), float(line.split()[4]))
                for line in self.texts[label].splitlines() if line.startswith("tran ")]


def tt_ring(band, vd):
    return 1330e6 * loop_model.LADDER[band] * loop_model.shape(vd)


def test_predicted_window_holds_ten_periods_under_the_prediction():
    print("800 MHz: 10 periods at 800/1.12 MHz after 8 ns, 40 steps a period at 1.12 times 800 MHz")
    stop, step = loop_model.predicted_window(800e6)
    assert stop == pytest.approx(8e-9 + 10 * 1.12 / 800e6)
    assert step == pytest.approx(1 / (40 * 1.12 * 800e6))
    print("the shape between its points and at its ends")
    assert loop_model.shape(-0.25) == pytest.approx((0.815 + 1.0) / 2)
    assert loop_model.shape(0.5) == pytest.approx(1.145) and loop_model.shape(-0.5) == pytest.approx(0.815)


def test_retry_window_follows_the_edges_of_the_first_run():
    print("a first run of 20 ns at 30 ps that showed 400 MHz: a longer window, the same step")
    edges = 2e-9 + np.arange(6) / 400e6
    stop, step = loop_model.retry_window(20e-9, 30e-12, edges)
    assert stop == pytest.approx(8e-9 + 10 * 1.25 / 400e6) and step == pytest.approx(30e-12)
    print("one that showed 1.5 GHz: the same window, a finer step")
    edges = 2e-9 + np.arange(20) / 1.5e9
    stop, step = loop_model.retry_window(20e-9, 30e-12, edges)
    assert stop == pytest.approx(20e-9) and step == pytest.approx(1 / (40 * 1.25 * 1.5e9))
    print("fewer than three edges: three times the window after settling")
    stop, step = loop_model.retry_window(20e-9, 30e-12, [3e-9, 6e-9])
    assert stop == pytest.approx(8e-9 + 3 * 12e-9) and step == pytest.approx(30e-12)


def test_points_outside_their_prediction_run_again(tmp_path):
    print("band 2 at vd = 0 as predicted, band 3 at 0.7 of its prediction and band 4 at 1.3 times")
    ring = {(2, 0.0): 590e6, (3, 0.0): 0.7 * 660e6, (4, 0.0): 1.3 * 770e6}
    run = RingRun(tmp_path, lambda band, vd: ring[(band, vd)])
    found = loop_model.windowed_frequencies(run, "ring", {(2, 0.0): 590e6, (3, 0.0): 660e6, (4, 0.0): 770e6})
    for point, hz in ring.items():
        assert found[point] == pytest.approx(hz, rel=2e-3)
    assert sorted(run.texts) == ["ring", "ring_again"] and len(run.windows("ring_again")) == 2
    assert run.windows("ring")[0] == pytest.approx(loop_model.predicted_window(590e6))
    slow, fast = run.windows("ring_again")
    assert slow[0] > loop_model.predicted_window(660e6)[0] and slow[1] == pytest.approx(run.windows("ring")[1][1])
    assert fast[1] < loop_model.predicted_window(770e6)[1]
    print("a ring that stays still stops the bench")
    run = RingRun(tmp_path, lambda band, vd: 1e6)
    with pytest.raises(bench.BenchError):
        loop_model.windowed_frequencies(run, "ring", {(2, 0.0): 590e6})
    assert sorted(run.texts) == ["ring", "ring_again"]
    print("one still over its new ceiling stops the bench")
    run = RingRun(tmp_path, lambda band, vd: 590e6 if "ring_again" not in run.texts else 1.4e9)
    with pytest.raises(bench.BenchError):
        loop_model.windowed_frequencies(run, "ring", {(2, 0.0): 400e6})


def test_tuning_curves_measure_every_band_or_the_picked_ones(tmp_path):
    print("a ring at 0.9 of tt's speed: the probe, every centre, then every band's other points")

    def slow(band, vd):
        return 0.9 * tt_ring(band, vd) * (1 + 0.02 * vd)

    run = RingRun(tmp_path, slow)
    curves, centres = loop_model.tuning_curves(run, loop_model.MODEL_POINTS)
    assert sorted(run.texts) == ["ring_centres", "ring_curves", "ring_probe"]
    assert len(run.windows("ring_centres")) == 7 and len(run.windows("ring_curves")) == 24
    for band in range(8):
        assert centres[band] == pytest.approx(slow(band, 0.0), rel=2e-3)
        for vd in loop_model.MODEL_POINTS:
            assert curves[band][vd] == pytest.approx(slow(band, vd), rel=2e-3)
    assert run.windows("ring_curves")[0] == pytest.approx(loop_model.predicted_window(centres[0] * 0.815))
    print("only the bands that the search picks for 600 to 1000 MHz away from vd = 0")
    run = RingRun(tmp_path, slow)
    curves, centres = loop_model.tuning_curves(run, loop_model.MODEL_POINTS, 50e6 * pll.word_grid())
    assert sorted(curves) == pll.picked_bands(centres, 50e6 * pll.word_grid()) and len(centres) == 8
    assert len(run.windows("ring_curves")) == 3 * len(curves) < 24
