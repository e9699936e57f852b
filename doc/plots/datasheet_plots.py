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


# ------------------------------------------------------------------------------
# Spectrum and linearity from a model bench run
# ------------------------------------------------------------------------------

def model_parameters(run_folder):
    import ronta_model
    sys.path.insert(0, str(ROOT / "benches"))
    from model import PARAMETER_UNITS, MODEL_SEED

    found = sorted(Path(run_folder).glob("spec/model/*/command.log"))
    if not found:
        raise SystemExit(f"datasheet_plots.py: no model run under {run_folder}")
    printed = {}
    for line in found[0].read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            printed[name.strip()] = float(value)
    parameters = ronta_model.default_parameters()
    for name, unit, scale in PARAMETER_UNITS:
        label = f"model_{name}_{unit}" if unit else f"model_{name}"
        if label not in printed:
            raise SystemExit(f"datasheet_plots.py: {found[0]} has no {label}")
        parameters[name] = printed[label] / scale
    return parameters, found[0].parent.name, MODEL_SEED


def spectrum_and_linearity(run_folder):
    import ronta_model

    parameters, corner, seed = model_parameters(run_folder)
    rng = np.random.default_rng(seed)
    chip = ronta_model.draw_chip(parameters, rng)
    sine, cycles = ronta_model.sine_input(4096, parameters["vref"])
    codes = ronta_model.convert(sine, parameters, rng, chip)
    found = ronta_model.dynamic_figures(codes, cycles)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[0] = power[1:].min()
    frequency = np.arange(power.size) * ronta_model.SAMPLE_RATE / codes.size / 1e3
    figure, axis = plt.subplots(figsize=(6.0, 3.0), dpi=100)
    axis.plot(frequency, 10 * np.log10(power / power.max()), linewidth=0.7)
    axis.set(xlabel="frequency (kHz)", ylabel="dBc", ylim=(-130, 5),
             title=f"Model, {corner} corner, 240 kHz at -1 dBFS, 4096 codes: SNDR {found['sndr_db']:.1f} dB")
    axis.title.set_fontsize(8)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "spectrum.png")

    ramp = ronta_model.convert(ronta_model.ramp_input(64, parameters["vref"]), parameters, rng, chip)
    dnl, inl = ronta_model.histogram_linearity(ramp)
    code = np.arange(1, ronta_model.CODES - 1)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 3.6), dpi=100, sharex=True)
    top.plot(code, dnl, linewidth=0.6)
    top.set(ylabel="DNL (LSB)", title=f"Model, {corner} corner, ramp histogram of 64 samples a code")
    bottom.plot(code, inl, linewidth=0.6, color="tab:red")
    bottom.set(xlabel="code", ylabel="INL (LSB)")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
        axis.title.set_fontsize(8)
    figure.tight_layout()
    figure.savefig(OUT / "linearity.png")


def main():
    if len(sys.argv) != 3:
        print("usage: datasheet_plots.py WAKE_RUN_FOLDER MODEL_RUN_FOLDER", file=sys.stderr)
        return 2
    wake(sys.argv[1])
    spectrum_and_linearity(sys.argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main())
