"""Comparator and replica bench figures from synthetic waveforms."""

import math

import numpy as np
import pytest

from ola import measure
from ola import replica_figures as figures

VDD = 1.8
PERIOD = 1 / 32e6


def square(time, delay=0.0, edge=0.1e-9):
    """fref-like clock, rising edges at delay + n PERIOD, linear edges."""
    phase = np.mod(time - delay, PERIOD)
    high = PERIOD / 2
    clock = np.where(phase < edge, phase / edge, np.where(phase < high, 1.0, np.where(phase < high + edge, 1 - (phase - high) / edge, 0.0)))
    return VDD * clock


def comparator_input(time):
    """The differential profile of the comparator deck."""
    points_t = [0, 0.503e-6, 4.503e-6, 8.503e-6, 8.504e-6, 9.0015e-6, 9.0025e-6, 9.03275e-6, 9.03375e-6, 9.2e-6]
    points_v = [-8e-3, -8e-3, 8e-3, -8e-3, -1e-3, -1e-3, 1e-3, 1e-3, -1e-3, -1e-3]
    return np.interp(time, points_t, points_v)


def ideal_comparator(time, clock, vin, offset, rise_delay, fall_delay, inverted=False):
    """Output of a comparator deciding vin > offset at each rising edge, with linear 0.1 ns output edges."""
    edges = figures.crossings(time, clock, VDD / 2, rising=True)
    output = np.zeros_like(time)
    state = False
    for number, edge in enumerate(edges):
        value = np.interp(edge, time, vin) > offset
        if inverted:
            value = not value
        if value != state:
            delay = rise_delay if value else fall_delay
            middle = edge + delay
            ramp = np.clip((time - middle) / 0.1e-9 + 0.5, 0, 1)
            after = time >= middle - 0.05e-9
            output = np.where(after, ramp if value else 1 - ramp, output)
            state = value
    return VDD * output


def comparator_waveforms(offset=0.3e-3, rise_delay=1.5e-9, fall_delay=2.5e-9, inverted=False):
    time = np.arange(0, 9.1e-6, 0.05e-9)
    clock = square(time)
    vin = comparator_input(time)
    decision = ideal_comparator(time, clock, vin, offset, rise_delay, fall_delay, inverted)
    return time, clock, decision, vin, np.full_like(time, VDD)


@pytest.fixture(scope="module")
def offset_waveforms():
    return comparator_waveforms()


def test_crossings_rising_and_falling():
    time = np.linspace(0, 4, 401)
    signal = np.sin(2 * math.pi * time / 2)
    rises = figures.crossings(time, signal, 0.5, rising=True)
    falls = figures.crossings(time, signal, 0.5, rising=False)
    assert rises == pytest.approx([1 / 6, 2 + 1 / 6], abs=2e-3)
    assert falls == pytest.approx([5 / 6, 2 + 5 / 6], abs=2e-3)


def test_comparator_offset_and_delays(offset_waveforms):
    result = figures.comparator_figures(*offset_waveforms)
    # one ramp step is 0.125 mV, and the ramp's two halves average out the step
    assert result["offset_mv"] == pytest.approx(0.3, abs=0.05)
    assert result["offset_signed_mv"] == pytest.approx(0.3, abs=0.05)
    assert abs(result["hysteresis_mv"]) < 0.2
    assert result["decision_rise_ns"] == pytest.approx(1.5, abs=0.02)
    assert result["decision_fall_ns"] == pytest.approx(2.5, abs=0.02)
    assert result["decision_ns"] == pytest.approx(2.5, abs=0.02)


def test_comparator_negative_offset_is_a_magnitude():
    result = figures.comparator_figures(*comparator_waveforms(offset=-0.4e-3))
    assert result["offset_mv"] == pytest.approx(0.4, abs=0.05)
    assert result["offset_signed_mv"] == pytest.approx(-0.4, abs=0.05)
    assert "decision_ns" in result


def test_comparator_large_offset_gives_no_decision_time():
    result = figures.comparator_figures(*comparator_waveforms(offset=-3e-3))
    assert result["offset_mv"] == pytest.approx(3.0, abs=0.05)
    assert result["offset_signed_mv"] == pytest.approx(-3.0, abs=0.05)
    assert "decision_ns" not in result


def test_comparator_worst_delay_either_order():
    result = figures.comparator_figures(*comparator_waveforms(rise_delay=4e-9, fall_delay=1e-9))
    assert result["decision_ns"] == pytest.approx(4.0, abs=0.02)
    assert result["decision_fall_ns"] == pytest.approx(1.0, abs=0.02)


def test_comparator_inverted_output_fails():
    with pytest.raises(measure.MeasureError):
        figures.comparator_figures(*comparator_waveforms(inverted=True))


def test_comparator_offset_outside_the_ramp_fails():
    with pytest.raises(measure.MeasureError):
        figures.comparator_figures(*comparator_waveforms(offset=10e-3))


def test_comparator_stuck_output_fails(offset_waveforms):
    time, clock, _, vin, supply = offset_waveforms
    with pytest.raises(measure.MeasureError):
        figures.comparator_figures(time, clock, np.zeros_like(time), vin, supply)


def test_comparator_garbled_file_fails(tmp_path):
    (tmp_path / "comparator.dat").write_text(" time clock decision vin supply\n 0 0 0 0 x\n")
    with pytest.raises(measure.MeasureError):
        figures.figures_comparator(str(tmp_path))


def test_comparator_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        figures.figures_comparator(str(tmp_path))


