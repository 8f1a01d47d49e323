"""Generator of the hbflow test cases: synthetic ngspice binary raw files of known figures.

The cases are written by this script, not taken from a simulation: each is a record whose figure
follows from its parameters in closed form (a tau, a step, an overshoot), so a test can check that
hbflow.measure finds that figure. Run `python3 tests/cases/make_cases.py FOLDER` to write them;
the tests call make(folder) into a temporary folder, so no waveform file is kept in the tree.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from hbflow import raw  # noqa: E402

VDD = 1.8
POINTS_PER_PERIOD = 200


def _clock(t, period, shift=0.0):
    """1 in the first half of each period (phase 1), 0 in the second, with 0.2 ns edges."""
    phase = np.mod(t - shift, period)
    edge = 0.2e-9
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return rise - fall


EDGE_GUARD = 1e-9  # the reading point before P2's fall, as in hbflow.measure (typed in: the case is its own check)


def settle_case(path, fclk=20e6, tau_rise=1.5e-9, tau_fall=1.5e-9, settle_periods=60, itail=160e-6, vid=0.2, tail_tau=0.2e-6,
                p2_ring=False, kick=0.0, hold_stays=False, bumps=(), before_release=0.0):
    """A settle record: CLKB free-running, CLK held low for 21 phases after each of two sampled steps.

    In each held amplify phase Vod = Vfinal * (1 - exp(-(t - t2) / tau)) from the P2 rise t2, so the
    settling error at the end of a normal amplify pulse of length L is 100 * exp(-L / tau) percent.
    With p2_ring, P2 dips to 93% of VDD for about 1 ns just after each rise, as the simulator's P2
    rings at loose tolerances; the phase still ends at P2's fall. With kick (V), Vod jumps by kick
    at the end of each held phase, rising linearly from 0.3 ns before P2's fall starts to its end,
    as the phase-2 switches' turn-off moves charge while their gates start to fall; the error read
    clear of that edge is the exponential's own. The reference's start-up hold D falls at half the
    record, or with hold_stays stays high throughout, as when the preset never lets go. Each of
    bumps (height, place) adds height * itail as a Gaussian of five periods' width centred at that
    share of the record, and before_release lifts the tail by that share until D falls, so the
    start-up peak and the current at release have known values. Returns the expected figures."""
    period = 1 / fclk
    total = settle_periods + 23
    t = np.linspace(0, total * period, total * POINTS_PER_PERIOD + 1)
    clkb = VDD * _clock(t, period)
    gap = 1e-9
    holds = [(settle_periods + 0.5) * period, (settle_periods + 11.5) * period]
    held = np.zeros_like(t, dtype=bool)
    for start in holds:
        held |= (t >= start) & (t < start + 10.5 * period)
    clk = np.where(held, 0.0, clkb)
    # P2: high from gap after CLK falls to CLK's next rise (within the held phase: to its end).
    p2 = np.zeros_like(t)
    for n in range(total):
        start, stop = (n + 0.5) * period + gap, (n + 1) * period
        if any(abs((n + 0.5) * period - h) < 1e-15 for h in holds):
            stop = (n + 11) * period
        pulse = VDD * (np.clip((t - start) / 0.2e-9, 0, 1) - np.clip((t - stop) / 0.2e-9, 0, 1))
        if p2_ring:
            pulse -= 0.07 * VDD * np.clip(1 - np.abs(t - start - 1e-9) / 0.5e-9, 0, 1)
        p2 = np.maximum(p2, pulse)
    # From Vod's start (P2 at 50%, 0.1 ns after its ramp starts) to the start of P2's fall (95%,
    # 0.01 ns after its ramp starts), less the guard before that edge: the settling time read.
    length = period / 2 - gap - 0.09e-9 - EDGE_GUARD
    vcm = VDD / 2
    sign = np.zeros_like(t)
    sign[(t >= holds[0] - 0.75 * period) & (t < holds[0] + 5 * period)] = 1  # sampled by the first step
    sign[t >= holds[0] + 5 * period] = -1  # changed inside the first hold; sampled by the second step
    vin = sign * vid / 2
    vod = np.zeros_like(t)
    for start, tau, direction in ((holds[0], tau_rise, 1), (holds[1], tau_fall, -1)):
        t2 = start + gap + 0.1e-9
        inside = (t >= t2) & (t < start + 10.75 * period)  # held until the reset a quarter period later
        vod[inside] = direction * 2 * vid * (1 - np.exp(-(t[inside] - t2) / tau))
        fall = start + 10.5 * period  # P2's fall at the end of the held phase
        vod[inside] += kick * np.clip((t[inside] - fall + 0.3e-9) / 0.5e-9, 0, 1)
    # Tail: rises as 1 - exp(-t/tail_tau) from 0, with a small ripple at 2 fclk.
    release = t[-1] / 2

    def tail_at(x):
        shape = (1 - np.exp(-x / tail_tau)) * (1 + 0.002 * np.sin(4 * np.pi * fclk * x))
        shape = shape * (1 + before_release * (x < release))
        for height, place in bumps:
            shape = shape + height * np.exp(-((x - place * t[-1]) / (5 * period)) ** 2)
        return itail * shape

    tail = tail_at(t)
    supply = np.full_like(t, VDD)
    hold = supply if hold_stays else np.where(t < release, VDD, 0.0)
    names = ["time", "v(clk)", "v(clkb)", "v(p2)", "v(inp)", "v(inn)", "v(outp)", "v(outn)", "i(vsst)",
             "v(vdd)", "i(vdd)", "v(vdda)", "i(vdda)", "i(vvcm)", "v(xdut.xref.d)"]
    kinds = ["time"] + ["voltage"] * 7 + ["current", "voltage", "current", "voltage", "current", "current", "voltage"]
    data = np.column_stack([t, clk, clkb, p2, vcm + vin, vcm - vin, vcm + vod / 2, vcm - vod / 2, tail,
                            supply, -40e-6 * np.ones_like(t), supply, -tail, 1e-6 * np.ones_like(t), hold])
    raw.write(path, "Transient Analysis", names, kinds, data, title="settle case")
    expected_start = tail_tau * np.log(100)  # 1 - exp(-t/tail_tau) within 1%
    # Period means of the tail by a fine trapezoid sum of its own formula, apart from hbflow.
    fine = np.linspace(0, period, 2001)
    def mean_over(values):
        return float(np.sum(values[1:] + values[:-1]) * (fine[1] - fine[0]) / 2 / period)

    period_mean = [mean_over(tail_at(k * period + fine)) for k in range(settle_periods)]
    final = float(np.mean(period_mean[-10:]))
    last_before = int(np.floor(release / period)) - 1
    return {"startup_peak_ratio": max(period_mean) / final, "release_ratio": period_mean[last_before] / final,
            "error_rise_pct": 100 * np.exp(-length / tau_rise),
            "error_fall_pct": 100 * np.exp(-length / tau_fall), "period_us": period * 1e6,
            "itail_ua": itail * 1e6, "startup_us": expected_start * 1e6, "gain_error_pct": 0.0}


def vrefstep_case(path, fclk=20e6, step_pct=5.0, damping=0.5, itail=160e-6):
    """A vrefstep record: VREF steps by 5% and the tail by step_pct, ringing as 1 - exp(-x/tau)cos(wx).

    The expected overshoot is the continuous response's peak over 1, in % of the step, found on a
    fine grid; the per-period means follow it within a small fraction, since its ring period (2 us)
    is 40 clock periods. step_pct = 1 is the R3 failure: a current that hardly moves."""
    period = 1 / fclk
    total = 400
    t = np.linspace(0, total * period, total * 50 + 1)
    t_step = 100 * period
    vref = np.where(t < t_step, 0.5, 0.525)
    ring = 2e-6
    tau = ring * damping
    fine = np.linspace(0, 10 * ring, 200001)
    overshoot_pct = 100 * float(np.max(-np.exp(-fine / tau) * np.cos(2 * np.pi * fine / ring)))
    x = np.clip(t - t_step, 0, None)
    response = np.where(t < t_step, 0.0, 1 - np.exp(-x / tau) * np.cos(2 * np.pi * x / ring))
    tail = itail * (1 + step_pct / 100 * response)
    clkb = VDD * _clock(t, period)
    names = ["time", "v(vref)", "v(clkb)", "i(vsst)"]
    kinds = ["time", "voltage", "voltage", "current"]
    raw.write(path, "Transient Analysis", names, kinds, np.column_stack([t, vref, clkb, tail]), title="vrefstep case")
    return {"overshoot_pct": overshoot_pct, "step_pct": step_pct}


def tail_case(folder, fast=20e6, mid=10e6, slow=5e6, itail_fast=160e-6, itail_mid=80.5e-6, itail_slow=41e-6):
    """Three tail records (tail20.raw, tail10.raw, tail5.raw), each a tail current settling as
    1 - exp(-t/1us) at its own clock, so the ratios of the settled currents are itail_fast over the others."""
    for name, fclk, itail in (("tail20", fast, itail_fast), ("tail10", mid, itail_mid), ("tail5", slow, itail_slow)):
        period = 1 / fclk
        t = np.linspace(0, 24e-6, int(24e-6 / period) * 40 + 1)
        current = itail * (1 - np.exp(-t / 1e-6)) * (1 + 0.01 * np.sin(4 * np.pi * fclk * t))
        raw.write(Path(folder) / f"{name}.raw", "Transient Analysis", ["time", "v(clkb)", "i(vsst)"],
                  ["time", "voltage", "current"], np.column_stack([t, VDD * _clock(t, period), current]), title="tail case")
    return {"ratio": itail_fast / itail_slow, "ratio_10": itail_fast / itail_mid}


VALUES_HEADER = "row,where,value,unit,netlist\n"


def values_case(folder, lines):
    """A run's spec/values.csv holding these lines under its header."""
    (Path(folder) / "spec").mkdir(parents=True, exist_ok=True)
    path = Path(folder) / "spec" / "values.csv"
    path.write_text(VALUES_HEADER + "".join(line + "\n" for line in lines))
    return path


