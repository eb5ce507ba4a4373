#!/usr/bin/env python3
"""Floating-gate offsets of the stored states, read at tt on the drawn column through the row drivers."""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
ROWS = 16
COLUMNS = ["0", "1", "2", "3", "r"]
DATA_COLUMNS = COLUMNS[:4]
ENABLE_TIME = 0.5e-6
# the first row's bitline starts from its level with rd_en low, 0.3 v under the diode level, and a
# cell near 0.1 ua needs about 1 us to lift it, so the first row gets four times the window of the others
FIRST_ROW_TIME = 2e-6
ROW_TIME = 0.5e-6
PRECHARGE = 125e-9
EDGE = 5e-9
STEP = 2e-9
LATE_WINDOW = (60e-9, 10e-9)
EARLY_WINDOW = (160e-9, 110e-9)
SETTLE_TOLERANCE = 0.01
CHECK_TOLERANCE = 0.01
CORRECTION_TOLERANCE = 0.002
CHECK_RUNS = 3
GENERATOR = "sizing/characterise.py"
CONFIGURATION = "signoff/cases.toml"
BENCH = "stored_state"
ORDER = ["fg_prog", "fg_virgin", "fg_prog_shift", "fg_virgin_shift", "fg_ref"]
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def solve_monotonic(xs, ys, target):
    """The x where the table (xs, ys) reaches target, interpolating log(y) linearly.

    ys must rise or fall strictly with xs and be positive; a target outside the table fails.
    """
    if len(xs) != len(ys) or len(xs) < 2:
        raise ValueError("the table needs at least two points of x and y")
    if target <= 0 or any(y <= 0 for y in ys):
        raise ValueError("currents and target must be positive")
    pairs = sorted(zip(xs, ys))
    rising = pairs[-1][1] > pairs[0][1]
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if (y1 > y0) != rising or y1 == y0:
            raise ValueError(f"the table is not monotonic near x = {x0:.4g}")
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if min(y0, y1) <= target <= max(y0, y1):
            fraction = (math.log(target) - math.log(y0)) / (math.log(y1) - math.log(y0))
            return x0 + fraction * (x1 - x0)
    low, high = min(y for _, y in pairs), max(y for _, y in pairs)
    raise ValueError(f"target {target:.4g} lies outside the table ({low:.4g} to {high:.4g})")


def log_slope(xs, ys):
    """Least-squares slope of log(y) against x."""
    logs = [math.log(y) for y in ys]
    mean_x, mean_log = sum(xs) / len(xs), sum(logs) / len(logs)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise ValueError("the table needs two different x")
    return sum((x - mean_x) * (value - mean_log) for x, value in zip(xs, logs)) / spread


def bias_standin(node="vbn"):
    """The timing unit's bias branch, copied: ten res_xhigh_po_0p35 segments into an nfet diode."""
    lines = ["* timing-unit bias stand-in"]
    previous = "vdda"
    for segment in range(10):
        following = node if segment == 9 else f"bias{segment + 1}"
        lines.append(f"xbias_res{segment} {previous} {following} 0 sky130_fd_pr__res_xhigh_po_0p35 l=66")
        previous = following
    lines.append(f"xbias_diode {node} {node} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58")
    lines.append(f"xbias_decap 0 {node} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58")
    return lines


def slot_start(slot):
    return ENABLE_TIME if slot == 0 else ENABLE_TIME + FIRST_ROW_TIME + (slot - 1) * ROW_TIME


def slot_end(slot):
    return slot_start(slot + 1)


def precharge_points(count):
    """pre high through the reset and for 125 ns from each row change, as the timing unit gives it."""
    points = [(0, "{vdd}"), (ENABLE_TIME + PRECHARGE, "{vdd}"), (ENABLE_TIME + PRECHARGE + 2e-9, "0")]
    for slot in range(1, count):
        change = slot_start(slot)
        points += [(change - 2e-9, "0"), (change, "{vdd}"), (change + PRECHARGE, "{vdd}"),
                   (change + PRECHARGE + 2e-9, "0")]
    return points


def pwl(points):
    if len(points) == 1:
        return points[0][1]
    return "pwl(" + " ".join(f"{time:.6g} {level}" for time, level in points) + ")"


def row_points(slot, count):
    """Row select of the row read in slot of count; the first is selected from the reset on, the last
    stays selected to the end."""
    start, stop = slot_start(slot), slot_end(slot)
    points = [(0, "{vdd}")] if slot == 0 else [(0, "0"), (start, "0"), (start + EDGE, "{vdd}")]
    if slot < count - 1:
        points += [(stop, "{vdd}"), (stop + EDGE, "0")]
    return points


def check_order(order):
    if not order or len(set(order)) != len(order) or not set(order) <= set(range(ROWS)):
        raise ValueError(f"read order {order} is not a list of distinct rows 0 to {ROWS - 1}")


