#!/usr/bin/env python3
# ==============================================================================
# ronta_model.py  Behavioural model of the Ronta cyclic converter
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import budget  # noqa: E402

BITS = budget.BITS
CODES = 2 ** BITS
RESIDUE_STEPS = 9
SAMPLE_RATE = 500e3
SINE_FREQUENCY = 240e3
SINE_DBFS = budget.FULL_SCALE_SINE_DBFS
HARMONICS = range(2, 6)

# Capacitors
# The PDK's ngspice cmim mismatch model scales every cap_cmim by
# 1 + (cap_carea_mm - 1)/sqrt(area in um2), with cap_carea_mm = agauss(1, 0.01, 1),
# so a unit of 9.08 x 9.08 um has 0.110% sigma and a 4-unit Cs or Cf 0.055%.
CMIM_AREA_SIGMA = 0.01
UNIT_SIDE_UM = 9.08
UNIT_SIGMA = CMIM_AREA_SIGMA / UNIT_SIDE_UM
HALF_UNITS = 2                  # each half of Cs, to VREFP or VREFN
FEEDBACK_UNITS = 4
PAIR_CAPACITANCE = budget.CS + budget.CF

# Integrated from 1 kHz, so the op-amp's 1/f noise below about 100 kHz is kept
# although the nulling of every conversion removes it; it stands in for the
# nulling loop's own sampled noise, which is not simulated.
NOISE_START = 1e3


# ==============================================================================
# Parameters
# ==============================================================================

def default_parameters(vref=budget.VREF, temperature=27.0):
    """Budget values, which the block runs of a corner replace."""
    beta = budget.feedback_factor()
    kelvin = 273.15 + temperature
    sampled = budget.differential_ktc(PAIR_CAPACITANCE, kelvin)
    return {
        "vref": vref,
        "gain_error": 1 / (budget.db_to_ratio(budget.A0_DB) * beta),
        "loop_gain_db": 20 * math.log10(budget.db_to_ratio(budget.A0_DB) * beta),
        "dac_error": 0.0,
        "tau": 1e-9 * budget.targets()["tau_max_ns"],
        "settle_time": budget.WINDOW - budget.SLEW_AND_DAC,
        "opamp_offset": 0.0,
        "offset_sigma": budget.NULLED_OFFSET / 3,
        "threshold_high": 0.0,
        "threshold_low": 0.0,
        "threshold_sign": 0.0,
        "comparator_sigma": budget.COMPARATOR_SIGMA,
        "unit_sigma": UNIT_SIGMA,
        "residue_noise": 0.0,
        "pair_noise": sampled,
        "input_noise": sampled,
    }


def input_noise(parameters):
    """Thermal noise power referred to the input, V2 differential."""
    later = sum((parameters["residue_noise"] + parameters["pair_noise"]) / 4 ** step
                for step in range(1, RESIDUE_STEPS + 1))
    return parameters["input_noise"] + later


# ==============================================================================
# One converter
# ==============================================================================

def draw_chip(parameters, rng):
    """Capacitor units of both pairs and the offsets of one converter."""
    def units(count):
        return (1 + parameters["unit_sigma"] * rng.standard_normal((2, 2, count))).sum(axis=2)

    comparator = parameters["comparator_sigma"]
    return {
        "half_1": units(HALF_UNITS),
        "half_2": units(HALF_UNITS),
        "feedback": units(FEEDBACK_UNITS),
        "opamp_offset": parameters["opamp_offset"] + parameters["offset_sigma"] * rng.standard_normal(),
        "high": parameters["threshold_high"] + comparator * rng.standard_normal(),
        "low": parameters["threshold_low"] + comparator * rng.standard_normal(),
        "sign": parameters["threshold_sign"] + comparator * rng.standard_normal(),
    }


def digit(high, low):
    """Di = H + L - 1, with the bubble (H=1, L=0) read as 0."""
    high, low = np.asarray(high, bool), np.asarray(low, bool)
    value = high.astype(int) + low.astype(int) - 1
    return np.where(high & ~low, 0, value)


def sub_adc(residue, parameters, chip):
    quarter = parameters["vref"] / 4
    return digit(residue > quarter + chip["high"], residue > -quarter + chip["low"])


def residue_step(held, digits, previous, pair, parameters, chip):
    """Vout = 2/(1 + 1/(A beta)) Vin - D Vref with each side's own Cs/Cf, then
    settled for settle_time from the previous output."""
    vref = parameters["vref"] * (1 + parameters["dac_error"])
    first = np.where(digits == 0, 1, digits)
    second = np.where(digits == 0, -1, digits)
    output = np.zeros_like(held)
    for side in range(2):
        cs1 = chip["half_1"][pair, side]
        cs2 = chip["half_2"][pair, side]
        cf = chip["feedback"][pair, side]
        output += (1 + (cs1 + cs2) / cf) * held / 2 - (cs1 * first + cs2 * second) / cf * vref / 2
    ideal = output / (1 + parameters["gain_error"]) + 2 * chip["opamp_offset"]
    left = math.exp(-parameters["settle_time"] / parameters["tau"])
    return ideal - (ideal - previous) * left


