"""The datasheet of Housebias, doc/datasheet.md and its plots, from a sign-off run and the datasheet's own runs."""

import argparse
import hashlib
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import amplitude, measure, model, raw, results
from .results import clock_text, fclk

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/housebias.toml"
PENDING = "signoff/pending"

C1 = 1e-12
VREF = 0.5
TAIL_GAIN = 16
FORMULA_UA_PER_HZ = 1e6 * TAIL_GAIN * C1 * VREF
DRAWN = ("hb_ota", "hb_cmfb", "hb_cbias")
SPECTRUM_CORNER = "tt"
LOOP_WHERE = "tt fclk=20000000.0"
SLOW_WHERE = "tt fclk=2500000.0"
STARTUP_ROWS = ("startup", "startup_10M")

PIN_ROLES = {
    "INP": ("in", "positive input; common mode VCM, +-0.1 V a side at full scale"),
    "INN": ("in", "negative input"),
    "OUTP": ("out", "positive output, +-0.2 V a side about VCM; OUTP - OUTN = 2 (INP - INN) at the end of phase 2"),
    "OUTN": ("out", "negative output; next-stage load 0.5 pF a side"),
    "VCM": ("in", "signal common mode from the ADC, nominally VDD/2"),
    "VREF": ("in", "0.50 V reference of the current reference; drives a gate only"),
    "CLK": ("in", "sample clock, 50% duty: high is phase 1 (sample and reset), low is phase 2 (amplify); may be gated or held"),
    "CLKB": ("in", "bias clock: the ungated sample clock at the same frequency, running from the start of the supply ramp "
             "and never stopped; a held CLKB lets the bias collapse, and one that starts after the supply is up, or resumes "
             "after a hold, was seen to take longer than the 20 us start-up limit to land the bias (ff_hot, 5 MS/s)"),
    "SPD1": ("in", "speed code, high bit: SPD1 SPD0 is 1 0 at 20 MS/s, 0 1 at 10 MS/s and 0 0 at 5 MS/s (1 1 is "
             "taken as 20 MS/s); retunes the reference's RC filter only"),
    "SPD0": ("in", "speed code, low bit"),
    "VDDA": ("supply", "OTA supply only; tie to VDD"),
    "VSST": ("supply", "source of the OTA's tail device only, so I(VSST) is the tail current; tie to VSS"),
    "VDD": ("supply", "1.62-1.98 V, everything but the OTA"),
    "VSS": ("supply", "ground"),
}

GOAL_WORDS = {"tail_spread_20M_pct": ("Spread of the tail current at 20 MS/s over the corners, (max - min) / typical", "%")}

SOURCES_BY_BENCH = {"model": "model", "ctrl": "logic (Icarus)", "ctrl_flow": "OpenROAD flow"}
RED_TEXT = {"fontsize": 8, "color": "C3"}


class DatasheetError(results.RunError):
    """A file or figure that the datasheet needs is missing or cannot be read."""


# run files

def logged(folder, name):
    """A figure that a run folder printed, which must be there and finite."""
    try:
        value = results.printed(folder, name)
    except ValueError as error:
        raise DatasheetError(str(error)) from None
    if value is None or not math.isfinite(value):
        raise DatasheetError(f"{folder}: no figure {name} is printed in its post.log or run.log")
    return value


def shown(path):
    """A run folder by its path in the copy of the project that made it, so that a clone's run names the same path."""
    path = Path(path).resolve()
    for project in path.parents:
        if (project / CONFIG).is_file():
            return str(path.relative_to(project))
    raise DatasheetError(f"{path} lies in no copy of the project (no {CONFIG} above it): the run cannot be named")


def check_pending(items, pending):
    """Every pending reason that the run's report quotes must still stand in the pending list."""
    reasons = {line.split(None, 1)[1].strip() for line in pending.splitlines()
               if line.strip() and not line.startswith("#") and len(line.split(None, 1)) == 2}
    for name, item in items.items():
        if item.get("pending") and item["pending"].strip() not in reasons:
            raise DatasheetError(f"row {name}: its pending reason is no longer in {PENDING}, which has changed since "
                                 "the sign-off run: rerun it before the datasheet")


def agree(found, recorded, what, rel_tol=1e-5, abs_tol=0.0):
    """A figure read again from its run's files, which must be the value that values.csv holds for it."""
    if not math.isclose(found, recorded, rel_tol=rel_tol, abs_tol=abs_tol):
        raise DatasheetError(f"{what}: {found:.6g} read from the run's files differs from values.csv's {recorded:.6g}, "
                             "so the files are not the ones judged")


# places, numbers and sources

def corner_text(place):
    if place["corner"] is None:
        return place["where"]
    extra = [f"{float(value):g} C" if key == "temp" else f"{key} {value}" for key, value in place["settings"].items() if key != "fclk"]
    return ", ".join([place["corner"]] + extra)


def listed(words, last="and"):
    words = list(words)
    return ", ".join(words[:-1]) + f" {last} " + words[-1] if len(words) > 1 else "".join(words)


def table(heads, rows):
    return ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)] + ["| " + " | ".join(row) + " |" for row in rows]


def worst_record(records, entry):
    """The record nearest its limit or past it; for a row with no limit, the largest value."""
    if not records:
        raise DatasheetError(f"row {entry['name']} has no values")
    if "min" not in entry and "max" not in entry:
        return max(records, key=lambda record: record["value"])
    return min(records, key=lambda record: results.margin(entry, record["value"]))


def limit_text(entry):
    return ", ".join(results.limits(entry)) or "reported"


def number(value, entry=None):
    """Four significant digits, or as many more as it takes to show which side of its limit a value is on."""
    bar = None if entry is None else results.margin(entry, value)
    for digits in range(4, 10):
        text = f"{value:.{digits}g}"
        if bar is None or (results.margin(entry, float(text)) < 0) == (bar < 0):
            return text
    return repr(value)


def netlists(folders):
    return " and ".join(sorted({results.netlist(Path(folder))[0] for folder in folders}))


