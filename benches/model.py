#!/usr/bin/env python3
# ==============================================================================
# model.py  Block runs at one corner, then the converter model
# ==============================================================================

import fcntl
import hashlib
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import budget  # noqa: E402
import ronta_model  # noqa: E402

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILED_RUN = re.compile(r"timestep too small|simulation\(s\) aborted|doAnalyses:|error on line|fatal error|"
                        r"no such vector|cannot recover|^\s*error\b", re.IGNORECASE | re.MULTILINE)
CPU = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")
INCLUDED = re.compile(r'^\s*\.(?:include|lib)\s+"?([^\s"]+)', re.IGNORECASE | re.MULTILINE)
LOCAL_FILE = re.compile(r'"(\./[^"]+)"')
MODEL_SEED = 2024
SINE_CODES = 4096
RAMP_CODES_PER_BIN = 64


class SimulationError(Exception):
    pass


# ==============================================================================
# Corner and decks
# ==============================================================================

def corner_from_environment(environment=os.environ):
    names = ["CORNER", "VDD", "TEMP", "VREFP", "VREFN", "VCM", "DIR", "HEADER", "NETLIST"]
    missing = [name for name in names if not environment.get(f"SIGNOFF_{name}")]
    if missing:
        raise SimulationError("no value for " + ", ".join(f"SIGNOFF_{name}" for name in missing))
    corner = {name.lower(): environment[f"SIGNOFF_{name}"] for name in names}
    for name in ["vdd", "temp", "vrefp", "vrefn", "vcm"]:
        corner[name] = float(corner[name])
    return corner


def subcircuits(text):
    """{name: text} of every .subckt in a netlist."""
    found, name, lines = {}, None, []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name, lines = words[1].lower(), []
        if name is not None:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                found.setdefault(name, "\n".join(lines))
                name = None
    return found


def kit_cells(body, netlist_text):
    """Standard cells that a deck body uses and the netlist does not define."""
    wanted = set(re.findall(r"\b(sg13g2_[a-z0-9_]+)\b", body.lower()))
    missing = sorted(wanted - set(subcircuits(netlist_text)))
    if not missing:
        return ""
    library = subcircuits(KIT_CELLS.read_text())
    unknown = [name for name in missing if name not in library]
    if unknown:
        raise SimulationError("the kit has no cell " + ", ".join(unknown))
    return "\n".join(library[name] for name in missing)


def bench_body(path):
    """Title and body of a project deck, without its includes of the circuits."""
    lines = Path(path).read_text().splitlines()
    body = []
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            target = words[1]
            if "circuits/" in target:
                continue
            line = f".include {(Path(path).parent / target).resolve()}"
        body.append(line)
    return lines[0], "\n".join(body)


def circuit_body(name):
    """A parent level of the circuits (sub_adc, ronta) without its includes."""
    lines = (ROOT / "circuits" / name).read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def compose(title, body, corner):
    netlist = Path(corner["netlist"]).read_text()
    return "\n".join([title, f".include {corner['header']}", f".include {corner['netlist']}",
                      kit_cells(body, netlist), body, ""])


