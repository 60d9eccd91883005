"""Shared pieces of the command benches: the signoff environment and one ngspice run."""

import os
import re
import subprocess
import sys

from ola import measure


def environment():
    """Header, netlist and run folder that signoff hands a command bench."""
    try:
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        raise measure.MeasureError(f"{missing} is not set") from missing


def simulate(folder, name, text):
    """Write a deck in its own folder, run ngspice there and return its log; any error fails."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, ROOT=os.getcwd()))
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"\berror\b", log, re.IGNORECASE):
        raise measure.MeasureError(f"ngspice failed in {folder}")
    return log


def subcircuit(text, name):
    """The lines of one subcircuit, .subckt to .ends."""
    found = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise measure.MeasureError(f"no subcircuit {name}")
    return found.group(0)


def run_folder():
    """The run folder of a deck bench, where its post reads what ngspice wrote."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return folder


def post_main(program, figures, arguments):
    """A post's command line: one name of `figures`, whose figures it prints as name = value."""
    if len(arguments) != 1 or arguments[0] not in figures:
        print(f"usage: python3 -m ola.{program} " + "|".join(figures), file=sys.stderr)
        return 2
    try:
        values = figures[arguments[0]](run_folder())
    except measure.MeasureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0
