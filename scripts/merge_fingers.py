"""Merge the parallel fingers of an extracted netlist into one device each.

The drawn op-amp is extracted finger by finger (422 MOS with the dummies,
against the schematic's 36), which makes every whole-filter transient about eight
times slower. Fingers with the same model, w, l, gate and bulk whose drain and
source join the same two nets are one device drawn in parts, so they are written
as one instance in the schematic's form: w the fingers' total, nf their number,
and ad, as, pd and ps the totals of the fingers, so the junction area and
perimeter, and every extracted capacitor, stay as Magic found them. The kit's
mismatch term scales with 1/sqrt(w l mult) of an instance, so a total w draws the
same spread as the separate fingers, where ngspice's m would give every finger
one draw of a single finger's spread. A finger whose drain is the other's source
is turned round before its areas are added.

With --schematic, a merged device takes the name of the schematic device with the
same model, gate, bulk and drain and source nets (the extraction keeps the
schematic's net names), so that benches which print device names show xm1p in
place of X14; a device with no such match, a dummy, keeps its extracted name.

Usage: python3 scripts/merge_fingers.py EXTRACTED.spice --output MERGED.spice [--schematic CELL.spice]
The output is generated; it lives under build/ and is not committed.
"""

import argparse
import re
import sys

GEOMETRY = ("ad", "as", "pd", "ps")
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    """A SPICE number with its scale suffix (Magic writes a long perimeter as 1.15248k)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def is_mos(words):
    return (len(words) > 5 and words[0][0] in "xX"
            and words[5].startswith("sky130_fd_pr__") and "fet_" in words[5])


def parameters(words):
    values = {}
    for word in words:
        name, _, value = word.partition("=")
        if not value:
            raise ValueError(f"not a name=value parameter: {word}")
        values[name.lower()] = value
    return values


def schematic_names(path):
    """Schematic MOS names by (model, gate, bulk, low net, high net); a key two devices share is left out."""
    names, shared = {}, set()
    with open(path) as handle:
        for line in handle:
            words = line.split(";")[0].split()
            if not is_mos(words):
                continue
            drain, gate, source, bulk, model = words[1:6]
            key = (model, gate, bulk) + tuple(sorted((drain, source)))
            if key in names:
                shared.add(key)
            names[key] = words[0]
    return {key: name for key, name in names.items() if key not in shared}


def merge(lines, names=None):
    """Lines of one netlist, with the MOS of each subcircuit merged; returns (lines, before, after)."""
    names = names or {}
    used = set()
    out, groups, order = [], {}, []
    before = 0

    def flush():
        for key in order:
            name, drain, gate, source, bulk, model, w, l, count, sums = groups[key]
            geometry = " ".join(f"{g}={sums[g]:.8g}" for g in GEOMETRY)
            width = number(w) * count
            out.append(f"{name} {drain} {gate} {source} {bulk} {model} w={width:.8g} l={l} nf={count} {geometry}")
        groups.clear()
        order.clear()

    for line in lines:
        words = line.split()
        if words and words[0].lower().startswith(".ends"):
            flush()
            out.append(line)
            continue
        if not is_mos(words):
            out.append(line)
            continue
        before += 1
        name, drain, gate, source, bulk, model = words[:6]
        values = parameters(words[6:])
        if set(values) - set(GEOMETRY) - {"w", "l"}:
            raise ValueError(f"{name}: parameters other than w, l, ad, as, pd, ps: {sorted(values)}")
        if "m" in values or "nf" in values:
            raise ValueError(f"{name}: already multiplied")
        low, high = sorted((drain, source))
        key = (model, gate, bulk, low, high, values["w"], values["l"])
        if key not in groups:
            given = names.get((model, gate, bulk, low, high))
            if given and given not in used:
                name = given
                used.add(given)
            groups[key] = [name, drain, gate, source, bulk, model, values["w"], values["l"], 0,
                           {g: 0.0 for g in GEOMETRY}]
            order.append(key)
        group = groups[key]
        turned = drain != group[1]
        for g in GEOMETRY:
            source_side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[g] if turned else g
            group[9][g] += number(values.get(source_side, "0"))
        group[8] += 1
    if order:
        raise ValueError("MOS lines after the last .ends")
    after = sum(1 for line in out if is_mos(line.split()))
    return out, before, after


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--output", required=True)
    parser.add_argument("--schematic")
    options = parser.parse_args(arguments)
    with open(options.netlist) as handle:
        lines = handle.read().splitlines()
    if any(line.startswith("+") for line in lines):
        print("merge_fingers: continuation lines are not read", file=sys.stderr)
        return 1
    try:
        names = schematic_names(options.schematic) if options.schematic else {}
        merged, before, after = merge(lines, names)
    except ValueError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    if before == 0:
        print("merge_fingers: no MOS found", file=sys.stderr)
        return 1
    with open(options.output, "w") as handle:
        handle.write(f"* generated by scripts/merge_fingers.py from {options.netlist}: "
                     f"{before} MOS fingers written as {after} devices with nf\n")
        handle.write("\n".join(merged) + "\n")
    print(f"merge_fingers: {before} fingers, {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
