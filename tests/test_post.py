"""Bench figures from synthetic run folders."""

import math

import numpy as np
import pytest

from ola import measure, model, post


def write_complex(path, frequency, values):
    with open(path, "w") as handle:
        handle.write(" frequency real(h) imag(h)\n")
        for f, value in zip(np.atleast_1d(frequency), np.atleast_1d(values)):
            handle.write(f" {f:.10e} {value.real:.10e} {value.imag:.10e}\n")


def write_transient(path, time, columns):
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(columns) + "\n")
        for index, t in enumerate(time):
            handle.write(f" {t:.10e} " + " ".join(f"{values[index]:.10e}" for values in columns.values()) + "\n")


def test_gains_step_error(tmp_path):
    for code, gain_db in enumerate([0.0, 6.1, 11.9, 18.3]):
        write_complex(tmp_path / f"gain{code}.dat", [1e6], [10 ** (gain_db / 20)])
    figures = post.figures_gains(str(tmp_path))
    assert figures["step_error_db"] == pytest.approx(0.4, abs=1e-6)
    assert figures["gain3_db"] == pytest.approx(18.3, abs=1e-6)


def test_gains_missing_code_fails(tmp_path):
    for code in range(3):
        write_complex(tmp_path / f"gain{code}.dat", [1e6], [1.0])
    with pytest.raises(measure.MeasureError):
        post.figures_gains(str(tmp_path))


def test_bus_worst_node_either_order(tmp_path):
    frequency = np.logspace(5, math.log10(8.8e6), 40)
    base = np.ones(frequency.size, dtype=complex)
    write_complex(tmp_path / "bus0.dat", frequency, base)
    shifts = {1: 0.01, 2: -0.15, 3: 0.02, 4: 0.0, 5: 0.05, 6: 0.0}
    for node, shift in shifts.items():
        write_complex(tmp_path / f"bus{node}.dat", frequency, base * 10 ** (shift / 20))
    assert post.figures_bus(str(tmp_path))["gain_shift_db"] == pytest.approx(0.15, abs=1e-6)
    shifts[2], shifts[6] = 0.0, 0.15
    for node, shift in shifts.items():
        write_complex(tmp_path / f"bus{node}.dat", frequency, base * 10 ** (shift / 20))
    assert post.figures_bus(str(tmp_path))["gain_shift_db"] == pytest.approx(0.15, abs=1e-6)


def test_function_gains(tmp_path):
    time = np.linspace(0, 8e-6, 32001)
    drive = 0.05 * (np.sin(2 * np.pi * 2e6 * time) + np.sin(2 * np.pi * 7e6 * time))
    out = 0.05 * (0.5 * np.sin(2 * np.pi * 2e6 * time + 0.2) + 2.0 * np.sin(2 * np.pi * 7e6 * time))
    test = 1e-4 * np.sin(2 * np.pi * 2e6 * time)
    write_transient(tmp_path / "function.dat", time, {"drive": drive, "out": out, "test": test})
    figures = post.figures_function(str(tmp_path))
    assert figures["gain_db"] == pytest.approx(-6.02, abs=0.01)
    assert figures["gain7_db"] == pytest.approx(6.02, abs=0.01)
    assert figures["bus_db"] == pytest.approx(20 * math.log10(1e-4 / 0.05), abs=0.01)


def test_function_gains_short_window(tmp_path):
    time = np.linspace(0, 8e-6, 32001)
    settling = np.where(time < 7e-6, 3.0, 1.0)
    drive = 0.05 * (np.sin(2 * np.pi * 2e6 * time) + np.sin(2 * np.pi * 7e6 * time))
    out = 0.05 * settling * np.sin(2 * np.pi * 2e6 * time)
    write_transient(tmp_path / "function.dat", time, {"drive": drive, "out": out, "test": 0 * time})
    assert post.figures_function(str(tmp_path), window=1e-6)["gain_db"] == pytest.approx(0.0, abs=0.01)
    assert post.figures_function(str(tmp_path))["gain_db"] > 1.0


