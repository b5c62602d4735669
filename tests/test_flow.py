"""Tests of the flow script's report parsing"""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "scripts"))

from flow import (FlowError, cell_speedup, liberty_voltage, make_variables, netlist_cells,  # noqa: E402
                  read_report, route_violations, router_summary, setup_problems, slacks, supply_speedup,
                  worst)


def case(name):
    return read_report(CASES / name)


def reversed_paths(text):
    """The same report with its paths in the opposite order."""
    blocks = ["Startpoint: " + block for block in text.split("Startpoint: ")[1:]]
    return "".join(reversed(blocks))


# router violations

def test_clean_drc_report_has_no_violation():
    assert route_violations(case("drc_clean.rpt")) == 0


def test_drc_report_counts_each_entry():
    assert route_violations(case("drc_two.rpt")) == 2


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError, match="line 6"):
        route_violations(case("drc_garbled.rpt"))


def test_drc_entry_without_bbox_fails():
    text = "".join(line for line in case("drc_two.rpt").splitlines(keepends=True) if "bbox" not in line)
    with pytest.raises(FlowError, match="bbox"):
        route_violations(text)


def test_router_log_gives_its_last_count():
    assert router_summary(case("route_clean.log")) == 0
    assert router_summary(case("route_left.log")) == 2


def test_router_log_cut_before_the_end_fails():
    with pytest.raises(FlowError, match="end of detailed routing"):
        router_summary(case("route_cut.log"))


def test_router_log_without_a_count_fails():
    with pytest.raises(FlowError, match="DRT-0199"):
        router_summary("[INFO DRT-0198] Complete detail routing.\n")


# slack

def test_setup_report_gives_both_paths():
    assert slacks(case("setup_slow.rpt"), "max") == pytest.approx([49.2489, 46.1500], abs=1e-6)


def test_worst_setup_in_both_orders():
    text = case("setup_slow.rpt")
    assert worst(slacks(text, "max")) == pytest.approx(46.15, abs=1e-6)
    assert worst(slacks(reversed_paths(text), "max")) == pytest.approx(46.15, abs=1e-6)
    assert worst([0.2, -0.3]) == pytest.approx(-0.3)
    assert worst([-0.3, 0.2]) == pytest.approx(-0.3)


def test_hold_report_gives_its_slack():
    assert worst(slacks(case("hold_fast.rpt"), "min")) == pytest.approx(0.1990, abs=1e-6)


def test_negative_slack_stays_negative():
    assert worst(slacks(case("hold_violated.rpt"), "min")) == pytest.approx(-0.1003, abs=1e-6)


def test_worst_hold_across_met_and_violated_paths_in_both_orders():
    text = case("hold_fast.rpt") + case("hold_violated.rpt")
    assert worst(slacks(text, "min")) == pytest.approx(-0.1003, abs=1e-6)
    assert worst(slacks(reversed_paths(text), "min")) == pytest.approx(-0.1003, abs=1e-6)


def test_setup_report_read_as_hold_fails():
    with pytest.raises(FlowError, match="max paths where min"):
        slacks(case("setup_slow.rpt"), "min")


def test_truncated_timing_report_fails():
    with pytest.raises(FlowError):
        slacks(case("setup_garbled.rpt"), "max")


def test_unparsed_slack_line_fails():
    text = case("hold_fast.rpt").replace("0.1990   slack (MET)", "0.19x0   slack (MET)")
    with pytest.raises(FlowError, match="not understood"):
        slacks(text, "min")


def test_slack_with_the_wrong_verdict_fails():
    text = case("hold_violated.rpt").replace("(VIOLATED)", "(MET)")
    with pytest.raises(FlowError, match="marked MET"):
        slacks(text, "min")


def test_report_without_paths_fails():
    with pytest.raises(FlowError, match="no path"):
        slacks("No paths found.\n", "max")
    with pytest.raises(FlowError, match="no slack"):
        worst([])


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="no such report"):
        read_report(tmp_path / "setup.rpt")


# check_setup and the flow's variables

