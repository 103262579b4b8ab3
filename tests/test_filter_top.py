"""Loop filter's highest control voltage."""

import numpy as np
import pytest

import blocks
from bench import PERIOD

RISE = 2e-9


def pumped_record(cycles=6, top=1.6, ripple=0.1, creep=0.002, vcn=0.012):
    """vcp and vcn of a filter pumped up each cycle, sampled densely on its kicks and sparsely between them.

    vd rises by ripple over each cycle's first 2 ns, holds, and falls back over its last 2 ns, so the kick adds
    0.9 ripple to its time-weighted mean but about half of ripple to a plain mean of the samples. vd also rises
    by creep every cycle.
    """
    start = blocks.HIGHEST_START
    time = [np.arange(0.0, start, 0.5e-9)]
    for cycle in range(cycles):
        begin = start + cycle * PERIOD
        time += [begin + np.arange(0.0, RISE, 10e-12), begin + np.arange(RISE, PERIOD - RISE, 1e-9),
                 begin + PERIOD - RISE + np.arange(0.0, RISE, 10e-12)]
    stop = start + cycles * PERIOD
    time = np.append(np.concatenate(time), stop)
    phase = np.mod(time - start, PERIOD)
    shape = np.minimum(np.minimum(phase / RISE, 1.0), (PERIOD - phase) / RISE)
    vd = top + ripple * shape + creep * (time - start) / PERIOD
    return time, vd + vcn, np.full_like(time, vcn), stop


def test_top_reads_the_time_weighted_mean_and_its_creep():
    print("vd 1.6 V with a 0.1 V kick each cycle, rising 2 mV a cycle, samples dense on the kicks")
    time, vcp, vcn, stop = pumped_record()
    vd, high, low, creep = blocks.highest_reading(time, vcp, vcn, stop)
    middle = (stop - PERIOD - blocks.HIGHEST_START) / PERIOD
    assert vd == pytest.approx(1.6 + 0.09 + 0.002 * middle, abs=1e-6)
    assert high == pytest.approx(vd + 0.012, abs=1e-6) and low == pytest.approx(0.012, abs=1e-9)
    assert creep == pytest.approx(0.002, abs=1e-6)
    vd_falling, *_, creep_falling = blocks.highest_reading(*pumped_record(creep=-0.004))
    assert creep_falling == pytest.approx(-0.004, abs=1e-6) and vd_falling < vd


def test_top_window_mean_of_a_ramp():
    time = np.array([0.0, 1e-9, 3e-9, 4e-9])
    value = np.array([0.0, 1.0, 3.0, 4.0])
    assert blocks.window_mean(time, value, 0.5e-9, 3.5e-9) == pytest.approx(2.0)
    assert blocks.window_mean(time, value, 1e-9, 2e-9) == pytest.approx(1.5)
    with pytest.raises(blocks.BlockError):
        blocks.window_mean(time, value, 2e-9, 5e-9)
    with pytest.raises(blocks.BlockError):
        blocks.window_mean(time, value, 2e-9, 2e-9)


def test_top_refuses_a_swapped_short_unsettled_or_garbled_record():
    print("outputs swapped, a record that ends early, a filter still slewing, and a nan")
    time, vcp, vcn, stop = pumped_record()
    with pytest.raises(blocks.BlockError):
        blocks.highest_reading(time, vcn, vcp, stop)
    with pytest.raises(blocks.BlockError):
        blocks.highest_reading(time, vcp, vcn, stop + 1e-9)
    with pytest.raises(blocks.BlockError):
        blocks.highest_reading(*pumped_record(creep=0.02))
    vcp = vcp.copy()
    vcp[-5] = np.nan
    with pytest.raises(blocks.BlockError):
        blocks.highest_reading(time, vcp, vcn, stop)
