"""Device choice and margins of the headroom bench."""

import re

import pytest

from ola import headroom, measure

NETLIST = """.subckt ola_opamp inp inn outp outn vcm ibias vdd vss
xm1p fp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35
xmzp zp vzp outp vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5
xmzn zn vzn outn vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5
xmzrp vzp vzp outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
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
.subckt ola_trimbank outp outn sump sumn trim5 trim4 trim3 trim2 trim1 trim0 vdd vss
xswp0 sump trim0 leadp0 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15
xswp1 sump trim1 leadp1 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15
xswp2 sump trim2 leadp2 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15
xswp3 sump trim3 leadp3 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15
xswp4 sump trim4 leadp4 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15
xswp5 sump trim5 leadp5 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15
xswn0 sumn trim0 leadn0 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15
xswn1 sumn trim1 leadn1 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15
xswn2 sumn trim2 leadn2 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15
xswn3 sumn trim3 leadn3 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15
xswn4 sumn trim4 leadn4 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15
xswn5 sumn trim5 leadn5 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15
.ends ola_trimbank
"""


def test_devices_chosen():
    chosen = headroom.checked_devices(NETLIST)
    paths = [path for path, _, _ in chosen]
    assert "xdut.xint3.xamp.xm1p" in paths
    kinds = {path: kind for path, _, kind in chosen}
    assert kinds["xdut.xint5.xamp.xmzn"] == "nulling"
    assert kinds["xdut.xint1.xamp.xmzrp"] == "saturation"
    assert sum(kind == "nulling" for kind in kinds.values()) == 10
    # a drawn dummy, gate, drain and source on tail, carries no current
    assert not any(path.endswith("X167") for path in paths)
    assert "xdut.xbias.xmo1" in paths
    assert "xdut.xbias.xmst" not in paths
    # the gain switches, each bank's switches and both trim arrays of every integrator
    assert sum(kind == "switch" for _, _, kind in chosen) == 2 + 10 + 5 * 2 * 12
    assert "xdut.xint3.xtrim.xswn0" in paths
    assert "xdut.xint5.xbank.xtrim.xswp5" in paths


def test_missing_trim_switch_fails():
    netlist = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("xswn4 sumn trim4"))
    with pytest.raises(measure.MeasureError):
        headroom.checked_devices(netlist)


def test_gate_on_a_supply_fails():
    # the nulling device as it was, gate on vdd, under a name the bench does not know
    netlist = NETLIST.replace("xmzn zn vzn outn vss", "xmzn zn vzn outn vss\nxmzq zq vdd outn vss")
    with pytest.raises(measure.MeasureError):
        headroom.checked_devices(netlist)


def test_missing_nulling_device_fails():
    netlist = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("xmzn"))
    with pytest.raises(measure.MeasureError):
        headroom.checked_devices(netlist)


def log_for(chosen, values):
    lines = []
    for path, model, kind in chosen:
        for quantity, value in zip(headroom.quantities(kind), values(path, kind)):
            lines.append(f"{headroom.vector(path, model, quantity)} = {value:e}")
    return "\n".join(lines)


def swing_log(chosen, vcm, outputs, overdrives):
    """A log with each nulling device's source at vcm + outputs[path] and vgs - vth = overdrives[path]."""
    nulling = [item for item in chosen if item[2] == "nulling"]
    log = log_for(nulling, lambda path, kind: (0.5 + overdrives[path], 0.5, -(vcm + outputs[path])))
    return f"v(vcm) = {vcm:e}\n" + log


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


