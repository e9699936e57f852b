# ==============================================================================
# test_model.py  Known answers of the converter model and its bench
# ==============================================================================

import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import adc  # noqa: E402
import model as bench  # noqa: E402
import ronta_model  # noqa: E402

VREF = 0.5


def ideal_codes(vin):
    return np.clip(np.floor(512 * (1 + np.asarray(vin) / VREF)), 0, 1023)


def quiet_parameters():
    parameters = ronta_model.default_parameters(vref=VREF)
    parameters.update(gain_error=0.0, unit_sigma=0.0, offset_sigma=0.0, comparator_sigma=0.0,
                      residue_noise=0.0, pair_noise=0.0, input_noise=0.0, tau=1e-12)
    return parameters


# ==============================================================================
# Dynamic figures
# ==============================================================================

class Spectrum(unittest.TestCase):

    def test_ideal_quantiser(self):
        sine, cycles = ronta_model.sine_input(4096, VREF)
        found = ronta_model.dynamic_figures(ideal_codes(sine), cycles)
        # 6.02 * 10 + 1.76 dB, less the 1 dB back-off for the tone and not for full scale
        self.assertAlmostEqual(found["sndr_db"], 60.96, delta=0.15)
        self.assertAlmostEqual(found["sinad_db"], 61.96, delta=0.15)
        self.assertAlmostEqual(found["enob"], 10.0, delta=0.03)

    def test_half_amplitude_costs_six_db(self):
        full, cycles = ronta_model.sine_input(4096, VREF)
        half, _ = ronta_model.sine_input(4096, VREF, dbfs=-1 - 20 * math.log10(2))
        loss = (ronta_model.dynamic_figures(ideal_codes(full), cycles)["sndr_db"]
                - ronta_model.dynamic_figures(ideal_codes(half), cycles)["sndr_db"])
        self.assertAlmostEqual(loss, 6.02, delta=0.3)

    def test_third_harmonic(self):
        count, cycles = 4096, ronta_model.coherent_bin(4096)
        phase = 2 * math.pi * cycles * np.arange(count) / count
        codes = 512 + 400 * np.sin(phase) + 4 * np.sin(3 * phase)
        found = ronta_model.dynamic_figures(codes, cycles)
        self.assertAlmostEqual(found["thd_db"], -40.0, delta=0.01)
        self.assertAlmostEqual(found["sfdr_db"], 40.0, delta=0.01)
        self.assertAlmostEqual(found["sndr_db"], 40.0, delta=0.01)

    def test_coherent_bin_is_odd_and_near_240_khz(self):
        cycles = ronta_model.coherent_bin(4096)
        self.assertEqual(cycles % 2, 1)
        self.assertLess(abs(cycles * 500e3 / 4096 - 240e3), 500e3 / 4096)

    def test_model_without_errors_is_the_ideal_quantiser(self):
        sine, _ = ronta_model.sine_input(4096, VREF)
        codes = ronta_model.convert(sine, quiet_parameters(), np.random.default_rng(1))
        np.testing.assert_array_equal(codes, ideal_codes(sine))

    def test_gain_error_lowers_sndr(self):
        parameters = quiet_parameters()
        clean = ronta_model.figures(parameters, np.random.default_rng(1), 4096, 64)["sndr_db"]
        parameters["gain_error"] = 0.02
        spoiled = ronta_model.figures(parameters, np.random.default_rng(1), 4096, 64)["sndr_db"]
        self.assertGreater(clean - spoiled, 6)


# ==============================================================================
# Ramp histogram
# ==============================================================================

