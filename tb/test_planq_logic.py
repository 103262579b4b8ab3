"""Planq logic bench cases."""

import json
import os
import sys
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, Timer

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))

from logic_cases import FRACTIONAL_WORDS, HOT_WORDS, INTEGER_WORDS  # noqa: E402
from logic_loop import PERIOD_PS, WINDOW_PS, Loop  # noqa: E402
from model.mash import MODULUS, PIPELINE_EDGES, mash_p  # noqa: E402
from model.plant import PRESET_BOTTOM, PRESET_MID, Plant, load_table  # noqa: E402

TABLE = load_table(os.environ["PLANQ_PLANT_TABLE"])
# the plant at ff, 125 C and 1.89 V, where the ring runs fastest and band 0 starts furthest above 600 MHz
HOT_TABLE = load_table(os.environ["PLANQ_PLANT_HOT"])
RESULTS = Path(os.environ["PLANQ_LOGIC_RESULTS"])
FREF = float(TABLE["fref_hz"])

CTRL, WORD_INT, WORD_FRAC, ICP, STATUS, COUNT = range(6)
ENABLE = 0x1
FRAC = 0x2

LOCK_LIMIT_US = 60.0
# the sequencer's wait for the ring's filtered bias lines after reset or enable
WARMUP_US = 4096 * 0.02
TARGET_TOLERANCE = 0.005
TRUSTED_TOLERANCE = 0.015
TRUSTED_AVERAGE = 16
MASH_EDGES = 2000
MASH_SEARCH = 200
REF_LOST_LIMIT = 8
STOP_US = 200.0


def us(time_ps):
    return time_ps * 1e-6


class Case:
    """Named checks of one bench case."""

    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.checks = []
        self.figures = {}

    def check(self, label, passed, detail=""):
        passed = bool(passed)
        self.checks.append({"check": label, "passed": passed, "detail": detail})
        verdict = "pass" if passed else "FAIL"
        self.dut._log.info(f"[{self.name}] {verdict} {label} {detail}")

    def figure(self, label, value):
        self.figures[label] = value
        self.dut._log.info(f"[{self.name}] {label} = {value}")

    def save(self, loop):
        self.check("no unknown output while driven", not loop.unknown,
                   ", ".join(sorted(loop.unknown)))
        RESULTS.mkdir(parents=True, exist_ok=True)
        if os.environ.get("PLANQ_LOGIC_TRACE"):
            self.save_trace(loop)
        record = {"case": self.name, "checks": self.checks, "figures": self.figures}
        (RESULTS / f"{self.name}.json").write_text(json.dumps(record, indent=1))

    def save_trace(self, loop):
        """Write one line per reference cycle for inspection."""
        fields = ("time", "state", "band", "preset", "sel", "locked", "trusted", "ref_lost",
                  "cal_fail", "hold", "freq", "vd")
        lines = [",".join(fields)]
        for sample in loop.trace:
            lines.append(",".join(str(getattr(sample, field)) for field in fields))
        (RESULTS / f"{self.name}.csv").write_text("\n".join(lines) + "\n")


# Bench steps

async def begin(dut, name, scale=1.0, pump_open=False, table=TABLE):
    """Start a fresh plant and loop, reset the logic and return the case."""
    plant = Plant(table)
    plant.scale = scale
    plant.pump_open = pump_open
    loop = Loop(dut, plant)
    dut.rst_n.value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    await Timer(1, unit="ps")
    loop.task = cocotb.start_soon(loop.run())
    await Timer(5 * PERIOD_PS, unit="ps")
    dut.rst_n.value = 1
    loop.release_time = loop.now
    dut._log.info(f"[{name}] reset released at {us(loop.now):.2f} us")

    # Wait out the reset synchroniser, which drops writes in its first two cycles
    await Timer(4 * PERIOD_PS, unit="ps")
    return Case(dut, name), loop


async def finish(case, loop):
    loop.task.cancel()
    case.save(loop)


async def write(dut, address, data):
    await FallingEdge(dut.ref_clk)
    dut.reg_addr.value = address
    dut.reg_wdata.value = data
    dut.reg_we.value = 1
    await FallingEdge(dut.ref_clk)
    dut.reg_we.value = 0


async def read(dut, address):
    await FallingEdge(dut.ref_clk)
    dut.reg_addr.value = address
    await Timer(1, unit="ps")
    return int(dut.reg_rdata.value)


async def set_word(dut, word_int, word_frac=0, frac=False):
    await write(dut, WORD_FRAC, word_frac)
    await write(dut, WORD_INT, word_int)
    await write(dut, CTRL, ENABLE | (FRAC if frac else 0))


async def wait_for(loop, condition, limit_ps):
    """Step whole reference cycles until condition holds, and return the time or None."""
    end = loop.now + limit_ps
    while loop.now < end:
        await Timer(PERIOD_PS, unit="ps")
        if condition(loop.trace[-1]):
            return loop.now
    return None


async def run_for(loop, duration_ps):
    await Timer(int(duration_ps), unit="ps")


