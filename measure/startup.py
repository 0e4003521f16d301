"""Start-up figures: time from 90% of the supply until bias current and output common mode stay within 5%,
judged only when the record ends at the amplifier's operating point, and the bias when bias_ok rises."""

import os

import numpy as np

from measure.deck import deck_params, print_figure, run_dir, run_main
from measure.waveform import MeasureError, mean_over, read_table, settling_time

PERIOD = 20e-6
STEP = PERIOD / 10
TOLERANCE = 0.05
FINAL_PERIODS = 3

# operating point at the end of the record
CURRENT_RANGE = (100e-6, 300e-6)
COMMON_MODE_TOLERANCE = 0.10
DIFFERENTIAL_LIMIT = 20e-3

# bias_ok counts as high only this far above half the supply, so that a few pV of
# leakage at the first sample, with the supply still at 0 V, is no release
READY_MARGIN = 10e-3


def final_window(t_stop):
    return t_stop - FINAL_PERIODS * PERIOD, t_stop


def operating_point(t, current, common_mode, differential, vdd, t_stop):
    """Final supply current, output common mode and differential output, refused unless they are the amplifier's.

    A dead or latched circuit settles too, so its start-up time would mean nothing.
    """
    window = final_window(t_stop)
    finals = {
        "current": mean_over(t, current, *window),
        "common_mode": mean_over(t, common_mode, *window),
        "differential": mean_over(t, differential, *window),
    }
    low, high = CURRENT_RANGE
    if not low <= finals["current"] <= high:
        raise MeasureError(
            f"final supply current {finals['current'] * 1e6:.4g} uA is outside {low * 1e6:g} to {high * 1e6:g} uA"
        )
    if abs(finals["common_mode"] - vdd / 2) > COMMON_MODE_TOLERANCE * vdd / 2:
        raise MeasureError(
            f"final output common mode {finals['common_mode']:.4g} V is not within "
            f"{100 * COMMON_MODE_TOLERANCE:g}% of vdd/2 = {vdd / 2:.4g} V"
        )
    if abs(finals["differential"]) > DIFFERENTIAL_LIMIT:
        raise MeasureError(
            f"final differential output {finals['differential'] * 1e3:.4g} mV with the bridge balanced "
            f"exceeds {DIFFERENTIAL_LIMIT * 1e3:g} mV"
        )
    return finals


def start_time(t, current, common_mode, t_ramp, t_stop, finals):
    """Start-up time after the supply reaches 90% of its final value.

    current and common_mode are averaged over one chopping period, sliding in
    tenths of a period; each is held to 5% of its final value.
    """
    if t_stop <= t_ramp:
        raise MeasureError(f"record ends at {t_stop:g} s, before the supply ramp of {t_ramp:g} s")
    ends = np.arange(PERIOD, t_stop + STEP / 2, STEP)
    current_means = np.array([mean_over(t, current, end - PERIOD, end) for end in ends])
    cm_means = np.array([mean_over(t, common_mode, end - PERIOD, end) for end in ends])
    settled = settling_time(
        ends,
        [current_means / finals["current"] - 1, cm_means / finals["common_mode"] - 1],
        [0.0, 0.0],
        TOLERANCE,
    )
    return max(settled - 0.9 * t_ramp, 0.0)


def bias_at_ready(t, bias_ok, supply, bias_sense, t_stop):
    """Bias, in % of its final value, when bias_ok last rises through half the supply of that moment.

    The threshold follows the ramping supply, so a flag that simply follows the supply
    counts as released as soon as it does. bias_sense is any voltage proportional to
    the bias current. Returns (percent, time).
    """
    above = np.asarray(bias_ok) - np.asarray(supply) / 2 - READY_MARGIN
    if above[-1] <= 0:
        raise MeasureError("bias_ok is low at the end of the record")
    low = np.nonzero(above <= 0)[0]
    if len(low) == 0:
        raise MeasureError("bias_ok is high from the first sample, so it never rises")
    before, after = low[-1], low[-1] + 1
    share = -above[before] / (above[after] - above[before])
    time = t[before] + share * (t[after] - t[before])
    final = mean_over(t, bias_sense, *final_window(t_stop))
    if final <= 0:
        raise MeasureError(f"final bias sense voltage {final:.4g} V is not positive")
    return 100 * np.interp(time, t, bias_sense) / final, time


def main():
    folder = run_dir()
    schedule = deck_params(os.path.join(folder, "run.sp"), ["tramp", "vdd"])
    table = read_table(os.path.join(folder, "startup.txt"), ["idd", "vcm", "vod", "bias_ok", "bias_sense", "supply"])
    t = table["scale"]
    # whole periods up to the end of the record
    t_stop = PERIOD * int(t[-1] / PERIOD + 1e-6)

    finals = operating_point(t, table["idd"], table["vcm"], table["vod"], schedule["vdd"], t_stop)
    start = start_time(t, table["idd"], table["vcm"], schedule["tramp"], t_stop, finals)
    ready_pct, ready_time = bias_at_ready(t, table["bias_ok"], table["supply"], table["bias_sense"], t_stop)

    print_figure("start_us", start * 1e6)
    print_figure("idd_final_ua", finals["current"] * 1e6)
    print_figure("cm_final_v", finals["common_mode"])
    print_figure("vod_final_mv", finals["differential"] * 1e3)
    print_figure("bias_ok_pct", ready_pct)
    print_figure("bias_ok_us", ready_time * 1e6)


if __name__ == "__main__":
    run_main("startup", main)
