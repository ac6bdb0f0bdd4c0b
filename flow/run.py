#!/usr/bin/env python3
"""The logic through the kit's stock OpenROAD flow, with routed slack at each corner and violations."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "wolquad_ctrl.sdc"
STA_SCRIPT = ROOT / "flow" / "sta_corner.tcl"
WORK = ROOT / "build" / "flow"
STAGE = Path("sky130hd") / "wolquad_ctrl" / "base"
TOOLS = ("make", "openroad", "yosys")

# worst slack that OpenSTA gives when nothing is constrained
UNCONSTRAINED = 1e29


class FlowError(RuntimeError):
    """A flow step that failed, or a report that is missing or can't be read."""


# report parsing

DRC_ENTRY = re.compile(r"violation type: \S")
DRC_DETAIL = re.compile(r"\s+(srcs:|bbox = |congestion information:|comment:)")


def drc_count(text):
    """Violations listed in the detailed router's DRC report (empty when there are none)."""
    count = 0
    bbox_pending = False
    for line in text.splitlines():
        if not line.strip():
            continue
        if DRC_ENTRY.match(line):
            if bbox_pending:
                raise FlowError("DRC report: an entry without its bbox line")
            count += 1
            bbox_pending = True
        elif DRC_DETAIL.match(line) and count:
            if "bbox = " in line:
                if not re.search(r"bbox = \([-\d.]+, [-\d.]+\) - \([-\d.]+, [-\d.]+\) on Layer \S+", line):
                    raise FlowError(f"DRC report: bbox line not read: {line!r}")
                bbox_pending = False
        else:
            raise FlowError(f"DRC report: line not read: {line!r}")
    if bbox_pending:
        raise FlowError("DRC report: the last entry has no bbox line")
    return count


ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


def antenna_count(log_text):
    """Violating nets of the last antenna check in the routing log."""
    found = ANTENNA_NETS.findall(log_text)
    if not found:
        raise FlowError("routing log: no antenna check result (ANT-0002)")
    return int(found[-1])


def route_metrics(json_text):
    """Routing DRC count and antenna nets as the flow's own metrics give them."""
    try:
        metrics = json.loads(json_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"routing metrics: not JSON ({error})") from None
    figures = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"routing metrics: {key} missing or not a count ({value!r})")
        figures[key] = value
    return figures["detailedroute__route__drc_errors"], figures["detailedroute__antenna__violating__nets"]


def violations(drc_text, route_log_text, metrics_text):
    """Routing DRC plus antenna violations, each read twice and held to agree."""
    drc = drc_count(drc_text)
    antenna = antenna_count(route_log_text)
    drc_metric, antenna_metric = route_metrics(metrics_text)
    if drc != drc_metric:
        raise FlowError(f"DRC report lists {drc} violations, the metrics {drc_metric}")
    if antenna != antenna_metric:
        raise FlowError(f"antenna check found {antenna} nets, the metrics {antenna_metric}")
    return drc + antenna


SLACK_LINE = re.compile(r"corner (\S+) (setup|hold)_slack_ns (\S+)")
STA_PROBLEMS = re.compile(r"\[ERROR |\[WARNING STA-0363\]|\[WARNING STA-0473\]")


def corner_slack(log_text, corner):
    """Setup and hold slack of one corner's OpenSTA log, in ns."""
    problem = STA_PROBLEMS.search(log_text)
    if problem:
        line = log_text[log_text.rfind("\n", 0, problem.start()) + 1:].split("\n", 1)[0]
        raise FlowError(f"timing at {corner}: {line.strip()}")
    slack = {}
    for line in log_text.splitlines():
        if not line.startswith("corner "):
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise FlowError(f"timing at {corner}: line not read: {line!r}")
        name, check, value = match.groups()
        if name != corner:
            raise FlowError(f"timing at {corner}: a line of corner {name}")
        if check in slack:
            raise FlowError(f"timing at {corner}: {check} slack given twice")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"timing at {corner}: {check} slack not a number: {value!r}") from None
        if not abs(number) < UNCONSTRAINED:
            raise FlowError(f"timing at {corner}: no constrained {check} path")
        slack[check] = number
    for check in ("setup", "hold"):
        if check not in slack:
            raise FlowError(f"timing at {corner}: no {check} slack line")
    return slack["setup"], slack["hold"]


def worst_slack(by_corner, corners):
    """Worst setup and hold slack over the corners, each of which must be there."""
    missing = [corner for corner in corners if corner not in by_corner]
    if missing or not corners:
        raise FlowError(f"timing: no result for corner {', '.join(missing) or '(none listed)'}")
    setup = min(by_corner[corner][0] for corner in corners)
    hold = min(by_corner[corner][1] for corner in corners)
    return setup, hold


# running the flow

def environment_check():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"missing tool: {', '.join(missing)}")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        value = os.environ.get(name)
        if not value:
            raise FlowError(f"{name} is not set")
        if not Path(value).is_dir():
            raise FlowError(f"{name} is not a folder: {value}")
    return Path(os.environ["FLOW_HOME"])


def make(flow_home, targets, log, cores):
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
               f"NUM_CORES={cores}", *targets]
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"make {' '.join(targets)} failed ({result.returncode}), {log}:\n" + "\n".join(tail))


def flow_variables(flow_home, names):
    """Values of the flow's variables as its Makefile sets them from our config."""
    command = ["make", "-s", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
               *(f"print-{name}" for name in names)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"make print failed: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(": ")
        if separator and name in names:
            values[name] = value.split()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow sets no {', '.join(missing)}")
    return values


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report: {path}")
    return path.read_text(errors="replace")


def run_sta(corner, libraries, results):
    log = WORK / f"sta_{corner}.log"
    env = dict(os.environ,
               WOLQUAD_ODB=str(results / "6_final.odb"),
               WOLQUAD_SPEF=str(results / "6_final.spef"),
               WOLQUAD_SDC=str(SDC),
               WOLQUAD_LIB=" ".join(libraries),
               WOLQUAD_CORNER=corner)
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"missing result: {results / name}")
    with open(log, "w") as output:
        result = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(STA_SCRIPT)],
                                stdout=output, stderr=subprocess.STDOUT, env=env, text=True)
    if result.returncode != 0:
        raise FlowError(f"OpenSTA at {corner} failed ({result.returncode}), see {log}")
    return corner_slack(read(log), corner)


def main():
    flow_home = environment_check()
    cores = int(os.environ.get("WOLQUAD_FLOW_CORES", "1"))

    # every run starts from an empty work folder
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)

    make(flow_home, ["finish"], WORK / "flow.log", cores)

    results = WORK / "results" / STAGE
    reports = WORK / "reports" / STAGE
    logs = WORK / "logs" / STAGE
    count = violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"),
                       read(logs / "5_2_route.json"))

    corners = flow_variables(flow_home, ["CORNERS"])["CORNERS"]
    libraries = flow_variables(flow_home, [f"{corner.upper()}_LIB_FILES" for corner in corners])
    by_corner = {corner: run_sta(corner, libraries[f"{corner.upper()}_LIB_FILES"], results)
                 for corner in corners}
    setup, hold = worst_slack(by_corner, corners)

    for corner in corners:
        print(f"# {corner}: setup {by_corner[corner][0]:.4f} ns, hold {by_corner[corner][1]:.4f} ns")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {count}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
