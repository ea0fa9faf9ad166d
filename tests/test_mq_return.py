import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "benches"))
import mq_return  # noqa: E402
from measure import MeasureError  # noqa: E402

CASE = Path(__file__).parent / "cases" / "mq_stage.spice"


def test_mq_is_found_with_swapped_diffusions():
    assert mq_return.find_mq(CASE) == "x28"


def test_missing_mq_fails(tmp_path):
    text = CASE.read_text().replace("X28 in z_a g_a", "X28 in z_b g_a")
    (tmp_path / "stage.spice").write_text(text)
    with pytest.raises(MeasureError, match="0 MOS"):
        mq_return.find_mq(tmp_path / "stage.spice")


def test_second_mq_fails(tmp_path):
    text = CASE.read_text().replace(".ends", "X41 g_a z_a in wi_a sg13_lv_pmos w=1e-6 l=0.13u\n.ends")
    (tmp_path / "stage.spice").write_text(text)
    with pytest.raises(MeasureError, match="2 MOS.*x28, x41"):
        mq_return.find_mq(tmp_path / "stage.spice")


@pytest.mark.parametrize("text, value", [("1u", 1e-6), ("1e-6", 1e-6), ("0.13U", 0.13e-6), ("2meg", 2e6)])
def test_spice_numbers(text, value):
    assert mq_return.spice_number(text) == pytest.approx(value)
