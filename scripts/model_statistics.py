#!/usr/bin/env python3
"""Residual dark offset of the start-up calibration and each recalibration over offset, mismatch and noise draws"""
import argparse
import math
import random
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import noise  # noqa: E402
from model import PARAMETERS, ModelError, compile_model  # noqa: E402
from model_calibration import (LOGIC_SOURCES, MODEL_SOURCES, SETTINGS, CalibrationError,  # noqa: E402
                               check_draws, preamp_noise)
from model_measure import MeasureError, calibration_results, share_beyond, three_sigma  # noqa: E402
from model_records import commit, write_record  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow", "fast")
RUN = ROOT / "build" / "signoff" / "lucidcolumn.sim.model" / "spec" / "model"
WORK = ROOT / "build" / "model_statistics"
# Draw each of these alone, with the spread of its values over the mismatch samples.
SCALARS = ("ca_offset", "sh_offset", "comparator_offset", "trim_gain", "pixel_leakage",
           "settle_error", "hold_settle_ns", "trim_settle_ns")
# Draw the DAC's codes and half cell together, with the covariance of the samples.
DAC = ("dac_shift", "dac_half")
BIN_MV, BINS_EACH_WAY = 0.1, 25
LIMIT_MV = 2.0
# residual budget of a recalibration of 16 reads at three sigma about zero
SIXTEEN_READS_MV = 1.2
NOISE_SEED = 1


class StatisticsError(Exception):
    pass


# parameter files

def read_parameters(path):
    """Parameters of a model file, scalars as numbers and tables as lists in index order."""
    path = Path(path)
    if not path.is_file():
        raise StatisticsError(f"{path}: no parameter file")
    scalars, tables = {}, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        match = re.fullmatch(r"(\w+)(?:\[(\d+)\])?", words[0])
        try:
            if len(words) != 2 or not match:
                raise ValueError
            number_read = float(words[1])
        except ValueError:
            raise StatisticsError(f"{path.name} line {number} is not 'name value': {line}") from None
        if not math.isfinite(number_read):
            raise StatisticsError(f"{path.name} line {number} holds {number_read}")
        name, index = match.group(1), match.group(2)
        if index is None:
            scalars[name] = number_read
        else:
            tables.setdefault(name, {})[int(index)] = number_read
    for name, entries in tables.items():
        if sorted(entries) != list(range(len(entries))):
            raise StatisticsError(f"{path.name} leaves entries of {name} out")
        scalars[name] = [entries[index] for index in range(len(entries))]
    return scalars


def format_parameters(parameters, comment):
    lines = [f"# {comment}"]
    for name, number in parameters.items():
        if isinstance(number, list):
            lines += [f"{name}[{index}] {item:.9g}" for index, item in enumerate(number)]
        else:
            lines.append(f"{name} {number:.9g}")
    return "\n".join(lines) + "\n"


# spreads and draws

def spread(values):
    """Sample standard deviation."""
    if len(values) < 2:
        raise StatisticsError("a spread needs two samples or more")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def deviations(samples, names):
    """Each sample's values of a group of parameters, flattened, less their mean over the samples."""
    vectors = []
    for sample in samples:
        vector = []
        for name in names:
            vector += sample[name] if isinstance(sample[name], list) else [sample[name]]
        vectors.append(vector)
    mean = [sum(column) / len(vectors) for column in zip(*vectors)]
    return [[value - centre for value, centre in zip(vector, mean)] for vector in vectors]


def draw(nominal, spreads, dac_deviations, generator):
    """One draw: each scalar normal about its nominal value, the DAC with the samples' covariance."""
    parameters = {name: (list(value) if isinstance(value, list) else value) for name, value in nominal.items()}
    for name, sigma in spreads.items():
        parameters[name] = nominal[name] + sigma * generator.gauss(0.0, 1.0)
    for name in ("hold_settle_ns", "trim_settle_ns", "pixel_leakage"):
        parameters[name] = max(parameters[name], 0.0)
    parameters["sh_feedback"] = 1.0 / parameters["trim_gain"]
    weights = [generator.gauss(0.0, 1.0) / math.sqrt(len(dac_deviations) - 1) for _ in dac_deviations]
    offset = [sum(weight * vector[index] for weight, vector in zip(weights, dac_deviations))
              for index in range(len(dac_deviations[0]))]
    codes = len(nominal["dac_shift"])
    parameters["dac_shift"] = [value + delta for value, delta in zip(nominal["dac_shift"], offset[:codes])]
    parameters["dac_half"] = nominal["dac_half"] + offset[codes]
    return parameters


