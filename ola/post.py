"""Print the figures of one bench from the data its deck wrote in $SIGNOFF_DIR."""

import math
import os
import sys

import numpy as np

from ola import measure, model, tune
from ola.command import post_main

COMPLEX = ["real(h)", "imag(h)"]


def response(folder, name):
    table = measure.read_table(os.path.join(folder, name), ["frequency"] + COMPLEX)
    return table["frequency"], table["real(h)"] + 1j * table["imag(h)"]


def figures_response(folder):
    frequency, values = response(folder, "response.dat")
    return measure.response_figures(frequency, values)


def figures_gains(folder):
    gains = []
    for code in range(4):
        _, values = response(folder, f"gain{code}.dat")
        if values.size != 1:
            raise measure.MeasureError(f"gain{code}.dat should hold one point")
        gains.append(20 * math.log10(abs(values[0])))
    figures = {f"gain{code}_db": gain for code, gain in enumerate(gains)}
    figures["step_error_db"] = measure.step_error(gains)
    return figures


def figures_gains_bus(folder):
    """Gain steps read through the bus: node 5 over node 6 at each code, less the pins-referred correction."""
    corrected, raw = [], []
    for code in range(4):
        readings = []
        for node in (5, 6):
            _, values = response(folder, f"bus{code}_{node}.dat")
            if values.size != 1 or values[0] == 0:
                raise measure.MeasureError(f"bus{code}_{node}.dat should hold one nonzero point")
            readings.append(values[0])
        pins_db = 20 * math.log10(abs(readings[0] / readings[1]))
        raw.append(pins_db)
        corrected.append(pins_db - model.pins_correction_db(code))
    figures = {f"gain{code}_bus_db": gain for code, gain in enumerate(corrected)}
    figures["raw_step_error_db"] = measure.step_error(raw)
    figures["step_error_db"] = measure.step_error(corrected)
    return figures


def figures_noise(folder):
    table = measure.read_table(os.path.join(folder, "noise.dat"), ["frequency", "onoise_spectrum"])
    return measure.dynamic_range(table["frequency"], table["onoise_spectrum"])


def figures_im3(folder, tone_mv=200.0):
    table = measure.read_table(os.path.join(folder, "im3.dat"), ["time", "out"])
    figures = measure.intermodulation(table["time"], table["out"])
    figures["tone_error_pct"] = 100 * max(abs(figures[name] / tone_mv - 1) for name in ("low_tone_mv", "high_tone_mv"))
    return figures


def figures_bus(folder):
    frequency, reference = response(folder, "bus0.dat")
    reference_db = 20 * np.log10(np.abs(reference))
    shift = 0.0
    for node in range(1, 7):
        other_frequency, values = response(folder, f"bus{node}.dat")
        if other_frequency.size != frequency.size or np.any(other_frequency != frequency):
            raise measure.MeasureError(f"bus{node}.dat has another sweep")
        shift = max(shift, float(np.max(np.abs(20 * np.log10(np.abs(values)) - reference_db))))
    return {"gain_shift_db": shift}


def figures_function(folder, window=2e-6):
    """Tone gains over the last window of the record: 2 us holds whole periods of 2 and 7 MHz, as does 1 us."""
    table = measure.read_table(os.path.join(folder, "function.dat"), ["time", "drive", "out", "test"])
    tones = [2e6, 7e6]
    drive = measure.tone_amplitudes(table["time"], table["drive"], tones, window)
    out = measure.tone_amplitudes(table["time"], table["out"], tones, window)
    test = measure.tone_amplitudes(table["time"], table["test"], tones[:1], window)
    if min(drive) <= 0:
        raise measure.MeasureError("no drive tone")
    return {
        "gain_db": 20 * math.log10(out[0] / drive[0]),
        "gain7_db": 20 * math.log10(out[1] / drive[1]),
        "bus_db": 20 * math.log10(max(test[0], 1e-12) / drive[0]),
    }


def figures_tuned_function(folder):
    """The function figures and what the tuning run before the tones left: tune_done and the code."""
    figures = figures_function(folder, window=1e-6)
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise measure.MeasureError("SIGNOFF_VDD is not set to a number") from error
    bits = [f"v(xdut.code{bit})" for bit in range(5, -1, -1)]
    table = measure.read_table(os.path.join(folder, "tuning.dat"), ["time", "v(tune_done)"] + bits)
    code = 0
    for name in bits:
        code = 2 * code + tune.logic_level(table[name][-1], supply)
    figures["code"] = code
    figures["tune_done"] = tune.logic_level(table["v(tune_done)"][-1], supply)
    return figures


def ramp_end(time, supply):
    """First time at which the supply reaches its final value."""
    final = supply[-1]
    if final <= 0 or supply[0] >= 0.5 * final:
        raise measure.MeasureError("the supply does not ramp up from 0 V")
    return float(time[np.argmax(supply >= final * (1 - 1e-6))])


