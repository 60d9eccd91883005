"""Tuning run on transistors: the replica and the gate-level tuner from a tune edge, then the filter at the code found.

Command bench. The first deck runs ola_replica with ola_tune in kit cells from a tune
edge with fref at 32 MHz, and the second runs the filter's AC in both settings at the
code that the run left on code[5:0].
"""

import argparse
import os
import sys

import numpy as np

from ola import measure, stability
from ola.command import environment, simulate

PERIOD = 1 / 32e6
RESET_RELEASE = 0.1e-6
# A quarter period after an fref rising edge, so the synchroniser's first flop
# never samples tune in the middle of its edge. An edge that does is resolved by
# noise in silicon, while the simulator can hold the flop at its balance point.
TUNE_EDGE = 6 * PERIOD + PERIOD / 4
# A run takes 129 or 130 periods; the deck stops 137 periods after the edge, so
# a run somewhat longer than the run-time row's limit still ends in the record.
STOP = TUNE_EDGE + 137 * PERIOD
CHARGE_PERIODS = 16
STEP = "2n"
TRIALS = 6
BITS = [f"code{bit}" for bit in range(5, -1, -1)]
COLUMNS = ["done", "rst", "charge", "above"] + BITS
# the replica's charging node and the divider's tap, for the decisions' log
PROBES = {"node": "xreplica.node", "tap": "xreplica.xcharge.tap"}


