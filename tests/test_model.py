import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "model"))
import snip_model  # noqa: E402

# An ideal pump: no parasitic, no switch resistance, no overhead, no divider, no offset.
IDEAL = {
    "vdd": 1.2, "frequency": 20e6, "stages": 3, "reference": 0.75, "load": 10e-6, "load_capacitance": 50e-12,
    "phase_swing": 1.2, "flying": 3.5e-12, "effective_parasitic_ratio": 0.0, "effective_switch_resistance": 0.0,
    "driver_charge_slope": 1.0, "reservoir": 0.0,
    "overhead_charge": 0.0, "leakage": 0.0, "clock_run_charge": 0.0, "clock_park_charge": 0.0, "offset": 0.0,
    "noise": 0.0, "comparator_current": 0.0, "ratio": 4.0, "divider_current": 0.0,
}


def ideal(**changes):
    return snip_model.parameters({**IDEAL, **changes})


# open loop

def test_ideal_pump_reaches_four_times_vdd():
    assert snip_model.open_circuit_voltage(ideal()) == pytest.approx(4.8, abs=1e-12)


def test_ideal_output_resistance_is_textbook():
    # each stage: 1/(2 f C) with two branches, 7142.857 Ohm at 20 MHz and 3.5 pF
    p = ideal()
    assert snip_model.stage_resistance(p) == pytest.approx(7142.857, rel=1e-6)
    assert snip_model.open_loop_output(p, 10e-6) == pytest.approx(4.8 - 3 * 7142.857e-5, rel=1e-6)


def test_parasitic_and_switch_lower_the_output():
    p = ideal(effective_parasitic_ratio=0.05, effective_switch_resistance=500.0)
    assert snip_model.open_circuit_voltage(p) == pytest.approx(1.2 + 3 * 1.2 / 1.05)
    assert snip_model.stage_resistance(p) == pytest.approx(1 / (2 * 20e6 * 3.5e-12 * 1.05) + 500.0)


# regulation

def test_ideal_regulation():
    p = ideal()
    vout = snip_model.regulated_mean(p)
    burst = (4.8 - vout) * 2 * 20e6 * 3.5e-12 / 3
    step = (burst - 10e-6) * 50e-9 / 50e-12
    assert vout == pytest.approx(3.0 + step / 2, rel=1e-9)
    # eq. 8: the ripple is the whole current of a running cycle over C_L f
    assert snip_model.ripple(p, vout) == pytest.approx(burst / (50e-12 * 20e6), rel=1e-9)
    assert snip_model.duty(p, vout) == pytest.approx(10e-6 / burst, rel=1e-9)


def test_offset_moves_the_mean_by_the_ratio():
    low, high = (snip_model.regulated_mean(ideal(offset=offset)) for offset in (-0.005, 0.005))
    # a higher output takes a smaller half step: 1 + T / (2 C_L R_out) = 1.0233
    resistance = 3 / (2 * 20e6 * 3.5e-12)
    assert high - low == pytest.approx(4 * 0.01 / (1 + 50e-9 / (2 * 50e-12 * resistance)), rel=1e-9)
    assert snip_model.noise_at_output(ideal(noise=0.001)) == pytest.approx(0.004)


def test_weak_pump_sits_at_its_open_loop_output():
    p = ideal(ratio=6.3)
    vout = snip_model.regulated_mean(p)
    assert not snip_model.holds_trip_point(p)
    assert vout == pytest.approx(snip_model.open_loop_output(p, 10e-6), rel=1e-9)
    assert snip_model.duty(p, vout) == 1.0


# power

def test_ideal_efficiency_is_vout_over_four_vdd():
    p = ideal()
    vout = snip_model.regulated_mean(p)
    assert snip_model.efficiency(p, vout) == pytest.approx(vout / (4 * 1.2), rel=1e-9)


def test_ideal_pump_draws_n_plus_one_units():
    p = ideal()
    assert snip_model.supply_per_output_charge(p) == 4.0
    vout = snip_model.regulated_mean(p)
    assert snip_model.power_shares(p, vout)["pump"] == 1.2 * (3 + 1) * 10e-6


def test_supply_charge_follows_the_driver_slope():
    p = ideal(driver_charge_slope=0.962)
    assert snip_model.supply_per_output_charge(p) == pytest.approx(1 + 3 * 0.962, rel=1e-12)
    assert snip_model.power_shares(p, snip_model.regulated_mean(p))["pump"] == pytest.approx(
        1.2 * (1 + 3 * 0.962) * 10e-6, rel=1e-12)


def test_parasitic_leaves_the_supply_charge_alone():
    # the fitted parasitic lowers the step, but the supply charge is the measured slope's
    assert snip_model.supply_per_output_charge(ideal(effective_parasitic_ratio=0.227)) == 4.0


