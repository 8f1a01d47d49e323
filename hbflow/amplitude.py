"""Settling error against output amplitude, from the vrefstep bench's record.

Each held step is read as hbflow.measure reads settle's, at both ends EDGE_GUARD before P2's
fall, but its error is taken in % of the full-scale step, so that steps of every amplitude share
one scale. The figure of each step is unsigned and named by its output amplitude in mV.
"""

import os
import sys

import numpy as np

from .measure import EDGE_GUARD, MeasureError, _plot, clock_edges, held_steps, post, value_at, vrefstep, worst

FULL_SCALE = 0.4  # V, differential output of the full-scale step
GAIN = 2.0
LOWEST, HIGHEST = 0.05, 0.4  # V, the range of output amplitudes the steps must span
LEAST_STEPS = 5
SLOWEST_WITH_STEPS = 15e6  # Hz: the bench steps the amplitudes at 20 MS/s, and elsewhere where steps = 1


def step_errors(plot):
    """The nominal output amplitude (V, signed) and the error (% of FULL_SCALE, signed: negative short of the held value) of each step."""
    t = plot.scale
    vod = plot["v(outp)"] - plot["v(outn)"]
    vid = plot["v(inp)"] - plot["v(inn)"]
    steps, length, _, _ = held_steps(plot)
    results = []
    for fall, up, down in steps:
        amplitude = GAIN * float(value_at(t, vid, fall))
        final = float(value_at(t, vod, down - EDGE_GUARD))
        early = float(value_at(t, vod, up + length - EDGE_GUARD))
        if abs(final) < 0.5 * abs(amplitude) or final * amplitude <= 0:
            raise MeasureError(f"the step of {amplitude:+.4f} V holds {final:+.4f} V: not a step of that amplitude")
        results.append((amplitude, 100.0 * (early - final) * np.sign(final) / FULL_SCALE))
    return results


def amplitude(folder):
    return figures_of(_plot(folder, "vrefstep"))


def figures_of(plot):
    results = step_errors(plot)
    amplitudes = [value for value, _ in results]
    if len(results) < LEAST_STEPS:
        raise MeasureError(f"{len(results)} steps in the record, expected at least {LEAST_STEPS}")
    if min(amplitudes) >= 0 or max(amplitudes) <= 0:
        raise MeasureError(f"the steps {amplitudes} V do not include both polarities")
    smallest, largest = min(map(abs, amplitudes)), max(map(abs, amplitudes))
    if not (abs(smallest - LOWEST) < 0.01 * LOWEST and abs(largest - HIGHEST) < 0.01 * HIGHEST):
        raise MeasureError(f"the steps {amplitudes} V do not span {LOWEST:g} to {HIGHEST:g} V")
    figures = {"error_max_pct": worst([abs(error) for _, error in results], "max")}
    for value, error in results:
        figure = f"error_a{round(1000 * abs(value)):03d}_pct"
        if figure in figures:
            raise MeasureError(f"two steps of {abs(value):.3f} V: {figure} would be printed twice")
        figures[figure] = abs(error)
    return figures


def with_overshoot(folder):
    """The vrefstep bench's figures: the overshoot after the Vref step, and at the clocks that step the
    amplitudes, the settling error of each step."""
    figures = vrefstep(folder)
    plot = _plot(folder, "vrefstep")
    period = float(np.median(np.diff(clock_edges(plot.scale, plot["v(clkb)"]))))
    if period < 1 / SLOWEST_WITH_STEPS or stepped():
        figures |= figures_of(plot)
    return figures


def stepped(environment=os.environ):
    """Whether the run's row set steps = 1, which signoff passes to the post as SIGNOFF_STEPS."""
    value = environment.get("SIGNOFF_STEPS", "0")
    try:
        return float(value) != 0
    except ValueError:
        raise MeasureError(f"SIGNOFF_STEPS = {value!r} is not a number") from None


def main(argv):
    if argv:
        sys.exit("usage: python3 -m hbflow.amplitude  (run folder in $SIGNOFF_DIR)")
    post("vrefstep", with_overshoot)


if __name__ == "__main__":
    main(sys.argv[1:])