def read_figures(text, names):
    """Values printed as name = number, the last of each; every name must be there and finite."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                values[match.group(1).lower()] = math.nan
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError("no figure " + ", ".join(missing))
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise SimulationError("figure not finite: " + ", ".join(bad))
    return {name: values[name] for name in names}


def deck_digest(text, folder):
    """Digest of a deck in which every included or local file stands for its content, not its path.

    Comment lines of an included netlist are left out, as no simulation reads them.
    """
    folder = Path(folder)

    def digest_of(match, statements_only):
        path = Path(match.group(1))
        file = path if path.is_absolute() else folder / path
        if not file.is_file():
            raise SimulationError(f"the deck names {match.group(1)}, which is not a file")
        content = file.read_bytes()
        if statements_only:
            content = b"\n".join(line for line in content.splitlines() if not line.lstrip().startswith(b"*"))
        return match.group(0).replace(match.group(1), hashlib.sha256(content).hexdigest())

    text = INCLUDED.sub(lambda match: digest_of(match, True), text)
    text = LOCAL_FILE.sub(lambda match: digest_of(match, False), text)
    return hashlib.sha256(text.encode()).hexdigest()


def shared_folder(corner):
    """The sign-off's folder for shared runs, or None outside a sign-off's spec/BENCH/RUN layout."""
    run = Path(corner["dir"]).resolve()
    if run.parents[1].name != "spec":
        return None
    return run.parents[2] / "shared_runs"


def run_deck(name, text, corner):
    """Simulate one deck in the corner's folder on one thread; the log's text and an error or None."""
    folder = Path(corner["dir"])
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    log_text = log.read_text(errors="replace")
    failure = FAILED_RUN.search(log_text)
    if result.returncode != 0 or failure:
        reason = failure.group(0) if failure else f"exit status {result.returncode}"
        return log_text, f"{name}: {reason} (see {log})"
    return log_text, None


def simulate(name, text, corner, names):
    """Run one deck and read its figures, with its CPU time and the folder that holds its files.

    A deck that another bench of the same sign-off has already simulated, with
    the same text and the same included files, is not simulated again. Its
    figures, log and files are read from the folder where it ran, and its CPU
    time here is zero.
    """
    shared = shared_folder(corner)
    if shared is None:
        log_text, error = run_deck(name, text, corner)
        ran_in, cpu_here = Path(corner["dir"]), True
    else:
        shared.mkdir(exist_ok=True)
        key = deck_digest(text, corner["dir"])
        with open(shared / f"{key}.lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            record = shared / f"{key}.json"
            if record.is_file():
                earlier = json.loads(record.read_text())
                ran_in, error, cpu_here = Path(earlier["folder"]), earlier["error"], False
                log_text = (ran_in / f"{earlier['name']}.log").read_text(errors="replace")
                (Path(corner["dir"]) / f"{name}.log").write_text(
                    f"* not simulated here: the same deck ran in {ran_in} as {earlier['name']}\n")
            else:
                log_text, error = run_deck(name, text, corner)
                ran_in, cpu_here = Path(corner["dir"]), True
                record.write_text(json.dumps({"folder": str(ran_in), "name": name, "error": error}))
    if error:
        raise SimulationError(error)
    try:
        figures = read_figures(log_text, names)
    except SimulationError as error:
        raise SimulationError(f"{name}: {error} (see {ran_in / (name + '.log')})") from None
    seconds = CPU.findall(log_text)
    figures["cpu_s"] = (float(seconds[-1]) if seconds else math.nan) if cpu_here else 0.0
    figures["folder"] = ran_in
    return figures


# ==============================================================================
# Residue step
# ==============================================================================

RESIDUE_PRINTS = ["s0_a", "s0_b"] + [f"{kind}{step}_{side}" for step in range(1, 5) for kind in ("r", "vr")
                                     for side in "ab" if not (kind == "vr" and step == 1)]


def residue_deck(corner):
    title, body = bench_body(ROOT / "benches/residue.sp")
    prints = "\n".join(f"print {name}" for name in RESIDUE_PRINTS)
    body = body.replace("rusage time", prints + "\nrusage time", 1)
    return compose(title, body, corner)


def residue_parameters(figures, tau, settle_time):
    """Effective 1/(A beta), reference error and nulled offset from the two conversions.

    The settling that the loop's time constant predicts is taken out first, so
    that the model does not count it twice."""
    left = math.exp(-settle_time / tau)
    step_input = figures["s0_a"] - figures["s0_b"]
    gain = (figures["r1_a"] - figures["r1_b"]) / step_input / (1 - left)
    gain_error = 2 / gain - 1
    offset = ((figures["r1_a"] + figures["r1_b"]) / 2 - gain * (1 - left) * (figures["s0_a"] + figures["s0_b"]) / 2) / 2
    reference = []
    for step in range(2, 5):
        before = figures[f"r{step - 1}_a"] - figures[f"r{step - 1}_b"]
        after = figures[f"r{step}_a"] - figures[f"r{step}_b"]
        references = figures[f"vr{step}_a"] + figures[f"vr{step}_b"]
        settled = (after - before * left) / (1 - left)
        reference.append((gain * before - settled) / references)
    dac_error = float(np.mean(reference)) * (1 + gain_error) - 1
    return {"gain_error": gain_error, "dac_error": dac_error, "opamp_offset": offset}


# ==============================================================================
# Loop gain and noise of the amplifying configuration
# ==============================================================================

LOOP_CONTROL = """
* noise across the sampling pair's Cs, both sides
esampledp  sampledp  0  bsbp  tbpp  1
esampledn  sampledn  0  bsbn  tbpn  1

