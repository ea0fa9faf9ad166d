#!/usr/bin/env python3
"""Writes the datasheet's plots (doc/startup.png, doc/regulation.png) from the raw files of a start-up and a regulation run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).parents[1] / "benches"))
import measure  # noqa: E402


def startup(raw, out, label):
    time, waves = measure.read_raw(raw)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(time * 1e6, waves["vout"], label="vout")
    axis.plot(time * 1e6, waves["xtop.xcore.mid2"], label="stage 2 output", linewidth=0.8)
    axis.plot(time * 1e6, waves["xtop.xcore.mid1"], label="stage 1 output", linewidth=0.8)
    axis.axhspan(2.85, 3.15, color="0.9", label="regulation band")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title(f"Start-up from zero, 10 uA and 50 pF ({label})")
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)


def regulation(raw, out, label):
    time, waves = measure.read_raw(raw)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True, height_ratios=[3, 1])
    top.plot(time * 1e6, waves["vout"] * 1e3 - 3000)
    top.set_ylabel("vout - 3 V (mV)")
    top.set_title(f"Regulated output at 10 uA ({label})")
    top.grid(True, linewidth=0.3)
    bottom.plot(time * 1e6, waves["xcore.pa"], linewidth=0.5)
    bottom.set_ylabel("pa (V)")
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--startup", required=True, help="run.raw of the startup bench")
    parser.add_argument("--regulation", required=True, help="run.raw of the regulation bench")
    parser.add_argument("--label", default="extracted stages, tt")
    parser.add_argument("--out", default=str(Path(__file__).parent))
    args = parser.parse_args()
    startup(args.startup, Path(args.out, "startup.png"), args.label)
    regulation(args.regulation, Path(args.out, "regulation.png"), args.label)


if __name__ == "__main__":
    main()
