import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "benches"))
import measure  # noqa: E402

CASES = Path(__file__).parent / "cases"


def write_raw(path, time, waves, binary=True):
    names = ["time", *waves]
    kinds = ["time"] + ["current" if name.startswith("i(") else "voltage" for name in waves]
    labels = ["time"] + [name if name.startswith("i(") else f"v({name})" for name in waves]
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    header += [f"\t{index}\t{label}\t{kind}" for index, (label, kind) in enumerate(zip(labels, kinds))]
    table = np.column_stack([time, *waves.values()])
    if binary:
        Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
    else:
        rows = [f" {row}\t" + "\n\t".join(f"{value:.15e}" for value in values) for row, values in enumerate(table)]
        Path(path).write_text("\n".join(header) + "\nValues:\n" + "\n".join(rows) + "\n")


# raw files

@pytest.mark.parametrize("binary", [True, False])
def test_raw_round_trip(tmp_path, binary):
    time = np.linspace(0, 1e-6, 101)
    write_raw(tmp_path / "run.raw", time, {"vout": 3 + time * 1e5, "i(vsupply)": -np.ones(101) * 1e-4}, binary)
    read_time, waves = measure.read_raw(tmp_path / "run.raw")
    assert np.allclose(read_time, time)
    assert waves["vout"][-1] == pytest.approx(3.1)
    assert waves["i(vsupply)"][0] == pytest.approx(-1e-4)


def test_cut_raw_fails(tmp_path):
    time = np.linspace(0, 1e-6, 101)
    write_raw(tmp_path / "run.raw", time, {"vout": time})
    blob = (tmp_path / "run.raw").read_bytes()
    (tmp_path / "run.raw").write_bytes(blob[:-80])
    with pytest.raises(measure.MeasureError, match="cut short"):
        measure.read_raw(tmp_path / "run.raw")


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "run.raw").write_text("Title: nothing here\n")
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "run.raw")


# netlist

def test_devices_are_found_through_levels():
    devices = dict(measure.mos_devices(CASES / "pairs_top.sp"))
    assert sorted(devices) == ["xtop.xinv.xmn", "xtop.xinv.xmp", "xtop.xm3"]
    assert devices["xtop.xm3"] == {"d": "out", "g": "xtop.mid", "s": "vdd", "b": "vdd"}
    assert devices["xtop.xinv.xmn"] == {"d": "out", "g": "xtop.mid", "s": "0", "b": "0"}


def test_netlist_without_mos_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("* empty\nr1 a 0 1k\n.end\n")
    with pytest.raises(measure.MeasureError, match="no MOS"):
        measure.mos_devices(tmp_path / "deck.sp")


# figures

def test_mean_of_uneven_samples():
    time = np.array([0, 1, 1.5, 4.0])
    values = np.array([0, 1, 1.5, 4.0])
    assert measure.mean(time, values, measure.window(time, 0)) == pytest.approx(2.0)


def test_mean_ignores_whole_periods_of_ripple():
    time = np.linspace(0, 4e-6, 4001)
    vout = 3.0 + 0.05 * np.sin(2 * np.pi * time / 1e-6)
    assert measure.mean(time, vout, measure.window(time, 0)) == pytest.approx(3.0, abs=1e-6)
    assert measure.peak_to_peak(vout, measure.window(time, 0)) == pytest.approx(0.1, rel=1e-3)


def test_window_before_the_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.window(np.linspace(0, 1e-6, 11), 2e-6)


def pair_case(first, second):
    time = np.linspace(0, 1e-6, 11)
    waves = {"a": np.zeros(11), "b": np.zeros(11), "c": np.zeros(11)}
    waves["a"][3] = first
    waves["b"][7] = second
    devices = [("xone", {"d": "a", "g": "c", "s": "0", "b": "0"}),
               ("xtwo", {"d": "c", "g": "c", "s": "b", "b": "c"})]
    return measure.pair_max(devices, time, waves, measure.window(time, 0))


def test_pair_picks_the_larger_in_either_order():
    volts, device, pair, instant = pair_case(1.3, -1.6)
    assert (volts, device, instant) == (pytest.approx(1.6), "xtwo", pytest.approx(0.7e-6))
    assert pair in ("gs", "ds", "sb")
    volts, device, pair, instant = pair_case(1.6, 1.3)
    assert (volts, device, instant) == (pytest.approx(1.6), "xone", pytest.approx(0.3e-6))
    assert pair in ("dg", "ds", "db")


