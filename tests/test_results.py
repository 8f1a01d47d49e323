"""hbflow.results: the run readers that it shares with the datasheet, and its table."""

import json

import make_cases
import pytest

from hbflow import datasheet, results

write_values = make_cases.values_case


@pytest.mark.parametrize("line", ["settle_20M,tt fclk=20000000.0,0.00x8,%,schematic",
                                  "settle_20M,tt fclk=20000000.0,0.0008,%",
                                  "settle_20M,tt fclk=20000000.0,nan,%,schematic",
                                  ""])
def test_a_garbled_line_fails(tmp_path, line):
    path = write_values(tmp_path, ["settle_20M,ss_cold fclk=20000000.0,0.0077,%,schematic", line])
    with pytest.raises(results.RunError, match="line 3"):
        results.read_values(path)


@pytest.mark.parametrize("report", [{"verdict": "PASS", "checks": {"spec": {"items": []}}},
                                    {"verdict": "PASS", "figures": {}, "checks": {}}])
def test_a_report_without_a_section_fails(tmp_path, report):
    (tmp_path / "report.json").write_text(json.dumps(report))
    with pytest.raises(results.RunError, match="not a sign-off report"):
        results.read_report(tmp_path / "report.json")


def test_a_place_names_its_run_folder_corner_and_clock():
    place = results.place("ss_hot fclk=20000000.0 temp=-40 sample 3")
    assert place["folder"] == "ss_hot_fclk_20000000.0_temp_-40_sample_3"
    assert place["sample"] == 3
    assert datasheet.corner_text(place) == "ss_hot, -40 C" and results.clock_text(place) == "20 MS/s"
    statistic = results.place("tt fclk=5000000.0, sigma of 30 samples")
    assert statistic["statistic"] == "sigma of 30 samples" and statistic["folder"] == "tt_fclk_5000000.0"
    assert datasheet.corner_text(results.place("the bounding box of hb_ota")) == "the bounding box of hb_ota"
    for where in ("tt fclk=fast", "tt sample x", "tt extra"):
        with pytest.raises(results.RunError, match="cannot read the place"):
            results.place(where)


def test_the_results_table_reads_the_clock_of_a_place_with_more_settings(tmp_path):
    # a tt place that also sets the supply ramp, as the rows ramp_startup and kin do
    folder = tmp_path / "run"
    write_values(folder, ["ramp_startup,tt fclk=20000000.0 tramp=1e-08,11.39,us,schematic",
                          "ramp_startup,tt fclk=5000000.0 tramp=1e-08,10.99,us,schematic"])
    (folder / "report.json").write_text('{"verdict": "PASS", "figures": {}, "checks": {"spec": {"items": []}}}')
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "ramp_startup"\nfigure = "scref_loop.startup_us"\nmax = 16\nunit = "us"\n')
    text = results.table(folder, config)
    assert "| 11.39 at 20 MS/s, 10.99 at 5 MS/s |" in text


def test_the_results_table_leaves_samples_out_of_the_typical_column_and_refuses_a_garbled_run(tmp_path):
    folder = tmp_path / "run"
    write_values(folder, ["offset,tt fclk=20000000.0 sample 1,0.8,mV,schematic",
                          '"offset","tt fclk=20000000.0, sigma of 2 samples",1.1,mV,schematic',
                          "offset,ss_hot fclk=20000000.0,0.5,mV,schematic"])
    (folder / "report.json").write_text('{"verdict": "PASS", "figures": {}, "checks": {"spec": {"items": []}}}')
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "offset"\nfigure = "settle.offset_mv"\nunit = "mV"\n')
    assert "| offset | settle.offset_mv | reported | 0.8 | mV | settle at tt fclk=20000000.0 sample 1 (worst of 3) | none |" \
        in results.table(folder, config)
    write_values(folder, ["offset,tt fclk=20000000.0,0.8x,mV,schematic"])
    with pytest.raises(results.RunError, match="line 2"):
        results.table(folder, config)
