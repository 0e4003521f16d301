"""Function bench figures: error against 100 times the bridge signal, the gain fitted to it, output common mode, the pins' word."""

import math
import os

from measure.deck import deck_params, print_figure, run_dir, run_main
from measure.waveform import MeasureError, delay_removed_error_pct, fitted_gain, mean_over, read_table

GAIN = 100.0
MAX_DELAY = 50e-6

# configuration pins and their bits in the SPI word; bit 0 is reserved and reaches no pin
PINS = {
    "rrl_en": 11,
    "dac_en": 10,
    "dac_sign": 9,
    "dac_code5": 8,
    "dac_code4": 7,
    "dac_code3": 6,
    "dac_code2": 5,
    "dac_code1": 4,
    "dac_code0": 3,
    "dac_gain1": 2,
    "dac_gain0": 1,
}
# a pin within 10% of the supply from a rail over the whole window holds that level
LEVEL_FRACTION = 0.1


def read_pins(path):
    """{pin: (lowest, highest)} over the measured window, as fractions of the supply; every pin exactly once."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not lines or lines[0] != ["pin", "lowest", "highest"]:
        raise MeasureError(f"{path}: no header line")
    levels = {}
    for fields in lines[1:]:
        if len(fields) != 3 or fields[0] not in PINS or fields[0] in levels:
            raise MeasureError(f"{path}: unknown, repeated or garbled line: {' '.join(fields)[:80]}")
        try:
            lowest, highest = float(fields[1]), float(fields[2])
        except ValueError as error:
            raise MeasureError(f"{path}: unparsed line: {' '.join(fields)[:80]}") from error
        if not (math.isfinite(lowest) and math.isfinite(highest)) or lowest > highest:
            raise MeasureError(f"{path}: {fields[0]} has no valid range")
        levels[fields[0]] = (lowest, highest)
    if missing := [pin for pin in PINS if pin not in levels]:
        raise MeasureError(f"{path}: no line for {', '.join(missing)}")
    return levels


def pin_word(levels):
    """The word that the pins hold; a pin between the rails, or moving over the window, holds none."""
    word = 0
    for pin, bit in PINS.items():
        lowest, highest = levels[pin]
        if lowest >= 1 - LEVEL_FRACTION:
            word |= 1 << bit
        elif highest > LEVEL_FRACTION:
            raise MeasureError(f"{pin} spans {lowest:.3f} to {highest:.3f} of the supply, which is no level")
    return word


def main():
    folder = run_dir()
    schedule = deck_params(os.path.join(folder, "run.sp"), ["t_measure", "t_stop"])
    table = read_table(os.path.join(folder, "fn.txt"), ["vod", "vsig", "cm_offset"])
    error, delay = delay_removed_error_pct(
        table["scale"], table["vod"], GAIN * table["vsig"], schedule["t_measure"], schedule["t_stop"], MAX_DELAY
    )
    gain = fitted_gain(table["scale"], table["vod"], table["vsig"], schedule["t_measure"], schedule["t_stop"], delay)
    common_mode = mean_over(table["scale"], table["cm_offset"], schedule["t_measure"], schedule["t_stop"])
    word = pin_word(read_pins(os.path.join(folder, "fn_pins.txt")))
    print_figure("error_pct", error)
    print_figure("delay_us", delay * 1e6)
    print_figure("gain_db", 20 * math.log10(gain))
    print_figure("out_cm_mv", common_mode * 1e3)
    print_figure("dac_word", word)


if __name__ == "__main__":
    run_main("function", main)