def test_pair_with_a_missing_node_fails():
    time = np.linspace(0, 1e-6, 11)
    devices = [("xone", {"d": "a", "g": "nowhere", "s": "0", "b": "0"})]
    with pytest.raises(measure.MeasureError, match="lacks"):
        measure.pair_max(devices, time, {"a": np.zeros(11)}, measure.window(time, 0))


def pulses(starts, width=20e-9, step=1e-10, stop=1e-6):
    time = np.arange(0, stop, step)
    phase = np.zeros_like(time)
    for start in starts:
        phase[(time >= start) & (time < start + width)] = 1.2
    return time, phase


def test_bursts_count_consecutive_cycles():
    starts = [100e-9, 300e-9, 350e-9, 400e-9, 600e-9, 650e-9]
    time, phase = pulses(starts)
    assert measure.bursts(time, phase, 1.2, 50e-9) == [1, 3, 2]


def run_bench(tmp_path, bench, time, waves, *extra):
    write_raw(tmp_path / "run.raw", time, waves)
    (tmp_path / "run.sp").write_text((CASES / "pairs_top.sp").read_text())
    (tmp_path / "pairs_cells.spice").write_text((CASES / "pairs_cells.spice").read_text())
    return measure.main([bench, "--dir", str(tmp_path), *extra])


def regulation_waves(time, phase, vout):
    count = time.size
    high = phase > 0.6
    return {"vout": vout, "vdd_pin": np.full(count, 1.2),
            "vdd_src": np.full(count, 1.2), "i(vsupply)": np.full(count, -100e-6),
            "i(vdivider)": np.full(count, 0.75e-6), "xcore.pa": phase,
            "xcore.xstage1.x_a": np.where(high, 2.0, 1.5),
            "xcore.xstage2.x_a": np.where(time < 0.5e-6, 2.0, 1.55), "xcore.mid1": np.full(count, 1.5),
            "xcore.xstage3.x_a": np.where(high & (time > 0.5e-6), 3.7, 2.5), "xcore.mid2": np.full(count, 1.2),
            "out": np.full(count, 1.0), "xtop.mid": np.full(count, -0.4), "vdd": np.full(count, 1.2)}


