#!/usr/bin/env python3
"""Model records outside CI: yield over spread and mismatch, every setting, noise breakdown.

Block figures come from the model bench's own run folders (`make model-records` runs
it at the three corners and with mismatch samples at tt); this script then writes
doc/model_records.rst from them.
"""

import argparse
import dataclasses
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import runrecord  # noqa: E402
from runrecord import RecordError, list_table  # noqa: E402
from ola import measure, model, model_bench  # noqa: E402

FOLDER = "build/model_records"
CORNERS = ["tt", "slow_cold", "fast_hot"]
TEMPERATURES = {"tt": 27.0, "slow_cold": -40.0, "fast_hot": 85.0}
SEED = 1
DRAWS = 1000
SWEEP = np.logspace(5, 7.7, 271)
F3DB = (8.0, 12.5)
F3DB_5MHZ = (4.0, 6.25)
RIPPLE = 0.5
TUNED_F3DB = (9.7, 10.3)

# The tuning loop's error terms, from the replica and comparator benches (design notes,
# Replica and comparator, commit c06d398, schematic): the crossing at tt, where the time to
# threshold is 16 periods of fref; the comparator's offset over eight samples (rms) and the
# node's slope at the decision, one LSB of the trim to 8.5 mV; the divider's 77 units, 0.15%
# of the corner one sigma. The string's and the replica capacitor's mismatch come from the
# model bench's unit samples.
CROSSING_TT = 25.13
COMPARATOR_OFFSET_MV = 1.65
LSB_MV = 8.5
DIVIDER_SIGMA = 0.0015
STRING_UNITS = 12
REPLICA_UNITS = 3


def corner_blocks(run):
    found = {}
    for corner in CORNERS:
        found[corner] = model_bench.run_figures(os.path.join(run, "spec", "model", corner))
    return found


def mismatch_blocks(run):
    folder = os.path.join(run, "spec", "model")
    samples = sorted(name for name in os.listdir(folder) if name.startswith("tt_sample_"))
    if len(samples) < 10:
        raise RecordError(f"only {len(samples)} mismatch samples in {folder}")
    return [model_bench.run_figures(os.path.join(folder, name)) for name in samples]


def relative_sigma(values):
    values = np.asarray(values, dtype=float)
    return float(np.std(values, ddof=1) / np.mean(values))


def spreads(corners, samples):
    """Global spreads from the corners (taken as 3 sigma) and local ones from the mismatch samples."""
    factor = lambda corner, name: corners[corner][0][name]
    gbw = lambda corner: np.mean([amplifier.gbw_hz for amplifier in corners[corner][1]])
    tracking = [gbw(corner) / gbw("tt") * factor(corner, "resistor_factor") * factor(corner, "capacitor_factor")
                for corner in ("slow_cold", "fast_hot")]
    unit = {name: relative_sigma([sample[0][name] for sample in samples])
            for name in ("resistor_factor", "capacitor_factor", "lead_factor")}
    amplifier_gbw = [amplifier.gbw_hz for sample in samples for amplifier in sample[1]]
    return {
        "resistor": (factor("slow_cold", "resistor_factor") - factor("fast_hot", "resistor_factor")) / 6,
        "capacitor": (factor("slow_cold", "capacitor_factor") - factor("fast_hot", "capacitor_factor")) / 6,
        "lead": (factor("slow_cold", "lead_factor") - factor("fast_hot", "lead_factor")) / 6,
        "gbw_untracked": max(abs(value - 1) for value in tracking) / 3,
        # a branch is two resistor units, a capacitor three MIM units
        "branch_mismatch": unit["resistor_factor"] / math.sqrt(2),
        "capacitor_mismatch": unit["capacitor_factor"] / math.sqrt(3),
        "lead_mismatch": unit["lead_factor"] / math.sqrt(2),
        "gbw_mismatch": relative_sigma(amplifier_gbw),
        "unit_resistor_mismatch": unit["resistor_factor"],
        "unit_capacitor_mismatch": unit["capacitor_factor"],
    }


