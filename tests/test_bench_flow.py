# ------------------------------------------------------------------
# test_bench_flow.py  Tests of the flow bench's readers
# ------------------------------------------------------------------
import json

import pytest

from sevdel import bench_flow


def metrics(tmp_path, **values):
    (tmp_path / "5_2_route.json").write_text(json.dumps(values))
    return tmp_path


def test_violations_add_drc_and_antenna(tmp_path):
    logs = metrics(tmp_path, detailedroute__route__drc_errors=3,
                   detailedroute__antenna__violating__nets=2)
    assert bench_flow.route_violations(logs) == 5


def test_missing_metric_or_file_fails(tmp_path):
    with pytest.raises(RuntimeError):
        bench_flow.route_violations(tmp_path)
    logs = metrics(tmp_path, detailedroute__route__drc_errors=0)
    with pytest.raises(RuntimeError, match="antenna"):
        bench_flow.route_violations(logs)


@pytest.mark.parametrize("slacks", [[(33.0, 0.6), (40.0, -0.1)], [(40.0, -0.1), (33.0, 0.6)]])
def test_worst_slack_in_both_orders(slacks):
    assert bench_flow.worst(slacks) == (33.0, -0.1)


def test_no_corner_fails():
    with pytest.raises(ValueError):
        bench_flow.worst([])


def test_flow_environment_drops_the_callers_make_settings():
    caller = {"PATH": "/usr/bin", "MAKEFLAGS": "-j3 --jobserver-auth=fifo:/tmp/x",
              "MFLAGS": "-j3", "MAKELEVEL": "1", "MAKEOVERRIDES": "", "TMPDIR": "/var/tmp"}
    environment = bench_flow.flow_environment(caller)
    assert not {"MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"} & environment.keys()
    assert environment["PATH"] == "/usr/bin"
    assert environment["TMPDIR"] == "/tmp"
    assert "MAKEFLAGS" in caller
