"""Tests of the gm/ID table generator's refusals."""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run(args, environment, tmp_path):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "gmid.py"), *args,
                           "--out", str(tmp_path / "tables")], capture_output=True, text=True, env=environment)


def test_unknown_process_fails(tmp_path):
    result = run(["--process", "nokit"], dict(os.environ), tmp_path)
    assert result.returncode != 0 and "unknown process" in result.stderr
    assert not (tmp_path / "tables").exists()


def test_missing_kit_fails(tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result = run([], environment, tmp_path)
    assert result.returncode != 0 and "no sky130A" in result.stderr
    assert not (tmp_path / "tables").exists()
