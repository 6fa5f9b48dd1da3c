#!/usr/bin/env python3
"""A sequencer through the stock OpenROAD flow on sky130hd, and its violations and slack.

Runs the channel's sequencer, or with the argument "group" the nine-channel group's.
"""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORES = 2
CORNERS = ("slow", "fast")
DESIGNS = {
    "channel": ("sequencer", ROOT / "flow" / "config.mk", ROOT / "build" / "flow"),
    "group": ("group_sequencer", ROOT / "flow" / "group.mk", ROOT / "build" / "flow_group"),
}
# select ports of the group and their bit counts
SELECTS = {"rd_sel": 72, "wr_sel": 8}
# The sequencers' clk period. The selects leave on the falling edge, and their delay is counted
# from it.
PERIOD_NS = 40.0
EDGE_TIME = {"rise": 0.0, "fall": PERIOD_NS / 2}
DERATE = {"-early": 0.95, "-late": 1.05}
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def read_text(path):
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    return path.read_text()


def read_metric(path, key):
    try:
        value = json.loads(read_text(path))[key]
    except (ValueError, KeyError):
        raise FlowError(f"{path}: no metric {key}")
    if not isinstance(value, (int, float)):
        raise FlowError(f"{path}: metric {key} is {value!r}, not a number")
    return value


def last_match(pattern, text, where):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise FlowError(f"{where}: no line matches {pattern!r}")
    return found[-1]


def run_flow(config, work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME is unset or holds no flow Makefile")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is unset")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={config}", f"WORK_HOME={work}",
               f"NUM_CORES={CORES}", "FLOW_VARIANT=base"]
    log = work / "flow.log"
    started = time.time()
    with open(log, "w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                                cwd=work).returncode
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {time.time() - started:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU, "
          f"log in {log}")
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-25:]
        # no "name = number" in what this prints, so that a failure is never read as a figure
        print("\n".join(line.replace("=", ":") for line in tail), file=sys.stderr)
        raise FlowError(f"the flow failed with status {status}, see {log}")
    written = written_since(Path(flow_home), started)
    if written:
        raise FlowError(f"the flow wrote under FLOW_HOME: {', '.join(written[:5])}")


def written_since(top, started):
    found = []
    for folder, _, files in os.walk(top):
        for name in files:
            path = Path(folder, name)
            if path.lstat().st_mtime >= started:
                found.append(str(path))
    return found


def router_markers(reports, logs):
    """DRC markers of the final detailed-routing report, checked against the router's own count."""
    path = reports / "5_route_drc.rpt"
    text = read_text(path)
    markers = len(re.findall(r"^violation type:", text, re.MULTILINE))
    if text.strip() and not markers:
        raise FlowError(f"{path}: holds lines but no 'violation type:' marker")
    logged = int(last_match(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.",
                            read_text(logs / "5_2_route.log"), logs / "5_2_route.log"))
    metric = read_metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    if not markers == logged == metric:
        raise FlowError(f"router markers disagree: {markers} in {path}, {logged} in the log, "
                        f"{metric} in the metrics")
    return markers


def antenna_violations(reports, logs):
    """Nets that break the antenna rule, from the route stage's last check_antennas."""
    path = reports / "drt_antennas.log"
    text = read_text(path)
    nets = int(last_match(r"^\[INFO ANT-0002\] Found (\d+) net violations\.",
                          read_text(logs / "5_2_route.log"), logs / "5_2_route.log"))
    metric = read_metric(logs / "5_2_route.json", "detailedroute__antenna__violating__nets")
    if nets != metric:
        raise FlowError(f"antenna violations disagree: {nets} in the log, {metric} in the metrics")
    if (nets == 0) != (not text.strip()):
        raise FlowError(f"{path} does not match the {nets} net violations that "
                        "check_antennas logged")
    return nets


def final_figures(reports, logs):
    """Worst slack at each corner and the unrouted nets, from the final stage's report."""
    path = reports / "6_seq_flow.rpt"
    slack = {}
    unrouted = None
    side = None
    for line in read_text(path).splitlines():
        if not line.strip() or line.startswith("---") or re.match(r"^Group\s+Slack$", line):
            continue
        heading = re.match(r"^corner (\w+) (setup|hold)$", line)
        group = re.match(rf"^(.*\S)\s+({NUMBER})$", line)
        count = re.match(r"^unrouted nets (\d+) of (\d+)$", line)
        if heading:
            side = heading.groups()
            slack.setdefault(side, [])
        elif count:
            unrouted, nets = map(int, count.groups())
            if nets == 0:
                raise FlowError(f"{path}: no signal nets found")
            side = None
        elif group and side:
            slack[side].append(float(group.group(2)))
        else:
            raise FlowError(f"{path}: can't read the line {line!r}")
    for corner in CORNERS:
        for name in ("setup", "hold"):
            if not slack.get((corner, name)):
                raise FlowError(f"{path}: no {name} paths at the {corner} corner")
    if unrouted is None:
        raise FlowError(f"{path}: no count of unrouted nets")
    worst = {name: min(min(slack[(corner, name)]) for corner in CORNERS)
             for name in ("setup", "hold")}
    for name in worst:
        metric = read_metric(logs / "6_report.json", f"finish__timing__{name}__ws")
        if abs(metric - worst[name]) > 0.001:
            raise FlowError(f"worst {name} slack {worst[name]} from {path} differs from the "
                            f"flow's metric {metric}")
    for corner in CORNERS:
        print(f"{corner}: setup {min(slack[(corner, 'setup')]):.4f} ns, "
              f"hold {min(slack[(corner, 'hold')]):.4f} ns")
    return worst["setup"], worst["hold"], unrouted