def samples_since(loop, start_ps, end_ps=None):
    return [s for s in loop.trace if s.time >= start_ps and (end_ps is None or s.time <= end_ps)]


def nearest_band(target_hz, table=TABLE):
    """Band whose frequency at the mid preset is nearest the target."""
    mid = float(table["preset_v"]["mid"])
    errors = [abs(float(np.interp(mid, table["control_v"], row)) - target_hz)
              for row in table["band_hz"]]
    return errors.index(min(errors))


def off_target_trusted(samples, target_hz):
    """Cycles in which trusted is high while the ring's recent mean is off target."""
    bad = []
    for index, sample in enumerate(samples):
        if sample.trusted:
            recent = samples[max(0, index - TRUSTED_AVERAGE + 1):index + 1]
            mean = sum(s.freq for s in recent) / len(recent)
            if abs(mean / target_hz - 1) > TRUSTED_TOLERANCE:
                bad.append((sample.time, mean))
    return bad


def preset_order(samples):
    """Preset codes in the order they appear, each run counted once."""
    order = []
    for sample in samples:
        if not order or order[-1] != sample.preset:
            order.append(sample.preset)
    return order


def mean_freq(samples):
    return sum(s.freq for s in samples) / max(1, len(samples))


async def lock_at(case, loop, word_int, word_frac=0, frac=False):
    """Set a word after reset, wait for trusted and check the time from reset."""
    dut = case.dut
    await set_word(dut, word_int, word_frac, frac)
    target = FREF * (word_int + word_frac / 65536)
    trusted_at = await wait_for(loop, lambda s: s.trusted, int((WARMUP_US + 2 * LOCK_LIMIT_US) * 1e6))
    case.check("trusted comes", trusted_at is not None, f"word {word_int} + {word_frac}/65536")
    if trusted_at is None:
        return target, None
    lock_us = us(trusted_at - loop.release_time)
    case.figure("lock_us", round(lock_us, 2))
    case.check(f"lock within {WARMUP_US + LOCK_LIMIT_US:.0f} us", lock_us <= WARMUP_US + LOCK_LIMIT_US, f"{lock_us:.2f} us")
    return target, trusted_at


def check_locked_run(case, loop, target, start_ps, end_ps):
    """Check a locked stretch: frequency, no ref_lost, no loss of lock."""
    samples = samples_since(loop, start_ps, end_ps)
    mean = mean_freq(samples)
    error = mean / target - 1
    case.figure("locked_error_ppm", round(error * 1e6, 1))
    case.check("locked frequency at target", abs(error) <= TARGET_TOLERANCE,
               f"{mean / 1e6:.3f} MHz against {target / 1e6:.3f} MHz")
    case.check("no ref_lost while locked", not any(s.ref_lost for s in samples))
    case.check("locked and trusted hold", all(s.locked and s.trusted and s.sel for s in samples))
    case.check("hold stays low", not any(s.hold for s in samples))


def check_mash(case, loop, word_int, word_frac):
    """Compare the divider's moduli with the MASH reference model from its start."""
    recorded = loop.p_log
    model = [int(value) for value in mash_p(word_int, word_frac, length=MASH_EDGES)]
    start = next((offset for offset in range(min(MASH_SEARCH, len(recorded) - MASH_EDGES))
                  if recorded[offset:offset + MASH_EDGES] == model), None)
    case.check(f"moduli match the MASH model over {MASH_EDGES} edges", start is not None,
               f"{len(recorded)} edges recorded")
    case.check("moduli within 11 to 22", recorded and 11 <= min(recorded) and max(recorded) <= 22,
               f"{min(recorded, default=0)} to {max(recorded, default=0)}")
    if start is not None:
        # The carries telescope, so the sum of y stays within one count of N times F
        # from the first step that leaves the pipeline
        run = recorded[start + PIPELINE_EDGES:]
        error = sum(run) - len(run) * (word_int + word_frac / MODULUS)
        case.figure("mash_sum_error", round(error, 3))
        case.check("mean modulus equals the word", abs(error) <= 1,
                   f"{error:+.3f} counts over {len(run)} edges")


# Cases

async def cold_start(dut, name, word_int, word_frac=0, frac=False, table=TABLE):
    case, loop = await begin(dut, name, table=table)
    loop.record_p = frac
    target, trusted_at = await lock_at(case, loop, word_int, word_frac, frac)
    if trusted_at is not None:
        await run_for(loop, 2 * WINDOW_PS)
        check_locked_run(case, loop, target, trusted_at, loop.now)

        # Check the search and release
        before = samples_since(loop, loop.release_time, trusted_at)
        band = loop.trace[-1].band
        expected = nearest_band(target, table)
        case.check("band nearest the target at the mid preset", band == expected,
                   f"band {band}, nearest {expected}")
        order = preset_order(before)
        case.check("released from the bottom", order[-3:] == [PRESET_MID, PRESET_BOTTOM, 0],
                   f"preset codes {order}")
        case.check("output on ref until lock", all(s.locked for s in before if s.sel))
        if frac:
            check_mash(case, loop, word_int, word_frac)

    case.check("no cal_fail", not any(s.cal_fail for s in loop.trace))
    bad = off_target_trusted(loop.trace, target)
    case.check("trusted never off target", not bad, f"{len(bad)} cycles")
    await finish(case, loop)