def source(run, entry, record):
    """What a record was simulated or measured on, and the blocks extracted for it (a statistic's: its samples')."""
    bench, netlist = entry["figure"].split(".")[0], record["netlist"]
    if bench in SOURCES_BY_BENCH:
        return SOURCES_BY_BENCH[bench], ()
    if netlist == "configured" and entry["figure"].endswith(".area_um2"):
        return "layout (bounding box)", ()
    if netlist == "layout":
        return "extracted layout", ()
    if netlist != "schematic":
        raise DatasheetError(f"row {entry['name']} at {record['where']}: netlist {netlist!r} is not one this generator knows")
    place = record["place"]
    folders = (run.folder / "spec" / bench).glob(place["folder"] + ("_sample_*" if place["statistic"] else ""))
    kinds = {results.netlist(folder) for folder in folders if place["corner"] and folder.is_dir()}
    if len(kinds) != 1:
        raise DatasheetError(f"row {entry['name']} at {record['where']}: {len(kinds)} netlists in its {bench} run folders, not one")
    return kinds.pop()


# runs

class SignoffRun:
    """A sign-off run's values and report, checked against the configuration and the project as they are now."""

    def __init__(self, folder, config=CONFIG):
        self.folder = Path(folder)
        config = ROOT / config
        try:
            self.entries = {entry["name"]: entry for entry in results.entries(config)}
            self.goals, self.corners = results.entries(config, "goal"), results.entries(config, "corner")
        except (OSError, ValueError) as error:
            raise DatasheetError(f"{config}: the configuration cannot be read ({error})") from None
        self.values = results.read_values(self.folder / "spec" / "values.csv")
        self.report = results.read_report(self.folder / "report.json")
        self.items = {item["name"]: item for item in self.report["checks"]["spec"]["items"]}
        self.date = results.stamp(self.folder / "report.json")
        self.clocks = sorted({float(clock) for entry in self.entries.values()
                              for clock in np.atleast_1d(entry.get("at", {}).get("fclk", []))}, reverse=True)

        # the run against the configuration
        for name in list(self.values) + list(self.items):
            if name not in self.entries:
                raise DatasheetError(f"row {name} of the run is not in the configuration: the run and {CONFIG} differ")
        for name, entry in self.entries.items():
            gated = ("min" in entry or "max" in entry) and not entry.get("stretch")
            if gated and name not in self.items:
                raise DatasheetError(f"row {name} is not judged in the run's report: the run and {CONFIG} differ")
            figure = self.report["figures"].get(f"spec.{name}")
            if name in self.values and gated and figure is not None and "statistic" not in entry:
                agree(figure, worst_record(self.values[name], entry)["value"], f"row {name}: the report's worst",
                      1e-6, 1e-12)

        # the run against the project
        check_pending(self.items, (ROOT / PENDING).read_text())
        for name, digest in self.report.get("inputs", {}).items():
            path = ROOT / name
            if name.startswith("design/") and (not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest):
                raise DatasheetError(f"{name} has changed since the sign-off run: rerun it before the datasheet")

    def rows_of(self, figure):
        found = [entry for entry in self.entries.values() if entry["figure"] == figure]
        if not found:
            raise DatasheetError(f"no row of the configuration has the figure {figure}")
        return found

    def records(self, figure):
        """Every value of the rows of a figure, with its row."""
        return [(entry, record) for entry in self.rows_of(figure) for record in self.values.get(entry["name"], [])]

    def bench_folder(self, bench, where):
        folder = self.folder / "spec" / bench / results.place(where)["folder"]
        if not folder.is_dir():
            raise DatasheetError(f"{folder}: the run folder of {bench} at {where} is missing")
        return folder


def judged(folder, row):
    """The one value of a row that a datasheet run's values.csv holds for a run folder: the figure signoff accepted."""
    found = [record["value"] for record in results.read_values(folder.parents[1] / "values.csv").get(row, [])
             if record["place"]["folder"] == folder.name]
    if len(found) != 1:
        raise DatasheetError(f"{folder}: the run has no {row} value of its own in values.csv, so signoff did not "
                             "accept it (see its run.log)")
    return found[0]


def read_loop(extra, run):
    """The loop gain of the datasheet run at tt and 20 MS/s, checked against its own values and the sign-off run's."""
    # the run may set the typical corner's own temperature, so that the row at -40 C runs once with it
    base = results.place(LOOP_WHERE)["folder"]
    typical = next(corner for corner in run.corners if corner["name"] == "tt")
    found = [path for path in sorted(Path(extra).glob(f"**/spec/loop/{base}*/loop_ac.raw"))
             if path.parent.name == base or re.fullmatch(re.escape(base) + r"_temp_([-0-9.e]+)", path.parent.name)
             and float(path.parent.name.rsplit("_", 1)[1]) == typical["temp"]]
    if len(found) != 1:
        raise DatasheetError(f"{extra}: expected one loop run at {LOOP_WHERE} with loop_ac.raw, found {len(found)} "
                             "(make datasheet runs it)")
    path = found[0]
    plots = [plot for plot in raw.read(path) if "tdb" in plot and "tph" in plot]
    if len(plots) != 1:
        raise DatasheetError(f"{path}: expected one plot with tdb and tph, found {len(plots)}")
    frequency, gain, phase = plots[0].scale.real, plots[0]["tdb"].real, plots[0]["tph"].real
    falls = measure.crossings(frequency, gain, 0.0, rising=False)
    if len(falls) == 0:
        raise DatasheetError(f"{path}: the loop gain never falls through 0 dB")
    ugf = float(falls[0])
    margin_deg = 180 + float(np.interp(np.log10(ugf), np.log10(frequency), phase))
    loop = {name: logged(path.parent, name) for name in ("pm_deg", "ugf_mhz", "dc_gain_db")}

    # checks of the curve
    agree(loop["pm_deg"], judged(path.parent, "phase_margin"), f"{path.parent}: pm_deg", 1e-6)
    if abs(loop["pm_deg"] - margin_deg) > 0.2:
        raise DatasheetError(f"{path}: the curve's phase margin {margin_deg:.2f} deg differs from the run's {loop['pm_deg']:.2f}")
    signed_off = [record["value"] for record in run.values.get("phase_margin", []) if record["where"] == LOOP_WHERE]
    if len(signed_off) != 1:
        raise DatasheetError(f"values.csv has {len(signed_off)} values of row phase_margin at {LOOP_WHERE!r}, not one")
    if abs(signed_off[0] - loop["pm_deg"]) > 0.5:
        raise DatasheetError(f"the datasheet run's phase margin {loop['pm_deg']:.2f} deg at {LOOP_WHERE} differs from the "
                             f"sign-off run's {signed_off[0]:.2f}: the two runs are not of the same design")
    return dict(loop, pm_signoff=signed_off[0], path=path, date=results.stamp(path), frequency=frequency, gain=gain,
                phase=phase, ugf=ugf, margin_deg=margin_deg)


