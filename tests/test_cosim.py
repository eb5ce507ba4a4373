import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import cosim  # noqa: E402

VCCD = 1.8
RELEASE = 3.0062e-6
EDGES = [3.3e-6 + k * 0.6e-6 for k in range(64)]
WORD = 0xA5A5A5A5A5A5A5A5
STEP = 2e-9


def trace(edges=EDGES, word=WORD, counts=None, done_after=64):
    """A sequencer trace on a 2 ns grid: clk rising at each edge, the count shown 3 ns after it, done
    after edge done_after, and dout holding each bit around the edge that stores it."""
    counts = counts or list(range(1, len(edges) + 1))
    time = numpy.arange(0, edges[-1] + 2e-6, STEP)
    clk = numpy.zeros_like(time)
    for edge in edges:
        clk[(time >= edge) & (time < edge + 0.25e-6)] = VCCD
    count = numpy.zeros_like(time)
    for edge, value in zip(edges, counts):
        count[time >= edge + 3e-9] = value
    done = numpy.where(time >= edges[done_after - 1] + 3e-9, VCCD, 0.0) if done_after <= len(edges) else 0 * time
    running = done == 0
    dout = numpy.zeros_like(time)
    for number, edge in enumerate(edges):
        before = edges[number - 1] + 0.1e-6 if number else 0
        dout[(time > before) & (time <= edge + 0.1e-6)] = VCCD * ((word >> number) & 1)
    columns = numpy.where(running, count % 4, 0)
    rows = numpy.where(running, count // 4 % 16, 0)
    return {"time": time, "clk": clk, "dout": dout, "done": done, "column": columns, "row": rows,
            "columns_on": numpy.ones_like(time), "rows_on": running * 1.0, "rd_en": running * VCCD}


def log(messages):
    lines = ["Reducing trtol to 1 for xspice 'A' devices"]
    for analog, cosim_time in messages:
        lines += ["Instance: a.xseq.asequencer   Message: XSPICE time is behind vtime:",
                  f"XSPICE {analog!r}", f"Cosim  {cosim_time!r}"]
    return "\n".join(lines) + "\n"


def test_clean_load_has_no_fault():
    found = cosim.check(log([]), trace(), VCCD, RELEASE, WORD)
    assert found == {"desyncs": 0, "harmless": 0, "faults": []}


def test_events_one_bridge_delay_after_the_first_point_above_threshold():
    events = cosim.clock_events(trace(), VCCD, RELEASE)
    assert len(events) == 64
    # the grid point at or after each edge, plus the bridge delay; the crossing step is the grid's
    assert events[0][0] == pytest.approx(numpy.ceil(EDGES[0] / STEP - 1e-6) * STEP + cosim.DELAY)
    assert events[5][1] == pytest.approx(STEP)


def test_desync_between_edges_is_harmless_and_one_across_an_edge_is_not():
    mid = EDGES[20] + 0.3e-6
    across = EDGES[10]
    found = cosim.check(log([(2.9e-6, 2.95e-6), (mid, mid + 1e-9), (across - 1e-9, across + 1.5e-9)]),
                        trace(), VCCD, RELEASE, WORD)
    assert (found["desyncs"], found["harmless"]) == (2, 1)
    assert len(found["faults"]) == 1 and "clk edge 11" in found["faults"][0]


def test_desync_just_after_the_edge_was_taken_is_harmless():
    event = cosim.clock_events(trace(), VCCD, RELEASE)[12][0]
    late = float(event + STEP + 0.7e-9)
    found = cosim.check(log([(late, late + 0.5e-9)]), trace(), VCCD, RELEASE, WORD)
    assert found["faults"] == [] and found["harmless"] == 1


def test_edge_counted_twice_or_missed():
    twice = list(range(1, 65))
    twice[30:] = [value + 1 for value in twice[30:]]
    found = cosim.check(log([]), trace(counts=twice, done_after=63), VCCD, RELEASE, WORD)
    assert any("63 clk edges" in fault for fault in found["faults"])
    assert any("clk edge 31 " in fault for fault in found["faults"])
    missed = list(range(1, 65))
    missed[40:] = [value - 1 for value in missed[40:]]
    found = cosim.check(log([]), trace(edges=EDGES + [EDGES[-1] + 0.6e-6], counts=missed + [64], done_after=65),
                        VCCD, RELEASE, WORD)
    assert any("65 clk edges" in fault for fault in found["faults"])
    assert any("clk edge 41 " in fault for fault in found["faults"])


def test_stored_bit_unlike_dout_at_its_edge():
    found = cosim.check(log([]), trace(), VCCD, RELEASE, WORD ^ (1 << 7))
    assert found["faults"] == ["bit 7 holds 0 but dout read 1 at its clk edge"]
    found = cosim.check(log([]), trace(), VCCD, RELEASE, WORD ^ (1 << 6))
    assert found["faults"] == ["bit 6 holds 1 but dout read 0 at its clk edge"]


def test_done_that_never_rises_fails():
    found = cosim.check(log([]), trace(done_after=65), VCCD, RELEASE, WORD)
    assert "done never rose" in found["faults"]


def test_garbled_message_or_trace_fails(tmp_path):
    text = log([(1.2e-5, 1.21e-5)]).replace("XSPICE 1.2e-05", "XSPICE nonsense")
    with pytest.raises(ValueError, match="no XSPICE and Cosim"):
        cosim.check(text, trace(), VCCD, RELEASE, WORD)
    path = tmp_path / "trace.txt"
    with pytest.raises(ValueError, match="cannot be read"):
        cosim.read_trace(path)
    path.write_text("0 1 2\n1e-9 1 2\n")
    with pytest.raises(ValueError, match="columns"):
        cosim.read_trace(path)
    path.write_text("".join(f"{t} " + " ".join(["0"] * len(cosim.TRACE)) + "\n" for t in [0, 2e-9, 1e-9]))
    with pytest.raises(ValueError, match="time order"):
        cosim.read_trace(path)


def test_trace_file_round_trip(tmp_path):
    data = trace()
    path = tmp_path / "trace.txt"
    numpy.savetxt(path, numpy.column_stack([data["time"]] + [data[name] for name in cosim.TRACE]))
    assert cosim.check(log([]), cosim.read_trace(path), VCCD, RELEASE, WORD)["faults"] == []


def test_thresholds_and_delay_are_those_of_the_bridges():
    text = (Path(__file__).resolve().parents[1] / "benches/sequencer.inc").read_text().replace("\n+", " ")
    bridge = next(line for line in text.splitlines() if line.startswith(".model sequencer_adc adc_bridge"))
    assert f"in_low={{{cosim.LOW}*vccd}}" in bridge and f"in_high={{{cosim.HIGH}*vccd}}" in bridge
    assert "rise_delay=1p" in bridge and "fall_delay=1p" in bridge and cosim.DELAY == 1e-12
