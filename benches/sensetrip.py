"""The sense amplifier's trip, found by bisection at the phases and reference level of a read, and the read
window that it leaves between the shifted cells. The read-path bench runs it after its own read."""
import math
import re
from pathlib import Path

import decks

DECK = decks.ROOT / "benches/sensetrip.sp"
NAMES = ["reads", "bracketed", "trip_ratio"]
# the deck reads row 3 alone, so every other row of the row drivers and the columns is merged
READ_ROWS = (3,)
COLUMNS = ["xdata", "xref", "xother"]
# levels of a read of row 3 that the deck holds: the reference cell's floating gate, the wordline and the
# selectline
LEVELS = ["fg_ref_read", "wl_read", "sl_read"]


def unset_gates(text, merged):
    """Floating gates of the merged column that the deck leaves without an initial condition, which the
    operating point would put anywhere."""
    gates = sorted(set(re.findall(r"\b(fg\d+)\b", merged)))
    return [f"{column}.{gate}" for column in COLUMNS for gate in gates if f"v({column}.{gate})" not in text]


def trip(header, netlist, folder, phases, levels, merged):
    """The cell-to-reference ratio at which the decision turns; merged holds the blocks with idle rows merged."""
    missing = [name for name in LEVELS if name not in levels]
    if missing:
        raise decks.BenchError(f"the trip deck needs the read's {', '.join(missing)}")
    text = decks.deck(DECK, header, netlist, folder, params={**phases, **levels}, lets=phases, blocks=merged)
    unset = unset_gates(text, merged)
    if unset:
        raise decks.BenchError(f"the trip deck sets no floating-gate level on {', '.join(unset)}")
    found = decks.figures(decks.simulate(text, Path(folder), "trip"), NAMES)
    if found["bracketed"] != 1:
        raise decks.BenchError(f"the trip lies outside the bisection's bracket (last ratio {found['trip_ratio']:.4g})")
    return found["trip_ratio"]


def window(ratio_programmed, ratio_virgin, trip_ratio):
    """Both read margins in natural log units, and the trip's distance from the log-centre of the shifted
    cells as a percentage of the distance from the centre to either cell."""
    if not 0 < ratio_virgin < ratio_programmed or trip_ratio <= 0:
        raise ValueError(f"no read window between {ratio_virgin:.4g} and {ratio_programmed:.4g}")
    centre = math.sqrt(ratio_programmed * ratio_virgin)
    half_window = math.log(ratio_programmed / centre)
    return {"centre": centre,
            "margin_programmed": math.log(ratio_programmed / trip_ratio),
            "margin_virgin": math.log(trip_ratio / ratio_virgin),
            "trip_offset_pct": 100 * abs(math.log(trip_ratio / centre)) / half_window}
