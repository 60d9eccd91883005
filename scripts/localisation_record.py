#!/usr/bin/env python3
"""The tester's fault localisation on the healthy die, its mismatch samples and planted slips, into doc/fault_localisation.rst."""

import argparse
import concurrent.futures
import glob
import math
import os
import re
import shutil
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import runrecord  # noqa: E402
from runrecord import RecordError, list_table  # noqa: E402

from ola import localisation, measure, model  # noqa: E402

FOLDER = "build/locate"
PATCHES = "tests/faults/locate"
BENCH = "taps_tester"
HEALTHY_CORNERS = ("tt", "slow_cold", "fast_hot")
SLIP_CORNER = "tt"
EXAMPLE = "integrator2"
COPIED_BUILD = ("build/extracted", "build/layout")


class Case:
    def __init__(self, name, corner, patch=None):
        self.name = name
        self.corner = corner
        self.patch = patch
        self.folder = os.path.normpath(os.path.join(runrecord.ROOT, FOLDER, name))
        self.failure = None
        self.readings = None
        self.verdict = None

    @property
    def planted(self):
        found = re.search(r"(\d+)$", self.name)
        return int(found.group(1)) if self.patch and found else None

    def slip(self):
        """The patch's own description, its lines after the first up to the first blank one."""
        with open(self.patch) as handle:
            lines = handle.read().split("\n\n", 1)[0].splitlines()
        return " ".join(line.strip() for line in lines[1:])


def run(command, cwd, log=None):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    if log:
        with open(log, "w") as handle:
            handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RecordError(f"{' '.join(command)} ended with status {result.returncode} in {cwd}")
    return result.stdout


def copy_project(destination):
    """Tracked files as they are on disk, with the layout and its extraction."""
    shutil.rmtree(destination, ignore_errors=True)
    os.makedirs(destination)
    for path in run(["git", "ls-files", "-z"], runrecord.ROOT).split("\0"):
        if not path:
            continue
        target = os.path.join(destination, path)
        os.makedirs(os.path.dirname(target), exist_ok=True)
        shutil.copy2(os.path.join(runrecord.ROOT, path), target)
    for folder in COPIED_BUILD:
        source = os.path.join(runrecord.ROOT, folder)
        if not os.path.isdir(source):
            raise RecordError(f"{folder} is missing, run make layout extract first")
        shutil.copytree(source, os.path.join(destination, folder))


def simulate(case):
    """Copy, patch and run the tester's bench; any failure is kept on the case."""
    try:
        copy_project(case.folder)
        if case.patch:
            run(["patch", "-p1", "-s", "-F0", "--no-backup-if-mismatch", "-i", case.patch], case.folder,
                os.path.join(case.folder, "patch.log"))
        log = os.path.join(case.folder, "sim.log")
        output = run(["signoff", "sim", runrecord.CONFIG, BENCH, "--corner", case.corner, "--samples", "0",
                      "--out", "run"], case.folder, log)
        finished = [line for line in output.splitlines() if line.startswith("Not a sign-off.")]
        if not finished:
            raise RecordError(f"{log} does not end as a finished signoff sim")
        if "ola_opamp" in finished[0]:
            raise RecordError(f"{log}: the op-amp was simulated from its schematic")
        case.readings = localisation.tester_readings(os.path.join(case.folder, "run", "spec", BENCH, case.corner))
        case.verdict = localisation.locate(case.readings)
    except (RecordError, measure.MeasureError, OSError) as error:
        case.failure = str(error)
    return case


def frequency_name(frequency):
    return f"{frequency / 1e6:g} MHz" if frequency >= 1e6 else f"{frequency / 1e3:g} kHz"


def percent(value):
    return f"{100 * value:.2f} %"


def polar(value):
    return f"{20 * math.log10(abs(value)):+.3f} dB, {math.degrees(np.angle(value)):+.2f} deg"