def read_slow(extra):
    """IREF of the datasheet run of the reference at tt and 2.5 MS/s from a 1 us supply ramp, or None where it has none."""
    base = results.place(SLOW_WHERE)["folder"]
    found = [path.parent for path in sorted(Path(extra).glob(f"**/spec/scref_loop/{base}*/run.log"))
             if path.parent.name in (base, base + "_tramp_1e-06")]
    if not found:
        return None
    if len(found) > 1:
        raise DatasheetError(f"{extra}: {len(found)} reference runs at {SLOW_WHERE}, not one")

    # IREF counts only once the reference has started up, which signoff records as a value of ref_startup
    judged(found[0], "ref_startup")
    return {"folder": found[0], "date": results.stamp(found[0] / "run.log"), "iref_ua": logged(found[0], "iref_ua"),
            "ripple_pct": logged(found[0], "ripple_pct")}


# sections

def function_section(run):
    tails = [f"{FORMULA_UA_PER_HZ * clock:g} uA at {clock / 1e6:g} MS/s" for clock in run.clocks]
    return ["## Function", "",
            "Housebias is a fully differential switched-capacitor stage of gain 2 on SKY130, for the power and thermal "
            "telemetry ADC of a processor die. In phase 1 (CLK high) it samples INP - INN on Cs and Cf (0.5 pF each a "
            "side) and resets its telescopic OTA; in phase 2 (CLK low) Cf flips around the OTA, so that OUTP - OUTN = 2 "
            "(INP - INN) at the end of the phase. The OTA takes its tail current from a switched-capacitor current "
            f"reference, Iref = C1 Fclk Vref with C1 = {C1 * 1e12:g} pF and Vref = {VREF:g} V, mirrored {TAIL_GAIN} times "
            f"into the tail: by this formula {listed(tails)}. With the input pair at a fixed gm/ID, slew rate and GBW "
            "follow the sample clock, and the amplify phase holds about the same number of time constants at every "
            "speed. The reference runs from the free-running bias clock CLKB; the speed code SPD1 SPD0 selects its RC "
            "filter: 1 0 for 20 MS/s, 0 1 for 10 MS/s and 0 0 for 5 MS/s, with 1 1 taken as 20 MS/s (time constants of "
            "0.36, 0.72 and 1.45 us, each with at least 36 dB of loss at twice its clock). The OTA, its common-mode "
            "feedback and the cascode bias generator are drawn; the switches, the phase generators and the reference "
            "are schematics.", ""]


def pins_section():
    spice = ROOT / "design" / "housebias.spice"
    if not spice.is_file():
        raise DatasheetError(f"{spice}: the top cell's netlist is missing")
    lines = [line.split() for line in spice.read_text().splitlines() if line.lower().startswith(".subckt housebias ")]
    if len(lines) != 1:
        raise DatasheetError(f"{spice}: expected one .subckt housebias line, found {len(lines)}")
    ports = lines[0][2:]
    if sorted(ports) != sorted(PIN_ROLES):
        raise DatasheetError(f"{spice}: the ports {' '.join(ports)} differ from the pins this datasheet describes")
    return (["## Pins", "", f"In the order of the top cell's ports: `housebias {' '.join(ports)}`.", ""]
            + table(["pin", "kind", "role"], ([port, *PIN_ROLES[port]] for port in ports)) + [""])


def conditions_section(run):
    corners = run.corners
    if not corners:
        raise DatasheetError("the configuration has no corners")
    supplies, temperatures = [corner["vdd"] for corner in corners], [corner["temp"] for corner in corners]
    processes = sorted({corner["process"] for corner in corners}, key=["tt", "ss", "ff", "sf", "fs"].index)
    samples = sorted({entry["samples"] for entry in run.entries.values() if "samples" in entry})
    return (["## Operating conditions", "",
             f"The stage is specified from {min(supplies):g} to {max(supplies):g} V and from {min(temperatures):g} to "
             f"{max(temperatures):g} C, at the processes {', '.join(processes)}, with the sample clock at "
             f"{listed((f'{clock / 1e6:g}' for clock in sorted(run.clocks)), 'or')} MS/s, VREF at {VREF:g} V, VCM at VDD/2 "
             "and 0.5 pF of next-stage load a side, with CLKB running from the start of the supply ramp. Each row holds at "
             "the corners below, at each speed it names, and the "
             f"mismatch rows in {', '.join(map(str, samples))} fixed-seed samples at the typical corner.", ""]
            + table(["corner", "process", "VDD (V)", "temperature (C)", "resistors", "capacitors"],
                    ([corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                      corner.get("res", "typical"), corner.get("cap", "typical")] for corner in corners)) + [""])


def runs_section(run, loop, slow):
    signed_off = f"`signoff run {CONFIG}`: every row at every corner and in mismatch; verdict {run.report['verdict']}"
    looped = f"`signoff sim {CONFIG} loop` at tt and 20 MS/s, for the loop's curve"
    reference = f"| datasheet | {shown(slow['folder'])} | {slow['date']} |" if slow else "| datasheet | not run | |"
    return (["## Runs", "", "Every figure below names its run: the sign-off run, which judged every row, or the datasheet "
             "run, which simulated the curves that the sign-off run keeps no record of.", ""]
            + table(["run", "folder", "date", "what it is"], [["sign-off", shown(run.folder), run.date, signed_off],
                                                                ["datasheet", shown(loop["path"].parent), loop["date"], looped]])
            + [f"{reference} `signoff sim {CONFIG} scref_loop` at tt and 2.5 MS/s, for the tail's lowest clock"
               + ("" if slow else ": not in this datasheet run") + " |", ""])


