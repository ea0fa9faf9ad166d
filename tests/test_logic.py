import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/logic.py"
RTL = ROOT / "rtl/snip_ctrl.sv"

sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402


def run_bench(*args, env=None):
    return subprocess.run([sys.executable, str(BENCH), *map(str, args)], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.split("\n")[:-1]
    assert [line.split(" = ")[0] for line in lines] == ["failures", "unknown_outputs"]
    return {name: int(value) for name, value in (line.split(" = ") for line in lines)}


def broken_copy(tmp_path, old, new):
    text = RTL.read_text()
    assert text.count(old) == 1
    path = tmp_path / "snip_ctrl.sv"
    path.write_text("// Deliberate test bug, made by tests/test_logic.py.\n" + text.replace(old, new))
    return path


def test_design_passes(tmp_path):
    assert figures(run_bench("--work", tmp_path)) == {"failures": 0, "unknown_outputs": 0}
    assert "rtl: failures 0" in run_bench().stderr


@pytest.mark.parametrize("old, new", [
    ("run <= !(regulate && above);", "run <= !above;"),               # reg ignored
    ("run <= !(regulate && above);", "run <= regulate && above;"),    # sign swapped
    ("run <= !(regulate && above);", "run <= !(regulate || above);"),  # wrong gate
    ("posedge clk or negedge en", "posedge clk"),                     # reset made synchronous
    ("posedge clk or", "negedge clk or"),                             # wrong clock edge
])
def test_broken_rtl_fails(tmp_path, old, new):
    result = figures(run_bench("--rtl", broken_copy(tmp_path, old, new), "--work", tmp_path / "run"))
    assert result["failures"] > 0


def test_missing_reset_gives_unknowns(tmp_path):
    rtl = broken_copy(tmp_path, "    if (!en) run <= 1'b0;\n    else     run", "    run")
    rtl.write_text(rtl.read_text().replace("posedge clk or negedge en", "posedge clk"))
    result = figures(run_bench("--rtl", rtl, "--work", tmp_path / "run"))
    assert result["unknown_outputs"] >= 2  # at least once at RTL and once at gate level
    assert result["failures"] > 0


def test_silent_bench_fails(tmp_path):
    result = run_bench("--bench", ROOT / "tests/cases/tb_snip_ctrl_silent.sv", "--work", tmp_path)
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_missing_rtl_fails(tmp_path):
    result = run_bench("--rtl", tmp_path / "absent.sv")
    assert result.returncode != 0 and result.stdout == ""


def test_missing_tool_fails(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path))
    result = run_bench(env=env)
    assert result.returncode != 0 and result.stdout == ""
    assert "iverilog" in result.stderr


def test_missing_kit_fails(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path))
    result = run_bench(env=env)
    assert result.returncode != 0 and result.stdout == ""


@pytest.mark.parametrize("text", [
    "failures = 0\n",                                             # count missing
    "failures = 0\nunknown_outputs = 0\nfailures = 3\n",          # printed twice
    "failures = x\nunknown_outputs = 0\n",                        # garbled
])
def test_read_figures_rejects_bad_logs(tmp_path, text):
    log = tmp_path / "bench.log"
    log.write_text(text)
    with pytest.raises(logic.BenchError):
        logic.read_figures(log)


def test_read_figures(tmp_path):
    log = tmp_path / "bench.log"
    log.write_text("mismatch at 5.0 ns\nchecks = 10\nfailures = 7\nunknown_outputs = 2\n")
    assert logic.read_figures(log) == {"failures": 7, "unknown_outputs": 2}
