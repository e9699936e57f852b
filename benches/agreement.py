#!/usr/bin/env python3
# ==============================================================================
# agreement.py  One DC input on transistors and in the model
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import adc  # noqa: E402
import model as bench  # noqa: E402
import read_dout  # noqa: E402
import ronta_model  # noqa: E402

AGREEMENT_SEED = 7
# Bisection to 2 mV is enough here, since a threshold moves a code only when
# the residue lands within the redundancy's margin of it.
THRESHOLD_HALVINGS = 7


def transistor_code(corner, vin_mv):
    figures, cpu = adc.conversion(corner, vin_mv)
    return figures["code"], cpu


def model_code(parameters, vin_mv):
    """The model's code without mismatch or noise, as the transistor run has neither."""
    quiet = dict(parameters, unit_sigma=0.0, offset_sigma=0.0, comparator_sigma=0.0,
                 residue_noise=0.0, pair_noise=0.0, input_noise=0.0)
    codes = ronta_model.convert(np.array([vin_mv / 1e3]), quiet, np.random.default_rng(AGREEMENT_SEED))
    return int(codes[0])


def main():
    try:
        corner, vin_mv = adc.corner_and_input()
        parameters, cpu = bench.block_runs(corner, residue=False, halvings=THRESHOLD_HALVINGS)
        transistors, cpu["adc"] = transistor_code(corner, vin_mv)
    except (bench.SimulationError, read_dout.WaveformError) as error:
        print(f"agreement.py: {error}", file=sys.stderr)
        return 1
    model = model_code(parameters, vin_mv)
    print("* model code against the transistor code, first conversion after release (schematic)")
    print(f"code_difference_lsb = {abs(model - transistors)}")
    print(f"transistor_code = {transistors}")
    print(f"model_code = {model}")
    print(f"ideal_code = {read_dout.ideal_code(vin_mv / 1e3, corner['vrefp'] - corner['vrefn'])}")
    for name, seconds in cpu.items():
        print(f"{name}_cpu_s = {seconds:.4g}")
    print(f"Total analysis time (seconds) = {sum(cpu.values()):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
