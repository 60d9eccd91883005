"""Merging the parallel fingers of an extracted netlist."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import merge_fingers  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "fingers.spice")


def merged_devices(tmp_path):
    output = tmp_path / "merged.spice"
    assert merge_fingers.main([CASE, "--output", str(output)]) == 0
    lines = output.read_text().splitlines()
    return lines, {line.split()[0]: line.split() for line in lines if "nf=" in line}


def areas(words):
    return {word.split("=")[0]: float(word.split("=")[1]) for word in words[6:]}


def test_fingers_become_one_device_with_their_total_area(tmp_path):
    _, devices = merged_devices(tmp_path)
    assert sorted(devices) == ["X0", "X3", "X4"]
    first = areas(devices["X0"])
    assert first["nf"] == 3 and first["w"] == 30 and first["l"] == 1
    # drain on a: 1.45 + 1.45 (the turned finger's source) + 1.45, source on vdd: 2.9 + 0 + 0
    assert abs(first["ad"] - 4.35) < 1e-9
    assert abs(first["as"] - 2.9) < 1e-9
    assert abs(first["ps"] - 20.58) < 1e-9
    assert areas(devices["X3"])["nf"] == 1


def test_passives_and_capacitors_stay(tmp_path):
    lines, _ = merged_devices(tmp_path)
    assert "X5 a b vss sky130_fd_pr__res_high_po_1p41 l=4.2" in lines
    assert "C0 a vss 1.5f" in lines and "C1 b g 0.25f" in lines
    assert lines[-1] == ".ends pair"


def test_a_multiplied_device_is_refused(tmp_path):
    case = tmp_path / "m.spice"
    case.write_text(".subckt x a g s\nX0 a g s s sky130_fd_pr__nfet_01v8 w=1 l=1 m=2\n.ends\n")
    assert merge_fingers.main([str(case), "--output", str(tmp_path / "out.spice")]) == 1


def test_a_netlist_without_mos_is_refused(tmp_path):
    case = tmp_path / "r.spice"
    case.write_text(".subckt x a b\nX0 a b b sky130_fd_pr__res_high_po_1p41 l=4\n.ends\n")
    assert merge_fingers.main([str(case), "--output", str(tmp_path / "out.spice")]) == 1


def test_merged_devices_take_the_schematic_names(tmp_path):
    output = tmp_path / "named.spice"
    schematic = os.path.join(os.path.dirname(__file__), "cases", "fingers_schematic.spice")
    assert merge_fingers.main([CASE, "--output", str(output), "--schematic", schematic]) == 0
    names = [line.split()[0] for line in output.read_text().splitlines() if "nf=" in line]
    # the dummy has no schematic device and keeps its extracted name
    assert sorted(names) == ["X4", "xmload", "xmside"]


def test_scaled_numbers_are_read(tmp_path):
    case = tmp_path / "k.spice"
    case.write_text(".subckt x a g s\n"
                    "X0 s s s s sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=162.4 ps=1.15248k w=10 l=0.35\n"
                    "X1 s s s s sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.35\n"
                    ".ends\n")
    output = tmp_path / "out.spice"
    assert merge_fingers.main([str(case), "--output", str(output)]) == 0
    words = [line.split() for line in output.read_text().splitlines() if "nf=" in line][0]
    assert areas(words)["ps"] == pytest.approx(1162.77)
    assert merge_fingers.number("2.5meg") == pytest.approx(2.5e6)
    with pytest.raises(ValueError):
        merge_fingers.number("1.2kk")
