import os
import re
import subprocess
import tempfile
from pathlib import Path

KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                     r"unable to open|singular matrix|measurement .* failed|failed!|is not available or has zero length", re.I | re.M)


class SpiceError(RuntimeError):
    pass


def run(deck, folder=None, timeout=600):
    """Run one ngspice deck in batch mode on one thread and return its standard output."""
    folder = Path(folder or tempfile.mkdtemp(prefix="maaload-"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n")
    (folder / "deck.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran past {timeout} s in {folder}") from None
    text = done.stdout + done.stderr
    (folder / "deck.log").write_text(text)
    if done.returncode != 0 or FAILURE.search(text):
        line = next((line for line in text.splitlines() if FAILURE.search(line)), f"exit code {done.returncode}")
        raise SpiceError(f"ngspice failed in {folder}: {line.strip()}")
    return text


def defines(text, name):
    """Whether a netlist's text holds a subcircuit of that name."""
    return re.search(rf"^\.subckt\s+{re.escape(name)}\s", text, re.MULTILINE | re.IGNORECASE) is not None


def values(text, *names):
    """The figures printed as 'name = number'; every name asked for must be there exactly as a number."""
    found = {}
    for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*(\S+)", text):
        found.setdefault(name.lower(), []).append(value)
    result = {}
    for name in names:
        printed = found.get(name.lower())
        if not printed:
            raise SpiceError(f"ngspice printed no value for {name}")
        if not re.fullmatch(NUMBER, printed[-1]):
            raise SpiceError(f"ngspice printed {name} = {printed[-1]}, which is not a number")
        result[name] = float(printed[-1])
    return result


def table(path, columns):
    """Rows of a file written by wrdata, as tuples of floats; a short or garbled file fails."""
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"{path} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns or not all(re.fullmatch(NUMBER, word) for word in words):
            raise SpiceError(f"{path}:{number}: expected {columns} numbers, read '{line.strip()}'")
        rows.append(tuple(map(float, words)))
    if not rows:
        raise SpiceError(f"{path} holds no data")
    return rows
