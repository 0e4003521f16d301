"""Function figure: RMS error of the whole circuit against 100 times the bridge signal, best-fit delay removed."""

import os

from measure.deck import deck_params, print_figure, run_dir, run_main
from measure.waveform import delay_removed_error_pct, read_table

GAIN = 100.0
MAX_DELAY = 50e-6


def main():
    folder = run_dir()
    schedule = deck_params(os.path.join(folder, "run.sp"), ["t_measure", "t_stop"])
    table = read_table(os.path.join(folder, "fn.txt"), ["vod", "vsig"])
    error, delay = delay_removed_error_pct(
        table["scale"], table["vod"], GAIN * table["vsig"], schedule["t_measure"], schedule["t_stop"], MAX_DELAY
    )
    print_figure("error_pct", error)
    print_figure("delay_us", delay * 1e6)


if __name__ == "__main__":
    run_main("function", main)
