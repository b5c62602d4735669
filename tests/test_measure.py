"""Tests of the measurement scripts on known-answer logs."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

from readlog import RecordError, read_records  # noqa: E402
from frame_error import frame_error  # noqa: E402
from swing import swing  # noqa: E402


def run_script(script, log):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / script), str(log)],
                          capture_output=True, text=True)


def figure(output, name):
    for line in output.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split("=")[1])
    raise AssertionError(f"{name} not printed in:\n{output}")


@pytest.mark.parametrize("case, expected", [
    ("frame_half_high.log", 0.5),
    ("frame_ghost.log", 38.0),
    ("frame_mixed_a.log", 0.7),
    ("frame_mixed_b.log", 0.7),
])
def test_frame_error_known_answers(case, expected):
    result = run_script("frame_error.py", CASES / case)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "error_pct") == pytest.approx(expected, abs=1e-3)


def test_frame_error_leaves_out_the_overexposed_read():
    reads = read_records(CASES / "frame_half_high.log", "frame", ["charge_fc", "out_v", "vref_v"])
    _, errors = frame_error(reads)
    assert 6 not in errors and 7 in errors


@pytest.mark.parametrize("case", ["frame_garbled.log", "frame_no_full.log", "missing.log"])
def test_frame_error_bad_input_fails(case):
    result = run_script("frame_error.py", CASES / case)
    assert result.returncode != 0
    assert "error_pct" not in result.stdout
    assert "error:" in result.stderr


@pytest.mark.parametrize("case, expected", [
    ("swing_knee_090.log", 1.1 * 0.97),
    ("swing_knee_110.log", 1.1 * 1.17),
    ("swing_linear.log", 1.1 * 1.3),
    ("swing_clip_high.log", 1.1 * (0.95 + 0.05 / 4.5454545)),
    ("swing_bulge_up.log", 1.1 * 0.97),
])
def test_swing_known_answers(case, expected):
    result = run_script("swing.py", CASES / case)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "swing_v") == pytest.approx(expected, abs=2e-4)


def test_swing_takes_reads_in_charge_order():
    reads = read_records(CASES / "swing_knee_090.log", "swing", ["charge_fc", "out_v"])
    forward, _ = swing(reads)
    backward, _ = swing(list(reversed(reads)))
    assert forward == pytest.approx(backward)


def test_swing_refuses_duplicate_charges():
    reads = read_records(CASES / "swing_linear.log", "swing", ["charge_fc", "out_v"])
    with pytest.raises(RecordError):
        swing(reads + [dict(reads[3], index=len(reads))])


@pytest.mark.parametrize("case", ["frame_garbled.log", "missing.log"])
def test_swing_bad_input_fails(case):
    result = run_script("swing.py", CASES / case)
    assert result.returncode != 0
    assert "swing_v" not in result.stdout
