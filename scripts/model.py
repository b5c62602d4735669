#!/usr/bin/env python3
"""Channel model against the transistors"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model_decks as decks  # noqa: E402
from model_measure import (FULL_SCALE_FC, MeasureError, agreement, at, check_table,  # noqa: E402
                           feedback_capacitance, inl, read_waves, settle_time, value, voltage_coefficient,
                           wake_time)
from readlog import RecordError, read_records  # noqa: E402

ROOT = decks.ROOT
PARAMETERS = "lc_channel.parameters"
# Gain table in 0.5 V steps from vref to 1.3 V, then in 0.1 V steps to 1.6 V, above the largest
# full-scale output, or to 0.15 V below the supply
GAIN_LEVELS_V = (0.3, 0.8, 1.3)
GAIN_STEP_V, GAIN_TOP_V, GAIN_HEADROOM_V = 0.1, 1.6, 0.15
RAIL_CURRENT_A = 50e-9
CHARGE_STEPS = 4
REFERENCE_STEP_V = 0.01
# Overexpose the pixel five times to find the charge it holds.
PIXEL_OVEREXPOSURE = 5
COMPARATOR_SPAN_V, COMPARATOR_STEPS = 0.4e-3, 7
# Settling band of the output line for a strobe, a fifth of the half step.
SETTLE_BAND_V = 0.1e-3
RAMP_STEP_FC = 10.0
# The pixel leaks onto Cf from the row's opening at the end of the last flush, cycle 37,
# to its opening after the transfer, cycle 19.
LEAKAGE_CYCLES = 20
HOLD_SETTLE_END = 30.9
# The bias is awake once every output current stays within 0.2% of its final value, where
# the first read is as good as in continuous readout.
WAKE_SHARE = 0.002
WAKE_STOP_US = 30


class ModelError(Exception):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"not set: {', '.join(missing)}")
    settings = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(settings[name]).is_file():
            raise ModelError(f"{name} names no file: {settings[name]}")
    if not Path(settings["SIGNOFF_DIR"]).is_dir():
        raise ModelError(f"SIGNOFF_DIR names no folder: {settings['SIGNOFF_DIR']}")
    try:
        settings["temp"] = float(settings["SIGNOFF_TEMP"])
        settings["vdd"] = float(settings["SIGNOFF_VDD"])
    except ValueError:
        raise ModelError("SIGNOFF_TEMP and SIGNOFF_VDD must be numbers") from None
    stage = os.environ.get("SIGNOFF_PARAMETER_STAGE", "")
    try:
        settings["parameters_only"] = bool(stage) and float(stage) == 1
    except ValueError:
        settings["parameters_only"] = False
    if stage and not settings["parameters_only"]:
        raise ModelError(f"parameter_stage must be 1 or unset, not {stage}")
    settings["seed"] = os.environ.get("SIGNOFF_SEED", "") or "none"
    return settings


def run(settings, name, text):
    """Run one deck in the run folder and return what ngspice printed."""
    folder = Path(settings["SIGNOFF_DIR"])
    (folder / f"{name}.sp").write_text(text)
    print(f"model: running {name}.sp", flush=True)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise ModelError(f"ngspice failed on {name}.sp, see {name}.log")
    return result.stdout


# block simulations

def gain_levels(vdd):
    levels = list(GAIN_LEVELS_V)
    while levels[-1] + GAIN_STEP_V <= min(GAIN_TOP_V, vdd - GAIN_HEADROOM_V) + 1e-9:
        levels.append(round(levels[-1] + GAIN_STEP_V, 3))
    return levels


def resample(levels, measured_levels, measured_db):
    """Gains at the table's levels from those measured, linear in dB and flat beyond them."""
    pairs = sorted(zip(measured_levels, measured_db))
    for (low, _), (high, _) in zip(pairs, pairs[1:]):
        if high <= low:
            raise ModelError(f"two gain points share the level {low:.4f} V")
    result = []
    for level in levels:
        if level <= pairs[0][0]:
            result.append(pairs[0][1])
        elif level >= pairs[-1][0]:
            result.append(pairs[-1][1])
        else:
            index = next(i for i in range(1, len(pairs)) if level <= pairs[i][0])
            (l0, g0), (l1, g1) = pairs[index - 1], pairs[index]
            result.append(g0 + (g1 - g0) * (level - l0) / (l1 - l0))
    return result


