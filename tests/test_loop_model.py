"""Model bench bookkeeping."""

import json

import numpy as np
import pytest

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
