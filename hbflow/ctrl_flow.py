"""The mode logic through the stock OpenROAD flow on sky130hd, with its violations and routed slack.

    python3 -m hbflow.ctrl_flow [FOLDER]

runs the flow's Makefile ($FLOW_HOME, default /opt/orfs/flow) on flow/ctrl/config.mk to the
routed, filled design and its KLayout DRC, with all of its work in FOLDER/orfs (FOLDER defaults
to $SIGNOFF_DIR), and prints:
- violations: the detailed router's last count, the antenna check's net violations after repair,
  the KLayout DRC's items and the final slew, capacitance and fanout violations, added up;
- slack_slow_ns, slack_fast_ns: the worst of setup (recovery and path delays included) and hold
  (removal included) in an openroad session of flow/ctrl/sta.tcl at each corner, with that
  corner's Liberty alone, the flow's extracted parasitics and the SDC with its 5% derate.
The parts of violations and each corner's setup and hold slack are printed beside them. A failed
tool, a missing report or a line that is not understood stops the command with an error and a
non-zero exit, and no figure is printed.
"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow/ctrl/config.mk"
SDC = ROOT / "flow/ctrl/constraint.sdc"
STA = ROOT / "flow/ctrl/sta.tcl"
CORNERS = ("slow", "fast")
DRV = ("max_slew", "max_cap", "max_fanout")
DERATES = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")

# A safety net only: the flow takes under two minutes on this design.
TIMEOUT_S = 1800


class FlowError(RuntimeError):
    """The flow did not run to its end, or a report of it cannot be read."""


def run(command, log, env=None, cwd=None):
    """Runs a tool, its output kept in log; a non-zero exit or a time-out is an error."""
    try:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise FlowError(f"{command[0]} not found") from None
    except subprocess.TimeoutExpired:
        raise FlowError(f"{command[0]} did not end within {TIMEOUT_S} s") from None
    Path(log).write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.strip().splitlines()[-15:])
        raise FlowError(f"{command[0]} exited with {result.returncode} (see {log}):\n{tail}")
    return result.stdout


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"report {path} not found")
    return path.read_text()


def last_count(text, pattern, what):
    """The integer of the last line matching pattern (one group); none is an error."""
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise FlowError(f"{what}: no line matches {pattern!r}")
    return int(found[-1])


def route_violations(log):
    """The detailed router's count after its last iteration, and the antenna check's net violations."""
    text = read(log)
    route = last_count(text, r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", f"{log}: route DRC")
    antenna = last_count(text, r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", f"{log}: antenna")
    return route, antenna


def drc_items(lyrdb):
    """The items of KLayout's DRC report database."""
    try:
        database = ElementTree.fromstring(read(lyrdb))
    except ElementTree.ParseError as error:
        raise FlowError(f"{lyrdb}: not a complete report database: {error}") from None
    if database.tag != "report-database" or database.find("categories") is None or database.find("items") is None:
        raise FlowError(f"{lyrdb}: no categories or items section")
    return len(database.findall("items/item"))


def drv_count(metrics):
    """Slew, capacitance and fanout violations of the finished design, from the flow's metrics."""
    try:
        values = json.loads(read(metrics))
    except json.JSONDecodeError as error:
        raise FlowError(f"{metrics}: {error}") from None
    total = 0
    for name in DRV:
        key = f"finish__timing__drv__{name}"
        if not isinstance(values.get(key), int):
            raise FlowError(f"{metrics}: no integer {key}")
        total += values[key]
    return total