def histogram(residuals_mv, bin_mv=BIN_MV, bins_each_way=BINS_EACH_WAY):
    """Counts in bins of bin_mv from -bins_each_way to bins_each_way bins, with one bin below and one above."""
    counts = [0] * (2 * bins_each_way + 2)
    for residual in residuals_mv:
        index = math.floor(residual / bin_mv) + bins_each_way + 1
        counts[min(max(index, 0), len(counts) - 1)] += 1
    return counts


def worst(residuals_mv):
    return max(residuals_mv, key=abs)


def corner_of_header(path):
    """Supply and temperature of a run from the header that signoff wrote for it."""
    path = Path(path)
    if not path.is_file():
        raise StatisticsError(f"{path}: no header")
    text = path.read_text()
    vdd = re.findall(r"^\.param vdd=(\S+)$", text, re.M)
    temp = re.findall(r"^\.temp (\S+)$", text, re.M)
    if len(vdd) != 1 or len(temp) != 1:
        raise StatisticsError(f"{path.name} does not give the supply and the temperature once each")
    try:
        return float(vdd[0]), float(temp[0])
    except ValueError:
        raise StatisticsError(f"{path.name} gives a supply or temperature that is not a number") from None


# runs

def run_samples(samples):
    command = ["signoff", "sim", "signoff/lucidcolumn.toml", "model", "--corner", ",".join(CORNERS),
               "--at", "parameter_stage=1", "--samples", str(samples), "-j", "2"]
    print("statistics: " + " ".join(command), flush=True)
    started = time.time()
    status = subprocess.run(command, cwd=ROOT).returncode
    print(f"statistics: signoff sim exited {status} after {(time.time() - started) / 60:.1f} min", flush=True)
    return command, status, (time.time() - started) / 60


def corner_folders(corner, samples):
    """Run folders of the parameter stage at a corner, without mismatch and for each sample."""
    nominal = [folder for folder in RUN.glob(f"{corner}_parameter_stage_*") if "_sample_" not in folder.name]
    if len(nominal) != 1:
        raise StatisticsError(f"{RUN} holds {len(nominal)} parameter-stage runs at {corner}, not one")
    found = [RUN / f"{nominal[0].name}_sample_{index}" for index in range(1, samples + 1)]
    missing = [folder.name for folder in found if not folder.is_dir()]
    if missing:
        raise StatisticsError(f"no run folder {', '.join(missing)}")
    return nominal[0], found


def corner_noise(corner, folder, work):
    """Read noise and comparator noise at a corner, from the noise estimates on its nominal run's netlist."""
    vdd, temp = corner_of_header(folder / "header.spice")
    work.mkdir(parents=True, exist_ok=True)
    settings = dict(SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                    SIGNOFF_DIR=str(work), SIGNOFF_CORNER=corner, vdd=vdd, temp=temp)
    print(f"statistics: {corner}, noise estimates at {vdd:g} V, {temp:g} C", flush=True)
    return noise.estimate(settings)["total"], preamp_noise(settings)


