#!/usr/bin/env python3
"""Control logic's bench around the channel model, and its reset test"""
import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ["rtl/lc_sequencer.sv", "rtl/lc_calibration.sv", "rtl/lc_control.sv"]
MODEL = "model/lc_channel.sv"
MODEL_SCRIPT = "scripts/model.py"
BENCH = "rtl/lc_control_bench.sv"
RESET = "rtl/lc_control_reset.sv"
PARAMETERS = "lc_channel.parameters"
STAGE_SETTINGS = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD")

# One case for each code, with the comparator's threshold at a quarter, a half or three
# quarters of the code's own step, and six cases past the DAC's reach at both ends.
FRACTIONS = (0.25, 0.5, 0.75)
BEYOND = (118e-3, 28e-3, 4e-3)
COMPARATOR_OFFSETS = (0.15e-3, -0.15e-3, 0.05e-3)
DARK_CURRENT = 0.4e-9
COLLECT_S = 20 * 100e-9
CODES = 64

# Mode changes run on one condition, a threshold in the middle of code 40's step, which
# leaves room for the recalibrations' dither below it.
MODE_CODE = 40
MODE_RUNS = (
    ("scenes", []),
    ("sleep_read", []),
    ("sleep_startup", []),
    ("sleep_recalibration", ["+average=0"]),
    ("sleep_recalibration", ["+average=1"]),
    ("sleep_recalibration", ["+average=2"]),
    ("wake", []),
    ("calibrate_read", []),
    ("calibrate_sleep", []),
    ("calibrate_startup", []),
    ("reset_recalibration", []),
    ("reset_sleep", []),
)
SELF_TESTS = (
    ("selftest_wrong_code", "offsets", "a wrong expected code"),
    ("selftest_wrong_average", "self_test", "the half step left out of the expected setting"),
    ("selftest_wrong_wake", "self_test", "a wake expected one cycle long"),
    ("selftest_late_sleep", "self_test", "sleep expected through three registers"),
)

RUNTIME_ERROR = re.compile(r"^(ERROR|FATAL|VVP ERROR|WARNING|Error|Warning)\b|^\S+:\d+: (error|warning)", re.M)


class LogicError(Exception):
    pass


def read_count(text, name):
    """Return N from the one line 'name = N', a non-negative integer."""
    lines = [line for line in text.splitlines() if line.split("=")[0].strip() == name]
    if not lines:
        raise LogicError(f"no '{name} = N' line")
    if len(lines) > 1:
        raise LogicError(f"'{name}' printed {len(lines)} times")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[0].strip())
    if not match:
        raise LogicError(f"cannot parse '{lines[0].strip()}'")
    return int(match.group(1))


def check_run(text, returncode, what):
    """Refuse a run that exited with an error or printed a simulator error."""
    error = RUNTIME_ERROR.search(text)
    if returncode != 0:
        raise LogicError(f"{what} exited with status {returncode}"
                         + (f": {error.group(0)}" if error else ""))
    if error:
        line = text[error.start():].splitlines()[0]
        raise LogicError(f"{what} printed '{line}'")


def check_self_test(count, what="a wrong expected code"):
    if count == 0:
        raise LogicError(f"the self-test with {what} gave no failure, so the bench checks nothing")


def scalar(base_text, name):
    values = [line.split()[1:2] for line in base_text.splitlines() if line.split()[:1] == [name]]
    if len(values) != 1 or not values[0]:
        raise LogicError(f"the base parameters give '{name}' {len(values)} times, not once")
    try:
        return float(values[0][0])
    except ValueError:
        raise LogicError(f"cannot parse the base parameter '{name}'") from None


def dac_table(base_text):
    return [scalar(base_text, f"dac_shift[{code}]") for code in range(CODES)]


def threshold_offset(base_text, code, fraction, dark, comparator):
    """Offset of both amplifiers that puts the threshold a fraction into code's own step,
    less the dark read's charge and the comparator's offset. The step above code 63 is
    taken as the one below it."""
    shifts = dac_table(base_text)
    gain = scalar(base_text, "trim_gain")
    above = shifts[code + 1] if code + 1 < CODES else 2 * shifts[code] - shifts[code - 1]
    charge = (dark + scalar(base_text, "pixel_leakage")) * COLLECT_S
    return -gain * (shifts[code] + fraction * (above - shifts[code])) - charge / scalar(base_text, "cf") - comparator


