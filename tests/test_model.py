"""Tests of the model bench's measures and of the channel model"""
import math
import random
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "scripts"))

import model_decks  # noqa: E402
from model import ModelError, resample  # noqa: E402
from model_measure import (MeasureError, agreement, at, feedback_capacitance, input_error, inl,  # noqa: E402
                           read_waves, settle_time, value)
from model_statistics import (StatisticsError, draw, histogram, parse_result, read_parameters,  # noqa: E402
                              spread, worst)
from readlog import RecordError, read_records  # noqa: E402

MODEL_FIELDS = ["charge_fc", "out_v"]
SWEEP_FIELDS = ["charge_fc", "out_v", "vref_v"]


def model_reads(name):
    return read_records(CASES / name, "model", MODEL_FIELDS)


def sweep_reads(name):
    return read_records(CASES / name, "sweep", SWEEP_FIELDS)


# printed values

def test_value_takes_the_last_print():
    output = "cf_fit = 1.0e-13\nother = 2\ncf_fit = 3.000000e-13\n"
    assert value(output, "cf_fit") == pytest.approx(3e-13)


@pytest.mark.parametrize("output", ["", "cf_fit = abc\n", "cf_fit = nan\n", "cf_fitted = 1\n"])
def test_value_missing_or_garbled_fails(output):
    with pytest.raises(MeasureError):
        value(output, "cf_fit")


def write_waves(path, rows, header="time v(out) v(vtrim)"):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{x:.9g}" for x in row) for row in rows) + "\n")
    return path


def test_waves_interpolate(tmp_path):
    path = write_waves(tmp_path / "w.txt", [(0, 0.0, 1.0), (1e-9, 1.0, 1.0), (3e-9, 3.0, 0.0)])
    waves = read_waves(path, ["out", "vtrim"])
    assert at(waves, "out", 2e-9) == pytest.approx(2.0)
    assert at(waves, "vtrim", 2e-9) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        at(waves, "out", 4e-9)


@pytest.mark.parametrize("rows, header", [
    ([(0, 0.3, 0.3), (1e-9, "x", 0.3)], "time v(out) v(vtrim)"),
    ([(0, 0.3, 0.3), (1e-9, 0.3)], "time v(out) v(vtrim)"),
    ([(1e-9, 0.3, 0.3), (0, 0.3, 0.3)], "time v(out) v(vtrim)"),
    ([(0, 0.3, 0.3), (1e-9, 0.3, 0.3)], "time v(vtrim) v(out)"),
])
def test_garbled_waves_fail(tmp_path, rows, header):
    path = tmp_path / "w.txt"
    path.write_text(header + "\n" + "\n".join(" ".join(str(x) for x in row) for row in rows) + "\n")
    with pytest.raises(MeasureError):
        read_waves(path, ["out", "vtrim"])


def test_missing_waves_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_waves(tmp_path / "none.txt", ["out"])


# settling

def exponential(tmp_path, sign):
    """A 10 mV step toward its final level with a 50 ns time constant from 100 ns, sampled every 1 ns."""
    rows = []
    for index in range(1001):
        t = index * 1e-9
        step = 0.0 if t < 100e-9 else 0.01 * (1 - math.exp(-(t - 100e-9) / 50e-9))
        rows.append((t, 0.3 + sign * step, 0.3))
    return read_waves(write_waves(tmp_path / f"step{sign}.txt", rows), ["out", "vtrim"])


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_of_an_exponential(tmp_path, sign):
    waves = exponential(tmp_path, sign)
    # 10 mV to 0.1 mV takes ln(100) time constants
    expected = 50e-9 * math.log(100)
    assert settle_time(waves, "out", 100e-9, 1000e-9, 1e-4) == pytest.approx(expected, rel=0.01)


def test_settle_time_is_zero_when_already_settled(tmp_path):
    waves = exponential(tmp_path, 1)
    assert settle_time(waves, "vtrim", 100e-9, 1000e-9, 1e-4) == 0.0