def test_check_setup_findings():
    assert setup_problems("\n") == []
    assert setup_problems("Warning: There is 1 unconstrained endpoint.\n  trim[0]\n") == [
        "Warning: There is 1 unconstrained endpoint.", "trim[0]"]


def test_flow_variables():
    text = "SLOW_LIB_FILES: /kit/slow.lib\nFAST_LIB_FILES: /kit/fast.lib\n"
    assert make_variables(text, ("SLOW_LIB_FILES", "FAST_LIB_FILES")) == {
        "SLOW_LIB_FILES": "/kit/slow.lib", "FAST_LIB_FILES": "/kit/fast.lib"}
    with pytest.raises(FlowError, match="FAST_LIB_FILES"):
        make_variables("SLOW_LIB_FILES: /kit/slow.lib\nFAST_LIB_FILES: \n", ("SLOW_LIB_FILES", "FAST_LIB_FILES"))


# the command

def run_flow(tmp_path, **settings):
    """flow.py in tmp_path, with a stand-in flow folder and kit that the settings may replace."""
    (tmp_path / "flow").mkdir()
    (tmp_path / "flow" / "Makefile").write_text("")
    (tmp_path / "pdk" / "sky130A").mkdir(parents=True)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), FLOW_HOME=str(tmp_path / "flow"),
               PDK_ROOT=str(tmp_path / "pdk"))
    env.update(settings)
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "flow.py")], env=env,
                          capture_output=True, text=True, timeout=60)


def test_missing_flow_fails(tmp_path):
    result = run_flow(tmp_path, FLOW_HOME=str(tmp_path / "noflow"))
    assert result.returncode == 1
    assert result.stderr.strip().splitlines()[-1].startswith("error: FLOW_HOME")


def test_missing_kit_fails(tmp_path):
    result = run_flow(tmp_path, PDK_ROOT=str(tmp_path / "nokit"))
    assert result.returncode == 1
    assert result.stderr.strip().splitlines()[-1] == "error: PDK_ROOT holds no sky130A"


def test_missing_make_fails(tmp_path):
    result = run_flow(tmp_path, PATH=str(tmp_path))
    assert result.returncode == 1
    assert result.stderr.strip().splitlines()[-1] == "error: make is missing from this machine"


def test_flow_that_does_not_load_fails(tmp_path):
    result = run_flow(tmp_path)
    assert result.returncode == 1
    assert result.stderr.strip().splitlines()[-1].startswith("error: the flow's configuration does not load")


# cells' speed at the top of the supply

def liberty(volts, cells):
    """A Liberty view with one two-by-two cell_rise and cell_fall table for each cell."""
    lines = [f'library ("test_{volts:g}") {{', f"    nom_voltage : {volts:.10f};"]
    for name, delays in cells:
        lines += [f'    cell ("{name}") {{', '        pin ("Y") {', "            timing () {"]
        for table in ("cell_rise", "cell_fall"):
            lines += [f'                {table} ("del_1_2_2") {{', '                    index_1("0.01, 0.1");',
                      '                    index_2("0.001, 0.01");',
                      f'                    values("{delays[0]:.10f}, {delays[1]:.10f}", \\',
                      f'                        "{delays[2]:.10f}, {delays[3]:.10f}");', "                }"]
        lines += ["            }", "        }", "    }"]
    return "\n".join(lines + ["}"]) + "\n"


FAST = [0.02, 0.04, 0.1, 0.2]


def slower(delays, factor):
    return [delay * factor for delay in delays]


def test_speedup_extrapolates_in_a_straight_line():
    # 19% slower at 1.76 V than at 1.95 V gives 3% from 1.95 to 1.98 V
    assert cell_speedup(slower(FAST, 1.19), FAST, 1.76, 1.95, 1.98) == pytest.approx(0.03)
    assert cell_speedup(FAST, FAST, 1.76, 1.95, 1.98) == pytest.approx(0.0)


