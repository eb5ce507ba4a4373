#!/usr/bin/env python3
"""The read-path bench in two passes: the phases of its own timing unit, then the read with those phases.

The first pass holds the timing unit and its loads alone, so that the 2 ns step that its phases need is
not paid for the whole read path. Both decks include the same header and netlists from signoff, so both
run at the same corner and seed. In two mismatch samples at ff_hot the unit's vbn agreed between the
passes within 0.35 mV, against 3 mV from sample to sample.

The read pass drives rows 3, 4 and 12 alone. The other thirteen rows of the row drivers and of every
column stay deselected and see the same voltages throughout, so the read deck takes both blocks from their
own netlists with the idle rows merged into one row at thirteen times the multiplier.

After the read, the sense amplifier's trip is searched at the same phases and against the reference cell at
the floating-gate level that the read measured (sensetrip.py), and the bench prints the read window that the
trip leaves between the shifted cells of the read.
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402
import sensetrip  # noqa: E402

ROOT = decks.ROOT
PHASES = ROOT / "benches/readpath_phases.sp"
READ = ROOT / "benches/readpath.sp"
PHASE_NAMES = ["tpre_d", "tsae_d", "tgap_d", "tper_d"]
READ_NAMES = ["wrong_reads", "settle_slack_ns", "ratio_virgin", "ratio_programmed", "iref_ua", "fg_ref_read", "wl_read",
              "sl_read"]
READ_ROWS = (3, 4, 12)
MERGED_BLOCKS = ["row_drivers", "otp_column"]
MERGED_SUFFIX = "_merged"
# a node of one row: its wordline, row select or floating gate, or a node inside its cell or driver
ROW_NODE = re.compile(r"^(wl|row|fg|xbit|xrow)(\d+)(_\w+)?$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


def check_phases(phases):
    for name in PHASE_NAMES:
        if not phases[name] > 0:
            raise ValueError(f"{name} = {phases[name]:.4g} is not a positive time")
    if phases["tpre_d"] + phases["tsae_d"] >= phases["tper_d"]:
        raise ValueError("precharge and evaluate do not fit in the period")


def value(text):
    found = VALUE.match(text)
    if not found:
        raise decks.BenchError(f"{text} is not a plain value")
    return float(found[1]) * SCALE.get((found[2] or "").lower(), 1)


def subcircuits(text):
    """Every subcircuit of a netlist as name: (ports, element lines), continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = {}
    current = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = (words[1], [word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends" and current:
            found[current[0]] = current[1:]
            current = None
        elif current:
            current[2].append(words)
    return found


def flat_elements(name, library, prefix="", mapping=None):
    """The elements of a subcircuit with every project subcircuit in it expanded, as (kind, name, nodes,
    model or value, parameters). Inner nodes of an instance X are named X_node, as in the extracted column."""
    ports, body = library[name]
    mapping = mapping or {port: port for port in ports}
    elements = []
    for words in body:
        kind = words[0][0].lower()
        positional = [word for word in words[1:] if "=" not in word]
        parameters = [word for word in words[1:] if "=" in word]
        nodes = [node if node == "0" else mapping.get(node, f"{prefix}{node}") for node in positional[:-1]]
        if kind == "x" and positional[-1] in library:
            inner_ports = library[positional[-1]][0]
            if parameters or len(nodes) != len(inner_ports):
                raise decks.BenchError(f"{words[0]} in {name} does not match the ports of {positional[-1]}")
            elements += flat_elements(positional[-1], library, f"{prefix}{words[0]}_",
                                      dict(zip(inner_ports, nodes)))
        elif kind == "x" or (kind == "c" and not parameters):
            elements.append((kind, f"{prefix}{words[0]}", nodes, positional[-1], parameters))
        else:
            raise decks.BenchError(f"{words[0]} in {name} is neither a device nor a plain capacitor")
    return elements


def merged_block(name, library, read_rows=READ_ROWS):
    """The block with its idle rows merged: every node of an idle row renamed to the first idle row's,
    devices of idle rows that then share their nodes and sizes taken as one with m, parallel capacitors
    summed and devices with a single node dropped (the dummies). Every other device is kept as it is.
    Every idle wordline and row select of the instance must be on one net."""
    ports = library[name][0]
    rows = sorted(int(found[2]) for found in map(ROW_NODE.match, ports) if found and found[1].lower() == "wl")
    idle = [row for row in rows if row not in read_rows]
    if not idle or not set(read_rows) <= set(rows):
        raise decks.BenchError(f"{name} has wordlines {rows}, which do not hold rows {list(read_rows)}")

    def idle_row(node):
        found = ROW_NODE.match(node)
        return found if found and int(found[2]) in idle else None

    def rename(node):
        found = idle_row(node)
        return f"{found[1]}{idle[0]}{found[3] or ''}" if found else node

    devices, capacitors = {}, {}
    for kind, element, original, model, parameters in flat_elements(name, library):
        nodes = tuple(rename(node) for node in original)
        if len(set(nodes)) == 1:
            continue
        if kind == "c":
            key = tuple(sorted(nodes))
            capacitors[key] = capacitors.get(key, 0.0) + value(model)
            continue
        if any(parameter.split("=")[0].lower() in ("m", "mult") for parameter in parameters):
            raise decks.BenchError(f"{element} in {name} already has a multiplier")
        key = (nodes, model, tuple(parameters)) if any(map(idle_row, original)) else (element,)
        devices.setdefault(key, [element, nodes, model, parameters, 0])[4] += 1
    lines = [f".subckt {name}{MERGED_SUFFIX} {' '.join(ports)}"]
    for element, nodes, model, parameters, count in devices.values():
        multiplier = [f"m={count}", f"mult={count}"] if count > 1 else []
        lines.append(" ".join([element, *nodes, model, *parameters, *multiplier]))
    for number, (nodes, farads) in enumerate(capacitors.items()):
        lines.append(f"cmerged{number} {nodes[0]} {nodes[1]} {farads:.6g}")
    lines.append(f".ends {name}{MERGED_SUFFIX}")
    return "\n".join(lines) + "\n"


def merged_blocks(netlist_text, read_rows=READ_ROWS):
    """Merged copies of the row drivers and the column, from signoff's netlist or, for a block that it
    leaves out, from the block's schematic."""
    library = {}
    for name in MERGED_BLOCKS:
        source = netlist_text if decks.defines(netlist_text, name) else (decks.CELLS / f"{name}.spice").read_text()
        library = {**subcircuits(source), **library}
    return "".join(merged_block(name, library, read_rows) for name in MERGED_BLOCKS)


def read_deck(header, netlist, folder, phases):
    return decks.deck(READ, header, netlist, folder, params=phases, lets=phases,
                      blocks=merged_blocks(Path(netlist).read_text()))


def phase_pass(header, netlist, folder):
    """The derated phases of the bench's own timing unit, from the phase deck."""
    phases = decks.figures(decks.simulate(decks.deck(PHASES, header, netlist, folder), folder, "phases"),
                           PHASE_NAMES)
    check_phases(phases)
    return phases


def main():
    try:
        settings = decks.signoff_environment("header", "netlist", "dir")
        header, netlist, folder = settings["header"], settings["netlist"], Path(settings["dir"])
        phases = phase_pass(header, netlist, folder)
        read = decks.figures(decks.simulate(read_deck(header, netlist, folder, phases), folder, "read"),
                             READ_NAMES)
        levels = {name: read[name] for name in sensetrip.LEVELS}
        trip_ratio = sensetrip.trip(header, netlist, folder, phases, levels,
                                    merged_blocks(Path(netlist).read_text(), sensetrip.READ_ROWS))
        window = sensetrip.window(read["ratio_programmed"], read["ratio_virgin"], trip_ratio)
    except (decks.BenchError, ValueError, OSError) as error:
        print(f"readpath: {error}", file=sys.stderr)
        return 1
    for name in PHASE_NAMES:
        print(f"{name.replace('_d', '')}_ns = {phases[name] * 1e9:.4f}")
    for name in READ_NAMES:
        print(f"{name} = {read[name]:.6g}")
    print(f"trip_ratio = {trip_ratio:.6g}")
    for name, value in window.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
