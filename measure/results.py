"""Per-corner results table for the README, from the values.csv that a signoff run leaves, with each row's netlist."""

import csv
import os
import re
import sys
import tomllib

from measure.deck import run_main
from measure.waveform import MeasureError, finite_number

CORNERS = ("tt", "slow_cold", "fast_hot", "ss_hot_low", "ff_cold_high", "fs_hot_low")


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error


def read_limits(path):
    """The [[spec]] rows of a configuration and of the files it includes, paths from the project's root."""
    limits = read_toml(path)
    rows = {}
    included = limits.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows.update(read_limits(name))
    for spec in limits.get("spec", []):
        if spec["name"] in rows:
            raise MeasureError(f"{path}: row {spec['name']} is defined twice")
        rows[spec["name"]] = spec
    if not rows:
        raise MeasureError(f"{path}: no [[spec]] rows")
    return rows


def margin(value, spec):
    """Distance to the nearer limit, negative when outside."""
    sides = []
    if "min" in spec:
        sides.append(value - spec["min"])
    if "max" in spec:
        sides.append(spec["max"] - value)
    if not sides:
        raise MeasureError(f"row {spec['name']} has no limit")
    return min(sides)


def worst_by_corner(values, spec):
    """The value of each corner with the least margin to the row's limits."""
    worst = {}
    for corner, value, *_ in values:
        if corner not in worst or margin(value, spec) < margin(worst[corner], spec):
            worst[corner] = value
    return worst


def sources(values):
    """The netlists that a row's values come from, such as schematic or extracted."""
    return ", ".join(sorted({netlist for _, _, netlist, *_ in values})) or "not run"


def drawn_cells(path):
    """Cells that a configuration simulates from their layout: [[cell]] entries with a layout, or the library's."""
    config = read_toml(path)
    library = config.get("library", {})
    if "layout" in library:
        return set(library.get("cells", []))
    return {cell["name"] for cell in config.get("cell", []) if "layout" in cell}


def run_cells(folder):
    """{cell: extracted} for every cell of one run's own netlist, as its headings name them."""
    path = os.path.join(folder, "cells.spice")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read the run's netlist {path}: {error}") from error
    if not re.search(r"(?m)^\.subckt ", text):
        raise MeasureError(f"{path}: no subcircuit")
    # a heading is the comment line just above a cell's first .subckt, so a one-word comment
    # inside a cell's body is no cell
    headings = re.findall(r"(?m)^\* (\w+)(, extracted by \S+)?\n\.subckt ", text)
    return {name: bool(extracted) for name, extracted in headings}


def extracted_of(cells):
    """The names that a run_cells table marks extracted."""
    return {name for name, extracted in cells.items() if extracted}


def extracted_cells(folder):
    """Cells that one run simulated as extracted, as the run's own netlist heads them."""
    return extracted_of(run_cells(folder))


def run_folder(spec_dir, bench, where):
    """A run's folder from its place in values.csv: 'fast_hot vdd=1.6 sample 3' is fast_hot_vdd_1.6_sample_3."""
    return os.path.join(spec_dir, bench, "_".join(where.replace("=", " ").split()))


def row_source(spec, values, spec_dir, drawn):
    """Where a row's figures come from, read off each of its runs' netlists.

    A run that simulated other extracted cells than the configuration draws is refused."""
    netlists = {netlist for _, _, netlist, *_ in values}
    if not values:
        return "not run"
    if len(netlists) != 1:
        raise MeasureError(f"row {spec['name']}: runs on different netlists {sorted(netlists)}")
    netlist = netlists.pop()
    if netlist != "schematic":
        return netlist
    bench = spec["figure"].split(".")[0]
    # A bench of blocks that leaves the drawn cells out simulates schematics alone; one that
    # includes a drawn cell must simulate it extracted, and nothing else extracted.
    used = set()
    for _, _, _, where in values:
        folder = run_folder(spec_dir, bench, where)
        cells = run_cells(folder)
        extracted = extracted_of(cells)
        expected = drawn & set(cells)
        if extracted != expected:
            raise MeasureError(
                f"row {spec['name']}: {folder} simulates {sorted(extracted) or 'no cell'} extracted, "
                f"the configuration draws {sorted(expected) or 'none'} of its cells"
            )
        used.add(frozenset(expected))
    if len(used) != 1:
        raise MeasureError(f"row {spec['name']}: runs with different extracted cells {sorted(sorted(u) for u in used)}")
    cells = sorted(used.pop())
    text = "schematic" + (f", extracted {' and '.join(cells)}" if cells else "")
    return f"model on the {text}" if bench.startswith("model") else text


