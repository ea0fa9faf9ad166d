import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).parents[1] / "model"))
import model  # noqa: E402
from spice_files import MeasureError  # noqa: E402

LOGS = {"divider": "ratio = 3.2\nidiv_ua = 0.9\n", "comparator": "offset_mv = -3.0\nidd_ua = 4.5\n"}


def fake_simulate(logs):
    def simulate(deck):
        return logs[Path(deck).stem.removeprefix("model_")]
    return simulate


def blocks(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "netlist.spice"
    header.write_text("* header\n")
    netlist.write_text("* netlist\n")
    return model.divider_and_comparator(tmp_path, header, netlist)


def test_comparator_ramp_is_centred_on_the_divider(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "simulate", fake_simulate(LOGS))
    found = blocks(tmp_path)
    assert ".param top_trip=2.4\n" in (tmp_path / "model_comparator.sp").read_text()
    assert found["ratio"] == 3.2
    assert found["offset"] == pytest.approx(-3e-3)
    assert found["divider_current"] == pytest.approx(0.9e-6)
    assert found["comparator_current"] == pytest.approx(4.5e-6)


@pytest.mark.parametrize("bench, log", [("divider", "idiv_ua = 0.9\n"), ("divider", "ratio = nan\nidiv_ua = 0.9\n"),
                                        ("divider", "ratio = 32\nidiv_ua = 0.9\n"),
                                        ("comparator", "offset_mv = oops\nidd_ua = 4.5\n"),
                                        ("comparator", "offset_mv = -3\noffset_mv = -3\nidd_ua = 4.5\n")])
def test_missing_or_garbled_figure_fails(tmp_path, monkeypatch, bench, log):
    monkeypatch.setattr(model, "simulate", fake_simulate({**LOGS, bench: log}))
    with pytest.raises((MeasureError, model.snip_model.ModelError)):
        blocks(tmp_path)


def test_failed_simulation_fails(tmp_path, monkeypatch):
    def simulate(deck):
        raise MeasureError("ngspice exited with 1")
    monkeypatch.setattr(model, "simulate", simulate)
    with pytest.raises(MeasureError, match="ngspice exited with 1"):
        blocks(tmp_path)