def specification_section(run):
    rows = []
    for name, entry in run.entries.items():
        records, item = run.values.get(name, []), run.items.get(name)
        limited = "min" in entry or "max" in entry

        # the worst value and where
        if len(records) > 1 and not limited:
            values = [record["value"] for record in records]
            value, at = f"{number(min(values))} to {number(max(values))}", f"{len(records)} places, each below"
        elif records:
            worst = worst_record(records, entry)
            place = worst["place"]
            sample = None if place["sample"] is None else f"sample {place['sample']}"
            value = number(worst["value"], entry)
            at = ", ".join(filter(None, [corner_text(place), clock_text(place), sample, place["statistic"]]))
        else:
            value, at = "none", "no value in this run"

        # the status
        if item is not None:
            status = {"pass": "met", "fail": "missed" if records else "not measured"}.get(item["status"], item["status"])
            if item.get("pending"):
                status += f" (pending: {item['pending']})"
            elif not records:
                status += f" ({item['text']})"
        elif not records:
            status = "not measured" + (", stretch" if entry.get("stretch") and limited else "")
        elif entry.get("stretch") and limited:
            status = ("met" if results.margin(entry, worst["value"]) >= 0 else "missed") + ", stretch"
        else:
            status = "reported"

        # a row of some corners without words takes those of another such row of its figure
        about = entry.get("about", entry["figure"])
        others = [other["about"] for other in run.entries.values() if other["figure"] == entry["figure"]
                  and "about" in other and "corners" in other and "corners" in entry and "about" not in entry]
        if others:
            about = others[0].rsplit(", ", 1)[0] + ", " + ", ".join(entry["corners"])
        rows.append([name, about, limit_text(entry), value, entry.get("unit", ""), at, status])

    for goal in run.goals:
        value = run.report["figures"].get(goal["figure"])
        status = "not measured" if value is None else ("met" if results.margin(goal, value) >= 0 else "missed")
        words, unit = GOAL_WORDS.get(goal["figure"], (f"`{goal['value']}`", goal.get("unit", "")))
        rows.append([f"goal {goal['figure']}", words, limit_text(goal), "none" if value is None else number(value, goal),
                     unit, "the rows above", status])

    noise, offset = run.rows_of("loop.noise_in_uvrms")[0], run.rows_of("settle.offset_mv")[0]
    areas = [entry["name"] for cell in DRAWN for entry in run.rows_of(f"{cell}.area_um2")]
    return (["## Specification", "",
             "Each row of the specification as the sign-off run judged it, with its worst value over corners and samples "
             f"(a reported row: the range of its values). The run's verdict is {run.report['verdict']}.", ""]
            + table(["row", "what", "limit", "worst", "unit", "at", "status"], rows)
            + ["", f"The noise (row {noise['name']}) is an estimate: the .noise output of the loop bench referred to the "
               f"input by the gain of 2, with the sampled kT/C added in power. The offset (row {offset['name']}) is one "
               f"{offset.get('statistic', 'sigma')} of the {offset['samples']}-sample mismatch run, untrimmed. The areas "
               f"(rows {', '.join(areas)}) are the drawn blocks' bounding boxes, reported and not gated.", ""])


def corners_section(run):
    rows, samples, extracted = [], {}, {}
    for name, entry in run.entries.items():
        for record in run.values.get(name, []):
            place = record["place"]
            kind, drawn = source(run, entry, record)
            if kind == "extracted layout" and drawn:
                extracted.setdefault(entry["figure"].split(".")[0], set()).update(drawn)
            if place["sample"] is not None:
                samples.setdefault((name, place["corner"], clock_text(place), kind), []).append((place["sample"], record["value"]))
                continue
            bar = results.margin(entry, record["value"])
            rows.append([name, corner_text(place) + (f" ({place['statistic']})" if place["statistic"] else ""),
                         clock_text(place), number(record["value"], entry), record["unit"] or entry.get("unit", ""),
                         limit_text(entry), "" if bar is None else number(bar), kind, "sign-off"])
    text = (["### Values at each corner", "",
             f"Every value of the sign-off run ({shown(run.folder)}, {run.date}) but the mismatch samples, which follow. "
             "The margin is the distance to the nearer limit, in the row's unit, negative where the limit is missed. "
             "The source is what the figure was simulated or measured on: the extracted layout (C only) of the drawn "
             "blocks with the schematic of the rest, the schematic alone, the drawn layout, the model, the logic in "
             "Icarus or the OpenROAD flow.", ""]
            + table(["row", "corner", "clock", "value", "unit", "limit", "margin", "source", "run"], rows))
    if extracted:
        text += ["", "Extracted blocks by bench: "
                 + "; ".join(f"{bench}: {', '.join(sorted(cells))}" for bench, cells in sorted(extracted.items())) + "."]

    # mismatch samples, five a line
    for (name, corner, speed, kind), found in samples.items():
        entry, found = run.entries[name], sorted(found)
        values = np.array([value for _, value in found])
        cells = [f"{sample} | {number(value)}" for sample, value in found] + [" | "] * (-len(found) % 5)
        text += ["", f"#### {name}: {len(found)} mismatch samples at {corner}, {speed}", "",
                 f"Limit {limit_text(entry)} {entry.get('unit', '')}; mean {number(float(np.mean(values)))}, sigma "
                 f"{number(float(np.std(values, ddof=1)))}, worst {number(worst_record([{'value': v} for v in values], entry)['value'])}; "
                 f"source {kind}, sign-off run.", ""]
        text += table(["sample", "value"] * 5, (cells[start:start + 5] for start in range(0, len(cells), 5)))
    return text + [""]


# curves

def subplots(plt, title, rows=1):
    """A figure of the datasheet's size, its plots one above the other on one x axis, each with a grid."""
    figure, found = plt.subplots(rows, 1, figsize=(8, 5), dpi=100, sharex=True, squeeze=False)
    found[0, 0].set_title(title, fontsize=10)
    for axis in found[:, 0]:
        axis.grid(alpha=0.3, which="both")
    return figure, found[:, 0]


def mark(axes, value, vertical=False, color="C3", **style):
    """A line at a limit or an instant across each plot, red unless told."""
    for axis in axes:
        (axis.axvline if vertical else axis.axhline)(value, color=color, lw=0.8, **style)


