#!/usr/bin/env python3
"""Channel model against the transistors' calibration, and its calibration statistics with noise"""
import random
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model  # noqa: E402
import model_decks as decks  # noqa: E402
import noise  # noqa: E402
from model_measure import (MeasureError, calibration_results, share_beyond, three_sigma,  # noqa: E402
                           value)
from readlog import RecordError  # noqa: E402

ROOT = decks.ROOT
START_UP_DECK = ROOT / "benches" / "cal.sp"
RECALIBRATION_DECK = ROOT / "benches" / "recal.sp"
# The recalibration deck holds the start-up calibration too, and runs in its place at tt.
RECALIBRATION_CORNERS = ("tt",)
RECALIBRATION_READS = 4
LOGIC_SOURCES = [ROOT / "rtl" / name for name in ("lc_sequencer.sv", "lc_calibration.sv", "lc_control.sv")]
MODEL_SOURCES = [ROOT / "model" / "lc_channel.sv", ROOT / "model" / "lc_channel_calibration.sv"]
# Spread each draw's offset uniformly over four output steps each way, so the code's place in
# its step is random, and draw the noise from one fixed seed a corner.
DRAWS = 1000
OFFSET_STEPS = 4
SEED = 1
SETTINGS = ("startup", "1", "4", "16")
LIMIT_MV = 2.0
PREAMP_RAIL_MARGIN_V = 0.05
# Solve the cal deck to reltol 1e-5, as the model's dark read is. At the default its residual at
# slow sat 0.1 mV from the same deck at 1e-5, where the nominal offset lies 0.03 mV from a
# code's threshold, and took code 32 where the converged deck and the model take 33. The
# recalibration deck at tt keeps the default, because at 1e-5 it took about 25 minutes.
CALIBRATION_OPTIONS = decks.TIGHT
RECALIBRATION_OPTIONS = ""
LOGIC = "build/rtl/lc_control.vvp"
LOGIC_LINK = "lc_control_logic.vvp"
# Stop a model run that hangs, long after the minute that the statistics take.
MODEL_SECONDS = 900


class CalibrationError(Exception):
    pass


# transistors

def with_root(text):
    """Text with the logic's compiled file named by its link, and any other $ROOT made absolute."""
    return text.replace(f"$ROOT/{LOGIC}", LOGIC_LINK).replace("$ROOT", str(ROOT))


def bench_deck(settings, path, options=""):
    """A bench deck made to run from the run folder on the configuration's header and netlist.

    Its includes are resolved from the deck's own folder, and a file that names $ROOT, as
    the logic's d_cosim model does, is copied with the project's root put in. Options, if
    given, follow the includes. ngspice lowers the case of a model line, so the logic's
    compiled file is linked into the run folder and named there in lower case.
    """
    path = Path(path)
    if not path.is_file():
        raise CalibrationError(f"{path}: no such deck")
    folder = Path(settings["SIGNOFF_DIR"])
    logic = folder / LOGIC_LINK
    logic.unlink(missing_ok=True)
    logic.symlink_to(ROOT / LOGIC)
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise CalibrationError(f"{path.name} has no title line")
    body = []
    for line in lines[1:]:
        words = line.split()
        if words[:1] != [".include"]:
            body.append(with_root(line))
            continue
        if len(words) != 2:
            raise CalibrationError(f"{path.name}: cannot read '{line}'")
        included = (path.parent / words[1]).resolve()
        if not included.is_file():
            raise CalibrationError(f"{path.name} includes {words[1]}, which is missing")
        text = included.read_text()
        if "$ROOT" in text:
            copy = folder / included.name
            copy.write_text(with_root(text))
            included = copy
        body.append(f".include {included}")
    head = [lines[0], f".include {settings['SIGNOFF_HEADER']}", f".include {settings['SIGNOFF_NETLIST']}"]
    if options:
        head.append(f".options {options}")
    return "\n".join(head + body) + "\n"


def transistor_calibration(settings, path, recalibrate):
    if not (ROOT / LOGIC).is_file():
        raise CalibrationError(f"{LOGIC} is missing, run make rtl")
    options = RECALIBRATION_OPTIONS if recalibrate else CALIBRATION_OPTIONS
    output = model.run(settings, path.stem, bench_deck(settings, path, options))
    found = dict(code=value(output, "trim_code"), residual_mv=value(output, "residual_mv"),
                 cycles=value(output, "cycles"))
    if recalibrate:
        found.update(recalibration_code=value(output, "recalibration_code"),
                     recalibration_half=value(output, "recalibration_half"),
                     recalibration_residual_mv=value(output, "recalibration_residual_mv"),
                     recalibration_cycles=value(output, "recalibration_cycles"))
    return found


