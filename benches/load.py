#!/usr/bin/env python3
"""One whole-circuit load at a corner and stored word, beside the real-number model whose parameters
come from block runs at the same corner."""
import os
import re
import sys
import threading
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cosim  # noqa: E402
import decks  # noqa: E402
import model  # noqa: E402

ROOT = decks.ROOT
LOAD = ROOT / "benches/load.sp"
STORED_STATE = ROOT / "tests/cases/stored_state.inc"
TRACE = "sequencer_trace.txt"
ALL = (1 << 64) - 1
WORDS = {0: model.CHECKERBOARD, 1: ALL ^ model.CHECKERBOARD, 2: ALL}
FIGURES = ["trel", "start_us", "load_time_us", "select_lag_ns", "supply_avg_ua", "vccd_avg_ua", "standby_na",
           "vccd_standby_na", "energy_pj", "vdda_energy_pj", "standby_late_na", "standby_drift_na",
           "edges_after_done", "word_before_done", "bit_errors"]
# a load takes 4 to 15 minutes of one core, so a user who runs it by hand is told where it stands
PROGRESS_SECONDS = 60


def stored_word(value):
    """The bench's word number as the 64-bit word it stores."""
    number = float(value)
    if number not in WORDS:
        raise decks.BenchError(f"word {value} is not one of {sorted(WORDS)}")
    return int(number), WORDS[int(number)]


def loaded_word(log):
    """The word that the trims received, from the deck's 'loaded bit N B' lines."""
    bits = dict(re.findall(r"^loaded bit (\d+) (\d+)\s*$", log, re.MULTILINE))
    if sorted(map(int, bits)) != list(range(64)) or not set(bits.values()) <= {"0", "1"}:
        raise decks.BenchError(f"the log lists {len(bits)} loaded bits, not 64 bits of 0 or 1")
    return sum(int(bits[str(bit)]) << bit for bit in range(64))


def say(text):
    print(f"load: {text}", file=sys.stderr, flush=True)


def main():
    try:
        settings = decks.signoff_environment("header", "netlist", "dir", "vdd", "vccd", "temp", "word")
        folder = Path(settings["dir"])
        vdda, vccd, temperature_c = (float(settings[name]) for name in ("vdd", "vccd", "temp"))
        word, stored = stored_word(settings["word"])
        offsets = model.stored_offsets(STORED_STATE.read_text())

        say("block runs for the model")
        values, shown = model.block_runs(settings["header"], settings["netlist"], folder, offsets, temperature_c)
        corner = model.corner_arguments(values)
        (folder / "model.args").write_text("\n".join(corner) + "\n")
        arguments = corner + model.bench_arguments(offsets, vdda, vccd, stored)
        predicted = model.run(arguments, folder)
        scale = model.resistor_scale(values["resistor_ohm"], temperature_c)
        derated = model.run(arguments + [f"+resistor_scale={scale:.9g}"], folder, "model_derated")
        say(f"the model loads in {predicted['load_time_us']:.2f} us; whole-circuit load started")

        # the sweep of the datasheet runs the model alone
        if os.environ.get("LOAD_MODEL_ONLY") == "1":
            transistors = None
        else:
            text = decks.deck(LOAD, settings["header"], settings["netlist"], folder, params={"word": word})
            log = simulate_with_progress(text, folder)
            transistors = decks.figures(log, FIGURES)
            loaded = loaded_word(log)
            found = cosim.check(log, cosim.read_trace(folder / TRACE), vccd, transistors["trel"], loaded)
            error = model.load_time_error_pct(predicted["load_time_us"], transistors["load_time_us"])
    except (decks.BenchError, ValueError, OSError) as failure:
        print(f"load: {failure}", file=sys.stderr)
        return 1

    print(f"word = {word}")
    print(f"vdda = {vdda:.6g}")
    print(f"temperature_c = {temperature_c:.6g}")
    for name, value in shown.items():
        print(f"{name} = {value:.6g}")
    print(f"model_start_us = {predicted['start_us']:.6g}")
    print(f"model_load_time_us = {predicted['load_time_us']:.6g}")
    print(f"model_bit_errors = {predicted['bit_errors']:.0f}")
    print(f"resistor_scale = {scale:.6g}")
    print(f"model_load_time_derated_us = {derated['load_time_us']:.6g}")
    if transistors is None:
        say("model only, no whole-circuit load")
        return 0
    for name in FIGURES:
        print(f"{name} = {transistors[name]:.6g}")
    for fault in found["faults"]:
        print(f"cosim fault: {fault}")
    print(f"desyncs = {found['desyncs']}")
    print(f"desyncs_harmless = {found['harmless']}")
    print(f"cosim_faults = {len(found['faults'])}")
    print(f"load_time_error_pct = {error:.4g}")
    print(f"loaded word 0x{loaded:016x}, stored 0x{stored:016x}, "
          f"{'the same' if loaded == stored else 'different'}; load time {transistors['load_time_us']:.2f} us "
          f"(model {predicted['load_time_us']:.2f} us); vdda {transistors['supply_avg_ua']:.2f} uA during the load, "
          f"{transistors['standby_na']:.2f} nA in standby")
    return 0


def simulate_with_progress(text, folder):
    """decks.simulate, with a line on standard error every minute while ngspice runs."""
    started = time.monotonic()
    stop = threading.Event()

    def report():
        while not stop.wait(PROGRESS_SECONDS):
            say(f"whole-circuit load running, {(time.monotonic() - started) / 60:.0f} min")

    reporter = threading.Thread(target=report, daemon=True)
    reporter.start()
    try:
        return decks.simulate(text, folder, "load")
    finally:
        stop.set()
        reporter.join()


if __name__ == "__main__":
    sys.exit(main())
