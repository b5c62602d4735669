"""Tests of the README results table."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "results_table.py"
CONFIG = "tests/cases/results_config.toml"

README = """# project

## Results

<!-- results table, written by scripts/results_table.py -->
old table
<!-- end of results table -->

## Running it
"""

EXPECTED = [
    "| row | limit | result | bench | status |",
    "| --- | --- | --- | --- | --- |",
    "| swing | at least 1.1 V | 1.2 (slow) to 1.5 (tt) | `swing`, tt, slow | met |",
    "| dark_offset | at least -2, at most 2 mV | -0.7 (tt sample 1) to 0.9 (tt sample 2) | `cal`, tt, 2 seeds | met |",
    "| model_agreement | at most 1 % | not built | `model`, tt, slow | pending |",
    "| inl | at most 0.1 % | not built | `model`, tt, slow | not built (stretch) |",
    "| | | | | |",
    "| dac_range | at least 22 mV | 20.3 (slow) to 30.5 (tt) | `dac`, tt, slow | open, pending |",
]


def run(tmp_path, folder, readme=README):
    path = tmp_path / "README.md"
    path.write_text(readme)
    result = subprocess.run([sys.executable, str(SCRIPT), "--run", f"{CONFIG},{CASES / folder}",
                             "--readme", str(path)], capture_output=True, text=True, cwd=ROOT)
    return result, path.read_text()


def test_table_known_answer(tmp_path):
    result, text = run(tmp_path, "results_run")
    assert result.returncode == 0, result.stderr
    block = text.split("-->\n", 1)[1].split("\n<!-- end", 1)[0]
    assert block.splitlines() == EXPECTED
    assert text.startswith("# project") and text.endswith("## Running it\n")


@pytest.mark.parametrize("folder", ["results_run_garbled", "results_missing"])
def test_bad_run_fails_and_keeps_readme(tmp_path, folder):
    result, text = run(tmp_path, folder)
    assert result.returncode == 1
    assert "error:" in result.stderr
    assert text == README


def test_readme_without_markers_fails(tmp_path):
    readme = "# project\n\nno table here\n"
    result, text = run(tmp_path, "results_run", readme)
    assert result.returncode == 1
    assert "markers" in result.stderr
    assert text == readme