def make_cold_start(word_int, word_frac=0, frac=False, hot=False):
    label = (f"{word_int}" if not frac else f"{word_int}_{word_frac:04x}") + ("_ff_hot" if hot else "")

    async def test(dut):
        await cold_start(dut, f"cold_start_{label}", word_int, word_frac, frac, HOT_TABLE if hot else TABLE)

    test.__name__ = f"cold_start_{label}"
    test.__qualname__ = test.__name__
    return cocotb.test()(test)


for word in INTEGER_WORDS:
    globals()[f"cold_start_{word}"] = make_cold_start(word)

for word, fraction in FRACTIONAL_WORDS:
    globals()[f"cold_start_{word}_{fraction:04x}"] = make_cold_start(word, fraction, True)

for word in HOT_WORDS:
    globals()[f"cold_start_{word}_ff_hot"] = make_cold_start(word, hot=True)


@cocotb.test()
async def no_band_holds(dut):
    case, loop = await begin(dut, "no_band_holds", scale=0.5)
    await set_word(dut, 20)
    failed_at = await wait_for(loop, lambda s: s.cal_fail, int(WARMUP_US * 1e6) + 12 * WINDOW_PS)
    case.check("cal_fail set", failed_at is not None)
    if failed_at is not None:
        case.figure("cal_fail_us", round(us(failed_at - loop.release_time), 2))
    await run_for(loop, 4 * WINDOW_PS)
    samples = samples_since(loop, loop.release_time)
    case.check("output stays on ref", not any(s.sel for s in samples))
    case.check("loop never released", not any(s.preset == 0 for s in samples))
    case.check("never locked or trusted", not any(s.locked or s.trusted for s in samples))
    case.check("cal_fail stays", all(s.cal_fail for s in samples_since(loop, failed_at or loop.now)))
    await finish(case, loop)


@cocotb.test()
async def lock_never_comes(dut):
    case, loop = await begin(dut, "lock_never_comes", pump_open=True)
    await set_word(dut, 16)
    failed_at = await wait_for(loop, lambda s: s.cal_fail, int(WARMUP_US * 1e6) + 30 * WINDOW_PS)
    case.check("cal_fail set", failed_at is not None)
    samples = samples_since(loop, loop.release_time)
    releases = sum(1 for a, b in zip(samples, samples[1:]) if a.preset != 0 and b.preset == 0)
    searches = sum(1 for a, b in zip(samples, samples[1:])
                   if a.state != 2 and b.state == 2)
    case.figure("releases", releases)
    case.check("two releases with a new search between", releases == 2 and searches == 2,
               f"{releases} releases, {searches} searches")
    if failed_at is not None:
        case.figure("cal_fail_us", round(us(failed_at - loop.release_time), 2))
        await run_for(loop, 2 * WINDOW_PS)
    samples = samples_since(loop, loop.release_time)
    case.check("output stays on ref", not any(s.sel for s in samples))
    case.check("never trusted", not any(s.trusted for s in samples))
    await finish(case, loop)


@cocotb.test()
async def loss_of_lock(dut):
    case, loop = await begin(dut, "loss_of_lock")
    target, trusted_at = await lock_at(case, loop, 16)
    if trusted_at is not None:
        await run_for(loop, WINDOW_PS)

        # Open the pump and pull the ring 6 % high
        loop.plant.pump_open = True
        loop.plant.scale = 1.06
        disturbed = loop.now
        lost_at = await wait_for(loop, lambda s: not s.locked, 3 * WINDOW_PS)
        case.check("lock lost", lost_at is not None)
        loop.plant.pump_open = False
        loop.plant.scale = 1.0
        if lost_at is not None:
            case.figure("loss_detect_us", round(us(lost_at - disturbed), 2))
            case.check("lost within two windows", lost_at - disturbed <= 2 * WINDOW_PS + 20 * PERIOD_PS,
                       f"{us(lost_at - disturbed):.2f} us")
            await run_for(loop, 2 * PERIOD_PS)
            case.check("output back on ref", loop.trace[-1].sel == 0 and not loop.trace[-1].trusted)
            relock = await wait_for(loop, lambda s: s.trusted, int((WARMUP_US + 2 * LOCK_LIMIT_US) * 1e6))
            case.check("relocks", relock is not None)
            if relock is not None:
                case.figure("relock_us", round(us(relock - lost_at), 2))
                between = samples_since(loop, lost_at, relock)
                order = preset_order(between)
                case.check("new search and release from the bottom",
                           any(s.state == 2 for s in between) and order[-2:] == [PRESET_BOTTOM, 0],
                           f"preset codes {order}")
                await run_for(loop, WINDOW_PS)
                check_locked_run(case, loop, target, relock, loop.now)
    await finish(case, loop)


