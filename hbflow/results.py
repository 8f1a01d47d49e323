"""The README's table of results, written from a signoff run's values.

    python3 -m hbflow.results build/signoff/housebias [README.md]

reads spec/values.csv (every value of every row, with where it was measured and its netlist) and
report.json (the verdict, each row's status and the run's date) from the run folder, and prints
the table, or with README.md rewrites the part of that file between the lines
`<!-- results: begin -->` and `<!-- results: end -->`. A row with no value says so; nothing is
filled in by hand.
"""

import csv
import datetime
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEGIN, END = "<!-- results: begin -->", "<!-- results: end -->"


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
        drawn = extracted(cells)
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


def _clock_first(where):
    """Sort key of a place: its clock, fastest first, then the place's text."""
    clock = float(where.split("fclk=")[1].split()[0]) if "fclk=" in where else 0.0
    return (-clock, where)


def _margin(row, value):
    bar = margin(row, value)
    return 0.0 if bar is None else bar


def table(folder, config="signoff/housebias.toml"):
    folder = Path(folder)
    values = {}
    with open(folder / "spec" / "values.csv", newline="") as stream:
        for record in csv.DictReader(stream):
            values.setdefault(record["row"], []).append(record)
    report = json.loads((folder / "report.json").read_text())
    # The netlist kind of the whole run, for rows that signoff left without values.csv records.
    kinds = {record["netlist"] for records in values.values() for record in records}
    run_source = kinds.pop() if len(kinds) == 1 else "not recorded"
    lines = [f"From `signoff run signoff/housebias.toml` of {stamp(folder / 'report.json')}, verdict "
             f"{report.get('verdict', 'unknown')}. Worst value over the row's corners and samples, and the run "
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
            worst = min(found, key=lambda record: _margin(row, float(record["value"])))
            value, where = f"{float(worst['value']):.4g}", f"{row['figure'].split('.')[0]} at {worst['where']}"
            source = _source(folder, row["figure"], worst["netlist"])
            status = "met" if _margin(row, float(worst["value"])) >= 0 else "missed"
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
        typical = [(record["where"], float(record["value"])) for record in found
                   if record["where"].split(" ")[0] == "tt" and "sample" not in record["where"]]
        if not found:
            typical = [(where, number) for where, number in logged.items() if where.split(" ")[0] == "tt" and number is not None]
        typical = ", ".join(f"{number:.4g}" + (f" at {float(where.split('fclk=')[1].split()[0]) / 1e6:g} MS/s" if "fclk=" in where and len(typical) > 1 else "")
                            for where, number in sorted(typical, key=lambda item: _clock_first(item[0]))) or "none"
        stretch = " (stretch)" if row.get("stretch") else ""
        lines.append(f"| {name} | {row['figure']} | {limit} | {value} | {row.get('unit', '')} | {where} | {typical} | {source} | {status}{stretch} |")
    figures = report.get("figures", {})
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
    text = table(argv[0])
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
