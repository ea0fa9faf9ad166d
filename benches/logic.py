"""Runs the controller's self-checking testbench on the RTL and on its synthesised gate-level netlist."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_VERILOG = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
FIGURES = ("failures", "unknown_outputs")


class BenchError(Exception):
    pass


def run(command, log, cwd, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(Path(log).read_text().splitlines(keepends=True)[-15:])
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}\n{tail}")


def read_figures(log):
    """The two counts that the testbench prints last, each exactly once."""
    text = Path(log).read_text()
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{log}: expected one '{name} = N' line, found {len(found)}")
        figures[name] = int(found[0])
    return figures


def simulate(label, sources, work):
    image = work / f"{label}.vvp"
    run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], work / f"{label}_compile.log", work)
    log = work / f"{label}.log"
    run(["vvp", "-n", str(image)], log, work)
    return read_figures(log)


def check_setup(rtl, bench):
    missing = [tool for tool in ("iverilog", "vvp", "yosys") if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"tools not found on PATH: {' '.join(missing)}")
    if "PDK_ROOT" not in os.environ:
        raise BenchError("PDK_ROOT is not set")
    kit = Path(os.environ["PDK_ROOT"]) / KIT_VERILOG
    cells = [kit / "sg13g2_stdcell.v", kit / "sg13g2_udp.v"]
    for path in (rtl, bench, ROOT / "flow/synth.tcl", *cells):
        if not path.is_file():
            raise BenchError(f"file not found: {path}")
    return cells


def bench(rtl, testbench, work):
    cells = check_setup(rtl, testbench)
    results = {"rtl": simulate("rtl", [testbench, rtl], work)}

    # gate level from a fresh synthesis of the same RTL
    gate = work / "gate"
    env = dict(os.environ, CTRL_RTL=str(rtl), CTRL_BUILD=str(gate), TMPDIR="/tmp")
    run(["yosys", "-q", "-c", str(ROOT / "flow/synth.tcl")], work / "synth.log", ROOT, env)
    netlist = gate / "snip_ctrl.v"
    if not netlist.is_file():
        raise BenchError(f"synthesis wrote no netlist at {netlist}")
    results["gate"] = simulate("gate", [testbench, netlist, *cells], work)

    for level, figures in results.items():
        print(f"{level}: " + ", ".join(f"{k} {v}" for k, v in figures.items()), file=sys.stderr)
    return {name: sum(figures[name] for figures in results.values()) for name in FIGURES}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl/snip_ctrl.sv")
    parser.add_argument("--bench", type=Path, default=ROOT / "rtl/tb_snip_ctrl.sv")
    parser.add_argument("--work", type=Path, help="run folder (default $SIGNOFF_DIR or a temporary one)")
    args = parser.parse_args()

    work = args.work or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    try:
        if work is None:
            with tempfile.TemporaryDirectory(prefix="snip_logic_") as folder:
                totals = bench(args.rtl.resolve(), args.bench.resolve(), Path(folder))
        else:
            work.mkdir(parents=True, exist_ok=True)
            totals = bench(args.rtl.resolve(), args.bench.resolve(), work.resolve())
    except BenchError as error:
        sys.exit(f"logic: {error}")

    for name in FIGURES:
        print(f"{name} = {totals[name]}")


if __name__ == "__main__":
    main()
