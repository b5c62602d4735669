#!/usr/bin/env python3
"""Control logic's bench around the channel model, and its reset test"""
import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ["rtl/lc_sequencer.sv", "rtl/lc_calibration.sv", "rtl/lc_control.sv"]
MODEL = "model/lc_channel.sv"
BENCH = "rtl/lc_control_bench.sv"
RESET = "rtl/lc_control_reset.sv"
PARAMETERS = "rtl/lc_control_bench.parameters"

# One case for each code, with the comparator's threshold at a quarter, a half or three
# quarters of the code's step, and six cases past the DAC's range at both ends.
FRACTIONS = (0.25, 0.5, 0.75)
BEYOND = (-150e-3, -60e-3, -36e-3, 36e-3, 60e-3, 150e-3)
COMPARATOR_OFFSETS = (0.15e-3, -0.15e-3, 0.05e-3)
DARK_CURRENT = 0.4e-9
COLLECT_S = 20 * 100e-9
CODES = 64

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


def check_self_test(count):
    if count == 0:
        raise LogicError("the self-test with a wrong expected code gave no failure, so the bench checks nothing")


def scalar(base_text, name):
    values = [line.split()[1:2] for line in base_text.splitlines() if line.split()[:1] == [name]]
    if len(values) != 1 or not values[0]:
        raise LogicError(f"the base parameters give '{name}' {len(values)} times, not once")
    try:
        return float(values[0][0])
    except ValueError:
        raise LogicError(f"cannot parse the base parameter '{name}'") from None


def offset_cases(base_text):
    """Return the bench's cases: name, model parameters to override, bench plusargs, and
    the code that the search must end on by the base parameters' nominal step (None past
    the DAC's range)."""
    step = scalar(base_text, "trim_gain") * (scalar(base_text, "dac_shift[33]") - scalar(base_text, "dac_shift[32]"))
    cf = scalar(base_text, "cf")
    targets = [(code, None) for code in range(CODES)] + [(None, total) for total in BEYOND]
    cases = []
    for i, (code, total) in enumerate(targets):
        comparator = COMPARATOR_OFFSETS[i // 3 % len(COMPARATOR_OFFSETS)]
        dark = DARK_CURRENT if i % 4 == 1 else 0.0

        # Put the threshold inside the code's step, less the dark read's leakage
        if code is not None:
            fraction = FRACTIONS[code % len(FRACTIONS)]
            total = -(code - 32 + fraction) * step - dark * COLLECT_S / cf - comparator

        # split the offset between the two amplifiers, both ways
        share = 0.7 if i % 2 else 0.3
        answer = f"code {code}" if code is not None else "past the range"
        cases.append({
            "name": f"case{i:02d}",
            "code": code,
            "about": f"{answer}, offset {1e3 * total:+.3f} mV, comparator {1e3 * comparator:+.2f} mV, "
                     f"dark current {1e9 * dark:.1f} nA",
            "parameters": {"ca_offset": share * total, "sh_offset": (1 - share) * total,
                           "comparator_offset": comparator},
            "plusargs": [f"+dark_current={dark:.4g}"],
        })
    return cases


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


def work_folder(given):
    if given:
        return Path(given)
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    return ROOT / "build" / "logic"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="folder for the compiled benches and logs")
    parser.add_argument("--parameters", default=PARAMETERS, help="base parameters of the model")
    options = parser.parse_args(argv)
    started = time.monotonic()
    try:
        base = ROOT / options.parameters
        if not base.is_file():
            raise LogicError(f"{options.parameters}: no such parameter file")
        base_text = base.read_text()
        work = work_folder(options.work).resolve()
        work.mkdir(parents=True, exist_ok=True)

        # Compile both benches
        print(f"logic: compiling the bench and the reset test in {work}", flush=True)
        bench = work / "lc_control_bench.vvp"
        reset = work / "lc_control_reset.vvp"
        compile_bench("lc_control_bench", [BENCH, MODEL, *LOGIC], bench, work / "compile_bench.log")
        compile_bench("lc_control_reset", [RESET, *LOGIC], reset, work / "compile_reset.log")

        # Run every offset case
        cases = offset_cases(base_text)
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

        # Check that a wrong expectation fails
        parameters = work / "selftest.parameters"
        write_parameters(base_text, cases[0]["parameters"], parameters)
        text = run_vvp(bench, [f"+parameters={parameters}", *cases[0]["plusargs"], "+selftest_wrong_code"],
                       work / "selftest.log", "the self-test")
        self_test = read_count(text, "failures")
        check_self_test(self_test)
        print(f"logic: self-test with a wrong expected code gave {self_test} failures, as it must", flush=True)

        # Run the reset test
        text = run_vvp(reset, [], work / "reset.log", "the reset test")
        unknown = read_count(text, "unknown_outputs")
        print(f"logic: reset test finds {unknown} unknown output bits", flush=True)
    except (LogicError, OSError, subprocess.SubprocessError) as error:
        print(f"error: logic: {error}", file=sys.stderr)
        return 1

    print(f"logic: {len(cases)} cases in {time.monotonic() - started:.1f} s, logs in {work}", flush=True)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