# gain equation

def test_input_error_of_a_flat_gain():
    assert input_error(0.3, 1.3, [0.3, 1.5], [60.0, 60.0]) == pytest.approx(1e-3)
    assert input_error(1.3, 0.3, [0.3, 1.5], [60.0, 60.0]) == pytest.approx(-1e-3)


def test_input_error_of_a_falling_gain():
    levels, gains = [0.3, 1.3], [80.0, 40.0]
    steps = 100000
    width = 1.0 / steps
    numeric = sum(width / 10 ** ((80.0 - 40.0 * (index + 0.5) * width) / 20) for index in range(steps))
    assert input_error(0.3, 1.3, levels, gains) == pytest.approx(numeric, rel=1e-6)
    # flat beyond the table
    assert input_error(1.3, 1.5, levels, gains) == pytest.approx(0.2 / 100)


def test_feedback_capacitance_takes_out_the_gain_error():
    # 40 dB and a feedback factor of 0.5 leave 1/(A beta) = 2% of the swing
    assert feedback_capacitance(300e-15, 0.3, 1.3, 0.5, [0.3, 1.5], [40.0, 40.0]) == pytest.approx(
        300e-15 / 1.02)
    assert feedback_capacitance(300e-15, 0.3, 1.3, 0.5, [0.3, 1.5], [200.0, 200.0]) == pytest.approx(300e-15)
    with pytest.raises(MeasureError):
        feedback_capacitance(300e-15, 1.3, 0.3, 0.5, [0.3, 1.5], [40.0, 40.0])


# agreement and INL

def test_agreement_known_answer():
    worst, differences = agreement(model_reads("model_line.log"), sweep_reads("sweep_one_high.log"))
    assert worst == pytest.approx(0.5, abs=1e-3)
    # the model lies below the transistors, so its difference is negative
    assert differences[165.0] == pytest.approx(-0.5, abs=1e-3)


@pytest.mark.parametrize("case", ["sweep_mixed_a.log", "sweep_mixed_b.log"])
def test_agreement_picks_the_worst_in_either_order(case):
    worst, _ = agreement(model_reads("model_line.log"), sweep_reads(case))
    assert worst == pytest.approx(0.7, abs=1e-3)


def test_agreement_is_symmetric_in_sign():
    model = model_reads("model_line.log")
    sweep = sweep_reads("sweep_one_high.log")
    swapped = [dict(index=r["index"], charge_fc=r["charge_fc"], out_v=r["out_v"]) for r in sweep]
    forward, _ = agreement(model, sweep)
    backward, differences = agreement(swapped, [dict(r, vref_v=0.3) for r in model])
    assert forward == pytest.approx(backward)
    assert differences[165.0] == pytest.approx(0.5, abs=1e-3)


def test_agreement_needs_every_read():
    with pytest.raises(MeasureError):
        agreement(model_reads("model_short.log"), sweep_reads("sweep_one_high.log"))


@pytest.mark.parametrize("case", ["model_garbled.log", "missing.log"])
def test_bad_read_logs_fail(case):
    with pytest.raises(RecordError):
        model_reads(case)


@pytest.mark.parametrize("case", ["ramp_bow.log", "ramp_bow_down.log"])
def test_inl_known_answer(case):
    worst, deviations = inl(model_reads(case))
    assert worst == pytest.approx(0.1, abs=2e-4)
    assert 360.0 not in deviations
    assert deviations[0.0] == pytest.approx(0.0) and deviations[330.0] == pytest.approx(0.0)


def test_inl_takes_reads_in_charge_order():
    reads = model_reads("ramp_bow.log")
    assert inl(list(reversed(reads)))[0] == pytest.approx(inl(reads)[0])


def test_inl_needs_a_full_scale_read():
    with pytest.raises(MeasureError):
        inl(model_reads("ramp_no_full.log"))


