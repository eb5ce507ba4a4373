"""What the co-simulation did to the loaded word, from a whole-circuit load's log and trace.

d_cosim cannot roll the sequencer back. When ngspice rejects a step after the sequencer has moved on, it
prints the analog time it returns to and the time the sequencer had reached, and everything the sequencer
did in between was done on a timeline that the analog side then undid. The sequencer's registers change
only on a rising clk edge, which its input bridge passes on one bridge delay after the first accepted time
point at or above its upper threshold. A desync whose undone interval holds no such event leaves the
count and the stored bits as they were, and is counted but harmless. With the bridges' default 1 ns
delay, the loads of this bench at ss_cold and sf_cold each printed one desync 0.7 ns after reset release,
where no clk edge is near, and read their words right.

Three things can change the word, and each is a fault here: an edge that the sequencer counted twice or
missed (its row and column after every analog edge, and done after exactly the 64th), a clk edge taken
inside an undone interval, and a stored bit that differs from dout at its own clk edge.
"""
import re

import numpy

EDGES = 64
ROWS = 16
COLUMNS = 4
# the sequencer's input bridges in benches/sequencer.inc
LOW = 0.45
HIGH = 0.55
DELAY = 1e-12
# the sequencer's outputs settle within their 2 ns ramps and a bridge delay of the edge
SETTLED = 20e-9
MESSAGE = "XSPICE time is behind vtime"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TRACE = ["clk", "dout", "done", "column", "row", "columns_on", "rows_on", "rd_en"]


def desyncs(text):
    """(analog time, sequencer time) of every desync message, from the two lines after it."""
    lines = text.splitlines()
    found = []
    for number, line in enumerate(lines):
        if MESSAGE not in line:
            continue
        pair = lines[number + 1:number + 3]
        analog = re.match(rf"\s*XSPICE\s+({NUMBER})\s*$", pair[0]) if pair else None
        cosim = re.match(rf"\s*Cosim\s+({NUMBER})\s*$", pair[1]) if len(pair) > 1 else None
        if not (analog and cosim):
            raise ValueError(f"line {number + 2}: no XSPICE and Cosim times after a desync message")
        found.append((float(analog[1]), float(cosim[1])))
    return found


def read_trace(path):
    """The trace that the load deck writes: time and the columns of TRACE, one accepted point a row."""
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"the trace {path} cannot be read: {error}") from None
    if data.shape[1] != len(TRACE) + 1 or data.shape[0] < 2:
        raise ValueError(f"the trace {path} has {data.shape[1]} columns and {data.shape[0]} rows, "
                         f"not {len(TRACE) + 1} columns")
    if not numpy.all(numpy.diff(data[:, 0]) > 0):
        raise ValueError(f"the trace {path} is not in time order")
    return {"time": data[:, 0]} | {name: data[:, index + 1] for index, name in enumerate(TRACE)}


def clock_events(trace, vccd, after):
    """(event time, width of the step that crossed) of every rising clk edge that the sequencer takes
    after time 'after': the first accepted point at or above the upper threshold once clk has been at or
    below the lower one, plus the bridge delay."""
    time, clk = trace["time"], trace["clk"]
    events, armed = [], False
    for index in range(len(time)):
        if clk[index] <= LOW * vccd:
            armed = True
        elif armed and clk[index] >= HIGH * vccd:
            armed = False
            if time[index] > after:
                events.append((time[index] + DELAY, time[index] - time[index - 1]))
    return events


def level(value, vccd):
    """A bridge input as the sequencer reads it: 1, 0, or None between the thresholds."""
    if value >= HIGH * vccd:
        return 1
    if value <= LOW * vccd:
        return 0
    return None


def at(trace, name, moment):
    return float(numpy.interp(moment, trace["time"], trace[name]))


def check(text, trace, vccd, release, word):
    """Every desync after reset release, the harmless ones, and the faults that can change the word,
    each fault named in a line of its own."""
    if not (vccd > 0 and release > 0):
        raise ValueError(f"vccd {vccd} and reset release {release} must be positive")
    late = [pair for pair in desyncs(text) if pair[0] > release]
    events = clock_events(trace, vccd, release)
    done_rises = [time for time in trace["time"][1:][numpy.diff((trace["done"] > HIGH * vccd).astype(int)) > 0]
                  if time > release]
    faults = []

    # count, row and column after every edge, and done after exactly the 64th
    taken = [event for event in events if not done_rises or event[0] < done_rises[0]]
    if len(taken) != EDGES:
        faults.append(f"{len(taken)} clk edges reached the sequencer before done, not {EDGES}")
    if not done_rises:
        faults.append("done never rose")
    for number, (moment, _) in enumerate(taken[:EDGES], start=1):
        probe = moment + SETTLED
        state = {name: at(trace, name, probe) for name in ("column", "row", "columns_on", "rows_on", "done")}
        if number < EDGES:
            expected = (number % COLUMNS, number // COLUMNS, 1, 1)
            found = (state["column"], state["row"], state["columns_on"], state["rows_on"])
            wrong = any(abs(seen - wanted) > 0.01 for seen, wanted in zip(found, expected))
            if wrong or level(state["done"], vccd) != 0:
                faults.append(f"after clk edge {number} at {moment * 1e6:.4f} us the sequencer shows column "
                              f"{state['column']:.2f}, row {state['row']:.2f}, done {state['done']:.2f}, "
                              f"not the count {number}")
        elif level(state["done"], vccd) != 1:
            faults.append(f"done is not high after clk edge {EDGES} at {moment * 1e6:.4f} us")

    # edges taken inside an undone interval, widened by the step that crossed the threshold
    harmful = set()
    for index, (analog, reached) in enumerate(late):
        for number, (moment, step) in enumerate(events, start=1):
            if moment - step <= reached and moment + step > analog:
                harmful.add(index)
                faults.append(f"clk edge {number} at {moment * 1e6:.4f} us fell in the interval undone from "
                              f"{reached * 1e6:.4f} to {analog * 1e6:.4f} us")

    # each stored bit against dout at its own edge
    for number, (moment, _) in enumerate(taken[:EDGES]):
        sampled = level(at(trace, "dout", moment - DELAY), vccd)
        stored = (word >> number) & 1
        if sampled != stored:
            faults.append(f"bit {number} holds {stored} but dout read "
                          f"{'between the thresholds' if sampled is None else sampled} at its clk edge")
    return {"desyncs": len(late), "harmless": len(late) - len(harmful), "faults": faults}

