#!/usr/bin/env python3
"""Control logic through the OpenROAD flow"""
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_FOLDER = ROOT / "rtl" / "flow"
CONFIG = FLOW_FOLDER / "config.mk"
SDC = FLOW_FOLDER / "constraint.sdc"
TIMING_SCRIPT = FLOW_FOLDER / "timing.tcl"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
STAGE_SECONDS = 900
TIMING_SECONDS = 300

# Extract the slow corner with the kit's maximum RC rules and the fast one with its minimum.
CORNERS = {"slow": "max", "fast": "min"}
RCX_RULES = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$")
ROUTER_SUMMARY = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class FlowError(Exception):
    pass


# report parsing

def route_violations(text):
    """Violations in the detailed router's final DRC report, one 'violation type:' entry each.

    An empty report means none. Each entry is followed by tab-indented srcs, comment and
    bbox lines; any other line, or an entry without its bbox, is an error.
    """
    count, has_box = 0, True
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type: "):
            if not has_box:
                raise FlowError(f"DRC report line {number}: entry before it has no bbox")
            count, has_box = count + 1, False
        elif count and line.startswith("\t") and line.strip().startswith(("srcs:", "comment:")):
            continue
        elif count and line.startswith("\t") and re.match(r"\s*bbox = \(.*\) on Layer \S+\s*$", line):
            has_box = True
        else:
            raise FlowError(f"DRC report line {number} not understood: {line.strip()[:60]}")
    if not has_box:
        raise FlowError("DRC report: last entry has no bbox")
    return count


def router_summary(text):
    """Violations that the detailed router's log gives after its last iteration."""
    counts = ROUTER_SUMMARY.findall(text)
    if not counts:
        raise FlowError("route log has no violation count (DRT-0199)")
    if "Complete detail routing" not in text:
        raise FlowError("route log does not reach the end of detailed routing")
    return int(counts[-1])


def slacks(text, path_type):
    """Slack of every path in a report_checks report whose paths are all of path_type."""
    found, types, starts = [], [], 0
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("Startpoint: "):
            starts += 1
        elif match := PATH_TYPE.match(line):
            types.append(match.group(1))
        elif "slack (" in line:
            match = SLACK.match(line)
            if not match:
                raise FlowError(f"timing report line {number} not understood: {line.strip()[:60]}")
            value, verdict = float(match.group(1)), match.group(2)
            if (verdict == "MET") != (value >= 0):
                raise FlowError(f"timing report line {number}: slack {value} marked {verdict}")
            found.append(value)
    if not found:
        raise FlowError("timing report has no path")
    if starts != len(found) or len(types) != len(found):
        raise FlowError(f"timing report has {starts} paths, {len(types)} path types and {len(found)} slacks")
    if set(types) != {path_type}:
        raise FlowError(f"timing report has {'/'.join(sorted(set(types)))} paths where {path_type} was asked")
    return found


def worst(values):
    if not values:
        raise FlowError("no slack to pick a worst from")
    return min(values)


def setup_problems(text):
    """check_setup's findings, one a line; a clean design gives none."""
    return [line.strip() for line in text.splitlines() if line.strip()]


def make_variables(text, names):
    """Values that the flow's print-NAME targets gave, as lines 'NAME: value'."""
    values = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow gives no {', '.join(missing)}")
    return values


# running

def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such report")
    return path.read_text(errors="replace")


def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve()
    return ROOT / "build" / "flow"


def check_inputs():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME names no OpenROAD-flow-scripts flow folder")
    pdk_root = Path(os.environ.get("PDK_ROOT", ""))
    if not (pdk_root / "sky130A").is_dir():
        raise FlowError("PDK_ROOT holds no sky130A")
    if shutil.which("make") is None:
        raise FlowError("make is missing from this machine")
    for path in (CONFIG, SDC, TIMING_SCRIPT):
        if not path.is_file():
            raise FlowError(f"{path}: no such file")
    return Path(flow_home), pdk_root


def make_command(flow_home, work_home, *targets):
    return ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work_home}", *targets]


def run_logged(command, log, cwd, seconds, what, env=None):
    started = time.monotonic()
    try:
        with open(log, "w") as out:
            result = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT, env=env,
                                    timeout=seconds)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{what} ran past {seconds} s, see {log}") from None
    except OSError as error:
        raise FlowError(f"{what} could not start: {error}") from None
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-15:]
        for line in tail:
            print(f"  | {line}", file=sys.stderr)
        raise FlowError(f"{what} failed with exit code {result.returncode}, see {log}")
    return time.monotonic() - started


