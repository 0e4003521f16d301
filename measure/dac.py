"""Offset DAC figures: zero, monotonic steps and full scale of the correction at the input."""

import os
import sys

from measure.dac_logic import WORDS, read_word_record
from measure.deck import print_figure, run_dir, run_main
from measure.waveform import MeasureError

CODES = 64
# full scale at code 63 and gain 0, at 1.8 V; each gain step halves it
FULL_SCALE = 10e-3
NOMINAL_SUPPLY = 1.8


def fields(word):
    """code, gain, sign and enable of an input word."""
    return word & 0x3F, (word >> 6) & 0x3, (word >> 8) & 1, (word >> 9) & 1


def word_of(code, gain, sign, enable=1):
    return code | gain << 6 | sign << 8 | enable << 9


def nominal(gain, sign, supply):
    """Signed full-scale correction. Sign 0 makes v(fbp) - v(fbn) positive, which cancels a positive imbalance."""
    return (-1 if sign else 1) * FULL_SCALE * supply / NOMINAL_SUPPLY / 2**gain


# the zero bench's words: code 0 with dac_en high and low, code 63 with dac_en low, every gain and sign
ZERO_WORDS = frozenset(code | setting << 6 | enable << 9 for code, enable in ((0, 0), (0, 1), (CODES - 1, 0)) for setting in range(8))


def read_record(path):
    """Supply and {word: correction in V}."""
    supply, record = read_word_record(path, 1)
    return supply, {word: numbers[0] for word, numbers in record.items()}


def read_zero_record(path):
    """{word: correction in V} of the zero bench, which must hold each of ZERO_WORDS once and nothing else."""
    _, record = read_word_record(path, 1, ZERO_WORDS)
    return {word: numbers[0] for word, numbers in record.items()}


def zero_uv(record):
    """Largest correction, in uV, of any word that asks for none: dac_en low or code 0."""
    return 1e6 * max(abs(correction) for word, correction in record.items() if fields(word)[0] == 0 or not fields(word)[3])


def nonmonotonic_steps(record):
    """Steps from one code to the next, over every gain and sign, that do not move the correction its own way."""
    count = 0
    for gain in range(4):
        for sign in range(2):
            direction = -1 if sign else 1
            transfer = [record[word_of(code, gain, sign)] for code in range(CODES)]
            count += sum(direction * (after - before) <= 0 for before, after in zip(transfer, transfer[1:]))
    return count


def full_scale_error_pct(supply, record):
    """The worst signed error of code 63 against its nominal, over the four gains and both signs, in %."""
    errors = [
        100 * (record[word_of(CODES - 1, gain, sign)] / nominal(gain, sign, supply) - 1) for gain in range(4) for sign in range(2)
    ]
    return max(errors, key=abs)


def main(mode="all"):
    if mode == "zero":
        print_figure("zero_uv", zero_uv(read_zero_record(os.path.join(run_dir(), "dac_zero.txt"))))
        return
    if mode != "all":
        raise MeasureError(f"unknown mode {mode!r}, not zero or all")
    supply, record = read_record(os.path.join(run_dir(), "dac.txt"))
    print_figure("zero_uv", zero_uv(record))
    print_figure("nonmonotonic_steps", nonmonotonic_steps(record))
    print_figure("full_scale_error_pct", full_scale_error_pct(supply, record))


if __name__ == "__main__":
    run_main("dac", main, *sys.argv[1:2])
