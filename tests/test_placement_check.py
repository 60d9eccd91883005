"""Matching of the op-amp placement, read from the layout script's tables."""

import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import placement_check  # noqa: E402

SCRIPT = os.path.join(ROOT, "layout", "ola_opamp.tcl")
FAULTS = os.path.join(ROOT, "tests", "faults")

# a small block: a pair in N P P N P N N P with dummies, a cross-coupled quad over
# two rows, and a mirrored resistor pair
CASE = """
set mos_table {
    xap pfet_01v8 40 1 4 dp gp s s
    xan pfet_01v8 40 1 4 dn gn s s
    xbp nfet_01v8 20 1 2 dp g vss vss
    xbn nfet_01v8 20 1 2 dn g vss vss
}
set res_table {
    xrp 1p41 10 1 dp vss
    xrn 1p41 10 1 dn vss
}
set cap_table {
}
set rows {
    {{well s} {{xap 1 d} {xan 1} {xap 1} {xap 1} {xan 1} {xap 1 m} {xan 1 m} {xan 1 m} {xap 1 m} {xap 1 d m}}}
    {{} {{xbp 1} {xbn 1 m}}}
    {{} {{xbn 1} {xbp 1 m}}}
    {{} {{xrp} {xrn m}}}
}
set twins {
    {xap xan} {xbp xbn} {xrp xrn}
}
"""


def misses(text, monkeypatch):
    monkeypatch.setattr(placement_check, "SPLIT", [("xap", "xan"), ("xbp", "xbn")])
    monkeypatch.setattr(placement_check, "MIRRORED", [("xrp", "xrn")])
    monkeypatch.setattr(placement_check, "DUMMY_ENDS", [("xap", "xan")])
    return placement_check.check(text)[1]


def patched(tmp_path, name):
    shutil.copytree(os.path.join(ROOT, "layout"), tmp_path / "layout")
    with open(os.path.join(FAULTS, name)) as handle:
        subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path)], stdin=handle, check=True)
    return str(tmp_path / "layout" / "ola_opamp.tcl")


def test_drawn_placement_passes():
    assert placement_check.main([SCRIPT]) == 0


def test_planted_swap_is_refused(tmp_path, capsys):
    assert placement_check.main([patched(tmp_path, "layout_pair_swap.patch")]) == 1
    error = capsys.readouterr().err
    assert "xm1p/xm1n: centroids differ in x" in error
    assert "no mirrored twin" in error


def test_planted_finger_fault_is_refused(tmp_path, capsys):
    assert placement_check.main([patched(tmp_path, "layout_pair_finger.patch")]) == 1
    assert "xm1p: 12 fingers drawn, the table gives 16" in capsys.readouterr().err


def test_small_case_passes(monkeypatch):
    assert misses(CASE, monkeypatch) == []


def test_swap_in_either_order_is_refused(monkeypatch):
    # P N swapped on the left, then N P swapped on the right
    left = CASE.replace("{xap 1 d} {xan 1} {xap 1}", "{xap 1 d} {xap 1} {xan 1}")
    right = CASE.replace("{xap 1 m} {xan 1 m} {xan 1 m}", "{xan 1 m} {xap 1 m} {xan 1 m}")
    for text in (left, right):
        assert "xap/xan: centroids differ in x" in misses(text, monkeypatch)


def test_self_mirrored_pair_shares_a_centroid_but_is_refused(monkeypatch):
    # P N N P: one centroid, but each half mirrors onto itself, not onto its twin
    text = CASE.replace(
        "{xap 1 d} {xan 1} {xap 1} {xap 1} {xan 1} {xap 1 m} {xan 1 m} {xan 1 m} {xap 1 m} {xap 1 d m}",
        "{xap 1 d} {xap 1} {xan 1} {xan 1} {xap 1} {xap 1 m} {xan 1 m} {xan 1 m} {xap 1 m} {xap 1 d m}")
    found = misses(text, monkeypatch)
    assert not any("centroids" in miss for miss in found)
    assert any("no mirrored twin" in miss for miss in found)


def test_quad_in_one_orientation_is_refused(monkeypatch):
    found = misses(CASE.replace("{{} {{xbn 1} {xbp 1 m}}}", "{{} {{xbp 1} {xbn 1 m}}}"), monkeypatch)
    assert "xbp/xbn: centroids differ in x" in found


def test_unmirrored_twin_is_refused(monkeypatch):
    assert "xrp/xrn: xrn in row 3 has no mirrored twin" in misses(CASE.replace("{xrn m}", "{xrn}"), monkeypatch)


def test_unequal_widths_move_the_mirror(monkeypatch):
    # a wider device on one end only: the resistors are no longer mirrored about the centre
    text = CASE.replace("{{} {{xrp} {xrn m}}}", "{{} {{xbp 1 d} {xrp} {xrn m}}}")
    assert "xrp/xrn: xrn in row 3 has no mirrored twin" in misses(text, monkeypatch)


def test_missing_dummy_is_refused(monkeypatch):
    text = CASE.replace("{xap 1 m} {xap 1 d m}}}", "{xap 1 m}}}").replace("{{xap 1 d} ", "{")
    found = misses(text, monkeypatch)
    assert any("does not end in a dummy" in miss for miss in found)


def test_missing_group_is_refused(monkeypatch):
    assert "xbp/xbn: not in the twins table" in misses(CASE.replace("{xbp xbn} ", ""), monkeypatch)


@pytest.mark.parametrize("broken", [
    CASE.replace("set rows {", "set rowz {"),
    CASE.replace("{xrp} {xrn m}}}", "{xrp} {xrn m}}"),
    CASE.replace("{xbp 1} {xbn 1 m}", "{xbp 1} {xbq 1 m}"),
    CASE.replace("{xbp 1} {xbn 1 m}", "{xbp 1} {xbn one m}"),
    CASE.replace("{xbp 1} {xbn 1 m}", "{xbp 1} {xbn m}"),
    CASE.replace("{xbp 1} {xbn 1 m}", "{xbp 1} {xbn 1 $m}"),
    CASE.replace("xbn nfet_01v8 20 1 2 dn g vss vss", "xbn nfet_01v8 20 1 2 dn g vss"),
])
def test_garbled_table_is_refused(broken, monkeypatch):
    with pytest.raises(placement_check.TableError):
        misses(broken, monkeypatch)


def test_missing_or_garbled_script_fails(tmp_path):
    assert placement_check.main([str(tmp_path / "none.tcl")]) == 1
    garbled = tmp_path / "garbled.tcl"
    garbled.write_text(CASE.replace("set rows {", "set rows {{"))
    assert placement_check.main([str(garbled)]) == 1