class Histogram(unittest.TestCase):

    def test_uniform_ramp(self):
        codes = np.repeat(np.arange(1024), 64)
        dnl, inl = ronta_model.histogram_linearity(codes)
        self.assertAlmostEqual(np.abs(dnl).max(), 0.0, places=12)
        self.assertAlmostEqual(np.abs(inl).max(), 0.0, places=12)

    def test_missing_code(self):
        codes = np.repeat(np.arange(1024), 64)
        codes[codes == 300] = 301
        dnl, _ = ronta_model.histogram_linearity(codes)
        self.assertAlmostEqual(dnl[300 - 1], -1.0, delta=0.01)
        self.assertAlmostEqual(dnl[301 - 1], 1.0, delta=0.01)
        self.assertEqual(int(np.argmin(dnl)) + 1, 300)

    def test_ideal_ramp_through_the_model(self):
        ramp = ronta_model.ramp_input(64, VREF)
        codes = ronta_model.convert(ramp, quiet_parameters(), np.random.default_rng(1))
        dnl, inl = ronta_model.histogram_linearity(codes)
        self.assertLess(np.abs(dnl).max(), 0.05)
        self.assertLess(np.abs(inl).max(), 0.05)


# ==============================================================================
# Digits and correction
# ==============================================================================

class Correction(unittest.TestCase):

    def test_digit_values(self):
        self.assertEqual(list(ronta_model.digit([1, 0, 0, 1], [1, 1, 0, 0])), [1, 0, -1, 0])

    def test_hand_computed_streams(self):
        streams = {
            (0, 0, 0, 0, 0, 0, 0, 0, 0, 1): 512,
            (0, 0, 0, 0, 0, 0, 0, 0, 0, -1): 511,
            (1, 0, 0, 0, 0, 0, 0, 0, 0, -1): 767,
            (1, -1, 0, 0, 0, 0, 0, 0, 0, 1): 640,
            (0, 1, 1, -1, 0, 0, 0, 0, 1, -1): 672,
            (1, 1, 1, 1, 1, 1, 1, 1, 1, 1): 1023,
            (-1, -1, -1, -1, -1, -1, -1, -1, -1, -1): 0,
        }
        for digits, code in streams.items():
            self.assertEqual(int(ronta_model.correct([digits])[0]), code, digits)

    def test_saturation(self):
        self.assertEqual(list(ronta_model.output_code([-1100, -1025, 1023, 1100])), [0, 0, 1023, 1023])

    def test_full_scale_inputs(self):
        codes = ronta_model.convert(np.array([-0.6, -0.5, 0.4999, 0.6]), quiet_parameters(), np.random.default_rng(1))
        self.assertEqual(list(codes), [0, 0, 1023, 1023])


# ==============================================================================
# Bench parsing
# ==============================================================================

def run_folders(top):
    """Run folders of two benches at one corner, laid out as a sign-off lays them out."""
    runs = [Path(top, "spec", name, "typical") for name in ("adc", "agreement")]
    for run in runs:
        run.mkdir(parents=True)
    return runs


