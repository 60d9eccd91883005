"""Reading the register's constraint and electrical reports from the flow."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import flow_figures  # noqa: E402

SETUP_CLEAN = "check_setup -verbose\nend of check_setup\n"
SETUP_TWO = ("check_setup -verbose\nWarning: There is 1 input port missing set_input_delay.\n  trst_n\n"
             "end of check_setup\n")

ELECTRICAL_CLEAN = ("electrical checks\nmax slew violations 0\nmax capacitance violations 0\n"
                    "max fanout violations 0\nviolators\nend of electrical checks\n")
ELECTRICAL_SLEW = ("electrical checks\nmax slew violations 2\nmax capacitance violations 0\n"
                   "max fanout violations 1\nviolators\nmax slew\n  u1/X 1.6 1.5 -0.1 (VIOLATED)\n"
                   "end of electrical checks\n")


def test_clean_reports_count_nothing():
    assert flow_figures.constraint_findings(SETUP_CLEAN) == 0
    assert flow_figures.electrical_violations(ELECTRICAL_CLEAN) == 0


def test_findings_and_violations_are_counted():
    assert flow_figures.constraint_findings(SETUP_TWO) == 2
    assert flow_figures.electrical_violations(ELECTRICAL_SLEW) == 3


@pytest.mark.parametrize("text", ["", "check_setup -verbose\n", "end of check_setup\n",
                                  "end of check_setup\ncheck_setup -verbose\n"])
def test_cut_setup_report_fails(text):
    with pytest.raises(flow_figures.ReportError):
        flow_figures.constraint_findings(text)


@pytest.mark.parametrize("text", [
    "",
    ELECTRICAL_CLEAN.replace("end of electrical checks\n", ""),
    ELECTRICAL_CLEAN.replace("max fanout violations 0\n", ""),
    ELECTRICAL_CLEAN.replace("max slew violations 0", "max slew violations none"),
    ELECTRICAL_CLEAN.replace("violators\n", ""),
    ELECTRICAL_CLEAN.replace("violators\n", "violators\nmax slew\n  u1/X 1.6 1.5 -0.1 (VIOLATED)\n"),
])
def test_garbled_electrical_report_fails(text):
    with pytest.raises(flow_figures.ReportError):
        flow_figures.electrical_violations(text)
