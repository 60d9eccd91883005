"""The tester's fault localisation on model dies."""

import dataclasses

import numpy as np
import pytest

from ola import localisation, measure


def die_with_capacitor(integrator, factor, rc_factor=1.0):
    die = localisation.at_rc_factor(localisation.design(), rc_factor)
    capacitors = list(die.capacitors)
    capacitors[integrator - 1] *= factor
    return dataclasses.replace(die, capacitors=tuple(capacitors))


# Listed misses: a fifth more or less capacitance in a damped integrator moves the
# readings by 3.3 to 4.4%, inside the 5% that the healthy die's mismatch needs.
END_MISS = pytest.mark.xfail(strict=True, reason="within the tolerance that mismatch sets")


@pytest.mark.parametrize("integrator", [pytest.param(1, marks=END_MISS), 2, 3, 4, pytest.param(5, marks=END_MISS)])
@pytest.mark.parametrize("factor", [0.8, 1.2])
def test_changed_capacitor_is_named(integrator, factor):
    verdict = localisation.locate(localisation.readings_of(die_with_capacitor(integrator, factor)))
    assert not verdict.passed
    assert verdict.named == integrator
    assert verdict.rc_factor == pytest.approx(1.0, abs=2e-3)
    assert verdict.rc_factors[integrator] == pytest.approx(factor, rel=0.03)


def test_fault_is_named_on_a_slow_die():
    verdict = localisation.locate(localisation.readings_of(die_with_capacitor(3, 0.8, rc_factor=1.2)))
    assert verdict.named == 3
    assert verdict.rc_factor == pytest.approx(1.2, abs=2e-3)


@pytest.mark.parametrize("rc_factor", [0.8, 1.2])
def test_healthy_die_passes_at_either_end(rc_factor):
    verdict = localisation.locate(localisation.readings_of(localisation.at_rc_factor(localisation.design(), rc_factor)))
    assert verdict.passed
    assert verdict.named is None
    assert verdict.rc_factor == pytest.approx(rc_factor, abs=2e-3)
    assert verdict.deviation < 1e-3


def healthy():
    return localisation.readings_of(localisation.design())


def test_missing_node_fails():
    readings = healthy()
    del readings[4]
    with pytest.raises(measure.MeasureError):
        localisation.locate(readings)


def test_missing_frequency_fails():
    readings = healthy()
    readings[2] = readings[2][:2]
    with pytest.raises(measure.MeasureError):
        localisation.locate(readings)


@pytest.mark.parametrize("bad", [np.nan, 0.0, "n/a", None])
def test_garbled_reading_fails(bad):
    readings = healthy()
    values = list(readings[5])
    values[1] = bad
    readings[5] = values
    with pytest.raises(measure.MeasureError):
        localisation.locate(readings)


def write_tap(folder, node, frequencies, values):
    lines = [" frequency real(h) imag(h)"]
    lines += [f" {f:.10e} {v.real:.10e} {v.imag:.10e}" for f, v in zip(frequencies, values)]
    (folder / f"tap{node}.dat").write_text("\n".join(lines) + "\n")


def write_healthy_taps(folder, path=1.0):
    """Taps 1 to 5 reading the healthy die's transfers at 100 kHz, 1 and 3 MHz, each
    through the same pin path as tap 6."""
    frequencies = np.arange(1, 31) * 100e3
    path = path * np.ones(frequencies.size) if np.isscalar(path) else path
    expected = healthy()
    for node in localisation.NODES:
        full = np.ones(frequencies.size, dtype=complex)
        full[[0, 9, 29]] = expected[node]
        write_tap(folder, node, frequencies, full * path)
    write_tap(folder, 6, frequencies, path)
    return expected


def test_tester_readings_divide_by_the_input_tap(tmp_path):
    frequencies = np.arange(1, 31) * 100e3
    expected = write_healthy_taps(tmp_path, 0.5 / (1 + 1j * frequencies / 3e6))
    readings = localisation.tester_readings(str(tmp_path))
    for node in localisation.NODES:
        assert np.allclose(readings[node], expected[node], rtol=1e-9)


def test_tester_readings_need_every_tap(tmp_path):
    frequencies = np.arange(1, 31) * 100e3
    for node in (1, 2, 3, 5, 6):
        write_tap(tmp_path, node, frequencies, np.ones(frequencies.size))
    with pytest.raises(measure.MeasureError):
        localisation.tester_readings(str(tmp_path))


def test_tester_readings_need_the_three_frequencies(tmp_path):
    frequencies = np.arange(1, 21) * 100e3
    for node in localisation.NODES + (6,):
        write_tap(tmp_path, node, frequencies, np.ones(frequencies.size))
    with pytest.raises(measure.MeasureError):
        localisation.tester_readings(str(tmp_path))


def test_post_reads_the_run_folder_that_signoff_names(tmp_path, monkeypatch, capsys):
    write_healthy_taps(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert localisation.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["rc_factor"]) == pytest.approx(1.0, abs=2e-3)
    assert printed["named"] == "0"


def test_post_fails_without_a_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert localisation.main() == 1
