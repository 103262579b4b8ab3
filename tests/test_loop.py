"""Loop bench checks."""

import types

import numpy as np
import pytest

import loop


def test_preset_check_takes_the_bottom_and_refuses_the_top(capsys):
    print("preset 10 at -0.50 and -0.445 V passes, at +0.50, 0 and -0.41 V stops the bench")
    loop.check_preset(-0.50)
    loop.check_preset(-0.445)
    with pytest.raises(SystemExit):
        loop.check_preset(0.50)
    with pytest.raises(SystemExit):
        loop.check_preset(0.0)
    with pytest.raises(SystemExit):
        loop.check_preset(-0.41)
    with pytest.raises(SystemExit):
        loop.check_preset(float("nan"))


def test_pull_in_counts_slips_between_release_and_end(capsys):
    print("two slips after the release, one before it and one past the end")
    period = loop.PERIOD
    edges = period * np.arange(20)
    lags = np.full(20, 90.0)
    lags[[2, 6, 9, 19]] = np.nan
    loop.report_pull_in(edges, lags, release=4.5 * period, end=18.5 * period)
    printed = capsys.readouterr().out
    assert "pull_in_slips = 2" in printed
    assert f"pull_in_us = {4.5 * period * 1e6:.3f}" in printed


def test_settled_window_gives_its_mean_and_a_drifting_one_its_worst_cycle(tmp_path, capsys):
    print("a steady window prints its mean lag's error, a drifting one its worst cycle's and its frequency error")

    class Folder:
        folder = tmp_path

    period = loop.PERIOD
    edges = period * np.arange(40)
    table = {"t": edges, "vcp": np.full(40, 1.0), "vcn": np.full(40, 1.0)}
    window = np.arange(40) >= 8
    steady = np.full(40, 87.0)
    loop.report_window(Folder, table, edges, steady, window, edges[window], 1 / period)
    assert "lock_error_deg = 3.000" in capsys.readouterr().out

    drifting = np.linspace(85.0, 89.0, 40)
    loop.report_window(Folder, table, edges, drifting, window, edges[window], 1 / period)
    printed = capsys.readouterr().out
    assert "settled = 0" in printed
    assert f"lock_error_deg = {90.0 - drifting[8]:.3f}" in printed
    assert "freq_error_ppm = 0.00" in printed

    slipping = drifting.copy()
    slipping[20] = np.nan
    loop.report_window(Folder, table, edges, slipping, window, edges[window], 1 / period)
    assert "lock_error_deg = nan" in capsys.readouterr().out


def test_filter_state_reads_every_node_and_refuses_a_missing_one():
    print("end values of the filter's nodes from a printed log, and one left out")
    run = types.SimpleNamespace(flat_filter=False)
    log = "\n".join(f"v({node})[last] = {0.5 + 0.01 * index:.6e}" for index, node in enumerate(loop.FILTER_STATE))
    state = loop.filter_state(run, log)
    assert state["vcp"] == pytest.approx(0.5)
    assert state[loop.FILTER_STATE[-1]] == pytest.approx(0.5 + 0.01 * (len(loop.FILTER_STATE) - 1))
    with pytest.raises(SystemExit):
        loop.filter_state(run, log.replace("v(xlf.cmc)", "v(xlf.other)"))


def test_filter_nodes_of_an_extracted_filter_are_flat():
    print("nested storage nodes take the extracted netlist's flat names")
    flat = loop.filter_nodes(types.SimpleNamespace(flat_filter=True))
    assert "xlf.xsp_r" in flat and "xlf.xcm_ntop" in flat
    assert "xlf.vcm" in flat and "vcp" in flat
    assert not any(node.count(".") > 1 for node in flat)
    assert loop.filter_nodes(types.SimpleNamespace(flat_filter=False)) == loop.FILTER_STATE