def tuned_code(resistor, capacitor, sigma, generator):
    """The code that a tuning run leaves on a die with these global R and C factors.

    The replica's time constant is the die's R C times its own string, capacitor, divider and
    comparator errors. The crossing code puts that time constant where tt's crossing puts it,
    and the search ends on the largest whole code below the crossing, within 0 to 63.
    """
    offset = COMPARATOR_OFFSET_MV / LSB_MV * model.TRIM_STEP / model.code_factor(26)
    error = (sigma["unit_resistor_mismatch"] / math.sqrt(STRING_UNITS) * generator.standard_normal()
             + sigma["unit_capacitor_mismatch"] / math.sqrt(REPLICA_UNITS) * generator.standard_normal()
             + DIVIDER_SIGMA * generator.standard_normal() + offset * generator.standard_normal())
    factor = (model.TRIM_FIXED + model.TRIM_STEP * CROSSING_TT) / (resistor * capacitor * (1 + error))
    crossing = (factor - model.TRIM_FIXED) / model.TRIM_STEP
    return int(min(63, max(0, math.floor(crossing))))


def drawn_filter(tt, sigma, generator, temperature=27.0, tuned=False):
    """One die: global R, C and lead factors, op-amp GBW following 1/RC with its own
    untracked part, and every branch, capacitor and op-amp with its own mismatch. With
    tuned, the trim code comes from a tuning run on the die's replica; otherwise it is 26."""
    factors, amplifiers, paths = tt
    resistor = 1 + sigma["resistor"] * generator.standard_normal()
    capacitor = 1 + sigma["capacitor"] * generator.standard_normal()
    lead = 1 + sigma["lead"] * (resistor - 1) / sigma["resistor"]
    tracking = (1 + sigma["gbw_untracked"] * generator.standard_normal()) / (resistor * capacitor)
    loads = {name: paths[name] for name in model_bench.LOADS}
    code = tuned_code(resistor, capacitor, sigma, generator) if tuned else model.NOMINAL_CODE
    drawn = model.Filter.at(resistor_factor=resistor, capacitor_factor=capacitor, lead_factor=lead,
                            temperature=temperature, code=code, **loads)
    drawn.capacitors = tuple(value * (1 + sigma["capacitor_mismatch"] * generator.standard_normal())
                             for value in drawn.capacitors)
    drawn.lead = tuple(value * (1 + sigma["lead_mismatch"] * generator.standard_normal()) for value in drawn.lead)
    # the branches into one node sit in parallel in the model, so one factor a node with their combined spread
    drawn.branch_factors = tuple(1 + sigma["branch_mismatch"] / math.sqrt(2) * generator.standard_normal()
                                 for _ in range(5))
    drawn.amplifiers = tuple(dataclasses.replace(amplifier, gbw_hz=amplifier.gbw_hz * tracking *
                                                 (1 + sigma["gbw_mismatch"] * generator.standard_normal()))
                             for amplifier in amplifiers)
    return drawn


def figures(filter_model, sweep=SWEEP):
    return measure.response_figures(sweep, filter_model.response(sweep))


def yield_run(tt, sigma, tuned=False):
    generator = np.random.default_rng(SEED)
    corners, ripples, failures = [], [], []
    for draw in range(DRAWS):
        die = drawn_filter(tt, sigma, generator, tuned=tuned)
        try:
            values = figures(die)
        except measure.MeasureError as error:
            failures.append((draw, str(error)))
            continue
        corners.append(values["f3db_mhz"])
        ripples.append(values["ripple_db"])
    return np.array(corners), np.array(ripples), failures


