"""Bench ground floor."""

import re

import numpy as np
import pytest

from fakes import FakeRing, square

import bench


class Corner:
    vdd = 1.8
    header = "header.spice"
    netlist = "cells.spice"

    def preamble(self, title):
        return f"* {title}\n"


def test_echoed_values_are_parsed_and_garbage_fails():
    log = "pump up4 = 1.65e-05\nother line\npump down4 = 1.64e-05\n"
    assert bench.parse_values(log, "pump") == {"up4": 1.65e-05, "down4": 1.64e-05}
    with pytest.raises(bench.BenchError):
        bench.parse_values("pump up4 = nope\n", "pump")
    with pytest.raises(bench.BenchError):
        bench.need({"up4": 1.0}, ["up4", "up5"], "pump current")


def test_settled_frequency_skips_the_start_and_needs_ten_periods():
    print("a clock that runs 2 % fast for 8 ns, then 800 MHz")
    time = np.linspace(0, 30e-9, 60001)
    fast = square(time, 816e6)
    clock = np.where(time < 8e-9, fast, square(time, 800e6))
    assert bench.settled_frequency(time, clock, 0.9) == pytest.approx(800e6, rel=2e-4)
    print("300 MHz rises at 10 to 43.3 ns: ten periods after 8 ns, nine after 10.5 ns")
    slow = np.linspace(0, 45e-9, 90001)
    assert bench.settled_frequency(slow, square(slow, 300e6), 0.9) == pytest.approx(300e6, rel=1e-4)
    assert bench.settled_frequency(slow, square(slow, 300e6), 0.9, settle=10.5e-9) is None
    assert bench.settled_frequency(slow, np.full(slow.size, 1.8), 0.9) is None


def test_windows_hold_ten_periods_of_the_floor_after_settling():
    for band in range(8):
        for vd in (-0.5, 0.0, 0.5):
            stop, step = bench.ring_window(band, vd)
            assert stop == pytest.approx(bench.RING_SETTLE + 10 / bench.ring_floor_hz(band, vd))
            assert step * bench.ring_ceiling_hz(band, vd) == pytest.approx(1 / 64)
    print("the floor lies under the slowest measured end and the ceiling over the fastest")
    assert bench.ring_floor_hz(0, -0.5) < 324.9e6
    assert bench.ring_ceiling_hz(7, 0.5) > 1922e6
    print("band 0 at vd = 0 ran at 614.8 MHz at ff and 659.6 MHz at ff, 125 C and 1.71 V")
    assert bench.ring_ceiling_hz(0, 0.0) > 1.1 * 659.6e6
    assert bench.ring_ceiling_hz(0, -0.25) > bench.ring_ceiling_hz(0, -0.5)
    assert bench.ring_ceiling_hz(7, 0.8) > 1.03 * bench.ring_ceiling_hz(7, 0.5)


def test_ring_deck_runs_each_point_from_its_own_operating_point():
    text = bench.ring_deck(Corner(), "ring", [(0, -0.5), (7, 0.5)], common=1.0)
    stop, step = bench.ring_window(0, -0.5)
    assert f"tran {step / 4:.3e} {stop:.6e} 0 {step:.3e}" in text
    assert text.count("\ntran ") == 2 and text.count("destroy all") == 2
    assert "alter vcp dc=0.750000" in text and "alter vcn dc=1.250000" in text
    assert "alter vcp dc=1.250000" in text and "alter vcn dc=0.750000" in text
    assert "wrdata ring_1.txt v(ck)" in text
    assert "xdiv " not in text and "cck ck 0 20f" in text
    full = bench.ring_deck(Corner(), "ring", [(3, 0.0)], loads=bench.RING_FULL)
    assert "xdiv vdd 0 ck p4 p3 p2 p1 p0 div divider" in full
    print("band 5 sets band2 and band0 high")
    five = bench.ring_deck(Corner(), "ring", [(5, 0.0)])
    assert "alter vband2s dc=1.8" in five and "alter vband1s dc=0" in five and "alter vband0s dc=1.8" in five


def test_no_bench_script_imports_another():
    print("every script under benches/ imports only library modules")
    folder = bench.ROOT / "benches"
    scripts = {path.stem for path in folder.glob("*.py") if "__main__" in path.read_text()}
    assert {"loop", "loop_model", "spur", "vco", "drift", "ring_noise", "settling"} <= scripts
    for path in folder.glob("*.py"):
        imported = set(re.findall(r"^(?:import|from)\s+(\w+)", path.read_text(), re.M))
        assert not (imported & scripts) - {path.stem}, f"{path.name} imports {sorted(imported & scripts)}"


