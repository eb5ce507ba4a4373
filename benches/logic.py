#!/usr/bin/env python3
"""Runs the sequencer inside the real-number model under Verilator, and its reset test in Icarus."""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402
from decks import run  # noqa: E402
from model import stored_offsets  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL_ARGS = ROOT / "tests/cases/model_typical.args"
ARGS_VARIABLE = "LOGIC_MODEL_ARGS"
STORED_STATE = ROOT / "tests/cases/stored_state.inc"
WORDS = ROOT / "tests/cases/logic_words.txt"
RTL = [ROOT / "rtl/maaload_model.sv", ROOT / "rtl/sequencer.sv"]
BENCH = ROOT / "benches/logic_tb.sv"
RESET_BENCH = ROOT / "benches/logic_reset_tb.sv"
STORED_NAMES = {"fg_one": "fg_prog", "fg_zero": "fg_virgin", "fg_ref": "fg_ref"}
MAX_WORDS = 16
NUMBER = decks.NUMBER

# wall-clock guards against a hung tool, since the loads themselves time out in simulated time
COMPILE_SECONDS = 600
SIMULATE_SECONDS = 300

# the compiler flags are cleared to keep Verilator's own -Os and stay off -march=native
CLEARED = ["MAKEFLAGS", "MFLAGS", "MAKELEVEL", "CXXFLAGS", "CFLAGS", "CPPFLAGS", "LDFLAGS"]


def model_plusargs(path):
    """The model's parameters, one +name=value a line; comments (# or //) and blank lines are skipped."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no model parameters at {path}")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#") or line.startswith("//"):
            continue
        match = re.fullmatch(rf"\+(\w+)=({NUMBER})", line)
        if not match:
            raise ValueError(f"{path.name} line {number} is not +name=number: {line[:60]}")
        if match[1] in found:
            raise ValueError(f"{path.name} sets {match[1]} twice")
        found[match[1]] = match[2]
    if not found:
        raise ValueError(f"{path.name} sets no parameter")
    return [f"+{name}={value}" for name, value in found.items()]


def stored_state(text):
    """fg_one, fg_zero and fg_ref from the .param lines of the stored-state include."""
    offsets = stored_offsets(text)
    return {bench_name: offsets[name.removeprefix("fg_")] for bench_name, name in STORED_NAMES.items()}


def words(text):
    """The stored words of the words file, 16 hex digits a line."""
    found = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        if not re.fullmatch(r"[0-9a-fA-F]{16}", line):
            raise ValueError(f"not a 64-bit hex word: {line[:60]}")
        found.append(line.lower())
    if not 1 <= len(found) <= MAX_WORDS:
        raise ValueError(f"{len(found)} words, not 1 to {MAX_WORDS}")
    return found


def count(text, name):
    """A count printed once as 'name = N' in a simulator log."""
    values = re.findall(rf"^{re.escape(name)} = (\S+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise ValueError(f"the log gives {len(values)} values of {name}, not one")
    if not re.fullmatch(r"\d+", values[0]):
        raise ValueError(f"{name} = {values[0][:40]} is not a count")
    return int(values[0])


def verilator(folder):
    env = {key: value for key, value in os.environ.items() if key not in CLEARED}
    binary = folder / "logic_tb"
    run(["verilator", "--binary", "--timing", "-Wall", "-Wno-DECLFILENAME", "-Wno-ZERODLY",
         "--build-jobs", "1", "--top-module", "logic_tb", "--Mdir", str(folder / "verilator"),
         "-o", str(binary)] + [str(path) for path in RTL + [BENCH]],
        folder, "verilator", COMPILE_SECONDS, env)
    if not binary.is_file():
        raise RuntimeError("Verilator made no bench binary")
    return binary


# Icarus 12 stops at the model's break and continue statements, so the reset test needs Icarus 13
def icarus(folder):
    compiled = folder / "logic_reset.vvp"
    run(["iverilog", "-g2012", "-o", str(compiled)] + [str(path) for path in RTL + [RESET_BENCH]],
        folder, "iverilog", COMPILE_SECONDS)
    return compiled


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        print("logic: SIGNOFF_DIR is not set; signoff runs this bench", file=sys.stderr)
        return 1
    try:
        model = model_plusargs(os.environ.get(ARGS_VARIABLE, MODEL_ARGS))
        state = stored_state(STORED_STATE.read_text())
        own = words(WORDS.read_text())
        bench_args = [f"+{name}={value}" for name, value in state.items()]
        bench_args += [f"+word_count={len(own)}"] + [f"+word{i}={word}" for i, word in enumerate(own)]

        log = run([str(verilator(folder))] + model + bench_args, folder, "logic_tb", SIMULATE_SECONDS)
        checks = count(log, "checks")
        failures = count(log, "failures")
        if checks == 0:
            raise ValueError("the bench made no check")
        misses = re.findall(r"^miss: .*$", log, re.MULTILINE)
        if len(misses) != failures:
            raise ValueError(f"{failures} failures counted but {len(misses)} misses listed")

        reset_log = run(["vvp", "-n", str(icarus(folder))] + model, folder, "logic_reset", SIMULATE_SECONDS)
        unknowns = count(reset_log, "reset_unknowns")
    except (ValueError, RuntimeError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for miss in misses:
        print(miss)
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