def amplifier_gains(settings):
    levels = gain_levels(settings["vdd"])
    output = run(settings, "model_gains", decks.gains_deck(settings, levels, levels, RAIL_CURRENT_A))
    found = {}
    for side in ("ca", "sh"):
        measured = [value(output, f"{side}_level_{i}") for i in range(len(levels))]
        gains = [value(output, f"{side}_gain_{i}") for i in range(len(levels))]
        if min(gains) <= 1:
            raise ModelError(f"the {side} amplifier's gain falls to {min(gains):.3g} between "
                             f"{levels[0]:.2f} and {levels[-1]:.2f} V")
        found[side] = resample(levels, measured, [20 * math.log10(gain) for gain in gains])
        print(f"model: {side} gain " + ", ".join(f"{g:.1f} dB at {v:.2f} V" for v, g in zip(measured, found[side])),
              flush=True)
    table = dict(gain_points=len(levels), gain_level=levels, ca_gain_db=found["ca"], sh_gain_db=found["sh"])
    for name in ("ca_low", "ca_high", "out_low", "out_high"):
        table[name] = value(output, name)
    check_table(levels, found["ca"], "charge amplifier")
    check_table(levels, found["sh"], "sample-and-hold")
    if not (table["ca_low"] < decks.REFERENCE_V < table["ca_high"] and table["out_low"] < decks.REFERENCE_V
            < table["out_high"]):
        raise ModelError("an amplifier's rails do not bracket vref")
    print(f"model: charge amplifier rails {table['ca_low']:.3f} and {table['ca_high']:.3f} V, "
          f"sample-and-hold {table['out_low']:.3f} and {table['out_high']:.3f} V", flush=True)
    return table


def pixel(settings):
    charge = PIXEL_OVEREXPOSURE * decks.FULL_SCALE_C
    output = run(settings, "model_pixel", decks.pixel_deck(settings, charge))
    found = {name: value(output, name) for name in ("pixel_leakage", "pixel_cap", "pixel_held", "pixel_low")}
    print(f"model: pixel {found['pixel_cap'] * 1e15:.1f} fF, leakage {found['pixel_leakage'] * 1e12:.3f} pA at vref, "
          f"holds {found['pixel_held'] * 1e15:.1f} fC at {PIXEL_OVEREXPOSURE} times full scale, "
          f"falling to {found['pixel_low']:.3f} V", flush=True)
    if not 0.2e-12 < found["pixel_cap"] < 5e-12:
        raise ModelError(f"pixel capacitance {found['pixel_cap']:.3g} F is not plausible")
    if not 0 < found["pixel_held"] < charge:
        raise ModelError(f"the overexposed pixel held {found['pixel_held']:.3g} C")
    return found


def feedback(settings, gains, pixel_cap):
    """Cf from charge steps and the feedback factor in a read, the pixel attached."""
    output_waves = Path(settings["SIGNOFF_DIR"]) / "charge_waves.txt"
    output_waves.unlink(missing_ok=True)
    run(settings, "model_charge", decks.charge_deck(settings, decks.FULL_SCALE_C, CHARGE_STEPS, REFERENCE_STEP_V))
    waves = read_waves(output_waves, ["ca_out", "vref"])
    times = [(decks.CHARGE_START_NS - 50 + 1000 * step) * 1e-9 for step in range(CHARGE_STEPS + 2)]
    levels = [at(waves, "ca_out", t) for t in times]
    noise_gain = (levels[-1] - levels[-2]) / (at(waves, "vref", times[-1]) - at(waves, "vref", times[-2]))
    if not 1 < noise_gain < 20:
        raise ModelError(f"noise gain {noise_gain:.3g} with the row open is not plausible")
    open_feedback = 1 / noise_gain
    table = (gains["gain_level"], gains["ca_gain_db"])
    step = decks.FULL_SCALE_C / CHARGE_STEPS
    steps = [feedback_capacitance(step, low, high, open_feedback, *table)
             for low, high in zip(levels[:CHARGE_STEPS], levels[1:CHARGE_STEPS + 1])]
    cf = feedback_capacitance(decks.FULL_SCALE_C, levels[0], levels[CHARGE_STEPS], open_feedback, *table)
    read_feedback = 1 / (noise_gain + pixel_cap / cf)
    coefficient, middle = voltage_coefficient(levels[:CHARGE_STEPS + 1], steps)
    print(f"model: Cf {cf * 1e15:.2f} fF from {levels[0]:.4f} to {levels[CHARGE_STEPS]:.4f} V, steps "
          + ", ".join(f"{c * 1e15:.2f}" for c in steps) + f" fF, {coefficient * 1e6:+.1f} ppm/V about "
          f"{middle:.3f} V; noise gain {noise_gain:.3f} with the row open, feedback factor {read_feedback:.4f} "
          "in a read", flush=True)
    if not 100e-15 < cf < 1e-12:
        raise ModelError(f"Cf of {cf:.3g} F is not plausible")
    if abs(coefficient) > 0.05:
        raise ModelError(f"Cf's voltage coefficient of {coefficient:.3g}/V is not plausible")
    return dict(cf=cf, cf_coefficient=coefficient, cf_level=middle, ca_feedback=read_feedback)


