"""Tests of the datasheet plots."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PLOTS = CASES / "datasheet_plots"
sys.path.insert(0, str(ROOT / "scripts"))

from datasheet import DatasheetError  # noqa: E402
from datasheet_plots import by_corner, read_noise_terms, read_waves, startup_by_ramp  # noqa: E402


def test_noise_terms_known_answer():
    terms, total = read_noise_terms(PLOTS / "noise_good.log")
    assert sorted(terms) == list("abcdef")
    assert terms["a"][1] == 295.4 and terms["e"][1] == 163.6
    assert terms["d"][0].startswith("charge amplifier noise across Cs")
    assert total == 570.3


@pytest.mark.parametrize("case", ["noise_no_term.log", "noise_no_total.log", "missing.log"])
def test_noise_log_without_a_term_fails(case):
    with pytest.raises(DatasheetError):
        read_noise_terms(PLOTS / case)


def test_startup_ramps_carry_their_prefix_and_sort():
    figures = [("slow ramp=1m", 0.0, "us", "schematic"), ("slow ramp=1u", 4.8, "us", "schematic"),
               ("tt ramp=10u", 1.0, "us", "schematic"), ("slow ramp=100u", 0.5, "us", "schematic")]
    grouped = startup_by_ramp(figures)
    assert grouped["slow"] == [(pytest.approx(1e-6), 4.8), (pytest.approx(1e-4), 0.5), (pytest.approx(1e-3), 0.0)]
    assert grouped["tt"] == [(pytest.approx(1e-5), 1.0)]
    with pytest.raises(DatasheetError):
        startup_by_ramp([("tt ramp=fast", 1.0, "us", "schematic")])


def test_samples_join_their_corner():
    figures = [("tt", 0.1, "mV", "schematic"), ("tt sample 2", -0.4, "mV", "schematic"),
               ("fast sample 10", 0.8, "mV", "schematic")]
    assert by_corner(figures) == {"tt": [0.1, -0.4], "fast": [0.8]}
    with pytest.raises(DatasheetError):
        by_corner([("tt, sample", 0.1, "mV", "schematic")])


@pytest.mark.parametrize("case", ["waves_garbled.txt", "waves_short_line.txt", "missing.txt"])
def test_bad_waves_fail(case):
    with pytest.raises(DatasheetError):
        read_waves(PLOTS / case)


def write_settle_waves(path, final):
    """A read that steps to its final level at sampling, as wrdata writes it."""
    lines = []
    for step in range(0, 120):
        time = 7.5e-6 + step * 40e-9
        level = 0.3 if time < 9.6e-6 else final
        lines.append(f" {time:.6e} {level:.6e} {time:.6e} {level:.6e}")
    path.write_text("\n".join(lines) + "\n")


def make_run(folder, skip_noise=None):
    spec = folder / "lucidcolumn" / "spec"
    spec.mkdir(parents=True)
    shutil.copy(CASES / "values_good.csv", spec / "values.csv")
    with (spec / "values.csv").open("a") as handle:
        for corner in ("tt", "slow", "fast"):
            handle.write(f"startup,{corner} ramp=1u,4.0,us,schematic\n")
            handle.write(f"startup,{corner} ramp=1m,0.0,us,schematic\n")
            handle.write(f"dark_offset,{corner} sample 1,0.5,mV,schematic\n")
    for corner in ("tt", "slow", "fast"):
        (spec / "settle" / corner).mkdir(parents=True)
        write_settle_waves(spec / "settle" / corner / "settle_waves.txt", 1.3)
        (spec / "noise" / corner).mkdir(parents=True)
        if corner != skip_noise:
            shutil.copy(PLOTS / "noise_good.log", spec / "noise" / corner / "command.log")
    crossings = folder / "crossings" / "spec"
    crossings.mkdir(parents=True)
    (crossings / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "stability_charge_amp,tt,70.0,degrees,schematic\n"
        "stability_charge_amp,slow_cold,64.0,degrees,schematic\n"
        "stability_charge_amp,slow_cold,66.0,degrees,schematic\n")
    (folder / "crossings.toml").write_text(
        '[[corner]]\nname = "tt"\n[[corner]]\nname = "slow_cold"\n'
        '[[spec]]\nname = "stability_charge_amp"\nfigure = "loop_ca.phase_margin_deg"\nmin = 60\n')


def run_plots(folder, out, linearity=PLOTS / "linearity.csv",
              calibration=PLOTS / "calibration_statistics.csv"):
    limits = ROOT / "signoff" / "lucidcolumn.limits.toml"
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "datasheet_plots.py"),
                           "--signoff", str(folder / "lucidcolumn"), "--run", "run X",
                           "--limits", str(limits), "--crossings", str(folder / "crossings"),
                           "--crossings-config", str(folder / "crossings.toml"),
                           "--crossings-run", "crossings run Y", "--out", str(out),
                           "--linearity", str(linearity), "--calibration", str(calibration)],
                          capture_output=True, text=True, cwd=ROOT)


def test_figures_name_their_runs(tmp_path):
    make_run(tmp_path)
    out = tmp_path / "doc"
    out.mkdir()
    result = run_plots(tmp_path, out)
    assert result.returncode == 0, result.stderr
    text = (out / "datasheet_figures.rst").read_text()
    for image in ("transfer_inl.png", "calibration_statistics.png", "read_settling.png", "noise_terms.png", "dark_offset.png", "startup.png", "crossings.png"):
        assert (out / image).stat().st_size > 1000
        assert f".. figure:: {image}" in text
    assert "run X" in text and "crossings run Y" in text and "1 tt, 2 slow_cold" in text
    assert "make linearity, commit 0000000" in text and "make calibration-statistics, commit 0000000" in text


@pytest.mark.parametrize("linearity, calibration", [
    ("linearity_no_header.csv", "calibration_statistics.csv"),
    ("linearity_garbled.csv", "calibration_statistics.csv"),
    ("missing.csv", "calibration_statistics.csv"),
    ("linearity.csv", "calibration_no_fast.csv"),
])
def test_bad_model_record_fails(tmp_path, linearity, calibration):
    make_run(tmp_path)
    out = tmp_path / "doc"
    out.mkdir()
    result = run_plots(tmp_path, out, PLOTS / linearity, PLOTS / calibration)
    assert result.returncode == 1
    assert result.stderr.startswith("error: ")
    assert not (out / "datasheet_figures.rst").exists()


def test_missing_record_fails_and_keeps_old_figures(tmp_path):
    make_run(tmp_path, skip_noise="slow")
    out = tmp_path / "doc"
    out.mkdir()
    (out / "read_settling.png").write_text("old")
    result = run_plots(tmp_path, out)
    assert result.returncode == 1
    assert "noise" in result.stderr
    assert (out / "read_settling.png").read_text() == "old"
    assert not (out / "datasheet_figures.rst").exists()
