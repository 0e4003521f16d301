"""Offset DAC logic: each leg's drive level against the word that set it.

The DAC's netlist comment: leg 0 and the termination carry the sign, legs 1 to 9 the
magnitude code * 2^(3 - gain), leg K weighing 2^(9 - K); the fbn ladder's legs are the
complement of the fbp ladder's; dac_en low leaves the magnitude at zero.
"""

import math
import os

from measure.deck import print_figure, run_dir, run_main
from measure.waveform import MeasureError

WORDS = 1024
LEGS = 11  # leg 0, legs 1 to 9, the termination
# a drive within 10% of vdd of its rail counts as that level
LEVEL_FRACTION = 0.1


def expected_legs(word):
    """The fbp ladder's 11 leg levels (0 or 1) and the fbn ladder's, for one input word."""
    code = word & 0x3F
    gain = (word >> 6) & 0x3
    sign = (word >> 8) & 1
    enable = (word >> 9) & 1
    magnitude = (code << (3 - gain)) if enable else 0
    p_side = [1 - sign] + [((magnitude >> (9 - leg)) & 1) ^ sign for leg in range(1, 10)] + [sign]
    return p_side + [1 - level for level in p_side]


def read_word_record(path, values, words=range(WORDS)):
    """Supply and {word: values floats} of a record with each of words exactly once, nothing else."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not lines or len(lines[0]) != 2 or lines[0][0] != "supply":
        raise MeasureError(f"{path}: the first line is not the supply")
    try:
        supply = float(lines[0][1])
    except ValueError as error:
        raise MeasureError(f"{path}: supply {lines[0][1]!r} is not a number") from error
    if not math.isfinite(supply) or supply <= 0:
        raise MeasureError(f"{path}: supply {supply} is not positive")
    record = {}
    for fields in lines[1:]:
        if len(fields) != 1 + values:
            raise MeasureError(f"{path}: a line has {len(fields)} fields, not {1 + values}: {' '.join(fields)[:80]}")
        try:
            word = int(fields[0])
            numbers = [float(value) for value in fields[1:]]
        except ValueError as error:
            raise MeasureError(f"{path}: unparsed line: {' '.join(fields)[:80]}") from error
        # a NaN would pass every comparison unseen
        if not all(math.isfinite(number) for number in numbers):
            raise MeasureError(f"{path}: word {word} has a value that is not a finite number")
        if word in record or word not in words:
            raise MeasureError(f"{path}: word {word} repeated or not a word of this record")
        record[word] = numbers
    if len(record) != len(words):
        raise MeasureError(f"{path}: {len(record)} words, not {len(words)}")
    return supply, record


def read_record(path):
    """Supply and {word: 22 leg voltages}."""
    return read_word_record(path, 2 * LEGS)


def judge(supply, record):
    """Wrong leg levels, and the worst distance of a leg from its rail as a percentage of the supply."""
    wrong = 0
    worst = 0.0
    for word, levels in record.items():
        for want, volts in zip(expected_legs(word), levels):
            distance = (supply - volts if want else volts) / supply
            worst = max(worst, distance)
            if distance > LEVEL_FRACTION:
                wrong += 1
    return wrong, 100 * worst


def main():
    supply, record = read_record(os.path.join(run_dir(), "dac_logic.txt"))
    wrong, worst = judge(supply, record)
    print_figure("wrong_legs", wrong)
    print_figure("worst_level_pct", worst)


if __name__ == "__main__":
    run_main("dac_logic", main)