def make_case(name, code, total, comparator, dark, share):
    answer = f"code {code}" if code is not None else "past the range"
    return {
        "name": name,
        "code": code,
        "about": f"{answer}, offset {1e3 * total:+.3f} mV, comparator {1e3 * comparator:+.2f} mV, "
                 f"dark current {1e9 * dark:.1f} nA",
        "parameters": {"ca_offset": share * total, "sh_offset": (1 - share) * total,
                       "comparator_offset": comparator},
        "plusargs": [f"+dark_current={dark:.4g}"],
    }


def offset_cases(base_text):
    """Return the bench's cases: name, model parameters to override, bench plusargs, and
    the code that the search must end on (None past the DAC's reach)."""
    shifts = dac_table(base_text)
    gain = scalar(base_text, "trim_gain")
    beyond = ([-gain * shifts[CODES - 1] - margin for margin in BEYOND]
              + [-gain * shifts[0] + margin for margin in reversed(BEYOND)])
    targets = [(code, None) for code in range(CODES)] + [(None, total) for total in beyond]
    cases = []
    for i, (code, total) in enumerate(targets):
        comparator = COMPARATOR_OFFSETS[i // 3 % len(COMPARATOR_OFFSETS)]
        dark = DARK_CURRENT if i % 4 == 1 else 0.0
        if code is not None:
            total = threshold_offset(base_text, code, FRACTIONS[code % len(FRACTIONS)], dark, comparator)

        # split the offset between the two amplifiers, both ways
        cases.append(make_case(f"case{i:02d}", code, total, comparator, dark, 0.7 if i % 2 else 0.3))
    return cases


def mode_case(base_text):
    comparator = COMPARATOR_OFFSETS[2]
    total = threshold_offset(base_text, MODE_CODE, 0.5, DARK_CURRENT, comparator)
    return make_case("modes", MODE_CODE, total, comparator, DARK_CURRENT, 0.3)


def write_parameters(base_text, overrides, path):
    """Write the base parameters with the named scalars replaced; each must be there once."""
    lines = base_text.splitlines()
    for name, value in overrides.items():
        places = [i for i, line in enumerate(lines) if line.split()[:1] == [name]]
        if len(places) != 1:
            raise LogicError(f"the base parameters give '{name}' {len(places)} times, not once")
        lines[places[0]] = f"{name} {value:.6g}"
    Path(path).write_text("\n".join(lines) + "\n")


def compile_bench(top, sources, output, log):
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(output), *sources]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    Path(log).write_text(" ".join(command) + "\n" + text)
    if result.returncode != 0:
        raise LogicError(f"iverilog failed on {top}: {text.strip().splitlines()[0] if text.strip() else 'no message'}")
    # Take every warning as an error: the logic, the model and both benches compile clean.
    if text.strip():
        raise LogicError(f"iverilog warns on {top}: {text.strip().splitlines()[0]}")


