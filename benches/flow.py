#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py              Stock OpenROAD flow of the control logic
# ----------------------------------------------------------------------------
"""Command bench "flow" of signoff/pll.toml.

Runs flow/pll_ctrl.sh, which places and routes rtl/pll_ctrl.sv on sky130hd
into build/flow, and prints the figures of the routed design from the flow's
own reports: route_violations (metric and DRC report of the detailed route),
the worst setup and hold slack of each corner (6_corner_CORNER.rpt, written
by flow/corner_slack.tcl in the final step, one corner to a session), cell
count, cell and die area (6_report.json), and cpu_s. With --reports-only the
reports of the last run are read and the flow is not run.
"""
import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "pll_ctrl.sh"
WORK = ROOT / "build" / "flow"
STAGE = Path("sky130hd") / "pll_ctrl" / "base"
CORNERS = ("slow", "fast")
FLOW_TIMEOUT_S = 3600

NUMBER = r"([-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
CORNER_LINE = re.compile(r"^corner (\S+)\s*$", re.M)
SLACK_LINE = re.compile(r"^worst slack (max|min)\b(.*)$", re.M)
DRC_ENTRY = re.compile(r"^\s*violation type:", re.M)

ROUTE_METRIC = "detailedroute__route__drc_errors"
DESIGN_METRICS = {
    "cell_count":   "finish__design__instance__count__stdcell",
    "area_um2":     "finish__design__instance__area__stdcell",
    "die_area_um2": "finish__design__die__area",
}


class Failure(RuntimeError):
    pass


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise Failure(f"cannot read {path}: {error.strerror}") from error


def read_metrics(path):
    """One stage's metrics file of the flow, as a dict."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise Failure(f"{path} is not valid JSON: {error}") from error
    if not isinstance(metrics, dict):
        raise Failure(f"{path} holds no metrics object")
    return metrics


def metric(metrics, key, source="metrics"):
    """A finite number from the metrics, never a default."""
    if key not in metrics:
        raise Failure(f"{source} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value \
            or value in (float("inf"), float("-inf")):
        raise Failure(f"{source}: {key} is {value!r}, not a number")
    return value


def route_violations(metrics, drc_report):
    """Violations left by detailed routing.

    The route stage's metric must agree with the entries of its DRC report.
    """
    count = metric(metrics, ROUTE_METRIC, "route metrics")
    if count != int(count) or count < 0:
        raise Failure(f"route metrics: {ROUTE_METRIC} is {count}, not a count")
    listed = len(DRC_ENTRY.findall(drc_report))
    if listed != count:
        raise Failure(f"route metric gives {int(count)} violations but the DRC report lists {listed}")
    return int(count)


def corner_slack(text):
    """Corner name, worst setup slack and worst hold slack of one corner report (ns)."""
    corners = CORNER_LINE.findall(text)
    if len(corners) != 1:
        raise Failure(f"corner report names {len(corners)} corners, one expected")
    slacks = {}
    for kind, rest in SLACK_LINE.findall(text):
        match = re.fullmatch(r"\s+" + NUMBER + r"\s*", rest)
        if not match:
            raise Failure(f"corner {corners[0]}: cannot read 'worst slack {kind}{rest}'")
        if kind in slacks:
            raise Failure(f"corner {corners[0]}: worst slack {kind} is given twice")
        slacks[kind] = float(match.group(1))
    for kind in ("max", "min"):
        if kind not in slacks:
            raise Failure(f"corner {corners[0]}: no worst slack {kind}")
    return corners[0], slacks["max"], slacks["min"]


def corner_slacks(texts):
    """{corner: (setup_ns, hold_ns)} from the corner reports, each corner exactly once."""
    found = {}
    for text in texts:
        corner, setup, hold = corner_slack(text)
        if corner in found:
            raise Failure(f"corner {corner} is reported twice")
        found[corner] = (setup, hold)
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise Failure(f"no report of corner {', '.join(missing)}")
    extra = sorted(set(found) - set(CORNERS))
    if extra:
        raise Failure(f"unexpected corner {', '.join(extra)}")
    return found


def design_figures(metrics):
    """Cell count, cell area and die area of the routed design."""
    figures = {name: metric(metrics, key, "final metrics") for name, key in DESIGN_METRICS.items()}
    if figures["cell_count"] <= 0 or figures["area_um2"] <= 0 or figures["die_area_um2"] <= 0:
        raise Failure(f"final metrics give an empty design: {figures}")
    figures["cell_count"] = int(figures["cell_count"])
    return figures


def figures(work):
    """Every figure of the bench from a finished flow in folder work."""
    logs = work / "logs" / STAGE
    reports = work / "reports" / STAGE
    lines = {"route_violations": route_violations(read_metrics(logs / "5_2_route.json"),
                                                  read_text(reports / "5_route_drc.rpt"))}
    slacks = corner_slacks([read_text(reports / f"6_corner_{corner}.rpt") for corner in CORNERS])
    for corner in CORNERS:
        lines[f"setup_slack_{corner}_ns"] = slacks[corner][0]
        lines[f"hold_slack_{corner}_ns"] = slacks[corner][1]
    lines.update(design_figures(read_metrics(logs / "6_report.json")))
    return lines


def run_flow(folder):
    log = folder / "flow.log"
    with open(log, "w") as stream:
        try:
            result = subprocess.run(["bash", str(SCRIPT)], cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT,
                                    timeout=FLOW_TIMEOUT_S)
        except subprocess.TimeoutExpired as error:
            raise Failure(f"flow timed out after {FLOW_TIMEOUT_S} s") from error
    if result.returncode != 0:
        tail = "".join(log.read_text().splitlines(keepends=True)[-20:])
        raise Failure(f"flow exited {result.returncode} (log {log}):\n{tail}")


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow_bench")
    folder.mkdir(parents=True, exist_ok=True)
    start_cpu = child_cpu_s()
    start_wall = time.monotonic()
    status = 0
    try:
        if "--reports-only" not in argv:
            run_flow(folder)
        for name, value in figures(WORK).items():
            print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    except Failure as error:
        print(f"bench failed: {error}", file=sys.stderr)
        status = 1
    print(f"cpu_s = {child_cpu_s() - start_cpu:.1f}")
    print(f"flow wall time {time.monotonic() - start_wall:.0f} s")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
