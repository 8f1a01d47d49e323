"""The README's table of results from a sign-off run, and the readers of a run that it shares with the datasheet."""

import csv
import datetime
import functools
import json
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEGIN, END = "<!-- results: begin -->", "<!-- results: end -->"


class RunError(ValueError):
    """A file of a run that is missing or cannot be read."""


def read_values(path):
    """The records of a values.csv by row, each with its value as a float and its place read."""
    header = ["row", "where", "value", "unit", "netlist"]
    if not Path(path).is_file():
        raise RunError(f"{path}: the run's values.csv is missing")
    values = {}
    with open(path, newline="") as stream:
        reader = csv.reader(stream, strict=True)
        try:
            if next(reader, None) != header:
                raise RunError(f"{path}: line 1 is not the header {','.join(header)}")
            for fields in reader:
                record = dict(zip(header, fields))
                if len(fields) != len(header) or not (record["row"] and record["where"] and _finite(record["value"])):
                    raise RunError(f"{path}: line {reader.line_num} is not a row, a place, a number, a unit "
                                   f"and a netlist: {fields!r}")
                values.setdefault(record["row"], []).append(dict(record, value=float(record["value"]),
                                                                 place=place(record["where"])))
        except csv.Error as error:
            raise RunError(f"{path}: line {reader.line_num}: {error}") from None
    if not values:
        raise RunError(f"{path}: holds no records")
    return values


