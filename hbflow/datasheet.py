"""The datasheet of Housebias, written from a sign-off run and the datasheet's own runs.

    python3 -m hbflow.datasheet SIGNOFF_RUN DATASHEET_RUN DOC_FOLDER [--without-model]

writes DOC_FOLDER/datasheet.md and its plots. Every figure comes from a run's files (values.csv,
report.json, the benches' logs and raw files); a file or figure that is missing or cannot be read
stops the generator with an error, and no figure is left out or filled in.
"""

import argparse
import csv
import datetime
import hashlib
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import measure, raw

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/housebias.toml"
PENDING = "signoff/pending"

C1 = 1e-12
VREF = 0.5
TAIL_GAIN = 16
DRAWN = ("hb_ota", "hb_cmfb", "hb_cbias")
SPECTRUM_CORNER = "tt"
LOOP_WHERE = "tt fclk=20000000.0"

PIN_ROLES = {
    "INP": ("in", "positive input; common mode VCM, +-0.1 V a side at full scale"),
    "INN": ("in", "negative input"),
    "OUTP": ("out", "positive output, +-0.2 V a side about VCM; OUTP - OUTN = 2 (INP - INN) at the end of phase 2"),
    "OUTN": ("out", "negative output; next-stage load 0.5 pF a side"),
    "VCM": ("in", "signal common mode from the ADC, nominally VDD/2"),
    "VREF": ("in", "0.50 V reference of the current reference; drives a gate only"),
    "CLK": ("in", "sample clock, 50% duty: high is phase 1 (sample and reset), low is phase 2 (amplify); may be gated or held"),
    "CLKB": ("in", "bias clock: the ungated sample clock at the same frequency, never stopped; a held CLKB lets the bias collapse"),
    "SPD": ("in", "1 at 20 MS/s, 0 at 5 MS/s; retunes the reference's RC filter only"),
    "VDDA": ("supply", "OTA supply only; tie to VDD"),
    "VSST": ("supply", "source of the OTA's tail device only, so I(VSST) is the tail current; tie to VSS"),
    "VDD": ("supply", "1.62-1.98 V, everything but the OTA"),
    "VSS": ("supply", "ground"),
}

GOAL_WORDS = {"tail_spread_20M_pct": ("Spread of the tail current at 20 MS/s over the corners, (max - min) / typical", "%")}

SOURCES_BY_BENCH = {"model": "model", "ctrl": "logic (Icarus)", "ctrl_flow": "OpenROAD flow"}


class DatasheetError(ValueError):
    """A file or figure that the datasheet needs is missing or cannot be read."""


# configuration and run files

def load_config(path):
    """The rows, goals and corners of a configuration and of the files it includes, in order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: the configuration is missing")
    text = tomllib.loads(path.read_text())
    merged = {"spec": [], "goal": [], "corner": []}
    if "include" in text:
        included = load_config(ROOT / text["include"])
        for key in merged:
            merged[key] += included[key]
    for key in merged:
        merged[key] += text.get(key, [])
    return merged


def read_values(path):
    """The records of a values.csv, {row: [record, ...]}, each record a dict with its value as a float."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: the run's values.csv is missing")
    header = ["row", "where", "value", "unit", "netlist"]
    values = {}
    with open(path, newline="") as stream:
        reader = csv.reader(stream, strict=True)
        try:
            first = next(reader, None)
            if first != header:
                raise DatasheetError(f"{path}: line 1 reads {first!r}, not the header {','.join(header)}")
            for fields in reader:
                line = reader.line_num
                if len(fields) != len(header):
                    raise DatasheetError(f"{path}: line {line} has {len(fields)} fields, not {len(header)}: {fields!r}")
                record = dict(zip(header, fields))
                try:
                    record["value"] = float(record["value"])
                except ValueError:
                    raise DatasheetError(f"{path}: line {line}: the value {fields[2]!r} is not a number") from None
                if not math.isfinite(record["value"]) or not record["row"] or not record["where"]:
                    raise DatasheetError(f"{path}: line {line} has an empty row or place, or a value that is not finite")
                values.setdefault(record["row"], []).append(record)
        except csv.Error as error:
            raise DatasheetError(f"{path}: line {reader.line_num}: {error}") from None
    if not values:
        raise DatasheetError(f"{path}: holds no records")
    return values


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: the run's report.json is missing")
    try:
        report = json.loads(path.read_text())
        report["checks"]["spec"]["items"], report["verdict"], report["figures"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: not a sign-off report with a verdict, figures and spec items ({error})") from None
    return report


def printed(folder, names=None):
    """Figures printed as 'name = number' in a run folder's post.log and run.log (post.log wins)."""
    found = {}
    for log in ("run.log", "post.log"):
        path = Path(folder) / log
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
            if match:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    pass
    for name in names or []:
        if name not in found or not math.isfinite(found[name]):
            raise DatasheetError(f"{folder}: no figure {name} is printed in its post.log or run.log")
    return found


def stamp(path):
    moment = datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc)
    return f"{moment:%Y-%m-%d %H:%M} UTC"


def shown(path):
    """A run folder by its path in the project it was made in: the nearest folder above it that holds
    the project's configuration, so a run made in a clone of the project names the same path."""
    path = Path(path).resolve()
    for project in path.parents:
        if (project / CONFIG).is_file():
            return str(path.relative_to(project))
    raise DatasheetError(f"{path} lies in no copy of the project (no {CONFIG} above it): the run cannot be named")


def check_pending(items, pending):
    """Every pending reason that the run's report quotes must still stand in the pending list, so a
    datasheet is never generated from a run older than the last change of that list."""
    reasons = {line.split(None, 1)[1].strip() for line in pending.splitlines()
               if line.strip() and not line.startswith("#") and len(line.split(None, 1)) == 2}
    for name, item in items.items():
        if item.get("pending") and item["pending"].strip() not in reasons:
            raise DatasheetError(f"row {name}: its pending reason in the run is no longer in {PENDING}, "
                                 "which has changed since the sign-off run: rerun it before the datasheet")


# places and margins

def parse_where(where):
    """A values.csv place, 'tt fclk=20000000.0 temp=-40 sample 3' or 'tt fclk=..., sigma of 30 samples'."""
    place = {"corner": None, "settings": {}, "sample": None, "statistic": None}
    head, _, statistic = where.partition(", ")
    if statistic:
        place["statistic"] = statistic
    words = head.split()
    if not words or words[0] == "the":
        return place
    place["corner"] = words[0]
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest:
            place["sample"] = int(rest.pop(0))
        elif "=" in word:
            key, value = word.split("=", 1)
            try:
                float(value)
            except ValueError:
                raise DatasheetError(f"cannot read the place {where!r}") from None
            place["settings"][key] = value
        else:
            raise DatasheetError(f"cannot read the place {where!r}")
    return place


