"""Tests of the noise estimate"""
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

from noise import (BOLTZMANN, NoiseError, charge_amplifier_copy, charge_rms,  # noqa: E402
                   check_capacitances, noise_run, output_terms, probed_port,
                   read_spectrum, sample_hold_copy, value, voltage_rms)

KT = BOLTZMANN * 300.15


# known answers through ngspice

def kit_header(folder):
    """The kit's transistor models at tt, included file by file, which loads in a fraction of a second."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    names = ["continuous/parameters_fet_tt", "continuous/parameters_res_nom", "continuous/parameters_cap_nom",
             "continuous/models_global", "continuous/models_fet", "corners/tt"]
    switches = ["MC_MM_SWITCH", "MC_PR_SWITCH", "corner_factor", "process_mc_factor", "mismatch_factor"]
    lines = [f".param {name}={0 if 'SWITCH' in name else 1}" for name in switches]
    lines += [f".include {kit / name}.spice" for name in names]
    header = Path(folder) / "kit.spice"
    header.write_text("\n".join(lines) + "\n")
    return header


SWITCH_LEAF = """.subckt switch_leaf drain gate source vss
xdevice drain gate source vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
"""


def rc_network(island_to_driven=0.0, island_to_ground=None):
    """A source, a resistor and a closed kit switch charging an island of 1 pF to ground.

    The switch is a leaf, as the drawn cells are, so the probe sits on its island-side port.
    island_to_driven adds a capacitor from the island to the source node, island_to_ground
    a resistor that gives the island a DC path of its own.
    """
    lines = [
        ".subckt network source island",
        "rsource source middle 10k",
        "xswitch middle gate island 0 switch_leaf",
        "vgate gate 0 1.8",
        "cground island 0 1p",
    ]
    if island_to_driven:
        lines.append(f"cdriven island source {island_to_driven:g}")
    if island_to_ground:
        lines.append(f"rleak island 0 {island_to_ground:g}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def run_network(tmp_path, name, network, output):
    probed = probed_port(network, "network", "switch_leaf", ["drain", "gate", "source", "vss"], "source")
    text = f"""* {name}
