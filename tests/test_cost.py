"""hbflow.cost: run times from the logs' lives, the checks' times, and refusals."""

import json
import os
import subprocess

import pytest

from hbflow import cost


def aged(path, seconds, text="x\n"):
    """A file whose last write lies the given seconds after its creation."""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    born = int(subprocess.run(["stat", "-c", "%W", str(path)], capture_output=True, text=True, check=True).stdout)
    os.utime(path, (born, born + seconds))
    return path


def build_folder(tmp_path, started=1_000_000, ended=1_002_100):
    build = tmp_path / "build"
    build.mkdir()
    (build / "ci_times").write_text(f"started {started}\nended {ended}\n")
    for name in cost.CONFIGS:
        folder = build / "signoff" / name
        folder.mkdir(parents=True)
        checks = {"spec": {"status": "pass", "seconds": 1500.0}, "lock": {"status": "pass", "seconds": 0.2}}
        (folder / "report.json").write_text(json.dumps({"checks": checks}))
    spec = build / "signoff" / "housebias" / "spec"
    aged(spec / "settle" / "tt_fclk_20000000.0" / "run.log", 240)
    aged(spec / "settle" / "tt_fclk_20000000.0" / "post.log", 6)
    aged(spec / "settle" / "ss_cold_fclk_20000000.0" / "run.log", 120)
    aged(spec / "model" / "tt_fclk_20000000.0" / "command.log", 300)
    aged(build / "signoff" / "housebias" / "faults" / "hb_bsw_boot" / "run" / "spec" / "bsw" / "tt" / "run.log", 60)
    return build


def row(text, *cells):
    return next(line for line in text.splitlines() if line.startswith("| " + " | ".join(cells) + " |"))


def test_run_times_add_up_by_bench_and_check(tmp_path):
    text = cost.table(build_folder(tmp_path))
    assert "35.0 minutes of wall time" in text
    assert row(text, "housebias", "spec", "settle") == "| housebias | spec | settle | 2 | 6.1 | 4.1 |"
    assert row(text, "housebias", "spec", "model") == "| housebias | spec | model | 1 | 5.0 | 5.0 |"
    assert row(text, "housebias", "faults hb_bsw_boot", "bsw") == "| housebias | faults hb_bsw_boot | bsw | 1 | 1.0 | 1.0 |"
    assert row(text, "all") == "| all | | | | 12.1 | |"
    assert row(text, "hb_ota", "spec", "pass") == "| hb_ota | spec | pass | 25.0 |"
    assert "| lock |" not in text


def test_the_longest_bench_comes_first(tmp_path):
    text = cost.table(build_folder(tmp_path))
    benches = [line.split(" | ")[2] for line in text.splitlines() if line.startswith("| housebias | ") and line.count("|") == 7]
    assert benches == ["settle", "model", "bsw"]


@pytest.mark.parametrize("stamps", ["started 1000000\n", "started 1000000\nended soon\n", ""])
def test_a_missing_or_garbled_stamp_fails(tmp_path, stamps):
    build = build_folder(tmp_path)
    (build / "ci_times").write_text(stamps)
    with pytest.raises(cost.CostError):
        cost.table(build)


@pytest.mark.parametrize("report", [None, "{}", '{"checks": {"spec": {"status": "pass"}}}', '{"checks": {}}'])
def test_a_missing_or_garbled_report_fails(tmp_path, report):
    build = build_folder(tmp_path)
    path = build / "signoff" / "hb_cmfb" / "report.json"
    if report is None:
        path.unlink()
    else:
        path.write_text(report)
    with pytest.raises(cost.CostError):
        cost.table(build)