def test_retry_window_follows_the_first_run():
    print("a ring at 250 MHz under band 0's floor, one at 1.7 GHz over band 7's ceiling, one that never ran")
    slow = 2e-9 + np.arange(6) / 250e6
    stop, step = bench.retry_window(0, -0.5, slow)
    assert stop >= bench.RING_SETTLE + 12 / 200e6
    assert step == pytest.approx(bench.ring_window(0, -0.5)[1])
    fast = 2e-9 + np.arange(30) / 1.7e9
    stop, step = bench.retry_window(7, -0.5, fast)
    assert step == pytest.approx(1 / (64 * 1.25 * 1.7e9))
    assert stop == pytest.approx(bench.ring_window(7, -0.5)[0])
    stop, step = bench.retry_window(3, 0.0, np.array([3e-9]))
    first = bench.ring_window(3, 0.0)[0]
    assert stop == pytest.approx(bench.RING_SETTLE + 3 * (first - bench.RING_SETTLE))


def test_ring_deck_takes_each_point_window_when_given():
    text = bench.ring_deck(Corner(), "ring", [(0, -0.5), (7, 0.5)], windows=[(20e-9, 30e-12), (12e-9, 5e-12)])
    assert "tran 7.500e-12 2.000000e-08 0 3.000e-11" in text
    assert "tran 1.250e-12 1.200000e-08 0 5.000e-12" in text


def test_speed_scales_the_window_and_a_slow_rings_step():
    print("speed 0.68: the window's periods and the step grow by 1/0.68")
    stop, step = bench.ring_window(4, 0.25)
    slow_stop, slow_step = bench.ring_window(4, 0.25, speed=0.68)
    assert slow_stop - bench.RING_SETTLE == pytest.approx((stop - bench.RING_SETTLE) / 0.68)
    assert slow_step == pytest.approx(step / 0.68)
    print("speed 1.2: the window shrinks by 1/1.2 and the step stays")
    fast_stop, fast_step = bench.ring_window(4, 0.25, speed=1.2)
    assert fast_stop - bench.RING_SETTLE == pytest.approx((stop - bench.RING_SETTLE) / 1.2)
    assert fast_step == pytest.approx(step)


def test_a_ring_over_its_ceiling_runs_again_with_a_finer_step(tmp_path):
    print("band 0 at -0.5 V at 700 MHz, over its 600 MHz ceiling, beside band 3 at 0 V at 700 MHz")
    run = FakeRing(tmp_path, [[700e6, 700e6], [700e6]])
    found = bench.ring_frequencies(run, "ring", [(0, -0.5), (3, 0.0)])
    assert found[(0, -0.5)] == pytest.approx(700e6, rel=1e-3) and found[(3, 0.0)] == pytest.approx(700e6, rel=1e-3)
    again = [line for line in run.texts[1].splitlines() if line.startswith("tran ")]
    assert len(again) == 1 and float(again[0].split()[4]) == pytest.approx(1 / (64 * 1.25 * 700e6), rel=1e-3)
    print("one still over its new ceiling stops the bench")
    run = FakeRing(tmp_path, [[700e6], [900e6]])
    with pytest.raises(bench.BenchError):
        bench.ring_frequencies(run, "ring", [(0, -0.5)])


def test_a_ring_under_its_floor_runs_again_with_a_window_from_its_edges(tmp_path):
    print("band 4 at vd = 0 at 450 MHz, under its 525 MHz floor, then found over twelve periods of 360 MHz")
    run = FakeRing(tmp_path, [[450e6], [450e6]])
    assert bench.ring_frequencies(run, "ring", [(4, 0.0)])[(4, 0.0)] == pytest.approx(450e6, rel=1e-3)
    stop = float([line for line in run.texts[1].splitlines() if line.startswith("tran ")][0].split()[2])
    assert stop == pytest.approx(bench.RING_SETTLE + 12 / (0.8 * 450e6), rel=1e-3)
    print("a ring that stays still stops the bench")
    run = FakeRing(tmp_path, [[450e6], [1e6]])
    with pytest.raises(bench.BenchError):
        bench.ring_frequencies(run, "ring", [(4, 0.0)])
