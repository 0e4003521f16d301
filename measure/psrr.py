"""PSRR figure: input-referred offset shift for a supply step, beside the bench's own floor."""

import math
import os
import sys

from measure.deck import deck_params, print_figure, run_dir, run_main
from measure.waveform import MeasureError, mean_over, read_table, step_gain

SUPPLY_RANGE = (1.6, 2.0)
# rounding of the supply levels in the record
SUPPLY_SLACK = 1e-3
SCHEDULE = ["t_quiet", "t_before", "t_sup", "t_sup_end", "t_after", "t_step", "t_gain", "t_stop"]

# Solver error of the input-referred shift at reltol=1e-4, rounded up: the nominal tt shift of
# 7.262 nV moved by 0.05 pV when the same run was repeated at reltol=1e-5 (make psrr_floor).
SOLVER_FLOOR = 1e-13


def psrr_figures(t, vod, vid, supply, schedule, solver_floor=SOLVER_FLOOR):
    """PSRR and its floor, both referred to the input by the gain measured in the same run.

    The floor is the larger of the solver's error and the offset's move between two quiet
    windows before the supply step, which holds any drift left from power-up.
    """
    window = schedule["t_before"] - schedule["t_quiet"]
    quiet = (schedule["t_quiet"] - window, schedule["t_quiet"])
    before = (schedule["t_quiet"], schedule["t_before"])
    after = (schedule["t_after"], schedule["t_step"])
    gain_window = (schedule["t_gain"], schedule["t_stop"])
    if not before[1] <= schedule["t_sup"] < schedule["t_sup_end"] <= after[0]:
        raise MeasureError("the supply step does not lie between the windows before and after it")

    supply_before = mean_over(t, supply, *before)
    supply_after = mean_over(t, supply, *after)
    low, high = SUPPLY_RANGE
    for level in (supply_before, supply_after):
        if not low - SUPPLY_SLACK <= level <= high + SUPPLY_SLACK:
            raise MeasureError(f"supply of {level:.4g} V is outside {low:g} to {high:g} V")
    step = supply_after - supply_before
    if abs(step) < 1e-3:
        raise MeasureError("the supply did not step")

    gain = step_gain(t, vod, vid, after, gain_window)

    out_after = mean_over(t, vod, *after)
    out_before = mean_over(t, vod, *before)
    signed_shift = (out_after - out_before) / gain
    shift = abs(signed_shift)
    drift = abs(out_before - mean_over(t, vod, *quiet)) / gain
    floor = max(solver_floor, drift)
    if floor <= 0:
        raise MeasureError("the bench's floor is not positive")
    at_floor = shift <= floor
    floor_db = 20 * math.log10(abs(step) / floor)
    psrr_db = floor_db if at_floor else 20 * math.log10(abs(step) / shift)
    return {
        "psrr_db": psrr_db,
        "psrr_floor_db": floor_db,
        "offset_shift_uv": shift * 1e6,
        "offset_shift_signed_uv": signed_shift * 1e6,
        "floor_uv": floor * 1e6,
        "drift_uv": drift * 1e6,
        "supply_step_mv": step * 1e3,
        "gain_db": 20 * math.log10(gain),
    }, at_floor


def read_run(folder):
    schedule = deck_params(os.path.join(folder, "run.sp"), SCHEDULE)
    table = read_table(os.path.join(folder, "psrr.txt"), ["vod", "vid", "supply"])
    return table["scale"], table["vod"], table["vid"], table["supply"], schedule


def main():
    figures, at_floor = psrr_figures(*read_run(run_dir()))
    for name, value in figures.items():
        print_figure(name, value)
    if at_floor:
        print(
            f"note: the offset shift lies within the bench's floor of {figures['floor_uv']:.3g} uV, "
            f"so psrr_db is printed as the floor, a lower bound: at least {figures['psrr_db']:.1f} dB"
        )


def compare(normal, tight):
    """The solver's error: how far the shift of a run moves when it is repeated at tighter reltol."""
    shifts = []
    for folder in (normal, tight):
        figures, _ = psrr_figures(*read_run(folder), solver_floor=0.0)
        shifts.append(figures["offset_shift_signed_uv"])
    print_figure("shift_uv", shifts[0])
    print_figure("shift_tight_uv", shifts[1])
    print_figure("solver_floor_uv", abs(shifts[0] - shifts[1]))


if __name__ == "__main__":
    if sys.argv[1:2] == ["compare"]:
        if len(sys.argv) != 4:
            print("usage: python3 -m measure.psrr compare RUN_FOLDER TIGHT_RUN_FOLDER", file=sys.stderr)
            sys.exit(1)
        run_main("psrr", compare, *sys.argv[2:])
    else:
        run_main("psrr", main)