def check_ref_lost_cycles(case, loop):
    """Count the div cycles from the first missing ref edge to ref_lost, and check them."""
    edges = sum(1 for t in loop.div_times if loop.first_missing_rise < t <= loop.ref_lost_time)
    case.figure("ref_lost_div_cycles", edges)
    case.check(f"ref_lost within {REF_LOST_LIMIT} div cycles", edges <= REF_LOST_LIMIT,
               f"{edges} div cycles after the first missing ref edge")


async def ref_stopped(dut, name, level, word_frac=0):
    case, loop = await begin(dut, name)
    frac = word_frac != 0
    target, trusted_at = await lock_at(case, loop, 16, word_frac, frac)
    if trusted_at is not None:
        await run_for(loop, WINDOW_PS)
        loop.record_div = True
        loop.ref_mode = level
        stopped = loop.now
        await run_for(loop, 40 * PERIOD_PS)
        case.check("ref_lost set", loop.ref_lost_time is not None)
        if loop.ref_lost_time is not None:
            check_ref_lost_cycles(case, loop)
            case.figure("ref_lost_ns", round((loop.ref_lost_time - loop.first_missing_rise) / 1e3, 1))
        after = samples_since(loop, stopped + 20 * PERIOD_PS)
        case.check("hold asserted", all(s.hold for s in after))
        case.check("locked and trusted cleared", not any(s.locked or s.trusted for s in after))
        case.check("ref_lost stays", all(s.ref_lost for s in after))
    return case, loop, target


@cocotb.test()
async def ref_stopped_high(dut):
    case, loop, _ = await ref_stopped(dut, "ref_stopped_high", "high")
    await finish(case, loop)


@cocotb.test()
async def ref_stopped_low(dut):
    case, loop, _ = await ref_stopped(dut, "ref_stopped_low", "low", word_frac=0x4000)
    await finish(case, loop)


@cocotb.test()
async def ref_returns_drifted(dut):
    case, loop, target = await ref_stopped(dut, "ref_returns_drifted", "high")
    plant = loop.plant
    if loop.ref_lost_time is not None:
        # Drift vd so that the ring runs 10 % high after 200 us
        low, high = TABLE["vd_limits"]
        wanted = 1.10 * target
        for _ in range(60):
            middle = (low + high) / 2
            low, high = (middle, high) if plant.ring_hz(middle) < wanted else (low, middle)
        remaining_ps = int(loop.first_missing_rise + STOP_US * 1e6 - loop.now)
        plant.drift = (low - plant.vd) / (remaining_ps * 1e-12)
        await Timer(remaining_ps, unit="ps")
        drifted = plant.ring_hz() / target - 1
        case.figure("drift_pct", round(100 * drifted, 2))
        case.check("ring drifted 10 % high", abs(drifted - 0.10) < 0.01, f"{100 * drifted:.2f} %")
        plant.drift = float(TABLE["hold_drift_v_per_s"])

        # Return the reference
        loop.ref_mode = "run"
        returned = loop.now
        relock = await wait_for(loop, lambda s: s.trusted, int((WARMUP_US + 2 * LOCK_LIMIT_US) * 1e6))
        case.check("relocks after return", relock is not None)
        samples = samples_since(loop, returned)
        back = next((s for s in samples if s.sel == 0), None)
        case.check("output back on ref at return",
                   back is not None and back.time - returned <= 8 * PERIOD_PS,
                   "" if back is None else f"{(back.time - returned) / PERIOD_PS:.0f} ref cycles")
        drop = next((index for index, s in enumerate(samples) if not s.hold), None)
        case.check("filter preset before hold drops",
                   drop is not None and drop > 0 and samples[drop - 1].preset == PRESET_MID
                   and samples[drop].preset == PRESET_MID,
                   "" if drop is None else f"preset {samples[drop - 1].preset} before hold drops")
        if drop is not None:
            case.figure("hold_release_ns", round((samples[drop].time - returned) / 1e3, 1))
        if relock is not None:
            case.figure("relock_us", round(us(relock - returned), 2))
            order = preset_order(samples_since(loop, returned, relock))
            case.check("search and release from the bottom", order[-2:] == [PRESET_BOTTOM, 0],
                       f"preset codes {order}")
            await run_for(loop, WINDOW_PS)
            check_locked_run(case, loop, target, relock, loop.now)
        bad = off_target_trusted(samples_since(loop, loop.release_time), target)
        case.check("trusted never off target", not bad, f"{len(bad)} cycles")
    await finish(case, loop)


