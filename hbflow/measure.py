"""Figures of the Housebias benches, read from their ngspice raw files.

Called as a bench's post (`python3 -m hbflow.measure settle|tail`), in the project's
root, with the run folder in $SIGNOFF_DIR. Each prints its figures as `name = number`. A figure
that cannot be measured is not printed: the command stops with an error and a non-zero exit, so
the run fails; no figure is made up or defaulted.

Definitions (the architecture, section Benches):
- The tail current is I(VSST), averaged over whole CLKB periods (rising edge to rising edge).
- Settling error: |Vod(t_end) - Vod(t_hold)| / |Vod(t_hold)|, with t_end where the amplify phase
  would have ended (the held phase's P2 rise plus the length of a normal P2 pulse, taken from the
  normal cycles) and t_hold the end of the held amplify phase (20 normal phases later). The phase
  ends are where P2 falls through 95% of its level; both ends are read EDGE_GUARD before that,
  clear of the clock edge, because the phase-2 switches start to move charge as P2 falls.
- Start-up: from t = 0 (the start of the supply ramp) until the per-period mean of the tail
  current stays within 1% of its settled value (the mean of the last 10 periods before the steps).
  Beside it, the largest per-period mean before the steps over the settled value, and the mean of
  the last whole period before the reference's start-up hold lets go over the settled value.
- Overshoot: 100 * (peak - final) / (final - initial) of the per-period tail current after a
  Vref step; a step whose tail moves by less than half the expected 5% is refused (R3), and one
  that moves by more than twice 5% is refused as a tail that had not settled before the step.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import raw


EDGE_GUARD = 1e-9  # s before P2's fall at which Vod is read: past the edge's 0.2-0.3 ns and its first ringing


class MeasureError(ValueError):
    """A figure cannot be measured from this record."""


# ---------------------------------------------------------------- waveform helpers

def crossings(t, y, level, rising=True):
    """Times where y crosses level upwards (or downwards), by linear interpolation."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    above = y >= level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    y0, y1 = y[index], y[index + 1]
    return t[index] + (level - y0) / (y1 - y0) * (t[index + 1] - t[index])


def value_at(t, y, when):
    """y at time when, linearly interpolated; when must lie inside the record."""
    t = np.asarray(t, float)
    if np.any(np.asarray(when) < t[0]) or np.any(np.asarray(when) > t[-1]):
        raise MeasureError(f"time {when} lies outside the record ({t[0]:g} to {t[-1]:g} s)")
    return np.interp(when, t, y)


