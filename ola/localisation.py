"""The tester's fault localisation, from each node's test-bus reading over the input tap's."""

import dataclasses
import math
import sys

import numpy as np

from ola import command, measure, model, post

FREQUENCIES = (100e3, 1e6, 3e6)
NODES = (1, 2, 3, 4, 5)

# Mismatch moves a healthy die's readings by more than the corners do. Over 240
# mismatch samples at slow_cold the deviation was 2.25% on average with a sigma of
# 0.62% and 3.91% at most (Fault localisation, Healthy dies with mismatch), so 5%
# sits four sigma above the mean and a quarter above the worst sample.
TOLERANCE = 0.05

# RC factors searched, in steps of 0.001
RC_FACTORS = np.linspace(0.5, 2.0, 1501)

# the model's inputs of each summing node, counted from 1, with node 0 the input pins into integrator 1
INPUTS = {k + 1: ((0, 1),) * (k == 0) + tuple((j + 1, sign) for j, sign in model.INPUTS[k]) for k in range(5)}
DAMPED = tuple(k + 1 for k in model.DAMPED)

@dataclasses.dataclass
class Verdict:
    passed: bool
    rc_factor: float
    deviation: float
    rc_factors: dict
    residuals: dict
    named: object


def design():
    """The built filter at tt with its op-amps as fitted in place."""
    return model.Filter.at(amplifiers=model.DESIGN_AMPLIFIERS)


def at_rc_factor(die, factor):
    """The die with every RC product factor times the design's.

    The op-amps are biased from the filter's own resistor and compensated by MIM
    capacitors, so their bandwidth scales by 1/factor with it.
    """
    amplifiers = tuple(dataclasses.replace(amplifier, gbw_hz=amplifier.gbw_hz / factor)
                       for amplifier in die.amplifiers)
    return dataclasses.replace(die, capacitors=tuple(factor * c for c in die.capacitors), amplifiers=amplifiers)


def readings_of(die, frequencies=FREQUENCIES):
    """What the tester reads on a model die: each node over the input pins."""
    pins = die.node(frequencies, 6)
    return {node: die.node(frequencies, node) / pins for node in NODES}


def checked(readings, count=len(FREQUENCIES)):
    """The readings as complex arrays, one value for each frequency, or an error."""
    if not isinstance(readings, dict) or set(readings) != set(NODES):
        raise measure.MeasureError("readings must hold nodes 1 to 5, no more and no less")
    values = {}
    for node in NODES:
        try:
            array = np.asarray(readings[node], dtype=complex)
        except (TypeError, ValueError) as error:
            raise measure.MeasureError(f"node {node}: the readings are not numbers") from error
        if array.shape != (count,):
            raise measure.MeasureError(f"node {node}: {count} readings expected, got shape {array.shape}")
        if not np.all(np.isfinite(array)) or np.any(array == 0):
            raise measure.MeasureError(f"node {node}: a reading is zero or not finite")
        values[node] = array
    return values


def currents(die, readings, integrator, frequencies=FREQUENCIES):
    """Currents into one summing node, in units of the filter resistor, per volt at the pins.

    Every branch carries its driving voltage less the summing node's e_k = v_k / A(s).
    The capacitor and the damping resistor are driven from the opposite output (-v_k).
    """
    s = 2j * math.pi * np.asarray(frequencies)
    voltage = dict(readings)
    voltage[0] = np.ones(len(frequencies))
    output = voltage[integrator]
    error = output / die.amplifiers[integrator - 1].gain(s)
    resistor = die.resistor
    branch_factor = die.branch_factors[integrator - 1]

    branch = resistor * die.branches(s, integrator - 1)
    flows = [branch * (-output - error), -s * resistor * die.summing_capacitance[integrator - 1] * error]

    for node, sign in INPUTS[integrator]:
        # the pins drive the string alone, because the driver's 25 Ohm is outside them
        weight = resistor / (die.input_resistor() - die.driver) if node == 0 else 1.0 / branch_factor
        flows.append(weight * (sign * voltage[node] - error))
    if integrator in DAMPED:
        flows.append((-output - error) / branch_factor)
    return flows


def residual(die, readings, integrator):
    """What is left of the KCL over the sum of the branch currents' magnitudes, at each frequency."""
    flows = currents(die, readings, integrator)
    return np.abs(sum(flows)) / sum(np.abs(flow) for flow in flows)


def own_rc_factor(die, readings, integrator):
    costs = [np.sum(residual(at_rc_factor(die, factor), readings, integrator) ** 2) for factor in RC_FACTORS]
    return float(RC_FACTORS[int(np.argmin(costs))])


def deviation(die, readings):
    """Worst complex error of a reading against the die's own transfer, |reading / expected - 1|."""
    expected = readings_of(die)
    return max(float(np.max(np.abs(readings[node] / expected[node] - 1))) for node in NODES)


def locate(readings, die=None, tolerance=TOLERANCE):
    """Pass or fail the die, and name the integrator at fault when it fails."""
    readings = checked(readings)
    die = die or design()

    # each integrator's own RC factor, then the median so one fault cannot pull it
    own = {k: own_rc_factor(die, readings, k) for k in NODES}
    factor = float(np.median(list(own.values())))
    fitted = at_rc_factor(die, factor)

    worst = deviation(fitted, readings)
    residuals = {k: float(np.max(residual(fitted, readings, k))) for k in NODES}
    passed = worst <= tolerance
    named = None if passed else max(residuals, key=residuals.get)
    return Verdict(passed, factor, worst, own, residuals, named)


def tester_readings(folder):
    """Readings from one run of the taps_tester bench: each tap's pins over tap 6's."""
    pins = {}
    for node in NODES + (6,):
        frequency, values = post.response(folder, f"tap{node}.dat")
        pins[node] = post.at_points(f"tap{node}.dat", frequency, values, FREQUENCIES)
    if np.any(pins[6] == 0):
        raise measure.MeasureError("the input tap reads zero")
    return {node: pins[node] / pins[6] for node in NODES}


def main():
    try:
        verdict = locate(tester_readings(command.run_folder()))
    except measure.MeasureError as error:
        print(f"localisation: {error}", file=sys.stderr)
        return 1
    print(f"rc_factor = {verdict.rc_factor:.6g}")
    print(f"deviation_pct = {100 * verdict.deviation:.6g}")
    for k in NODES:
        print(f"residual{k}_pct = {100 * verdict.residuals[k]:.6g}")
    print(f"named = {verdict.named or 0}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
