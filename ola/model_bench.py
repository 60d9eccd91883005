"""Model bench: block figures at one corner, the model fed with them, and the filter's own AC.

Command bench of signoff. Every deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST,
so the blocks are simulated at the corner and on the netlists that the run names.
"""

import math
import os
import re
import sys

import numpy as np

from ola import measure, model
from ola.command import environment, simulate

POSITIONS = range(1, 6)
BAND_HZ = 10e6
LOADS = ("input_capacitances", "bank_capacitances", "gain_capacitances", "bank_switches", "trim_capacitances")

# The filter deck runs ola_leapfrog, whose trim pins are tied to the nominal code.
CODE = model.NOMINAL_CODE


def filter_sizes(root):
    """Each integrator's MIM unit side and lead resistance, from the filter's .param lines.

    Both must be the model's design values, since the model's capacitors and leads are those.
    """
    path = os.path.join(root, "spice", "ola_filter.spice")
    with open(path) as handle:
        text = handle.read()
    values = dict(re.findall(r"\b((?:side|lead)[1-5])=([0-9.]+)", text))
    try:
        sides = tuple(float(values[f"side{k}"]) for k in POSITIONS)
        leads = tuple(float(values[f"lead{k}"]) for k in POSITIONS)
    except KeyError as missing:
        raise measure.MeasureError(f"{path} sets no {missing}") from missing
    if sides != model.DESIGN_SIDES:
        raise measure.MeasureError(f"{path} has MIM unit sides {sides} um, the model {model.DESIGN_SIDES}")
    if leads != model.DESIGN_LEADS:
        raise measure.MeasureError(f"{path} has leads {leads}, the model {model.DESIGN_LEADS}")
    return sides, leads


def lead_length(lead):
    """Length of each of the two parallel res_high_po_5p73 units for a lead of `lead` Ohm."""
    return (2 * lead - 72.76) / 56.64


def code_pins(code):
    """Trim pins trim5 to trim0 of a code as supply names."""
    return " ".join("vdd" if code >> bit & 1 else "0" for bit in range(5, -1, -1))


def side_loads(position, side, output, sides, leads):
    """In-place load of one op-amp output: the fixed part of the integrating capacitor
    and its lead to the opposite summing node, two filter-resistor branches, the wire,
    held at AC ground. The trim array is placed once for both sides (trim_load)."""
    name = f"{position}{side}"
    fixed_lead = lead_length(leads[position - 1] / model.TRIM_FIXED)
    fixed_side = (f"{{sqrt({model.TRIM_FIXED})*({sides[position - 1]}+1e6*sw_cap_mim_dw)"
                  f"-1e6*sw_cap_mim_dw}}")
    lines = [
        f"xrza{name} vg cap{name} 0 sky130_fd_pr__res_high_po_5p73 l={fixed_lead:.4f}",
        f"xrzb{name} vg cap{name} 0 sky130_fd_pr__res_high_po_5p73 l={fixed_lead:.4f}",
    ]
    lines += [f"xc{unit}{name} cap{name} {output} sky130_fd_pr__cap_mim_m3_1 w={fixed_side} l={fixed_side}"
              for unit in (1, 2, 3)]
    lines += [f"xr{unit}{name} {output} vg 0 sky130_fd_pr__res_high_po_0p35 l=15.11" for unit in (1, 2, 3, 4)]
    lines += [f"cw{name} {output} 0 30f", f"cwcap{name} cap{name} 0 3f"]
    return lines


def trim_load(position, sides, leads, code=CODE):
    """The integrator's trim array at `code` on both outputs of op-amp `position`."""
    return [f"xtrimload{position} o{position}p o{position}n vg vg {code_pins(code)} vdd 0 ola_trimbank "
            f"side={sides[position - 1]} lead={leads[position - 1]}"]


