"""Summing the Icarus benches' counts over the designs."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import rtl_figures  # noqa: E402

REGISTER = "checks = 30\nfailures = 2\nbench.sv:1: $finish called\n"
TUNER = "failure at 18000: edge\nchecks = 7\nfailures = 0\n"


def test_sums_and_own_counts():
    result = rtl_figures.figures([("reg", REGISTER), ("tune", TUNER)],
                                 [("reg", "reset_unknowns = 0\n"), ("tune", "reset_unknowns = 3\n")])
    assert (result["checks"], result["failures"], result["reset_unknowns"]) == (37, 2, 3)
    assert result["reg_failures"] == 2 and result["tune_checks"] == 7 and result["tune_reset_unknowns"] == 3
    assert list(result)[:3] == ["checks", "failures", "reset_unknowns"]


def test_failures_add_in_either_order():
    one = rtl_figures.figures([("a", "checks = 5\nfailures = 0\n"), ("b", "checks = 5\nfailures = 4\n")],
                              [("a", "reset_unknowns = 0\n"), ("b", "reset_unknowns = 0\n")])
    two = rtl_figures.figures([("b", "checks = 5\nfailures = 4\n"), ("a", "checks = 5\nfailures = 0\n")],
                              [("b", "reset_unknowns = 0\n"), ("a", "reset_unknowns = 0\n")])
    assert one["failures"] == two["failures"] == 4


@pytest.mark.parametrize("bench", [
    "",
    "checks = 30\n",
    "checks = 30\nfailures = 2\nfailures = 0\n",
    "checks = 30\nfailures = none\n",
    "checks = 0\nfailures = 0\n",
])
def test_cut_or_garbled_bench_fails(bench):
    with pytest.raises(rtl_figures.BenchError):
        rtl_figures.figures([("reg", bench)], [("reg", "reset_unknowns = 0\n")])


def test_missing_reset_log_fails():
    with pytest.raises(rtl_figures.BenchError):
        rtl_figures.figures([("reg", REGISTER), ("tune", TUNER)], [("reg", "reset_unknowns = 0\n")])
    with pytest.raises(rtl_figures.BenchError):
        rtl_figures.figures([("reg", REGISTER)], [("reg", "reset_unknowns = -1\n")])
