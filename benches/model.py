#!/usr/bin/env python3
"""The real-number model against the transistors at one corner, with parameters from block runs.

The block runs and the whole-circuit load are this bench's own, so nothing is taken from the other benches.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
from desync import count as desync_count  # noqa: E402
from readpath import figures, simulate  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TIMING = ROOT / "benches/model_timing.sp"
CELLS = ROOT / "benches/cellstate.sp"
SENSE = ROOT / "benches/sensetrip.sp"
LOAD = ROOT / "benches/load.sp"
MACRO = ROOT / "cells/maaload.spice"
SEQUENCER = ROOT / "benches/sequencer.inc"
STORED_STATE = ROOT / "tests/cases/stored_state.inc"
MODEL = ROOT / "build/rtl/model/model_tb"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BUFFER = "sky130_fd_sc_hd__buf_2"
BLOCKS = ["otp_column", "row_drivers", "column_mux", "sense_amp", "timing_unit"]

TIMING_NAMES = ["vsupply", "bias_ua", "bias_vgs_v", "resistor_ohm", "stage_ratio", "stage1_cap_ff",
                "stage2_cap_ff", "stage1_switch_v", "stage2_switch_v", "start_logic_ns",
                "evaluate_logic_ns", "precharge_logic_ns", "gap_ns"]
CELL_NAMES = ["iprog_ua", "ivirgin_ua", "iref_ua", "iprog_shift_ua", "ivirgin_shift_ua", "gate_prog",
              "gate_virgin", "gate_ref", "gate_prog_shift", "gate_virgin_shift", "wlr_read", "vdda_read"]
LOAD_NAMES = ["start_us", "load_time_us", "bit_errors"]
MODEL_NAMES = ["start_us", "load_time_us", "bit_errors"]
STATES = ["prog", "virgin", "ref", "prog_shift", "virgin_shift"]
# the checkerboard of the load bench: bit 4 row + column is programmed where row + column is even
CHECKERBOARD = sum(1 << bit for bit in range(64) if (bit // 4 + bit % 4) % 2 == 0)
RESET_US = 3.0
BOLTZMANN_OVER_Q = 8.617333e-5
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERROR = re.compile(r"^.*(?:\b(?:error|fatal)\b|failed!|timestep too small|no such command).*$",
                   re.IGNORECASE | re.MULTILINE)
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


def checked(log, name):
    """An ngspice log with no error line, or a failure naming the run."""
    found = ERROR.search(log)
    if found:
        raise RuntimeError(f"{name}: {found.group(0).strip()}")
    return log


def load_time_error_pct(model_us, transistors_us):
    """Distance of the model's load time from the transistors', in percent of the latter."""
    if not transistors_us > 0 or not model_us > 0:
        raise ValueError(f"load times must be positive (model {model_us}, transistors {transistors_us})")
    return 100 * abs(model_us - transistors_us) / transistors_us


def without_includes(text):
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include")) + "\n"


def kit_buffer():
    """The kit's buffer subcircuit, copied from the kit's netlist at run time."""
    if not os.environ.get("PDK_ROOT"):
        raise ValueError("PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"]) / KIT_CELLS
    found = re.search(rf"^\.subckt {BUFFER}\b.*?^\.ends\b.*?$", path.read_text(), re.MULTILINE | re.DOTALL)
    if not found:
        raise ValueError(f"{BUFFER} is not in {path}")
    return found.group(0) + "\n"


def deck(template, header, netlist, folder, extra_params=""):
    """The template with signoff's header and netlists, and every block or kit cell they leave out."""
    netlist_text = Path(netlist).read_text()
    lines = template.replace("$ROOT", str(ROOT)).splitlines()
    if not lines or lines[0].startswith("."):
        raise ValueError("a deck template must start with its title line")
    body = [lines[0], f".include {header}", f".include {netlist}"]
    for name in BLOCKS:
        if not re.search(rf"^\.subckt\s+{name}\s", netlist_text, re.MULTILINE | re.IGNORECASE):
            body.append(f".include {ROOT / 'cells' / (name + '.spice')}")
    if not re.search(rf"^\.subckt\s+{BUFFER}\s", netlist_text, re.MULTILINE | re.IGNORECASE):
        buffer = folder / f"{BUFFER}.spice"
        buffer.write_text(kit_buffer())
        body.append(f".include {buffer}")
    if extra_params:
        body.append(extra_params)
    for line in lines[1:]:
        if re.match(r"\.include\s+\S*/cells/\w+\.spice\s*$", line, re.IGNORECASE):
            continue
        body.append(line)
    return "\n".join(body) + "\n"


def load_deck(header, netlist, folder):
    """load.sp on the checkerboard, with the macro's level and the sequencer's bridges as local copies."""
    macro = folder / "maaload.spice"
    macro.write_text(without_includes(MACRO.read_text()))
    sequencer = folder / "sequencer.inc"
    sequencer.write_text(SEQUENCER.read_text().replace("$ROOT", str(ROOT)))
    template = LOAD.read_text()
    template = template.replace("$ROOT/cells/maaload.spice", str(macro))
    template = template.replace("$ROOT/benches/sequencer.inc", str(sequencer))
    return deck(template, header, netlist, folder, ".param inverse=0")