.include {kit_header(tmp_path)}
.temp 27
.options sparse
{SWITCH_LEAF}
{probed}
vsource source 0 dc 0.3 ac 1
xnetwork source island probe network_probed
"""
    settings = {"SIGNOFF_DIR": str(tmp_path)}
    levels, frequencies, densities = noise_run(settings, name, text, output, "vsource", ["island"])
    assert levels["island"] == pytest.approx(0.3, abs=0.01)
    return frequencies, densities


def test_frozen_charge_of_an_rc_network_is_square_root_of_kt_c(tmp_path):
    charge = charge_rms(*run_network(tmp_path, "rc", rc_network(), "probe"), "rc charge")
    print(f"frozen charge {charge * 1e18:.2f} aC against {math.sqrt(KT * 1e-12) * 1e18:.2f} aC")
    assert charge == pytest.approx(math.sqrt(KT * 1e-12), rel=0.03)


def test_frozen_charge_counts_every_capacitor_on_the_island(tmp_path):
    # Charge 2 pF in all, half of it to the driven node, where one node's voltage reads a factor of 2 low
    network = rc_network(island_to_driven=1e-12)
    charge = charge_rms(*run_network(tmp_path, "rc_two", network, "probe"), "rc charge")
    volts = voltage_rms(*run_network(tmp_path, "rc_two_node", network, "island"), "rc node")
    print(f"frozen charge {charge * 1e18:.2f} aC against {math.sqrt(KT * 2e-12) * 1e18:.2f} aC, "
          f"node voltage times 1 pF {volts * 1e6:.2f} aC")
    assert charge == pytest.approx(math.sqrt(KT * 2e-12), rel=0.03)
    assert volts * 1e-12 == pytest.approx(charge / 2, rel=0.03)


def test_node_voltage_times_capacitance_gives_the_same_charge(tmp_path):
    volts = voltage_rms(*run_network(tmp_path, "rc_node", rc_network(), "island"), "rc node")
    print(f"node voltage {volts * 1e6:.2f} uV against {math.sqrt(KT / 1e-12) * 1e6:.2f} uV")
    assert volts == pytest.approx(math.sqrt(KT / 1e-12), rel=0.03)
    assert volts * 1e-12 == pytest.approx(math.sqrt(KT * 1e-12), rel=0.03)


def test_charge_that_grows_toward_dc_is_refused(tmp_path):
    # Leak the island to ground, so the switch carries a DC path and its charge has no bound
    spectrum = run_network(tmp_path, "rc_leak", rc_network(island_to_ground=1e6), "probe")
    with pytest.raises(NoiseError, match="not covered"):
        charge_rms(*spectrum, "rc charge")


# probes in the project's circuits

def test_charge_amplifier_probe_sits_on_the_feedback_leaf_weak_port_only():
    copy = charge_amplifier_copy()
    probed = [line for line in copy.splitlines() if "probed" in line.split()]
    assert len(probed) == 2
    feedback = next(line.split() for line in probed if line.split()[-1] == "lc_feedback")
    assert feedback[3] == "probed" and feedback[1] == "column"
    assert "vprobe probed column 0" in copy
    assert copy.startswith(".subckt lc_charge_amp_probed column out vref reset reset_fine ibias vdd vss probe")


def test_sample_hold_probe_sits_on_the_top_plate_reference_port():
    copy = sample_hold_copy(dc_path=True)
    switches = next(line.split() for line in copy.splitlines() if line.split()[-1] == "lc_sample_switches")
    assert switches[7] == "probed" and switches[6] == "vref"
    assert "vprobe probed vref 0" in copy
    assert "gestimate top line top line" in copy
    assert not any(line.startswith("gestimate ") for line in sample_hold_copy(False).splitlines())


def test_park_probe_sits_on_the_amplifier_inverting_input():
    copy = sample_hold_copy(dc_path=False, probe="park")
    amplifier = next(line.split() for line in copy.splitlines() if line.split()[-1] == "lc_ota")
    assert amplifier[2] == "probed"
    assert "vprobe probed inn 0" in copy
    with pytest.raises(NoiseError, match="no probe named"):
        sample_hold_copy(dc_path=False, probe="nokit")


@pytest.mark.parametrize("text, leaf, port", [
    (".subckt parent a b\nx1 a b leaf\n.ends\n", "leaf", "c"),
    (".subckt parent a b\nr1 a b 1k\n.ends\n", "leaf", "a"),
    (".subckt parent a b\nx1 a b leaf\nx2 b a leaf\n.ends\n", "leaf", "a"),
    (".subckt parent a b\nx1 a leaf\n.ends\n", "leaf", "a"),
    (".subckt parent a probe\nx1 a probe leaf\n.ends\n", "leaf", "a"),
])
def test_port_probe_refuses_missing_port_instance_or_name(text, leaf, port):
    with pytest.raises(NoiseError):
        probed_port(text, "parent", leaf, ["a", "b"], port)


@pytest.mark.parametrize("text", [
    "",
    ".subckt other a b\nr1 a b 1k\n.ends\n",
    ".subckt network source island\ncground island 0 1p\n",
    ".subckt network source island\ncground island 0 1p\n.ends\n",
])
def test_probe_refuses_missing_subcircuit_or_leaf(text):
    with pytest.raises(NoiseError):
        probed_port(text, "network", "switch_leaf", ["drain", "gate", "source", "vss"], "source")


# arithmetic and refusals

def test_terms_refer_to_the_output_and_total_is_root_sum_square():
    terms, total = output_terms(300e-15, 1.2e-12, 0.5e-12, pixel_flush_v=60e-6, column_charge=50e-18,
                                pixel_transfer_v=55e-6, sampling_charge=150e-18, hold_v=250e-6,
                                park_charge=40e-18)
    values = list(terms.values())
    assert values[0] == pytest.approx(240e-6)
    assert values[1] == pytest.approx(50e-18 / 300e-15)
    assert values[2] == pytest.approx(220e-6)
    assert values[3] == pytest.approx(300e-6)
    assert values[4] == pytest.approx(250e-6)
    assert values[5] == pytest.approx(80e-6)
    assert total == pytest.approx(math.sqrt(sum(v ** 2 for v in values)))


@pytest.mark.parametrize("args", [
    (-300e-15, 1.2e-12, 0.5e-12, 3.7),
    (300e-15, 1.2e-12, 0.5, 3.7),
    (300e-15, 1e-15, 0.5e-12, 3.7),
    (300e-15, 1.2e-12, 0.5e-12, -3.7),
])
def test_implausible_capacitances_fail(args):
    with pytest.raises(NoiseError):
        check_capacitances(*args)


def test_value_reads_the_last_printed_number():
    assert value("total = 1e-3\ntotal = 2.5e-4\n", "total") == 2.5e-4


@pytest.mark.parametrize("text", ["", "total = nan\n", "total = garbled\n", "totals = 1\n"])
def test_value_refuses_missing_or_garbled(text):
    with pytest.raises(NoiseError):
        value(text, "total")


@pytest.mark.parametrize("case", ["noise_spectrum_garbled.txt", "noise_spectrum_short.txt", "absent.txt"])
def test_spectrum_refuses_missing_short_or_garbled(case):
    with pytest.raises(NoiseError):
        read_spectrum(CASES / case)


def run_script(overrides):
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    environment.update(overrides)
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "noise.py")],
                          capture_output=True, text=True, env=environment)


def test_script_without_signoff_environment_fails():
    result = run_script({})
    assert result.returncode != 0
    assert "output_uv" not in result.stdout


@pytest.mark.parametrize("overrides", [
    {"SIGNOFF_TEMP": "hot", "SIGNOFF_VDD": "1.8"},
    {"SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8", "SIGNOFF_NETLIST": "/nonexistent/cells.spice"},
])
def test_script_with_garbled_or_missing_input_fails(tmp_path, overrides):
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    settings = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(header), "SIGNOFF_DIR": str(tmp_path)}
    settings.update(overrides)
    result = run_script(settings)
    assert result.returncode != 0
    assert "output_uv" not in result.stdout
    assert "error" in result.stderr