def healthy_table(cases):
    body = []
    for case in cases:
        if case.failure:
            body.append([case.corner, "no reading", "", "", f"not judged ({case.failure})"])
            continue
        verdict = case.verdict
        worst = max(verdict.residuals, key=verdict.residuals.get)
        body.append([case.corner, f"{verdict.rc_factor:.3f}", percent(verdict.deviation),
                     f"{percent(verdict.residuals[worst])} (integrator {worst})",
                     "pass" if verdict.passed else f"false call, integrator {verdict.named}"])
    return list_table(["Corner", "RC factor", "Deviation", "Largest residual", "Verdict"], body)


def slip_table(cases):
    body = []
    for case in cases:
        name = f"``{os.path.basename(case.patch)}``"
        if case.failure:
            body.append([name, case.slip(), str(case.planted), "no reading", "", f"miss ({case.failure})"])
            continue
        verdict = case.verdict
        named = "none, the die passes" if verdict.passed else str(verdict.named)
        outcome = "hit" if verdict.named == case.planted else "miss"
        body.append([name, case.slip(), str(case.planted), named, percent(verdict.deviation), outcome])
    return list_table(["Patch", "Slip", "Planted in", "Named", "Deviation", "Outcome"], body, [14, 46, 8, 10, 10, 8])


def example_text(case):
    if case.failure:
        return [f"The example slip ({case.name}) gave no reading: {case.failure}.", ""]
    verdict = case.verdict
    expected = localisation.readings_of(localisation.at_rc_factor(localisation.design(), verdict.rc_factor))
    readings = list_table(["Node"] + [frequency_name(f) for f in localisation.FREQUENCIES],
                          [[str(node)] + [polar(value) for value in case.readings[node]] for node in localisation.NODES])
    fitted = list_table(["Node"] + [frequency_name(f) + ", expected" for f in localisation.FREQUENCIES],
                        [[str(node)] + [polar(value) for value in expected[node]] for node in localisation.NODES])
    integrators = list_table(["Integrator", "Own RC factor", "Residual"],
                             [[str(k), f"{verdict.rc_factors[k]:.3f}", percent(verdict.residuals[k])]
                              for k in localisation.NODES])
    factors = ", ".join(f"{verdict.rc_factors[k]:.3f}" for k in localisation.NODES)
    named = f"integrator {verdict.named}" if verdict.named else "no integrator"
    return [
        f"The example is ``{os.path.basename(case.patch)}``. {case.slip()} The tester reads these ratios",
        f"at {case.corner}:",
        "",
        readings,
        f"The five integrators' own RC factors are {factors}, so the die's RC factor is their median,",
        f"{verdict.rc_factor:.3f}. At that factor the design's transfers are:",
        "",
        fitted,
        f"The worst reading is {percent(verdict.deviation)} off, against a tolerance of",
        f"{percent(localisation.TOLERANCE)}, so the die {'passes' if verdict.passed else 'fails'}. The residuals",
        "of the five summing nodes at the fitted factor are:",
        "",
        integrators,
        f"The largest residual names {named}.",
        "",
    ]


def miss_reason(verdict):
    if verdict.passed:
        return f"passes at {percent(verdict.deviation)}"
    return f"names integrator {verdict.named}"


def by_frequency(case):
    """Worst deviation over the nodes at each of the tester's frequencies."""
    expected = localisation.readings_of(localisation.at_rc_factor(localisation.design(), case.verdict.rc_factor))
    errors = np.array([np.abs(case.readings[node] / expected[node] - 1) for node in localisation.NODES])
    return errors.max(axis=0)


def residual_sentence(cases):
    """Where the healthy die's residual and deviation lie, as the run gives them."""
    judged = [case for case in cases if case.verdict]
    largest = {case.corner: max(case.verdict.residuals, key=case.verdict.residuals.get) for case in judged}
    if len(set(largest.values())) == 1:
        integrator = next(iter(largest.values()))
        where = (f"At every corner the largest residual is integrator {integrator}'s ("
                 + ", ".join(f"{percent(case.verdict.residuals[integrator])} at {case.corner}" for case in judged)
                 + ").")
    else:
        where = "The largest residual lies in " + ", ".join(
            f"integrator {integrator}'s equation at {corner}" for corner, integrator in largest.items()) + "."
    worst = max(judged, key=lambda case: case.verdict.deviation)
    spread = by_frequency(worst)
    return where + (f" At {worst.corner} the worst reading is off by "
                    + ", ".join(f"{percent(value)} at {frequency_name(frequency)}"
                                for value, frequency in zip(spread, localisation.FREQUENCIES)) + ".")


