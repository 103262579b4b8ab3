"""Block measurement arithmetic."""

import numpy as np
import pytest

import bench
import blocks

SIDE = """* loopfilter
.subckt lf_side vdd vss p vg out x
xcs p vss sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
xcr r vss sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
xca a vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcp vg out sky130_fd_pr__cap_mim_m3_1 w=21.05 l=21.05
xcz x out sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=15
xt1 p vg s2 s2b vdd vss lf_tg wn=20 wp=40
.ends lf_side
.subckt other a b
xcs a b sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends other
"""


def test_filter_fit_recovers_known_capacitors():
    print("switched network of Cp 0.9 pF, Cz 27 pF, Cr 1.2 pF driven by alternating charges")
    charges = 1e-13 * np.array([0, 0, 0.5, 0, -1, 1, -0.8, 0.8, -0.6, 0.6, 0.2, -0.2, 0, 0, 0.3])
    levels = blocks.switched_response(charges, 0.9e-12, 27e-12, 1.2e-12)
    cp, cz, cr, residual = blocks.fit_filter(charges, levels)
    assert cp == pytest.approx(0.9e-12, rel=1e-6, abs=0)
    assert cz == pytest.approx(27e-12, rel=1e-6, abs=0)
    assert cr == pytest.approx(1.2e-12, rel=1e-6, abs=0)
    assert residual < 1e-9


def test_filter_fit_with_the_capacitor_ratio_given():
    print("the same network fitted with a = Cz/(Cz + Cr) fixed, and with ratios of 0.5 and 1 refused")
    charges = 1e-13 * np.array([0, 0, 0.5, 0, -1, 1, -0.8, 0.8, -0.6, 0.6, 0.2, -0.2, 0, 0, 0.3])
    levels = blocks.switched_response(charges, 0.9e-12, 27e-12, 1.2e-12)
    cp, cz, cr, residual = blocks.fit_filter(charges, levels, 27 / 28.2)
    assert cp == pytest.approx(0.9e-12, rel=1e-6, abs=0)
    assert cz == pytest.approx(27e-12, rel=1e-6, abs=0)
    assert cr == pytest.approx(1.2e-12, rel=1e-6, abs=0)
    with pytest.raises(blocks.BlockError, match="misses"):
        blocks.fit_filter(charges, levels, 0.5)
    with pytest.raises(blocks.BlockError):
        blocks.fit_filter(charges, levels, 1.0)


def test_filter_fit_refuses_a_response_that_is_not_the_network():
    print("charges that reach the network half in their own cycle and half in the next miss the equation")
    charges = 1e-13 * np.array([0, 0, 0.5, 0, -1, 1, -0.8, 0.8, -0.6, 0.6, 0.2, -0.2, 0, 0, 0.3])
    delayed = 0.5 * charges + 0.5 * np.concatenate([[0.0], charges[:-1]])
    levels = blocks.switched_response(delayed, 0.9e-12, 27e-12, 1.2e-12)
    with pytest.raises(blocks.BlockError, match="misses"):
        blocks.fit_filter(charges, levels, 27 / 28.2)
    print("and one percent of noise on the steps is still taken")
    noise = 0.01 * np.sqrt(np.mean(np.diff(levels) ** 2)) * np.cos(np.arange(levels.size))
    clean = blocks.switched_response(charges, 0.9e-12, 27e-12, 1.2e-12)
    blocks.fit_filter(charges, clean + np.cumsum(noise), 27 / 28.2)


def test_fitted_cr_must_lie_near_the_drawn_one():
    print("1.21 pF against 1.2 pF drawn is taken, 0.61 pF and 1.6 pF and nan are refused")
    blocks.check_fitted_cr(1.21e-12, 1.2e-12)
    for fitted in (0.61e-12, 1.6e-12, float("nan")):
        with pytest.raises(blocks.BlockError, match="drawn"):
            blocks.check_fitted_cr(fitted, 1.2e-12)


