"""Tests of the datasheet table."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

from datasheet import read_limits, read_values, worst  # noqa: E402

LIMITS = ROOT / "signoff" / "lucidcolumn.limits.toml"


def test_worst_picks_nearest_bound_on_either_side():
    rows = read_limits(LIMITS)
    values = read_values(CASES / "values_good.csv")
    assert worst(rows["dark_offset"], values["dark_offset"])[1] == -1.9
    assert worst(rows["dark_offset"], list(reversed(values["dark_offset"])))[1] == -1.9
    assert worst(rows["swing"], values["swing"])[1] == 1.12


def test_table_names_run_and_netlist(tmp_path):
    out = tmp_path / "table.rst"
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "datasheet.py"),
                             str(CASES / "values_good.csv"), "--run", "run X", "--out", str(out),
                             "--limits", str(LIMITS)], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "-1.9 mV" in text and "schematic, run X" in text and "not measured" in text


@pytest.mark.parametrize("case", ["values_garbled.csv", "missing.csv"])
def test_bad_values_fail_and_write_nothing(case, tmp_path):
    out = tmp_path / "table.rst"
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "datasheet.py"),
                             str(CASES / case), "--run", "run X", "--out", str(out),
                             "--limits", str(LIMITS)], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert not out.exists()


def test_own_rows_and_netlist_label(tmp_path):
    out = tmp_path / "table.rst"
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "datasheet.py"),
                             str(CASES / "values_good.csv"), "--run", "run X", "--out", str(out),
                             "--limits", str(LIMITS), "--limits", str(ROOT / "signoff" / "lucidcolumn.toml"),
                             "--netlist", "schematic, OTAs extracted"], capture_output=True, text=True,
                            cwd=ROOT)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "schematic, OTAs extracted, run X" in text and "settled_read" in text


def test_source_names_a_row_that_is_not_the_netlist(tmp_path):
    out = tmp_path / "table.rst"
    command = [sys.executable, str(ROOT / "scripts" / "datasheet.py"), str(CASES / "values_good.csv"),
               "--run", "run X", "--out", str(out), "--limits", str(LIMITS)]
    result = subprocess.run(command + ["--source", "swing=model"], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "model, run X" in text and "schematic, run X" in text
    result = subprocess.run(command + ["--source", "nosuchrow=model"], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1 and "nosuchrow" in result.stderr
