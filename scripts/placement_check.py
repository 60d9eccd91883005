"""Matching of the op-amp's placement, read from the row table of its layout script.

Every position is a linear form in the instances' drawn widths and heights and the
gap between them, kept exact with fractions, so a centroid or a mirror image holds
here only if it holds for whatever widths the kit's generators draw.

A group split into several instances a side must give both halves one centroid,
and in each of its rows every n-side instance must be the mirror image of a p-side
instance about the group's centre there. Any other group must be mirrored about
the block's centre line. Rows of the input pair and the CMFB pair
start and end with a dummy.

Usage: python3 scripts/placement_check.py layout/ola_opamp.tcl
"""

import argparse
import re
import sys
from fractions import Fraction

# groups the matching must cover, p side first
SPLIT = [("xm1p", "xm1n"), ("xmca", "xmcb"), ("xmsp", "xmsn"), ("xmncp", "xmncn"),
         ("xmplp", "xmpln"), ("xm9p", "xm9n")]
MIRRORED = [("xm11p", "xm11n"), ("xmpcp", "xmpcn"), ("xmzp", "xmzn"), ("xrsp", "xrsn"),
            ("xrpp", "xrpn"), ("xrsnp", "xrsnn"), ("xrca", "xrcb"), ("xccp", "xccn"),
            ("xcsp", "xcsn")]
DUMMY_ENDS = [("xm1p", "xm1n"), ("xmca", "xmcb")]
FLAGS = {"m", "d", "s"}


class TableError(ValueError):
    pass


def tcl_words(text):
    """Words of a Tcl list, braces grouping; anything that needs substitution is refused."""
    words, depth, current, started = [], 0, [], False
    for char in text:
        if depth == 0:
            if char.isspace():
                if started:
                    words.append("".join(current))
                    current, started = [], False
            elif char == "{":
                if started:
                    raise TableError(f"brace inside a word: {''.join(current)}{{")
                depth, started = 1, True
            elif char == "}":
                raise TableError("unbalanced }")
            elif char in '"[]$\\;':
                raise TableError(f"unread character {char!r} in a table")
            else:
                current.append(char)
                started = True
        else:
            if char == "{":
                depth += 1
            elif char == "}":
                depth -= 1
                if depth == 0:
                    words.append("".join(current))
                    current, started = [], False
                    continue
            current.append(char)
    if depth:
        raise TableError("unbalanced {")
    if started:
        words.append("".join(current))
    return words


def table(script, name):
    """Text of `set NAME {...}` in the script."""
    match = re.search(rf"^set {name} \{{", script, re.MULTILINE)
    if not match:
        raise TableError(f"no table {name}")
    depth = 1
    for index in range(match.end(), len(script)):
        depth += {"{": 1, "}": -1}.get(script[index], 0)
        if depth == 0:
            return script[match.end():index]
    raise TableError(f"table {name} is not closed")


def rows_of(words, width, name):
    if len(words) % width:
        raise TableError(f"{name} has {len(words)} words, not a multiple of {width}")
    return [words[i:i + width] for i in range(0, len(words), width)]


def number(text, where):
    try:
        return Fraction(text)
    except ValueError:
        raise TableError(f"{where}: not a number: {text}") from None


class Placement:
    def __init__(self, script):
        self.devices = {}
        for name, model, w, l, nf, *nets in rows_of(tcl_words(table(script, "mos_table")), 9, "mos_table"):
            self.devices[name] = ("mos", model, number(w, name), number(l, name), int(number(nf, name)), nets)
        for name, width, l, segments, *nets in rows_of(tcl_words(table(script, "res_table")), 6, "res_table"):
            self.devices[name] = ("res", width, number(l, name), int(number(segments, name)), 1, nets)
        for name, side, *nets in rows_of(tcl_words(table(script, "cap_table")), 4, "cap_table"):
            self.devices[name] = ("cap", number(side, name), None, None, 1, nets)
        self.twins = []
        for pair in tcl_words(table(script, "twins")):
            names = tcl_words(pair)
            if len(names) != 2 or any(n not in self.devices for n in names):
                raise TableError(f"twins: not a pair of devices: {pair}")
            self.twins.append(tuple(names))
        self.instances = []
        rows = tcl_words(table(script, "rows"))
        if not rows:
            raise TableError("rows: empty")
        for index, row in enumerate(rows):
            parts = tcl_words(row)
            if len(parts) != 2:
                raise TableError(f"row {index}: not {{options entries}}")
            options = tcl_words(parts[0])
            if len(options) % 2 or any(key != "well" for key in options[::2]):
                raise TableError(f"row {index}: unknown options {parts[0]}")
            entries = [self.entry(index, text) for text in tcl_words(parts[1])]
            if not entries:
                raise TableError(f"row {index}: no entries")
            self.place(index, entries)
        self.check_counts()

    def entry(self, row, text):
        words = tcl_words(text)
        if not words or words[0] not in self.devices:
            raise TableError(f"row {row}: unknown device in {{{text}}}")
        kind = self.devices[words[0]][0]
        fingers, flags, extra = 1, set(), Fraction(0)
        for word in words[1:]:
            if word in FLAGS:
                flags.add(word)
            elif word.startswith("+"):
                extra = number(word[1:], f"row {row}")
            elif word.isdigit() and kind == "mos":
                fingers = int(word)
            else:
                raise TableError(f"row {row}: unread word {word!r} in {{{text}}}")
        if kind == "mos" and not (len(words) > 1 and words[1].isdigit()):
            raise TableError(f"row {row}: {{{text}}} gives no finger count")
        return {"row": row, "name": words[0], "fingers": fingers, "flags": flags, "extra": extra}

    def size(self, entry):
        """What sets an instance's drawn size: the generator's parameters and the extra room."""
        kind, a, b, c, nf, _ = self.devices[entry["name"]]
        if kind == "mos":
            return (kind, a, b / nf, c, entry["fingers"], entry["extra"])
        if kind == "res":
            return (kind, a, b / c, c, entry["extra"])
        return (kind, a, entry["extra"])

    def place(self, row, entries):
        """x and y of each instance as {symbol: coefficient}, as the layout script places them."""
        gap = ("gap",)
        total = {gap: Fraction(len(entries) - 1)}
        for entry in entries:
            add(total, {("width", self.size(entry)): Fraction(1)})
        x = scaled(total, Fraction(-1, 2))
        for entry in entries:
            width = {("width", self.size(entry)): Fraction(1)}
            entry["x"] = add(dict(x), scaled(width, Fraction(1, 2)))
            entry["y"] = {("top", row): Fraction(1), ("height", self.size(entry)): Fraction(-1, 2)}
            add(x, width)
            add(x, {gap: Fraction(1)})
            self.instances.append(entry)

    def check_counts(self):
        drawn = {}
        for entry in self.instances:
            if "d" not in entry["flags"]:
                drawn[entry["name"]] = drawn.get(entry["name"], 0) + entry["fingers"]
        for name, (kind, *_, nf, _) in self.devices.items():
            if drawn.get(name, 0) != nf:
                unit = "fingers" if kind == "mos" else "instances"
                raise TableError(f"{name}: {drawn.get(name, 0)} {unit} drawn, the table gives {nf}")

    def side(self, name):
        return [e for e in self.instances if e["name"] == name and "d" not in e["flags"]]


