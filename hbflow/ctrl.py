"""The mode logic's command bench: hb_ctrl around the real-number model, and its reset test, in Icarus.

    python3 -m hbflow.ctrl [FOLDER] [--params FILE]

compiles logic/tb_ctrl.sv (hb_ctrl and housebias_model) and logic/tb_ctrl_reset.sv (hb_ctrl alone)
with `iverilog -g2012`, runs each with vvp in FOLDER (default $SIGNOFF_DIR) and prints its figures
as `name = number`: failures, samples and error_max_pct, then reset_unknowns. The model reads the
parameter file FILE (default model/params_tt.txt); paths count from the project's root. A compile
error, a crash, a line of output that is not understood or a figure missing or given twice stops the
command with an error and a non-zero exit, and no figure is printed.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

BENCH = {
    "sources": ["logic/tb_ctrl.sv", "logic/hb_ctrl.sv", "model/housebias.sv"],
    "top": "tb_ctrl",
    "figures": {"samples": int, "error_max_pct": float, "failures": int},
}
RESET_BENCH = {
    "sources": ["logic/tb_ctrl_reset.sv", "logic/hb_ctrl.sv"],
    "top": "tb_ctrl_reset",
    "figures": {"reset_unknowns": int},
}

# vvp's own closing line, and the testbench's report of each failed check (counted in failures)
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\d+[munpf]?s\)$")
FAILURE = re.compile(r"^failure: ")
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# A safety net only: the testbenches end by cycle counts, in about a minute.
TIMEOUT_S = 1200


class BenchError(RuntimeError):
    """The bench did not run to its end, or its output cannot be read."""


def parse(text, figures):
    """The figures of a testbench's output, each given exactly once; any other line is an error."""
    values = {}
    for line in text.splitlines():
        if not line.strip() or FINISH.match(line) or FAILURE.match(line):
            continue
        match = FIGURE.match(line)
        if not match or match.group(1) not in figures:
            raise BenchError(f"line not understood: {line!r}")
        name, value = match.groups()
        if name in values:
            raise BenchError(f"{name} printed twice")
        try:
            values[name] = figures[name](value)
        except ValueError:
            raise BenchError(f"{name} is not a number: {value!r}") from None
    missing = [name for name in figures if name not in values]
    if missing:
        raise BenchError(f"not printed: {', '.join(missing)}")
    return values


def run(command, folder, log):
    """Runs a tool in folder, its output kept in log; a non-zero exit or a time-out is an error."""
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} not found") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} did not end within {TIMEOUT_S} s") from None
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-10:])
        raise BenchError(f"{command[0]} exited with {result.returncode} (see {folder / log}):\n{tail}")
    if "ERROR" in result.stdout + result.stderr:
        raise BenchError(f"{command[0]} reported an error (see {folder / log})")
    return result.stdout


def simulate(bench, folder, plusargs=()):
    """Compiles and runs one testbench; its figures."""
    top = bench["top"]
    sources = [ROOT / source for source in bench["sources"]]
    for source in sources:
        if not source.is_file():
            raise BenchError(f"{source} not found")
    run(["iverilog", "-g2012", "-s", top, "-o", f"{top}.vvp", *map(str, sources)], folder, f"{top}_compile.log")
    output = run(["vvp", "-n", f"{top}.vvp", *plusargs], folder, f"{top}.log")
    return parse(output, bench["figures"])


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m hbflow.ctrl", description=__doc__.split("\n")[0])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--params", default="model/params_tt.txt", help="the model's parameter file")
    args = parser.parse_args(argv)
    if not args.folder:
        sys.exit("error: ctrl: no run folder given and $SIGNOFF_DIR is not set")
    folder = Path(args.folder).resolve()
    params = ROOT / args.params
    try:
        if not params.is_file():
            raise BenchError(f"parameter file {params} not found")
        folder.mkdir(parents=True, exist_ok=True)
        figures = simulate(BENCH, folder, [f"+params={params}"])
        figures |= simulate(RESET_BENCH, folder)
    except BenchError as error:
        sys.exit(f"error: ctrl: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv[1:])