def integral(t, y, start, stop):
    """The integral of y from start to stop (trapezoids on the simulator's own time points)."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([value_at(t, y, start)], y[inside], [value_at(t, y, stop)]))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2)


def period_means(t, y, edges):
    """The mean of y over each whole period between consecutive edges."""
    return np.array([integral(t, y, a, b) / (b - a) for a, b in zip(edges[:-1], edges[1:])])


def clock_edges(t, clock, rising=True, share=0.5):
    """Edges of a clock at a share of its highest level (its supply ramps with the others)."""
    high = float(np.max(clock))
    if high <= 0:
        raise MeasureError("the clock never rises")
    return crossings(t, clock, share * high, rising)


def settling_error_pct(t, vod, t_end, t_hold):
    """|Vod(t_end) - Vod(t_hold)| / |Vod(t_hold)|, in percent."""
    final = float(value_at(t, vod, t_hold))
    if abs(final) < 1e-6:
        raise MeasureError(f"the held output is {final:g} V: no step to judge")
    return 100.0 * abs(float(value_at(t, vod, t_end)) - final) / abs(final)


def startup_time(ends, means, final, tolerance=0.01):
    """Time (s, from 0) after which every per-period mean stays within tolerance of final.

    ends are the end times of the periods whose means are given. The last period must lie in the
    band, or the record does not show the value settled."""
    outside = np.nonzero(np.abs(np.asarray(means) - final) > tolerance * abs(final))[0]
    if len(means) == 0:
        raise MeasureError("no whole period to judge start-up")
    if len(outside) and outside[-1] == len(means) - 1:
        raise MeasureError("the tail current is still outside 1% of its value at the end of the window")
    return float(ends[outside[-1]]) if len(outside) else 0.0


def overshoot_pct(times, means, t_step, expected_pct=5.0, settle_periods=10):
    """Overshoot of per-period means after a step at t_step, as % of the step.

    times: each period's end. initial: the mean of the last settle_periods before the step;
    final: the mean of the last settle_periods of the record; peak: the extreme after the step in
    the direction of the step. A step under half of expected_pct of the initial value is refused
    (R3), and so is one over twice expected_pct: the tail was still moving before the step. So is a
    record whose last two sets of settle_periods differ by over 5% of the step: no final value."""
    times, means = np.asarray(times), np.asarray(means)
    before = means[times <= t_step][-settle_periods:]
    after = means[times > t_step]
    if len(before) < settle_periods or len(after) < 3 * settle_periods:
        raise MeasureError("too few periods before or after the step")
    initial, final = float(np.mean(before)), float(np.mean(after[-settle_periods:]))
    step = final - initial
    if abs(step) < 0.5 * expected_pct / 100 * abs(initial):
        raise MeasureError(f"the tail moved by {100 * step / initial:.3g}% for an expected {expected_pct:g}% step: "
                           "too small to measure an overshoot (R3)")
    if abs(step) > 2 * expected_pct / 100 * abs(initial):
        raise MeasureError(f"the tail moved by {100 * step / initial:.3g}% for an expected {expected_pct:g}% step: "
                           "it had not settled before the step, so no overshoot of that step can be read")
    earlier = float(np.mean(after[-2 * settle_periods:-settle_periods]))
    if abs(final - earlier) > 0.05 * abs(step):
        raise MeasureError(f"the tail still moves by {100 * (final - earlier) / step:.3g}% of the step at the end of the "
                           "record: no final value to read an overshoot against")
    peak = float(np.max(after) if step > 0 else np.min(after))
    return 100.0 * (peak - final) / step, 100.0 * step / initial


def release_time(t, hold, supply, before):
    """The last fall of the start-up hold through half the supply before the time before."""
    t, level = np.asarray(t, float), np.asarray(hold, float) - 0.5 * np.asarray(supply, float)
    if value_at(t, level, before) >= 0:
        raise MeasureError("the reference's start-up hold has not released by the end of the window")
    falls = crossings(t[t <= before], level[t <= before], 0.0, rising=False)
    if len(falls) == 0:
        raise MeasureError("the start-up hold never rose: no release to time")
    return float(falls[-1])


def release_ratio(ends, means, final, release):
    """The mean of the last whole period that ends at or before release, over final."""
    ends, means = np.asarray(ends, float), np.asarray(means, float)
    before = np.nonzero(ends <= release)[0]
    if len(before) == 0:
        raise MeasureError("the hold let go before the first whole period")
    return float(means[before[-1]]) / final


def worst(values, limit="max"):
    """The worst of several values (corners, steps) against a limit of the given side."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise MeasureError("no finite values to take the worst of")
    return max(values) if limit == "max" else min(values)


# ---------------------------------------------------------------- benches

def _plot(folder, name):
    path = Path(folder) / f"{name}.raw"
    plots = raw.read(path)
    transients = [plot for plot in plots if plot.name.lower().startswith("transient")]
    if len(transients) != 1:
        raise MeasureError(f"{path}: expected one transient plot, found {len(transients)}")
    return transients[0]


def _last_periods(edges, before, count=10):
    """The last count whole periods (start, stop) that end at or before the time before."""
    usable = edges[edges <= before]
    if len(usable) < count + 1:
        raise MeasureError(f"fewer than {count} whole periods before {before * 1e6:.3f} us")
    return usable[-count - 1:]


