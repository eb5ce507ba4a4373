import bisect
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
COSIM = ROOT / "build" / "rtl" / "sequencer_cosim.so"
DECK = ROOT / "tests" / "cases" / "sequencer_cosim.sp"
TABLE = "sequencer_cosim.txt"

WORD = 0xB4E127C95A3D8F06
VCCD = 1.8
HALF = VCCD / 2
LOW = 0.1 * VCCD
ROWS = [f"row{i}" for i in range(16)]
COLUMNS = [f"col{i}" for i in range(4)]
WORDS = [f"word{i}" for i in range(64)]
NAMES = ["time", "clk", "reset", "dout", "done", "rd_en", *ROWS, *COLUMNS, *WORDS]

# d_cosim reports these and carries on with its outputs held low
COSIM_FAULTS = ("failed to load", "mismatched XSPICE", "no entry function", "error")


def read_table(path, names):
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path}: ngspice wrote no table")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise RuntimeError(f"{path}: table has {len(lines)} lines, too few to hold a waveform")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise RuntimeError(f"{path}: no column for {', '.join(missing)}")
    index = {name: header.index(name) for name in names}
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise RuntimeError(f"{path}:{number}: {len(fields)} fields under a header of {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RuntimeError(f"{path}:{number}: unparsed line {line[:60]!r}") from None
        for name in names:
            columns[name].append(values[index[name]])
    return columns


def crossings(time, values, level, rising):
    found = []
    for i in range(1, len(values)):
        before, after = values[i - 1], values[i]
        if (before < level <= after) if rising else (before > level >= after):
            fraction = (level - before) / (after - before)
            found.append(time[i - 1] + fraction * (time[i] - time[i - 1]))
    return found


def value_at(time, values, moment):
    i = bisect.bisect_right(time, moment) - 1
    if i < 0 or i + 1 >= len(time):
        raise RuntimeError(f"{moment:.4g} s lies outside the simulated {time[0]:.4g} to {time[-1]:.4g} s")
    fraction = (moment - time[i]) / (time[i + 1] - time[i])
    return values[i] + fraction * (values[i + 1] - values[i])


def high_outputs(waves, names, moment):
    high = [i for i, name in enumerate(names) if value_at(waves["time"], waves[name], moment) > HALF]
    low = [i for i, name in enumerate(names) if value_at(waves["time"], waves[name], moment) < LOW]
    assert len(high) + len(low) == len(names), f"{names[0][:3]} outputs between levels at {moment:.4g} s"
    return high


def one_hot(waves, names, moment):
    high = high_outputs(waves, names, moment)
    assert len(high) == 1, f"{names[0][:3]} outputs {high} high at {moment:.4g} s"
    return high[0]


def expand_root(source, folder):
    """Replace $ROOT as signoff does, in the deck and in the files that it includes."""

    def local_copy(match):
        included = Path(match[2])
        copy = folder / included.name
        copy.write_text(included.read_text().replace("$ROOT", str(ROOT)))
        return match[1] + copy.name

    text = source.read_text().replace("$ROOT", str(ROOT))
    text = re.sub(r"(?im)^(\.include\s+)(\S+)", local_copy, text)
    deck = folder / source.name
    deck.write_text(text)
    return deck


@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    if not COSIM.is_file():
        pytest.fail(f"{COSIM} is missing: build it with 'make rtl' before the tests")
    folder = tmp_path_factory.mktemp("sequencer_cosim")
    deck = expand_root(DECK, folder)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        pytest.fail(f"ngspice exited with {result.returncode}, see {folder / 'ngspice.log'}")
    faults = [line for line in log.splitlines() if any(fault in line.lower() for fault in map(str.lower, COSIM_FAULTS))]
    if faults:
        pytest.fail(f"ngspice reported {faults[0]!r}, see {folder / 'ngspice.log'}")
    return read_table(folder / TABLE, NAMES)


@pytest.fixture(scope="module")
def events(waves):
    time = waves["time"]
    releases = crossings(time, waves["reset"], HALF, rising=False)
    done = crossings(time, waves["done"], HALF, rising=True)
    assert len(releases) == 1, f"reset falls {len(releases)} times"
    assert len(done) == 1, f"done rises {len(done)} times"
    edges = [moment for moment in crossings(time, waves["clk"], HALF, rising=True) if moment > releases[0]]
    return {"release": releases[0], "done": done[0], "edges": edges}


def test_done_after_64_edges(waves, events):
    before = [moment for moment in events["edges"] if moment < events["done"]]
    assert len(before) == 64
    assert events["done"] - before[-1] < 10e-9
    assert len(events["edges"]) > 64, "the deck must clock past done"
    assert not crossings(waves["time"], waves["done"], HALF, rising=False)


def test_word_zero_before_done(waves):
    time = waves["time"]
    for name in WORDS:
        early = [value for value, done in zip(waves[name], waves["done"]) if done < LOW]
        assert max(early) < LOW, f"{name} reaches {max(early):.3g} V before done, at {time[waves[name].index(max(early))]:.4g} s"


def test_loaded_word(waves, events):
    time = waves["time"]
    settled = events["done"] + 10e-9
    loaded = 0
    for bit, name in enumerate(WORDS):
        late = [moment for moment in crossings(time, waves[name], HALF, True) + crossings(time, waves[name], HALF, False) if moment > settled]
        assert not late, f"{name} changes at {late[0]:.4g} s after done"
        loaded |= (value_at(time, waves[name], settled) > HALF) << bit
    assert loaded == WORD, f"loaded {loaded:#018x}, expected {WORD:#018x}"


def test_rd_en(waves, events):
    time = waves["time"]
    rises = crossings(time, waves["rd_en"], HALF, rising=True)
    falls = crossings(time, waves["rd_en"], HALF, rising=False)
    assert value_at(time, waves["rd_en"], events["release"] - 50e-9) < LOW
    assert len(rises) == 1 and 0 < rises[0] - events["release"] < 10e-9
    assert len(falls) == 1 and abs(falls[0] - events["done"]) < 5e-9


def test_row_column_order(waves, events):
    assert high_outputs(waves, ROWS, events["release"] - 50e-9) == [], "a row is selected during reset"
    assert one_hot(waves, COLUMNS, events["release"] - 50e-9) == 0
    assert one_hot(waves, ROWS, events["release"] + 50e-9) == 0
    for bit, edge in enumerate(events["edges"][:64]):
        moment = edge - 50e-9
        assert (one_hot(waves, ROWS, moment), one_hot(waves, COLUMNS, moment)) == divmod(bit, 4), f"bit {bit}"
    assert high_outputs(waves, ROWS, waves["time"][-2]) == [], "a row is selected after done"
    assert one_hot(waves, COLUMNS, waves["time"][-2]) == 0


# helpers

def test_crossings_known_ramp():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.8, 1.8, 0.0, 0.0]
    assert crossings(time, values, 0.9, rising=True) == pytest.approx([0.5])
    assert crossings(time, values, 0.9, rising=False) == pytest.approx([2.5])
    assert crossings(time, values, 0.45, rising=True) == pytest.approx([0.25])


def test_value_at_outside_fails():
    with pytest.raises(RuntimeError, match="outside"):
        value_at([0.0, 1.0], [0.0, 1.0], 2.0)


def test_read_table_missing(tmp_path):
    with pytest.raises(RuntimeError, match="wrote no table"):
        read_table(tmp_path / "absent.txt", ["time"])


def test_read_table_garbled(tmp_path):
    table = tmp_path / "table.txt"
    table.write_text("time clk\n0 0\n1e-9 nonsense\n2e-9 1.8\n")
    with pytest.raises(RuntimeError, match="unparsed line"):
        read_table(table, ["time", "clk"])
    table.write_text("time clk\n0 0\n1e-9\n2e-9 1.8\n")
    with pytest.raises(RuntimeError, match="fields"):
        read_table(table, ["time", "clk"])
    table.write_text("time clk\n0 0\n1e-9 1.8\n")
    with pytest.raises(RuntimeError, match="no column for done"):
        read_table(table, ["time", "done"])
