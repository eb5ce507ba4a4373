#!/usr/bin/env python3
"""The read-path bench in two passes: the phases of its own timing unit, then the read with those phases.

The first pass holds the timing unit and its loads alone, so that the 2 ns step that its phases need is
not paid for the whole read path. Both decks include the same header and netlists from signoff, so both
run at the same corner and seed. In two mismatch samples at ff_hot the unit's vbn agreed between the
passes within 0.35 mV, against 3 mV from sample to sample.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402

ROOT = decks.ROOT
PHASES = ROOT / "benches/readpath_phases.sp"
READ = ROOT / "benches/readpath.sp"
PHASE_NAMES = ["tpre_d", "tsae_d", "tgap_d", "tper_d"]
READ_NAMES = ["wrong_reads", "settle_slack_ns"]


def check_phases(phases):
    for name in PHASE_NAMES:
        if not phases[name] > 0:
            raise ValueError(f"{name} = {phases[name]:.4g} is not a positive time")
    if phases["tpre_d"] + phases["tsae_d"] >= phases["tper_d"]:
        raise ValueError("precharge and evaluate do not fit in the period")


def main():
    try:
        settings = decks.signoff_environment("header", "netlist", "dir")
        header, netlist, folder = settings["header"], settings["netlist"], Path(settings["dir"])
        phases = decks.figures(decks.simulate(decks.deck(PHASES, header, netlist, folder), folder, "phases"),
                               PHASE_NAMES)
        check_phases(phases)
        text = decks.deck(READ, header, netlist, folder, params=phases, lets=phases)
        read = decks.figures(decks.simulate(text, folder, "read"), READ_NAMES)
    except (decks.BenchError, ValueError, OSError) as error:
        print(f"readpath: {error}", file=sys.stderr)
        return 1
    for name in PHASE_NAMES:
        print(f"{name.replace('_d', '')}_ns = {phases[name] * 1e9:.4f}")
    for name in READ_NAMES:
        print(f"{name} = {read[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
