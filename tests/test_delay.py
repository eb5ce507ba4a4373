import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sizing"))
import delay  # noqa: E402
import spice  # noqa: E402

VDD = 1.8
STEP = 1e-9


def square(times, edges, start_high=False):
    """A rail-to-rail wave that toggles at each edge time, with 2 ns linear edges."""
    values = []
    for time in times:
        level = 1.0 if start_high else 0.0
        for edge in edges:
            if time >= edge + 2e-9:
                level = 1.0 - level
            elif time > edge:
                level += (time - edge) / 2e-9 * (1.0 - 2.0 * level)
                break
            else:
                break
        values.append(level * VDD)
    return values


def oscillation(period=600e-9, rise1=15e-9, fall2=230e-9, cycles=6):
    """Waveforms of an ideal timing unit with known stage delays, starting in evaluate.

    In each cycle pre rises as f1 rises, x1 falls and f1 falls rise1 later, x2 rises and f2
    pulses fall2 later, which ends precharge and raises x1 until f1 rises again.
    """
    gate = 0.5e-9
    precharge = gate + rise1 + gate + fall2 + gate
    times = [k * STEP for k in range(int((cycles + 0.5) * period / STEP))]
    starts = [50e-9 + k * period for k in range(cycles)]
    edges = {name: [] for name in delay.SIGNALS}
    for start in starts:
        edges["f1"] += [start - 2 * gate, start + gate + rise1]
        edges["pre"] += [start, start + precharge]
        edges["x1"] += [start + gate, start + precharge + gate]
        edges["x2"] += [start + 2 * gate + rise1, start + precharge + 2 * gate]
        edges["f2"] += [start + precharge - gate, start + precharge + 3e-9]
    waves = {name: square(times, sorted(edges[name]), start_high=name == "x1") for name in delay.SIGNALS}
    expected = {
        "period_us": period * 1e6,
        "pre_ns": precharge * 1e9,
        "sae_ns": (period - precharge) * 1e9,
        "fall1_ns": (period - precharge - 3 * gate) * 1e9,
        "rise1_ns": rise1 * 1e9,
        "fall2_ns": (precharge - 3 * gate - rise1) * 1e9,
    }
    return times, waves, expected


def test_crossings_interpolate_both_directions():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 0.0, 1.0]
    assert delay.crossings(times, values, 0.25, True) == pytest.approx([0.25, 2.25])
    assert delay.crossings(times, values, 0.25, False) == pytest.approx([1.75])


def test_known_stage_delays_and_phases():
    times, waves, expected = oscillation()
    figures = delay.measure(times, waves, VDD)
    assert expected["period_us"] == pytest.approx(0.6)
    assert expected["pre_ns"] == pytest.approx(246.5)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=0.01), name


def test_halved_period_is_seen():
    times, waves, expected = oscillation(period=300e-9, fall2=100e-9, cycles=10)
    figures = delay.measure(times, waves, VDD)
    assert figures["period_us"] == pytest.approx(0.3, rel=0.01)
    assert figures["pre_ns"] == pytest.approx(expected["pre_ns"], rel=0.01)
    assert figures["fall1_ns"] == pytest.approx(expected["fall1_ns"], rel=0.01)


def test_glitch_on_an_input_is_not_a_cause():
    times, waves, expected = oscillation()
    # a 2 ns pulse on x2 late in each evaluate phase
    for index, time in enumerate(times):
        if any(0 < time - 30e-9 - k * 600e-9 < 2e-9 for k in range(1, 6)):
            waves["x2"][index] = VDD
    figures = delay.measure(times, waves, VDD)
    assert figures["fall2_ns"] == pytest.approx(expected["fall2_ns"], rel=0.01)


def test_swapped_edges_do_not_pass():
    times, waves, expected = oscillation()
    swapped = dict(waves, x1=[VDD - value for value in waves["x1"]])
    figures = delay.measure(times, swapped, VDD)
    assert figures["fall1_ns"] != pytest.approx(expected["fall1_ns"], rel=0.1)
    assert figures["rise1_ns"] != pytest.approx(expected["rise1_ns"], rel=0.1)


def test_too_few_cycles_fail():
    times, waves, _ = oscillation(cycles=2)
    with pytest.raises(spice.SpiceError, match="too few"):
        delay.measure(times, waves, VDD)


