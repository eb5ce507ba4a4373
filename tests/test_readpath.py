import re
import sys
from pathlib import Path

import numpy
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


TIMES = {"ton": 0.5e-6, "ts": 1.5e-9, "edge": 2e-9, "tper_d": PHASES["tper_d"], "vdd": 1.8}
COLUMNS = {"c0": "xdata", "c1": "xnext"}
# cycle by cycle: row, column, and for a scored read the state that it must read
SEQUENCE = [(3, "c0", "fg_virgin_shift"), (3, "c1", None), (4, "c1", "fg_virgin_shift"), (3, "c1", None),
            (3, "c0", "fg_virgin_shift"), (12, "c1", None), (12, "c0", "fg_prog_shift"), (4, "c0", None),
            (12, "c0", "fg_prog_shift")]


def deck_lines():
    lines = []
    for line in readpath.READ.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def selects():
    """Each row and column select of the read deck as its pwl corners, (time, level)."""
    found = {}
    for line in deck_lines():
        match = re.match(r"^v(row\d+|c\d)\s+\S+\s+0\s+pwl\((.*)\)\s*$", line)
        if match:
            words = match[2].split()
            values = [eval(word.strip("{}"), {}, dict(TIMES)) for word in words]
            found[match[1]] = list(zip(values[::2], values[1::2]))
    return found


def stored_states():
    found = {}
    for line in deck_lines():
        for column, row, state in re.findall(r"v\((\w+)\.fg(\d+)\)=\{vdd \+ (\w+)\}", line):
            found[column, int(row)] = state
    return found


def test_sequence_selects_one_row_and_one_column_a_cycle():
    found = selects()
    assert {name for name in found if name.startswith("row")} == {f"row{row}" for row in readpath.READ_ROWS}
    for cycle, (row, column, _) in enumerate(SEQUENCE):
        middle = TIMES["ton"] + (cycle + 0.5) * TIMES["tper_d"]
        high = {name for name, corners in found.items() if numpy.interp(middle, *zip(*corners)) > 0.9}
        assert high == {f"row{row}", column}, cycle
    # every select switches ts after pre rises, as the array's selects follow it
    starts = [TIMES["ton"] + cycle * TIMES["tper_d"] + TIMES["ts"] for cycle in range(len(SEQUENCE))]
    for name, corners in found.items():
        for (time, level), (following, next_level) in zip(corners, corners[1:]):
            if level != next_level:
                assert any(time == pytest.approx(start) for start in starts), name
                assert following - time == pytest.approx(TIMES["edge"]), name


def test_sequence_reads_each_data_change_across_rows_and_columns():
    states = stored_states()
    reads = [(row, column, states[COLUMNS[column], row]) for row, column, _ in SEQUENCE]
    assert all(scored in (None, state) for (_, _, scored), (_, _, state) in zip(SEQUENCE, reads))
    changes = set()
    for (row, column, state), (next_row, next_column, next_state) in zip(reads, reads[1:]):
        if next_state in ("fg_virgin_shift", "fg_prog_shift"):
            kind = "row" if next_row != row else "column"
            assert (next_row != row) != (next_column != column)
            changes.add((kind, state, next_state))
    assert changes == {("row", "fg_prog", "fg_virgin_shift"), ("row", "fg_virgin", "fg_prog_shift"),
                       ("column", "fg_prog", "fg_virgin_shift"), ("column", "fg_virgin", "fg_prog_shift")}
    # the idle row of every column is programmed, so that it leaks most
    assert all(states[column, 0] == "fg_prog" for column in ("xdata", "xnext", "xother"))


def test_every_scored_read_is_judged():
    text = readpath.READ.read_text()
    scored = [cycle for cycle, (_, _, state) in enumerate(SEQUENCE) if state]
    assert len(re.findall(r"^meas tran dout_\w+ find v\(dout\)", text, re.MULTILINE)) == len(scored)
    for cycle in scored:
        sampled = "ton + tper_d + 5n" if cycle == 0 else f"ton + {cycle + 1}*tper_d + 5n"
        assert re.search(rf"^let t{cycle + 1} = {re.escape(sampled)}$", text, re.MULTILINE), cycle
    # sense_settle after every scored row or column change
    assert re.search(r"^foreach cycle (.*)$", text, re.MULTILINE)[1].split() == [str(cycle) for cycle in scored[1:]]
    assert re.search(rf"^let tstop = ton \+ {len(SEQUENCE)}\*tper_d", text, re.MULTILINE)
