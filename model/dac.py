"""The offset DAC's transfer over every input word, by its design equations."""

import argparse
import itertools
import sys

from measure.deck import run_main
from measure.waveform import MeasureError

# Feedback units: R2 is 11 in series, the ladder's output resistance 19.5.
R2_UNITS = 11.0
RDAC_UNITS = 19.5
LADDER_STEPS = 512
CODES = range(64)
GAINS = range(4)


def correction(code, sign, gain, enable, vdd):
    """Input-referred correction in V: code * 2^(3 - gain) * vdd * R2 / (512 * Rdac * 100), negative when dac_sign is low."""
    if code not in CODES or gain not in GAINS or sign not in (0, 1) or enable not in (0, 1):
        raise MeasureError(f"no such input word: code {code}, sign {sign}, gain {gain}, enable {enable}")
    if not enable:
        return 0.0
    weight = code * 2 ** (3 - gain)
    magnitude = weight * vdd * R2_UNITS / (LADDER_STEPS * RDAC_UNITS * 100)
    return magnitude if sign else -magnitude


def transfer(vdd):
    """Every word's correction: {(code, sign, gain, enable): volts}."""
    return {
        word: correction(*word, vdd)
        for word in itertools.product(CODES, (0, 1), GAINS, (0, 1))
    }


def gain_summary(table, gain):
    """Full scale, step and the checks of one gain setting, from the enabled words."""
    signed = sorted(
        (code if sign else -code, value)
        for (code, sign, g, enable), value in table.items()
        if g == gain and enable
    )
    values = [value for _, value in signed]
    steps = [after - before for before, after in zip(values, values[1:])]
    zeros = [value for (code, _, g, enable), value in table.items() if g == gain and (code == 0 or not enable)]
    return {
        "full_scale": table[(63, 1, gain, 1)],
        "step": table[(1, 1, gain, 1)],
        "monotonic": all(step >= 0 for step in steps),
        "symmetric": all(table[(code, 1, gain, 1)] == -table[(code, 0, gain, 1)] for code in CODES),
        "zero_words": len(zeros),
        "zero_exact": all(value == 0 for value in zeros),
    }


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--vdd", type=float, nargs="+", default=[1.6, 1.8, 2.0])
    args = parser.parse_args(argv)

    print("| vdd (V) | dac_gain | full scale (mV) | step (uV) | monotonic | sign symmetric | words at zero, all exactly 0 |")
    print("|---|---|---|---|---|---|---|")
    for vdd in args.vdd:
        table = transfer(vdd)
        if len(table) != 1024:
            raise MeasureError(f"{len(table)} input words, not 1024")
        for gain in GAINS:
            result = gain_summary(table, gain)
            print(
                f"| {vdd:g} | {gain} | {result['full_scale'] * 1e3:.4g} | {result['step'] * 1e6:.4g} "
                f"| {'yes' if result['monotonic'] else 'no'} | {'yes' if result['symmetric'] else 'no'} "
                f"| {result['zero_words']}, {'yes' if result['zero_exact'] else 'no'} |"
            )


if __name__ == "__main__":
    run_main("model.dac", main, sys.argv[1:])
