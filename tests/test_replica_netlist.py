"""The replica's unit counts and sizes against the parameters its cell declares."""

import math
import re
from pathlib import Path

import pytest

SPICE = Path(__file__).resolve().parent.parent / "spice"


def lines(name):
    return [line.split(";")[0].strip() for line in (SPICE / name).read_text().splitlines()]


def subcircuit(name, cell):
    body, inside = [], False
    for line in lines(name):
        if line.lower().startswith(".subckt " + cell + " "):
            inside = True
        elif line.lower().startswith(".ends") and inside:
            return body
        elif inside:
            body.append(line)
    raise AssertionError(f"{cell} not found in {name}")


def parameters(body):
    values = {}
    for line in body:
        if line.startswith(".param"):
            for key, value in re.findall(r"(\w+)=([\w.]+)", line):
                values[key] = value
    return values


def instances(body, prefix):
    return [line for line in body if re.match(prefix + r"\d+ ", line)]


def mim_capacitance(side, area=2.0, perimeter=0.19, shrink=-0.025):
    """cap_mim_m3_1 at tt in fF, from its area and perimeter terms."""
    edge = side + shrink
    return area * edge * edge + perimeter * 4 * edge


@pytest.fixture(scope="module")
def charge():
    return subcircuit("ola_replica.spice", "ola_replica_charge")


@pytest.fixture(scope="module")
def replica():
    return subcircuit("ola_replica.spice", "ola_replica")


def test_unit_counts_match_parameters(charge):
    counts = parameters(charge)
    assert len(instances(charge, "xrs")) == int(counts["string_units"])
    assert len(instances(charge, "xrdt")) == int(counts["divider_top"])
    assert len(instances(charge, "xrdb")) == int(counts["divider_bottom"])


def test_compensation_follows_the_divider(charge):
    counts = parameters(charge)
    # capacitors across the top resistors match the bottom's count, and the other way round
    assert len(instances(charge, "xcdt")) == int(counts["divider_bottom"])
    assert len(instances(charge, "xcdb")) == int(counts["divider_top"])


def test_every_unit_is_the_filter_unit(charge):
    for line in instances(charge, "xrs") + instances(charge, "xrdt") + instances(charge, "xrdb"):
        assert line.endswith("sky130_fd_pr__res_high_po_0p35 l=15.11"), line


def test_divider_mismatch_within_budget(charge):
    counts = parameters(charge)
    top, bottom = int(counts["divider_top"]), int(counts["divider_bottom"])
    ratio = bottom / (top + bottom)
    unit_sigma = 0.01
    corner_sigma = ratio * unit_sigma * math.sqrt(1 / top + 1 / bottom) / math.log(1 / (1 - ratio))
    assert corner_sigma <= 0.002


def test_branches_are_binary_against_c_k(replica):
    values = parameters(replica)
    c_k = 3 * mim_capacitance(20.47)
    fixed = 2 * mim_capacitance(float(values["side_fixed"]))
    # the fixed part is 0.675 C_k less 1.8 fF of the off branches' plate parasitics
    assert fixed == pytest.approx(0.675 * c_k - 1.8, abs=0.3)
    for bit in range(6):
        branch = mim_capacitance(float(values[f"side{bit}"]))
        assert branch == pytest.approx(0.0125 * c_k * 2**bit, rel=1e-3), bit


@pytest.mark.parametrize("name", ["ola_replica.spice", "ola_comparator.spice"])
def test_every_mos_has_junctions_and_no_multiplier(name):
    for line in lines(name):
        if "fet_01v8" in line:
            for key in ("ad=", "as=", "pd=", "ps="):
                assert key in line, line
        assert not re.search(r"\bm=", line), line