def finish(figure, figures, name, what):
    figure.tight_layout(rect=(0, 0.03 * (1 + what.count("\n")), 1, 1))
    figure.text(0.995, 0.005, what, ha="right", va="bottom", fontsize=7, color="0.4")
    figures.append((figure, name, what))


def settling_section(run, plt, figures):
    # worst step of each speed
    steps = []
    for entry in run.rows_of("settle.error_pct"):
        if "corners" in entry or "samples" in entry or not run.values.get(entry["name"]):
            continue
        worst = worst_record(run.values[entry["name"]], entry)
        folder = run.bench_folder("settle", worst["where"])
        settled = measure.settle(folder)
        agree(settled["error_pct"], worst["value"], f"{folder}: the settling error (%)", 2e-3)

        # held step of the larger error
        plot = measure._plot(folder, "settle")
        held, length, _, period = measure.held_steps(plot, 2)
        fall, up, down = held[int(settled["error_fall_pct"] > settled["error_rise_pct"])]
        final = float(measure.value_at(plot.scale, plot["v(outp)"] - plot["v(outn)"], down - measure.EDGE_GUARD))
        steps.append({"entry": entry, "place": worst["place"], "folder": folder, "plot": plot,
                      "error": settled["error_pct"], "final": final, "start": fall - 0.75 * period, "up": up,
                      "phase": length - measure.EDGE_GUARD})
    if not steps:
        raise DatasheetError("no every-corner row of settle.error_pct has values: the settling curve needs them")
    steps.sort(key=lambda step: -fclk(step["place"]))

    # steps in normal amplify phases
    figure, (top, bottom) = subplots(plt, "Step at the worst corner of each speed", 2)
    for index, step in enumerate(steps):
        t, vod, up, phase = step["plot"].scale, step["plot"]["v(outp)"] - step["plot"]["v(outn)"], step["up"], step["phase"]
        inside, after = (t >= step["start"]) & (t <= up + 3 * phase), (t >= up + 0.5e-9) & (t <= up + 3 * phase)
        top.plot((t[inside] - up) / phase, vod[inside], color=f"C{index}", lw=1.2,
                 label=f"{step['entry']['name']}: {corner_text(step['place'])}, {clock_text(step['place'])}")
        bottom.semilogy((t[after] - up) / phase, np.maximum(100 * np.abs(vod[after] - step["final"]) / abs(step["final"]), 1e-6),
                        color=f"C{index}", lw=1.2)
        bottom.plot([1], [step["error"]], "o", color=f"C{index}", ms=4)
    mark((top, bottom), 1, vertical=True, ls="--")
    limits = sorted({step["entry"]["max"] for step in steps})
    for limit in limits:
        mark([bottom], limit)
        bottom.text(0.02, limit * 1.3, f"limit {limit:g}%", transform=bottom.get_yaxis_transform(), **RED_TEXT)
    top.text(1, 0.5, " end of a normal phase 2", transform=top.get_xaxis_transform(), **RED_TEXT)
    top.set(xlim=(-1.5, 3), ylabel="Vod (V)")
    top.legend(fontsize=8, loc="lower right")
    bottom.set(ylabel="|Vod - Vod(hold)| (%)", xlabel="time from the rise of P2 (normal amplify phases)", ylim=(1e-4, 200))
    places = ", ".join(f"{step['place']['corner']} {clock_text(step['place'])}" for step in steps)
    finish(figure, figures, "datasheet_settle.png", f"sign-off run {shown(run.folder)}, {run.date}: settle at {places}; "
           + netlists(step["folder"] for step in steps))

    return ["## Curves", "", "### Settling", "",
            "The step of the worst corner of each speed's every-corner row, from reset to the held value, with the amplify "
            "phase held for ten periods so that the end of a normal phase can be read against the held value. Time runs "
            "in normal amplify phases from the rise of P2, so the speeds line up. The error at the end of the normal phase is "
            + listed(f"{step['error']:.3g}% at {corner_text(step['place'])}, {clock_text(step['place'])} "
                     f"(row {step['entry']['name']}, {step['final']:+.3g} V of Vod)" for step in steps)
            + f", against a limit of {listed(f'{limit:g}%' for limit in limits)}.", "",
            "![settling at the worst corner of each speed](datasheet_settle.png)", ""]


def amplitude_section(run, plt, figures):
    points, folders, rows = {}, [], {}
    for entry, record in run.records("vrefstep.error_max_pct"):
        place = record["place"]
        folders.append(run.bench_folder("vrefstep", record["where"]))
        errors = amplitude.amplitude(folders[-1])
        agree(errors["error_max_pct"], record["value"], f"vrefstep at {record['where']}: error_max_pct")
        rows[clock_text(place)] = entry
        points[(place["corner"], clock_text(place))] = sorted(
            (int(name[7:10]), value) for name, value in errors.items() if re.fullmatch(r"error_a\d{3}_pct", name))
    if not points:
        raise DatasheetError("no row of vrefstep.error_max_pct has values: the amplitude curve needs them")

    # colours by corner, styles by clock
    corners = list(dict.fromkeys(corner for corner, _ in points))
    figure, (axis,) = subplots(plt, f"Settling error against the step's amplitude at {listed(rows)}, at each corner")
    for (corner, speed), found in points.items():
        axis.semilogy([millivolts for millivolts, _ in found], [max(value, 1e-6) for _, value in found], "o",
                      ls=("-", "--", ":")[list(rows).index(speed)], color=f"C{corners.index(corner)}", lw=1, ms=4,
                      label=f"{corner}, {speed}")
    for speed, entry in rows.items():
        if "max" in entry:
            mark([axis], entry["max"])
            axis.text(60, entry["max"] * 1.15, f"limit {entry['max']:g}% at {speed} (row {entry['name']})", **RED_TEXT)
    axis.set(xlabel="differential output amplitude of the step (mV)", ylabel="settling error (% of the 0.4 V step)",
             ylim=(1e-5, 0.1))
    axis.legend(fontsize=8, ncol=len(rows))
    finish(figure, figures, "datasheet_amplitude.png", f"sign-off run {shown(run.folder)}, {run.date}: vrefstep; {netlists(folders)}")

    return (["### Settling against amplitude", "",
             "Seven steps from reset to output amplitudes of 0.05 to 0.4 V, alternately positive and negative, each with "
             f"its amplify phase held as above (bench vrefstep at {listed(rows)}), and the error at the end of the normal "
             "phase in % of the full-scale step. The largest at each corner is row "
             + listed(f"{entry['name']} at {speed}" for speed, entry in rows.items()) + ".", "",
             "![settling error against amplitude](datasheet_amplitude.png)", ""]
            + table(["corner", "clock"] + [f"{millivolts} mV" for millivolts, _ in next(iter(points.values()))],
                    ([corner, speed] + [f"{value:.2g}" for _, value in found] for (corner, speed), found in points.items()))
            + ["", f"Sign-off run, {run.date}.", ""])