def settings(corners):
    rows = []
    for corner in CORNERS:
        factors, amplifiers, paths = corners[corner]
        for double in (False, True):
            for code in range(4):
                filter_model = model_bench.measured_filter(factors, amplifiers, paths, gain_code=code,
                                                           double=double, temperature=TEMPERATURES[corner])
                values = figures(filter_model)
                window = F3DB_5MHZ if double else F3DB
                met = window[0] <= values["f3db_mhz"] <= window[1] and values["ripple_db"] <= RIPPLE
                rows.append([corner, "5 MHz" if double else "10 MHz", f"{6 * code} dB",
                             f"{values['gain_db']:.2f}", f"{values['f3db_mhz']:.3f}", f"{values['ripple_db']:.3f}",
                             f"{values['rejection_db']:.1f}", "met" if met else "**missed**"])
    return rows


def noise_rows(corners):
    rows = []
    for corner in CORNERS:
        factors, amplifiers, paths = corners[corner]
        filter_model = model_bench.measured_filter(factors, amplifiers, paths, temperature=TEMPERATURES[corner])
        noise, shares = filter_model.output_noise()
        groups = {"filter resistors": 0.0, "lead resistors": 0.0, "op-amps": 0.0, "input string": 0.0}
        for name, share in shares.items():
            key = ("filter resistors" if name.startswith("resistors") else "lead resistors" if name.startswith("lead")
                   else "op-amps" if name.startswith("op-amp") else "input string")
            groups[key] += share
        dynamic_range = 20 * math.log10(0.8 / 2 / math.sqrt(2) / noise)
        rows.append([corner, f"{1e6 * noise:.1f}", f"{dynamic_range:.2f}"] +
                    [f"{100 * groups[key]:.1f}" for key in groups])
    return rows


