"""The model bench's reading of the OTA's transfer sweep and of the speed-change deck, and its decks."""

import time

import numpy as np
import pytest

import speed_change_case
from hbflow import measure, model_bench, raw


def write_sweep(folder, vout_of, low=-1e-3, high=1e-3):
    for name, stop in (("transfer_up.txt", high), ("transfer_down.txt", low)):
        vid = np.linspace(0, stop, 251)
        rows = np.column_stack((vid, vout_of(vid), vid))
        text = " v-sweep vout vid\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows)
        (folder / name).write_text(text + "\n")


def test_clipped_tails_are_left_out(tmp_path):
    write_sweep(tmp_path, lambda vid: 0.78 * np.tanh(vid / 3.5e-4))
    table = np.loadtxt(model_bench.transfer(tmp_path))
    assert np.max(np.abs(table[:, 0])) <= 0.65
    assert table[0, 0] < -0.6 and table[-1, 0] > 0.6
    assert np.all(np.diff(table[:, 0]) > 0)
    assert table[:, 1] == pytest.approx(3.5e-4 * np.arctanh(table[:, 0] / 0.78), rel=1e-6)


def test_a_sweep_short_of_full_scale_fails(tmp_path):
    write_sweep(tmp_path, lambda vid: 0.35 * np.tanh(vid / 3.5e-4))
    with pytest.raises(model_bench.BenchError):
        model_bench.transfer(tmp_path)


def test_an_output_that_falls_back_fails(tmp_path):
    write_sweep(tmp_path, lambda vid: 0.6 * np.sin(vid / 3e-4))
    with pytest.raises(model_bench.BenchError):
        model_bench.transfer(tmp_path)


def test_a_missing_half_fails(tmp_path):
    write_sweep(tmp_path, lambda vid: 0.78 * np.tanh(vid / 3.5e-4))
    (tmp_path / "transfer_down.txt").unlink()
    with pytest.raises(model_bench.BenchError):
        model_bench.transfer(tmp_path)


# the speed-change deck's lags

SPEEDS = (20, 5, 20, 10, 20)
TAUS = (2.0e-6, 1.2e-6, 1.6e-6, 0.9e-6)


def test_each_change_gives_its_own_lag(tmp_path):
    speed_change_case.write(tmp_path / "speed_change.raw", SPEEDS, TAUS)
    lags = model_bench.speed_change(tmp_path)
    names = ("tau_slow_us", "tau_fast_us", "tau_mid_us", "tau_fast_from_10_us")
    assert sorted(lags) == sorted(names)
    for name, tau in zip(names, TAUS):
        assert lags[name] * 1e-6 == pytest.approx(speed_change_case.window_lag(tau), rel=0.01), name


def test_a_change_from_10_to_20_of_exactly_twice_the_current_is_read():
    # The current doubles, so the change is exactly half the final current; the clocks' ratio is
    # what is asked for.
    ends = np.arange(1, 201) * 0.2e-6
    means = np.where(ends <= 5e-6, 5e-6, 10e-6 - 5e-6 * np.exp(-(ends - 5e-6) / 1e-6))
    assert measure.lag_time(ends, means, 5e-6, 2.0) == pytest.approx(1e-6, rel=0.01)
    with pytest.raises(measure.MeasureError):
        measure.lag_time(ends, means, 5e-6, 4.0)


def test_a_current_off_the_clocks_ratio_fails(tmp_path):
    speed_change_case.write(tmp_path / "speed_change.raw", SPEEDS, TAUS, scale=(1.0, 1.0, 1.3, 1.0))
    with pytest.raises(measure.MeasureError, match="ratio"):
        model_bench.speed_change(tmp_path)


@pytest.mark.parametrize("speeds", [(20, 5, 20), (20, 5, 20, 5, 20), (20, 10, 20, 5, 20)])
def test_a_deck_that_ran_other_speeds_fails(tmp_path, speeds):
    speed_change_case.write(tmp_path / "speed_change.raw", speeds, TAUS[:len(speeds) - 1])
    with pytest.raises(model_bench.BenchError, match="MS/s"):
        model_bench.speed_change(tmp_path)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(raw.RawError):
        model_bench.speed_change(tmp_path)