def check_derate(results):
    """The final SDC must still carry the 5% derate, early and late."""
    path = results / "6_final.sdc"
    lines = re.findall(r"^set_timing_derate\b(.*)$", read_text(path), re.MULTILINE)
    if not lines:
        raise FlowError(f"{path}: no set_timing_derate")
    for line in lines:
        words = line.split()
        side = [word for word in words if word in DERATE]
        value = float(words[-1]) if re.fullmatch(NUMBER, words[-1]) else None
        if len(side) != 1 or value != DERATE[side[0]]:
            raise FlowError(f"{path}: derate line 'set_timing_derate{line}' is not the 5% derate")
    for side in DERATE:
        if not any(side in line.split() for line in lines):
            raise FlowError(f"{path}: no {side} derate")


def check_period(results):
    """The final SDC's clk must have the period that the select delays are counted with."""
    path = results / "6_final.sdc"
    periods = re.findall(rf"^create_clock -name clk -period ({NUMBER})\b", read_text(path),
                         re.MULTILINE)
    if len(periods) != 1 or float(periods[0]) != PERIOD_NS:
        raise FlowError(f"{path}: clk period {periods} is not {PERIOD_NS} ns")


def read_paths(path):
    """The paths of one report_checks -format json report."""
    try:
        checks = json.loads(read_text(path))["checks"]
    except (ValueError, KeyError, TypeError):
        raise FlowError(f"{path}: not a report_checks json report")
    if not isinstance(checks, list) or not checks:
        raise FlowError(f"{path}: no paths")
    return checks


def path_number(check, key, path):
    value = check.get(key) if isinstance(check, dict) else None
    if not isinstance(value, (int, float)):
        raise FlowError(f"{path}: a path has no {key}")
    return value * 1e9


def worst_arrival(path, port, bits):
    """Latest arrival at any bit of a select port, in ns after the clk edge that launches it."""
    worst = None
    endpoints = set()
    for check in read_paths(path):
        endpoint = check.get("endpoint", "")
        if not re.fullmatch(rf"{port}\[\d+\]", endpoint):
            raise FlowError(f"{path}: path to {endpoint!r}, not to {port}")
        edge = check.get("source_clock_edge")
        if check.get("source_clock") != "clk" or edge not in EDGE_TIME:
            raise FlowError(f"{path}: the path to {endpoint} does not start at a clk edge")
        arrival = path_number(check, "data_arrival_time", path) - EDGE_TIME[edge]
        endpoints.add(endpoint)
        if worst is None or arrival > worst[0]:
            worst = (arrival, endpoint, check.get("startpoint", "?"))
    if len(endpoints) != bits:
        raise FlowError(f"{path}: {len(endpoints)} of the {bits} bits of {port} are timed")
    return worst


def sdo_slack(path):
    """Slack of the worst path from this group's sdo to the next group's flop."""
    checks = read_paths(path)
    check = checks[0]
    if len(checks) != 1 or check.get("endpoint") != "sdo":
        raise FlowError(f"{path}: expected one path to sdo")
    if check.get("target_clock") != "next_clk":
        raise FlowError(f"{path}: the path to sdo is not captured by next_clk")
    return path_number(check, "slack", path), check.get("startpoint", "?")


def group_figures(reports, logs):
    """Area, select arrivals and sdo slack of the group, from the final stage."""
    metrics = logs / "6_report.json"
    area = read_metric(metrics, "finish__design__instance__area__stdcell")
    core = read_metric(metrics, "finish__design__core__area")
    die = read_metric(metrics, "finish__design__die__area")
    arrivals = {port: [] for port in SELECTS}
    for corner in CORNERS:
        words = []
        for port, bits in SELECTS.items():
            arrival, endpoint, start = worst_arrival(
                reports / f"6_seq_{port}_{corner}_max.json", port, bits)
            arrivals[port].append(arrival)
            words.append(f"{port} arrives {arrival:.4f} ns ({endpoint} from {start})")
        print(f"{corner}: " + ", ".join(words))
        setup, start = sdo_slack(reports / f"6_seq_sdo_{corner}_max.json")
        hold, _ = sdo_slack(reports / f"6_seq_sdo_{corner}_min.json")
        print(f"{corner}: sdo setup {setup:.4f} ns, hold {hold:.4f} ns (from {start})")
    print(f"area: {area:.1f} um2 of standard cells, taps included and fill left out, "
          f"in a {core:.1f} um2 core and a {die:.1f} um2 die")
    return area, {port: max(values) for port, values in arrivals.items()}


def main(argv):
    if len(argv) > 1 or (argv and argv[0] not in DESIGNS):
        print(f"usage: run.py [{' | '.join(DESIGNS)}]", file=sys.stderr)
        return 2
    kind = argv[0] if argv else "channel"
    design, config, default_out = DESIGNS[kind]
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    out = Path(signoff_dir) if signoff_dir else default_out
    work = (out / "orfs").resolve()
    step = Path("sky130hd", design, "base")
    try:
        run_flow(config, work)
        reports, logs, results = (work / folder / step for folder in ("reports", "logs", "results"))
        check_derate(results)
        check_period(results)
        markers = router_markers(reports, logs)
        antennas = antenna_violations(reports, logs)
        setup, hold, unrouted = final_figures(reports, logs)
        if kind == "group":
            area, arrivals = group_figures(reports, logs)
    except (FlowError, OSError) as error:
        print(f"error: {error}".replace("=", ":"))
        return 1
    print(f"counted: {markers} router markers, {antennas} antenna violations, "
          f"{unrouted} unrouted nets")
    print(f"violations = {markers + antennas + unrouted}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    if kind == "group":
        print(f"area_um2 = {area:.1f}")
        for port in SELECTS:
            print(f"{port}_arrival_ns = {arrivals[port]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
