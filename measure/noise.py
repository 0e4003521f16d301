"""Noise figure: 1.2 times the thermal floor at 1 kHz from .noise with the choppers held, the switches' share and the bridge's noise."""

import argparse
import math
import os
import re
import sys

from measure.deck import deck_temperature, print_figure, run_dir, run_main, subckt_lines
from measure.waveform import MeasureError, read_row, read_table

FOLDING = 1.2
BOLTZMANN = 1.380649e-23
BRIDGE_OHMS = 5e3
# the device terms must add up to the total within this share of its power
BALANCE = 0.01

DEVICE_TOTAL = re.compile(r"^onoise\.m\.\S*msky130_fd_pr__\w+$")
RESISTOR_TOTAL = re.compile(r"^onoise_r[.\w]*$")


def is_total(name):
    if DEVICE_TOTAL.match(name):
        return True
    return bool(RESISTOR_TOTAL.match(name)) and not name.endswith(("_thermal", "_1overf"))


def thermal_floor(devices):
    """Output noise density less every device's flicker term, in V/rtHz.

    Each device lists its total beside its parts (MOSFETs .1overf, resistors _1overf); the
    totals must add up in power to onoise_spectrum, or the list is not the whole circuit's.
    """
    if "onoise_spectrum" not in devices:
        raise MeasureError("the device list has no onoise_spectrum")
    total = devices["onoise_spectrum"] ** 2
    totals = sum(value**2 for name, value in devices.items() if is_total(name))
    if abs(totals - total) > BALANCE * total:
        raise MeasureError(f"device totals add up to {math.sqrt(totals):.4g} V/rtHz, not {math.sqrt(total):.4g}")
    flicker_names = [name for name in devices if name.endswith((".1overf", "_1overf"))]
    if not flicker_names:
        raise MeasureError("the device list has no flicker terms")
    white = total - sum(devices[name] ** 2 for name in flicker_names)
    if white <= 0:
        raise MeasureError("no thermal noise is left after the flicker terms")
    return math.sqrt(white)


def input_noise(path):
    """Frequency, total and thermal input noise density (V/rtHz) from a .noise sweep with every device's terms."""
    table = read_table(path)
    names = [name for name in table if name != "scale"]
    for needed in ("onoise_spectrum", "inoise_spectrum"):
        if needed not in names:
            raise MeasureError(f"{path}: no column {needed}")
    total, thermal = [], []
    for index in range(len(table["scale"])):
        devices = {name: table[name][index] for name in names}
        gain = devices["onoise_spectrum"] / devices["inoise_spectrum"]
        total.append(devices["inoise_spectrum"])
        thermal.append(thermal_floor(devices) / gain)
    return table["scale"], total, thermal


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


def gated_devices(netlist, cell, gates):
    """Names of the MOSFETs of subcircuit cell whose gate is one of gates, lower case.

    The schematic and Magic's extraction name the devices differently (xstraight_a, x32),
    so the switches are found by their gate nets in the netlist that the run simulated.
    """
    names = [
        words[0].lower()
        for words in subckt_lines(netlist, cell)
        if words[0][0].lower() in "xm" and len(words) >= 6 and "fet" in words[5] and words[2] in gates
    ]
    if not names:
        raise MeasureError(f"no MOSFET of {cell} has its gate on {', '.join(gates)}")
    return names


def switch_pattern(netlist, cell, gates, instances):
    """A pattern for switch_density: the gated devices of cell under the instances named by a pattern."""
    names = gated_devices(netlist, cell, gates)
    return f"{instances}({'|'.join(re.escape(name) for name in names)})[.]m"


def bridge_density(kelvin):
    """Thermal noise of the bridge seen across its outputs: two arms of 2.5 kOhm."""
    return math.sqrt(4 * BOLTZMANN * kelvin * BRIDGE_OHMS)


def noise_figures(devices, switches_pattern, kelvin):
    for name in ("inoise_spectrum", "onoise_spectrum"):
        if devices.get(name, 0.0) <= 0:
            raise MeasureError(f"the device list has no positive {name}")
    gain = devices["onoise_spectrum"] / devices["inoise_spectrum"]
    floor = thermal_floor(devices) / gain
    switches, count = switch_density(devices, switches_pattern)
    switches /= gain
    return {
        "noise_nv": FOLDING * floor * 1e9,
        "floor_nv": floor * 1e9,
        "at_1k_nv": devices["inoise_spectrum"] * 1e9,
        "switches_nv": switches * 1e9,
        "switch_devices": count,
        "switch_share_pct": 100 * switches**2 / floor**2,
        "bridge_nv": bridge_density(kelvin) * 1e9,
    }


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--cell", required=True, help="subcircuit that holds the input chopper")
    parser.add_argument("--gates", required=True, help="the chopper's clock nets, with commas between them")
    parser.add_argument("--instances", required=True, help="regular expression naming that cell's instances")
    args = parser.parse_args(argv)

    folder = run_dir()
    try:
        with open(os.path.join(folder, "cells.spice")) as handle:
            netlist = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read the run's netlist: {error}") from error
    pattern = switch_pattern(netlist, args.cell, args.gates.split(","), args.instances)
    devices = read_row(os.path.join(folder, "noise_devices.txt"))
    kelvin = deck_temperature(os.path.join(folder, "run.sp")) + 273.15
    for name, value in noise_figures(devices, pattern, kelvin).items():
        print_figure(name, value)


if __name__ == "__main__":
    run_main("noise", main, sys.argv[1:])
