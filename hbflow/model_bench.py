"""The command bench `model`: block runs of the transistor netlists, the fit, and the model's figures.

At every corner the loop deck runs once (a short transient of the reference copy for the bias,
the loaded OTA's static transfer and the loop's AC) and the model runs a coherent sine record
(sfdr_db), all at the run's clock. At tt the settle deck runs beside it, and the model's time to
0.1% is set against the transistors' (t_settle_error_pct); at tt and 20 MS/s the speed-change deck
runs too. Elsewhere the load, and away from tt and 20 MS/s the reference's lags, come from the tt
parameter file, model/params_tt.txt: the speed-change deck sets its own clocks, so its lags do not
depend on the run's.
"""

import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import measure, raw
from . import model as hbmodel
from .fit import FCLK_REFERENCE_HZ

ROOT = Path(__file__).resolve().parent.parent
BASE_PARAMS = ROOT / "model" / "params_tt.txt"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")

# the speed-change deck's states (MS/s) and the lag each change gives
SPEEDS = (20, 5, 20, 10, 20)
LAGS = {(20, 5): "tau_slow_us", (5, 20): "tau_fast_us", (20, 10): "tau_mid_us", (10, 20): "tau_fast_from_10_us"}
# The settle deck starts from hb_scref's running state at tt (benches/warm_state.spice): the model
# reads its steps alone, never its start-up.
EXTRA = {"settle": [".param wstart=1"]}


class BenchError(RuntimeError):
    """A block run or a model run failed."""


class Refused(Exception):
    """The loop deck's figures alone lie outside the fit's windows."""

    def __init__(self, measured, count, reason):
        super().__init__(reason)
        self.measured, self.count = measured, count


class Runs:
    """The ngspice processes of one bench, which can be stopped together."""

    def __init__(self):
        self.lock = threading.Lock()
        self.processes = []
        self.stopped = False

    def start(self, command, **options):
        with self.lock:
            if self.stopped:
                return None
            process = subprocess.Popen(command, **options)
            self.processes.append(process)
            return process

    def stop(self):
        with self.lock:
            self.stopped = True
            for process in self.processes:
                if process.poll() is None:
                    process.terminate()


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set")
    return value


def write_deck(body, folder, name, vdd, fclk, header, netlist, extra=()):
    """The deck body behind the corner's header and netlist, as signoff builds its own decks.

    Includes of cells that the netlist defines are dropped; the others point into the project. The
    corner's supply, the run's clock and any extra lines are set again before .end, since the body
    sets its own and ngspice keeps the last."""
    cells = set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I))
    lines = Path(body).read_text().splitlines()
    settings = [f".param vdd={vdd}", f".param fclk={fclk}", *extra]
    out = [lines[0], f".include {header}", *settings, f".include {netlist}"]
    ended = False
    for line in lines[1:]:
        match = re.match(r"^\.include\s+(\S+)", line, re.I)
        if match:
            path = match.group(1)
            if Path(path).stem in cells:
                continue
            line = f".include {ROOT / path}"
        if re.match(r"^\.end\s*$", line, re.I):
            out += settings
            ended = True
        out.append(line)
    if not ended:
        raise BenchError(f"{body}: no .end line")
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join(out) + "\n")
    return deck


