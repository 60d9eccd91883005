"""Gate-level SPICE writer."""

import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import gatelevel_spice  # noqa: E402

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


KIT_CELLS = os.path.expandvars("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

PORTS = {
    "ola_testreg": "tck tdi tld trst_n bw_sel gain1 gain0 code5 code4 code3 code2 code1 code0 tdo bw5 g0 g1 g2 g3 "
                   "tap1 tap2 tap3 tap4 tap5 tap6 bus_off trim5 trim4 trim3 trim2 trim1 trim0 vdd vss",
    "ola_tune": "fref tune rst_n above rst charge trial5 trial4 trial3 trial2 trial1 trial0 "
                "code5 code4 code3 code2 code1 code0 done vdd vss",
}


@pytest.mark.parametrize("top", sorted(PORTS))
def test_committed_netlist_ports_and_cells(top):
    library = gatelevel_spice.cell_ports(KIT_CELLS)
    lines = open(os.path.join(ROOT, "spice", f"{top}.spice")).read().splitlines()
    assert lines[2] == f".subckt {top} {PORTS[top]}"
    assert lines[-1] == f".ends {top}"
    instances = [line.split() for line in lines[3:-1]]
    assert instances
    for words in instances:
        assert words[-1] in library, words[-1]
        pins = library[words[-1]]
        assert len(words) == len(pins) + 2, words[0]
        for pin, net in zip(pins, words[1:-1]):
            if pin in gatelevel_spice.SUPPLIES:
                assert net == gatelevel_spice.SUPPLIES[pin], (words[0], pin)
    # every port reaches a cell
    used = {net for words in instances for net in words[1:-1]}
    assert set(PORTS[top].split()) - {"vdd", "vss"} <= used
