"""Figures, limits and run identity for the records written outside CI."""

import csv
import datetime
import os
import re
import subprocess
import tomllib

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CONFIG = "signoff/ola_leapfrog.toml"

FIGURE_LINE = re.compile(r"^(\S+) (\S+?)( mismatch)?: (.*)$")
ITEM = re.compile(r"^([A-Za-z_][\w]*)=(\S+)$")


class RecordError(RuntimeError):
    """A run folder or log that cannot be read into a record."""


def rows(config=CONFIG):
    """Every [[spec]] row of a configuration and the files it includes, in order."""
    path = os.path.join(ROOT, config)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"cannot read {config}: {error}") from error
    found = []
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        found += rows(name)
    return found + data.get("spec", [])


def nominal_limits(config=CONFIG):
    """Figure name (BENCH.NAME) to its row without samples: name, min, max, unit, stretch."""
    limits = {}
    for row in rows(config):
        if row.get("samples"):
            continue
        limits.setdefault(row["figure"], row)
    return limits


def judge(value, row):
    """True when value meets the row's bounds."""
    if value is None:
        return False
    if "min" in row and value < row["min"]:
        return False
    if "max" in row and value > row["max"]:
        return False
    return True


def bounds(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    return f"at most {row['max']:g}"


def number(text):
    """A printed figure; signoff prints a value that a bench gave twice as LOW..HIGH, taken when both agree."""
    low, dots, high = text.partition("..")
    if dots:
        if float(low) != float(high):
            raise ValueError(f"a range, not one value: {text}")
        return float(low)
    return float(text)


def read_figures(log_path, benches, corners):
    """Nominal figures by (bench, corner) from the log of one signoff sim.

    A bench that printed an error in place of figures gets its message as a string.
    Every bench at every corner must appear, and the log must end as a finished run.
    """
    try:
        with open(log_path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {log_path}: {error}") from error
    if not any(line.startswith("Not a sign-off.") for line in lines):
        raise RecordError(f"{log_path} does not end as a finished signoff sim")
    figures = {}
    for line in lines:
        found = FIGURE_LINE.match(line)
        if not found or found.group(3) or found.group(1) not in benches or found.group(2) not in corners:
            continue
        items = [ITEM.match(item.strip()) for item in found.group(4).split(", ")]
        if all(items):
            try:
                figures[(found.group(1), found.group(2))] = {item.group(1): number(item.group(2)) for item in items}
                continue
            except ValueError:
                pass
        figures[(found.group(1), found.group(2))] = found.group(4).strip()
    missing = [f"{bench} at {corner}" for bench in benches for corner in corners if (bench, corner) not in figures]
    if missing:
        raise RecordError(f"{log_path} has no line for " + ", ".join(missing))
    return figures


def netlist_kinds(spec_folder):
    """The netlist column of a run's values.csv (schematic, extracted)."""
    path = os.path.join(spec_folder, "values.csv")
    try:
        with open(path, newline="") as handle:
            kinds = {row["netlist"] for row in csv.DictReader(handle)}
    except (OSError, KeyError) as error:
        raise RecordError(f"cannot read the netlist kinds from {path}: {error}") from error
    if not kinds:
        raise RecordError(f"{path} lists no values")
    return sorted(kinds)


def given_netlists(config=CONFIG):
    """Cells to which a configuration gives its own extracted netlist (the merged fingers)."""
    with open(os.path.join(ROOT, config), "rb") as handle:
        data = tomllib.load(handle)
    return {cell["name"] for cell in data.get("cell", []) if cell.get("extracted")}


def kinds_sentence(kinds):
    """What signoff's wording of the rows means, given the netlist kinds that it printed."""
    if "schematic" in kinds:
        return ("signoff words these rows as met on the schematic, as it does while any block runs on its "
                "schematic, and the next sentence says which ones did.")
    return f"signoff words these rows as met on the {', '.join(kinds)} netlists."


def netlist_sentence(run_folder, config=CONFIG):
    """Which blocks a run simulated from an extracted layout, from the cells/ folder signoff left."""
    cells_folder = os.path.join(run_folder, "cells")
    extracted = sorted(os.listdir(cells_folder)) if os.path.isdir(cells_folder) else []
    if not extracted:
        return "Every block is simulated from its schematic; nothing here comes from the model or a layout."
    merged = given_netlists(config)
    parts = [f"{cell} from the drawn layout, extracted (capacitance only, parallel fingers merged by "
             "``make extract``)" if cell in merged else
             f"{cell} from the drawn layout as Magic extracts it, finger by finger (capacitance only)"
             for cell in extracted]
    return "; ".join(parts) + ", any other block from its schematic; nothing here comes from the model."


def identity():
    """Date and commit of this run, with a flag when the worktree has changes."""
    def git(*arguments):
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise RecordError("git: " + result.stderr.strip())
        return result.stdout.strip()

    commit = git("rev-parse", "--short=12", "HEAD")
    if git("status", "--porcelain", "--untracked-files=no", "--", "spice", "benches", "ola", "signoff"):
        commit += " with uncommitted changes to the circuit or benches"
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return date, commit


def save_identity(folder):
    """Record the date and commit at the start of a run, for the document written after it."""
    date, commit = identity()
    os.makedirs(os.path.join(ROOT, folder), exist_ok=True)
    with open(os.path.join(ROOT, folder, "identity.txt"), "w") as handle:
        handle.write(f"{date}\n{commit}\n")


def load_identity(folder):
    path = os.path.join(ROOT, folder, "identity.txt")
    try:
        with open(path) as handle:
            date, commit = handle.read().splitlines()[:2]
    except (OSError, ValueError) as error:
        raise RecordError(f"cannot read the run's identity from {path}: {error}") from error
    return date, commit


def list_table(header, body, widths=None):
    """An RST list-table."""
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + body:
        for index, cell in enumerate(row):
            lines.append(("   * - " if index == 0 else "     - ") + (str(cell) if str(cell) else " "))
    return "\n".join(lines) + "\n"
