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
from model_measure import (MeasureError, agreement, at, feedback_capacitance, gain_at, input_error, inl,  # noqa: E402
                           read_waves, settle_time, value, voltage_coefficient, wake_time)
from model_calibration import CalibrationError, bench_deck, check_draws, offsets  # noqa: E402
from model_measure import calibration_results, share_beyond, three_sigma  # noqa: E402
from model_statistics import (StatisticsError, corner_of_header, draw, histogram, read_parameters,  # noqa: E402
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
    # flat below the table
    assert input_error(0.1, 0.3, levels, gains) == pytest.approx(0.2 / 1e4)


def test_gain_falls_on_above_the_table_and_never_rises():
    # 40 dB at 1.3 V falling 40 dB/V goes on to 32 dB at 1.5 V
    assert gain_at(1.5, [0.3, 1.3], [80.0, 40.0]) == pytest.approx(10 ** (32 / 20))
    steps = 100000
    width = 0.2 / steps
    numeric = sum(width / 10 ** ((40.0 - 40.0 * (index + 0.5) * width) / 20) for index in range(steps))
    assert input_error(1.3, 1.5, [0.3, 1.3], [80.0, 40.0]) == pytest.approx(numeric, rel=1e-6)
    # a rising last segment stays flat above the table
    assert gain_at(1.5, [0.3, 1.3], [40.0, 80.0]) == pytest.approx(1e4)


def test_feedback_capacitance_takes_out_the_gain_error():
    # 40 dB and a feedback factor of 0.5 leave 1/(A beta) = 2% of the swing
    assert feedback_capacitance(300e-15, 0.3, 1.3, 0.5, [0.3, 1.5], [40.0, 40.0]) == pytest.approx(
        300e-15 / 1.02)
    assert feedback_capacitance(300e-15, 0.3, 1.3, 0.5, [0.3, 1.5], [200.0, 200.0]) == pytest.approx(300e-15)
    with pytest.raises(MeasureError):
        feedback_capacitance(300e-15, 1.3, 0.3, 0.5, [0.3, 1.5], [40.0, 40.0])


def test_voltage_coefficient_of_a_linear_capacitance():
    levels = [0.3, 0.55, 0.8, 1.05, 1.3]
    steps = [300e-15 * (1 + 0.02 * ((low + high) / 2 - 0.8)) for low, high in zip(levels, levels[1:])]
    assert voltage_coefficient(levels, steps) == pytest.approx((0.02, 0.8))
    assert voltage_coefficient(levels, list(reversed(steps)))[0] == pytest.approx(-0.02)
    assert voltage_coefficient(levels, [300e-15] * 4)[0] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("levels, steps", [([0.3, 0.8], [3e-13]), ([0.3, 0.8, 0.8], [3e-13, 3e-13]),
                                           ([0.3, 0.8, 1.3], [3e-13])])
def test_voltage_coefficient_refuses_bad_input(levels, steps):
    with pytest.raises(MeasureError):
        voltage_coefficient(levels, steps)


def currents(order):
    """Two bias currents rising to -6.5 and -2 uA with 1 and 2 us time constants, in the given order."""
    shapes = {"i(vca)": (-6.5e-6, 1e-6), "i(vdac)": (-2e-6, 2e-6)}
    names = list(order)
    times = [index * 10e-9 for index in range(3001)]
    waves = {"time": times}
    for name in names:
        final, tau = shapes[name]
        waves[name] = [final * (1 - math.exp(-t / tau)) for t in times]
    return waves, names


@pytest.mark.parametrize("order", [("i(vca)", "i(vdac)"), ("i(vdac)", "i(vca)")])
def test_wake_time_takes_the_slowest_current(order):
    waves, names = currents(order)
    # within 0.2% after ln(500) time constants of the slower, 2 us
    assert wake_time(waves, names, 0.002) == pytest.approx(2e-6 * math.log(500), rel=0.01)
    assert wake_time(waves, names, 0.02) == pytest.approx(2e-6 * math.log(50), rel=0.01)


def test_wake_time_refuses_a_bias_that_never_started():
    waves, names = currents(("i(vca)",))
    waves["i(vca)"] = [1e-9 for _ in waves["time"]]
    with pytest.raises(MeasureError):
        wake_time(waves, names, 0.002)


def test_current_waves_keep_their_names(tmp_path):
    path = write_waves(tmp_path / "w.txt", [(0, -1e-6, -2e-6), (1e-9, -1.5e-6, -2e-6)], "time i(vca) i(vsh)")
    assert read_waves(path, ["i(vca)", "i(vsh)"])["i(vca)"][1] == pytest.approx(-1.5e-6)
    with pytest.raises(MeasureError):
        read_waves(path, ["vca", "vsh"])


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


@pytest.mark.parametrize("sign", [1, -1])
def test_five_point_inl_of_a_known_bow(sign):
    # the sweep's five reads, the middle three bowed by 0.33, 0.44 and 0.33 mV
    bow = {82.5: 0.33e-3, 165.0: 0.44e-3, 247.5: 0.33e-3}
    reads = [dict(index=index, charge_fc=charge, out_v=0.3 + 1.1 * charge / 330 + sign * bow.get(charge, 0.0))
             for index, charge in enumerate([0.0, 82.5, 165.0, 247.5, 330.0])]
    worst, deviations = inl(reads)
    assert worst == pytest.approx(0.04, abs=1e-6)
    assert deviations[165.0] == pytest.approx(sign * 0.04, abs=1e-6)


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


def held_from(sampled):
    """Held output of a sample with the round parameters, from the model's equations worked by hand."""
    ideal = sampled + 1.25 * 0.0005 - 0.002 - 0.0005 * (sampled - 0.3)
    k = 1 / (1e4 * 0.8)
    return (ideal + 0.3 * k) / (1 + k)


def held(charge_fc, leakage_fc=0.0):
    return held_from(0.301 + (charge_fc + leakage_fc) * 1e-15 / 300e-15 / (1 + 1 / (1e4 * 0.1)))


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


def test_model_takes_cf_voltage_coefficient(reads_program, tmp_path):
    # Cf = 300 fF (1 + 0.1 (v - 0.8)): from 0.301 V the charge Q reaches
    # 2q/(b + sqrt(b^2 + 0.2 q)) with q = Q/Cf and b = 1 + 0.1 (0.301 - 0.8)
    parameters = tmp_path / "bowed.parameters"
    parameters.write_text((CASES / "round.parameters").read_text().replace("cf_coefficient 0", "cf_coefficient 0.1"))
    result, log = run_reads(reads_program, tmp_path, parameters, [0, 165, 330])
    assert result.returncode == 0, result.stdout + result.stderr
    for read in read_records(log, "model", MODEL_FIELDS):
        q = read["charge_fc"] * 1e-15 / 300e-15
        slope = 1 + 0.1 * (0.301 - 0.8)
        swing = 2 * q / (slope + math.sqrt(slope * slope + 0.2 * q))
        assert read["out_v"] == pytest.approx(held_from(0.301 + swing / (1 + 1 / (1e4 * 0.1))), abs=1e-6)


def closed_loop(start, ideal, feedback, levels, gains_db):
    low, high = sorted((start, ideal))
    for _ in range(200):
        middle = (low + high) / 2
        if middle + input_error(start, middle, levels, gains_db) / feedback < ideal:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def test_model_gain_falls_on_above_its_table(reads_program, tmp_path):
    # 80 dB to 0.9 V, falling to 40 dB at 1.5 V and on at the same slope above: a read of 1.7 V
    # against the same equations worked in Python
    levels, gains = [0.3, 0.9, 1.5], [80.0, 80.0, 40.0]
    text = (CASES / "round.parameters").read_text()
    text = text.replace("ca_gain_db[2] 80", "ca_gain_db[2] 40").replace("sh_gain_db[2] 80", "sh_gain_db[2] 40")
    parameters = tmp_path / "falling.parameters"
    parameters.write_text(text)
    result, log = run_reads(reads_program, tmp_path, parameters, [0, 420])
    assert result.returncode == 0, result.stdout + result.stderr
    sampled = closed_loop(0.301, 0.301 + 420e-15 / 300e-15, 0.1, levels, gains)
    ideal = sampled + 1.25 * 0.0005 - 0.002 - 0.0005 * (sampled - 0.3)
    expected = closed_loop(0.3, ideal, 0.8, levels, gains)
    out = read_records(log, "model", MODEL_FIELDS)[1]["out_v"]
    assert out == pytest.approx(expected, abs=1e-6)
    # the sample-and-hold's gain held flat above 1.5 V would leave the output 1.6 mV higher
    flat = closed_loop(0.3, ideal, 0.8, levels + [3.0], gains + [40.0])
    assert flat - out > 0.001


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


RESULT_LINE = "calibration draw 3 setting 16 code 31 half 1 cycles 1187 unknown 0 residual_mv -0.165139"


def test_calibration_result_known_answer():
    assert calibration_results(RESULT_LINE + "\nother text\n") == [
        dict(draw=3, setting="16", code=31, half=1, cycles=1187, unknown=0, residual_mv=-0.165139)]


@pytest.mark.parametrize("output", ["", "no results here\n", RESULT_LINE.replace("-0.165139", "abc"),
                                    RESULT_LINE.replace("-0.165139", "nan"), RESULT_LINE.replace("16", "8", 1),
                                    RESULT_LINE.replace(" half 1", "")])
def test_bad_calibration_result_fails(output):
    with pytest.raises(MeasureError):
        calibration_results(output)


def test_three_sigma_known_answer_either_sign():
    # mean 1, sample sigma 1 for 0, 1, 2
    assert three_sigma([0.0, 1.0, 2.0]) == pytest.approx(4.0)
    assert three_sigma([0.0, -1.0, -2.0]) == pytest.approx(4.0)
    assert three_sigma([-1.0, 1.0]) == pytest.approx(3 * math.sqrt(2))
    with pytest.raises(MeasureError):
        three_sigma([1.0])


def test_share_beyond_counts_both_sides():
    assert share_beyond([-2.5, -1.0, 0.0, 1.9, 2.1], 2.0) == pytest.approx(40.0)
    assert share_beyond([2.0, -2.0], 2.0) == 0.0
    with pytest.raises(MeasureError):
        share_beyond([], 2.0)


def test_check_draws_needs_each_setting_of_each_draw_once():
    results = [dict(draw=draw, setting=setting) for draw in range(2) for setting in ("startup", "4")]
    check_draws(results, 2, ("startup", "4"))
    with pytest.raises(CalibrationError):
        check_draws(results[:-1], 2, ("startup", "4"))
    with pytest.raises(CalibrationError):
        check_draws(results + results[:1], 2, ("startup", "4"))


def test_offsets_spread_uniformly_over_the_steps():
    drawn = offsets(20000, 1.0e-3, 4, random.Random(5))
    assert min(drawn) >= -4e-3 and max(drawn) <= 4e-3
    assert sum(drawn) / len(drawn) == pytest.approx(0.0, abs=5e-5)
    # a uniform spread over 8 mV has a sigma of 8/sqrt(12) mV
    assert spread(drawn) == pytest.approx(8e-3 / math.sqrt(12), rel=0.02)


def test_corner_of_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* slow\n.include models.spice\n.temp -20\n.param vdd=1.62\n")
    assert corner_of_header(header) == (1.62, -20.0)
    header.write_text("* slow\n.temp -20\n")
    with pytest.raises(StatisticsError):
        corner_of_header(header)
    with pytest.raises(StatisticsError):
        corner_of_header(tmp_path / "none.spice")


@pytest.fixture(scope="module")
def calibration_program(tmp_path_factory):
    target = tmp_path_factory.mktemp("calibration") / "lc_channel_calibration.vvp"
    sources = [ROOT / "rtl" / name for name in ("lc_sequencer.sv", "lc_calibration.sv", "lc_control.sv")]
    sources += [ROOT / "model" / "lc_channel.sv", ROOT / "model" / "lc_channel_calibration.sv"]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "lc_channel_calibration", "-o", str(target),
                    *map(str, sources)], check=True, capture_output=True, text=True)
    return target