def blocks_deck(header, netlist, sides, leads):
    lines = [
        "model bench: filter units and the five op-amps in place",
        f".include {header}",
        f".include {netlist}",
        ".option sparse",
        "vsupply vdd 0 {vdd}",
        "vgnd vg 0 {0.36*vdd}",
        "",
        "* one filter resistor unit, one lead resistor unit and one MIM unit",
        "vrsense vg runit 0.01",
        "xrunit runit vg 0 sky130_fd_pr__res_high_po_0p35 l=15.11",
        "vlsense vg lunit 0.01",
        f"xlunit lunit vg 0 sky130_fd_pr__res_high_po_5p73 l={lead_length(leads[0]):.4f}",
        "vcunit cunit vg dc 0 ac 1",
        f"xcunit cunit vg sky130_fd_pr__cap_mim_m3_1 w={sides[0]} l={sides[0]}",
        "",
        "* each gain code's string with its switch, and one test tap on, 10 mV across each",
    ]
    for code in range(4):
        pins = " ".join("vdd" if index == code else "0" for index in range(4))
        lines += [
            f"vgain{code} gin{code} vg 0.01",
            f"xgain{code} gin{code} vg gsum{code} vg {pins} vdd 0 ola_gainbank",
            f"vgsum{code} gsum{code} vg dc 0 ac 1",
        ]
    lines += [
        "",
        "* one capacitor bank of each integrator off, one on with its trim branches off,",
        "* and one trim array with every branch off, their summing side driven",
    ]
    for k in POSITIONS:
        lines += [
            f"xbankoff{k} vg vg boff{k} vg 0 {code_pins(CODE)} vdd 0 ola_capbank side={sides[k - 1]} lead={leads[k - 1]}",
            f"vbankoff{k} boff{k} vg dc 0 ac 1",
            f"xbankon{k} vg vg bon{k} vg vdd {code_pins(0)} vdd 0 ola_capbank side={sides[k - 1]} lead={leads[k - 1]}",
            f"vbankon{k} bon{k} vg dc 0 ac 1",
            f"xtrimoff{k} vg vg toff{k} vg {code_pins(0)} vdd 0 ola_trimbank side={sides[k - 1]} lead={leads[k - 1]}",
            f"vtrimoff{k} toff{k} vg dc 0 ac 1",
        ]
    lines += [
        "",
        "vtapin tin vg 0.01",
        "xtapon tin vg tbus vg vdd vdd 0 ola_tap",
        "vtapbus tbus vg 0",
        "",
        "* bias for the five op-amps",
        "xbias ib1 ib2 ib3 ib4 ib5 vcm vdd 0 ola_bias",
    ]
    for k in POSITIONS:
        lines += [
            "",
            f"* op-amp {k}, inputs driven, DC loop closed through inductors open above a few Hz",
            f"xamp{k} in{k}p in{k}n o{k}p o{k}n vcm ib{k} vdd 0 ola_opamp",
            f"vin{k}p in{k}p f{k}p dc 0 ac 1",
            f"vin{k}n in{k}n f{k}n dc 0",
            f"ldc{k}p o{k}n f{k}p 1e9",
            f"ldc{k}n o{k}p f{k}n 1e9",
            f"cdc{k}p f{k}p vg 1",
            f"cdc{k}n f{k}n vg 1",
            f"xbank{k} o{k}n o{k}p vg vg 0 {code_pins(CODE)} vdd 0 ola_capbank side={sides[k - 1]} "
            f"lead={leads[k - 1]}",
            f"xtap{k} o{k}p o{k}n vg vg 0 vdd 0 ola_tap",
        ]
        lines += side_loads(k, "p", f"o{k}p", sides, leads) + side_loads(k, "n", f"o{k}n", sides, leads)
        lines += trim_load(k, sides, leads)
    lines += [
        "cloadp o5p 0 1p",
        "cloadn o5n 0 1p",
        "rload o5p o5n 20k",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let unit_r = 0.01 / abs(i(vrsense))",
        "let lead_r = 0.01 / abs(i(vlsense))",
        "echo \"resistor_unit_ohm = $&unit_r\"",
        "echo \"lead_unit_ohm = $&lead_r\"",
        "let tap_r = 0.01 / abs(i(vtapbus))",
        "echo \"tap_path_ohm = $&tap_r\"",
    ]
    for code in range(4):
        lines += [f"let string{code} = 0.01 / abs(i(vgsum{code}))", f"echo \"gain_string{code}_ohm = $&string{code}\""]
    lines += [
        "save all",
        "ac dec 40 1k 1g",
        "let mim_f = abs(imag(i(vcunit))) / (2 * pi * frequency)",
        "wrdata mim.dat real(mim_f)",
    ]
    # With only the p input driven, the current into it less the current into the n
    # input is what a differential drive draws from each side, because the pair is
    # symmetric. The switch is read across its terminals inside the bank, so a bank
    # drawn with other node names stops the deck rather than giving a wrong value. Its
    # trim branches are off, so the current is the fixed part's alone.
    for k in POSITIONS:
        lines += [
            f"let a{k} = (v(o{k}p) - v(o{k}n)) / (v(in{k}p) - v(in{k}n))",
            f"wrdata amp{k}.dat real(a{k}) imag(a{k})",
            f"let yin{k} = i(vin{k}n) - i(vin{k}p)",
            f"wrdata input{k}.dat real(yin{k}) imag(yin{k})",
            f"let yoff{k} = -i(vbankoff{k})",
            f"wrdata bankoff{k}.dat real(yoff{k}) imag(yoff{k})",
            f"let zswitch{k} = (v(bon{k}) - v(xbankon{k}.leadp)) / -i(vbankon{k})",
            f"wrdata switch{k}.dat real(zswitch{k}) imag(zswitch{k})",
            f"let ytrim{k} = -i(vtrimoff{k})",
            f"wrdata trimoff{k}.dat real(ytrim{k}) imag(ytrim{k})",
        ]
    for code in range(4):
        lines += [f"let ygain{code} = -i(vgsum{code})",
                  f"wrdata gainbank{code}.dat real(ygain{code}) imag(ygain{code})"]
    for k in POSITIONS:
        lines += [
            f"noise v(o{k}p,o{k}n) vin{k}p dec 20 10k 10meg",
            "setplot noise1" if k == 1 else f"setplot noise{2 * k - 1}",
            f"wrdata noise{k}.dat inoise_spectrum",
            "setplot ac1",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def filter_deck(header, netlist, root):
    return "\n".join([
        "model bench: whole filter AC, 10 MHz and 0 dB",
        f".include {header}",
        f".include {netlist}",
        ".param bw5=0 gaincode=0",
        f".include {root}/benches/response.spice",
        ".end",
    ]) + "\n"


def echoed(log, name):
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            value = float(words[2])
            if math.isfinite(value) and value > 0:
                return value
    raise measure.MeasureError(f"the blocks deck printed no {name}")


def complex_table(path, name):
    table = measure.read_table(path, ["frequency", f"real({name})", f"imag({name})"])
    return table["frequency"], table[f"real({name})"] + 1j * table[f"imag({name})"]


def at_frequency(frequency, values, at_hz):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values)
    if frequency.size < 2 or not frequency[0] <= at_hz <= frequency[-1]:
        raise measure.MeasureError(f"the sweep does not cover {at_hz:g} Hz")
    return complex(np.interp(at_hz, frequency, values.real) + 1j * np.interp(at_hz, frequency, values.imag))


