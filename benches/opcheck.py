"""Planq operating-point check."""

import os
import pathlib
import re
import subprocess
import sys
import tomllib

from bench import print_cpu

ROOT = pathlib.Path(__file__).resolve().parent.parent
SUPPLIES = {"vdd": "vdd", "vss": "0"}
# Lines of ngspice's log that mean a device failed BSIM's parameter check or the op failed.
# A failed gmin or source stepping step is left out, because ngspice falls back to the next
# method, and only the abort that follows the last one is a failure.
TROUBLE = re.compile(r"fatal|parameter checking|is not positive|simulation\(s\) aborted|no convergence|"
                     r"singular matrix|^\s*error\b", re.I | re.M)


def blocks(config):
    """Names of the blocks listed as cells in the sign-off configuration."""
    return [cell["name"] for cell in tomllib.loads(pathlib.Path(config).read_text())["cell"]]


def ports(netlist, block):
    """Port names of one block's subcircuit in the netlist, continuation lines joined."""
    text = re.sub(r"\n\+", " ", pathlib.Path(netlist).read_text())
    match = re.search(rf"^\.subckt\s+{re.escape(block)}\s+([^\n]*)$", text, re.I | re.M)
    if not match:
        raise SystemExit(f"opcheck: no subcircuit {block} in {netlist}")
    return [name for name in match.group(1).split() if "=" not in name]


def deck(header, netlist, block, pins, vdd):
    """Block alone on its supplies, every other pin held at mid-supply through 100 kohm."""
    nodes = [SUPPLIES.get(pin, pin) for pin in pins]
    lines = [f"* Planq operating point of {block}",
             f'.include "{header}"',
             f'.include "{netlist}"',
             ".option rshunt=1e12",
             f"vdd vdd 0 {vdd}",
             f"vmid mid 0 {vdd / 2}"]
    lines += [f"r{pin} {pin} mid 100k" for pin in pins if pin not in SUPPLIES]
    lines += [f"xblock {' '.join(nodes)} {block}",
              ".control",
              "set num_threads=1",
              "op",
              "print v(vdd) i(vdd)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def startup_file(folder):
    """Folder with a start-up file that keeps BSIM's model check: signoff's lines without ng_nomodcheck."""
    own = folder / "opcheck_init"
    own.mkdir(exist_ok=True)
    lines = ["set num_threads=1", "set ngbehavior=hsa"]
    given = os.environ.get("SPICE_USERINIT_DIR")
    if given and (pathlib.Path(given) / ".spiceinit").is_file():
        lines = (pathlib.Path(given) / ".spiceinit").read_text().splitlines()
    lines = [line for line in lines if "ng_nomodcheck" not in line]
    (own / ".spiceinit").write_text("\n".join(lines) + "\n")
    return own


def check(folder, block, text, init):
    """Run one block's op; return the reason it failed, or None."""
    path = folder / f"opcheck_{block}.sp"
    path.write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, env=environment)
    log = done.stdout + done.stderr
    (folder / f"opcheck_{block}.log").write_text(log)
    trouble = TROUBLE.search(log)
    if trouble:
        return trouble.group(0).strip()
    if done.returncode:
        return f"exit code {done.returncode}"
    if not re.search(r"^v\(vdd\)\s*=\s*\S+", log, re.M):
        return "no operating point printed"
    return None


def main():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"opcheck: {', '.join(missing)} not set; run this through `signoff sim`")
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    init = startup_file(folder)
    names = blocks(ROOT / "signoff" / "planq.toml")
    failures = 0

    # run each block's operating point with the model check on
    for block in names:
        reason = check(folder, block, deck(header, netlist, block, ports(netlist, block), vdd), init)
        print(f"opcheck: {block} {'failed: ' + reason if reason else 'passed'}", file=sys.stderr)
        print(f"{block}_ok = {0 if reason else 1}")
        failures += bool(reason)
    print(f"model_failures = {failures}")
    print_cpu()


if __name__ == "__main__":
    main()
