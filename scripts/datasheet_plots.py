#!/usr/bin/env python3
"""Datasheet plots from the last sign-off run of signoff/aurvo.toml."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from aurvo import bench, measure, ngspice  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
WINDOW = 8e-6


def read_csv(path):
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 2:
        raise SystemExit(f"{path}: no data")
    return np.array(rows[1:], dtype=float)


def clamp_code(frequency):
    return np.clip(np.floor(np.asarray(frequency) * WINDOW) - 128, 0, 255)


def transfer(spec, out):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        folder = spec / "model" / corner
        windows = read_csv(folder / "model_windows.csv")
        chain = read_csv(folder / "model_chain.csv")
        axes.plot(windows[:, 0], windows[:, 1], color=COLOURS[corner], linewidth=0.8,
                  label=f"model, {corner}")
        axes.plot(chain[:, 0], clamp_code(chain[:, 1]), "o", color=COLOURS[corner],
                  markersize=4, label=f"transistors, {corner}")
    axes.set_xlabel("vin (V)")
    axes.set_ylabel("code")
    axes.set_xlim(0.1, 0.6)
    axes.set_ylim(-5, 260)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out)


def inl(spec, out):
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in CORNERS:
        windows = read_csv(spec / "model" / corner / "model_windows.csv")
        vin, codes = windows[:, 0], windows[:, 1]
        inside = (codes > 0) & (codes < 255)
        slope, intercept = np.polyfit(vin[inside], codes[inside], 1)
        error = codes[inside] - (slope * vin[inside] + intercept)
        figure_pct = measure.inl_pct_fs(vin, codes)
        axes.plot(codes[inside], error, ".", color=COLOURS[corner], markersize=2,
                  label=f"{corner}, {figure_pct:.2f}% FS")
    axes.set_xlabel("code")
    axes.set_ylabel("INL (LSB)")
    axes.set_xlim(0, 255)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)


def startup(spec, out):
    figure, axes = plt.subplots(figsize=(6, 3.0), dpi=100)
    for offset, corner in enumerate(CORNERS):
        folder = spec / "startup" / f"{corner}_vin_0.1"
        log = (folder / "command.log").read_text()
        found = re.search(r"^t_osc_ns=(\S+)$", log, re.M)
        if not found:
            raise SystemExit(f"{folder}: no t_osc_ns in command.log")
        waves = ngspice.read_raw(folder / "startup" / "bench.raw")
        time = (waves["time"] - bench.STARTUP_EN) * 1e9
        keep = (time > -50) & (time < 400)
        vdd = waves["v(fbuf)"].max()
        axes.plot(time[keep], waves["v(fbuf)"][keep] / vdd + 1.3 * offset,
                  color=COLOURS[corner], linewidth=0.8,
                  label=f"{corner}, {float(found.group(1)):.0f} ns")
        axes.axvline(float(found.group(1)), color=COLOURS[corner], linestyle=":", linewidth=0.8)
    axes.set_xlabel("time after en (ns)")
    axes.set_yticks([])
    axes.set_ylabel("fout (normalised)")
    axes.grid(alpha=0.3, axis="x")
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "aurvo" / "spec"),
                        help="the spec folder of a sign-off run")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args()
    spec, out = Path(arguments.run), Path(arguments.out)
    transfer(spec, out / "datasheet_transfer.png")
    inl(spec, out / "datasheet_inl.png")
    startup(spec, out / "datasheet_startup.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
