import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "benches"))
import trip  # noqa: E402

LOGS = {"divider": "ratio = 3.2\nidiv_ua = 0.9\n", "comparator": "offset_mv = -3.0\nidd_ua = 4.5\n"}


def fake_simulate(logs):
    def simulate(deck):
        name = Path(deck).stem.removeprefix("trip_")
        return logs[name]
    return simulate


@pytest.fixture
def run(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "netlist.spice"
    header.write_text("* header\n")
    netlist.write_text("* netlist\n")
    for key, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        monkeypatch.setenv(key, str(value))
    return tmp_path


def test_comparator_ramp_is_centred_on_the_divider(run, monkeypatch, capsys):
    monkeypatch.setattr(trip, "simulate", fake_simulate(LOGS))
    assert trip.main() == 0
    assert ".param top_trip=2.4\n" in (run / "trip_comparator.sp").read_text()
    printed = capsys.readouterr().out
    assert "trip_v = 2.3904\n" in printed
    assert "ratio = 3.2\n" in printed
    assert "offset_mv = -3\n" in printed


@pytest.mark.parametrize("bench, log", [("divider", "idiv_ua = 0.9\n"), ("divider", "ratio = nan\nidiv_ua = 0.9\n"),
                                        ("divider", "ratio = 32\nidiv_ua = 0.9\n"),
                                        ("comparator", "offset_mv = oops\nidd_ua = 4.5\n"),
                                        ("comparator", "offset_mv = -3\noffset_mv = -3\nidd_ua = 4.5\n")])
def test_missing_or_garbled_figure_fails(run, monkeypatch, capsys, bench, log):
    monkeypatch.setattr(trip, "simulate", fake_simulate({**LOGS, bench: log}))
    assert trip.main() == 1
    assert capsys.readouterr().out.startswith("Error:")


def test_failed_simulation_fails(run, monkeypatch, capsys):
    def simulate(deck):
        raise trip.MeasureError("ngspice exited with 1")
    monkeypatch.setattr(trip, "simulate", simulate)
    assert trip.main() == 1
    assert "ngspice exited with 1" in capsys.readouterr().out


def test_missing_run_files_fail(run, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert trip.main() == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().out
