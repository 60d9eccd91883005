"""Figures of the comparator and replica benches, from the data each deck writes in $SIGNOFF_DIR."""

import os
import sys

import numpy as np

from ola import measure
from ola.command import post_main

# comparator deck: ramp up, ramp down, then 1 mV either way
RAMP_UP = (0.503e-6, 4.503e-6)
RAMP_DOWN = (4.503e-6, 8.503e-6)
STEPS = (8.503e-6, 9.1e-6)
STEP_OFFSET_LIMIT = 0.5e-3

# replica deck
CODES = (0, 26, 63)
CHARGE_PERIODS = 16
RESET_PERIODS = 4
FREF_HZ = 32e6


def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level in one direction, interpolated between samples."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - level
    if rising:
        index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    else:
        index = np.nonzero((signal[:-1] > 0) & (signal[1:] <= 0))[0]
    share = signal[index] / (signal[index] - signal[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def supply_level(supply):
    supply = np.asarray(supply, dtype=float)
    if supply.size == 0 or np.ptp(supply) > 1e-3 * abs(supply[0]) or supply[0] <= 0:
        raise measure.MeasureError("the supply column is not one positive level")
    return float(supply[0])


def decisions(time, clock, decision, vin, vdd):
    """Each clock rising edge with the input there and the output sampled at the next falling edge."""
    rises = crossings(time, clock, vdd / 2, rising=True)
    falls = crossings(time, clock, vdd / 2, rising=False)
    if rises.size < 2:
        raise measure.MeasureError("the comparator clock has fewer than two rising edges")
    edges, inputs, outputs = [], [], []
    for edge in rises:
        later = falls[falls > edge]
        if later.size == 0:
            break
        edges.append(edge)
        inputs.append(np.interp(edge, time, vin))
        outputs.append(np.interp(later[0], time, decision) > vdd / 2)
    return np.array(edges), np.array(inputs), np.array(outputs, dtype=bool)


def trip_point(inputs, outputs, rising):
    """Input midway between the last decision before the output changes and the first after it."""
    if inputs.size < 2:
        raise measure.MeasureError("a ramp holds fewer than two decisions")
    start = not rising
    if outputs[0] != start or outputs[-1] == start:
        raise measure.MeasureError("the ramp does not take the decision from one side to the other")
    changes = np.nonzero(outputs[1:] != outputs[:-1])[0]
    if changes.size != 1:
        raise measure.MeasureError(f"the decision changes {changes.size} times on one ramp")
    index = changes[0]
    return 0.5 * (inputs[index] + inputs[index + 1])


def comparator_figures(time, clock, decision, vin, supply):
    time = np.asarray(time, dtype=float)
    vdd = supply_level(supply)
    edges, inputs, outputs = decisions(time, clock, decision, vin, vdd)

    def window(span):
        keep = (edges >= span[0]) & (edges < span[1])
        return edges[keep], inputs[keep], outputs[keep]

    _, up_inputs, up_outputs = window(RAMP_UP)
    _, down_inputs, down_outputs = window(RAMP_DOWN)
    up = trip_point(up_inputs, up_outputs, rising=True)
    down = trip_point(down_inputs, down_outputs, rising=False)

    offset = 0.5 * (up + down)
    result = {
        "offset_mv": 1e3 * abs(offset),
        "offset_signed_mv": 1e3 * offset,
        "hysteresis_mv": 1e3 * (up - down),
    }

    # The steps are 1 mV either side of zero, which is 1 mV of overdrive only
    # while the offset is small. A mismatch sample with a larger offset gets no
    # decision figures, and says so.
    if abs(offset) > STEP_OFFSET_LIMIT:
        print(f"replica_figures: no decision time, the offset of {1e3 * offset:.3g} mV leaves the 1 mV steps one-sided", file=sys.stderr)
        return result
    step_edges, step_inputs, step_outputs = window(STEPS)
    changes = np.nonzero(step_outputs[1:] != step_outputs[:-1])[0] + 1
    if changes.size != 2 or not step_outputs[changes[0]]:
        raise measure.MeasureError("the 1 mV steps do not give one rising and one falling decision")
    delays = []
    for index in changes:
        edge = step_edges[index]
        wanted = step_outputs[index]
        if (step_inputs[index] > 0) != wanted:
            raise measure.MeasureError("a step decision has the sign opposite to its input")
        after = crossings(time, decision, vdd / 2, rising=wanted)
        after = after[after > edge]
        if after.size == 0:
            raise measure.MeasureError("the output never crosses VDD/2 after a step")
        delays.append(after[0] - edge)
    result["decision_rise_ns"] = 1e9 * delays[0]
    result["decision_fall_ns"] = 1e9 * delays[1]
    result["decision_ns"] = 1e9 * max(delays)
    return result


def threshold_time(time, node, tap, start, vdd, clock, lead=1e-9):
    """Time from start until the node rises through the threshold tap.

    The comparator kicks both nodes at every clock edge, so the difference is
    read lead seconds before each rising edge after start, and the crossing is
    interpolated between the two readings on either side of it.
    """
    time = np.asarray(time, dtype=float)
    edges = crossings(time, clock, vdd / 2, rising=True)
    edges = edges[edges > start + lead]
    if edges.size < 2:
        raise measure.MeasureError("fewer than two clock edges after charge rises")
    readings = edges - lead
    difference = np.interp(readings, time, np.asarray(node, dtype=float) - np.asarray(tap, dtype=float))
    if difference[0] >= 0:
        raise measure.MeasureError("the node is above the threshold at the first edge")
    above = np.nonzero(difference >= 0)[0]
    if above.size == 0:
        raise measure.MeasureError("the node never reaches the threshold")
    index = above[0]
    share = -difference[index - 1] / (difference[index] - difference[index - 1])
    return float(readings[index - 1] + share * (readings[index] - readings[index - 1]) - start)


def charge_edge(time, clock, charge, vdd):
    """The fref rising edge on which charge rises: the last one before charge crosses VDD/2."""
    charge_rise = crossings(time, charge, vdd / 2, rising=True)
    if charge_rise.size != 1:
        raise measure.MeasureError(f"charge rises {charge_rise.size} times, not once")
    edges = crossings(time, clock, vdd / 2, rising=True)
    edges = edges[edges <= charge_rise[0]]
    if edges.size == 0 or charge_rise[0] - edges[-1] > 0.5 / FREF_HZ:
        raise measure.MeasureError("charge does not rise just after a fref rising edge")
    return float(edges[-1])


def reset_residuals(time, clock, charge, node, tap, vdd):
    """Node above vss and tap below vdd at the end of the 4 reset periods after charge falls."""
    charge_fall = crossings(time, charge, vdd / 2, rising=False)
    if charge_fall.size != 1:
        raise measure.MeasureError(f"charge falls {charge_fall.size} times, not once")
    edges = crossings(time, clock, vdd / 2, rising=True)
    edges = edges[edges <= charge_fall[0]]
    if edges.size == 0:
        raise measure.MeasureError("charge does not fall after a fref rising edge")
    end = edges[-1] + RESET_PERIODS / FREF_HZ
    if end > time[-1]:
        raise measure.MeasureError("the run ends before the reset does")
    return float(np.interp(end, time, node)), float(vdd - np.interp(end, time, tap))


def factor(code):
    return 0.675 + 0.0125 * code


def crossing_factor(codes, times, target):
    """Capacitor factor at which the line through (factor, time) reaches target."""
    factors = np.array([factor(code) for code in codes])
    times = np.asarray(times, dtype=float)
    slope, offset = np.polyfit(factors, times, 1)
    if not slope > 0:
        raise measure.MeasureError("the time to threshold does not grow with the code")
    return float((target - offset) / slope)


def replica_figures(table):
    time = table["time"]
    vdd = supply_level(table["supply"])
    start = charge_edge(time, table["clock"], table["charge"], vdd)
    figures = {}
    real, errors, residuals = [], [], []
    for code in CODES:
        replica = threshold_time(time, table[f"node_r{code}"], table[f"tap_r{code}"], start, vdd, table["clock"])
        ideal = threshold_time(time, table[f"node_i{code}"], table[f"tap_i{code}"], start, vdd, table["clock"])
        real.append(replica)
        errors.append(100 * (replica - ideal) / ideal)
        figures[f"time{code}_ns"] = 1e9 * replica
        figures[f"time_error{code}_pct"] = errors[-1]
        node_left, tap_left = reset_residuals(time, table["clock"], table["charge"], table[f"node_r{code}"], table[f"tap_r{code}"], vdd)
        residuals.append(max(abs(node_left), abs(tap_left)))
    figures["time_error_pct"] = max(abs(error) for error in errors)
    figures["reset_residual_mv"] = 1e3 * max(residuals)
    cross = crossing_factor(CODES, real, CHARGE_PERIODS / FREF_HZ)
    figures["cross_factor"] = cross
    figures["cross_code"] = (cross - 0.675) / 0.0125
    return figures


def figures_comparator(folder):
    table = measure.read_table(os.path.join(folder, "comparator.dat"), ["time", "clock", "decision", "vin", "supply"])
    return comparator_figures(table["time"], table["clock"], table["decision"], table["vin"], table["supply"])


def figures_replica(folder):
    columns = ["time", "supply", "clock", "charge"]
    for code in CODES:
        columns += [f"node_r{code}", f"tap_r{code}", f"node_i{code}", f"tap_i{code}"]
    return replica_figures(measure.read_table(os.path.join(folder, "replica.dat"), columns))


FIGURES = {"comparator": figures_comparator, "replica": figures_replica}


def main(arguments):
    return post_main("replica_figures", FIGURES, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