def test_swing_takes_each_device_where_its_output_is_high():
    chosen = headroom.checked_devices(NETLIST)
    paths = [path for path, _, kind in chosen if kind == "nulling"]
    first, second = "xdut.xint2.xamp.xmzp", "xdut.xint2.xamp.xmzn"
    # drive up: xmzp's output 0.25 V high with 80 mV of overdrive, xmzn's low with 400 mV
    up = swing_log(chosen, 0.65, {path: 0.25 if path == first else -0.25 for path in paths},
                   {path: 0.08 if path == first else 0.40 for path in paths})
    # drive down: the other way round, and xmzn keeps 120 mV at the top
    down = swing_log(chosen, 0.65, {path: -0.25 if path == first else 0.26 for path in paths},
                     {path: 0.45 if path == first else 0.12 for path in paths})
    for logs in ([up, down], [down, up]):
        found = {path: (margin, level) for margin, path, level in headroom.swing_levels(logs, chosen)}
        assert found[first][0] == pytest.approx(0.08)
        assert found[first][1] == pytest.approx(0.25)
        assert found[second][0] == pytest.approx(0.12)
        assert found[second][1] == pytest.approx(0.26)
        assert min(margin for margin, _ in found.values()) == pytest.approx(0.08)


def test_swing_without_vcm_fails():
    chosen = headroom.checked_devices(NETLIST)
    paths = [path for path, _, kind in chosen if kind == "nulling"]
    log = swing_log(chosen, 0.65, dict.fromkeys(paths, 0.25), dict.fromkeys(paths, 0.1))
    broken = "\n".join(line for line in log.splitlines() if not line.startswith("v(vcm)"))
    with pytest.raises(measure.MeasureError):
        headroom.swing_levels([log, broken], chosen)


def test_swing_missing_device_fails():
    chosen = headroom.checked_devices(NETLIST)
    paths = [path for path, _, kind in chosen if kind == "nulling"]
    log = swing_log(chosen, 0.65, dict.fromkeys(paths, 0.25), dict.fromkeys(paths, 0.1))
    broken = "\n".join(line for line in log.splitlines() if "xint4.xamp.xmzn" not in line)
    with pytest.raises(measure.MeasureError):
        headroom.swing_levels([broken, log], chosen)


def test_missing_value_fails():
    chosen = headroom.checked_devices(NETLIST)
    log = log_for(chosen[1:], lambda path, kind: (0.5, 0.2))
    with pytest.raises(measure.MeasureError):
        headroom.margins(log, chosen)


def fake_filter(chosen, gains, stuck=False):
    """A stand-in for ngspice: each nulling device's output moves gains[path] times the drive's half."""
    def simulate(folder, name, text):
        drive = float(re.search(r"vdrvp drvp 0 \{0.36\*vdd([+-][0-9.]+)\}", text).group(1)) * 2
        nulling = [item for item in chosen if item[2] == "nulling"]
        outputs = {path: 0.0 if stuck else gains[path] * headroom.GAIN_18DB * drive / 2 for path, _, _ in nulling}
        # overdrive falls 1:1 with the output level, from 300 mV at VCM
        return swing_log(chosen, 0.65, outputs, {path: 0.3 - outputs[path] for path in outputs})
    return simulate


def test_swing_drive_brings_the_lowest_output_to_its_level(monkeypatch):
    chosen = headroom.checked_devices(NETLIST)
    paths = [path for path, _, kind in chosen if kind == "nulling"]
    # node gains of 0.8 to 1.2, with the sign alternating, so one pass alone falls short
    gains = {path: (0.8 + 0.1 * (index % 5)) * (-1) ** index for index, path in enumerate(paths)}
    monkeypatch.setattr(headroom, "simulate", fake_filter(chosen, gains))
    found = headroom.swing("header", "netlist", "fixture", chosen, "folder")
    levels = {path: level for _, path, level in found}
    # the deck writes the drive to 10 uV, so the levels land within a fraction of a mV
    assert min(levels.values()) == pytest.approx(headroom.SWING, abs=5e-4)
    assert max(levels.values()) == pytest.approx(headroom.SWING * 1.2 / 0.8, abs=5e-4)
    margin, path, level = min(found)
    assert margin == pytest.approx(0.3 - headroom.SWING * 1.2 / 0.8, abs=5e-4)


def test_swing_with_a_stuck_output_fails(monkeypatch):
    chosen = headroom.checked_devices(NETLIST)
    monkeypatch.setattr(headroom, "simulate", fake_filter(chosen, {}, stuck=True))
    with pytest.raises(measure.MeasureError):
        headroom.swing("header", "netlist", "fixture", chosen, "folder")
