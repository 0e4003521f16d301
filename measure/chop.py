"""Chop bench figures: gain, offset and ripple referred to the input, settling time, output common mode."""

import math
import os

from measure.deck import deck_params, print_figure, run_dir, run_main
from measure.waveform import MeasureError, mean_over, period_series, read_table, settling_time, step_gain, tone_amplitude

PERIOD = 20e-6
SETTLE_TOLERANCE = 2e-6


def chop_figures(t, vod, vid, schedule):
    """Figures of one chop run, all referred to the input by the gain measured in the same run."""
    final = (schedule["t_final"], schedule["t_step"])
    after = (schedule["t_gain"], schedule["t_stop"])

    gain = step_gain(t, vod, vid, final, after)

    # offset is the output at a balanced bridge over whole periods
    offset = mean_over(t, vod, *final) / gain
    ripple = tone_amplitude(t, vod, 1 / PERIOD, *final) / gain

    ends, means, amplitudes = period_series(t, vod, PERIOD, 0.0, final[1])
    settle = settling_time(
        ends,
        [means / gain, amplitudes / gain],
        [offset, ripple],
        SETTLE_TOLERANCE,
    )
    return {
        "gain_db": 20 * math.log10(gain),
        "offset_uv": abs(offset) * 1e6,
        "offset_signed_uv": offset * 1e6,
        "ripple_uv": ripple * 1e6,
        "settle_ms": settle * 1e3,
    }


def common_mode_mv(t, vcm, schedule):
    """Output common mode over the offset's window, less vdd/2, in mV and signed."""
    if schedule["vdd"] <= 0:
        raise MeasureError(f"supply of {schedule['vdd']} V is not positive")
    return (mean_over(t, vcm, schedule["t_final"], schedule["t_step"]) - schedule["vdd"] / 2) * 1e3


def read_run(folder):
    """The chop record of one run and the schedule of its deck, with the corner's supply."""
    schedule = deck_params(os.path.join(folder, "run.sp"), ["t_final", "t_step", "t_gain", "t_stop", "vdd"])
    table = read_table(os.path.join(folder, "chop.txt"), ["vod", "vid", "vcm"])
    return table, schedule


def main():
    table, schedule = read_run(run_dir())
    figures = chop_figures(table["scale"], table["vod"], table["vid"], schedule)
    figures["out_cm_mv"] = common_mode_mv(table["scale"], table["vcm"], schedule)
    for name, value in figures.items():
        print_figure(name, value)


if __name__ == "__main__":
    run_main("chop", main)
