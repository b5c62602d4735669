"""Tests of the control logic's command bench on known-answer outputs."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"
sys.path.insert(0, str(ROOT / "scripts"))

import logic  # noqa: E402
from logic import (LogicError, check_run, check_self_test, mode_case, offset_cases, read_count,  # noqa: E402
                   write_parameters)


def text(case):
    return (CASES / case).read_text()


@pytest.mark.parametrize("case, name, expected", [
    ("bench_pass.log", "failures", 0),
    ("bench_three.log", "failures", 3),
    ("reset_clean.log", "unknown_outputs", 0),
    ("reset_two.log", "unknown_outputs", 2),
])
def test_known_counts(case, name, expected):
    assert read_count(text(case), name) == expected


@pytest.mark.parametrize("case, name", [
    ("bench_no_count.log", "failures"),
    ("bench_garbled.log", "failures"),
    ("bench_negative.log", "failures"),
    ("bench_twice.log", "failures"),
    ("reset_clean.log", "failures"),
    ("bench_pass.log", "unknown_outputs"),
])
def test_missing_or_garbled_count_fails(case, name):
    with pytest.raises(LogicError):
        read_count(text(case), name)


@pytest.mark.parametrize("case, returncode", [
    ("bench_fatal.log", 1),
    ("bench_vvp_error.log", 0),
    ("bench_pass.log", 1),
])
def test_failed_run_fails(case, returncode):
    with pytest.raises(LogicError):
        check_run(text(case), returncode, "case00")


def test_clean_run_passes():
    check_run(text("bench_three.log"), 0, "case00")


def test_self_test_that_did_not_fail_fails():
    with pytest.raises(LogicError):
        check_self_test(read_count(text("selftest_passed.log"), "failures"))
    check_self_test(read_count(text("bench_three.log"), "failures"))


def test_cases_span_every_code_and_both_ends():
    cases = offset_cases(text("corner.parameters"))
    codes = [case["code"] for case in cases]
    assert sorted(code for code in codes if code is not None) == list(range(64))
    totals = [sum(case["parameters"][name] for name in ("ca_offset", "sh_offset")) for case in cases
              if case["code"] is None]
    # the DAC reaches -1.3 * 31.2 mV and +1.3 * 32 mV
    assert 1e3 * min(totals) == pytest.approx(-1.3 * 31.2 - 118) and 1e3 * max(totals) == pytest.approx(1.3 * 32 + 118)
    assert sorted(1e3 * total for total in totals) == pytest.approx(
        [-158.56, -68.56, -44.56, 45.6, 69.6, 159.6])


# 0.4 nA and the 2 pA leakage for 2 us on 300 fF
DARK_MV = (0.4e-9 + 2e-12) * 2e-6 / 300e-15 * 1e3
LEAK_MV = 2e-12 * 2e-6 / 300e-15 * 1e3


@pytest.mark.parametrize("index, dark, offset_mv, comparator_mv", [
    # code 9 at a quarter of its 1 mV step, times the trim gain of 1.3
    (9, "+dark_current=4e-10", 1.3 * 22.75 - DARK_MV - 0.15, 0.15),
    # code 31 at half of the 1.2 mV step across the carry
    (31, "+dark_current=0", 1.3 * (1.0 - 0.6) - LEAK_MV + 0.15, -0.15),
    # code 44 at three quarters of its step, above the carry
    (44, "+dark_current=0", -1.3 * 12.95 - LEAK_MV - 0.05, 0.05),
    # code 63 at a quarter of the step below it, carried on above
    (63, "+dark_current=0", -1.3 * 31.45 - LEAK_MV - 0.15, 0.15),
])
def test_case_offset_known_answers(index, dark, offset_mv, comparator_mv):
    case = offset_cases(text("corner.parameters"))[index]
    total = case["parameters"]["ca_offset"] + case["parameters"]["sh_offset"]
    assert case["code"] == index and case["plusargs"] == [dark]
    assert 1e3 * total == pytest.approx(offset_mv, abs=1e-6)
    assert 1e3 * case["parameters"]["comparator_offset"] == pytest.approx(comparator_mv)
    assert case["parameters"]["ca_offset"] != pytest.approx(case["parameters"]["sh_offset"])


def test_mode_case_sits_in_the_middle_of_code_40():
    case = mode_case(text("corner.parameters"))
    total = case["parameters"]["ca_offset"] + case["parameters"]["sh_offset"]
    assert case["code"] == 40 and case["plusargs"] == ["+dark_current=4e-10"]
    assert 1e3 * total == pytest.approx(-1.3 * 8.7 - DARK_MV - 0.05, abs=1e-6)


def test_write_parameters_replaces_once(tmp_path):
    path = tmp_path / "case.parameters"
    write_parameters(text("corner.parameters"), {"ca_offset": -1.5e-3, "comparator_offset": 2e-4}, path)
    lines = path.read_text().splitlines()
    assert "ca_offset -0.0015" in lines and "comparator_offset 0.0002" in lines
    assert "ca_offset 0.0" not in lines and "vref 0.30" in lines and "hold_settle_ns 350" in lines


@pytest.mark.parametrize("case, overrides", [
    ("corner_twice.parameters", {"trim_gain": 1.2}),
    ("corner.parameters", {"no_such_parameter": 1e-3}),
])
def test_write_parameters_refuses_a_name_not_there_once(tmp_path, case, overrides):
    with pytest.raises(LogicError):
        write_parameters(text(case), overrides, tmp_path / "case.parameters")


@pytest.mark.parametrize("case", ["corner_twice.parameters", "corner_garbled.parameters", "corner_gap.parameters"])
def test_cases_refuse_bad_base(case):
    with pytest.raises(LogicError):
        offset_cases(text(case))
    with pytest.raises(LogicError):
        mode_case(text(case))


def fake_runs(monkeypatch, bench_case, self_test_case, reset_case, returncode=0):
    """Replace iverilog and vvp with known-answer outputs."""
    def run(command, **options):
        output = ""
        if command[0] == "vvp":
            if any(argument.startswith("+selftest_") for argument in command):
                output = text(self_test_case)
            elif command[2].endswith("lc_control_reset.vvp"):
                output = text(reset_case)
            else:
                output = text(bench_case)
        return subprocess.CompletedProcess(command, returncode if command[0] == "vvp" else 0, output, "")
    monkeypatch.setattr(logic.subprocess, "run", run)


PARAMETERS = ["--parameters", "tests/cases/logic/corner.parameters"]


def test_main_sums_failures_over_cases(monkeypatch, tmp_path, capsys):
    fake_runs(monkeypatch, "bench_three.log", "bench_three.log", "reset_two.log")
    assert logic.main(["--work", str(tmp_path), *PARAMETERS]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(logic.MODE_RUNS) == 12 and len(logic.SELF_TESTS) == 4
    assert f"failures = {3 * (70 + 12)}" in lines and "unknown_outputs = 2" in lines
    assert sum("as it must" in line for line in lines) == 4


@pytest.mark.parametrize("bench, self_test, reset", [
    ("bench_pass.log", "selftest_passed.log", "reset_clean.log"),
    ("bench_no_count.log", "bench_three.log", "reset_clean.log"),
    ("bench_pass.log", "bench_three.log", "bench_pass.log"),
    ("bench_vvp_error.log", "bench_three.log", "reset_clean.log"),
])
def test_main_fails_without_figures(monkeypatch, tmp_path, capsys, bench, self_test, reset):
    fake_runs(monkeypatch, bench, self_test, reset)
    assert logic.main(["--work", str(tmp_path), *PARAMETERS]) == 1
    captured = capsys.readouterr()
    assert "failures =" not in captured.out and "error: logic:" in captured.err


def test_main_fails_on_a_crashed_run(monkeypatch, tmp_path, capsys):
    fake_runs(monkeypatch, "bench_pass.log", "bench_three.log", "reset_clean.log", returncode=1)
    assert logic.main(["--work", str(tmp_path), *PARAMETERS]) == 1
    captured = capsys.readouterr()
    assert "failures =" not in captured.out and "error: logic:" in captured.err


def test_missing_parameters_fail(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "logic.py"), "--work", str(tmp_path),
                             "--parameters", "tests/cases/logic/missing.parameters"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "failures =" not in result.stdout
    assert result.stderr.startswith("error: logic:")


def test_self_test_of_one_new_check_that_did_not_fail_fails(monkeypatch, tmp_path, capsys):
    def run(command, **options):
        output = ""
        if command[0] == "vvp":
            if "+selftest_wrong_wake" in command:
                output = text("selftest_passed.log")
            elif command[2].endswith("lc_control_reset.vvp"):
                output = text("reset_clean.log")
            elif any(argument.startswith("+selftest_") for argument in command):
                output = text("bench_three.log")
            else:
                output = text("bench_pass.log")
        return subprocess.CompletedProcess(command, 0, output, "")
    monkeypatch.setattr(logic.subprocess, "run", run)
    assert logic.main(["--work", str(tmp_path), *PARAMETERS]) == 1
    captured = capsys.readouterr()
    assert "failures =" not in captured.out and "a wake expected one cycle long" in captured.err


STAGE = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_CORNER": "slow",
         "SIGNOFF_TEMP": "-20", "SIGNOFF_VDD": "1.62", "SIGNOFF_SEED": "7"}


def test_parameter_stage_runs_the_model_script_into_its_folder(monkeypatch, tmp_path):
    seen = {}

    def run(command, **options):
        seen.update(command=command, environment=options["env"], cwd=options["cwd"])
        (Path(options["env"]["SIGNOFF_DIR"]) / "lc_channel.parameters").write_text(text("corner.parameters"))
        return subprocess.CompletedProcess(command, 0, "model: parameter stage only, no sweep\n", "")
    for name, value in STAGE.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic.subprocess, "run", run)
    path = logic.parameter_stage(tmp_path / "parameters")
    assert path == tmp_path / "parameters" / "lc_channel.parameters" and path.is_file()
    assert seen["command"][1:] == ["scripts/model.py"] and seen["cwd"] == ROOT
    environment = seen["environment"]
    assert environment["SIGNOFF_PARAMETER_STAGE"] == "1" and environment["SIGNOFF_DIR"] == str(tmp_path / "parameters")
    assert all(environment[name] == value for name, value in STAGE.items())


def test_parameter_stage_that_fails_or_writes_nothing_fails(monkeypatch, tmp_path):
    for name, value in STAGE.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(logic.subprocess, "run",
                        lambda command, **options: subprocess.CompletedProcess(command, 1, "", "error: ngspice failed\n"))
    with pytest.raises(LogicError, match="ngspice failed"):
        logic.parameter_stage(tmp_path / "parameters")
    monkeypatch.setattr(logic.subprocess, "run",
                        lambda command, **options: subprocess.CompletedProcess(command, 0, "", ""))
    with pytest.raises(LogicError, match="wrote no"):
        logic.parameter_stage(tmp_path / "parameters")


def test_parameter_stage_outside_sign_off_fails(monkeypatch, tmp_path):
    for name in STAGE:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(LogicError, match="--parameters"):
        logic.parameter_stage(tmp_path / "parameters")