def capacitance(frequency, admittance, at_hz=BAND_HZ):
    """Capacitance of an admittance at one frequency, Im(Y) / omega; it must be capacitive."""
    value = at_frequency(frequency, admittance, at_hz).imag / (2 * math.pi * at_hz)
    if not math.isfinite(value) or value <= 0:
        raise measure.MeasureError(f"the admittance is not capacitive at {at_hz:g} Hz ({value:g} F)")
    return value


def resistance(frequency, impedance, at_hz=BAND_HZ):
    """Real part of an impedance at one frequency; it must be positive."""
    value = at_frequency(frequency, impedance, at_hz).real
    if not math.isfinite(value) or value <= 0:
        raise measure.MeasureError(f"the impedance has no positive resistance at {at_hz:g} Hz ({value:g} Ohm)")
    return value


def summing_loads(folder):
    """Per-side capacitances on the summing nodes and the bank switches' on resistance.

    The bank's fixed part carries 0.675 of C_k through a switch scaled to match, and each
    trim branch has its share of the same switch, so the whole bank's switch is the fixed
    part's times 0.675.
    """
    table = lambda name, vector: complex_table(os.path.join(folder, f"{name}.dat"), vector)
    return {
        "input_capacitances": tuple(capacitance(*table(f"input{k}", f"yin{k}")) for k in POSITIONS),
        "bank_capacitances": tuple(capacitance(*table(f"bankoff{k}", f"yoff{k}")) for k in POSITIONS),
        "gain_capacitances": tuple(capacitance(*table(f"gainbank{code}", f"ygain{code}")) for code in range(4)),
        "bank_switches": tuple(model.TRIM_FIXED * resistance(*table(f"switch{k}", f"zswitch{k}"))
                               for k in POSITIONS),
        "trim_capacitances": tuple(capacitance(*table(f"trimoff{k}", f"ytrim{k}")) for k in POSITIONS),
    }


def measured_filter(factors, amplifiers, paths, **settings):
    """The model at one corner with every block figure that the blocks deck measured."""
    loads = {name: paths[name] for name in LOADS}
    settings = {"code": CODE, **settings}
    return model.Filter.at(amplifiers=tuple(amplifiers), strings=paths["strings"], **factors, **loads, **settings)