def calibrate_model(program, folder, parameters, *plusargs):
    result = subprocess.run(["vvp", "-n", str(program), f"+parameters={parameters}", *plusargs],
                            capture_output=True, text=True, cwd=folder)
    (folder / "calibration.log").write_text(result.stdout + result.stderr)
    return result


def offset_parameters(folder, offset_mv):
    parameters = folder / "offset.parameters"
    parameters.write_text((CASES / "round.parameters").read_text().replace(
        "sh_offset -0.002", f"sh_offset {-0.002 + offset_mv * 1e-3:.6g}"))
    return parameters


@pytest.mark.parametrize("offset_mv, code", [(0.0, 32), (-7.6, 38), (9.1, 25)])
def test_calibration_of_the_model_trims_to_half_a_step(calibration_program, tmp_path, offset_mv, code):
    # With the round parameters the output at code c is 1.25 mV a step from -1 mV at code 32.
    # Without noise every recalibration repeats the start-up result.
    result = calibrate_model(calibration_program, tmp_path, offset_parameters(tmp_path, offset_mv),
                             "+recalibrate1", "+recalibrate4", "+recalibrate16")
    found = {item["setting"]: item for item in calibration_results(result.stdout)}
    assert sorted(found) == ["1", "16", "4", "startup"]
    assert [found[s]["cycles"] for s in ("startup", "1", "4", "16")] == [87, 92, 311, 1187]
    untrimmed = -1.0005 + offset_mv + 1.25 * (code - 32)
    for item in found.values():
        assert item["code"] == code and item["half"] == 1 and item["unknown"] == 0
        assert item["residual_mv"] == pytest.approx(untrimmed + 0.625, abs=0.01)
        assert abs(item["residual_mv"]) <= 0.625 + 0.01


