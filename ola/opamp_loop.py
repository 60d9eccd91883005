"""Loop gain of the drawn op-amp as op-amp 5 sits in the filter, 5 MHz setting, test tap on.

Command bench of the op-amp's own configuration. Op-amp 5 is the netlist that signoff
supplies, broken at its output transistors as in the stability bench; the other four
are the schematic, and the bias, banks, gain strings and taps come from spice/.
"""

import os
import re
import sys

from ola import measure, stability
from ola.command import environment, simulate, subcircuit

POSITION = 5
SETTING = 1
CELLS = ("ola_bias", "ola_capbank", "ola_trimbank", "ola_gainbank", "ola_tap")


def renamed(text, old, new):
    """A subcircuit's text under another name, header and .ends."""
    lines = text.splitlines()
    lines[0] = re.sub(rf"^(\.subckt\s+){old}\b", rf"\g<1>{new}", lines[0], flags=re.IGNORECASE)
    lines[-1] = f".ends {new}"
    return "\n".join(lines)


def place(filter_text, integrator_text, schematic_text):
    """Subcircuits for the filter with every op-amp but op-amp 5 on its schematic."""
    opamp = renamed(subcircuit(schematic_text, "ola_opamp"), "ola_opamp", "ola_opamp_schematic")
    integrator = renamed(integrator_text, "ola_integrator", "ola_integrator_schematic")
    integrator, count = re.subn(r"^(xamp\s.*\s)ola_opamp(\s*)$", r"\1ola_opamp_schematic\2", integrator,
                                flags=re.MULTILINE)
    if count != 1:
        raise measure.MeasureError("ola_integrator has no op-amp xamp")
    text = filter_text
    for position in stability.POSITIONS:
        if position == POSITION:
            continue
        text, count = re.subn(rf"^(xint{position}\s.*\s)ola_integrator(\s)", r"\1ola_integrator_schematic\2", text,
                              flags=re.MULTILINE)
        if count != 1:
            raise measure.MeasureError(f"ola_filter has no integrator xint{position}")
    return "\n".join([opamp, integrator, text])


def main():
    root = os.getcwd()
    try:
        header, netlist, folder = environment()
        spice = os.path.join(root, "spice")
        with open(os.path.join(spice, "ola_filter.spice")) as handle:
            filter_text = handle.read()
        with open(os.path.join(spice, "ola_integrator.spice")) as handle:
            integrator_text = subcircuit(handle.read(), "ola_integrator")
        with open(os.path.join(spice, "ola_opamp.spice")) as handle:
            schematic_text = handle.read()
        with open(netlist) as handle:
            opamp_text = stability.probed_opamp(handle.read())
        with open(os.path.join(root, "benches", "fixture_filter.spice")) as handle:
            fixture = "".join(line for line in handle
                              if not (line.lower().startswith(".include") and "/spice/" in line))

        # the blocks around the op-amp, which this configuration does not list
        cells = "\n".join(f".include {os.path.join(spice, cell + '.spice')}" for cell in CELLS)
        filter_text = cells + "\n" + place(filter_text, integrator_text, schematic_text)
        text = stability.deck(header, netlist, opamp_text, integrator_text, filter_text, fixture, POSITION, SETTING)
        run = os.path.join(folder, f"amp{POSITION}_bw{SETTING}")
        simulate(run, "loop", text)
        frequency, loop = stability.loop_gain(run, "dm")
        margin, crossing = stability.checked(measure.phase_margin, frequency, loop, "differential")
        frequency, loop = stability.loop_gain(run, "cm")
        common, _ = stability.checked(measure.phase_margin, frequency, loop, "common mode")
    except (measure.MeasureError, OSError) as error:
        print(f"opamp_loop: {error}", file=sys.stderr)
        return 1

    print(f"pm_deg = {margin:.4g}")
    print(f"gbw_mhz = {crossing / 1e6:.4g}")
    print(f"cm_pm_deg = {common:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
