import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
import gmid  # noqa: E402
import spice  # noqa: E402


def test_exponential_gives_its_slope():
    voltages = [0.01 * index for index in range(50)]
    currents = [1e-9 * math.exp(v / 0.035) for v in voltages]
    for _, _, ratio in gmid.gm_over_id(voltages, currents):
        assert ratio == pytest.approx(1 / 0.035, rel=1e-3)


def test_square_law_gives_two_over_overdrive():
    voltages = [0.6 + 0.001 * index for index in range(301)]
    currents = [1e-4 * (v - 0.5) ** 2 for v in voltages]
    points = gmid.gm_over_id(voltages, currents)
    at = {target: min(points, key=lambda point: abs(point[0] - target))[2] for target in (0.7, 0.85)}
    assert at[0.7] == pytest.approx(10, rel=1e-3)
    assert at[0.85] == pytest.approx(2 / 0.35, rel=1e-3)


def test_falling_current_gives_negative_ratio():
    voltages = [0.01 * index for index in range(10)]
    currents = [math.exp(-v / 0.05) for v in voltages]
    assert all(ratio < 0 for _, _, ratio in gmid.gm_over_id(voltages, currents))


def test_zero_current_fails():
    with pytest.raises(ValueError, match="not positive"):
        gmid.gm_over_id([0, 0.1, 0.2], [0, 1e-9, 2e-9])


def write_table(path):
    path.write_text("l_um,vgs_v,id_a,gm_id_per_v,id_w_a_per_um\n"
                    "4,0.50,1e-9,25,1e-9\n"
                    "4,0.70,1e-7,15,1e-7\n"
                    "10,0.70,1e-8,20,1e-8\n")


def test_lookup_interpolates_in_log_density(tmp_path):
    write_table(tmp_path / "t.csv")
    assert gmid.lookup(tmp_path / "t.csv", 4, 1e-8) == pytest.approx(20)
    assert gmid.lookup(tmp_path / "t.csv", 4, 1e-7) == pytest.approx(15)


def test_lookup_outside_or_missing_length_fails(tmp_path):
    write_table(tmp_path / "t.csv")
    with pytest.raises(ValueError, match="outside"):
        gmid.lookup(tmp_path / "t.csv", 4, 1e-6)
    with pytest.raises(ValueError, match="no length"):
        gmid.lookup(tmp_path / "t.csv", 2, 1e-8)


def test_missing_or_garbled_sweep_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="not written"):
        gmid.read_sweep(tmp_path / "none.txt", 2)
    (tmp_path / "bad.txt").write_text(" 0.0 1e-9 0.0 2e-9\n 0.1 nan-ish 0.1 3e-9\n")
    with pytest.raises(spice.SpiceError, match="expected 4 numbers"):
        gmid.read_sweep(tmp_path / "bad.txt", 2)


def test_sweep_reads_pairs(tmp_path):
    (tmp_path / "ok.txt").write_text(" 0.0 -1e-9 0.0 2e-9\n 0.1 -3e-9 0.1 4e-9\n")
    voltages, currents = gmid.read_sweep(tmp_path / "ok.txt", 2)
    assert voltages == [0.0, 0.1]
    assert currents == [[1e-9, 3e-9], [2e-9, 4e-9]]


def test_pmos_deck_drives_gate_and_drain_negative():
    deck = gmid.sweep_deck("pfet_01v8", lengths=[1])
    assert "vdrain drain 0 -0.9" in deck
    assert "egate g 0 gate 0 -1" in deck
    assert "sky130_fd_pr__pfet_01v8 w=2 l=1" in deck


def test_short_sweep_fails(tmp_path):
    (tmp_path / "short.txt").write_text(" 0.0 1e-9 0.0 2e-9\n 0.1 2e-9 0.1 3e-9\n")
    with pytest.raises(spice.SpiceError, match="2 points of the sweep, not 361"):
        gmid.read_sweep(tmp_path / "short.txt", 2, 361)


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_kit_sweep_spans_weak_to_strong_inversion(tmp_path, device):
    spice.run(gmid.sweep_deck(device, lengths=[2.5]), tmp_path)
    voltages, currents = gmid.read_sweep(tmp_path / "sweep.txt", 1, round(1.8 / gmid.STEP) + 1)
    ratios = {round(vgs, 3): ratio for vgs, _, ratio in gmid.gm_over_id(voltages, currents[0])}
    # weak inversion peaks near 1/(n UT), about 28/V at 27 C, and strong inversion falls far below it
    assert 20 < max(ratios.values()) < 36
    assert 0 < ratios[1.795] < 6
    assert currents[0][-1] > 1e-5