def test_calibration_draws_in_one_run(calibration_program, tmp_path):
    # one parameter file, three offsets added to the held output, as the single runs above
    parameters = offset_parameters(tmp_path, 0.0)
    draws = tmp_path / "draws.txt"
    draws.write_text("".join(f"{parameters} {offset:g}\n" for offset in (0.0, -7.6e-3, 9.1e-3)))
    result = calibrate_model(calibration_program, tmp_path, parameters, f"+draws={draws}")
    found = calibration_results(result.stdout)
    assert [(item["draw"], item["setting"], item["code"]) for item in found] == [
        (0, "startup", 32), (1, "startup", 38), (2, "startup", 25)]


@pytest.mark.parametrize("plusargs", [["+draws=none.txt"], ["+read_noise=1e-3"], ["+read_noise=-1e-3", "+seed=1"]])
def test_calibration_refuses_a_bad_run(calibration_program, tmp_path, plusargs):
    result = calibrate_model(calibration_program, tmp_path, CASES / "round.parameters", *plusargs)
    assert "calibration draw" not in result.stdout
    assert "lc_channel" in result.stdout + result.stderr


def noisy_residuals(program, folder, seed, count, *plusargs):
    parameters = offset_parameters(folder, 0.0)
    draws = folder / "draws.txt"
    generator = random.Random(3)
    draws.write_text("".join(f"{parameters} {generator.uniform(-5e-3, 5e-3):.6g}\n" for _ in range(count)))
    result = calibrate_model(program, folder, parameters, f"+draws={draws}", "+recalibrate16",
                             "+read_noise=1.5e-3", "+comparator_noise=1e-4", f"+seed={seed}")
    found = calibration_results(result.stdout)
    return ([item["residual_mv"] for item in found if item["setting"] == "startup"],
            [item["residual_mv"] for item in found if item["setting"] == "16"])