def test_lock_cycles_give_the_mean_lag_and_its_drift():
    print("ten cycles on a ramp from 92.0 to 92.9 degrees: mean 92.45, drift +0.9")
    lags = np.linspace(92.0, 92.9, 10)
    mean, drift = loop.lock_cycles(lags)
    assert mean == pytest.approx(92.45)
    assert drift == pytest.approx(0.9)
    mean, drift = loop.lock_cycles(lags[::-1])
    assert drift == pytest.approx(-0.9)


def test_lock_cycles_refuse_a_missing_divided_edge():
    print("a cycle without its divided edge stops the bench")
    lags = np.full(10, 93.0)
    lags[6] = np.nan
    with pytest.raises(SystemExit, match=r"\[6\]"):
        loop.lock_cycles(lags)
    with pytest.raises(SystemExit):
        loop.lock_cycles([])


def test_lock_fails_on_a_drift_over_one_degree(tmp_path, capsys):
    print("lock cycles drifting by +1.5 and -1.5 degrees fail after printing their figures, +0.5 passes")
    run, table, ref_rise = clock_record(tmp_path, offset_ppm=0.0, modulation_s=0.0)
    for drift in (1.5, -1.5):
        lags = 92.0 + np.linspace(0.0, drift, 10)
        returned = loop.report_lock(run, table, ref_rise, lags, 800e6)
        assert returned == pytest.approx(drift)
        with pytest.raises(SystemExit, match="drifts"):
            loop.hold_lock(returned)
        assert f"lag_drift_deg = {drift:.3f}" in capsys.readouterr().out
    loop.hold_lock(loop.report_lock(run, table, ref_rise, 92.0 + np.linspace(0.0, 0.5, 10), 800e6))
    with pytest.raises(SystemExit):
        loop.hold_lock(float("nan"))


def clock_record(folder, offset_ppm, modulation_s, cycles=10, target=800e6, supply_a=-3e-3, step=2e-12):
    """A run's record of ten reference cycles with the ring at target·(1 + offset) and a 50 MHz timing modulation."""
    run = types.SimpleNamespace(vdd=1.8, folder=folder)
    time = np.arange(0.0, cycles * loop.PERIOD + 5e-9, step)
    frequency = target * (1 + offset_ppm * 1e-6)
    # ring phase in cycles, advanced by a sinusoidal timing modulation
    phase = frequency * (time + modulation_s * np.sin(2 * np.pi * loop.FREF * time + 0.7))
    ring = np.where(np.mod(phase, 1.0) < 0.5, 1.8, 0.0)
    ref_rise = 1e-9 + loop.PERIOD * np.arange(cycles)
    table = {"t": time, "ck": ring, "supply": np.full(time.size, supply_a)}
    return run, table, ref_rise


def test_lock_figures_of_a_known_ring(tmp_path, capsys):
    print("ring 40 ppm fast with 6 ps of timing modulation at 50 MHz: spur near -36.5 dBc, power 5.4 mW")
    run, table, ref_rise = clock_record(tmp_path, offset_ppm=40.0, modulation_s=6e-12)
    loop.report_lock(run, table, ref_rise, np.full(10, 91.0), 800e6)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    # 6 ps at 800 MHz is 30.2 mrad of phase, a sideband of 20·log10(0.0151)
    assert float(printed["spur_dbc"]) == pytest.approx(20 * np.log10(2 * np.pi * 800e6 * 6e-12 / 2), abs=0.3)
    assert float(printed["spur_h2_dbc"]) < -60
    assert float(printed["freq_offset_ppm"]) == pytest.approx(40.0, abs=3.0)
    assert float(printed["freq_error_ppm"]) == pytest.approx(40.0, abs=3.0)
    assert float(printed["lock_error_deg"]) == pytest.approx(1.0)
    assert float(printed["power_mw"]) == pytest.approx(5.4)

    print("and 40 ppm slow gives a negative offset with the same error")
    run, table, ref_rise = clock_record(tmp_path, offset_ppm=-40.0, modulation_s=6e-12)
    loop.report_lock(run, table, ref_rise, np.full(10, 89.0), 800e6)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["freq_offset_ppm"]) == pytest.approx(-40.0, abs=3.0)
    assert float(printed["freq_error_ppm"]) == pytest.approx(40.0, abs=3.0)


