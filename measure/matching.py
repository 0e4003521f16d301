"""Matching of a drawn cell: centroids of its matched groups, bare finger edges, and wiring capacitance side against side."""

import argparse
import math
import os
import subprocess
import sys
import tomllib
from collections import namedtuple

from measure.deck import print_figure, run_main, spice_number, subckt_lines
from measure.waveform import MeasureError

HERE = os.path.dirname(os.path.abspath(__file__))
GROUPS = os.path.join(HERE, "matching.toml")
READER = os.path.join(HERE, "layout_devices.py")
KINDS = ("mos", "cap")
GROUP_KINDS = ("centroid", "mirror")

Device = namedtuple("Device", "kind model width length box gate nets")


def parse_devices(text, source="device list"):
    """Devices from lines of: kind model width length x0 y0 x1 y1 gate net net (um; a capacitor's gate is -)."""
    devices = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 11 or words[0] not in KINDS:
            raise MeasureError(f"{source}, line {number}: not a device: {line.strip()!r}")
        try:
            width, length, x0, y0, x1, y1 = (float(word) for word in words[2:8])
        except ValueError as error:
            raise MeasureError(f"{source}, line {number}: {error}") from error
        if not all(math.isfinite(value) for value in (width, length, x0, y0, x1, y1)):
            raise MeasureError(f"{source}, line {number}: a size or place is not finite")
        if x1 <= x0 or y1 <= y0 or width <= 0 or length <= 0:
            raise MeasureError(f"{source}, line {number}: an empty device")
        devices.append(Device(words[0], words[1], width, length, (x0, y0, x1, y1), words[8], tuple(words[9:11])))
    if not devices:
        raise MeasureError(f"{source}: no device")
    return devices