def held_steps(plot, count=None):
    """The held step cycles: for each, the sampling clock's fall, P2's rise and P2's 95% fall, and the
    length of a normal amplify pulse. With count, exactly that many held phases must be found."""
    t = plot.scale
    clk, p2 = plot["v(clk)"], plot["v(p2)"]
    edges = clock_edges(t, plot["v(clkb)"])
    period = float(np.median(np.diff(edges)))
    # The held amplify phases: CLK low for much longer than a normal half period.
    falls, rises = clock_edges(t, clk, False), clock_edges(t, clk, True)
    holds = []
    for fall in falls:
        later = rises[rises > fall]
        rise = float(later[0]) if len(later) else float(t[-1])
        if rise - fall > 3 * period:
            if not len(later):
                raise MeasureError(f"the record ends inside the hold from {fall * 1e6:.4f} us")
            holds.append((float(fall), rise))
    if not holds or (count is not None and len(holds) != count):
        raise MeasureError(f"expected {count or 'some'} held amplify phases, found {len(holds)}")
    high = float(np.median(p2[p2 > 0.5 * np.max(p2)]))  # its settled high level, not an edge's overshoot
    p2_up, p2_down = crossings(t, p2, 0.5 * high, True), crossings(t, p2, 0.95 * high, False)
    # A normal amplify pulse: P2's rise to the start of its fall, in the ten cycles before the first hold.
    # The fall is the last 95% crossing before P2's next rise: at loose tolerances P2 rings through
    # 95% just after its rise, and that dip does not end the phase.
    normal = []
    for up, following in zip(p2_up, list(p2_up[1:]) + [t[-1]]):
        downs = p2_down[(p2_down > up) & (p2_down < following)]
        if holds[0][0] - 10 * period < up < holds[0][0] - period and len(downs):
            normal.append(float(downs[-1]) - up)
    if len(normal) < 5:
        raise MeasureError("too few normal amplify phases before the first step")
    length = float(np.median(normal))
    steps = []
    for fall, rise in holds:
        ups = p2_up[p2_up > fall]
        downs = p2_down[(p2_down > fall) & (p2_down < rise + period / 2)]
        if len(ups) == 0 or len(downs) == 0:
            raise MeasureError(f"no whole P2 pulse in the hold from {fall * 1e6:.4f} us")
        up, down = float(ups[0]), float(downs[-1])
        if down - up < 10 * length:
            raise MeasureError(f"the held amplify phase from {fall * 1e6:.4f} us is not longer than ten normal ones")
        steps.append((fall, up, down))
    return steps, length, edges, period


def settle(folder):
    plot = _plot(folder, "settle")
    t = plot.scale
    vod = plot["v(outp)"] - plot["v(outn)"]
    vid = plot["v(inp)"] - plot["v(inn)"]
    tail = np.abs(plot["i(vsst)"])
    steps, length, edges, period = held_steps(plot, 2)
    errors, held, inputs = [], [], []
    for fall, up, down in steps:
        errors.append(settling_error_pct(t, vod, up + length - EDGE_GUARD, down - EDGE_GUARD))
        held.append(float(value_at(t, vod, down - EDGE_GUARD)))
        inputs.append(float(value_at(t, vid, fall)))
    if inputs[0] * inputs[1] >= 0 or min(map(abs, inputs)) < 0.05:
        raise MeasureError(f"the two steps sample {inputs} V: expected one positive and one negative input")
    gain = (held[0] - held[1]) / (inputs[0] - inputs[1])
    first = steps[0][0] - period  # the sampling phase of the first step starts one half period before its hold
    window = _last_periods(edges, first)
    means = period_means(t, tail, edges[edges <= window[-1]])
    itail = float(np.mean(means[-10:]))
    ends = edges[1:len(means) + 1]
    try:
        # A tail settled while the reference's start-up hold D is still high is not the
        # reference's own: no start-up figures until D has fallen by the end of the window.
        release = release_time(t, plot["v(xdut.xref.d)"], plot["v(vdd)"], window[-1])
        start_up = 1e6 * startup_time(ends, means, itail)
        at_release = release_ratio(ends, means, itail, release)
    except MeasureError as error:
        # The other figures stand; these are not printed, so their rows have no value and fail.
        print(f"settle: start-up figures not printed: {error}", file=sys.stderr)
        start_up = at_release = None
    supply = -(plot["v(vdd)"] * plot["i(vdd)"] + plot["v(vdda)"] * plot["i(vdda)"])
    power = integral(t, supply, window[0], window[-1]) / (window[-1] - window[0])
    ivcm = integral(t, plot["i(vvcm)"], window[0], window[-1]) / (window[-1] - window[0])
    return {
        "error_pct": worst(errors, "max"),
        "error_rise_pct": errors[0],
        "error_fall_pct": errors[1],
        "gain_error_pct": 100.0 * (gain / 2.0 - 1.0),
        "offset_mv": 1e3 * (held[0] + held[1]) / 2.0 / gain,
        "itail_ua": 1e6 * itail,
        "startup_us": start_up,
        "startup_peak_ratio": float(np.max(means)) / itail,
        "release_ratio": at_release,
        "power_mw": 1e3 * power,
        "ivcm_ua": 1e6 * ivcm,
    }


