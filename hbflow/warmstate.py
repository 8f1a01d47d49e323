"""The command benches `warmstate` and `warmcopy`: hb_scref's running state at each corner and clock.

`warmstate` runs the settle deck's circuit at its corner and clock for 24 us of whole periods from
power-on, at the bench's own tolerances, and writes the voltage of each node inside its hb_scref at
that instant (warm_state.txt in its folder); `warmcopy` does the same for the loop deck's reference
copy (warm_copy.txt), whose phases and VREF are the bench's own. `make warm-state` runs both at every
corner and at 5, 10 and 20 MS/s, and `python3 -m hbflow.warmstate collect` gathers the runs into
benches/warm_state.spice, whose parameters give each node's state by supply, temperature and clock,
and into the .ic lines of the two places (benches/warm_stage.ic, benches/warm_copy.ic).
"""

import os
import re
import sys
from pathlib import Path

from . import raw
from .model_bench import ROOT, BenchError, _environment, run_deck, write_deck

SCREF = ROOT / "design" / "hb_scref.spice"
RUN_TIME = 24e-6  # past the tail's settling to 0.1% at every corner and clock (19 us at ss_cold, 20 MS/s)
CONTROL = re.compile(r"^\.control\s*$.*?^\.endc\s*$", re.S | re.M | re.I)


class Place:
    """Where hb_scref sits: the deck that runs it, its instance, the state's file and parameters."""

    def __init__(self, name, deck, instance, tolerance, step, scale):
        self.name, self.deck, self.instance = name, ROOT / "benches" / deck, instance
        self.tolerance, self.step, self.scale = tolerance, step, scale
        self.record = f"warm_{name}.txt" if name != "stage" else "warm_state.txt"
        self.ic = f"warm_{name}.ic"
        self.prefix = "ws_" if name == "stage" else "wc_"


PLACES = {
    "stage": Place("stage", "settle.sp", "xdut.xref", "option reltol=$&tolrel chgtol=$&tolchg", "0.1n", "warm"),
    "copy": Place("copy", "loop.sp", "xrefc", "option reltol=1e-3", "0.5n", "warmc"),
}


def internal_nodes(path=SCREF):
    """The nodes of hb_scref's subcircuit that are not its ports, lower case, sorted."""
    text = Path(path).read_text()
    match = re.search(r"^\.subckt\s+hb_scref\s+(.*?)$(.*?)^\.ends", text, re.S | re.M | re.I)
    if not match:
        raise BenchError(f"{path}: no subcircuit hb_scref")
    ports = {word.lower() for word in match.group(1).split()}
    nodes = set()
    for line in match.group(2).splitlines():
        words = line.split("$")[0].split()
        if not words or words[0][0].lower() not in "xcrm":
            continue
        if words[0][0].lower() in "cr":
            found = words[1:3]
        else:
            found = []
            for word in words[1:]:
                if word.lower().startswith("sky130_fd_pr__") or "=" in word:
                    break
                found.append(word)
        nodes.update(word.lower() for word in found)
    return sorted(nodes - ports)


def periods(fclk):
    return round(RUN_TIME * fclk)


def deck_body(place, folder, fclk, nodes):
    """The place's deck with its control block replaced: the run from power-on and the write of the nodes."""
    period = 1.0 / fclk
    count = periods(fclk)
    saves = " ".join(f"v({place.instance}.{node})" for node in nodes)
    control = "\n".join([
        ".control",
        place.tolerance,
        f"save {saves}",
        f"tran {place.step} {count * period:.9g} {(count - 10) * period:.9g} {period / 10:.9g}",
        f"write warmstate.raw {saves}",
        ".endc",
    ])
    text, found = CONTROL.subn(lambda _: control, place.deck.read_text())
    if found != 1:
        raise BenchError(f"{place.deck}: expected one control block, found {found}")
    body = Path(folder) / f"warm{place.name}_body.sp"
    body.write_text(text)
    return body


def state_text(place, plot, nodes, corner, vdd, temp, fclk):
    """The run's settings and each node's value at the record's last point."""
    lines = [f"corner {corner}", f"vdd {vdd:.9g}", f"temp {temp:.9g}", f"fclk {fclk:.9g}"]
    for node in nodes:
        name = f"v({place.instance}.{node})"
        if name not in plot:
            raise BenchError(f"the record has no {name}")
        lines.append(f"node {node} {float(plot[name][-1]):.9g}")
    return "\n".join(lines) + "\n"


# gathering

def key(vdd, temp, fclk):
    """The state's key as the decks' parameter warm_key computes it from vdd, wtemp and wclk."""
    speed = 3 if fclk > 15e6 else 2 if fclk > 7.5e6 else 1
    supply = 3 if vdd > 1.89 else 2 if vdd > 1.71 else 1
    heat = 3 if temp > 56 else 2 if temp > -6 else 1
    return 100 * speed + 10 * supply + heat


