"""Known answers for the filter model."""

import math
import os

import numpy as np
import pytest

from ola import measure, model

SWEEP = np.logspace(5, 8, 601)


def test_ideal_filter_is_the_chebyshev():
    figures = measure.response_figures(SWEEP, model.ideal_filter().response(SWEEP))
    assert figures["f3db_mhz"] == pytest.approx(9.84, rel=2e-3)
    assert figures["ripple_db"] == pytest.approx(0.1, abs=0.005)
    assert figures["gain_db"] == pytest.approx(0.0, abs=0.01)


def test_gain_codes_double():
    gains = [20 * math.log10(abs(model.ideal_filter(gain_code=code).response([1e5])[0])) for code in range(4)]
    assert measure.step_error(gains, 20 * math.log10(2)) < 1e-3


def test_double_capacitors_halve_the_corner():
    figures = measure.response_figures(SWEEP, model.ideal_filter(double=True).response(SWEEP))
    assert figures["f3db_mhz"] == pytest.approx(4.92, rel=2e-3)


def test_nodes_agree_at_low_frequency():
    for index in range(1, 6):
        assert abs(model.ideal_filter().node([1e3], index)[0]) == pytest.approx(1.0, abs=1e-3)


def test_slow_amplifier_lowers_the_corner_and_adds_ripple():
    slow = model.Filter(dc_gain=1e3, gbw_hz=300e6)
    figures = measure.response_figures(SWEEP, slow.response(SWEEP))
    assert figures["ripple_db"] > 0.5
    leads = tuple(1 / (2 * math.pi * 300e6 * capacitor) for capacitor in slow.capacitors)
    compensated = model.Filter(dc_gain=1e3, gbw_hz=300e6, lead=leads)
    assert measure.response_figures(SWEEP, compensated.response(SWEEP))["ripple_db"] < 0.25


def test_path_pole():
    path = model.TestPath(isolation=5e3, gate=0.0, pin=10e-12, bus=0.0)
    corner = 1 / (2 * math.pi * 5e3 * 10e-12)
    assert abs(path.transfer([corner])[0]) == pytest.approx(1 / math.sqrt(2), rel=1e-6)


# Op-amps fitted by the model bench at tt on the schematic op-amp, as (DC gain, GBW,
# second pole), and the whole filter's AC on transistors with that op-amp and with
# its Miller capacitors doubled, which took the fitted GBW from 366 to 189 MHz
# (signoff sim signoff/ola_leapfrog.toml model --corner tt --samples 0 --schematic).
SCHEMATIC_AMPLIFIERS = (
    (12950, 3.6664e+08, 3.4987e+08),
    (12950, 3.6649e+08, 2.9235e+08),
    (12950, 3.661e+08, 2.0314e+08),
    (12950, 3.6649e+08, 2.9235e+08),
    (10250, 3.6002e+08, 2.5573e+08),
)
TRANSISTORS = {"f3db_mhz": 9.8216, "ripple_db": 0.1493}
TRANSISTORS_HALF_GBW = {"f3db_mhz": 9.8107, "ripple_db": 1.4108}


def fitted(scale=1.0):
    amplifiers = tuple(model.Amplifier(dc_gain=gain, gbw_hz=gbw * scale, second_pole_hz=pole)
                       for gain, gbw, pole in SCHEMATIC_AMPLIFIERS)
    return model.Filter.at(amplifiers=amplifiers)


def test_fitted_opamps_give_the_transistor_corner():
    figures = measure.response_figures(SWEEP, fitted().response(SWEEP))
    assert figures["f3db_mhz"] == pytest.approx(TRANSISTORS["f3db_mhz"], rel=0.03)
    assert figures["ripple_db"] == pytest.approx(TRANSISTORS["ripple_db"], abs=0.1)


def test_halving_gbw_moves_the_corner_as_the_transistors_do():
    full = measure.response_figures(SWEEP, fitted().response(SWEEP))
    half = measure.response_figures(SWEEP, fitted(0.5).response(SWEEP))
    shift = half["f3db_mhz"] / full["f3db_mhz"] - 1
    transistor_shift = TRANSISTORS_HALF_GBW["f3db_mhz"] / TRANSISTORS["f3db_mhz"] - 1
    assert shift == pytest.approx(transistor_shift, abs=0.003)
    assert half["ripple_db"] == pytest.approx(TRANSISTORS_HALF_GBW["ripple_db"], abs=0.15)


