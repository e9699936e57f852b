#!/usr/bin/env python3
# ==============================================================================
# read_dout.py  Output codes read at the rising edges of DVALID
# ==============================================================================

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

BITS = [f"v(dout{bit})" for bit in range(9, -1, -1)]
STROBE = "v(dvalid)"
RELEASE = "v(pd)"
INPUT = ("v(vinp_source)", "v(vinn_source)")
SETUP_MIN_NS = 40.0
WAKE_TOLERANCE_LSB = 4


class WaveformError(Exception):
    pass


def load(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no waveform file")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.lstrip().startswith("#")]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two samples")
    names = lines[0].split()
    if names[0] != "time" or len(set(names)) != len(names):
        raise WaveformError(f"{path}: the header is not a time column and named vectors")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise WaveformError(f"{path}: line {number} has {len(words)} columns, not {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveformError(f"{path}: line {number} is not numeric") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path}: the samples are not finite or time does not increase")
    return {name: data[:, column] for column, name in enumerate(names)}


def crossings(time, values, level, rising):
    """Times at which values cross level, rising or falling, by linear interpolation."""
    above = values > level
    if rising:
        indices = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        indices = np.nonzero(above[:-1] & ~above[1:])[0]
    start, end = values[indices], values[indices + 1]
    return time[indices] + (level - start) / (end - start) * (time[indices + 1] - time[indices])


def column(waves, name):
    if name not in waves:
        raise WaveformError(f"the waveform has no {name}")
    return waves[name]


def read_codes(waves, vdd):
    """(strobe time, code, time since the last DOUT change) at each rising edge of DVALID."""
    time, level = waves["time"], vdd / 2
    strobes = crossings(time, column(waves, STROBE), level, rising=True)
    changes = np.sort(np.concatenate([crossings(time, column(waves, name), level, rising)
                                      for name in BITS for rising in (True, False)]))
    found = []
    for strobe in strobes:
        code = 0
        for name in BITS:
            code = 2 * code + int(np.interp(strobe, time, waves[name]) > level)
        before = changes[changes < strobe]
        setup = strobe - (before[-1] if len(before) else time[0])
        found.append((float(strobe), code, float(setup)))
    return found


def ideal_code(vin, vref):
    return int(min(max(math.floor(512 * (1 + vin / vref)), 0), 1023))


def worst(values):
    """The largest value, or nan for none."""
    return max(values) if values else math.nan


def convert(waves, vdd, vin, vref, conversion):
    codes = read_codes(waves, vdd)
    if len(codes) < conversion:
        raise WaveformError(f"DVALID rose {len(codes)} times, fewer than the {conversion} conversions judged")
    strobe, code, _ = codes[conversion - 1]
    expected = ideal_code(vin, vref)
    return {
        "code": code,
        "ideal_code": expected,
        "code_error_lsb": abs(code - expected),
        "dout_setup_ns": 1e9 * min(setup for _, _, setup in codes[:conversion]),
    }


def wake(waves, vdd, vref):
    """Time from each PD release to the strobe of its first code within tolerance."""
    time, level = waves["time"], vdd / 2
    releases = crossings(time, column(waves, RELEASE), level, rising=False)
    sleeps = crossings(time, waves[RELEASE], level, rising=True)
    if len(releases) == 0:
        raise WaveformError("PD is never released")
    plus, minus = (column(waves, name) for name in INPUT)
    codes = read_codes(waves, vdd)
    delays = []
    for release in releases:
        ends = [sleep for sleep in sleeps if sleep > release]
        end = ends[0] if ends else time[-1]
        for strobe, code, _ in codes:
            if release < strobe < end:
                vin = float(np.interp(strobe, time, plus - minus))
                if abs(code - ideal_code(vin, vref)) <= WAKE_TOLERANCE_LSB:
                    delays.append(strobe - release)
                    break
        else:
            raise WaveformError(f"the release at {1e6 * release:.4f} us gives no code within "
                                f"{WAKE_TOLERANCE_LSB} LSB before {1e6 * end:.4f} us")
    return {"first_code_us": 1e6 * worst(delays), "dout_setup_ns": 1e9 * min((setup for _, _, setup in codes), default=time[-1] - time[0])}


def main():
    parser = argparse.ArgumentParser(description="Read DOUT at the rising edges of DVALID and judge the code")
    parser.add_argument("mode", choices=["convert", "wake"])
    parser.add_argument("--waves", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "dout.txt"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--vin-mv", type=float, default=os.environ.get("SIGNOFF_VIN_MV"))
    parser.add_argument("--vrefp", type=float, default=os.environ.get("SIGNOFF_VREFP"))
    parser.add_argument("--vrefn", type=float, default=os.environ.get("SIGNOFF_VREFN"))
    parser.add_argument("--conversion", type=int, default=2)
    args = parser.parse_args()
    needed = ["vdd", "vrefp", "vrefn"] + (["vin_mv"] if args.mode == "convert" else [])
    if missing := [name for name in needed if getattr(args, name) is None]:
        print(f"read_dout.py: no value for {', '.join(missing)}", file=sys.stderr)
        return 2
    vref = args.vrefp - args.vrefn
    try:
        waves = load(args.waves)
        if args.mode == "convert":
            figures = convert(waves, args.vdd, args.vin_mv / 1e3, vref, args.conversion)
        else:
            figures = wake(waves, args.vdd, vref)
    except WaveformError as error:
        print(f"read_dout.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
