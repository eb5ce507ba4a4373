import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import bit_waveform  # noqa: E402
import decks  # noqa: E402

DECK = """readpath
.control
let tper_d = 5.9e-07
save v(vdda) v(sin) v(dout)
let ton = 0.5u
tran 20n $&tstop
.endc
.end
"""


def test_deck_saves_and_writes_every_plotted_node():
    text = bit_waveform.waveform_deck(DECK, "/tmp/waveform.txt")
    nodes = " ".join(f"v({node})" for node, _ in bit_waveform.SIGNALS)
    assert f"save {nodes}\n" in text
    assert f"tran 20n $&tstop\nwrdata /tmp/waveform.txt {nodes}\n" in text
    assert bit_waveform.deck_value(text, "ton") == pytest.approx(0.5e-6)
    assert bit_waveform.deck_value(text, "tper_d") == pytest.approx(5.9e-7)


def test_deck_without_a_transient_fails():
    with pytest.raises(decks.BenchError, match="no save line or no transient"):
        bit_waveform.waveform_deck(DECK.replace("tran 20n $&tstop\n", ""), "/tmp/waveform.txt")


def test_data_with_a_vector_missing_fails(tmp_path):
    columns = 2 * len(bit_waveform.SIGNALS)
    numpy.savetxt(tmp_path / "good.txt", numpy.ones((4, columns)))
    assert set(bit_waveform.read_data(tmp_path / "good.txt")) == {label for _, label in bit_waveform.SIGNALS}
    numpy.savetxt(tmp_path / "short.txt", numpy.ones((4, columns - 2)))
    with pytest.raises(decks.BenchError, match="does not hold"):
        bit_waveform.read_data(tmp_path / "short.txt")
