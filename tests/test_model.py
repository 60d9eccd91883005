"""Known answers for the filter model."""

import math
import os
import re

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
# second pole), the summing-node loads it measured, and the whole filter's AC on
# transistors with that op-amp and with its Miller capacitors doubled, which took the
# fitted GBW from 366 to 189 MHz and left the loads as they were
# (signoff sim signoff/ola_leapfrog.toml model --corner tt --schematic).
SCHEMATIC_AMPLIFIERS = (
    (12950, 3.6664e+08, 3.4987e+08),
    (12950, 3.6649e+08, 2.9235e+08),
    (12950, 3.661e+08, 2.0314e+08),
    (12950, 3.6649e+08, 2.9235e+08),
    (10250, 3.6002e+08, 2.5573e+08),
)
SCHEMATIC_LOADS = {
    "input_capacitances": (158.3e-15,) * 5,
    "bank_capacitances": (23.72e-15,) * 5,
    "gain_capacitances": (54.66e-15, 64.01e-15, 83.02e-15, 120.8e-15),
    "bank_switches": (29.03, 29.12, 29.25, 29.12, 29.03),
    # these figures were taken before the integrators had trim arrays
    "trim_capacitances": (0.0,) * 5,
}
HALF_GBW_AMPLIFIERS = (
    (12928, 1.8895e+08, 1.7733e+09),
    (12928, 1.8888e+08, 9.4623e+08),
    (12928, 1.887e+08, 4.2129e+08),
    (12928, 1.8888e+08, 9.4623e+08),
    (10239, 1.8596e+08, 6.6841e+08),
)
TRANSISTORS = {"f3db_mhz": 9.8216, "ripple_db": 0.1493}
TRANSISTORS_HALF_GBW = {"f3db_mhz": 9.8107, "ripple_db": 1.4108}

# The model bench's own row holds the ripple to 0.01 dB of the transistors'. The
# transistor figures come from the response bench's 100 points a decade, which miss
# the top of a sharp peak by about as much, so the model is read on the same points.
RIPPLE_TOLERANCE = 0.01
BENCH_SWEEP = np.logspace(5, 8, 301)


# the lead resistors of the circuit those figures came from; integrator 3's lead has
# been 125 Ohm since, for the 18 dB setting
SCHEMATIC_LEADS = (189.0, 158.0, 109.0, 158.0, 189.0)


@pytest.fixture
def schematic_leads(monkeypatch):
    monkeypatch.setattr(model, "DESIGN_LEADS", SCHEMATIC_LEADS)


def fitted(figures=SCHEMATIC_AMPLIFIERS, **loads):
    amplifiers = tuple(model.Amplifier(dc_gain=gain, gbw_hz=gbw, second_pole_hz=pole) for gain, gbw, pole in figures)
    return model.Filter.at(amplifiers=amplifiers, **{**SCHEMATIC_LOADS, **loads})


@pytest.mark.usefixtures("schematic_leads")
def test_fitted_opamps_give_the_transistor_corner():
    figures = measure.response_figures(BENCH_SWEEP, fitted().response(BENCH_SWEEP))
    assert figures["f3db_mhz"] == pytest.approx(TRANSISTORS["f3db_mhz"], rel=0.03)
    assert figures["ripple_db"] == pytest.approx(TRANSISTORS["ripple_db"], abs=RIPPLE_TOLERANCE)


@pytest.mark.usefixtures("schematic_leads")
def test_halving_gbw_moves_the_corner_as_the_transistors_do():
    full = measure.response_figures(BENCH_SWEEP, fitted().response(BENCH_SWEEP))
    half = measure.response_figures(BENCH_SWEEP, fitted(HALF_GBW_AMPLIFIERS).response(BENCH_SWEEP))
    shift = half["f3db_mhz"] / full["f3db_mhz"] - 1
    transistor_shift = TRANSISTORS_HALF_GBW["f3db_mhz"] / TRANSISTORS["f3db_mhz"] - 1
    assert shift == pytest.approx(transistor_shift, abs=0.003)
    assert half["ripple_db"] == pytest.approx(TRANSISTORS_HALF_GBW["ripple_db"], abs=RIPPLE_TOLERANCE)


