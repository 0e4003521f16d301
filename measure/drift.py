"""Offset drift: the input offset over each millisecond of a long run, referred by the gain measured in the same run."""

import math
import os

import numpy as np

from measure.deck import deck_params, print_figure, run_dir, run_main
from measure.waveform import MeasureError, mean_over, read_table, step_gain

WINDOW = 1e-3
# the first millisecond holds the power-up and the ripple loop's settling
SETTLED_FROM = 1


def drift_figures(t, vod, vid, schedule):
    """Signed offset of each whole millisecond before the bridge step, and the spread after the first."""
    count = int(math.floor(schedule["t_step"] / WINDOW + 1e-9))
    if count <= SETTLED_FROM + 1:
        raise MeasureError(f"only {count} whole milliseconds before the bridge step")
    last = (schedule["t_step"] - 0.2e-3, schedule["t_step"])
    after = (schedule["t_gain"], schedule["t_stop"])
    gain = step_gain(t, vod, vid, last, after)

    offsets = np.array([mean_over(t, vod, index * WINDOW, (index + 1) * WINDOW) for index in range(count)]) / gain
    settled = offsets[SETTLED_FROM:]
    return offsets, float(settled.max() - settled.min()), gain


def main():
    folder = run_dir()
    schedule = deck_params(os.path.join(folder, "run.sp"), ["t_step", "t_gain", "t_stop"])
    table = read_table(os.path.join(folder, "drift.txt"), ["vod", "vid"])
    offsets, spread, gain = drift_figures(table["scale"], table["vod"], table["vid"], schedule)
    for index, offset in enumerate(offsets, start=1):
        print_figure(f"offset_ms{index}_uv", offset * 1e6)
    print_figure("drift_uv", spread * 1e6)
    print_figure("gain_db", 20 * math.log10(gain))


if __name__ == "__main__":
    run_main("drift", main)
