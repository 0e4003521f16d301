"""Ring figure: peak-to-peak of the folding node's ring after start-up, with its slow settling removed."""

import os

import numpy as np

from measure.deck import print_figure, run_dir, run_main
from measure.startup import CURRENT_RANGE
from measure.waveform import MeasureError, _window, mean_over, read_table

# after the bias core's start-up, to the end of the 40 us record
WINDOW = (20e-6, 40e-6)
GRID = 1e-9

# The ring runs at 24 to 31 MHz. A 201 ns moving average taken twice spans six of its periods
# and a small part of the outputs' microsecond settling, so subtracting it leaves the ring alone.
AVERAGE_POINTS = 201

# A record coarser than this cannot show a 30 MHz ring, so a quiet reading would mean nothing.
MAX_STEP = 5e-9


def ring_pp(t, v, t0, t1):
    """Peak-to-peak of v about its twice-taken 201 ns moving average over [t0, t1]."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    times, _ = _window(t, v, t0, t1)
    coarsest = np.diff(times).max()
    if coarsest > MAX_STEP:
        raise MeasureError(f"a {coarsest * 1e9:.3g} ns step in the window cannot resolve the ring")
    samples = np.interp(np.arange(t0, t1, GRID), t, v)
    if len(samples) < 4 * AVERAGE_POINTS:
        raise MeasureError("the window is too short for the moving average")
    box = np.ones(AVERAGE_POINTS) / AVERAGE_POINTS
    smooth = np.convolve(np.convolve(samples, box, mode="valid"), box, mode="valid")
    edge = AVERAGE_POINTS - 1
    residual = samples[edge : len(samples) - edge] - smooth
    return residual.max() - residual.min()


def running(t, current, t0, t1):
    """Mean supply current over the window, refused unless it is the amplifier's: a dead circuit does not ring."""
    mean = mean_over(np.asarray(t), np.asarray(current), t0, t1)
    low, high = CURRENT_RANGE
    if not low <= mean <= high:
        raise MeasureError(f"supply current {mean * 1e6:.4g} uA over the window is outside {low * 1e6:g} to {high * 1e6:g} uA")
    return mean


def main():
    table = read_table(os.path.join(run_dir(), "ring.txt"), ["idd", "fp"])
    running(table["scale"], table["idd"], *WINDOW)
    print_figure("ring_mv", 1e3 * ring_pp(table["scale"], table["fp"], *WINDOW))


if __name__ == "__main__":
    run_main("ring", main)