@pytest.mark.parametrize("figures, transistors", [(SCHEMATIC_AMPLIFIERS, TRANSISTORS),
                                                 (HALF_GBW_AMPLIFIERS, TRANSISTORS_HALF_GBW)])
@pytest.mark.usefixtures("schematic_leads")
def test_ripple_without_the_input_capacitance_is_off(figures, transistors):
    bare = fitted(figures, input_capacitances=(0.0,) * 5)
    figures = measure.response_figures(BENCH_SWEEP, bare.response(BENCH_SWEEP))
    assert abs(figures["ripple_db"] - transistors["ripple_db"]) > 2 * RIPPLE_TOLERANCE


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


def test_capacitance_of_an_admittance():
    from ola import model_bench
    frequency = np.logspace(3, 9, 241)
    omega = 2 * np.pi * frequency
    found = model_bench.capacitance(frequency, 2e-6 + 1j * omega * 150e-15)
    assert found == pytest.approx(150e-15, rel=1e-3)
    larger = model_bench.capacitance(frequency, 2e-6 + 1j * omega * 300e-15)
    assert larger == pytest.approx(2 * found, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        model_bench.capacitance(frequency, 2e-6 - 1j / (omega * 1e-6))
    with pytest.raises(measure.MeasureError):
        model_bench.capacitance(frequency[:100], 1j * omega[:100] * 150e-15)


def test_resistance_of_an_impedance():
    from ola import model_bench
    frequency = np.logspace(3, 9, 241)
    impedance = 30.0 + 1j * 2 * np.pi * frequency * 1e-12
    assert model_bench.resistance(frequency, impedance) == pytest.approx(30.0, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        model_bench.resistance(frequency, -impedance)
    with pytest.raises(measure.MeasureError):
        model_bench.resistance(frequency, np.full(frequency.size, np.nan + 0j))


def test_summing_loads_need_every_table(tmp_path):
    from ola import model_bench
    with pytest.raises(measure.MeasureError):
        model_bench.summing_loads(str(tmp_path))


def test_summing_capacitance_reaches_its_own_node():
    base = model.Filter.at(input_capacitances=(0.0,) * 5)
    loaded = model.Filter.at(input_capacitances=(0.0, 0.0, 200e-15, 0.0, 0.0))
    assert loaded.summing_capacitance[2] - base.summing_capacitance[2] == pytest.approx(200e-15)
    assert loaded.summing_capacitance[:2] == base.summing_capacitance[:2]
    coded = [model.Filter.at(gain_code=code, gain_capacitances=(1e-15, 2e-15, 3e-15, 4e-15)) for code in range(4)]
    assert [filter_model.summing_capacitance[0] - coded[0].summing_capacitance[0] for filter_model in coded] \
        == pytest.approx([0.0, 1e-15, 2e-15, 3e-15])


@pytest.mark.parametrize("settings", [
    {"input_capacitances": (150e-15,) * 4},
    {"bank_capacitances": (-1e-15,) * 5},
    {"gain_capacitances": ("wide",) * 4},
    {"bank_switches": (30.0, 30.0, 0.0, 30.0, 30.0)},
])
def test_garbled_summing_load_fails(settings):
    with pytest.raises(model.ModelError):
        model.Filter.at(**settings)


def test_bank_switch_sits_in_the_bank_branch():
    measured = model.Filter.at(bank_switches=(20.0, 20.0, 20.0, 20.0, 40.0))
    design = model.Filter.at()
    assert measured.bank_lead[0] == pytest.approx(design.bank_lead[0] - 10.0)
    assert measured.bank_lead[4] == pytest.approx(design.bank_lead[4] + 10.0)
    assert measured.lead == design.lead


def test_model_bench_reads_the_filter_sizes(tmp_path):
    from ola import model_bench
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    sides, leads = model_bench.filter_sizes(root)
    assert sides == model.DESIGN_SIDES
    assert leads == model.DESIGN_LEADS
    (tmp_path / "spice").mkdir()
    with open(os.path.join(root, "spice", "ola_filter.spice")) as handle:
        text = re.sub(r"\blead3=[0-9.]+", "lead3=1250", handle.read())
    (tmp_path / "spice" / "ola_filter.spice").write_text(text)
    with pytest.raises(measure.MeasureError, match="leads"):
        model_bench.filter_sizes(str(tmp_path))
    (tmp_path / "spice" / "ola_filter.spice").write_text(text.replace("lead3=1090", "lead3=109")
                                                         .replace("side3=26.92", "side3=22.41"))
    with pytest.raises(measure.MeasureError, match="MIM unit sides"):
        model_bench.filter_sizes(str(tmp_path))


def test_code_is_a_capacitor_multiplier():
    assert model.code_factor(26) == 1.0
    assert model.code_factor(0) == pytest.approx(0.675)
    assert model.code_factor(63) == pytest.approx(1.4625)
    nominal = model.Filter.at()
    for code, factor in ((0, 0.675), (63, 1.4625)):
        trimmed = model.Filter.at(code=code)
        for k in range(5):
            assert trimmed.capacitors[k] == pytest.approx(factor * nominal.capacitors[k], rel=1e-12)
            # every branch keeps Rz_k C_k, so the lead goes down as the capacitor goes up
            assert trimmed.lead[k] == pytest.approx(nominal.lead[k] / factor, rel=1e-12)
            assert trimmed.bank_lead[k] * trimmed.capacitors[k] == \
                pytest.approx(nominal.bank_lead[k] * nominal.capacitors[k], rel=1e-12)


def test_code_moves_the_capacitors_and_leads_together():
    frequency = np.logspace(5, 8, 600)
    corners = [measure.response_figures(frequency, model.Filter.at(code=code).response(frequency))["f3db_mhz"]
               for code in (0, 26, 63)]
    assert corners[0] > corners[1] > corners[2]
    # the same input strings in both, since switch_factor also moves the gain switches
    strings = (3975.0, 1975.0, 975.0, 475.0)
    for code, factor in ((0, 0.675), (63, 1.4625)):
        coded = model.Filter.at(code=code, strings=strings).response(frequency)
        scaled = model.Filter.at(capacitor_factor=factor, lead_factor=1 / factor, switch_factor=1 / factor,
                                 strings=strings).response(frequency)
        assert np.allclose(coded, scaled, rtol=1e-9, atol=0)


@pytest.mark.parametrize("code", [-1, 64, 26.0, "26", True, None])
def test_bad_code_fails(code):
    with pytest.raises(model.ModelError):
        model.code_factor(code)
    with pytest.raises(model.ModelError):
        model.Filter.at(code=code)


def test_trim_array_load_sits_on_the_summing_node():
    design = model.Filter.at()
    loaded = model.Filter.at(trim_capacitances=(40e-15,) * 5)
    for k in range(5):
        assert loaded.summing_capacitance[k] - design.summing_capacitance[k] == \
            pytest.approx(40e-15 - model.DESIGN_TRIM_CAPACITANCES[k])
    with pytest.raises(model.ModelError):
        model.Filter.at(trim_capacitances=(40e-15,) * 4)
    with pytest.raises(model.ModelError):
        model.Filter.at(trim_capacitances=(-1e-15,) * 5)


def test_code_pins_are_msb_first():
    from ola import model_bench
    assert model_bench.code_pins(26) == "0 vdd vdd 0 vdd 0"
    assert model_bench.code_pins(0) == "0 0 0 0 0 0"
    assert model_bench.code_pins(63) == "vdd vdd vdd vdd vdd vdd"
    assert model_bench.code_pins(32) == "vdd 0 0 0 0 0"
    assert model_bench.code_pins(1) == "0 0 0 0 0 vdd"