def test_lock_figures_refuse_a_stopped_ring(tmp_path):
    print("a ring that gives no edge in the window stops the bench")
    run, table, ref_rise = clock_record(tmp_path, offset_ppm=0.0, modulation_s=0.0)
    table["ck"] = np.zeros_like(table["t"])
    with pytest.raises(SystemExit):
        loop.report_lock(run, table, ref_rise, np.full(10, 90.0), 800e6)


def test_vd_correction_from_a_known_frequency_error():
    print("a ring 2 MHz slow with 250 MHz/V needs +8 mV, 2 MHz fast -8 mV")
    assert loop.vd_correction(798e6, 800e6, 250e6) == pytest.approx(0.008)
    assert loop.vd_correction(802e6, 800e6, 250e6) == pytest.approx(-0.008)
    assert loop.vd_correction(800e6, 800e6, 125e6) == pytest.approx(0.0)
    for gain in (0.0, -250e6, float("nan")):
        with pytest.raises(SystemExit):
            loop.vd_correction(798e6, 800e6, gain)
    with pytest.raises(SystemExit):
        loop.vd_correction(float("nan"), 800e6, 250e6)


def test_shifted_moves_the_outputs_apart_and_keeps_the_rest():
    print("a correction of +20 mV raises vcp by 10 mV and lowers vcn by 10 mV")
    nodes = {"xcore.vcp": 1.07, "xcore.vcn": 0.92, "xcore.xlf.xp": 1.04, "xcore.ck": 1.8}
    moved = loop.shifted(nodes, 0.02)
    assert moved["xcore.vcp"] - moved["xcore.vcn"] == pytest.approx(0.17)
    assert moved["xcore.vcp"] + moved["xcore.vcn"] == pytest.approx(1.99)
    assert moved["xcore.xlf.xp"] == 1.04 and moved["xcore.ck"] == 1.8
    assert nodes["xcore.vcp"] == 1.07
    with pytest.raises(SystemExit):
        loop.shifted(nodes, float("nan"))


def test_settle_done_needs_a_whole_quiet_window():
    print("a flat window is settled; a drifting, slipping or short one is not")
    window = loop.SETTLE_WINDOW
    assert loop.settle_done(np.concatenate([np.linspace(105, 93, 20), np.full(window, 93.0)]))
    assert not loop.settle_done(np.linspace(100, 93, 3 * window))
    slipped = np.full(2 * window, 93.0)
    slipped[-2] = np.nan
    assert not loop.settle_done(slipped)
    assert not loop.settle_done(np.full(window - 1, 93.0))


def fake_chunks(monkeypatch, lag_of_cycle):
    """Stand in for the settling run's chunks with reference edges and lags from lag_of_cycle(cycle)."""
    calls = []

    def chunk(run, name, fit, word, phase, cycles, start_lines, reference_start, initial=None):
        first = len(calls) * cycles
        calls.append((name, phase, reference_start, start_lines))
        period = loop.PERIOD
        time = np.arange(0.0, reference_start + cycles * period, 10e-12)
        ref = np.where(np.mod(time - reference_start, period) < period / 2, 1.8, 0.0)
        ref[time < reference_start] = 0.0
        div = np.zeros_like(time)
        for cycle in range(cycles):
            lag = lag_of_cycle(first + cycle)
            if np.isfinite(lag):
                edge = reference_start + cycle * period + lag / 360 * period
                div[(time >= edge) & (time < edge + period / 2)] = 1.8
        table = {"t": time, "ref": ref, "div": div, "vcp": np.full(time.size, 1.07), "vcn": np.full(time.size, 0.92),
                 "supply": np.full(time.size, -1e-3)}
        state = {"vcp": 1.07, "vcn": 0.92}
        return table, state, phase + 12.25, reference_start + cycles * period - loop.CHUNK_START

    monkeypatch.setattr(loop, "settle_chunk", chunk)
    return calls


