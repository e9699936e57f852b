#!/usr/bin/env python3
# ==============================================================================
# logic.py  Control-logic testbench and reset test in Icarus
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SEEDS = (1, 2, 3)

MAIN_SOURCES = ["tb/ronta_control_tb.sv", "rtl/ronta_control.sv"]
RESET_SOURCES = ["tb/ronta_control_reset_tb.sv", "rtl/ronta_control.sv", "rtl/ronta_control_cosim.sv"]


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Log parsing
# ------------------------------------------------------------------------------

def read_count(text, name):
    """The one count printed as 'name = N' in a testbench log."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=(.*)$")
    found = [match.group(1).strip() for match in map(pattern.match, text.splitlines()) if match]
    if not found:
        raise BenchError(f"no '{name} = N' line")
    if len(found) > 1:
        raise BenchError(f"{len(found)} '{name}' lines")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"'{name} = {found[0]}' is not a count")
    return int(found[0])


def main_figures(text):
    checks = read_count(text, "checks")
    if checks == 0:
        raise BenchError("the testbench made no checks")
    return read_count(text, "failures"), checks


def reset_figures(text):
    checks = read_count(text, "reset_checks")
    if checks == 0:
        raise BenchError("the reset test made no checks")
    return read_count(text, "unknown_outputs_after_reset")


# ------------------------------------------------------------------------------
# Icarus runs
# ------------------------------------------------------------------------------

def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def compile_bench(sources, image, log):
    run(["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / source) for source in sources], log)
    if not image.is_file():
        raise BenchError(f"iverilog left no {image}")


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    folder = work_folder()

    main_image = folder / "ronta_control_tb.vvp"
    reset_image = folder / "ronta_control_reset_tb.vvp"
    compile_bench(MAIN_SOURCES, main_image, folder / "compile_tb.log")
    compile_bench(RESET_SOURCES, reset_image, folder / "compile_reset_tb.log")

    failures = 0
    checks = 0
    for seed in SEEDS:
        log = folder / f"ronta_control_tb_seed{seed}.log"
        try:
            seed_failures, seed_checks = main_figures(run(["vvp", "-n", str(main_image), f"+seed={seed}"], log))
        except BenchError as error:
            raise BenchError(f"seed {seed}: {error}") from None
        print(f"seed {seed}: {seed_checks} checks, {seed_failures} failures")
        failures += seed_failures
        checks += seed_checks

    print(f"{checks} checks over {len(SEEDS)} seeds")

    unknown = reset_figures(run(["vvp", "-n", str(reset_image)], folder / "ronta_control_reset_tb.log"))

    print(f"failures = {failures}")
    print(f"unknown_outputs_after_reset = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
