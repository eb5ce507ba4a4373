#!/usr/bin/env python3
"""The wordline bench in two passes: the phases of its own timing unit, then the row drivers with them.

The first pass is the read-path bench's phase deck, so that wlr's settling after a row change is judged
against the precharge of the same corner and seed, shortened by the resistor's temperature law. The
second pass runs the row drivers with a precharge of that derated length, but never longer than the
shortest precharge that the timing bench allows, so that the fixed settling row is judged as strictly as
before at the slow corners, and with evaluate between the derated non-overlap gaps.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402
import readpath  # noqa: E402

ROOT = decks.ROOT
ROWS = ROOT / "benches/wordline.sp"
SHORTEST_PRECHARGE = 125e-9
FIGURES = ["vr_v", "sl_drop_mv", "wlc_offset_mv", "rail_ua", "wlr_start_us", "wlc_enable_mv", "wl_fall_ns",
           "wl_rise_ns", "row_lag_ns", "wlx_gap_ns", "wlr_step_mv", "wlr_settle_ns", "settle_slack_ns"]


def bench_precharge(phases):
    return min(phases["tpre_d"], SHORTEST_PRECHARGE)


def main():
    try:
        settings = decks.signoff_environment("header", "netlist", "dir")
        header, netlist, folder = settings["header"], settings["netlist"], Path(settings["dir"])
        phases = readpath.phase_pass(header, netlist, folder)
        timing = {"tpre": bench_precharge(phases), "tpre_d": phases["tpre_d"], "tgap": phases["tgap_d"]}
        rows = decks.figures(decks.simulate(decks.deck(ROWS, header, netlist, folder, params=timing, lets=timing),
                                            folder, "rows"), FIGURES)
    except (decks.BenchError, ValueError, OSError) as error:
        print(f"wordline: {error}", file=sys.stderr)
        return 1
    print(f"tpre_ns = {phases['tpre_d'] * 1e9:.4f}")
    print(f"precharge_ns = {timing['tpre'] * 1e9:.4f}")
    for name in FIGURES:
        print(f"{name} = {rows[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