def dac(settings):
    output = run(settings, "model_dac", decks.dac_deck(settings))
    shifts = [value(output, f"shift_{code}") for code in range(64)]
    half = value(output, "shift_half") - shifts[32]
    step = (shifts[63] - shifts[0]) / 63
    print(f"model: DAC {shifts[0] * 1e3:.3f} to {shifts[63] * 1e3:.3f} mV, step {step * 1e3:.4f} mV, "
          f"code 32 {shifts[32] * 1e3:.4f} mV, half cell {half * 1e3:.4f} mV", flush=True)
    if not 0.3e-3 < step < 3e-3:
        raise ModelError(f"DAC step {step * 1e3:.3g} mV is not plausible")
    return dict(dac_shift=shifts, dac_half=half)


def comparator(settings):
    output = run(settings, "model_comparator", decks.comparator_deck(settings, COMPARATOR_SPAN_V, COMPARATOR_STEPS))
    low, high = value(output, "trip_low"), value(output, "trip_high")
    if low <= -COMPARATOR_SPAN_V * 0.999 or high >= COMPARATOR_SPAN_V * 0.999:
        raise ModelError(f"the comparator trips outside +-{COMPARATOR_SPAN_V * 1e3:g} mV")
    trip = (low + high) / 2
    print(f"model: comparator trips at {trip * 1e6:.2f} uV above vref", flush=True)
    # The model adds its offset to the input, so a trip above vref is a negative offset.
    return dict(comparator_offset=-trip)


def wake(settings):
    """Time for the bias to come within WAKE_SHARE of its final currents from the zero-current state."""
    output_waves = Path(settings["SIGNOFF_DIR"]) / "wake_waves.txt"
    output_waves.unlink(missing_ok=True)
    run(settings, "model_wake", decks.wake_deck(settings, WAKE_STOP_US))
    waves = read_waves(output_waves, list(decks.WAKE_CURRENTS))
    if waves["time"][-1] < WAKE_STOP_US * 1e-6 * 0.999:
        raise ModelError(f"the wake deck stopped at {waves['time'][-1] * 1e6:.3g} us")
    found = wake_time(waves, decks.WAKE_CURRENTS, WAKE_SHARE)
    print(f"model: the bias wakes to {WAKE_SHARE * 100:g}% of its final currents in {found * 1e6:.2f} us", flush=True)
    # Refuse a wake that leaves less than a third of the deck to judge the final currents by.
    if found > WAKE_STOP_US * 1e-6 * 2 / 3:
        raise ModelError(f"the bias wakes in {found * 1e6:.3g} us, too late in a {WAKE_STOP_US} us deck")
    return dict(wake_ns=found * 1e9)


def dark_offsets(settings, cf, leakage, trim_gain):
    """Both amplifiers' offsets from a dark read of the read chain, solved to reltol 1e-5.

    The model adds the pixel's leakage over a read to Cf itself, so the charge amplifier's
    offset is its dark sample less that charge.
    """
    sequence = decks.dark_sequence()
    output_waves = Path(settings["SIGNOFF_DIR"]) / "dark_waves.txt"
    output_waves.unlink(missing_ok=True)
    run(settings, "model_dark_read", decks.read_chain_deck(settings, sequence, output_waves.name, decks.TIGHT))
    waves = read_waves(output_waves, ["out", "ca_out", "vtrim", "vref"])
    # Take the sample where sampling ends, before the switches that open then kick ca_out.
    sample_time, held_time = [sequence.time_ns("dark", cycle) * 1e-9 for cycle in (24, 37.5)]
    sampled = at(waves, "ca_out", sample_time)
    reference = at(waves, "vref", sample_time)
    shift = at(waves, "vtrim", held_time) - at(waves, "vref", held_time)
    ca_offset = sampled - reference - leakage * LEAKAGE_CYCLES * decks.PERIOD_NS * 1e-9 / cf
    sh_offset = at(waves, "out", held_time) - sampled - trim_gain * shift
    print(f"model: charge amplifier samples {(sampled - reference) * 1e3:.3f} mV from vref in a dark read, "
          f"{ca_offset * 1e3:.3f} mV without the pixel's leakage; the held output is {sh_offset * 1e3:.3f} mV "
          f"from the sample less the trim shift", flush=True)
    return dict(ca_offset=ca_offset, sh_offset=sh_offset)


