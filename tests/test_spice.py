import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sizing"))
import spice  # noqa: E402


def test_values_reads_the_last_print_of_each_name():
    text = "gain = 2.5e+01\nnoise = 3\ngain = 4.0e+01\n"
    assert spice.values(text, "gain", "noise") == {"gain": 40.0, "noise": 3.0}


def test_values_keeps_sign_and_exponent():
    text = "offset = -1.25e-03\nslack = 7.5E2\n"
    found = spice.values(text, "offset", "slack")
    assert found["offset"] == pytest.approx(-1.25e-3, rel=1e-12)
    assert found["slack"] == pytest.approx(750.0, rel=1e-12)


def test_values_missing_name_fails():
    with pytest.raises(spice.SpiceError, match="no value for period"):
        spice.values("gain = 1\n", "period")


def test_values_garbled_number_fails():
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.values("period = 1.2.3e-6\n", "period")


def test_table_reads_rows(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 1.8\n 1e-9 -0.5\n")
    assert spice.table(path, 2) == [(0.0, 1.8), (1e-9, -0.5)]


def test_table_short_row_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0.0 1.8\n1e-9\n")
    with pytest.raises(spice.SpiceError, match=":2: expected 2 numbers"):
        spice.table(path, 2)


def test_table_missing_or_empty_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="was not written"):
        spice.table(tmp_path / "none.txt", 2)
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(spice.SpiceError, match="holds no data"):
        spice.table(tmp_path / "empty.txt", 2)


def test_run_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run("title\n.end\n", tmp_path / "run")


def test_run_divider_gives_known_answer(tmp_path):
    deck = "divider\nv1 a 0 1.8\nr1 a b 3k\nr2 b 0 1k\n.control\nop\nlet middle = v(b)\nprint middle\n.endc\n.end\n"
    text = spice.run(deck, tmp_path / "run")
    assert spice.values(text, "middle")["middle"] == pytest.approx(0.45, rel=1e-6)


def test_run_error_in_deck_fails(tmp_path):
    deck = "broken\nv1 a 0 1.8\nr1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        spice.run(deck, tmp_path / "run")