def block_figures(folder, log):
    """Factors, fitted op-amps and the measured input strings and test path from the blocks deck."""
    mim = measure.read_table(os.path.join(folder, "mim.dat"), ["frequency", "real(mim_f)"])
    at_1mhz = float(np.interp(1e6, mim["frequency"], mim["real(mim_f)"]))
    figures = {
        "resistor_factor": echoed(log, "resistor_unit_ohm") / model.RESISTOR_UNIT,
        "lead_factor": echoed(log, "lead_unit_ohm") / model.LEAD_UNIT,
        "capacitor_factor": at_1mhz / model.MIM_UNIT,
    }
    amplifiers = []
    for k in POSITIONS:
        noise = measure.read_table(os.path.join(folder, f"noise{k}.dat"), ["frequency", "inoise_spectrum"])
        frequency, response = complex_table(os.path.join(folder, f"amp{k}.dat"), f"a{k}")
        noise_figures = model.Amplifier.fit_noise(noise["frequency"], noise["inoise_spectrum"])
        amplifiers.append(model.Amplifier.fit(frequency, response, **noise_figures))
    paths = {"strings": tuple(echoed(log, f"gain_string{code}_ohm") for code in range(4)),
             "tap_ohm": echoed(log, "tap_path_ohm"), **summing_loads(folder)}
    return figures, amplifiers, paths


def run_figures(folder):
    """Block figures of one finished run of this bench, from its blocks folder."""
    path = os.path.join(folder, "blocks")
    try:
        with open(os.path.join(path, "blocks.log")) as handle:
            log = handle.read()
    except OSError as error:
        raise measure.MeasureError(f"no blocks log in {folder}: {error}") from error
    return block_figures(path, log)


def main():
    root = os.getcwd()
    try:
        header, netlist, folder = environment()
        temperature = float(os.environ["SIGNOFF_TEMP"])
        blocks = os.path.join(folder, "blocks")
        log = simulate(blocks, "blocks", blocks_deck(header, netlist, *filter_sizes(root)))
        factors, amplifiers, paths = block_figures(blocks, log)

        whole = os.path.join(folder, "filter")
        simulate(whole, "filter", filter_deck(header, netlist, root))
        frequency, response = complex_table(os.path.join(whole, "response.dat"), "h")
        transistors = measure.response_figures(frequency, response)

        filter_model = measured_filter(factors, amplifiers, paths, temperature=temperature)
        predicted = measure.response_figures(frequency, filter_model.response(frequency))
        dynamic_range = filter_model.dynamic_range_db()
    except (measure.MeasureError, model.ModelError, OSError, KeyError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    print("model bench: figures named model_* come from the model fed with this corner's block figures", file=sys.stderr)
    print(f"f3db_error_pct = {100 * abs(predicted['f3db_mhz'] / transistors['f3db_mhz'] - 1):.4g}")
    print(f"transistor_f3db_mhz = {transistors['f3db_mhz']:.5g}")
    print(f"model_f3db_mhz = {predicted['f3db_mhz']:.5g}")
    print(f"model_ripple_db = {predicted['ripple_db']:.4g}")
    print(f"transistor_ripple_db = {transistors['ripple_db']:.4g}")
    print(f"ripple_error_db = {abs(predicted['ripple_db'] - transistors['ripple_db']):.4g}")
    print(f"model_dr_db = {dynamic_range:.4g}")
    for name, value in factors.items():
        print(f"{name} = {value:.5g}")
    print(f"gain_string0_ohm = {paths['strings'][0]:.5g}")
    print(f"tap_path_ohm = {paths['tap_ohm']:.5g}")
    print(f"opamp_input_ff = {1e15 * max(paths['input_capacitances']):.4g}")
    print(f"bank_off_ff = {1e15 * max(paths['bank_capacitances']):.4g}")
    print(f"gain_bank0_ff = {1e15 * paths['gain_capacitances'][0]:.4g}")
    print(f"bank_switch_ohm = {max(paths['bank_switches']):.4g}")
    print(f"trim_off_ff = {1e15 * max(paths['trim_capacitances']):.4g}")
    print(f"opamp_gbw_mhz = {min(amplifier.gbw_hz for amplifier in amplifiers) / 1e6:.4g}")
    print(f"opamp_dc_gain_db = {20 * math.log10(min(amplifier.dc_gain for amplifier in amplifiers)):.4g}")
    print(f"opamp_excess_phase_deg = {max(amplifier.excess_phase_deg(10e6) for amplifier in amplifiers):.4g}")
    print(f"opamp_noise_nv = {1e9 * math.sqrt(max(amplifier.noise_white for amplifier in amplifiers)):.4g}")
    print(f"opamp_flicker_corner_khz = {max(amplifier.noise_corner_hz for amplifier in amplifiers) / 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