@cocotb.test()
async def reset_while_locked(dut):
    case, loop = await begin(dut, "reset_while_locked")
    target, trusted_at = await lock_at(case, loop, 16)
    if trusted_at is not None:
        await run_for(loop, WINDOW_PS)
        dut.rst_n.value = 0
        await Timer(10 * PERIOD_PS, unit="ps")
        during = loop.trace[-5:]
        case.check("reset returns outputs to their reset state",
                   all(s.sel == 0 and not s.locked and not s.trusted and s.preset == PRESET_MID
                       and not s.hold and not s.cal_fail for s in during))
        dut.rst_n.value = 1
        loop.release_time = loop.now
        relock = await wait_for(loop, lambda s: s.trusted, int((WARMUP_US + 2 * LOCK_LIMIT_US) * 1e6))
        case.check("relocks after reset", relock is not None)
        if relock is not None:
            case.figure("relock_us", round(us(relock - loop.release_time), 2))
            await run_for(loop, WINDOW_PS)
            check_locked_run(case, loop, target, relock, loop.now)
    bad = off_target_trusted(loop.trace, target)
    case.check("trusted never off target", not bad, f"{len(bad)} cycles")
    await finish(case, loop)


@cocotb.test()
async def word_change_while_locked(dut):
    case, loop = await begin(dut, "word_change_while_locked")
    _, trusted_at = await lock_at(case, loop, 16)
    if trusted_at is not None:
        await run_for(loop, WINDOW_PS)
        changed = loop.now
        await write(dut, WORD_INT, 18)
        await run_for(loop, 4 * PERIOD_PS)
        case.check("restart drops trusted and returns to ref",
                   not loop.trace[-1].trusted and loop.trace[-1].sel == 0)
        target = FREF * 18
        relock = await wait_for(loop, lambda s: s.trusted, int((WARMUP_US + 2 * LOCK_LIMIT_US) * 1e6))
        case.check("relocks at the new word", relock is not None)
        if relock is not None:
            case.figure("relock_us", round(us(relock - changed), 2))
            await run_for(loop, WINDOW_PS)
            check_locked_run(case, loop, target, relock, loop.now)
        bad = off_target_trusted(samples_since(loop, changed + 4 * PERIOD_PS), target)
        case.check("trusted never off target", not bad, f"{len(bad)} cycles")
    await finish(case, loop)


@cocotb.test()
async def word_refused(dut):
    case, loop = await begin(dut, "word_refused")
    target, trusted_at = await lock_at(case, loop, 16)
    if trusted_at is not None:
        await run_for(loop, WINDOW_PS)
        written = loop.now
        for bad_word in (21, 11):
            await write(dut, WORD_INT, bad_word)
            status = await read(dut, STATUS)
            word = await read(dut, WORD_INT)
            case.check(f"word {bad_word} refused and flagged", (status >> 7) & 1 and word == 16,
                       f"STATUS {status:#06x}, WORD_INT {word}")
        count = await read(dut, COUNT)
        icp = await read(dut, ICP)
        case.check("COUNT and ICP read back in lock", abs(count - 256) <= 2 and icp == 4,
                   f"COUNT {count}, ICP {icp}")
        edges_before, p_before = loop.trace[-1].div_edges, loop.trace[-1].p_sum
        await run_for(loop, 2 * WINDOW_PS)
        last = loop.trace[-1]
        mean_p = (last.p_sum - p_before) / max(1, last.div_edges - edges_before)
        case.check("running word stays", mean_p == 16, f"mean p {mean_p:.4f}")
        check_locked_run(case, loop, target, written, loop.now)
        await write(dut, WORD_INT, 16)
        status = await read(dut, STATUS)
        case.check("accepted word clears the flag", not (status >> 7) & 1, f"STATUS {status:#06x}")
    await finish(case, loop)


