"""Rerun a testmode bench with the register's kit cells as extracted from the kit's layout.

signoff takes a kit cell from the kit's netlist, which has no junction areas and
no wiring, even where the configuration lists the cell with a layout. This
stands in until it can: for each run folder that `signoff sim ... testmode`
left, it copies the folder, replaces each kit cell's subcircuit in its
cells.spice with the netlist that `signoff extract` wrote from the kit's GDS
(build/extracted/CELL.spice), reruns ngspice there and reads the figures with
the bench's own post-processing. Both sets of figures are printed side by side.

Usage: python3 scripts/register_cells.py RUN_FOLDER [RUN_FOLDER ...]
Exits non-zero when a cell has no extraction, a port order differs, ngspice
fails or a figure is missing.
"""

import os
import re
import shutil
import subprocess
import sys

EXTRACTED = os.path.join("build", "extracted")
KIT_CELL = re.compile(r"^\.subckt\s+(sky130_fd_sc_hd__\S+)(.*?)^\.ends[^\n]*", re.MULTILINE | re.DOTALL | re.IGNORECASE)


class RunError(Exception):
    pass


def figures(folder):
    result = subprocess.run([sys.executable, "-m", "ola.post", "testmode"], capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=folder))
    if result.returncode != 0:
        raise RunError(f"post-processing failed in {folder}: {result.stderr.strip()}")
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    if "main_step_db" not in values or "test_error_db" not in values:
        raise RunError(f"no testmode figures in {folder}")
    return values


def swap_cells(text):
    replaced = []

    def extracted(match):
        name = match.group(1)
        path = os.path.join(EXTRACTED, f"{name}.spice")
        if not os.path.exists(path):
            raise RunError(f"{name} has no extraction at {path}; run signoff extract first")
        with open(path) as handle:
            found = KIT_CELL.search(handle.read())
        if not found or found.group(1) != name:
            raise RunError(f"{path} holds no subcircuit {name}")
        if found.group(0).splitlines()[0].split()[2:] != match.group(0).splitlines()[0].split()[2:]:
            raise RunError(f"{name}: the extraction's ports differ from the kit netlist's")
        replaced.append(name)
        return found.group(0)

    text = KIT_CELL.sub(extracted, text)
    if not replaced:
        raise RunError("no kit cell in the deck")
    return text, replaced


def rerun(folder):
    copy = folder.rstrip("/") + "_extracted_cells"
    shutil.rmtree(copy, ignore_errors=True)
    shutil.copytree(folder, copy)
    with open(os.path.join(copy, "cells.spice")) as handle:
        text, replaced = swap_cells(handle.read())
    with open(os.path.join(copy, "cells.spice"), "w") as handle:
        handle.write(text)
    deck = os.path.abspath(os.path.join(copy, "run.sp"))
    with open(deck) as handle:
        text = handle.read().replace(os.path.abspath(folder), os.path.abspath(copy))
    with open(deck, "w") as handle:
        handle.write(text)
    with open(os.path.join(copy, "run.log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", deck], cwd=copy, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise RunError(f"ngspice ended with status {status} in {copy}")
    return copy, replaced


def main(folders):
    if not folders:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        for folder in folders:
            before = figures(folder)
            copy, replaced = rerun(folder)
            after = figures(copy)
            corner = os.path.basename(folder.rstrip("/"))
            print(f"testmode {corner}: {len(replaced)} kit cells; "
                  f"kit netlists main_step_db={before['main_step_db']} test_error_db={before['test_error_db']}; "
                  f"extracted cells main_step_db={after['main_step_db']} test_error_db={after['test_error_db']}")
    except (RunError, OSError) as error:
        print(f"register_cells: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