def _steady_mean(t, current, clock, count=10):
    """Mean of the current over the last count whole periods of its clock, checked against the count before."""
    edges = clock_edges(t, clock)
    if len(edges) < 2 * count + 1:
        raise MeasureError("too few periods for a steady-state mean")
    means = period_means(t, current, edges[-2 * count - 1:])
    last, before = float(np.mean(means[count:])), float(np.mean(means[:count]))
    if abs(last - before) > 0.005 * abs(last):
        raise MeasureError(f"the current still moves by {100 * (last - before) / last:.3g}% between the last two sets of {count} periods")
    return last


def tail(folder):
    plots = {speed: _plot(folder, f"tail{speed}") for speed in (20, 10, 5)}
    periods = {speed: float(np.median(np.diff(clock_edges(plot.scale, plot["v(clkb)"])))) for speed, plot in plots.items()}
    for speed in (10, 5):
        expected = 20 / speed
        if not 0.975 * expected < periods[speed] / periods[20] < 1.025 * expected:
            raise MeasureError(f"the runs at 20 and {speed} MS/s are clocked at periods {periods[20]:g} and "
                               f"{periods[speed]:g} s, not 1:{expected:g}")
    means = {speed: _steady_mean(plot.scale, np.abs(plot["i(vsst)"]), plot["v(clkb)"]) for speed, plot in plots.items()}
    return {"ratio": means[20] / means[5], "ratio_10": means[20] / means[10],
            "itail20_ua": 1e6 * means[20], "itail10_ua": 1e6 * means[10], "itail5_ua": 1e6 * means[5]}


def vrefstep(folder):
    plot = _plot(folder, "vrefstep")
    t = plot.scale
    vref = plot["v(vref)"]
    late = float(vref[-1])
    steps = crossings(t, vref, late - 0.5 * 0.05 / 1.05 * late, True)
    if len(steps) == 0:
        raise MeasureError("VREF never steps up")
    edges = clock_edges(t, plot["v(clkb)"])
    means = period_means(t, np.abs(plot["i(vsst)"]), edges)
    overshoot, step = overshoot_pct(edges[1:], means, float(steps[-1]))
    return {"overshoot_pct": overshoot, "step_pct": step}


