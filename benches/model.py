#!/usr/bin/env python3
"""The real-number model's parameters from block runs at one corner, and the model's own runs."""
import math
import re
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402
import readpath  # noqa: E402
import sensetrip  # noqa: E402

ROOT = decks.ROOT
TIMING = ROOT / "benches/model_timing.sp"
CELLS = ROOT / "benches/cellstate.sp"
MODEL = ROOT / "build/rtl/model/model_tb"

TIMING_NAMES = ["vsupply", "bias_ua", "bias_vgs_v", "resistor_ohm", "stage_ratio", "stage1_cap_ff",
                "stage2_cap_ff", "stage1_switch_v", "stage2_switch_v", "start_logic_ns",
                "evaluate_logic_ns", "precharge_logic_ns", "gap_ns"]
CELL_NAMES = ["iprog_ua", "ivirgin_ua", "iref_ua", "iprog_shift_ua", "ivirgin_shift_ua", "gate_prog",
              "gate_virgin", "gate_ref", "gate_prog_shift", "gate_virgin_shift", "wlr_read", "vdda_read", "sl_read"]
MODEL_NAMES = ["start_us", "load_time_us", "bit_errors"]
STATES = ["prog", "virgin", "ref", "prog_shift", "virgin_shift"]
# the checkerboard of the load bench: bit 4 row + column is programmed where row + column is even
CHECKERBOARD = sum(1 << bit for bit in range(64) if (bit // 4 + bit % 4) % 2 == 0)
RESET_US = 3.0
BOLTZMANN_OVER_Q = 8.617333e-5
NUMBER = decks.NUMBER
# bias resistor of the timing unit: ten segments of 66 um at 0.35 um
RESISTOR_SQUARES = 10 * 66 / 0.35


def stored_offsets(text):
    """Floating-gate offsets of the stored state, from its .param lines."""
    offsets = {}
    for state in STATES:
        found = re.findall(rf"^\.param\s+fg_{state}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1 or not re.fullmatch(NUMBER, found[0]):
            raise ValueError(f"the stored state gives no single number for fg_{state}")
        offsets[state] = float(found[0])
    return offsets


def gate_law(offsets, gates, vdda, wlr):
    """gate_gain and coupling of vsg = coupling (vdda - wlr) - gate_gain offset, by least squares."""
    offset = numpy.array([offsets[state] for state in STATES])
    source_gate = vdda - numpy.array([gates[state] for state in STATES])
    gain, intercept = numpy.polyfit(-offset, source_gate, 1)
    drop = vdda - wlr
    if not (gain > 0 and drop > 0 and intercept > 0):
        raise ValueError(f"the read gates give no coupling (gain {gain:.4g}, drop {drop:.4g} V)")
    return {"gate_gain": gain, "coupling": intercept / drop, "wordline_drop_v": drop}


def ekv_ua(source_gate, specific_ua, threshold_v, slope, thermal_v):
    return specific_ua * numpy.log1p(numpy.exp((source_gate - threshold_v) / (2 * slope * thermal_v))) ** 2


def current_law(source_gate, current_ua, temperature_c):
    """specific_ua, threshold_v and slope of the EKV interpolation through the read currents.

    A grid over threshold and slope with the specific current solved in log space for each, then the
    best point; the fit is judged on the worst log error. The slope stops at 1, its physical floor,
    where the cold corners put it.
    """
    source_gate = numpy.asarray(source_gate, dtype=float)
    current_ua = numpy.asarray(current_ua, dtype=float)
    if numpy.any(current_ua <= 0):
        raise ValueError("a read current is not positive")
    thermal_v = BOLTZMANN_OVER_Q * (temperature_c + 273.15)
    thresholds = numpy.arange(-0.5, 1.5, 0.001)[:, None, None]
    slopes = numpy.arange(1.0, 3.0, 0.005)[None, :, None]
    shape = 2 * numpy.log(numpy.log1p(numpy.exp((source_gate[None, None, :] - thresholds)
                                                  / (2 * slopes * thermal_v))))
    log_specific = numpy.mean(numpy.log(current_ua)[None, None, :] - shape, axis=2, keepdims=True)
    error = numpy.max(numpy.abs(numpy.log(current_ua)[None, None, :] - shape - log_specific), axis=2)
    i, j = numpy.unravel_index(numpy.argmin(error), error.shape)
    return {"specific_ua": float(numpy.exp(log_specific[i, j, 0])), "threshold_v": float(thresholds[i, 0, 0]),
            "slope": float(slopes[0, j, 0]), "fit_error_pct": float(100 * (math.exp(error[i, j]) - 1))}


def resistor_scale(resistor_ohm, temperature_c):
    """R(T)/R(25 C) of res_xhigh_po by the kit's temperature law, which ngspice leaves out."""
    sheet_ohm = resistor_ohm / RESISTOR_SQUARES
    tc1 = -1.47e-3 - 5e-7 * sheet_ohm
    tc2 = 2.7e-6
    return 1 + tc1 * (temperature_c - 25) + tc2 * (temperature_c - 25) ** 2


def load_time_error_pct(model_us, transistors_us):
    """Distance of the model's load time from the transistors', in percent of the latter."""
    if not transistors_us > 0 or not model_us > 0:
        raise ValueError(f"load times must be positive (model {model_us}, transistors {transistors_us})")
    return 100 * abs(model_us - transistors_us) / transistors_us


def block_runs(header, netlist, folder, offsets, temperature_c):
    """The model's corner parameters from runs of the timing unit, the cells and the sense amplifier
    through signoff's header and netlists, with the figures that the bench prints beside them."""
    def block(template, name, names):
        text = decks.deck(template, header, netlist, folder)
        return decks.figures(decks.simulate(text, folder, name), names)

    timing = block(TIMING, "timing", TIMING_NAMES)
    cell_figures = block(CELLS, "cells", CELL_NAMES)
    phases = readpath.phase_pass(header, netlist, folder)
    levels = {"fg_ref_read": cell_figures["gate_ref"], "wl_read": cell_figures["wlr_read"],
              "sl_read": cell_figures["sl_read"]}
    trip_ratio = sensetrip.trip(header, netlist, folder, phases, levels,
                                readpath.merged_blocks(Path(netlist).read_text(), sensetrip.READ_ROWS))

    gates = {state: cell_figures[f"gate_{state}"] for state in STATES}
    cells = gate_law(offsets, gates, cell_figures["vdda_read"], cell_figures["wlr_read"])
    currents = [cell_figures[f"i{state}_ua"] for state in STATES]
    source_gate = [cell_figures["vdda_read"] - gates[state] for state in STATES]
    law = current_law(source_gate, currents, temperature_c)

    values = {name: timing[name] for name in TIMING_NAMES if name not in ("vsupply", "bias_ua")}
    values.update({name: value for name, value in law.items() if name != "fit_error_pct"})
    values.update(cells)
    values.update({"trip_ratio": trip_ratio, "temperature_c": temperature_c})
    shown = {name: timing[name] for name in ["bias_ua", "bias_vgs_v", "stage1_cap_ff", "stage2_cap_ff",
                                              "stage1_switch_v", "stage2_switch_v"]}
    shown.update(cells)
    shown.update(law)
    shown["trip_ratio"] = trip_ratio
    return values, shown


def corner_arguments(values):
    return [f"+{name}={value:.9g}" for name, value in values.items()]


def bench_arguments(offsets, vdda, vccd, pattern):
    return [f"+vdda={vdda:.9g}", f"+vccd={vccd:.9g}", f"+reset_us={RESET_US:g}",
            f"+fg_one={offsets['prog']:.9g}", f"+fg_zero={offsets['virgin']:.9g}",
            f"+fg_ref={offsets['ref']:.9g}", f"+pattern={pattern:016x}"]


def run(arguments, folder, name="model"):
    """One load of the model; its start, load time and bit errors."""
    if not MODEL.is_file():
        raise decks.BenchError(f"{MODEL} is missing; make model builds it")
    log = decks.run([str(MODEL)] + arguments, folder, name, seconds=600)
    return decks.figures(log, MODEL_NAMES)


