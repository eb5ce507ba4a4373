#!/usr/bin/env python3
"""Delay table of the timing unit's current-starved stages, from ngspice sweeps of the cell itself."""
import argparse
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "cells" / "timing_unit.spice"
RELEASE = 0.2e-6
STOP = 4.5e-6
# f2 is a pulse of a few ns, and a 2 ns step missed some of them at ff (fall2 read 163 ns for 128 ns)
STEP = 1e-9
GLITCH = 5e-9
SIGNALS = ["pre", "x1", "f1", "x2", "f2"]
COLUMNS = ["process", "temp_c", "vdd", "vbn", "bias_ua", "fall1_ns", "rise1_ns", "fall2_ns",
           "pre_ns", "sae_ns", "period_us"]

# process, temperature, then supply and forced vbn about the bias point of each corner
# (vbn is 0.57 V at tt, 0.62 V at ss_cold and 0.51 V at ff_hot in the timing bench)
POINTS = [
    ("tt", 27, [(1.5, 0.57), (1.8, 0.54), (1.8, 0.57), (1.8, 0.60), (1.98, 0.57)]),
    ("ss", -40, [(1.5, 0.61), (1.5, 0.64)]),
    ("ff", 105, [(1.98, 0.49), (1.98, 0.52)]),
]


def crossings(times, values, level, rising):
    """Times at which values cross level in the given direction, interpolated linearly."""
    if len(times) != len(values):
        raise ValueError("times and values differ in length")
    found = []
    for k in range(1, len(values)):
        before, after = values[k - 1], values[k]
        if (rising and before < level <= after) or (not rising and before >= level > after):
            share = (level - before) / (after - before)
            found.append(times[k - 1] + share * (times[k] - times[k - 1]))
    return found


def following(edges, start):
    """The first edge after start, or None."""
    return next((edge for edge in edges if edge > start), None)


def lasting(edges, opposite, minimum):
    """The edges that the next opposite edge does not undo within minimum (glitches dropped)."""
    return [edge for edge in edges if (undone := following(opposite, edge)) is None or undone - edge >= minimum]


def mean_delay(causes, effects, name):
    """Mean time from each cause edge to the first effect edge after it.

    An effect must come before the next cause, or a missed edge would be timed into the next cycle.
    """
    delays = []
    for cause, after in zip(causes, causes[1:] + [None]):
        effect = following(effects, cause)
        if after is None and effect is None:
            break
        if effect is None or (after is not None and effect > after):
            raise spice.SpiceError(f"no {name} edge follows its input edge at {cause * 1e6:.4g} us")
        delays.append(effect - cause)
    if not delays:
        raise spice.SpiceError(f"no {name} edge follows its input edge")
    return sum(delays) / len(delays)


def measure(times, waves, vdd):
    """Stage delays and phases of one run from its waveforms (seconds in, ns and us out).

    Pulses shorter than GLITCH are dropped except on f2, and the first cycle after reset is skipped,
    so each figure is the mean of the steady cycles.
    """
    edges = {}
    for name in SIGNALS:
        rises, falls = crossings(times, waves[name], vdd / 2, True), crossings(times, waves[name], vdd / 2, False)
        # f2 is a pulse by design, ended by the set that it causes
        edges[name] = (rises, falls) if name == "f2" else (lasting(rises, falls, GLITCH), lasting(falls, rises, GLITCH))
    pre_rises, pre_falls = edges["pre"]
    if len(pre_rises) < 3:
        raise spice.SpiceError(f"pre rose {len(pre_rises)} times after reset, too few to time a cycle")
    steady = pre_rises[0]
    period = (pre_rises[-1] - steady) / (len(pre_rises) - 1)
    precharge = mean_delay(pre_rises[:-1], pre_falls, "pre fall")

    def later(pair):
        return [edge for edge in pair if edge >= steady]

    x1_rises, x1_falls = (later(pair) for pair in edges["x1"])
    f1_rises, f1_falls = edges["f1"]
    x2_rises = later(edges["x2"][0])
    f2_rises = edges["f2"][0]
    return {
        "fall1_ns": mean_delay(x1_rises, f1_rises, "first stage fall") * 1e9,
        "rise1_ns": mean_delay(x1_falls, f1_falls, "first stage rise") * 1e9,
        "fall2_ns": mean_delay(x2_rises, f2_rises, "second stage fall") * 1e9,
        "pre_ns": precharge * 1e9,
        "sae_ns": (period - precharge) * 1e9,
        "period_us": period * 1e6,
    }


def slowest(rows):
    """The row with the longest period."""
    if not rows:
        raise ValueError("no rows to compare")
    return max(rows, key=lambda row: row["period_us"])


