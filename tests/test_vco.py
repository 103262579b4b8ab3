"""Ring tuning range measurements."""

import pathlib
import subprocess
import tomllib
import types

import numpy as np
import pytest

from fakes import FakeRing, square

import measure
import vco

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "planq.toml"


def validate(folder, text):
    """Exit code of signoff's own reading of a configuration, run from the project's root for its include."""
    path = folder / "planq.toml"
    path.write_text(text)
    return subprocess.run(["signoff", "validate", str(path)], cwd=ROOT, capture_output=True, text=True).returncode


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


def test_divider_count_after_a_word_changed_on_a_divided_edge():
    print("the word taken just after a divided edge: the next cycle must count 22")
    div, ck = edges([11, 11, 22, 22])
    switch = div[1] + 0.2e-9
    assert vco.divider_miscounts(div, ck, div[0], switch, div[3], either=0) == (0, 2, 1)
    div, ck = edges([11, 11, 11, 22])
    assert vco.divider_miscounts(div, ck, div[0], div[1] + 0.2e-9, div[3], either=0)[0] == 1
    with pytest.raises(measure.MeasureError):
        vco.divider_miscounts(div, ck, div[0], div[1] + 0.2e-9, div[3], either=1)
    with pytest.raises(measure.MeasureError):
        vco.divider_miscounts(div, ck, div[0], div[2] + 0.2e-9, div[2], either=0)


def test_word_bits_follow_the_flop():
    print("11 to 22: bits 4 and 2 follow q, bits 3 and 0 follow qb, bit 1 stays high")
    assert vco.word_lines((11, 22)) == ["xp4 vb 0 word p4 drive", "xp3 vb 0 wordb p3 drive", "xp2 vb 0 word p2 drive",
                                        "vp1s p1s 0 {vdd}", "xp1 vb 0 p1s p1 drive", "xp0 vb 0 wordb p0 drive"]
    assert vco.word_lines((22, 11)) == ["xp4 vb 0 wordb p4 drive", "xp3 vb 0 word p3 drive", "xp2 vb 0 wordb p2 drive",
                                        "vp1s p1s 0 {vdd}", "xp1 vb 0 p1s p1 drive", "xp0 vb 0 word p0 drive"]
    assert "vp4s p4s 0 0" in vco.word_lines((11, 12))


def test_word_bits_refuse_garbled_moduli():
    for moduli in ((11, 11), (11, 32), (0, 22), (-1, 22)):
        with pytest.raises(measure.MeasureError):
            vco.word_lines(moduli)


def test_top_window_from_the_slower_band_end():
    print("1.6 GHz: 8 ns and 4.2 cycles of 11, 24 steps a period")
    stop, step = vco.top_window(1.6e9)
    assert stop == pytest.approx(8e-9 + 4.2 * 11 / 1.6e9)
    assert step == pytest.approx(1 / (24 * 1.6e9))
    assert vco.top_window(0.8e9)[0] - 8e-9 == pytest.approx(2 * (stop - 8e-9))
    for bad in (0.0, -1e9, float("nan")):
        with pytest.raises(measure.MeasureError):
            vco.top_window(bad)


def test_top_deck_switches_the_word_on_div():
    print("the deck holds the flop on div, its enable at 8 ns, the filter's levels and the window")
    run = types.SimpleNamespace(vdd=1.8, preamble=lambda title: f"* {title}")
    text = vco.top_deck(run, "vco_top", 7, (1.69, 0.013), (36e-9, 25e-12))
    lines = text.splitlines()
    assert "xword wen div word wordb vb 0 div_dff" in lines
    assert "vwen wens 0 pwl(0 0 8.000000e-09 0 8.100000e-09 1.8000)" in lines
    assert "vcp vcps 0 1.690000" in lines and "vcn vcns 0 0.013000" in lines
    assert "tran 6.250e-12 3.600000e-08 0 2.500e-11" in lines
    assert ".ic v(xvco.n1)=0 v(word)=0" in lines
    assert "wrdata vco_top.txt v(ck) v(div) v(word)" in lines
    assert [line for line in lines if line.startswith("vband")] == ["vband2s band2s 0 {vdd}", "vband1s band1s 0 {vdd}",
                                                                     "vband0s band0s 0 {vdd}"]


