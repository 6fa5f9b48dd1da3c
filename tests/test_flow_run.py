import importlib.util
import json
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "flow")

spec = importlib.util.spec_from_file_location("flow_run", os.path.join(ROOT, "flow", "run.py"))
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def case(name):
    return flow_run.Path(CASES, name)


def reordered(tmp_path, name):
    checks = json.loads(case(name).read_text())["checks"]
    path = tmp_path / name
    path.write_text(json.dumps({"checks": checks[::-1]}))
    return path


def test_latest_select_arrival():
    arrival, endpoint, start = flow_run.worst_arrival(case("rd_sel_slow.json"), "rd_sel", 3)
    assert arrival == pytest.approx(2.125)
    assert (endpoint, start) == ("rd_sel[0]", "pd")


def test_latest_select_arrival_in_either_order(tmp_path):
    arrival, endpoint, _ = flow_run.worst_arrival(reordered(tmp_path, "rd_sel_slow.json"), "rd_sel", 3)
    assert arrival == pytest.approx(2.125)
    assert endpoint == "rd_sel[0]"


def test_untimed_bit_fails():
    with pytest.raises(flow_run.FlowError):
        flow_run.worst_arrival(case("rd_sel_slow.json"), "rd_sel", 4)


def test_wrong_port_fails():
    with pytest.raises(flow_run.FlowError):
        flow_run.worst_arrival(case("rd_sel_slow.json"), "wr_sel", 3)


def test_falling_edge_launch_counts_from_the_falling_edge(tmp_path):
    report = json.loads(case("rd_sel_slow.json").read_text())
    report["checks"][0]["source_clock_edge"] = "fall"
    report["checks"][0]["data_arrival_time"] = 22.6e-9
    path = tmp_path / "fall.json"
    path.write_text(json.dumps(report))
    arrival, endpoint, _ = flow_run.worst_arrival(path, "rd_sel", 3)
    assert arrival == pytest.approx(2.6)
    assert endpoint == "rd_sel[3]"


def test_launch_from_another_clock_fails(tmp_path):
    report = json.loads(case("rd_sel_slow.json").read_text())
    report["checks"][1]["source_clock"] = "next_clk"
    path = tmp_path / "other.json"
    path.write_text(json.dumps(report))
    with pytest.raises(flow_run.FlowError):
        flow_run.worst_arrival(path, "rd_sel", 3)


def test_period_of_the_final_sdc(tmp_path):
    (tmp_path / "6_final.sdc").write_text("create_clock -name clk -period 40.0000 [get_ports {clk}]\n")
    flow_run.check_period(tmp_path)
    (tmp_path / "6_final.sdc").write_text("create_clock -name clk -period 20.0000 [get_ports {clk}]\n")
    with pytest.raises(flow_run.FlowError):
        flow_run.check_period(tmp_path)


def test_sdo_slack():
    slack, start = flow_run.sdo_slack(case("sdo_slow_min.json"))
    assert slack == pytest.approx(19.8)
    assert start.startswith("sdo_q")


def test_sdo_against_own_clock_fails(tmp_path):
    report = json.loads(case("sdo_slow_min.json").read_text())
    report["checks"][0]["target_clock"] = "clk"
    path = tmp_path / "own.json"
    path.write_text(json.dumps(report))
    with pytest.raises(flow_run.FlowError):
        flow_run.sdo_slack(path)


@pytest.mark.parametrize("name", ["garbled.json", "absent.json"])
def test_garbled_or_missing_report_fails(name):
    with pytest.raises(flow_run.FlowError):
        flow_run.worst_arrival(case(name), "rd_sel", 3)
    with pytest.raises(flow_run.FlowError):
        flow_run.sdo_slack(case(name))


def test_empty_report_fails(tmp_path):
    path = tmp_path / "empty.json"
    path.write_text('{"checks": []}')
    with pytest.raises(flow_run.FlowError):
        flow_run.worst_arrival(path, "rd_sel", 3)