def run_model(arguments, folder):
    if not MODEL.is_file():
        raise RuntimeError(f"{MODEL} is missing; make model builds it")
    result = subprocess.run([str(MODEL)] + arguments, cwd=folder, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (folder / "model.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"the model exited with {result.returncode}")
    return log


def model_arguments(timing, cells, law, trip_ratio, offsets, vdda, vccd, temperature_c):
    values = {name: timing[name] for name in TIMING_NAMES if name not in ("vsupply", "bias_ua")}
    values.update(law)
    values.pop("fit_error_pct", None)
    values.update(cells)
    values.update({"trip_ratio": trip_ratio, "temperature_c": temperature_c})
    corner = [f"+{name}={value:.9g}" for name, value in values.items()]
    bench = [f"+vdda={vdda:.9g}", f"+vccd={vccd:.9g}", f"+reset_us={RESET_US:g}",
             f"+fg_one={offsets['prog']:.9g}", f"+fg_zero={offsets['virgin']:.9g}",
             f"+fg_ref={offsets['ref']:.9g}", f"+pattern={CHECKERBOARD:016x}"]
    return corner, bench


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdda = float(os.environ["SIGNOFF_VDD"])
        vccd = float(os.environ["SIGNOFF_VCCD"])
        temperature_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as missing:
        print(f"model: {missing} is not set; signoff runs this bench", file=sys.stderr)
        return 1
    try:
        offsets = stored_offsets(STORED_STATE.read_text())

        # block runs
        def block(template, name, names):
            text = deck(template.read_text(), header, netlist, folder)
            return figures(checked(simulate(text, folder, name), name), names)

        timing = block(TIMING, "timing", TIMING_NAMES)
        cell_figures = block(CELLS, "cells", CELL_NAMES)
        trip_ratio = block(SENSE, "sense", ["trip_ratio"])["trip_ratio"]

        # current and gate laws of the cells
        gates = {state: cell_figures[f"gate_{state}"] for state in STATES}
        cells = gate_law(offsets, gates, cell_figures["vdda_read"], cell_figures["wlr_read"])
        currents = [cell_figures[name] for name in ["iprog_ua", "ivirgin_ua", "iref_ua", "iprog_shift_ua",
                                                    "ivirgin_shift_ua"]]
        source_gate = [cell_figures["vdda_read"] - gates[state] for state in STATES]
        law = current_law(source_gate, currents, temperature_c)

        # the model, then the transistors
        corner, bench = model_arguments(timing, cells, law, trip_ratio, offsets, vdda, vccd, temperature_c)
        (folder / "model.args").write_text("\n".join(corner) + "\n")
        arguments = corner + bench
        model = figures(run_model(arguments, folder), MODEL_NAMES)
        scale = resistor_scale(timing["resistor_ohm"], temperature_c)
        derated = figures(run_model(arguments + [f"+resistor_scale={scale:.9g}"], folder), MODEL_NAMES)
        # the sweep of the datasheet runs the model alone
        if os.environ.get("MODEL_BLOCKS_ONLY") != "1":
            log = checked(simulate(load_deck(header, netlist, folder), folder, "load"), "load")
            transistors = figures(log, LOAD_NAMES)
            # a desync whose undone step holds a clk edge makes the whole-circuit load suspect
            desyncs, desyncs_at_clk = desync_count(log)
            if desyncs_at_clk:
                raise RuntimeError(f"the whole-circuit load has {desyncs_at_clk} desyncs at a clk edge")
            error = load_time_error_pct(model["load_time_us"], transistors["load_time_us"])
    except (ValueError, RuntimeError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"vdda = {vdda:.6g}")
    print(f"temperature_c = {temperature_c:.6g}")
    for name in ["bias_ua", "bias_vgs_v", "stage1_cap_ff", "stage2_cap_ff", "stage1_switch_v", "stage2_switch_v"]:
        print(f"{name} = {timing[name]:.6g}")
    for name, value in list(cells.items()) + list(law.items()):
        print(f"{name} = {value:.6g}")
    print(f"trip_ratio = {trip_ratio:.6g}")
    print(f"model_start_us = {model['start_us']:.6g}")
    print(f"model_load_time_us = {model['load_time_us']:.6g}")
    print(f"model_bit_errors = {model['bit_errors']:.0f}")
    print(f"resistor_scale = {scale:.6g}")
    print(f"model_load_time_derated_us = {derated['load_time_us']:.6g}")
    if os.environ.get("MODEL_BLOCKS_ONLY") == "1":
        print("model: blocks and model only, no whole-circuit load", file=sys.stderr)
        return 0
    print(f"transistor_start_us = {transistors['start_us']:.6g}")
    print(f"transistor_load_time_us = {transistors['load_time_us']:.6g}")
    print(f"transistor_bit_errors = {transistors['bit_errors']:.0f}")
    print(f"transistor_desyncs = {desyncs}")
    print(f"load_time_error_pct = {error:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
