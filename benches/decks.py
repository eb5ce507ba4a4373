"""Deck assembly, ngspice and model runs, and name = value figures for the command benches."""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
BLOCKS = ["otp_column", "row_drivers", "column_mux", "sense_amp", "timing_unit"]
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BUFFER = "sky130_fd_sc_hd__buf_2"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERROR = re.compile(r"^.*(?:\b(?:error|fatal)\b|failed!|timestep too small|no such command).*$",
                   re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


def defines(text, name):
    return re.search(rf"^\.subckt\s+{re.escape(name)}\s", text, re.MULTILINE | re.IGNORECASE) is not None


def kit_buffer():
    """The kit's buffer subcircuit, copied from the kit's netlist at run time."""
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"]) / KIT_CELLS
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    found = re.search(rf"^\.subckt {BUFFER}\b.*?^\.ends\b.*?$", path.read_text(), re.MULTILINE | re.DOTALL)
    if not found:
        raise BenchError(f"{BUFFER} is not in {path}")
    return found.group(0) + "\n"


def _project_lines(path, seen):
    """A project file's lines with $ROOT filled in, its own project includes inlined, and every
    include of a block's schematic dropped, because the netlist from signoff supplies the blocks."""
    path = path.resolve()
    if path in seen:
        raise BenchError(f"{path} includes itself")
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).splitlines():
        found = INCLUDE.match(line.strip())
        if not found:
            lines.append(line)
            continue
        target = Path(found[1])
        target = target if target.is_absolute() else path.parent / target
        if target.resolve().parent == CELLS and target.stem in BLOCKS:
            continue
        if ROOT in target.resolve().parents:
            lines += _project_lines(target, seen | {path})
        else:
            lines.append(line)
    return lines


def deck(template, header, netlist, folder, params=None, lets=None, blocks=""):
    """The template after its title line with signoff's header and netlists, blocks of the caller's own
    right after them, the schematic of each block that they leave out, the kit buffer where the circuit
    uses it, and the template's own project includes inlined. params become a .param line, lets the first
    lines of the control section."""
    template = Path(template)
    lines = template.read_text().replace("$ROOT", str(ROOT)).splitlines()
    if not lines or lines[0].startswith(".") or not lines[0].strip():
        raise BenchError(f"{template.name} must start with its title line")
    netlist_text = Path(netlist).read_text()
    body = _project_lines(template, set())[1:]
    # comment lines may name a block, such as a generated include's run, without using it
    circuit = "\n".join(line for line in body if not line.lstrip().startswith("*"))
    top = [lines[0], f".include {header}", f".include {netlist}"]
    if blocks:
        top.append(blocks.rstrip("\n"))
    top += [f".include {CELLS / (name + '.spice')}" for name in BLOCKS
            if not defines(netlist_text, name) and re.search(rf"\b{name}\b", circuit)]
    if re.search(rf"\b{BUFFER}\b", circuit) and not defines(netlist_text, BUFFER):
        buffer = Path(folder) / f"{BUFFER}.spice"
        buffer.write_text(kit_buffer())
        top.append(f".include {buffer}")
    if params:
        top.append(".param " + " ".join(f"{name}={value:.9g}" for name, value in params.items()))
    for line in body:
        top.append(line)
        if lets and line.strip().lower() == ".control":
            top += [f"let {name} = {value:.9g}" for name, value in lets.items()]
    return "\n".join(top) + "\n"


def run(command, folder, name, seconds=None, env=None):
    """A tool run in folder, its output kept in NAME.log; a failure to start, a time-out or a non-zero
    exit fails."""
    folder = Path(folder)
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=seconds, env=env)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} did not finish in {seconds} s") from None
    except OSError as error:
        raise BenchError(f"{name} did not start: {error}") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        tail = log.strip().splitlines()[-1:] or ["no output"]
        raise BenchError(f"{name} exited with {result.returncode}: {tail[0][:120]}")
    return log


def simulate(text, folder, name, seconds=None):
    """One ngspice deck in batch mode; an exit code or an error line in its log fails."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    log = run(["ngspice", "-b", f"{name}.sp"], folder, name, seconds)
    found = ERROR.search(log)
    if found:
        raise BenchError(f"{name}: {found.group(0).strip()}")
    return log


def figures(text, names):
    """Each named figure from 'name = value' lines of a log, printed exactly once as a plain number."""
    found = {}
    for name in names:
        values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise BenchError(f"the log gives {len(values)} values of {name}, not one")
        if not re.fullmatch(NUMBER, values[0]):
            raise BenchError(f"{name} = {values[0]} is not a number")
        found[name] = float(values[0])
    return found


def signoff_environment(*names):
    """The run's settings that signoff gives a command bench, as strings; a missing one fails."""
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in names}
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; signoff runs this bench") from None