def override_band(target):
    """A band that holds the target inside the control range, other than the one nearest at vd = 0."""
    nearest = min(range(8), key=lambda band: abs(TABLE["band_hz"][band][len(TABLE["control_v"]) // 2] - target))
    holding = [band for band in range(8) if band != nearest
               and TABLE["band_hz"][band][0] < target < TABLE["band_hz"][band][-1]]
    if not holding:
        raise RuntimeError(f"no second band holds {target / 1e6:.0f} MHz in the plant table")
    return holding[0]


@cocotb.test()
async def band_override(dut):
    case, loop = await begin(dut, "band_override")
    target = FREF * 16
    band = override_band(target)
    await write(dut, CTRL, ENABLE | 0x8 | (band << 4))
    trusted_at = await wait_for(loop, lambda s: s.trusted, int((WARMUP_US + 2 * LOCK_LIMIT_US) * 1e6))
    case.check("trusted comes", trusted_at is not None)
    samples = samples_since(loop, loop.release_time + 8 * PERIOD_PS)
    case.check("no band search", not any(s.state == 2 for s in samples))
    released = [s for s in samples if s.state not in (0, 1)]
    case.check("band held at the override from the bottom preset on",
               released and all(s.band == band for s in released),
               f"bands {sorted(set(s.band for s in released))}")
    if trusted_at is not None:
        case.figure("lock_us", round(us(trusted_at - loop.release_time), 2))
        await run_for(loop, WINDOW_PS)
        check_locked_run(case, loop, target, trusted_at, loop.now)
    await finish(case, loop)


@cocotb.test()
async def disable_and_start(dut):
    case, loop = await begin(dut, "disable_and_start")
    target, trusted_at = await lock_at(case, loop, 16)
    if trusted_at is not None:
        await run_for(loop, WINDOW_PS)

        # Disable, which stops the bias and with it the ring and div
        await write(dut, CTRL, 0)
        await run_for(loop, 2 * WINDOW_PS)
        last = loop.trace[-1]
        edges = last.div_edges
        await run_for(loop, 10 * PERIOD_PS)
        case.check("disable drops en and returns the output to ref",
                   int(dut.en.value) == 0 and last.sel == 0 and last.state == 0,
                   f"en {int(dut.en.value)}, sel {last.sel}, state {last.state}")
        case.check("ring stopped while disabled", loop.trace[-1].div_edges == edges)
        case.check("no status while disabled",
                   not any(s.locked or s.trusted or s.ref_lost or s.cal_fail
                           for s in loop.trace[-2 * 256:]))

        # Enable again, and restart once locked
        enabled = loop.now
        await write(dut, CTRL, ENABLE)
        relock = await wait_for(loop, lambda s: s.trusted, int((WARMUP_US + 2 * LOCK_LIMIT_US) * 1e6))
        case.check("relocks after enable", relock is not None)
        if relock is not None:
            case.figure("relock_us", round(us(relock - enabled), 2))
            await run_for(loop, WINDOW_PS)
            started = loop.now
            await write(dut, CTRL, ENABLE | 0x4)
            await run_for(loop, 4 * PERIOD_PS)
            case.check("start restarts the sequencer", loop.trace[-1].state == 1
                       and not loop.trace[-1].trusted and loop.trace[-1].sel == 0)
            again = await wait_for(loop, lambda s: s.trusted, int((WARMUP_US + 2 * LOCK_LIMIT_US) * 1e6))
            case.check("relocks after start", again is not None)
            if again is not None:
                case.figure("restart_us", round(us(again - started), 2))
                await run_for(loop, WINDOW_PS)
                check_locked_run(case, loop, target, again, loop.now)
    await finish(case, loop)


# Self-test record

STATE_NAMES = ("IDLE", "PRESET", "SEARCH", "BOTTOM", "RELEASE", "LOCKED", "FAIL", "REF_RETURN", "RECOUNT")
STATE_PRESET, STATE_SEARCH, STATE_RELEASE, STATE_LOCKED, STATE_FAIL = 1, 2, 4, 5, 6
SELF_TEST_STOP_US = 10.0
SLOW_RING = 0.5  # band 7 then runs 740 MHz at +0.5 V in the tt table, under word 20
TIMELINE_FIELDS = ("step", "from", "time_us", "event", "locked", "trusted", "ref_lost",
                   "cal_fail", "hold", "sel", "preset", "state", "STATUS", "reg_locked",
                   "reg_trusted", "reg_ref_lost", "reg_cal_fail", "reg_band", "reg_state")


def state_name(code):
    return STATE_NAMES[code] if 0 <= code < len(STATE_NAMES) else f"unknown {code}"


def decode_status(value):
    """Split a STATUS word into its fields."""
    return {"locked": value & 1, "ref_lost": (value >> 1) & 1, "cal_fail": (value >> 2) & 1,
            "trusted": (value >> 3) & 1, "band": (value >> 4) & 7, "refused": (value >> 7) & 1,
            "state": (value >> 8) & 0xF}


async def read_now(dut, address):
    """Read a register without waiting for a ref edge, or return None for unknown bits."""
    # Read the combinational path directly, because ref may be stopped
    dut.reg_addr.value = address
    await Timer(1, unit="ps")
    try:
        return int(dut.reg_rdata.value)
    except ValueError:
        return None


class Timeline:
    """Steps of one continuous run with the outputs and STATUS at each."""

    def __init__(self, case, loop):
        self.case = case
        self.loop = loop
        self.rows = []

    async def record(self, event, cause, cause_ps, sample):
        """Add a row for sample and return STATUS as fields, or None when unreadable."""
        value = await read_now(self.case.dut, STATUS)
        self.case.check(f"STATUS readable at {event}", value is not None)
        status = decode_status(value) if value is not None else None

        # Compare STATUS with the pins at the same instant, also while ref is stopped
        pins = {name: int(getattr(self.case.dut, name).value) for name in ("locked", "trusted", "ref_lost", "cal_fail")}
        self.case.check(f"STATUS agrees with the pins at {event}",
                        status is not None and all(status[name] == pins[name] for name in pins),
                        f"pins {pins}, STATUS {value}")

        # Give a cause its own row at time 0, since its sample closes the cycle the cause lands in
        row = {"step": len(self.rows) + 1, "from": cause,
               "time_us": f"{us(max(0, sample.time - cause_ps)):.2f}", "event": event,
               "locked": sample.locked, "trusted": sample.trusted, "ref_lost": sample.ref_lost,
               "cal_fail": sample.cal_fail, "hold": sample.hold, "sel": sample.sel,
               "preset": f"{sample.preset:02b}", "state": state_name(sample.state),
               "STATUS": "x" if value is None else f"{value:#06x}"}
        for field in ("locked", "trusted", "ref_lost", "cal_fail", "band", "state"):
            shown = "x" if status is None else status[field]
            row[f"reg_{field}"] = state_name(shown) if field == "state" and status else shown
        self.rows.append(row)
        self.case.dut._log.info(f"[{self.case.name}] step {row['step']} {event} at "
                                f"{row['time_us']} us from the {cause}")
        return status

    async def step(self, event, cause, cause_ps, condition, limit_ps):
        """Wait for the first cycle after the cause that meets condition, and record it."""
        loop = self.loop
        sample = loop.trace[-1]
        if sample.time < cause_ps or not condition(sample):
            found = await wait_for(loop, condition, limit_ps)
            sample = loop.trace[-1] if found is not None else None
        if sample is None:
            self.case.check(f"{event} comes", False,
                            f"not within {us(limit_ps):.1f} us of the {cause}")
            return None, None
        status = await self.record(event, cause, cause_ps, sample)
        return sample, status

    def text(self):
        """The timeline as a plain text table."""
        table_name = Path(os.environ["PLANQ_PLANT_TABLE"]).name
        cells = [list(TIMELINE_FIELDS)] + [[str(row[field]) for field in TIMELINE_FIELDS]
                                           for row in self.rows]
        widths = [max(len(line[index]) for line in cells) for index in range(len(TIMELINE_FIELDS))]
        lines = [f"Self-test timeline, logic around the plant table {table_name} ({TABLE['corner']})",
                 "Times in us from the step's cause. reg_ fields are STATUS, read within one ref cycle.",
                 ""]
        for line in cells:
            lines.append("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())
        return "\n".join(lines) + "\n"

    def save(self):
        RESULTS.mkdir(parents=True, exist_ok=True)
        text = self.text()
        (RESULTS / f"{self.case.name}.txt").write_text(text)
        for line in text.splitlines():
            self.case.dut._log.info(f"[{self.case.name}] {line}")


async def self_test_lock(case, timeline, cause, cause_ps, limit_ps):
    """Record search, release, locked and trusted after a cause, and return the trusted sample."""
    _, status = await timeline.step("band search", cause, cause_ps,
                                    lambda s: s.state == STATE_SEARCH, limit_ps)
    case.check(f"STATUS shows the search after the {cause}",
               status is not None and status["state"] == STATE_SEARCH)
    _, status = await timeline.step("release from the bottom", cause, cause_ps,
                                    lambda s: s.state == STATE_RELEASE and s.preset == 0, limit_ps)
    case.check(f"STATUS shows the release after the {cause}",
               status is not None and status["state"] == STATE_RELEASE)
    _, status = await timeline.step("locked", cause, cause_ps, lambda s: s.locked, limit_ps)
    case.check(f"STATUS shows locked after the {cause}", status is not None and status["locked"])
    trusted, status = await timeline.step("trusted", cause, cause_ps, lambda s: s.trusted, limit_ps)
    case.check(f"STATUS shows locked and trusted after the {cause}",
               status is not None and status["locked"] and status["trusted"]
               and status["state"] == STATE_LOCKED)
    return trusted


@cocotb.test()
async def self_test(dut):
    case, loop = await begin(dut, "self_test")
    timeline = Timeline(case, loop)
    limit_ps = int((WARMUP_US + 2 * LOCK_LIMIT_US) * 1e6)
    target = FREF * 16

    # Record the outputs just after reset release
    released = loop.release_time
    first = next(s for s in loop.trace if s.time >= released)
    status = await timeline.record("reset released", "reset release", released, first)
    case.check("outputs in their reset state",
               not (first.locked or first.trusted or first.ref_lost or first.cal_fail or first.hold
                    or first.sel) and first.preset == PRESET_MID)
    case.check("STATUS in its reset state",
               status is not None and not (status["locked"] or status["trusted"]
                                           or status["ref_lost"] or status["cal_fail"])
               and status["state"] == STATE_PRESET)

    # Lock at word 16 from reset
    await set_word(dut, 16)
    trusted = await self_test_lock(case, timeline, "reset release", released, limit_ps)
    if trusted is None:
        timeline.save()
        await finish(case, loop)
        return
    lock_us = us(trusted.time - released)
    case.figure("lock_us", round(lock_us, 2))
    case.check(f"lock within {WARMUP_US + LOCK_LIMIT_US:.0f} us", lock_us <= WARMUP_US + LOCK_LIMIT_US,
               f"{lock_us:.2f} us")
    before = samples_since(loop, released, trusted.time)
    order = preset_order(before)
    case.check("released from the bottom", order[-3:] == [PRESET_MID, PRESET_BOTTOM, 0],
               f"preset codes {order}")
    case.check("output on ref until lock", all(s.locked for s in before if s.sel))
    case.check("band nearest the target at the mid preset", trusted.band == nearest_band(target),
               f"band {trusted.band}, nearest {nearest_band(target)}")
    await run_for(loop, WINDOW_PS)
    check_locked_run(case, loop, target, trusted.time, loop.now)

    # Stop the reference high
    loop.record_div = True
    loop.ref_mode = "high"
    stopped = loop.now
    await timeline.record("reference stopped high", "ref stop", stopped, loop.trace[-1])
    case.check("locked, trusted and on the ring when the reference stops",
               loop.trace[-1].locked and loop.trace[-1].trusted and loop.trace[-1].sel)
    lost, _ = await timeline.step("ref_lost and hold", "ref stop", stopped,
                                  lambda s: s.ref_lost and s.hold, 40 * PERIOD_PS)
    case.check("ref_lost set", lost is not None and loop.ref_lost_time is not None)
    if lost is not None and loop.ref_lost_time is not None:
        check_ref_lost_cycles(case, loop)
        case.check("locked and trusted cleared with ref_lost", not (lost.locked or lost.trusted))

    # Hold the reference stopped, then return it
    await run_for(loop, stopped + SELF_TEST_STOP_US * 1e6 - loop.now)
    loop.ref_mode = "run"
    returned = loop.now
    during = samples_since(loop, lost.time if lost else stopped, returned)
    case.check("hold and ref_lost stay while stopped", all(s.hold and s.ref_lost for s in during))
    case.check("locked and trusted stay low while stopped",
               not any(s.locked or s.trusted for s in during))
    await timeline.record("reference returns", "ref return", returned, loop.trace[-1])
    case.check("hold still asserted when the reference returns", loop.trace[-1].hold)
    back, _ = await timeline.step("output back on ref", "ref return", returned,
                                  lambda s: s.sel == 0, limit_ps)
    case.check("output back on ref at return",
               back is not None and back.time - returned <= 8 * PERIOD_PS,
               "" if back is None else f"{(back.time - returned) / PERIOD_PS:.0f} ref cycles")
    dropped, _ = await timeline.step("hold released", "ref return", returned,
                                     lambda s: not s.hold, limit_ps)
    previous = next((s for s in reversed(loop.trace) if dropped and s.time < dropped.time), None)
    case.check("filter preset before hold drops",
               dropped is not None and previous is not None
               and previous.preset == PRESET_MID and dropped.preset == PRESET_MID)

    # Search and lock again after the return
    relock = await self_test_lock(case, timeline, "ref return", returned, limit_ps)
    if relock is not None:
        relock_us = us(relock.time - returned)
        case.figure("relock_us", round(relock_us, 2))
        case.check(f"relock within {LOCK_LIMIT_US:.0f} us of the return", relock_us <= LOCK_LIMIT_US,
                   f"{relock_us:.2f} us")
        order = preset_order(samples_since(loop, returned, relock.time))
        case.check("search and release from the bottom after the return",
                   order[-2:] == [PRESET_BOTTOM, 0], f"preset codes {order}")
        await run_for(loop, WINDOW_PS)
        check_locked_run(case, loop, target, relock.time, loop.now)

    # Halve the ring and ask for word 20, which no band then reaches
    written = loop.now
    bad = off_target_trusted(samples_since(loop, released, written), target)
    case.check("trusted never off target", not bad, f"{len(bad)} cycles")
    await timeline.record("word 20 written", "word write", written, loop.trace[-1])
    case.check("locked and trusted when the word is written",
               loop.trace[-1].locked and loop.trace[-1].trusted)
    loop.plant.scale = SLOW_RING
    await write(dut, WORD_INT, 20)
    write_done = loop.now
    restart, _ = await timeline.step("restart", "word write", written,
                                     lambda s: s.sel == 0 and not (s.trusted or s.locked)
                                     and s.state == STATE_PRESET, limit_ps)
    case.check("restart drops locked and trusted and returns to ref",
               restart is not None and restart.time - write_done <= 4 * PERIOD_PS,
               "" if restart is None
               else f"{(restart.time - write_done) / PERIOD_PS:.1f} ref cycles after the write")
    _, status = await timeline.step("band search", "word write", written,
                                    lambda s: s.state == STATE_SEARCH, limit_ps)
    case.check("STATUS shows the search after the word write",
               status is not None and status["state"] == STATE_SEARCH)
    failed, status = await timeline.step("cal_fail", "word write", written, lambda s: s.cal_fail,
                                         12 * WINDOW_PS)
    case.check("cal_fail set", failed is not None)
    case.check("STATUS shows cal_fail and the failed state",
               status is not None and status["cal_fail"] and status["state"] == STATE_FAIL
               and not (status["locked"] or status["trusted"]))
    if failed is not None:
        case.figure("cal_fail_us", round(us(failed.time - written), 2))
        await run_for(loop, 2 * WINDOW_PS)
        after = samples_since(loop, restart.time if restart else written)
        case.check("output stays on ref", not any(s.sel for s in after))
        case.check("loop never released", not any(s.preset == 0 for s in after))
        case.check("never locked or trusted", not any(s.locked or s.trusted for s in after))
        case.check("cal_fail stays", all(s.cal_fail for s in samples_since(loop, failed.time)))
        await timeline.record("two windows later", "word write", written, loop.trace[-1])
    timeline.save()
    await finish(case, loop)
