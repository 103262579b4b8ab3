"""Planq logic bench runner."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "benches"))

from bench import print_cpu  # noqa: E402
from logic_cases import CASES  # noqa: E402

RTL = ["sync.sv", "mash2.sv", "monitor.sv", "lock_detect.sv", "ref_monitor.sv", "regs.sv",
       "sequencer.sv", "planq_logic.sv"]
RESET_BENCH = ROOT / "tb" / "planq_logic_reset_tb.sv"
DEFAULT_TABLE = ROOT / "tests" / "cases" / "plant_tt.json"
HOT_TABLE = ROOT / "tests" / "cases" / "plant_ff_hot.json"


def log(message):
    print(f"[logic] {message}", flush=True)


def rtl_sources(rtl_dir):
    return [Path(rtl_dir) / name for name in RTL]


def run_reset_test(rtl_dir, work):
    """Run the reset test in Icarus and return the count of unknown output bits."""
    vvp = work / "planq_logic_reset_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(RESET_BENCH),
                            *map(str, rtl_sources(rtl_dir))],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise RuntimeError("reset test build failed\n" + build.stdout + build.stderr)
    result = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True,
                            cwd=work)
    return parse_reset_output(result.returncode, result.stdout)


def parse_reset_output(returncode, stdout):
    """Return the unknown output count, and raise when the run did not finish cleanly."""
    counts = re.findall(r"^unknown_outputs = (\d+)$", stdout, re.MULTILINE)
    if returncode != 0 or "reset_test_done" not in stdout or len(counts) != 1:
        raise RuntimeError(f"reset test did not finish (exit {returncode})\n{stdout[-2000:]}")
    for line in stdout.splitlines():
        if line.startswith("reset test:"):
            log(line)
    return int(counts[0])


def run_cases(rtl_dir, work, table, hot_table, cases, trace=False):
    """Build the logic with cocotb on Icarus, run the cases and return the results folder."""
    from cocotb_tools.runner import get_runner

    results = work / "results"
    shutil.rmtree(results, ignore_errors=True)
    runner = get_runner("icarus")
    runner.build(sources=rtl_sources(rtl_dir), hdl_toplevel="planq_logic",
                 build_args=["-g2012"], timescale=("1ns", "1ps"),
                 build_dir=work / "sim_build", always=True)
    xml = work / "results.xml"
    xml.unlink(missing_ok=True)
    runner.test(test_module="test_planq_logic", hdl_toplevel="planq_logic",
                test_dir=ROOT / "tb", build_dir=work / "sim_build", results_xml=str(xml),
                testcase=cases, seed=1,
                extra_env={"PLANQ_PLANT_TABLE": str(table), "PLANQ_PLANT_HOT": str(hot_table),
                           "PLANQ_LOGIC_RESULTS": str(results),
                           "PLANQ_LOGIC_TRACE": "1" if trace else "",
                           "PYTHONPATH": os.pathsep.join([str(ROOT), str(ROOT / "tb")])})
    return results, xml


def crashed_cases(xml):
    """Names of cocotb tests that ended in an exception, or all when the file is missing."""
    if not xml.exists():
        return None
    crashed = []
    for case in ElementTree.parse(xml).getroot().iter("testcase"):
        if case.find("failure") is not None or case.find("error") is not None:
            crashed.append(case.get("name"))
    return crashed


def tally(results, cases, crashed):
    """Count failed checks, listing each miss by name."""
    failures = 0
    for name in cases:
        path = results / f"{name}.json"
        if not path.exists():
            log(f"miss {name}: no result, the case did not finish")
            failures += 1
            continue
        record = json.loads(path.read_text())
        failed = [check for check in record["checks"] if not check["passed"]]
        figures = ", ".join(f"{key} {value}" for key, value in record["figures"].items())
        log(f"case {name}: {len(record['checks']) - len(failed)} of {len(record['checks'])} "
            f"checks pass" + (f" ({figures})" if figures else ""))
        for check in failed:
            log(f"miss {name}: {check['check']} {check['detail']}")
        failures += len(failed)
        if name in crashed:
            log(f"miss {name}: the case raised an exception")
            failures += 1
    return failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plant", default=str(DEFAULT_TABLE), help="plant table (JSON)")
    parser.add_argument("--plant-hot", default=str(HOT_TABLE),
                        help="plant table at ff, 125 C and 1.89 V (JSON), for the cold starts named _ff_hot")
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the RTL")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    parser.add_argument("--trace", action="store_true", help="write each case's cycles as CSV")
    args = parser.parse_args()

    started = time.process_time()
    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    cases = args.case or CASES
    unknown_cases = sorted(set(cases) - set(CASES))
    if unknown_cases:
        log(f"no such case: {', '.join(unknown_cases)}")
        return 1

    # Reset test
    log("reset test in Icarus")
    unknown_outputs = run_reset_test(args.rtl, work)
    log(f"reset test: {unknown_outputs} output bits unknown")

    # Require the plant tables
    table, hot_table = Path(args.plant), Path(args.plant_hot)
    for path in (table, hot_table):
        if not path.exists():
            log(f"plant table {path} is missing; `make plant` writes both from the model bench")
            return 1

    # Closed-loop cases
    log(f"{len(cases)} cases around the plant from {table}, the cold starts named _ff_hot from {hot_table}")
    results, xml = run_cases(args.rtl, work, table, hot_table, cases, args.trace)
    crashed = crashed_cases(xml)
    if crashed is None:
        log(f"no results file {xml}; the simulation did not finish")
        return 1
    failures = tally(results, cases, crashed)

    children = os.times()
    cpu = time.process_time() - started + children.children_user + children.children_system
    log(f"cpu time {cpu:.0f} s")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    print_cpu()
    return 1 if crashed else 0


if __name__ == "__main__":
    sys.exit(main())
