import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "crossings"))
import run  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| precharge phase | at least 125 | 131.2 | ns | fast_hot_1v5 | 131.2 | 131.2 | met on the schematic |
| wlr settling | at most 125 | 140.5 | ns | fast_hot_1v5 | 140.5 | 140.5 | missed on the schematic |
"""


def test_read_table(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    rows = run.read_table(path)
    assert [row["Row"] for row in rows] == ["precharge phase", "wlr settling"]
    assert rows[1]["Worst"] == "140.5" and rows[1]["Status"].startswith("missed")


def test_read_table_missing(tmp_path):
    with pytest.raises(RuntimeError, match="no table"):
        run.read_table(tmp_path / "absent.md")


def test_read_table_garbled(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE.replace("| 131.2 | ns |", "| 131.2 |"))
    with pytest.raises(RuntimeError, match="cells under a header"):
        run.read_table(path)
    path.write_text(TABLE.replace("| Worst |", "| Value |"))
    with pytest.raises(RuntimeError, match="unexpected header"):
        run.read_table(path)
    path.write_text(TABLE.splitlines()[0] + "\n")
    with pytest.raises(RuntimeError, match="no rows"):
        run.read_table(path)


def test_document_keeps_every_row(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    corner = {"name": "fast_hot_1v5", "process": "ff", "vdd": 1.5, "temp": 105, "res": "high"}
    text = run.document([corner], [run.read_table(path)], "a test run")
    assert "fast_hot_1v5 (ff, 1.5 V, 105 C, resistors and capacitors high)" in text
    assert "140.5 ns" in text and "missed on the schematic" in text
    assert "a test run" in text


def test_crossing_corners_named():
    names = [corner["name"] for corner in run.crossing_corners()]
    assert "fs_cold_1v98_high" in names and len(names) == len(set(names))