def calibrate(program, folder, draws, read_noise, comparator_noise):
    """Every setting of every draw in one run of the calibration bench."""
    listing = folder / "draws.txt"
    listing.write_text("".join(f"{path} 0\n" for path in draws))
    result = subprocess.run(["vvp", "-n", str(program), f"+parameters={draws[0]}", f"+draws={listing}",
                             "+recalibrate1", "+recalibrate4", "+recalibrate16", f"+read_noise={read_noise:.6g}",
                             f"+comparator_noise={comparator_noise:.6g}", f"+seed={NOISE_SEED}"],
                            capture_output=True, text=True)
    (folder / "calibrations.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise StatisticsError(f"the calibration bench failed, see {folder / 'calibrations.log'}")
    results = calibration_results(result.stdout)
    check_draws(results, len(draws))
    return results


def corner_statistics(corner, samples, draws, seed, program):
    nominal_folder, sample_folders = corner_folders(corner, samples)
    nominal = read_parameters(nominal_folder / PARAMETERS)
    found = [read_parameters(folder / PARAMETERS) for folder in sample_folders]
    spreads = {name: spread([sample[name] for sample in found]) for name in SCALARS}
    dac_deviations = deviations(found, DAC)
    folder = WORK / corner
    folder.mkdir(parents=True, exist_ok=True)
    read_noise, comparator_noise = corner_noise(corner, nominal_folder, folder / "noise")
    generator = random.Random(f"{seed}-{corner}")
    paths = []
    for index in range(draws):
        path = folder / f"draw_{index}.parameters"
        path.write_text(format_parameters(draw(nominal, spreads, dac_deviations, generator),
                                          f"draw {index} at {corner}, seed {seed}"))
        paths.append(path)
    print(f"statistics: {corner}, {draws} draws, read noise {read_noise * 1e3:.3f} mV rms, comparator noise "
          f"{comparator_noise * 1e6:.1f} uV rms", flush=True)
    results = calibrate(program, folder, paths, read_noise, comparator_noise)
    step_spread = spread([(s["dac_shift"][63] - s["dac_shift"][0]) / 63 for s in found])
    return dict(nominal=nominal, spreads=spreads, step_spread=step_spread, read_noise=read_noise,
                comparator_noise=comparator_noise, code32_spread=spread([s["dac_shift"][32] for s in found]),
                results=results)


def residuals_of(results, setting):
    return [result["residual_mv"] for result in results if result["setting"] == setting]


def setting_line(setting, results):
    residuals = residuals_of(results, setting)
    mean = sum(residuals) / len(residuals)
    outside = sum(abs(residual) > LIMIT_MV for residual in residuals)
    codes = [result["code"] for result in results if result["setting"] == setting]
    name = "start-up calibration" if setting == "startup" else f"recalibration of {setting} reads"
    return (f"  {name}: worst {worst(residuals):+.3f} mV, mean {mean:+.3f} mV, sigma {spread(residuals):.3f} mV, "
            f"|mean| + 3 sigma {three_sigma(residuals):.3f} mV; {outside} of {len(residuals)} draws "
            f"({share_beyond(residuals, LIMIT_MV):.2f}%) beyond {LIMIT_MV:g} mV; codes {min(codes)} to {max(codes)}")


def summary_lines(corner, statistics, samples):
    nominal, spreads, results = statistics["nominal"], statistics["spreads"], statistics["results"]
    unknown = sum(result["unknown"] > 0 for result in results)
    lines = [f"{corner}: read noise {statistics['read_noise'] * 1e3:.3f} mV rms, comparator noise "
             f"{statistics['comparator_noise'] * 1e6:.1f} uV rms; {unknown} calibrations strobed an unsettled "
             "comparator",
             *(setting_line(setting, results) for setting in SETTINGS),
             f"  nominal and spread over {samples} mismatch samples:"]
    units = dict(ca_offset=("mV", 1e3), sh_offset=("mV", 1e3), comparator_offset=("uV", 1e6), trim_gain=("", 1),
                 pixel_leakage=("pA", 1e12), settle_error=("%", 100), hold_settle_ns=("ns", 1),
                 trim_settle_ns=("ns", 1))
    for name in SCALARS:
        unit, scale = units[name]
        line = f"    {name}: {nominal[name] * scale:.4g} {unit}, sigma {spreads[name] * scale:.3g} {unit}"
        lines.append(line.replace(" ,", ",").rstrip())
    lines.append(f"    dac_shift[32]: {nominal['dac_shift'][32] * 1e3:.4g} mV, sigma "
                 f"{statistics['code32_spread'] * 1e3:.3g} mV; mean step sigma {statistics['step_spread'] * 1e3:.3g} mV")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=10, help="mismatch samples of the parameter stage")
    parser.add_argument("--draws", type=int, default=1000, help="model draws at each corner")
    parser.add_argument("--seed", type=int, default=1, help="seed of the draws")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "records")
    arguments = parser.parse_args()
    if arguments.samples < 3 or arguments.draws < 1:
        print("error: --samples must be 3 or more and --draws 1 or more", file=sys.stderr)
        sys.exit(1)

    command, status, minutes = run_samples(arguments.samples)
    try:
        WORK.mkdir(parents=True, exist_ok=True)
        program = compile_model(WORK, "lc_channel_calibration", LOGIC_SOURCES + MODEL_SOURCES)
    except (ModelError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

    # signoff sim exits 1 here, since the parameter stage prints no figure for the model's rows, so a
    # missing or unreadable parameter file fails the corner instead.
    lines, counts, failed = [], {}, False
    for corner in CORNERS:
        try:
            statistics = corner_statistics(corner, arguments.samples, arguments.draws, arguments.seed, program)
        except (StatisticsError, CalibrationError, MeasureError, ModelError, noise.NoiseError, OSError) as error:
            failed = True
            lines.append(f"{corner}: failed, {error}")
            print(f"statistics: {corner} failed: {error}", file=sys.stderr)
            continue
        results = statistics["results"]
        for setting in SETTINGS:
            column = corner if setting == "startup" else f"{corner}_reads{setting}"
            counts[column] = histogram(residuals_of(results, setting))
        corner_lines = summary_lines(corner, statistics, arguments.samples)
        lines += corner_lines
        for line in corner_lines[:len(SETTINGS) + 1]:
            print("statistics: " + line.strip(), flush=True)
        sixteen = residuals_of(results, "16")
        if three_sigma(sixteen) > SIXTEEN_READS_MV or share_beyond(sixteen, LIMIT_MV) > 0:
            failed = True

    text = [f"Command: make calibration-statistics, which ran {' '.join(command)} and then "
            f"{arguments.draws} calibrations of the model at each corner, draw seed {arguments.seed}, "
            f"noise seed {NOISE_SEED}",
            f"Commit: {commit()}",
            "",
            "Residual dark offset after the start-up calibration and after a recalibration of 1, 4 and 16 dark",
            "reads: the held output of the dark reference read, the first normal read after the setting is",
            "complete, less vref. The control logic is rtl/lc_control.sv with its sequencer and search, in",
            "Icarus around the real-number model lc_channel, and each draw runs the start-up calibration and",
            "then the three recalibrations in turn. Each draw takes the nominal parameters of its corner from",
            "the model bench's parameter stage without mismatch. The charge amplifier's and the",
            "sample-and-hold's offsets, the comparator's offset, the trim gain, the pixel's leakage, the",
            "settled error and the settling times are each drawn alone from a normal distribution with the",
            "standard deviation of that parameter over the mismatch samples of the same stage. The 64 DAC codes",
            "and the half cell are drawn together, with the covariance of those samples. The block simulations",
            "are schematics with both OTAs extracted. The parameters of one mismatch sample come from separate",
            "decks, each with its own draw of the kit's mismatch, so the spreads hold and the correlations",
            "between blocks do not.",
            "Every sampled read gets a normal draw of the output noise of its corner, from the noise estimate",
            "(.noise plus the frozen terms) on the nominal run's netlist, and every comparator decision a draw",
            "of the preamplifier's input noise from a .noise of the preamplifier. The dark reference read is",
            "taken without noise, so each residual is that of the setting. The noise estimates are estimates,",
            "not transient noise. |mean| + 3 sigma is the residual at three sigma about zero.",
            f"signoff sim took {minutes:.1f} min and exited {status}; it reports the model's rows as not",
            "measured, because the parameter stage prints no agreement_pct or inl_pct.",
            "", *lines]
    if failed:
        text.append(f"The run failed, or a recalibration of 16 reads missed its {SIXTEEN_READS_MV:g} mV at three "
                    f"sigma or lay beyond {LIMIT_MV:g} mV, as listed above.")
    write_record(arguments.out / "calibration_statistics.txt", text)
    header = "bin_low_mv,bin_high_mv," + ",".join(counts)
    rows = []
    for index in range(2 * BINS_EACH_WAY + 2):
        low = "" if index == 0 else f"{(index - BINS_EACH_WAY - 1) * BIN_MV:.1f}"
        high = "" if index == 2 * BINS_EACH_WAY + 1 else f"{(index - BINS_EACH_WAY) * BIN_MV:.1f}"
        rows.append(f"{low},{high}," + ",".join(str(counts[column][index]) for column in counts))
    write_record(arguments.out / "calibration_statistics.csv", [header] + rows,
                 comment=f"# make calibration-statistics, commit {commit()}")
    print(f"statistics: wrote {arguments.out / 'calibration_statistics.txt'} and calibration_statistics.csv",
          flush=True)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