def last_exit(t, y, final, start, stop, band=1e-3):
    """Time from start of the last exit of y from final +- band*|final| before stop."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    inside = (t >= start) & (t <= stop)
    times, values = t[inside], y[inside]
    outside = np.nonzero(np.abs(values - final) > band * abs(final))[0]
    if len(outside) == 0:
        raise MeasureError("the output starts inside the band: no step to time")
    k = outside[-1]
    if k == len(values) - 1:
        raise MeasureError("the output is still outside the band at the end of the phase")
    # the exit lies between the last point outside and the next, by linear interpolation
    limit = final + np.sign(values[k] - final) * band * abs(final)
    exit_time = times[k] + (limit - values[k]) / (values[k + 1] - values[k]) * (times[k + 1] - times[k])
    return float(exit_time - start)


def max_slope(t, y, start, stop, span=0.5e-9):
    """The largest |dy/dt| over spans of the given length between start and stop."""
    grid = np.arange(start, stop - span, span / 10)
    if len(grid) < 2:
        raise MeasureError("the interval is shorter than one span")
    return float(np.max(np.abs(value_at(t, y, grid + span) - value_at(t, y, grid)) / span))


def step_timing(folder):
    """Time to 0.1% and slew rate of the held steps of a settle record.

    Both are timed from P2's rise; the band lies about the step's own held value (Vod EDGE_GUARD
    before P2's fall). The slew rate is the largest slope over 0.5 ns in the first 10 ns."""
    plot = _plot(folder, "settle")
    t = plot.scale
    vod = plot["v(outp)"] - plot["v(outn)"]
    steps, _, edges, period = held_steps(plot, 2)
    times, slopes = [], []
    for _, up, down in steps:
        final = float(value_at(t, vod, down - EDGE_GUARD))
        times.append(last_exit(t, vod, final, up, down - EDGE_GUARD))
        slopes.append(max_slope(t, vod, up, up + 10e-9))
    first = steps[0][0] - period
    window = _last_periods(edges, first)
    itail = integral(t, np.abs(plot["i(vsst)"]), window[0], window[-1]) / (window[-1] - window[0])
    return {
        "t_settle_ns": 1e9 * worst(times, "max"),
        "sr_v_per_us": 1e-6 * worst(slopes, "min"),
        "itail_step_ua": 1e6 * itail,
    }


def lag_time(times, means, t_switch, ratio, settle_windows=10, before_windows=5, tolerance=0.1):
    """Time after a switch of the clock for the remaining change to fall to 1/e of the whole change.

    times are the window ends; the initial value is the mean of the windows before the switch and
    the final one the mean of the last windows, which must agree within 0.5% with the ones before,
    and the two must stand in the clocks' ratio (final over initial) within tolerance."""
    times, means = np.asarray(times, float), np.asarray(means, float)
    before = means[times <= t_switch][-before_windows:]
    after_times, after = times[times > t_switch], means[times > t_switch]
    if len(before) < before_windows or len(after) < 2 * settle_windows:
        raise MeasureError(f"too few windows before or after the switch at {t_switch * 1e6:.3f} us")
    initial = float(np.mean(before))
    final = float(np.mean(after[-settle_windows:]))
    earlier = float(np.mean(after[-2 * settle_windows:-settle_windows]))
    if abs(final - earlier) > 0.005 * abs(final):
        raise MeasureError(f"the current still moves by {100 * (final - earlier) / final:.3g}% at the end")
    if not abs(final / initial / ratio - 1) <= tolerance:
        raise MeasureError(f"the current moved from {initial:g} to {final:g} A, not by the clocks' ratio {ratio:g}")
    remaining = (after - final) / (initial - final)
    below = np.nonzero(remaining <= np.exp(-1))[0]
    if len(below) == 0:
        raise MeasureError("the current never comes within 1/e of its change")
    k = below[0]
    if k == 0:
        return float(after_times[0] - t_switch)
    fraction = (remaining[k - 1] - np.exp(-1)) / (remaining[k - 1] - remaining[k])
    return float(after_times[k - 1] + fraction * (after_times[k] - after_times[k - 1]) - t_switch)


BENCHES = {"settle": settle, "tail": tail}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        sys.exit(f"usage: python3 -m hbflow.measure {'|'.join(BENCHES)}  (run folder in $SIGNOFF_DIR)")
    post(argv[0], BENCHES[argv[0]])


def post(name, bench):
    """A bench's post as signoff calls it: its figures from the run folder in $SIGNOFF_DIR, printed as
    'name = number'; a figure of None is left out, and any error exits non-zero with no figure."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("error: $SIGNOFF_DIR is not set: the run folder is unknown")
    try:
        figures = bench(folder)
    except (raw.RawError, MeasureError) as error:
        sys.exit(f"error: {name}: {error}")
    figures = {figure: value for figure, value in figures.items() if value is not None}
    for figure, value in figures.items():
        if not np.isfinite(value):
            sys.exit(f"error: {name}: {figure} is not finite")
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
