import numpy as np
import pytest

from ola import measure, tune

SUPPLY = 1.8


DONE = tune.TUNE_EDGE + 129 * tune.PERIOD


def table(code, done_at=DONE, end=tune.STOP, step=1e-9, charges=6, charge_periods=16):
    time = np.arange(0.0, end, step)
    columns = {"time": time, "done": np.where(time >= done_at, SUPPLY, 0.0)}
    for index, name in enumerate(tune.BITS):
        bit = (code >> (5 - index)) & 1
        columns[name] = np.where(time >= done_at, SUPPLY * bit, 0.0)
    charge = np.zeros_like(time)
    for trial in range(charges):
        start = tune.TUNE_EDGE + (trial * 21 + 4) * tune.PERIOD
        charge[(time >= start) & (time < start + charge_periods * tune.PERIOD)] = SUPPLY
    columns["charge"] = charge
    columns["rst"] = np.zeros_like(time)
    columns["above"] = np.zeros_like(time)
    return columns


def test_code_and_run_time():
    figures = tune.run_figures(table(0b100110), SUPPLY)
    assert figures["code"] == 38
    assert figures["run_us"] == pytest.approx(129 / 32, abs=2e-3)
    assert figures["trials"] == 6


def test_bit_order_is_msb_first():
    assert tune.run_figures(table(0b000001, ), SUPPLY)["code"] == 1
    assert tune.run_figures(table(0b100000, ), SUPPLY)["code"] == 32


def test_run_that_never_finishes_fails():
    with pytest.raises(measure.MeasureError):
        tune.run_figures(table(26, done_at=tune.STOP + 1e-7), SUPPLY)


def test_done_before_the_tune_edge_fails():
    with pytest.raises(measure.MeasureError):
        tune.run_figures(table(26, done_at=tune.TUNE_EDGE - 0.1e-6), SUPPLY)


def test_undecided_bit_fails():
    columns = table(26)
    columns["code3"] = np.full_like(columns["time"], 0.9)
    with pytest.raises(measure.MeasureError):
        tune.run_figures(columns, SUPPLY)


def test_bit_moving_at_the_end_fails():
    columns = table(26)
    columns["code0"][-1] = SUPPLY
    with pytest.raises(measure.MeasureError):
        tune.run_figures(columns, SUPPLY)


def test_first_rise_interpolates():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 0.0, 1.0, 1.0])
    assert tune.first_rise(time, signal, 0.25) == pytest.approx(1.25)
    with pytest.raises(measure.MeasureError):
        tune.first_rise(time, signal[::-1], 0.25)


def test_missing_trial_fails():
    with pytest.raises(measure.MeasureError):
        tune.run_figures(table(26, charges=5), SUPPLY)


def test_miscounted_charge_fails():
    with pytest.raises(measure.MeasureError):
        tune.run_figures(table(26, charge_periods=12), SUPPLY)
