"""Known answers for the bench figures."""

import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from ola import measure

CASES = os.path.join(os.path.dirname(__file__), "cases")


def chebyshev(frequency, passband_hz, ripple_db=0.1, order=5):
    epsilon = math.sqrt(10 ** (ripple_db / 10) - 1)
    alpha = math.asinh(1 / epsilon) / order
    poles = [complex(-math.sinh(alpha) * math.sin(theta), math.cosh(alpha) * math.cos(theta))
             for theta in ((2 * k - 1) * math.pi / (2 * order) for k in range(1, order + 1))]
    s = 1j * np.asarray(frequency) / passband_hz
    response = np.ones_like(s)
    for pole in poles:
        response = response * (-pole) / (s - pole)
    return response


def one_pole(frequency, corner_hz):
    return 1 / (1 + 1j * np.asarray(frequency) / corner_hz)


SWEEP = np.logspace(5, 8, 601)


# corner, ripple, rejection

def test_one_pole_corner():
    figures = measure.response_figures(SWEEP, one_pole(SWEEP, 10e6))
    # -3 dB of a single pole is at 1.0 times its corner (the exact drop is 3.01 dB)
    assert figures["f3db_mhz"] == pytest.approx(9.977, rel=2e-3)


def test_chebyshev_figures():
    passband = 9.84e6 / 1.1347
    figures = measure.response_figures(SWEEP, chebyshev(SWEEP, passband))
    assert figures["f3db_mhz"] == pytest.approx(9.84, rel=2e-3)
    assert figures["ripple_db"] == pytest.approx(0.1, abs=0.005)
    expected = -20 * math.log10(abs(chebyshev([25e6], passband)[0]))
    assert figures["rejection_db"] == pytest.approx(expected, abs=0.05)
    assert 45 < figures["rejection_db"] < 60


def test_corner_scales_with_frequency():
    low = measure.response_figures(SWEEP, chebyshev(SWEEP, 4e6))["f3db_mhz"]
    high = measure.response_figures(SWEEP, chebyshev(SWEEP, 8e6))["f3db_mhz"]
    assert high / low == pytest.approx(2.0, rel=2e-3)


def test_gain_offset_does_not_move_corner():
    response = 2.0 * chebyshev(SWEEP, 8e6)
    figures = measure.response_figures(SWEEP, response)
    assert figures["gain_db"] == pytest.approx(6.02, abs=0.01)
    assert figures["f3db_mhz"] == pytest.approx(8e6 * 1.1347 / 1e6, rel=2e-3)


def test_no_corner_fails():
    with pytest.raises(measure.MeasureError):
        measure.response_figures(SWEEP, np.ones_like(SWEEP))


def test_falling_sweep_fails():
    with pytest.raises(measure.MeasureError):
        measure.response_figures(SWEEP[::-1], one_pole(SWEEP[::-1], 10e6))


# intermodulation

def two_tone(product_low, product_high, tone=0.2):
    time = np.linspace(0, 4e-6, 16001)
    signal = tone * (np.sin(2 * np.pi * 4e6 * time) + np.sin(2 * np.pi * 5e6 * time + 0.3))
    signal += tone * 10 ** (product_low / 20) * np.sin(2 * np.pi * 3e6 * time + 1.0)
    signal += tone * 10 ** (product_high / 20) * np.sin(2 * np.pi * 6e6 * time + 2.0)
    return time, signal + 0.65


def test_im3_low_product_larger():
    figures = measure.intermodulation(*two_tone(-60, -70))
    assert figures["im3_dbc"] == pytest.approx(-60, abs=0.1)
    assert figures["tone_mv"] == pytest.approx(200, rel=1e-3)


def test_im3_tone_amplitudes_both_orders():
    time = np.linspace(0, 4e-6, 16001)
    for low, high in ((0.19, 0.2), (0.2, 0.19)):
        signal = low * np.sin(2 * np.pi * 4e6 * time) + high * np.sin(2 * np.pi * 5e6 * time + 0.3)
        signal += 1e-4 * np.sin(2 * np.pi * 3e6 * time)
        figures = measure.intermodulation(time, signal + 0.65)
        assert figures["low_tone_mv"] == pytest.approx(1e3 * low, rel=1e-3)
        assert figures["high_tone_mv"] == pytest.approx(1e3 * high, rel=1e-3)
        assert figures["im3_dbc"] == pytest.approx(20 * np.log10(1e-4 / (0.5 * (low + high))), abs=0.05)


def test_im3_high_product_larger():
    figures = measure.intermodulation(*two_tone(-72, -55))
    assert figures["im3_dbc"] == pytest.approx(-55, abs=0.1)


def test_im3_needs_whole_cycles():
    time, signal = two_tone(-60, -60)
    with pytest.raises(measure.MeasureError):
        measure.intermodulation(time, signal, window_s=1.7e-6)


def test_im3_short_transient_fails():
    time, signal = two_tone(-60, -60)
    with pytest.raises(measure.MeasureError):
        measure.intermodulation(time[:100], signal[:100])


# noise and dynamic range

def test_flat_noise():
    frequency = np.logspace(4, 7, 61)
    density = np.full_like(frequency, 10e-9)
    figures = measure.dynamic_range(frequency, density)
    noise = 10e-9 * math.sqrt(10e6 - 10e3)
    assert figures["noise_uv"] == pytest.approx(noise * 1e6, rel=1e-3)
    assert figures["dr_db"] == pytest.approx(20 * math.log10(0.4 / math.sqrt(2) / noise), abs=0.01)