# model

def run_model(settings, program, name, plusargs):
    folder = Path(settings["SIGNOFF_DIR"])
    try:
        result = subprocess.run(["vvp", "-n", str(program), *plusargs], cwd=folder, capture_output=True, text=True,
                                timeout=MODEL_SECONDS)
    except subprocess.TimeoutExpired:
        raise CalibrationError(f"the model ran past {MODEL_SECONDS} s on {name}") from None
    log = folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise CalibrationError(f"the model failed on {name}, see {log.name}")
    return calibration_results(result.stdout)


# noise

def preamp_noise(settings):
    """Input noise of the comparator's preamplifier in V rms: its output noise over its peak gain."""
    text, levels = decks.preamp_noise_deck(settings, noise.DC_PATH_SIEMENS, noise.POINTS_PER_DECADE,
                                           noise.LOW_HZ, noise.HIGH_HZ)
    spectrum = Path(settings["SIGNOFF_DIR"]) / "preamp_spectrum.txt"
    spectrum.unlink(missing_ok=True)
    output = noise.run_deck(settings, "preamp_noise", text)
    found = [value(output, f"level_{index}") for index in range(len(levels))]
    print("model: preamplifier operating point "
          + ", ".join(f"{node} {volts:.3f} V" for node, volts in zip(levels, found)), flush=True)
    if any(not PREAMP_RAIL_MARGIN_V < volts < settings["vdd"] - PREAMP_RAIL_MARGIN_V for volts in found):
        raise CalibrationError("a preamplifier node sits at a rail in the noise estimate")
    gain = value(output, "preamp_gain")
    if not 10 < gain < 1e5:
        raise CalibrationError(f"preamplifier gain {gain:.3g} is not plausible")
    output_v = noise.voltage_rms(*noise.read_spectrum(spectrum), "preamplifier output")
    print(f"model: preamplifier gain {gain:.1f}, output noise {output_v * 1e3:.3f} mV rms", flush=True)
    return output_v / gain


# statistics

def offsets(count, step_v, steps, generator):
    return [generator.uniform(-steps * step_v, steps * step_v) for _ in range(count)]


def summary(results, setting):
    residuals = [result["residual_mv"] for result in results if result["setting"] == setting]
    mean = sum(residuals) / len(residuals)
    return dict(residuals=residuals, mean=mean, three_sigma=three_sigma(residuals),
                beyond=share_beyond(residuals, LIMIT_MV))


def statistics(settings, program, parameters_path, step_v, read_noise, comparator_noise):
    folder = Path(settings["SIGNOFF_DIR"])
    generator = random.Random(f"{SEED}-{settings['SIGNOFF_CORNER']}")
    draws = folder / "statistics_draws.txt"
    draws.write_text("".join(f"{parameters_path} {offset:.9g}\n"
                             for offset in offsets(DRAWS, step_v, OFFSET_STEPS, generator)))
    print(f"model: {DRAWS} calibrations with noise, offsets uniform over +-{OFFSET_STEPS} steps of "
          f"{step_v * 1e3:.3f} mV, read noise {read_noise * 1e3:.3f} mV rms, comparator noise "
          f"{comparator_noise * 1e6:.1f} uV rms", flush=True)
    results = run_model(settings, program, "statistics", [
        f"+parameters={parameters_path}", f"+draws={draws}", "+recalibrate1", "+recalibrate4", "+recalibrate16",
        f"+read_noise={read_noise:.6g}", f"+comparator_noise={comparator_noise:.6g}", f"+seed={SEED}"])
    check_draws(results, DRAWS)
    return results


def check_draws(results, draws, settings=SETTINGS):
    """Refuse results that leave out a draw or a setting, or give one twice."""
    found = sorted((result["draw"], result["setting"]) for result in results)
    expected = sorted((draw, setting) for draw in range(draws) for setting in settings)
    if found != expected:
        raise CalibrationError(f"the model gave {len(results)} results for {draws} draws of "
                               f"{len(settings)} settings, or not one of each")


