"""Controller flow bench: the kit's stock OpenROAD flow on the controller, judged once it is routed.

setup_slack_ns and hold_slack_ns are the worst over the slow and fast corners, each corner timed
alone on the extracted parasitics of the routed block, over every path group (so the recovery
and removal checks of rst_n count with setup and hold). violations adds the detailed router's
last violation count, the nets that break the antenna rule after detailed routing, and the
errors of the kit's KLayout deck on the final GDS without its global density rules.
"""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import harness
from measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "flow", "run.sh")
BLOCK = os.path.join("ihp-sg13g2", "cal_ctrl", "base")
CORNERS = ("slow", "fast")
NUMBER = r"-?\d+(?:\.\d+)?"


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error


def corner_slacks(text):
    """{(corner, 'max' or 'min'): worst slack in ns} from the per-corner slack report."""
    slacks = {}
    section = None
    for line in text.splitlines():
        words = line.split()
        if not words or set(line.strip()) == {"-"} or words == ["Group", "Slack"]:
            continue
        if words[0] == "corner":
            if len(words) != 3 or words[2] not in ("max", "min"):
                raise MeasureError(f"garbled section line: {line.strip()!r}")
            section = (words[1], words[2])
            if section in slacks:
                raise MeasureError(f"corner {words[1]} {words[2]} is reported twice")
            slacks[section] = None
            continue
        if section is None or len(words) != 2 or not re.fullmatch(NUMBER, words[1]):
            raise MeasureError(f"garbled slack line: {line.strip()!r}")
        slack = float(words[1])
        slacks[section] = slack if slacks[section] is None else min(slacks[section], slack)

    for corner in CORNERS:
        for delay in ("max", "min"):
            if slacks.get((corner, delay)) is None:
                raise MeasureError(f"no {delay} slack at the {corner} corner")
    return slacks


def worst_slacks(slacks):
    """Worst setup and hold slack over the corners."""
    return (min(slacks[(corner, "max")] for corner in CORNERS),
            min(slacks[(corner, "min")] for corner in CORNERS))


def last_count(text, pattern, what):
    counts = re.findall(pattern, text)
    if not counts:
        raise MeasureError(f"no {what} count in the log")
    return int(counts[-1])


def route_violations(text):
    """Violations left by the detailed router, and nets that break the antenna rule after it."""
    router = last_count(text, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "detailed routing")
    antenna = last_count(text, r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna")
    return router + antenna


def drc_errors(text):
    found = re.findall(r"^Number of DRC errors: (.*)$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"expected one DRC error count, found {len(found)}")
    if not re.fullmatch(r"\d+", found[0].strip()):
        raise MeasureError(f"garbled DRC error count: {found[0]!r}")
    return int(found[0])


def figures(work):
    reports = os.path.join(work, "reports", BLOCK)
    logs = os.path.join(work, "logs", BLOCK)
    setup, hold = worst_slacks(corner_slacks(read(os.path.join(reports, "6_corner_slack.rpt"))))
    violations = (route_violations(read(os.path.join(logs, "5_2_route.log")))
                  + drc_errors(read(os.path.join(reports, "6_drc.log"))))
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "violations": violations}


def run_flow(work):
    log = os.path.join(work, "flow.log")
    os.makedirs(work, exist_ok=True)
    with open(log, "w") as handle:
        ran = subprocess.run(["sh", SCRIPT, work], stdout=handle, stderr=subprocess.STDOUT)
    if ran.returncode != 0:
        raise MeasureError(f"the flow stopped with status {ran.returncode}; see {log}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    work = os.path.join(folder, "flow") if folder else os.path.join(ROOT, "build", "flow")
    try:
        run_flow(work)
        results = figures(work)
    except (MeasureError, OSError, subprocess.SubprocessError) as error:
        return harness.fail(error)
    harness.report(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