def test_speedup_takes_the_median_over_entries():
    # one entry near zero delay is wild and does not move the median
    lower = slower(FAST, 1.19) + [0.5e-3]
    assert cell_speedup(lower, FAST + [1e-6], 1.76, 1.95, 1.98) == pytest.approx(0.03)


@pytest.mark.parametrize("lower, upper, volts", [
    (FAST[:3], FAST, (1.76, 1.95, 1.98)),
    ([], [], (1.76, 1.95, 1.98)),
    (FAST, FAST, (1.95, 1.76, 1.98)),
    (FAST, FAST, (1.76, 1.95, 1.90)),
    ([-1.0] * 4, FAST, (1.76, 1.95, 1.98)),
])
def test_speedup_refuses_what_it_cannot_compare(lower, upper, volts):
    with pytest.raises(FlowError):
        cell_speedup(lower, upper, *volts)


@pytest.mark.parametrize("order", [1, -1])
def test_supply_speedup_picks_the_fastest_gain_in_both_orders(order):
    cells = [("lib__inv_1", 1.19), ("lib__dly_1", 1.38)][::order]
    lower = liberty(1.76, [(name, slower(FAST, factor)) for name, factor in cells])
    upper = liberty(1.95, [(name, FAST) for name, _ in cells])
    speedup, cell = supply_speedup(lower, upper, {"lib__inv_1", "lib__dly_1", "lib__tap_1"}, 1.98)
    assert cell == "lib__dly_1" and speedup == pytest.approx(0.06)


def test_supply_speedup_of_the_netlist_cells_only():
    lower = liberty(1.76, [("lib__inv_1", slower(FAST, 1.19)), ("lib__dly_1", slower(FAST, 1.38))])
    upper = liberty(1.95, [("lib__inv_1", FAST), ("lib__dly_1", FAST)])
    assert supply_speedup(lower, upper, {"lib__inv_1"}, 1.98) == (pytest.approx(0.03), "lib__inv_1")


def test_supply_speedup_refuses_a_cell_missing_from_the_lower_view():
    lower = liberty(1.76, [("lib__inv_1", slower(FAST, 1.19))])
    upper = liberty(1.95, [("lib__inv_1", FAST), ("lib__dly_1", FAST)])
    with pytest.raises(FlowError, match="lib__dly_1"):
        supply_speedup(lower, upper, {"lib__inv_1", "lib__dly_1"}, 1.98)


def test_supply_speedup_refuses_garbled_tables_and_voltages():
    lower = liberty(1.76, [("lib__inv_1", slower(FAST, 1.19))])
    upper = liberty(1.95, [("lib__inv_1", FAST)])
    with pytest.raises(FlowError, match="holds"):
        supply_speedup(lower.replace("0.0238000000", "0.02x8"), upper, {"lib__inv_1"}, 1.98)
    with pytest.raises(FlowError, match="nom_voltage"):
        supply_speedup(lower.replace("nom_voltage", "voltage"), upper, {"lib__inv_1"}, 1.98)
    with pytest.raises(FlowError, match="twice"):
        supply_speedup(lower, liberty(1.95, [("lib__inv_1", FAST)] * 2), {"lib__inv_1"}, 1.98)
    with pytest.raises(FlowError, match="no cell of the netlist"):
        supply_speedup(lower, upper, {"lib__tap_1"}, 1.98)


def test_liberty_voltage():
    assert liberty_voltage(liberty(1.95, [])) == pytest.approx(1.95)


def test_netlist_cells():
    text = ("module lc_control (clock);\n  sky130_fd_sc_hd__inv_2 _12_ (.A(x), .Y(y));\n"
            "  sky130_fd_sc_hd__dfrtp_1 \\trim[1]$_DFF_ (.CLK(clock));\n  sky130_fd_sc_hd__inv_2 _13_ (.A(y));\n")
    assert netlist_cells(text, "sky130_fd_sc_hd__") == {"sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__dfrtp_1"}
    with pytest.raises(FlowError):
        netlist_cells("module lc_control (clock);\nendmodule\n", "sky130_fd_sc_hd__")
