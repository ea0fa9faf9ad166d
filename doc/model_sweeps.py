#!/usr/bin/env python3
"""Writes doc/model_sweeps.png: the model's output error, ripple and efficiency against load, supply
and temperature, from the parameters of model bench runs, with the transistor figures of a whole
run at the corners as points."""

import argparse
import csv
import dataclasses
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).parents[1] / "model"))
import snip_model  # noqa: E402

TARGET = 3.0
CORNERS = {"tt": (1.2, 27), "slow": (1.08, -40), "fast": (1.32, 105), "cold_high": (1.32, -40)}
MARKERS = {"tt": "o", "slow": "v", "fast": "^", "cold_high": "s"}
ROWS = {"function": "vout", "ripple": "ripple", "efficiency": "efficiency"}


def sweep(folder, key, values):
    """(value, parameters) of the model run at each value of key (commas between them) in a signoff
    sim folder; a point without its parameters is an error."""
    points = []
    for text in values.split(","):
        runs = [path for path in Path(folder).glob(f"spec/model/*_{key}_*/parameters.json")
                if re.search(rf"_{key}_(-?[\d.]+)$", path.parent.name)
                and float(re.search(rf"_{key}_(-?[\d.]+)$", path.parent.name).group(1)) == float(text)]
        if len(runs) != 1:
            raise SystemExit(f"{folder}: {len(runs)} model runs with parameters at {key} {text}, one expected")
        points.append((float(text), snip_model.read(runs[0])))
    return sorted(points, key=lambda point: point[0])


def figures(p):
    result = snip_model.regulated(p)
    return {"vout": 100 * (result["vout_mean"] - TARGET) / TARGET, "ripple": 1e3 * result["ripple"],
            "efficiency": 100 * result["efficiency"]}


def transistors(paths):
    """{corner: {figure: value}} of the regulation rows of a whole run's values.csv files."""
    points = {}
    for path in paths:
        with open(path, newline="") as handle:
            for entry in csv.DictReader(handle):
                name = ROWS.get(entry["row"])
                where = entry["where"].strip()
                if name and where in CORNERS:
                    value = float(entry["value"])
                    if name == "vout":
                        value = 100 * (value - TARGET) / TARGET
                    points.setdefault(where, {})[name] = value
    missing = [corner for corner in CORNERS if set(points.get(corner, {})) != set(ROWS.values())]
    if missing:
        raise SystemExit(f"the values lack the regulation rows at {', '.join(missing)}")
    return points


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--supply", required=True, help="signoff sim folder of the model bench swept in vdd")
    parser.add_argument("--supplies", required=True, help="its values, with commas between them")
    parser.add_argument("--temperature", required=True, help="signoff sim folder of the model bench swept in temp")
    parser.add_argument("--temperatures", required=True, help="its values, with commas between them")
    parser.add_argument("--values", nargs="+", required=True, help="values.csv of a whole run")
    parser.add_argument("--run", required=True, help="name of the whole run, for the legend")
    parser.add_argument("--out", default="doc/model_sweeps.png")
    args = parser.parse_args(argv)

    supply = sweep(args.supply, "vdd", args.supplies)
    temperature = sweep(args.temperature, "temp", args.temperatures)
    typical = [p for vdd, p in supply if abs(vdd - 1.2) < 1e-9]
    if not typical:
        raise SystemExit(f"{args.supply}: no run at 1.2 V for the load sweep")
    loads = np.linspace(0.0, 20e-6, 41)
    columns = [
        ("load (uA)", 1e6 * loads, [figures(dataclasses.replace(typical[0], load=load)) for load in loads], 10, None),
        ("supply (V)", [vdd for vdd, _ in supply], [figures(p) for _, p in supply], None, 0),
        ("temperature (C)", [temp for temp, _ in temperature], [figures(p) for _, p in temperature], None, 1),
    ]
    points = transistors(args.values)

    labels = {"vout": "output error (%)", "ripple": "ripple (mV)", "efficiency": "efficiency (%)"}
    figure, axes = plt.subplots(3, 3, figsize=(9, 7), dpi=90, sharey="row")
    for column, (xlabel, x, values, at_load, condition) in enumerate(columns):
        for row, name in enumerate(labels):
            axis = axes[row][column]
            axis.plot(x, [value[name] for value in values], color="tab:blue", label="model, tt")
            for corner, figures_at in points.items():
                where = at_load if condition is None else CORNERS[corner][condition]
                axis.plot(where, figures_at[name], MARKERS[corner], color="tab:red", markersize=5,
                          label=f"transistors, {corner}")
            axis.grid(True, linewidth=0.3)
            if column == 0:
                axis.set_ylabel(labels[name])
            if row == 2:
                axis.set_xlabel(xlabel)
    axes[2][0].legend(fontsize=6, loc="lower right")
    figure.suptitle(f"Model at tt (1.2 V, 27 C and 10 uA unless swept) against the transistors of {args.run}",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
