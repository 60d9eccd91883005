"""Figures of the OLA Leapfrog benches, computed from the data each deck writes."""

import math

import numpy as np


class MeasureError(RuntimeError):
    """A figure could not be computed from the data given."""


def read_table(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise MeasureError(f"{path} holds no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} has a line that is not numbers") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path} has ragged columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    table = {}
    for name in columns:
        if name not in header:
            raise MeasureError(f"{path} has no column {name}")
        table[name] = data[:, header.index(name)]
    return table


def _check_sweep(frequency, values):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values)
    if frequency.size < 3 or frequency.size != values.size:
        raise MeasureError("a sweep needs three or more points and one value for each")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("sweep frequencies must rise")
    return frequency, values


def gain_at(frequency, gain_db, at):
    """Gain in dB at one frequency, interpolated on a log axis."""
    frequency, gain_db = _check_sweep(frequency, gain_db)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz is outside the sweep")
    return float(np.interp(math.log10(at), np.log10(frequency), gain_db))


def corner_frequency(frequency, gain_db, reference_hz=100e3, drop_db=3.0):
    """First frequency above the reference where the gain falls drop_db below it."""
    frequency, gain_db = _check_sweep(frequency, gain_db)
    reference = gain_at(frequency, gain_db, reference_hz)
    target = reference - drop_db
    start = np.searchsorted(frequency, reference_hz)
    for index in range(max(start, 1), frequency.size):
        if gain_db[index] < target <= gain_db[index - 1]:
            low, high = math.log10(frequency[index - 1]), math.log10(frequency[index])
            share = (gain_db[index - 1] - target) / (gain_db[index - 1] - gain_db[index])
            return 10 ** (low + share * (high - low))
    raise MeasureError(f"the gain never falls {drop_db} dB below its value at {reference_hz:g} Hz")


def ripple(frequency, gain_db, low_hz, high_hz):
    """Peak-to-peak gain variation in dB between two frequencies."""
    frequency, gain_db = _check_sweep(frequency, gain_db)
    if high_hz <= low_hz:
        raise MeasureError("the ripple band is empty")
    inside = (frequency > low_hz) & (frequency < high_hz)
    points = np.concatenate(([gain_at(frequency, gain_db, low_hz), gain_at(frequency, gain_db, high_hz)],
                             gain_db[inside]))
    return float(points.max() - points.min())


def response_figures(frequency, response, reference_hz=100e3, edge_share=0.88, stop_hz=25e6):
    """Corner, ripple and rejection of a complex low-pass response."""
    gain_db = 20 * np.log10(np.abs(np.asarray(response)))
    f3db = corner_frequency(frequency, gain_db, reference_hz)
    return {
        "f3db_mhz": f3db / 1e6,
        "ripple_db": ripple(frequency, gain_db, reference_hz, edge_share * f3db),
        "rejection_db": gain_at(frequency, gain_db, reference_hz) - gain_at(frequency, gain_db, stop_hz),
        "gain_db": gain_at(frequency, gain_db, reference_hz),
    }


