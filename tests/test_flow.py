import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

specification = importlib.util.spec_from_file_location("flow", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(specification)
specification.loader.exec_module(flow)


def read(name):
    return flow.read_corner_report((CASES / name).read_text())


def test_slow_corner_worse():
    figures = read("flow_slow_worse.rpt")
    assert figures["setup_slack_ns"] == pytest.approx(-1.25)
    assert figures["hold_slack_ns"] == pytest.approx(0.1016)
    assert figures["route_violations"] == 3


def test_fast_corner_worse():
    figures = read("flow_fast_worse.rpt")
    assert figures["setup_slack_ns"] == pytest.approx(64.0)
    assert figures["hold_slack_ns"] == pytest.approx(-0.042)
    assert figures["route_violations"] == 0


@pytest.mark.parametrize("name", ["flow_one_corner.rpt", "flow_nan.rpt", "flow_no_marker.rpt"])
def test_incomplete_report_fails(name):
    with pytest.raises(flow.FlowError):
        read(name)


def test_empty_report_fails():
    with pytest.raises(flow.FlowError):
        flow.read_corner_report("")


def test_repeated_slack_fails():
    text = (CASES / "flow_fast_worse.rpt").read_text() + "fast hold 0.2000 ns\n"
    with pytest.raises(flow.FlowError):
        flow.read_corner_report(text)


def test_missing_flow_home_fails(monkeypatch):
    monkeypatch.setenv("FLOW_HOME", "/nonexistent")
    assert flow.main() != 0
