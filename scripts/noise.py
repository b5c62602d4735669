#!/usr/bin/env python3
"""Noise estimate of a read"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from readlog import printed_value  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
# Integrate up to 1 THz. The output line's own RC sections carry their kT/C above 1 GHz.
LOW_HZ, HIGH_HZ, POINTS_PER_DECADE = 1.0, 1e12, 40
RAIL_MARGIN_V = 0.05
# estimate-only paths, noiseless
DC_PATH_SIEMENS = 1 / 300e6
PIXEL_HOLD_SIEMENS = 1 / 1e6
# Refuse a spectrum with more than this share in its first or last decade, which the band does not cover.
EDGE_SHARE = 0.02

# Phases of the read held still for .noise, 1 for closed or high
STATES = {
    "flush_end": dict(reset=0, reset_fine=1, row=1, sample=0, flip=1),
    "fine_reset": dict(reset=0, reset_fine=1, row=0, sample=0, flip=1),
    "transfer": dict(reset=0, reset_fine=0, row=1, sample=0, flip=1),
    "sampling": dict(reset=0, reset_fine=0, row=0, sample=1, flip=0),
    "hold": dict(reset=1, reset_fine=1, row=1, sample=0, flip=1),
}


class NoiseError(Exception):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise NoiseError(f"not set: {', '.join(missing)}")
    settings = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(settings[name]).is_file():
            raise NoiseError(f"{name} names no file: {settings[name]}")
    try:
        settings["temp"] = float(settings["SIGNOFF_TEMP"])
        settings["vdd"] = float(settings["SIGNOFF_VDD"])
    except ValueError:
        raise NoiseError("SIGNOFF_TEMP and SIGNOFF_VDD must be numbers") from None
    return settings


# netlist text

def read_circuit(path):
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such netlist")
    return path.read_text()


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text, name):
    """Ports and body lines of one subcircuit."""
    ports, body, inside = None, [], False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            ports, inside = words[2:], True
        elif keyword == ".ends" and inside:
            return ports, body
        elif inside:
            body.append(line)
    raise NoiseError(f"no complete subcircuit {name}")


def with_probe(name, ports, body, node, extra=()):
    """Copy named name_probed of a body whose probed side reads probed, with the probe added.

    The copy gains a last port, probe, whose voltage is the probe's current at 1 V per A.
    """
    lines = [*body, "vprobe probed " + node + " 0", "hprobe probe 0 vprobe 1", *extra]
    return "\n".join([f".subckt {name}_probed {' '.join(ports)} probe", *lines, ".ends", ""])


def check_probe_names(name, ports, body):
    nets = set(ports).union(*(line.split() for line in body))
    if {"probe", "probed"} & nets:
        raise NoiseError(f"{name} already has a net named probe or probed")


def probed_port(text, name, leaf, ports_of_leaf, port, extra=()):
    """Copy of a parent with a zero-volt probe in series with one port of its one instance of leaf.

    A drawn leaf is simulated extracted, so its probes sit in the parent, on ports that the leaf
    brings out for them.
    """
    ports, body = subcircuit(text, name)
    check_probe_names(name, ports, body)
    if port not in ports_of_leaf:
        raise NoiseError(f"{leaf} has no port {port}")
    found = [index for index, line in enumerate(body)
             if line[0].lower() == "x" and line.split()[-1].lower() == leaf.lower()]
    if len(found) != 1:
        raise NoiseError(f"{name} has {len(found)} instances of {leaf}, not one")
    words = body[found[0]].split()
    if len(words) != len(ports_of_leaf) + 2:
        raise NoiseError(f"{name} connects {len(words) - 2} ports of {leaf}, which has {len(ports_of_leaf)}")
    position = ports_of_leaf.index(port) + 1
    node, words[position] = words[position], "probed"
    copied = [*body[:found[0]], " ".join(words), *body[found[0] + 1:]]
    return with_probe(name, ports, copied, node, extra)


def leaf_ports(leaf):
    return subcircuit(read_circuit(ROOT / "circuits" / f"{leaf}.spice"), leaf)[0]


def charge_amplifier_copy():
    """The charge amplifier with its fine reset switch probed, on the feedback leaf's port weak."""
    text = read_circuit(ROOT / "circuits" / "lc_charge_amp.spice")
    return probed_port(text, "lc_charge_amp", "lc_feedback", leaf_ports("lc_feedback"), "weak")


