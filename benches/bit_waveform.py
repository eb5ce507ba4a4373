#!/usr/bin/env python3
"""Waveform of one bit at tt for the datasheet, from the read deck of a readpath run at tt."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402
import readpath  # noqa: E402

ROOT = decks.ROOT
# the first read of row 12, a shifted programmed cell after a virgin one on row 4 (cycle 8 of the read deck)
CYCLE = 8
ROW = 12
SIGNALS = [("pre", "pre"), ("sae", "sae"), (f"wl{ROW}", f"wl{ROW}"), ("xrows.wlr", "wlr"), ("sin", "sin"),
           ("sref", "sref"), ("xsense.dec", "dec"), ("dout", "dout")]
PANELS = [("phases", ["pre", "sae"]), ("wordline", [f"wl{ROW}", "wlr"]), ("sense inputs", ["sin", "sref"]),
          ("decision", ["dec", "dout"])]


def deck_value(text, name):
    found = re.findall(rf"^let {re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise decks.BenchError(f"the read deck sets {name} {len(found)} times, not once")
    return readpath.value(found[0])


def waveform_deck(text, data):
    """The read deck saving the plotted nodes and writing them to data after its transient."""
    nodes = " ".join(f"v({node})" for node, _ in SIGNALS)
    text, saves = re.subn(r"^save .*$", f"save {nodes}", text, count=1, flags=re.MULTILINE)
    text, trans = re.subn(r"^(tran .*)$", rf"\1\nwrdata {data} {nodes}", text, count=1, flags=re.MULTILINE)
    if saves != 1 or trans != 1:
        raise decks.BenchError("the read deck has no save line or no transient")
    return text


def read_data(path):
    """wrdata's columns as {label: (time, value)}; every vector carries its own time column."""
    table = numpy.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 2 * len(SIGNALS):
        raise decks.BenchError(f"{path} does not hold {len(SIGNALS)} vectors")
    return {label: (table[:, 2 * index], table[:, 2 * index + 1]) for index, (_, label) in enumerate(SIGNALS)}


def plot(data, start, stop, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(len(PANELS), 1, sharex=True, figsize=(6.4, 6.0), dpi=100)
    for axis, (title, labels) in zip(axes, PANELS):
        for label in labels:
            time, value = data[label]
            inside = (time >= start) & (time <= stop)
            axis.plot((time[inside] - start) * 1e9, value[inside], label=label)
        axis.set_ylabel(f"{title} (V)")
        axis.legend(loc="right", fontsize=8)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time from the rise of pre (ns)")
    axes[0].set_title("first read of a new row, a shifted programmed cell, at tt (readpath, extracted core)", fontsize=10)
    figure.tight_layout()
    figure.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--work", default=str(ROOT / "build/waveform"))
    parser.add_argument("--out", default=str(ROOT / "doc/bit_waveform.png"))
    arguments = parser.parse_args(argv)
    work = Path(arguments.work)

    try:
        result = subprocess.run(["signoff", "sim", "signoff/maaload.toml", "readpath", "--corner", "tt",
                                 "--samples", "0", "--out", str(work)], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise decks.BenchError(f"signoff sim exited with {result.returncode}: {result.stdout[-300:]}")
        folder = work / "spec/readpath/tt"
        text = (folder / "read.sp").read_text()
        start = deck_value(text, "ton") + CYCLE * deck_value(text, "tper_d")
        stop = start + deck_value(text, "tper_d")
        (folder / "waveform.sp").write_text(waveform_deck(text, folder / "waveform.txt"))
        environment = {**os.environ, "SPICE_USERINIT_DIR": str(work / "spice")}
        decks.run(["ngspice", "-b", "waveform.sp"], folder, "waveform", env=environment)
        plot(read_data(folder / "waveform.txt"), start, stop, arguments.out)
    except (decks.BenchError, OSError, ValueError) as error:
        print(f"bit_waveform: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