class BenchOutput(unittest.TestCase):

    def test_figures_read(self):
        text = "gain_error_pct = 1.5e-01\nloop_crossover_hz   =  2.755089e+07\nloop_crossover_hz = 2.7550890000e+07\n"
        figures = bench.read_figures(text, ["gain_error_pct", "loop_crossover_hz"])
        self.assertEqual(figures, {"gain_error_pct": 0.15, "loop_crossover_hz": 2.755089e7})

    def test_missing_figure_fails(self):
        with self.assertRaises(bench.SimulationError):
            bench.read_figures("loop_gain_db = 61.2\n", ["loop_gain_db", "loop_crossover_hz"])

    def test_garbled_figure_fails(self):
        with self.assertRaises(bench.SimulationError):
            bench.read_figures("loop_gain_db = 6.1e+0l\nloop_crossover_hz = nan\n", ["loop_gain_db"])
        with self.assertRaises(bench.SimulationError):
            bench.read_figures("loop_crossover_hz = nan\n", ["loop_crossover_hz"])

    def test_failed_simulation_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            corner = {"dir": folder}
            deck = "stopped deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet x = nosuchvector\nprint x\n.endc\n.end\n"
            with self.assertRaises(bench.SimulationError):
                bench.simulate("broken", deck, corner, ["x"])

    def test_corner_and_input(self):
        environment = {f"SIGNOFF_{name}": "1" for name in ["CORNER", "VDD", "TEMP", "VREFP", "VREFN", "VCM",
                                                            "DIR", "HEADER", "NETLIST"]}
        with self.assertRaises(bench.SimulationError):
            adc.corner_and_input(environment)
        environment["SIGNOFF_VIN_MV"] = "-312"
        corner, vin_mv = adc.corner_and_input(environment)
        self.assertEqual((corner["vdd"], vin_mv), (1.0, -312.0))
        environment["SIGNOFF_VIN_MV"] = "-3l2"
        with self.assertRaises(bench.SimulationError):
            adc.corner_and_input(environment)

    def test_deck_digest_follows_content_not_path(self):
        with tempfile.TemporaryDirectory() as top:
            first, second = Path(top, "one"), Path(top, "two")
            for folder, comment in ((first, "* cells of bench adc"), (second, "* cells of bench agreement")):
                folder.mkdir()
                (folder / "cells.spice").write_text(f"{comment}\nr1 a 0 1k\n")
            deck = "title\n.include {}/cells.spice\n.end\n"
            same = [bench.deck_digest(deck.format(folder), folder) for folder in (first, second)]
            self.assertEqual(same[0], same[1])
            (second / "cells.spice").write_text("* cells of bench agreement\nr1 a 0 2k\n")
            self.assertNotEqual(same[0], bench.deck_digest(deck.format(second), second))
            with self.assertRaises(bench.SimulationError):
                bench.deck_digest("title\n.include ./missing.spice\n.end\n", first)

    def test_identical_decks_run_once(self):
        deck = "shared deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet x = v(a)*2\nprint x\nrusage time\n.endc\n.end\n"
        with tempfile.TemporaryDirectory() as top:
            runs = run_folders(top)
            first = bench.simulate("double", deck, {"dir": str(runs[0])}, ["x"])
            second = bench.simulate("double", deck, {"dir": str(runs[1])}, ["x"])
            self.assertEqual((first["x"], second["x"]), (2.0, 2.0))
            self.assertEqual(second["folder"].resolve(), runs[0].resolve())
            self.assertEqual(second["cpu_s"], 0.0)
            self.assertFalse((runs[1] / "double.sp").exists())
            other = bench.simulate("double", deck.replace("v1 a 0 1", "v1 a 0 3"), {"dir": str(runs[1])}, ["x"])
            self.assertEqual((other["x"], other["folder"].resolve()), (6.0, runs[1].resolve()))

    def test_failure_is_shared(self):
        deck = "stopped deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet x = nosuchvector\nprint x\n.endc\n.end\n"
        with tempfile.TemporaryDirectory() as top:
            runs = run_folders(top)
            for run in runs:
                with self.assertRaises(bench.SimulationError):
                    bench.simulate("broken", deck, {"dir": str(run)}, ["x"])
            self.assertFalse((runs[1] / "broken.sp").exists())

    def test_residue_parameters(self):
        # An ideal stage with gain 2 (1 - 0.1%), reference error 0.2% and 0.3 mV of output offset
        gain, reference, offset = 2 * (1 - 1e-3), 1e-3 * (1 + 0.002 - 1e-3), 0.3e-3
        figures = {"s0_a": 0.24, "s0_b": -0.24}
        before = {"a": 0.24, "b": -0.24}
        for step in range(1, 5):
            for side, sign in (("a", 1), ("b", -1)):
                digit = 0 if step == 1 else sign
                vr = 0.4995
                after = gain * before[side] - digit * vr * reference / 1e-3 + offset
                figures[f"r{step}_{side}"] = after
                if step > 1:
                    figures[f"vr{step}_{side}"] = vr
                before[side] = after
        found = bench.residue_parameters(figures, tau=1e-9, settle_time=62e-9)
        self.assertAlmostEqual(found["gain_error"], 2 / gain - 1, places=9)
        self.assertAlmostEqual(found["dac_error"], reference / 1e-3 * (2 / gain) - 1, places=9)
        self.assertAlmostEqual(found["opamp_offset"], offset / 2, places=9)


if __name__ == "__main__":
    unittest.main()