.control
op

* differential loop gain, voltage and current injections
alter vprpa acmag = 1
alter vprna acmag = 1
alter vprna acphase = 180
ac dec 20 1k 2g
let vx = (v(opxa) - v(onxa))/2
let vy = (v(outpa) - v(outna))/2
set dv = $curplot
alter vprpa acmag = 0
alter vprna acmag = 0
alter iprpa acmag = 1
alter iprna acmag = 1
alter iprna acphase = 180
ac dec 20 1k 2g
let ip = (i(vprpa) - i(vprna))/2
let tv = -{$dv}.vx / {$dv}.vy
let ti = -ip / (ip + 1)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loopmag = mag(loop)
meas ac loop_crossover_hz when loopmag=1 fall=1
let loop_gain_db = 20*log10(loopmag[0])
print loop_gain_db
print loop_crossover_hz
alter iprpa acmag = 0
alter iprna acmag = 0

* noise that the sampling pair holds of a residue
alter vprpa acmag = 1
noise v(sampledp, sampledn) vprpa dec 20 {noise_start} 10g
let output_noise_v2 = onoise_total^2
print output_noise_v2
rusage time
.endc

.end
"""


def loop_deck(corner, noise_start):
    title, body = bench_body(ROOT / "benches/loop.sp")
    circuit = body[:body.lower().index(".control")]
    return compose(title, circuit + LOOP_CONTROL.replace("{noise_start}", f"{noise_start:g}"), corner)


# ==============================================================================
# Sub-ADC thresholds
# ==============================================================================

THRESHOLD_CONTROL = """
.control
save v(h) v(l) v(vdd) v(refsrcp) v(refsrcn)
op
let span = v(refsrcp) - v(refsrcn)
let supply = v(vdd)
set span = "$&span"
set supply = "$&supply"
setplot new
set search_plot = $curplot
let span = $span
let bracket_low = vector(3)
let bracket_high = vector(3)
let bracket_low[0] = 0
let bracket_high[0] = 0.25
let bracket_low[1] = -0.25
let bracket_high[1] = 0
let bracket_low[2] = -0.125
let bracket_high[2] = 0.125
let found = vector(3)
let search = 0
while search lt 3
  set probe = h
  if search eq 1
    set probe = l
  end
  if search eq 2
    alter vsgn dc = $supply
  end
  let lower = bracket_low[search]
  let upper = bracket_high[search]
  let halving = 0
  while halving lt {halvings}
    let middle = (lower + upper) / 2
    alter vramp dc = $&middle
    tran 0.5n 60n
    let last = length(v(h)) - 1
    let decided = v($probe)[last] gt v(vdd)[0] / 2
    set decided = "$&decided"
    set decision_plot = $curplot
    setplot $search_plot
    destroy $decision_plot
    if $decided
      let upper = middle
    else
      let lower = middle
    end
    let halving = halving + 1
  end
  let found[search] = (lower + upper) / 2
  let search = search + 1
end
let high_threshold_error_mv = 1e3 * (found[0] - span / 4)
let low_threshold_error_mv = 1e3 * (found[1] + span / 4)
let sign_threshold_error_mv = 1e3 * found[2]
print high_threshold_error_mv
print low_threshold_error_mv
print sign_threshold_error_mv
rusage time
.endc

