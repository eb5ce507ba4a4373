import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import decks  # noqa: E402
import sensetrip  # noqa: E402


def test_window_of_a_centred_trip():
    found = sensetrip.window(1.4, 0.56, math.sqrt(1.4 * 0.56))
    assert found["trip_offset_pct"] == pytest.approx(0, abs=1e-9)
    assert found["margin_programmed"] == pytest.approx(found["margin_virgin"])
    assert found["margin_programmed"] == pytest.approx(0.5 * math.log(1.4 / 0.56))


def test_window_of_a_trip_on_the_programmed_cell():
    found = sensetrip.window(1.4, 0.56, 1.4)
    assert found["trip_offset_pct"] == pytest.approx(100)
    assert found["margin_programmed"] == pytest.approx(0, abs=1e-12)
    assert found["margin_virgin"] == pytest.approx(math.log(1.4 / 0.56))


def test_window_needs_the_programmed_cell_above_the_virgin_one():
    with pytest.raises(ValueError, match="no read window"):
        sensetrip.window(0.5, 1.4, 0.9)
    with pytest.raises(ValueError, match="no read window"):
        sensetrip.window(1.4, 0.56, 0)


def test_trip_outside_the_bracket_fails(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setattr(decks, "simulate", lambda *args: "reads = 8\nbracketed = 0\ntrip_ratio = 1.7972\n")
    phases = {"tpre_d": 2.1e-7, "tsae_d": 2.6e-7, "tgap_d": 2.0e-8, "tper_d": 5.1e-7}
    with pytest.raises(decks.BenchError, match="outside the bisection's bracket"):
        sensetrip.trip(tmp_path / "header.spice", netlist, tmp_path, phases,
                       {"fg_ref_read": 0.59, "wl_read": 0.74, "sl_read": 1.8}, "")


def test_every_merged_floating_gate_needs_a_level():
    merged = ".subckt otp_column_merged bl sl wl0 wl3\nxbit0 bl sl wl0 fg0 vdda bit\nxbit3 bl sl wl3 fg3 vdda bit\n.ends\n"
    text = ".ic v(xdata.fg0)=1 v(xdata.fg3)=1 v(xref.fg0)=1 v(xref.fg3)=1 v(xother.fg0)=1\n"
    assert sensetrip.unset_gates(text, merged) == ["xother.fg3"]
    assert sensetrip.unset_gates(text + ".ic v(xother.fg3)=1\n", merged) == []


def test_trip_needs_every_level_of_the_read(tmp_path):
    phases = {"tpre_d": 2.1e-7, "tsae_d": 2.6e-7, "tgap_d": 2.0e-8, "tper_d": 5.1e-7}
    with pytest.raises(decks.BenchError, match="sl_read"):
        sensetrip.trip(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, phases,
                       {"fg_ref_read": 0.59, "wl_read": 0.74}, "")
