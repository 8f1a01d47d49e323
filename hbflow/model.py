"""Runs of the real-number model in Icarus: `step` prints t_settle_ns, `sine` prints sfdr_db.

A failure of the compiler, the simulator or the parsing exits non-zero and prints no figure.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np


ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "housebias.sv"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
TIMEOUT_S = 600
ICARUS_MAJOR = 13


class ModelError(RuntimeError):
    """The model could not be built or run, or printed something that cannot be read."""


# compile and run

def icarus_version():
    """The major version of the iverilog on the path; the model is written for Icarus 13."""
    try:
        done = subprocess.run(["iverilog", "-V"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise ModelError("iverilog is not installed") from None
    match = re.search(r"Icarus Verilog version (\d+)", done.stdout)
    if not match:
        raise ModelError(f"iverilog -V printed no version: {done.stdout[:200]!r}")
    return int(match.group(1))


def compile_bench(bench, folder):
    """iverilog -g2012 of the model and model/BENCH.sv into FOLDER/BENCH.vvp."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if icarus_version() < ICARUS_MAJOR:
        raise ModelError(f"iverilog {icarus_version()} on the path: the model needs Icarus {ICARUS_MAJOR} or later")
    image = folder / f"{bench}.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), str(MODEL), str(ROOT / "model" / f"{bench}.sv")]
    _run(command, folder)
    return image


def run_bench(image, params, folder, plusargs=()):
    """vvp of a compiled bench with +params=PARAMS; its standard output."""
    params = Path(params).resolve()
    if not params.is_file():
        raise ModelError(f"{params}: no such parameter file")
    return _run(["vvp", "-n", str(image), f"+params={params}", *plusargs], folder)


def _run(command, folder):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise ModelError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"{command[0]} ran over {TIMEOUT_S} s") from None
    output = done.stdout + done.stderr
    (Path(folder) / f"{Path(command[0]).name}.log").write_text(output)
    if done.returncode != 0 or re.search(r"\b(FATAL|ERROR)\b|error:", output):
        raise ModelError(f"{' '.join(command)} failed (exit {done.returncode}):\n{output.strip()}")
    return done.stdout


def figures(text):
    """The `name = number` lines of a bench's output."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise ModelError(f"not a number: {line!r}") from None
    return found


def _require(found, *names):
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"the bench printed no {', '.join(missing)}")
    return [found[name] for name in names]


# step

def step(params, folder, fclk=None):
    """Figures of model/tb_step.sv; t_settle_ns is the worse of its two steps."""
    plusargs = [] if fclk is None else [f"+fclk={fclk:.9g}"]
    found = figures(run_bench(compile_bench("tb_step", folder), params, folder, plusargs))
    worst, rise, fall, rise_v, fall_v = _require(found, "t_settle_ns", "t_settle_rise_ns", "t_settle_fall_ns",
                                                 "held_rise_v", "held_fall_v")
    if not (rise_v > 0 > fall_v):
        raise ModelError(f"the steps hold {rise_v} V and {fall_v} V: expected one positive and one negative")
    if abs(worst - max(rise, fall)) > 1e-6:
        raise ModelError(f"t_settle_ns = {worst} is not the worse of {rise} and {fall}")
    return found


def t_settle_error_pct(t_model, t_transistor):
    """100 |t_model - t_transistor| / t_transistor."""
    if not t_transistor > 0:
        raise ValueError(f"transistor settling time {t_transistor} is not positive")
    return 100.0 * abs(t_model - t_transistor) / t_transistor


# sine

def read_record(path):
    """The held samples that tb_sine writes: time and value a line."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: cannot be read: {error}") from None
    times, values = [], []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            time, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise ModelError(f"{path}:{number}: expected 'time value': {line!r}") from None
        times.append(time)
        values.append(value)
    times, values = np.array(times), np.array(values)
    if len(values) == 0 or not np.all(np.isfinite(values)) or np.any(np.diff(times) <= 0):
        raise ModelError(f"{path}: empty, not finite or not in time order")
    return times, values


def power_spectrum(values):
    """|X(k)|^2 of a coherent record, no window, bins 0..N/2."""
    return np.abs(np.fft.rfft(np.asarray(values, float))) ** 2


def sfdr_db(values, cycles=None):
    """Fundamental bin against the largest other bin, DC excluded."""
    power = power_spectrum(values)
    fundamental = int(np.argmax(power[1:])) + 1
    if cycles is not None and fundamental != cycles:
        raise ModelError(f"largest bin {fundamental}, expected the fundamental at bin {cycles}")
    others = power.copy()
    others[0] = 0.0
    others[fundamental] = 0.0
    if not others.max() > 0:
        raise ModelError("no spur at all: the record is a bare sine")
    return 10.0 * np.log10(power[fundamental] / others.max())


def harmonic_dbc(values, cycles, order):
    """The order-th harmonic (aliased into 0..N/2) against the fundamental at bin cycles."""
    power = power_spectrum(values)
    count = len(values)
    alias = (order * cycles) % count
    alias = min(alias, count - alias)
    return 10.0 * np.log10(power[alias] / power[cycles])


def sine(params, folder, fclk=None, samples=4096, cycles=127, amplitude=0.19):
    """Figures of model/tb_sine.sv: sfdr_db and the record's output amplitude."""
    folder = Path(folder)
    record = folder / "sine_record.txt"
    if record.exists():
        record.unlink()
    plusargs = [f"+out={record}", f"+samples={samples}", f"+cycles={cycles}", f"+amplitude={amplitude:.9g}"]
    if fclk is not None:
        plusargs.append(f"+fclk={fclk:.9g}")
    found = figures(run_bench(compile_bench("tb_sine", folder), params, folder, plusargs))
    printed_samples, printed_cycles = _require(found, "samples", "cycles")
    times, values = read_record(record)
    if len(values) != printed_samples or printed_samples != samples or printed_cycles != cycles:
        raise ModelError(f"{record}: {len(values)} samples of {printed_cycles:g} cycles, expected {samples} of {cycles}")
    return {
        "sfdr_db": sfdr_db(values, cycles),
        "hd3_dbc": harmonic_dbc(values, cycles, 3),
        "amplitude_v": 2.0 * np.sqrt(power_spectrum(values)[cycles]) / samples,
        "values": values,
    }


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m hbflow.model")
    parser.add_argument("bench", choices=["step", "sine"])
    parser.add_argument("params")
    parser.add_argument("folder")
    parser.add_argument("--fclk", type=float)
    parser.add_argument("--samples", type=int, default=4096)
    parser.add_argument("--cycles", type=int, default=127)
    parser.add_argument("--amplitude", type=float, default=0.19)
    arguments = parser.parse_args(argv)
    try:
        if arguments.bench == "step":
            found = step(arguments.params, arguments.folder, arguments.fclk)
            names = ["t_settle_ns", "t_settle_rise_ns", "t_settle_fall_ns", "held_rise_v", "held_fall_v"]
        else:
            found = sine(arguments.params, arguments.folder, arguments.fclk, arguments.samples, arguments.cycles,
                         arguments.amplitude)
            names = ["sfdr_db", "hd3_dbc", "amplitude_v"]
    except (ModelError, ValueError) as error:
        print(f"hbflow.model {arguments.bench}: {error}", file=sys.stderr)
        return 1
    for name in names:
        print(f"{name} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
