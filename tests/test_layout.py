"""Tests of the OTA layout script's own checks and of the coupling report"""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "layout"
sys.path.insert(0, str(ROOT / "scripts"))

from coupling import CouplingError, compare, read_capacitances  # noqa: E402

FF = 1e-15


def copy_tree(folder, netlist=True):
    """Copy the layout script, its drawing module and, unless told not to, the OTA's netlist into a scratch project."""
    (folder / "layout").mkdir()
    shutil.copy(ROOT / "layout" / "lc_ota.py", folder / "layout")
    shutil.copy(ROOT / "layout" / "drawing.py", folder / "layout")
    if netlist:
        (folder / "circuits").mkdir()
        shutil.copy(ROOT / "circuits" / "lc_ota.spice", folder / "circuits")
    return folder


def apply(folder, patch):
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(CASES / patch)], cwd=folder, check=True)


def draw(folder):
    print(f"drawing in {folder}")
    return subprocess.run([sys.executable, "layout/lc_ota.py"], cwd=folder, capture_output=True, text=True,
                          timeout=300)


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} is not in {path} exactly once"
    path.write_text(text.replace(old, new))


# matching check

def test_unmodified_layout_passes_its_check(tmp_path):
    result = draw(copy_tree(tmp_path))
    assert result.returncode == 0, result.stderr
    assert "matched groups" in result.stdout
    for group in ("input pair", "folding sinks", "top mirror", "p-cascodes", "n-cascodes", "p class-AB",
                  "n class-AB", "tail"):
        assert len(re.findall(rf"^  {group} ", result.stdout, re.M)) == 2, group
    assert (tmp_path / "build" / "layout" / "lc_ota.gds").stat().st_size > 0
    assert (tmp_path / "doc" / "lc_ota_layout.png").stat().st_size < 150 * 1024


def test_swapped_pair_fingers_stop_the_script(tmp_path):
    copy_tree(tmp_path)
    apply(tmp_path, "swapped_pair_fingers.patch")
    result = draw(tmp_path)
    assert result.returncode != 0
    assert re.search(r"input pair: the centroids of inn and inp are [-+]1\.500 um apart in x", result.stderr)
    assert "no GDS written" in result.stderr
    assert not (tmp_path / "build" / "layout" / "lc_ota.gds").exists()


def test_capacitors_over_the_rows_stop_the_script(tmp_path):
    copy_tree(tmp_path)
    apply(tmp_path, "bank_over_rows.patch")
    result = draw(tmp_path)
    assert result.returncode != 0
    assert re.search(r"input pair: capm covers 0\.\d+ of inn and 0\.\d+ of inp", result.stderr)
    assert not (tmp_path / "build" / "layout" / "lc_ota.gds").exists()


def test_output_gate_beside_a_folding_node_stops_the_script(tmp_path):
    copy_tree(tmp_path)
    apply(tmp_path, "gatep_beside_foldn.patch")
    result = draw(tmp_path)
    assert result.returncode != 0
    assert "channel 5: gatep and foldn, side by side" in result.stderr
    assert not (tmp_path / "build" / "layout" / "lc_ota.gds").exists()


def test_failed_check_removes_an_older_gds(tmp_path):
    copy_tree(tmp_path)
    stale = tmp_path / "build" / "layout" / "lc_ota.gds"
    stale.parent.mkdir(parents=True)
    stale.write_bytes(b"old")
    apply(tmp_path, "swapped_pair_fingers.patch")
    assert draw(tmp_path).returncode != 0
    assert not stale.exists()


