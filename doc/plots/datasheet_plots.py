#!/usr/bin/env python3
# ==============================================================================
# datasheet_plots.py  Wake-up, spectrum and linearity plots
# ==============================================================================

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
OUT = Path(__file__).parent
sys.path.insert(0, str(ROOT / "model"))


def read_columns(path):
    lines = Path(path).read_text().splitlines()
    names = lines[0].split()
    data = np.array([line.split() for line in lines[1:] if line.strip()], dtype=float)
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SystemExit(f"datasheet_plots.py: {path} is not a table of {len(names)} columns")
    return {name: data[:, index] for index, name in enumerate(names)}


# ------------------------------------------------------------------------------
# Wake-up from a wake bench run
# ------------------------------------------------------------------------------

def wake(run_folder):
    found = sorted(Path(run_folder).glob("spec/wake/*/dout.txt"))
    if not found:
        raise SystemExit(f"datasheet_plots.py: no wake run under {run_folder}")
    columns = read_columns(found[0])
    time = columns["time"] * 1e6
    high = 0.5 * np.max(columns["v(pd)"])
    code = sum((columns[f"v(dout{bit})"] > high).astype(int) << bit for bit in range(10))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 3.6), dpi=100, sharex=True)
    top.plot(time, columns["v(pd)"], label="PD")
    top.plot(time, columns["v(dvalid)"], label="DVALID")
    top.set(ylabel="V", title=f"Two releases from power-down, {found[0].parent.name} corner, schematic (wake bench)")
    bottom.step(time, code, where="post", color="tab:green")
    bottom.set(xlabel="time (us)", ylabel="DOUT")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
        axis.title.set_fontsize(8)
    top.legend(fontsize=7, loc="center right")
    figure.tight_layout()
    figure.savefig(OUT / "wake.png")


def main():
    if len(sys.argv) != 2:
        print("usage: datasheet_plots.py WAKE_RUN_FOLDER", file=sys.stderr)
        return 2
    wake(sys.argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main())
