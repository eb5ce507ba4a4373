import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import readpath  # noqa: E402

TEMPLATE = """a test deck
.include $ROOT/tests/cases/stored_state.inc
v1 a 0 1
.control
tran 1n 10n
.endc
.end
"""
PHASES = {"tpre_d": 2.1e-7, "tsae_d": 2.6e-7, "tgap_d": 2.0e-8, "tper_d": 5.1e-7}


def test_deck_includes_and_phases():
    text = readpath.deck(TEMPLATE, "/run/header.spice", "/run/cells.spice", PHASES, ["column_mux"])
    lines = text.splitlines()
    assert lines[0] == "a test deck"
    assert lines[1:4] == [".include /run/header.spice", ".include /run/cells.spice",
                          f".include {readpath.ROOT / 'cells/column_mux.spice'}"]
    assert lines[4] == ".param tpre_d=2.1e-07 tsae_d=2.6e-07 tgap_d=2e-08 tper_d=5.1e-07"
    control = lines.index(".control")
    assert lines[control + 1:control + 5] == ["let tpre_d = 2.1e-07", "let tsae_d = 2.6e-07",
                                              "let tgap_d = 2e-08", "let tper_d = 5.1e-07"]
    assert f".include {readpath.ROOT}/tests/cases/stored_state.inc" in lines
    assert "$ROOT" not in text


def test_deck_without_phases_sets_none():
    text = readpath.deck(TEMPLATE, "h", "n")
    assert ".param" not in text and "let tper_d" not in text


def test_deck_needs_a_title():
    with pytest.raises(ValueError, match="title"):
        readpath.deck(".include x\n", "h", "n")


def test_figures_known_answer():
    log = "noise\ntpre_d = 2.363400e-07\n  tper_d =  5.9262e-07 \nwrong_reads = 1\n"
    found = readpath.figures(log, ["tpre_d", "tper_d", "wrong_reads"])
    assert found == pytest.approx({"tpre_d": 2.3634e-7, "tper_d": 5.9262e-7, "wrong_reads": 1.0})


def test_figures_missing_garbled_or_twice_fail():
    with pytest.raises(ValueError, match="0 values of settle_slack_ns"):
        readpath.figures("wrong_reads = 0\n", ["settle_slack_ns"])
    with pytest.raises(ValueError, match="not a number"):
        readpath.figures("wrong_reads = nan(ind)\n", ["wrong_reads"])
    with pytest.raises(ValueError, match="2 values"):
        readpath.figures("wrong_reads = 0\nwrong_reads = 1\n", ["wrong_reads"])


def test_check_phases_catches_a_bad_measure():
    readpath.check_phases(PHASES)
    with pytest.raises(ValueError, match="positive"):
        readpath.check_phases({**PHASES, "tgap_d": -2e-9})
    with pytest.raises(ValueError, match="do not fit"):
        readpath.check_phases({**PHASES, "tpre_d": 2.6e-7, "tsae_d": 2.6e-7})


def test_blocks_missing():
    assert readpath.blocks_missing(".subckt sense_amp a b\n.ends\n") == ["row_drivers", "column_mux"]
    assert readpath.blocks_missing(".SUBCKT column_mux col0 col1\n.ends\n") == ["row_drivers"]
    # the row driver of one row alone is not the block
    assert readpath.blocks_missing(".subckt row_driver row wl\n.ends\n.subckt column_mux a\n.ends\n") == ["row_drivers"]
    assert readpath.blocks_missing(".subckt row_drivers r0\n.ends\n.SUBCKT column_mux col0 col1\n.ends\n") == []


def test_main_without_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert readpath.main() == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
