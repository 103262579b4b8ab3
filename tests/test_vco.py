"""Ring tuning range measurements."""

import numpy as np
import pytest

import measure
import vco


def square(times, frequency, vdd=1.8, edge=50e-12, duty=0.5):
    """A clock with finite edges, sampled at the given times."""
    period = 1 / frequency
    phase = np.mod(times, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - duty * period) / edge, 0, 1)
    return vdd * (rise - fall)


def edges(moduli, period=1e-9, first=5e-9):
    """Ring and divided rising edges for a sequence of division moduli."""
    ck = first + period * np.arange(sum(moduli) + 40)
    div = first + period * np.concatenate([[0], np.cumsum(moduli)])
    return div, ck


def test_overlap_is_the_least_share_in_any_order():
    print("overlaps of 50 % and 20 % of the lower band")
    curves = {0: (400e6, 600e6), 1: (500e6, 750e6), 2: (700e6, 1000e6)}
    assert vco.overlap_pct(curves) == pytest.approx(20.0)
    assert vco.overlap_pct(dict(reversed(list(curves.items())))) == pytest.approx(20.0)
    curves[2] = (800e6, 1000e6)
    assert vco.overlap_pct(curves) == pytest.approx(-20.0)


def test_overlap_refuses_gaps_and_falling_bands():
    with pytest.raises(measure.MeasureError):
        vco.overlap_pct({0: (400e6, 600e6), 2: (500e6, 750e6)})
    with pytest.raises(measure.MeasureError):
        vco.overlap_pct({0: (600e6, 400e6), 1: (500e6, 750e6)})
    with pytest.raises(measure.MeasureError):
        vco.overlap_pct({0: (400e6, 600e6)})


def test_divider_counts_both_moduli():
    print("three cycles of 11, one late change, two of 22")
    div, ck = edges([11, 11, 11, 11, 22, 22])
    switch = div[3] - 0.5e-9
    assert vco.divider_miscounts(div, ck, div[0], switch, div[-1]) == (0, 3, 3)
    div, ck = edges([11, 11, 22, 22])
    assert vco.divider_miscounts(div, ck, div[0], div[2] - 0.5e-9, div[-1]) == (0, 2, 2)


def test_divider_miscounts_are_found():
    print("a 12 before the change, a divider that keeps 11, a 21 after it, and a broken count")
    div, ck = edges([11, 12, 11, 22, 22])
    assert vco.divider_miscounts(div, ck, div[0], div[3] - 0.5e-9, div[-1])[0] == 1
    div, ck = edges([11, 11, 11, 11, 11])
    assert vco.divider_miscounts(div, ck, div[0], div[2] - 0.5e-9, div[-1])[0] == 2
    div, ck = edges([11, 11, 22, 21])
    assert vco.divider_miscounts(div, ck, div[0], div[2] - 0.5e-9, div[-1])[0] == 1
    div, ck = edges([8, 32])
    assert vco.divider_miscounts(div, ck, div[0], div[1] + 0.5e-9, div[-1])[0] == 2


def test_divider_count_needs_cycles_on_both_sides():
    div, ck = edges([11, 11, 22])
    with pytest.raises(measure.MeasureError):
        vco.divider_miscounts(div, ck, div[0], div[2] - 0.5e-9, div[-1])
    div, ck = edges([11, 11, 11])
    with pytest.raises(measure.MeasureError):
        vco.divider_miscounts(div, ck, div[0], div[-1] + 1e-9, div[-1])
    with pytest.raises(measure.MeasureError):
        vco.divider_miscounts(div[:1], ck, div[0], div[0], div[0] + 50e-9)


def test_schedule_covers_both_ends_of_every_band():
    print("sixteen points, the low ends first")
    assert vco.schedule() == [(band, vd) for vd in (-0.5, 0.5) for band in range(8)]


def test_word_source_steps_between_moduli():
    assert vco.word_source(0, (11, 22), 5e-9, 1.8) == "vp0s p0s 0 pwl(0 1.8000 5.000000e-09 1.8000 5.100000e-09 0.0000)"
    assert vco.word_source(2, (11, 22), 5e-9, 1.8).endswith("5.100000e-09 1.8000)")