def flow_tools(flow_home, work_home, cwd):
    names = ("OPENROAD_EXE", "YOSYS_EXE", "KLAYOUT_CMD", "SLOW_LIB_FILES", "FAST_LIB_FILES",
             "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR")
    command = make_command(flow_home, work_home, *(f"print-{name}" for name in names))
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        raise FlowError(f"the flow's configuration does not load: {result.stderr.strip()[-200:]}")
    values = make_variables(result.stdout, names)
    for name in ("OPENROAD_EXE", "YOSYS_EXE"):
        if not os.access(values[name], os.X_OK):
            raise FlowError(f"{name} {values[name]} is missing from this machine")
    if shutil.which(values["KLAYOUT_CMD"].split()[0]) is None:
        raise FlowError("klayout is missing from this machine")
    for corner in CORNERS:
        libraries = values[f"{corner.upper()}_LIB_FILES"].split()
        if len(libraries) != 1 or not Path(libraries[0]).is_file():
            raise FlowError(f"{corner.upper()}_LIB_FILES names no single Liberty file")
    return values


def time_corner(values, pdk_root, corner, folder):
    """Worst setup and hold slack of the final database at one corner."""
    library = values[f"{corner.upper()}_LIB_FILES"]
    rules = pdk_root / RCX_RULES.format(CORNERS[corner])
    if not rules.is_file():
        raise FlowError(f"{rules}: no such extraction rules")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    env = dict(os.environ, TIMING_ODB=str(Path(values["RESULTS_DIR"]) / "6_final.odb"),
               TIMING_LIB=library, TIMING_SDC=str(SDC), TIMING_RCX_RULES=str(rules),
               TIMING_REPORTS=str(folder))
    command = [values["OPENROAD_EXE"], "-no_init", "-exit", "-threads", "1", str(TIMING_SCRIPT)]
    seconds = run_logged(command, folder / "openroad.log", folder, TIMING_SECONDS, f"timing at {corner}", env)
    missed = setup_problems(read_report(folder / "unannotated.rpt"))
    if missed:
        raise FlowError(f"{len(missed)} loaded nets at {corner} have no extracted parasitics, first {missed[0]}")
    problems = setup_problems(read_report(folder / "check_setup.rpt"))
    if problems:
        raise FlowError(f"check_setup at {corner} is not clean: {problems[0]}")
    setup = worst(slacks(read_report(folder / "setup.rpt"), "max"))
    hold = worst(slacks(read_report(folder / "hold.rpt"), "min"))
    print(f"flow: {corner} corner timed in {seconds:.0f} s with {Path(library).name} and "
          f"{CORNERS[corner]} RC", flush=True)
    return setup, hold


def main():
    try:
        flow_home, pdk_root = check_inputs()
        work = work_folder()
        work_home = work / "orfs"
        if work_home.exists():
            shutil.rmtree(work_home)
        work_home.mkdir(parents=True)
        values = flow_tools(flow_home, work_home, work)
        print(f"flow: lc_control on sky130hd in {work_home}", flush=True)

        # Run the flow a stage at a time
        for stage in STAGES:
            seconds = run_logged(make_command(flow_home, work_home, stage), work / f"make_{stage}.log",
                                 work, STAGE_SECONDS, f"flow stage {stage}")
            print(f"flow: {stage} done in {seconds:.0f} s", flush=True)

        # Read the violations left in the detailed router's final DRC report, 5_route_drc.rpt,
        # and check their count against the router's own log.
        reports, logs = Path(values["REPORTS_DIR"]), Path(values["LOG_DIR"])
        violations = route_violations(read_report(reports / "5_route_drc.rpt"))
        summary = router_summary(read_report(logs / "5_2_route.log"))
        if violations != summary:
            raise FlowError(f"DRC report lists {violations} violations where the router's log gives {summary}")

        # Time each corner in its own session
        results = {corner: time_corner(values, pdk_root, corner, work / "timing" / corner) for corner in CORNERS}
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

    print(f"route_violations = {violations}")
    for corner, (setup, _) in results.items():
        print(f"flow: setup at {corner}", flush=True)
        print(f"setup_slack_ns = {setup:.4f}")
    for corner, (_, hold) in results.items():
        print(f"flow: hold at {corner}", flush=True)
        print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    main()
