"""Readers of ngspice raw files, netlists and numbers, shared by the measuring scripts and command benches."""

import re
from pathlib import Path

import numpy as np

MOS_MODEL = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$", re.I)


class MeasureError(Exception):
    pass


# raw file

def read_raw(path):
    """Return (time, {lower-case name: values}) of a transient raw file, binary or ASCII."""
    blob = Path(path).read_bytes()
    marker = re.search(rb"^(Binary|Values):\s*\n", blob, re.M)
    if not marker:
        raise MeasureError(f"{path}: no Binary or Values section")
    header = blob[:marker.start()].decode(errors="replace")
    fields = dict(re.findall(r"^(No\. Variables|No\. Points|Flags):\s*(.*)$", header, re.M))
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header lacks the number of variables or points") from None
    if "complex" in fields.get("Flags", ""):
        raise MeasureError(f"{path}: complex data, not a transient")
    table = re.split(r"^Variables:", header, maxsplit=1, flags=re.M)[-1].strip().split("\n")
    names = [line.split()[1].lower() for line in table[:count] if len(line.split()) >= 3]
    if len(names) != count:
        raise MeasureError(f"{path}: {len(names)} variables listed, {count} announced")
    body = blob[marker.end():]
    if marker.group(1) == b"Binary":
        data = np.frombuffer(body[:8 * count * points], dtype="<f8")
    else:
        words = body.decode(errors="replace").split()
        numbers = [word for index, word in enumerate(words) if index % (count + 1) != 0]
        data = np.array(numbers, dtype=float)
    if data.size != count * points:
        raise MeasureError(f"{path}: {data.size} values, {count * points} expected (cut short?)")
    data = data.reshape(points, count)
    if names[0] != "time":
        raise MeasureError(f"{path}: the first variable is {names[0]}, not time")
    waves = {}
    for index, name in enumerate(names):
        waves[re.sub(r"^v\((.*)\)$", r"\1", name)] = data[:, index]
    return waves.pop("time"), waves


# netlist

def logical_lines(path, seen):
    text = Path(path).read_text(errors="replace")
    lines = []
    for raw in text.split("\n"):
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(re.sub(r"\s\$.*|;.*", "", line))
    inside_control = False
    for line in lines:
        first = line.split()[0].lower()
        if first == ".control":
            inside_control = True
        elif first == ".endc":
            inside_control = False
        elif inside_control:
            continue
        elif first.startswith(".inc"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            other = Path(path).parent / name
            if other.exists() and other.resolve() not in seen:
                seen.add(other.resolve())
                yield from logical_lines(other, seen)
        else:
            yield line


def line_words(line):
    return [word for word in re.findall(r"(?:\{[^}]*\}|'[^']*'|\S)+", re.sub(r"\s*=\s*", "=", line))
            if "=" not in word and word.lower() != "params:"]


def line_parameters(line):
    pairs = re.findall(r"([^\s=]+)=((?:\{[^}]*\}|'[^']*'|\S)+)", re.sub(r"\s*=\s*", "=", line))
    return {name.lower(): value for name, value in pairs}


def read_netlist(path, parameters=False):
    """Return (top-level instance lines, {subcircuit: (ports, instance lines)}) of a deck and its includes.
    With parameters, each instance is (words, {parameter: value as written})."""
    top, subcircuits, inside = [], {}, []
    for line in logical_lines(path, {Path(path).resolve()}):
        words = line_words(line)
        first = words[0].lower()
        if first == ".subckt":
            inside.append((words[1].lower(), [word.lower() for word in words[2:]], []))
        elif first == ".ends":
            if not inside:
                raise MeasureError(f"{path}: .ends without .subckt")
            name, ports, body = inside.pop()
            subcircuits.setdefault(name, (ports, body))
        elif first[0] == "x":
            instance = [word.lower() for word in words]
            if parameters:
                instance = (instance, line_parameters(line))
            (inside[-1][2] if inside else top).append(instance)
    if inside:
        raise MeasureError(f"{path}: .subckt {inside[-1][0]} has no .ends")
    return top, subcircuits


# numbers

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}


def spice_number(text):
    number = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"
    match = re.fullmatch(rf"({number})(meg|[tgkmunpfa])?[a-z]*", text.strip("'\" ").lower())
    if not match:
        raise MeasureError(f"{text!r} is not a plain number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)