def write_tuning(path, code, done, supply=1.8):
    time = np.linspace(0, 12.5e-6, 11)
    columns = {"v(tune_done)": np.full(time.size, supply * done)}
    for bit in range(5, -1, -1):
        columns[f"v(xdut.code{bit})"] = np.full(time.size, supply * ((code >> bit) & 1))
    write_transient(path, time, columns)


def test_tuned_function_code(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    time = np.linspace(0, 8e-6, 32001)
    drive = 0.05 * (np.sin(2 * np.pi * 2e6 * time) + np.sin(2 * np.pi * 7e6 * time))
    write_transient(tmp_path / "function.dat", time, {"drive": drive, "out": drive, "test": 0 * drive})
    write_tuning(tmp_path / "tuning.dat", 0b110001, 1)
    figures = post.figures_tuned_function(str(tmp_path))
    assert figures["code"] == 49
    assert figures["tune_done"] == 1
    write_tuning(tmp_path / "tuning.dat", 0b100011, 0)
    figures = post.figures_tuned_function(str(tmp_path))
    assert figures["code"] == 35
    assert figures["tune_done"] == 0
    (tmp_path / "tuning.dat").unlink()
    with pytest.raises(measure.MeasureError):
        post.figures_tuned_function(str(tmp_path))


def test_function_garbled_fails(tmp_path):
    (tmp_path / "function.dat").write_text(" time drive out test\n 0 0 0\n")
    with pytest.raises(measure.MeasureError):
        post.figures_function(str(tmp_path))


def test_im3_tone_levels_either_order(tmp_path):
    time = np.linspace(0, 4e-6, 16001)
    for low, high, error in ((0.191, 0.2, 4.5), (0.2, 0.206, 3.0)):
        out = low * np.sin(2 * np.pi * 4e6 * time) + high * np.sin(2 * np.pi * 5e6 * time)
        out += 2e-4 * np.sin(2 * np.pi * 6e6 * time)
        write_transient(tmp_path / "im3.dat", time, {"out": out})
        figures = post.figures_im3(str(tmp_path))
        assert figures["low_tone_mv"] == pytest.approx(1e3 * low, rel=1e-3)
        assert figures["high_tone_mv"] == pytest.approx(1e3 * high, rel=1e-3)
        assert figures["tone_error_pct"] == pytest.approx(error, abs=0.05)
        assert figures["im3_dbc"] == pytest.approx(20 * math.log10(2e-4 / (0.5 * (low + high))), abs=0.05)


def test_im3_missing_output_fails(tmp_path):
    time = np.linspace(0, 4e-6, 16001)
    write_transient(tmp_path / "im3.dat", time, {"drive": np.sin(2 * np.pi * 4e6 * time)})
    with pytest.raises(measure.MeasureError):
        post.figures_im3(str(tmp_path))


def test_testmode_step_and_pin(tmp_path):
    time = np.linspace(0, 9e-6, 36001)

def ramp_case(tmp_path, ramp):
    """The tester's load 5 us after a supply ramp of the given length, doubling the gain."""
    time = np.concatenate((np.linspace(0, ramp, 201)[:-1], ramp + np.linspace(0, 8e-6, 32001)))
    supply = 1.8 * np.minimum(time / ramp, 1.0)
    drive = 0.05 * np.sin(2 * np.pi * 1e6 * time)
    loaded = time >= ramp + 5e-6
    out = np.where(loaded, 2.0, 1.0) * drive
    predicted = abs(model.test_pin_transfer([1e6], 3, model.ideal_filter(gain_code=1))[0])
    test = np.where(loaded, predicted * 10 ** (-0.3 / 20), 0.0) * drive
    write_transient(tmp_path / "testmode.dat", time, {"supply": supply, "drive": drive, "out": out, "test": test})
    return post.figures_testmode(str(tmp_path))


@pytest.mark.parametrize("ramp", [1e-6, 100e-6])
def test_testmode_step_and_pin(tmp_path, ramp):
    figures = ramp_case(tmp_path, ramp)
    assert figures["main_step_db"] == pytest.approx(6.02, abs=0.01)
    assert figures["test_error_db"] == pytest.approx(0.3, abs=0.01)
    assert figures["idle_test_db"] < -100


def test_ramp_end():
    time = np.linspace(0, 10e-6, 1001)
    assert post.ramp_end(time, 1.62 * np.minimum(time / 4e-6, 1.0)) == pytest.approx(4e-6, abs=1e-8)
    with pytest.raises(measure.MeasureError):
        post.ramp_end(time, np.full(time.size, 1.8))


def test_testmode_without_supply_fails(tmp_path):
    time = np.linspace(0, 9e-6, 3601)
    drive = np.sin(2 * np.pi * 1e6 * time)
    write_transient(tmp_path / "testmode.dat", time, {"drive": drive, "out": drive, "test": drive})
    with pytest.raises(measure.MeasureError):
        post.figures_testmode(str(tmp_path))


def write_direct(path, frequency, nodes):
    with open(path, "w") as handle:
        handle.write(" frequency " + " ".join(f"real(n{k}) imag(n{k})" for k in range(1, 7)) + "\n")
        for index, f in enumerate(frequency):
            values = " ".join(f"{nodes[k][index].real:.10e} {nodes[k][index].imag:.10e}" for k in range(1, 7))
            handle.write(f" {f:.10e} {values}\n")


def tap_case(tmp_path, path, node_scale=None, tap_scale=None):
    frequency = np.logspace(5, 6, 11)
    reference = model.ideal_filter()
    nodes = {k: reference.node(frequency, k) * (node_scale or {}).get(k, 1.0) for k in range(1, 7)}
    write_direct(tmp_path / "direct.dat", frequency, nodes)
    for k in range(1, 7):
        values = nodes[k] * path.transfer(frequency) * (tap_scale or {}).get(k, 1.0)
        write_complex(tmp_path / f"tap{k}.dat", frequency, values)
    return post.figures_taps(str(tmp_path))


def test_taps_against_datasheet(tmp_path):
    figures = tap_case(tmp_path, model.TestPath(), tap_scale={4: 10 ** (-0.4 / 20)})
    assert figures["tap_error_db"] == pytest.approx(0.4, abs=1e-3)
    assert figures["ratio_error_db"] == pytest.approx(0.4, abs=1e-3)


def test_taps_path_cancels_in_ratio(tmp_path):
    figures = tap_case(tmp_path, model.TestPath(isolation=6e3), node_scale={2: 10 ** (0.3 / 20)})
    assert figures["tap_error_db"] > 0.05
    assert figures["ratio_error_db"] < 1e-6


def test_taps_input_error_shows_in_every_ratio(tmp_path):
    figures = tap_case(tmp_path, model.TestPath(), tap_scale={6: 10 ** (0.25 / 20)})
    assert figures["ratio_error_db"] == pytest.approx(0.25, abs=1e-3)


def edge_case(tmp_path, input_scale=None, node_scale=None, f3db=9.84e6):
    """A band-edge run: node transfers of the ideal leapfrog, taps through the nominal path."""
    frequency = np.logspace(5, math.log10(20e6), 301)
    reference = model.ideal_filter(f3db=f3db)
    path = model.TestPath()
    nodes = {k: reference.node(frequency, k) for k in range(1, 7)}
    write_direct(tmp_path / "direct.dat", frequency, nodes)
    for k in range(1, 7):
        scale = (node_scale or {}).get(k, lambda f: 1.0)
        if k == 6 and input_scale:
            scale = input_scale
        write_complex(tmp_path / f"tap{k}.dat", frequency, nodes[k] * path.transfer(frequency) * scale(frequency))
    return post.figures_taps_edge(str(tmp_path))


def test_taps_edge_clean_path(tmp_path):
    figures = edge_case(tmp_path, f3db=8.14e6)
    # the ideal leapfrog's -3 dB point lies within 1% of the f3db it is built for
    assert figures["edge_mhz"] == pytest.approx(0.88 * 8.14, rel=0.01)
    assert figures["edge_ratio_error_db"] < 1e-6


def test_taps_edge_input_path_error(tmp_path):
    # an input path that falls by 0.16 dB per 7 MHz reads high in every ratio, and most at the edge
    slope = lambda f: 10 ** (-0.16 * (f / 7.16e6) / 20)
    figures = edge_case(tmp_path, input_scale=slope, f3db=8.14e6)
    edge_hz = figures["edge_mhz"] * 1e6
    expected = 0.16 * edge_hz / 7.16e6
    assert figures["edge_ratio_error_db"] == pytest.approx(expected, abs=2e-3)
    assert figures["edge_ratio3_db"] == pytest.approx(expected, abs=2e-3)


def test_taps_edge_worst_node_either_sign(tmp_path):
    low = lambda f: 10 ** (-0.3 / 20)
    high = lambda f: 10 ** (0.1 / 20)
    figures = edge_case(tmp_path, node_scale={2: low, 4: high})
    assert figures["edge_ratio2_db"] == pytest.approx(-0.3, abs=1e-6)
    assert figures["edge_ratio4_db"] == pytest.approx(0.1, abs=1e-6)
    assert figures["edge_ratio_error_db"] == pytest.approx(0.3, abs=1e-6)
    figures = edge_case(tmp_path, node_scale={2: high, 4: low})
    assert figures["edge_ratio_error_db"] == pytest.approx(0.3, abs=1e-6)


def test_taps_edge_other_sweep_fails(tmp_path):
    edge_case(tmp_path)
    frequency = np.logspace(5, 7, 50)
    write_complex(tmp_path / "tap3.dat", frequency, np.ones(frequency.size))
    with pytest.raises(measure.MeasureError):
        post.figures_taps_edge(str(tmp_path))


def write_bus_gains(tmp_path, gains_db):
    """Node 5 and node 6 through one path at each code, for output gains from the source."""
    path = 0.7 * np.exp(-0.4j)
    for code, gain_db in enumerate(gains_db):
        # the input pins sit below the source by the string's share of the driver
        pins_db = -model.pins_correction_db(code)
        write_complex(tmp_path / f"bus{code}_5.dat", [1e6], [path * 10 ** (gain_db / 20)])
        write_complex(tmp_path / f"bus{code}_6.dat", [1e6], [path * 10 ** (pins_db / 20)])


def test_pins_correction():
    # figures of the datasheet's test procedure
    assert [round(model.pins_correction_db(code), 2) for code in range(4)] == [0.05, 0.11, 0.22, 0.45]


def test_gains_bus_corrected_steps(tmp_path):
    write_bus_gains(tmp_path, [0.0, 6.0, 12.0, 18.1])
    figures = post.figures_gains_bus(str(tmp_path))
    assert figures["step_error_db"] == pytest.approx(0.1, abs=1e-6)
    assert figures["gain3_bus_db"] == pytest.approx(18.1, abs=1e-6)
    # without the correction the 12 to 18 dB step reads 0.23 dB longer still
    assert figures["raw_step_error_db"] == pytest.approx(0.326, abs=2e-3)


def test_gains_bus_missing_reading_fails(tmp_path):
    write_bus_gains(tmp_path, [0.0, 6.0, 12.0, 18.0])
    (tmp_path / "bus2_6.dat").unlink()
    with pytest.raises(measure.MeasureError):
        post.figures_gains_bus(str(tmp_path))


def test_taps_missing_direct_fails(tmp_path):
    tap_case(tmp_path, model.TestPath())
    (tmp_path / "direct.dat").unlink()
    with pytest.raises(measure.MeasureError):
        post.figures_taps(str(tmp_path))


def test_missing_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["response"]) == 1
    assert post.main(["nonsense"]) == 2
