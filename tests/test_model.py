import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
from decks import BenchError, figures  # noqa: E402

TIMING = {"resistor_ohm": 4.8e6, "bias_vgs_v": 0.6, "stage_ratio": 0.7, "stage1_cap_ff": 40.0,
          "stage2_cap_ff": 30.0, "stage1_switch_v": 0.6, "stage2_switch_v": 0.5, "start_logic_ns": 80.0,
          "evaluate_logic_ns": 100.0, "precharge_logic_ns": 40.0, "gap_ns": 36.0}
CELLS = {"temperature_c": 27.0, "wordline_drop_v": 1.05, "coupling": 0.73, "gate_gain": 0.65,
         "specific_ua": 0.046, "threshold_v": 0.96, "slope": 1.21, "trip_ratio": 1.1}
STORED = {"prog": -0.90204, "virgin": -0.44789, "ref": -0.67496}


def expected_load_us(timing, vdda):
    """Reset release to done from the model's equations: start, 64 evaluates and 63 precharges."""
    bias_ua = 1e6 * (vdda - timing["bias_vgs_v"]) / timing["resistor_ohm"]

    def ramp(stage):
        return timing[f"stage{stage}_cap_ff"] * (vdda - timing[f"stage{stage}_switch_v"]) / (timing["stage_ratio"] * bias_ua)

    start = timing["start_logic_ns"] + ramp(2)
    evaluate = timing["evaluate_logic_ns"] + ramp(1)
    precharge = timing["precharge_logic_ns"] + ramp(2)
    return (start + 64 * evaluate + 63 * precharge) / 1000


def run_model(timing, vdda=1.8, pattern=model.CHECKERBOARD, drop=()):
    assert model.MODEL.is_file(), "make model builds the model's binary"
    values = dict(timing)
    values.update(CELLS)
    arguments = [f"+{name}={value:.9g}" for name, value in values.items() if name not in drop]
    arguments += [f"+vdda={vdda}", f"+vccd={vdda}", "+reset_us=3", f"+fg_one={STORED['prog']}",
                  f"+fg_zero={STORED['virgin']}", f"+fg_ref={STORED['ref']}", f"+pattern={pattern:016x}"]
    return subprocess.run([str(model.MODEL)] + arguments, capture_output=True, text=True, timeout=60)


def test_model_load_time_follows_its_equations():
    result = run_model(TIMING)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout, ["load_time_us", "start_us", "bit_errors"])
    assert found["load_time_us"] == pytest.approx(expected_load_us(TIMING, 1.8), abs=2e-3)
    assert found["bit_errors"] == 0


def test_half_the_resistor_halves_every_ramp():
    half = dict(TIMING, resistor_ohm=TIMING["resistor_ohm"] / 2)
    found = figures(run_model(half).stdout, ["load_time_us"])
    assert found["load_time_us"] == pytest.approx(expected_load_us(half, 1.8), abs=2e-3)
    assert found["load_time_us"] < 0.7 * expected_load_us(TIMING, 1.8)


def test_lower_supply_slows_the_load():
    slow = figures(run_model(TIMING, vdda=1.5).stdout, ["load_time_us"])["load_time_us"]
    assert slow == pytest.approx(expected_load_us(TIMING, 1.5), abs=2e-3)
    assert slow > expected_load_us(TIMING, 1.8)


def test_inverse_word_reads_back():
    inverse = model.CHECKERBOARD ^ (2**64 - 1)
    found = figures(run_model(TIMING, pattern=inverse).stdout, ["bit_errors", "word_low"])
    assert found["bit_errors"] == 0
    assert found["word_low"] == inverse & 0xFFFFFFFF


def test_missing_plusarg_stops_the_model():
    result = run_model(TIMING, drop=("stage1_cap_ff",))
    assert result.returncode != 0
    assert "stage1_cap_ff" in result.stdout + result.stderr


def test_checkerboard_has_programmed_bit_where_row_and_column_are_even():
    assert model.CHECKERBOARD & 1 == 1
    assert (model.CHECKERBOARD >> 1) & 1 == 0
    assert (model.CHECKERBOARD >> 4) & 1 == 0
    assert (model.CHECKERBOARD >> 63) & 1 == 1
    assert bin(model.CHECKERBOARD).count("1") == 32