.end
"""


def threshold_deck(corner, halvings):
    title, body = bench_body(ROOT / "benches/sub_adc.sp")
    circuit = circuit_body("sub_adc.sp") + "\n" + body[:body.lower().index(".control")]
    return compose(title, circuit + THRESHOLD_CONTROL.replace("{halvings}", str(halvings)), corner)


# ==============================================================================
# Parameters and figures
# ==============================================================================

def block_runs(corner, residue=True, halvings=7):
    """Model parameters from the block runs of this corner, and the CPU time of each."""
    settle_time = budget.WINDOW - budget.SLEW_AND_DAC
    loop = simulate("loop_noise", loop_deck(corner, ronta_model.NOISE_START), corner,
                    ["loop_gain_db", "loop_crossover_hz", "output_noise_v2"])
    tau = 1 / (2 * math.pi * loop["loop_crossover_hz"])
    thresholds = simulate("thresholds", threshold_deck(corner, halvings), corner,
                          ["high_threshold_error_mv", "low_threshold_error_mv", "sign_threshold_error_mv"])
    parameters = ronta_model.default_parameters(vref=corner["vrefp"] - corner["vrefn"], temperature=corner["temp"])
    parameters.update({
        "tau": tau,
        "settle_time": settle_time,
        "loop_gain_db": loop["loop_gain_db"],
        "residue_noise": loop["output_noise_v2"],
        "pair_noise": 0.0,
        "threshold_high": 1e-3 * thresholds["high_threshold_error_mv"],
        "threshold_low": 1e-3 * thresholds["low_threshold_error_mv"],
        "threshold_sign": 1e-3 * thresholds["sign_threshold_error_mv"],
    })
    cpu = {"loop_noise": loop["cpu_s"], "thresholds": thresholds["cpu_s"]}
    if residue:
        steps = simulate("residue", residue_deck(corner), corner, RESIDUE_PRINTS)
        parameters.update(residue_parameters(steps, tau, settle_time))
        cpu["residue"] = steps["cpu_s"]
    else:
        parameters["gain_error"] = 1 / budget.db_to_ratio(loop["loop_gain_db"])
    return parameters, cpu


PARAMETER_UNITS = [
    ("gain_error", "pct", 100), ("dac_error", "pct", 100), ("loop_gain_db", "", 1), ("tau", "ns", 1e9),
    ("settle_time", "ns", 1e9), ("opamp_offset", "mv", 1e3), ("offset_sigma", "mv", 1e3),
    ("threshold_high", "mv", 1e3), ("threshold_low", "mv", 1e3), ("threshold_sign", "mv", 1e3),
    ("comparator_sigma", "mv", 1e3), ("unit_sigma", "pct", 100), ("residue_noise", "nv2", 1e9),
    ("pair_noise", "nv2", 1e9), ("input_noise", "nv2", 1e9),
]


def figure_lines(parameters, figures, cpu):
    lines = ["* model figures, behavioural model on parameters from this corner's block runs (schematic)"]
    for name in ["sndr_db", "sinad_db", "thd_db", "sfdr_db", "enob", "dnl_max_lsb", "inl_max_lsb"]:
        lines.append(f"{name} = {figures[name]:.6g}")
    lines.append("* model parameters")
    for name, unit, scale in PARAMETER_UNITS:
        label = f"model_{name}_{unit}" if unit else f"model_{name}"
        lines.append(f"{label} = {scale * parameters[name]:.6g}")
    lines.append(f"model_input_noise_total_nv2 = {1e9 * ronta_model.input_noise(parameters):.6g}")
    for name, seconds in cpu.items():
        lines.append(f"{name}_cpu_s = {seconds:.4g}")
    lines.append(f"Total analysis time (seconds) = {sum(cpu.values()):.6g}")
    return lines


def main():
    try:
        corner = corner_from_environment()
        parameters, cpu = block_runs(corner)
    except SimulationError as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    figures = ronta_model.figures(parameters, np.random.default_rng(MODEL_SEED), SINE_CODES, RAMP_CODES_PER_BIN)
    missing = [name for name, value in figures.items() if not math.isfinite(value)]
    if missing:
        print("model.py: model figure not finite: " + ", ".join(missing), file=sys.stderr)
        return 1
    print("\n".join(figure_lines(parameters, figures, cpu)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