def test_overhead_counts_only_in_running_cycles():
    p = ideal(overhead_charge=3e-12, clock_run_charge=1e-12, clock_park_charge=0.5e-12)
    vout = snip_model.regulated_mean(p)
    running = snip_model.duty(p, vout)
    shares = snip_model.power_shares(p, vout)
    assert shares["parasitic"] == pytest.approx(1.2 * 20e6 * running * 2e-12)
    assert shares["clock"] == pytest.approx(1.2 * 20e6 * (running * 1e-12 + (1 - running) * 0.5e-12))


# parameters

def test_missing_parameter_fails():
    values = dict(IDEAL)
    del values["flying"]
    with pytest.raises(snip_model.ModelError, match="flying"):
        snip_model.parameters(values)


def test_missing_driver_slope_fails():
    values = dict(IDEAL)
    del values["driver_charge_slope"]
    with pytest.raises(snip_model.ModelError, match="driver_charge_slope"):
        snip_model.parameters(values)


def test_unknown_parameter_fails():
    with pytest.raises(snip_model.ModelError, match="flyng"):
        snip_model.parameters({**IDEAL, "flyng": 1e-12})


@pytest.mark.parametrize("name, value", [("flying", "3.5p"), ("flying", math.nan), ("vdd", math.inf),
                                         ("flying", -3.5e-12), ("flying", 3.5), ("stages", 2.5), ("load", True),
                                         ("driver_charge_slope", "0.962"), ("driver_charge_slope", math.nan),
                                         ("driver_charge_slope", 96.2), ("driver_charge_slope", -0.962),
                                         ("driver_charge_slope", None)])
def test_garbled_parameter_fails(name, value):
    with pytest.raises(snip_model.ModelError, match=name):
        snip_model.parameters({**IDEAL, name: value})


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(IDEAL)[:-20])
    with pytest.raises(snip_model.ModelError):
        snip_model.read(path)
    path.write_text(json.dumps([1, 2]))
    with pytest.raises(snip_model.ModelError):
        snip_model.read(path)
    path.write_text(json.dumps(IDEAL))
    assert snip_model.read(path).flying == 3.5e-12


# the bench's own arithmetic

sys.path.insert(0, str(Path(__file__).parents[1] / "benches"))
import model  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_line_fit_known_answer():
    current = np.array([77e-6, 44e-6, 10e-6])
    step = 1.15 - 7000 * current
    slope, intercept, residual = model.line(current, step)
    assert slope == pytest.approx(-7000)
    assert intercept == pytest.approx(1.15)
    assert residual < 1e-12


def test_cycle_mean_is_time_weighted():
    time = np.concatenate([np.linspace(0, 100e-9, 11), np.linspace(100.1e-9, 150e-9, 500)])
    values = np.where(time <= 100e-9, 1.0, 3.0)
    assert model.cycle_mean(time, values, 150e-9, cycles=3) == pytest.approx((2 * 1 + 3) / 3, rel=0.01)


def test_flying_capacitor_is_found_by_its_nets():
    assert model.capacitor_sizes(CASES / "mq_stage.spice", "g_a", "pc") == ("6u", "6u")


def test_missing_capacitor_fails():
    with pytest.raises(MeasureError, match="0 cap_cmim"):
        model.capacitor_sizes(CASES / "mq_stage.spice", "x_a", "pa")


def test_open_loop_starts_at_the_given_step(tmp_path, monkeypatch):
    decks = []
    time = np.linspace(0, 1.25e-6, 2001)
    monkeypatch.setattr(model, "simulate", lambda deck: decks.append(Path(deck).read_text()))
    monkeypatch.setattr(model, "read_raw", lambda path: (time, {"vout": np.full_like(time, 4.44)}))
    vout, drift, stop = model.open_loop(tmp_path, "header.spice", "netlist.spice", 1.071, 0.0716)
    assert (vout, drift, stop) == (pytest.approx(4.44), pytest.approx(0.0), pytest.approx(1.25e-6))
    assert len(decks) == 1 and ".param step=1.071 drop=0.0716 " in decks[0]
    assert "let check = 1000e-9" in decks[0] and "tran 0.1n 2800n 0 0.5n" in decks[0]
    assert "let check = now + 250e-9" in decks[0] and "if abs(drift) < 2\n" in decks[0]


def test_open_loop_that_ends_drifting_fails(tmp_path, monkeypatch):
    time = np.linspace(0, model.OPEN_LIMIT, 2001)
    monkeypatch.setattr(model, "simulate", lambda deck: None)
    # 10 mV/us to the end of the run
    monkeypatch.setattr(model, "read_raw", lambda path: (time, {"vout": 4.4 + 1e4 * time}))
    with pytest.raises(MeasureError, match="had not settled by the end of its 2.8 us run"):
        model.open_loop(tmp_path, "header.spice", "netlist.spice", 1.071, 0.0716)
