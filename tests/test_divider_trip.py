import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "benches"))
import divider_trip  # noqa: E402


@pytest.mark.parametrize("ratio, trip", [("4.0004", "3.0003"), ("3.2", "2.4")])
def test_trip_is_the_ratio_times_the_reference(tmp_path, capsys, ratio, trip):
    (tmp_path / "run.log").write_text(f"ratio = {ratio}\nidiv_ua = 0.74\n")
    assert divider_trip.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out == f"trip_ideal_v = {trip}\n"


@pytest.mark.parametrize("log", ["idiv_ua = 0.74\n", "ratio = 4\nratio = 4\n", "ratio = nan\n", "ratio = 40\n"])
def test_missing_or_garbled_ratio_fails(tmp_path, capsys, log):
    (tmp_path / "run.log").write_text(log)
    assert divider_trip.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out.startswith("Error:")


def test_missing_log_fails(tmp_path, capsys):
    assert divider_trip.main([str(tmp_path)]) == 1
    assert "Error" in capsys.readouterr().out