def test_switched_network_steps_and_settles():
    print("one charge of 100 fC: a step of Q/Cp, then Q/(Cz + Cp)")
    levels = blocks.switched_response([1e-13] + [0.0] * 60, 0.9e-12, 27e-12, 1.2e-12)
    assert levels[0] == pytest.approx(1e-13 / 0.9e-12)
    assert levels[-1] == pytest.approx(1e-13 / 27.9e-12, rel=1e-3)
    falling = blocks.switched_response([-1e-13] + [0.0] * 60, 0.9e-12, 27e-12, 1.2e-12)
    assert falling[-1] == pytest.approx(-levels[-1])


def test_filter_fit_refuses_short_or_garbled_records():
    with pytest.raises(blocks.BlockError):
        blocks.fit_filter([1e-13, 0, 0], [0.1, 0.1, 0.1])
    charges = 1e-13 * np.array([0, 0.5, 0, -1, 1, -0.8, 0.8, -0.6])
    levels = blocks.switched_response(charges, 0.9e-12, 27e-12, 1.2e-12)
    levels[3] = np.nan
    with pytest.raises(blocks.BlockError):
        blocks.fit_filter(charges, levels)
    print("a vd that falls for positive charge must fail")
    with pytest.raises(blocks.BlockError):
        blocks.fit_filter(charges, -blocks.switched_response(charges, 0.9e-12, 27e-12, 1.2e-12))


def test_scaled_curves_follow_the_measured_band():
    reference = {-0.5: 640e6, 0.0: 800e6, 0.5: 960e6}
    curves = blocks.scaled_curves({3: 700e6, 4: 800e6, 5: 920e6}, 4, reference)
    assert curves[4] == reference
    assert curves[3][-0.5] == pytest.approx(560e6)
    assert curves[5][0.5] == pytest.approx(1104e6)


def test_capacitors_are_read_from_their_own_subcircuit():
    sizes = blocks.mim_lines(SIDE, "lf_side", blocks.SIDE_CAPACITORS)
    assert sizes["xcs"] == (24.3, 24.3, 1.0)
    assert sizes["xcz"] == (30.0, 30.0, 15.0)
    with pytest.raises(blocks.BlockError):
        blocks.mim_lines(SIDE.replace("xca a vss", "xcq a vss"), "lf_side", blocks.SIDE_CAPACITORS)
    with pytest.raises(blocks.BlockError):
        blocks.mim_lines(SIDE, "lf_missing", blocks.SIDE_CAPACITORS)


def test_charge_curve_and_effective_pump_current():
    print("linear detector of 16.5 uA with a 2 fC offset")
    lags = np.array([90, 90, 135, 10, 170, 45, np.nan])
    charges = 16.5e-6 * 20e-9 * (np.nan_to_num(lags) - 90) / 180 + 2e-15
    phases, curve = blocks.charge_curve(lags, charges)
    assert list(phases) == [10, 45, 90, 135, 170]
    assert curve[2] == pytest.approx(2e-15, abs=0)
    assert blocks.effective_icp(phases, curve) == pytest.approx(16.5e-6)
    with pytest.raises(blocks.BlockError):
        blocks.effective_icp(phases, -curve)


def test_loop_takes_the_charge_left_on_cs():
    print("a quarter left, an overshoot taken as none, and a share that is not finite or is whole fails")
    lags = np.repeat([60.0, 75.0, 90.0, 105.0, 120.0], 2)
    charges = 16.5e-6 * 20e-9 * (lags - 90.0) / 180.0
    response = {"lags": lags, "charges": charges, "cr": 1.2e-12, "cz": 27e-12, "cp": 0.9e-12, "left": 0.25}
    assert blocks.build_loop(response).left == pytest.approx(0.25)
    assert blocks.build_loop(dict(response, left=-0.001)).left == 0.0
    for bad in (float("nan"), 1.0):
        with pytest.raises(blocks.BlockError):
            blocks.build_loop(dict(response, left=bad))