def tail_section(run, slow, plt, figures):
    clocks = sorted({fclk(record["place"]) for _, record in run.records("settle.error_pct")})
    rows = {record["place"]["corner"]: record for _, record in run.records("settle.itail_ua")
            if fclk(record["place"]) == 20e6}
    points, folders = {}, []
    for corner in (corner["name"] for corner in run.corners):
        if corner not in rows:
            raise DatasheetError(f"values.csv has no settle.itail_ua at 20 MS/s at corner {corner}")
        found = {speed: run.bench_folder("settle", f"{corner} fclk={speed}") for speed in clocks}
        folders += found.values()
        points[corner] = {speed: logged(folder, "itail_ua") for speed, folder in found.items()}
        agree(points[corner][20e6], rows[corner]["value"], f"settle at {corner}, 20 MS/s: itail_ua")

    # the bias mirror's gain at tt and the run's slowest clock carries IREF at 2.5 MS/s into the tail
    lowest = clocks[0]
    if slow:
        gain = points["tt"][lowest] / logged(run.bench_folder("scref_loop", f"tt fclk={lowest}"), "iref_ua")
        slow_tail = slow["iref_ua"] * gain

    figure, (axis,) = subplots(plt, "Tail current against the sample clock, at each corner")
    span = np.array([2.5e6, 20e6])
    axis.plot(span / 1e6, FORMULA_UA_PER_HZ * span, color="k", lw=1, ls="--", label=f"{TAIL_GAIN} C1 Fclk Vref")
    for index, (corner, found) in enumerate(points.items()):
        axis.plot([speed / 1e6 for speed in found], list(found.values()), "o-", color=f"C{index}", lw=0.8, ms=5, label=corner)
    speeds = listed(f"{speed / 1e6:g}" for speed in clocks)
    caption = f"sign-off run {shown(run.folder)}, {run.date}: settle at {speeds} MS/s; {netlists(folders)}"
    if slow:
        axis.plot([lowest / 1e6, 2.5], [points["tt"][lowest], slow_tail], "-", color="C0", lw=0.8)
        axis.plot([2.5], [slow_tail], "s", color="C0", mfc="none", ms=7, label=f"tt, IREF at 2.5 MS/s x {gain:.4g}")
        caption += (f"\ndatasheet run {shown(slow['folder'].parents[2])}, {slow['date']}: scref_loop at tt, 2.5 MS/s; "
                    + netlists([slow["folder"]]))
    else:
        axis.text(2.5, 4, "2.5 MS/s: not run", fontsize=8, color="0.3")
    axis.set(xlim=(0, 22), ylim=(0, None), xlabel="sample clock (MS/s)", ylabel="tail current (uA)")
    axis.legend(fontsize=8)
    finish(figure, figures, "datasheet_tail.png", caption)

    # departure from each line
    slower = [speed for speed in clocks if speed != 20e6]
    heads = ([f"{speed / 1e6:g} MS/s (uA)" for speed in clocks] + [f"20 over {speed / 1e6:g} MS/s" for speed in slower]
             + ["off the line", "20 MS/s against the formula"])
    lines = [[corner] + [f"{found[speed]:.4g}" for speed in clocks] + [f"{found[20e6] / found[speed]:.3f}" for speed in slower]
             + [f"{100 * max(abs(value * 20e6 / (speed * found[20e6]) - 1) for speed, value in found.items()):.2f}%",
                f"{100 * (found[20e6] / (FORMULA_UA_PER_HZ * 20e6) - 1):+.1f}%"] for corner, found in points.items()]
    judges = [entry["name"] for entry in run.entries.values() if entry["figure"].startswith("tail.")]
    text = (["### Tail current against the sample clock", "",
             f"The tail current (I(VSST), the mean over whole CLKB periods) of the settle bench at {speeds} MS/s at each "
             f"corner, against the line {TAIL_GAIN} C1 Fclk Vref from 2.5 to 20 MS/s. A reference that tracks its clock "
             "puts each corner's points on one line through the origin; the column off the line gives the largest "
             "departure from the line through the origin and the corner's 20 MS/s point.", "",
             "![tail current against the sample clock](datasheet_tail.png)", ""] + table(["corner"] + heads, lines)
            + ["", f"Sign-off run, {run.date}: the 20 MS/s values are rows tail_20M_*, the others the settle runs' printed "
               f"itail_ua. The tail bench judges {listed(judges)}.", ""])
    if not slow:
        return text + ["The point at 2.5 MS/s was not run: the datasheet run holds no reference run at tt and 2.5 MS/s "
                       "(`make datasheet` makes it), so the tt line starts at the run's slowest clock.", ""]
    return text + [f"At tt and 2.5 MS/s, below the specified clocks, the datasheet run of the reference alone ({slow['date']}) "
                   f"gives an IREF of {slow['iref_ua']:.4g} uA. Times the bias mirror's gain at tt and {lowest / 1e6:g} MS/s in "
                   f"the sign-off run, {gain:.4g} (the settle run's tail over the scref_loop run's IREF), that is a tail of "
                   f"{slow_tail:.4g} uA: {100 * (slow_tail / (FORMULA_UA_PER_HZ * 2.5e6) - 1):+.1f}% from the formula and "
                   f"{100 * (slow_tail * 20e6 / 2.5e6 / points['tt'][20e6] - 1):+.2f}% off tt's line, on which the plot "
                   f"joins it. The reference keeps its 5 MS/s filter there, and IREF's ripple is {slow['ripple_pct']:.2g}% "
                   "peak-to-peak.", ""]


