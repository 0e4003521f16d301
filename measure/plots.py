"""Datasheet plots from a whole signoff run."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure.chop import PERIOD, chop_figures, read_run  # noqa: E402
from measure.dac import CODES, read_record, word_of  # noqa: E402
from measure.deck import deck_params, run_main  # noqa: E402
from measure.noise import FOLDING, input_noise  # noqa: E402
from measure.results import worst_ripple_sample  # noqa: E402
from measure.waveform import MeasureError, period_series, read_table  # noqa: E402



def finish(figure, axis, xlabel, ylabel, title, path, legend_size=8):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=10)
    axis.legend(fontsize=legend_size)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def plot_function(spec_dir, path):
    table = read_table(os.path.join(spec_dir, "fn", "tt", "fn.txt"), ["vod", "vsig"])
    time = table["scale"]
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(time * 1e3, table["vod"], lw=0.8, label="outp − outn")
    axis.plot(time * 1e3, 100 * table["vsig"], lw=0.8, ls="--", label="100 × bridge signal")
    finish(figure, axis, "time (ms)", "V", "Full-scale 1 kHz signal at tt (schematic, extracted Gm1 and Gm2)", path)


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
    finish(figure, axis, "time after power-up (ms)", "input-referred (uV)", f"Ripple loop settling, {sample.replace('_', ' ')} (schematic, extracted Gm1 and Gm2)", path)


def plot_noise(spec_dir, path):
    frequency, total, thermal = input_noise(os.path.join(spec_dir, "noise", "tt_temp_125", "noise_spectrum.txt"))
    total, thermal = np.array(total), np.array(thermal)
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.loglog(frequency, total * 1e9, label="choppers held, flicker included")
    axis.loglog(frequency, thermal * 1e9, label="thermal part")
    axis.loglog(frequency, FOLDING * thermal * 1e9, ls="--", label=f"estimate, {FOLDING} × thermal")
    axis.axhline(45, color="grey", lw=0.6, ls=":", label="limit at 1 kHz")
    finish(figure, axis, "frequency (Hz)", "input noise (nV/rtHz)", "Input noise at tt, 125 C, .noise with extracted Gm1 and Gm2 (estimate)", path, legend_size=7)


def plot_loop_gain(spec_dir, path):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for held in ("phase1", "phase2"):
        table = read_table(os.path.join(spec_dir, "stab", "tt", f"{held}.txt"), ["re", "im"])
        loop = table["re"] + 1j * table["im"]
        label = f"choppers held in {held.replace('phase', 'phase ')}"
        magnitude.semilogx(table["scale"], 20 * np.log10(np.abs(loop)), label=label)
        phase.semilogx(table["scale"], np.degrees(np.unwrap(np.angle(loop))), label=label)
    magnitude.axhline(0, color="grey", lw=0.6)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_title("Main loop gain at tt, ripple loop held (schematic, extracted Gm1 and Gm2)")
    magnitude.legend(fontsize=8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def plot_dac(spec_dir, path):
    supply, record = read_record(os.path.join(spec_dir, "dac", "tt", "dac.txt"))
    figure, axis = plt.subplots(figsize=(6, 3))
    codes = np.arange(-(CODES - 1), CODES)
    for gain in range(4):
        words = [word_of(abs(code), gain, int(code < 0)) for code in codes]
        # sign 0 gives a positive v(fbp) - v(fbn), which cancels a positive imbalance
        axis.plot(codes, [record[word] * 1e3 for word in words], label=f"dac_gain {gain}")
    finish(figure, axis, "code, negative with dac_sign 1", "correction at the input (mV)", f"Offset DAC transfer at tt, {supply:g} V (schematic)", path)


def plot_ripple_loop(spec_dir, sample, path):
    """Output referred to the input over three chopping periods, ripple loop held (model bench) and running (chop bench)."""
    figure, axis = plt.subplots(figsize=(6, 3))
    # the model bench runs the chop deck cut short with rrl_en low, as ripple.sp
    for bench, deck, label in (("model", "ripple.sp", "rrl_en low"), ("chop", "run.sp", "rrl_en high")):
        folder = os.path.join(spec_dir, bench, sample)
        table = read_table(os.path.join(folder, "chop.txt"), ["vod", "vid"])
        schedule = deck_params(os.path.join(folder, deck), ["t_final", "t_step", "t_gain", "t_stop"])
        time, vod = table["scale"], table["vod"]
        gain = 10 ** (chop_figures(time, vod, table["vid"], schedule)["gain_db"] / 20)
        start = schedule["t_final"]
        inside = (time >= start) & (time <= start + 3 * PERIOD)
        referred = vod[inside] / gain
        axis.plot((time[inside] - start) * 1e6, (referred - referred.mean()) * 1e6, label=label)
    finish(figure, axis, "time (us)", "output / gain, mean removed (uV)", f"Ripple loop held and running, {sample.replace('_', ' ')} (extracted Gm1, Gm2)", path)


def main(argv):
    if len(argv) != 2:
        raise MeasureError("usage: python3 -m measure.plots SPEC_DIR OUT_DIR")
    spec_dir, out_dir = argv
    sample = worst_ripple_sample(os.path.join(spec_dir, "values.csv"))
    os.makedirs(out_dir, exist_ok=True)
    plot_function(spec_dir, os.path.join(out_dir, "function_tt.png"))
    plot_settling(spec_dir, sample, os.path.join(out_dir, f"settling_{sample}.png"))
    plot_noise(spec_dir, os.path.join(out_dir, "noise_tt.png"))
    plot_loop_gain(spec_dir, os.path.join(out_dir, "loop_gain_tt.png"))
    plot_dac(spec_dir, os.path.join(out_dir, "dac_tt.png"))
    plot_ripple_loop(spec_dir, "tt_sample_1", os.path.join(out_dir, "ripple_loop_tt_sample_1.png"))


if __name__ == "__main__":
    run_main("plots", main, sys.argv[1:])
