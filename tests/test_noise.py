"""Tests of the noise estimate's arithmetic and its refusals."""
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from noise import NoiseError, noise_terms, value  # noqa: E402


def test_ktc_terms_known_answers():
    # 1.2 pF pixel on 0.3 pF feedback gives 235 uV; 0.5 pF sampling gives 91 uV at 27 C
    terms, _ = noise_terms(27.0, 300e-15, 1.2e-12, 0.5e-12, 3.7, 0.0, 0.0, 0.0)
    assert terms["pixel reset, sqrt(kT Cpd)/Cf"] == pytest.approx(235e-6, rel=0.01)
    assert terms["sampling, kT/Cs"] == pytest.approx(91e-6, rel=0.01)


def test_reset_level_scales_with_gain_and_total_is_root_sum_square():
    terms, total = noise_terms(27.0, 300e-15, 1.2e-12, 0.5e-12, 3.7, 95e-6, 265e-6, 100e-6)
    assert terms["charge amplifier reset level"] == pytest.approx(3.7 * 95e-6)
    assert total == pytest.approx(math.sqrt(sum(v ** 2 for v in terms.values())))
    hot, _ = noise_terms(85.0, 300e-15, 1.2e-12, 0.5e-12, 3.7, 0.0, 0.0, 0.0)
    assert hot["sampling, kT/Cs"] > terms["sampling, kT/Cs"]


@pytest.mark.parametrize("args", [
    (27.0, -300e-15, 1.2e-12, 0.5e-12, 3.7, 0, 0, 0),
    (27.0, 300e-15, 1.2e-12, 0.5, 3.7, 0, 0, 0),
    (27.0, 300e-15, 1.2e-12, 0.5e-12, -3.7, 0, 0, 0),
])
def test_implausible_inputs_fail(args):
    with pytest.raises(NoiseError):
        noise_terms(*args)


def test_value_reads_the_last_printed_number():
    assert value("total = 1e-3\ntotal = 2.5e-4\n", "total") == 2.5e-4


@pytest.mark.parametrize("text", ["", "total = nan\n", "total = garbled\n", "totals = 1\n"])
def test_value_refuses_missing_or_garbled(text):
    with pytest.raises(NoiseError):
        value(text, "total")


def test_script_without_signoff_environment_fails():
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "noise.py")],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "output_uv" not in result.stdout
