"""Gate-level SPICE writer."""

import json
import subprocess
import sys

import pytest

LIBRARY = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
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


def run(tmp_path, data, library=LIBRARY, cells=False):
    (tmp_path / "lib.spice").write_text(library)
    (tmp_path / "net.json").write_text(json.dumps(data))
    extra = ["--simulated", str(tmp_path / "simulated.spice")] if cells else []
    return subprocess.run([sys.executable, "scripts/gatelevel_spice.py", str(tmp_path / "net.json"), "--top", "top",
                           "--library", str(tmp_path / "lib.spice"), "--output", str(tmp_path / "out.spice")] + extra,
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


def test_cells_get_junction_areas(tmp_path):
    assert run(tmp_path, netlist(), cells=True).returncode == 0
    assert "xcell1 a vss vss vdd vdd y sky130_fd_sc_hd__inv_1" in (tmp_path / "out.spice").read_text().splitlines()
    cells = (tmp_path / "simulated.spice").read_text()
    assert "xcell1 a vss vss vdd vdd y ola_sky130_fd_sc_hd__inv_1" in cells.splitlines()
    assert ".subckt ola_sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y" in cells
    assert "sky130_fd_sc_hd__dfrtp_1" not in cells
    assert "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88" in cells
    assert "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58" in cells


def test_cells_without_width_fail(tmp_path):
    library = LIBRARY.replace("w=650000u ", "")
    result = run(tmp_path, netlist(), library=library, cells=True)
    assert result.returncode != 0
    assert "no width" in result.stderr


def test_cells_missing_from_library_fail(tmp_path):
    library = LIBRARY.replace("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1")
    assert run(tmp_path, netlist(), library=library, cells=True).returncode != 0