def loop_section(loop, plt, figures):
    frequency, gain, phase, ugf = loop["frequency"], loop["gain"], loop["phase"], loop["ugf"]
    title = f"Loop gain at tt, 20 MS/s: unity at {ugf / 1e6:.3g} MHz, phase margin {loop['margin_deg']:.1f} deg"
    figure, (top, bottom) = subplots(plt, title, 2)
    top.semilogx(frequency, gain, color="C0", lw=1.2)
    top.axhline(0, color="k", lw=0.6)
    top.set(ylabel="|T| (dB)")
    bottom.semilogx(frequency, phase, color="C1", lw=1.2)
    bottom.axhline(-180, color="k", lw=0.6)
    bottom.set(yticks=np.arange(-360, 1, 90), ylim=(min(-200, float(np.min(phase)) - 10), 20), ylabel="phase of T (deg)",
               xlabel="frequency (Hz)")
    mark((top, bottom), ugf, vertical=True, ls="--")
    finish(figure, figures, "datasheet_loop.png",
           f"datasheet run {shown(loop['path'].parent)}, {loop['date']}; {netlists([loop['path'].parent])}")

    return ["### Loop gain", "",
            "The differential loop gain of the loaded OTA in the amplify phase at tt and 20 MS/s, switches held: unity "
            f"gain at {loop['ugf_mhz']:.4g} MHz, a phase margin of {loop['pm_deg']:.2f} deg (the sign-off run's "
            f"{loop['pm_signoff']:.2f} deg at the same place) and an open-loop DC gain of {loop['dc_gain_db']:.3g} dB. "
            f"Datasheet run, {loop['date']}.", "", "![loop gain and phase](datasheet_loop.png)", ""]


def startup_section(run, plt, figures):
    values = {record["where"]: record for name in STARTUP_ROWS for record in run.values.get(name, [])}
    if not values:
        raise DatasheetError(f"rows {listed(STARTUP_ROWS)} have no values: the start-up curve needs them")
    slowest = max(values.values(), key=lambda record: record["value"])
    typical = sorted((record for record in values.values() if record["place"]["corner"] == "tt"),
                     key=lambda record: fclk(record["place"]))

    # typical and slowest curves
    rows = sorted({record["row"] for record in values.values()})
    curves, folders = [], []
    for where in dict.fromkeys(record["where"] for record in typical + [slowest]):
        record = values[where]
        folders.append(run.bench_folder("settle", where))
        plot = measure._plot(folders[-1], "settle")
        held, _, edges, period = measure.held_steps(plot, 2)
        edges = edges[edges <= measure._last_periods(edges, held[0][0] - period)[-1]]
        means = measure.period_means(plot.scale, np.abs(plot["i(vsst)"]), edges)
        final = float(np.mean(means[-10:]))
        start_up = measure.startup_time(edges[1:], means, final)
        agree(1e6 * start_up, record["value"], f"{folders[-1]}: the start-up (us)",
              rel_tol=0, abs_tol=1e6 * float(np.median(np.diff(edges))) + 1e-3)
        curves.append((record["place"], edges[1:], means, final, record["value"]))

    # the limit takes C3, so the curves skip it
    limit = run.entries["startup"]["max"]
    figure, (top, bottom) = subplots(plt, "Start-up of the tail current: mean over each CLKB period", 2)
    for index, (place, ends, means, final, value) in enumerate(curves):
        color = f"C{index + (index >= 3)}"
        top.plot(1e6 * ends, 1e6 * means, color=color, lw=1.2, label=f"{corner_text(place)}, {clock_text(place)}: {value:.6g} us")
        bottom.plot(1e6 * ends, 100 * (means / final - 1), color=color, lw=1.2)
        mark((top, bottom), value, True, color, ls="--")
    bottom.axhspan(-1, 1, color="0.5", alpha=0.2)
    mark((top, bottom), limit, vertical=True)
    top.text(limit, 0.9, f" limit {limit:g} us", transform=top.get_xaxis_transform(), **RED_TEXT)
    top.set(ylabel="tail current (uA)", ylim=(0, None))
    top.legend(fontsize=8, loc="center right")
    bottom.set(ylim=(-10, 10), ylabel="from settled (%)", xlabel="time from the start of the supply ramp (us)")
    finish(figure, figures, "datasheet_startup.png", f"sign-off run {shown(run.folder)}, {run.date}: settle; {netlists(folders)}")

    return ["### Start-up", "",
            "The tail current from the start of the 1 us supply ramp, as the mean over each CLKB period, at the typical "
            f"corner at each clock and at the slowest start-up of {'rows' if len(rows) > 1 else 'row'} {listed(rows)}. "
            "The start-up time ends when the mean stays within 1% of its settled value: "
            + "; ".join(f"{value:.6g} us at {corner_text(place)}, {clock_text(place)}" for place, _, _, _, value in curves)
            + f" (limit {limit:g} us; the start-up budget, row startup_budget, is {run.entries['startup_budget']['max']:g} us). "
            f"Sign-off run, {run.date}.", "", "![start-up of the tail current](datasheet_startup.png)", ""]


def spectrum(values, step):
    """A record's spectrum in dB against its tone, and the spurious-free range between main lobes (DC left out)."""
    lobe, count = 4, len(values)
    index = np.arange(count)
    window = (0.35875 - 0.48829 * np.cos(2 * np.pi * index / count) + 0.14128 * np.cos(4 * np.pi * index / count)
              - 0.01168 * np.cos(6 * np.pi * index / count))
    power = np.abs(np.fft.rfft((values - np.mean(values)) * window)) ** 2
    if len(power) < 4 * lobe:
        raise DatasheetError("the record is too short for a spectrum")

    # tone and largest spur
    search = power.copy()
    search[:lobe + 1] = 0
    tone = int(np.argmax(search))
    if search[tone] <= 0:
        raise DatasheetError("the record holds no tone")
    search[max(tone - lobe, 0):tone + lobe + 1] = 0
    spur = int(np.argmax(search))
    tone_power, spur_power = (float(np.sum(power[max(k - lobe, 0):k + lobe + 1])) for k in (tone, spur))
    frequencies = np.fft.rfftfreq(count, step)
    relative = 10 * np.log10(np.maximum(power, power[tone] * 1e-30) / power[tone])
    return {"frequency": frequencies, "dbc": relative, "tone": frequencies[tone], "spur": frequencies[spur],
            "spur_dbc": float(relative[spur]), "sfdr_db": 10 * math.log10(tone_power / spur_power) if spur_power > 0 else math.inf}


