"""Logic synthesis, plant arithmetic and bench runner tests."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))

from model.plant import PRESET_BOTTOM, Plant, detector_charge, load_table  # noqa: E402
from run_logic import RTL, parse_reset_output, run_reset_test, tally  # noqa: E402

HANG_GUARD_SECONDS = 600
PERIOD = 20e-9
ICP = 16.5e-6


def log(message):
    print(f"[logic] {message}", flush=True)


def table():
    """A plant table with round numbers, two volts of tuning and a linear ring."""
    return {
        "made_by": "tests/test_logic.py", "corner": "tt", "fref_hz": 50e6,
        "control_v": [-0.5, 0.0, 0.5],
        "band_hz": [[(400 + 100 * band) * 1e6 * (1 + 0.4 * vd) for vd in (-0.5, 0.0, 0.5)]
                    for band in range(8)],
        "icp_a": [ICP * (4 + code) / 8 for code in range(8)],
        "cs_f": 1.2e-12, "cz_f": 27e-12, "cp_f": 0.9e-12,
        "preset_v": {"mid": 0.0, "bottom": -0.5},
        "hold_drift_v_per_s": 500.0,
        "vd_limits": [-0.5, 0.5],
    }


def released(plant_table=None):
    plant = Plant(plant_table or table())
    plant.preset = 0
    return plant


# Synthesis

def test_yosys_reads_and_synthesises_the_logic(tmp_path):
    sources = " ".join(str(ROOT / "rtl" / name) for name in RTL)
    script = f"read_slang {sources}; synth -top planq_logic; stat"
    log("yosys: read_slang and synth -top planq_logic")
    result = subprocess.run(["yosys", "-q", "-l", str(tmp_path / "yosys.log"), "-p", script],
                            capture_output=True, text=True, cwd=tmp_path,
                            env=dict(os.environ, TMPDIR="/tmp"),
                            timeout=HANG_GUARD_SECONDS)
    text = (tmp_path / "yosys.log").read_text()
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    cells = [int(n) for n in re.findall(r"^\s+(\d+)\s+cells$", text, re.MULTILINE)]
    log(f"yosys: {cells[-1] if cells else 'no'} cells")
    assert cells and cells[-1] > 100
    assert "$_DLATCH" not in text, "the logic infers a latch"


# Detector charge

def test_charge_of_one_cycle_at_a_known_phase():
    # An edge 1 ns after the 90 degree point gives (Iup + Idn) times 1 ns
    charge = detector_charge(PERIOD / 4 + 1e-9, PERIOD, ICP, ICP)
    log(f"charge 1 ns late: {charge * 1e15:.2f} fC")
    assert charge == pytest.approx(2 * ICP * 1e-9, rel=1e-9)

    # Early edges pull down, and the lock point gives none
    assert detector_charge(PERIOD / 4 - 2e-9, PERIOD, ICP, ICP) == pytest.approx(-4 * ICP * 1e-9)
    assert detector_charge(PERIOD / 4, PERIOD, ICP, ICP) == pytest.approx(0, abs=1e-24)


def test_pump_mismatch_moves_only_the_offset():
    charge = detector_charge(PERIOD / 4, PERIOD, 1.05 * ICP, ICP)
    assert charge == pytest.approx(0.05 * ICP * PERIOD / 4)


def test_slipping_cycle_pulls_up_whatever_the_error():
    up = ICP * PERIOD / 4
    late = detector_charge(0.75 * PERIOD, PERIOD, ICP, ICP)
    missing = detector_charge(None, PERIOD, ICP, ICP)
    log(f"slipping cycles: {late * 1e15:.1f} fC and {missing * 1e15:.1f} fC")
    assert late == pytest.approx(up) and missing == pytest.approx(up)
    assert late > 0


# Filter and ring

def test_one_charge_steps_then_settles_on_the_integrator():
    plant = released()
    charge = 100e-15
    plant.end_cycle(PERIOD / 4 + charge / (2 * ICP))
    cz, cp = 27e-12, 0.9e-12
    log(f"100 fC: step {plant.vd * 1e3:.2f} mV, settles to {charge / (cz + cp) * 1e3:.3f} mV")
    assert plant.vd == pytest.approx(charge * cz / (cp * (cz + cp)), rel=1e-9)

    # Let the pole decay over idle cycles
    for _ in range(40):
        plant.idle_cycle()
    assert plant.vd == pytest.approx(charge / (cz + cp), rel=1e-6)


def test_end_cycle_integrates_the_detector_charge():
    plant = released()
    plant.end_cycle(PERIOD / 4 + 1e-9)
    expected = 2 * plant.pump_current() * 1e-9
    assert plant.integral == pytest.approx(expected / plant.cap_total)

    # Keep the pump open in the fault case
    plant = released()
    plant.pump_open = True
    assert plant.end_cycle(None) == 0.0 and plant.vd == 0.0


def test_zero_and_pole_sit_at_the_capacitor_ratios():
    plant = released()
    log(f"zero {plant.omega_zero / 2 / math.pi / 1e6:.3f} MHz, "
        f"pole {plant.omega_pole / 2 / math.pi / 1e6:.2f} MHz")
    assert plant.omega_zero / (2 * math.pi) == pytest.approx(0.354e6, rel=0.01)
    assert plant.omega_pole / (2 * math.pi) == pytest.approx(10.6e6, rel=0.01)


def test_presets_hold_and_drift():
    plant = released()
    plant.integral = 0.3
    plant.preset = PRESET_BOTTOM
    plant.end_cycle(None)
    assert plant.vd == -0.5

    # Drift 100 cycles at 500 V/s while held
    plant.preset = 0
    plant.hold = True
    for _ in range(100):
        plant.end_cycle(None)
    assert plant.vd == pytest.approx(-0.5 + 500.0 * 100 * PERIOD)


def test_ring_follows_the_band_table():
    plant = released()
    plant.band = 3
    assert plant.ring_hz(0.0) == pytest.approx(700e6)
    assert plant.ring_hz(0.25) == pytest.approx(700e6 * 1.1)
    plant.band = 7
    assert plant.ring_hz(-0.5) == pytest.approx(1100e6 * 0.8)


def test_table_reader_rejects_bad_tables(tmp_path):
    good = tmp_path / "good.json"
    good.write_text(json.dumps(table()))
    assert load_table(good)["corner"] == "tt"

    with pytest.raises(FileNotFoundError):
        load_table(tmp_path / "missing.json")

    broken = table()
    del broken["icp_a"]
    (tmp_path / "no_icp.json").write_text(json.dumps(broken))
    with pytest.raises(ValueError):
        load_table(tmp_path / "no_icp.json")

    short = table()
    short["band_hz"] = short["band_hz"][:7]
    (tmp_path / "short.json").write_text(json.dumps(short))
    with pytest.raises(ValueError):
        load_table(tmp_path / "short.json")

    (tmp_path / "garbled.json").write_text("{control_v: [")
    with pytest.raises(json.JSONDecodeError):
        load_table(tmp_path / "garbled.json")


# Bench runner

def test_reset_output_parser():
    good = "reset test: 10 samples\nunknown_outputs = 3\nreset_test_done\n"
    assert parse_reset_output(0, good) == 3
    with pytest.raises(RuntimeError):
        parse_reset_output(0, "unknown_outputs = 0\n")
    with pytest.raises(RuntimeError):
        parse_reset_output(1, good)
    with pytest.raises(RuntimeError):
        parse_reset_output(0, "unknown_outputs = none\nreset_test_done\n")


def test_tally_counts_failed_checks_and_missing_cases(tmp_path):
    record = {"case": "a", "figures": {},
              "checks": [{"check": "x", "passed": True, "detail": ""},
                         {"check": "y", "passed": False, "detail": ""}]}
    (tmp_path / "a.json").write_text(json.dumps(record))
    assert tally(tmp_path, ["a"], []) == 1
    assert tally(tmp_path, ["a", "b"], []) == 2
    assert tally(tmp_path, ["a"], ["a"]) == 2


def test_reset_test_flags_a_missing_reset(tmp_path):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    for name in RTL:
        (rtl / name).write_text((ROOT / "rtl" / name).read_text())
    log("reset test: clean RTL")
    assert run_reset_test(rtl, tmp_path) == 0

    # Remove the band's reset value
    source = (rtl / "sequencer.sv").read_text()
    broken = source.replace("      band            <= 3'd4;\n", "", 1)
    assert broken != source
    (rtl / "sequencer.sv").write_text(broken)
    unknown = run_reset_test(rtl, tmp_path)
    log(f"reset test: {unknown} output bits unknown without the band's reset")
    assert unknown >= 3


def test_bench_fails_without_its_plant_table(tmp_path):
    log("bench: running with a missing plant table")
    result = subprocess.run([sys.executable, str(ROOT / "tb" / "run_logic.py"),
                             "--plant", str(tmp_path / "missing.json"), "--work", str(tmp_path)],
                            capture_output=True, text=True, timeout=HANG_GUARD_SECONDS)
    assert result.returncode != 0
    assert "failures =" not in result.stdout