def test_pump_noise_and_ktc_bookkeeping():
    print("pump noise with a flicker part and a white floor of 3e-24 and 1e-24 A²/Hz")
    assert blocks.pump_input_psd([4e-22, 3e-24], [2e-22, 1e-24]) == pytest.approx(1e-24)
    with pytest.raises(blocks.BlockError):
        blocks.pump_input_psd([4e-22, 3e-24], [2e-22])
    capacitors, events = blocks.ktc_events({"xcs": 1.2e-12, "xcr": 1.2e-12, "xca": 0.2e-12})
    assert capacitors == [1.2e-12, 1.2e-12, 0.2e-12]
    assert events == [2, 4, 4]


def test_divided_source_places_each_edge():
    source = blocks.divided_source([90, 180], 20e-9, 1.8)
    times = [float(value) for value in source.split("(")[1].rstrip(")").split()[0::2]]
    assert times[1] == pytest.approx(25e-9 - 50e-12)
    assert times[5] == pytest.approx(50e-9 - 50e-12)


def test_cycle_samples_of_a_synthetic_record():
    print("ten cycles of known lag and Cs voltage, 10 % left after each transfer")
    period = 20e-9
    lags = [100.0, 80.0, 120.0, 90.0, 60.0, 150.0, 90.0, 30.0, 170.0, 90.0, 90.0]
    volts = [0.01, -0.02, 0.03, 0.0, -0.03, 0.06, 0.0, -0.06, 0.08, 0.0, 0.0]
    time = np.arange(-period / 4, len(lags) * period, 5e-12)
    phase = np.mod(time, period)
    cycle = np.clip(np.floor(time / period).astype(int), 0, len(lags) - 1)
    ref = np.where(phase < period / 2, 1.8, 0.0)
    ref[time < 0] = 0.0
    s2 = np.where((phase > period / 2 + 0.3e-9) & (phase < period - 0.3e-9) & (time > 0), 1.8, 0.0)
    div = np.zeros_like(time)
    for number, lag in enumerate(lags):
        edge = number * period + lag / 360 * period
        div[(time >= edge) & (time < edge + period / 2)] = 1.8
    peak = np.array(volts)[cycle]
    transfer = (phase > period / 2 + 0.3e-9) & (time > 0)
    cs_volts = np.where(transfer, 0.1 * peak, peak * np.minimum(phase / (period / 2), 1.0))
    starts = np.diff(np.concatenate(([0], transfer.astype(int)))) == 1
    vd = np.cumsum(np.where(starts, peak, 0.0))
    table = {"t": time, "ref": ref, "div": div, "s2": s2, "pp": cs_volts / 2, "pn": -cs_volts / 2,
             "vcp": vd / 2, "vcn": -vd / 2}
    found_lags, charges, levels, left = blocks.cycle_samples(table, 1.8, 1e-12)
    assert np.allclose(found_lags[:9], lags[:9], atol=0.1)
    assert np.allclose(charges[:9], 0.9e-12 * np.array(volts[:9]), atol=1e-17)
    assert np.nanmedian(left) == pytest.approx(0.1, abs=0.01)
    assert levels[1] < levels[0] < levels[2]


def test_band_curves_must_be_whole_and_rising():
    print("eight bands at three points, then a missing band, point and value, and a falling curve")
    points = (-0.5, 0.0, 0.5)
    curves = {band: {vd: 500e6 * 1.15 ** band * (1 + 0.4 * vd) for vd in points} for band in range(8)}
    assert blocks.checked_curves(curves, points) is curves
    broken = []
    broken.append({band: curve for band, curve in curves.items() if band != 3})
    broken.append({**curves, 5: {vd: hz for vd, hz in curves[5].items() if vd != 0.5}})
    broken.append({**curves, 2: {**curves[2], 0.0: float("nan")}})
    broken.append({**curves, 6: {**curves[6], 0.0: None}})
    broken.append({**curves, 7: {vd: -hz for vd, hz in curves[7].items()}})
    broken.append({**curves, 1: {vd: 600e6 - 100e6 * vd for vd in points}})
    for curves in broken:
        with pytest.raises(blocks.BlockError):
            blocks.checked_curves(curves, points)


