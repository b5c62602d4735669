#!/usr/bin/env python3
"""Output noise of a read, from .noise and the kT/C of each reset and sampling event.

ngspice has no periodic noise analysis, so this is an estimate: each state of the
read is held still for .noise, and each event that freezes noise on a capacitor adds
its kT/C term with the capacitance taken from a simulation of the netlist.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
LOW_HZ, HIGH_HZ = 1.0, 1e10
STATES = {
    "reset": dict(reset=1, row=0, sample=0, flip=1),
    "read": dict(reset=0, row=1, sample=1, flip=0),
    "hold": dict(reset=1, row=1, sample=0, flip=1),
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


def channel(settings, state, vref_source="vreference vref 0 0.3", extra=""):
    """The read chain with its bench loads, held in one state of the read."""
    vdd = settings["vdd"]
    level = {name: vdd * value for name, value in state.items()}
    return f"""* read chain
.include {settings['SIGNOFF_HEADER']}
.include {settings['SIGNOFF_NETLIST']}
.include {ROOT}/circuits/lc_charge_amp.spice
.include {ROOT}/circuits/lc_sample_hold.spice
.include {ROOT}/benches/fixture.spice
.options sparse
vsupply vdd 0 {vdd}
{vref_source}
vreset reset 0 {level['reset']}
vrow row_enable 0 {level['row']}
vsample sample 0 {level['sample']}
vflip flip 0 {level['flip']}
vmsb trim5 0 {vdd}
vlow trim 0 0
vhalf half 0 {vdd}
xbias vdd 0 ibias_ca ibias_sh ibias_comparator ibias_dac lc_bias
xload_comparator ibias_comparator ibias_comparator vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrim_dac vref vtrim trim5 trim trim trim trim trim half ibias_dac vdd 0 lc_trim_dac
xcharge_amp column_near ca_out vref reset ibias_ca vdd 0 lc_charge_amp
xsample_hold ca_out out vref vtrim sample flip ibias_sh vdd 0 lc_sample_hold
cwire_ca_out ca_out 0 20f
cwire_vtrim vtrim 0 10f
xpixel pixel column_far row_enable 0 tb_pixel
xcolumn column_near column_far 0 tb_column
xline out out_far 0 tb_output_line
{extra}"""


def run_deck(settings, name, text):
    folder = Path(settings["SIGNOFF_DIR"])
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"noise: running {deck.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise NoiseError(f"ngspice failed on {deck.name}, see {name}.log")
    return result.stdout


def value(output, name):
    """Last 'name = number' that ngspice printed; an absent or unparsed value is an error."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", output, re.MULTILINE)
    if not found:
        raise NoiseError(f"{name} was not printed")
    try:
        number = float(found[-1])
    except ValueError:
        raise NoiseError(f"{name} is not a number: {found[-1]}") from None
    if not math.isfinite(number):
        raise NoiseError(f"{name} is {number}")
    return number


def integrated_noise(settings, state_name, node):
    """Output noise at a node, integrated over the whole band, with the read held in one state.

    The reset level is taken at the column, the charge amplifier's input, where it is
    frozen when the reset switch opens.
    """
    text = channel(settings, STATES[state_name], "vreference vref 0 dc 0.3 ac 1") + f"""
.control
set num_threads=1
noise v({node}) vreference dec 20 {LOW_HZ} {HIGH_HZ}
setplot noise2
let total = onoise_total
print total
.endc
.end
"""
    return value(run_deck(settings, f"noise_{state_name}_{node}", text), "total")


def charge_gains(settings):
    """Cf from a charge step, and (Ccol + Cin)/Cf from a step of vref, both with reset open."""
    vdd = settings["vdd"]
    state = dict(reset=1, row=0, sample=0, flip=1)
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


def ac_capacitance(settings, name, circuit, source):
    """Capacitance seen by a 1 V ac source at 100 kHz, from its current."""
    text = circuit + f"""
.control
set num_threads=1
ac lin 1 100k 100k
let {name} = abs(imag(i({source})))/(2*pi*100e3)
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
""", "vpixel")


def sampling_capacitance(settings):
    """Cs from the current through the top-plate switch while the input moves, in sampling."""
    vdd = settings["vdd"]
    return ac_capacitance(settings, "sampling_cap", f"""* sampling capacitance
.include {settings['SIGNOFF_HEADER']}
.include {settings['SIGNOFF_NETLIST']}
.include {ROOT}/circuits/lc_sample_hold.spice
.include {ROOT}/benches/fixture.spice
vsupply vdd 0 {vdd}
vreference vref 0 0.3
vsense vref top_switch 0
vinput in 0 dc 0.8 ac 1
vsample sample 0 {vdd}
vflip flip 0 0
xbias vdd 0 ibias_ca ibias_sh ibias_comparator ibias_dac lc_bias
xload_ca ibias_ca ibias_ca vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_comparator ibias_comparator ibias_comparator vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_dac ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsample_hold in out top_switch vref sample flip ibias_sh vdd 0 lc_sample_hold
xline out out_far 0 tb_output_line
""", "vsense")


def noise_terms(temp_c, feedback_cap, pixel_cap, sampling_cap, reset_gain, reset_noise,
                read_noise, hold_noise):
    """Output noise terms in V rms and their root-sum-square."""
    for name, farads in (("Cf", feedback_cap), ("Cpd", pixel_cap), ("Cs", sampling_cap)):
        if not 10e-15 < farads < 10e-12:
            raise NoiseError(f"{name} of {farads:.3g} F is not a plausible capacitance")
    if reset_gain <= 0:
        raise NoiseError(f"reset-level gain {reset_gain:.3g} is not positive")
    kt = BOLTZMANN * (temp_c + 273.15)
    terms = {
        "pixel reset, sqrt(kT Cpd)/Cf": math.sqrt(kt * pixel_cap) / feedback_cap,
        "charge amplifier reset level": reset_noise * reset_gain,
        "charge amplifier in the read": read_noise,
        "sampling, kT/Cs": math.sqrt(kt / sampling_cap),
        "sample-and-hold in hold, with DAC and bias": hold_noise,
    }
    return terms, math.sqrt(sum(volts ** 2 for volts in terms.values()))


def main():
    try:
        settings = environment()
        feedback_cap, reset_gain = charge_gains(settings)
        pixel_cap = pixel_capacitance(settings)
        sampling_cap = sampling_capacitance(settings)
        terms, total = noise_terms(
            settings["temp"], feedback_cap, pixel_cap, sampling_cap, reset_gain,
            reset_noise=integrated_noise(settings, "reset", "column_near"),
            read_noise=integrated_noise(settings, "read", "ca_out"),
            hold_noise=integrated_noise(settings, "hold", "out"))
    except NoiseError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"noise: Cf {feedback_cap * 1e15:.1f} fF, Cpd {pixel_cap * 1e15:.1f} fF, "
          f"Cs {sampling_cap * 1e15:.1f} fF, reset-level gain (Ccol + Cin)/Cf {reset_gain:.2f}")
    for name, volts in terms.items():
        print(f"noise: {name}: {volts * 1e6:.1f} uV rms")
    print(f"output_uv = {total * 1e6:.1f}")


if __name__ == "__main__":
    main()
