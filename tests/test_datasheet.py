"""hbflow.datasheet: its readers refuse what they cannot read, and it picks the worst corner."""

import subprocess
import sys
from pathlib import Path

import pytest

from hbflow import datasheet

ROOT = Path(__file__).resolve().parents[1]
HEADER = "row,where,value,unit,netlist\n"


def write_values(folder, lines):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    path = folder / "spec" / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def test_a_missing_values_file_fails(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "report.json").write_text('{"verdict": "PASS", "figures": {}, "checks": {"spec": {"items": []}}}')
    result = subprocess.run([sys.executable, "-m", "hbflow.datasheet", str(tmp_path / "run"), str(tmp_path / "extra"),
                             str(tmp_path / "doc"), "--without-model"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "values.csv is missing" in result.stderr
    assert not (tmp_path / "doc" / "datasheet.md").exists()


@pytest.mark.parametrize("line", ["settle_20M,tt fclk=20000000.0,0.00x8,%,schematic",
                                  "settle_20M,tt fclk=20000000.0,0.0008,%",
                                  "settle_20M,tt fclk=20000000.0,nan,%,schematic"])
def test_a_garbled_line_fails(tmp_path, line):
    path = write_values(tmp_path, ["settle_20M,ss_cold fclk=20000000.0,0.0077,%,schematic", line])
    with pytest.raises(datasheet.DatasheetError, match="line 3"):
        datasheet.read_values(path)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_corner_is_picked_in_either_order(tmp_path, order):
    lines = ["settle_20M,tt fclk=20000000.0,0.0008,%,schematic", "settle_20M,ss_hot fclk=20000000.0,0.0077,%,schematic",
             "phase_margin,tt fclk=20000000.0,85.5,deg,schematic", "phase_margin,ff_cold fclk=20000000.0,84.9,deg,schematic"]
    values = datasheet.read_values(write_values(tmp_path, lines[::order]))
    settle = datasheet.worst_record(values["settle_20M"], {"name": "settle_20M", "max": 0.1})
    margin = datasheet.worst_record(values["phase_margin"], {"name": "phase_margin", "min": 60})
    assert settle["where"].startswith("ss_hot") and settle["value"] == 0.0077
    assert margin["where"].startswith("ff_cold") and margin["value"] == 84.9


def test_a_run_folder_name_follows_its_place():
    place = datasheet.parse_where("ss_hot fclk=20000000.0 temp=-40 sample 3")
    assert datasheet.folder_name(place) == "ss_hot_fclk_20000000.0_temp_-40_sample_3"
    assert datasheet.parse_where("tt fclk=20000000.0, sigma of 30 samples")["statistic"] == "sigma of 30 samples"


def test_the_spectrum_of_a_known_sine():
    # tests/cases/sine.txt: a coherent tone with its third harmonic 70 dB down
    times, values = datasheet.read_sine(ROOT / "tests" / "cases" / "sine.txt")
    result = datasheet.spectrum(values, times[1] - times[0])
    assert len(values) == 256
    assert result["tone"] == pytest.approx(13 / 256 * 20e6)
    assert result["spur"] == pytest.approx(3 * 13 / 256 * 20e6)
    assert result["sfdr_db"] == pytest.approx(70.0, abs=0.2)


def test_a_missing_or_garbled_sine_record_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_sine(tmp_path / "sine.txt")
    lines = (ROOT / "tests" / "cases" / "sine.txt").read_text().splitlines()
    lines[40] = lines[40].split()[0] + " 0.12.5"
    (tmp_path / "sine.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="line 41"):
        datasheet.read_sine(tmp_path / "sine.txt")


def test_a_run_is_named_by_its_path_in_its_own_copy_of_the_project(tmp_path):
    clone = tmp_path / "clone"
    (clone / "signoff").mkdir(parents=True)
    (clone / "signoff" / "housebias.toml").write_text("")
    (clone / "build" / "signoff" / "housebias").mkdir(parents=True)
    assert datasheet.shown(clone / "build" / "signoff" / "housebias") == "build/signoff/housebias"
    (tmp_path / "elsewhere").mkdir()
    with pytest.raises(datasheet.DatasheetError, match="no copy of the project"):
        datasheet.shown(tmp_path / "elsewhere")


def test_a_run_older_than_the_pending_list_is_refused():
    items = {"startup": {"name": "startup", "status": "fail", "pending": "missed at ff_hot: 20.0001 us"}}
    datasheet.check_pending(items, "# comment\nhousebias:spec:startup  missed at ff_hot: 20.0001 us\n")
    with pytest.raises(datasheet.DatasheetError, match="has changed since the sign-off run"):
        datasheet.check_pending(items, "housebias:spec:startup  missed at ff_hot: 20.2001 us\n")
