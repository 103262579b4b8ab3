"""Planq logic flow bench."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from bench import print_cpu

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("slow", "fast")
DESIGN = Path("sky130hd") / "planq_logic" / "base"

# Time one corner's Liberty at a time, as sign-off does
SLACK_SCRIPT = """\
# Planq logic slack at one corner
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# Report setup and hold
puts "planq_slack_corner $::env(CORNERS)"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
puts "planq_slack_done"
"""


class FlowError(Exception):
    pass


def log(message):
    print(f"[flow] {message}", flush=True)


def read_text(path):
    """Return a report's text, failing on a missing report."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def one_number(pattern, text, what):
    """Return the one finite number that pattern's group captures in text."""
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: {len(found)} matching lines, expected 1")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"{what}: not a number: {found[0]!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: {found[0]}, so no path is timed")
    return value


def parse_slack(text, corner):
    """Return (setup, hold) slack in ns from the slack script's output at one corner."""
    corners = re.findall(r"^planq_slack_corner (\S+)\s*$", text, re.MULTILINE)
    if corners != [corner]:
        raise FlowError(f"slack at {corner}: the script reported corners {corners}")
    if not re.search(r"^planq_slack_done\s*$", text, re.MULTILINE):
        raise FlowError(f"slack at {corner}: the script did not finish")
    setup = one_number(r"^worst slack max (\S+)\s*$", text, f"setup slack at {corner}")
    hold = one_number(r"^worst slack min (\S+)\s*$", text, f"hold slack at {corner}")
    return setup, hold


def worst_slack(setup, hold):
    return min(setup, hold)


def parse_drc(report, route_log):
    """Count the detailed router's DRC report entries, checked against its last count in the log."""
    entries = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log)
    if not counts:
        raise FlowError("the route log gives no count of DRC violations")
    if "[INFO DRT-0198] Complete detail routing." not in route_log:
        raise FlowError("the route log does not show detailed routing completed")
    if int(counts[-1]) != entries:
        raise FlowError(f"the DRC report lists {entries} violations, the route log's last count is {counts[-1]}")
    return entries


def parse_antenna(route_log):
    """Return the net and pin violations of the last antenna check in the route log."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", route_log)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", route_log)
    if not nets or not pins:
        raise FlowError("the route log holds no antenna check")
    return int(nets[-1]), int(pins[-1])


def run_make(arguments, output=None):
    """Run make in the project's root and return its output, failing on a non-zero exit."""
    result = subprocess.run(["make", *arguments], cwd=ROOT, capture_output=True, text=True)
    if output is not None:
        Path(output).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"make {' '.join(arguments)} exited {result.returncode}\n"
                        f"{(result.stdout + result.stderr)[-3000:]}")
    return result.stdout


def run_flow(flow_work):
    """Run the stock flow into flow_work."""
    log(f"running make flow into {flow_work}")
    start = time.monotonic()
    # One thread: the router's threads spin, and eight of them cost a third more CPU for the same result.
    run_make(["flow", f"FLOW_WORK={flow_work}", "FLOW_CORES=1"])
    log(f"flow finished in {(time.monotonic() - start) / 60:.1f} min")


def corner_slack(flow_work, work, corner):
    """Time the final database at one corner and return (setup, hold)."""
    script = work / "planq_slack.tcl"
    script.write_text(SLACK_SCRIPT)
    log(f"timing the final database at the {corner} corner")
    stdout = run_make(["flow-run", f"FLOW_WORK={flow_work}", f"FLOW_SCRIPT={script}", f"CORNERS={corner}",
                       f"RUN_LOG_NAME_STEM=planq_slack_{corner}"],
                      work / f"slack_{corner}.log")
    return parse_slack(stdout, corner)


def measure(flow_work, work):
    """Return the bench's figures from a finished flow in flow_work."""
    figures = {}
    for corner in CORNERS:
        setup, hold = corner_slack(flow_work, work, corner)
        log(f"{corner}: setup slack {setup:+.3f} ns, hold slack {hold:+.3f} ns")
        figures[f"slack_{corner}_setup_ns"] = setup
        figures[f"slack_{corner}_hold_ns"] = hold
        figures[f"slack_{corner}_ns"] = worst_slack(setup, hold)

    # Count routing and antenna violations
    reports = flow_work / "reports" / DESIGN
    route_log = read_text(flow_work / "logs" / DESIGN / "5_2_route.log")
    figures["drc_violations"] = parse_drc(read_text(reports / "5_route_drc.rpt"), route_log)
    read_text(reports / "drt_antennas.log")
    nets, pins = parse_antenna(route_log)
    log(f"detailed route: {figures['drc_violations']} DRC violations, antenna check {nets} nets and {pins} pins")
    figures["antenna_violations"] = nets
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "flow_bench")))
    parser.add_argument("--results", help="read a finished flow's work folder instead of running the flow")
    args = parser.parse_args()

    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        if args.results:
            flow_work = Path(args.results).resolve()
            log(f"reading the finished flow in {flow_work}")
        else:
            flow_work = work / "flow"
            run_flow(flow_work)
        figures = measure(flow_work, work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # Print every figure once all are known
    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    print_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