# the channel model in Icarus

@pytest.fixture(scope="module")
def reads_program(tmp_path_factory):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not on PATH")
    target = tmp_path_factory.mktemp("model") / "lc_channel_reads.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "lc_channel_reads", "-o", str(target),
                    str(ROOT / "model" / "lc_channel.sv"), str(ROOT / "model" / "lc_channel_reads.sv")],
                   check=True, capture_output=True, text=True)
    return target


def run_reads(program, folder, parameters, charges):
    charge_file = folder / "charges.txt"
    charge_file.write_text("".join(f"{q:g}\n" for q in charges))
    result = subprocess.run(["vvp", "-n", str(program), f"+parameters={parameters}", f"+charges={charge_file}"],
                            capture_output=True, text=True, cwd=folder)
    log = folder / "reads.log"
    log.write_text(result.stdout + result.stderr)
    return result, log


def held(charge_fc, leakage_fc=0.0):
    """Held output with the round parameters, from the model's equations worked by hand."""
    sampled = 0.301 + (charge_fc + leakage_fc) * 1e-15 / 300e-15 / (1 + 1 / (1e4 * 0.1))
    ideal = sampled + 1.25 * 0.0005 - 0.002 - 0.0005 * (sampled - 0.3)
    k = 1 / (1e4 * 0.8)
    return (ideal + 0.3 * k) / (1 + k)


def test_model_known_answers(reads_program, tmp_path):
    result, log = run_reads(reads_program, tmp_path, CASES / "round.parameters", [0, 165, 330])
    assert result.returncode == 0, result.stdout + result.stderr
    reads = read_records(log, "model", MODEL_FIELDS)
    for read in reads:
        assert read["out_v"] == pytest.approx(held(read["charge_fc"]), abs=1e-6)


def test_model_integrates_the_pixel_leakage(reads_program, tmp_path):
    parameters = tmp_path / "leaky.parameters"
    parameters.write_text((CASES / "round.parameters").read_text().replace("pixel_leakage 0", "pixel_leakage 1e-9"))
    result, log = run_reads(reads_program, tmp_path, parameters, [0])
    assert result.returncode == 0, result.stdout + result.stderr
    # from the row opening at the end of the last flush to its opening after the transfer, 2 us
    assert read_records(log, "model", MODEL_FIELDS)[0]["out_v"] == pytest.approx(held(0, 2.0), abs=1e-6)


@pytest.mark.parametrize("change", [
    ("cf 3e-13\n", ""),
    ("cf 3e-13\n", "cf 3e-13\ncf 3e-13\n"),
    ("cf 3e-13\n", "cf 3e-13 fF\n"),
    ("cf 3e-13\n", "cf three\n"),
    ("cf 3e-13\n", "cf 3e-13\nbandwidth 1e6\n"),
    ("dac_shift[17] -0.015\n", ""),
    ("dac_shift[17] -0.015\n", "dac_shift[17 -0.015\n"),
    ("gain_level[1] 0.9\n", "gain_level[1] 1.6\n"),
])
def test_model_refuses_a_bad_parameter_file(reads_program, tmp_path, change):
    text = (CASES / "round.parameters").read_text()
    old, new = change
    assert old in text
    parameters = tmp_path / "bad.parameters"
    parameters.write_text(text.replace(old, new))
    result, log = run_reads(reads_program, tmp_path, parameters, [0])
    assert "model read" not in result.stdout
    assert "lc_channel:" in result.stdout + result.stderr


def test_model_refuses_a_missing_parameter_file(reads_program, tmp_path):
    result, _ = run_reads(reads_program, tmp_path, tmp_path / "none.parameters", [0])
    assert "model read" not in result.stdout
    assert "cannot open" in result.stdout + result.stderr


# calibration statistics


