#!/usr/bin/env python3
# ==============================================================================
# make_plots.py  Datasheet plots from the sizing tables and sweeps
# ==============================================================================

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
TABLES = ROOT / "sizing/tables"
SWEEPS = ROOT / "build/sizing/switch_ron"
OUT = Path(__file__).parent


def table(name):
    rows = [line.split() for line in (TABLES / name).read_text().splitlines() if line.strip() and not line.startswith("#")]
    return np.array(rows, dtype=float)


def gain_and_speed():
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.5, 3.0), dpi=100)
    for device, colour in (("nmos", "tab:blue"), ("pmos", "tab:red")):
        for corner, style in (("typical", "-"), ("slow_cold", "--")):
            data = table(f"gmid_{device}_{corner}.txt")
            chosen = data[data[:, 1] == 12]
            label = f"{device}, {corner.replace('_', ' ')}"
            left.plot(chosen[:, 0], chosen[:, 4], style, color=colour, marker="o", markersize=3, label=label)
            right.plot(chosen[:, 0], chosen[:, 5], style, color=colour, marker="o", markersize=3, label=label)
    left.set(xlabel="L (um)", ylabel="gm/gds", title="Intrinsic gain, gm/ID = 12, |VDS| = 0.3 V")
    right.set(yscale="log", xlabel="L (um)", ylabel="ft (GHz)", title="Transit frequency, gm/ID = 12")
    for axis in (left, right):
        axis.grid(True, which="both", alpha=0.3)
        axis.title.set_fontsize(8)
    left.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(OUT / "gmid.png")


def switch_ron():
    figure, axis = plt.subplots(figsize=(5.0, 3.0), dpi=100)
    found = sorted(SWEEPS.glob("*/ron.txt"))
    if not found:
        raise SystemExit("make_plots.py: run make sizing first, no switch sweeps in build/sizing/switch_ron")
    for path in found:
        corner, wn, wp = path.parent.name.rsplit("_", 2)
        data = np.loadtxt(path)
        style = "-" if corner == "slow_cold" else "--"
        axis.plot(data[:, 0], 1e-3 / np.abs(data[:, 1]) / 1e3, style, label=f"{wn}/{wp} um, {corner.replace('_', ' ')}")
    axis.axhline(1.0, color="black", linewidth=0.8)
    axis.set(yscale="log", xlabel="input (V)", ylabel="Ron (kohm)", title="Transmission gate Ron, 1.08 V, bodies at the rails")
    axis.title.set_fontsize(8)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(OUT / "switch_ron.png")


def main():
    gain_and_speed()
    switch_ron()
    return 0


if __name__ == "__main__":
    sys.exit(main())