def truncated_case(path, source):
    """The first 60% of a whole raw file: a run cut off while writing."""
    blob = Path(source).read_bytes()
    Path(path).write_bytes(blob[: int(len(blob) * 0.6)])


def make(folder):
    """Write every case into folder; return {case: expected figures}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    expected = {}
    for name, keywords in {
        "settle_tau": {},                                   # tau 1.5 ns: about 2e-5 % at 20 MS/s
        "settle_tau_x2": {"tau_rise": 3e-9, "tau_fall": 3e-9},  # a factor of 2 in tau: about 0.05 %
        "settle_tau_x4": {"tau_rise": 6e-9, "tau_fall": 6e-9},  # about 2 %: over the 0.1 % limit
        "settle_slow_rise": {"tau_rise": 4e-9, "tau_fall": 2e-9},
        "settle_slow_fall": {"tau_rise": 2e-9, "tau_fall": 4e-9},
        "settle_tail_unsettled": {"tail_tau": 1e-6},            # 1% needs 4.6 us; the record has 3 us
        "settle_p2_ring": {"tau_rise": 3e-9, "tau_fall": 3e-9, "p2_ring": True},  # P2 dips under 95% after its rise
        "settle_hold_kick": {"tau_rise": 3e-9, "tau_fall": 3e-9, "kick": 2e-4},  # 0.05% of Vod at the hold's end
        "settle_start_up_held": {"hold_stays": True},                # the tail settles, but while the hold stays on
        "settle_bump_first": {"bumps": ((0.6, 0.2), (0.3, 0.35)), "before_release": 0.2},  # peak 1.8, release 1.2
        "settle_bump_second": {"bumps": ((0.3, 0.2), (0.6, 0.35))},  # the larger bump second: peak 1.6
    }.items():
        (folder / name).mkdir(exist_ok=True)
        expected[name] = settle_case(folder / name / "settle.raw", **keywords)
    # vref_unsettled: a tail step of 26%, as when the tail is still starting up at the Vref step.
    # vref_slow: a tail that still moves at the end of the record (tau 10 us against 15 us after the step).
    for name, keywords in {"vref_5pct": {}, "vref_small": {"step_pct": 1.0}, "vref_unsettled": {"step_pct": 26.0},
                           "vref_slow": {"damping": 5.0}}.items():
        (folder / name).mkdir(exist_ok=True)
        expected[name] = vrefstep_case(folder / name / "vrefstep.raw", **keywords)
    for name, keywords in {"tail_ratio": {}, "tail_same_clock": {"slow": 20e6}, "tail_mid_clock": {"mid": 5e6}}.items():
        (folder / name).mkdir(exist_ok=True)
        expected[name] = tail_case(folder / name, **keywords)
    (folder / "truncated").mkdir(exist_ok=True)
    truncated_case(folder / "truncated" / "settle.raw", folder / "settle_tau" / "settle.raw")
    return expected


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py FOLDER")
    for case, figures in make(sys.argv[1]).items():
        print(case, figures)