def read_report(path):
    if not Path(path).is_file():
        raise RunError(f"{path}: the run's report.json is missing")
    try:
        report = json.loads(Path(path).read_text())
        report["checks"]["spec"]["items"], report["verdict"], report["figures"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise RunError(f"{path}: not a sign-off report with a verdict, figures and spec items ({error})") from None
    return report


def _finite(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


def place(where):
    """A values.csv place such as 'tt fclk=20000000.0 temp=-40 sample 3' or 'tt fclk=20000000.0, sigma
    of 30 samples', with the name of its run folder; a place of words has no corner."""
    head, _, statistic = where.partition(", ")
    found = {"where": where, "corner": None, "settings": {}, "sample": None, "statistic": statistic or None,
             "folder": head.replace(" ", "_").replace("=", "_")}
    words = head.split()
    if not words or words[0] == "the":
        return found
    found["corner"], rest = words[0], words[1:]
    try:
        while rest:
            word = rest.pop(0)
            key, _, value = word.partition("=")
            if word == "sample" and rest:
                found["sample"] = int(rest.pop(0))
            elif value and _finite(value):
                found["settings"][key] = value
            else:
                raise ValueError
    except ValueError:
        raise RunError(f"cannot read the place {where!r}") from None
    return found


def fclk(place):
    return float(place["settings"].get("fclk", 0))


def clock_text(place):
    return f"{fclk(place) / 1e6:g} MS/s" if "fclk" in place["settings"] else ""


@functools.cache
def netlist(folder):
    """The netlist of a run folder by its cells.spice, the extracted layout or the schematic, and the blocks extracted."""
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise RunError(f"{folder}: the run's cells.spice is missing, so its netlists are unknown")
    drawn = tuple(extracted(cells))
    return ("extracted layout" if drawn else "schematic"), drawn


def entries(config, table="spec"):
    """Every [[spec]] row (or [[goal]], [[corner]]) of the configuration and of the files it includes, in order."""
    text = tomllib.loads(Path(config).read_text())
    found = entries(ROOT / text["include"], table) if "include" in text else []
    return found + text.get(table, [])


def printed(run, name):
    """The number a run folder prints as 'name = number' in its post.log or run.log (the later
    line wins, run.log last), or None where it prints none."""
    value = None
    for log in ("post.log", "run.log"):
        path = Path(run) / log
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                parts = line.split("=")
                if len(parts) == 2 and parts[0].strip() == name:
                    try:
                        value = float(parts[1])
                    except ValueError:
                        raise ValueError(f"{path}: cannot read a number in {line!r}") from None
    return value


def _printed(folder, figure):
    """For a row that signoff left without values (some run printed none): what each of its
    bench's corner runs printed, {where: value or None}."""
    bench, name = figure.split(".", 1)
    found = {}
    for run in sorted((folder / "spec" / bench).glob("*")):
        if not run.is_dir() or "_sample_" in run.name:
            continue
        try:
            found[run.name.replace("_fclk_", " fclk=")] = printed(run, name)
        except ValueError as error:
            sys.exit(f"error: {error}")
    return found


def extracted(cells):
    """The blocks that a run's cells.spice supplies from their extracted layout, sorted."""
    return sorted(line[2:].split(",")[0] for line in Path(cells).read_text(errors="replace").splitlines()
                  if line.startswith("* ") and line.endswith("extracted by Magic"))


def _source(folder, figure, fallback):
    """The netlist a row's bench simulated, read from one of its runs' cells: the blocks that signoff
    supplied from their extracted layout, and the schematic for the rest."""
    bench, name = figure.split(".", 1)
    if name == "area_um2":
        return f"layout of {bench}"
    if bench == "ctrl":
        return "logic in Icarus, around the model"
    if bench == "ctrl_flow":
        return "hb_ctrl after the OpenROAD flow"
    for cells in sorted((Path(folder) / "spec" / bench).glob("*/cells.spice")):
        drawn = netlist(cells.parent)[1]
        netlists = "extracted " + " ".join(drawn) + ", schematic others" if drawn else "schematic"
        return f"model, fitted from the {netlists}" if bench == "model" else netlists
    return fallback


def limits(entry):
    """A row's bounds as text, ['>= min', '<= max'], either or both."""
    return ([f">= {entry['min']:g}"] if "min" in entry else []) + ([f"<= {entry['max']:g}"] if "max" in entry else [])


def margin(entry, value):
    """The distance to the nearer limit, negative past it; None for a row with no limit."""
    bars = ([value - entry["min"]] if "min" in entry else []) + ([entry["max"] - value] if "max" in entry else [])
    return min(bars) if bars else None


def stamp(path):
    """A file's time of change, as runs are dated."""
    moment = datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc)
    return f"{moment:%Y-%m-%d %H:%M} UTC"


def _limit(entry):
    return " ".join(limits(entry))


def _margin(row, value):
    bar = margin(row, value)
    return 0.0 if bar is None else bar


def table(folder, config="signoff/housebias.toml"):
    folder = Path(folder)
    values = read_values(folder / "spec" / "values.csv")
    report = read_report(folder / "report.json")
    # netlist of rows without records
    kinds = {record["netlist"] for records in values.values() for record in records}
    run_source = kinds.pop() if len(kinds) == 1 else "not recorded"
    lines = [f"From `signoff run signoff/housebias.toml` of {stamp(folder / 'report.json')}, verdict "
             f"{report['verdict']}. Worst value over the row's corners and samples, and the run "
             "(bench at corner and clock) that gave it. The source names the netlists that the row's bench "
             "simulated with the kit's SKY130 models in ngspice: the C-only extraction of the drawn blocks "
             "and the schematic of the others. Generated by `python3 -m hbflow.results`.",
             "The column tt gives the row's value at the typical corner, at each speed where the row has more than one.",
             "", "| row | figure | limit | worst | unit | run | tt | source | status |", "|---|---|---|---|---|---|---|---|---|"]
    for row in entries(config):
        name = row["name"]
        limit = _limit(row) or "reported"
        found = values.get(name, [])
        logged = _printed(folder, row["figure"]) if not found and "." in row["figure"] else {}
        if found:
            worst = min(found, key=lambda record: _margin(row, record["value"]))
            value, where = f"{worst['value']:.4g}", f"{row['figure'].split('.')[0]} at {worst['where']}"
            source = _source(folder, row["figure"], worst["netlist"])
            status = "met" if _margin(row, worst["value"]) >= 0 else "missed"
            if "min" not in row and "max" not in row:
                status = "reported"
            if len(found) > 1:
                where += f" (worst of {len(found)})"
        else:
            got = {where: value for where, value in logged.items() if value is not None}
            lost = [where for where, value in logged.items() if value is None]
            if got and lost:
                where, number = min(got.items(), key=lambda item: _margin(row, item[1]))
                value, source = f"{number:.4g}", _source(folder, row["figure"], run_source)
                where = f"{row['figure'].split('.')[0]} at {where} (worst of {len(got)} printed; none at {', '.join(lost)})"
                status = "open: no value at " + ", ".join(lost)
                if _margin(row, number) < 0:
                    status = "missed; " + status
            else:
                value, where, source, status = "none", "no value (see signoff/pending)", "", "not measured"
        typical = [(record["place"], record["value"]) for record in found if record["place"]["corner"] == "tt"
                   and record["place"]["sample"] is None and not record["place"]["statistic"]]
        if not found:
            typical = [(place(where), number) for where, number in logged.items()
                       if where.split(" ")[0] == "tt" and number is not None]
        typical = sorted(typical, key=lambda item: (-fclk(item[0]), item[0]["where"]))
        typical = ", ".join(f"{number:.4g}" + (f" at {clock_text(at)}" if len(typical) > 1 and clock_text(at) else "")
                            for at, number in typical) or "none"
        stretch = " (stretch)" if row.get("stretch") else ""
        lines.append(f"| {name} | {row['figure']} | {limit} | {value} | {row.get('unit', '')} | {where} | {typical} | {source} | {status}{stretch} |")
    figures = report["figures"]
    for goal in entries(config, "goal"):
        name = goal["figure"]
        limit = _limit(goal)
        value = figures.get(name)
        if value is None:
            lines.append(f"| goal {name} | {name} | {limit} | none | | no value in the run's report | | | not measured |")
            continue
        status = "met" if _margin(goal, float(value)) >= 0 else "missed"
        lines.append(f"| goal {name} | {name} | {limit} | {float(value):.4g} | {goal.get('unit', '')} | the goal's formula over this run's rows | | the rows above | {status} |")
    return "\n".join(lines)


def main(argv):
    if not argv or len(argv) > 2:
        sys.exit("usage: python3 -m hbflow.results RUN_FOLDER [README.md]")
    try:
        text = table(argv[0])
    except RunError as error:
        sys.exit(f"error: {error}")
    if len(argv) == 1:
        print(text)
        return
    readme = Path(argv[1])
    old = readme.read_text()
    if BEGIN not in old or END not in old:
        sys.exit(f"error: {readme} has no {BEGIN} ... {END} block")
    head, rest = old.split(BEGIN, 1)
    readme.write_text(head + BEGIN + "\n" + text + "\n" + END + rest.split(END, 1)[1])


if __name__ == "__main__":
    main(sys.argv[1:])
