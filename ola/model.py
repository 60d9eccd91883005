"""Nodal model of the OLA Leapfrog filter and its test path.

Each integrator is written in differential quantities: e_k across its summing
nodes and v_k = A(s) e_k across its outputs. Every integrator feeds back from the
opposite output, so a capacitor or damping branch carries (-v_k - e_k), a direct
input carries (u - e_k) and a crossed input (-u - e_k).
"""

import math
from dataclasses import dataclass, field

import numpy as np

ELEMENTS = (1.14681, 1.37121, 1.975, 1.37121, 1.14681)
RIPPLE_EDGE_RATIO = 1.1347


@dataclass
class Filter:
    resistor: float = 8e3
    f3db: float = 9.84e6
    capacitors: tuple = field(default=None)
    lead: tuple = (0.0,) * 5
    input_capacitance: float = 0.0
    dc_gain: float = 1e6
    gbw_hz: float = 1e12
    gain_code: int = 0
    driver: float = 25.0
    double: bool = False

    def __post_init__(self):
        if self.capacitors is None:
            omega = 2 * math.pi * self.f3db / RIPPLE_EDGE_RATIO
            self.capacitors = tuple(g / (omega * self.resistor) for g in ELEMENTS)

    def amplifier(self, s):
        unity = 2 * math.pi * self.gbw_hz
        return unity / (s + unity / self.dc_gain)

    def input_resistor(self):
        # string plus switch plus the driver's 25 Ohm per side is R / 2^(code+1)
        return self.resistor / 2 ** (self.gain_code + 1)

    def solve(self, frequency):
        """Differential outputs v_1..v_5 per volt of differential drive at the source."""
        s = 2j * math.pi * frequency
        gain = self.amplifier(s)
        conductance = 1 / self.resistor
        copies = 2 if self.double else 1
        matrix = np.zeros((5, 5), dtype=complex)
        source = np.zeros(5, dtype=complex)

        # coefficient of e_j in the KCL of summing node k, with v_j = A e_j
        def output(k, j, weight):
            matrix[k, j] += weight * gain

        for k in range(5):
            branch = copies / (self.lead[k] + 1 / (s * self.capacitors[k]))
            matrix[k, k] -= branch + s * self.input_capacitance
            output(k, k, -branch)
            inputs = {0: [(1, -1)], 1: [(0, 1), (2, -1)], 2: [(1, 1), (3, -1)],
                      3: [(2, 1), (4, -1)], 4: [(3, 1)]}[k]
            for j, sign in inputs:
                matrix[k, k] -= conductance
                output(k, j, sign * conductance)
            if k in (0, 4):
                matrix[k, k] -= conductance
                output(k, k, -conductance)
        input_conductance = 1 / self.input_resistor()
        matrix[0, 0] -= input_conductance
        source[0] = -input_conductance
        errors = np.linalg.solve(matrix, source)
        return gain * errors

    def response(self, frequency):
        return np.array([self.solve(f)[4] for f in np.atleast_1d(frequency)])

    def node(self, frequency, index):
        """Transfer to integrator index (1 to 5), or to the input pins for index 6."""
        values = []
        for f in np.atleast_1d(frequency):
            if index == 6:
                values.append(self.input_pins(f))
            else:
                values.append(self.solve(f)[index - 1])
        return np.array(values)

    def input_pins(self, frequency):
        # the pins sit behind the driver's resistance, loaded by the string into virtual ground
        string = self.input_resistor() - self.driver
        return string / (string + self.driver)


def pins_correction_db(gain_code, resistor=8e3, driver=25.0):
    """How far the gain referred to the input pins reads above the gain from the source, for one code."""
    total = resistor / 2 ** (gain_code + 1)
    string = total - driver
    if string <= 0:
        raise ValueError("the string must be longer than the driver's resistance")
    return 20 * math.log10(total / string)


def ideal_filter(**settings):
    """The leapfrog with op-amps of 1e6 gain and 1 THz bandwidth, for reference figures."""
    return Filter(**settings)


@dataclass
class TestPath:
    isolation: float = 5.33e3
    gate: float = 0.12e3
    pin: float = 10e-12
    bus: float = 0.3e-12

    def transfer(self, frequency):
        s = 2j * math.pi * np.atleast_1d(frequency)
        return 1 / (1 + s * (self.isolation + self.gate) * (self.pin + self.bus))


def test_pin_transfer(frequency, index, filter_model=None, path=None):
    """Datasheet transfer from the differential source to the test pins for one bus node."""
    filter_model = filter_model or ideal_filter()
    path = path or TestPath()
    return filter_model.node(frequency, index) * path.transfer(frequency)