def test_word_switch_is_one_rise_after_settling():
    print("a flop output rising at 9.7 ns, and a flop that starts high, glitches or rises early")
    time = np.linspace(0, 40e-9, 4001)
    word = 1.8 * np.clip((time - 9.7e-9) / 100e-12, 0, 1)
    assert vco.word_switch(time, word, 0.9) == pytest.approx(9.75e-9, abs=1e-12)
    with pytest.raises(measure.MeasureError):
        vco.word_switch(time, 1.8 - word, 0.9)
    with pytest.raises(measure.MeasureError):
        vco.word_switch(time, np.full_like(time, 1.8), 0.9)
    glitch = word + 1.8 * ((time > 3e-9) & (time < 3.5e-9))
    with pytest.raises(measure.MeasureError):
        vco.word_switch(time, np.minimum(glitch, 1.8), 0.9)
    with pytest.raises(measure.MeasureError):
        vco.word_switch(time, np.zeros_like(time), 0.9)
    early = 1.8 * np.clip((time - 5e-9) / 100e-12, 0, 1)
    with pytest.raises(measure.MeasureError):
        vco.word_switch(time, early, 0.9)


def test_divider_row_at_fast_hot_low_supply_parses(tmp_path):
    print("the crossing row in signoff/planq.toml, and signoff's own reading of it whole and garbled")
    text = CONFIG.read_text()
    config = tomllib.loads(text)
    rows = {row["name"]: row for row in config["spec"]}
    row = rows["divider_top_band_hot_low_supply"]
    assert row["figure"] == "vco.divider_miscounts" and row["max"] == 0
    assert row["corners"] == ["ff"] and row["at"] == {"temp": 125, "vdd": 1.71} and row["reason"]
    bench = {bench["name"]: bench for bench in config["bench"]}["vco"]
    assert {"detector", "loopfilter"} <= set(bench["cell"])
    assert validate(tmp_path, text) == 0

    # garble the row alone
    start = text.index('name = "divider_top_band_hot_low_supply"')
    head, block = text[:start], text[start:]
    for old, new in (("temp = 125", 'temp = "hot"'), ("max = 0\n", 'max = "none"\n'), ('["ff"]', '["fast"]'),
                     ('"vco.divider_miscounts"', '"divider_miscounts"')):
        assert old in block
        assert validate(tmp_path, head + block.replace(old, new, 1)) != 0


def trans(text):
    """(stop, largest step) of every tran line of a deck."""
    return [(float(line.split()[2]), float(line.split()[4])) for line in text.splitlines() if line.startswith("tran ")]


def test_sweep_window_counts_periods_at_the_low_end_and_steps_at_the_high_end():
    print("500 to 600 MHz: 8 ns and eleven periods of 500 MHz, 40 steps a period of 600 MHz")
    stop, step = vco.sweep_window(500e6, 600e6)
    assert stop == pytest.approx(8e-9 + 11 / 500e6)
    assert step == pytest.approx(1 / (40 * 600e6))
    for low, high in ((600e6, 500e6), (0.0, 500e6), (-1e6, 500e6), (float("nan"), 500e6)):
        with pytest.raises(measure.MeasureError):
            vco.sweep_window(low, high)


def test_shape_guesses_each_band_end_from_its_own_side():
    print("every band end but the anchors, the low ends from band 0 at -0.5 V and the high from band 7 at +0.5 V")
    assert set(vco.BAND_SHAPE) == set(vco.schedule()) - set(vco.ANCHORS)
    for side, anchor in ((-0.5, 400e6), (0.5, 1400e6)):
        shares = [vco.BAND_SHAPE[(band, side)] for band in range(8) if (band, side) not in vco.ANCHORS]
        assert shares == sorted(shares)
    windows = vco.shaped_windows({(0, -0.5): 400e6, (7, 0.5): 1400e6})
    assert len(windows) == 14
    low_guess = 400e6 * vco.BAND_SHAPE[(3, -0.5)]
    high_guess = 1400e6 * vco.BAND_SHAPE[(3, 0.5)]
    assert windows[(3, -0.5)] == pytest.approx(vco.sweep_window(0.94 * low_guess, 1.06 * low_guess))
    assert windows[(3, 0.5)] == pytest.approx(vco.sweep_window(0.94 * high_guess, 1.06 * high_guess))
    with pytest.raises(KeyError):
        vco.shaped_windows({(0, -0.5): 400e6})


def test_again_window_from_the_first_runs_edges():
    print("edges at 1 GHz give 0.9 to 1.1 GHz, and two edges a window three times as long")
    edges = 3e-9 + np.arange(20) * 1e-9
    assert vco.again_window((20e-9, 10e-12), edges) == pytest.approx(vco.sweep_window(0.9e9, 1.1e9))
    assert vco.again_window((20e-9, 10e-12), edges[:2]) == pytest.approx((8e-9 + 36e-9, 10e-12))