def read_chain(settings):
    """Trim gain, settled error and settling times from the read chain's reads."""
    sequence = decks.read_chain_sequence()
    output_waves = Path(settings["SIGNOFF_DIR"]) / "chain_waves.txt"
    output_waves.unlink(missing_ok=True)
    run(settings, "model_read_chain", decks.read_chain_deck(settings, sequence))
    waves = read_waves(output_waves, ["out", "ca_out", "vtrim", "vref"])

    def time(name, cycles):
        return sequence.time_ns(name, cycles) * 1e-9

    def shift(t):
        return at(waves, "vtrim", t) - at(waves, "vref", t)

    # Take each held level at the end of the hold
    held = {name: at(waves, "out", time(name, cycle)) for name, cycle in
            (("dark", 37.5), ("read", 37.5), ("dark_long", 79.5), ("read_long", 79.5))}

    # trim gain and settling after each code change in the stretched dark read's hold
    ends = [time("dark_long", cycle + 6.9) for cycle, _ in decks.READ_CHAIN_CHANGES]
    changes = [time("dark_long", cycle) for cycle, _ in decks.READ_CHAIN_CHANGES]
    before = time("dark_long", 79.9)
    levels = [at(waves, "out", t) for t in [before, *ends]]
    shifts = [shift(t) for t in [before, *ends]]
    trim_gain = (levels[2] - levels[1]) / (shifts[2] - shifts[1])
    line_settle = [settle_time(waves, "out", t0, t1, SETTLE_BAND_V) for t0, t1 in zip(changes, ends)]
    trim_settle = [settle_time(waves, "vtrim", t0, t1, SETTLE_BAND_V) for t0, t1 in zip(changes, ends)]

    # Settle the line after the flip, dark and 1 V, up to the flush's opening of the wide reset,
    # whose kick through vref's source impedance the search never sees, as its reset stays closed.
    # The comparator is strobed on dark reads only, so the model takes the dark read's time.
    hold_settle = [settle_time(waves, "out", time(name, 24), time(name, HOLD_SETTLE_END), SETTLE_BAND_V)
                   for name in ("dark", "read")]

    read_normal = held["read"] - held["dark"]
    read_long = held["read_long"] - held["dark_long"]
    print(f"model: trim gain {trim_gain:.4f} from code 31 to 47; the line settles to {SETTLE_BAND_V * 1e3:g} mV in "
          + ", ".join(f"{t * 1e9:.0f}" for t in line_settle) + " ns and vtrim in "
          + ", ".join(f"{t * 1e9:.0f}" for t in trim_settle) + " ns after codes 31, 47 and 48; after the flip in "
          + ", ".join(f"{t * 1e9:.0f}" for t in hold_settle) + " ns, dark and 1 V", flush=True)
    print(f"model: read {read_normal:.5f} V, stretched read {read_long:.5f} V", flush=True)
    if not 0.9 < trim_gain < 1.5:
        raise ModelError(f"trim gain {trim_gain:.3g} is not plausible")
    if not 0.5 < read_long < 1.5:
        raise ModelError(f"the stretched 1 V read moved the output by {read_long:.3g} V")
    return dict(trim_gain=trim_gain, sh_feedback=1 / trim_gain,
                settle_error=1 - read_normal / read_long, hold_settle_ns=hold_settle[0] * 1e9,
                trim_settle_ns=max(line_settle + trim_settle) * 1e9)


def block_parameters(settings):
    gains = amplifier_gains(settings)
    found = pixel(settings)
    parameters = dict(vref=decks.REFERENCE_V, pixel_full=found["pixel_held"], pixel_leakage=found["pixel_leakage"])
    parameters.update(gains)
    parameters.update(feedback(settings, gains, found["pixel_cap"]))
    parameters.update(dac(settings))
    parameters.update(comparator(settings))
    parameters.update(read_chain(settings))
    parameters.update(dark_offsets(settings, parameters["cf"], found["pixel_leakage"], parameters["trim_gain"]))
    parameters.update(wake(settings))
    return parameters