def figures_testmode(folder):
    table = measure.read_table(os.path.join(folder, "testmode.dat"), ["time", "supply", "drive", "out", "test"])
    window = 2e-6
    # the tester loads its word from 4 us after the ramp, and the tone windows end 4 us and 8 us after it
    ready = ramp_end(table["time"], table["supply"])
    amplitude = lambda name, end: measure.tone_amplitudes(table["time"], table[name], [1e6], window, end)[0]
    before = amplitude("out", ready + 4e-6) / amplitude("drive", ready + 4e-6)
    after = amplitude("out", ready + 8e-6) / amplitude("drive", ready + 8e-6)
    test = amplitude("test", ready + 8e-6) / amplitude("drive", ready + 8e-6)
    idle = amplitude("test", ready + 4e-6) / amplitude("drive", ready + 4e-6)
    predicted = abs(model.test_pin_transfer([1e6], 3, model.ideal_filter(gain_code=1))[0])
    return {
        "main_step_db": 20 * math.log10(after / before),
        "test_db": 20 * math.log10(test),
        "test_error_db": abs(20 * math.log10(test / predicted)),
        "idle_test_db": 20 * math.log10(max(idle, 1e-12)),
    }


def at_points(name, frequency, values, frequencies):
    """Values of a sweep at the given frequencies, which must be points of it."""
    indices = [int(np.argmin(abs(frequency - f))) for f in frequencies]
    for f, index in zip(frequencies, indices):
        if abs(frequency[index] / f - 1) > 1e-3:
            raise measure.MeasureError(f"{name} has no point at {f:g} Hz")
    return values[indices]


def tap_sweeps(folder):
    """Node transfers read at the nodes, and each node's test-pin reading, over one sweep."""
    columns = [f"{part}(n{node})" for node in range(1, 7) for part in ("real", "imag")]
    direct = measure.read_table(os.path.join(folder, "direct.dat"), ["frequency"] + columns)
    frequency = direct["frequency"]
    nodes = {node: direct[f"real(n{node})"] + 1j * direct[f"imag(n{node})"] for node in range(1, 7)}
    pins = {}
    for node in range(1, 7):
        tap_frequency, pins[node] = response(folder, f"tap{node}.dat")
        if tap_frequency.size != frequency.size or np.any(np.abs(tap_frequency / frequency - 1) > 1e-9):
            raise measure.MeasureError(f"tap{node}.dat has another sweep than direct.dat")
    return frequency, nodes, pins


def figures_taps(folder):
    frequencies = [100e3, 1e6]
    frequency, nodes, pins = tap_sweeps(folder)
    node_transfer = {node: at_points("direct.dat", frequency, nodes[node], frequencies) for node in range(1, 7)}
    measured = {node: at_points(f"tap{node}.dat", frequency, pins[node], frequencies) for node in range(1, 7)}

    figures = {}
    tap_error = ratio_error = 0.0
    reference = model.ideal_filter()
    for node in range(1, 7):
        predicted = model.test_pin_transfer(frequencies, node, reference)
        for index in range(2):
            tap_error = max(tap_error, abs(20 * math.log10(abs(measured[node][index] / predicted[index]))))
            if node != 6:
                ratio = measured[node][index] / measured[6][index]
                truth = node_transfer[node][index] / node_transfer[6][index]
                ratio_error = max(ratio_error, abs(20 * math.log10(abs(ratio / truth))))
        figures[f"tap{node}_1mhz_db"] = 20 * math.log10(abs(measured[node][1]))
    figures["tap_error_db"] = tap_error
    figures["ratio_error_db"] = ratio_error
    return figures


def figures_taps_edge(folder, edge_share=0.88):
    """Each node's reading over the input tap's at the band edge, against the node's own transfer."""
    frequency, nodes, pins = tap_sweeps(folder)
    f3db = measure.corner_frequency(frequency, 20 * np.log10(np.abs(nodes[5])))
    edge = edge_share * f3db
    figures = {"edge_mhz": edge / 1e6}
    worst = 0.0
    for node in range(1, 6):
        error_db = 20 * np.log10(np.abs((pins[node] / pins[6]) / (nodes[node] / nodes[6])))
        error = measure.gain_at(frequency, error_db, edge)
        figures[f"edge_ratio{node}_db"] = error
        worst = max(worst, abs(error))
    figures["edge_ratio_error_db"] = worst
    return figures


FIGURES = {
    "response": figures_response,
    "gains": figures_gains,
    "gains_bus": figures_gains_bus,
    "noise": figures_noise,
    "im3": figures_im3,
    "bus": figures_bus,
    "function": figures_tuned_function,
    "recovery": figures_function,
    "testmode": figures_testmode,
    "taps": figures_taps,
    "taps_edge": figures_taps_edge,
}


def main(arguments):
    return post_main("post", FIGURES, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
