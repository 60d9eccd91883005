"""Device choice and margins of the headroom bench."""

import pytest

from ola import headroom, measure

NETLIST = """.subckt ola_opamp inp inn outp outn vcm ibias vdd vss
xm1p fp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35
xmzp zp vdd outp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X167 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8
xrsp outp cms vss sky130_fd_pr__res_high_po_0p35 l=215
.ends ola_opamp
.subckt ola_bias ib1 ib2 ib3 ib4 ib5 vcm vdd vss
xmo1 ib1 nn vss vss sky130_fd_pr__nfet_01v8 w=20 l=4
xmst np kick nn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends ola_bias
.subckt ola_gainbank inp inn sump sumn g0 g1 g2 g3 vdd vss
xswp3 sump g3 sp3 vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15
xswn3 sumn g3 sn3 vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15
.ends ola_gainbank
.subckt ola_capbank outp outn sump sumn en vdd vss
xswp sump en leadp vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15
xswn sumn en leadn vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15
.ends ola_capbank
"""


def test_devices_chosen():
    chosen = headroom.checked_devices(NETLIST)
    paths = [path for path, _, _ in chosen]
    assert "xdut.xint3.xamp.xm1p" in paths
    assert not any(path.endswith("xmzp") for path in paths)
    # a drawn dummy, gate, drain and source on tail, carries no current
    assert not any(path.endswith("X167") for path in paths)
    assert "xdut.xbias.xmo1" in paths
    assert "xdut.xbias.xmst" not in paths
    assert sum(kind == "switch" for _, _, kind in chosen) == 12


def log_for(chosen, values):
    lines = []
    for path, model, kind in chosen:
        first, second = values(path, kind)
        quantities = ("vds", "vdsat") if kind == "saturation" else ("vgs", "vth")
        lines.append(f"{headroom.vector(path, model, quantities[0])} = {first:e}")
        lines.append(f"{headroom.vector(path, model, quantities[1])} = {second:e}")
    return "\n".join(lines)


def test_margins_pick_the_worst_device_and_sign():
    chosen = headroom.checked_devices(NETLIST)

    def values(path, kind):
        if path == "xdut.xint4.xamp.xm1p":
            return -0.30, -0.27        # PMOS, 30 mV past Vdsat
        if path == "xdut.xint2.xbank.xswn":
            return 0.70, 0.66          # 40 mV of overdrive
        return (0.5, 0.2) if kind == "saturation" else (1.0, 0.5)

    margin, path, kind = min(headroom.margins(log_for(chosen, values), chosen))
    assert path == "xdut.xint4.xamp.xm1p"
    assert margin == pytest.approx(0.030)
    found = {item[1]: item[0] for item in headroom.margins(log_for(chosen, values), chosen)}
    assert found["xdut.xint2.xbank.xswn"] == pytest.approx(0.040)


def test_missing_value_fails():
    chosen = headroom.checked_devices(NETLIST)
    log = log_for(chosen[1:], lambda path, kind: (0.5, 0.2))
    with pytest.raises(measure.MeasureError):
        headroom.margins(log, chosen)
