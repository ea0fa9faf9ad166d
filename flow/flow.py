"""Runs the stock ORFS flow on snip_ctrl and prints its routing violations and worst slack at the slow and fast corners."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/config.mk"
SDC = ROOT / "flow/constraint.sdc"
LIBERTY = "platforms/ihp-sg13g2/lib/sg13g2_stdcell_{}.lib"
CORNERS = {"slow": "slow_1p08V_125C", "fast": "fast_1p32V_m40C"}

# Our own sign-off session: the final layout with its extracted parasitics at
# both corners, timed against the committed SDC, which carries the derate.
REPORT_TCL = """
define_corners slow fast
read_liberty -corner slow {slow}
read_liberty -corner fast {fast}
read_db {results}/6_final.odb
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {results}/6_final.spef

foreach corner {{slow fast}} {{
    report_checks -scenes $corner -path_delay min_max -format full_clock -digits 3 > {work}/timing_$corner.rpt
    foreach check {{max min}} {{
        puts "report slack_${{corner}}_$check = [sta::worst_slack -scene $corner -$check]"
    }}
}}

puts "report antenna = [check_antennas -report_file {work}/antenna.rpt]"
drt::check_drc -output_file {work}/drc.rpt

set unrouted 0
foreach net [[ord::get_db_block] getNets] {{
    if {{[$net getSigType] in {{POWER GROUND}}}} continue
    if {{[llength [$net getITerms]] + [llength [$net getBTerms]] < 2}} continue
    if {{[$net getWire] eq "NULL"}} {{ incr unrouted }}
}}
puts "report unrouted = $unrouted"
"""


class FlowError(Exception):
    pass


def check_setup():
    missing = [tool for tool in ("make", "openroad", "yosys", "klayout") if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"tools not found on PATH: {' '.join(missing)}")
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    libraries = {corner: flow_home / LIBERTY.format(name) for corner, name in CORNERS.items()}
    for path in (flow_home / "Makefile", CONFIG, SDC, *libraries.values()):
        if not path.is_file():
            raise FlowError(f"file not found: {path}")
    return flow_home, libraries


def run(command, log, cwd, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(Path(log).read_text().splitlines(keepends=True)[-20:])
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}\n{tail}")


def count_drc(report):
    """Violations in a detailed-router DRC report, one 'violation type' line each."""
    if not report.is_file():
        raise FlowError(f"DRC report not written: {report}")
    return len(re.findall(r"^\s*violation type:", report.read_text(), re.MULTILINE))


def read_report(log):
    values = dict(re.findall(r"^report (\w+) = (\S+)\s*$", Path(log).read_text(), re.MULTILINE))
    wanted = [f"slack_{corner}_{check}" for corner in CORNERS for check in ("max", "min")] + ["antenna", "unrouted"]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise FlowError(f"{log}: no figure for {' '.join(missing)}")
    try:
        numbers = {name: float(values[name]) for name in wanted}
    except ValueError as error:
        raise FlowError(f"{log}: {error}")
    return numbers


def worst_slack(numbers, corner):
    """Worst of setup and hold in ns. An unconstrained corner reports an endless slack and fails."""
    slack = min(numbers[f"slack_{corner}_max"], numbers[f"slack_{corner}_min"])
    if abs(slack) > 1e6:
        raise FlowError(f"no constrained path at the {corner} corner (slack {slack})")
    return slack


def flow(work, cores):
    flow_home, libraries = check_setup()

    # every run starts from nothing, so no stale stage is reused
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / folder, ignore_errors=True)
    env = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"FLOW_HOME={flow_home}", f"NUM_CORES={cores}"]
    start = time.monotonic()
    run(command, work / "flow.log", work, env)
    print(f"flow: ORFS took {time.monotonic() - start:.0f} s", file=sys.stderr)

    results = work / "results/ihp-sg13g2/snip_ctrl/base"
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {results / name}")
    script = work / "report.tcl"
    script.write_text(REPORT_TCL.format(slow=libraries["slow"], fast=libraries["fast"], results=results,
                                        sdc=SDC, work=work))
    run(["openroad", "-exit", "-no_init", str(script)], work / "report.log", work, env)
    numbers = read_report(work / "report.log")

    # an unrouted net counts as a routing violation
    return {
        "violations": count_drc(work / "drc.rpt") + int(numbers["antenna"]) + int(numbers["unrouted"]),
        "slack_slow_ns": worst_slack(numbers, "slow"),
        "slack_fast_ns": worst_slack(numbers, "fast"),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, help="run folder (default $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args()

    work = args.work
    if work is None:
        work = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build/flow"
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        figures = flow(work, min(args.cores, 2))
    except FlowError as error:
        sys.exit(f"flow: {error}")

    print(f"violations = {figures['violations']}")
    print(f"slack_slow_ns = {figures['slack_slow_ns']:.3f}")
    print(f"slack_fast_ns = {figures['slack_fast_ns']:.3f}")


if __name__ == "__main__":
    main()