def test_noise_band_edges():
    frequency = np.logspace(4, 7, 61)
    density = np.where(frequency < 1e6, 20e-9, 0.0)
    noise = measure.integrated_noise(frequency, density, 10e3, 10e6)
    assert noise == pytest.approx(20e-9 * math.sqrt(1e6 - 10e3), rel=0.03)


def test_noise_sweep_too_short_fails():
    frequency = np.logspace(4.5, 7, 51)
    with pytest.raises(measure.MeasureError):
        measure.dynamic_range(frequency, np.full_like(frequency, 1e-8))


# gain steps

def test_step_error_both_orders():
    assert measure.step_error([0.0, 6.1, 12.0, 18.3]) == pytest.approx(0.3)
    assert measure.step_error([0.0, 6.3, 12.2, 18.3]) == pytest.approx(0.3)
    assert measure.step_error([0.0, 5.5, 11.5, 17.5]) == pytest.approx(0.5)


def test_step_error_sign():
    # a falling step is a 12 dB error, not zero
    assert measure.step_error([6.0, 0.0]) == pytest.approx(12.0)


def test_step_error_needs_two():
    with pytest.raises(measure.MeasureError):
        measure.step_error([0.0])


# loop gain and phase margin

def two_pole_loop(frequency, dc_gain, first_hz, second_hz):
    s = 1j * np.asarray(frequency)
    return dc_gain / ((1 + s / first_hz) * (1 + s / second_hz))


def test_phase_margin_two_poles():
    frequency = np.logspace(3, 10, 1401)
    loop = two_pole_loop(frequency, 1000, 1e5, 1e8)
    margin, crossing = measure.phase_margin(frequency, loop)
    # unity crossing of the two-pole loop, solved directly
    omega = np.logspace(7, 9, 200001)
    magnitude = 1000 / np.sqrt((1 + (omega / 1e5) ** 2) * (1 + (omega / 1e8) ** 2))
    exact = omega[np.argmin(abs(magnitude - 1))]
    expected = 180 - math.degrees(math.atan(exact / 1e5) + math.atan(exact / 1e8))
    assert crossing == pytest.approx(exact, rel=5e-3)
    assert margin == pytest.approx(expected, abs=0.2)
    assert 50 < margin < 60


def two_crossing_loop(frequency, first_phase, second_phase):
    # falls through unity near 1e7, rises above it again, falls through near 1e9
    axis = np.log10(frequency)
    magnitude = 10 ** np.interp(axis, np.log10([1e3, 2e7, 1e8, 2e9, 1e10]), [2, -0.5, 0.5, -0.5, -1])
    phase = np.interp(axis, np.log10([1e3, 1e6, 3e7, 1e8, 2e8, 3e9, 1e10]),
                      [0, first_phase, first_phase, -90, second_phase, second_phase, -170])
    return magnitude * np.exp(1j * np.radians(phase))


def test_phase_margin_picks_worst_crossing_both_orders():
    frequency = np.logspace(3, 10, 1401)
    margins = measure.phase_margins(frequency, two_crossing_loop(frequency, -100, -150))
    assert [round(margin) for _, margin in margins] == [80, 30]
    assert measure.phase_margin(frequency, two_crossing_loop(frequency, -100, -150))[0] == pytest.approx(30, abs=0.5)
    assert measure.phase_margin(frequency, two_crossing_loop(frequency, -150, -100))[0] == pytest.approx(30, abs=0.5)


def test_phase_margin_no_crossing_fails():
    frequency = np.logspace(3, 6, 101)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, np.full(frequency.size, 10.0 + 0j))


def test_unstable_loop_has_small_margin():
    frequency = np.logspace(3, 10, 1401)
    s = 1j * frequency
    loop = 1000 / ((1 + s / 1e5) * (1 + s / 1e6) * (1 + s / 1e7))
    margin, _ = measure.phase_margin(frequency, loop)
    assert margin < 10


def test_tian_against_return_ratio(tmp_path):
    shutil.copy(os.path.join(CASES, "tian_loop.sp"), tmp_path)
    subprocess.run(["ngspice", "-b", "tian_loop.sp"], cwd=tmp_path, check=True, capture_output=True)
    columns = ["real(v(x))", "imag(v(x))", "real(i(vprobe))", "imag(i(vprobe))"]
    voltage = measure.read_table(tmp_path / "tian_voltage.dat", ["frequency"] + columns)
    current = measure.read_table(tmp_path / "tian_current.dat", columns)
    frequency = voltage["frequency"]
    pair = lambda table, index: table[columns[index]] + 1j * table[columns[index + 1]]
    loop = measure.tian_loop_gain(pair(voltage, 0), pair(voltage, 2), pair(current, 0), pair(current, 2))

    # return ratio of the transconductor by nodal analysis
    s = 2j * np.pi * frequency
    output = 1 / 10e3 + s * 1e-12
    feedback = 1 / 10e3 + s * 0.5e-12
    tap = 1 / 10e3 + s * 1e-12
    expected = []
    for yo, yf, yt in zip(output, feedback, tap):
        matrix = np.array([[yo + yf, -yf], [-yf, yf + yt]])
        v_out, v_in = np.linalg.solve(matrix, [-1.0, 0.0])
        expected.append(-4e-3 * v_in)
    assert np.max(np.abs(loop / np.array(expected) - 1)) < 1e-4


# input files

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.dat", ["frequency"])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text(" frequency   real(h)\n 1.0e5  0.99\n 2.0e5  nope\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["frequency", "real(h)"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text(" frequency   real(h)\n 1.0e5  0.99\n 2.0e5  0.98\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["frequency", "imag(h)"])
