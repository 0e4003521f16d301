"""Noise figure: 1.2 times the white floor of .noise with the choppers held, the switches' share and the bridge's noise."""

import argparse
import math
import os
import re
import sys

from measure.deck import deck_temperature, print_figure, run_dir, run_main
from measure.waveform import MeasureError, read_table, white_floor

FOLDING = 1.2
FIT_BAND = (10.0, 10e3)
BOLTZMANN = 1.380649e-23
BRIDGE_OHMS = 5e3


def read_row(path):
    """The single row of a one-frequency wrdata file, as a name-to-value dict."""
    table = read_table(path, min_rows=1)
    if len(table["scale"]) != 1:
        raise MeasureError(f"{path}: expected one header and one data row")
    return {name: float(column[0]) for name, column in table.items() if name != "scale"}


DEVICE_TOTAL = re.compile(r"^onoise\.m\.\S*msky130_fd_pr__\w+$")


def switch_density(devices, pattern):
    """Output noise density of the MOSFETs whose names match pattern, thermal part only."""
    matcher = re.compile(pattern)
    power = 0.0
    count = 0
    for name, value in devices.items():
        if not DEVICE_TOTAL.match(name) or not matcher.search(name):
            continue
        flicker = devices.get(name + ".1overf", 0.0)
        power += max(value**2 - flicker**2, 0.0)
        count += 1
    if count == 0:
        raise MeasureError(f"no device matches {pattern!r}")
    return math.sqrt(power), count


def bridge_density(kelvin):
    """Thermal noise of the bridge seen across its outputs: two arms of 2.5 kOhm."""
    return math.sqrt(4 * BOLTZMANN * kelvin * BRIDGE_OHMS)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--switches", required=True, help="regular expression naming the input chopper devices")
    args = parser.parse_args(argv)

    folder = run_dir()
    spectrum = read_table(os.path.join(folder, "noise.txt"), ["inoise_spectrum"])
    floor = white_floor(spectrum["scale"], spectrum["inoise_spectrum"], *FIT_BAND)

    devices = read_row(os.path.join(folder, "noise_devices.txt"))
    for name in ("inoise_spectrum", "onoise_spectrum"):
        if name not in devices:
            raise MeasureError(f"noise_devices.txt has no {name}")
    gain = devices["onoise_spectrum"] / devices["inoise_spectrum"]
    switches, count = switch_density(devices, args.switches)
    switches /= gain

    kelvin = deck_temperature(os.path.join(folder, "run.sp")) + 273.15
    print_figure("noise_nv", FOLDING * floor * 1e9)
    print_figure("floor_nv", floor * 1e9)
    print_figure("at_1k_nv", devices["inoise_spectrum"] * 1e9)
    print_figure("switches_nv", switches * 1e9)
    print_figure("switch_devices", count)
    print_figure("switch_share_pct", 100 * switches**2 / floor**2)
    print_figure("bridge_nv", bridge_density(kelvin) * 1e9)


if __name__ == "__main__":
    run_main("noise", main, sys.argv[1:])