START = 135e-9


STOP = START + 40 * PERIOD


def charging(time, tau, threshold, residual=0.0):
    """Replica node and tap: an RC charge from the edge at START, kicked down 20 mV just after every rising edge,
    then a reset from STOP that leaves residual on the node and pulls the tap to VDD."""
    begin = START + 0.3e-9
    end = STOP + 0.3e-9
    node = np.where(time > begin, VDD * (1 - np.exp(-(time - begin) / tau)), 0.0)
    node = np.where(time > end, residual + (node[np.searchsorted(time, end)] - residual) * np.exp(-(time - end) / 5e-9), node)
    tap = np.where(time > begin, threshold, 0.0)
    tap = np.where(time > end, VDD, tap)
    phase = np.mod(time - 10e-9, PERIOD)
    kick = np.where((phase > 0.1e-9) & (phase < 3e-9), 0.02, 0.0)
    return node - kick, tap - 0.5 * kick


def replica_table(taus_real, taus_ideal, threshold=0.632 * VDD, residuals=None):
    residuals = residuals or {}
    time = np.arange(0, 1.52e-6, 0.05e-9)
    table = {"time": time, "supply": np.full_like(time, VDD), "clock": square(time, delay=10e-9)}
    table["charge"] = VDD * np.clip((time - START - 0.3e-9) / 0.1e-9, 0, 1) * np.clip((STOP + 0.3e-9 - time) / 0.1e-9, 0, 1)
    for code in figures.CODES:
        table[f"node_r{code}"], table[f"tap_r{code}"] = charging(time, taus_real[code], threshold, residuals.get(code, 0.0))
        table[f"node_i{code}"], table[f"tap_i{code}"] = charging(time, taus_ideal[code], threshold)
    return table


def threshold_tau(factor_value, cross=0.988):
    """Time constant for which the node reaches 0.632 VDD exactly 500 ns after the edge at factor cross."""
    t_cross = 500e-9 - 0.3e-9
    return factor_value / cross * t_cross / -math.log(1 - 0.632)


def test_replica_time_error_and_crossing():
    taus = {code: threshold_tau(figures.factor(code)) for code in figures.CODES}
    ideal = dict(taus)
    ideal[0] = taus[0] / 1.004
    result = figures.replica_figures(replica_table(taus, ideal))
    assert result["time_error0_pct"] == pytest.approx(0.4, abs=0.02)
    assert result["time_error_pct"] == pytest.approx(0.4, abs=0.02)
    assert result["cross_factor"] == pytest.approx(0.988, abs=0.001)
    assert result["cross_code"] == pytest.approx(25.04, abs=0.1)
    assert result["time26_ns"] == pytest.approx(500 * figures.factor(26) / 0.988, rel=2e-3)


def test_replica_reset_residual_worst_code():
    taus = {code: threshold_tau(figures.factor(code)) for code in figures.CODES}
    result = figures.replica_figures(replica_table(taus, taus, residuals={0: 1e-3, 63: 4e-3}))
    assert result["reset_residual_mv"] == pytest.approx(4.0, abs=0.05)
    result = figures.replica_figures(replica_table(taus, taus, residuals={0: 4e-3, 63: 1e-3}))
    assert result["reset_residual_mv"] == pytest.approx(4.0, abs=0.05)


def test_replica_run_ending_inside_the_reset_fails():
    taus = {code: threshold_tau(figures.factor(code)) for code in figures.CODES}
    table = replica_table(taus, taus)
    keep = table["time"] < STOP + 100e-9
    with pytest.raises(measure.MeasureError):
        figures.replica_figures({name: values[keep] for name, values in table.items()})


def test_replica_worst_error_either_order():
    taus = {code: threshold_tau(figures.factor(code)) for code in figures.CODES}
    slower = dict(taus)
    slower[63] = taus[63] * 1.002
    slower[0] = taus[0] / 1.001
    result = figures.replica_figures(replica_table(slower, taus))
    assert result["time_error_pct"] == pytest.approx(0.2, abs=0.02)
    swapped = dict(taus)
    swapped[63] = taus[63] * 1.001
    swapped[0] = taus[0] / 1.002
    result = figures.replica_figures(replica_table(swapped, taus))
    assert result["time_error_pct"] == pytest.approx(0.2, abs=0.02)
    assert result["time_error0_pct"] == pytest.approx(-0.2, abs=0.02)


def test_replica_node_short_of_threshold_fails():
    taus = {code: threshold_tau(figures.factor(code)) for code in figures.CODES}
    table = replica_table(taus, taus)
    table["node_r63"] = 0.5 * table["node_r63"]
    with pytest.raises(measure.MeasureError):
        figures.replica_figures(table)


def test_replica_without_charge_edge_fails():
    taus = {code: threshold_tau(figures.factor(code)) for code in figures.CODES}
    table = replica_table(taus, taus)
    table["charge"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError):
        figures.replica_figures(table)


def test_replica_missing_column_fails(tmp_path):
    (tmp_path / "replica.dat").write_text(" time supply clock charge\n 0 1.8 0 0\n 1e-9 1.8 1.8 0\n")
    with pytest.raises(measure.MeasureError):
        figures.figures_replica(str(tmp_path))


def test_supply_that_moves_fails():
    with pytest.raises(measure.MeasureError):
        figures.supply_level(np.linspace(0, VDD, 100))
    assert figures.supply_level(np.full(10, VDD)) == pytest.approx(VDD)