def folder_name(place):
    parts = [place["corner"]] + [f"{key}_{value}" for key, value in place["settings"].items()]
    if place["sample"] is not None:
        parts.append(f"sample_{place['sample']}")
    return "_".join(parts)


def clock_text(place):
    fclk = place["settings"].get("fclk")
    return f"{float(fclk) / 1e6:g} MS/s" if fclk else ""


def corner_text(place, where):
    if place["corner"] is None:
        return where
    extra = [f"{float(value):g} C" if key == "temp" else f"{key} {value}" for key, value in place["settings"].items() if key != "fclk"]
    return ", ".join([place["corner"]] + extra)


def margin(entry, value):
    """Distance to the nearer limit, positive inside; None for a row with no limit."""
    bars = ([value - entry["min"]] if "min" in entry else []) + ([entry["max"] - value] if "max" in entry else [])
    return min(bars) if bars else None


def worst_record(records, entry):
    """The record nearest its limit or past it; for a row with no limit, the largest value."""
    if not records:
        raise DatasheetError(f"row {entry['name']} has no values")
    if "min" not in entry and "max" not in entry:
        return max(records, key=lambda record: record["value"])
    return min(records, key=lambda record: margin(entry, record["value"]))


def limit_text(entry):
    bounds = ([f">= {entry['min']:g}"] if "min" in entry else []) + ([f"<= {entry['max']:g}"] if "max" in entry else [])
    return ", ".join(bounds) or "reported"


def number(value, entry=None):
    """Four significant digits, or as many more as it takes to show which side of its limit a value is on."""
    for digits in range(4, 10):
        text = f"{value:.{digits}g}"
        if entry is None or margin(entry, value) is None or (margin(entry, float(text)) < 0) == (margin(entry, value) < 0):
            return text
    return repr(value)


# sources of the figures

def _cells_source(folder):
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise DatasheetError(f"{folder}: the run's cells.spice is missing, so its netlists are unknown")
    drawn = sorted(line[2:].split(",")[0] for line in cells.read_text(errors="replace").splitlines()
                   if line.startswith("* ") and line.endswith("extracted by Magic"))
    return ("extracted layout", drawn) if drawn else ("schematic", [])


def source(run, entry, record, cache):
    """What the figure was simulated or measured on: the bench's kind, the netlist column and the
    run folder's cells (the column names the top cell's netlist, the cells the extracted blocks)."""
    bench = entry["figure"].split(".")[0]
    if bench in SOURCES_BY_BENCH:
        return SOURCES_BY_BENCH[bench], []
    netlist = record["netlist"]
    if netlist == "configured" and entry["figure"].endswith(".area_um2"):
        return "layout (bounding box)", [bench]
    if netlist == "layout":
        return "extracted layout", []
    if netlist != "schematic":
        raise DatasheetError(f"row {entry['name']} at {record['where']}: netlist {netlist!r} is not one this generator knows")
    place = parse_where(record["where"])
    if place["corner"] is None:
        raise DatasheetError(f"row {entry['name']}: cannot find the run folder of {record['where']!r}")
    bench_folder = Path(run) / "spec" / bench
    if place["statistic"]:
        folders = sorted(bench_folder.glob(folder_name(place) + "_sample_*"))
    else:
        folders = [bench_folder / folder_name(place)]
    if not folders or not all(folder.is_dir() for folder in folders):
        raise DatasheetError(f"row {entry['name']} at {record['where']}: no run folder {bench_folder / folder_name(place)}")
    kinds = set()
    for folder in folders:
        if folder not in cache:
            cache[folder] = _cells_source(folder)
        kinds.add((cache[folder][0], tuple(cache[folder][1])))
    if len(kinds) != 1:
        raise DatasheetError(f"row {entry['name']} at {record['where']}: its samples ran on different netlists")
    kind, drawn = kinds.pop()
    return kind, list(drawn)


# curves from the raw files

def settle_plot(folder):
    path = Path(folder) / "settle.raw"
    if not path.is_file():
        raise DatasheetError(f"{path}: the settle run's raw file is missing")
    transients = [plot for plot in raw.read(path) if plot.name.lower().startswith("transient")]
    if len(transients) != 1:
        raise DatasheetError(f"{path}: expected one transient plot, found {len(transients)}")
    return transients[0]


def step_cycles(plot):
    """Both step cycles of a settle record, read as hbflow.measure reads them: each with its
    amplify phase's start, the end of a normal amplify phase, the end of the hold and the error."""
    t = plot.scale
    clk, p2 = plot["v(clk)"], plot["v(p2)"]
    vod = plot["v(outp)"] - plot["v(outn)"]
    edges = measure.clock_edges(t, plot["v(clkb)"])
    period = float(np.median(np.diff(edges)))
    falls, rises = measure.clock_edges(t, clk, False), measure.clock_edges(t, clk, True)
    holds = [(fall, next((rise for rise in rises if rise > fall), t[-1])) for fall in falls]
    holds = [(fall, rise) for fall, rise in holds if rise - fall > 3 * period]
    if len(holds) != 2:
        raise measure.MeasureError(f"expected two held amplify phases, found {len(holds)}")
    high = float(np.median(p2[p2 > 0.5 * np.max(p2)]))
    p2_up, p2_down = measure.crossings(t, p2, 0.5 * high, True), measure.crossings(t, p2, 0.95 * high, False)
    normal = []
    for up, following in zip(p2_up, list(p2_up[1:]) + [t[-1]]):
        downs = p2_down[(p2_down > up) & (p2_down < following)]
        if holds[0][0] - 10 * period < up < holds[0][0] - period and len(downs):
            normal.append(float(downs[-1]) - up)
    if len(normal) < 5:
        raise measure.MeasureError("too few normal amplify phases before the first step")
    length = float(np.median(normal))
    cycles = []
    for fall, rise in holds:
        up = next(up for up in p2_up if up > fall)
        down = max(down for down in p2_down if down < rise + period / 2)
        end, hold = up + length - measure.EDGE_GUARD, down - measure.EDGE_GUARD
        cycles.append({"sample": fall - period / 2, "up": up, "end": end, "hold": hold, "period": period,
                       "error": measure.settling_error_pct(t, vod, end, hold)})
    return {"t": t, "vod": vod, "cycles": cycles, "period": period, "edges": edges, "first": holds[0][0] - period}


def tail_means(plot, steps):
    """Per-period means of the tail current from t = 0 to the sampling phase of the first step,
    the settled value and the start-up time as hbflow.measure defines them."""
    t, edges = plot.scale, steps["edges"]
    window = measure._last_periods(edges, steps["first"])
    used = edges[edges <= window[-1]]
    means = measure.period_means(t, np.abs(plot["i(vsst)"]), used)
    final = float(np.mean(means[-10:]))
    start_up = measure.startup_time(used[1:], means, final)
    return used[1:], means, final, start_up


