#!/usr/bin/env python3
"""Electrical characteristics of the datasheet from a finished sign-off run."""
import argparse
import csv
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
CORE = "extracted core"
DRAWN = "extracted"
MODEL = "model"


class CharacteristicsError(Exception):
    pass


@dataclass(frozen=True)
class Figure:
    label: str
    unit: str
    bench: str
    source: str
    row: str = ""
    log: str = ""
    limits: tuple = ()
    count: bool = False
    scale: float = 1.0
    run_unit: str = None

    @property
    def unit_in_run(self):
        return self.unit if self.run_unit is None else self.run_unit

    @property
    def limit_rows(self):
        return self.limits or ((self.row,) if self.row else ())


FIGURES = [
    Figure("bit errors in the loaded word, both words", "", "load", CORE, row="read_word", count=True),
    Figure("load time, reset release to done", "us", "load", CORE, row="load_time"),
    Figure("load time scaled by the resistor's R(T)/R(25 C)", "us", "timing", DRAWN, row="load_time_derated"),
    Figure("start, reset release to the first evaluate phase", "us", "load", CORE, row="timing_start"),
    Figure("bit period", "us", "timing", DRAWN, log="period_us"),
    Figure("precharge phase (pre high)", "ns", "timing", DRAWN, row="precharge"),
    Figure("evaluate phase, sae high with both non-overlap gaps", "ns", "timing", DRAWN, log="sae_ns"),
    Figure("shorter non-overlap gap", "ns", "timing", DRAWN, log="gap_ns"),
    Figure("shortest latch pulse at half rail", "ns", "timing", DRAWN, row="timing_pulse"),
    Figure("supply current during the load (vdda), the word that draws the most", "uA", "load", CORE,
           log="supply_avg_ua", limits=("supply_current",)),
    Figure("supply current of the kit buffers (vccd) during the load", "uA", "load", CORE, log="vccd_avg_ua"),
    Figure("energy a bit from vdda and vccd, the word that draws the most", "pJ", "load", CORE, log="energy_pj"),
    Figure("standby current of the kit buffers (vccd), 3 to 5 us after done", "nA", "load", CORE,
           log="vccd_standby_na"),
    Figure("standby current (vdda), 3 to 5 us after done", "nA", "load", CORE, log="standby_na",
           limits=("standby_current",)),
    Figure("standby current, fast and hot (stretch)", "nA", "load", CORE, row="standby_current_hot"),
    Figure("standby current drift, 5 to 5.9 us after done", "nA", "load", CORE, row="standby_settled"),
    Figure("programmed cell current", "uA", "cellstate", CORE, log="iprog_ua", limits=("programmed_current",)),
    Figure("virgin cell current", "uA", "cellstate", CORE, log="ivirgin_ua"),
    Figure("reference cell current", "uA", "cellstate", CORE, row="reference_current"),
    Figure("programmed to virgin read-current ratio", "", "cellstate", CORE, log="ratio"),
    Figure("gate-referred margin of a shifted cell", "mV", "cellstate", CORE, row="gate_margin"),
    Figure("leakage of 15 unselected cells", "%", "cellstate", CORE, row="column_leakage"),
    Figure("wrong reads of shifted cells, no mismatch", "", "readpath", CORE, row="read_nominal", count=True),
    Figure("wrong reads of shifted cells, 50 mismatch samples", "", "readpath", CORE, row="read_margin",
           count=True),
    Figure("sense trip from the read window's log-centre, share of the half window", "%", "readpath", CORE,
           row="sense_trip"),
    Figure("precharge left after the sense input settles", "ns", "readpath", CORE, row="sense_settle"),
    Figure("sense output 2 ms after done", "uV", "senseidle", DRAWN, row="sense_parked", scale=1e6,
           run_unit="V"),
    Figure("read-level drop V_R, vdda - wlr", "V", "wordline", CORE, log="vr_v"),
    Figure("wlr step on a row change", "mV", "wordline", CORE, row="wordline_step"),
    Figure("wlr settling after a row change", "ns", "wordline", CORE, row="wordline_settle"),
    Figure("derated precharge left after wlr settles", "ns", "wordline", CORE, row="wordline_settle_derated"),
    Figure("start of the read-level rail after the bias starts", "us", "wordline", CORE, row="rail_start"),
    Figure("load time, real-number model", "us", "load", MODEL, log="model_load_time_us"),
    Figure("model load time against the transistors", "%", "load", "model against extracted core",
           row="model_load_time"),
]


