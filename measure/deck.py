"""Reading a run's deck and folder: .param values and the bench's data file."""

import os
import re
import sys

from measure.waveform import MeasureError

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


def spice_number(text):
    """A SPICE number with its scale suffix (5m, 1.5u, 2meg, 1e-3)."""
    match = NUMBER.match(text.strip())
    if not match:
        raise MeasureError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SUFFIXES.get(suffix, 1.0)


def deck_params(path, names):
    """Plain numeric .param values of a deck; the last definition of a name wins."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    found = {}
    for line in text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}]+)(?=\s|$)", line[6:]):
            if name in names:
                found[name] = spice_number(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no numeric .param for {', '.join(missing)}")
    return found


def deck_temperature(path):
    """The last .temp of a deck, in C."""
    try:
        with open(path) as handle:
            temps = re.findall(r"^\.temp\s+([-+\d.eE]+)", handle.read(), re.MULTILINE)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not temps:
        raise MeasureError(f"{path}: no .temp line")
    return float(temps[-1])


def subckt_lines(netlist, cell):
    """The element lines of one subcircuit, comments dropped, as lists of words."""
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s(.*?)^\.ends", netlist, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise MeasureError(f"the netlist has no subcircuit {cell}")
    body = match.group(1).split("\n")[1:]
    return [line.split("$", 1)[0].split() for line in body if line.split("$", 1)[0].strip()]


def run_dir():
    """The run's folder, where the deck wrote its data."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        raise MeasureError("SIGNOFF_DIR is not set to a folder")
    return folder


def print_figure(name, value):
    """A figure as signoff reads it: name = number."""
    print(f"{name} = {value:.6g}")


def run_main(name, main, *args):
    """Run a bench script's main; a record that cannot be measured fails the run."""
    try:
        main(*args)
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
