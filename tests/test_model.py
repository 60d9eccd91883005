"""Known answers for the filter model."""

import math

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
