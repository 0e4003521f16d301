"""novrip_control through the stock OpenROAD flow, timed at the slow and fast corners alone."""

import json
import os
import re
import shutil
import subprocess
import sys
import time

from measure.deck import print_figure, run_main
from measure.waveform import MeasureError, finite_number

CONFIG = "flow/config.mk"
STA_SCRIPT = "flow/sta.tcl"
WORK = os.path.join("build", "flow")
CORNERS = ("slow", "fast")
DESIGN = "novrip_control"
PLATFORM = "sky130hd"

# OpenSTA gives an unconstrained design a slack of about 1e30.
SLACK_LIMIT_NS = 1e6
TIMEOUT_SECONDS = 1800


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error


def one_line(text, pattern, what):
    """The group of the single line that matches pattern; none or several fail."""
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{what}: {len(found)} lines found, not one")
    return found[0]


def one_number(text, pattern, what):
    return finite_number(one_line(text, pattern, what), what)


# reports


def sta_slacks(text):
    """Worst setup and hold slack in ns from one corner's STA log."""
    slacks = {}
    for check in ("setup", "hold"):
        value = one_number(text, rf"^{check}_slack_ns = (\S+)\s*$", f"{check} slack")
        if abs(value) > SLACK_LIMIT_NS:
            raise MeasureError(f"{check} slack {value:g} ns: no constrained path")
        slacks[check] = value
    return slacks


def worst_slack(corners):
    """The lowest slack over {corner: {check: ns}}, with the corner and check that set it."""
    if not corners:
        raise MeasureError("no corner was timed")
    return min((slack, corner, check) for corner, slacks in corners.items() for check, slack in slacks.items())


def route_violations(report, log):
    """Violations in the detailed router's DRC report, which must agree with its log's last count.

    An empty report is a clean route.
    """
    listed = len(re.findall(r"^violation type:", report, re.MULTILINE))
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\S+?)\.?$", log, re.MULTILINE)
    if not counts or not counts[-1].isdigit():
        raise MeasureError("the route log gives no final violation count")
    if int(counts[-1]) != listed:
        raise MeasureError(f"the route log counts {counts[-1]} violations and its report lists {listed}")
    return listed


def antenna_violations(text):
    """Nets that break the antenna rule at the last check of the detailed route log."""
    found = re.findall(r"ANT-0002\] Found (\S+) net violations", text)
    if not found:
        raise MeasureError("the route log holds no antenna check")
    if not found[-1].isdigit():
        raise MeasureError(f"antenna count {found[-1]!r} is not a count")
    return int(found[-1])


def klayout_violations(text):
    """The count the flow's KLayout DRC step writes: one whole number."""
    value = text.strip()
    if not value.isdigit():
        raise MeasureError(f"KLayout DRC count {value[:40]!r} is not a count")
    return int(value)


def design_area(text):
    return one_number(text, r"^Design area (\S+) um\^2", "design area")


def logic_cells(metrics):
    """Standard cells less taps; fill cells are not counted in the first place."""
    try:
        return metrics["finish__design__instance__count__stdcell"] - metrics["finish__design__instance__count__class:tap_cell"]
    except KeyError as error:
        raise MeasureError(f"the flow's metrics have no {error}") from error


# runs


def check_tools():
    for tool in ("openroad", "yosys", "make"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not installed")
    flow_home = os.environ.get("FLOW_HOME", "")
    if not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise MeasureError(f"FLOW_HOME ({flow_home or 'unset'}) holds no OpenROAD flow")
    return flow_home


def run(command, log, env=None):
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, timeout=TIMEOUT_SECONDS)
        except subprocess.TimeoutExpired as error:
            raise MeasureError(f"{command[0]} did not finish in {TIMEOUT_SECONDS} s, see {log}") from error
    if result.returncode != 0:
        raise MeasureError(f"{' '.join(command[:3])} exited {result.returncode}, see {log}")
    return read_text(log)


def flow_make(flow_home, target, log):
    root = os.getcwd()
    command = [
        "make", "-f", os.path.join(flow_home, "Makefile"),
        f"DESIGN_CONFIG={root}/{CONFIG}", f"WORK_HOME={root}/{WORK}",
        "NUM_CORES=2", target,
    ]
    # Yosys's abc hangs with a long TMPDIR.
    env = dict(os.environ, TMPDIR="/tmp")
    return run(command, log, env)


def corner_liberty(flow_home, corner):
    """The corner's Liberty as config.mk names it, asked of make so that it is written once."""
    name = f"{corner.upper()}_LIB_FILES"
    text = flow_make(flow_home, f"print-{name}", os.path.join(WORK, f"print_{corner}.log"))
    files = one_line(text, rf"^{name}: (.+)$", name).split()
    if len(files) != 1 or not os.path.isfile(files[0]):
        raise MeasureError(f"{name} is not one Liberty file: {files}")
    return files[0]


def main():
    flow_home = check_tools()
    folder = os.environ.get("SIGNOFF_DIR") or WORK
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)
    os.makedirs(folder, exist_ok=True)

    start = time.monotonic()
    flow_make(flow_home, "finish", os.path.join(WORK, "flow.log"))
    flow_make(flow_home, "drc", os.path.join(WORK, "drc.log"))
    minutes = (time.monotonic() - start) / 60

    results = os.path.join(WORK, "results", PLATFORM, DESIGN, "base")
    reports = os.path.join(WORK, "reports", PLATFORM, DESIGN, "base")
    logs = os.path.join(WORK, "logs", PLATFORM, DESIGN, "base")

    # each corner alone on the routed design and its parasitics
    corners = {}
    area = None
    for corner in CORNERS:
        env = dict(os.environ, CORNER_LIBERTY=corner_liberty(flow_home, corner), RESULTS=results,
                   NOVRIP_SDC=os.path.abspath("flow/novrip_control.sdc"))
        text = run(["openroad", "-no_init", "-exit", STA_SCRIPT], os.path.join(folder, f"sta_{corner}.log"), env)
        corners[corner] = sta_slacks(text)
        area = design_area(text)
    slack, corner, check = worst_slack(corners)

    route_log = read_text(os.path.join(logs, "5_2_route.log"))
    route = route_violations(read_text(os.path.join(reports, "5_route_drc.rpt")), route_log)
    antenna = antenna_violations(route_log)
    klayout = klayout_violations(read_text(os.path.join(reports, "6_drc_count.rpt")))
    try:
        metrics = json.loads(read_text(os.path.join(logs, "6_report.json")))
    except ValueError as error:
        raise MeasureError(f"the flow's metrics are not JSON: {error}") from error

    print(f"worst slack at the {corner} corner, {check}", file=sys.stderr)
    print_figure("slack_ns", slack)
    for name, slacks in corners.items():
        for kind, value in slacks.items():
            print_figure(f"{kind}_{name}_ns", value)
    print_figure("violations", route + antenna + klayout)
    print_figure("route_drc", route)
    print_figure("antenna_nets", antenna)
    print_figure("klayout_drc", klayout)
    print_figure("cells", logic_cells(metrics))
    print_figure("area_um2", area)
    print_figure("minutes", minutes)


if __name__ == "__main__":
    run_main("flow", main)
