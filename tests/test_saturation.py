"""Tests of the saturation margin read from the loop bench's operating point."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "saturation"
sys.path.insert(0, str(ROOT / "scripts"))
from readlog import RecordError  # noqa: E402
from saturation import devices, margins  # noqa: E402


def margins_of(case):
    return margins(devices((CASES / case).read_text().splitlines()))


def test_known_answer_leaves_out_other_blocks_and_dummies():
    found = margins_of("good.txt")
    assert sorted(found) == ["m.xca.xota.x81.msky13", "m.xca.xota.x82.msky13", "m.xca.xota.x83.msky13"]
    assert found["m.xca.xota.x82.msky13"] == pytest.approx(0.264838 - 0.237998)
    assert found["m.xca.xota.x83.msky13"] == pytest.approx(1.08013 - 0.236307)


@pytest.mark.parametrize("case", ["good.txt", "reversed.txt"])
def test_smallest_margin_is_found_in_either_order(case):
    found = margins_of(case)
    assert min(found.values()) == pytest.approx(0.02684)


@pytest.mark.parametrize("case", ["garbled.txt", "short_row.txt", "no_amplifier.txt", "no_section.txt", "no_vdsat.txt"])
def test_garbled_or_missing_input_fails(case):
    with pytest.raises(RecordError):
        margins_of(case)


def test_script_prints_the_figure_and_fails_on_a_missing_log(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "saturation.py"), str(CASES / "good.txt")],
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert "saturation_margin_mv = 26.84" in done.stdout
    missing = subprocess.run([sys.executable, str(ROOT / "scripts" / "saturation.py"), str(tmp_path / "none.txt")],
                             capture_output=True, text=True)
    assert missing.returncode != 0 and "no such table" in missing.stderr