def fastest(rows):
    """The row with the shortest precharge phase."""
    if not rows:
        raise ValueError("no rows to compare")
    return min(rows, key=lambda row: row["pre_ns"])


def label(process, supply, gate):
    return f"{process}_{supply:.2f}_{gate:.3f}".replace(".", "p")


def deck(process, temp, settings, folder):
    """One ngspice deck that runs each supply and forced vbn in turn, writing one waveform table per setting."""
    probes = " ".join(f"v(xtiming.{name})" if name != "pre" else "v(pre)" for name in SIGNALS)
    supply, gate = settings[0]
    lines = [
        f"timing unit stage delays, {process}",
        f".lib {spice.KIT_LIB} {process}",
        f".temp {temp}",
        f".include {CELL}",
        f"vdda vdda 0 {supply}",
        f"vreset reset 0 pwl(0 {supply} {RELEASE} {supply} {RELEASE + 5e-9} 0)",
        "vdone done 0 0",
        f"vbias vbn 0 {gate}",
        "xtiming reset done pre sae clk vbn vdda 0 timing_unit",
        "cpre pre 0 20f",
        "csae sae 0 20f",
        "cclk clk 0 5f",
        "* vbn is forced, so a copy of the bias diode reads the current that the unit's own diode would carry",
        f"vcopy copy 0 {gate}",
        "xcopy copy copy 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        ".control",
        f"save {probes} i(vcopy)",
    ]
    for supply, gate in settings:
        name = label(process, supply, gate)
        lines += [
            f"alter vdda dc = {supply}",
            f"alter @vreset[pwl] = [ 0 {supply} {RELEASE} {supply} {RELEASE + 5e-9} 0 ]",
            f"alter vbias dc = {gate}",
            f"alter vcopy dc = {gate}",
            f"tran {STEP} {STOP}",
            f"wrdata {folder / name}.txt {probes}",
            f"meas tran bias_{name} avg i(vcopy) from=0 to={RELEASE}",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sweep(point, out):
    """Rows of the table for one process, from one ngspice run."""
    process, temp, settings = point
    folder = (out / f"delay_{process}").resolve()
    text = spice.run(deck(process, temp, settings, folder), folder)
    rows = []
    for supply, gate in settings:
        name = label(process, supply, gate)
        bias = spice.values(text, f"bias_{name}")[f"bias_{name}"]
        data = spice.table(folder / f"{name}.txt", 2 * len(SIGNALS))
        times = [row[0] for row in data]
        if times[-1] < 0.99 * STOP:
            raise spice.SpiceError(f"{name}.txt ends at {times[-1] * 1e6:.3g} us, short of {STOP * 1e6:.3g} us")
        waves = {signal: [row[2 * k + 1] for row in data] for k, signal in enumerate(SIGNALS)}
        start = next(k for k, time in enumerate(times) if time >= RELEASE)
        figures = measure(times[start:], {signal: wave[start:] for signal, wave in waves.items()}, supply)
        rows.append({"process": process, "temp_c": temp, "vdd": supply, "vbn": gate,
                     "bias_ua": abs(bias) * 1e6, **figures})
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/sizing", help="folder for the table and the runs")
    out = Path(parser.parse_args().out)
    out.mkdir(parents=True, exist_ok=True)
    rows = [row for point in POINTS for row in sweep(point, out)]
    table = out / "delay_table.csv"
    with table.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.4g}" if isinstance(value, float) else value for key, value in row.items()})
    print(f"{'process':8s}{'vdd':>6s}{'vbn':>7s}{'bias_ua':>9s}{'fall1_ns':>10s}{'rise1_ns':>10s}"
          f"{'fall2_ns':>10s}{'pre_ns':>8s}{'sae_ns':>8s}{'period_us':>11s}")
    for row in rows:
        print(f"{row['process']:8s}{row['vdd']:6.2f}{row['vbn']:7.3f}{row['bias_ua']:9.3f}{row['fall1_ns']:10.1f}"
              f"{row['rise1_ns']:10.1f}{row['fall2_ns']:10.1f}{row['pre_ns']:8.1f}{row['sae_ns']:8.1f}"
              f"{row['period_us']:11.3f}")
    slow, fast = slowest(rows), fastest(rows)
    print(f"slowest period {slow['period_us']:.3f} us ({slow['process']}, {slow['vdd']} V, vbn {slow['vbn']} V)")
    print(f"shortest precharge {fast['pre_ns']:.1f} ns ({fast['process']}, {fast['vdd']} V, vbn {fast['vbn']} V)")
    print(f"table written to {table}")


if __name__ == "__main__":
    main()