def run_vvp(vvp, plusargs, log, what):
    result = subprocess.run(["vvp", "-n", str(vvp), *plusargs], cwd=ROOT, capture_output=True,
                            text=True, timeout=300)
    text = result.stdout + result.stderr
    Path(log).write_text(text)
    check_run(text, result.returncode, what)
    return text


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def parameter_stage(folder):
    """Run the model bench's parameter stage at this run's corner into folder, and return
    the parameter file that it writes."""
    missing = [name for name in STAGE_SETTINGS if not os.environ.get(name)]
    if missing:
        raise LogicError(f"not set: {', '.join(missing)}; outside sign-off give --parameters FILE")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / PARAMETERS).unlink(missing_ok=True)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_PARAMETER_STAGE="1")
    print(f"logic: model parameter stage at corner {os.environ['SIGNOFF_CORNER']} in {folder}", flush=True)
    started = child_cpu_seconds()
    result = subprocess.run([sys.executable, MODEL_SCRIPT], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    (folder / "parameter_stage.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stderr.strip() or result.stdout.strip() or "no message").splitlines()[-1]
        raise LogicError(f"the model's parameter stage failed ({tail}), see {folder / 'parameter_stage.log'}")
    path = folder / PARAMETERS
    if not path.is_file():
        raise LogicError(f"the model's parameter stage wrote no {PARAMETERS} in {folder}")
    print(f"logic: parameter stage took {child_cpu_seconds() - started:.0f} s of CPU", flush=True)
    return path


def work_folder(given):
    if given:
        return Path(given)
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    return ROOT / "build" / "logic"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="folder for the compiled benches and logs")
    parser.add_argument("--parameters", help="model parameters to run on, in place of the parameter stage")
    options = parser.parse_args(argv)
    started = time.monotonic()
    try:
        work = work_folder(options.work).resolve()
        work.mkdir(parents=True, exist_ok=True)
        if options.parameters:
            base = ROOT / options.parameters
            if not base.is_file():
                raise LogicError(f"{options.parameters}: no such parameter file")
        else:
            base = parameter_stage(work / "parameters")
        base_text = base.read_text()
        cases = offset_cases(base_text)
        modes = mode_case(base_text)

        # Compile both benches
        print(f"logic: compiling the bench and the reset test in {work}", flush=True)
        bench = work / "lc_control_bench.vvp"
        reset = work / "lc_control_reset.vvp"
        compile_bench("lc_control_bench", [BENCH, MODEL, *LOGIC], bench, work / "compile_bench.log")
        compile_bench("lc_control_reset", [RESET, *LOGIC], reset, work / "compile_reset.log")
        bench_started = child_cpu_seconds()

        # Run every offset case
        failures = 0
        for number, case in enumerate(cases, 1):
            parameters = work / f"{case['name']}.parameters"
            write_parameters(base_text, case["parameters"], parameters)
            text = run_vvp(bench, [f"+parameters={parameters}", *case["plusargs"]],
                           work / f"{case['name']}.log", case["name"])
            count = read_count(text, "failures")
            failures += count
            print(f"logic: {case['name']} ({number} of {len(cases)}), {case['about']}: {count} failures",
                  flush=True)

        # Run every mode change
        parameters = work / "modes.parameters"
        write_parameters(base_text, modes["parameters"], parameters)
        for number, (mode, extra) in enumerate(MODE_RUNS, 1):
            name = "_".join([mode, *(argument.split("=")[1] for argument in extra)])
            text = run_vvp(bench, [f"+parameters={parameters}", *modes["plusargs"], f"+mode={mode}", *extra],
                           work / f"{name}.log", name)
            count = read_count(text, "failures")
            failures += count
            summary = [line[len("bench: "):] for line in text.splitlines() if re.match(r"bench: \d+ sessions", line)]
            print(f"logic: {name} ({number} of {len(MODE_RUNS)}), {summary[0] if summary else 'no summary'}: "
                  f"{count} failures", flush=True)

        # Check that a wrong expectation fails
        for flag, mode, what in SELF_TESTS:
            if mode == "offsets":
                case_parameters = work / "selftest.parameters"
                write_parameters(base_text, cases[0]["parameters"], case_parameters)
                plusargs = [f"+parameters={case_parameters}", *cases[0]["plusargs"]]
            else:
                plusargs = [f"+parameters={parameters}", *modes["plusargs"], f"+mode={mode}"]
            text = run_vvp(bench, [*plusargs, f"+{flag}"], work / f"{flag}.log", f"the self-test {flag}")
            self_test = read_count(text, "failures")
            check_self_test(self_test, what)
            print(f"logic: self-test with {what} gave {self_test} failures, as it must", flush=True)

        # Run the reset test
        text = run_vvp(reset, [], work / "reset.log", "the reset test")
        unknown = read_count(text, "unknown_outputs")
        print(f"logic: reset test finds {unknown} unknown output bits", flush=True)
        bench_cpu = child_cpu_seconds() - bench_started
    except (LogicError, OSError, subprocess.SubprocessError) as error:
        print(f"error: logic: {error}", file=sys.stderr)
        return 1

    print(f"logic: {len(cases)} cases and {len(MODE_RUNS)} mode runs in {time.monotonic() - started:.1f} s, "
          f"{bench_cpu:.1f} s of CPU in Icarus, logs in {work}", flush=True)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