def test_load_time_error_known_answer_and_both_signs():
    assert model.load_time_error_pct(41.8, 38.0) == pytest.approx(10.0)
    assert model.load_time_error_pct(34.2, 38.0) == pytest.approx(10.0)
    assert model.load_time_error_pct(76.0, 38.0) == pytest.approx(100.0)
    with pytest.raises(ValueError):
        model.load_time_error_pct(38.0, 0.0)
    with pytest.raises(ValueError):
        model.load_time_error_pct(-38.0, 38.0)


def synthetic_currents(specific_ua, threshold_v, slope, temperature_c=27.0):
    source_gate = numpy.array([1.37, 1.08, 1.20, 1.25, 1.14])
    thermal_v = model.BOLTZMANN_OVER_Q * (temperature_c + 273.15)
    return source_gate, model.ekv_ua(source_gate, specific_ua, threshold_v, slope, thermal_v)


def test_current_law_recovers_known_parameters():
    source_gate, current = synthetic_currents(0.046, 0.963, 1.21)
    law = model.current_law(source_gate, current, 27.0)
    assert law["threshold_v"] == pytest.approx(0.963, abs=2e-3)
    assert law["slope"] == pytest.approx(1.21, abs=0.01)
    assert law["specific_ua"] == pytest.approx(0.046, rel=0.03)
    assert law["fit_error_pct"] < 0.5


def test_current_law_sees_twice_the_current():
    source_gate, current = synthetic_currents(0.046, 0.963, 1.21)
    single = model.current_law(source_gate, current, 27.0)
    double = model.current_law(source_gate, 2 * current, 27.0)
    thermal_v = model.BOLTZMANN_OVER_Q * 300.15
    for vsg in source_gate:
        ratio = (model.ekv_ua(vsg, double["specific_ua"], double["threshold_v"], double["slope"], thermal_v)
                 / model.ekv_ua(vsg, single["specific_ua"], single["threshold_v"], single["slope"], thermal_v))
        assert ratio == pytest.approx(2.0, rel=0.02)


def test_current_law_refuses_a_current_of_the_wrong_sign():
    source_gate, current = synthetic_currents(0.046, 0.963, 1.21)
    current[2] = -current[2]
    with pytest.raises(ValueError):
        model.current_law(source_gate, current, 27.0)


def test_gate_law_known_answer():
    offsets = {"prog": -0.9, "virgin": -0.45, "ref": -0.675, "prog_shift": -0.75, "virgin_shift": -0.56}
    vdda, wlr, coupling, gain = 1.8, 0.75, 0.7, 0.65
    gates = {state: vdda - (coupling * (vdda - wlr) - gain * offset) for state, offset in offsets.items()}
    law = model.gate_law(offsets, gates, vdda, wlr)
    assert law["gate_gain"] == pytest.approx(gain)
    assert law["coupling"] == pytest.approx(coupling)
    assert law["wordline_drop_v"] == pytest.approx(1.05)


def test_gate_law_refuses_a_swapped_gain():
    offsets = {"prog": -0.9, "virgin": -0.45, "ref": -0.675, "prog_shift": -0.75, "virgin_shift": -0.56}
    gates = {state: 1.8 - (0.7 * 1.05 + 0.65 * offset) for state, offset in offsets.items()}
    with pytest.raises(ValueError):
        model.gate_law(offsets, gates, 1.8, 0.75)


def test_stored_offsets_read_and_refused():
    text = "\n".join(f".param fg_{state}={value}" for state, value in
                     [("prog", -0.9), ("virgin", -0.45), ("ref", -0.67), ("prog_shift", -0.74), ("virgin_shift", -0.56)])
    assert model.stored_offsets(text)["ref"] == pytest.approx(-0.67)
    with pytest.raises(ValueError):
        model.stored_offsets(text.replace(".param fg_ref=-0.67", ""))
    with pytest.raises(ValueError):
        model.stored_offsets(text.replace("-0.67", "-0.67 volts"))


def test_garbled_ngspice_output_fails():
    with pytest.raises(BenchError):
        figures("bias_ua = 2.6e-01\nbias_vgs_v = nan(ind)\n", ["bias_ua", "bias_vgs_v"])
    with pytest.raises(BenchError):
        figures("bias_ua = 2.6e-01\n", ["bias_ua", "bias_vgs_v"])