def tone_amplitudes(time, signal, frequencies, window_s, end_s=None):
    """Peak amplitude of each tone over a window ending at end_s (default: the end), by a DFT at each frequency."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 16 or time.size != signal.size or np.any(np.diff(time) <= 0):
        raise MeasureError("a transient needs rising times and one value for each")
    end_s = time[-1] if end_s is None else end_s
    if end_s > time[-1] * (1 + 1e-9) or end_s - window_s < time[0]:
        raise MeasureError("the analysis window is not inside the transient")
    for frequency in frequencies:
        cycles = frequency * window_s
        if abs(cycles - round(cycles)) > 1e-6:
            raise MeasureError(f"{frequency:g} Hz has no whole number of cycles in the window")
    count = 4096
    while count < 8 * window_s * max(frequencies):
        count *= 2
    uniform = end_s - window_s + np.arange(count) * (window_s / count)
    samples = np.interp(uniform, time, signal)
    samples = samples - samples.mean()
    amplitudes = []
    for frequency in frequencies:
        phase = np.exp(-2j * np.pi * frequency * uniform)
        amplitudes.append(2 * abs(np.dot(samples, phase)) / count)
    return amplitudes


def intermodulation(time, signal, tones=(4e6, 5e6), window_s=2e-6):
    """Larger third-order product (2f1-f2 or 2f2-f1) against the mean tone, in dBc."""
    low, high = tones
    products = (2 * low - high, 2 * high - low)
    amplitudes = tone_amplitudes(time, signal, list(tones) + list(products), window_s)
    tone = 0.5 * (amplitudes[0] + amplitudes[1])
    if tone <= 0:
        raise MeasureError("no tone at the output")
    worst = max(amplitudes[2], amplitudes[3], 1e-15)
    return {
        "im3_dbc": 20 * math.log10(worst / tone),
        "tone_mv": 1e3 * tone,
        "low_tone_mv": 1e3 * amplitudes[0],
        "high_tone_mv": 1e3 * amplitudes[1],
    }


def integrated_noise(frequency, density, low_hz, high_hz):
    """RMS noise in V from a density in V/rtHz, integrated from low_hz to high_hz."""
    frequency, density = _check_sweep(frequency, density)
    if frequency[0] > low_hz * 1.0001 or frequency[-1] < high_hz * 0.9999:
        raise MeasureError("the noise sweep does not span the band")
    grid = np.logspace(math.log10(low_hz), math.log10(high_hz), 4001)
    power = np.interp(np.log10(grid), np.log10(frequency), np.asarray(density, dtype=float) ** 2)
    return math.sqrt(np.trapezoid(power, grid))


def dynamic_range(frequency, density, swing_vpp=0.8, low_hz=10e3, high_hz=10e6):
    """Full-scale sine (differential peak-to-peak) against integrated output noise, in dB."""
    noise = integrated_noise(frequency, density, low_hz, high_hz)
    if noise <= 0:
        raise MeasureError("the output noise is zero")
    signal = swing_vpp / 2 / math.sqrt(2)
    return {"dr_db": 20 * math.log10(signal / noise), "noise_uv": 1e6 * noise}


def step_error(gains_db, step_db=6.0):
    """Largest distance of a gain step from step_db, gains listed in code order."""
    gains_db = [float(gain) for gain in gains_db]
    if len(gains_db) < 2:
        raise MeasureError("a gain step needs two codes or more")
    return max(abs((high - low) - step_db) for low, high in zip(gains_db, gains_db[1:]))


def tian_loop_gain(v_voltage, i_voltage, v_current, i_current):
    """Loop gain from Tian's two injections at one break point.

    The probe voltage source runs from the driving node (its + end) to the loaded
    node, and the probe current source feeds the loaded node. v_voltage and
    i_voltage are the loaded node's voltage and the probe source's current (+ end
    to - end) with the voltage source driven, v_current and i_current the same
    with the current source driven.
    """
    v_voltage, i_voltage = np.asarray(v_voltage), np.asarray(i_voltage)
    v_current, i_current = np.asarray(v_current), np.asarray(i_current)
    ratio = 2 * (i_voltage * v_current - v_voltage * i_current) - v_voltage - i_current
    return ratio / (1.0 - ratio)


def phase_margins(frequency, loop_gain):
    """Phase margin in degrees at every downward unity crossing of a loop gain.

    The phase is unwrapped from the lowest frequency, so a loop whose phase runs
    past -180 degrees at its crossing has a negative margin.
    """
    frequency, loop_gain = _check_sweep(frequency, loop_gain)
    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    margins = []
    for index in range(1, frequency.size):
        if magnitude[index - 1] >= 1.0 > magnitude[index]:
            low, high = math.log10(magnitude[index - 1]), math.log10(magnitude[index])
            share = low / (low - high)
            at = phase[index - 1] + share * (phase[index] - phase[index - 1])
            margin = 180.0 + at
            if margin > 180.0:
                margin = 360.0 - margin
            crossing = 10 ** (math.log10(frequency[index - 1]) + share *
                              (math.log10(frequency[index]) - math.log10(frequency[index - 1])))
            margins.append((crossing, margin))
    if not margins:
        raise MeasureError("the loop gain never crosses unity")
    return margins


def phase_margin(frequency, loop_gain):
    """Smallest phase margin over the downward unity crossings, and its frequency."""
    crossing, margin = min(phase_margins(frequency, loop_gain), key=lambda item: item[1])
    return margin, crossing
