# ============================================================================
# test_flow_report.py   figures of the sequencer's flow reports
# ============================================================================

import json
import shutil
from pathlib import Path

import pytest

from ammeter import flow_report
from ammeter.readings import ReadingError

CASE = Path(__file__).parent / "cases" / "flow"


@pytest.fixture
def run(tmp_path):
    for name in ("5_2_route.json", "5_route_drc.rpt", "6_finish.rpt", "6_report.json"):
        shutil.copy(CASE / name, tmp_path / name)
    return tmp_path


def edit_json(path, **changes):
    metrics = json.loads(path.read_text())
    metrics.update(changes)
    path.write_text(json.dumps(metrics))


def test_clean_run():
    values = flow_report.figures(CASE, CASE)
    assert values["violations"] == 0
    assert values["setup_slack_ns"] == pytest.approx(795.48)
    assert values["hold_slack_ns"] == pytest.approx(0.105757)


def test_power_of_each_corner():
    values = flow_report.figures(CASE, CASE)
    assert values["leakage_slow_nw"] == pytest.approx(931)
    assert values["power_slow_uw"] == pytest.approx(2.51)
    assert values["power_fast_uw"] == pytest.approx(2.34)
    assert "leakage_fast_nw" not in values


def test_power_table_by_corner():
    power = flow_report.power_by_corner(CASE / "6_finish.rpt")
    assert power["slow"] == pytest.approx((9.31e-07, 2.51e-06))
    assert power["fast"] == pytest.approx((1.94e-08, 2.34e-06))


def test_router_markers_count(run):
    shutil.copy(CASE / "5_route_drc_markers.rpt", run / "5_route_drc.rpt")
    assert flow_report.figures(run, run)["violations"] == 3


def test_router_count_wins_when_larger(run):
    edit_json(run / "5_2_route.json", detailedroute__route__drc_errors=5)
    assert flow_report.figures(run, run)["violations"] == 5


def test_every_kind_of_violation_adds(run):
    shutil.copy(CASE / "5_route_drc_markers.rpt", run / "5_route_drc.rpt")
    edit_json(run / "5_2_route.json", detailedroute__antenna__violating__nets=1)
    edit_json(run / "6_report.json", finish__timing__drv__max_slew=2,
              finish__timing__drv__max_cap=4, finish__timing__drv__max_fanout=8,
              finish__timing__drv__setup_violation_count=16,
              finish__timing__drv__hold_violation_count=32)
    assert flow_report.figures(run, run)["violations"] == 3 + 1 + 2 + 4 + 8 + 16 + 32


def test_negative_slack_keeps_its_sign(run):
    edit_json(run / "6_report.json", finish__timing__hold__ws=-0.042,
              finish__timing__setup__ws=-1.5)
    values = flow_report.figures(run, run)
    assert values["hold_slack_ns"] == pytest.approx(-0.042)
    assert values["setup_slack_ns"] == pytest.approx(-1.5)


def test_main_prints_figures(capsys):
    assert flow_report.main([str(CASE), str(CASE)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "violations = 0" in lines
    assert "hold_slack_ns = 0.1058" in lines


@pytest.mark.parametrize("name", ["5_2_route.json", "5_route_drc.rpt", "6_finish.rpt",
                                  "6_report.json"])
def test_missing_report_fails(run, name, capsys):
    (run / name).unlink()
    with pytest.raises(ReadingError):
        flow_report.figures(run, run)
    assert flow_report.main([str(run), str(run)]) == 1


def test_garbled_json_fails(run):
    text = (run / "6_report.json").read_text()
    (run / "6_report.json").write_text(text[: len(text) // 2])
    with pytest.raises(ReadingError):
        flow_report.figures(run, run)


@pytest.mark.parametrize("key", ["finish__timing__hold__ws", "finish__timing__drv__max_cap"])
def test_missing_metric_fails(run, key):
    metrics = json.loads((run / "6_report.json").read_text())
    del metrics[key]
    (run / "6_report.json").write_text(json.dumps(metrics))
    with pytest.raises(ReadingError):
        flow_report.figures(run, run)


@pytest.mark.parametrize("value", ["0", None, 1.5, -1, float("nan")])
def test_count_that_is_not_a_count_fails(run, value):
    edit_json(run / "6_report.json", finish__timing__drv__max_slew=value)
    with pytest.raises(ReadingError):
        flow_report.figures(run, run)


def test_power_without_fast_corner_fails(run):
    text = (run / "6_finish.rpt").read_text()
    (run / "6_finish.rpt").write_text(text[: text.index("Corner: fast")])
    with pytest.raises(ReadingError, match="fast"):
        flow_report.figures(run, run)


def test_garbled_power_row_fails(run):
    text = (run / "6_finish.rpt").read_text()
    (run / "6_finish.rpt").write_text(text.replace("9.31e-07", "n/a", 1))
    with pytest.raises(ReadingError, match="slow"):
        flow_report.figures(run, run)