def test_sweep_reruns_a_point_outside_its_guess(tmp_path):
    print("band ends at their guesses, band 3 at -0.5 V 20 % fast and band 5 at +0.5 V 20 % slow")
    anchors = {(0, -0.5): 400e6, (7, 0.5): 1400e6}
    windows = vco.shaped_windows(anchors)
    guesses = {point: anchors[vco.ANCHORS[point[1] > 0]] * vco.BAND_SHAPE[point] for point in windows}
    first = dict(guesses)
    first[(3, -0.5)] *= 1.2
    first[(5, 0.5)] *= 0.8
    run = FakeRing(tmp_path, [[400e6, 1400e6], list(first.values()), [first[(3, -0.5)], first[(5, 0.5)]]], name="vco")
    found = vco.band_ends(run, "vco_sweep")
    assert len(found) == 16 and len(run.texts) == 3
    for point, hz in (anchors | first).items():
        assert found[point] == pytest.approx(hz, rel=1e-3)
    print("the rerun holds the two points, each with its window from its own edges")
    again = trans(run.texts[2])
    assert again[0][1] == pytest.approx(1 / (40 * 1.1 * first[(3, -0.5)]), rel=2e-3)
    assert again[1][0] == pytest.approx(8e-9 + 11 / (0.9 * first[(5, 0.5)]), rel=2e-3)
    print("the anchors run from 0.75 to 2.1 times their floor frequency")
    assert trans(run.texts[0])[0] == pytest.approx(vco.sweep_window(0.75 * 300e6, 2.1 * 300e6))


def test_sweep_stops_on_a_point_short_in_two_runs(tmp_path):
    print("band 0 at -0.5 V over its step twice, and a ring that stays still")
    point = {(0, -0.5): vco.sweep_window(300e6, 330e6)}
    run = FakeRing(tmp_path, [[400e6], [500e6]], name="vco")
    with pytest.raises(vco.BenchError):
        vco.windowed_frequencies(run, "vco_sweep", point)
    run = FakeRing(tmp_path, [[250e6], [1e6]], name="vco")
    with pytest.raises(vco.BenchError):
        vco.windowed_frequencies(run, "vco_sweep", point)
    run = FakeRing(tmp_path, [[320e6]], name="vco")
    assert vco.windowed_frequencies(run, "vco_sweep", point)[(0, -0.5)] == pytest.approx(320e6, rel=1e-3)


# the vco bench at ff, 125 C and 1.89 V (signoff sim): each band's MHz at -0.5 V, 0 and +0.5 V
FAST_HOT = [(557.11, 685.73, 794.33), (612.70, 755.37, 874.74), (685.52, 846.16, 979.16), (775.06, 958.05, 1106.90),
            (895.20, 1101.29, 1263.04), (1057.26, 1295.15, 1472.89), (1303.03, 1572.60, 1758.92),
            (1644.88, 1923.09, 2103.50)]


def test_search_keeps_every_word_at_fast_hot_high_supply():
    print("words 12 to 20 on the ring at ff, 125 C and 1.89 V: band 0 counts 293 at word 12 and holds 600 MHz")
    from model import pll
    curves = {band: [low * 1e6, high * 1e6] for band, (low, _, high) in enumerate(FAST_HOT)}
    centres = {band: mid * 1e6 for band, (_, mid, _) in enumerate(FAST_HOT)}
    assert vco.search_misses(curves, centres, 50e6 * pll.word_grid()) == ([], [])


def test_search_misses_tell_a_wrong_band_from_a_target_that_no_band_holds():
    from model import pll
    curves = {band: [low * 1e6, high * 1e6] for band, (low, _, high) in enumerate(FAST_HOT)}
    centres = {band: mid * 1e6 for band, (_, mid, _) in enumerate(FAST_HOT)}
    print("band 0 stops at 700 MHz, band 1 starts at 690: 701 MHz is nearest band 0 at the mid preset")
    curves[0][1], curves[1][0], centres[1] = 700e6, 690e6, 720e6
    assert vco.search_misses(curves, centres, [701e6]) == ([701e6], [])
    print("500 and 2200 MHz lie under band 0 and over band 7")
    assert vco.search_misses(curves, centres, [500e6, 800e6, 2200e6]) == ([], [500e6, 2200e6])
