# ==============================================================================
# test_cpu_time.py  Simulation times read from bench run logs
# ==============================================================================

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "signoff"))
import cpu_time  # noqa: E402


def folder_with(logs):
    top = Path(tempfile.mkdtemp())
    for (bench, run), text in logs.items():
        (top / "spec" / bench / run).mkdir(parents=True)
        (top / "spec" / bench / run / "run.log").write_text(text)
    return top


class Times(unittest.TestCase):

    def test_last_time_of_each_run(self):
        top = folder_with({
            ("adc", "typical_vin_mv_-12"): "Total analysis time (seconds) = 0.1\nTotal analysis time (seconds) = 470.5\n",
            ("adc", "typical_vin_mv_7"): "Total analysis time (seconds) = 12.25\n",
            ("loop", "slow"): "Total analysis time (seconds) = 3\n",
        })
        times = cpu_time.bench_times(top)
        self.assertEqual(sorted(times), ["adc", "loop"])
        self.assertEqual(sorted(seconds for _, seconds in times["adc"]), [12.25, 470.5])
        self.assertEqual(times["loop"], [("slow", 3.0)])

    def test_fault_runs_are_counted_apart(self):
        top = folder_with({("residue", "slow"): "Total analysis time (seconds) = 40\n"})
        log = top / "faults" / "dac_gate_swap" / "run" / "spec" / "residue" / "fast" / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text("Total analysis time (seconds) = 7.5\n")
        times = cpu_time.bench_times(top)
        self.assertEqual(times["residue"], [("slow", 40.0)])
        self.assertEqual(times["fault dac_gate_swap"], [("fast", 7.5)])

    def test_command_bench_total_is_read(self):
        top = folder_with({("adc", "typical"): "Total analysis time (seconds) = 5\n"})
        run = top / "spec" / "model" / "slow"
        run.mkdir(parents=True)
        (run / "residue.log").write_text("Total analysis time (seconds) = 100\n")
        (run / "command.log").write_text("Total analysis time (seconds) = 8\nTotal analysis time (seconds) = 128\n")
        times = cpu_time.bench_times(top)
        self.assertEqual(times["model"], [("slow", 128.0)])

    def test_run_without_time_is_reported(self):
        top = folder_with({("wake", "fast"): "Error: timestep too small\n"})
        self.assertEqual(cpu_time.bench_times(top), {"wake": [("fast", None)]})
        done = subprocess.run([sys.executable, ROOT / "signoff/cpu_time.py", top], capture_output=True, text=True)
        self.assertIn("1 runs without a CPU time", done.stdout)

    def test_empty_folder_fails(self):
        done = subprocess.run([sys.executable, ROOT / "signoff/cpu_time.py", tempfile.mkdtemp()], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()
