#!/usr/bin/env python3
"""Plot the filter's AC response at each corner from a signoff run's folders.

It generates doc/response.png; the title names the netlists of the run.
"""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from ola import measure  # noqa: E402

CURVES = [("ac", "tt", "10 MHz, tt"), ("ac", "slow_cold", "10 MHz, slow_cold"),
          ("ac", "fast_hot", "10 MHz, fast_hot"), ("ac5", "tt", "5 MHz, tt")]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="spec folder of a signoff run, e.g. build/signoff/ola_leapfrog/spec")
    parser.add_argument("--output", default="doc/response.png")
    arguments = parser.parse_args()

    figure, (whole, band) = plt.subplots(1, 2, figsize=(9, 3.6))
    for bench, corner, label in CURVES:
        path = os.path.join(arguments.run, bench, corner, "response.dat")
        table = measure.read_table(path, ["frequency", "real(h)", "imag(h)"])
        gain = 20 * np.log10(np.abs(table["real(h)"] + 1j * table["imag(h)"]))
        whole.semilogx(table["frequency"] / 1e6, gain, label=label)
        band.semilogx(table["frequency"] / 1e6, gain, label=label)
    whole.set_ylim(-70, 5)
    band.set_xlim(0.1, 14)
    band.set_ylim(-1.0, 0.6)
    for axis in (whole, band):
        axis.set_xlabel("frequency (MHz)")
        axis.set_ylabel("gain (dB)")
        axis.grid(True, which="both", alpha=0.3)
    extracted = os.path.isdir(os.path.join(arguments.run, "..", "cells", "ola_opamp"))
    whole.set_title("response, extracted op-amp" if extracted else "response, schematic")
    band.set_title("passband")
    band.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