def test_parameter_file_reads_scalars_and_tables():
    parameters = read_parameters(CASES / "round.parameters")
    assert parameters["cf"] == pytest.approx(3e-13)
    assert len(parameters["dac_shift"]) == 64 and parameters["dac_shift"][33] == pytest.approx(1e-3)
    assert parameters["gain_level"] == pytest.approx([0.3, 0.9, 1.5])


@pytest.mark.parametrize("change", [("cf 3e-13\n", "cf three\n"), ("cf 3e-13\n", "cf 3e-13 fF\n"),
                                    ("dac_shift[17] -0.015\n", ""), ("cf 3e-13\n", "cf inf\n")])
def test_bad_parameter_file_fails(tmp_path, change):
    path = tmp_path / "bad.parameters"
    path.write_text((CASES / "round.parameters").read_text().replace(*change))
    with pytest.raises(StatisticsError):
        read_parameters(path)
    with pytest.raises(StatisticsError):
        read_parameters(tmp_path / "none.parameters")


def test_spread_known_answer():
    assert spread([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3))
    with pytest.raises(StatisticsError):
        spread([1.0])


def test_histogram_counts_and_ends():
    counts = histogram([-3.0, -0.05, 0.05, 0.15, 2.6], bin_mv=0.1, bins_each_way=25)
    assert counts[0] == 1 and counts[-1] == 1
    assert counts[25] == 1 and counts[26] == 1 and counts[27] == 1
    assert sum(counts) == 5


def test_worst_in_either_order():
    assert worst([0.3, -1.2, 0.9]) == -1.2
    assert worst([-0.3, 1.2, -0.9]) == 1.2


def test_draw_with_no_spread_keeps_the_nominal():
    nominal = read_parameters(CASES / "round.parameters")
    deviations = [[0.0] * 65, [0.0] * 65]
    drawn = draw(nominal, {"ca_offset": 0.0}, deviations, random.Random(1))
    assert drawn["ca_offset"] == nominal["ca_offset"]
    assert drawn["dac_shift"] == pytest.approx(nominal["dac_shift"])
    assert drawn["sh_feedback"] == pytest.approx(1 / nominal["trim_gain"])


def test_draw_takes_the_dac_covariance():
    nominal = read_parameters(CASES / "round.parameters")
    # two samples 1 mV either side on code 5 only: its variance is 2 mV^2 over one degree of freedom
    deviations = [[0.0] * 65 for _ in range(2)]
    deviations[0][5], deviations[1][5] = 1e-3, -1e-3
    generator = random.Random(7)
    shifts = [draw(nominal, {}, deviations, generator)["dac_shift"] for _ in range(4000)]
    assert spread([s[5] for s in shifts]) == pytest.approx(math.sqrt(2) * 1e-3, rel=0.05)
    assert spread([s[6] for s in shifts]) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("output", ["", "calibration code 31 half 1 cycles 85 unknown 0 residual_mv abc\n",
                                    "calibration code 31 half 1 cycles 85 unknown 0 residual_mv 0.1\n" * 2])
def test_bad_calibration_result_fails(output):
    with pytest.raises(StatisticsError):
        parse_result(output)


def test_calibration_result_known_answer():
    result = parse_result("calibration code 31 half 1 cycles 85 unknown 0 residual_mv -0.165139\n")
    assert result == dict(code=31, half=1, cycles=85, unknown=0, residual_mv=-0.165139)


@pytest.fixture(scope="module")
def calibration_program(tmp_path_factory):
    target = tmp_path_factory.mktemp("calibration") / "lc_channel_calibration.vvp"
    sources = [ROOT / "rtl" / name for name in ("lc_sequencer.sv", "lc_calibration.sv", "lc_control.sv")]
    sources += [ROOT / "model" / "lc_channel.sv", ROOT / "model" / "lc_channel_calibration.sv"]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "lc_channel_calibration", "-o", str(target),
                    *map(str, sources)], check=True, capture_output=True, text=True)
    return target


