import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import decks  # noqa: E402

TEMPLATE = """a test deck
.include $ROOT/cells/row_drivers.spice
.include $ROOT/tests/cases/stored_state.inc
xrow a b row_drivers
xbuf a 0 0 vdda vdda b sky130_fd_sc_hd__buf_2
v1 a 0 1
.control
tran 1n 10n
.endc
.end
"""
PHASES = {"tpre_d": 2.1e-7, "tsae_d": 2.6e-7}


@pytest.fixture
def template(tmp_path):
    path = tmp_path / "bench.sp"
    path.write_text(TEMPLATE)
    return path


@pytest.fixture
def kit(tmp_path, monkeypatch):
    cells = tmp_path / "kit" / decks.KIT_CELLS
    cells.parent.mkdir(parents=True)
    cells.write_text(".subckt sky130_fd_sc_hd__buf_1 A X\n.ends\n"
                     ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\nm1 X A VGND VNB n\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))


def test_a_comment_pulls_no_block_in(tmp_path, kit):
    template = tmp_path / "bench.sp"
    template.write_text("a test deck\n* read through otp_column and sense_amp\nxrow a b row_drivers\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sense_amp a\n.ends\n")
    lines = decks.deck(template, "/run/header.spice", netlist, tmp_path).splitlines()
    assert f".include {decks.CELLS / 'row_drivers.spice'}" in lines
    assert not any(line.endswith("otp_column.spice") for line in lines)


def test_deck_takes_the_netlist_and_the_missing_blocks(template, tmp_path, kit):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sense_amp a\n.ends\n")
    text = decks.deck(template, "/run/header.spice", netlist, tmp_path, params=PHASES, lets=PHASES)
    lines = text.splitlines()
    assert lines[:5] == ["a test deck", ".include /run/header.spice", f".include {netlist}",
                         f".include {decks.CELLS / 'row_drivers.spice'}", f".include {tmp_path / 'sky130_fd_sc_hd__buf_2.spice'}"]
    assert lines[5] == ".param tpre_d=2.1e-07 tsae_d=2.6e-07"
    assert lines[lines.index(".control") + 1:lines.index(".control") + 3] == ["let tpre_d = 2.1e-07", "let tsae_d = 2.6e-07"]
    # the project include is inlined, the block's schematic is not included a second time
    assert ".param shifted=0" in lines and "row_drivers.spice" not in " ".join(lines[5:])
    assert "$ROOT" not in text
    assert (tmp_path / "sky130_fd_sc_hd__buf_2.spice").read_text().startswith(".subckt sky130_fd_sc_hd__buf_2 ")


def test_deck_leaves_out_what_the_netlist_defines(template, tmp_path, kit):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".SUBCKT row_drivers r0\n.ends\n.subckt sky130_fd_sc_hd__buf_2 A X\n.ends\n")
    text = decks.deck(template, "h", netlist, tmp_path)
    assert "cells/row_drivers.spice" not in text and "buf_2.spice" not in text
    assert ".param" not in text.splitlines()[3]


def test_deck_needs_a_title(tmp_path):
    path = tmp_path / "bench.sp"
    path.write_text(".include x\n")
    (tmp_path / "cells.spice").write_text("")
    with pytest.raises(decks.BenchError, match="title"):
        decks.deck(path, "h", tmp_path / "cells.spice", tmp_path)


def test_kit_buffer_needs_the_kit(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(decks.BenchError, match="PDK_ROOT"):
        decks.kit_buffer()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(decks.BenchError, match="missing"):
        decks.kit_buffer()


def test_figures_known_answer():
    log = "noise\ntpre_d = 2.363400e-07\n  tper_d =  5.9262e-07 \nwrong_reads = 1\n"
    found = decks.figures(log, ["tpre_d", "tper_d", "wrong_reads"])
    assert found == pytest.approx({"tpre_d": 2.3634e-7, "tper_d": 5.9262e-7, "wrong_reads": 1.0})


def test_figures_missing_garbled_or_twice_fail():
    with pytest.raises(decks.BenchError, match="0 values of settle_slack_ns"):
        decks.figures("wrong_reads = 0\n", ["settle_slack_ns"])
    with pytest.raises(decks.BenchError, match="not a number"):
        decks.figures("wrong_reads = nan(ind)\n", ["wrong_reads"])
    with pytest.raises(decks.BenchError, match="2 values"):
        decks.figures("wrong_reads = 0\nwrong_reads = 1\n", ["wrong_reads"])


def test_run_keeps_the_log_and_fails_on_exit_code_and_time_out(tmp_path):
    assert decks.run([sys.executable, "-c", "print('a = 1')"], tmp_path, "ok", 60) == "a = 1\n"
    assert (tmp_path / "ok.log").read_text() == "a = 1\n"
    with pytest.raises(decks.BenchError, match="exited with 3"):
        decks.run([sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path, "crash", 60)
    with pytest.raises(decks.BenchError, match="did not finish in 1 s"):
        decks.run([sys.executable, "-c", "import time; time.sleep(30)"], tmp_path, "hang", 1)
    with pytest.raises(decks.BenchError, match="did not start"):
        decks.run([str(tmp_path / "nothing")], tmp_path, "absent", 60)


def test_simulate_fails_on_an_error_line(tmp_path):
    deck = "a short deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"x = 1\"\n{}.endc\n.end\n"
    assert "x = 1" in decks.simulate(deck.format(""), tmp_path, "clean")
    for line in ["meas tran t when v(a)=5 rise=1\n", "nosuchcommand\n"]:
        with pytest.raises(decks.BenchError):
            decks.simulate(deck.format(line), tmp_path, "broken")


def test_signoff_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "/run")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert decks.signoff_environment("dir") == {"dir": "/run"}
    with pytest.raises(decks.BenchError, match="SIGNOFF_HEADER"):
        decks.signoff_environment("dir", "header")


def test_caller_blocks_follow_the_netlist(template, tmp_path, kit):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sense_amp a\n.ends\n")
    blocks = ".subckt otp_column_merged bl\n.ends otp_column_merged\n"
    lines = decks.deck(template, "/run/header.spice", netlist, tmp_path, blocks=blocks).splitlines()
    assert lines[2:5] == [f".include {netlist}", ".subckt otp_column_merged bl", ".ends otp_column_merged"]
    assert lines[5] == f".include {decks.CELLS / 'row_drivers.spice'}"