def test_calibration_noise_follows_its_seed_and_averages_out(calibration_program, tmp_path):
    first, sixteen = noisy_residuals(calibration_program, tmp_path, 7, 60)
    again, _ = noisy_residuals(calibration_program, tmp_path, 7, 60)
    other, _ = noisy_residuals(calibration_program, tmp_path, 8, 60)
    assert first == again and first != other
    # 1.5 mV of read noise against a 1.25 mV step: one read spreads the residual well past
    # the half step, and 16 reads bring it back inside
    assert spread(first) > 1.0 and max(map(abs, first)) > 0.625 + 0.01
    assert spread(sixteen) < 0.6 * spread(first)


def test_read_noise_has_its_sigma(reads_program, tmp_path):
    # 400 dark reads, each sample with 1 mV rms, held through a gain of 0.99937
    charges = tmp_path / "charges.txt"
    charges.write_text("0\n" * 400)
    result = subprocess.run(["vvp", "-n", str(reads_program), f"+parameters={CASES / 'round.parameters'}",
                             f"+charges={charges}", "+read_noise=1e-3", "+seed=11"], capture_output=True, text=True)
    log = tmp_path / "noisy.log"
    log.write_text(result.stdout)
    outs = [read["out_v"] for read in read_records(log, "model", MODEL_FIELDS)]
    assert spread(outs) == pytest.approx(0.99937e-3, rel=0.1)
    assert sum(outs) / len(outs) == pytest.approx(held(0), abs=0.2e-3)


