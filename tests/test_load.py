import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import decks  # noqa: E402
import load  # noqa: E402


def test_stored_words():
    assert load.stored_word("0") == (0, 0xA5A5A5A5A5A5A5A5)
    assert load.stored_word("1.0") == (1, 0x5A5A5A5A5A5A5A5A)
    assert load.stored_word("2") == (2, 0xFFFFFFFFFFFFFFFF)
    for wrong in ["3", "0.5", "-1"]:
        with pytest.raises(decks.BenchError, match="not one of"):
            load.stored_word(wrong)


def test_loaded_word_from_its_bits():
    word = 0x8000000000000005
    log = "".join(f"loaded bit {bit} {(word >> bit) & 1}\n" for bit in range(64))
    assert load.loaded_word("noise\n" + log) == word
    with pytest.raises(decks.BenchError, match="63 loaded bits"):
        load.loaded_word(log.replace("loaded bit 40 0\n", ""))
    with pytest.raises(decks.BenchError, match="not 64 bits"):
        load.loaded_word(log.replace("loaded bit 40 0", "loaded bit 40 2"))


def test_main_without_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_WORD", raising=False)
    assert load.main() == 1
    assert "is not set" in capsys.readouterr().err
