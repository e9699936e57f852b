# ==============================================================================
# test_read_dout.py  Code reading at DVALID on known waveforms
# ==============================================================================

import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))
import read_dout  # noqa: E402

VDD = 1.2


def waves(name):
    return read_dout.load(CASES / name)


class Codes(unittest.TestCase):

    def test_known_sequence(self):
        codes = [code for _, code, _ in read_dout.read_codes(waves("dout_codes.txt"), VDD)]
        self.assertEqual(codes, [512, 3, 1000, 1023, 0])

    def test_strobe_times(self):
        times = [time for time, _, _ in read_dout.read_codes(waves("dout_codes.txt"), VDD)]
        for found, expected in zip(times, [0.5e-6 + k * 2e-6 for k in range(5)]):
            self.assertAlmostEqual(found, expected + 0.1e-9, delta=0.05e-9)

    def test_setup_half_a_cycle(self):
        setups = [setup for _, _, setup in read_dout.read_codes(waves("dout_codes.txt"), VDD)]
        self.assertAlmostEqual(setups[1] * 1e9, 83.33, delta=0.2)

    def test_short_setup_is_reported(self):
        figures = read_dout.convert(waves("dout_setup_short.txt"), VDD, 0.0, 0.5, 5)
        self.assertAlmostEqual(figures["dout_setup_ns"], 20.0, delta=0.2)
        self.assertLess(figures["dout_setup_ns"], read_dout.SETUP_MIN_NS)

    def test_code_read_at_rising_edge_not_falling(self):
        codes = [code for _, code, _ in read_dout.read_codes(waves("dout_late_change.txt"), VDD)]
        self.assertEqual(codes, [512, 3, 1000, 1023, 0])

    def test_second_conversion_judged(self):
        figures = read_dout.convert(waves("dout_codes.txt"), VDD, -0.497, 0.5, 2)
        self.assertEqual((figures["code"], figures["ideal_code"], figures["code_error_lsb"]), (3, 3, 0))
        figures = read_dout.convert(waves("dout_codes.txt"), VDD, 0.0, 0.5, 3)
        self.assertEqual(figures["code_error_lsb"], 488)


class IdealCode(unittest.TestCase):

    def test_known_codes(self):
        self.assertEqual(read_dout.ideal_code(0.0, 0.5), 512)
        self.assertEqual(read_dout.ideal_code(-0.131, 0.5), 377)
        self.assertEqual(read_dout.ideal_code(0.372, 0.5), 892)
        self.assertEqual(read_dout.ideal_code(-0.012, 0.5), 499)
        self.assertEqual(read_dout.ideal_code(0.007, 0.5), 519)

    def test_saturates_without_wrapping(self):
        self.assertEqual(read_dout.ideal_code(0.5, 0.5), 1023)
        self.assertEqual(read_dout.ideal_code(0.7, 0.5), 1023)
        self.assertEqual(read_dout.ideal_code(-0.7, 0.5), 0)


class Wake(unittest.TestCase):

    def test_worst_release_in_both_orders(self):
        for name in ("wake_late_second.txt", "wake_late_first.txt"):
            figures = read_dout.wake(waves(name), VDD, 0.5)
            self.assertAlmostEqual(figures["first_code_us"], 1.92, delta=0.001, msg=name)

    def test_wrong_first_code_waits_for_the_next(self):
        figures = read_dout.wake(waves("wake_first_code_wrong.txt"), VDD, 0.5)
        self.assertAlmostEqual(figures["first_code_us"], 3.75, delta=0.001)

    def test_release_without_valid_code_fails(self):
        with self.assertRaises(read_dout.WaveformError):
            read_dout.wake(waves("wake_no_valid_code.txt"), VDD, 0.5)


class BadInput(unittest.TestCase):

    def test_missing_strobe_fails(self):
        with self.assertRaises(read_dout.WaveformError):
            read_dout.convert(waves("dout_one_strobe.txt"), VDD, 0.0, 0.5, 2)

    def test_garbled_and_ragged_files_fail(self):
        for name in ("dout_garbled.txt", "dout_ragged.txt", "no_such_file.txt"):
            with self.assertRaises(read_dout.WaveformError, msg=name):
                read_dout.load(CASES / name)

    def test_missing_column_fails(self):
        columns = waves("dout_codes.txt")
        del columns["v(dout4)"]
        with self.assertRaises(read_dout.WaveformError):
            read_dout.read_codes(columns, VDD)

    def test_command_line_fails_on_bad_input(self):
        script = ROOT / "benches/read_dout.py"
        for name in ("dout_garbled.txt", "dout_one_strobe.txt"):
            done = subprocess.run([sys.executable, script, "convert", "--waves", CASES / name, "--vdd", "1.2",
                                   "--vin-mv", "0", "--vrefp", "0.85", "--vrefn", "0.35"], capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0, name)
            self.assertNotIn("code_error_lsb", done.stdout)

    def test_command_line_fails_without_conditions(self):
        done = subprocess.run([sys.executable, ROOT / "benches/read_dout.py", "convert", "--waves", CASES / "dout_codes.txt"],
                              capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
        self.assertNotEqual(done.returncode, 0)

    def test_command_line_prints_figures(self):
        done = subprocess.run([sys.executable, ROOT / "benches/read_dout.py", "convert", "--waves", CASES / "dout_codes.txt",
                               "--vdd", "1.2", "--vin-mv", "-497", "--vrefp", "0.85", "--vrefn", "0.35"],
                              capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("code_error_lsb = 0", done.stdout)


if __name__ == "__main__":
    unittest.main()
