#!/usr/bin/env python3
"""The model's trip point from the divider bench's ratio, with an ideal comparator (post of the divider bench)."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import snip_model  # noqa: E402
from decks import printed, report  # noqa: E402
from spice_files import MeasureError  # noqa: E402

REFERENCE = 0.75


def main(argv=None):
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    try:
        ratio = snip_model.check("ratio", printed((folder / "run.log").read_text(), ["ratio"])["ratio"])
    except (MeasureError, snip_model.ModelError, OSError) as error:
        print(f"Error: {error}")
        return 1
    return report({"trip_ideal_v": snip_model.trip_level(ratio, REFERENCE, 0.0)})


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
