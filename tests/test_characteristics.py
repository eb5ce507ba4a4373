import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import characteristics  # noqa: E402
from characteristics import CharacteristicsError, Figure  # noqa: E402

LOAD_TIME = Figure("load time", "us", "load", "extracted core", row="load_time")
PRECHARGE = Figure("precharge phase", "ns", "timing", "extracted", row="precharge")
WRONG_READS = Figure("wrong reads", "", "readpath", "extracted core", row="read_margin", count=True)
PERIOD = Figure("bit period", "us", "timing", "extracted", log="period_us")
MODEL = Figure("model load time", "%", "model", "model", row="model_load_time")

SPECS = {
    "load_time": {"name": "load_time", "max": 80},
    "precharge": {"name": "precharge", "min": 125},
    "read_margin": {"name": "read_margin", "max": 0, "samples": 3},
    "model_load_time": {"name": "model_load_time", "max": 10},
}

CONFIGURATION = """include = "signoff/maaload.limits.toml"

[[bench]]
name = "load"

[[bench]]
name = "timing"

[[spec]]
name = "precharge"
figure = "timing.pre_ns"
min = 125
"""

LIMITS = """[[spec]]
name = "load_time"
figure = "load.load_time_us"
max = 80

[[spec]]
name = "model_load_time"
figure = "model.load_time_error_pct"
max = 10
"""

LOAD_TIMES = {"tt": (37.4, 37.3), "ss_cold": (58.3, 58.4), "ff_hot": (29.0, 29.1), "sf_cold": (39.7, 39.6),
              "fs_hot": (32.0, 31.8)}


def write_values(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def load_lines(times=LOAD_TIMES):
    return [f"load_time,{corner} inverse={word},{value},us,schematic"
            for corner, pair in times.items() for word, value in enumerate(pair)]


def summary(figure, lines, tmp_path, specs=SPECS):
    values = characteristics.read_values(write_values(tmp_path / "values.csv", lines))
    by_corner = characteristics.per_corner(figure, characteristics.row_entries(figure, values), specs)
    return characteristics.summarise(figure, by_corner)


SIGMA_LINES = [f'margin_sigma_{side},"{corner}, sigma/mean of 50 samples",{value},,schematic'
               for side, value in [("programmed", 0.08), ("virgin", 0.05)]
               for corner in ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]]


def make_run(tmp_path, lines, sigma_lines=SIGMA_LINES):
    run = tmp_path / "run"
    write_values(run / "build/signoff/maaload/spec/values.csv", lines + sigma_lines)
    (run / "signoff").mkdir(parents=True)
    (run / "signoff/maaload.toml").write_text(CONFIGURATION)
    (run / "signoff/maaload.limits.toml").write_text(LIMITS)
    for corner, period in {"tt": 0.595, "ss_cold": 0.911, "ff_hot": 0.468, "sf_cold": 0.621,
                           "fs_hot": 0.509}.items():
        folder = run / "build/signoff/maaload/spec/timing" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"rise2 = 3.2e-06\nperiod_us = {period}\npre_ns = 236.7\n")
        folder = run / "build/signoff/maaload/spec/readpath" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("trip_ratio = 0.9175\ncentre = 0.8714\nmargin_programmed = 0.4276\n"
                                            "margin_virgin = 0.5307\n")
    return run


def test_known_answer_takes_the_word_nearer_the_limit(tmp_path):
    (least, least_corner), typical, (greatest, greatest_corner) = summary(LOAD_TIME, load_lines(), tmp_path)
    assert (least, least_corner) == (29.1, "ff_hot")
    assert typical == 37.4
    assert (greatest, greatest_corner) == (58.4, "ss_cold")


def test_lower_bound_keeps_the_smaller_word(tmp_path):
    lines = [f"precharge,{corner} inverse={word},{value},ns,configured"
             for corner, pair in {"tt": (240, 236), "ss_cold": (350, 351), "ff_hot": (186, 185),
                                  "sf_cold": (222, 221), "fs_hot": (200, 201)}.items()
             for word, value in enumerate(pair)]
    (least, least_corner), typical, (greatest, greatest_corner) = summary(PRECHARGE, lines, tmp_path)
    assert (least, least_corner, typical) == (185, "ff_hot", 236)
    assert (greatest, greatest_corner) == (350, "ss_cold")


@pytest.mark.parametrize("reverse", [False, True])
def test_min_and_max_follow_the_values_in_either_order(tmp_path, reverse):
    times = {"tt": (10.0, 10.0), "ss_cold": (30.0, 30.0), "ff_hot": (20.0, 20.0), "sf_cold": (40.0, 40.0),
             "fs_hot": (50.0, 50.0)}
    if reverse:
        times = {corner: (60.0 - pair[0],) * 2 for corner, pair in times.items()}
    lines = load_lines(times)
    if reverse:
        lines.reverse()
    (least, least_corner), typical, (greatest, greatest_corner) = summary(LOAD_TIME, lines, tmp_path)
    if reverse:
        assert (least, least_corner, greatest, greatest_corner) == (10.0, "fs_hot", 50.0, "tt")
        assert typical == 50.0
    else:
        assert (least, least_corner, greatest, greatest_corner) == (10.0, "tt", 50.0, "fs_hot")
        assert typical == 10.0