SPEEDS = {1: 5, 2: 10, 3: 20}
KEY_EXPRESSION = ("(wclk > 15e6 ? 300 : wclk > 7.5e6 ? 200 : 100) + (vdd > 1.89 ? 30 : vdd > 1.71 ? 20 : 10)"
                  " + (wtemp > 56 ? 3 : wtemp > -6 ? 2 : 1)")
SETTINGS = ("corner", "vdd", "temp", "fclk")


def read_state(path):
    """(corner, key, {node: volts}) of one run's record."""
    settings, values = {}, {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if len(words) == 2 and words[0] in SETTINGS:
            settings[words[0]] = words[1]
        elif len(words) == 3 and words[0] == "node":
            values[words[1]] = float(words[2])
        else:
            raise BenchError(f"{path}:{number}: cannot read {line!r}")
    missing = set(SETTINGS) - set(settings)
    if missing:
        raise BenchError(f"{path}: no {', '.join(sorted(missing))}")
    found = key(float(settings["vdd"]), float(settings["temp"]), float(settings["fclk"]))
    return settings["corner"], found, values


def gather(runs, place, nodes):
    """{key: (corner, {node: volts})} of one place's records under the folders runs."""
    states = {}
    for path in sorted(path for folder in runs for path in Path(folder).rglob(place.record)):
        corner, found, values = read_state(path)
        if sorted(values) != nodes:
            raise BenchError(f"{path}: its nodes are not hb_scref's")
        if found in states:
            raise BenchError(f"{path}: a second run for key {found} ({states[found][0]})")
        states[found] = (corner, values)
    return states


def collect(out, *runs):
    """benches/warm_state.spice and the .ic files from the runs' records under the folders runs."""
    nodes = internal_nodes()
    states = {name: gather(runs, place, nodes) for name, place in PLACES.items()}
    keys = sorted(states["stage"])
    if not keys:
        raise BenchError(f"{', '.join(map(str, runs))}: no {PLACES['stage'].record}")
    if sorted(states["copy"]) != keys:
        raise BenchError(f"the copy records have keys {sorted(states['copy'])}, the stage's {keys}")
    source = ", ".join(f"{states['stage'][k][0]} at {SPEEDS[k // 100]} MS/s" for k in keys)
    header = (f"* generated by hbflow.warmstate (make warm-state) from the settle deck's circuit and the loop "
              f"deck's reference copy, {RUN_TIME * 1e6:g} us from power-on; not edited")
    lines = [header, f"* key: clock, supply and temperature band; runs: {source}",
             f".param warm_key={{{KEY_EXPRESSION}}}",
             ".param warm_known={" + " + ".join(f"(warm_key == {k} ? 1 : 0)" for k in keys) + "}"]
    for name, place in PLACES.items():
        for node in nodes:
            choice = "0"
            for k in reversed(keys):
                choice = f"warm_key == {k} ? {states[name][k][1][node]:.9g} : {choice}"
            lines.append(f".param {place.prefix}{node}={{{choice}}}")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "warm_state.spice").write_text("\n".join(lines) + "\n")
    for place in PLACES.values():
        text = [header] + [f".ic v({place.instance}.{node})={{{place.scale}*{place.prefix}{node}}}" for node in nodes]
        (out / place.ic).write_text("\n".join(text) + "\n")
    return keys


def main(place):
    folder = Path(_environment("SIGNOFF_DIR"))
    corner = _environment("SIGNOFF_CORNER")
    vdd = float(_environment("SIGNOFF_VDD"))
    temp = float(_environment("SIGNOFF_TEMP"))
    fclk = float(_environment("SIGNOFF_FCLK"))
    header, netlist = _environment("SIGNOFF_HEADER"), _environment("SIGNOFF_NETLIST")
    if os.environ.get("SIGNOFF_SEED"):
        raise BenchError("the states are kept for the corners alone, not for mismatch samples")
    nodes = internal_nodes()
    deck = write_deck(deck_body(place, folder, fclk, nodes), folder, f"warm{place.name}", vdd, fclk, header, netlist)
    run_deck(deck, folder)
    plot = raw.read(folder / "warmstate.raw")[-1]
    if abs(plot.scale[-1] * fclk - periods(fclk)) > 1e-6:
        raise BenchError(f"the record ends at {plot.scale[-1]:g} s, not {periods(fclk)} periods")
    (folder / place.record).write_text(state_text(place, plot, nodes, corner, vdd, temp, fclk))
    print(f"warmstate: {len(nodes)} nodes written to {folder / place.record}")


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["collect"] and len(sys.argv) >= 4:
            print(f"warmstate: states for keys {collect(sys.argv[2], *sys.argv[3:])}")
        elif len(sys.argv) == 2 and sys.argv[1] in PLACES:
            main(PLACES[sys.argv[1]])
        else:
            sys.exit("usage: python3 -m hbflow.warmstate stage|copy, or collect OUT RUNS...")
    except (BenchError, raw.RawError, OSError) as error:
        sys.exit(f"error: warmstate: {error}")
