"""Integrator figures: open-loop DC gain of the ripple loop's amplifier and its output common mode."""

import math
import os

import numpy as np

from measure.deck import print_figure, run_dir, run_main
from measure.waveform import MeasureError, read_table

# The servo must leave the gain flat over the bench's lowest decade; a gain that still
# falls there means the figure is the servo's, not the amplifier's.
FLATNESS_DB = 1.0

# The servo nulls the differential output to well under a microvolt. More than this means it
# hit its bound or the operating point settled elsewhere, and the gain is not the held point's.
HELD_V = 1e-3


def dc_gain_db(freq, real, imag):
    """Gain in dB at the lowest frequency, refused unless flat to the top of the first decade."""
    gain = np.abs(np.asarray(real) + 1j * np.asarray(imag))
    if np.any(gain <= 0):
        raise MeasureError("zero gain in the record")
    freq = np.asarray(freq)
    if freq[-1] < 10 * freq[0] * (1 - 1e-9):
        raise MeasureError("the record does not span a decade")
    decade = freq <= 10 * freq[0] * (1 + 1e-9)
    spread = 20 * math.log10(gain[decade].max() / gain[decade].min())
    if spread > FLATNESS_DB:
        raise MeasureError(f"gain moves {spread:.2f} dB over the lowest decade, so it is not the DC gain")
    return 20 * math.log10(gain[0])


def held_point(output_difference):
    """The differential output at the operating point, refused unless the servo held it near zero."""
    if not math.isfinite(output_difference) or abs(output_difference) > HELD_V:
        raise MeasureError(f"the servo left {output_difference * 1e3:.3g} mV across the outputs, so the operating point is not held")
    return output_difference


def main():
    folder = run_dir()
    table = read_table(os.path.join(folder, "integrator.txt"), ["re", "im"])
    common = read_table(os.path.join(folder, "integrator_cm.txt"), ["common_mode", "output_difference"], min_rows=1)
    held_point(float(common["output_difference"][0]))
    print_figure("gain_db", dc_gain_db(table["scale"], table["re"], table["im"]))
    print_figure("out_cm_v", float(common["common_mode"][0]))


if __name__ == "__main__":
    run_main("integrator", main)
