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
