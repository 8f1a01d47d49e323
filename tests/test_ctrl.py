"""hbflow.ctrl and hbflow.ctrl_flow read their tools' output strictly: a missing report or line fails."""

import json

import pytest

from hbflow import ctrl, ctrl_flow

FIGURES = ctrl.BENCH["figures"]
FINISH = "logic/tb_ctrl.sv:280: $finish called at 863800000000 (1fs)"


def bench_output(*lines):
    return "\n".join(lines) + "\n"


def test_bench_output_is_read():
    text = bench_output("failure: 70600.1 ns: speed moved while ready was high", "samples = 3885",
                        "error_max_pct = 0.000010", "failures = 1", FINISH)
    assert ctrl.parse(text, FIGURES) == {"samples": 3885, "error_max_pct": 1e-5, "failures": 1}


@pytest.mark.parametrize("text", [
    bench_output("samples = 3885", "error_max_pct = 0.1", FINISH),
    bench_output("samples = 3885", "error_max_pct = 0.1", "failures = 0", "failures = 0", FINISH),
    bench_output("samples = 3885", "error_max_pct = 0.1", "failures = 0.5", FINISH),
    bench_output("samples = 3885", "error_max_pct = 0.1", "failures = 0", "VVP ERROR: operand width mismatch"),
    bench_output("samples = 3885", "error_max_pct = 0.1", "failures = 0", "settled = 3"),
    "",
], ids=["missing", "twice", "not an integer", "vvp error", "unknown figure", "empty"])
def test_bench_output_that_cannot_be_read_fails(text):
    with pytest.raises(ctrl.BenchError):
        ctrl.parse(text, FIGURES)


def test_reset_output_is_read():
    assert ctrl.parse(bench_output("reset_unknowns = 0", FINISH), ctrl.RESET_BENCH["figures"]) == {"reset_unknowns": 0}


ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 17.
[INFO DRT-0199]   Number of violations = 0.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 3 pin violations.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
"""

LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories><category><name>m1.1</name></category></categories>
 <cells><cell><name>hb_ctrl</name></cell></cells>
 <items>{}</items>
</report-database>
"""

ITEM = "<item><category>'m1.1'</category><cell>hb_ctrl</cell><values><value>box: (0,0;1,1)</value></values></item>"

STA_REPORT = """Startpoint: speed_req[1] (input port clocked by clkb)
                                 9.3846   slack (MET)
worst slack max 9.3846
worst slack min 0.1957
"""


def test_route_log_gives_the_last_counts(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text(ROUTE_LOG)
    assert ctrl_flow.route_violations(log) == (0, 0)


@pytest.mark.parametrize("drop", ["DRT-0199", "ANT-0002"])
def test_route_log_without_a_count_fails(tmp_path, drop):
    log = tmp_path / "5_2_route.log"
    log.write_text("".join(line + "\n" for line in ROUTE_LOG.splitlines() if drop not in line))
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.route_violations(log)


def test_missing_reports_fail(tmp_path):
    for reader in (ctrl_flow.route_violations, ctrl_flow.drc_items, ctrl_flow.drv_count, ctrl_flow.slacks):
        with pytest.raises(ctrl_flow.FlowError, match="not found"):
            reader(tmp_path / "absent")


def test_drc_items_are_counted(tmp_path):
    lyrdb = tmp_path / "6_drc.lyrdb"
    lyrdb.write_text(LYRDB.format(ITEM * 2))
    assert ctrl_flow.drc_items(lyrdb) == 2
    lyrdb.write_text(LYRDB.format(""))
    assert ctrl_flow.drc_items(lyrdb) == 0


def test_truncated_drc_database_fails(tmp_path):
    lyrdb = tmp_path / "6_drc.lyrdb"
    lyrdb.write_text(LYRDB.format(ITEM)[:-40])
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.drc_items(lyrdb)


def test_drv_counts_add_up_and_a_missing_one_fails(tmp_path):
    metrics = tmp_path / "6_report.json"
    values = {f"finish__timing__drv__{name}": 1 for name in ctrl_flow.DRV}
    metrics.write_text(json.dumps(values))
    assert ctrl_flow.drv_count(metrics) == 3
    del values["finish__timing__drv__max_cap"]
    metrics.write_text(json.dumps(values))
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.drv_count(metrics)


def test_slacks_are_read(tmp_path):
    report = tmp_path / "sta.rpt"
    report.write_text(STA_REPORT)
    assert ctrl_flow.slacks(report) == (9.3846, 0.1957)


@pytest.mark.parametrize("text", [
    STA_REPORT.replace("worst slack min 0.1957\n", ""),
    STA_REPORT.replace("0.1957", "INF"),
    STA_REPORT.replace("0.1957", "n/a"),
    STA_REPORT + "worst slack max 1.0\n",
    "Warning: There is 1 unconstrained endpoint.\n" + STA_REPORT,
], ids=["missing", "nothing timed", "not a number", "twice", "check_setup"])
def test_slack_report_that_cannot_be_read_fails(tmp_path, text):
    report = tmp_path / "sta.rpt"
    report.write_text(text)
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.slacks(report)