def mismatch_verdicts(folder, corner):
    """The localisation of every mismatch sample of one run of the tester's bench."""
    cells = os.path.join(folder, "cells")
    drawn = sorted(os.listdir(cells)) if os.path.isdir(cells) else []
    if drawn != ["ola_opamp"]:
        raise RecordError(f"the mismatch run in {folder} simulated {drawn or 'no'} extracted cells, "
                          "not the op-amp alone")
    spec = os.path.join(folder, "spec", BENCH)
    names = sorted(name for name in os.listdir(spec) if name.startswith(f"{corner}_sample_")) \
        if os.path.isdir(spec) else []
    if not names:
        raise RecordError(f"no {corner} samples in {spec}")
    verdicts = []
    for name in names:
        try:
            verdicts.append((name, localisation.locate(localisation.tester_readings(os.path.join(spec, name)))))
        except measure.MeasureError as error:
            raise RecordError(f"{name}: {error}") from error
    return verdicts


def mismatch_text(verdicts, corner, seed):
    deviations = np.array([verdict.deviation for _, verdict in verdicts])
    false_calls = [(name, verdict) for name, verdict in verdicts if not verdict.passed]
    largest = [max(verdict.residuals, key=verdict.residuals.get) for _, verdict in verdicts]
    counts = ", ".join(f"integrator {k} in {largest.count(k)}" for k in localisation.NODES if largest.count(k))
    text = [
        "Healthy dies with mismatch",
        "--------------------------",
        "",
        f"The tolerance is set from {len(verdicts)} mismatch samples of the healthy die at {corner}, where",
        "the nominal die reads furthest from the design's transfers (``signoff sim",
        f"signoff/ola_leapfrog.toml {BENCH} --corner {corner} --samples {len(verdicts)} --seed {seed}``,",
        "extracted op-amp, other blocks on their schematics).",
        "",
        list_table(["Figure", "Mean", "Sigma", "Highest"], [
            ["Deviation", percent(deviations.mean()), percent(deviations.std(ddof=1)), percent(deviations.max())],
        ]),
        f"The largest residual lies with {counts}.",
        "",
    ]
    if false_calls:
        text += [f"{len(false_calls)} healthy samples read beyond the tolerance and would be called faulty: "
                 + "; ".join(f"{name} ({percent(verdict.deviation)}, integrator {verdict.named})"
                             for name, verdict in false_calls) + ".", ""]
    else:
        text += [f"No sample reads beyond the tolerance of {percent(localisation.TOLERANCE)}, so none would be called "
                 "faulty.", ""]
    return text, false_calls


