"""hbflow.amplitude against synthetic vrefstep records of known figures, built here."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import make_cases
from hbflow import amplitude, measure, raw

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
PERIOD = 50e-9
GAP = 1e-9
EDGE = 0.2e-9
NORMAL_CYCLES = 12
AMPLITUDES = (0.05, -0.1, 0.15, -0.2, 0.25, -0.3, 0.4)

# From Vod's start (P2 at 50%) to the start of P2's fall (95%), less the guard before that edge.
READ = PERIOD / 2 - GAP - 0.09e-9 - measure.EDGE_GUARD


def ramp(t, start):
    return np.clip((t - start) / EDGE, 0, 1)


def record(folder, amplitudes=AMPLITUDES, taus=None, tau=3e-9, steps_kept=None, inverted=False, kick=0.0):
    """A vrefstep record of the amplitude steps alone: each step holds CLK low for 21 phases and its Vod rises as 1 - exp(-x/tau) from P2's rise.

    taus gives each step its own tau; steps_kept cuts the record after that many steps. With kick
    (V), Vod jumps by kick over the last 0.3 ns before each hold's P2 fall, as the phase-2 switches
    start to turn off. Returns the expected unsigned error of each step in % of the full-scale 0.4 V."""
    taus = taus or [tau] * len(amplitudes)
    Path(folder).mkdir(exist_ok=True)
    count = len(amplitudes) if steps_kept is None else steps_kept
    total = NORMAL_CYCLES + 11 * count + 1
    t = np.linspace(0, (total - 0.75) * PERIOD, (total - 1) * 400 + 101)
    starts = [NORMAL_CYCLES + 11 * j for j in range(count)]
    bases = [n * PERIOD for n in starts]
    phase = np.mod(t, PERIOD)
    clkb = VDD * (ramp(phase, 0) - ramp(phase, PERIOD / 2))
    held = np.zeros_like(t, dtype=bool)
    for base in bases:
        held |= (t >= base + PERIOD / 2) & (t < base + 11 * PERIOD)
    clk = np.where(held, 0.0, clkb)
    p2 = np.zeros_like(t)
    for n in range(total):
        if any(first < n < first + 11 for first in starts):
            continue
        stop = (n + 11 if n in starts else n + 1) * PERIOD
        p2 = np.maximum(p2, VDD * (ramp(t, (n + 0.5) * PERIOD + GAP) - ramp(t, stop)))
    vin = np.zeros_like(t)
    vod = np.zeros_like(t)
    for j, base in enumerate(bases):
        since = base - 0.25 * PERIOD if j == 0 else base - 6 * PERIOD
        vin[(t >= since) & (t < base + 5 * PERIOD)] = amplitudes[j] / 2
        start = base + PERIOD / 2 + GAP + EDGE / 2
        inside = (t >= start) & (t < base + 11 * PERIOD)
        vod[inside] = amplitudes[j] * (1 - np.exp(-(t[inside] - start) / taus[j]))
        vod[inside] += kick * np.clip((t[inside] - base - 11 * PERIOD + 0.3e-9) / 0.3e-9, 0, 1)
    if inverted:
        vod = -vod
    vcm = VDD / 2
    names = ["time", "v(clk)", "v(clkb)", "v(p2)", "v(inp)", "v(inn)", "v(outp)", "v(outn)"]
    data = np.column_stack([t, clk, clkb, p2, vcm + vin / 2, vcm - vin / 2, vcm + vod / 2, vcm - vod / 2])
    raw.write(Path(folder) / "vrefstep.raw", "Transient Analysis", names, ["time"] + ["voltage"] * 7, data,
              title="vrefstep case")
    return [100 * abs(a) * np.exp(-READ / tau_j) / 0.4 for a, tau_j in zip(amplitudes, taus)]


def run_post(folder):
    return subprocess.run([sys.executable, "-m", "hbflow.amplitude"], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)})


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.strip().split("\n"))}


def test_known_errors_in_percent_of_full_scale(tmp_path):
    expected = record(tmp_path)
    got = amplitude.amplitude(tmp_path)
    names = ["error_a050_pct", "error_a100_pct", "error_a150_pct", "error_a200_pct", "error_a250_pct",
             "error_a300_pct", "error_a400_pct"]
    assert list(got) == ["error_max_pct"] + names
    for name, value in zip(names, expected):
        assert got[name] == pytest.approx(value, rel=0.02), name
    # One tau on every step: the error scales with the step, on the full scale's own base.
    assert got["error_a100_pct"] / got["error_a400_pct"] == pytest.approx(0.25, rel=0.01)
    assert got["error_max_pct"] == got["error_a400_pct"]


def test_a_kick_at_the_end_of_the_hold_is_not_read(tmp_path):
    record(tmp_path / "clean")
    record(tmp_path / "kicked", kick=0.2e-3)
    assert amplitude.amplitude(tmp_path / "kicked") == pytest.approx(amplitude.amplitude(tmp_path / "clean"), rel=1e-3)


def test_both_polarities_read_alike(tmp_path):
    record(tmp_path / "a", AMPLITUDES)
    record(tmp_path / "b", tuple(-a for a in AMPLITUDES))
    assert amplitude.amplitude(tmp_path / "a") == pytest.approx(amplitude.amplitude(tmp_path / "b"), rel=1e-6)


@pytest.mark.parametrize("slow", [1, 5])
def test_worst_step_is_picked_wherever_it_stands(tmp_path, slow):
    # One mid-scale step with a tau of 4 ns beats the full-scale step at 3 ns, first or late in the record.
    taus = [3e-9] * len(AMPLITUDES)
    taus[slow] = 4e-9
    expected = record(tmp_path, taus=taus)
    got = amplitude.amplitude(tmp_path)
    name = f"error_a{round(1000 * abs(AMPLITUDES[slow])):03d}_pct"
    assert got["error_max_pct"] == got[name] == pytest.approx(max(expected), rel=0.02)
    assert got[name] > got["error_a400_pct"]


def test_the_post_reads_the_overshoot_alone_at_5_ms(tmp_path):
    expected = make_cases.vrefstep_case(tmp_path / "vrefstep.raw", fclk=5e6)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert set(got) == {"overshoot_pct", "step_pct"}
    assert got["overshoot_pct"] == pytest.approx(expected["overshoot_pct"], abs=1.0)


def test_the_post_refuses_a_20_ms_record_without_the_steps(tmp_path):
    make_cases.vrefstep_case(tmp_path / "vrefstep.raw", fclk=20e6)
    done = run_post(tmp_path)
    assert done.returncode != 0 and "has no vector" in done.stderr and done.stdout == ""


def truncate(folder):
    path = folder / "vrefstep.raw"
    path.write_bytes(path.read_bytes()[: int(path.stat().st_size * 0.6)])


@pytest.mark.parametrize("spoil, message", [
    (truncate, "truncated"),
    (lambda folder: (folder / "vrefstep.raw").unlink(), "cannot be read"),
])
def test_a_spoilt_or_missing_record_fails(tmp_path, spoil, message):
    record(tmp_path)
    spoil(tmp_path)
    done = run_post(tmp_path)
    assert done.returncode != 0 and message in done.stderr and done.stdout == ""


@pytest.mark.parametrize("kwargs, message", [
    ({"steps_kept": 4}, "at least 5"),
    ({"amplitudes": (0.05, 0.1, 0.2, 0.3, 0.4)}, "both polarities"),
    ({"amplitudes": (0.05, -0.1, 0.15, -0.2, 0.25, -0.3, 0.35)}, "do not span"),
    ({"inverted": True}, "not a step of that amplitude"),
])
def test_a_record_without_the_steps_is_refused(tmp_path, kwargs, message):
    record(tmp_path, **kwargs)
    with pytest.raises(measure.MeasureError, match=message):
        amplitude.amplitude(tmp_path)


def test_steps_are_read_where_the_row_sets_them():
    assert amplitude.stepped({"SIGNOFF_STEPS": "1"})
    assert not amplitude.stepped({"SIGNOFF_STEPS": "0"})
    assert not amplitude.stepped({})
    with pytest.raises(measure.MeasureError):
        amplitude.stepped({"SIGNOFF_STEPS": "yes"})