def add(form, other):
    for key, value in other.items():
        form[key] = form.get(key, Fraction(0)) + value
        if form[key] == 0:
            del form[key]
    return form


def scaled(form, factor):
    return {key: value * factor for key, value in form.items() if value * factor != 0}


def centroid(instances, axis):
    weight = sum(e["fingers"] for e in instances)
    total = {}
    for e in instances:
        add(total, scaled(e[axis], Fraction(e["fingers"], weight)))
    return total


def mirror_misses(p_side, n_side, centre):
    """n-side instances with no p-side mirror image about centre (a form) in their row."""
    misses, free = [], list(p_side)
    for n in n_side:
        image = add(scaled(centre, Fraction(2)), scaled(n["x"], Fraction(-1)))
        match = next((p for p in free if p["row"] == n["row"] and p["x"] == image
                      and p["fingers"] == n["fingers"] and p["extra"] == n["extra"]
                      and p["flags"] ^ n["flags"] == {"m"}), None)
        if match is None:
            misses.append(f"{n['name']} in row {n['row']} has no mirrored twin")
        else:
            free.remove(match)
    return misses


def check_group(placement, p_name, n_name, split):
    p_side, n_side = placement.side(p_name), placement.side(n_name)
    if not p_side or not n_side:
        return [f"{p_name}/{n_name}: a half is not drawn"]
    if placement.devices[p_name][:4] != placement.devices[n_name][:4]:
        return [f"{p_name}/{n_name}: the halves differ in size"]
    misses = []
    if split:
        if len(p_side) < 2:
            misses.append("not split")
        for axis in ("x", "y"):
            if centroid(p_side, axis) != centroid(n_side, axis):
                misses.append(f"centroids differ in {axis}")
        for row in sorted({e["row"] for e in p_side + n_side}):
            here_p = [e for e in p_side if e["row"] == row]
            here_n = [e for e in n_side if e["row"] == row]
            centre = centroid(here_p + here_n, "x")
            if len(here_p) != len(here_n):
                misses.append(f"row {row} holds {len(here_p)} p and {len(here_n)} n instances")
            else:
                misses += mirror_misses(here_p, here_n, centre)
    else:
        if len(p_side) != len(n_side):
            misses.append(f"{len(p_side)} p and {len(n_side)} n instances")
        misses += mirror_misses(p_side, n_side, {})
    return [f"{p_name}/{n_name}: {miss}" for miss in misses]


def check_dummy_ends(placement, names):
    misses = []
    rows = sorted({e["row"] for e in placement.instances if e["name"] in names and "d" not in e["flags"]})
    for row in rows:
        entries = [e for e in placement.instances if e["row"] == row]
        for end in (entries[0], entries[-1]):
            if "d" not in end["flags"] or end["name"] not in names:
                misses.append(f"row {row} of {'/'.join(names)} does not end in a dummy")
                break
    return misses


def check(script):
    """Misses of the placement in the script's text; an unreadable table raises TableError."""
    placement = Placement(script)
    twins = set(placement.twins)
    misses = []
    for pair in SPLIT + MIRRORED:
        if pair not in twins:
            misses.append(f"{pair[0]}/{pair[1]}: not in the twins table")
    for pair in placement.twins:
        split = pair in SPLIT or (pair not in MIRRORED and len(placement.side(pair[0])) > 1)
        misses += check_group(placement, *pair, split=split)
    for names in DUMMY_ENDS:
        misses += check_dummy_ends(placement, names)
    return placement, misses


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("script")
    options = parser.parse_args(arguments)
    try:
        with open(options.script) as handle:
            placement, misses = check(handle.read())
    except (OSError, TableError) as error:
        print(f"placement_check: {error}", file=sys.stderr)
        return 1
    for miss in misses:
        print(f"placement_check: {miss}", file=sys.stderr)
    if misses:
        return 1
    print(f"placement_check: {len(placement.twins)} matched groups, "
          f"{len(placement.instances)} instances, no misses")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
