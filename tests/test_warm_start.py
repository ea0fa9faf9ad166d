import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "benches"))
import warm_start  # noqa: E402
from measure import MeasureError  # noqa: E402
from test_measure import write_raw  # noqa: E402


def run(tmp_path, park_above=True, bursts=(100e-9, 400e-9, 700e-9)):
    # clock edges every 50 ns, bursts (pa pulses) at 100, 400 and 700 ns; every node ramps with time,
    # so the level read tells the instant it was read at
    time = np.arange(0, 900e-9, 0.1e-9)
    clock = np.where((time % 50e-9) < 25e-9, 1.2, 0.0)
    pa = np.zeros(time.size)
    go = np.zeros(time.size)
    for start in bursts:
        pa[(time >= start + 2e-9) & (time < start + 22e-9)] = 1.2
        go[(time >= start - 5e-9) & (time < start + 50e-9)] = 1.2
    above = np.where(go > 0.6, 0.0, 1.2 if park_above else 0.0)
    waves = {"clk": clock, "vdd_pin": np.full(time.size, 1.2), "xcore.pa": pa, "xcore.xclkgen.go": go,
             "xcore.above": above}
    for node in warm_start.nodes():
        waves[node] = time * 1e6
    folder = tmp_path / "tt"
    folder.mkdir()
    write_raw(folder / "run.raw", time, waves)
    return folder / "run.raw"


def test_levels_are_read_one_clock_edge_before_the_last_burst(tmp_path):
    levels = warm_start.between_bursts(run(tmp_path))
    # the last burst starts at 702 ns, so every node is read at the clock edge of 650 ns
    for node in ("vout", "xcore.mid1", "xcore.xstage3.wo_b", "fb", "xdivider.n15"):
        assert levels[node] == pytest.approx(0.65, abs=1e-4)


def test_a_state_that_is_not_parked_at_above_fails(tmp_path):
    with pytest.raises(MeasureError, match="reads below"):
        warm_start.between_bursts(run(tmp_path, park_above=False))


def test_a_run_with_no_burst_fails(tmp_path):
    with pytest.raises(MeasureError, match="no burst"):
        warm_start.between_bursts(run(tmp_path, bursts=()))


def test_deck_lists_each_node_once_with_four_levels():
    levels = {corner: {node: index for index, node in enumerate(warm_start.nodes())} for corner in warm_start.CORNERS}
    text = warm_start.deck(levels, "a test")
    lines = [line for line in text.splitlines() if line.startswith(".ic v(") and "corner_level" in line]
    assert len(lines) == len(warm_start.nodes())
    assert ".ic v(vout)={corner_level(0.0000, 0.0000, 0.0000, 0.0000)}" in lines
    assert "v(xcore.xclkgen.go)=0" in text