@pytest.fixture(scope="module")
def power_program(tmp_path_factory):
    target = tmp_path_factory.mktemp("power") / "lc_channel_power.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "lc_channel_power", "-o", str(target),
                    str(ROOT / "model" / "lc_channel.sv"), str(CASES / "lc_channel_power.sv")],
                   check=True, capture_output=True, text=True)
    return target


@pytest.mark.parametrize("wake_ns, first_good", [(8000, 5), (3000, 3), (8000.00011, 5)])
def test_reads_after_power_down_are_wrong_until_the_wake(power_program, tmp_path, wake_ns, first_good):
    # Powered down through read 1, 3.8 to 7.6 us. A read is good once its reset opens, 200 ns
    # into it, after the wake: 15.6 us for 8 us, 10.6 us for 3 us.
    parameters = tmp_path / "wake.parameters"
    parameters.write_text((CASES / "round.parameters").read_text().replace("wake_ns 8000", f"wake_ns {wake_ns}"))
    # A wake time finer than the time precision must not hang the model.
    result = subprocess.run(["vvp", "-n", str(power_program), f"+parameters={parameters}", "+down_at=3800",
                             "+up_at=7600"], capture_output=True, text=True, timeout=60)
    outs = [float(line.split()[-1]) for line in result.stdout.splitlines() if line.startswith("power read")]
    decisions = [line.split()[-1] for line in result.stdout.splitlines() if line.startswith("power strobe")]
    assert len(outs) == 8 and len(decisions) == 8
    for index, out in enumerate(outs):
        assert out == pytest.approx(held(0) if index == 0 or index >= first_good else 0.0, abs=1e-6)
    # The strobe at 7.05 us falls in the power-down, and the one at 10.85 us in the wake of 8 us only.
    assert decisions[:3] == ["0", "x", "x" if wake_ns > 5000 else "0"]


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


def test_bench_deck_resolves_includes_and_the_root(tmp_path):
    benches = tmp_path / "benches"
    run = tmp_path / "run"
    benches.mkdir()
    run.mkdir()
    (benches / "fixture.spice").write_text('.model control d_cosim sim_args=["$ROOT/build/rtl/lc_control.vvp"]\n')
    (benches / "plain.spice").write_text("* no root here\n")
    deck = benches / "cal.sp"
    deck.write_text("* title\n.include fixture.spice\n.include plain.spice\nvsupply vdd 0 {vdd}\n.end\n")
    settings = {"SIGNOFF_DIR": str(run), "SIGNOFF_HEADER": "/h/header.spice", "SIGNOFF_NETLIST": "/h/cells.spice"}
    lines = bench_deck(settings, deck, "reltol=1e-5").splitlines()
    assert lines[:4] == ["* title", ".include /h/header.spice", ".include /h/cells.spice", ".options reltol=1e-5"]
    assert lines[4] == f".include {run / 'fixture.spice'}"
    assert lines[5] == f".include {(benches / 'plain.spice').resolve()}"
    assert bench_deck(settings, deck).splitlines()[3] == lines[4]
    # ngspice lowers the case of a model line, so the logic is named by a link in the run folder
    assert (run / "fixture.spice").read_text() == '.model control d_cosim sim_args=["lc_control_logic.vvp"]\n'
    assert (run / "lc_control_logic.vvp").resolve() == (ROOT / "build" / "rtl" / "lc_control.vvp").resolve()


@pytest.mark.parametrize("text", ["* title\n.include missing.spice\n", "vsupply vdd 0 1.8\n", ""])
def test_bench_deck_refuses_a_bad_deck(tmp_path, text):
    deck = tmp_path / "cal.sp"
    deck.write_text(text)
    settings = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"}
    with pytest.raises(CalibrationError):
        bench_deck(settings, deck)
    with pytest.raises(CalibrationError):
        bench_deck(settings, tmp_path / "none.sp")