def write_record(output, healthy, slips, date, commit, seconds, jobs, mismatch):
    for case in healthy + slips:
        cells = os.path.join(case.folder, "run", "cells")
        drawn = sorted(os.listdir(cells)) if os.path.isdir(cells) else []
        if not case.failure and drawn != ["ola_opamp"]:
            raise RecordError(f"{case.name} simulated {drawn or 'no'} extracted cells, not the op-amp alone")
    if "ola_opamp" not in runrecord.given_netlists():
        raise RecordError(f"{runrecord.CONFIG} gives ola_opamp no merged extraction")
    worst_healthy = max((case.verdict.deviation for case in healthy if case.verdict), default=None)
    false_calls = [case for case in healthy if case.failure or not case.verdict.passed]
    misses = [case for case in slips if case.failure or case.verdict.named != case.planted]

    text = [
        ".. generated by scripts/localisation_record.py (make locate); edit the script, not this file",
        "",
        "Fault localisation",
        "==================",
        "",
        "A die that fails rejection must be traced to one integrator. The test bus puts each integrator",
        "output (taps 1 to 5) and the input pins (tap 6) on tp and tn while the filter runs, and the",
        "tester divides each node's reading by tap 6's at the same frequency. The path from a node to the",
        "pins is the same for every tap, so the ratio is the node's own transfer from the input pins.",
        f"The tester reads at {', '.join(frequency_name(f) for f in localisation.FREQUENCIES[:-1])} and "
        f"{frequency_name(localisation.FREQUENCIES[-1])}, all at the 10 MHz, 0 dB setting.",
        "",
        "Procedure",
        "---------",
        "",
        "With every integrator's input and output known, each integrator's summing-node equation can be",
        "checked on its own. We write it as in the filter model: every branch carries its driving",
        "voltage less the summing node's error v_k / A(s), through R for a resistor and through the",
        "lead resistor and C_k for the capacitor, whose far end and the damping resistor's are the",
        "opposite output. The gain string takes the input pins' voltage.",
        "",
        "1. Fit the RC factor. The untrimmed corner scales every RC product together (about 0.8 to 1.2),",
        "   with the op-amps' bandwidth following it as 1/RC. Each integrator's equation gives the factor",
        "   that balances it best over the three frequencies, and the die's factor is the median of the",
        "   five, so one faulty integrator cannot pull it.",
        "2. Judge the die. The design's node transfers at that factor are the expected readings, and the",
        f"   die passes when every reading is within {percent(localisation.TOLERANCE)} of its expected value",
        "   (the magnitude of reading / expected - 1, which covers gain and phase). The tolerance is set",
        "   from the healthy die below.",
        "3. Name the integrator. Each summing node's residual is what is left of its KCL over the sum of",
        "   its branch currents' magnitudes, the worst of the three frequencies. A failing die names the",
        "   integrator with the largest residual.",
        "",
        "The design's transfers come from the filter model of the built filter at tt: the netlist's",
        f"capacitors and lead resistors, filter resistors of {localisation.design().resistor / 1e3:.3g} kOhm and the",
        "five op-amps as the model bench fits them in place on the extracted op-amp at tt (DC gain",
        f"{20 * math.log10(min(a.dc_gain for a in model.DESIGN_AMPLIFIERS)):.0f} dB or more, GBW "
        f"{min(a.gbw_hz for a in model.DESIGN_AMPLIFIERS) / 1e6:.0f} MHz or more). Each summing node",
        "carries its op-amp's input, a switched-off bank and, on integrator 1, the gain bank, as",
        f"the model bench measures them at tt ({1e15 * max(model.DESIGN_INPUT_CAPACITANCES):.0f} fF a side for "
        "the op-amp).",
        "",
        "Run",
        "---",
        "",
        f"Run: ``make locate`` on {date}, commit {commit}, {seconds:.0f} s with {jobs} simulations at once.",
        "Each case is a copy of the project under ``build/locate/`` (tracked files, the layout and its",
        "extraction), with the slip's patch from ``tests/faults/locate/`` applied by ``patch -p1``. The",
        f"``{BENCH}`` bench runs there by ``signoff sim signoff/ola_leapfrog.toml {BENCH} --corner CORNER",
        "--samples 0``, an AC analysis of each tap through the bus into the tester's 10 pF pins, and the",
        "script reads the pins as the tester would. The readings come from the schematic blocks with the",
        "extracted op-amp: ola_opamp from the drawn layout in all five positions (capacitance only,",
        "parallel fingers merged by ``make extract``), every other block from its schematic. The expected",
        "transfers and the equations of the procedure come from the filter model.",
        "",
        "Healthy die",
        "-----------",
        "",
        "The unpatched die at the three corners, with its fitted RC factor, its worst reading against the",
        "expected one, and its largest residual. A failing verdict here is a false call.",
        "",
        healthy_table(healthy),
    ]
    if worst_healthy is not None:
        text += [f"The healthy die's worst deviation is {percent(worst_healthy)}, against the tolerance of",
                 f"{percent(localisation.TOLERANCE)}. " + residual_sentence(healthy), ""]
    text += ["False calls: " + (", ".join(case.corner for case in false_calls) if false_calls else "none") + ".", ""]
    verdicts, corner, seed = mismatch
    sampled, sampled_calls = mismatch_text(verdicts, corner, seed)
    text += sampled + ["Worked example", "--------------", ""]
    text += example_text(next(case for case in slips if case.name == EXAMPLE))
    text += [
        "Planted slips",
        "-------------",
        "",
        f"Five slips, one in each integrator, each run once at {SLIP_CORNER}. The patches are deliberate test",
        "bugs applied to a copy, never to the project.",
        "",
        slip_table(slips),
        "Misses: " + ("; ".join(f"{case.name} ({case.failure or miss_reason(case.verdict)})"
                                for case in misses) if misses else "none") + ".",
        "",
        "Limits",
        "------",
        "",
        f"Each slip runs at {SLIP_CORNER} only, with no mismatch. The readings are AC transfers through the bus,",
        "not a tester's tones, and the op-amps' gain and bandwidth in the design's transfers are those at",
        "tt. The procedure sees every block through the integrators' equations, so a slip in the gain",
        "bank would be named as integrator 1, and a slip in a tap would show in the equation of every",
        "integrator that uses that node. Neither is planted here.",
    ]
    with open(os.path.join(runrecord.ROOT, output), "w") as handle:
        handle.write("\n".join(text).rstrip() + "\n")
    return false_calls + [name for name, _ in sampled_calls], misses


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--output", default="doc/fault_localisation.rst")
    parser.add_argument("--mismatch", required=True, help="run folder of the taps_tester bench with mismatch samples")
    parser.add_argument("--corner", default="slow_cold", help="corner of the mismatch samples")
    parser.add_argument("--seed", type=int, required=True, help="seed of the mismatch samples")
    arguments = parser.parse_args()

    patches = sorted(glob.glob(os.path.join(runrecord.ROOT, PATCHES, "*.patch")))
    if not patches:
        print(f"localisation_record: no patches in {PATCHES}", file=sys.stderr)
        return 1
    healthy = [Case(f"healthy_{corner}", corner) for corner in HEALTHY_CORNERS]
    slips = [Case(os.path.basename(path)[:-len(".patch")], SLIP_CORNER, os.path.abspath(path)) for path in patches]
    if EXAMPLE not in [case.name for case in slips]:
        print(f"localisation_record: the example slip {EXAMPLE} has no patch", file=sys.stderr)
        return 1

    try:
        date, commit = runrecord.identity()
        if run(["git", "status", "--porcelain", "--untracked-files=all", "--", PATCHES], runrecord.ROOT):
            commit += " with uncommitted changes to the planted slips"
    except RecordError as error:
        print(f"localisation_record: {error}", file=sys.stderr)
        return 1

    start = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        list(pool.map(simulate, healthy + slips))
    seconds = time.monotonic() - start

    try:
        mismatch = (mismatch_verdicts(arguments.mismatch, arguments.corner), arguments.corner, arguments.seed)
        false_calls, misses = write_record(arguments.output, healthy, slips, date, commit, seconds, arguments.jobs,
                                           mismatch)
    except RecordError as error:
        print(f"localisation_record: {error}", file=sys.stderr)
        return 1
    for case in healthy:
        print(f"{case.name}: " + (case.failure or f"rc {case.verdict.rc_factor:.3f}, deviation "
                                  f"{percent(case.verdict.deviation)}, "
                                  f"{'pass' if case.verdict.passed else 'false call'}"))
    for case in slips:
        print(f"{case.name}: " + (case.failure or f"named {case.verdict.named}, "
                                  f"{'hit' if case.verdict.named == case.planted else 'miss'}"))
    print(f"{arguments.output}: {len(false_calls)} false calls, {len(misses)} misses, {seconds:.0f} s")
    failed = [case for case in healthy + slips if case.failure]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
