"""OpenROAD flow of the logic, run in the run folder, with its slack and routing figures."""

import json
import os
import pathlib
import subprocess
import time

from mislope import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
DESIGN = pathlib.Path("sky130hd/mislope_logic/base")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
TIMEOUT_S = 1500


def read_slack(text):
    """Slack of each check at each corner, and the worst of each check over the corners."""
    names = [f"{check}_slack_{corner}_ns" for check in CHECKS for corner in CORNERS]
    for name in names:
        count = sum(1 for line in text.splitlines() if line.split("=")[0].strip() == name)
        if count > 1:
            raise measure.MeasureError(f"{name} is reported {count} times")
    each = measure.read_figures(text, names)
    worst = {check: min(each[f"{check}_slack_{corner}_ns"] for corner in CORNERS)
             for check in CHECKS}
    return each, worst


def read_metric(text, key):
    """One metric of the flow's JSON log, which must be there."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise measure.MeasureError(f"unreadable metrics: {error}") from error
    if not isinstance(metrics, dict) or key not in metrics:
        raise measure.MeasureError(f"metric {key} is missing")
    return metrics[key]


def read_number(text, key):
    """A numeric metric of the flow's JSON log."""
    value = read_metric(text, key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise measure.MeasureError(f"metric {key} is not a number: {value!r}")
    return float(value)


def read_route_violations(text):
    """Violations left after detailed routing, from the route step's metrics."""
    value = read_metric(text, "detailedroute__route__drc_errors")
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise measure.MeasureError(f"route violations are not a count: {value!r}")
    return value


def read_fresh(path, since):
    """Text of a report that the run just wrote."""
    if not path.is_file():
        raise measure.MeasureError(f"missing report {path}")
    if path.stat().st_mtime < since:
        raise measure.MeasureError(f"report {path} is older than this run")
    return path.read_text()


def main():
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve() / "flow"
    start = time.time()
    print(f"running make flow in {workdir}", flush=True)
    try:
        result = subprocess.run(["make", "--no-print-directory", "flow", f"FLOW_WORK={workdir}"],
                                cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise measure.MeasureError(f"the flow did not finish within {TIMEOUT_S} s") from error
    print(result.stdout, end="", flush=True)
    if result.returncode != 0:
        raise measure.MeasureError(f"make flow exited with {result.returncode}\n{result.stderr}")
    print(f"flow wall time: {time.time() - start:.0f} s", flush=True)

    reports = workdir / "reports" / DESIGN
    logs = workdir / "logs" / DESIGN
    each, worst = read_slack(read_fresh(reports / "mislope_slack.rpt", start))
    violations = read_route_violations(read_fresh(logs / "5_2_route.json", start))
    final = read_fresh(logs / "6_report.json", start)
    die_area = read_number(final, "finish__design__die__area")
    cell_area = read_number(final, "finish__design__instance__area__stdcell")

    for name, value in each.items():
        print(f"{name} = {value:.4f}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    print(f"route_violations = {violations}")
    print(f"die_area_um2 = {die_area:.0f}")
    print(f"cell_area_um2 = {cell_area:.0f}")
    return 0


if __name__ == "__main__":
    measure.run_command(main, "flow")
