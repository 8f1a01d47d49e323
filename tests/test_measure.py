"""hbflow.raw and hbflow.measure against cases of known figures (tests/cases/make_cases.py)."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hbflow import measure, raw

ROOT = Path(__file__).resolve().parents[1]


def run_post(bench, folder):
    """The post as signoff calls it, with $SIGNOFF_DIR: python3 -m hbflow.measure BENCH, or for vrefstep,
    whose post also reads the amplitude steps, python3 -m hbflow.amplitude."""
    command = ["-m", "hbflow.amplitude"] if bench == "vrefstep" else ["-m", "hbflow.measure", bench]
    return subprocess.run([sys.executable, *command], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)})


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.strip().split("\n"))}


def test_exponential_of_known_tau(cases):
    folder, expected = cases
    for case in ("settle_tau", "settle_tau_x2", "settle_tau_x4"):
        got = measure.settle(folder / case)
        assert got["error_pct"] == pytest.approx(expected[case]["error_rise_pct"], rel=0.02), case


def test_a_factor_of_two_in_tau_is_caught(cases):
    folder, expected = cases
    base = measure.settle(folder / "settle_tau_x2")["error_pct"]
    double = measure.settle(folder / "settle_tau_x4")["error_pct"]
    # Twice the tau leaves exp(L/2tau) times the error: far outside any tolerance, and across the 0.1 % limit.
    assert double / base == pytest.approx(expected["settle_tau_x4"]["error_rise_pct"] / expected["settle_tau_x2"]["error_rise_pct"], rel=0.05)
    assert base < 0.1 < double


def test_a_ringing_p2_does_not_end_the_phase(cases):
    # P2 dips under 95% just after each rise (the simulator at loose tolerances): the normal
    # amplify phase still runs to P2's fall, so the figure equals that of the clean record.
    folder, expected = cases
    got = measure.settle(folder / "settle_p2_ring")
    assert got["error_pct"] == pytest.approx(expected["settle_p2_ring"]["error_rise_pct"], rel=0.02)


def test_a_kick_at_the_end_of_the_hold_is_not_read(cases):
    # The phase-2 switches' turn-off moves Vod by 0.05% as P2 falls at the end of the hold: the
    # figure read clear of that edge is the exponential's own, as without the kick.
    folder, expected = cases
    got = measure.settle(folder / "settle_hold_kick")
    assert got["error_pct"] == pytest.approx(expected["settle_hold_kick"]["error_rise_pct"], rel=0.02)
    assert got["error_pct"] == pytest.approx(measure.settle(folder / "settle_tau_x2")["error_pct"], rel=1e-3)


def test_rising_and_falling_steps(cases):
    folder, expected = cases
    for case in ("settle_slow_rise", "settle_slow_fall"):
        got = measure.settle(folder / case)
        assert got["error_rise_pct"] == pytest.approx(expected[case]["error_rise_pct"], rel=0.02), case
        assert got["error_fall_pct"] == pytest.approx(expected[case]["error_fall_pct"], rel=0.02), case
        assert got["gain_error_pct"] == pytest.approx(0, abs=0.05)


def test_worst_step_is_picked_in_both_orders(cases):
    folder, _ = cases
    rise = measure.settle(folder / "settle_slow_rise")
    fall = measure.settle(folder / "settle_slow_fall")
    assert rise["error_pct"] == rise["error_rise_pct"] > rise["error_fall_pct"]
    assert fall["error_pct"] == fall["error_fall_pct"] > fall["error_rise_pct"]


def test_worst_of_unequal_corner_values_in_both_orders():
    assert measure.worst([0.03, 0.08]) == measure.worst([0.08, 0.03]) == 0.08
    assert measure.worst([61.0, 72.0], "min") == measure.worst([72.0, 61.0], "min") == 61.0
    with pytest.raises(measure.MeasureError):
        measure.worst([0.03, float("nan")])


def test_tail_start_up_and_supply_figures(cases):
    folder, expected = cases
    got = measure.settle(folder / "settle_tau")
    assert got["itail_ua"] == pytest.approx(160, rel=1e-3)
    assert abs(got["startup_us"] - expected["settle_tau"]["startup_us"]) <= expected["settle_tau"]["period_us"]
    assert got["power_mw"] == pytest.approx(1.8 * 200e-6 * 1e3, rel=1e-3)


@pytest.mark.parametrize("case, reason", [
    ("settle_tail_unsettled", "start-up figures not printed"),  # the tail still outside 1% at the window's end
    ("settle_start_up_held", "has not released"),         # settled, but while the start-up hold stays high
])
def test_no_start_up_printed_for_an_unfinished_start_up(cases, case, reason):
    """No start-up figure for a tail that has not settled or a reference still held; the others stand."""
    folder, _ = cases
    done = run_post("settle", folder / case)
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert "startup_us" not in got and "release_ratio" not in got and "error_pct" in got
    assert reason in done.stderr


def test_start_up_peak_and_current_at_release(cases):
    folder, expected = cases
    got = measure.settle(folder / "settle_bump_first")
    assert got["startup_peak_ratio"] == pytest.approx(expected["settle_bump_first"]["startup_peak_ratio"], rel=2e-3)
    assert got["release_ratio"] == pytest.approx(expected["settle_bump_first"]["release_ratio"], rel=2e-3)
    assert 1.7 < got["startup_peak_ratio"] < 1.9 and 1.15 < got["release_ratio"] < 1.25
    plain = measure.settle(folder / "settle_tau")
    assert plain["startup_peak_ratio"] == pytest.approx(1, abs=0.01) and plain["release_ratio"] == pytest.approx(1, abs=0.01)


def test_start_up_peak_is_the_larger_bump_in_both_orders(cases):
    folder, expected = cases
    first = measure.settle(folder / "settle_bump_first")["startup_peak_ratio"]
    second = measure.settle(folder / "settle_bump_second")["startup_peak_ratio"]
    assert second == pytest.approx(expected["settle_bump_second"]["startup_peak_ratio"], rel=2e-3)
    assert second == pytest.approx(1.6, abs=0.02) and first == pytest.approx(1.8, abs=0.03)


def test_truncated_raw_file_fails_clearly(cases):
    folder, _ = cases
    with pytest.raises(raw.RawError, match="truncated"):
        raw.read(folder / "truncated" / "settle.raw")
    done = run_post("settle", folder / "truncated")
    assert done.returncode != 0 and "truncated" in done.stderr and done.stdout == ""


def test_post_prints_figures(cases):
    folder, expected = cases
    done = run_post("settle", folder / "settle_tau_x2")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["error_pct"] == pytest.approx(expected["settle_tau_x2"]["error_rise_pct"], rel=0.02)


def test_tail_ratios_of_three_runs(cases):
    folder, expected = cases
    got = measure.tail(folder / "tail_ratio")
    assert got["ratio"] == pytest.approx(expected["tail_ratio"]["ratio"], rel=1e-3)
    assert got["ratio_10"] == pytest.approx(expected["tail_ratio"]["ratio_10"], rel=1e-3)
    with pytest.raises(measure.MeasureError, match="not 1:4"):
        measure.tail(folder / "tail_same_clock")
    with pytest.raises(measure.MeasureError, match="not 1:2"):
        measure.tail(folder / "tail_mid_clock")


def test_vref_step_overshoot(cases):
    folder, expected = cases
    overshoot, step = measure.vrefstep(folder / "vref_5pct").values()
    assert overshoot == pytest.approx(expected["vref_5pct"]["overshoot_pct"], abs=1.0)
    assert step == pytest.approx(5.0, rel=0.02)


def refused(folder, message):
    """The vrefstep figure of this case is refused with message, and its post prints nothing and fails."""
    with pytest.raises(measure.MeasureError, match=message):
        measure.vrefstep(folder)
    done = run_post("vrefstep", folder)
    assert done.returncode != 0 and done.stdout == ""


def test_vref_step_too_small_is_refused(cases):
    refused(cases[0] / "vref_small", "too small")


def test_vref_step_on_an_unsettled_tail_is_refused(cases):
    refused(cases[0] / "vref_unsettled", "not settled")


def test_vref_step_with_no_final_value_is_refused(cases):
    refused(cases[0] / "vref_slow", "still moves")


def test_reader_takes_real_ngspice_output(tmp_path):
    """A real and a complex plot written by ngspice itself; a missing ngspice fails this test."""
    deck = tmp_path / "probe.sp"
    deck.write_text("* raw probe\nv1 a 0 dc 0 ac 1 sin(0 1 1meg)\nr1 a b 1k\nc1 b 0 1n\n.control\nset num_threads=1\n"
                    "tran 10n 2u\nwrite probe.raw v(b)\nac dec 5 1k 10meg\nwrite ac.raw v(b)\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    (tran,) = raw.read(tmp_path / "probe.raw")
    assert tran.name.startswith("Transient") and tran.scale[-1] == pytest.approx(2e-6)
    (ac,) = raw.read(tmp_path / "ac.raw")
    gain = np.abs(ac["v(b)"])
    corner = np.interp(0.5 ** 0.5, gain[::-1], np.real(ac.scale)[::-1])
    assert corner == pytest.approx(1 / (2 * np.pi * 1e3 * 1e-9), rel=0.05)


def test_time_to_a_tenth_of_a_percent_of_known_tau(cases):
    folder, _ = cases
    for case, tau in (("settle_tau_x2", 3e-9), ("settle_tau_x4", 6e-9)):
        got = measure.step_timing(folder / case)
        assert got["t_settle_ns"] == pytest.approx(1e9 * tau * np.log(1000), rel=0.01), case
        assert got["itail_step_ua"] == pytest.approx(160, rel=0.01)


def test_slowest_step_time_is_picked_in_both_orders(cases):
    folder, _ = cases
    for case in ("settle_slow_rise", "settle_slow_fall"):
        assert measure.step_timing(folder / case)["t_settle_ns"] == pytest.approx(4 * np.log(1000), rel=0.01), case


def test_slew_rate_is_the_steepest_slope(cases):
    folder, _ = cases
    # A step of 0.4 V as 1 - exp(-t/3 ns): its steepest 0.5 ns is the first, read here on points
    # 0.25 ns apart; twice the tau halves it.
    expected = 0.4 * (1 - np.exp(-0.5 / 3)) / 0.5e-9 * 1e-6
    fast = measure.step_timing(folder / "settle_tau_x2")["sr_v_per_us"]
    slow = measure.step_timing(folder / "settle_tau_x4")["sr_v_per_us"]
    assert fast == pytest.approx(expected, rel=0.1)
    assert fast / slow == pytest.approx((1 - np.exp(-0.5 / 3)) / (1 - np.exp(-0.5 / 6)), rel=0.1)


@pytest.mark.parametrize("initial, final", [(10e-6, 2.5e-6), (2.5e-6, 10e-6)])
def test_lag_of_a_known_exponential_both_ways(initial, final):
    tau, switch = 2e-6, 5e-6
    ends = np.arange(1, 201) * 0.2e-6
    means = np.where(ends <= switch, initial, final + (initial - final) * np.exp(-(ends - switch) / tau))
    assert measure.lag_time(ends, means, switch, final / initial) == pytest.approx(tau, rel=0.01)
    assert measure.lag_time(ends, means, switch, final / initial) != pytest.approx(2 * tau, rel=0.2)


def test_lag_of_a_current_still_moving_is_refused():
    ends = np.arange(1, 61) * 0.2e-6
    means = np.where(ends <= 5e-6, 10e-6, 2.5e-6 + 7.5e-6 * np.exp(-(ends - 5e-6) / 5e-6))
    with pytest.raises(measure.MeasureError):
        measure.lag_time(ends, means, 5e-6, 0.25)