# run folder

def spec_folder(run):
    return Path(run) / "build/signoff/maaload/spec"


def read_values(path):
    """values.csv as {row: [(where, value, unit)]}."""
    path = Path(path)
    if not path.is_file():
        raise CharacteristicsError(f"{path} is missing")
    values = {}
    with open(path, newline="") as table:
        reader = csv.DictReader(table)
        missing = {"row", "where", "value", "unit"} - set(reader.fieldnames or [])
        if missing:
            raise CharacteristicsError(f"{path} has no column {', '.join(sorted(missing))}")
        for line, entry in enumerate(reader, start=2):
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise CharacteristicsError(f"{path} line {line}: value {entry['value']!r} of row "
                                           f"{entry['row']} is not a number") from None
            if value != value or value in (float("inf"), float("-inf")):
                raise CharacteristicsError(f"{path} line {line}: value {entry['value']!r} of row "
                                           f"{entry['row']} is not finite")
            values.setdefault(entry["row"], []).append((entry["where"], value, entry["unit"] or ""))
    return values


def read_configuration(root, name="signoff/maaload.toml"):
    """Spec rows by name and bench names of a sign-off configuration and the files it includes."""
    specs = {}
    benches = set()
    pending = [Path(root) / name]
    while pending:
        current = pending.pop()
        if not current.is_file():
            raise CharacteristicsError(f"{current} is missing")
        try:
            data = tomllib.loads(current.read_text())
        except tomllib.TOMLDecodeError as error:
            raise CharacteristicsError(f"{current} is not valid TOML ({error})") from None
        included = data.get("include", [])
        # includes are named from the top of the clone
        for other in [included] if isinstance(included, str) else included:
            pending.append(Path(root) / other)
        for spec in data.get("spec", []):
            specs[spec.get("name")] = spec
        benches.update(bench.get("name") for bench in data.get("bench", []))
    return specs, benches


