"""Loop-gain figures from broken-loop .ac data: unity-gain frequency and phase margin."""

import math
import os
import sys

import numpy as np

from measure.deck import print_figure, run_dir, run_main
from measure.waveform import MeasureError, read_table

MAX_PHASE_STEP = 45.0


def phase_margin(freq, real, imag):
    """Unity-gain frequency and phase margin of a loop gain T = -v(return)/v(inject).

    The sign is judged where |T| peaks, which is the lowest frequency for an
    integrating loop and mid-band for a capacitively coupled one: there T must
    exceed 1 and lie within 45 degrees of 0 (negative feedback). The margin is
    read at the first crossing of 1 above the peak, with the phase unwrapped
    from the peak. No step of the grid between the peak and the crossing may
    turn the phase by more than 45 degrees.
    """
    gain = np.asarray(real) + 1j * np.asarray(imag)
    magnitude = np.abs(gain)
    peak = int(np.argmax(magnitude))
    if magnitude[peak] <= 1:
        raise MeasureError(f"loop gain peaks at {magnitude[peak]:.3g}, not above 1")
    phase = np.degrees(np.unwrap(np.angle(gain[peak:])))
    if abs(phase[0]) > 45:
        raise MeasureError(f"loop phase {phase[0]:.1f} deg at the gain peak ({freq[peak]:.3g} Hz): not negative feedback")
    below = np.nonzero(magnitude[peak:] < 1)[0]
    if len(below) == 0:
        raise MeasureError("the loop gain never falls below 1")
    index = peak + below[0]

    # A solver that loses precision returns a loop gain that wanders from point to point.
    # The phase must move smoothly from the peak to the crossing, or no margin is read.
    steps = np.degrees(np.abs(np.angle(gain[peak + 1 : index + 1] / gain[peak:index])))
    if steps.max() > MAX_PHASE_STEP:
        worst = peak + int(np.argmax(steps))
        raise MeasureError(
            f"loop phase jumps {steps.max():.0f} deg between {freq[worst]:.3g} and {freq[worst + 1]:.3g} Hz:"
            " garbled solution or too coarse a grid"
        )

    # log-linear interpolation of the crossing
    low, high = index - 1, index
    share = math.log(magnitude[low]) / (math.log(magnitude[low]) - math.log(magnitude[high]))
    crossing = math.exp(math.log(freq[low]) + share * (math.log(freq[high]) - math.log(freq[low])))
    phase_at = phase[low - peak] + share * (phase[high - peak] - phase[low - peak])
    # A coarse grid can unwrap a fast phase drop the wrong way round, so the margin is
    # folded into -180 to 180 degrees; a margin above 180 would pass any row.
    margin = (180.0 + phase_at + 180.0) % 360.0 - 180.0
    return crossing, margin


def worst_margin(results):
    """The lowest phase margin of several (name, crossing, margin) results."""
    if not results:
        raise MeasureError("no loop was measured")
    return min(results, key=lambda result: result[2])


def main(files):
    folder = run_dir()
    results = []
    for name in files:
        table = read_table(os.path.join(folder, f"{name}.txt"), ["re", "im"])
        crossing, margin = phase_margin(table["scale"], table["re"], table["im"])
        print_figure(f"{name}_fu_khz", crossing / 1e3)
        print_figure(f"{name}_pm_deg", margin)
        results.append((name, crossing, margin))
    print_figure("pm_deg", worst_margin(results)[2])


if __name__ == "__main__":
    run_main("loop", main, sys.argv[1:])
