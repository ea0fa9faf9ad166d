import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import flow  # noqa: E402

REPORT = """report slack_slow_max = {slow_max}
report slack_slow_min = {slow_min}
report slack_fast_max = {fast_max}
report slack_fast_min = {fast_min}
report antenna = 2
report unrouted = 0
"""


def write_report(tmp_path, **slacks):
    values = dict(slow_max=18.3, slow_min=0.69, fast_max=19.2, fast_min=0.23)
    values.update(slacks)
    log = tmp_path / "report.log"
    log.write_text("[INFO STA] noise\n" + REPORT.format(**values))
    return log


def test_count_drc():
    # a final layout with one cell moved onto another: one short, three min-area
    assert flow.count_drc(ROOT / "tests/cases/flow_drc.rpt") == 4


def test_count_drc_empty_and_missing(tmp_path):
    empty = tmp_path / "drc.rpt"
    empty.write_text("")
    assert flow.count_drc(empty) == 0
    with pytest.raises(flow.FlowError):
        flow.count_drc(tmp_path / "absent.rpt")


@pytest.mark.parametrize("slow_max, slow_min, expected", [(18.3, 0.69, 0.69), (-0.4, 0.69, -0.4)])
def test_worst_slack_takes_setup_or_hold(tmp_path, slow_max, slow_min, expected):
    numbers = flow.read_report(write_report(tmp_path, slow_max=slow_max, slow_min=slow_min))
    assert flow.worst_slack(numbers, "slow") == pytest.approx(expected)
    assert flow.worst_slack(numbers, "fast") == pytest.approx(0.23)


def test_corners_kept_apart(tmp_path):
    numbers = flow.read_report(write_report(tmp_path, fast_min=-1.5))
    assert flow.worst_slack(numbers, "slow") == pytest.approx(0.69)
    assert flow.worst_slack(numbers, "fast") == pytest.approx(-1.5)


def test_unconstrained_fails(tmp_path):
    numbers = flow.read_report(write_report(tmp_path, slow_max="1e+30", slow_min="1e+30"))
    with pytest.raises(flow.FlowError):
        flow.worst_slack(numbers, "slow")


@pytest.mark.parametrize("text", [
    REPORT.replace("report slack_fast_min = {fast_min}\n", ""),
    REPORT.replace("{slow_min}", "INF?"),
])
def test_bad_report_fails(tmp_path, text):
    log = tmp_path / "report.log"
    log.write_text(text.format(slow_max=1, slow_min=1, fast_max=1, fast_min=1))
    with pytest.raises(flow.FlowError):
        flow.read_report(log)


def test_missing_flow_home_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    result = subprocess.run([sys.executable, str(ROOT / "flow/flow.py"), "--work", str(tmp_path)],
                            env=env, capture_output=True, text=True)
    assert result.returncode != 0 and result.stdout == ""
    assert "FLOW_HOME" in result.stderr
