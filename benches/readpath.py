#!/usr/bin/env python3
"""The read-path bench in two passes: the phases of its own timing unit, then the read with those phases.

The first pass holds the timing unit and its loads alone, so that the 2 ns step that its phases need is
not paid for the whole read path. Both decks include the same header and netlists from signoff, so both
run at the same corner and seed. In two mismatch samples at ff_hot the unit's vbn agreed between the
passes within 0.35 mV, against 3 mV from sample to sample.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PHASES = ROOT / "benches/readpath_phases.sp"
READ = ROOT / "benches/readpath.sp"
PHASE_NAMES = ["tpre_d", "tsae_d", "tgap_d", "tper_d"]
READ_NAMES = ["wrong_reads", "settle_slack_ns"]
AROUND = ["row_drivers", "column_mux"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def blocks_missing(netlist_text):
    """The blocks around the read core that signoff's netlists leave out, to be included as schematics."""
    return [name for name in AROUND if not re.search(rf"^\.subckt\s+{name}\s", netlist_text, re.MULTILINE | re.IGNORECASE)]


def deck(template, header, netlist, phases=None, extra=()):
    """The template with the header and netlists included after its title, and the phases set."""
    lines = template.replace("$ROOT", str(ROOT)).splitlines()
    if not lines or lines[0].startswith("."):
        raise ValueError("a deck template must start with its title line")
    body = [lines[0], f".include {header}", f".include {netlist}"]
    body += [f".include {ROOT / 'cells' / (name + '.spice')}" for name in extra]
    if phases:
        body.append(".param " + " ".join(f"{name}={phases[name]:.6g}" for name in PHASE_NAMES))
    for line in lines[1:]:
        body.append(line)
        if phases and line.strip().lower() == ".control":
            body += [f"let {name} = {phases[name]:.6g}" for name in PHASE_NAMES]
    return "\n".join(body) + "\n"


def figures(text, names):
    """Each named figure from 'name = value' lines of an ngspice log; a missing or garbled one fails."""
    found = {}
    for name in names:
        values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise ValueError(f"the log gives {len(values)} values of {name}, not one")
        if not re.fullmatch(NUMBER, values[0]):
            raise ValueError(f"{name} = {values[0]} is not a number")
        found[name] = float(values[0])
    return found


def check_phases(phases):
    for name in PHASE_NAMES:
        if not phases[name] > 0:
            raise ValueError(f"{name} = {phases[name]:.4g} is not a positive time")
    if phases["tpre_d"] + phases["tsae_d"] >= phases["tper_d"]:
        raise ValueError("precharge and evaluate do not fit in the period")


def simulate(text, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode} on {name}.sp")
    return log


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"readpath: {missing} is not set; signoff runs this bench", file=sys.stderr)
        return 1
    try:
        phases = figures(simulate(deck(PHASES.read_text(), header, netlist), folder, "phases"),
                         PHASE_NAMES)
        check_phases(phases)
        extra = blocks_missing(Path(netlist).read_text())
        read = figures(simulate(deck(READ.read_text(), header, netlist, phases, extra), folder, "read"),
                       READ_NAMES)
    except (ValueError, RuntimeError) as error:
        print(f"readpath: {error}", file=sys.stderr)
        return 1
    for name in PHASE_NAMES:
        print(f"{name.replace('_d', '')}_ns = {phases[name] * 1e9:.4f}")
    for name in READ_NAMES:
        print(f"{name} = {read[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