def run_deck(deck, folder, runs=None):
    """ngspice in batch mode; an error line or a non-zero exit fails the bench."""
    log = Path(folder) / (Path(deck).stem + ".log")
    with open(log, "w") as handle:
        process = (runs or Runs()).start(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                                         stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
        if process is None:
            raise BenchError(f"{Path(deck).name}: not started, the bench was stopped")
        code = process.wait()
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if code != 0 or errors:
        raise BenchError(f"{deck.name}: ngspice exit {code}; {errors[:3]}")
    return text


def figures(text):
    """The `name = number` lines of a log (the last of each name)."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def transfer(folder):
    """The OTA's swept transfer as two columns (Vout, Vid), from the loop deck's two open-loop half sweeps.

    The tails where the output has clipped (|Vout| over 0.65 V) are left out; what remains must
    rise with Vid, reach +-0.4 V and have no gap over 0.05 V."""
    rows = []
    for name in ("transfer_down.txt", "transfer_up.txt"):
        path = Path(folder) / name
        if not path.exists():
            raise BenchError(f"{path} was not written")
        lines = [line.split() for line in path.read_text().splitlines()[1:] if line.strip()]
        if len(lines) < 10 or any(len(line) != 3 for line in lines):
            raise BenchError(f"{path}: expected three columns and at least ten rows")
        rows.extend(lines)
    table = np.array(rows, float)
    vid, vout = table[:, 2], table[:, 1]
    _, unique = np.unique(vid, return_index=True)
    vid, vout = vid[unique], vout[unique]
    inside = np.abs(vout) <= 0.65
    vid, vout = vid[inside], vout[inside]
    if len(vout) < 10 or np.any(np.diff(vout) <= 0):
        raise BenchError(f"{folder}: the output does not rise with the input over the {len(vout)} points inside 0.65 V")
    if vout[0] > -0.4 or vout[-1] < 0.4 or np.max(np.diff(vout)) > 0.05:
        raise BenchError(f"{folder}: the sweep reaches {vout[0]:.3f} to {vout[-1]:.3f} V, "
                         f"with gaps up to {np.max(np.diff(vout)):.3f} V")
    out = Path(folder) / "ota_transfer.txt"
    np.savetxt(out, np.column_stack((vout, vid)), fmt="%.9e")
    return out


def speed_change(folder, window=200e-9):
    """The reference's lag after each change of the speed-change deck, from 200 ns window means of IREF."""
    path = Path(folder) / "speed_change.raw"
    plots = [plot for plot in raw.read(path) if plot.name.lower().startswith("transient")]
    if len(plots) != 1:
        raise BenchError(f"{path}: expected one transient plot, found {len(plots)}")
    plot = plots[0]
    t = plot.scale
    speeds = np.where(plot["v(sel1)"] > 0.5, 20, np.where(plot["v(sel0)"] > 0.5, 10, 5))
    changes = np.nonzero(np.diff(speeds))[0]
    order = [int(speeds[0])] + [int(speeds[k + 1]) for k in changes]
    if tuple(order) != SPEEDS:
        raise BenchError(f"{path}: the deck ran at {order} MS/s, expected {list(SPEEDS)}")

    switches = [(t[k] + t[k + 1]) / 2 for k in changes]
    edges = np.arange(0.0, t[-1], window)
    ends, means = edges[1:], measure.period_means(t, np.abs(plot["i(vl)"]), edges)
    bounds = [0.0, *switches, t[-1]]
    lags = {}
    for index, switch in enumerate(switches):
        inside = (ends > bounds[index]) & (ends <= bounds[index + 2])
        before, after = SPEEDS[index], SPEEDS[index + 1]
        lags[LAGS[before, after]] = 1e6 * measure.lag_time(ends[inside], means[inside], switch, after / before)
    return lags


def decks(corner, fclk):
    """The transistor decks of a run, longest first: the speed-change deck at tt and 20 MS/s, the
    settle deck at tt, and the loop deck everywhere."""
    chosen = {}
    if corner == "tt" and fclk == FCLK_REFERENCE_HZ:
        chosen["speed_change"] = ROOT / "benches" / "speed_change.sp"
    if corner == "tt":
        chosen["settle"] = ROOT / "benches" / "settle.sp"
    chosen["loop"] = ROOT / "benches" / "loop.sp"
    return chosen


def block_runs(folder, corner, vdd, fclk, header, netlist):
    """The transistor runs of this corner, all at once, and their figures for the fit.

    Where the loop deck's figures already lie outside the fit's windows, the other decks are
    stopped and Refused is raised: the fit would refuse the block whatever they gave."""
    chosen = decks(corner, fclk)
    paths = {name: write_deck(body, folder, name, vdd, fclk, header, netlist, EXTRA.get(name, ()))
             for name, body in chosen.items()}
    runs = Runs()
    with ThreadPoolExecutor(len(paths)) as pool:
        started = {name: pool.submit(run_deck, path, folder, runs) for name, path in paths.items()}
        try:
            loop = figures(started["loop"].result())
            missing = [name for name in ("ugf_mhz", "pm_deg", "beta", "itail_ua") if name not in loop]
            if missing:
                raise BenchError(f"the loop deck printed no {', '.join(missing)}")
            measured = {name: loop[name] for name in ("ugf_mhz", "pm_deg", "beta", "itail_ua")}
            table = transfer(folder)
            if len(paths) > 1:
                outside, reason = loop_windows(folder, corner, fclk, measured, table)
                if outside:
                    raise Refused(measured, outside, reason)
            for run in started.values():
                run.result()
        except BaseException:
            runs.stop()
            raise
    if "settle" in chosen:
        measured.update(measure.step_timing(folder))
    if "speed_change" in chosen:
        measured.update(speed_change(folder))
    return measured, table


def loop_windows(folder, corner, fclk, measured, table):
    """The count of parameters outside the fit's windows, and the fit's reason, from the loop deck's
    figures with the tt parameter file standing in for the other decks'."""
    path = Path(folder) / "measured_loop.txt"
    path.write_text("".join(f"{name} = {value:.9g}\n" for name, value in measured.items()))
    fit = ["-m", "hbflow.fit", "--corner", corner, "--fclk", repr(fclk), "--measured", str(path),
           "--transfer", str(table), "--base", str(BASE_PARAMS), "--out", str(Path(folder) / "params_loop.txt")]
    result = subprocess.run([sys.executable, *fit], cwd=ROOT, capture_output=True, text=True)
    (Path(folder) / "fit_loop.log").write_text(result.stdout + result.stderr)
    outside = figures(result.stdout).get("fit_outside")
    if outside is None:
        raise BenchError(f"hbflow.fit on the loop deck printed no fit_outside: {result.stderr.strip()[-400:]}")
    return int(outside), result.stderr.strip()[-400:]


def python(*args, folder):
    result = subprocess.run([sys.executable, *args], cwd=ROOT, capture_output=True, text=True)
    (Path(folder) / f"{args[1].split('.')[-1]}_{args[2] if len(args) > 2 else ''}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(args[:3])}: {result.stderr.strip()[-400:]}")
    return figures(result.stdout)


def main():
    folder = Path(_environment("SIGNOFF_DIR"))
    corner = _environment("SIGNOFF_CORNER")
    vdd = float(_environment("SIGNOFF_VDD"))
    fclk = float(_environment("SIGNOFF_FCLK"))
    header, netlist = _environment("SIGNOFF_HEADER"), _environment("SIGNOFF_NETLIST")

    try:
        measured, table = block_runs(folder, corner, vdd, fclk, header, netlist)
    except Refused as refusal:
        for name, value in refusal.measured.items():
            print(f"{name} = {value:.6g}")
        print(f"fit_outside = {refusal.count}")
        print(f"model: the loop deck's figures lie outside the fit's windows, so the other decks were stopped and "
              f"no model figure follows: {refusal}", file=sys.stderr)
        return
    (folder / "measured.txt").write_text("".join(f"{name} = {value:.9g}\n" for name, value in measured.items()))
    for name, value in measured.items():
        print(f"{name} = {value:.6g}")

    params = folder / "params.txt"
    fit = ["-m", "hbflow.fit", "--corner", corner, "--fclk", repr(fclk), "--measured", str(folder / "measured.txt"),
           "--transfer", str(table), "--out", str(params)]
    if "speed_change" not in decks(corner, fclk):
        fit += ["--base", str(BASE_PARAMS)]
    # A refusal for parameters outside their windows is the block's fault (design review M3): its
    # count is printed for row model_fit and no model figure follows. Any other refusal fails the bench.
    result = subprocess.run([sys.executable, *fit], cwd=ROOT, capture_output=True, text=True)
    (folder / "fit_.log").write_text(result.stdout + result.stderr)
    outside = figures(result.stdout).get("fit_outside")
    if outside is None:
        raise BenchError(f"hbflow.fit printed no fit_outside: {result.stderr.strip()[-400:]}")
    print(f"fit_outside = {outside:.6g}")
    if result.returncode != 0:
        if outside == 0:
            raise BenchError(f"hbflow.fit: {result.stderr.strip()[-400:]}")
        print(f"model: the fit refused the block, so no model figure: {result.stderr.strip()[-400:]}", file=sys.stderr)
        return

    clock = ["--fclk", repr(fclk)]
    sine = python("-m", "hbflow.model", "sine", str(params), str(folder), *clock, folder=folder)
    if "sfdr_db" not in sine:
        raise BenchError("the model's sine record printed no sfdr_db")
    print(f"sfdr_db = {sine['sfdr_db']:.6g}")

    if "settle" in decks(corner, fclk):
        step = python("-m", "hbflow.model", "step", str(params), str(folder), *clock, folder=folder)
        if "t_settle_ns" not in step:
            raise BenchError("the model's step printed no t_settle_ns")
        model, transistor = step["t_settle_ns"], measured["t_settle_ns"]
        print(f"t_settle_model_ns = {model:.6g}")
        print(f"t_settle_error_pct = {hbmodel.t_settle_error_pct(model, transistor):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, raw.RawError, OSError) as error:
        sys.exit(f"error: model: {error}")
