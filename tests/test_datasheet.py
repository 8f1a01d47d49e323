"""hbflow.datasheet: its readers refuse what they cannot read, and its figures have known answers."""

import json
import math
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import make_cases
import numpy as np
import pytest

from hbflow import amplitude, datasheet, measure, model, raw, results

ROOT = Path(__file__).resolve().parents[1]
HEADER = make_cases.VALUES_HEADER
write_values = make_cases.values_case


# run files

def test_a_missing_values_file_fails(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "report.json").write_text('{"verdict": "PASS", "figures": {}, "checks": {"spec": {"items": []}}}')
    result = subprocess.run([sys.executable, "-m", "hbflow.datasheet", str(tmp_path / "run"), str(tmp_path / "extra"),
                             str(tmp_path / "doc"), "--without-model"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "values.csv is missing" in result.stderr
    assert not (tmp_path / "doc" / "datasheet.md").exists()


def test_a_printed_figure_is_read_and_a_missing_one_fails(tmp_path):
    (tmp_path / "post.log").write_text("itail_ua = 158.5\npm_deg = 8.3.6\nnoise = nan\n")
    assert datasheet.logged(tmp_path, "itail_ua") == 158.5
    for name, reason in (("ugf_mhz", "no figure ugf_mhz"), ("pm_deg", "cannot read a number"), ("noise", "no figure noise")):
        with pytest.raises(datasheet.DatasheetError, match=reason):
            datasheet.logged(tmp_path, name)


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


# places and limits

def test_the_worst_corner_is_picked_in_either_order(tmp_path):
    lines = ["settle_20M,tt fclk=20000000.0,0.0008,%,schematic", "settle_20M,ss_hot fclk=20000000.0,0.0077,%,schematic",
             "phase_margin,tt fclk=20000000.0,85.5,deg,schematic", "phase_margin,ff_cold fclk=20000000.0,84.9,deg,schematic"]
    for order in (1, -1):
        values = results.read_values(write_values(tmp_path, lines[::order]))
        settle = datasheet.worst_record(values["settle_20M"], {"name": "settle_20M", "max": 0.1})
        margin = datasheet.worst_record(values["phase_margin"], {"name": "phase_margin", "min": 60})
        assert settle["where"].startswith("ss_hot") and settle["value"] == 0.0077
        assert margin["where"].startswith("ff_cold") and margin["value"] == 84.9


def test_a_value_near_its_limit_keeps_the_digits_that_show_its_side():
    assert datasheet.number(0.0075863) == "0.007586"
    assert datasheet.number(20.00012, {"max": 20}) == "20.0001"
    assert datasheet.number(59.99996, {"min": 60}) == "59.99996"
    assert datasheet.limit_text({"min": 3.8, "max": 4.2}) == ">= 3.8, <= 4.2" and datasheet.limit_text({}) == "reported"


def test_a_figure_names_the_netlists_of_its_run_folders(tmp_path):
    extracted = "* hb_ota, extracted by Magic\n* hb_cmfb, extracted by Magic\n.subckt hb_ota\n"
    for folder, cells in (("tt_fclk_20000000.0", extracted), ("ss_hot_fclk_20000000.0", ".subckt hb_ota\n"),
                          ("tt_fclk_20000000.0_sample_1", extracted), ("tt_fclk_20000000.0_sample_2", ".subckt hb_ota\n")):
        (tmp_path / "spec" / "settle" / folder).mkdir(parents=True)
        (tmp_path / "spec" / "settle" / folder / "cells.spice").write_text(cells)
    run = SimpleNamespace(folder=tmp_path)
    settle = {"name": "settle_20M", "figure": "settle.error_pct"}

    def record(where, netlist="schematic"):
        return {"where": where, "netlist": netlist, "place": results.place(where)}

    assert datasheet.source(run, settle, record("tt fclk=20000000.0")) == ("extracted layout", ("hb_cmfb", "hb_ota"))
    assert datasheet.source(run, settle, record("ss_hot fclk=20000000.0")) == ("schematic", ())
    assert datasheet.source(run, settle, record("tt fclk=20000000.0 sample 1"))[0] == "extracted layout"
    assert datasheet.source(run, {"name": "sfdr", "figure": "model.sfdr_db"}, record("ff_hot fclk=20000000.0"))[0] == "model"
    area = {"name": "area_ota", "figure": "hb_ota.area_um2"}
    assert datasheet.source(run, area, record("the bounding box of hb_ota", "configured"))[0] == "layout (bounding box)"
    for where, netlist, reason in (("ff_cold fclk=20000000.0", "schematic", "0 netlists"),       # no run folder
                                   ("tt fclk=20000000.0, sigma of 2 samples", "schematic", "2 netlists"),
                                   ("tt fclk=20000000.0", "extracted", "not one this generator knows")):
        with pytest.raises(datasheet.DatasheetError, match=reason):
            datasheet.source(run, settle, record(where, netlist))
    (tmp_path / "spec" / "settle" / "ss_hot_fclk_20000000.0" / "cells.spice").unlink()
    results.netlist.cache_clear()
    with pytest.raises(results.RunError, match="cells.spice is missing"):
        datasheet.source(run, settle, record("ss_hot fclk=20000000.0"))


# curves

def one_settle_run(folder, record, error_pct=None, startup_us=None):
    """A sign-off run of one settle record at tt and 20 MS/s, in a copy of the project, judged at the
    record's own figures unless told otherwise."""
    (folder / "project" / "signoff").mkdir(parents=True)
    (folder / "project" / "signoff" / "housebias.toml").write_text("")
    run = folder / "project" / "build" / "signoff" / "housebias"
    place = run / "spec" / "settle" / "tt_fclk_20000000.0"
    place.mkdir(parents=True)
    shutil.copy(record, place / "settle.raw")
    (place / "cells.spice").write_text("* hb_ota, extracted by Magic\n")
    figures = measure.settle(place)
    write_values(run, [f"settle_20M,tt fclk=20000000.0,{float(error_pct or figures['error_pct'])!r},%,schematic",
                       f"startup,tt fclk=20000000.0,{float(startup_us or figures['startup_us'])!r},us,schematic"])
    items = [{"name": name, "status": "pass"} for name in ("settle_20M", "startup", "startup_budget")]
    (run / "report.json").write_text(json.dumps({"verdict": "PASS", "figures": {}, "checks": {"spec": {"items": items}}}))
    (folder / "config.toml").write_text(
        "[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 1.8\ntemp = 27\n\n"
        "[[spec]]\nname = 'settle_20M'\nfigure = 'settle.error_pct'\nmax = 0.1\nat = {fclk = 20e6}\n\n"
        "[[spec]]\nname = 'startup'\nfigure = 'settle.startup_us'\nmax = 20\nat = {fclk = 20e6}\n\n"
        "[[spec]]\nname = 'startup_budget'\nfigure = 'settle.startup_us'\nmax = 16\nat = {fclk = 20e6}\n")
    return datasheet.SignoffRun(run, folder / "config.toml")


@pytest.mark.parametrize("case, final", [("settle_slow_rise", "+0.4"), ("settle_slow_fall", "-0.4")])
def test_the_worse_step_is_shown_in_either_order(cases, tmp_path, plt, case, final):
    folder, expected = cases
    text = "\n".join(datasheet.settling_section(one_settle_run(tmp_path, folder / case / "settle.raw"), plt, []))
    error = float(text.split("The error at the end of the normal phase is ")[1].split("%")[0])
    assert error == pytest.approx(max(expected[case]["error_rise_pct"], expected[case]["error_fall_pct"]), rel=0.02)
    assert f"at tt, 20 MS/s (row settle_20M, {final} V of Vod)" in text


def test_a_settle_record_that_was_not_the_one_judged_is_refused(cases, tmp_path, plt):
    folder, _ = cases
    run = one_settle_run(tmp_path, folder / "settle_slow_rise" / "settle.raw", error_pct=0.01)
    with pytest.raises(datasheet.DatasheetError, match="differs from values.csv's"):
        datasheet.settling_section(run, plt, [])


def test_the_start_up_of_a_known_tail_agrees_with_its_row(cases, tmp_path, plt):
    # judged at the case's known start-up, which the curve must meet within a period
    folder, expected = cases
    known = expected["settle_tau"]["startup_us"]
    run = one_settle_run(tmp_path / "known", folder / "settle_tau" / "settle.raw", startup_us=known)
    figures = []
    text = "\n".join(datasheet.startup_section(run, plt, figures))
    assert f"{known:.6g} us at tt, 20 MS/s (limit 20 us;" in text and "row startup_budget, is 16 us" in text
    assert [name for _, name, _ in figures] == ["datasheet_startup.png"]
    late = one_settle_run(tmp_path / "late", folder / "settle_tau" / "settle.raw",
                          startup_us=known + 3 * expected["settle_tau"]["period_us"])
    with pytest.raises(datasheet.DatasheetError, match="differs from values.csv's"):
        datasheet.startup_section(late, plt, [])


def two_pole_loop():
    """60 dB at DC, poles at 100 kHz and 300 MHz: unity where (1 + f^2 / 1e10) (1 + f^2 / 9e16) = 1e6,
    a quadratic in f^2, and a margin of 180 deg less both poles' phase there."""
    a, b, c = 1 / 9e26, 1 / 1e10 + 1 / 9e16, 1 - 1e6
    ugf = math.sqrt(-2 * c / (b + math.sqrt(b * b - 4 * a * c)))
    return ugf, 180 - math.degrees(math.atan(ugf / 1e5)) - math.degrees(math.atan(ugf / 3e8))


def loop_run(folder, pm_logged, pm_values):
    """A datasheet loop run of the two-pole loop, printing pm_logged and judged at pm_values."""
    run = folder / "loop" / "spec" / "loop" / "tt_fclk_20000000.0_temp_27"
    run.mkdir(parents=True)
    frequency = np.logspace(3, 10, 1401)
    loop = 1000 / ((1 + 1j * frequency / 1e5) * (1 + 1j * frequency / 3e8))
    data = np.column_stack([frequency, 20 * np.log10(np.abs(loop)), np.degrees(np.angle(loop))])
    raw.write(run / "loop_ac.raw", "AC Analysis", ["frequency", "tdb", "tph"], ["frequency", "decibel", "degree"], data)
    (run / "run.log").write_text(f"pm_deg = {pm_logged:.6f}\nugf_mhz = 97.0\ndc_gain_db = 60\n")
    (folder / "loop" / "spec" / "values.csv").write_text(HEADER + f"phase_margin,tt fclk=20000000.0 temp=27,{pm_values:.6f},deg,schematic\n")
    return folder / "loop"


def signed_off(margin):
    """The sign-off run as read_loop reads it: its typical corner and its phase margin at tt and 20 MS/s."""
    return SimpleNamespace(corners=[{"name": "tt", "temp": 27}],
                           values={"phase_margin": [{"where": "tt fclk=20000000.0", "value": margin}]})


def test_the_loop_gain_of_a_known_two_pole_loop(tmp_path):
    ugf, margin = two_pole_loop()
    assert 95e6 < ugf < 100e6 and 70 < margin < 75
    loop = datasheet.read_loop(loop_run(tmp_path, margin, margin), signed_off(margin + 0.3))
    assert loop["ugf"] == pytest.approx(ugf, rel=1e-3)
    assert loop["margin_deg"] == pytest.approx(margin, abs=0.05)
    assert loop["pm_signoff"] == margin + 0.3 and loop["ugf_mhz"] == 97.0 and loop["path"].name == "loop_ac.raw"


@pytest.mark.parametrize("logged, judged, offset, reason", [
    (0, -0.1, 0, "differs from values.csv's"),          # signoff did not accept the run's figure
    (1, 1, 1, "the curve's phase margin"),             # the printed margin is not the curve's
    (0, 0, 0.7, "not of the same design"),             # the sign-off run's margin is another design's
    (0, 0, -0.7, "not of the same design"),
])
def test_a_loop_run_that_disagrees_fails(tmp_path, logged, judged, offset, reason):
    _, margin = two_pole_loop()
    with pytest.raises(datasheet.DatasheetError, match=reason):
        datasheet.read_loop(loop_run(tmp_path, margin + logged, margin + judged), signed_off(margin + offset))


def test_the_spectrum_of_a_known_sine():
    # tests/cases/sine.txt: a coherent tone with its third harmonic 70 dB down
    times, values = np.loadtxt(ROOT / "tests" / "cases" / "sine.txt", skiprows=2, unpack=True)
    result = datasheet.spectrum(values, times[1] - times[0])
    assert len(values) == 256
    assert result["tone"] == pytest.approx(13 / 256 * 20e6)
    assert result["spur"] == pytest.approx(3 * 13 / 256 * 20e6)
    assert result["sfdr_db"] == pytest.approx(70.0, abs=0.2)


def test_a_missing_garbled_or_uneven_sine_record_fails(tmp_path):
    run = SimpleNamespace(folder=tmp_path, values={}, date="")
    record = tmp_path / "spec" / "model" / "tt_fclk_20000000.0" / "sine_record.txt"
    with pytest.raises(model.ModelError, match="cannot be read"):
        datasheet.spectrum_section(run, None, [], True)
    lines = (ROOT / "tests" / "cases" / "sine.txt").read_text().splitlines()[2:]
    record.parent.mkdir(parents=True)
    record.write_text("\n".join(lines[:40] + [lines[40].split()[0] + " 0.12.5"] + lines[41:]) + "\n")
    with pytest.raises(model.ModelError, match=":41:"):
        datasheet.spectrum_section(run, None, [], True)
    record.write_text("\n".join(lines[:100] + [f"{float(line.split()[0]) + 1e-9:.9e} {line.split()[1]}" for line in lines[100:110]]) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="not evenly spaced"):
        datasheet.spectrum_section(run, None, [], True)


# three speeds, and a run of two

CORNERS = {"tt": (1.0, 2e-9, 0.2e-6), "ss_hot": (0.86, 2.6e-9, 0.5e-6)}  # tail scale, settling tau at 20 MS/s, tail tau
MIRROR = 16.2


def tail_ua(corner, clock):
    """A tail 0.5% over proportional at 5 MS/s, so each corner's departure from its line is known."""
    return 160 * CORNERS[corner][0] * clock / 20e6 * (1 + 0.005 * (5e6 / clock - 0.25) / 0.75)


def speed_run(folder, clocks, slow=True):
    """A sign-off run of settle records at every clock and corner, in a copy of the project, with its
    configuration, the reference's IREF at tt and the slowest clock, and a datasheet run at 2.5 MS/s."""
    project = folder / "project"
    (project / "signoff").mkdir(parents=True)
    (project / "signoff" / "housebias.toml").write_text("")
    run = project / "build" / "signoff" / "housebias"
    speeds = {clock: f"{clock / 1e6:g}M" for clock in clocks}
    config = ["[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 1.8\ntemp = 27\n",
              "[[corner]]\nname = 'ss_hot'\nprocess = 'ss'\nvdd = 1.62\ntemp = 85\n"]
    config += [f"[[spec]]\nname = 'settle_{speed}'\nfigure = 'settle.error_pct'\nmax = 0.1\nat = {{fclk = {clock}}}\n"
               for clock, speed in speeds.items()]
    config += [f"[[spec]]\nname = '{name}'\nfigure = 'settle.startup_us'\nmax = {limit}\nat = {{fclk = {list(at)}}}\n"
               for name, limit, at in (("startup", 20, [c for c in clocks if c != 10e6]), ("startup_10M", 20, [c for c in clocks if c == 10e6]),
                                       ("startup_budget", 16, clocks)) if at]
    config += [f"[[spec]]\nname = 'tail_20M_{corner}'\nfigure = 'settle.itail_ua'\nat = {{fclk = 20e6}}\n"
               f"corners = ['{corner}']\nstretch = true\n" for corner in CORNERS]
    config += [f"[[spec]]\nname = '{name}'\nfigure = 'tail.{figure}'\nmin = 1.9\n"
               for name, figure in (("tail_ratio", "ratio"), ("tail_ratio_10M", "ratio_10")) if figure == "ratio" or 10e6 in clocks]
    (folder / "config.toml").write_text("\n".join(config))

    # settle at each corner and clock, read as signoff reads it
    lines = []
    for corner, (scale, tau, tail_tau) in CORNERS.items():
        for clock, speed in speeds.items():
            where = f"{corner} fclk={clock}"
            place = run / "spec" / "settle" / where.replace(" ", "_").replace("=", "_")
            place.mkdir(parents=True)
            make_cases.settle_case(place / "settle.raw", fclk=clock, tau_rise=tau * 20e6 / clock, tau_fall=tau * 20e6 / clock,
                                   itail=1e-6 * tail_ua(corner, clock), tail_tau=tail_tau)
            (place / "cells.spice").write_text("* hb_ota, extracted by Magic\n")
            figures = measure.settle(place)
            (place / "post.log").write_text("".join(f"{name} = {value!r}\n" for name, value in figures.items() if value is not None))
            lines += [f"settle_{speed},{where},{figures['error_pct']!r},%,schematic",
                      f"{'startup_10M' if clock == 10e6 else 'startup'},{where},{figures['startup_us']!r},us,schematic",
                      f"startup_budget,{where},{figures['startup_us']!r},us,schematic"]
            if clock == 20e6:
                lines.append(f"tail_20M_{corner},{where},{figures['itail_ua']!r},uA,schematic")
    write_values(run, lines)
    judged = ["tail_ratio", "startup", "startup_budget"] + (["tail_ratio_10M", "startup_10M"] if 10e6 in clocks else [])
    items = [{"name": name, "status": "pass"} for name in judged + [f"settle_{speed}" for speed in speeds.values()]]
    (run / "report.json").write_text(json.dumps({"verdict": "PASS", "figures": {}, "checks": {"spec": {"items": items}}}))

    # IREF of the reference alone at tt and the slowest clock, and the datasheet run at 2.5 MS/s
    reference = run / "spec" / "scref_loop" / f"tt_fclk_{min(clocks)}"
    reference.mkdir(parents=True)
    (reference / "run.log").write_text(f"iref_ua = {tail_ua('tt', min(clocks)) / MIRROR!r}\n")
    extra = project / "build" / "datasheet"
    (extra / "loop").mkdir(parents=True)
    if slow:
        slow_run(extra / "scref_2M5", iref_ua=1.25)
    return datasheet.SignoffRun(run, folder / "config.toml"), extra


def slow_run(folder, iref_ua, folder_name="tt_fclk_2500000.0_tramp_1e-06", judged=True):
    place = folder / "spec" / "scref_loop" / folder_name
    place.mkdir(parents=True)
    (place / "run.log").write_text(f"iref_ua = {iref_ua}\nripple_pct = 0.08\nstartup_us = 14\n")
    (place / "cells.spice").write_text("* hb_cbias, extracted by Magic\n")
    where = folder_name.replace("_fclk_", " fclk=").replace("_tramp_", " tramp=")
    write_values(folder, [f"ref_startup,{where},14.0,us,schematic"] if judged else [f"bias_ripple,{where},0.08,%,schematic"])


@pytest.fixture
def plt():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    yield pyplot
    pyplot.close("all")


def test_the_tail_of_three_speeds_lies_on_one_line_down_to_2_5_ms(tmp_path, plt):
    run, extra = speed_run(tmp_path, (20e6, 10e6, 5e6))
    figures = []
    text = "\n".join(datasheet.tail_section(run, datasheet.read_slow(extra), plt, figures))
    assert [name for _, name, _ in figures] == ["datasheet_tail.png"]
    assert "| corner | 5 MS/s (uA) | 10 MS/s (uA) | 20 MS/s (uA) | 20 over 5 MS/s | 20 over 10 MS/s |" in text
    tt = next(line for line in text.splitlines() if line.startswith("| tt |")).split(" | ")
    assert [float(value) for value in tt[1:4]] == pytest.approx([tail_ua("tt", clock) for clock in (5e6, 10e6, 20e6)], rel=2e-3)
    assert float(tt[4]) == pytest.approx(4 / 1.005, abs=2e-3) and float(tt[5]) == pytest.approx(2 / (1 + 0.005 / 3), abs=2e-3)
    assert tt[6] == "0.50%"
    assert "The tail bench judges tail_ratio and tail_ratio_10M." in text

    # IREF at 2.5 MS/s times the mirror's gain read from the run, not the nominal 16
    assert f"gain at tt and 5 MS/s in the sign-off run, {MIRROR:.4g}" in text
    assert f"a tail of {1.25 * MIRROR:.4g} uA" in text
    assert "build/datasheet/scref_2M5, " in figures[0][2] and "extracted layout" in figures[0][2]


def test_a_run_of_two_speeds_and_no_2_5_ms_point_says_so(tmp_path, plt):
    run, extra = speed_run(tmp_path, (20e6, 5e6), slow=False)
    assert datasheet.read_slow(extra) is None
    figures = []
    tail = "\n".join(datasheet.tail_section(run, None, plt, figures))
    assert "| corner | 5 MS/s (uA) | 20 MS/s (uA) | 20 over 5 MS/s | off the line |" in tail and "10 MS/s" not in tail
    assert "The point at 2.5 MS/s was not run" in tail
    settle = "\n".join(datasheet.settling_section(run, plt, figures))
    assert "row settle_20M" in settle and "row settle_5M" in settle and "10 MS/s" not in settle
    start_up = "\n".join(datasheet.startup_section(run, plt, figures))
    assert "of row startup." in start_up and "10 MS/s" not in start_up
    assert "at tt, 5 MS/s; " in start_up and "at tt, 20 MS/s; " in start_up


def test_settling_and_start_up_of_three_speeds(tmp_path, plt):
    run, _ = speed_run(tmp_path, (20e6, 10e6, 5e6))
    figures = []
    settle = "\n".join(datasheet.settling_section(run, plt, figures))
    for speed in ("20", "10", "5"):
        assert f"at ss_hot, {speed} MS/s (row settle_{speed}M" in settle
    start_up = "\n".join(datasheet.startup_section(run, plt, figures))
    assert "of rows startup and startup_10M." in start_up
    times = [part.split(" us at ")[1] for part in start_up.split(": ", 1)[1].split(" (limit")[0].split("; ")]
    assert times[:3] == ["tt, 5 MS/s", "tt, 10 MS/s", "tt, 20 MS/s"] and times[3].startswith("ss_hot")
    assert [name for _, name, _ in figures] == ["datasheet_settle.png", "datasheet_startup.png"]
    assert all("extracted layout" in what for _, _, what in figures)


def test_settling_against_amplitude_at_two_clocks(tmp_path, plt):
    from test_amplitude import record

    run, _ = speed_run(tmp_path, (20e6, 10e6, 5e6))
    config = tmp_path / "config.toml"
    config.write_text(config.read_text() + "\n[[spec]]\nname = 'settle_amplitude'\nfigure = 'vrefstep.error_max_pct'\n"
                      "max = 0.02\nat = {fclk = 20e6}\n\n[[spec]]\nname = 'settle_amplitude_10M'\n"
                      "figure = 'vrefstep.error_max_pct'\nat = {fclk = 10e6}\nstretch = true\n")
    lines = []
    for name, where, tau in (("settle_amplitude", "tt fclk=20000000.0", 3e-9), ("settle_amplitude_10M", "tt fclk=10000000.0", 3.3e-9)):
        folder = run.folder / "spec" / "vrefstep" / where.replace(" ", "_").replace("=", "_")
        folder.parent.mkdir(parents=True, exist_ok=True)
        record(folder, tau=tau)
        (folder / "cells.spice").write_text("* hb_ota, extracted by Magic\n")
        lines.append(f"{name},{where},{amplitude.amplitude(folder)['error_max_pct']!r},%,schematic")
    (run.folder / "spec" / "values.csv").write_text((run.folder / "spec" / "values.csv").read_text() + "\n".join(lines) + "\n")
    report = json.loads((run.folder / "report.json").read_text())
    report["checks"]["spec"]["items"].append({"name": "settle_amplitude", "status": "pass"})
    (run.folder / "report.json").write_text(json.dumps(report))

    figures = []
    text = "\n".join(datasheet.amplitude_section(datasheet.SignoffRun(run.folder, config), plt, figures))
    assert "bench vrefstep at 20 MS/s and 10 MS/s" in text
    assert ": vrefstep; extracted layout" in figures[0][2]
    assert "row settle_amplitude at 20 MS/s and settle_amplitude_10M at 10 MS/s" in text
    assert "| tt | 20 MS/s | " in text and "| tt | 10 MS/s | " in text


def test_the_datasheet_run_at_2_5_ms_must_be_one_settled_run(tmp_path):
    slow_run(tmp_path / "a" / "scref_2M5", iref_ua=1.25)
    found = datasheet.read_slow(tmp_path / "a")
    assert found["iref_ua"] == 1.25 and found["ripple_pct"] == 0.08
    slow_run(tmp_path / "b" / "scref_2M5", iref_ua=1.25, judged=False)
    with pytest.raises(datasheet.DatasheetError, match="no ref_startup value of its own"):
        datasheet.read_slow(tmp_path / "b")
    slow_run(tmp_path / "c" / "one", iref_ua=1.25)
    slow_run(tmp_path / "c" / "two", iref_ua=1.25, folder_name="tt_fclk_2500000.0")
    with pytest.raises(datasheet.DatasheetError, match="2 reference runs"):
        datasheet.read_slow(tmp_path / "c")
    # a run from a 10 ns ramp is not the one asked for
    slow_run(tmp_path / "d" / "scref_2M5", iref_ua=1.25, folder_name="tt_fclk_2500000.0_tramp_1e-08")
    assert datasheet.read_slow(tmp_path / "d") is None


def test_the_pins_and_function_follow_the_speed_code(tmp_path, monkeypatch):
    pins = "\n".join(datasheet.pins_section())
    assert "`housebias INP INN OUTP OUTN VCM VREF CLK CLKB SPD1 SPD0 VDDA VSST VDD VSS`" in pins
    assert "| SPD1 | in | speed code, high bit: SPD1 SPD0 is 1 0 at 20 MS/s, 0 1 at 10 MS/s and 0 0 at 5 MS/s" in pins
    assert "| SPD0 | in | speed code, low bit |" in pins
    function = "\n".join(datasheet.function_section(SimpleNamespace(clocks=[20e6, 10e6, 5e6])))
    assert "160 uA at 20 MS/s, 80 uA at 10 MS/s and 40 uA at 5 MS/s" in function
    assert "SPD1 SPD0 selects its RC filter: 1 0 for 20 MS/s, 0 1 for 10 MS/s and 0 0 for 5 MS/s" in function
    two = "\n".join(datasheet.function_section(SimpleNamespace(clocks=[20e6, 5e6])))
    assert "160 uA at 20 MS/s and 40 uA at 5 MS/s" in two

    # a top cell of other speed pins is not the one this datasheet describes
    (tmp_path / "design").mkdir()
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    for speed_pins in ("SPD", "SPD SPD0", ""):
        (tmp_path / "design" / "housebias.spice").write_text(
            f".subckt housebias INP INN OUTP OUTN VCM VREF CLK CLKB {speed_pins} VDDA VSST VDD VSS\n.ends\n")
        with pytest.raises(datasheet.DatasheetError, match="differ from the pins"):
            datasheet.pins_section()
    assert datasheet.listed(["5", "10", "20"], "or") == "5, 10 or 20" and datasheet.listed(["5"]) == "5"