def read_sine(path):
    """The model's held output: two columns, time_s and vheld_v, one line a sample, in time order.
    Lines starting with # and one header line 'time_s vheld_v' are allowed; any other line fails."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: the model's sine record is missing (rerun with --without-model only while developing)")
    times, values = [], []
    for index, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#") or (not times and words == ["time_s", "vheld_v"]):
            continue
        try:
            if len(words) != 2:
                raise ValueError
            time, value = float(words[0]), float(words[1])
        except ValueError:
            raise DatasheetError(f"{path}: line {index} is not two numbers (time_s vheld_v): {line[:60]!r}") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise DatasheetError(f"{path}: line {index} holds a value that is not finite")
        times.append(time)
        values.append(value)
    if len(times) < 64:
        raise DatasheetError(f"{path}: {len(times)} samples; a spectrum needs at least 64")
    times, values = np.array(times), np.array(values)
    steps = np.diff(times)
    step = float(np.median(steps))
    if step <= 0 or np.max(np.abs(steps - step)) > 1e-3 * step:
        raise DatasheetError(f"{path}: the samples are not evenly spaced in time")
    return times, values


def spectrum(values, step):
    """One-sided spectrum of a record (4-term Blackman-Harris window) in dB against its largest
    tone, and the spurious-free range: the tone's power over the largest other tone's, each summed
    over the window's main lobe (4 bins a side), DC left out."""
    lobe = 4
    count = len(values)
    index = np.arange(count)
    window = (0.35875 - 0.48829 * np.cos(2 * np.pi * index / count) + 0.14128 * np.cos(4 * np.pi * index / count)
              - 0.01168 * np.cos(6 * np.pi * index / count))
    power = np.abs(np.fft.rfft((values - np.mean(values)) * window)) ** 2
    frequencies = np.fft.rfftfreq(count, step)
    if len(power) < 4 * lobe:
        raise DatasheetError("the record is too short for a spectrum")
    search = power.copy()
    search[:lobe + 1] = 0
    tone = int(np.argmax(search))
    if search[tone] <= 0:
        raise DatasheetError("the record holds no tone")

    def lobe_power(k):
        return float(np.sum(power[max(k - lobe, 0):k + lobe + 1]))

    others = search.copy()
    others[max(tone - lobe, 0):tone + lobe + 1] = 0
    spur = int(np.argmax(others))
    spur_power = lobe_power(spur)
    sfdr = 10 * math.log10(lobe_power(tone) / spur_power) if spur_power > 0 else math.inf
    relative = 10 * np.log10(np.maximum(power, power[tone] * 1e-30) / power[tone])
    return {"frequency": frequencies, "dbc": relative, "tone": frequencies[tone], "spur": frequencies[spur],
            "spur_dbc": float(relative[spur]), "sfdr_db": sfdr}


# the document

