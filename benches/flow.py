#!/usr/bin/env python3
"""The sequencer through the stock OpenROAD flow on sky130hd, with figures read from the flow's own reports."""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/config.mk"
WORK = ROOT / "build/flow"
PLATFORM = "sky130hd"
DESIGN = "sequencer"
VARIANT = "base"
CORNERS = ["slow", "fast"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# the corner report prints 4 decimals and the flow's metrics more
AGREEMENT_NS = 1e-3
LEAKAGE_SCRIPT = ROOT / "flow/leakage_tt.tcl"
TYPICAL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


class FlowError(Exception):
    pass


def read(path):
    try:
        return path.read_text()
    except OSError:
        raise FlowError(f"no report {path.name} in {path.parent}") from None


def corner_slacks(text):
    """Worst slack of every corner and delay ('max' for setup, 'min' for hold) in the corner report."""
    blocks = {}
    key = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        header = re.fullmatch(r"corner (\S+) (max|min)", line)
        if header:
            key = (header[1], header[2])
            if key in blocks:
                raise FlowError(f"the corner report gives {key[0]} {key[1]} twice")
            blocks[key] = []
            continue
        if not line or re.fullmatch(r"-+|Group\s+Slack", line):
            continue
        group = re.fullmatch(rf"\S+\s+({NUMBER})", line)
        if not (group and key):
            raise FlowError(f"line {number} of the corner report is not a group's slack: {line}")
        blocks[key].append(float(group[1]))
    slacks = {}
    for corner in CORNERS:
        for delay in ("max", "min"):
            values = blocks.get((corner, delay))
            if not values:
                raise FlowError(f"the corner report has no slack for {corner} {delay}")
            slacks[corner, delay] = min(values)
    return slacks


def metric(text, name, source):
    try:
        value = json.loads(text)[name]
    except (ValueError, KeyError, TypeError):
        raise FlowError(f"{source} has no {name}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{name} = {value!r} in {source} is not a number")
    return value


def drc_count(text):
    """Violations in the detailed router's DRC report, one record each."""
    return len(re.findall(r"^violation type:", text, re.MULTILINE))


def antenna_count(text):
    """Net violations of the last antenna check in the route log, the one after routing."""
    found = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", text)
    if not found:
        raise FlowError("the route log has no antenna check")
    return int(found[-1])


def leakage_w(text):
    """Total leakage of an OpenSTA power report, in watts."""
    found = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%\s*$", text,
                       re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"the power report has {len(found)} total rows, not one")
    return float(found[0][2])


def typical_leakage(work):
    """Leakage of the routed netlist at tt by OpenSTA, from the flow's final netlist, SDC and SPEF."""
    environment = dict(os.environ, RESULTS=str(work / "results" / PLATFORM / DESIGN / VARIANT),
                       LIBERTY_TT=str(Path(os.environ.get("PDK_ROOT", "")) / TYPICAL_LIBRARY))
    try:
        result = subprocess.run(["sta", "-no_init", "-exit", str(LEAKAGE_SCRIPT)], capture_output=True,
                                text=True, env=environment, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise FlowError(f"sta did not run: {error}") from None
    (work / "leakage_tt.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.MULTILINE):
        raise FlowError(f"sta failed on the power report, see {work / 'leakage_tt.log'}")
    return leakage_w(result.stdout)


def figures(work):
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT

    # slack at each corner, against the flow's worst over both
    slacks = corner_slacks(read(reports / "6_corners.rpt"))
    final = read(logs / "6_report.json")
    for delay, check in (("max", "setup"), ("min", "hold")):
        worst = metric(final, f"finish__timing__{check}__ws", "6_report.json")
        ours = min(slacks[corner, delay] for corner in CORNERS)
        if abs(ours - worst) > AGREEMENT_NS:
            raise FlowError(f"{check} slack {ours:.4f} ns of the corner report differs from "
                            f"the flow's {worst:.4f} ns")

    # detailed route and antenna check
    drc = drc_count(read(reports / "5_route_drc.rpt"))
    routed = metric(read(logs / "5_2_route.json"), "detailedroute__route__drc_errors", "5_2_route.json")
    if drc != routed:
        raise FlowError(f"the DRC report lists {drc} violations and the route metrics {routed}")
    read(reports / "drt_antennas.log")
    antennas = antenna_count(read(logs / "5_2_route.log"))

    result = {}
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = slacks[corner, "max"]
        result[f"hold_slack_{corner}_ns"] = slacks[corner, "min"]
    result["route_violations"] = drc
    result["antenna_violations"] = antennas
    return result


def run_flow(work):
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no Makefile in FLOW_HOME {flow_home}")

    # every run starts clean, because make would keep stages whose inputs it does not track
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    environment["NUM_CORES"] = "1"
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"FLOW_VARIANT={VARIANT}", "NUM_CORES=1", "finish"]
    log = work / "flow.log"
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise FlowError(f"make exited with {result.returncode}, see {log}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", type=Path, default=WORK)
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of the last run without running the flow")
    options = parser.parse_args(argv)
    try:
        if not options.reports_only:
            run_flow(options.work)
        values = figures(options.work)
        values["leakage_tt_nw"] = typical_leakage(options.work) * 1e9
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
