"""Planq loop filter settling bench: runs benches/loopfilter_tb.sp on the filter's netlist.

The deck is run as written, through the loop bench's Run, on the netlist that the sign-off command
hands over with the extracted filter's parallel transistor fingers joined into one device each
(benches/netlist.py). Prints the deck's echoed figures.
"""

import math
import pathlib
import re

from bench import ROOT, Run
from measure import MeasureError

DECK = ROOT / "benches" / "loopfilter_tb.sp"
DRIVERS = ".include benches/drivers.sp"
FIGURES = ("step_mv", "start_vd_mv", "settle_signed_pct", "late_signed_pct", "final_drift_pct", "cs_start_mv",
           "transfer_left_pct", "settle_error_pct")


def read_figures(log):
    """{figure: text} of the deck's echoed figures; fails on a failed measure or a missing figure."""
    failed = re.findall(r"^\s*meas\s+tran\s+(\w+)\b.*failed!", log, re.M | re.I)
    if failed:
        raise MeasureError(f"the deck's measure {', '.join(failed)} failed")
    printed = dict(re.findall(r"^(\w+) = (\S+)$", log, re.M))
    absent = [name for name in FIGURES if name not in printed]
    if absent:
        raise MeasureError(f"the deck printed no {', '.join(absent)}")
    for name in FIGURES:
        try:
            finite = math.isfinite(float(printed[name]))
        except ValueError:
            finite = False
        if not finite:
            raise MeasureError(f"the deck printed {name} = {printed[name]}")
    return {name: printed[name] for name in FIGURES}


def main():
    run = Run("settling")
    lines = DECK.read_text().split("\n")
    if DRIVERS not in lines:
        raise SystemExit(f"settling: the deck no longer has the line '{DRIVERS}'")
    # the title line stays first; models, cells and drivers take the drivers' line
    lines[lines.index(DRIVERS)] = "\n".join([f'.include "{run.header}"', f'.include "{run.netlist}"',
                                             f'.include "{pathlib.Path(ROOT, "benches", "drivers.sp")}"'])
    log = run.simulate("settling", "\n".join(lines))
    try:
        figures = read_figures(log)
    except MeasureError as error:
        raise SystemExit(f"settling: {error}") from None
    for name, value in figures.items():
        print(f"{name} = {value}")
    run.print_seconds()


if __name__ == "__main__":
    main()
