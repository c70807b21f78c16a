import json
import math
import os
import re
import shutil
import subprocess
import sys

FLOW = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(FLOW)
DESIGN = "ihp-sg13g2/gcdac_sequencer/base"
CORNERS = ("slow", "fast")
WORK_FOLDERS = ("results", "logs", "reports", "objects")
CORNER_LINE = re.compile(r"corner (\S+) setup_slack_ns (\S+) hold_slack_ns (\S+)")
# OpenSTA gives an unconstrained corner a slack of 1e30
UNCONSTRAINED_NS = 1e20
# The corner report has four decimals and the metrics six significant digits
AGREEMENT_NS = 1e-3


class FlowError(Exception):
    pass


# PARSING
def slack_value(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} is not a number: {text!r}")
    if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
        raise FlowError(f"{what} is unconstrained or not finite: {text!r}")
    return value


def corner_slack(text, corners=CORNERS):
    setup, hold = {}, {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = CORNER_LINE.fullmatch(line.strip())
        if not match:
            raise FlowError(f"unreadable line in the corner slack report: {line!r}")
        corner = match.group(1)
        if corner not in corners or corner in setup:
            raise FlowError(f"unexpected or repeated corner {corner!r}")
        setup[corner] = slack_value(match.group(2), f"setup slack at {corner}")
        hold[corner] = slack_value(match.group(3), f"hold slack at {corner}")

    missing = [corner for corner in corners if corner not in setup]
    if missing:
        raise FlowError(f"no slack for corner {', '.join(missing)}")
    return min(setup.values()), min(hold.values())


def metric(text, key):
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise FlowError(f"metrics are not JSON: {error}")
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"metric {key} is missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"metric {key} is not a number: {value!r}")
    return value


def route_violations(text):
    count = metric(text, "detailedroute__route__drc_errors")
    if not isinstance(count, int) or count < 0:
        raise FlowError(f"route violations are not a count: {count!r}")
    return count


def agree(worst, report_text, key):
    value = metric(report_text, key)
    if abs(value - worst) > AGREEMENT_NS:
        raise FlowError(f"{key} is {value} but the corner report gives {worst}")


def figures(corner_text, final_text, route_text):
    setup, hold = corner_slack(corner_text)
    agree(setup, final_text, "finish__timing__setup__ws")
    agree(hold, final_text, "finish__timing__hold__ws")
    return setup, hold, route_violations(route_text)


# FLOW RUN
def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    cores = subprocess.run(["nproc"], capture_output=True, text=True, check=True).stdout.strip()

    # Old work folders go first, so that a stale report cannot pass for this run
    os.makedirs(work, exist_ok=True)
    for folder in WORK_FOLDERS:
        shutil.rmtree(os.path.join(work, folder), ignore_errors=True)

    log = os.path.join(work, "flow.log")
    command = ["make", "-f", os.path.join(flow_home, "Makefile"),
               f"DESIGN_CONFIG={os.path.join(FLOW, 'config.mk')}", f"WORK_HOME={work}",
               f"NUM_CORES={cores}"]
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=work, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        with open(log) as handle:
            sys.stderr.writelines(handle.readlines()[-30:])
        raise FlowError(f"the flow exited with {result.returncode}, see {log}")


def main():
    if len(sys.argv) > 1:
        work = os.path.abspath(sys.argv[1])
    else:
        work = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))
    try:
        run_flow(work)
        setup, hold, violations = figures(
            read(os.path.join(work, "reports", DESIGN, "6_corner_slack.rpt")),
            read(os.path.join(work, "logs", DESIGN, "6_report.json")),
            read(os.path.join(work, "logs", DESIGN, "5_2_route.json")))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