def printed_figures(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


def test_regulation_figures(tmp_path, capsys):
    # bursts start at 120, 420 and 720 ns, so the window is cut to 95..695 ns, two periods of the ripple
    time, phase = pulses([120e-9, 170e-9, 420e-9, 720e-9], stop=1e-6)
    vout = 3.0 + 0.02 * np.sin(2 * np.pi * (time - 120e-9) / 0.3e-6)
    assert run_bench(tmp_path, "regulation", time, regulation_waves(time, phase, vout), "--start", "0") == 0
    printed = printed_figures(capsys)
    assert float(printed["vout_mean_v"]) == pytest.approx(3.0, abs=1e-4)
    assert float(printed["ripple_mv"]) == pytest.approx(40, rel=1e-3)
    assert float(printed["pin_uw"]) == pytest.approx(120, rel=1e-6)
    assert float(printed["efficiency_pct"]) == pytest.approx(25, rel=1e-3)
    assert float(printed["idiv_ua"]) == pytest.approx(0.75, rel=1e-6)
    assert float(printed["burst_cycles_max"]) == 2
    assert float(printed["bursts"]) == 2
    assert float(printed["vout_drift_mv"]) == pytest.approx(0, abs=1e-3)
    assert float(printed["vpair_max_v"]) == pytest.approx(1.6)
    # stage 1 is 0.5 V above its output in every burst, stage 2 0.8 V in the first burst only and
    # stage 3 0.7 V in the later ones, so each maximum comes from a different burst
    assert float(printed["burst_step_1_max_v"]) == pytest.approx(0.5)
    assert float(printed["burst_step_2_max_v"]) == pytest.approx(0.8)
    assert float(printed["burst_step_3_max_v"]) == pytest.approx(0.7)


@pytest.mark.parametrize("slope", [10e3, -10e3])
def test_regulation_drift_keeps_its_sign(tmp_path, capsys, slope):
    time, phase = pulses([120e-9, 420e-9, 720e-9], stop=1e-6)
    vout = 3.0 + slope * time
    assert run_bench(tmp_path, "regulation", time, regulation_waves(time, phase, vout), "--start", "0") == 0
    # the last whole burst period is 300 ns after the first, so 10 mV/us gives 3 mV
    assert float(printed_figures(capsys)["vout_drift_mv"]) == pytest.approx(3.0 * np.sign(slope), rel=1e-2)


def test_regulation_with_two_bursts_gives_no_drift(tmp_path, capsys):
    time, phase = pulses([120e-9, 720e-9], stop=1e-6)
    waves = regulation_waves(time, phase, np.full(time.size, 3.0))
    assert run_bench(tmp_path, "regulation", time, waves, "--start", "0") == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(figures["vout_mean_v"]) == pytest.approx(3.0)
    assert "vout_drift_mv" not in figures
    assert "fewer than the three" in out


def test_burst_running_at_the_window_start_is_not_a_start():
    # a burst of three cycles from 100 ns runs through a window that begins at 160 ns
    time, phase = pulses([100e-9, 150e-9, 200e-9, 420e-9, 720e-9])
    mask = measure.window(time, 160e-9)
    assert measure.burst_starts(time, phase, 1.2, 50e-9, mask) == pytest.approx([420e-9, 720e-9], abs=2e-10)
    assert measure.burst_starts(time, phase, 1.2, 50e-9) == pytest.approx([100e-9, 420e-9, 720e-9], abs=2e-10)


def test_regulation_with_one_burst_fails(tmp_path, capsys):
    time, phase = pulses([420e-9], stop=1e-6)
    waves = regulation_waves(time, phase, np.full(time.size, 3.0))
    assert run_bench(tmp_path, "regulation", time, waves, "--start", "0") == 1
    assert "fewer than the two" in capsys.readouterr().out


def test_burst_steps_take_the_largest_gap_after_each_start():
    time = np.linspace(0, 100e-9, 1001)
    waves = {"x": np.where((time > 10e-9) & (time < 12e-9), 2.9, 2.0), "out": np.full(time.size, 2.5)}
    steps = measure.burst_steps(time, waves, [10e-9, 50e-9], ["x"], ["out"], 4e-9)
    assert steps == [[pytest.approx(0.4)], [pytest.approx(-0.5)]]


def startup_waves(time, phase):
    count = time.size
    return {"vout": np.clip(time / 500e-9 * 3.0, 0, 3.05), "vdd_pin": np.full(count, 1.2), "xtop.xcore.pa": phase,
            "out": np.zeros(count), "xtop.mid": np.zeros(count), "vdd": np.full(count, 1.2)}


def startup_time(tmp_path, capsys, starts, stop):
    time, phase = pulses(starts, stop=stop)
    code = run_bench(tmp_path, "startup", time, startup_waves(time, phase), "--phase", "xtop.xcore.pa")
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    return code, figures, out


def test_startup_time_is_the_first_skipped_cycle(tmp_path, capsys):
    # a gap at 200 ns, before the output reaches 2.85 V at 475 ns, is not a skip of the loop
    starts = [50e-9 * k for k in range(1, 12) if k != 4] + [700e-9, 850e-9]
    code, figures, _ = startup_time(tmp_path, capsys, starts, 1e-6)
    assert code == 0
    # pulses follow at 500 and 550 ns, and the one due at 600 ns is skipped
    assert float(figures["t_reg_us"]) == pytest.approx(0.6, abs=1e-3)
    assert float(figures["t_band_us"]) == pytest.approx(0.475, abs=1e-3)


def test_startup_skip_in_the_last_cycle_of_the_run_counts(tmp_path, capsys):
    # pulses every cycle up to 800 ns; the slot at 850 ns is empty and the run ends at 900 ns
    code, figures, _ = startup_time(tmp_path, capsys, [50e-9 * k for k in range(1, 17)], 900.1e-9)
    assert code == 0
    assert float(figures["t_reg_us"]) == pytest.approx(0.85, abs=1e-3)


@pytest.mark.parametrize("tail", [0.0, 0.3, 0.55, 0.95, 1.4, 1.9])
def test_startup_that_ends_pulsing_gives_no_figure(tmp_path, capsys, tail):
    # The last pulse rises at 800 ns and the run ends tail periods later. Up to one period the pump
    # still pulses every cycle; past it the slot at 850 ns is empty but does not end inside the run.
    code, figures, out = startup_time(tmp_path, capsys, [50e-9 * k for k in range(1, 17)],
                                      800e-9 + tail * 50e-9 + 1e-10)
    assert code == 1
    assert "t_reg_us" not in figures
    assert "skips no whole cycle" in out


def test_missing_raw_fails(tmp_path, capsys):
    (tmp_path / "run.sp").write_text((CASES / "pairs_top.sp").read_text())
    assert measure.main(["openloop", "--dir", str(tmp_path)]) == 1
    assert "Error" in capsys.readouterr().out


def test_missing_supply_current_fails(tmp_path, capsys):
    time = np.linspace(0, 1e-6, 101)
    waves = {"vout": np.full(101, 3.0), "vdd_pin": np.full(101, 1.2), "out": np.zeros(101),
             "xtop.mid": np.zeros(101), "vdd": np.full(101, 1.2)}
    assert run_bench(tmp_path, "regulation", time, waves) == 1
    assert "Error: the raw file has no" in capsys.readouterr().out


def test_disable_takes_pairs_after_en_falls_and_the_last_cycle(tmp_path, capsys):
    time = np.linspace(0, 2e-6, 20001)
    count = time.size
    # a 1.9 V spike before the window must not count; the 1.45 V one inside it must
    mid = np.where(np.abs(time - 0.3e-6) < 1e-9, -0.7, np.where(np.abs(time - 1.5e-6) < 1e-9, -0.25, 0.0))
    phase = pulses([500e-9, 550e-9, 600e-9, 650e-9], step=1e-10, stop=2.00001e-6)[1][:count]
    waves = {"vout": np.clip(3.0 - (time - 1e-6) * 3e6, 0.2, 3.0), "out": np.zeros(count), "xtop.mid": mid,
             "vdd": np.full(count, 1.2), "vdd_pin": np.full(count, 1.2), "xtop.xcore.pa": phase,
             "en": np.where(time < 0.62e-6, 1.2, 0.0)}
    assert run_bench(tmp_path, "disable", time, waves, "--start", "0.6e-6", "--phase", "xtop.xcore.pa") == 0
    printed = printed_figures(capsys)
    assert float(printed["vout_end_v"]) == pytest.approx(0.2, abs=1e-6)
    assert float(printed["vpair_max_v"]) == pytest.approx(1.45)
    assert float(printed["vpair_at_us"]) == pytest.approx(1.5, abs=2e-3)
    # en falls at 620 ns: only the pulse at 650 ns follows
    assert float(printed["cycles_after_disable"]) == 1


def test_disable_without_a_falling_enable_fails(tmp_path, capsys):
    time = np.linspace(0, 1e-6, 1001)
    count = time.size
    waves = {"vout": np.full(count, 3.0), "out": np.zeros(count), "xtop.mid": np.zeros(count),
             "vdd": np.full(count, 1.2), "vdd_pin": np.full(count, 1.2), "xcore.pa": np.zeros(count),
             "en": np.full(count, 1.2)}
    assert run_bench(tmp_path, "disable", time, waves) == 1
    assert "never falls" in capsys.readouterr().out


@pytest.mark.parametrize("direction", [1, -1])
def test_openloop_reads_the_end_and_its_drift(tmp_path, capsys, direction):
    # settles towards 4.6 V with a 0.4 us time constant from either side
    time = np.linspace(0, 2e-6, 20001)
    count = time.size
    vout = 4.6 - direction * 0.3 * np.exp(-time / 0.4e-6)
    waves = {"vout": vout, "out": np.zeros(count), "xtop.mid": np.zeros(count), "vdd": np.full(count, 1.2)}
    assert run_bench(tmp_path, "openloop", time, waves) == 0
    printed = printed_figures(capsys)
    end = lambda t: 4.6 - direction * 0.3 * np.exp(-t / 0.4e-6)
    expected = np.mean(end(np.linspace(1.9e-6, 2e-6, 1001)))
    assert float(printed["vout_v"]) == pytest.approx(expected, abs=1e-5)
    drift = 1e3 * (expected - np.mean(end(np.linspace(1.4e-6, 1.5e-6, 1001))))
    assert float(printed["vout_drift_mv"]) == pytest.approx(drift, rel=1e-3)
    assert np.sign(float(printed["vout_drift_mv"])) == direction


def test_device_filter_keeps_only_the_named_block(tmp_path, capsys):
    time = np.linspace(0, 1e-6, 101)
    count = time.size
    waves = {"out": np.zeros(count), "xtop.mid": np.zeros(count), "vdd": np.full(count, 1.2)}
    waves["xtop.mid"][20] = -1.4
    waves["out"][50] = 1.45
    # both PMOS see 2.6 V from gate to source; the NMOS alone sees 1.45 V at most
    assert run_bench(tmp_path, "stage", time, waves, "--devices", r"^xtop\.xinv\.xmn") == 0
    assert float(printed_figures(capsys)["vpair_max_v"]) == pytest.approx(1.45)
    assert run_bench(tmp_path, "stage", time, waves, "--devices", "^nothing") == 1
