"""Wiring capacitance of chosen nets and junction areas of chosen devices in an extracted netlist.

A net's total is every extracted capacitor with one plate on it, to ground or to
another net. A coupling is the sum of the capacitors between two nets. Junction
areas are those of the merged device (scripts/merge_fingers.py), next to the
schematic's.

Usage: python3 scripts/net_capacitance.py EXTRACTED.spice --schematic CELL.spice
"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import merge_fingers  # noqa: E402

NETS = ["fp", "fn", "inp", "inn", "outp", "outn", "xp", "xn", "up", "un"]
COUPLINGS = ["inn:fp", "inp:fn"]
DEVICES = ["xm1p", "xm1n"]


def value(text):
    """A capacitance in farads, with the SPICE scale suffixes that merge_fingers reads."""
    try:
        return merge_fingers.number(text)
    except ValueError:
        raise ValueError(f"not a capacitance: {text}") from None


def capacitors(lines):
    """(net, net, farads) of every capacitor line of the one subcircuit in lines."""
    found, inside, seen = [], False, False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if seen:
                raise ValueError(f"line {number}: a second subcircuit")
            inside = seen = True
        elif keyword.startswith(".ends"):
            inside = False
        elif keyword == ".end":
            continue
        elif not inside:
            raise ValueError(f"line {number}: outside a subcircuit: {line.strip()}")
        elif keyword[0] == "c":
            if len(words) != 4:
                raise ValueError(f"line {number}: not a two-terminal capacitor: {line.strip()}")
            found.append((words[1], words[2], value(words[3])))
        elif keyword[0] != "x":
            raise ValueError(f"line {number}: unread: {line.strip()}")
    if not seen or inside:
        raise ValueError("no complete subcircuit")
    return found


def totals(found):
    result = {}
    for first, second, farads in found:
        if first == second:
            continue
        for net in (first, second):
            result[net] = result.get(net, 0.0) + farads
    return result


def coupling(found, first, second):
    return sum(farads for a, b, farads in found if {a, b} == {first, second})


def junctions(lines, schematic, names):
    """Merged (ad, as) and schematic (ad, as) of each named device, ad on the schematic's drain."""
    merged, _, _ = merge_fingers.merge(lines, merge_fingers.schematic_names(schematic))
    drawn, given, drains = {}, {}, {}
    with open(schematic) as handle:
        for line in handle:
            words = line.split(";")[0].split()
            if merge_fingers.is_mos(words) and words[0] in names:
                values = merge_fingers.parameters(words[6:])
                given[words[0]] = (float(values["ad"]), float(values["as"]))
                drains[words[0]] = words[1]
    for line in merged:
        words = line.split()
        if merge_fingers.is_mos(words) and words[0] in names:
            values = merge_fingers.parameters(words[6:])
            areas = (float(values["ad"]), float(values["as"]))
            # Magic may write a finger's drain as its source
            if words[0] in drains and words[1] != drains[words[0]]:
                areas = areas[::-1]
            drawn[words[0]] = areas
    for name in names:
        if name not in drawn:
            raise ValueError(f"{name}: no merged device of that name in the extraction")
        if name not in given:
            raise ValueError(f"{name}: not in the schematic")
    return {name: (drawn[name], given[name]) for name in names}


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--nets", nargs="+", default=NETS)
    parser.add_argument("--couplings", nargs="+", default=COUPLINGS, metavar="NET:NET")
    parser.add_argument("--devices", nargs="+", default=DEVICES)
    options = parser.parse_args(arguments)
    try:
        with open(options.netlist) as handle:
            lines = handle.read().splitlines()
        if any(line.startswith("+") for line in lines):
            raise ValueError("continuation lines are not read")
        found = capacitors(lines)
        net_totals = totals(found)
        report = []
        for net in options.nets:
            if net not in net_totals:
                raise ValueError(f"net {net} has no capacitor")
            report.append(f"net {net} total_ff={net_totals[net] * 1e15:.2f}")
        for pair in options.couplings:
            first, colon, second = pair.partition(":")
            if not colon or not first or not second:
                raise ValueError(f"not NET:NET: {pair}")
            for net in (first, second):
                if net not in net_totals:
                    raise ValueError(f"net {net} has no capacitor")
            report.append(f"coupling {first} {second} ff={coupling(found, first, second) * 1e15:.2f}")
        for name, (drawn, given) in junctions(lines, options.schematic, options.devices).items():
            report.append(f"device {name} ad={drawn[0]:.4g} as={drawn[1]:.4g} "
                          f"schematic_ad={given[0]:.4g} schematic_as={given[1]:.4g}")
    except (OSError, ValueError) as error:
        print(f"net_capacitance: {error}", file=sys.stderr)
        return 1
    print("\n".join(report))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