def output_code(total):
    """DOUT = (S + 1024) >> 1, saturating at 0 and 1023."""
    return np.clip((np.asarray(total, dtype=np.int64) + CODES) >> 1, 0, CODES - 1)


def correct(digits):
    """Serial correction S = 2S + Di over the ten digits, as the control logic does it."""
    digits = np.atleast_2d(np.asarray(digits, dtype=np.int64))
    total = np.zeros(digits.shape[0], dtype=np.int64)
    for column in range(digits.shape[1]):
        total = 2 * total + digits[:, column]
    return output_code(total)


def convert(vin, parameters, rng, chip=None):
    """Codes of a differential input array, one converter drawn from rng."""
    vin = np.asarray(vin, dtype=float)
    if chip is None:
        chip = draw_chip(parameters, rng)
    held = vin + math.sqrt(parameters["input_noise"]) * rng.standard_normal(vin.shape)
    step_noise = math.sqrt(parameters["residue_noise"] + parameters["pair_noise"])

    # D1 is strobed on VIN itself, at the sampling instant
    digits = [sub_adc(vin, parameters, chip)]
    previous = np.zeros_like(held)
    for step in range(RESIDUE_STEPS):
        residue = residue_step(held, digits[-1], previous, step % 2, parameters, chip)
        residue = residue + step_noise * rng.standard_normal(vin.shape)
        if step < RESIDUE_STEPS - 1:
            digits.append(sub_adc(residue, parameters, chip))
        previous = held = residue

    digits.append(np.where(held > chip["sign"], 1, -1))
    return correct(np.stack(digits, axis=-1))


# ==============================================================================
# Dynamic figures
# ==============================================================================

def coherent_bin(count, frequency=SINE_FREQUENCY, rate=SAMPLE_RATE):
    """Odd bin nearest to the frequency, so that every code phase is distinct."""
    target = frequency * count / rate
    low = 2 * math.floor((target - 1) / 2) + 1
    return min((low, low + 2), key=lambda candidate: abs(candidate - target))


def sine_input(count, vref, dbfs=SINE_DBFS, rate=SAMPLE_RATE):
    cycles = coherent_bin(count, rate=rate)
    amplitude = vref * 10 ** (dbfs / 20)
    return amplitude * np.sin(2 * math.pi * cycles * np.arange(count) / count + 0.3), cycles


def dynamic_figures(codes, cycles):
    """SNDR, THD and SFDR of a coherent record without a window.

    sndr_db is referred to the tone, sinad_db to a full-scale sine and enob follows sinad_db."""
    codes = np.asarray(codes, dtype=float)
    count = codes.size
    if count < 16 or not 0 < cycles < count / 2:
        raise ValueError("record too short or tone outside the first Nyquist zone")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[0] = 0
    signal = power[cycles]
    rest = power.sum() - signal
    harmonics = []
    for order in HARMONICS:
        folded = (order * cycles) % count
        harmonics.append(power[min(folded, count - folded)])
    spurs = power.copy()
    spurs[cycles] = 0
    amplitude = 2 * math.sqrt(signal) / count
    sndr = 10 * math.log10(signal / rest)
    sinad = sndr + 20 * math.log10((CODES / 2) / amplitude)
    return {
        "sndr_db": sndr,
        "sinad_db": sinad,
        "thd_db": 10 * math.log10(sum(harmonics) / signal),
        "sfdr_db": 10 * math.log10(signal / spurs.max()),
        "enob": (sinad - 1.76) / 6.02,
    }


# ==============================================================================
# Static figures
# ==============================================================================

def ramp_input(codes_per_bin, vref, overrange=0.01):
    count = int(codes_per_bin * CODES * (1 + 2 * overrange))
    return np.linspace(-vref * (1 + overrange), vref * (1 + overrange), count)


def histogram_linearity(codes):
    """DNL and INL in LSB of codes 1 to 1022 from a ramp histogram."""
    counts = np.bincount(np.asarray(codes, dtype=np.int64), minlength=CODES)[1:CODES - 1].astype(float)
    if counts.sum() == 0:
        raise ValueError("no codes inside the range")
    dnl = counts / counts.mean() - 1
    inl = np.cumsum(dnl)
    return dnl, inl


# ==============================================================================
# Converter figures
# ==============================================================================

def figures(parameters, rng, sine_codes=4096, codes_per_bin=64):
    """Dynamic and static figures of one converter drawn from rng."""
    chip = draw_chip(parameters, rng)
    sine, cycles = sine_input(sine_codes, parameters["vref"])
    found = dynamic_figures(convert(sine, parameters, rng, chip), cycles)
    dnl, inl = histogram_linearity(convert(ramp_input(codes_per_bin, parameters["vref"]), parameters, rng, chip))
    found["dnl_max_lsb"] = float(np.abs(dnl).max())
    found["inl_max_lsb"] = float(np.abs(inl).max())
    return found


def main():
    parameters = default_parameters()
    for name, value in figures(parameters, np.random.default_rng(1)).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
