"""Nodal model of the OLA Leapfrog filter, its errors, noise and test path.

Each integrator is written in differential quantities: e_k across its summing
nodes and v_k = A_k(s) (e_k + n_k) across its outputs, with n_k the op-amp's
input-referred noise. Every integrator feeds back from the opposite output, so a
capacitor or damping branch carries (-v_k - e_k), a direct input carries
(u - e_k) and a crossed input (-u - e_k). Row k of the system is the sum of the
currents into summing node k.
"""

import math
from dataclasses import dataclass, field

import numpy as np

ELEMENTS = (1.14681, 1.37121, 1.975, 1.37121, 1.14681)
RIPPLE_EDGE_RATIO = 1.1347
BOLTZMANN = 1.380649e-23

# inputs of each summing node as (source integrator, sign); integrators 1 and 5 are damped
INPUTS = {0: [(1, -1)], 1: [(0, 1), (2, -1)], 2: [(1, 1), (3, -1)], 3: [(2, 1), (4, -1)], 4: [(3, 1)]}
DAMPED = (0, 4)

# the built design at tt in signoff's continuous models: one 16 kOhm res_high_po_0p35
# unit, one res_high_po_5p73 unit of lead 1's length and one 20.47 um MIM unit, and
# three MIM units of each integrator's side (blocks deck of the model bench at tt)
RESISTOR_UNIT = 15996.89
LEAD_UNIT = 378.005
MIM_UNIT = 850.369e-15
DESIGN_RESISTOR = RESISTOR_UNIT / 2
DESIGN_CAPACITORS = (2.5511e-12, 3.0537e-12, 4.3967e-12, 3.0537e-12, 2.5511e-12)
DESIGN_SIDES = (20.47, 22.41, 26.92, 22.41, 20.47)
DESIGN_LEADS = (189.0, 158.0, 125.0, 158.0, 189.0)
SUMMING_WIRE = 15e-15

# Every integrating capacitor is 0.675 C_k plus code times 0.0125 C_k, and every branch
# keeps the time constant Rz_k C_k, so the capacitor goes up and its lead down by the
# same factor. Code 26 is C_k.
TRIM_FIXED = 0.675
TRIM_STEP = 0.0125
NOMINAL_CODE = 26
BANK_SWITCH = 30.0
GAIN_SWITCHES = (236.0, 118.0, 59.0, 29.5)
DRIVER = 25.0
ISOLATION = 16.0e3 / 3


# per side at each summing node, from the blocks deck of the model bench at tt on the
# extracted op-amp (signoff sim signoff/ola_leapfrog.toml model --corner tt): each
# op-amp's differential input as a capacitance to ground, one capacitor bank switched
# off, the gain bank at each code and one trim array with every branch off
DESIGN_INPUT_CAPACITANCES = (198.3e-15,) * 5
DESIGN_BANK_CAPACITANCES = (35.38e-15,) * 5
DESIGN_GAIN_CAPACITANCES = (54.66e-15, 64.01e-15, 83.02e-15, 120.8e-15)
DESIGN_TRIM_CAPACITANCES = (19.37e-15,) * 5


class ModelError(ValueError):
    """A parameter of the model is missing or out of its range."""