def sample_hold_copy(dc_path, probe="top"):
    """The sample-and-hold with a probe on its top-plate switch or on the amplifier's inverting input.

    The top-plate switch takes vref through the leaf's port topref. The park switch is probed on the
    amplifier's side of its island, whose gate holds all but a few fF of the island's capacitance.
    The DC path across Cs runs from the top plate to the line, through the isolation resistor.
    """
    text = read_circuit(ROOT / "circuits" / "lc_sample_hold.spice")
    extra = [f"gestimate top line top line {DC_PATH_SIEMENS:.6g}"] if dc_path else []
    if probe == "top":
        return probed_port(text, "lc_sample_hold", "lc_sample_switches", leaf_ports("lc_sample_switches"),
                           "topref", extra)
    if probe == "park":
        return probed_port(text, "lc_sample_hold", "lc_ota", leaf_ports("lc_ota"), "inn", extra)
    raise NoiseError(f"no probe named {probe}")


# simulation

def run_deck(settings, name, text):
    folder = Path(settings["SIGNOFF_DIR"])
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"noise: running {deck.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise NoiseError(f"ngspice failed on {deck.name}, see {name}.log")
    return result.stdout


def value(output, name):
    return printed_value(output, name, NoiseError)


def read_spectrum(path):
    """Frequency and noise density pairs that wrdata wrote, each row checked."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no spectrum written")
    frequencies, densities = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            frequency, density = (float(word) for word in line.split())
        except ValueError:
            raise NoiseError(f"{path.name} line {number} is not two numbers: {line.strip()}") from None
        if not (math.isfinite(frequency) and math.isfinite(density)) or frequency <= 0 or density < 0:
            raise NoiseError(f"{path.name} line {number} holds an impossible point: {line.strip()}")
        if frequencies and frequency <= frequencies[-1]:
            raise NoiseError(f"{path.name} line {number} does not rise in frequency")
        frequencies.append(frequency)
        densities.append(density)
    expected = round(POINTS_PER_DECADE * math.log10(HIGH_HZ / LOW_HZ)) + 1
    if len(frequencies) != expected:
        raise NoiseError(f"{path.name} holds {len(frequencies)} points, not {expected}")
    return frequencies, densities


def segment_integral(f1, f2, y1, y2):
    """Integral of a power law through two points, which is exact on a log-log straight segment."""
    if y1 <= 0 or y2 <= 0:
        return 0.5 * (y1 + y2) * (f2 - f1)
    slope = math.log(y2 / y1) / math.log(f2 / f1)
    if abs(slope + 1) < 1e-9:
        return y1 * f1 * math.log(f2 / f1)
    return y1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)


def band_power(frequencies, power, name):
    """Integral of a power spectrum over the band, refused if its ends still carry a share of it."""
    pieces = [segment_integral(frequencies[i], frequencies[i + 1], power[i], power[i + 1])
              for i in range(len(frequencies) - 1)]
    total = sum(pieces)
    if total <= 0:
        raise NoiseError(f"{name} has no noise in the band")
    low = sum(piece for piece, f in zip(pieces, frequencies) if f < 10 * frequencies[0])
    high = sum(piece for piece, f in zip(pieces, frequencies[1:]) if f > frequencies[-1] / 10)
    running, median = 0.0, frequencies[-1]
    for piece, f in zip(pieces, frequencies[1:]):
        running += piece
        if running >= total / 2:
            median = f
            break
    print(f"noise: {name}, half below {median:.3g} Hz, {100 * low / total:.2f}% in the first decade "
          f"and {100 * high / total:.2f}% in the last", flush=True)
    if low > EDGE_SHARE * total or high > EDGE_SHARE * total:
        raise NoiseError(f"{name} is not covered by the band {LOW_HZ:g} to {HIGH_HZ:g} Hz")
    return total


def voltage_rms(frequencies, densities, name):
    """Voltage noise over all frequencies, from its density in V per root hertz."""
    return math.sqrt(band_power(frequencies, [d * d for d in densities], name))


def charge_rms(frequencies, densities, name):
    """Charge through a probe over all frequencies, from its current density in A per root hertz."""
    power = [(d / (2 * math.pi * f)) ** 2 for f, d in zip(frequencies, densities)]
    return math.sqrt(band_power(frequencies, power, name))


def noise_run(settings, name, circuit, output, source, levels):
    """Operating point levels and the noise spectrum of v(output), from one ngspice run."""
    spectrum = f"{name}_spectrum.txt"
    prints = "\n".join(f"let level_{node} = v({node})\nprint level_{node}" for node in levels)
    text = circuit + f"""
