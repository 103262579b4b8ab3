"""Run a block bench at the crossings of the specification's ranges."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

# process, temperature, supply and passive corner of each crossing
CROSSINGS = {
    "ss_cold": ("ss", -40, 1.71, "high"),
    "ff_hot": ("ff", 125, 1.71, "low"),
    "tt_rhigh": ("tt", 27, 1.8, "high"),
    "tt_rlow": ("tt", 27, 1.8, "low"),
}


def crossing_deck(text, process, temp, vdd, passive):
    """The bench with its kit section, passive corner, temperature and supply replaced."""
    lib = re.compile(r"(?m)^\.lib\s+\S*sky130\.lib\.spice\s+\w+\s*$")
    if not lib.search(text):
        raise SystemExit("crossing: the deck has no .lib line of the combined kit library")
    models = [f".lib {KIT}/sky130.lib.spice {process}",
              f".include {KIT}/continuous/parameters_res_{passive}.spice",
              f".include {KIT}/continuous/parameters_cap_{passive}.spice",
              f".temp {temp}"]
    text = lib.sub(lambda _: "\n".join(models), text, count=1)
    if not re.search(r"(?m)^\.param\s+vdd\s*=", text):
        raise SystemExit("crossing: the deck sets no .param vdd")
    return re.sub(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd}", text, count=1)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=pathlib.Path)
    parser.add_argument("crossings", nargs="*", help=f"any of {', '.join(CROSSINGS)}; all when none is named")
    options = parser.parse_args()
    unknown = [name for name in options.crossings if name not in CROSSINGS]
    if unknown:
        parser.error(f"unknown crossing {', '.join(unknown)}")
    deck = options.deck.resolve()
    text = deck.read_text()
    failed = 0
    for name in options.crossings or CROSSINGS:
        folder = ROOT / "build" / "crossings" / deck.stem / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        copy = crossing_deck(text, *CROSSINGS[name])
        copy = re.sub(r"(?m)^(\.include\s+)(\.\./)", lambda match: match[1] + str(deck.parent) + "/../", copy)
        (folder / deck.name).write_text(copy)
        print(f"crossing: {deck.name} at {name}", file=sys.stderr)
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
        (folder / "run.log").write_text(done.stdout + done.stderr)
        errors = [line for line in done.stdout.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.I)]
        if done.returncode or errors:
            print(f"crossing: {name} failed: {(errors or ['exit %d' % done.returncode])[0]}", file=sys.stderr)
            failed += 1
            continue
        for line in done.stdout.splitlines():
            match = re.match(r"^\s*([a-z_]\w*)\s+=\s+(\S+)\s*$", line, re.I)
            if match:
                print(f"{name}.{match[1]} = {match[2]}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