def test_settling_runs_chunks_until_its_lag_is_quiet(monkeypatch):
    print("a lag that settles in the second chunk ends the run there, each chunk from the last one's state")
    calls = fake_chunks(monkeypatch, lambda cycle: 93.0 + 12.0 * np.exp(-cycle / 2.0))
    run = types.SimpleNamespace(vdd=1.8, flat_filter=False)
    state, edges, lags, levels, _ = loop.settle(run, np.array([230e6, 800e6]), 16, 0.0, 1.0)
    assert len(calls) == 2
    assert lags.size == 2 * loop.SETTLE_CHUNK_CYCLES
    assert lags[0] == pytest.approx(105.0, abs=0.2)
    assert np.all(np.diff(edges) > 0)
    assert calls[1][2] == loop.CHUNK_START
    assert 0.0 <= calls[1][1] < 1.0
    assert calls[1][3] == loop.state_start(state)


def test_settling_run_fails_after_its_last_chunk(monkeypatch):
    print("a lag that keeps drifting, or keeps slipping, stops the bench after the last chunk")
    run = types.SimpleNamespace(vdd=1.8, flat_filter=False)
    calls = fake_chunks(monkeypatch, lambda cycle: 100.0 - 0.1 * cycle)
    with pytest.raises(SystemExit, match="not settled"):
        loop.settle(run, np.array([230e6, 800e6]), 16, 0.0, 1.0)
    assert len(calls) == loop.SETTLE_CHUNKS
    calls = fake_chunks(monkeypatch, lambda cycle: np.nan if cycle % 5 == 4 else 93.0)
    with pytest.raises(SystemExit, match="not settled"):
        loop.settle(run, np.array([230e6, 800e6]), 16, 0.0, 1.0)


def test_probe_cycles_and_the_correction_from_the_last(tmp_path):
    print("a probe record of a ring 5 MHz slow with 30 ps at 50 MHz gives 795 MHz and each cycle's mean vd and common mode")
    run, table, ref_rise = clock_record(tmp_path, offset_ppm=-6250.0, modulation_s=30e-12, cycles=4, step=0.25e-12)
    start = ref_rise[1]
    table = {key: value[table["t"] <= start + 2.9 * loop.PERIOD] for key, value in table.items()}
    table["vcp"] = 1.0 + 0.08 + 0.01 * (table["t"] > start + 1.5 * loop.PERIOD)
    table["vcn"] = np.full(table["t"].size, 0.92)
    edges = start + loop.PERIOD * np.arange(3)
    cycles = loop.closed_cycles(run, table, edges)
    assert len(cycles) == 2
    assert [frequency for frequency, _, _ in cycles] == pytest.approx([795e6, 795e6], rel=5e-6)
    assert [vd for _, vd, _ in cycles] == pytest.approx([0.16, 0.165], abs=5e-4)
    assert [common for _, _, common in cycles] == pytest.approx([1.0, 1.0025], abs=3e-4)

    print("a ring of 250 MHz/V reaching 800 MHz at a cycle-mean vd of 0.17 V, each probe's first cycle 0.14 V over its correction")
    def probe(delta, drift=0.002, gain=250e6):
        first = delta + 0.14
        return (delta, first, [(first + drift * k, 800e6 + gain * (first + drift * k - 0.17)) for k in range(1, 5)])
    assert loop.lock_correction([probe(0.0)], 800e6, 250e6) == pytest.approx(0.03)
    assert loop.lock_correction([probe(0.0), probe(0.02)], 800e6, 250e6) == pytest.approx(0.03)
    print("a line under half the fitted Kvco falls back to the fitted Kvco through the cycles' mean")
    flat = probe(0.0, gain=50e6)
    mean_vd = np.mean([vd for vd, _ in flat[2]])
    mean_frequency = np.mean([frequency for _, frequency in flat[2]])
    assert loop.lock_correction([flat], 800e6, 250e6) == pytest.approx(
        mean_vd + (800e6 - mean_frequency) / 250e6 - 0.14)
    print("the last probe's cycles from the sixth on, 1 MHz slow, move its correction by 1 MHz over the line's gain")
    def on_line(vd):
        return (vd, 800e6 + 250e6 * (vd - 0.175))
    early = (0.0, 0.14, [on_line(0.15 + 0.002 * k) for k in range(1, 5)])
    late = (0.03, 0.17, [on_line(0.17 + 0.0002 * k) for k in range(1, 5)] + [on_line(0.171)] * 4)
    assert loop.lock_correction([early, late], 800e6, 250e6, settled_from=6) == pytest.approx(0.034)
    with pytest.raises(SystemExit):
        loop.lock_correction([probe(0.0)], 800e6, 250e6, settled_from=6)
    print("one cycle, or cycles at one vd, take the fitted Kvco")
    assert loop.lock_correction([(0.0, 0.14, [(0.15, 795e6)])], 800e6, 250e6) == pytest.approx(0.03)
    with pytest.raises(SystemExit):
        loop.lock_correction([(0.0, 0.14, [(0.15, float("nan"))])], 800e6, 250e6)
    with pytest.raises(SystemExit):
        loop.lock_correction([(0.0, 0.14, [])], 800e6, 250e6)

    print("a record that stops before its last reference edge's cycle ends gives no frequency")
    short = {key: value[table["t"] <= start + 1.9 * loop.PERIOD] for key, value in table.items()}
    with pytest.raises(SystemExit):
        loop.closed_cycles(run, short, edges)
    with pytest.raises(SystemExit):
        loop.closed_cycles(run, table, edges[:1])