class Datasheet:

    def __init__(self, signoff_run, datasheet_run, doc, config=CONFIG, with_model=True):
        self.run, self.extra, self.doc = Path(signoff_run), Path(datasheet_run), Path(doc)
        self.with_model = with_model
        self.config = load_config(ROOT / config if not Path(config).is_absolute() else config)
        self.entries = {entry["name"]: entry for entry in self.config["spec"]}
        self.values = read_values(self.run / "spec" / "values.csv")
        self.report = read_report(self.run / "report.json")
        self.run_date = stamp(self.run / "report.json")
        self.cache = {}
        self.figures = []
        self.shown_records = 0
        self._check_run()

    def _check_run(self):
        items = {item["name"]: item for item in self.report["checks"]["spec"]["items"]}
        self.items = items
        for name in list(self.values) + list(items):
            if name not in self.entries:
                raise DatasheetError(f"row {name} of the run is not in the configuration: the run and {CONFIG} differ")
        for name, entry in self.entries.items():
            gated = ("min" in entry or "max" in entry) and not entry.get("stretch")
            if gated and name not in items:
                raise DatasheetError(f"row {name} is not judged in the run's report: the run and {CONFIG} differ")
            figure = self.report["figures"].get(f"spec.{name}")
            if name in self.values and gated and figure is not None and "statistic" not in entry:
                worst = worst_record(self.values[name], entry)["value"]
                if not math.isclose(worst, figure, rel_tol=1e-6, abs_tol=1e-12):
                    raise DatasheetError(f"row {name}: values.csv's worst {worst:g} differs from the report's {figure:g}")
        check_pending(items, (ROOT / PENDING).read_text())
        inputs = self.report.get("inputs", {})
        for name, digest in inputs.items():
            if name.startswith("design/"):
                path = ROOT / name
                if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
                    raise DatasheetError(f"{name} has changed since the sign-off run: rerun it before the datasheet")

    def entry_by_figure(self, figure):
        found = [entry for entry in self.config["spec"] if entry["figure"] == figure]
        if not found:
            raise DatasheetError(f"no row of the configuration has the figure {figure}")
        return found

    def record(self, row, where):
        found = [record for record in self.values.get(row, []) if record["where"] == where]
        if len(found) != 1:
            raise DatasheetError(f"values.csv has {len(found)} values of row {row} at {where!r}, not one")
        return found[0]["value"]

    def bench_folder(self, bench, where):
        folder = self.run / "spec" / bench / folder_name(parse_where(where))
        if not folder.is_dir():
            raise DatasheetError(f"{folder}: the run folder of {bench} at {where} is missing")
        return folder

    def save(self, figure, name, what):
        figure.text(0.995, 0.005, what, ha="right", va="bottom", fontsize=7, color="0.4")
        self.figures.append((figure, name, what))
        return name

    # plots

    def settling(self, plt):
        entry = self.entries["settle_20M"]
        worst = worst_record(self.values.get("settle_20M", []), entry)
        folder = self.bench_folder("settle", worst["where"])
        steps = step_cycles(settle_plot(folder))
        cycle = max(steps["cycles"], key=lambda cycle: cycle["error"])
        if not math.isclose(cycle["error"], worst["value"], rel_tol=2e-3):
            raise DatasheetError(f"{folder}: the step read from settle.raw has an error of {cycle['error']:.6g}%, "
                                 f"values.csv {worst['value']:.6g}%: the raw file is not the one judged")
        t, vod = steps["t"], steps["vod"]
        final = float(measure.value_at(t, vod, cycle["hold"]))
        place = parse_where(worst["where"])
        figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True)
        start, stop = cycle["sample"] - 0.25 * steps["period"], cycle["up"] + 3 * (cycle["end"] - cycle["up"])
        inside = (t >= start) & (t <= stop)
        top.plot(1e9 * (t[inside] - cycle["up"]), vod[inside], color="C0", lw=1.2)
        top.axvline(1e9 * (cycle["end"] - cycle["up"]), color="C3", ls="--", lw=0.8)
        top.text(1e9 * (cycle["end"] - cycle["up"]), 0.5, " end of a normal phase 2", transform=top.get_xaxis_transform(),
                 fontsize=8, color="C3")
        top.set_xlim(1e9 * (start - cycle["up"]), 1e9 * (stop - cycle["up"]))
        top.set_ylabel("Vod (V)")
        top.set_title(f"Step at the worst corner: {corner_text(place, worst['where'])}, {clock_text(place)}", fontsize=10)
        top.grid(alpha=0.3)
        after = (t >= cycle["up"] + 0.5e-9) & (t <= stop)
        error = 100 * np.abs(vod[after] - final) / abs(final)
        bottom.semilogy(1e9 * (t[after] - cycle["up"]), np.maximum(error, 1e-6), color="C0", lw=1.2)
        bottom.axhline(entry["max"], color="C3", lw=0.8)
        bottom.axvline(1e9 * (cycle["end"] - cycle["up"]), color="C3", ls="--", lw=0.8)
        bottom.plot([1e9 * (cycle["end"] - cycle["up"])], [cycle["error"]], "o", color="C3", ms=4)
        bottom.annotate(f"{cycle['error']:.3g}% at the end of phase 2", (1e9 * (cycle["end"] - cycle["up"]), cycle["error"]),
                        xytext=(8, 8), textcoords="offset points", fontsize=8)
        bottom.text(1e9 * (t[after][0] - cycle["up"]), entry["max"] * 1.3, f"limit {entry['max']:g}%", fontsize=8, color="C3")
        bottom.set_ylabel("|Vod - Vod(hold)| (%)")
        bottom.set_xlabel("time from the rise of P2 (ns)")
        bottom.set_ylim(1e-4, 200)
        bottom.grid(alpha=0.3, which="both")
        figure.tight_layout(rect=(0, 0.03, 1, 1))
        self.settle_worst = (worst, cycle, final)
        return self.save(figure, "datasheet_settle.png", f"sign-off run {shown(folder)}, {self.run_date}")

    def amplitude(self, plt):
        entry = self.entries["settle_amplitude"]
        self.amplitude_points = {}
        for record in self.values.get("settle_amplitude", []):
            place = parse_where(record["where"])
            figures = printed(self.bench_folder("settle_amp", record["where"]))
            if not math.isclose(figures.get("error_max_pct", float("nan")), record["value"], rel_tol=1e-5):
                raise DatasheetError(f"settle_amp at {record['where']}: its log and values.csv differ on error_max_pct")
            points = sorted((int(name[7:10]), value) for name, value in figures.items()
                            if re.fullmatch(r"error_a\d{3}_pct", name))
            if len(points) < 5:
                raise DatasheetError(f"settle_amp at {record['where']}: {len(points)} amplitudes printed, not five or more")
            self.amplitude_points[place["corner"]] = points
        if not self.amplitude_points:
            raise DatasheetError("row settle_amplitude has no values: the amplitude curve needs them")
        figure, axis = plt.subplots(figsize=(8, 5), dpi=100)
        for index, (corner, points) in enumerate(self.amplitude_points.items()):
            axis.semilogy([amplitude for amplitude, _ in points], [max(value, 1e-6) for _, value in points], "o-",
                          color=f"C{index}", lw=1, ms=4, label=corner)
        axis.axhline(entry["max"], color="C3", lw=0.8)
        axis.text(60, entry["max"] * 1.15, f"limit {entry['max']:g}% (row settle_amplitude)", fontsize=8, color="C3")
        axis.set_xlabel("differential output amplitude of the step (mV)")
        axis.set_ylabel("settling error (% of the 0.4 V step)")
        axis.set_title("Settling error against the step's amplitude at 20 MS/s, at each corner", fontsize=10)
        axis.set_ylim(1e-5, 0.1)
        axis.grid(alpha=0.3, which="both")
        axis.legend(fontsize=8)
        figure.tight_layout(rect=(0, 0.03, 1, 1))
        return self.save(figure, "datasheet_amplitude.png", f"sign-off run {shown(self.run)}, {self.run_date}: settle_amp")

    def tail(self, plt):
        corners = [corner["name"] for corner in self.config["corner"]]
        rows = {parse_where(record["where"])["corner"]: record for entry in self.entry_by_figure("settle.itail_ua")
                for record in self.values.get(entry["name"], []) if float(parse_where(record["where"])["settings"].get("fclk", 0)) == 20e6}
        self.tail_points = {}
        for corner in corners:
            if corner not in rows:
                raise DatasheetError(f"values.csv has no settle.itail_ua at 20 MS/s at corner {corner}")
            fast_folder = self.bench_folder("settle", f"{corner} fclk=20000000.0")
            slow_folder = self.bench_folder("settle", f"{corner} fclk=5000000.0")
            fast_log = printed(fast_folder, ["itail_ua"])["itail_ua"]
            if not math.isclose(fast_log, rows[corner]["value"], rel_tol=1e-5):
                raise DatasheetError(f"{fast_folder}: itail_ua {fast_log:g} differs from values.csv's {rows[corner]['value']:g}")
            self.tail_points[corner] = (printed(slow_folder, ["itail_ua"])["itail_ua"], rows[corner]["value"])
        figure, axis = plt.subplots(figsize=(8, 5), dpi=100)
        span = np.array([0, 22e6])
        axis.plot(span / 1e6, 1e6 * TAIL_GAIN * C1 * VREF * span, color="k", lw=1, ls="--", label="16 C1 Fclk Vref")
        for index, corner in enumerate(corners):
            slow, fast = self.tail_points[corner]
            slope = (fast - slow) / 15e6
            axis.plot(span / 1e6, slow + slope * (span - 5e6), color=f"C{index}", lw=0.8, alpha=0.7)
            axis.plot([5, 20], [slow, fast], "o", color=f"C{index}", ms=5, label=corner)
        axis.set_xlim(0, 22)
        axis.set_ylim(0, None)
        axis.set_xlabel("sample clock (MS/s)")
        axis.set_ylabel("tail current (uA)")
        axis.set_title("Tail current against the sample clock, at each corner", fontsize=10)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
        figure.tight_layout(rect=(0, 0.03, 1, 1))
        return self.save(figure, "datasheet_tail.png", f"sign-off run {shown(self.run)}, {self.run_date}: settle at 5 and 20 MS/s")

    def loop(self, plt):
        # The run may set the typical corner's own temperature, so that the row at -40 C runs once with it.
        base = folder_name(parse_where(LOOP_WHERE))
        typical = next(corner for corner in self.config["corner"] if corner["name"] == "tt")
        found = [path for path in sorted(self.extra.glob(f"**/spec/loop/{base}*/loop_ac.raw"))
                 if path.parent.name == base or re.fullmatch(re.escape(base) + r"_temp_([-0-9.e]+)", path.parent.name)
                 and float(path.parent.name.rsplit("_", 1)[1]) == typical["temp"]]
        if len(found) != 1:
            raise DatasheetError(f"{self.extra}: expected one loop run at {LOOP_WHERE} with loop_ac.raw, found {len(found)}"
                                 " (make datasheet runs it)")
        path = found[0]
        plots = [plot for plot in raw.read(path) if "tdb" in plot and "tph" in plot]
        if len(plots) != 1:
            raise DatasheetError(f"{path}: expected one plot with tdb and tph, found {len(plots)}")
        frequency = plots[0].scale.real
        gain, phase = plots[0]["tdb"].real, plots[0]["tph"].real
        falls = measure.crossings(frequency, gain, 0.0, rising=False)
        if len(falls) == 0:
            raise DatasheetError(f"{path}: the loop gain never falls through 0 dB")
        ugf = float(falls[0])
        margin_deg = 180 + float(np.interp(np.log10(ugf), np.log10(frequency), phase))
        logged = printed(path.parent, ["pm_deg", "ugf_mhz", "dc_gain_db"])
        try:
            run_values = read_values(path.parents[2] / "values.csv")
        except DatasheetError as error:
            raise DatasheetError(f"{error}; the loop run gave signoff no figures (see {path.parent / 'run.log'})") from None
        judged = [record for record in run_values.get("phase_margin", [])
                  if folder_name(parse_where(record["where"])) == path.parent.name]
        if len(judged) != 1 or not math.isclose(judged[0]["value"], logged["pm_deg"], rel_tol=1e-6):
            raise DatasheetError(f"{path.parent}: the run has no phase_margin value of its own in values.csv, so signoff "
                                 "did not accept it (see its run.log)")
        if abs(logged["pm_deg"] - margin_deg) > 0.2:
            raise DatasheetError(f"{path}: the curve's phase margin {margin_deg:.2f} deg differs from the run's {logged['pm_deg']:.2f}")
        signed_off = self.record("phase_margin", LOOP_WHERE)
        if abs(signed_off - logged["pm_deg"]) > 0.5:
            raise DatasheetError(f"the datasheet run's phase margin {logged['pm_deg']:.2f} deg at {LOOP_WHERE} differs from the "
                                 f"sign-off run's {signed_off:.2f}: the two runs are not of the same design")
        self.loop_figures = dict(logged, pm_signoff=signed_off, path=path, date=stamp(path))
        figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True)
        top.semilogx(frequency, gain, color="C0", lw=1.2)
        top.axhline(0, color="k", lw=0.6)
        top.axvline(ugf, color="C3", ls="--", lw=0.8)
        top.set_ylabel("|T| (dB)")
        top.set_title(f"Loop gain at tt, 20 MS/s: unity at {ugf / 1e6:.3g} MHz, phase margin {margin_deg:.1f} deg", fontsize=10)
        top.grid(alpha=0.3, which="both")
        bottom.semilogx(frequency, phase, color="C1", lw=1.2)
        bottom.axvline(ugf, color="C3", ls="--", lw=0.8)
        bottom.axhline(-180, color="k", lw=0.6)
        bottom.set_yticks(np.arange(-360, 1, 90))
        bottom.set_ylim(min(-200, float(np.min(phase)) - 10), 20)
        bottom.set_ylabel("phase of T (deg)")
        bottom.set_xlabel("frequency (Hz)")
        bottom.grid(alpha=0.3, which="both")
        figure.tight_layout(rect=(0, 0.03, 1, 1))
        return self.save(figure, "datasheet_loop.png", f"datasheet run {shown(path.parent)}, {stamp(path)}")

    def startup(self, plt):
        records = self.values.get("startup", [])
        if not records:
            raise DatasheetError("row startup has no values: the start-up curve needs its slowest corner")
        slowest = max(records, key=lambda record: record["value"])
        place = parse_where(slowest["where"])
        typical_where = " ".join(["tt"] + [f"{key}={value}" for key, value in place["settings"].items()])
        curves = []
        for where in dict.fromkeys([typical_where, slowest["where"]]):
            folder = self.bench_folder("settle", where)
            plot = settle_plot(folder)
            ends, means, final, start_up = tail_means(plot, step_cycles(plot))
            judged = self.record("startup", where)
            if abs(1e6 * start_up - judged) > 1e6 * float(np.median(np.diff(ends))) + 1e-3:
                raise DatasheetError(f"{folder}: the start-up read from settle.raw, {1e6 * start_up:.4g} us, "
                                     f"differs from values.csv's {judged:.4g} us")
            curves.append((where, ends, means, final, judged))
        limit = self.entries["startup"]["max"]
        figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True)
        for index, (where, ends, means, final, judged) in enumerate(curves):
            label = f"{corner_text(parse_where(where), where)}: {judged:.6g} us"
            top.plot(1e6 * ends, 1e6 * means, color=f"C{index}", lw=1.2, label=label)
            bottom.plot(1e6 * ends, 100 * (means / final - 1), color=f"C{index}", lw=1.2)
            for axis in (top, bottom):
                axis.axvline(judged, color=f"C{index}", ls="--", lw=0.8)
        bottom.axhspan(-1, 1, color="0.5", alpha=0.2)
        for axis in (top, bottom):
            axis.axvline(limit, color="C3", lw=0.8)
            axis.grid(alpha=0.3)
        top.text(limit, 0.9, f" limit {limit:g} us", transform=top.get_xaxis_transform(), fontsize=8, color="C3")
        top.set_ylabel("tail current (uA)")
        top.set_ylim(0, None)
        top.set_title(f"Start-up of the tail current at {clock_text(place)}: mean over each CLKB period", fontsize=10)
        top.legend(fontsize=8, loc="center right")
        bottom.set_ylim(-10, 10)
        bottom.set_ylabel("from settled (%)")
        bottom.set_xlabel("time from the start of the supply ramp (us)")
        figure.tight_layout(rect=(0, 0.03, 1, 1))
        self.startup_curves = curves
        return self.save(figure, "datasheet_startup.png", f"sign-off run {shown(self.run)}, {self.run_date}: settle")

    def model_spectrum(self, plt):
        folder = self.run / "spec" / "model" / f"{SPECTRUM_CORNER}_fclk_20000000.0"
        times, values = read_sine(folder / "sine_record.txt")
        result = spectrum(values, float(np.median(np.diff(times))))
        figure, axis = plt.subplots(figsize=(8, 5), dpi=100)
        axis.plot(result["frequency"] / 1e6, result["dbc"], color="C0", lw=0.8)
        axis.plot([result["spur"] / 1e6], [result["spur_dbc"]], "v", color="C3", ms=6)
        axis.annotate(f"largest spur {result['spur_dbc']:.1f} dBc", (result["spur"] / 1e6, result["spur_dbc"]),
                      xytext=(6, 6), textcoords="offset points", fontsize=8)
        axis.set_ylim(max(float(np.min(result["dbc"])), -160) - 5, 5)
        axis.set_xlabel("frequency (MHz)")
        axis.set_ylabel("power against the tone (dBc)")
        axis.set_title(f"Model output spectrum at {SPECTRUM_CORNER}, 20 MS/s, {len(values)} samples: "
                       f"SFDR {result['sfdr_db']:.1f} dB", fontsize=10)
        axis.grid(alpha=0.3)
        figure.tight_layout(rect=(0, 0.03, 1, 1))
        self.spectrum_result = dict(result, samples=len(values), path=folder / "sine_record.txt")
        return self.save(figure, "datasheet_spectrum.png", f"sign-off run {shown(folder)}, {self.run_date}")

    # text

    def write(self):
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot as plt
        plots = {"settle": self.settling(plt), "amplitude": self.amplitude(plt), "tail": self.tail(plt),
                 "loop": self.loop(plt), "startup": self.startup(plt)}
        if self.with_model:
            plots["spectrum"] = self.model_spectrum(plt)
        text = self.text(plots)
        self.doc.mkdir(parents=True, exist_ok=True)
        origin = f"generated by hbflow.datasheet from {shown(self.run)} ({self.run_date}) and {shown(self.extra)}"
        for figure, name, what in self.figures:
            figure.savefig(self.doc / name, dpi=100, metadata={"Description": f"{origin}: {what}"})
            plt.close(figure)
        (self.doc / "datasheet.md").write_text(text)
        return [self.doc / "datasheet.md"] + [self.doc / name for _, name, _ in self.figures]

    def text(self, plots):
        lines = [f"<!-- generated by hbflow.datasheet from the sign-off run {shown(self.run)} of {self.run_date} and the "
                 f"datasheet run {shown(self.extra)} of {self.loop_figures['date']}; do not edit -->",
                 "# Housebias: switched-capacitor gain-of-2 stage with clock-tracking bias", ""]
        lines += self.function_text() + self.pins_text() + self.conditions_text() + self.runs_text()
        lines += self.rows_text() + self.curves_text(plots) + self.layout_text()
        if self.shown_records != sum(len(records) for records in self.values.values()):
            raise DatasheetError(f"{self.shown_records} of {sum(len(records) for records in self.values.values())} "
                                 "values of values.csv are in the tables")
        return "\n".join(lines) + "\n"

    def function_text(self):
        fast, slow = 20e6, 5e6
        return ["## Function", "",
                "Housebias is a fully differential switched-capacitor stage of gain 2 on SKY130, for the power and "
                "thermal telemetry ADC of a processor die. In phase 1 (CLK high) it samples INP - INN on Cs and Cf "
                "(0.5 pF each a side) and resets its telescopic OTA; in phase 2 (CLK low) Cf flips around the OTA, "
                "so that OUTP - OUTN = 2 (INP - INN) at the end of the phase. The OTA takes its tail current from a "
                f"switched-capacitor current reference, Iref = C1 Fclk Vref with C1 = {C1 * 1e12:g} pF and Vref = "
                f"{VREF:g} V, mirrored {TAIL_GAIN} times into the tail: by this formula "
                f"{1e6 * TAIL_GAIN * C1 * VREF * fast:g} uA at {fast / 1e6:g} MS/s and {1e6 * TAIL_GAIN * C1 * VREF * slow:g} uA "
                f"at {slow / 1e6:g} MS/s. With the input pair at a fixed gm/ID, slew rate and GBW follow the sample "
                "clock, and the amplify phase holds about the same number of time constants at both speeds. The "
                "reference runs from the free-running bias clock CLKB; SPD selects its RC filter for 20 MS/s (1) "
                "or 5 MS/s (0). The OTA, its common-mode feedback and the cascode bias generator are drawn; the "
                "switches, the phase generators and the reference are schematics.", ""]

    def pins_text(self):
        spice = ROOT / "design" / "housebias.spice"
        if not spice.is_file():
            raise DatasheetError(f"{spice}: the top cell's netlist is missing")
        lines = [line.split() for line in spice.read_text().splitlines() if line.lower().startswith(".subckt housebias ")]
        if len(lines) != 1:
            raise DatasheetError(f"{spice}: expected one .subckt housebias line, found {len(lines)}")
        ports = lines[0][2:]
        if sorted(ports) != sorted(PIN_ROLES):
            raise DatasheetError(f"{spice}: the ports {' '.join(ports)} differ from the pins this datasheet describes "
                                 f"({' '.join(PIN_ROLES)})")
        text = ["## Pins", "", f"In the order of the top cell's ports: `{' '.join(lines[0][1:])}`.", "",
                "| pin | kind | role |", "|---|---|---|"]
        text += [f"| {port} | {PIN_ROLES[port][0]} | {PIN_ROLES[port][1]} |" for port in ports]
        return text + [""]

    def conditions_text(self):
        corners = self.config["corner"]
        if not corners:
            raise DatasheetError("the configuration has no corners")
        supplies = [corner["vdd"] for corner in corners]
        temperatures = [corner["temp"] for corner in corners]
        processes = sorted({corner["process"] for corner in corners}, key=["tt", "ss", "ff", "sf", "fs"].index)
        clocks = sorted({clock for entry in self.config["spec"] for clock in np.atleast_1d(entry.get("at", {}).get("fclk", []))})
        samples = sorted({entry["samples"] for entry in self.config["spec"] if "samples" in entry})
        text = ["## Operating conditions", "",
                f"The stage is specified from {min(supplies):g} to {max(supplies):g} V and from {min(temperatures):g} to "
                f"{max(temperatures):g} C, at the processes {', '.join(processes)}, with the sample clock at "
                f"{' or '.join(f'{clock / 1e6:g}' for clock in clocks)} MS/s, VREF at {VREF:g} V, VCM at VDD/2 and "
                "0.5 pF of next-stage load a side. Each row holds at the corners below, at both speeds where it names "
                f"two, and the mismatch rows in {', '.join(map(str, samples))} fixed-seed samples at the typical corner.", "",
                "| corner | process | VDD (V) | temperature (C) | resistors | capacitors |", "|---|---|---|---|---|---|"]
        text += [f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | "
                 f"{corner.get('res', 'typical')} | {corner.get('cap', 'typical')} |" for corner in corners]
        return text + [""]

    def runs_text(self):
        loop = self.loop_figures
        return ["## Runs", "",
                "Every figure below names its run: the sign-off run, which judged every row, or the datasheet run, "
                "which simulated the curves that the sign-off run keeps no record of.", "",
                "| run | folder | date | what it is |", "|---|---|---|---|",
                f"| sign-off | {shown(self.run)} | {self.run_date} | `signoff run {CONFIG}`: every row at every corner "
                f"and in mismatch; verdict {self.report['verdict']} |",
                f"| datasheet | {shown(loop['path'].parent)} | {loop['date']} | `signoff sim {CONFIG} loop` at tt and "
                "20 MS/s, for the loop's curve |", ""]

    def rows_text(self):
        text = ["## Specification", "",
                f"Each row of the specification as the sign-off run judged it, with its worst value over corners "
                f"and samples (a reported row: the range of its values). The run's verdict is {self.report['verdict']}.", "",
                "| row | what | limit | worst | unit | at | status |", "|---|---|---|---|---|---|---|"]
        for name, entry in self.entries.items():
            records = self.values.get(name, [])
            item = self.items.get(name)
            if records and "min" not in entry and "max" not in entry and len(records) > 1:
                low, high = min(record["value"] for record in records), max(record["value"] for record in records)
                value, at = f"{number(low)} to {number(high)}", f"{len(records)} places, each below"
            elif records:
                worst = worst_record(records, entry)
                place = parse_where(worst["where"])
                value = number(worst["value"], entry)
                at = ", ".join(filter(None, [corner_text(place, worst["where"]), clock_text(place)]))
                if place["sample"] is not None:
                    at += f", sample {place['sample']}"
                if place["statistic"]:
                    at += f", {place['statistic']}"
            else:
                value, at = "none", "no value in this run"
            if item is not None:
                status = {"pass": "met", "fail": "missed" if records else "not measured"}.get(item["status"], item["status"])
                if item.get("pending"):
                    status += f" (pending: {item['pending']})"
                elif not records:
                    status += f" ({item['text']})"
            else:
                status = "reported" if records else "not measured"
                if entry.get("stretch") and ("min" in entry or "max" in entry):
                    status = ("met" if margin(entry, worst["value"]) >= 0 else "missed") if records else "not measured"
                    status += ", stretch"
            text.append(f"| {name} | {self.about(entry)} | {limit_text(entry)} | {value} | "
                        f"{entry.get('unit', '')} | {at} | {status} |")
        for goal in self.config["goal"]:
            value = self.report["figures"].get(goal["figure"])
            status = "not measured" if value is None else ("met" if margin(goal, value) >= 0 else "missed")
            words, unit = GOAL_WORDS.get(goal["figure"], (f"`{goal['value']}`", goal.get("unit", "")))
            text.append(f"| goal {goal['figure']} | {words} | {limit_text(goal)} | "
                        f"{'none' if value is None else number(value, goal)} | {unit} | the rows above | {status} |")
        noise, offset = self.entry_by_figure("loop.noise_in_uvrms")[0], self.entry_by_figure("settle.offset_mv")[0]
        areas = [entry["name"] for cell in DRAWN for entry in self.entry_by_figure(f"{cell}.area_um2")]
        text += ["", f"The noise (row {noise['name']}) is an estimate: the .noise output of the loop bench referred to "
                 "the input by the gain of 2, with the sampled kT/C added in power. The offset (row "
                 f"{offset['name']}) is one {offset.get('statistic', 'sigma')} of the {offset['samples']}-sample mismatch "
                 "run, untrimmed. The areas (rows " + ", ".join(areas) + ") are the drawn blocks' bounding boxes, "
                 "reported and not gated.", ""]
        return text + self.corners_text()

    def about(self, entry):
        """The row's words, or for a row without them, those of a row of the same figure at its corners."""
        if "about" in entry:
            return entry["about"]
        for other in self.config["spec"]:
            if other["figure"] == entry["figure"] and "about" in other and "corners" in other and "corners" in entry:
                return other["about"].rsplit(", ", 1)[0] + ", " + ", ".join(entry["corners"])
        return entry["figure"]

    def corners_text(self):
        text = ["### Values at each corner", "",
                f"Every value of the sign-off run ({shown(self.run)}, {self.run_date}) but the mismatch samples, "
                "which follow. The margin is the distance to the nearer limit, in the row's unit, negative where "
                "the limit is missed. The source is what the figure was simulated or measured on: the extracted "
                "layout (C only) of the drawn blocks with the schematic of the rest, the schematic alone, the "
                "drawn layout, the model, the logic in Icarus or the OpenROAD flow.", "",
                "| row | corner | clock | value | unit | limit | margin | source | run |", "|---|---|---|---|---|---|---|---|---|"]
        samples = {}
        extracted = {}
        for name, entry in self.entries.items():
            for record in self.values.get(name, []):
                place = parse_where(record["where"])
                kind, drawn = source(self.run, entry, record, self.cache)
                if kind == "extracted layout" and drawn:
                    extracted.setdefault(entry["figure"].split(".")[0], set()).update(drawn)
                if place["sample"] is not None:
                    samples.setdefault((name, place["corner"], clock_text(place), kind), []).append((place["sample"], record["value"]))
                    continue
                bar = margin(entry, record["value"])
                corner = corner_text(place, record["where"]) + (f" ({place['statistic']})" if place["statistic"] else "")
                text.append(f"| {name} | {corner} | {clock_text(place)} | {number(record['value'], entry)} | "
                            f"{record['unit'] or entry.get('unit', '')} | {limit_text(entry)} | "
                            f"{'' if bar is None else number(bar)} | {kind} | sign-off |")
                self.shown_records += 1
        if extracted:
            text += ["", "Extracted blocks by bench: " + "; ".join(f"{bench}: {', '.join(sorted(cells))}"
                                                                     for bench, cells in sorted(extracted.items())) + "."]
        for (name, corner, clock, kind), found in samples.items():
            entry = self.entries[name]
            found.sort()
            values = np.array([value for _, value in found])
            text += ["", f"#### {name}: {len(found)} mismatch samples at {corner}, {clock}", "",
                     f"Limit {limit_text(entry)} {entry.get('unit', '')}; mean {number(float(np.mean(values)))}, "
                     f"sigma {number(float(np.std(values, ddof=1)))}, worst {number(worst_record([{'value': v} for v in values], entry)['value'])}; "
                     f"source {kind}, sign-off run.", "",
                     "| " + " | ".join(["sample", "value"] * 5) + " |", "|" + "---|" * 10]
            for start in range(0, len(found), 5):
                cells = [f"{sample} | {number(value)}" for sample, value in found[start:start + 5]]
                cells += [" | "] * (5 - len(cells))
                text.append("| " + " | ".join(cells) + " |")
            self.shown_records += len(found)
        return text + [""]

    def curves_text(self, plots):
        worst, cycle, final = self.settle_worst
        place = parse_where(worst["where"])
        loop = self.loop_figures
        text = ["## Curves", "", "### Settling", "",
                f"The step of the worst corner of row settle_20M, {corner_text(place, worst['where'])} at "
                f"{clock_text(place)}: from reset to {final:+.3g} V of Vod, with the amplify phase held for ten periods "
                f"so that the end of a normal phase can be read against the held value. The error at the end of the "
                f"normal phase is {cycle['error']:.3g}% against a limit of {self.entries['settle_20M']['max']:g}%.", "",
                f"![settling at the worst corner]({plots['settle']})", "",
                "### Settling against amplitude", "",
                "Seven steps from reset to output amplitudes of 0.05 to 0.4 V, alternately positive and negative, "
                "each with its amplify phase held as above (bench settle_amp at 20 MS/s), and the error at the end of "
                "the normal phase in % of the full-scale step. The largest at each corner is row settle_amplitude.", "",
                f"![settling error against amplitude]({plots['amplitude']})", "",
                "| corner | " + " | ".join(f"{amplitude} mV" for amplitude, _ in next(iter(self.amplitude_points.values())))
                + " |", "|---|" + "---|" * len(next(iter(self.amplitude_points.values())))]
        for corner, points in self.amplitude_points.items():
            text.append(f"| {corner} | " + " | ".join(f"{value:.2g}" for _, value in points) + " |")
        text += ["", f"Sign-off run, {self.run_date}.", "",
                "### Tail current against the sample clock", "",
                "The tail current (I(VSST), the mean over whole CLKB periods) of the settle bench at 5 and 20 MS/s at "
                "each corner, a line through each corner's two points, and the current that the formula "
                "16 C1 Fclk Vref gives.", "",
                f"![tail current against the sample clock]({plots['tail']})", "",
                "| corner | 5 MS/s (uA) | 20 MS/s (uA) | ratio | 20 MS/s against the formula |", "|---|---|---|---|---|"]
        for corner, (slow, fast) in self.tail_points.items():
            ideal = 1e6 * TAIL_GAIN * C1 * VREF * 20e6
            text.append(f"| {corner} | {slow:.4g} | {fast:.4g} | {fast / slow:.3f} | {100 * (fast / ideal - 1):+.1f}% |")
        text += ["", f"Sign-off run, {self.run_date}: the 20 MS/s values are rows tail_20M_*; the 5 MS/s values are "
                 "the settle runs' printed itail_ua. The row tail_ratio is judged on the tail bench.", "",
                 "### Loop gain", "",
                 f"The differential loop gain of the loaded OTA in the amplify phase at tt and 20 MS/s, switches held: "
                 f"unity gain at {loop['ugf_mhz']:.4g} MHz, a phase margin of {loop['pm_deg']:.2f} deg (the sign-off "
                 f"run's {loop['pm_signoff']:.2f} deg at the same place) and an open-loop DC gain of "
                 f"{loop['dc_gain_db']:.3g} dB. Datasheet run, {loop['date']}.", "",
                 f"![loop gain and phase]({plots['loop']})", "",
                 "### Start-up", ""]
        text.append("The tail current from the start of the 1 us supply ramp, as the mean over each CLKB period, at "
                    "the typical corner and at the corner of the slowest start-up in row startup, at the same clock. "
                    "The start-up time ends when the mean stays within 1% of its settled value: "
                    + "; ".join(f"{judged:.6g} us at {corner_text(parse_where(where), where)}"
                                for where, _, _, _, judged in self.startup_curves)
                    + f" (limit {self.entries['startup']['max']:g} us; the start-up budget, row startup_budget, is "
                    f"{self.entries['startup_budget']['max']:g} us). Sign-off run, {self.run_date}.")
        text += ["", f"![start-up of the tail current]({plots['startup']})", "", "### Model output spectrum", ""]
        if self.with_model:
            result = self.spectrum_result
            records = {parse_where(record["where"])["corner"]: record["value"] for record in self.values.get("sfdr", [])}
            row = (f"the row sfdr reads {records[SPECTRUM_CORNER]:.4g} dB there" if SPECTRUM_CORNER in records
                   else "the run has no value of the row sfdr there")
            text += [f"The real-number model's held output at {SPECTRUM_CORNER} and 20 MS/s, {result['samples']} samples of "
                     f"a tone at {result['tone'] / 1e6:.4g} MHz, through a Blackman-Harris window: the largest spur is at "
                     f"{result['spur'] / 1e6:.4g} MHz, {result['sfdr_db']:.1f} dB below the tone ({row}). "
                     f"Sign-off run, {self.run_date}.", "", f"![model output spectrum]({plots['spectrum']})", ""]
        else:
            text += ["The model's output spectrum is not in this datasheet: it was generated without the model's "
                     "record (option --without-model), so no spectrum of this run is shown.", ""]
        return text

    def layout_text(self):
        text = ["## Layout", "", "The drawn blocks, each from the kit's device generators, with the area of its bounding box "
                f"(sign-off run, {self.run_date}).", "", "| block | area (um2) | layout |", "|---|---|---|"]
        for cell in DRAWN:
            picture = self.doc / f"layout_{cell}.png"
            if not picture.is_file():
                raise DatasheetError(f"{picture}: the layout picture is missing (make layout-png)")
            entries = self.entry_by_figure(f"{cell}.area_um2")
            records = self.values.get(entries[0]["name"], [])
            if len(records) != 1:
                raise DatasheetError(f"row {entries[0]['name']} has {len(records)} values in the run, not one")
            text.append(f"| {cell} | {number(records[0]['value'])} | ![{cell}](layout_{cell}.png) |")
        return text + [""]


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m hbflow.datasheet", description="the datasheet of Housebias")
    parser.add_argument("signoff_run")
    parser.add_argument("datasheet_run")
    parser.add_argument("doc")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--without-model", action="store_true",
                        help="leave out the model's spectrum and say so in the datasheet (while developing only)")
    arguments = parser.parse_args(argv)
    try:
        sheet = Datasheet(arguments.signoff_run, arguments.datasheet_run, arguments.doc, arguments.config,
                          with_model=not arguments.without_model)
        try:
            import matplotlib  # noqa: F401
        except ImportError:
            raise DatasheetError("matplotlib is not installed in this Python: the plots need it") from None
        written = sheet.write()
    except (DatasheetError, raw.RawError, measure.MeasureError) as error:
        sys.exit(f"error: datasheet: {error}")
    for path in written:
        print(f"wrote {shown(path)} ({path.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main(sys.argv[1:])