def test_ring_speed_sizes_the_windows_to_the_corner():
    print("band 7 at vd = 0: 915 MHz (ss at -40 C), 1330 MHz (tt) and 1718 MHz (ff at 125 C)")
    floor = 300e6 * 1.15 ** 7
    for hz in (915e6, 1330e6, 1718e6):
        assert blocks.ring_speed(hz) == pytest.approx(hz / (1.8 * floor))
    assert 0.63 < blocks.ring_speed(915e6) < 0.65
    assert 1.19 < blocks.ring_speed(1718e6) < 1.2
    print("band 5 at -0.5 V at ss and -40 C, 457.6 MHz, then lies 1.19 times over its slowed floor")
    assert 457.6e6 / (blocks.ring_speed(915e6) * 300e6 * 1.15 ** 5) == pytest.approx(1.19, abs=0.01)


class RingRun:
    """A run whose ring decks write clocks at each point's frequency, read from the deck's control lines."""

    vdd = 1.8
    name = "ring"
    header = "header.spice"
    netlist = "cells.spice"

    def __init__(self, folder, frequency):
        self.folder = folder
        self.frequency = frequency
        self.texts = []

    def preamble(self, title):
        return f"* {title}\n"

    def simulate(self, label, text):
        self.texts.append(text)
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


def test_band_curves_size_their_windows_from_the_band_7_probe(tmp_path):
    print("a ring at 0.8 of tt's speed: the probe, then every other point with windows at its speed")

    def slow(band, vd):
        return 0.8 * 766e6 * 1.15 ** (band - 4) * (1 + 0.45 * vd)

    run = RingRun(tmp_path, slow)
    curves = blocks.band_curves(run, (-0.5, 0.0, 0.5))
    assert len(run.texts) == 2 and run.texts[0].count("\ntran ") == 1 and run.texts[1].count("\ntran ") == 23
    assert curves[4][0.0] == pytest.approx(slow(4, 0.0), rel=2e-3)
    assert curves[7][0.0] == pytest.approx(slow(7, 0.0), rel=2e-3)
    speed = blocks.ring_speed(curves[7][0.0])
    stop, step = bench.ring_window(0, -0.5, speed=speed)
    assert f"tran {step / 4:.3e} {stop:.6e} 0 {step:.3e}" in run.texts[1]


def test_ring_input_copies_the_vco_cells_control_pair():
    print("the stand-in load holds the bias reference, tails, pair and line diodes, and three stages' gates")
    text = blocks.ring_input((bench.ROOT / "cells" / "vco.sp").read_text())
    lines = text.splitlines()
    assert lines[0] == ".subckt ring_input vdd vss vcp vcn ib_vco" and lines[-1] == ".ends ring_input"
    names = [line.split()[0] for line in lines[1:-1]]
    for name in ("xref_diode", "xctl_rt", "xctl_ct", "xctl_tp", "xctl_tn", "xctl_mp", "xctl_mn", "xctl_rs", "xctl_pd"):
        assert name in names
    assert any(line.startswith("xctl_mp control_p vcp source_p vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=10")
               for line in lines)
    assert "xps_control3 vdd control_p vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.3" in text
    assert "xns_control1 vss control_n vss vss sky130_fd_pr__nfet_01v8 w=12 l=1" in text
    assert not any(name.startswith(("xstatic", "xstage", "xo")) for name in names)
    with pytest.raises(blocks.BlockError):
        blocks.ring_input((bench.ROOT / "cells" / "vco.sp").read_text().replace("xctl_rs", "xctl_gone"))
    with pytest.raises(blocks.BlockError):
        blocks.ring_input("* no vco here\n")
