import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import readpath  # noqa: E402

PHASES = {"tpre_d": 2.1e-7, "tsae_d": 2.6e-7, "tgap_d": 2.0e-8, "tper_d": 5.1e-7}


def test_check_phases_catches_a_bad_measure():
    readpath.check_phases(PHASES)
    with pytest.raises(ValueError, match="positive"):
        readpath.check_phases({**PHASES, "tgap_d": -2e-9})
    with pytest.raises(ValueError, match="do not fit"):
        readpath.check_phases({**PHASES, "tpre_d": 2.6e-7, "tsae_d": 2.6e-7})


def test_main_without_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert readpath.main() == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


LIBRARY = """.subckt bit bl sl wl fg vdda
xaccess a wl sl vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25
xfloat bl fg a vdda sky130_fd_pr__pfet_01v8 w=2 l=4
.ends
.subckt column bl sl wl0 wl1 wl2 wl3 vdda vssa
xbit0 bl sl wl0 fg0 vdda bit
xbit1 bl sl wl1 fg1 vdda bit
xbit2 bl sl wl2 fg2 vdda bit
xbit3 bl sl wl3 fg3 vdda bit
xdummy vdda vdda vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25
xswitch sl vssa vdda vdda sky130_fd_pr__pfet_01v8 w=4
+ l=0.25
c0 bl fg0 1f
c1 bl fg2 2f
c2 bl fg3 0.5f
c3 fg2 fg3 1f
c4 bl fg1 0.25f
.ends
"""


def test_merged_block_takes_the_idle_rows_as_one():
    merged = readpath.merged_block("column", readpath.subcircuits(LIBRARY), read_rows=(1,))
    lines = merged.splitlines()
    assert lines[0] == ".subckt column_merged bl sl wl0 wl1 wl2 wl3 vdda vssa"
    assert "xbit0_xaccess xbit0_a wl0 sl vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 m=3 mult=3" in lines
    assert "xbit0_xfloat bl fg0 xbit0_a vdda sky130_fd_pr__pfet_01v8 w=2 l=4 m=3 mult=3" in lines
    assert "xbit1_xfloat bl fg1 xbit1_a vdda sky130_fd_pr__pfet_01v8 w=2 l=4" in lines
    # devices of no idle row are kept one for one, the dummy is dropped
    assert "xswitch sl vssa vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.25" in lines
    assert not any(line.startswith("xdummy") for line in lines)
    capacitors = {tuple(line.split()[1:3]): float(line.split()[3]) for line in lines if line.startswith("c")}
    assert capacitors == pytest.approx({("bl", "fg0"): 3.5e-15, ("bl", "fg1"): 0.25e-15})
    assert lines[-1] == ".ends column_merged"


def test_merged_block_refuses_what_it_cannot_merge():
    library = readpath.subcircuits(LIBRARY)
    with pytest.raises(readpath.decks.BenchError, match="do not hold"):
        readpath.merged_block("column", library, read_rows=(5,))
    with pytest.raises(readpath.decks.BenchError, match="neither"):
        readpath.merged_block("column", readpath.subcircuits(LIBRARY.replace("c4 bl", "r4 bl")), read_rows=(1,))
    with pytest.raises(readpath.decks.BenchError, match="ports"):
        readpath.merged_block("column", readpath.subcircuits(LIBRARY.replace("fg3 vdda bit", "fg3 bit")), read_rows=(1,))
    with pytest.raises(readpath.decks.BenchError, match="multiplier"):
        readpath.merged_block("column", readpath.subcircuits(LIBRARY.replace("l=4\n", "l=4 m=2\n")), read_rows=(1,))


def test_values_with_suffixes():
    assert readpath.value("20f") == pytest.approx(2e-14)
    assert readpath.value("3.1377e-16") == pytest.approx(3.1377e-16)
    assert readpath.value("1meg") == pytest.approx(1e6)
    with pytest.raises(readpath.decks.BenchError):
        readpath.value("{c}")


def test_read_deck_ties_every_idle_row_together():
    # the merged blocks stand for the idle rows only where every idle row of an instance is on one net
    template = readpath.subcircuits(".subckt top\n" + readpath.READ.read_text().split("\n", 1)[1] + "\n.ends\n")
    library = {}
    for name in readpath.MERGED_BLOCKS:
        library.update(readpath.subcircuits((readpath.decks.CELLS / f"{name}.spice").read_text()))
    instances = [words for words in template["top"][1] if words[-1].endswith(readpath.MERGED_SUFFIX)]
    assert sorted({words[-1] for words in instances}) == sorted(name + "_merged" for name in readpath.MERGED_BLOCKS)
    for words in instances:
        ports = library[words[-1].removesuffix(readpath.MERGED_SUFFIX)][0]
        idle, read = {}, set()
        for port, node in zip(ports, words[1:-1]):
            found = readpath.ROW_NODE.match(port)
            if found and int(found[2]) in readpath.READ_ROWS:
                read.add(node)
            elif found:
                idle.setdefault(found[1], set()).add(node)
        assert idle and all(len(nodes) == 1 and not nodes & read for nodes in idle.values()), words[0]