def read_devices(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    return parse_devices(text, path)


def layout_devices(gds, cell):
    """Devices of a GDS cell, through the kit tools' Python, which has the klayout module."""
    if not os.path.isfile(gds):
        raise MeasureError(f"no layout {gds}")
    python = os.environ.get("PYTHON_EXE") or "python3"
    result = subprocess.run([python, READER, gds, cell], capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"reading {gds} failed: {result.stderr.strip()}")
    return parse_devices(result.stdout, gds)


def load_cell(path, cell):
    """One cell's roles, groups and sides from the groups file, checked."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if cell not in table:
        raise MeasureError(f"{path}: no cell {cell}")
    config = table[cell]
    for key in ("dummy_gate", "reach_um", "roles", "groups"):
        if key not in config:
            raise MeasureError(f"{path}: {cell} has no {key}")
    roles = config["roles"]
    for group in config["groups"]:
        if group.get("kind") not in GROUP_KINDS:
            raise MeasureError(f"{path}: group {group.get('name')} has no kind of {', '.join(GROUP_KINDS)}")
        for role in group["a"] + group["b"]:
            if role not in roles:
                raise MeasureError(f"{path}: group {group['name']} names no role {role}")
        if group["kind"] == "mirror" and group.get("axis") not in [other["name"] for other in config["groups"]]:
            raise MeasureError(f"{path}: group {group['name']} has no axis group")
    return config


def role_matches(device, rule):
    if "plates" in rule:
        return device.kind == "cap" and sorted(device.nets) == sorted(rule["plates"])
    return device.kind == "mos" and device.gate == rule["gate"] and sorted(device.nets) == sorted(rule["nets"])


def assign_roles(devices, config):
    """Each role's devices; a role with another number of fingers than its own fails."""
    found = {name: [] for name in config["roles"]}
    for device in devices:
        names = [name for name, rule in config["roles"].items() if role_matches(device, rule)]
        if len(names) > 1:
            raise MeasureError(f"a device at {device.box} fits roles {', '.join(names)}")
        if names:
            found[names[0]].append(device)
    for name, rule in config["roles"].items():
        expected = rule.get("fingers")
        if not found[name] or (expected is not None and len(found[name]) != expected):
            raise MeasureError(f"role {name}: {len(found[name])} fingers, expected {expected or 'some'}")
    return found


def centroid(devices):
    """Centre of the devices' boxes, each weighted by its area (W times L)."""
    weights = [device.width * device.length for device in devices]
    total = sum(weights)
    if not devices or total <= 0:
        raise MeasureError("a centroid of no device")
    x = sum(weight * (device.box[0] + device.box[2]) / 2 for weight, device in zip(weights, devices)) / total
    y = sum(weight * (device.box[1] + device.box[3]) / 2 for weight, device in zip(weights, devices)) / total
    return x, y


def group_distances(found, config):
    """Distance in um between side a and side b of each group: between their centroids, or for a
    mirror group between side a's centroid and side b's reflected about its axis group's centroid."""
    members = {group["name"]: group for group in config["groups"]}
    distances = {}
    for group in config["groups"]:
        side_a = centroid([device for role in group["a"] for device in found[role]])
        side_b = centroid([device for role in group["b"] for device in found[role]])
        if group["kind"] == "mirror":
            axis = members[group["axis"]]
            axis_x, _ = centroid([device for role in axis["a"] + axis["b"] for device in found[role]])
            side_b = (2 * axis_x - side_b[0], side_b[1])
        # Rounded far below the drawing grid, so that a float residue of zero prints as zero.
        distances[group["name"]] = round(math.dist(side_a, side_b), 6)
    return distances


def same_row(first, second):
    """Gates that overlap in height by more than half the shorter one."""
    overlap = min(first.box[3], second.box[3]) - max(first.box[1], second.box[1])
    return overlap > 0.5 * min(first.box[3] - first.box[1], second.box[3] - second.box[1])


def bare_fingers(devices, matched, reach):
    """Matched fingers with no finger of their model and length within reach on one side or both."""
    count = 0
    for finger in matched:
        row = [other for other in devices if other is not finger and other.kind == "mos" and same_row(finger, other)]
        left = [other for other in row if other.box[2] <= finger.box[0]]
        right = [other for other in row if other.box[0] >= finger.box[2]]
        covered = []
        for side, gap in ((left, lambda other: finger.box[0] - other.box[2]), (right, lambda other: other.box[0] - finger.box[2])):
            if not side:
                covered.append(False)
                continue
            nearest = min(side, key=gap)
            covered.append(gap(nearest) <= reach and nearest.model == finger.model and math.isclose(nearest.length, finger.length))
        if not all(covered):
            count += 1
    return count


def matching_figures(devices, config):
    found = assign_roles(devices, config)
    figures = {f"{name}_um": distance for name, distance in group_distances(found, config).items()}
    matched = [device for role in found.values() for device in role if device.kind == "mos"]
    figures["bare_fingers"] = bare_fingers(devices, matched, config["reach_um"])
    return figures


def wiring_capacitance(netlist, cell):
    """Capacitors of the extracted cell, in F, keyed by their pair of nets."""
    pairs = {}
    for words in subckt_lines(netlist, cell):
        if words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise MeasureError(f"a capacitor line too short: {' '.join(words)}")
        key = frozenset(words[1:3])
        pairs[key] = pairs.get(key, 0.0) + spice_number(words[3])
    if not pairs:
        raise MeasureError(f"the netlist's {cell} has no wiring capacitance; it is not the extracted cell")
    return pairs


def side_capacitance(pairs, nets):
    """One net to everything, or between two nets, in F."""
    if len(nets) == 1:
        value = sum(farads for key, farads in pairs.items() if nets[0] in key and len(key) == 2)
    elif len(nets) == 2:
        value = pairs.get(frozenset(nets), 0.0)
    else:
        raise MeasureError(f"a side names one net or two, not {nets}")
    if value <= 0:
        raise MeasureError(f"no capacitance on {' to '.join(nets)}")
    return value


def difference_pct(first, second):
    return 100 * abs(first - second) / ((first + second) / 2)


def side_figures(pairs, config):
    figures = {}
    for side in config.get("sides", []):
        a = side_capacitance(pairs, side["a"])
        b = side_capacitance(pairs, side["b"])
        figures[f"{side['name']}_a_ff"] = a * 1e15
        figures[f"{side['name']}_b_ff"] = b * 1e15
        figures[f"{side['name']}_pct"] = difference_pct(a, b)
    return figures


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--gds", help="the drawn cell; default build/layout/CELL.gds")
    parser.add_argument("--devices", help="a device list in place of the GDS")
    parser.add_argument("--netlist", help="the extracted netlist; default $SIGNOFF_NETLIST")
    parser.add_argument("--groups", default=GROUPS)
    args = parser.parse_args(argv)

    config = load_cell(args.groups, args.cell)
    if args.devices:
        devices = read_devices(args.devices)
    else:
        devices = layout_devices(args.gds or os.path.join("build", "layout", f"{args.cell}.gds"), args.cell)
    figures = matching_figures(devices, config)

    netlist_path = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    if not netlist_path:
        raise MeasureError("no extracted netlist: give --netlist or set SIGNOFF_NETLIST")
    try:
        with open(netlist_path) as handle:
            netlist = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {netlist_path}: {error}") from error
    figures.update(side_figures(wiring_capacitance(netlist, args.cell), config))

    for name, value in figures.items():
        print_figure(name, value)


if __name__ == "__main__":
    run_main("matching", main, sys.argv[1:])
