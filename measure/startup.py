"""Start-up figure: time from 90% of the supply until bias current and output common mode stay within 5%."""

import os

import numpy as np

from measure.deck import deck_params, print_figure, run_dir, run_main
from measure.waveform import MeasureError, mean_over, read_table, settling_time

PERIOD = 20e-6
STEP = PERIOD / 10
TOLERANCE = 0.05
FINAL_PERIODS = 3


def start_time(t, current, common_mode, t_ramp, t_stop):
    """Start-up time after the supply reaches 90% of its final value.

    current and common_mode are averaged over one chopping period, sliding in
    tenths of a period; each is held to 5% of its mean over the last periods
    of the record.
    """
    ends = np.arange(PERIOD, t_stop + STEP / 2, STEP)
    current_means = np.array([mean_over(t, current, end - PERIOD, end) for end in ends])
    cm_means = np.array([mean_over(t, common_mode, end - PERIOD, end) for end in ends])
    final_window = (t_stop - FINAL_PERIODS * PERIOD, t_stop)
    finals = [mean_over(t, current, *final_window), mean_over(t, common_mode, *final_window)]
    if min(finals) <= 0:
        raise MeasureError(f"final current or common mode is not positive: {finals}")
    settled = settling_time(
        ends,
        [current_means / finals[0] - 1, cm_means / finals[1] - 1],
        [0.0, 0.0],
        TOLERANCE,
    )
    return max(settled - 0.9 * t_ramp, 0.0), finals


def main():
    folder = run_dir()
    schedule = deck_params(os.path.join(folder, "run.sp"), ["tramp"])
    table = read_table(os.path.join(folder, "startup.txt"), ["idd", "vcm"])
    # whole periods up to the end of the record
    t_stop = PERIOD * int(table["scale"][-1] / PERIOD + 1e-6)
    start, (current, common_mode) = start_time(
        table["scale"], table["idd"], table["vcm"], schedule["tramp"], t_stop
    )
    print_figure("start_us", start * 1e6)
    print_figure("idd_final_ua", current * 1e6)
    print_figure("cm_final_v", common_mode)


if __name__ == "__main__":
    run_main("startup", main)
