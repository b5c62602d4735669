"""Tests of the control logic's command bench on known-answer outputs."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"
sys.path.insert(0, str(ROOT / "scripts"))

import logic  # noqa: E402
from logic import LogicError, check_run, check_self_test, offset_cases, read_count, write_parameters  # noqa: E402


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
    cases = offset_cases(text("base.parameters"))
    codes = [case["code"] for case in cases]
    assert sorted(code for code in codes if code is not None) == list(range(64))
    totals = [sum(case["parameters"][name] for name in ("ca_offset", "sh_offset")) for case in cases
              if case["code"] is None]
    assert min(totals) < -34e-3 and max(totals) > 34e-3


@pytest.mark.parametrize("index, dark, offset_mv, comparator_mv", [
    # code 9 at a quarter of its 1.06 mV step, less 0.4 nA for 2 us on 300 fF and the comparator
    (9, "+dark_current=4e-10", 22.75 * 1.06 - 2.6667 - 0.15, 0.15),
    # code 10 at half its step, no dark current
    (10, "+dark_current=0", 21.5 * 1.06 - 0.15, 0.15),
    # code 44 at three quarters of its step
    (44, "+dark_current=0", -12.75 * 1.06 - 0.05, 0.05),
])
def test_case_offset_known_answers(index, dark, offset_mv, comparator_mv):
    case = offset_cases(text("base.parameters"))[index]
    total = case["parameters"]["ca_offset"] + case["parameters"]["sh_offset"]
    assert case["code"] == index and case["plusargs"] == [dark]
    assert 1e3 * total == pytest.approx(offset_mv, abs=1e-3)
    assert 1e3 * case["parameters"]["comparator_offset"] == pytest.approx(comparator_mv)
    assert case["parameters"]["ca_offset"] != pytest.approx(case["parameters"]["sh_offset"])


def test_write_parameters_replaces_once(tmp_path):
    path = tmp_path / "case.parameters"
    write_parameters(text("base.parameters"), {"ca_offset": -1.5e-3, "comparator_offset": 2e-4}, path)
    lines = path.read_text().splitlines()
    assert "ca_offset -0.0015" in lines and "comparator_offset 0.0002" in lines
    assert "ca_offset 0.0" not in lines and "vref 0.30" in lines


@pytest.mark.parametrize("case, overrides", [
    ("base_twice.parameters", {"ca_offset": 1e-3}),
    ("base.parameters", {"no_such_parameter": 1e-3}),
])
def test_write_parameters_refuses_a_name_not_there_once(tmp_path, case, overrides):
    with pytest.raises(LogicError):
        write_parameters(text(case), overrides, tmp_path / "case.parameters")


@pytest.mark.parametrize("case", ["base_twice.parameters", "base_garbled.parameters"])
def test_cases_refuse_bad_base(case):
    with pytest.raises(LogicError):
        offset_cases(text(case))


def fake_runs(monkeypatch, bench_case, self_test_case, reset_case, returncode=0):
    """Replace iverilog and vvp with known-answer outputs."""
    def run(command, **options):
        output = ""
        if command[0] == "vvp":
            if "+selftest_wrong_code" in command:
                output = text(self_test_case)
            elif command[2].endswith("lc_control_reset.vvp"):
                output = text(reset_case)
            else:
                output = text(bench_case)
        return subprocess.CompletedProcess(command, returncode if command[0] == "vvp" else 0, output, "")
    monkeypatch.setattr(logic.subprocess, "run", run)


def test_main_sums_failures_over_cases(monkeypatch, tmp_path, capsys):
    fake_runs(monkeypatch, "bench_three.log", "bench_three.log", "reset_two.log")
    assert logic.main(["--work", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    count = len(offset_cases((ROOT / logic.PARAMETERS).read_text()))
    assert f"failures = {3 * count}" in lines and "unknown_outputs = 2" in lines


@pytest.mark.parametrize("bench, self_test, reset", [
    ("bench_pass.log", "selftest_passed.log", "reset_clean.log"),
    ("bench_no_count.log", "bench_three.log", "reset_clean.log"),
    ("bench_pass.log", "bench_three.log", "bench_pass.log"),
    ("bench_vvp_error.log", "bench_three.log", "reset_clean.log"),
])
def test_main_fails_without_figures(monkeypatch, tmp_path, capsys, bench, self_test, reset):
    fake_runs(monkeypatch, bench, self_test, reset)
    assert logic.main(["--work", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "failures =" not in captured.out and "error: logic:" in captured.err


def test_main_fails_on_a_crashed_run(monkeypatch, tmp_path, capsys):
    fake_runs(monkeypatch, "bench_pass.log", "bench_three.log", "reset_clean.log", returncode=1)
    assert logic.main(["--work", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "failures =" not in captured.out and "error: logic:" in captured.err


def test_missing_parameters_fail(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "logic.py"), "--work", str(tmp_path),
                             "--parameters", "tests/cases/logic/missing.parameters"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "failures =" not in result.stdout
    assert result.stderr.startswith("error: logic:")