def write_parameters(path, parameters, settings):
    lines = ["# lc_channel model parameters, written by scripts/model.py from block simulations",
             f"# corner {settings['SIGNOFF_CORNER']}, {settings['vdd']:g} V, {settings['temp']:g} C, "
             f"seed {settings['seed']}"]
    for name, number in parameters.items():
        if isinstance(number, list):
            lines += [f"{name}[{index}] {item:.9g}" for index, item in enumerate(number)]
        else:
            lines.append(f"{name} {number:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


# model in Icarus

def compile_model(folder, top, sources):
    target = Path(folder) / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(target), *map(str, sources)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed on {top}: {result.stderr.strip()}")
    return target


def run_model(settings, name, charges_fc):
    """Held output of the model over back-to-back reads, one for each charge, after a dark read."""
    folder = Path(settings["SIGNOFF_DIR"])
    program = compile_model(folder, "lc_channel_reads", [ROOT / "model" / "lc_channel.sv",
                                                         ROOT / "model" / "lc_channel_reads.sv"])
    charges = folder / f"{name}_charges.txt"
    charges.write_text("".join(f"{charge:.6g}\n" for charge in charges_fc))
    print(f"model: running the model over {len(charges_fc)} reads ({name})", flush=True)
    result = subprocess.run(["vvp", "-n", str(program), f"+parameters={folder / PARAMETERS}",
                             f"+charges={charges}"], cwd=folder, capture_output=True, text=True)
    log = folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ModelError(f"the model failed on {name}, see {log.name}")
    reads = read_records(log, "model", ["charge_fc", "out_v"])
    if len(reads) != len(charges_fc):
        raise ModelError(f"the model gave {len(reads)} reads for {len(charges_fc)} charges")
    return reads


def transistor_sweep(settings):
    charges = decks.sweep_charges()
    run(settings, "model_sweep", decks.sweep_deck(settings, decks.sweep_sequence(charges), charges))
    log = Path(settings["SIGNOFF_DIR"]) / "model_sweep.log"
    reads = read_records(log, "sweep", ["charge_fc", "out_v", "vref_v"])
    if len(reads) != len(charges):
        raise ModelError(f"the sweep printed {len(reads)} reads for {len(charges)} charges")
    return reads


def main():
    try:
        settings = environment()
        print(f"model: corner {settings['SIGNOFF_CORNER']}, {settings['vdd']:g} V, {settings['temp']:g} C, "
              f"seed {settings['seed']}", flush=True)
        parameters = block_parameters(settings)
        path = Path(settings["SIGNOFF_DIR"]) / PARAMETERS
        write_parameters(path, parameters, settings)
        print(f"model: wrote {path.name}", flush=True)
        if settings["parameters_only"]:
            print("model: parameter stage only, no sweep", flush=True)
            return
        sweep = [dict(index=read["index"], charge_fc=read["charge_fc"], out_v=read["out_v"])
                 for read in transistor_sweep(settings)]
        model = run_model(settings, "model_sweep_reads", [read["charge_fc"] for read in sweep])
        ramp_charges = [RAMP_STEP_FC * index for index in range(int(FULL_SCALE_FC / RAMP_STEP_FC) + 1)]
        ramp = run_model(settings, "model_ramp_reads", ramp_charges)
        worst, differences = agreement(model, sweep)
        nonlinearity, _ = inl(ramp)
        transistor_bow, transistor_deviations = inl(sweep)
        model_bow, _ = inl(model)
    except (ModelError, MeasureError, RecordError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    for read in sweep:
        charge = read["charge_fc"]
        model_out = next(m["out_v"] for m in model if m["charge_fc"] == charge)
        print(f"model: {charge:.1f} fC, transistors {read['out_v']:.5f} V, model {model_out:.5f} V, "
              f"{differences[charge]:+.4f} % of full scale")
    print("model: five-point INL, transistors "
          + ", ".join(f"{transistor_deviations[read['charge_fc']]:+.4f}" for read in sweep)
          + f" % of full scale, model {model_bow:.4f} % at the same charges")
    print(f"agreement_pct = {worst:.4f}")
    print(f"inl_pct = {nonlinearity:.4f}")
    print(f"transistor_inl_pct = {transistor_bow:.4f}")


if __name__ == "__main__":
    main()
