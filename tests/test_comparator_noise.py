import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "benches"))
import comparator_noise  # noqa: E402
from decks import printed  # noqa: E402
from measure import MeasureError  # noqa: E402

CELLS = Path(__file__).parents[1] / "cells"

# 0.75 MOhm of Thevenin resistance at 27 C makes 111.5 nV/rtHz
THERMAL = 1e9 * math.sqrt(4 * 1.380649e-23 * 300.15 * 0.75e6)
PRINTED = {"white_nv": 10.0, "white_quiet_nv": 8.0, "white_30mhz_nv": 10.2, "white_300mhz_nv": 9.9,
           "check_nv": math.hypot(200.0, THERMAL), "check_quiet_nv": 200.0, "divider_uv": 35.0,
           "divider_ohm": 4e6, "tap_ratio": 0.25, "integration_ns": 0.5}


# figures

def test_bandwidth_and_rms():
    values = comparator_noise.figures(PRINTED, 27.0)
    assert values["bandwidth_mhz"] == pytest.approx(1000.0, rel=1e-9)
    assert values["noise_uv"] == pytest.approx(10 * math.sqrt(1000), rel=1e-9)
    assert values["divider_share_pct"] == pytest.approx(36.0, rel=1e-9)
    assert values["divider_thermal_nv"] == pytest.approx(111.5, abs=0.1)
    assert values["divider_excess_nv"] == pytest.approx(THERMAL, rel=1e-9)


def test_quiet_divider_fails():
    values = dict(PRINTED, check_nv=200.0)
    with pytest.raises(MeasureError, match="rppd is not noisy"):
        comparator_noise.figures(values, 27.0)


def test_sloped_spectrum_fails():
    values = dict(PRINTED, white_30mhz_nv=12.0)
    with pytest.raises(MeasureError, match="not flat"):
        comparator_noise.figures(values, 27.0)


# printed figures

def log(values):
    return "".join(f"{name} = {value}\n" for name, value in values.items())


def test_printed_figures_are_read():
    assert printed(log(PRINTED), comparator_noise.PRINTED) == PRINTED


@pytest.mark.parametrize("value", ["nan", "1.2.3", "inf", ""])
def test_garbled_figure_fails(value):
    text = log(PRINTED).replace("integration_ns = 0.5", f"integration_ns = {value}")
    with pytest.raises(MeasureError):
        printed(text, comparator_noise.PRINTED)


def test_missing_figure_fails():
    text = log({name: value for name, value in PRINTED.items() if name != "check_quiet_nv"})
    with pytest.raises(MeasureError, match="0 values of check_quiet_nv"):
        printed(text, comparator_noise.PRINTED)


# netlists

def test_copied_pair_follows_the_cell():
    comparator_noise.check_copy(CELLS / "snip_comparator.spice")


def test_changed_pair_fails(tmp_path):
    text = (CELLS / "snip_comparator.spice").read_text()
    changed = text.replace("XM2 dn inn tail vss sg13_lv_nmos w=5u", "XM2 dn inn tail vss sg13_lv_nmos w=6u")
    assert changed != text
    (tmp_path / "comparator.spice").write_text(changed)
    with pytest.raises(MeasureError, match="xm2"):
        comparator_noise.check_copy(tmp_path / "comparator.spice")


def test_quiet_divider_keeps_the_capacitors():
    quiet, units = comparator_noise.quiet_divider(CELLS / "snip_divider.spice")
    assert units == 16
    assert quiet.count("{runit} noisy=0") == 16
    assert "rppd" not in quiet
    assert quiet.count("cap_cmim") == 4


def test_unequal_units_fail(tmp_path):
    text = (CELLS / "snip_divider.spice").read_text().replace("XR16 n15 vss vss rppd w=0.5u l=500u",
                                                               "XR16 n15 vss vss rppd w=0.5u l=400u")
    (tmp_path / "divider.spice").write_text(text)
    with pytest.raises(MeasureError, match="differ in size"):
        comparator_noise.quiet_divider(tmp_path / "divider.spice")