def log_value(text, name, path):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise CharacteristicsError(f"{path} prints {name} {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise CharacteristicsError(f"{path}: {name} = {found[0]!r} is not a number") from None


def read_logs(folder, bench, name):
    """A figure that a bench prints without a row, as [(where, value)] from every run of the bench."""
    entries = []
    bench_folder = Path(folder) / bench
    for corner in CORNERS:
        runs = sorted(path for path in bench_folder.glob(f"{corner}*")
                      if path.is_dir() and (path.name == corner or path.name.startswith(corner + "_")))
        if not runs:
            raise CharacteristicsError(f"{bench_folder} has no run at {corner}")
        for run in runs:
            logs = [run / "run.log", run / "command.log"]
            log = next((path for path in logs if path.is_file()), None)
            if log is None:
                raise CharacteristicsError(f"{run} has no run.log or command.log")
            entries.append((corner, log_value(log.read_text(errors="replace"), name, log)))
    return entries


# summary

def corner_of(where):
    corner = where.replace(",", " ").split()[0] if where.split() else ""
    if corner not in CORNERS:
        raise CharacteristicsError(f"{where!r} names no corner of the run")
    return corner


def direction(figure, specs):
    """'max' where the figure's limit is an upper bound, 'min' where it is a lower one."""
    bounds = [specs[name] for name in figure.limit_rows if name in specs]
    if any("max" in spec for spec in bounds):
        return "max"
    if any("min" in spec for spec in bounds):
        return "min"
    return "max"


def expected_corners(figure, specs):
    if figure.log:
        return list(CORNERS)
    return list(specs[figure.row].get("corners", CORNERS))


def per_corner(figure, entries, specs):
    """One value a corner: samples are summed, and of the two words the one nearer its limit is kept."""
    grouped = {}
    for where, value in entries:
        grouped.setdefault(corner_of(where), []).append(value * figure.scale)
    wanted = expected_corners(figure, specs)
    absent = [corner for corner in wanted if corner not in grouped]
    if absent:
        name = figure.row or f"{figure.bench}.{figure.log}"
        raise CharacteristicsError(f"{name} has no value at {', '.join(absent)}")
    if figure.count:
        return {corner: sum(grouped[corner]) for corner in wanted}
    pick = max if direction(figure, specs) == "max" else min
    return {corner: pick(grouped[corner]) for corner in wanted}


def summarise(figure, by_corner):
    """(least, its corner), typ at tt or None, (greatest, its corner)."""
    order = [corner for corner in CORNERS if corner in by_corner]
    if not order:
        raise CharacteristicsError(f"{figure.label} has no value")
    least = min(order, key=lambda corner: by_corner[corner])
    greatest = max(order, key=lambda corner: by_corner[corner])
    return (by_corner[least], least), by_corner.get("tt"), (by_corner[greatest], greatest)


def row_entries(figure, values):
    if figure.row not in values:
        raise CharacteristicsError(f"values.csv has no row {figure.row}")
    entries = []
    for where, value, unit in values[figure.row]:
        if unit != figure.unit_in_run:
            raise CharacteristicsError(f"row {figure.row} is in {unit or 'no unit'}, not "
                                       f"{figure.unit_in_run or 'no unit'}")
        entries.append((where, value))
    return entries


# text

def number(value, count=False):
    if count:
        return f"{value:.0f}"
    if value == 0:
        return "0"
    if abs(value) >= 100:
        return f"{value:.0f}"
    return f"{value:#.3g}".rstrip(".")


def bound(value):
    return f"{value:g}"


def limit_text(figure, specs):
    parts = []
    for name in figure.limit_rows:
        spec = specs.get(name)
        if spec is None:
            raise CharacteristicsError(f"the configuration has no row {name}")
        low = spec.get("min")
        high = spec.get("max")
        if low is not None and high is not None:
            text = f"{bound(low * figure.scale)} to {bound(high * figure.scale)}"
        elif high is not None:
            text = f"at most {bound(high * figure.scale)}"
        elif low is not None:
            text = f"at least {bound(low * figure.scale)}"
        else:
            continue
        corners = spec.get("corners")
        if corners and list(corners) != CORNERS:
            text += " at " + ", ".join(corners)
        if spec.get("stretch"):
            text += " (stretch)"
        parts.append(text)
    return "; ".join(parts)


def table_row(figure, values, specs, benches, folder):
    """The cells of one figure's row, or a row marked not yet measured where its bench is not in the run."""
    if figure.row and figure.row not in specs:
        raise CharacteristicsError(f"the configuration has no row {figure.row}")
    if figure.row and figure.row not in values and figure.bench not in benches:
        note = f"not yet measured, row {figure.row}"
        return [figure.label, "", note, "", figure.unit, limit_text(figure, specs), figure.bench, figure.source]
    entries = row_entries(figure, values) if figure.row else read_logs(folder, figure.bench, figure.log)
    by_corner = per_corner(figure, entries, specs)
    (least, least_corner), typical, (greatest, greatest_corner) = summarise(figure, by_corner)
    if least == greatest and set(by_corner) == set(CORNERS):
        least_corner = greatest_corner = "every corner"
    return [figure.label,
            f"{number(least, figure.count)} ({least_corner})",
            "" if typical is None else number(typical, figure.count),
            f"{number(greatest, figure.count)} ({greatest_corner})",
            figure.unit, limit_text(figure, specs), figure.bench, figure.source]


def commit_of(run):
    result = subprocess.run(["git", "-C", str(run), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    commit = result.stdout.strip()
    if result.returncode != 0 or not commit:
        raise CharacteristicsError(f"{run} is not a git clone")
    return commit


def render(rows, commit):
    lines = [f".. generated by benches/characteristics.py from the CI sign-off run of commit {commit}; "
             "do not edit, run the script again",
             "",
             f"Figures of the CI sign-off run of commit {commit} at its five corners, from the run's values "
             "and the benches' own logs. typ is the value at tt, and min and max name their corner. Where a "
             "bench loads both words, each corner gives the word nearer the limit, and wrong reads are summed "
             "over a corner's runs. A limit that names corners holds there alone, and a blank typ means that "
             "the row is not run at tt.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "",
             ]
    header = ["figure", "min", "typ", "max", "unit", "limit", "bench", "from"]
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" if cell else "     -" for cell in cells[1:])
    return "\n".join(lines) + "\n"


# read margins

MARGIN_LOGS = ["trip_ratio", "centre", "margin_programmed", "margin_virgin"]
SIGMA_ROWS = ["margin_sigma_programmed", "margin_sigma_virgin"]


def nominal_log(folder, bench, corner):
    log = Path(folder) / bench / corner / "command.log"
    if not log.is_file():
        raise CharacteristicsError(f"{log} is missing")
    return log


def margin_rows(values, folder):
    """A row a corner: the trip and the window's centre against the reference current, both read margins
    of the run without mismatch, and each side's margin in sigma of its spread over the samples."""
    sigmas = {}
    for name in SIGMA_ROWS:
        if name not in values:
            raise CharacteristicsError(f"values.csv has no row {name}")
        for where, value, _ in values[name]:
            if not value > 0:
                raise CharacteristicsError(f"row {name} at {where} is {value}, no spread")
            sigmas[(name, corner_of(where))] = 1 / value
    rows = []
    for corner in CORNERS:
        log = nominal_log(folder, "readpath", corner)
        text = log.read_text(errors="replace")
        found = [log_value(text, name, log) for name in MARGIN_LOGS]
        missing = [name for name in SIGMA_ROWS if (name, corner) not in sigmas]
        if missing:
            raise CharacteristicsError(f"row {missing[0]} has no value at {corner}")
        rows.append([corner] + [f"{value:.3f}" for value in found]
                    + [f"{sigmas[(name, corner)]:.1f}" for name in SIGMA_ROWS])
    return rows


def render_margins(rows, commit):
    lines = ["",
             "Read margins",
             "^^^^^^^^^^^^",
             "",
             f"The sense amplifier's trip and the read window of the CI sign-off run of commit {commit} "
             "(readpath, extracted core). Ratios are to the reference cell's current, and a margin is the "
             "natural log of the ratio between the trip and a shifted cell. The margins in sigma divide "
             "each side's mean margin by its spread over 50 mismatch samples, which holds the mismatch of "
             "the cells, the reference cell and the sense amplifier.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             ""]
    header = ["corner", "trip", "window centre", "margin, programmed", "margin, virgin",
              "programmed side (sigma)", "virgin side (sigma)"]
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" for cell in cells[1:])
    return "\n".join(lines) + "\n"


def build(run, figures=None):
    folder = spec_folder(run)
    values = read_values(folder / "values.csv")
    specs, benches = read_configuration(run)
    rows = [table_row(figure, values, specs, benches, folder) for figure in figures or FIGURES]
    commit = commit_of(run)
    return render(rows, commit) + render_margins(margin_rows(values, folder), commit)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="clone whose build/signoff holds a finished sign-off run")
    parser.add_argument("--out", default=str(ROOT / "doc/characteristics.rst"))
    arguments = parser.parse_args(argv)

    try:
        text = build(arguments.run)
    except CharacteristicsError as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 1

    # written whole or not at all
    out = Path(arguments.out)
    partial = out.with_name(out.name + ".part")
    partial.write_text(text)
    partial.replace(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
