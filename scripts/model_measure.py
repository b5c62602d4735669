"""Measures of the model bench"""
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from readlog import printed_value  # noqa: E402

FULL_SCALE_V = 1.1
FULL_SCALE_FC = 330.0


class MeasureError(Exception):
    pass


# printed values

def value(output, name):
    return printed_value(output, name, MeasureError)


def read_waves(path, names):
    """Columns of a wrdata file with one time scale and vector names, each row checked.

    A plain name is a node voltage, v(name); a name with parentheses, such as i(vca), is
    taken as written.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveforms written")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path.name} is empty")
    header = lines[0].split()
    wanted = ["time", *(name if "(" in name else f"v({name})" for name in names)]
    if [word.lower() for word in header] != wanted:
        raise MeasureError(f"{path.name} holds {' '.join(header)}, not {' '.join(wanted)}")
    columns = {name: [] for name in ["time", *names]}
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path.name} line {number} is not numbers: {line.strip()}") from None
        if len(row) != len(columns) or not all(map(math.isfinite, row)):
            raise MeasureError(f"{path.name} line {number} is not {len(columns)} finite numbers")
        if columns["time"] and row[0] < columns["time"][-1]:
            raise MeasureError(f"{path.name} line {number} goes back in time")
        for name, number_read in zip(columns, row):
            columns[name].append(number_read)
    if len(columns["time"]) < 2:
        raise MeasureError(f"{path.name} holds fewer than two points")
    return columns


def at(waves, name, time):
    """Value of a waveform at a time, by linear interpolation."""
    times, values = waves["time"], waves[name]
    if not times[0] <= time <= times[-1]:
        raise MeasureError(f"{name} has no point at {time:.4g} s")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[high]
    share = (time - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def settle_time(waves, name, start, end, tolerance):
    """Time from start until the waveform stays within tolerance of its level at end.

    The crossing after the last point outside the band is interpolated.
    """
    final = at(waves, name, end)
    times, values = waves["time"], waves[name]
    last = None
    for index, time in enumerate(times):
        if start <= time <= end and abs(values[index] - final) > tolerance:
            last = index
    if last is None:
        return 0.0
    after = last + 1
    if after == len(times):
        return times[last] - start
    outside, inside = abs(values[last] - final), abs(values[after] - final)
    if inside > tolerance:
        return times[last] - start
    return times[last] + (times[after] - times[last]) * (outside - tolerance) / (outside - inside) - start


# model's gain equation

def gain_at(level, levels, gains_db):
    """Open-loop gain at a level, linear in dB between table points and flat below them.

    Above the table the last segment goes on where it falls and stays flat where it rises.
    """
    if level <= levels[0]:
        return 10 ** (gains_db[0] / 20)
    index = next((i for i in range(1, len(levels)) if level <= levels[i]), len(levels) - 1)
    if level > levels[-1] and gains_db[-1] >= gains_db[-2]:
        return 10 ** (gains_db[-1] / 20)
    share = (level - levels[index - 1]) / (levels[index] - levels[index - 1])
    return 10 ** ((gains_db[index - 1] + share * (gains_db[index] - gains_db[index - 1])) / 20)


def input_error(start, end, levels, gains_db):
    """Differential input that moves the output from start to end, the integral of dv/A(v).

    Each table segment is integrated exactly, since its gain is exponential in the level.
    """
    if end < start:
        return -input_error(end, start, levels, gains_db)
    points = sorted({start, end, *(level for level in levels if start < level < end)})
    total = 0.0
    for low, high in zip(points, points[1:]):
        low_db = 20 * math.log10(gain_at(low, levels, gains_db))
        high_db = 20 * math.log10(gain_at(high, levels, gains_db))
        rate = (high_db - low_db) / (high - low) * math.log(10) / 20
        inverse = 10 ** (-low_db / 20)
        if abs(rate * (high - low)) < 1e-9:
            total += inverse * (high - low)
        else:
            total += inverse * (1 - math.exp(-rate * (high - low))) / rate
    return total


def check_table(levels, gains_db, name):
    if len(levels) != len(gains_db) or len(levels) < 2:
        raise MeasureError(f"{name} gain table needs two or more levels, each with a gain")
    if any(high <= low for low, high in zip(levels, levels[1:])):
        raise MeasureError(f"{name} gain levels do not rise: {levels}")
    if min(gains_db) <= 0:
        raise MeasureError(f"{name} gain falls to {min(gains_db):.3g} dB inside its table")


def feedback_capacitance(charge, start, end, feedback, levels, gains_db):
    """Cf from a charge that moved the charge amplifier's output from start to end.

    The output moves by Q/Cf less the input error over the feedback factor, which is the
    model's own equation solved for Cf.
    """
    swing = (end - start) + input_error(start, end, levels, gains_db) / feedback
    if charge <= 0 or swing <= 0:
        raise MeasureError(f"charge {charge:.4g} C moved the output by {end - start:.4g} V")
    return charge / swing


def voltage_coefficient(levels, capacitances):
    """Linear voltage coefficient of a capacitance from its values over consecutive level intervals.

    Each value belongs to the middle of its interval. Returns the coefficient in 1/V and the
    middle of the whole span, where the fitted line equals the mean of the values.
    """
    if len(capacitances) < 2 or len(levels) != len(capacitances) + 1:
        raise MeasureError("a voltage coefficient needs two intervals or more, each between two levels")
    if any(high <= low for low, high in zip(levels, levels[1:])):
        raise MeasureError(f"the levels of a voltage coefficient do not rise: {levels}")
    middles = [(low + high) / 2 for low, high in zip(levels, levels[1:])]
    weights = [high - low for low, high in zip(levels, levels[1:])]
    centre = sum(w * m for w, m in zip(weights, middles)) / sum(weights)
    mean = sum(w * c for w, c in zip(weights, capacitances)) / sum(weights)
    slope = (sum(w * (m - centre) * (c - mean) for w, m, c in zip(weights, middles, capacitances))
             / sum(w * (m - centre) ** 2 for w, m in zip(weights, middles)))
    return slope / mean, centre


def wake_time(waves, names, share, least=0.1e-6):
    """Last time that any of the named currents lies outside share of its final value.

    A current that ends below least means that the bias never started.
    """
    end = waves["time"][-1]
    times = []
    for name in names:
        final = at(waves, name, end)
        if abs(final) < least:
            raise MeasureError(f"{name} ends at {final:.3g} A, so the bias never started")
        times.append(settle_time(waves, name, waves["time"][0], end, share * abs(final)))
    return max(times)


# figures

def check_reads(reads, name):
    charges = [read["charge_fc"] for read in reads]
    if len(set(charges)) != len(charges):
        raise MeasureError(f"two {name} reads have one charge")
    if not any(charge == 0 for charge in charges):
        raise MeasureError(f"the {name} reads need a dark read")
    return {read["charge_fc"]: read["out_v"] for read in reads}


def agreement(model_reads, transistor_reads, full_scale_v=FULL_SCALE_V):
    """Worst difference of settled output, model less transistors, in % of full scale.

    Every transistor read must have a model read of the same charge.
    """
    model = check_reads(model_reads, "model")
    transistors = check_reads(transistor_reads, "transistor")
    missing = sorted(set(transistors) - set(model))
    if missing:
        raise MeasureError(f"the model has no read at {', '.join(f'{q:g}' for q in missing)} fC")
    differences = {charge: 100.0 * (model[charge] - out) / full_scale_v for charge, out in transistors.items()}
    worst = max(differences.values(), key=abs)
    return abs(worst), differences


def inl(reads, full_scale_fc=FULL_SCALE_FC, full_scale_v=FULL_SCALE_V):
    """Worst distance from the line through the dark and full-scale reads, in % of full scale.

    Reads above full scale are left out.
    """
    points = check_reads(reads, "ramp")
    if full_scale_fc not in points:
        raise MeasureError(f"the ramp has no read at full scale, {full_scale_fc:g} fC")
    dark, full = points[0.0], points[full_scale_fc]
    if full <= dark:
        raise MeasureError(f"full-scale read {full:.4f} V is not above the dark read {dark:.4f} V")
    deviations = {}
    for charge, out in sorted(points.items()):
        if charge <= full_scale_fc:
            line = dark + (full - dark) * charge / full_scale_fc
            deviations[charge] = 100.0 * (out - line) / full_scale_v
    worst = max(deviations.values(), key=abs)
    return abs(worst), deviations


# calibrations

CALIBRATION = re.compile(r"^calibration draw (\d+) setting (startup|1|4|16) code (\d+) half ([01]) cycles (\d+) "
                         r"unknown (\d+) residual_mv (\S+)$")


def calibration_results(output):
    """Results that the model's calibration bench printed, one dict a line.

    Every line that starts with 'calibration' must parse, and one at least must be there.
    """
    results = []
    for line in output.splitlines():
        if not line.startswith("calibration"):
            continue
        match = CALIBRATION.match(line.strip())
        if not match:
            raise MeasureError(f"cannot parse '{line.strip()}'")
        draw, setting, code, half, cycles, unknown, residual = match.groups()
        try:
            residual_mv = float(residual)
        except ValueError:
            raise MeasureError(f"residual {residual} is not a number") from None
        if not math.isfinite(residual_mv):
            raise MeasureError(f"residual is {residual_mv}")
        results.append(dict(draw=int(draw), setting=setting, code=int(code), half=int(half), cycles=int(cycles),
                            unknown=int(unknown), residual_mv=residual_mv))
    if not results:
        raise MeasureError("the calibration bench printed no result")
    return results


def three_sigma(values):
    """Residual at three sigma about zero: |mean| plus three sample standard deviations."""
    if len(values) < 2:
        raise MeasureError("three sigma needs two values or more")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((item - mean) ** 2 for item in values) / (len(values) - 1))
    return abs(mean) + 3 * sigma


def share_beyond(values, limit):
    """Percentage of the values whose magnitude exceeds limit."""
    if not values:
        raise MeasureError("a share needs one value or more")
    return 100.0 * sum(abs(item) > limit for item in values) / len(values)
