"""Counter through the stock OpenROAD flow"""

import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
STAGE = "sky130hd/osc_counter/base"


def say(text):
    print(f"# {text}", flush=True)


class FlowError(Exception):
    pass


def read_json(path):
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {path}: {error}")


def metric(data, key, path):
    if key not in data:
        raise FlowError(f"{path} has no {key}")
    return float(data[key])


def route_violations(reports, logs):
    """Violations of the routed block: the router's DRC report and its antenna check."""
    drc_report = reports / "5_route_drc.rpt"
    try:
        drc_text = drc_report.read_text()
    except OSError as error:
        raise FlowError(f"cannot read {drc_report}: {error}")
    listed = len(re.findall(r"^\s*violation type", drc_text, re.MULTILINE))

    route_log = logs / "5_2_route.json"
    route = read_json(route_log)
    counted = metric(route, "detailedroute__route__drc_errors", route_log)
    antenna = metric(route, "detailedroute__antenna__violating__nets", route_log)
    say(f"router DRC: {listed} listed in {drc_report.name}, {counted:g} in {route_log.name}; "
        f"antenna nets {antenna:g}")
    return int(max(listed, counted) + antenna)


def slacks(reports, logs):
    """Worst setup and hold slack over both corners of the final report."""
    final_log = logs / "6_report.json"
    final = read_json(final_log)
    setup = metric(final, "finish__timing__setup__ws", final_log)
    hold = metric(final, "finish__timing__hold__ws", final_log)

    # The text report must agree with the metric
    finish = reports / "6_finish.rpt"
    try:
        match = re.search(r"^worst slack max (\S+)", finish.read_text(), re.MULTILINE)
    except OSError as error:
        raise FlowError(f"cannot read {finish}: {error}")
    if not match:
        raise FlowError(f"{finish} has no worst slack")
    setup = min(setup, float(match.group(1)))
    return setup, hold


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
        raise SystemExit("FLOW_HOME does not hold the flow's Makefile")

    base = os.environ.get("SIGNOFF_DIR") or ROOT / "build"
    work = (pathlib.Path(base) / "flow").resolve()

    # Start from an empty work folder
    for folder in ("objects", "logs", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    # Run the flow, printing each stage as it starts
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}"]
    say(" ".join(command))
    log = work / "make.log"
    with open(log, "w") as out:
        process = subprocess.Popen(command, cwd=work, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            out.write(line)
            if line.startswith("Running "):
                say(line.strip())
        process.wait()
    if process.returncode != 0:
        sys.stdout.write("".join(log.read_text().splitlines(True)[-30:]))
        raise SystemExit(f"flow failed with {process.returncode}, see {log}")

    # Read the figures from the flow's own reports
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    try:
        violations = route_violations(reports, logs)
        setup, hold = slacks(reports, logs)
    except FlowError as error:
        raise SystemExit(f"flow figures: {error}")
    print(f"route_violations = {violations}", flush=True)
    print(f"setup_slack_ns = {setup:.4f}", flush=True)
    print(f"hold_slack_ns = {hold:.4f}", flush=True)


if __name__ == "__main__":
    main()