def test_flat_output_fails():
    times, waves, _ = oscillation()
    waves["f2"] = [0.0] * len(times)
    with pytest.raises(spice.SpiceError, match="second stage"):
        delay.measure(times, waves, VDD)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_rows_in_either_order(order):
    rows = [{"period_us": 0.9, "pre_ns": 200.0}, {"period_us": 0.5, "pre_ns": 130.0}][::order]
    assert delay.slowest(rows)["period_us"] == 0.9
    assert delay.fastest(rows)["pre_ns"] == 130.0


def test_missing_table_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="not written"):
        spice.table(tmp_path / "tt_1.80_0.580.txt", 2 * len(delay.SIGNALS))


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "tt_1.80_0.580.txt"
    table.write_text("0 0 0 1.8 0 1.8 0 0 0 0\n1e-9 0 1e-9 nan 1e-9\n")
    with pytest.raises(spice.SpiceError, match="expected 10 numbers"):
        spice.table(table, 2 * len(delay.SIGNALS))


def test_missing_bias_figure_fails():
    with pytest.raises(spice.SpiceError, match="no value"):
        spice.values("tran done\n", "bias_tt_1p80_0p580")


def test_missed_pulse_is_not_timed_into_the_next_cycle():
    times, waves, _ = oscillation()
    # drop the third f2 pulse, as a coarse time step can
    third = 50e-9 + 2 * 600e-9
    for index, time in enumerate(times):
        if third < time < third + 300e-9:
            waves["f2"][index] = 0.0
    with pytest.raises(spice.SpiceError, match="no second stage fall edge"):
        delay.measure(times, waves, VDD)


def test_garbled_figure_fails():
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.values("bias_tt_1p80_0p570 = nan\n", "bias_tt_1p80_0p570")


POINT = ("tt", 27, [(1.8, 0.57)])
NAME = "tt_1p80_0p570"


def fake_run(monkeypatch, printed, write=None):
    def run(text, folder):
        assert f"meas tran bias_{NAME} " in text
        folder.mkdir(parents=True, exist_ok=True)
        if write:
            write(folder / f"{NAME}.txt")
        return printed
    monkeypatch.setattr(delay.spice, "run", run)


def write_waves(times, waves):
    def write(path):
        lines = (" ".join(f"{time:.6e} {waves[name][k]:.6e}" for name in delay.SIGNALS) for k, time in enumerate(times))
        path.write_text("\n".join(lines) + "\n")
    return write


def test_sweep_reads_known_waves(monkeypatch, tmp_path):
    times, waves, expected = oscillation(cycles=8)
    fake_run(monkeypatch, f"bias_{NAME} = -2.5e-07\n", write_waves(times, waves))
    [row] = delay.sweep(POINT, tmp_path)
    assert row["bias_ua"] == pytest.approx(0.25)
    assert (row["vdd"], row["vbn"]) == (1.8, 0.57)
    for name, value in expected.items():
        assert row[name] == pytest.approx(value, rel=0.01), name


def test_sweep_without_bias_figure_fails(monkeypatch, tmp_path):
    times, waves, _ = oscillation(cycles=8)
    fake_run(monkeypatch, "tran done\n", write_waves(times, waves))
    with pytest.raises(spice.SpiceError, match=f"no value for bias_{NAME}"):
        delay.sweep(POINT, tmp_path)


def test_sweep_without_waves_fails(monkeypatch, tmp_path):
    fake_run(monkeypatch, f"bias_{NAME} = -2.5e-07\n")
    with pytest.raises(spice.SpiceError, match="not written"):
        delay.sweep(POINT, tmp_path)


def test_sweep_with_cut_waves_fails(monkeypatch, tmp_path):
    times, waves, _ = oscillation(cycles=3)
    fake_run(monkeypatch, f"bias_{NAME} = -2.5e-07\n", write_waves(times, waves))
    with pytest.raises(spice.SpiceError, match="short of"):
        delay.sweep(POINT, tmp_path)


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run("title\n.end\n", tmp_path / "run")


def test_ngspice_error_fails(monkeypatch, tmp_path):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\necho 'Error: unknown subckt: xtiming'\nexit 0\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:/usr/bin:/bin")
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        spice.run("title\n.end\n", tmp_path / "run")


def test_deck_runs_every_setting():
    text = delay.deck("ss", -40, [(1.5, 0.61), (1.5, 0.64)], Path("/tmp/delay"))
    assert ".temp -40" in text
    assert text.count(f"tran {delay.STEP} {delay.STOP}") == 2
    for name in ["ss_1p50_0p610", "ss_1p50_0p640"]:
        assert f"wrdata /tmp/delay/{name}.txt" in text
        assert f"meas tran bias_{name} " in text