def test_wider_output_device_is_followed_after_its_table_entry(tmp_path):
    copy_tree(tmp_path)
    edit(tmp_path / "circuits" / "lc_ota.spice", "XMNO out gaten vss vss sky130_fd_pr__nfet_01v8 w=10 ",
         "XMNO out gaten vss vss sky130_fd_pr__nfet_01v8 w=14 ")
    edit(tmp_path / "circuits" / "lc_ota.spice", "XMPR3 vabn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 ",
         "XMPR3 vabn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13 ")
    result = draw(tmp_path)
    assert result.returncode != 0
    assert 'the netlist needs "XMNO": (14, 0.5, 2)' in result.stderr
    assert 'the netlist needs "XMPR3": (13, 2, 2)' in result.stderr
    script = tmp_path / "layout" / "lc_ota.py"
    edit(script, '"XMNO": (10, 0.5, 2)', '"XMNO": (14, 0.5, 2)')
    edit(script, '"XMPR3": (11, 2, 2)', '"XMPR3": (13, 2, 2)')
    result = draw(tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "build" / "layout" / "lc_ota.gds").exists()


# netlist errors

def test_missing_netlist_fails_clearly(tmp_path):
    result = draw(copy_tree(tmp_path, netlist=False))
    assert result.returncode != 0
    assert "cannot read the netlist" in result.stderr and "lc_ota.spice" in result.stderr
    assert "Traceback" not in result.stderr


def test_garbled_netlist_fails_clearly(tmp_path):
    copy_tree(tmp_path)
    shutil.copy(CASES / "lc_ota_garbled.spice", tmp_path / "circuits" / "lc_ota.spice")
    result = draw(tmp_path)
    assert result.returncode != 0
    assert "line 4: XMPT1 has l=one, which is not a number" in result.stderr
    assert "Traceback" not in result.stderr


def test_netlist_without_the_subcircuit_fails_clearly(tmp_path):
    copy_tree(tmp_path)
    (tmp_path / "circuits" / "lc_ota.spice").write_text("* nothing here\n.end\n")
    result = draw(tmp_path)
    assert result.returncode != 0
    assert "0 definitions of .subckt lc_ota" in result.stderr


# coupling report

def rows(path, pair=("inn", "inp")):
    return {label: (a / FF, b / FF) for label, a, b in compare(read_capacitances(path), pair,
                                                              [("inn", "inp"), ("foldn", "foldp")])}


def test_coupling_known_answer():
    table = rows(CASES / "coupling_small.spice")
    assert table["vdd"] == pytest.approx((2.0, 1.2))
    assert table["tail"] == pytest.approx((0.0, 2.0))
    assert table["foldn|foldp"] == pytest.approx((4.75, 4.70))
    assert "inp" not in table and "inn" not in table
    folds = rows(CASES / "coupling_small.spice", ("foldn", "foldp"))
    assert folds["gatep"] == pytest.approx((3.6, 0.0))
    assert folds["gaten"] == pytest.approx((0.0, 0.18))


def test_coupling_ignores_node_and_line_order(tmp_path):
    lines = (CASES / "coupling_small.spice").read_text().replace("\n+", " ").splitlines()
    swapped = [" ".join([w[0], w[2], w[1]] + w[3:]) if w and w[0].startswith("C") else " ".join(w)
               for w in (line.split() for line in lines)]
    body = [line for line in swapped if line.startswith("C")]
    reordered = tmp_path / "reordered.spice"
    reordered.write_text("\n".join(swapped[:2] + body[::-1] + swapped[-1:]) + "\n")
    original, shuffled = rows(CASES / "coupling_small.spice"), rows(reordered)
    assert shuffled.keys() == original.keys()
    for label, figures in original.items():
        assert shuffled[label] == pytest.approx(figures), label


def test_coupling_garbled_value_fails():
    with pytest.raises(CouplingError, match="line 4: one is not a capacitance"):
        read_capacitances(CASES / "coupling_garbled.spice")


def test_coupling_missing_file_fails_clearly(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "coupling.py"), str(tmp_path / "none.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "coupling.py: cannot read" in result.stderr


def test_coupling_missing_net_fails():
    with pytest.raises(CouplingError, match="no capacitor reaches"):
        compare(read_capacitances(CASES / "coupling_small.spice"), ("inn", "absent"), [])