def test_regular_edge_skips_the_dividers_start():
    print("divided periods of 8, 24 and 16 ring cycles: the reference starts on the edge that ends the first 16")
    ring = 1.25e-9 * np.arange(1, 80)
    div = ring[[4, 12, 36, 52]]
    assert list(measure_counts(div, ring)) == [8, 24, 16]
    assert loop.regular_edge(div, ring, 16, 0.0) == pytest.approx(div[3])
    assert loop.regular_edge(div, ring, 16, div[3] + 1e-12) is None
    assert loop.regular_edge(div[:3], ring, 16, 0.0) is None
    print("a divider counting 16 from the start gives the first edge after the lead that ends a period")
    div = ring[[3, 19, 35, 51]]
    assert loop.regular_edge(div, ring, 16, 0.0) == pytest.approx(div[1])
    assert loop.regular_edge(div, ring, 16, 30e-9) == pytest.approx(div[2])
    assert loop.regular_edge([], ring, 16, 0.0) is None
    assert loop.regular_edge(div[:1], ring, 16, 0.0) is None


def measure_counts(div, ring):
    return loop.measure.cycle_counts(div, ring)


def write_raw(path, names, rows):
    """A binary raw file in ngspice's layout, time first."""
    header = ["Title: * test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(rows, dtype="<f8").tobytes())


def test_end_nodes_reads_the_last_point_of_the_core(tmp_path):
    print("three points of a raw file: the core's nodes at the last, without device nodes, currents or bench sources")
    names = [("time", "time"), ("v(xcore.vcp)", "voltage"), ("v(xcore.xdiv.q1)", "voltage"), ("v(div)", "voltage"),
             ("v(m.xcore.xm1.msky130_fd_pr__nfet_01v8#body)", "voltage"), ("i(vcore)", "current"),
             ("v(refs)", "voltage")]
    rows = [[0, 1.0, 0.1, 0.0, 0.3, -1e-3, 0.0], [1e-9, 1.05, 0.2, 1.8, 0.3, -2e-3, 1.8],
            [2e-9, 1.07, 1.7, 0.9, 0.3, -3e-3, 0.0]]
    write_raw(tmp_path / "end.raw", names, rows)
    end, nodes = loop.end_nodes(tmp_path / "end.raw")
    assert end == pytest.approx(2e-9)
    assert nodes == {"xcore.vcp": 1.07, "xcore.xdiv.q1": 1.7, "div": 0.9}

    print("and at the last point at or before a time")
    assert loop.end_nodes(tmp_path / "end.raw", 1.5e-9) == (pytest.approx(1e-9), {"xcore.vcp": 1.05, "xcore.xdiv.q1": 0.2,
                                                                                   "div": 1.8})
    assert loop.end_nodes(tmp_path / "end.raw", 1e-9)[0] == pytest.approx(1e-9)
    with pytest.raises(SystemExit):
        loop.end_nodes(tmp_path / "end.raw", -1e-9)

    print("a cut file, a file without binary data and one without the core fail")
    data = (tmp_path / "end.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-8])
    with pytest.raises(SystemExit):
        loop.end_nodes(tmp_path / "cut.raw")
    (tmp_path / "text.raw").write_bytes(data.replace(b"Binary:", b"Values:"))
    with pytest.raises(SystemExit):
        loop.end_nodes(tmp_path / "text.raw")
    write_raw(tmp_path / "bench.raw", [names[0], names[6]], [[0, 0.0], [1e-9, 1.8]])
    with pytest.raises(SystemExit):
        loop.end_nodes(tmp_path / "bench.raw")


def test_restart_time_stands_ahead_of_the_last_regular_divided_edge():
    print("divided edges every 16 ring edges of 1.25 ns after a short first period; 6.8 ns ahead of the last")
    ring = 1.25e-9 * np.arange(1, 40)
    div = ring[[3, 9, 25]] + 0.3e-9
    end = ring[38]
    assert loop.restart_time(div, ring, 16, 6.8e-9, end) == pytest.approx(div[2] - 6.8e-9)
    print("an edge too close to the start for a settled ring, or none regular, leaves the record's end")
    assert loop.restart_time(div[:2], ring, 16, 6.8e-9, end) == end
    assert loop.restart_time(div, ring, 16, div[2] - loop.RING_SETTLE + 1e-12, end) == end
    print("nor does a restart after the record's end stand")
    assert loop.restart_time(div, ring, 16, 6.8e-9, div[2] - 7e-9) == div[2] - 7e-9


def test_next_divided_edge_counts_the_ring_from_the_last_one():
    print("divided edges 0.3 ns after every 16th ring edge; the record ends 5 ring cycles after the last")
    ring = 1.25e-9 * np.arange(1, 40)
    div = ring[[3, 19]] + 0.3e-9
    end = ring[24] + 0.1e-9
    predicted = loop.next_divided_edge(div, ring, 16, end, 800e6)
    assert predicted == pytest.approx(ring[35] + 0.3e-9)
    print("and a ring 1 % faster from the end brings it 11 edges' worth of 1 % sooner")
    faster = loop.next_divided_edge(div, ring, 16, end, 808e6)
    assert faster == pytest.approx(ring[24] + 11 / 808e6 + 0.3e-9)
    print("no divided edge before the end fails, and so does a count past the word")
    with pytest.raises(SystemExit):
        loop.next_divided_edge(div, ring, 16, ring[2], 800e6)
    with pytest.raises(SystemExit):
        loop.next_divided_edge(div[:1], ring, 16, ring[38], 800e6)


def test_reference_moves_its_edges_earlier_from_the_step():
    print("a reference of 4 cycles from 3 ns with edges 0.5 ns earlier from cycle 2 on")
    line = loop.reference_source(3e-9, (2, 4, 0.5e-9))
    values = [float(word) if "{" not in word else 1.8 for word in line.split("pwl(")[1].rstrip(")").split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    rising = times[1:][(levels[:-1] == 0) & (levels[1:] == 1.8)]
    assert rising == pytest.approx(3e-9 + 100e-12 + np.array([0, 20, 39.5, 59.5, 79.5]) * 1e-9)
    assert np.all(np.diff(times) > 0)
    print("and with no step a plain pulse from its first edge")
    assert loop.reference_source(3e-9, None).startswith("vref refs 0 pulse(0 {vdd} 3.000000e-09")