@pytest.mark.parametrize("offset_mv, code", [(0.0, 32), (-7.6, 38), (9.1, 25)])
def test_calibration_of_the_model_trims_to_half_a_step(calibration_program, tmp_path, offset_mv, code):
    # With the round parameters the output at code c is 1.25 mV a step from -1 mV at code 32.
    parameters = tmp_path / "offset.parameters"
    parameters.write_text((CASES / "round.parameters").read_text().replace(
        "sh_offset -0.002", f"sh_offset {-0.002 + offset_mv * 1e-3:.6g}"))
    result = subprocess.run(["vvp", "-n", str(calibration_program), f"+parameters={parameters}"],
                            capture_output=True, text=True)
    found = parse_result(result.stdout)
    assert found["code"] == code and found["half"] == 1 and found["cycles"] == 87 and found["unknown"] == 0
    untrimmed = -1.0005 + offset_mv + 1.25 * (code - 32)
    assert found["residual_mv"] == pytest.approx(untrimmed + 0.625, abs=0.01)
    assert abs(found["residual_mv"]) <= 0.625 + 0.01


# bench pieces


def test_normal_read_phases_follow_the_user_guide():
    cycles = model_decks.read_cycles()
    assert len(cycles) == 38
    on = {name: [c for c, phases in enumerate(cycles) if phases[name]] for name in model_decks.PHASES}
    assert on["reset"] == [0, 1, *range(25, 31)]
    assert on["reset_fine"] == [*range(0, 8), *range(25, 38)]
    assert on["row_enable"] == [*range(9, 19), *range(25, 37)]
    assert on["sample"] == [20, 21, 22, 23]
    assert on["flip"] == list(range(24, 38))


def test_stretched_read_phases_follow_the_settle_bench():
    cycles = model_decks.read_cycles(transfer=40, sampling=16)
    on = {name: [c for c, phases in enumerate(cycles) if phases[name]] for name in model_decks.PHASES}
    assert len(cycles) == 80
    assert on["row_enable"] == [*range(9, 49), *range(67, 79)]
    assert on["sample"] == list(range(50, 66))
    assert on["flip"] == list(range(66, 80))


def test_light_carries_its_charge():
    text = model_decks.light_pwl([(100.0, 330e-15)])
    points = [(float(t.rstrip("n")), float(v)) for t, v in zip(text.split()[::2], text.split()[1::2])]
    charge = sum((t1 - t0) * 1e-9 * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    assert charge == pytest.approx(330e-15, rel=1e-5)


def test_code_bits_msb_first():
    sequence = model_decks.Sequence(code=32)
    sequence.add(model_decks.read_cycles())
    sequence.set_code(10, 5)
    levels = sequence.levels()
    assert levels["trim5"][0] and not any(levels[name][0] for name in ("trim4", "trim3", "trim2", "trim1", "trim0"))
    assert [levels[name][10] for name in model_decks.CODE_BITS] == [False, False, False, True, False, True]


def test_resample_known_answer_and_ends():
    assert resample([0.3, 0.8, 1.5], [0.35, 0.85, 1.35], [80.0, 90.0, 70.0]) == pytest.approx([80.0, 89.0, 70.0])
    with pytest.raises(ModelError):
        resample([0.3], [0.5, 0.5], [80.0, 81.0])


@pytest.mark.parametrize("environment", [{}, {"SIGNOFF_PARAMETER_STAGE": "2"}])
def test_bench_refuses_a_bad_environment(tmp_path, environment):
    settings = {"SIGNOFF_HEADER": str(CASES / "round.parameters"), "SIGNOFF_NETLIST": str(CASES / "round.parameters"),
                "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8"}
    if not environment:
        del settings["SIGNOFF_NETLIST"]
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "model.py")], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin", **settings, **environment})
    assert result.returncode != 0
    assert "error:" in result.stderr and "agreement_pct" not in result.stdout