def write(run, output):
    date, commit = runrecord.load_identity(FOLDER)
    agreement = next((row["max"] for row in runrecord.rows() if row["name"] == "model_ripple_agreement"), None)
    if agreement is None:
        raise RecordError(f"{runrecord.CONFIG} has no row model_ripple_agreement")
    corners = corner_blocks(os.path.join(run, "corners"))
    samples = mismatch_blocks(os.path.join(run, "mismatch"))
    sigma = spreads(corners, samples)
    f3db, ripple, failures = yield_run(corners["tt"], sigma)
    inside = (f3db >= F3DB[0]) & (f3db <= F3DB[1])
    flat = ripple <= RIPPLE
    both = inside & flat
    cells = os.path.join(run, "corners", "cells")
    extracted = sorted(os.listdir(cells)) if os.path.isdir(cells) else []
    netlists = ("with " + ", ".join(extracted) + " from the drawn layout, extracted, and every other block "
                "from its schematic") if extracted else "with every block from its schematic"

    lines = [
        "Model records",
        "=============",
        "",
        f".. Generated by scripts/model_records.py (make model-records) on {date} at commit {commit}.",
        "   Do not edit by hand.",
        "",
        "These figures come from the model (ola/model.py), fed with block figures that the model bench",
        f"simulated at commit {commit} ({netlists}). The block runs were",
        "``signoff sim signoff/ola_leapfrog.toml model --corner tt,slow_cold,fast_hot --samples 0`` and",
        f"``signoff sim signoff/ola_leapfrog.toml model --corner tt --samples {len(samples)} --seed {SEED}``.",
        "Nothing below is a transistor figure.",
        "",
        "Spread",
        "------",
        "",
        "The global spread of the filter resistor, the lead resistor and the MIM unit is taken as",
        "normal with the slow_cold and fast_hot factors at plus and minus three sigma. The lead",
        "resistor follows the filter resistor's draw, since both are res_high_po. The op-amps' GBW",
        "follows 1/(R C) through the constant-gm bias, and the part that the corners show it does not",
        "follow is drawn on top, again with the corners at three sigma. Local mismatch of every",
        "integrator's capacitor, lead and input branches and of every op-amp's GBW comes from the",
        f"{len(samples)} mismatch samples at tt. Temperature sits inside the corners' global draw. The",
        "corner crossings record holds RC extremes beyond the two locked corners,",
        "such as ss at 85 C with R and C high, which this draw reaches only far out in its tails.",
        "Every die keeps the summing-node capacitances (op-amp inputs, banks and gain switches) and",
        "the bank switches that the model bench measured at tt.",
        "",
        list_table(["Quantity", "Sigma (%)", "Source"], [
            ["Filter resistor, global", f"{100 * sigma['resistor']:.2f}", "corners"],
            ["MIM capacitor, global", f"{100 * sigma['capacitor']:.2f}", "corners"],
            ["Lead resistor, global", f"{100 * sigma['lead']:.2f}", "corners"],
            ["Op-amp GBW, not tracking 1/RC", f"{100 * sigma['gbw_untracked']:.2f}", "corners"],
            ["Filter resistor unit, mismatch", f"{100 * sigma['unit_resistor_mismatch']:.3f}", "mismatch samples"],
            ["MIM unit, mismatch", f"{100 * sigma['unit_capacitor_mismatch']:.3f}", "mismatch samples"],
            ["Op-amp GBW, mismatch", f"{100 * sigma['gbw_mismatch']:.3f}", "mismatch samples"],
        ], widths=[40, 15, 25]),
        "",
        "Yield of the 10 MHz setting",
        "---------------------------",
        "",
        f"{DRAWS} dies drawn with seed {SEED}, at 0 dB. The window is 8.0 to 12.5 MHz for the -3 dB",
        "corner and 0.5 dB for the ripple.",
        "",
        list_table(["Figure", "Mean", "Sigma", "Lowest", "Highest", "Inside (%)"], [
            ["-3 dB corner (MHz)", f"{f3db.mean():.3f}", f"{f3db.std(ddof=1):.3f}", f"{f3db.min():.3f}",
             f"{f3db.max():.3f}", f"{100 * inside.mean():.1f}"],
            ["Ripple (dB)", f"{ripple.mean():.3f}", f"{ripple.std(ddof=1):.3f}", f"{ripple.min():.3f}",
             f"{ripple.max():.3f}", f"{100 * flat.mean():.1f}"],
        ]),
        "",
        f"{both.sum()} of {f3db.size} dies meet both ({100 * both.mean():.1f}%).",
        "",
        f"The highest ripple of the {f3db.size} dies, {ripple.max():.3f} dB, is the model's. The model bench holds",
        f"the model's ripple within {agreement:g} dB of the transistors' at each corner (row model_ripple_agreement),",
        "and the transistors' own ripple with mismatch is in the mismatch record.",
    ]
    if failures:
        lines += ["", f"{len(failures)} draws gave no figures: " +
                  "; ".join(f"draw {draw}: {error}" for draw, error in failures[:5]) + "."]
    else:
        lines += ["", "Every draw gave its figures."]
    misses = [f"draw {index}: {f3db[index]:.3f} MHz, {ripple[index]:.3f} dB" for index in np.flatnonzero(~both)]
    if misses:
        lines += ["", "Dies that miss: " + "; ".join(misses[:20]) + ("; and more." if len(misses) > 20 else ".")]
    tuned_f3db, tuned_ripple, tuned_failures = yield_run(corners["tt"], sigma, tuned=True)
    tuned_inside = (tuned_f3db >= TUNED_F3DB[0]) & (tuned_f3db <= TUNED_F3DB[1])
    comparator = COMPARATOR_OFFSET_MV / LSB_MV * model.TRIM_STEP
    lines += [
        "",
        "Tuned corner",
        "------------",
        "",
        f"The same {DRAWS} dies, drawn with the same seed, each at the code that a tuning run on its own",
        "replica finds. The replica shares the die's global R and C factors, and adds its own errors:",
        "",
        list_table(["Term", "Sigma (%)", "Source"], [
            [f"String of {STRING_UNITS} units", f"{100 * sigma['unit_resistor_mismatch'] / math.sqrt(STRING_UNITS):.3f}",
             "filter resistor unit, mismatch samples"],
            ["Replica capacitor", f"{100 * sigma['unit_capacitor_mismatch'] / math.sqrt(REPLICA_UNITS):.3f}",
             "MIM unit, mismatch samples"],
            ["Divider, 77 units", f"{100 * DIVIDER_SIGMA:.2f}", "design notes, Replica and comparator"],
            [f"Comparator offset, {COMPARATOR_OFFSET_MV} mV rms at {LSB_MV} mV per LSB", f"{100 * comparator:.2f}",
             "comparator bench, eight samples at tt"],
        ], widths=[40, 15, 25]),
        "",
        f"The crossing sits at code {CROSSING_TT} at tt (replica bench), and each die's crossing moves as",
        "1/(R C) of its replica. The search ends on the largest whole code below the crossing,",
        "within 0 to 63. What the replica does not copy, the op-amps' finite bandwidth and the",
        "mismatch between the replica's units and the filter's, is in each die's filter as drawn",
        "above. The replica's own time error against ideal capacitors (at most 0.27% at the",
        "locked corners, replica bench) is not drawn.",
        "",
        list_table(["Figure", "Mean", "Sigma", "Lowest", "Highest", "Inside (%)"], [
            ["Tuned -3 dB corner (MHz)", f"{tuned_f3db.mean():.3f}", f"{tuned_f3db.std(ddof=1):.3f}",
             f"{tuned_f3db.min():.3f}", f"{tuned_f3db.max():.3f}", f"{100 * tuned_inside.mean():.1f}"],
            ["Ripple (dB)", f"{tuned_ripple.mean():.3f}", f"{tuned_ripple.std(ddof=1):.3f}",
             f"{tuned_ripple.min():.3f}", f"{tuned_ripple.max():.3f}", f"{100 * (tuned_ripple <= RIPPLE).mean():.1f}"],
        ]),
        "",
        f"{tuned_inside.sum()} of {tuned_f3db.size} dies put the tuned corner within "
        f"{TUNED_F3DB[0]} to {TUNED_F3DB[1]} MHz ({100 * tuned_inside.mean():.1f}%)."
        + (f" {len(tuned_failures)} draws gave no figures." if tuned_failures else " Every draw gave its figures."),
    ]
    lines += [
        "",
        "Every setting",
        "-------------",
        "",
        "Each corner's own block figures, all four gains in both bandwidth settings. A setting is",
        "met when its corner sits in its window (8.0 to 12.5 MHz, or 4.0 to 6.25 MHz) and its ripple",
        "is 0.5 dB or less. The 5 MHz window is held at tt alone by the specification, so a 5 MHz",
        "miss at slow_cold or fast_hot is printed but is not a row of the specification.",
        "",
        list_table(["Corner", "Setting", "Gain", "Passband (dB)", "-3 dB (MHz)", "Ripple (dB)",
                    "Rejection (dB)", "Window"], settings(corners)),
        "",
        "Output noise",
        "------------",
        "",
        "Integrated from 10 kHz to 10 MHz at 10 MHz and 0 dB. Dynamic range is 0.8 V",
        "differential peak-to-peak against it. Shares are of the output noise power.",
        "",
        list_table(["Corner", "Noise (uV rms)", "DR (dB)", "Filter R (%)", "Lead R (%)", "Op-amps (%)",
                    "Input string (%)"], noise_rows(corners)),
        "",
    ]
    with open(output, "w") as handle:
        handle.write("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=["identity", "write"])
    parser.add_argument("--output", default="doc/model_records.rst")
    arguments = parser.parse_args()
    try:
        if arguments.action == "identity":
            runrecord.save_identity(FOLDER)
        else:
            write(FOLDER, arguments.output)
    except (RecordError, measure.MeasureError, model.ModelError, OSError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