.control
set num_threads=1
op
{prints}
noise v({output}) {source} dec {POINTS_PER_DECADE} {LOW_HZ:g} {HIGH_HZ:g}
setplot noise1
wrdata {spectrum} onoise_spectrum
.endc
.end
"""
    spectrum_path = Path(settings["SIGNOFF_DIR"]) / spectrum
    spectrum_path.unlink(missing_ok=True)
    output_text = run_deck(settings, name, text)
    found = {node: value(output_text, f"level_{node}") for node in levels}
    frequencies, densities = read_spectrum(spectrum_path)
    return found, frequencies, densities


def check_levels(levels, vdd, state_name):
    """Print the operating point and refuse a node at a rail."""
    print(f"noise: {state_name} operating point "
          + ", ".join(f"{node} {volts:.3f} V" for node, volts in levels.items()), flush=True)
    for node, volts in levels.items():
        if volts < RAIL_MARGIN_V or volts > vdd - RAIL_MARGIN_V:
            raise NoiseError(f"{node} sits at {volts:.3f} V, at a rail, in the {state_name} state")


# read chain

def channel(settings, state, vref_source="vreference vref 0 dc 0.3 ac 1", extra="", probe="top"):
    """The read chain with its bench loads, held in one state of the read.

    In a read with both resets open and in hold, the summing nodes have no DC path, so a
    noiseless conductance across Cf or Cs, which exists only in the estimate, sets the
    operating point that .noise solves.
    """
    vdd = settings["vdd"]
    level = {name: vdd * value for name, value in state.items()}
    read_path = not state["reset"] and not state["reset_fine"]
    hold_path = state["flip"] and not state["sample"]
    feedback_path = (f"gestimate column_near ca_out column_near ca_out {DC_PATH_SIEMENS:.6g}"
                     if read_path else "")
    # Hold the pixel at its flushed level while its row is open. At the operating point its leakage
    # would flow through the off row switch, and the shot noise of that current, which belongs to the
    # exposure and not to a reset, grows without bound as charge toward DC.
    pixel_path = "" if state["row"] else f"gpixel pixel vref pixel vref {PIXEL_HOLD_SIEMENS:.6g}"
    return f"""* read chain
