#!/usr/bin/env python3
# ==============================================================================
# adc.py  Whole-IP conversion of one DC input, judged from DOUT
# ==============================================================================

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model as bench  # noqa: E402
import read_dout  # noqa: E402

CONTROL_IMAGE = "$ROOT/build/rtl/ronta_control.vvp"


def converter_deck(corner, vin_mv):
    """The deck benches/adc.sp on the corner's netlist, at this input."""
    title, body = bench.bench_body(ROOT / "benches/adc.sp")
    image = ROOT / "build/rtl/ronta_control.vvp"
    if not image.is_file():
        raise bench.SimulationError(f"no control image {image}; run make rtl")
    link = Path(corner["dir"]) / "control.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(image)
    control = bench.circuit_body("ronta_control_cosim.sp")
    if CONTROL_IMAGE not in control:
        raise bench.SimulationError(f"the co-simulation netlist does not name {CONTROL_IMAGE}")
    control = control.replace(CONTROL_IMAGE, "./control.vvp")
    circuit = "\n".join([bench.circuit_body(name) for name in ("sub_adc.sp", "logic_header.sp", "ronta.sp")] + [control])
    body, count = re.subn(r"^\.param\s+vin_mv\s*=.*$", f".param vin_mv  = {vin_mv:g}", body, count=1, flags=re.MULTILINE)
    if count != 1:
        raise bench.SimulationError("the adc deck has no vin_mv parameter")
    return bench.compose(title, circuit + "\n" + body, corner)


def conversion(corner, vin_mv):
    """Figures of the first conversion after release, with the run's CPU time."""
    figures = bench.simulate("adc", converter_deck(corner, vin_mv), corner, ["supply_power_mw"])
    waves = read_dout.load(figures["folder"] / "dout.txt")
    code = read_dout.convert(waves, corner["vdd"], vin_mv / 1e3, corner["vrefp"] - corner["vrefn"], conversion=1)
    return dict(code, supply_power_mw=figures["supply_power_mw"]), figures["cpu_s"]


def corner_and_input(environment=os.environ):
    """The corner and the DC input in mV that signoff gives a run."""
    corner = bench.corner_from_environment(environment)
    try:
        vin_mv = float(environment.get("SIGNOFF_VIN_MV", "nan"))
    except ValueError:
        raise bench.SimulationError("SIGNOFF_VIN_MV is not a number") from None
    if not math.isfinite(vin_mv):
        raise bench.SimulationError("no value for SIGNOFF_VIN_MV")
    return corner, vin_mv


def main():
    try:
        corner, vin_mv = corner_and_input()
        figures, cpu = conversion(corner, vin_mv)
    except (bench.SimulationError, read_dout.WaveformError) as error:
        print(f"adc.py: {error}", file=sys.stderr)
        return 1
    print("* first conversion after release, transistors")
    for name in ["code", "ideal_code", "code_error_lsb", "dout_setup_ns", "supply_power_mw"]:
        value = figures[name]
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"Total analysis time (seconds) = {cpu:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