def test_wrong_reads_are_summed_over_the_samples(tmp_path):
    lines = [f"read_margin,{corner} sample {sample},{1.0 if (corner, sample) in (('ss_cold', 2), ('ss_cold', 3)) else 0.0},,schematic"
             for corner in characteristics.CORNERS for sample in (1, 2, 3)]
    (least, _), typical, (greatest, greatest_corner) = summary(WRONG_READS, lines, tmp_path)
    assert (least, typical, greatest, greatest_corner) == (0, 0, 2, "ss_cold")


def test_missing_row_fails(tmp_path):
    with pytest.raises(CharacteristicsError, match="no row load_time"):
        summary(LOAD_TIME, [line.replace("load_time", "load_tim") for line in load_lines()], tmp_path)


def test_missing_corner_fails(tmp_path):
    lines = [line for line in load_lines() if not line.startswith("load_time,sf_cold")]
    with pytest.raises(CharacteristicsError, match="sf_cold"):
        summary(LOAD_TIME, lines, tmp_path)


@pytest.mark.parametrize("garbled", ["5 8.3", "", "nan", "58,3"])
def test_garbled_value_fails(tmp_path, garbled):
    lines = load_lines()
    lines[2] = f'load_time,ss_cold inverse=0,"{garbled}",us,schematic'
    with pytest.raises(CharacteristicsError, match="line 4"):
        characteristics.read_values(write_values(tmp_path / "values.csv", lines))


def test_wrong_unit_fails(tmp_path):
    lines = [line.replace(",us,", ",ms,") for line in load_lines()]
    with pytest.raises(CharacteristicsError, match="ms"):
        summary(LOAD_TIME, lines, tmp_path)


def test_run_writes_the_table_with_its_commit(tmp_path, monkeypatch):
    run = make_run(tmp_path, load_lines())
    out = tmp_path / "characteristics.rst"
    monkeypatch.setattr(characteristics, "FIGURES", [LOAD_TIME, PERIOD, MODEL])
    monkeypatch.setattr(characteristics, "commit_of", lambda run: "abc1234")
    assert characteristics.main([str(run), "--out", str(out)]) == 0
    text = out.read_text()
    first = text.splitlines()[0]
    assert first.startswith(".. generated by benches/characteristics.py") and "abc1234" in first
    assert "do not edit" in first
    assert "     - 29.1 (ff_hot)\n     - 37.4\n     - 58.4 (ss_cold)\n     - us\n     - at most 80\n" in text
    assert "     - 0.468 (ff_hot)\n     - 0.595\n     - 0.911 (ss_cold)\n" in text
    assert "not yet measured, row model_load_time" in text
    assert "   * - tt\n     - 0.917\n     - 0.871\n     - 0.428\n     - 0.531\n     - 12.5\n     - 20.0\n" in text


def test_margins_need_every_corner_of_the_sigma_rows(tmp_path, monkeypatch, capsys):
    run = make_run(tmp_path, load_lines(), [line for line in SIGMA_LINES if '"fs_hot' not in line
                                            or "virgin" not in line])
    monkeypatch.setattr(characteristics, "FIGURES", [LOAD_TIME])
    monkeypatch.setattr(characteristics, "commit_of", lambda run: "abc1234")
    assert characteristics.main([str(run), "--out", str(tmp_path / "characteristics.rst")]) == 1
    assert "margin_sigma_virgin has no value at fs_hot" in capsys.readouterr().err


def test_run_with_a_missing_row_writes_nothing(tmp_path, monkeypatch, capsys):
    run = make_run(tmp_path, [line for line in load_lines() if not line.startswith("load_time,tt")])
    out = tmp_path / "characteristics.rst"
    monkeypatch.setattr(characteristics, "FIGURES", [PERIOD, LOAD_TIME])
    monkeypatch.setattr(characteristics, "commit_of", lambda run: "abc1234")
    assert characteristics.main([str(run), "--out", str(out)]) == 1
    assert not out.exists()
    assert not out.with_name(out.name + ".part").exists()
    message = capsys.readouterr().err.strip()
    assert len(message.splitlines()) == 1 and "tt" in message


def test_missing_log_figure_fails(tmp_path):
    run = make_run(tmp_path, load_lines())
    log = run / "build/signoff/maaload/spec/timing/fs_hot/run.log"
    log.write_text("pre_ns = 200.3\n")
    with pytest.raises(CharacteristicsError, match="period_us 0 times"):
        characteristics.read_logs(run / "build/signoff/maaload/spec", "timing", "period_us")


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(CharacteristicsError, match="missing"):
        characteristics.read_values(tmp_path / "values.csv")
