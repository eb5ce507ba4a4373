#!/usr/bin/env python3
"""Floating-gate offsets of the stored states, read at tt through the row drivers."""
import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
ROWS = 16
COLUMNS = ["0", "1", "2", "3", "r"]
DATA_COLUMNS = COLUMNS[:4]
ROW_TIME = 0.5e-6
ENABLE_TIME = 0.5e-6
GENERATOR = "sizing/characterise.py"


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


def read_deck(offsets, corner="tt"):
    """A deck that reads every cell of five columns row by row; offsets[column][row] in volts."""
    wordlines = " ".join(f"wl{row}" for row in range(ROWS))
    lines = ["stored-state characterisation, five columns read row by row",
             f".lib {spice.KIT_LIB} {corner}",
             f".include {spice.KIT_LIB.parent.parent.parent / 'libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice'}",
             f".include {ROOT / 'cells/otp_column.spice'}",
             f".include {ROOT / 'cells/row_drivers.spice'}",
             ".param vdd=1.8",
             "vdda vdda 0 {vdd}", ""]
    lines += bias_standin()
    lines += ["", "* read enable and rows through kit buffers, 5 ns edges through 1 kohm",
              f"ven ensource 0 pwl(0 0 {ENABLE_TIME} 0 {ENABLE_TIME + 5e-9} {{vdd}})",
              "ren ensource enin 1k",
              "xbuf_en enin 0 0 vdda vdda rd_en sky130_fd_sc_hd__buf_2"]
    for row in range(ROWS):
        start = ENABLE_TIME + row * ROW_TIME
        stop = start + ROW_TIME
        if row == 0:
            lines.append(f"vrow0 rowsource0 0 pwl(0 {{vdd}} {stop} {{vdd}} {stop + 5e-9} 0)")
        elif row == ROWS - 1:
            lines.append(f"vrow{row} rowsource{row} 0 pwl(0 0 {start} 0 {start + 5e-9} {{vdd}})")
        else:
            lines.append(f"vrow{row} rowsource{row} 0 pwl(0 0 {start} 0 {start + 5e-9} {{vdd}} "
                         f"{stop} {{vdd}} {stop + 5e-9} 0)")
        lines.append(f"rrow{row} rowsource{row} rowin{row} 1k")
        lines.append(f"xbuf_row{row} rowin{row} 0 0 vdda vdda row{row} sky130_fd_sc_hd__buf_2")
    lines += ["", "* precharge high through the reset and rising with each row change",
              f"vpre presource 0 pulse({{vdd}} 0 {ENABLE_TIME + 125e-9:.6g} 2n 2n {ROW_TIME - 129e-9:.6g} {ROW_TIME:.6g})",
              "rpre presource pre 1k",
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
    stop_time = ENABLE_TIME + ROWS * ROW_TIME
    lines += ["", ".control", "save " + " ".join(f"i(vsense{column})" for column in COLUMNS),
              f"tran 2n {stop_time:.4g}"]
    for row in range(ROWS):
        end = ENABLE_TIME + (row + 1) * ROW_TIME
        for column in COLUMNS:
            lines.append(f"meas tran cell_{column}_{row} avg i(vsense{column}) from={end - 60e-9:.6g} to={end - 10e-9:.6g}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_currents(text):
    """Read currents in amperes from the deck's output, as currents[column][row]."""
    names = [f"cell_{column}_{row}" for column in COLUMNS for row in range(ROWS)]
    found = spice.values(text, *names)
    return [[found[f"cell_{column}_{row}"] for row in range(ROWS)] for column in COLUMNS]


def simulate(offsets, folder):
    return read_currents(spice.run(read_deck(offsets), folder))


def grid(low, high):
    count = ROWS * len(COLUMNS)
    step = (high - low) / (count - 1)
    values = [low + step * index for index in range(count)]
    return [values[index * ROWS:(index + 1) * ROWS] for index in range(len(COLUMNS))]


def flatten(offsets, currents):
    xs = [offset for column in offsets for offset in column]
    ys = [current for column in currents for current in column]
    return xs, ys


def targets(xs, ys, programmed):
    """The x of the four states on one table, and the reference at the mean of programmed and virgin."""
    result = {"fg_prog": solve_monotonic(xs, ys, programmed),
              "fg_virgin": solve_monotonic(xs, ys, programmed / 10)}
    result["fg_ref"] = (result["fg_prog"] + result["fg_virgin"]) / 2
    result["fg_prog_shift"] = solve_monotonic(xs, ys, programmed / 2)
    result["fg_virgin_shift"] = solve_monotonic(xs, ys, programmed / 10 * 2)
    return result


def check_currents(currents, wanted, tolerance=0.03):
    """Fails unless every state carries its wanted current and the reference lies between the shifts."""
    for name, target in wanted.items():
        if abs(currents[name] / target - 1) > tolerance:
            raise SystemExit(f"check run gives {name} {currents[name] * 1e6:.4f} ua, "
                             f"not {target * 1e6:.4f} ua")
    if not currents["fg_virgin_shift"] < currents["fg_ref"] < currents["fg_prog_shift"]:
        raise SystemExit(f"check run gives a reference of {currents['fg_ref'] * 1e6:.4f} ua, "
                         "outside the shifted cells")


def stored_state_text(found, currents, run):
    lines = [f"* generated by {GENERATOR} (do not edit), from {run}",
             "* floating-gate voltages with the array idle, as offsets from vdda",
             "* read currents at tt: " + ", ".join(f"{name} {currents[name] * 1e6:.3f} ua" for name in currents),
             "* set shifted=1 after this include to read programmed cells at half and virgin cells at twice",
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--programmed-ua", type=float, default=2.0, help="programmed read current at tt")
    parser.add_argument("--cases", default=str(ROOT / "tests/cases"), help="folder for the generated files")
    parser.add_argument("--work", default=str(ROOT / "build/characterise"), help="run folders")
    args = parser.parse_args(argv)
    work = Path(args.work)
    target = args.programmed_ua * 1e-6

    # the current rises as the offset falls, so the search runs on the negated offset
    coarse = grid(-0.95, -0.25)
    xs, ys = flatten(coarse, simulate(coarse, work / "coarse"))
    found = {name: -value for name, value in targets([-x for x in xs], ys, target).items()}

    # each target again on a fine sweep of its own column, with the others near their states
    order = ["fg_prog", "fg_virgin", "fg_prog_shift", "fg_virgin_shift", "fg_ref"]
    wanted = {"fg_prog": target, "fg_virgin": target / 10, "fg_prog_shift": target / 2,
              "fg_virgin_shift": target / 5}
    fine = [[found[name] + (row - 7.5) * 0.002 for row in range(ROWS)] for name in order]
    swept = simulate(fine, work / "fine")
    for index, name in enumerate(order[:4]):
        found[name] = -solve_monotonic([-x for x in fine[index]], swept[index], wanted[name])
    found["fg_ref"] = (found["fg_prog"] + found["fg_virgin"]) / 2

    check = [[found[name]] * ROWS for name in order]
    measured = simulate(check, work / "check")
    run = f"a read of five columns at tt through row_drivers (schematic), target {args.programmed_ua:g} ua"
    currents = {name: measured[index][ROWS // 2] for index, name in enumerate(order)}
    ratio = currents["fg_prog"] / currents["fg_virgin"]
    check_currents(currents, wanted)

    cases = Path(args.cases)
    cases.mkdir(parents=True, exist_ok=True)
    (cases / "stored_state.inc").write_text(stored_state_text(found, currents, run))
    (cases / "word_pattern.inc").write_text(pattern_text(run))
    for name, value in found.items():
        print(f"{name} = {value:.5f}")
    for name, value in currents.items():
        print(f"i_{name}_ua = {value * 1e6:.4f}")
    print(f"ratio = {ratio:.3f}")


if __name__ == "__main__":
    main()
