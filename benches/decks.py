"""Decks that a command bench writes and runs itself, on the header and netlist that signoff gives it."""

import math
import os
import re
import subprocess
from pathlib import Path

from spice_files import MeasureError

TROUBLE = re.compile(r"^\s*(error|fatal)\b.*|^.*(failed!|interrupted due to error|simulation\(s\) aborted|"
                     r"timestep too small|no such vector|unable to find).*", re.I | re.M)


def run_files():
    """The folder, header and netlist that signoff gives a command bench; one missing is an error."""
    try:
        header, netlist = (str(Path(os.environ[key]).resolve()) for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as missing:
        raise MeasureError(f"{missing.args[0]} is not set") from None
    return Path(os.environ.get("SIGNOFF_DIR", ".")), header, netlist


def fill(template, places, target):
    """Write template with each %KEY% of places replaced; a key missing from the template is an error."""
    text = Path(template).read_text()
    for key, value in places.items():
        if f"%{key}%" not in text:
            raise MeasureError(f"{template}: no placeholder %{key}%")
        text = text.replace(f"%{key}%", str(value))
    left = re.search(r"%[A-Z_]+%", text)
    if left:
        raise MeasureError(f"{template}: placeholder {left.group(0)} was not filled")
    Path(target).write_text(text)
    return Path(target)


def block_deck(deck, header, netlist, target, replace=None):
    """A plain bench deck of the project, made runnable on its own: its title line, then the run's
    header and netlist, then the rest of the deck, with each whole line of replace swapped."""
    lines = Path(deck).read_text().splitlines(keepends=True)
    if not lines:
        raise MeasureError(f"{deck} is empty")
    for old, new in (replace or {}).items():
        found = [index for index, line in enumerate(lines) if line.rstrip("\n") == old]
        if len(found) != 1:
            raise MeasureError(f"{deck}: {len(found)} lines read {old!r}, one expected")
        lines[found[0]] = new + "\n"
    text = lines[0] + f".include {header}\n.include {netlist}\n" + "".join(lines[1:])
    Path(target).write_text(text)
    return Path(target)


def simulate(deck):
    """Run ngspice in batch in the deck's folder and return its log; any error, missing vector or
    failed measure raises."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited with {done.returncode}, see {log}")
    trouble = TROUBLE.search(text)
    if trouble:
        raise MeasureError(f"ngspice: {trouble.group(0).strip()} (in {log})")
    return text


def printed(text, names):
    """The figures name = number that a deck printed, each exactly once and finite."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise MeasureError(f"the log holds {len(found)} values of {name}, one expected")
        try:
            value = float(found[0])
        except ValueError:
            raise MeasureError(f"{name} = {found[0]} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name} = {found[0]}")
        values[name] = value
    return values


def report(figures):
    """Print each figure as name = number for signoff; 1 if one is not finite, which voids the run."""
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"Error: {name} = {value}")
            return 1
        print(f"{name} = {value:.6g}")
    return 0
