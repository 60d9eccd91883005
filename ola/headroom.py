"""Saturation margin of every op-amp and bias device, and overdrive of the virtual-ground switches.

Command bench: it reads the device list from the netlist that signoff supplies,
takes the filter's operating point at 18 dB with both capacitor banks on and the
input common mode 0.1 V above and below VCM, and prints the smallest margin.
"""

import os
import re
import sys

from ola import measure
from ola.command import environment, simulate, subcircuit

CASES = {"high": 0.1, "low": -0.1}

# devices in triode or off by design, so they have no saturation margin to keep
NOT_SATURATED = {
    "ola_bias": {
        "xmpu": "weak start-up pull-up",
        "xmclr": "start-up clear device",
        "xmst": "start-up kick device, off once the reference runs",
    },
}

SWITCHES = [f"xdut.xgain.xsw{side}3" for side in "pn"] + \
    [f"xdut.xint{k}.xbank.xsw{side}" for k in range(1, 6) for side in "pn"]


def devices(text, cell):
    """MOS instances of a subcircuit as (name, model, gate), in netlist order.

    A drawn dummy (drain, gate and source on one net) carries no current and has
    no saturation to keep, so it is left out; the schematic has none.
    """
    found = []
    for line in subcircuit(text, cell).splitlines()[1:-1]:
        words = line.split()
        if len(words) > 5 and words[0].lower().startswith("x") and re.match(r"sky130_fd_pr__[np]fet_", words[5]):
            if words[1] == words[2] == words[3]:
                continue
            found.append((words[0], words[5], words[2]))
    if not found:
        raise measure.MeasureError(f"{cell} has no MOS devices")
    return found


def checked_devices(text):
    """(instance path, model, kind) for every device to judge; kind is saturation or switch."""
    chosen = []
    for name, model, gate in devices(text, "ola_opamp"):
        # a gate on a supply makes the device a triode resistor (the nulling devices)
        if gate in ("vdd", "vss"):
            continue
        for position in range(1, 6):
            chosen.append((f"xdut.xint{position}.xamp.{name}", model, "saturation"))
    for name, model, _ in devices(text, "ola_bias"):
        if name not in NOT_SATURATED["ola_bias"]:
            chosen.append((f"xdut.xbias.{name}", model, "saturation"))
    switch_models = {name: model for name, model, _ in devices(text, "ola_gainbank") + devices(text, "ola_capbank")}
    for path in SWITCHES:
        chosen.append((path, switch_models[path.split(".")[-1]], "switch"))
    return chosen


def vector(path, model, quantity):
    return f"@m.{path}.m{model}[{quantity}]"


def deck(header, netlist, fixture, chosen, offset):
    lines = [
        f"headroom with the input common mode {offset:+.1f} V from VCM",
        f".include {header}",
        f".include {netlist}",
        ".param bw5=1 gaincode=3 node=0",
        f".include {fixture}",
        "vsupply vdd 0 {vdd}",
        f"vdrvp drvp 0 {{0.36*vdd{offset:+.2f}}}",
        f"vdrvn drvn 0 {{0.36*vdd{offset:+.2f}}}",
        ".control",
        "op",
    ]
    for path, model, kind in chosen:
        quantities = ("vds", "vdsat") if kind == "saturation" else ("vgs", "vth")
        for quantity in quantities:
            lines.append(f"print {vector(path, model, quantity)}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def margins(log, chosen):
    values = {}
    for match in re.finditer(r"^(@m\.\S+\[\w+\])\s*=\s*(\S+)", log, re.MULTILINE):
        values[match.group(1).lower()] = float(match.group(2))
    result = []
    for path, model, kind in chosen:
        quantities = ("vds", "vdsat") if kind == "saturation" else ("vgs", "vth")
        try:
            first, second = (values[vector(path, model, quantity).lower()] for quantity in quantities)
        except KeyError as missing:
            raise measure.MeasureError(f"no value for {missing} in the log") from missing
        result.append((abs(first) - abs(second), path, kind))
    return result


def main():
    fixture = os.path.join(os.getcwd(), "benches", "fixture_filter.spice")
    try:
        header, netlist, folder = environment()
        with open(netlist) as handle:
            chosen = checked_devices(handle.read())
        worst = []
        for case, offset in CASES.items():
            log = simulate(os.path.join(folder, case), "headroom", deck(header, netlist, fixture, chosen, offset))
            found = margins(log, chosen)
            for margin, path, kind in sorted(found)[:3]:
                print(f"{case}: {path} ({kind}) {1e3 * margin:.0f} mV", file=sys.stderr)
            worst.append(min(found))
    except (measure.MeasureError, OSError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    margin, path, kind = min(worst)
    print(f"margin_mv = {1e3 * margin:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
