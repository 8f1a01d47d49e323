"""Generator of synthetic speed-change records: the raw file of benches/speed_change.sp, with known lags.

The record is written by this script, not taken from a simulation. IREF stands at C1 Fclk VREF for
the first speed; at each change of the selects it moves to the new speed's value as
exp(-t / tau), with that change's tau, so a test can check the lag that hbflow.model_bench finds.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from hbflow import raw  # noqa: E402

VDD = 1.8
STEP_S = 5e-9
DWELL_S = 25e-6
AMPS_PER_MSPS = 0.5e-6
WINDOW_S = 200e-9
SELECTS = {20: (1, 0), 10: (0, 1), 5: (0, 0)}


def write(path, speeds, taus, scale=None):
    """speed_change.raw at path: speeds in MS/s, one state of DWELL_S each, and taus[k] for change k.

    scale[k], if given, multiplies the current that change k settles to. Returns the switch times."""
    count = len(speeds)
    t = np.arange(0.0, count * DWELL_S + STEP_S / 2, STEP_S)
    switches = [(k + 1) * DWELL_S - 10e-9 for k in range(count - 1)]
    sel1, sel0 = np.empty_like(t), np.empty_like(t)
    current = np.full_like(t, AMPS_PER_MSPS * speeds[0])
    for k, speed in enumerate(speeds):
        start = switches[k - 1] if k else -1.0
        inside = t > start
        sel1[inside], sel0[inside] = SELECTS[speed]
        if k:
            initial = float(np.interp(start, t, current))
            final = AMPS_PER_MSPS * speed * (scale[k - 1] if scale else 1.0)
            current[inside] = final + (initial - final) * np.exp(-(t[inside] - start) / taus[k - 1])
    clock = VDD * (np.mod(t, 50e-9) < 25e-9)
    names = ["time", "i(vl)", "v(sel1)", "v(sel0)", "v(spd1)", "v(spd0)", "v(clkb)"]
    kinds = ["time", "current", "voltage", "voltage", "voltage", "voltage", "voltage"]
    data = np.column_stack((t, -current, sel1, sel0, VDD * sel1, VDD * sel0, clock))
    raw.write(path, "Transient Analysis", names, kinds, data)
    return switches


def window_lag(tau, window=WINDOW_S):
    """The lag read from window means: the mean over a window ending at s is exp(-s/tau) times
    (tau/window)(exp(window/tau) - 1), so it falls to 1/e a little after tau."""
    return tau * (1 + np.log(tau / window * np.expm1(window / tau)))


if __name__ == "__main__":
    write(Path(sys.argv[1]) / "speed_change.raw", (20, 5, 20, 10, 20), (2.0e-6, 1.2e-6, 1.6e-6, 0.9e-6))
