"""Figures of the flow script, on made-up reports."""

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def test_bench_summary():
    text = "workload  7 results\nfailures = 2\nunknown_outputs = 5\n"
    assert flow.bench_figures(text, "bench") == {"failures": 2, "unknown_outputs": 5}
    for garbled in ("", "failures = 0\n", "unknown_outputs = 0\nfailures = 0\n",
                    "failures = 0\nunknown_outputs = -1\n", "failures = 0\nunknown_outputs = 0\nFAIL x\n"):
        with pytest.raises(flow.FlowError):
            flow.bench_figures(garbled, "bench")


def test_worst_slack_in_both_orders():
    slow_first = {"slow": {"setup": 3.0, "hold": 0.4}, "fast": {"setup": 5.0, "hold": 0.1}}
    fast_first = dict(reversed(list(slow_first.items())))
    for corners in (slow_first, fast_first):
        assert flow.worst(corners, "setup") == 3.0
        assert flow.worst(corners, "hold") == 0.1
    assert flow.worst({"slow": {"setup": -0.2}, "fast": {"setup": 0.3}}, "setup") == -0.2
    with pytest.raises(flow.FlowError):
        flow.worst({}, "setup")


def test_route_violations(tmp_path):
    report = tmp_path / "5_2_route.json"
    report.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 182,
                                  "detailedroute__route__drc_errors": 3}))
    assert flow.route_violations(report) == 3
    report.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 0}))
    with pytest.raises(flow.FlowError):
        flow.route_violations(report)
    report.write_text("{")
    with pytest.raises(ValueError):
        flow.route_violations(report)
    with pytest.raises(OSError):
        flow.route_violations(tmp_path / "missing.json")


def test_supply_current():
    assert flow.supply_ua(18.0e-6) == pytest.approx(10.0)
