#!/usr/bin/env python3
"""Co-simulation desyncs after reset release, counted from a load run's log."""
import os
import re
import sys
from pathlib import Path

MESSAGE = "XSPICE time is behind vtime"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def release_time(text):
    """The bench's reset release, from its 'trel = value' measure."""
    found = re.findall(rf"^\s*trel\s*=\s*({NUMBER})\b", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"the log holds {len(found)} values of trel, not one")
    return float(found[0])


def desync_times(text):
    """The analog time of every desync message, which d_cosim prints on the line after it."""
    lines = text.splitlines()
    times = []
    for number, line in enumerate(lines):
        if MESSAGE not in line:
            continue
        following = lines[number + 1] if number + 1 < len(lines) else ""
        match = re.match(rf"\s*XSPICE\s+({NUMBER})\s*$", following)
        if not match:
            raise ValueError(f"line {number + 2}: no XSPICE time after a desync message")
        times.append(float(match[1]))
    return times


def count_after_release(text):
    release = release_time(text)
    return sum(1 for time in desync_times(text) if time > release)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    if not log.is_file():
        print(f"desync: {log} is missing", file=sys.stderr)
        return 1
    try:
        count = count_after_release(log.read_text(errors="replace"))
    except ValueError as error:
        print(f"desync: {log}: {error}", file=sys.stderr)
        return 1
    print(f"desyncs = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