def spectrum_section(run, plt, figures, with_model):
    if not with_model:
        return ["### Model output spectrum", "",
                "The model's output spectrum is not in this datasheet: it was generated without the model's record "
                "(option --without-model), so no spectrum of this run is shown.", ""]
    folder = run.folder / "spec" / "model" / f"{SPECTRUM_CORNER}_fclk_20000000.0"
    times, values = model.read_record(folder / "sine_record.txt")
    steps = np.diff(times)
    if np.max(np.abs(steps - np.median(steps))) > 1e-3 * np.median(steps):
        raise DatasheetError(f"{folder / 'sine_record.txt'}: the samples are not evenly spaced in time")
    result = spectrum(values, float(np.median(steps)))

    figure, (axis,) = subplots(plt, f"Model output spectrum at {SPECTRUM_CORNER}, 20 MS/s, {len(values)} samples: "
                                    f"SFDR {result['sfdr_db']:.1f} dB")
    axis.plot(result["frequency"] / 1e6, result["dbc"], color="C0", lw=0.8)
    axis.plot([result["spur"] / 1e6], [result["spur_dbc"]], "v", color="C3", ms=6)
    axis.annotate(f"largest spur {result['spur_dbc']:.1f} dBc", (result["spur"] / 1e6, result["spur_dbc"]),
                  xytext=(6, 6), textcoords="offset points", fontsize=8)
    axis.set(ylim=(max(float(np.min(result["dbc"])), -160) - 5, 5), xlabel="frequency (MHz)", ylabel="power against the tone (dBc)")
    finish(figure, figures, "datasheet_spectrum.png", f"sign-off run {shown(folder)}, {run.date}; real-number model")

    records = {record["place"]["corner"]: record["value"] for record in run.values.get("sfdr", [])}
    row = (f"the row sfdr reads {records[SPECTRUM_CORNER]:.4g} dB there" if SPECTRUM_CORNER in records
           else "the run has no value of the row sfdr there")
    return ["### Model output spectrum", "",
            f"The real-number model's held output at {SPECTRUM_CORNER} and 20 MS/s, {len(values)} samples of a tone at "
            f"{result['tone'] / 1e6:.4g} MHz, through a Blackman-Harris window: the largest spur is at "
            f"{result['spur'] / 1e6:.4g} MHz, {result['sfdr_db']:.1f} dB below the tone ({row}). Sign-off run, {run.date}.", "",
            "![model output spectrum](datasheet_spectrum.png)", ""]


def layout_section(run, doc):
    rows = []
    for cell in DRAWN:
        picture = Path(doc) / f"layout_{cell}.png"
        if not picture.is_file():
            raise DatasheetError(f"{picture}: the layout picture is missing (make layout-png)")
        row = run.rows_of(f"{cell}.area_um2")[0]["name"]
        if len(run.values.get(row, [])) != 1:
            raise DatasheetError(f"row {row} has {len(run.values.get(row, []))} values in the run, not one")
        rows.append([cell, number(run.values[row][0]["value"]), f"![{cell}](layout_{cell}.png)"])
    return (["## Layout", "", "The drawn blocks, each from the kit's device generators, with the area of its bounding box "
             f"(sign-off run, {run.date}).", ""] + table(["block", "area (um2)", "layout"], rows) + [""])


# the document

def write(signoff_run, datasheet_run, doc, config=CONFIG, with_model=True):
    """Writes datasheet.md and its plots into doc, only once every section has been read and checked."""
    run = SignoffRun(signoff_run, config)
    try:
        import matplotlib
    except ImportError:
        raise DatasheetError("matplotlib is not installed in this Python: the plots need it") from None
    matplotlib.use("Agg")
    from matplotlib import pyplot as plt

    loop, slow, figures = read_loop(datasheet_run, run), read_slow(datasheet_run), []
    curves = (settling_section(run, plt, figures) + amplitude_section(run, plt, figures)
              + tail_section(run, slow, plt, figures) + loop_section(loop, plt, figures)
              + startup_section(run, plt, figures) + spectrum_section(run, plt, figures, with_model))
    lines = [f"<!-- generated by hbflow.datasheet from the sign-off run {shown(run.folder)} of {run.date} and the "
             f"datasheet run {shown(datasheet_run)} of {loop['date']}; do not edit -->",
             "# Housebias: switched-capacitor gain-of-2 stage with clock-tracking bias", ""]
    lines += function_section(run) + pins_section() + conditions_section(run) + runs_section(run, loop, slow)
    lines += specification_section(run) + corners_section(run) + curves + layout_section(run, doc)

    doc = Path(doc)
    doc.mkdir(parents=True, exist_ok=True)
    origin = f"generated by hbflow.datasheet from {shown(run.folder)} ({run.date}) and {shown(datasheet_run)}"
    for figure, name, what in figures:
        figure.savefig(doc / name, dpi=100, metadata={"Description": f"{origin}: {what}"})
        plt.close(figure)
    (doc / "datasheet.md").write_text("\n".join(lines) + "\n")
    return [doc / "datasheet.md"] + [doc / name for _, name, _ in figures]


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m hbflow.datasheet", description="the datasheet of Housebias")
    for name in ("signoff_run", "datasheet_run", "doc"):
        parser.add_argument(name)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--without-model", action="store_true",
                        help="leave out the model's spectrum and say so in the datasheet (while developing only)")
    arguments = parser.parse_args(argv)
    try:
        written = write(arguments.signoff_run, arguments.datasheet_run, arguments.doc, arguments.config,
                        with_model=not arguments.without_model)
    except (results.RunError, raw.RawError, measure.MeasureError, model.ModelError) as error:
        sys.exit(f"error: datasheet: {error}")
    for path in written:
        print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main(sys.argv[1:])