def test_spread_factors_move_the_corner_as_one_over_rc():
    base = measure.response_figures(SWEEP, model.Filter.at().response(SWEEP))["f3db_mhz"]
    moved = measure.response_figures(SWEEP, model.Filter.at(resistor_factor=1.1, lead_factor=1.1, capacitor_factor=1.1)
                                     .response(SWEEP))["f3db_mhz"]
    assert moved == pytest.approx(base / 1.21, rel=2e-3)


def test_amplifier_fit_recovers_two_poles():
    amplifier = model.Amplifier(dc_gain=1e4, gbw_hz=350e6, second_pole_hz=300e6)
    frequency = np.logspace(3, 9, 241)
    found = model.Amplifier.fit(frequency, amplifier.gain(2j * np.pi * frequency))
    assert found.gbw_hz == pytest.approx(350e6, rel=1e-3)
    assert found.second_pole_hz == pytest.approx(300e6, rel=1e-3)


def test_noise_shares_add_up_and_resistors_set_the_floor():
    amplifiers = tuple(model.Amplifier(dc_gain=gain, gbw_hz=gbw, second_pole_hz=pole, noise_white=(6.5e-9) ** 2,
                                       noise_corner_hz=150e3) for gain, gbw, pole in SCHEMATIC_AMPLIFIERS)
    noise, shares = model.Filter.at(amplifiers=amplifiers).output_noise()
    assert sum(shares.values()) == pytest.approx(1.0)
    quiet = model.Filter.at(amplifiers=tuple(model.Amplifier(dc_gain=gain, gbw_hz=gbw, second_pole_hz=pole)
                                             for gain, gbw, pole in SCHEMATIC_AMPLIFIERS))
    assert 0 < quiet.output_noise()[0] < noise


@pytest.mark.parametrize("settings", [
    {"resistor_factor": "high"},
    {"capacitor_factor": float("nan")},
    {"lead_factor": -1.0},
    {"gain_code": 4},
])
def test_garbled_parameter_fails(settings):
    with pytest.raises(model.ModelError):
        model.Filter.at(**settings)


def test_missing_capacitor_fails():
    with pytest.raises(model.ModelError):
        model.Filter(capacitors=(1e-12,) * 4)


def test_garbled_response_fails():
    frequency = np.logspace(3, 9, 61)
    response = model.Amplifier().gain(2j * np.pi * frequency)
    response[10] = np.nan
    with pytest.raises(model.ModelError):
        model.Amplifier.fit(frequency, response)
    with pytest.raises(model.ModelError):
        model.Amplifier.fit(frequency[:20], response[:20])


def test_missing_block_figure_fails(tmp_path):
    from ola import model_bench
    with pytest.raises(measure.MeasureError):
        model_bench.echoed("resistor_unit_ohm = 16000\n", "lead_unit_ohm")
    with pytest.raises(measure.MeasureError):
        model_bench.echoed("lead_unit_ohm = nan\n", "lead_unit_ohm")
    with pytest.raises(measure.MeasureError):
        model_bench.block_figures(str(tmp_path), "resistor_unit_ohm = 16000\nlead_unit_ohm = 378\n")


def test_model_bench_reads_the_filter_sizes(tmp_path):
    from ola import model_bench
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    sides, leads = model_bench.filter_sizes(root)
    assert sides == (20.47, 22.41, 26.92, 22.41, 20.47)
    assert leads == model.DESIGN_LEADS
    (tmp_path / "spice").mkdir()
    with open(os.path.join(root, "spice", "ola_filter.spice")) as handle:
        text = handle.read().replace("lead3=109", "lead3=1090")
    (tmp_path / "spice" / "ola_filter.spice").write_text(text)
    with pytest.raises(measure.MeasureError):
        model_bench.filter_sizes(str(tmp_path))
