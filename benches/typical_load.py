#!/usr/bin/env python3
"""One whole-circuit load at tt through signoff sim, with its progress while it runs and its result."""
import argparse
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESULT = ("loaded word", "supply_avg_ua", "vccd_avg_ua", "standby_na", "vccd_standby_na", "energy_pj")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--word", default="0", help="0 checkerboard, 1 its inverse, 2 all programmed")
    parser.add_argument("--out", default="build/load")
    arguments = parser.parse_args()
    out = ROOT / arguments.out
    command = ["signoff", "sim", "signoff/maaload.toml", "load", "--corner", "tt", "--at",
               f"word={arguments.word}", "--out", str(out)]
    print(f"load: {' '.join(command)}, 4 to 15 minutes of one core", flush=True)
    with open(ROOT / "build/load.out", "w") as output:
        sim = subprocess.Popen(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
        shown = 0
        while sim.poll() is None:
            time.sleep(5)
            logs = sorted(out.glob("spec/load/*/command.log"))
            lines = [line for line in logs[0].read_text().splitlines() if line.startswith("load: ")] if logs else []
            for line in lines[shown:]:
                print(line, flush=True)
            shown = len(lines)
    logs = sorted(out.glob("spec/load/*/command.log"))
    found = [line for line in logs[0].read_text().splitlines() if line.startswith(RESULT)] if logs else []
    if sim.returncode != 0 or not found:
        print((ROOT / "build/load.out").read_text(), end="")
        print(f"load: signoff sim exited with {sim.returncode}; see build/load.out", file=sys.stderr)
        return sim.returncode or 1
    print("load: the rows and figures that signoff sim printed are in build/load.out")
    for line in found:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
