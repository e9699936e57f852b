#!/usr/bin/env python3
# ==============================================================================
# cpu_time.py  Simulation time of each bench run in a sign-off folder
# ==============================================================================

import re
import sys
from pathlib import Path

# Each bench ends with "rusage time", whose analysis time is the time that
# ngspice spent simulating, netlist parsing aside. A command bench has no
# run.log, and prints the sum over its own simulations last in command.log.
CPU = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")


def run_logs(top, pattern):
    """The log of each run folder under top: run.log, or command.log where a
    command bench ran."""
    logs = []
    for run in sorted(path for path in top.glob(pattern) if path.is_dir()):
        for name in ("run.log", "command.log"):
            if (run / name).is_file():
                logs.append(run / name)
                break
    return logs


def bench_times(folder):
    """{bench: [(run, seconds or None)]} from the run logs under folder/spec and
    of each planted fault under folder/faults, the latter as "fault NAME"."""
    found = {}
    logs = [(log, log.parent.parent.name) for log in run_logs(Path(folder, "spec"), "*/*")]
    logs += [(log, f"fault {log.parents[4].name}") for log in run_logs(Path(folder, "faults"), "*/run/spec/*/*")]
    for log, bench in logs:
        match = CPU.findall(log.read_text(errors="replace"))
        found.setdefault(bench, []).append((log.parent.name, float(match[-1]) if match else None))
    return found


def main():
    if len(sys.argv) != 2:
        print("usage: cpu_time.py SIGNOFF_FOLDER", file=sys.stderr)
        return 2
    times = bench_times(sys.argv[1])
    if not times:
        print(f"cpu_time.py: no run logs under {sys.argv[1]}/spec", file=sys.stderr)
        return 1
    width = max(len(bench) for bench in times)
    print(f"{'bench':<{width}} {'runs':>5} {'cpu_s_total':>12} {'cpu_s_worst':>12}  worst run")
    total = 0.0
    for bench, runs in times.items():
        known = [(seconds, run) for run, seconds in runs if seconds is not None]
        missing = len(runs) - len(known)
        spent = sum(seconds for seconds, _ in known)
        total += spent
        worst = max(known, default=(float("nan"), "none"))
        note = f"  ({missing} runs without a CPU time)" if missing else ""
        print(f"{bench:<{width}} {len(runs):>5} {spent:12.1f} {worst[0]:12.1f}  {worst[1]}{note}")
    print(f"{'all':<{width}} {sum(len(runs) for runs in times.values()):>5} {total:12.1f}  ({total / 60:.1f} CPU-minutes of simulation)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