.include {settings['SIGNOFF_HEADER']}
.include {settings['SIGNOFF_NETLIST']}
.include {ROOT}/benches/fixture.spice
{charge_amplifier_copy()}
{sample_hold_copy(hold_path, probe)}
.options sparse
vsupply vdd 0 {vdd}
{vref_source}
vreset reset 0 {level['reset']}
vreset_fine reset_fine 0 {level['reset_fine']}
vrow row_enable 0 {level['row']}
vsample sample 0 {level['sample']}
vflip flip 0 {level['flip']}
vmsb trim5 0 {vdd}
vlow trim 0 0
vhalf half 0 {vdd}
xbias vdd 0 ibias_ca ibias_sh ibias_comparator ibias_dac 0 lc_bias
xload_comparator ibias_comparator ibias_comparator vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrim_dac vref vtrim trim5 trim trim trim trim trim half ibias_dac vdd 0 lc_trim_dac
xcharge_amp column_near ca_out vref reset reset_fine ibias_ca vdd 0 column_probe lc_charge_amp_probed
xsample_hold ca_out out vref vtrim sample flip ibias_sh vdd 0 top_probe lc_sample_hold_probed
cwire_ca_out ca_out 0 20f
cwire_vtrim vtrim 0 10f
xpixel pixel column_far row_enable 0 tb_pixel
xcolumn column_near column_far 0 tb_column
xline out out_far 0 tb_output_line
{feedback_path}
{pixel_path}
{extra}"""


def state_noise(settings, state_name, output, levels, probe="top"):
    run_name = f"noise_{state_name}" if probe == "top" else f"noise_{state_name}_{probe}"
    levels_found, frequencies, densities = noise_run(
        settings, run_name, channel(settings, STATES[state_name], probe=probe),
        output, "vreference", levels)
    check_levels(levels_found, settings["vdd"], state_name)
    return frequencies, densities


# capacitances

def charge_gains(settings):
    """Cf from a charge step, and (Ccol + Cin)/Cf from a step of vref, both resets open."""
    vdd = settings["vdd"]
    state = dict(reset=1, reset_fine=0, row=0, sample=0, flip=1)
    text = channel(settings, state, "vreference vref 0 pwl(0 0.3 700n 0.3 710n 0.31)",
                   "icharge column_near 0 pwl(0 0 300n 0 301n 0.3u 400n 0.3u 401n 0)\n") + f"""
.control
set num_threads=1
alter vreset pwl = [ 0 {vdd} 100n {vdd} 101n 0 ]
tran 1n 1100n 0 2n
meas tran before_charge find v(ca_out) at=290n
meas tran after_charge find v(ca_out) at=650n
meas tran before_step find v(ca_out) at=690n
meas tran after_step find v(ca_out) at=1050n
let feedback_cap = 30e-15/(after_charge - before_charge)
let reset_gain = (after_step - before_step)/0.01 - 1
print feedback_cap reset_gain
.endc
.end
"""
    output = run_deck(settings, "charge_gains", text)
    return value(output, "feedback_cap"), value(output, "reset_gain")


def ac_capacitance(settings, name, circuit, current, voltage):
    """Capacitance from a current and the voltage that drives it, at 100 kHz."""
    text = circuit + f"""
.control
set num_threads=1
ac lin 1 100k 100k
let {name} = abs({current})/abs({voltage})/(2*pi*100e3)
print {name}
.endc
.end
"""
    return value(run_deck(settings, name, text), name)


def pixel_capacitance(settings):
    return ac_capacitance(settings, "pixel_cap", f"""* pixel capacitance
.include {settings['SIGNOFF_HEADER']}
.include {ROOT}/benches/fixture.spice
vpixel pixel 0 dc 0.3 ac 1
vcolumn column 0 0.3
vrow row_enable 0 0
xpixel pixel column row_enable 0 tb_pixel
""", "imag(i(vpixel))", "v(pixel)")


def sampling_capacitance(settings):
    """Cs from the top-plate switch's current while the line moves, in sampling."""
    vdd = settings["vdd"]
    return ac_capacitance(settings, "sampling_cap", f"""* sampling capacitance
.include {settings['SIGNOFF_HEADER']}
.include {settings['SIGNOFF_NETLIST']}
.include {ROOT}/benches/fixture.spice
{sample_hold_copy(False)}
vsupply vdd 0 {vdd}
vreference vref 0 0.3
vinput in 0 dc 0.8 ac 1
vsample sample 0 {vdd}
vflip flip 0 0
xbias vdd 0 ibias_ca ibias_sh ibias_comparator ibias_dac 0 lc_bias
xload_ca ibias_ca ibias_ca vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_comparator ibias_comparator ibias_comparator vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_dac ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsample_hold in out vref vref sample flip ibias_sh vdd 0 top_probe lc_sample_hold_probed
xline out out_far 0 tb_output_line
""", "v(top_probe)", "v(out)")


def check_capacitances(feedback_cap, pixel_cap, sampling_cap, reset_gain):
    for name, farads in (("Cf", feedback_cap), ("Cpd", pixel_cap), ("Cs", sampling_cap)):
        if not 50e-15 < farads < 5e-12:
            raise NoiseError(f"{name} of {farads:.3g} F is not a plausible capacitance")
    if not 1 < reset_gain < 20:
        raise NoiseError(f"reset-level gain {reset_gain:.3g} is not plausible")


