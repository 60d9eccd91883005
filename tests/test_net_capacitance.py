"""Net capacitance and junction areas read from an extracted netlist."""

import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import net_capacitance  # noqa: E402

SCHEMATIC = """.subckt pair a b g1 g2 s
xm1p a g1 s s sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=1 ps=2 ; test pair
xm1n b g2 s s sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=1 ps=2 ; test pair
.ends pair
"""

# two fingers a side, the second p finger turned round and both n fingers written
# source first; a to b coupled twice, b to g1 once
EXTRACTED = """* extracted
.subckt pair a b g1 g2 s
X0 a g1 s s sky130_fd_pr__pfet_01v8 ad=1.45 pd=1 as=2.9 ps=2 w=10 l=1
X1 s g1 a s sky130_fd_pr__pfet_01v8 ad=2.9 pd=2 as=1.45 ps=1 w=10 l=1
X2 s g2 b s sky130_fd_pr__pfet_01v8 ad=3 pd=2 as=4 ps=1 w=10 l=1
X3 s g2 b s sky130_fd_pr__pfet_01v8 ad=3 pd=2 as=4 ps=1 w=10 l=1
C0 a b 1.5e-15
C1 b a 0.5f
C2 a s 10e-15
C3 b g1 2e-15
C4 g2 0 3e-16
.ends pair
"""


def run(tmp_path, capsys, extracted=EXTRACTED, extra=()):
    netlist = tmp_path / "pair.spice"
    netlist.write_text(extracted)
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(SCHEMATIC)
    status = net_capacitance.main([str(netlist), "--schematic", str(schematic), "--nets", "a", "b", "g1",
                                   "--couplings", "a:b", "b:g1", "g1:b", "--devices", "xm1p", "xm1n", *extra])
    return status, capsys.readouterr().out.splitlines()


def test_totals_couplings_and_junctions(tmp_path, capsys):
    status, lines = run(tmp_path, capsys)
    assert status == 0
    assert lines == [
        "net a total_ff=12.00",
        "net b total_ff=4.00",
        "net g1 total_ff=2.00",
        "coupling a b ff=2.00",
        "coupling b g1 ff=2.00",
        "coupling g1 b ff=2.00",
        "device xm1p ad=2.9 as=5.8 schematic_ad=2.9 schematic_as=5.8",
        "device xm1n ad=8 as=6 schematic_ad=2.9 schematic_as=5.8",
    ]


def test_missing_net_fails(tmp_path, capsys):
    assert run(tmp_path, capsys, extra=["--nets", "nowhere"])[0] == 1


def test_missing_device_fails(tmp_path, capsys):
    assert run(tmp_path, capsys, extra=["--devices", "xm9p"])[0] == 1


def test_missing_file_fails(tmp_path):
    assert net_capacitance.main([str(tmp_path / "none.spice"), "--schematic", str(tmp_path / "none")]) == 1


def test_garbled_netlists_fail(tmp_path, capsys):
    for broken in (EXTRACTED.replace("1.5e-15", "1.5e-15x"),
                   EXTRACTED.replace("C4 g2 0 3e-16", "C4 g2 3e-16"),
                   EXTRACTED.replace("C4 g2 0 3e-16", "R4 g2 0 100"),
                   EXTRACTED.replace(".ends pair\n", ""),
                   EXTRACTED.replace("C4 g2 0 3e-16", "C4 g2 0\n+ 3e-16"),
                   ""):
        assert run(tmp_path, capsys, extracted=broken)[0] == 1


def test_values_with_scale():
    assert net_capacitance.value("1.5f") == pytest.approx(1.5e-15)
    assert net_capacitance.value("2p") == pytest.approx(2e-12)
    assert net_capacitance.value("3e-15") == pytest.approx(3e-15)