def slacks(report):
    """Worst setup and hold slack of an sta.tcl report, ns."""
    text = read(report)
    found = {}
    for side in ("max", "min"):
        lines = re.findall(rf"^worst slack {side} (\S+)$", text, re.MULTILINE)
        if len(lines) != 1:
            raise FlowError(f"{report}: {len(lines)} lines 'worst slack {side}', one expected")
        try:
            found[side] = float(lines[0])
        except ValueError:
            raise FlowError(f"{report}: worst slack {side} is not a number: {lines[0]!r}") from None
        if not math.isfinite(found[side]):
            raise FlowError(f"{report}: worst slack {side} is {lines[0]}: nothing was timed")
    if re.search(r"^Warning|unconstrained|no clock", text, re.MULTILINE | re.IGNORECASE):
        raise FlowError(f"{report}: check_setup reported a problem")
    return found["max"], found["min"]


def flow_variables(flow_home, env, names, log):
    """Variables as the flow's Makefile sets them for this design."""
    text = run(["make", "-s", "-C", str(flow_home), *[f"print-{name}" for name in names]], log, env=env)
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    for name in names:
        if not values.get(name):
            raise FlowError(f"the flow's Makefile gives no {name} (see {log})")
    return values


def main(argv):
    if len(argv) > 1 or (argv and argv[0].startswith("-")):
        sys.exit("usage: python3 -m hbflow.ctrl_flow [FOLDER]  (default $SIGNOFF_DIR)")
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("error: ctrl_flow: no run folder given and $SIGNOFF_DIR is not set")
    folder = Path(folder).resolve()
    flow_home = Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
    work = folder / "orfs"
    env = os.environ | {"DESIGN_CONFIG": str(CONFIG), "WORK_HOME": str(work), "FLOW_HOME": str(flow_home),
                        "NUM_CORES": "1"}
    figures = {}
    try:
        for needed in (CONFIG, SDC, STA, flow_home / "Makefile"):
            if not needed.is_file():
                raise FlowError(f"{needed} not found")
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)

        names = ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
        where = flow_variables(flow_home, env, names, folder / "ctrl_flow_vars.log")
        run(["make", "-C", str(flow_home), "finish", "drc"], folder / "ctrl_flow.log", env=env)
        results, logs, reports = (Path(where[name]) for name in ("RESULTS_DIR", "LOG_DIR", "REPORTS_DIR"))

        route, antenna = route_violations(logs / "5_2_route.log")
        klayout = drc_items(reports / "6_drc.lyrdb")
        drv = drv_count(logs / "6_report.json")
        figures |= {"violations": route + antenna + klayout + drv, "route_drc": route, "antenna": antenna,
                    "klayout_drc": klayout, "drv": drv}

        for corner in CORNERS:
            liberty = where[f"{corner.upper()}_LIB_FILES"].split()
            if len(liberty) != 1 or not Path(liberty[0]).is_file():
                raise FlowError(f"{corner}: one Liberty file expected, the flow gives {liberty}")
            report = folder / f"ctrl_sta_{corner}.rpt"
            constraints = folder / f"ctrl_sta_{corner}.sdc"
            for stale in (report, constraints):
                stale.unlink(missing_ok=True)
            sta_env = os.environ | {"CTRL_ODB": str(results / "6_final.odb"), "CTRL_SPEF": str(results / "6_final.spef"),
                                    "CTRL_LIBERTY": liberty[0], "CTRL_SDC": str(SDC), "CTRL_REPORT": str(report),
                                    "CTRL_CONSTRAINTS": str(constraints)}
            for name in ("CTRL_ODB", "CTRL_SPEF"):
                if not Path(sta_env[name]).is_file():
                    raise FlowError(f"{sta_env[name]} not found")
            run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(STA)],
                folder / f"ctrl_sta_{corner}.log", env=sta_env)
            written = read(constraints)
            if not all(derate in written for derate in DERATES):
                raise FlowError(f"{constraints}: the 5% derates are not in force")
            setup, hold = slacks(report)
            figures |= {f"slack_{corner}_ns": min(setup, hold), f"setup_slack_{corner}_ns": setup,
                        f"hold_slack_{corner}_ns": hold}
    except FlowError as error:
        sys.exit(f"error: ctrl_flow: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv[1:])
