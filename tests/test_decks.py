import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "benches"))
import decks  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_block_deck_includes_after_the_title(tmp_path):
    (tmp_path / "bench.sp").write_text("title\n.param top_trip=3.0\nv1 a 0 {top_trip}\n")
    deck = decks.block_deck(tmp_path / "bench.sp", "/h.spice", "/n.spice", tmp_path / "out.sp",
                            {".param top_trip=3.0": ".param top_trip=2.4"})
    assert deck.read_text().splitlines() == ["title", ".include /h.spice", ".include /n.spice",
                                             ".param top_trip=2.4", "v1 a 0 {top_trip}"]


def test_block_deck_without_the_line_fails(tmp_path):
    (tmp_path / "bench.sp").write_text("title\n.param top_trip = 3.0\n")
    with pytest.raises(MeasureError, match="0 lines"):
        decks.block_deck(tmp_path / "bench.sp", "h", "n", tmp_path / "out.sp", {".param top_trip=3.0": "x"})


def test_fill_needs_every_placeholder(tmp_path):
    (tmp_path / "t.sp").write_text("* %HEADER% %NETLIST%\n")
    with pytest.raises(MeasureError, match="%CELLS%"):
        decks.fill(tmp_path / "t.sp", {"HEADER": "h", "NETLIST": "n", "CELLS": "c"}, tmp_path / "o.sp")
    with pytest.raises(MeasureError, match="%NETLIST% was not filled"):
        decks.fill(tmp_path / "t.sp", {"HEADER": "h"}, tmp_path / "o.sp")


@pytest.mark.parametrize("log", ["", "ratio = 4\nratio = 4\n", "ratio = nan\n", "ratio = 4.0.1\n"])
def test_printed_figure_missing_or_garbled_fails(log):
    with pytest.raises(MeasureError, match="ratio"):
        decks.printed(log, ["ratio"])


def test_printed_figure():
    assert decks.printed("x\nratio = 4.00015\n", ["ratio"]) == {"ratio": 4.00015}


def test_run_files_need_the_header_and_netlist(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_NETLIST is not set"):
        decks.run_files()
    monkeypatch.setenv("SIGNOFF_NETLIST", "n.spice")
    folder, header, netlist = decks.run_files()
    assert folder == tmp_path and header.endswith("/h.spice") and netlist.endswith("/n.spice")