def code_factor(code):
    """Capacitor multiplier of a trim code, 0.675 + 0.0125 code."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 63:
        raise ModelError(f"trim code {code!r} is not an integer from 0 to 63")
    return (TRIM_FIXED / TRIM_STEP + code) * TRIM_STEP


def counted(name, values, default, count):
    if values is None:
        values = default
    try:
        values = tuple(values)
    except TypeError as error:
        raise ModelError(f"{name} must be {count} values, not {values!r}") from error
    if len(values) != count:
        raise ModelError(f"{name} must be {count} values, not {len(values)}")
    return tuple(nonnegative(name, value) for value in values)


def nonnegative(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise ModelError(f"{name} is not a number: {value!r}") from error
    if not math.isfinite(value) or value < 0:
        raise ModelError(f"{name} must be finite and not negative, not {value!r}")
    return value


def positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise ModelError(f"{name} is not a number: {value!r}") from error
    if not math.isfinite(value) or value <= 0:
        raise ModelError(f"{name} must be positive and finite, not {value!r}")
    return value


@dataclass
class Amplifier:
    """Op-amp as two poles: DC gain, gain-bandwidth and a second pole for the excess phase.

    Input-referred differential noise is white (V^2/Hz) with a 1/f corner.
    """
    dc_gain: float = 1e6
    gbw_hz: float = 1e12
    second_pole_hz: float = math.inf
    noise_white: float = 0.0
    noise_corner_hz: float = 0.0

    def __post_init__(self):
        positive("dc_gain", self.dc_gain)
        positive("gbw_hz", self.gbw_hz)
        if not self.second_pole_hz > 0:
            raise ModelError(f"second_pole_hz must be positive, not {self.second_pole_hz!r}")
        if self.noise_white < 0 or self.noise_corner_hz < 0:
            raise ModelError("noise figures cannot be negative")

    def gain(self, s):
        first = 2 * math.pi * self.gbw_hz / self.dc_gain
        second = 2 * math.pi * self.second_pole_hz
        return self.dc_gain / ((1 + s / first) * (1 + s / second))

    def excess_phase_deg(self, frequency):
        """Phase lag beyond an ideal integrator's at one frequency."""
        lag = -math.degrees(np.angle(self.gain(2j * math.pi * frequency)))
        return lag - 90.0

    def noise(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        return self.noise_white * (1 + self.noise_corner_hz / frequency)

    @classmethod
    def fit(cls, frequency, response, band_hz=10e6, **noise):
        """Two-pole fit of a measured open-loop response: DC gain at the lowest frequency,
        then gain-bandwidth and second pole so that the model meets the response at band_hz."""
        frequency = np.asarray(frequency, dtype=float)
        response = np.asarray(response)
        if frequency.size < 3 or frequency.size != response.size or not np.all(np.isfinite(response)):
            raise ModelError("an open-loop response needs finite values at three frequencies or more")
        if not frequency[0] < band_hz < frequency[-1]:
            raise ModelError(f"the response does not cover {band_hz:g} Hz")
        dc_gain = abs(response[0])
        at_band = np.interp(band_hz, frequency, response.real) + 1j * np.interp(band_hz, frequency, response.imag)
        omega = 2 * math.pi * band_hz
        lag = -np.angle(at_band)
        if lag % (2 * math.pi) < math.pi / 2 - 0.2:
            raise ModelError("the response is not an integrator's near the band")
        second = math.inf
        for _ in range(50):
            first = omega / math.sqrt(max((dc_gain / abs(at_band)) ** 2 / (1 + (omega / second) ** 2) - 1, 1e-12))
            excess = lag - math.atan(omega / first)
            second = omega / math.tan(excess) if excess > 1e-6 else math.inf
        return cls(dc_gain=dc_gain, gbw_hz=dc_gain * first / (2 * math.pi), second_pole_hz=second / (2 * math.pi),
                   **noise)

    @classmethod
    def fit_noise(cls, frequency, density, white_hz=2e6, low_hz=10e3):
        """White level and 1/f corner of an input-referred noise density (V/sqrt(Hz))."""
        frequency = np.asarray(frequency, dtype=float)
        power = np.asarray(density, dtype=float) ** 2
        if frequency.size < 3 or not frequency[0] <= low_hz < white_hz <= frequency[-1] or np.any(power <= 0):
            raise ModelError(f"the noise density must cover {low_hz:g} to {white_hz:g} Hz with positive values")
        white = float(np.interp(white_hz, frequency, power))
        low = float(np.interp(low_hz, frequency, power))
        return {"noise_white": white, "noise_corner_hz": max(low / white - 1, 0.0) * low_hz}


# the five op-amps in place at tt as the model bench fits them on the extracted
# op-amp (signoff sim signoff/ola_leapfrog.toml model --corner tt, at commit 28cc3dc)
DESIGN_AMPLIFIERS = (
    Amplifier(dc_gain=12948, gbw_hz=3.4659e+08, second_pole_hz=2.7988e+08, noise_white=4.243e-17,
              noise_corner_hz=1.537e+05),
    Amplifier(dc_gain=12948, gbw_hz=3.4646e+08, second_pole_hz=2.4082e+08, noise_white=4.243e-17,
              noise_corner_hz=1.537e+05),
    Amplifier(dc_gain=12948, gbw_hz=3.4613e+08, second_pole_hz=1.7542e+08, noise_white=4.243e-17,
              noise_corner_hz=1.537e+05),
    Amplifier(dc_gain=12948, gbw_hz=3.4646e+08, second_pole_hz=2.4082e+08, noise_white=4.243e-17,
              noise_corner_hz=1.537e+05),
    Amplifier(dc_gain=10249, gbw_hz=3.4019e+08, second_pole_hz=2.1498e+08, noise_white=4.243e-17,
              noise_corner_hz=1.537e+05),
)


@dataclass
class Filter:
    resistor: float = 8e3
    f3db: float = 9.84e6
    capacitors: tuple = field(default=None)
    lead: tuple = (0.0,) * 5
    bank_lead: tuple = field(default=None)
    summing_capacitance: tuple = (0.0,) * 5
    dc_gain: float = 1e6
    gbw_hz: float = 1e12
    amplifiers: tuple = field(default=None)
    branch_factors: tuple = (1.0,) * 5
    gain_code: int = 0
    string: float = field(default=None)
    driver: float = DRIVER
    double: bool = False
    temperature: float = 27.0

    def __post_init__(self):
        positive("resistor", self.resistor)
        if self.capacitors is None:
            omega = 2 * math.pi * positive("f3db", self.f3db) / RIPPLE_EDGE_RATIO
            self.capacitors = tuple(g / (omega * self.resistor) for g in ELEMENTS)
        if len(self.capacitors) != 5 or len(self.lead) != 5:
            raise ModelError("five capacitors and five lead resistors are needed")
        for index, value in enumerate(self.capacitors):
            positive(f"capacitor {index + 1}", value)
        if any(value < 0 for value in self.lead):
            raise ModelError("a lead resistor cannot be negative")
        if np.ndim(self.summing_capacitance) == 0:
            self.summing_capacitance = (self.summing_capacitance,) * 5
        self.summing_capacitance = tuple(nonnegative(f"summing capacitance {index + 1}", value)
                                         for index, value in enumerate(self.summing_capacitance))
        if len(self.summing_capacitance) != 5:
            raise ModelError("five summing-node capacitances are needed")
        if self.bank_lead is None:
            self.bank_lead = tuple(self.lead)
        if self.amplifiers is None:
            self.amplifiers = (Amplifier(dc_gain=self.dc_gain, gbw_hz=self.gbw_hz),) * 5
        if len(self.branch_factors) != 5:
            raise ModelError("five branch factors are needed")
        for index, value in enumerate(self.branch_factors):
            positive(f"branch factor {index + 1}", value)
        if len(self.amplifiers) != 5:
            raise ModelError("five amplifiers are needed")
        if self.gain_code not in (0, 1, 2, 3):
            raise ModelError(f"gain code {self.gain_code!r} is not 0 to 3")

    @classmethod
    def at(cls, resistor_factor=1.0, capacitor_factor=1.0, lead_factor=1.0, amplifiers=None, gain_code=0,
           double=False, temperature=27.0, switch_factor=1.0, strings=None, input_capacitances=None,
           bank_capacitances=None, gain_capacitances=None, bank_switches=None, trim_capacitances=None,
           code=NOMINAL_CODE):
        """The built filter with its filter resistors, lead resistors and capacitors each moved by their own factor.

        strings, when given, are the four codes' input strings with their switches as measured,
        in place of the design's string moved by the resistor factor. The summing-node
        capacitances and the bank switches default to the design's at tt. code is the trim
        code of every capacitor and its bank.
        """
        resistor_factor = positive("resistor_factor", resistor_factor)
        capacitor_factor = positive("capacitor_factor", capacitor_factor)
        lead_factor = positive("lead_factor", lead_factor)
        switch_factor = positive("switch_factor", switch_factor)
        trim = code_factor(code)
        if gain_code not in (0, 1, 2, 3):
            raise ModelError(f"gain code {gain_code!r} is not 0 to 3")
        if strings is None:
            string = (DESIGN_RESISTOR / 2 ** (gain_code + 1) - GAIN_SWITCHES[gain_code] - DRIVER) * resistor_factor \
                + GAIN_SWITCHES[gain_code] * switch_factor
        elif len(strings) == 4:
            string = positive(f"string of code {gain_code}", strings[gain_code])
        else:
            raise ModelError("four input strings are needed, one for each gain code")

        # summing nodes
        inputs = counted("input capacitances", input_capacitances, DESIGN_INPUT_CAPACITANCES, 5)
        banks = counted("bank capacitances", bank_capacitances, DESIGN_BANK_CAPACITANCES, 5)
        gains = counted("gain bank capacitances", gain_capacitances, DESIGN_GAIN_CAPACITANCES, 4)
        trims = counted("trim array capacitances", trim_capacitances, DESIGN_TRIM_CAPACITANCES, 5)
        # The switched-off bank's capacitance stays when the bank is on, because most of it is
        # the switch's own junction and overlap on the summing node. The same holds for the
        # integrator's trim array, taken with every branch off.
        summing = [SUMMING_WIRE + inputs[k] + banks[k] + trims[k] for k in range(5)]
        summing[0] += gains[gain_code]

        if bank_switches is None:
            switches = (BANK_SWITCH * switch_factor,) * 5
        else:
            switches = tuple(positive(f"bank switch {k + 1}", value)
                             for k, value in enumerate(counted("bank switches", bank_switches, None, 5)))
        return cls(resistor=DESIGN_RESISTOR * resistor_factor,
                   capacitors=tuple(value * capacitor_factor * trim for value in DESIGN_CAPACITORS),
                   lead=tuple(value * lead_factor / trim for value in DESIGN_LEADS),
                   bank_lead=tuple(((value - BANK_SWITCH) * lead_factor + switch) / trim
                                   for value, switch in zip(DESIGN_LEADS, switches)),
                   summing_capacitance=tuple(summing), amplifiers=amplifiers, gain_code=gain_code,
                   string=string, double=double, temperature=temperature)

    def input_resistor(self):
        """String plus switch plus the driver, per side: R / 2^(code+1) at the design values."""
        if self.string is None:
            return self.resistor / 2 ** (self.gain_code + 1)
        return self.string + self.driver

    def branches(self, s, k):
        """Admittance of integrator k's capacitor branches, one or two copies, per side."""
        single = 1 / (self.lead[k] + 1 / (s * self.capacitors[k]))
        if not self.double:
            return single
        return single + 1 / (self.bank_lead[k] + 1 / (s * self.capacitors[k]))

    def system(self, s):
        """M_e and M_v with M_e e + M_v v = sources, and the input's conductance."""
        on_summing = np.zeros((5, 5), dtype=complex)
        on_outputs = np.zeros((5, 5), dtype=complex)
        for k in range(5):
            conductance = 1 / (self.resistor * self.branch_factors[k])
            branch = self.branches(s, k)
            on_summing[k, k] -= branch + s * self.summing_capacitance[k]
            on_outputs[k, k] -= branch
            for j, sign in INPUTS[k]:
                on_summing[k, k] -= conductance
                on_outputs[k, j] += sign * conductance
            if k in DAMPED:
                on_summing[k, k] -= conductance
                on_outputs[k, k] -= conductance
        input_conductance = 1 / self.input_resistor()
        on_summing[0, 0] -= input_conductance
        return on_summing, on_outputs, input_conductance

    def transfers(self, frequency, noise=True):
        """Outputs v_1..v_5 per volt at the source, and per unit of each noise input.

        Returns (signal, currents, amplifier_inputs): signal has shape (5,), currents[k]
        the outputs per ampere injected into summing node k, amplifier_inputs[k] the
        outputs per volt at op-amp k's input.
        """
        s = 2j * math.pi * frequency
        gains = np.array([amplifier.gain(s) for amplifier in self.amplifiers])
        on_summing, on_outputs, input_conductance = self.system(s)
        matrix = on_summing + on_outputs * gains[np.newaxis, :]
        source = np.zeros(5, dtype=complex)
        source[0] = -input_conductance
        errors = np.linalg.solve(matrix, source)
        signal = gains * errors
        if not noise:
            return signal, None, None
        # an injected current i into node k: M e = -i at row k
        current_errors = np.linalg.solve(matrix, -np.eye(5, dtype=complex))
        currents = (gains[:, np.newaxis] * current_errors).T
        # op-amp noise n: M e = -M_v A n, v = A (e + n)
        noise_errors = np.linalg.solve(matrix, -on_outputs * gains[np.newaxis, :])
        amplifier_inputs = (gains[:, np.newaxis] * (noise_errors + np.eye(5))).T
        return signal, currents, amplifier_inputs

    def solve(self, frequency):
        """Differential outputs v_1..v_5 per volt of differential drive at the source."""
        return self.transfers(frequency, noise=False)[0]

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

    def noise_sources(self, frequency):
        """Output noise density (V^2/Hz) of each source, by name, at one frequency.

        Each side's resistor makes 4kT/R of current noise, so a differential branch
        injects 2 * 4kT/R into its summing node. A lead resistor's voltage noise reaches
        the node through its own capacitor branch.
        """
        four_kt = 4 * BOLTZMANN * (self.temperature + 273.15)
        s = 2j * math.pi * frequency
        _, currents, amplifier_inputs = self.transfers(frequency)
        parts = {}
        for k in range(5):
            count = len(INPUTS[k]) + (k in DAMPED)
            resistor = self.resistor * self.branch_factors[k]
            parts[f"resistors {k + 1}"] = count * 2 * four_kt / resistor * abs(currents[k][4]) ** 2
            leads = 2 * four_kt * self.lead[k] * abs(1 / (self.lead[k] + 1 / (s * self.capacitors[k]))) ** 2
            if self.double:
                leads += 2 * four_kt * self.bank_lead[k] * \
                    abs(1 / (self.bank_lead[k] + 1 / (s * self.capacitors[k]))) ** 2
            parts[f"lead {k + 1}"] = leads * abs(currents[k][4]) ** 2
            parts[f"op-amp {k + 1}"] = float(self.amplifiers[k].noise(frequency)) * abs(amplifier_inputs[k][4]) ** 2
        parts["input string"] = 2 * four_kt / self.input_resistor() * abs(currents[0][4]) ** 2
        return parts

    def output_noise(self, low_hz=10e3, high_hz=10e6, points=400):
        """Integrated output noise (V rms) and each source's share of the power."""
        frequency = np.logspace(math.log10(low_hz), math.log10(high_hz), points)
        densities = [self.noise_sources(f) for f in frequency]
        names = list(densities[0])
        powers = {name: float(np.trapezoid([d[name] for d in densities], frequency)) for name in names}
        total = sum(powers.values())
        if total <= 0:
            raise ModelError("the model has no noise source")
        return math.sqrt(total), {name: power / total for name, power in powers.items()}

    def dynamic_range_db(self, swing_vpp=0.8, low_hz=10e3, high_hz=10e6):
        noise, _ = self.output_noise(low_hz, high_hz)
        return 20 * math.log10(swing_vpp / 2 / math.sqrt(2) / noise)


def pins_correction_db(gain_code, resistor=8e3, driver=DRIVER):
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
    isolation: float = ISOLATION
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
