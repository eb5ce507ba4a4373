import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import logic  # noqa: E402

PASSED = "checks = 51\nfailures = 0\n- logic_tb.sv:181: Verilog $finish\n"
TWO_MISSES = ("miss: checkerboard, done after 63 rising clk edges\n"
              "miss: checkerboard, word 25a5a5a5a5a5a5a5 at done for a5a5a5a5a5a5a5a5, 1 of 64 bits wrong\n"
              "checks = 51\nfailures = 2\n")
RESET = "reset_unknowns = 0\nlogic_reset_tb.sv:70: $finish called at 3100000 (1ps)\n"


def test_counts_known_answer():
    assert logic.count(PASSED, "failures") == 0
    assert logic.count(PASSED, "checks") == 51
    assert logic.count(TWO_MISSES, "failures") == 2
    assert logic.count(TWO_MISSES.replace("failures = 2", "failures = 1"), "failures") == 1
    assert logic.count(RESET, "reset_unknowns") == 0


@pytest.mark.parametrize("text", ["checks = 51\n", "failures = two\n", "failures = -1\n",
                                  "failures = 0\nfailures = 0\n", "failures = 1.5\n", ""])
def test_garbled_or_missing_count_fails(text):
    with pytest.raises(ValueError, match="failures"):
        logic.count(text, "failures")


def test_model_plusargs(tmp_path):
    path = tmp_path / "model.args"
    path.write_text("# typical\n+resistor_ohm=4.8e6\n\n+gap_ns=12\n+bias_vgs_v=-.6\n")
    assert logic.model_plusargs(path) == ["+resistor_ohm=4.8e6", "+gap_ns=12", "+bias_vgs_v=-.6"]
    for text in ["+resistor_ohm=4.8e6\nresistor_ohm=4.8e6\n", "+gap_ns=twelve\n",
                 "+gap_ns=12\n+gap_ns=13\n", "# nothing\n"]:
        path.write_text(text)
        with pytest.raises(ValueError):
            logic.model_plusargs(path)
    with pytest.raises(ValueError, match="no model parameters"):
        logic.model_plusargs(tmp_path / "missing.args")


def test_stored_state():
    text = (".param shifted=0\n.param fg_prog=-0.90580\n.param fg_virgin=-0.46458\n.param fg_ref=-0.68519\n"
            ".param fg_prog_shift=-0.75284\n.param fg_virgin_shift=-0.57284\n")
    assert logic.stored_state(text) == {"fg_one": -0.90580, "fg_zero": -0.46458, "fg_ref": -0.68519}
    state = logic.stored_state(logic.STORED_STATE.read_text())
    assert state["fg_one"] < state["fg_ref"] < state["fg_zero"] < 0
    with pytest.raises(ValueError, match="fg_ref"):
        logic.stored_state(".param fg_prog=-0.9\n.param fg_virgin=-0.45\n")


def test_words():
    own = logic.words(logic.WORDS.read_text())
    assert own[:2] == ["f" * 16, "0" * 16] and len(own) == 5
    assert logic.words("# a\nA5a5a5a5a5a5a5a5\n") == ["a5a5a5a5a5a5a5a5"]
    for text in ["a5a5\n", "g5a5a5a5a5a5a5a5\n", "# none\n"]:
        with pytest.raises(ValueError):
            logic.words(text)


@pytest.fixture
def bench(tmp_path, monkeypatch):
    args = tmp_path / "model.args"
    args.write_text("+resistor_ohm=4.8e6\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv(logic.ARGS_VARIABLE, str(args))
    monkeypatch.setattr(logic, "verilator", lambda folder: folder / "logic_tb")
    monkeypatch.setattr(logic, "icarus", lambda folder: folder / "logic_reset.vvp")
    logs = {"logic_tb": PASSED, "logic_reset": RESET}
    monkeypatch.setattr(logic, "run", lambda command, folder, name, seconds, env=None: logs[name])
    return logs


def test_main_prints_the_counts(bench, capsys):
    bench["logic_tb"] = TWO_MISSES
    assert logic.main() == 0
    out = capsys.readouterr().out
    assert "failures = 2\n" in out and "reset_unknowns = 0\n" in out
    assert out.count("miss: ") == 2


@pytest.mark.parametrize("name, text", [("logic_tb", "checks = 51\n"),
                                        ("logic_tb", "miss: inverse, done rose 2 times\nchecks = 51\nfailures = 0\n"),
                                        ("logic_tb", "checks = 0\nfailures = 0\n"),
                                        ("logic_reset", "reset_unknowns = x\n")])
def test_main_fails_on_a_garbled_log(bench, capsys, name, text):
    bench[name] = text
    assert logic.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("logic: ") and captured.err.count("\n") == 1


def test_main_fails_without_model_parameters(bench, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv(logic.ARGS_VARIABLE, str(tmp_path / "missing.args"))
    assert logic.main() == 1
    assert "no model parameters" in capsys.readouterr().err


def test_main_fails_on_a_tool_error(bench, monkeypatch, capsys):
    def crash(command, folder, name, seconds, env=None):
        raise RuntimeError(f"{name} exited with 1: %Error")
    monkeypatch.setattr(logic, "run", crash)
    assert logic.main() == 1
    assert capsys.readouterr().out == ""


def test_run_reports_a_non_zero_exit(tmp_path):
    with pytest.raises(RuntimeError, match="exited with 3"):
        logic.run([sys.executable, "-c", "import sys; print('failures = 0'); sys.exit(3)"],
                  tmp_path, "crash", 60)
    assert (tmp_path / "crash.log").read_text() == "failures = 0\n"


def test_run_reports_a_hung_tool(tmp_path):
    with pytest.raises(RuntimeError, match="did not finish in 1 s"):
        logic.run([sys.executable, "-c", "import time; time.sleep(30)"], tmp_path, "hang", 1)


def test_words_file_is_current():
    sys.path.insert(0, str(logic.WORDS.parent))
    import logic_words
    assert logic_words.text() == logic.WORDS.read_text()