def loop_deck(header, netlist):
    trial = " ".join(f"trial{bit}" for bit in range(5, -1, -1))
    code = " ".join(BITS)
    lines = [
        "tuning run: ola_replica and ola_tune from a tune edge, fref at 32 MHz",
        f".include {header}",
        f".include {netlist}",
        "vsupply vdd 0 {vdd}",
        "",
        "* radio: reference clock, power-on reset and tune, 50 Ohm drivers with 1 ns edges",
        f"vfref fref_drive 0 pulse(0 {{vdd}} 0 1n 1n {PERIOD / 2 - 1e-9:.6g} {PERIOD:.6g})",
        f"vrst rst_drive 0 pwl(0 0 {RESET_RELEASE:.6g} 0 {RESET_RELEASE + 1e-9:.6g} {{vdd}})",
        f"vtune tune_drive 0 pwl(0 0 {TUNE_EDGE:.6g} 0 {TUNE_EDGE + 1e-9:.6g} {{vdd}})",
        "rfref fref_drive fref 50",
        "rrst rst_drive rst_n 50",
        "rtune tune_drive tune 50",
        "",
        f"xtune fref tune rst_n above rst charge {trial} {code} done vdd 0 ola_tune",
        f"xreplica fref rst charge {trial} above vdd 0 ola_replica",
        "",
        "* the register's code inputs and the tune_done wire",
    ]
    lines += [f"c{name} {name} 0 5f" for name in BITS]
    lines += [
        "cdone done 0 50f",
        "",
        "* With the default truncation tolerance the kit's flip-flops lost their state at a",
        "* clock edge in some runs at a 1 ns step, with either integration method; trtol=1",
        "* holds the step control to their internal edges, as in the slow-ramp tester bench.",
        "* Bypass skips the devices whose terminals do not move, as in the function bench.",
        ".option trtol=1 bypass=1",
        ".control",
        "save " + " ".join(COLUMNS + list(PROBES.values())),
        f"tran {STEP} {STOP:.6g}",
    ]
    lines += [f"let {name} = v({node})" for name, node in PROBES.items()]
    lines += [
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata tuning.dat " + " ".join(COLUMNS + list(PROBES)),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def response_deck(header, netlist, code):
    lines = [
        f"filter response at code {code}, 10 and 5 MHz settings",
        f".include {header}",
        f".include {netlist}",
        ".param bw5=0 gaincode=0 node=0",
        ".include $ROOT/benches/filter_drive.spice",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"alterparam code = {code}",
    ]
    for setting, name in ((0, "response10"), (1, "response5")):
        lines += [
            f"alterparam bw5 = {setting}",
            "reset",
            "save outp outn",
            "ac dec 100 100k 100meg",
            "let h = v(outp)-v(outn)",
            f"wrdata {name}.dat real(h) imag(h)",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def logic_level(value, supply):
    """0 or 1 for a settled logic voltage; anything between a fifth and four fifths of the supply fails."""
    if value < 0.2 * supply:
        return 0
    if value > 0.8 * supply:
        return 1
    raise measure.MeasureError(f"logic level {value:.3f} V is undecided on a {supply:.2f} V supply")


def first_rise(time, signal, threshold):
    """Time at which the signal first crosses the threshold going up, by linear interpolation."""
    above = signal >= threshold
    if above[0]:
        raise measure.MeasureError("the signal starts above the threshold")
    rising = np.nonzero(above[1:] & ~above[:-1])[0]
    if rising.size == 0:
        raise measure.MeasureError("the signal never rises through the threshold")
    index = rising[0]
    share = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return float(time[index] + share * (time[index + 1] - time[index]))


def run_figures(table, supply, tune_edge=TUNE_EDGE):
    """Code left on the outputs, run time from the tune edge to done, and the trials counted on charge."""
    time = table["time"]
    done_at = first_rise(time, table["done"], supply / 2)
    if done_at <= tune_edge:
        raise measure.MeasureError("done rose before the tune edge")
    final = time >= time[-1] - 2 * PERIOD
    if not np.any(final):
        raise measure.MeasureError("no samples at the end of the run")
    code = 0
    for name in BITS:
        levels = {logic_level(value, supply) for value in table[name][final]}
        if len(levels) != 1:
            raise measure.MeasureError(f"{name} moves at the end of the run")
        code = 2 * code + levels.pop()
    if logic_level(table["done"][-1], supply) != 1:
        raise measure.MeasureError("done does not stay high")
    charge = table["charge"] >= supply / 2
    rising = np.nonzero(charge[1:] & ~charge[:-1])[0]
    falling = np.nonzero(~charge[1:] & charge[:-1])[0]
    trials = int(rising.size)
    if trials != TRIALS or falling.size != TRIALS or np.any(time[falling] < time[rising]):
        raise measure.MeasureError(f"charge rose {trials} times, the tuner's sequence has {TRIALS} trials")
    lengths = (time[falling] - time[rising]) / PERIOD
    if np.any(np.abs(lengths - CHARGE_PERIODS) > 0.1):
        raise measure.MeasureError("a charge lasted " + ", ".join(f"{length:.2f}" for length in lengths)
                                   + f" periods of fref, not {CHARGE_PERIODS}")
    figures = {"code": code, "run_us": (done_at - tune_edge) * 1e6, "trials": trials}
    if "node" in table and "tap" in table:
        figures["decisions"] = decisions(table, time[falling], supply)
    return figures


def decisions(table, ends, supply):
    """For each trial, node - tap in mV 1.5 ns before the edge that ends the charge, and the tuner's sample of above."""
    found = []
    for end in ends:
        before = np.interp(end - 1.5e-9, table["time"], table["node"] - table["tap"])
        sampled = np.interp(end + PERIOD / 4, table["time"], table["above"])
        found.append((1e3 * float(before), logic_level(sampled, supply)))
    return found


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m ola.tune")
    parser.add_argument("--stability", action="store_true",
                        help="also run the stability bench at the code found")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    root = os.getcwd()
    try:
        header, netlist, folder = environment()
        supply = float(os.environ["SIGNOFF_VDD"])
        run = os.path.join(folder, "loop")
        simulate(run, "loop", loop_deck(header, netlist))
        table = measure.read_table(os.path.join(run, "tuning.dat"), ["time"] + COLUMNS + list(PROBES))
        figures = run_figures(table, supply)
        print(f"trials {figures['trials']}, run {figures['run_us'] / PERIOD / 1e6:.1f} periods of fref",
              file=sys.stderr)
        for number, (difference, above) in enumerate(figures.pop("decisions", []), 1):
            print(f"trial {number}: node - tap {difference:+.2f} mV before the decision, above {above}",
                  file=sys.stderr)

        run = os.path.join(folder, "response")
        simulate(run, "response", response_deck(header, netlist, figures["code"]))
        for name, figure in (("response10", "f3db_mhz"), ("response5", "f3db5_mhz")):
            table = measure.read_table(os.path.join(run, f"{name}.dat"), ["frequency", "real(h)", "imag(h)"])
            response = measure.response_figures(table["frequency"], table["real(h)"] + 1j * table["imag(h)"])
            figures[figure] = response["f3db_mhz"]
    except KeyError as missing:
        print(f"tune: {missing} is not set", file=sys.stderr)
        return 1
    except (measure.MeasureError, OSError) as error:
        print(f"tune: {error}", file=sys.stderr)
        return 1

    print(f"code = {figures['code']}")
    print(f"run_us = {figures['run_us']:.4g}")
    print(f"f3db_mhz = {figures['f3db_mhz']:.4g}")
    print(f"f3db5_mhz = {figures['f3db5_mhz']:.4g}")
    if options.stability:
        os.environ["SIGNOFF_DIR"] = os.path.join(folder, "stability")
        os.makedirs(os.environ["SIGNOFF_DIR"], exist_ok=True)
        return stability.main(["--code", str(figures["code"])])
    return 0


if __name__ == "__main__":
    sys.exit(main())