# terms

def output_terms(feedback_cap, pixel_cap, sampling_cap, pixel_flush_v, column_charge,
                 pixel_transfer_v, sampling_charge, hold_v, park_charge):
    """Output noise terms in V rms and their root-sum-square."""
    terms = {
        "a, pixel level frozen at the end of the flush, times Cpd/Cf": pixel_flush_v * pixel_cap / feedback_cap,
        "b, column level frozen when reset_fine opens, charge over Cf": column_charge / feedback_cap,
        "c, pixel share frozen when the row opens, times Cpd/Cf": pixel_transfer_v * pixel_cap / feedback_cap,
        "d, charge amplifier noise across Cs while sampling, charge over Cs": sampling_charge / sampling_cap,
        "e, sample-and-hold in hold at the far end of the line": hold_v,
        "f, amplifier's inverting input frozen when the park switch opens, charge over Cs": park_charge / sampling_cap,
    }
    return terms, math.sqrt(sum(volts ** 2 for volts in terms.values()))


def estimate(settings):
    """Capacitances, frozen levels and output terms of a read at the corner of settings."""
    # Measure the capacitances
    feedback_cap, reset_gain = charge_gains(settings)
    pixel_cap = pixel_capacitance(settings)
    sampling_cap = sampling_capacitance(settings)
    print(f"noise: Cf {feedback_cap * 1e15:.1f} fF, Cpd {pixel_cap * 1e15:.1f} fF, "
          f"Cs {sampling_cap * 1e15:.1f} fF, reset-level gain (Ccol + Cin)/Cf {reset_gain:.2f}",
          flush=True)
    check_capacitances(feedback_cap, pixel_cap, sampling_cap, reset_gain)

    # Estimate each frozen level
    chain = ["column_near", "ca_out", "out"]
    found = dict(
        pixel_flush_v=voltage_rms(*state_noise(settings, "flush_end", "pixel", chain + ["pixel"]),
                                  "pixel voltage at the end of the flush"),
        column_charge=charge_rms(*state_noise(settings, "fine_reset", "column_probe", chain),
                                 "charge through the fine reset switch"),
        pixel_transfer_v=voltage_rms(*state_noise(settings, "transfer", "pixel", chain + ["pixel"]),
                                     "pixel voltage when the row opens"),
        sampling_charge=charge_rms(*state_noise(settings, "sampling", "top_probe", chain),
                                   "charge through the top-plate switch"),
        hold_v=voltage_rms(*state_noise(settings, "hold", "out_far", chain),
                           "far end of the output line in hold"),
        park_charge=charge_rms(*state_noise(settings, "sampling", "top_probe", chain, probe="park"),
                               "charge into the amplifier's inverting input through the park switch"))
    found["terms"], found["total"] = output_terms(feedback_cap, pixel_cap, sampling_cap, found["pixel_flush_v"],
                                                  found["column_charge"], found["pixel_transfer_v"],
                                                  found["sampling_charge"], found["hold_v"], found["park_charge"])
    return found


def report(found):
    print(f"noise: frozen charge, column {found['column_charge'] * 1e18:.1f} aC, "
          f"top plate {found['sampling_charge'] * 1e18:.1f} aC, "
          f"inverting input {found['park_charge'] * 1e18:.1f} aC; "
          f"pixel voltage, flush {found['pixel_flush_v'] * 1e6:.1f} uV, "
          f"transfer {found['pixel_transfer_v'] * 1e6:.1f} uV")
    for name, volts in found["terms"].items():
        print(f"noise: {name}: {volts * 1e6:.1f} uV rms")


def main():
    try:
        settings = environment()
        print(f"noise: {settings['temp']:g} C, {settings['vdd']:g} V", flush=True)
        found = estimate(settings)
    except NoiseError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    report(found)
    print(f"output_uv = {found['total'] * 1e6:.1f}")


if __name__ == "__main__":
    main()
