"""The model bench's reading of the OTA's transfer sweep."""

import numpy as np
import pytest

from hbflow import model_bench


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
