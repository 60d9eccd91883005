"""Probe insertion of the stability bench."""

import pytest

from ola import measure, stability

OPAMP = """* toy op-amp
.subckt ola_opamp inp inn outp outn vcm ibias vdd vss
xm1 x inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xm9p outp x vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3
xm9n outn x vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3
xmz z vdd outp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xrs outp cms vss sky130_fd_pr__res_high_po_0p35 l=215
xcs outn cms sky130_fd_pr__cap_mim_m3_1 w=6 l=6
.ends ola_opamp
"""

INTEGRATOR = """.subckt ola_integrator sump sumn outp outn vcm ibias bw5 vdd vss side=20 lead=189
xamp sump sumn outp outn vcm ibias vdd vss ola_opamp
xcp1 capp outn sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
.ends ola_integrator
"""

FILTER = """.subckt ola_filter inp inn outp outn vdd vss
xint1 s1p s1n o1p o1n vcm ib1 bw5 vdd vss ola_integrator side={side1} lead={lead1}
xint5 s5p s5n outp outn vcm ib5 bw5 vdd vss ola_integrator side={side5} lead={lead5}
.ends ola_filter
"""


def test_output_transistors_drive_the_probe():
    text = stability.probed_opamp(OPAMP)
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line and not line.startswith("*")}
    assert lines["xm9p"][1] == "outp_core"
    assert lines["xm9n"][1] == "outn_core"
    assert lines["xmz"][3] == "outp_core"
    assert lines["xrs"][1] == "outp"
    assert lines["xcs"][1] == "outn"
    assert lines["vprobep"][1:3] == ["outp_core", "outp"]
    assert lines["iproben"][1:3] == ["0", "outn"]
    assert text.splitlines()[0].split()[1] == "ola_opamp_probed"


def test_only_the_chosen_position_is_probed():
    text, positive, negative = stability.probed_filter(FILTER, 5)
    assert (positive, negative) == ("outp", "outn")
    assert "xint5 s5p s5n outp outn vcm ib5 bw5 vdd vss ola_integrator_probed side={side5} lead={lead5}" in text
    assert "xint1 s1p s1n o1p o1n vcm ib1 bw5 vdd vss ola_integrator side={side1} lead={lead1}\n" in text
    assert stability.node(positive) == "outp"
    assert stability.node("o1p") == "xdut.o1p"


def test_probed_integrator_uses_the_probed_opamp():
    text = stability.probed_integrator(INTEGRATOR)
    assert text.splitlines()[0].split()[1] == "ola_integrator_probed"
    assert "xamp sump sumn outp outn vcm ibias vdd vss ola_opamp_probed" in text
    assert text.splitlines()[-1] == ".ends ola_integrator_probed"


def test_integrator_without_opamp_fails():
    passive = "\n".join(line for line in INTEGRATOR.splitlines() if not line.startswith("xamp"))
    with pytest.raises(measure.MeasureError):
        stability.probed_integrator(passive)


def test_missing_position_fails():
    with pytest.raises(measure.MeasureError):
        stability.probed_filter(FILTER, 3)


def test_opamp_without_output_stage_fails():
    passive = "\n".join(line for line in OPAMP.splitlines() if "fet" not in line)
    with pytest.raises(measure.MeasureError):
        stability.probed_opamp(passive)


def test_missing_opamp_fails():
    with pytest.raises(measure.MeasureError):
        stability.probed_opamp(FILTER)


def test_environment_must_be_set(monkeypatch):
    from ola import command
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(measure.MeasureError):
        command.environment()


def test_failed_simulation_raises(tmp_path):
    from ola import command
    with pytest.raises(measure.MeasureError):
        command.simulate(str(tmp_path / "run"), "broken", "broken deck\nx1 a b no_such_subcircuit\n.end\n")
    assert (tmp_path / "run" / "broken.log").exists()


FIXTURE = """xdut inp inn outp outn vcm ola_filter
* trim code of every integrating capacitor, 26 for C_k
.param code=26
vbw5 bw5 0 {vdd*bw5}
"""


