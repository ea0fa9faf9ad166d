#!/usr/bin/env python3
"""Trip-point bench: the model's trip point from the divider and comparator benches at this corner."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import snip_model  # noqa: E402
from decks import block_deck, printed, report, run_files, simulate  # noqa: E402
from spice_files import MeasureError  # noqa: E402

BENCHES = ROOT / "benches"
REFERENCE = 0.75


def block_run(folder, header, netlist, name, figures, replace=None):
    """One of the project's block benches, on this run's header and netlist."""
    deck = block_deck(BENCHES / f"{name}.sp", header, netlist, folder / f"trip_{name}.sp", replace)
    return printed(simulate(deck), figures)


def divider_and_comparator(folder, header, netlist):
    """Ratio and current of the divider, then offset and current of the comparator behind it.

    The comparator bench ramps the divider's top across 3.0 V by default. We centre that ramp on
    this divider's own trip (its ratio times the reference), so a divider with the wrong ratio
    still gives the comparator a toggling window to read its offset from.
    """
    divider = block_run(folder, header, netlist, "divider", ["ratio", "idiv_ua"])
    ratio = snip_model.check("ratio", divider["ratio"])
    centre = ratio * REFERENCE
    comparator = block_run(folder, header, netlist, "comparator", ["offset_mv", "idd_ua"],
                           {".param top_trip=3.0": f".param top_trip={centre:.6g}"})
    return {"ratio": ratio, "divider_current": snip_model.check("divider_current", divider["idiv_ua"] * 1e-6),
            "offset": snip_model.check("offset", comparator["offset_mv"] * 1e-3),
            "comparator_current": snip_model.check("comparator_current", comparator["idd_ua"] * 1e-6),
            "ramp_centre": centre}


def main():
    try:
        folder, header, netlist = run_files()
        blocks = divider_and_comparator(folder, header, netlist)
    except (MeasureError, snip_model.ModelError, OSError, ValueError) as error:
        print(f"Error: {error}")
        return 1
    figures = {"trip_v": snip_model.trip_level(blocks["ratio"], REFERENCE, blocks["offset"]),
               "ratio": blocks["ratio"], "offset_mv": 1e3 * blocks["offset"], "reference_v": REFERENCE}
    return report(figures)


if __name__ == "__main__":
    sys.exit(main())