def read_values(path):
    """Values of each row as (corner, value, netlist, where); a value or netlist that does not read fails."""
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not records:
        raise MeasureError(f"{path}: no values")
    values = {}
    for number, record in enumerate(records, start=2):
        try:
            row, where, text, netlist = record["row"], record["where"], record["value"], record["netlist"]
        except KeyError as error:
            raise MeasureError(f"{path}: no column {error}") from error
        if None in (row, where, text, netlist):
            raise MeasureError(f"{path}:{number}: short line")
        value = finite_number(text, f"{path}:{number}: value of row {row}")
        if not where.split() or not netlist.strip():
            raise MeasureError(f"{path}:{number}: row {row} names no corner or no netlist")
        values.setdefault(row, []).append((where.split()[0], value, netlist.strip(), where.strip()))
    return values


def worst_ripple_sample(values_path):
    """The chop run folder (such as fast_hot_sample_6) with the largest ripple of the ripple row."""
    try:
        with open(values_path, newline="") as handle:
            records = [record for record in csv.DictReader(handle) if record.get("row") == "ripple"]
    except OSError as error:
        raise MeasureError(f"cannot read {values_path}: {error}") from error
    if not records:
        raise MeasureError(f"{values_path}: no values of the ripple row")
    worst, folder = None, None
    for record in records:
        try:
            value = float(record["value"])
        except (TypeError, ValueError) as error:
            raise MeasureError(f"{values_path}: ripple value {record.get('value')!r} is not a number") from error
        where = (record.get("where") or "").split()
        if len(where) != 3 or where[1] != "sample":
            raise MeasureError(f"{values_path}: ripple at {record.get('where')!r} names no sample")
        if worst is None or value > worst:
            worst, folder = value, "_".join(where)
    return folder


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g} {unit}".strip()
    if "min" in spec:
        return f"at least {spec['min']:g} {unit}".strip()
    return f"at most {spec['max']:g} {unit}".strip()


def table(limits, values, source=lambda spec, row_values: sources(row_values)):
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Netlist |", "|---|---|" + "---|" * (len(CORNERS) + 1)]
    for name, spec in limits.items():
        row_values = values.get(name, [])
        worst = worst_by_corner(row_values, spec)
        cells = []
        for corner in CORNERS:
            if corner in worst:
                cells.append(f"{worst[corner]:.4g}")
            elif corner not in spec.get("corners", CORNERS):
                cells.append("not a corner of the row")
            else:
                cells.append("not run")
        label = name + (" (stretch)" if spec.get("stretch") else "")
        lines.append(f"| {label} | {limit_text(spec)} | " + " | ".join(cells) + f" | {source(spec, row_values)} |")
    return "\n".join(lines)


def run_source(config, values_path):
    """Each row's source from the runs beside a values.csv, checked against the configuration's drawn cells."""
    drawn = drawn_cells(config)
    spec_dir = os.path.dirname(os.path.abspath(values_path))
    return lambda spec, row_values: row_source(spec, row_values, spec_dir, drawn)


def main(argv):
    if len(argv) != 2:
        raise MeasureError("usage: python3 -m measure.results CONFIG.toml values.csv")
    print(table(read_limits(argv[0]), read_values(argv[1]), run_source(*argv)))


if __name__ == "__main__":
    run_main("results", main, sys.argv[1:])