def test_code_replaces_the_fixture_default():
    text = stability.coded_fixture(FIXTURE, 63)
    assert ".param code=63\n" in text
    assert ".param code=26\n" not in text
    assert ".param code=0\n" in stability.coded_fixture(FIXTURE, 0)
    assert stability.coded_fixture(FIXTURE, 26) == FIXTURE


def test_codes_default_to_both_ends_and_nominal():
    assert stability.arguments([]).code == [0, 26, 63]
    assert stability.arguments(["--code", "63"]).code == [63]
    assert stability.arguments(["--code", "0", "63"]).code == [0, 63]


def test_code_out_of_range_is_refused():
    with pytest.raises(SystemExit):
        stability.arguments(["--code", "64"])
    with pytest.raises(SystemExit):
        stability.arguments(["--code", "-1"])
    with pytest.raises(SystemExit):
        stability.arguments(["--code", "1.46"])
    with pytest.raises(measure.MeasureError):
        stability.coded_fixture(FIXTURE, 64)


def test_fixture_without_code_fails():
    with pytest.raises(measure.MeasureError):
        stability.coded_fixture(FIXTURE.replace(".param code=26\n", ""), 63)


def test_fixture_with_two_codes_fails():
    with pytest.raises(measure.MeasureError):
        stability.coded_fixture(FIXTURE + ".param code=26\n", 63)


def test_worst_is_taken_over_codes_in_either_order():
    low_code = [(0, 5, 1, 47.0, 60.0), (63, 5, 1, 52.0, 58.0)]
    assert stability.worst(low_code) == ((47.0, 0, 5, 1), (58.0, 63, 5, 1))
    assert stability.worst(low_code[::-1]) == ((47.0, 0, 5, 1), (58.0, 63, 5, 1))
    high_code = [(0, 2, 0, 55.0, 51.0), (63, 4, 1, 46.5, 59.0)]
    assert stability.worst(high_code) == ((46.5, 63, 4, 1), (51.0, 0, 2, 0))
    assert stability.worst(high_code[::-1]) == ((46.5, 63, 4, 1), (51.0, 0, 2, 0))


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        stability.worst([])


def test_probe_drives_break_the_loop_one_way_at_a_time():
    assert set(stability.RUNS) == {"dmv", "dmi", "cmv", "cmi"}
    for run, (vp, vn, ip, in_) in stability.RUNS.items():
        voltage, current = (vp, vn), (ip, in_)
        driven, idle = (voltage, current) if run.endswith("v") else (current, voltage)
        assert idle == (0, 0)
        if run.startswith("dm"):
            assert driven[0] == -driven[1] == 0.5
        else:
            assert driven[0] == driven[1] == 1


def test_first_deck_writes_its_operating_point_and_later_decks_start_from_it():
    arguments = ("header.spice", "cells.spice", OPAMP, INTEGRATOR, FILTER, ".param code=26\n", 5, 0)
    first = stability.deck(*arguments, write_guess=True)
    assert f"wrnodev {stability.GUESS}" in first and ".include" not in first.split(".control")[1]
    later = stability.deck(*arguments, guess="/run/guess.nodeset")
    assert ".include /run/guess.nodeset\n.control" in later
    assert "wrnodev" not in later and "\nop\n" not in later


def test_a_deck_asked_for_no_guess_runs_no_extra_operating_point():
    alone = stability.deck("header.spice", "cells.spice", OPAMP, INTEGRATOR, FILTER, ".param code=26\n", 5, 0)
    assert "wrnodev" not in alone and "\nop\n" not in alone


def test_operating_point_becomes_nodesets(tmp_path):
    (tmp_path / stability.GUESS).write_text("* Intermediate Transient Solution\n.ic v(vdd) = 1.8\n"
                                            ".ic v(xdut.o1p) = 0.648\n")
    path = stability.nodeset_file(str(tmp_path))
    with open(path) as handle:
        assert handle.read() == ".nodeset v(vdd) = 1.8\n.nodeset v(xdut.o1p) = 0.648\n"


def test_empty_operating_point_fails(tmp_path):
    (tmp_path / stability.GUESS).write_text("* nothing\n")
    with pytest.raises(measure.MeasureError, match="no node voltages"):
        stability.nodeset_file(str(tmp_path))
