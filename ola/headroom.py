"""Saturation margin of every op-amp and bias device, and overdrive of the virtual-ground switches and nulling devices.

Command bench: it reads the device list from the netlist that signoff supplies,
takes the filter's operating point at 18 dB with both capacitor banks on, every trim
branch on (code 63) and the input common mode 0.1 V above and below VCM, then with every op-amp output driven
0.25 V either side of VCM for the nulling devices, and prints the smallest margin.
"""

import os
import re
import sys

from ola import measure, stability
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

# triode nulling devices of the op-amp, judged by their overdrive at the top of the swing
NULLING = {"xmzp", "xmzn"}
SWING = 0.25
GAIN_18DB = 10 ** (18 / 20)

# Code 63 turns every trim branch on, so each of their series switches is judged. The
# operating point does not depend on the code otherwise, since no branch carries DC.
CODE = 63
SWITCHES = [("ola_gainbank", f"xdut.xgain.xsw{side}3") for side in "pn"] + \
    [("ola_capbank", f"xdut.xint{k}.xbank.xsw{side}") for k in range(1, 6) for side in "pn"] + \
    [("ola_trimbank", f"xdut.xint{k}.{array}.xsw{side}{bit}") for k in range(1, 6)
     for array in ("xtrim", "xbank.xtrim") for side in "pn" for bit in range(6)]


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
        if name.lower() in NULLING:
            kind = "nulling"
        elif gate in ("vdd", "vss"):
            raise measure.MeasureError(f"ola_opamp device {name} has its gate on {gate} and no margin to judge")
        else:
            kind = "saturation"
        for position in range(1, 6):
            chosen.append((f"xdut.xint{position}.xamp.{name}", model, kind))
    if sum(kind == "nulling" for _, _, kind in chosen) != 5 * len(NULLING):
        raise measure.MeasureError("ola_opamp lacks a nulling device")
    for name, model, _ in devices(text, "ola_bias"):
        if name not in NOT_SATURATED["ola_bias"]:
            chosen.append((f"xdut.xbias.{name}", model, "saturation"))
    models = {cell: {name: model for name, model, _ in devices(text, cell)}
              for cell in ("ola_gainbank", "ola_capbank", "ola_trimbank")}
    for cell, path in SWITCHES:
        name = path.split(".")[-1]
        if name not in models[cell]:
            raise measure.MeasureError(f"{cell} has no switch {name}")
        chosen.append((path, models[cell][name], "switch"))
    return chosen


def coded_fixture(folder):
    """A copy of the filter fixture at code 63 in the run folder, and its path."""
    with open(os.path.join(os.getcwd(), "benches", "fixture_filter.spice")) as handle:
        text = stability.coded_fixture(handle.read(), CODE)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"fixture_code{CODE}.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def vector(path, model, quantity):
    return f"@m.{path}.m{model}[{quantity}]"


def quantities(kind):
    if kind == "saturation":
        return ("vds", "vdsat")
    if kind == "nulling":
        return ("vgs", "vth", "vbs")
    return ("vgs", "vth")


def deck(header, netlist, fixture, chosen, offset, difference=0.0):
    title = f"headroom with the input common mode {offset:+.1f} V from VCM"
    if difference:
        title = f"headroom with {difference:+.4f} V differential drive"
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        ".param bw5=1 gaincode=3 node=0",
        f".include {fixture}",
        "vsupply vdd 0 {vdd}",
        f"vdrvp drvp 0 {{0.36*vdd{offset + difference / 2:+.5f}}}",
        f"vdrvn drvn 0 {{0.36*vdd{offset - difference / 2:+.5f}}}",
        ".control",
        "op",
        "print v(vcm)",
    ]
    for path, model, kind in chosen:
        for quantity in quantities(kind):
            lines.append(f"print {vector(path, model, quantity)}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_values(log):
    values = {}
    for match in re.finditer(r"^(@m\.\S+\[\w+\]|v\(vcm\))\s*=\s*(\S+)", log, re.MULTILINE):
        values[match.group(1).lower()] = float(match.group(2))
    return values


def looked_up(values, path, model, names):
    try:
        return [values[vector(path, model, quantity).lower()] for quantity in names]
    except KeyError as missing:
        raise measure.MeasureError(f"no value for {missing} in the log") from missing


def margins(log, chosen):
    values = read_values(log)
    result = []
    for path, model, kind in chosen:
        first, second = looked_up(values, path, model, quantities(kind)[:2])
        result.append((abs(first) - abs(second), path, kind))
    return result


def swing_levels(logs, chosen):
    """Overdrive of each nulling device where its output sits highest, as (overdrive, path, level above VCM).

    The body is on vss, so the source (the output) is -vbs. The two logs drive the
    filter in opposite directions, and each device is taken from the one that puts
    its own output above VCM.
    """
    tables = [read_values(log) for log in logs]
    result = []
    for path, model, kind in chosen:
        if kind != "nulling":
            continue
        best = None
        for values in tables:
            if "v(vcm)" not in values:
                raise measure.MeasureError("no value for v(vcm) in the log")
            gate, threshold, body = looked_up(values, path, model, quantities(kind))
            level = -body - values["v(vcm)"]
            if best is None or level > best[2]:
                best = (gate - threshold, path, level)
        result.append(best)
    if not result:
        raise measure.MeasureError("no nulling devices to judge")
    return result


def swing(header, netlist, fixture, chosen, folder):
    """Nulling-device overdrives with every op-amp output at least SWING above VCM on one side.

    The filter's DC node gains are all near one at 18 dB, so a differential drive
    of 2 SWING / gain puts each output near SWING. A second pass scales the drive
    so that the lowest of them reaches it.
    """
    nulling = [item for item in chosen if item[2] == "nulling"]
    drive = 2 * SWING / GAIN_18DB
    for attempt in ("first", "scaled"):
        logs = [simulate(os.path.join(folder, f"swing_{attempt}_{name}"), "headroom",
                         deck(header, netlist, fixture, nulling, 0.0, sign * drive))
                for name, sign in (("up", 1), ("down", -1))]
        found = swing_levels(logs, nulling)
        lowest = min(level for _, _, level in found)
        if lowest <= 0:
            raise measure.MeasureError(f"an op-amp output stayed {1e3 * lowest:.0f} mV from VCM under drive")
        drive *= SWING / lowest
    if lowest < SWING - 0.002:
        raise measure.MeasureError(f"the lowest output reached only {1e3 * lowest:.0f} mV above VCM")
    return found


def main():
    try:
        header, netlist, folder = environment()
        fixture = coded_fixture(folder)
        with open(netlist) as handle:
            chosen = checked_devices(handle.read())
        biased = [item for item in chosen if item[2] != "nulling"]
        worst = []
        for case, offset in CASES.items():
            log = simulate(os.path.join(folder, case), "headroom", deck(header, netlist, fixture, biased, offset))
            found = margins(log, biased)
            for margin, path, kind in sorted(found)[:3]:
                print(f"{case}: {path} ({kind}) {1e3 * margin:.0f} mV", file=sys.stderr)
            worst.append(min(found))
        found = swing(header, netlist, fixture, chosen, folder)
        for margin, path, level in sorted(found)[:3]:
            print(f"swing: {path} (nulling) {1e3 * margin:.0f} mV, output {1e3 * level:.0f} mV above VCM",
                  file=sys.stderr)
        worst.append(min((margin, path, "nulling") for margin, path, _ in found))
    except (measure.MeasureError, OSError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    margin, path, kind = min(worst)
    print(f"margin_mv = {1e3 * margin:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
