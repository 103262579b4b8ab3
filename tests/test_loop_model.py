"""Model bench bookkeeping."""

import json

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
