#!/usr/bin/env python3
"""Co-simulation desyncs after reset release, counted from a load run's log.

d_cosim cannot roll the sequencer back when ngspice rejects a step, and prints the analog time and the
time the sequencer has reached. The sequencer's registers change only on a rising clk edge, so a desync
whose interval holds no rising edge of clk cannot change its state; the others are counted apart.
"""
import os
import re
import sys
from pathlib import Path

MESSAGE = "XSPICE time is behind vtime"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
EDGES = 64
# the bridges switch within their 0.45 to 0.55 band and a 1 ns delay of the measured crossing
MARGIN = 2e-9


def release_time(text):
    """The bench's reset release, from its 'trel = value' measure."""
    found = re.findall(rf"^\s*trel\s*=\s*({NUMBER})\b", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"the log holds {len(found)} values of trel, not one")
    return float(found[0])


def clock_edges(text):
    """The rising edges of clk that the bench lists, one for each bit."""
    edges = [float(value) for value in re.findall(rf"^\s*clk rises at\s+({NUMBER})\s*$", text, re.MULTILINE)]
    if len(edges) != EDGES:
        raise ValueError(f"the log lists {len(edges)} rising edges of clk, not {EDGES}")
    if any(later <= earlier for earlier, later in zip(edges, edges[1:])):
        raise ValueError("the rising edges of clk are not in order")
    return edges


def desyncs(text):
    """(analog time, sequencer time) of every desync message, from the two lines after it."""
    lines = text.splitlines()
    found = []
    for number, line in enumerate(lines):
        if MESSAGE not in line:
            continue
        pair = lines[number + 1:number + 3]
        analog = re.match(rf"\s*XSPICE\s+({NUMBER})\s*$", pair[0]) if pair else None
        cosim = re.match(rf"\s*Cosim\s+({NUMBER})\s*$", pair[1]) if len(pair) > 1 else None
        if not (analog and cosim):
            raise ValueError(f"line {number + 2}: no XSPICE and Cosim times after a desync message")
        found.append((float(analog[1]), float(cosim[1])))
    return found


def count(text):
    """Desyncs after reset release, and those of them whose interval holds a rising edge of clk."""
    release = release_time(text)
    edges = clock_edges(text)
    late = [(analog, cosim) for analog, cosim in desyncs(text) if analog > release]
    at_edges = [pair for pair in late
                if any(pair[0] - MARGIN <= edge <= max(pair) + MARGIN for edge in edges)]
    return len(late), len(at_edges)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    if not log.is_file():
        print(f"desync: {log} is missing", file=sys.stderr)
        return 1
    try:
        total, at_edges = count(log.read_text(errors="replace"))
    except ValueError as error:
        print(f"desync: {log}: {error}", file=sys.stderr)
        return 1
    print(f"desyncs = {total}")
    print(f"desyncs_at_clk = {at_edges}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
