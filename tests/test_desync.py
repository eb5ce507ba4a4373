import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import desync  # noqa: E402

EDGES = [3.3e-6 + k * 0.6e-6 for k in range(64)]


def log(messages, edges=EDGES):
    lines = ["Reducing trtol to 1 for xspice 'A' devices",
             "trel                =  3.006200e-06 targ=  3.006200e-06 trig=  0.000000e+00"]
    for analog, cosim in messages:
        lines += ["Instance: a.xseq.asequencer   Message: XSPICE time is behind vtime:",
                  f"XSPICE {analog!r}", f"Cosim  {cosim!r}"]
    lines += [f"clk rises at {edge:.6e}" for edge in edges]
    return "\n".join(lines) + "\n"


def test_counts_after_release_and_at_edges():
    text = log([(2.9e-6, 2.95e-6),            # before release, left out
                (3.0070e-6, 3.0079e-6),       # at the release, no clk edge
                (EDGES[10] - 0.5e-9, EDGES[10] + 0.3e-9),   # straddles a clk edge
                (EDGES[20] + 300e-9, EDGES[20] + 301e-9)])  # mid-cycle, a dout edge
    assert desync.count(text) == (3, 1)


def test_edge_just_outside_the_margin():
    before = EDGES[5] - 10e-9
    assert desync.count(log([(before, before + 1e-9)])) == (1, 0)
    near = EDGES[5] - 1.5e-9
    assert desync.count(log([(near, near + 0.2e-9)])) == (1, 1)


def test_clean_log_counts_zero():
    assert desync.count(log([])) == (0, 0)


def test_missing_release_fails():
    with pytest.raises(ValueError, match="trel"):
        desync.count(log([]).replace("trel ", "tstart "))


def test_missing_or_unordered_edges_fail():
    with pytest.raises(ValueError, match="63 rising edges"):
        desync.count(log([], EDGES[:63]))
    with pytest.raises(ValueError, match="not in order"):
        desync.count(log([], EDGES[:10] + [EDGES[9]] + EDGES[11:]))


def test_garbled_message_fails():
    text = log([(1.2e-5, 1.21e-5)]).replace("XSPICE 1.2e-05", "XSPICE nonsense")
    with pytest.raises(ValueError, match="no XSPICE and Cosim"):
        desync.count(text)


def test_missing_log_fails(tmp_path, capsys):
    assert desync.main([str(tmp_path)]) == 1
    (tmp_path / "run.log").write_text(log([(EDGES[3] - 0.1e-9, EDGES[3] + 0.1e-9)]))
    assert desync.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "desyncs = 1" in out and "desyncs_at_clk = 1" in out
