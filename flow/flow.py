#!/usr/bin/env python3
"""Flow bench: moorclock_ctrl through the kit's stock OpenROAD flow on asap7."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from moorclock.spice import cpu_seconds  # noqa: E402

CONFIG = "flow/config.mk"
SLACK_SCRIPT = "flow/slack.tcl"
DESIGN = "moorclock_ctrl"
PLATFORM = "asap7"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
NUM_CORES = 2
NS_PER_PS = 1e-3

# The flow's own worst slack and ours come from the same database and
# parasitics, so they may differ only by rounding.
AGREEMENT_PS = 1.0

HEADING = re.compile(r"^slack of (\S+) (\S+)\s*$")
GROUP = re.compile(r"^(.*\S)\s+([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*$")

# OpenSTA only warns when an SDC name matches nothing, and drops the exception.
UNMATCHED = re.compile(r"\[WARNING STA-\d+\] (\w+ '[^']*' not found|no valid objects)")


class FlowError(RuntimeError):
    pass


def slack_report(text):
    """Worst slack in ps by (corner, check) from the log of slack.tcl."""
    found = {}
    section = None
    for line in text.splitlines():
        line = line.strip()
        heading = HEADING.match(line)
        if heading or line == "slack end":
            section = (heading.group(1), heading.group(2)) if heading else None
            if section in found:
                raise FlowError(f"slack report: {section[0]} {section[1]} appears twice")
            if section:
                found[section] = []
            continue
        if section is None or not line or line.startswith("Group") or set(line) == {"-"}:
            continue
        group = GROUP.match(line)
        if not group:
            raise FlowError(f"slack report: unread line under {section[0]} {section[1]}: {line!r}")
        found[section].append(float(group.group(2)))
    worst = {}
    for corner in CORNERS:
        for check in CHECKS:
            values = found.get((corner, check))
            if not values:
                raise FlowError(f"slack report: no {check} slack at the {corner} corner")
            worst[(corner, check)] = min(values)
    return worst


def metric(path, key):
    """One number from a metrics file of the flow."""
    try:
        value = json.loads(Path(path).read_text())[key]
    except FileNotFoundError:
        raise FlowError(f"{path} is missing") from None
    except (json.JSONDecodeError, KeyError):
        raise FlowError(f"{path} has no {key}") from None
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise FlowError(f"{path}: {key} is {value!r}, not a number")
    return float(value)


def failed_step(logs, make_log):
    """The latest step log of the flow and its first error line."""
    steps = sorted(Path(logs).glob("*.log"), key=lambda path: path.stat().st_mtime)
    if not steps:
        return f"its start, see {make_log}"
    last = steps[-1]
    for line in last.read_text(errors="replace").splitlines():
        if "ERROR" in line or line.startswith("Error"):
            return f"{last.stem}: {line.strip()}"
    return f"{last.stem}, see {last}"


def unmatched_names(logs):
    """SDC warnings of names that matched nothing, from every step log of the flow."""
    found = []
    for log in sorted(Path(logs).glob("*.log")):
        found += [f"{log.stem}: {line.strip()}" for line in log.read_text(errors="replace").splitlines()
                  if UNMATCHED.search(line)]
    return found


def figures(worst, violations, flow_worst):
    """Printed figures in ns, from our slack by (corner, check) and the flow's own worst, both in ps."""
    found = {"route_violations": violations}
    for check in CHECKS:
        ours = min(worst[(corner, check)] for corner in CORNERS)
        if abs(ours - flow_worst[check]) > AGREEMENT_PS:
            raise FlowError(f"worst {check} slack {ours:.2f} ps over both corners, "
                            f"but the flow's own report gives {flow_worst[check]:.2f} ps")
        found[f"{check}_slack_ns"] = ours * NS_PER_PS
    for corner in CORNERS:
        for check in CHECKS:
            found[f"{check}_slack_{corner}_ns"] = worst[(corner, check)] * NS_PER_PS
    return found


def make(work, targets, log, extra=()):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME={flow_home} holds no flow Makefile")
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}", *extra, *targets]
    with open(log, "w") as out:
        return subprocess.run(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT).returncode


def emit(name, value, fmt):
    print(f"{name} = {fmt.format(value)}", flush=True)


def run(folder):
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    # place and route
    # The GDS is left out, because no figure reads it.
    print(f"flow: running in {work}", flush=True)
    flow_log = folder / "flow.log"
    if make(work, [str(logs / "6_report.log"), str(results / "6_final.sdc")], flow_log):
        raise FlowError(f"flow failed at {failed_step(logs, flow_log)}")
    unmatched = unmatched_names(logs)
    if unmatched:
        raise FlowError(f"the SDC names what the netlist lacks, {unmatched[0]}")

    # slack at each corner
    slack_log = folder / "slack.log"
    if make(work, ["run"], slack_log, [f"RUN_SCRIPT={SLACK_SCRIPT}"]):
        raise FlowError(f"slack session failed, see {slack_log}")
    worst = slack_report(slack_log.read_text(errors="replace"))

    violations = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    flow_worst = {check: metric(logs / "6_report.json", f"finish__timing__{check}__ws") for check in CHECKS}
    for name, value in figures(worst, violations, flow_worst).items():
        emit(name, value, "{:.0f}" if name == "route_violations" else "{:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flow")
    parser.add_argument("--dir", default="build/flow", help="run folder, inside build/")
    args, _ = parser.parse_known_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.dir)
    folder = (folder if folder.is_absolute() else ROOT / folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        run(folder)
    except (FlowError, OSError) as error:
        print(f"flow error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)

    # the whole flow, its tools included, for the CPU record
    emit("bench_cpu_s", cpu_seconds(), "{:.1f}")


if __name__ == "__main__":
    main()