# bench

def main():
    try:
        settings = model.environment()
        if settings["parameters_only"]:
            raise CalibrationError("this bench has no parameter stage of its own")
        corner = settings["SIGNOFF_CORNER"]
        print(f"model: corner {corner}, {settings['vdd']:g} V, {settings['temp']:g} C, "
              f"seed {settings['seed']}", flush=True)

        # Take the parameters from block simulations
        parameters = model.block_parameters(settings)
        path = Path(settings["SIGNOFF_DIR"]) / model.PARAMETERS
        model.write_parameters(path, parameters, settings)
        print(f"model: wrote {path.name}", flush=True)
        program = model.compile_model(settings["SIGNOFF_DIR"], "lc_channel_calibration",
                                      LOGIC_SOURCES + MODEL_SOURCES)

        # Calibrate the transistors and the model
        recalibrate = corner in RECALIBRATION_CORNERS
        deck = RECALIBRATION_DECK if recalibrate else START_UP_DECK
        transistors = transistor_calibration(settings, deck, recalibrate)
        plusargs = [f"+parameters={path}"] + ([f"+recalibrate{RECALIBRATION_READS}"] if recalibrate else [])
        found = {result["setting"]: result for result in run_model(settings, program, "calibration", plusargs)}
        check_draws(list(found.values()), 1, ("startup", str(RECALIBRATION_READS)) if recalibrate else ("startup",))

        # Estimate the read noise and the comparator's noise
        read_noise = noise.estimate(settings)["total"]
        comparator_noise = preamp_noise(settings)
        step_v = parameters["trim_gain"] * (parameters["dac_shift"][63] - parameters["dac_shift"][0]) / 63
        results = statistics(settings, program, path, step_v, read_noise, comparator_noise)
        summaries = {setting: summary(results, setting) for setting in SETTINGS}
        unknown = sum(result["unknown"] > 0 for result in results)
    except (CalibrationError, model.ModelError, MeasureError, RecordError, noise.NoiseError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

    startup = found["startup"]
    print(f"model: start-up calibration, transistors code {transistors['code']:.0f} residual "
          f"{transistors['residual_mv']:+.4f} mV in {transistors['cycles']:.0f} cycles, model code {startup['code']} "
          f"residual {startup['residual_mv']:+.4f} mV in {startup['cycles']} cycles")
    for setting, figures in summaries.items():
        name = "start-up calibration" if setting == "startup" else f"recalibration of {setting} reads"
        print(f"model: {name} with noise, mean {figures['mean']:+.3f} mV, |mean| + 3 sigma "
              f"{figures['three_sigma']:.3f} mV, {figures['beyond']:.2f}% of {DRAWS} draws beyond {LIMIT_MV:g} mV")
    print(f"model: {unknown} draws strobed an unsettled comparator")
    print(f"code_difference = {startup['code'] - transistors['code']:.0f}")
    print(f"residual_difference_mv = {startup['residual_mv'] - transistors['residual_mv']:.4f}")
    if recalibrate:
        again = found[str(RECALIBRATION_READS)]
        print(f"model: recalibration of {RECALIBRATION_READS} reads, transistors code "
              f"{transistors['recalibration_code']:.0f} half {transistors['recalibration_half']:.0f} residual "
              f"{transistors['recalibration_residual_mv']:+.4f} mV in {transistors['recalibration_cycles']:.0f} cycles, "
              f"model code {again['code']} half {again['half']} residual {again['residual_mv']:+.4f} mV in "
              f"{again['cycles']} cycles")
        # Compare the settings in half steps, since the half cell is part of an averaged result.
        difference = 2 * (again["code"] - transistors["recalibration_code"]) + again["half"] - \
            transistors["recalibration_half"]
        print(f"recalibration_code_difference = {difference:.0f}")
        print(f"recalibration_residual_mv = {transistors['recalibration_residual_mv']:.4f}")
    print(f"read_noise_uv = {read_noise * 1e6:.1f}")
    print(f"comparator_noise_uv = {comparator_noise * 1e6:.2f}")
    for setting, figures in summaries.items():
        prefix = "startup" if setting == "startup" else f"reads{setting}"
        print(f"{prefix}_beyond_pct = {figures['beyond']:.2f}")
        print(f"{prefix}_three_sigma_mv = {figures['three_sigma']:.4f}")


if __name__ == "__main__":
    main()
