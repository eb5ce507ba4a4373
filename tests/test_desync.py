import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import desync  # noqa: E402

LOG = """Reducing trtol to 1 for xspice 'A' devices
trel                =  3.006200e-06 targ=  3.006200e-06 trig=  0.000000e+00
XSPICE time is behind vtime:
XSPICE 2.9e-06
Cosim  2.95e-06
start_us = 2.87e-01
XSPICE time is behind vtime:
XSPICE 1.2345e-05
Cosim  1.2346e-05
XSPICE time is behind vtime:
XSPICE 3.3e-05
Cosim  3.31e-05
"""


def test_counts_only_after_release():
    assert desync.count_after_release(LOG) == 2
    assert desync.desync_times(LOG) == pytest.approx([2.9e-6, 1.2345e-5, 3.3e-5])
    assert desync.release_time(LOG) == pytest.approx(3.0062e-6)


def test_clean_log_counts_zero():
    clean = "\n".join(line for line in LOG.splitlines()[:2])
    assert desync.count_after_release(clean) == 0


def test_missing_release_fails():
    with pytest.raises(ValueError, match="trel"):
        desync.count_after_release(LOG.replace("trel ", "tstart "))


def test_garbled_message_fails():
    with pytest.raises(ValueError, match="no XSPICE time"):
        desync.count_after_release(LOG.replace("XSPICE 1.2345e-05", "XSPICE nonsense"))


def test_missing_log_fails(tmp_path, capsys):
    assert desync.main([str(tmp_path)]) == 1
    (tmp_path / "run.log").write_text(LOG)
    assert desync.main([str(tmp_path)]) == 0
    assert "desyncs = 2" in capsys.readouterr().out
