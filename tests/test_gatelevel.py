"""Gate-level SPICE writer."""

import json
import subprocess
import sys

import pytest

LIBRARY = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
"""


def netlist(cell_type="sky130_fd_sc_hd__inv_1"):
    return {"modules": {"top": {
        "ports": {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3]},
                  "bus": {"direction": "output", "bits": [4, 5]}},
        "cells": {"u1": {"type": cell_type, "connections": {"A": [2], "Y": [3]}},
                  "u2": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [3], "Y": [4]}},
                  "u3": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [4], "Y": [5]}}},
        "netnames": {"a": {"bits": [2]}, "y": {"bits": [3]}, "bus": {"bits": [4, 5]}},
    }}}


def run(tmp_path, data):
    (tmp_path / "lib.spice").write_text(LIBRARY)
    (tmp_path / "net.json").write_text(json.dumps(data))
    return subprocess.run([sys.executable, "scripts/gatelevel_spice.py", str(tmp_path / "net.json"), "--top", "top",
                           "--library", str(tmp_path / "lib.spice"), "--output", str(tmp_path / "out.spice")],
                          capture_output=True, text=True)


def test_port_order_follows_the_library(tmp_path):
    assert run(tmp_path, netlist()).returncode == 0
    lines = (tmp_path / "out.spice").read_text().splitlines()
    assert lines[2] == ".subckt top a y bus1 bus0 vdd vss"
    assert lines[3] == "xcell1 a vss vss vdd vdd y sky130_fd_sc_hd__inv_1"
    assert lines[4] == "xcell2 y vss vss vdd vdd bus0 sky130_fd_sc_hd__inv_1"


def test_unknown_cell_fails(tmp_path):
    result = run(tmp_path, netlist("sky130_fd_sc_hd__nand9_1"))
    assert result.returncode != 0
    assert "not in" in result.stderr


def test_unconnected_pin_fails(tmp_path):
    data = netlist()
    del data["modules"]["top"]["cells"]["u1"]["connections"]["A"]
    assert run(tmp_path, data).returncode != 0
