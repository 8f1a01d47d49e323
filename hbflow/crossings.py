"""Each block's shortest bench at the crossings of the specification's ranges, outside CI.

`python3 -m hbflow.crossings` (make crossings) runs the benches below with `signoff sim` at each
crossing, reads the figures that each run printed, and writes doc/crossings.md. A figure that a
run did not print is entered as missing, never skipped.
"""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "signoff/housebias.toml"

# name, base corner, settings on top of it, description
CROSSINGS = [
    ("ss_cold_hv", "ss_cold", {"vdd": 1.98}, "ss, -40 C, 1.98 V, res and cap high"),
    ("ff_hot_lv", "ff_hot", {"vdd": 1.62}, "ff, 85 C, 1.62 V, res and cap high"),
    ("ff_hot_lv_low", "ff_cold", {"temp": 85, "vdd": 1.62}, "ff, 85 C, 1.62 V, res and cap low"),
    ("ff_cold_high", "ff_hot", {"temp": -40}, "ff, -40 C, 1.98 V, res and cap high"),
    ("ss_cold_low", "ss_hot", {"temp": -40}, "ss, -40 C, 1.62 V, res and cap low"),
    ("ff_cold_high_lv", "ff_hot", {"temp": -40, "vdd": 1.62}, "ff, -40 C, 1.62 V, res and cap high"),
]

# bench, figure, side, bound, where the bound comes from; bench ota runs on the schematic
FIGURES = [
    ("bsw", "ron_max_ohm", "max", 200, "row bsw_ron"),
    ("nov", "gap_ns", "min", 0.4, "hb_nov's gap budget"),
    ("nov", "edge_ns", "max", 0.3, "hb_nov's edge budget"),
    ("scref_loop", "startup_us", "max", 16, "start-up budget; row ref_startup: 20"),
    ("scref_loop", "release_ratio", "min", 0.75, "current at release, budget"),
    ("scref_loop", "release_ratio", "max", 1.25, "current at release, budget"),
    ("scref_loop", "peak_ratio", "max", 2, "start-up peak, budget"),
    ("scref_ac", "ref_pm_deg", "min", 60, "reference loop budget"),
    ("scref_ac", "filter_loss_db", "min", 36, "row filter_loss"),
    ("cbias", "supply_ratio", "max", 4, "row cbias_supply"),
    ("cmfb", "law_error_mv", "max", 10, "row cmfb_law"),
    ("ota", "margin_min_mv", "min", 50, "OTA headroom budget"),
    ("ota", "dc_gain_db", "min", 66, "OTA gain budget"),
    ("loop", "pm_deg", "min", 60, "row phase_margin"),
]

# supply ramps of the start-up runs beside the bench's own 1 us; the rows' own 10 ns runs come with
# the bench's runs
RAMPS = [("10n", 1e-8), ("100n", 1e-7), ("100u", 1e-4)]
RUN_RAMPS = [ramp for ramp in RAMPS if ramp[0] != "10n"]
TRAMP = re.compile(r"_tramp_([-+0-9.e]+)")
SPEEDS = [("fclk_5000000.0", "5 MS/s"), ("fclk_10000000.0", "10 MS/s"), ("fclk_20000000.0", "20 MS/s")]

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def commands(folder):
    """The signoff sim commands of every crossing: the blocks' benches, then the start-up ramps."""
    folder = Path(folder)
    found = []
    for name, corner, settings, _ in CROSSINGS:
        at = [argument for key, value in settings.items() for argument in ("--at", f"{key}={value}")]
        for benches, extra in ((["bsw", "nov", "scref_loop", "scref_ac", "cbias", "cmfb", "loop"], []), (["ota"], ["--schematic"])):
            found.append(["signoff", "sim", CONFIG, *benches, "--corner", corner, "--samples", "0", "-j", "2",
                          "--out", str(folder / name / benches[0]), "--at", "fclk=5e6,10e6,20e6", *at, *extra])
        for ramp, seconds in RUN_RAMPS:
            found.append(["signoff", "sim", CONFIG, "scref_loop", "--corner", corner, "--samples", "0", "-j", "2",
                          "--out", str(folder / name / f"scref_loop_ramp_{ramp}"), "--at", "fclk=5e6,10e6,20e6",
                          "--at", f"tramp={seconds}", *at])
    return found


def run(folder, lanes=4):
    """Every command, four at a time with two runs each; a failed run leaves its figures missing in the table."""
    def one(command):
        print(" ".join(command), flush=True)
        subprocess.run(command, check=False)

    with ThreadPoolExecutor(lanes) as pool:
        list(pool.map(one, commands(folder)))


def ramp_of(run):
    """The supply ramp in seconds that a run folder's name sets, or None for the bench's own."""
    match = TRAMP.search(run.name)
    return float(match.group(1)) if match else None


def figures(folder, bench, ramp=None):
    """{speed label: {figure: value}} from the run logs of one bench at one crossing (and supply ramp)."""
    seconds = dict(RAMPS).get(ramp)
    found = {}
    for log in sorted(Path(folder).glob(f"*/spec/{bench}/*/run.log")):
        tramp = ramp_of(log.parent)
        if (seconds is None) != (tramp is None) or seconds is not None and abs(tramp / seconds - 1) > 1e-6:
            continue
        speed = next((label for key, label in SPEEDS if key in log.parent.name), "20 MS/s")
        values = found.setdefault(speed, {})
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                values[match.group(1)] = float(match.group(2))
    return found


def table(folder):
    lines = ["# Crossings", "",
             "Generated by `python3 -m hbflow.crossings` (make crossings) from `signoff sim` runs of each",
             "block's shortest bench at the crossings below; source: the drawn blocks' extracted layout,",
             "the others' schematic, and bench ota on the schematic. \"missing\" is a figure the run did",
             "not print. Rows of scref_loop with a ramp start from a supply ramp of 10 ns, 100 ns or 100 us",
             "instead of the bench's 1 us, and count startup_us from 1 us before the ramp's end.", "",
             "| crossing | corner | bench | figure | bound | 20 MS/s | 10 MS/s | 5 MS/s | within |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, corner, settings, description in CROSSINGS:
        rows = [(bench, None, figure, side, bound, source) for bench, figure, side, bound, source in FIGURES]
        rows += [(bench, ramp, figure, side, bound, source) for ramp, _ in RAMPS
                 for bench, figure, side, bound, source in FIGURES if bench == "scref_loop"]
        for bench, ramp, figure, side, bound, source in rows:
            speeds = figures(Path(folder) / name, bench, ramp)
            cells, inside = [], True
            for speed in ("20 MS/s", "10 MS/s", "5 MS/s"):
                value = speeds.get(speed, {}).get(figure)
                if value is None:
                    cells.append("missing")
                    inside = False
                    continue
                cells.append(f"{value:.4g}")
                inside &= value <= bound if side == "max" else value >= bound
            limit = f"{'<=' if side == 'max' else '>='} {bound} ({source})"
            label = f"{bench}, ramp {ramp}" if ramp else bench
            lines.append(f"| {name} | {description} | {label} | {figure} | {limit} | {' | '.join(cells)} | "
                         f"{'yes' if inside else 'no'} |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2 or argv[0] not in ("run", "table"):
        sys.exit("usage: python3 -m hbflow.crossings run|table FOLDER")
    if argv[0] == "run":
        run(argv[1])
    else:
        sys.stdout.write(table(argv[1]))


if __name__ == "__main__":
    main(sys.argv[1:])
