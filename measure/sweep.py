"""Mismatch sweep of the chop bench: worst, mean and standard deviation of offset and ripple at each corner."""

import os
import sys

import numpy as np

from measure.deck import run_main
from measure.results import read_values
from measure.waveform import MeasureError

ROWS = ("offset", "ripple")


def statistics(values):
    """Worst (largest), mean and sample standard deviation of one row's values."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise MeasureError(f"{len(values)} samples are too few for a spread")
    return values.max(), values.mean(), values.std(ddof=1)


def corner_summary(path, corner, samples):
    """Statistics of each row from one corner's values.csv, which must hold every sample."""
    values = read_values(path)
    summary = {}
    for row in ROWS:
        found = [value for where, value, *_ in values.get(row, []) if where == corner]
        if len(found) != samples:
            raise MeasureError(f"{path}: {len(found)} values of row {row} at {corner}, not {samples}")
        summary[row] = statistics(found)
    return summary


def parse_point(text):
    """FOLDER:SAMPLES, the folder named after its corner."""
    folder, _, count = text.rpartition(":")
    if not folder or not count.isdigit():
        raise MeasureError(f"not FOLDER:SAMPLES: {text!r}")
    return folder, os.path.basename(os.path.normpath(folder)), int(count)


def main(argv):
    if not argv:
        raise MeasureError("usage: python3 -m measure.sweep FOLDER:SAMPLES ...")
    lines = [
        "| Corner | Samples | Offset worst (uV) | Offset mean | Offset sigma | Ripple worst (uV) | Ripple mean | Ripple sigma |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for text in argv:
        folder, corner, samples = parse_point(text)
        summary = corner_summary(os.path.join(folder, "spec", "values.csv"), corner, samples)
        cells = [f"{number:.3g}" for row in ROWS for number in summary[row]]
        lines.append(f"| {corner} | {samples} | " + " | ".join(cells) + " |")
    print("\n".join(lines))


if __name__ == "__main__":
    run_main("sweep", main, sys.argv[1:])
