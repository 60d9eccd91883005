#!/usr/bin/env python3
"""Check and failure counts of the Icarus benches, summed over the designs."""

import argparse
import re
import sys


class BenchError(Exception):
    pass


def counts(text, names, source):
    """Each named count exactly once, as 'name = N' on a line of its own."""
    found = {}
    for name in names:
        lines = [line for line in text.splitlines() if line.split("=")[0].strip() == name]
        if len(lines) != 1:
            raise BenchError(f"{source} has {len(lines)} '{name}' lines, not one")
        match = re.fullmatch(rf"{name} = (\d+)", lines[0].strip())
        if not match:
            raise BenchError(f"{source}: cannot read '{lines[0].strip()}'")
        found[name] = int(match.group(1))
    return found


def figures(benches, resets):
    """Sums first, then each design's own counts; both lists name every design once."""
    designs = [design for design, _ in benches]
    if not designs or sorted(designs) != sorted(design for design, _ in resets) or len(set(designs)) != len(designs):
        raise BenchError("every design needs exactly one bench and one reset log")
    own = {}
    for design, text in benches:
        own[design] = counts(text, ["checks", "failures"], f"{design} bench")
        if own[design]["checks"] == 0:
            raise BenchError(f"{design} bench ran no checks")
    for design, text in resets:
        own[design].update(counts(text, ["reset_unknowns"], f"{design} reset test"))
    result = {name: sum(own[design][name] for design in designs)
              for name in ("checks", "failures", "reset_unknowns")}
    for design in designs:
        for name, value in own[design].items():
            result[f"{design}_{name}"] = value
    return result


def pairs(items):
    result = []
    for item in items:
        design, _, path = item.partition("=")
        if not design or not path:
            raise BenchError(f"'{item}' is not DESIGN=LOG")
        try:
            with open(path) as handle:
                result.append((design, handle.read()))
        except OSError as error:
            raise BenchError(f"cannot read {path}: {error}")
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", action="append", default=[], metavar="DESIGN=LOG")
    parser.add_argument("--reset", action="append", default=[], metavar="DESIGN=LOG")
    arguments = parser.parse_args()
    try:
        result = figures(pairs(arguments.bench), pairs(arguments.reset))
    except BenchError as error:
        print(f"rtl_figures: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
