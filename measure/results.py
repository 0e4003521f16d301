"""Per-corner results table for the README, from the values.csv that a signoff run leaves."""

import csv
import sys
import tomllib

from measure.deck import run_main
from measure.waveform import MeasureError

CORNERS = ("tt", "slow_cold", "fast_hot")


def read_limits(path):
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    rows = {}
    for spec in limits.get("spec", []):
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
    for corner, value in values:
        if corner not in worst or margin(value, spec) < margin(worst[corner], spec):
            worst[corner] = value
    return worst


def read_values(path):
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    values = {}
    for record in records:
        try:
            value = float(record["value"])
        except (KeyError, TypeError, ValueError):
            continue
        corner = record["where"].split()[0]
        values.setdefault(record["row"], []).append((corner, value))
    return values


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g} {unit}".strip()
    if "min" in spec:
        return f"at least {spec['min']:g} {unit}".strip()
    return f"at most {spec['max']:g} {unit}".strip()


def table(limits, values):
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for name, spec in limits.items():
        worst = worst_by_corner(values.get(name, []), spec)
        cells = []
        for corner in CORNERS:
            if corner in worst:
                cells.append(f"{worst[corner]:.4g}")
            elif corner not in spec.get("corners", CORNERS):
                cells.append("not a corner of the row")
            else:
                cells.append("not run")
        label = name + (" (stretch)" if spec.get("stretch") else "")
        lines.append(f"| {label} | {limit_text(spec)} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        raise MeasureError("usage: python3 -m measure.results LIMITS.toml values.csv")
    print(table(read_limits(argv[0]), read_values(argv[1])))


if __name__ == "__main__":
    run_main("results", main, sys.argv[1:])
