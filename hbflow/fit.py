"""Fit of the real-number model's parameters at one corner from the transistor runs.

A parameter outside its window stops the fit: nothing is written (a parameter file left from an
earlier fit is removed) and the exit is non-zero, so no model figure follows from a broken block.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np


FCLK_REFERENCE_HZ = 20e6
GAIN = 2.0                     # 1 + Cs/Cf with Cs = Cf
GAP_S = 1e-9                   # amplify phase starts 1 ns after clk's fall (the phase generator's non-overlap)

# windows
DC_GAIN_MIN_DB = 60.0          # a cascode that slips out of saturation leaves about 55 dB
UGF_MIN_HZ = 60e6              # below this, 24 ns no longer holds the slew and 6.9 time constants
UGF_MAX_HZ = 240e6             # twice the 118 MHz of a 1.35 ns closed-loop time constant
PM_MIN_DEG = 60.0              # the specification's phase margin
PM_MAX_DEG = 90.0              # the model's two-pole loop has no margin beyond 90 degrees
ITAIL_NOMINAL_A = 160e-6       # 16 C1 Fclk Vref at 20 MS/s
ITAIL_SPREAD = 0.35            # the tail's corner spread limit
BETA_MIN, BETA_MAX = 0.40, 0.50  # Cf over Cs + Cf + input and wiring capacitance
CL_EFF_MIN_F, CL_EFF_MAX_F = 0.6e-12, 1.4e-12  # about the 0.96 pF budget of a side's load
TAU_MIN_S, TAU_MAX_S = 0.05e-6, 10e-6          # the reference's filter, every setting

TRANSFER_SPAN_V = 0.4          # the sweep must reach the full-scale output on both sides
SLOPE_WINDOW_V = 0.02          # rows about vout = 0 that give the DC gain
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*(#.*)?$")
LOOP_NAMES = ("ugf_mhz", "pm_deg", "beta", "itail_ua")
STEP_NAMES = ("sr_v_per_us", "itail_step_ua")
TAU_NAMES = ("tau_fast_us", "tau_mid_us", "tau_slow_us")


class FitError(ValueError):
    """The runs do not give a parameter set, or a parameter lies outside its window."""


class WindowError(FitError):
    """Parameters outside their windows: the block is off its budget, the runs themselves are whole."""

    def __init__(self, outside):
        super().__init__("; ".join(outside))
        self.count = len(outside)


# inputs

def read_measured(path):
    """The `name = value` lines of the transistor runs; any other line or a repeated name is an error."""
    found = {}
    for number, line in enumerate(_lines(path), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = FIGURE.match(line)
        try:
            if not match:
                raise ValueError
            value = float(match.group(2))
            if not np.isfinite(value):
                raise ValueError
        except ValueError:
            raise FitError(f"{path}:{number}: expected 'name = number': {line!r}") from None
        name = match.group(1)
        if name in found:
            raise FitError(f"{path}:{number}: {name} is given twice ({found[name]:g} and {value:g})")
        found[name] = value
    return found


def read_transfer(path):
    """Rows vout_v vid_v of the DC sweep, in increasing vout."""
    rows = []
    for number, line in enumerate(_lines(path), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        try:
            fields = [float(field) for field in text.split()]
            if len(fields) != 2 or not np.all(np.isfinite(fields)):
                raise ValueError
        except ValueError:
            raise FitError(f"{path}:{number}: expected 'vout_v vid_v': {line!r}") from None
        rows.append(fields)
    if len(rows) < 5:
        raise FitError(f"{path}: {len(rows)} rows, a sweep needs at least 5")
    table = np.array(rows)
    table = table[np.argsort(table[:, 0], kind="stable")]
    if np.any(np.diff(table[:, 0]) <= 0):
        raise FitError(f"{path}: vout repeats in the sweep")
    if table[0, 0] > -TRANSFER_SPAN_V or table[-1, 0] < TRANSFER_SPAN_V:
        raise FitError(f"{path}: the sweep spans {table[0, 0]:g} to {table[-1, 0]:g} V, "
                       f"not -{TRANSFER_SPAN_V:g} to {TRANSFER_SPAN_V:g} V")
    return table[:, 0], table[:, 1]


def read_params(path):
    """A parameter file of the model: name -> (value text, comment); transfer rows left out."""
    found = {}
    for line in _lines(path):
        text, _, comment = line.partition("#")
        fields = text.split()
        if not fields or fields[0] == "transfer":
            continue
        if len(fields) != 2:
            raise FitError(f"{path}: expected 'name value': {line!r}")
        found[fields[0]] = (fields[1], comment.strip())
    return found


def _lines(path):
    try:
        return Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise FitError(f"{path}: cannot be read: {error}") from None


# fit

def remove_offset(vout, vid):
    """Vid less its value at vout = 0, by linear interpolation."""
    return vid - np.interp(0.0, vout, vid)


def dc_gain_db(vout, vid):
    """20 log10 of dVout/dVid at vout = 0, by a straight line through the rows within SLOPE_WINDOW_V."""
    near = np.abs(vout) <= SLOPE_WINDOW_V
    if np.count_nonzero(near) >= 3:
        slope = np.polyfit(vout[near], vid[near], 1)[0]
    else:
        upper = int(np.searchsorted(vout, 0.0))
        upper = min(max(upper, 1), len(vout) - 1)
        slope = (vid[upper] - vid[upper - 1]) / (vout[upper] - vout[upper - 1])
    if not slope > 0:
        raise FitError(f"the transfer's slope at vout = 0 is {slope:g}: no gain of the right sign")
    return -20.0 * np.log10(slope)


def fit(corner, fclk, measured, transfer, base=None):
    """Parameter lines (name, value, comment) and the transfer rows; FitError on any window."""
    scale = fclk / FCLK_REFERENCE_HZ
    loop = f"loop bench AC, corner {corner}"
    missing = [name for name in LOOP_NAMES if name not in measured]
    if missing:
        raise FitError(f"no {', '.join(missing)} in the measured runs")

    step_given = [name for name in STEP_NAMES if name in measured]
    if step_given and len(step_given) != len(STEP_NAMES):
        raise FitError(f"the transistor step gives {step_given[0]} but not {set(STEP_NAMES).difference(step_given).pop()}")
    taus_given = [name for name in TAU_NAMES if name in measured]
    if taus_given and len(taus_given) != len(TAU_NAMES):
        absent = ", ".join(name for name in TAU_NAMES if name not in taus_given)
        raise FitError(f"the speed change gives {taus_given[0]} but not {absent}")
    if (not step_given or not taus_given) and base is None:
        raise FitError("no transistor step or speed change in the measured runs, and no --base parameter file")

    vout, vid = transfer
    vid = remove_offset(vout, vid)
    gain_db = dc_gain_db(vout, vid)

    lines = [
        ("corner", corner, "corner of the block runs"),
        ("fclk_fit_hz", fclk, "clock of the block runs"),
        ("itail_fit_a", measured["itail_ua"] * 1e-6, f"loop bench operating point, corner {corner}"),
        ("ugf_hz", measured["ugf_mhz"] * 1e6, loop),
        ("pm_deg", measured["pm_deg"], loop),
        ("beta", measured["beta"], loop),
        ("gain", GAIN, "ideal, 1 + Cs/Cf"),
    ]
    if step_given:
        if not measured["sr_v_per_us"] > 0:
            raise FitError(f"sr_v_per_us = {measured['sr_v_per_us']:g}: the transistor step did not slew")
        cl_eff = measured["itail_step_ua"] * 1e-6 / (measured["sr_v_per_us"] * 1e6)
        lines.append(("cl_eff_f", cl_eff, f"transistor step, {corner}: tail current over slew rate"))
    else:
        lines.append(_from_base(base, "cl_eff_f"))
    if taus_given:
        change = f"transistor speed change, {corner}"
        lines += [("tau_fast_s", measured["tau_fast_us"] * 1e-6, change),
                  ("tau_mid_s", measured["tau_mid_us"] * 1e-6, change),
                  ("tau_slow_s", measured["tau_slow_us"] * 1e-6, change)]
    else:
        lines += [_from_base(base, "tau_fast_s"), _from_base(base, "tau_mid_s"), _from_base(base, "tau_slow_s")]
    lines.append(("gap_s", GAP_S, "phase generator's non-overlap"))

    values = {name: value for name, value, _ in lines}
    windows = [
        ("dc_gain_db", gain_db, DC_GAIN_MIN_DB, None, "dB"),
        ("ugf_hz", values["ugf_hz"], UGF_MIN_HZ * scale, UGF_MAX_HZ * scale, "Hz"),
        ("pm_deg", values["pm_deg"], PM_MIN_DEG, PM_MAX_DEG, "deg"),
        ("itail_fit_a", values["itail_fit_a"], ITAIL_NOMINAL_A * scale * (1 - ITAIL_SPREAD),
         ITAIL_NOMINAL_A * scale * (1 + ITAIL_SPREAD), "A"),
        ("beta", values["beta"], BETA_MIN, BETA_MAX, ""),
        ("cl_eff_f", values["cl_eff_f"], CL_EFF_MIN_F, CL_EFF_MAX_F, "F"),
        ("tau_fast_s", values["tau_fast_s"], TAU_MIN_S, TAU_MAX_S, "s"),
        ("tau_mid_s", values["tau_mid_s"], TAU_MIN_S, TAU_MAX_S, "s"),
        ("tau_slow_s", values["tau_slow_s"], TAU_MIN_S, TAU_MAX_S, "s"),
    ]
    outside = []
    for name, value, low, high, unit in windows:
        if not (np.isfinite(value) and value >= low and (high is None or value <= high)):
            window = f"at least {_quantity(low, unit)}" if high is None else f"{low:.4g} to {_quantity(high, unit)}"
            outside.append(f"{name} = {_quantity(value, unit)} is outside its window, {window}")
    if outside:
        raise WindowError(outside)
    return lines, (vout, vid), gain_db


def _quantity(value, unit):
    return f"{value:.4g} {unit}" if unit else f"{value:.4g}"


def _from_base(base, name):
    if name not in base:
        raise FitError(f"the base parameter file has no {name}")
    text, _ = base[name]
    try:
        value = float(text)
    except ValueError:
        raise FitError(f"the base parameter file's {name} is not a number: {text!r}") from None
    corner = base.get("corner", ("an unnamed corner", ""))[0]
    return name, value, f"from the {corner} fit (base)"


def render(lines, transfer, gain_db, corner):
    """The parameter file's text."""
    text = []
    for name, value, comment in lines:
        shown = value if isinstance(value, str) else f"{value:.9g}"
        text.append(f"{name} {shown}  # {comment}")
    text.append(f"# transfer: DC sweep of the loaded OTA, corner {corner}, offset removed at vout = 0; "
                f"{gain_db:.2f} dB at vout = 0")
    text += [f"transfer {vout:.9g} {vid:.9e}" for vout, vid in zip(*transfer)]
    return "\n".join(text) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m hbflow.fit")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--fclk", required=True, type=float)
    parser.add_argument("--measured", required=True)
    parser.add_argument("--transfer", required=True)
    parser.add_argument("--base")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    try:
        if not re.fullmatch(r"[A-Za-z0-9_]+", arguments.corner):
            raise FitError(f"corner {arguments.corner!r} is not a word")
        if not arguments.fclk > 0:
            raise FitError(f"fclk {arguments.fclk:g} Hz is not positive")
        base = read_params(arguments.base) if arguments.base else None
        lines, transfer, gain_db = fit(arguments.corner, arguments.fclk, read_measured(arguments.measured),
                                       read_transfer(arguments.transfer), base)
    except FitError as error:
        if out.exists():
            out.unlink()
        print(f"hbflow.fit {arguments.corner}: {error}", file=sys.stderr)
        if isinstance(error, WindowError):
            print(f"fit_outside = {error.count}")
        return 1
    out.write_text(render(lines, transfer, gain_db, arguments.corner))
    print("fit_outside = 0")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
