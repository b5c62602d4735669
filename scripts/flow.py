#!/usr/bin/env python3
"""Control logic through the OpenROAD flow"""
import os
import re
import shutil
import statistics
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

# Derate cell delays 5% each way. The kit's fast view stops short of the top of the
# supply, so the fast corner's early cell derate also takes the cells' extra speed there.
DERATE = 0.05
TOP_SUPPLY_V = 1.98

CELL = re.compile(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)\s*\{', re.M)
DELAY_TABLE = re.compile(r'\b(cell_rise|cell_fall)\s*\([^)]*\)\s*\{(.*?)\}', re.S)
VALUES = re.compile(r'\bvalues\s*\((.*?)\)\s*;', re.S)
NOMINAL_VOLTAGE = re.compile(r'^\s*nom_voltage\s*:\s*([-+0-9.eE]+)\s*;', re.M)
NUMBER = re.compile(r'^-?\d+(\.\d*)?([eE][-+]?\d+)?$')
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


# cell speed at the top of the supply

def liberty_voltage(text):
    """The nominal supply of a Liberty view."""
    found = NOMINAL_VOLTAGE.findall(text)
    if len(found) != 1:
        raise FlowError(f"Liberty view gives nom_voltage {len(found)} times, not once")
    return float(found[0])


def liberty_cells(text):
    """Each cell's text in a Liberty view, by name."""
    starts = [(match.start(), match.group(1)) for match in CELL.finditer(text)]
    cells = {}
    for (start, name), (end, _) in zip(starts, starts[1:] + [(len(text), None)]):
        if name in cells:
            raise FlowError(f"Liberty view has cell {name} twice")
        cells[name] = text[start:end]
    return cells


def delay_values(cells, cell, required=True):
    """Every entry of a cell's cell_rise and cell_fall tables, in file order; None for a
    cell that the view leaves out when it is not required."""
    if cell not in cells:
        if required:
            raise FlowError(f"Liberty view has no cell {cell}")
        return None
    values = []
    for table in DELAY_TABLE.finditer(cells[cell]):
        found = VALUES.search(table.group(2))
        if not found:
            raise FlowError(f"a {table.group(1)} table of {cell} has no values")
        for item in re.split(r'[",\\\s]+', found.group(1)):
            if not item:
                continue
            if not NUMBER.match(item):
                raise FlowError(f"a {table.group(1)} table of {cell} holds '{item[:20]}'")
            values.append(float(item))
    return values


def cell_speedup(lower, upper, lower_v, upper_v, target_v):
    """Fraction by which a cell's delays fall from the upper view's supply to target_v,
    extrapolated in a straight line from the lower view: the median over the table
    entries, since entries near zero delay give wild ratios."""
    if len(lower) != len(upper) or not upper:
        raise FlowError(f"the two views give {len(lower)} and {len(upper)} delay entries")
    if not lower_v < upper_v <= target_v:
        raise FlowError(f"cannot extrapolate from {lower_v} and {upper_v} V to {target_v} V")
    ratios = [(low / high - 1) * (target_v - upper_v) / (upper_v - lower_v)
              for low, high in zip(lower, upper) if low > 0 and high > 0]
    if not ratios:
        raise FlowError("no positive delay to compare")
    return statistics.median(ratios)


def netlist_cells(text, prefix):
    """Names of the library's cells that a Verilog netlist instantiates."""
    cells = set(re.findall(rf'^\s*({re.escape(prefix)}\w+)\s+[\\\w]', text, re.M))
    if not cells:
        raise FlowError(f"netlist instantiates no {prefix} cell")
    return cells


def supply_speedup(lower_text, upper_text, cells, target_v):
    """Largest speed-up at target_v over the cells that have delay tables, and its cell.
    Physical cells (taps, fill) are not in the timing views and are passed over."""
    lower_v, upper_v = liberty_voltage(lower_text), liberty_voltage(upper_text)
    lower_cells, upper_cells = liberty_cells(lower_text), liberty_cells(upper_text)
    found = []
    for cell in sorted(cells):
        upper = delay_values(upper_cells, cell, required=False)
        if upper:
            found.append((cell_speedup(delay_values(lower_cells, cell), upper, lower_v, upper_v, target_v), cell))
    if not found:
        raise FlowError("no cell of the netlist has delay tables")
    return max(found)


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
             "FAST_LOW_SUPPLY_LIB", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR")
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
    if not Path(values["FAST_LOW_SUPPLY_LIB"]).is_file():
        raise FlowError("FAST_LOW_SUPPLY_LIB names no Liberty file")
    return values


def early_cell_derates(values):
    """Early cell derate of each corner: 5% below one, and at the fast corner lower still by
    the speed-up that the routed netlist's cells gain from the fast view's supply to the
    top of the range."""
    netlist = read_report(Path(values["RESULTS_DIR"]) / "6_final.v")
    cells = netlist_cells(netlist, "sky130_fd_sc_hd__")
    upper_text = read_report(values["FAST_LIB_FILES"])
    lower_text = read_report(values["FAST_LOW_SUPPLY_LIB"])
    speedup, cell = supply_speedup(lower_text, upper_text, cells, TOP_SUPPLY_V)
    derates = {"slow": 1 - DERATE, "fast": (1 - DERATE) * (1 - max(speedup, 0.0))}
    print(f"flow: the fast view stops at {liberty_voltage(upper_text):g} V; extrapolated from its "
          f"{liberty_voltage(lower_text):g} V view, the routed cells are up to {100 * speedup:.2f}% faster at "
          f"{TOP_SUPPLY_V:g} V ({cell}), so the fast corner is timed with an early cell derate of "
          f"{derates['fast']:.4f} in place of {1 - DERATE:.2f}", flush=True)
    return derates


def time_corner(values, pdk_root, corner, folder, early_cell_derate):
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
               TIMING_REPORTS=str(folder), TIMING_EARLY_CELL_DERATE=f"{early_cell_derate:.6f}")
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
    print(f"flow: {corner} corner timed in {seconds:.0f} s with {Path(library).name}, "
          f"{CORNERS[corner]} RC and an early cell derate of {early_cell_derate:.4f}", flush=True)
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
        derates = early_cell_derates(values)
        results = {corner: time_corner(values, pdk_root, corner, work / "timing" / corner, derates[corner])
                   for corner in CORNERS}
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