def read_deck(offsets, header, netlist, order=None, step=STEP):
    """A deck that reads the cells of five columns row by row in the given order of rows (every row, from
    row 0, by default); offsets[column][row] in volts. Rows left out of the order stay deselected."""
    order = list(range(ROWS)) if order is None else list(order)
    check_order(order)
    wordlines = " ".join(f"wl{row}" for row in range(ROWS))
    netlist_text = Path(netlist).read_text()
    lines = ["stored-state characterisation, five columns read row by row",
             f".include {header}",
             f".include {netlist}"]
    if not spice.defines(netlist_text, "row_drivers"):
        lines.append(f".include {ROOT / 'cells/row_drivers.spice'}")
    if not spice.defines(netlist_text, "sky130_fd_sc_hd__buf_2"):
        lines.append(f".include {spice.KIT_LIB.parents[3] / KIT_CELLS}")
    lines += ["vdda vdda 0 {vdd}", ""]
    lines += bias_standin()
    lines += ["", "* read enable and rows through kit buffers, 5 ns edges through 1 kohm",
              f"ven ensource 0 {pwl([(0, '0'), (ENABLE_TIME, '0'), (ENABLE_TIME + EDGE, '{vdd}')])}",
              "ren ensource enin 1k",
              "xbuf_en enin 0 0 vdda vdda rd_en sky130_fd_sc_hd__buf_2"]
    for row in range(ROWS):
        source = pwl(row_points(order.index(row), len(order))) if row in order else "0"
        lines.append(f"vrow{row} rowsource{row} 0 {source}")
        lines.append(f"rrow{row} rowsource{row} rowin{row} 1k")
        lines.append(f"xbuf_row{row} rowin{row} 0 0 vdda vdda row{row} sky130_fd_sc_hd__buf_2")
    lines += ["", "* precharge", f"vpre presource 0 {pwl(precharge_points(len(order)))}", "rpre presource pre 1k",
              "", "xrow " + " ".join(f"row{row}" for row in range(ROWS)) + f" rd_en pre 0 vbn {wordlines} sl vdda 0 row_drivers"]
    for column in COLUMNS:
        lines.append(f"xcol{column} bl{column} sl {wordlines} vdda 0 otp_column")
        lines.append(f"vsense{column} bl{column} sense{column} 0")
        lines.append(f"xsense{column} sense{column} sense{column} 0 0 sky130_fd_pr__nfet_01v8 "
                     "w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58")
    lines.append("")
    for index, column in enumerate(COLUMNS):
        for row in range(ROWS):
            lines.append(f".ic v(xcol{column}.fg{row})={{vdd + ({offsets[index][row]:.6f})}}")
    lines += ["", ".control", "save " + " ".join(f"i(vsense{column})" for column in COLUMNS),
              f"tran {step:.4g} {slot_end(len(order) - 1):.4g}"]
    for slot, row in enumerate(order):
        end = slot_end(slot)
        for column in COLUMNS:
            for name, (first, last) in (("cell", LATE_WINDOW), ("early", EARLY_WINDOW)):
                lines.append(f"meas tran {name}_{column}_{row} avg i(vsense{column}) "
                             f"from={end - first:.6g} to={end - last:.6g}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_currents(text, rows=None):
    """Read currents in amperes from the deck's output, as currents[column][index] for the rows given
    (every row by default). A current that still moves by more than SETTLE_TOLERANCE between the two
    windows before its row ends fails."""
    rows = list(range(ROWS)) if rows is None else list(rows)
    names = [f"{kind}_{column}_{row}" for kind in ("cell", "early") for column in COLUMNS for row in rows]
    found = spice.values(text, *names)
    for column in COLUMNS:
        for row in rows:
            late, early = found[f"cell_{column}_{row}"], found[f"early_{column}_{row}"]
            if abs(late - early) > SETTLE_TOLERANCE * abs(late):
                raise spice.SpiceError(f"column {column} row {row} has not settled: {early * 1e6:.4f} ua, "
                                       f"then {late * 1e6:.4f} ua 100 ns later")
    return [[found[f"cell_{column}_{row}"] for row in rows] for column in COLUMNS]


def grid(low, high):
    count = ROWS * len(COLUMNS)
    step = (high - low) / (count - 1)
    values = [low + step * index for index in range(count)]
    return [values[index * ROWS:(index + 1) * ROWS] for index in range(len(COLUMNS))]


def flatten(offsets, currents):
    xs = [offset for column in offsets for offset in column]
    ys = [current for column in currents for current in column]
    return xs, ys


def wanted_currents(programmed):
    return {"fg_prog": programmed, "fg_virgin": programmed / 10, "fg_prog_shift": programmed / 2,
            "fg_virgin_shift": programmed / 10 * 2}


def targets(xs, ys, programmed):
    """The x of the four states on one table, and the reference at the mean of programmed and virgin."""
    result = {name: solve_monotonic(xs, ys, current) for name, current in wanted_currents(programmed).items()}
    result["fg_ref"] = (result["fg_prog"] + result["fg_virgin"]) / 2
    return result


def state_currents(measured):
    """Each state's current as the mean over the 16 rows of its column of the check run."""
    return {name: sum(measured[index]) / ROWS for index, name in enumerate(ORDER)}


def row_ratios(measured):
    """Programmed-to-virgin ratio at each row, from the check run's first two columns."""
    return [programmed / virgin for programmed, virgin in zip(measured[0], measured[1])]


def spread_pct(values):
    return (max(values) - min(values)) / (sum(values) / len(values)) * 100


def check_currents(currents, wanted, tolerance=CHECK_TOLERANCE):
    """Fails unless every state carries its wanted current and the reference lies between the shifts."""
    for name, target in wanted.items():
        if abs(currents[name] / target - 1) > tolerance:
            raise SystemExit(f"check run gives {name} {currents[name] * 1e6:.4f} ua, "
                             f"not {target * 1e6:.4f} ua")
    if not currents["fg_virgin_shift"] < currents["fg_ref"] < currents["fg_prog_shift"]:
        raise SystemExit(f"check run gives a reference of {currents['fg_ref'] * 1e6:.4f} ua, "
                         "outside the shifted cells")


def ratio_line(label, ratios):
    return (f"* programmed-to-virgin ratio {label}, rows 0 to {len(ratios) - 1}: "
            + " ".join(f"{ratio:.3f}" for ratio in ratios) + f" (spread {spread_pct(ratios):.2f}%)")


def stored_state_text(found, currents, run, in_order=None, at_position=None):
    lines = [f"* generated by {GENERATOR} (do not edit), from {run}",
             "* floating-gate voltages with the array idle, as offsets from vdda",
             "* read currents at tt, mean of the 16 rows read in order: "
             + ", ".join(f"{name} {currents[name] * 1e6:.3f} ua" for name in currents)]
    if in_order:
        lines.append(ratio_line("read in order", in_order))
    if at_position:
        lines.append(ratio_line("each row read first", at_position))
    lines += ["* set shifted=1 after this include to read programmed cells at half and virgin cells at twice",
              "* their typical current",
              ".param shifted=0"]
    for name in ["fg_prog", "fg_virgin", "fg_ref", "fg_prog_shift", "fg_virgin_shift"]:
        lines.append(f".param {name}={found[name]:.5f}")
    lines.append(".param fg_one={fg_prog + shifted*(fg_prog_shift - fg_prog)}")
    lines.append(".param fg_zero={fg_virgin + shifted*(fg_virgin_shift - fg_virgin)}")
    return "\n".join(lines) + "\n"


def programmed(row, column, inverse):
    """Checkerboard: cell (row, column) is programmed where row + column is even, unless inverse."""
    return ((row + column) % 2 == 0) != bool(inverse)


def bit_position(bit):
    """Word bit n sits in row n div 4 and data column n mod 4 (the word is read column-fast)."""
    if not 0 <= bit < ROWS * len(DATA_COLUMNS):
        raise ValueError(f"bit {bit} is outside the 64-bit word")
    return bit // len(DATA_COLUMNS), bit % len(DATA_COLUMNS)


def pattern_text(run, prefix="xmacro"):
    lines = [f"* generated by {GENERATOR} (do not edit), from {run}",
             "* stored word of the bench's .param word: 0 the checkerboard, programmed where row + column is",
             "* even, 1 its inverse, 2 every data cell programmed; the reference column always holds fg_ref"]
    for bit in range(ROWS * len(DATA_COLUMNS)):
        row, column = bit_position(bit)
        virgin_at = 1 if programmed(row, column, 0) else 0
        lines.append(f".ic v({prefix}.xcol{column}.fg{row})={{vdd + (word == {virgin_at} ? fg_zero : fg_one)}}")
    for row in range(ROWS):
        lines.append(f".ic v({prefix}.xcolr.fg{row})={{vdd + fg_ref}}")
    return "\n".join(lines) + "\n"


def environment(variables=None):
    """The header, netlist, run folder and corner that signoff gives the bench; a missing one fails."""
    variables = os.environ if variables is None else variables
    try:
        settings = {name: variables[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "corner")}
    except KeyError as missing:
        raise SystemExit(f"{missing.args[0]} is not set; make cases runs this script through signoff") from None
    if settings["corner"] != "tt":
        raise SystemExit(f"the stored state is set at tt, not at {settings['corner']}")
    if not re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", Path(settings["header"]).read_text(), re.M | re.I):
        raise SystemExit("the header turns mismatch on; the stored state is set without it")
    return settings


def subcircuit_lines(text, name):
    """The element lines of a subcircuit, split into words, without comments, blank lines and its .ends."""
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b", text, re.M | re.S | re.I)
    if not found:
        return None
    return [line.split() for line in found.group(0).splitlines()[:-1] if line.strip() and not line.lstrip().startswith("*")]


def block_view(netlist_text, name, cells=ROOT / "cells"):
    """'schematic' where the netlist leaves the block out or holds it as its schematic, else 'extracted'."""
    found = subcircuit_lines(netlist_text, name)
    if found is None:
        return "schematic"
    return "schematic" if found == subcircuit_lines((cells / f"{name}.spice").read_text(), name) else "extracted"


def run_description(settings, programmed_ua):
    folder = Path(settings["dir"]).resolve()
    folder = folder.relative_to(ROOT) if ROOT in folder.parents else folder
    netlist_text = Path(settings["netlist"]).read_text()
    views = ", ".join(f"{name} {block_view(netlist_text, name)}" for name in ("otp_column", "row_drivers"))
    try:
        commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "outside git"
    return (f"bench {BENCH} of {CONFIGURATION} at tt in {folder} ({views}, commit {commit}), "
            f"target {programmed_ua:g} ua")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--programmed-ua", type=float, default=2.0, help="programmed read current at tt")
    parser.add_argument("--step", type=float, default=STEP, help="transient step in seconds")
    args = parser.parse_args(argv)
    settings = environment()
    if block_view(Path(settings["netlist"]).read_text(), "otp_column") != "extracted":
        raise SystemExit("the netlist holds no extracted otp_column; the stored state is set on the drawn column")
    circuit = (settings["header"], settings["netlist"])
    work = Path(settings["dir"])
    target = args.programmed_ua * 1e-6
    wanted = wanted_currents(target)

    def simulate(offsets, name, order=None):
        deck = read_deck(offsets, *circuit, order=order, step=args.step)
        return read_currents(spice.run(deck, work / name), order)

    # the current rises as the offset falls, so the search runs on the negated offset
    coarse = grid(-0.95, -0.25)
    xs, ys = flatten(coarse, simulate(coarse, "coarse"))
    found = {name: -value for name, value in targets([-x for x in xs], ys, target).items()}

    # each target again on a fine sweep of its own column, with the others near their states
    fine = [[found[name] + (row - 7.5) * 0.002 for row in range(ROWS)] for name in ORDER]
    swept = simulate(fine, "fine")
    slopes = {}
    for index, name in enumerate(ORDER[:4]):
        found[name] = -solve_monotonic([-x for x in fine[index]], swept[index], wanted[name])
        slopes[name] = log_slope(fine[index], swept[index])
    found["fg_ref"] = (found["fg_prog"] + found["fg_virgin"]) / 2

    # every row read in order, with a correction from the fine sweep's slope where a mean is off
    for attempt in range(CHECK_RUNS):
        states = [[found[name]] * ROWS for name in ORDER]
        measured = simulate(states, f"check{attempt}")
        currents = state_currents(measured)
        errors = {name: math.log(currents[name] / wanted[name]) for name in wanted}
        if all(abs(error) < CORRECTION_TOLERANCE for error in errors.values()) or attempt == CHECK_RUNS - 1:
            break
        for name, error in errors.items():
            found[name] -= error / slopes[name]
        found["fg_ref"] = (found["fg_prog"] + found["fg_virgin"]) / 2
    check_currents(currents, wanted)
    in_order = row_ratios(measured)

    # each row alone, read first after rd_en, so that positions compare at one read time
    at_position = []
    for row in range(ROWS):
        alone = simulate(states, f"position{row}", [row])
        at_position.append(alone[0][0] / alone[1][0])

    ratio = currents["fg_prog"] / currents["fg_virgin"]
    run = run_description(settings, args.programmed_ua)
    (work / "stored_state.inc").write_text(stored_state_text(found, currents, run, in_order, at_position))
    (work / "word_pattern.inc").write_text(pattern_text(run))
    for name, value in found.items():
        print(f"{name} = {value:.5f}")
    for name, value in currents.items():
        print(f"i_{name}_ua = {value * 1e6:.4f}")
    print(f"ratio = {ratio:.4f}")
    print(f"check_runs = {attempt + 1}")
    for row, value in enumerate(in_order):
        print(f"ratio_order_row{row} = {value:.4f}")
    print(f"ratio_order_spread_pct = {spread_pct(in_order):.3f}")
    for row, value in enumerate(at_position):
        print(f"ratio_position_row{row} = {value:.4f}")
    print(f"ratio_position_spread_pct = {spread_pct(at_position):.3f}")


if __name__ == "__main__":
    main()