# decks and their settings

def test_decks_by_corner_and_clock():
    assert list(model_bench.decks("tt", 20e6)) == ["speed_change", "settle", "loop"]
    assert list(model_bench.decks("tt", 10e6)) == ["settle", "loop"]
    assert list(model_bench.decks("ss_hot", 20e6)) == ["loop"]
    assert list(model_bench.decks("ff_cold", 10e6)) == ["loop"]


def test_the_corner_supply_and_the_run_clock_win_over_the_body(tmp_path):
    # The body sets vdd and fclk of its own, as the benches do; ngspice keeps the last of each.
    body = tmp_path / "body.sp"
    body.write_text("probe: supply and clock\n.param vdd=1.8 fclk=20e6\nV1 a 0 {vdd}\nR1 a 0 {1/fclk}\n"
                    ".control\nop\nprint v(a)\nprint i(v1)\n.endc\n.end\n")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* corner\n")
    netlist.write_text(".subckt unused a b\nR1 a b 1k\n.ends unused\n")
    deck = model_bench.write_deck(body, tmp_path, "probe", 1.62, 10e6, header, netlist)
    log = model_bench.run_deck(deck, tmp_path)
    found = model_bench.figures(log.replace("v(a)", "v_a").replace("i(v1)", "i_v1"))
    assert found["v_a"] == pytest.approx(1.62)
    assert found["i_v1"] == pytest.approx(-1.62 * 10e6)


def test_a_body_without_end_fails(tmp_path):
    body = tmp_path / "body.sp"
    body.write_text("probe\nV1 a 0 1\n")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* corner\n")
    netlist.write_text("* none\n")
    with pytest.raises(model_bench.BenchError, match=".end"):
        model_bench.write_deck(body, tmp_path, "probe", 1.8, 20e6, header, netlist)


# the loop deck's figures outside the fit's windows stop the other decks

def block_runs_beside(tmp_path, monkeypatch, other, outside):
    """block_runs at tt with a quick loop deck beside the deck body other, and loop_windows giving outside."""
    loop = tmp_path / "loop_body.sp"
    loop.write_text("loop\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho ugf_mhz = 40\necho pm_deg = 80\n"
                    "echo beta = 0.45\necho itail_ua = 40\n.endc\n.end\n")
    body = tmp_path / "other_body.sp"
    body.write_text(other)
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* corner\n")
    netlist.write_text("* none\n")
    monkeypatch.setattr(model_bench, "decks", lambda corner, fclk: {"other": body, "loop": loop})
    monkeypatch.setattr(model_bench, "transfer", lambda folder: tmp_path / "ota_transfer.txt")
    monkeypatch.setattr(model_bench, "loop_windows", lambda *args: (outside, "itail_fit_a is outside its window" * outside))
    return model_bench.block_runs(tmp_path, "tt", 1.8, 20e6, header, netlist)


def test_a_loop_deck_outside_the_windows_stops_the_others(tmp_path, monkeypatch):
    start = time.monotonic()
    with pytest.raises(model_bench.Refused) as refusal:
        block_runs_beside(tmp_path, monkeypatch, "slow\nV1 a 0 sin(0 1 1g)\nR1 a b 1k\nC1 b 0 1p\n.tran 10p 1m\n.end\n", 1)
    assert time.monotonic() - start < 30
    assert refusal.value.count == 1
    assert refusal.value.measured["itail_ua"] == pytest.approx(40)


def test_a_loop_deck_inside_the_windows_waits_for_the_others(tmp_path, monkeypatch):
    measured, _ = block_runs_beside(tmp_path, monkeypatch,
                                    "other\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho done = 1\n.endc\n.end\n", 0)
    assert measured["pm_deg"] == pytest.approx(80)
    assert "done = 1" in (tmp_path / "other.log").read_text()
