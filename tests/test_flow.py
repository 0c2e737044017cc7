"""Readers of the flow bench: routing counts and per-corner slacks, without running the flow."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402

CASES = ROOT / "tests" / "cases"


def timing_text():
    return (CASES / "flow_timing_slow.txt").read_text()


# timing
def test_slow_corner_known_answer():
    # the report's only path is a violated one, so its slack line must not be taken for the worst
    slacks = flow.read_timing_report(timing_text())
    assert slacks == {"setup": pytest.approx(-0.1632), "hold": pytest.approx(0.2050)}


@pytest.mark.parametrize("setup, hold", [((-0.16, 1.54), (0.21, 0.09)), ((1.54, -0.16), (0.09, 0.21))])
def test_worst_corner_is_taken_in_either_order(setup, hold):
    by_corner = {corner: {"setup": setup[k], "hold": hold[k]} for k, corner in enumerate(flow.CORNERS)}
    assert flow.worst_slacks(by_corner) == {"setup": -0.16, "hold": 0.09}


def test_missing_corner_fails():
    with pytest.raises(ValueError):
        flow.worst_slacks({"slow": {"setup": 1.0, "hold": 0.1}})


def test_missing_slack_line_fails():
    for line in ("worst slack max -0.1632", "worst slack min 0.2050"):
        with pytest.raises(ValueError):
            flow.read_timing_report(timing_text().replace(line, ""))


@pytest.mark.parametrize("bad", ["worst slack max INF", "worst slack max -0.16ns", "worst slack max nan"])
def test_garbled_slack_fails(bad):
    with pytest.raises(ValueError):
        flow.read_timing_report(timing_text().replace("worst slack max -0.1632", bad))


def test_repeated_slack_line_fails():
    with pytest.raises(ValueError):
        flow.read_timing_report(timing_text() + "worst slack min 0.5000\n")


def test_timing_without_parasitics_fails():
    text = timing_text()
    with pytest.raises(ValueError):
        flow.read_timing_report(text.replace("loaded nets without parasitics 0", "loaded nets without parasitics 237"))
    with pytest.raises(ValueError):
        flow.read_timing_report(text.replace("loaded nets without parasitics 0\n", ""))


# routing
def test_route_known_answer():
    report = (CASES / "flow_route_drc.rpt").read_text()
    assert flow.count_drc_report(report) == 3
    assert flow.route_violations(report, (CASES / "flow_route.json").read_text()) == (3, 1)


def test_clean_route_has_an_empty_report():
    metrics = (CASES / "flow_route.json").read_text().replace('errors": 3', 'errors": 0')
    assert flow.route_violations("", metrics) == (0, 1)


def test_garbled_drc_report_fails():
    report = (CASES / "flow_route_drc.rpt").read_text()
    with pytest.raises(ValueError):
        flow.count_drc_report(report.replace("violation type:", "violation:", 1))
    with pytest.raises(ValueError):
        flow.count_drc_report(report.rsplit("\tbbox", 1)[0])


def test_report_and_metrics_that_disagree_fail():
    report = (CASES / "flow_route_drc.rpt").read_text()
    metrics = (CASES / "flow_route.json").read_text().replace('errors": 3', 'errors": 2')
    with pytest.raises(ValueError):
        flow.route_violations(report, metrics)


@pytest.mark.parametrize("key", flow.ROUTE_METRICS)
def test_missing_route_metric_fails(key):
    metrics = (CASES / "flow_route.json").read_text().replace(key + '"', key + '_old"')
    with pytest.raises(ValueError):
        flow.read_route_metrics(metrics)


def test_unreadable_route_metrics_fail():
    with pytest.raises(ValueError):
        flow.read_route_metrics("{\"detailedroute__route__drc_errors\": 0,")
    with pytest.raises(ValueError):
        flow.read_route_metrics('{"detailedroute__route__drc_errors": "0", '
                                '"detailedroute__antenna__violating__nets": 0}')


# bench
def test_missing_drc_report_withholds_its_figure(tmp_path, monkeypatch, capsys):
    def fake_flow(run, cores):
        logs = flow.stage_folder(run, "logs")
        logs.mkdir(parents=True)
        (logs / "5_2_route.json").write_text((CASES / "flow_route.json").read_text())
        return 1.0

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow, "run_flow", fake_flow)
    monkeypatch.setattr(flow, "time_corner", lambda run, corner: flow.read_timing_report(timing_text()))
    assert flow.main([]) == 1
    printed = capsys.readouterr()
    assert "route_violations" not in printed.out
    assert "5_route_drc.rpt" in printed.err
    assert "setup_slack_ns = -0.163" in printed.out
