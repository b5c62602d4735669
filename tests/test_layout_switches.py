"""Tests of the sample-and-hold switches' layout script and its own checks."""
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "lc_sample_switches.py"
DRAWING = ROOT / "layout" / "drawing.py"
NETLIST = ROOT / "circuits" / "lc_sample_switches.spice"


def copy_project(tmp_path, script_edit=None, netlist_edit=None):
    """Copy the script, its netlist (each optionally edited) and the drawing module; return the script."""
    (tmp_path / "layout").mkdir()
    script = SCRIPT.read_text()
    if script_edit:
        old, new = script_edit
        assert old in script
        script = script.replace(old, new)
    (tmp_path / "layout" / SCRIPT.name).write_text(script)
    shutil.copy(DRAWING, tmp_path / "layout")
    if netlist_edit is not False:
        (tmp_path / "circuits").mkdir()
        netlist = NETLIST.read_text()
        if netlist_edit:
            old, new = netlist_edit
            assert old in netlist
            netlist = netlist.replace(old, new)
        (tmp_path / "circuits" / NETLIST.name).write_text(netlist)
    return tmp_path / "layout" / SCRIPT.name


def run(script):
    print(f"running {script}")
    return subprocess.run([sys.executable, str(script)], capture_output=True, text=True)


def gds(tmp_path):
    return tmp_path / "build" / "layout" / "lc_sample_switches.gds"


def test_draws_and_prints_each_matched_group(tmp_path):
    result = run(copy_project(tmp_path))
    assert result.returncode == 0, result.stderr
    assert "follow switches, XMSREF: centroid" in result.stdout
    assert "top-plate and summing-node switches, XMSFTOP: centroid" in result.stdout
    assert gds(tmp_path).is_file()


def test_plate_over_one_side_of_a_pair_stops(tmp_path):
    uneven = ("    check_matching()\n",
              "    canvas.rect(MET3, *next(area for finger, area in gate_areas if finger == \"XMSTOP\"))\n"
              "    check_matching()\n")
    result = run(copy_project(tmp_path, script_edit=uneven))
    assert result.returncode != 0
    assert "matched devices differ" in result.stderr
    assert "met3 covers 1.00 of one side and 0.00 of the other" in result.stderr
    assert not gds(tmp_path).exists()


def test_pair_split_across_rows_stops(tmp_path):
    split = ('["XMSREF", "XMSTRIM"], ["XMSTOP", "XMSFTOP"]]', '["XMSREF", "XMSTRIM"], ["XMSTOP"]]')
    moved = ('["XMPH2", "XMPH1"], ["XMPL1", "XMPL2"]],\n]', '["XMPH2", "XMPH1"], ["XMPL1", "XMPL2"]], [["XMSFTOP"]],\n]')
    script = copy_project(tmp_path, script_edit=split)
    text = script.read_text()
    assert moved[0] in text
    script.write_text(text.replace(moved[0], moved[1]))
    result = run(script)
    assert result.returncode != 0
    assert "top-plate and summing-node switches: centroids" in result.stderr
    assert not gds(tmp_path).exists()


def test_size_that_differs_from_the_netlist_stops(tmp_path):
    wider = ("XMSFN drive strong out vss sky130_fd_pr__nfet_01v8_lvt w=10 ",
             "XMSFN drive strong out vss sky130_fd_pr__nfet_01v8_lvt w=12 ")
    result = run(copy_project(tmp_path, netlist_edit=wider))
    assert result.returncode != 0
    assert "XMSFN differs" in result.stderr
    assert not gds(tmp_path).exists()


def test_missing_netlist_stops(tmp_path):
    result = run(copy_project(tmp_path, netlist_edit=False))
    assert result.returncode != 0
    assert "no netlist at" in result.stderr
    assert not gds(tmp_path).exists()


def test_garbled_netlist_line_fails_clearly(tmp_path):
    garbled = ("XMSTOP top toptrack topref vss sky130_fd_pr__nfet_01v8 w=0.5 ",
               "XMSTOP top toptrack topref vss sky130_fd_pr__nfet_01v8 w=0.x5 ")
    result = run(copy_project(tmp_path, netlist_edit=garbled))
    assert result.returncode != 0
    assert "cannot read line" in result.stderr and "Traceback" not in result.stderr
    assert not gds(tmp_path).exists()
