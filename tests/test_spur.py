"""Reference spur bench decks and measurements."""

import re

import numpy as np
import pytest

import bench
import phasors
import spur
from bench import ROOT

PERIOD = 20e-9


class StubRun:
    vdd = 1.8
    flat_filter = True
    netlist = ROOT / "cells" / "vco.sp"

    def preamble(self, title):
        return f"* {title}"


def uneven_time(cycles, seed=3):
    """A time grid over whole cycles with uneven steps, as a transient writes it."""
    steps = np.random.default_rng(seed).uniform(5e-12, 25e-12, size=int(cycles * PERIOD / 10e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= cycles * PERIOD]


def test_mismatch_sample_from_the_header():
    print("MC_MM_SWITCH=1 is a sample, 0 a corner, and a header without it fails")
    assert spur.mismatch_sample("* tt sample 1\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n")
    assert not spur.mismatch_sample("* tt\n.param MC_MM_SWITCH=0\n")
    with pytest.raises(spur.SpurError):
        spur.mismatch_sample("* tt\n.param MC_PR_SWITCH=0\n")


def test_bracket_of_the_target():
    print("766 and 898 MHz hold 800; a pair above it asks for the band below, a pair under it for the one above")
    assert spur.bracket({4: 766e6, 5: 898e6}, 800e6) == (4, 5)
    assert spur.bracket({4: 820e6, 5: 900e6}, 800e6) == (3, None)
    assert spur.bracket({3: 700e6, 4: 820e6, 5: 900e6}, 800e6) == (3, 4)
    assert spur.bracket({4: 700e6, 5: 780e6}, 800e6) == (6, None)
    print("past either end the end pair stands")
    assert spur.bracket({0: 850e6, 1: 900e6}, 800e6) == (0, 1)
    assert spur.bracket({6: 700e6, 7: 780e6}, 800e6) == (6, 7)
    print("no centre, or one that is not a number, fails")
    with pytest.raises(spur.SpurError):
        spur.bracket({}, 800e6)
    with pytest.raises(spur.SpurError):
        spur.bracket({4: float("nan"), 5: 898e6}, 800e6)


def test_start_point_runs_the_bracket_then_the_curve(monkeypatch):
    decks = []

    def frequencies(run, name, points):
        decks.append((name, list(points)))
        return {(band, vd): 780e6 * 1.15 ** (band - 4) * (1 + 0.3 * vd) for band, vd in points}

    monkeypatch.setattr(spur, "ring_frequencies", frequencies)
    print("bands 4 and 5 at 780 and 897 MHz: band 4 at vd = +0.0855 V, from two decks")
    band, vd, centres, curve = spur.start_point(StubRun(), 800e6)
    assert band == 4 and vd == pytest.approx((800 / 780 - 1) / 0.3, rel=1e-6)
    assert [name for name, _ in decks] == ["ring_band4_5", "ring_curve"]
    assert decks[1][1] == [(4, -0.25), (4, 0.25)] and sorted(curve) == [-0.25, 0.0, 0.25]
    print("a target of 650 MHz walks down to bands 3 and 2 at 678 and 590 MHz and picks band 3")
    decks.clear()
    band, vd, centres, _ = spur.start_point(StubRun(), 650e6)
    assert band == 3 and sorted(centres) == [2, 3, 4, 5]
    assert [name for name, _ in decks] == ["ring_band4_5", "ring_band3", "ring_band2", "ring_curve"]


def test_cycle_means_on_uneven_steps():
    print("a 3 mV sine on a staircase of 0.1, 0.2 and 0.3 V averages to each step over whole cycles")
    time = uneven_time(4)
    table = {"t": time, "vd": 0.1 * np.floor(time / PERIOD + 1) + 3e-3 * np.sin(2 * np.pi * time / PERIOD)}
    means = spur.cycle_means(table, "vd", np.arange(4) * PERIOD)
    assert means == pytest.approx([0.1, 0.2, 0.3], abs=1e-4)


def test_ripple_phasors_and_state_of_a_table():
    print("a 2 mV differential ripple at 50 MHz over the cycles from the quiet phase, and a node's value at a time")
    time = uneven_time(6)
    table = {"t": time, "vd": 2e-3 * np.cos(2 * np.pi * time / PERIOD), "cm": 0.93 + 0.0 * time,
             "xlf.vgp": 0.9 + time / 1e-6}
    found = spur.ripple_phasors(table, np.arange(4) * PERIOD)
    assert found["vd"] == pytest.approx([2e-3, 0.0], abs=1e-6)
    assert found["cm"] == pytest.approx([0.0, 0.0], abs=1e-9)
    assert spur.state_at(table, ["xlf.vgp"], 50e-9)["xlf.vgp"] == pytest.approx(0.95)
    with pytest.raises(spur.SpurError):
        spur.ripple_phasors(table, np.arange(7) * PERIOD)
    with pytest.raises(spur.SpurError):
        spur.state_at(table, ["xlf.vgp"], 200e-9)


def test_filter_nodes_of_a_flat_netlist():
    print("xlf.xsp.r is xlf.xsp_r in the extracted filter, and stays as written in the schematic")
    assert "xlf.xsp_r" in spur.filter_nodes(True) and "xlf.xcm_nbot" in spur.filter_nodes(True)
    assert "xlf.xsp.r" in spur.filter_nodes(False) and "vcp" in spur.filter_nodes(True)


def test_filter_deck_lags_load_and_release():
    print("two lags from the start, the ring's input as the load, preset and hold released 1 ns into ref high")
    lags = [88.0] * 2 + [92.0] * 2
    text = spur.filter_deck(StubRun(), lags, 0.2, 300e-9, ["vcp", "vcn", "xlf.vgp"], 100e-12)
    assert ".ic v(vcp)=1.1080 v(vcn)=0.9080" in text
    assert "xinput vdd 0 vcp vcn ib_vco ring_input" in text and ".subckt ring_input" in text
    assert "xring_bias" not in text and "xloadp" not in text
    assert "vpreset0s preset0s 0 pwl(0 {vdd} 6.000000e-09 " in text
    assert "vholds holds 0 pwl(0 {vdd} 6.000000e-09 " in text
    first = 5e-9 + 88.0 / 360 * PERIOD
    fourth = 5e-9 + 3 * PERIOD + 92.0 / 360 * PERIOD
    assert f"{first + 50e-12:.5e}" in text and f"{fourth + 50e-12:.5e}" in text
    assert "tran 10p 3.000000e-07 0 1.000e-10" in text
    assert "wrdata filter.txt v(ref) v(div) v(vcp) v(vcn) v(xlf.vgp)" in text


def test_filter_stop_covers_what_the_run_reads():
    print("a corner's filter runs to the second lag's state, 0.9 into its last cycle; a sample's to the last "
          "quiet-phase sample, 0.4 into it")
    last_edge = spur.START + (spur.FIRST_CYCLES + spur.SECOND_CYCLES) * PERIOD
    with_state, without = spur.filter_stop(True), spur.filter_stop(False)
    assert with_state == pytest.approx(last_edge + 0.91 * PERIOD)
    assert without == pytest.approx(last_edge + 0.41 * PERIOD)
    assert last_edge + spur.QUIET_PHASE * PERIOD < without < last_edge + spur.STATE_PHASE * PERIOD < with_state


class FilterStub(StubRun):
    """A filter run in place of ngspice: vd ramps by one drift a cycle at each lag under fixed 50 MHz ripples,
    written up to the deck's own stop, or up to cut."""

    def __init__(self, folder, drifts, cut=None):
        self.folder, self.drifts, self.cut, self.seconds = folder, drifts, cut, {}

    def simulate(self, name, text):
        stop = self.cut or float(re.search(r"^tran \S+ (\S+) ", text, re.M)[1])
        time = np.arange(0.0, stop, 25e-12)
        cycle = np.floor((time - spur.START) / PERIOD)
        lags = np.where(cycle < spur.FIRST_CYCLES, spur.LAGS[0], spur.LAGS[1])

        # reference and divided clocks with 100 ps edges
        phase = np.mod(time - spur.START, PERIOD)
        ref = np.where(time < spur.START, 0.0, np.clip(np.minimum(phase, PERIOD / 2 - phase) / 100e-12, 0, 1) * self.vdd)
        since = phase - lags / 360 * PERIOD
        div = np.where(time < spur.START, 0.0, np.clip(np.minimum(since, 0.4 * PERIOD - since) / 100e-12, 0, 1) * self.vdd)

        # vd ramps by the first drift a cycle, then by the second
        turn = spur.START + spur.FIRST_CYCLES * PERIOD
        cycles = (time - spur.START) / PERIOD
        ramp = np.where(time < turn, self.drifts[0] * cycles,
                        self.drifts[0] * spur.FIRST_CYCLES + self.drifts[1] * (cycles - spur.FIRST_CYCLES))
        vd = 0.1 + ramp + 3e-3 * np.cos(2 * np.pi * time / PERIOD)
        cm = 0.93 + 60e-3 * np.cos(2 * np.pi * time / PERIOD + 1.0)
        columns = {node: np.full_like(time, 0.9) for node in spur.filter_nodes(True)}
        columns.update({"vcp": cm + vd / 2, "vcn": cm - vd / 2})
        data = np.column_stack([time, ref, div, *columns.values()])
        np.savetxt(self.folder / f"{name}.txt", data)
        return ""


def test_filter_alone_runs_as_far_as_it_reads(tmp_path):
    print("drifts of -420 and +30 uV a cycle at 92 and 100 deg lock at 99.47 deg under 3 mV and 60 mV of ripple")
    found = spur.filter_alone(FilterStub(tmp_path, (-420e-6, 30e-6)), 0.1, spur.STEPS, states=False)
    assert found["lock"] == pytest.approx(92 + 8 * 420 / 450, abs=0.01) and found["states"] is None
    assert found["common"] == pytest.approx(0.93, abs=1e-5)
    assert found["drifts"] == pytest.approx([-420e-6, 30e-6], abs=1e-7)
    assert found["ripple"]["vd"][0] == pytest.approx(3e-3, abs=2e-5)
    assert found["ripple"]["cm"][0] == pytest.approx(60e-3 * np.exp(1j), abs=2e-4)
    print("with the drifts the other way round the lock sits 0.53 deg above the first lag")
    found = spur.filter_alone(FilterStub(tmp_path, (30e-6, -420e-6)), 0.1, spur.STEPS, states=False)
    assert found["lock"] == pytest.approx(92 + 8 * 30 / 450, abs=0.01)
    print("a corner's run holds both lags' states, and a run cut at a sample's stop cannot give them")
    found = spur.filter_alone(FilterStub(tmp_path, (-420e-6, 30e-6)), 0.1, spur.STEPS)
    assert found["common"] == pytest.approx(0.93, abs=1e-5)
    assert found["states"]["vcp"][1] - found["states"]["vcn"][1] == pytest.approx(
        0.1 - 420e-6 * spur.FIRST_CYCLES + 30e-6 * (spur.SECOND_CYCLES + spur.STATE_PHASE)
        + 3e-3 * np.cos(2 * np.pi * (spur.START / PERIOD + spur.STATE_PHASE)), abs=1e-5)
    with pytest.raises(spur.SpurError):
        spur.filter_alone(FilterStub(tmp_path, (-420e-6, 30e-6), cut=spur.filter_stop(False)), 0.1, spur.STEPS)


def test_filter_deck_fails_on_a_changed_top(monkeypatch):
    print("a bench top without the lines that the deck edits stops it")
    monkeypatch.setattr(spur.blocks, "filter_top", lambda run, ref, div: [ref, div])
    with pytest.raises(spur.SpurError):
        spur.filter_deck(StubRun(), [90.0], 0.2, 300e-9, ["vcp"], 100e-12)
    with pytest.raises(spur.SpurError):
        spur.coupled_deck(StubRun(), 4, 92.0, {"vcp": 1.0}, 100e-9, 25e-12)


def test_coupled_deck_starts_from_the_state():
    print("the ring at band 4 on the filter's outputs, the reference 2 ns in, the divided edge 92 deg after it")
    text = spur.coupled_deck(StubRun(), 4, 92.0, {"vcp": 1.0512, "xlf.xsp_r": 0.91}, 92e-9, 25e-12)
    assert ".ic v(vcp)=1.05120" in text and ".ic v(xlf.xsp_r)=0.91000" in text
    assert "vref refs 0 pulse(0 {vdd} 2.000000e-09 " in text
    first = 2e-9 + 92.0 / 360 * PERIOD
    assert "vdivs divs 0 pwl(" in text and f"{first - 50e-12:.5e} 0 {first + 50e-12:.5e} 1.8" in text
    assert "xvco vdd 0 vcp vcn band2 band1 band0 ib_vco ck ckout vco" in text
    assert text.count("xbias ") == 1 and "xring_bias" not in text and "xloadp" not in text
    assert "vband2s band2s 0 {vdd}" in text and "vband0s band0s 0 0" in text
    assert "tran 6.250e-12 9.200000e-08 0 2.500e-11" in text


def test_sine_deck_puts_half_a_differential_tone_on_each_line():
    print("10 mV differential at 50 and 100 MHz, then 40 mV common-mode 40 mV up")
    runs = [("dm", 0.0, [(50e6, 0.01, 0.0), (100e6, 0.01, 0.0)]),
            ("cm", 0.04, [(50e6, 0.0, 0.04), (100e6, 0.0, 0.04)])]
    text = spur.sine_deck(StubRun(), 5, 0.2, 0.93, runs, 52e-9, 15e-12)
    assert "vcp0 vcps cp0 sin(0 0.005 5e+07)" in text and "vcn0 vcns cn0 sin(0 -0.005 5e+07)" in text
    assert "vcp1 cp0 cp1 sin(0 0.005 1e+08)" in text and "vcpdc cp1 0 1.030000" in text
    assert "vcndc cn1 0 0.830000" in text
    assert "alter vcpdc dc=1.070000" in text and "alter vcndc dc=0.870000" in text
    assert "alter @vcn1[sin] = [ 0 0.04 1e+08 ]" in text
    assert text.count("\ntran ") == 2 and "wrdata cm.txt v(ck) v(vcp) v(vcn)" in text
    assert "alter vband2s dc=1.8" in text and "alter vband1s dc=0" in text and "alter vband0s dc=1.8" in text
    print("the devices stand in the ring deck's order, so a mismatch sample draws the same ring")
    devices = [line.split()[0] for line in text.splitlines() if line.startswith("x")]
    ring = bench.ring_deck(StubRun(), "ring", [(5, 0.2)], common=0.93)
    assert devices == [line.split()[0] for line in ring.splitlines() if line.startswith("x")]


def test_lag_window_needs_every_edge():
    print("cycles 2 to 5 need edges 2 to 5; a run one edge short fails")
    edges = np.arange(6) * PERIOD
    assert spur.lag_window(edges, 2, 3) == pytest.approx(edges[2:6])
    with pytest.raises(spur.SpurError):
        spur.lag_window(edges[:5], 2, 3)


def full_states(first, second):
    """Two lags' states of every storage node, flat names, each pair's sides apart by first and second volts."""
    states = {}
    for plus, minus in spur.FILTER_PAIRS:
        plus, minus = spur.netlist_name(plus, True), spur.netlist_name(minus, True)
        states[plus] = [0.95 + first / 2, 0.97 + second / 2]
        states[minus] = [0.95 - first / 2, 0.97 - second / 2]
    for node in spur.FILTER_COMMON:
        states[spur.netlist_name(node, True)] = [0.80, 0.84]
    return states


def test_integrator_samples_leave_out_the_ringing():
    print("vd ramps 400 uV a cycle under a 5 mV ringing that the x nodes carry too: the Cz voltage keeps the ramp")
    time = uneven_time(7)
    ramp = 0.1 + 400e-6 * time / PERIOD
    ringing = 5e-3 * np.cos(np.pi * time / PERIOD) * 0.5 ** (time / PERIOD)
    vd = ramp + ringing
    table = {"t": time, "vcp": 1.0 + vd / 2, "vcn": 1.0 - vd / 2,
             "xlf.xp": 0.9 - ringing / 2, "xlf.xn": 0.9 + ringing / 2}
    edges = np.arange(6) * PERIOD
    samples = spur.integrator_samples(table, edges)
    assert samples == pytest.approx(0.1 + 400e-6 * (np.arange(6) + spur.QUIET_PHASE), abs=1e-7)
    print("the x nodes swapped read the ringing twice over")
    swapped = dict(table, **{"xlf.xp": table["xlf.xn"], "xlf.xn": table["xlf.xp"]})
    assert np.max(np.abs(np.diff(spur.integrator_samples(swapped, edges)) - 400e-6)) > 2e-3
    with pytest.raises(spur.SpurError):
        spur.integrator_samples({key: value for key, value in table.items() if key != "xlf.xn"}, edges)
    with pytest.raises(spur.SpurError):
        spur.integrator_samples(table, np.arange(8) * PERIOD)


def test_coupled_state_carries_each_pairs_difference():
    print("sides 120 mV apart at 92 deg and 160 mV at 100 deg give 140 mV at 96 deg about the second lag's 0.97 V")
    states = full_states(0.12, 0.16)
    state = spur.coupled_state(states, 96.0, True)
    assert state["vcp"] == pytest.approx(0.97 + 0.07) and state["vcn"] == pytest.approx(0.97 - 0.07)
    assert state["xlf.xsp_r"] - state["xlf.xsn_r"] == pytest.approx(0.14)
    assert state["xlf.vcm"] == pytest.approx(0.84) and state["xlf.cmc"] == pytest.approx(0.84)
    assert len(state) == len(spur.FILTER_STATE)
    print("beyond the second lag the difference keeps its line")
    assert spur.coupled_state(states, 104.0, True)["vcp"] == pytest.approx(0.97 + 0.09)
    states.pop("xlf.xcm_nbot")
    with pytest.raises(spur.SpurError):
        spur.coupled_state(states, 96.0, True)
    with pytest.raises(spur.SpurError):
        spur.coupled_state(full_states(0.12, 0.16), 96.0, False)


def test_lag_fits_take_the_given_creep():
    print("62 mV creeping in at +0.7 a cycle over three cycles settles at 62 mV when the ratio is given")
    count = np.arange(5)
    samples = 0.12 - 300e-6 * count + 4e-3 * (-0.35) ** count
    creep = 62e-3 * np.exp(-1.3j) + (-9e-3 + 3e-3j) * 0.7 ** np.arange(3)
    ringing = 3e-3 + (2e-3 - 1e-3j) * (-0.35) ** np.arange(3)
    by_cycle = {"cm": np.column_stack([creep, 0.5 * creep]), "vd": np.column_stack([ringing, 0.5 * ringing])}
    fits = spur.lag_fits(samples, by_cycle, {"cm": [0.7, 0.7], "vd": [-0.35, -0.35]})
    assert fits["drift"] == pytest.approx(-300e-6, abs=2e-6)
    assert fits["ripple"]["cm"] == pytest.approx([62e-3 * np.exp(-1.3j), 31e-3 * np.exp(-1.3j)], abs=1e-7)
    assert fits["ripple"]["vd"][0] == pytest.approx(3e-3, abs=1e-8)
    assert fits["ratios"]["cm"] == [0.7, 0.7]
    with pytest.raises(phasors.PhasorError):
        spur.lag_fits(samples, {name: values[:2] for name, values in by_cycle.items()})


class CoupledStub:
    """coupled_run in place: vd drifts 60 uV a cycle for each degree above a lock, or by a fixed amount."""

    def __init__(self, lock=None, drift=None):
        self.lock, self.drift, self.lags = lock, drift, []

    def __call__(self, run, name, band, lag, state, step):
        assert len(state) == len(spur.FILTER_STATE) and step == spur.STEPS["ring"]
        self.lags.append(lag)
        drift = self.drift if self.drift is not None else 60e-6 * (lag - self.lock)
        return {"tones": np.array([0.18, 0.005]), "drift": drift, "lag": lag}


def test_locked_run_starts_below_the_filters_lock(monkeypatch):
    filtered = {"lock": 93.6, "slope": 70e-6, "states": full_states(0.12, 0.16)}
    first = 93.6 - spur.RING_DRIFT / 70e-6
    print(f"a lock 2 deg below the filter's: the first run, {93.6 - first:.2f} deg below it, holds")
    assert 91.0 < first < 92.5
    stub = CoupledStub(lock=91.8)
    monkeypatch.setattr(spur, "coupled_run", stub)
    found = spur.locked_run(StubRun(), 4, filtered, spur.STEPS)
    assert stub.lags == pytest.approx([first]) and found["runs"] == 1
    print("a lock at 89 deg: the second run follows the first's drift through the filter's slope")
    stub = CoupledStub(lock=89.0)
    monkeypatch.setattr(spur, "coupled_run", stub)
    found = spur.locked_run(StubRun(), 4, filtered, spur.STEPS)
    assert stub.lags == pytest.approx([first, first - 60e-6 * (first - 89.0) / 70e-6]) and found["runs"] == 2
    print("a lock above the filter's reads the other way")
    stub = CoupledStub(lock=95.5)
    monkeypatch.setattr(spur, "coupled_run", stub)
    spur.locked_run(StubRun(), 4, filtered, spur.STEPS)
    assert stub.lags[1] > stub.lags[0]
    print("drifts scattered 70 uV about a line of 60 uV a degree still reach 1 deg of lock through the mean")
    scatter = iter([70e-6, -70e-6, 70e-6, -70e-6, 70e-6])

    class Scattered(CoupledStub):
        def __call__(self, *args):
            found = super().__call__(*args)
            found["drift"] += next(scatter)
            return found

    stub = Scattered(lock=95.0)
    monkeypatch.setattr(spur, "coupled_run", stub)
    found = spur.locked_run(StubRun(), 4, filtered, spur.STEPS)
    assert abs(found["error"]) <= spur.COUPLED_LAG_TOLERANCE
    print(f"a drift that no lag moves fails after {spur.COUPLED_RUNS} runs")
    stub = CoupledStub(drift=200e-6)
    monkeypatch.setattr(spur, "coupled_run", stub)
    with pytest.raises(spur.SpurError):
        spur.locked_run(StubRun(), 4, filtered, spur.STEPS)
    assert len(stub.lags) == spur.COUPLED_RUNS
