"""Datasheet plots from a whole signoff run: function at tt and the chop bench's worst ripple sample."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure.chop import PERIOD, chop_figures, read_run  # noqa: E402
from measure.deck import run_main  # noqa: E402
from measure.waveform import MeasureError, period_series, read_table  # noqa: E402


def plot_function(spec_dir, path):
    table = read_table(os.path.join(spec_dir, "fn", "tt", "fn.txt"), ["vod", "vsig"])
    time = table["scale"]
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(time * 1e3, table["vod"], lw=0.8, label="outp − outn")
    axis.plot(time * 1e3, 100 * table["vsig"], lw=0.8, ls="--", label="100 × bridge signal")
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("V")
    axis.set_title("Full-scale 1 kHz signal at tt (schematic)")
    axis.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def plot_settling(spec_dir, sample, path):
    table, schedule = read_run(os.path.join(spec_dir, "chop", sample))
    time, vod = table["scale"], table["vod"]
    gain = 10 ** (chop_figures(time, vod, table["vid"], schedule)["gain_db"] / 20)
    ends, means, amplitudes = period_series(time, vod, PERIOD, 0.0, schedule["t_step"])
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.semilogy(ends * 1e3, np.abs(means) / gain * 1e6, label="|offset|")
    axis.semilogy(ends * 1e3, amplitudes / gain * 1e6, label="ripple")
    axis.axhline(15, color="grey", lw=0.6, ls=":", label="offset limit")
    axis.axhline(10, color="grey", lw=0.6, ls="--", label="ripple limit")
    axis.set_xlabel("time after power-up (ms)")
    axis.set_ylabel("input-referred (uV)")
    axis.set_title(f"Ripple loop settling, {sample.replace('_', ' ')} (schematic)")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main(argv):
    if len(argv) != 3:
        raise MeasureError("usage: python3 -m measure.plots SPEC_DIR CHOP_SAMPLE OUT_DIR")
    spec_dir, sample, out_dir = argv
    os.makedirs(out_dir, exist_ok=True)
    plot_function(spec_dir, os.path.join(out_dir, "function_tt.png"))
    plot_settling(spec_dir, sample, os.path.join(out_dir, f"settling_{sample}.png"))


if __name__ == "__main__":
    run_main("plots", main, sys.argv[1:])
