"""Op-amp 5 in place with the other four on their schematic."""

import pytest

from ola import measure, opamp_loop

SCHEMATIC = """* op-amp
.subckt ola_opamp inp inn outp outn vcm ibias vdd vss
xm9p outp xp vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3
.ends ola_opamp
"""

INTEGRATOR = """.subckt ola_integrator sump sumn outp outn vcm ibias bw5 vdd vss side=20 lead=189
xamp sump sumn outp outn vcm ibias vdd vss ola_opamp
.ends ola_integrator"""

FILTER = "".join(f"xint{k} s{k}p s{k}n o{k}p o{k}n vcm ib{k} bw5 vdd vss ola_integrator side={{side{k}}}\n"
                 for k in range(1, 6))


def instances(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("x")}


def test_only_op_amp_5_keeps_the_supplied_netlist():
    lines = instances(opamp_loop.place(FILTER, INTEGRATOR, SCHEMATIC))
    for k in range(1, 5):
        assert lines[f"xint{k}"][10] == "ola_integrator_schematic"
    assert lines["xint5"][10] == "ola_integrator"
    assert lines["xamp"][9] == "ola_opamp_schematic"


def test_schematic_copies_are_renamed_whole():
    text = opamp_loop.place(FILTER, INTEGRATOR, SCHEMATIC)
    assert ".subckt ola_opamp_schematic inp" in text
    assert ".ends ola_opamp_schematic" in text
    assert ".subckt ola_integrator_schematic sump" in text
    assert ".ends ola_integrator_schematic" in text
    assert ".subckt ola_opamp " not in text


def test_missing_integrator_fails():
    with pytest.raises(measure.MeasureError):
        opamp_loop.place(FILTER.replace("xint3", "xamp3"), INTEGRATOR, SCHEMATIC)


def test_integrator_without_op_amp_fails():
    with pytest.raises(measure.MeasureError):
        opamp_loop.place(FILTER, INTEGRATOR.replace("xamp", "xother"), SCHEMATIC)


def test_missing_schematic_fails():
    with pytest.raises(measure.MeasureError):
        opamp_loop.place(FILTER, INTEGRATOR, "* nothing here\n")
