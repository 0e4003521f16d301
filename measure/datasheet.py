"""Electrical characteristics of the datasheet: min, typical and max of each row's values from a signoff run."""

import argparse
import statistics

from measure.deck import run_main
from measure.results import read_limits, read_values, run_source
from measure.waveform import MeasureError

BEGIN = "<!-- characteristics: begin -->"
END = "<!-- characteristics: end -->"

# What each entry's runs must be. The From column itself is read off the runs: a circuit or
# model run names the cells it simulated as extracted, a logic run is the configured netlist.
WHOLE = "circuit"
MODEL = "model"
LOGIC = {"RTL, Icarus", "routed netlist", "routed layout"}

# parameter, rows whose values it gathers, conditions, unit, kind of run
ENTRIES = (
    ("Closed-loop gain", ("gain", "gain_fast_hot_low", "gain_ss_hot_low"), "three corners and two crossings, 6 seeds each; at ss_hot_low fitted to the function bench's signal", "dB", WHOLE),
    ("Residual input offset, magnitude", ("offset", "offset_fast_hot_low"), "three corners and fast_hot at 1.6 V, 6 seeds each, no trim", "uV", WHOLE),
    ("Output ripple at 50 kHz, input-referred", ("ripple", "ripple_fast_hot_low"), "ripple loop on, three corners and fast_hot at 1.6 V, 6 seeds each", "uV", WHOLE),
    ("Offset and ripple settling", ("settling",), "to within 2 uV of the values over 1.2 to 1.4 ms, where the ripple loop still settles, from power-up, three corners, 6 seeds each", "ms", WHOLE),
    ("Input noise at 1 kHz (estimate)", ("noise",), "125 C, 1.2 × thermal floor of .noise", "nV/rtHz", WHOLE),
    ("Function error", ("function", "function_ss_hot_low"), "±10 mV at 1 kHz on +10 mV cancelled by the DAC, delay removed", "%", WHOLE),
    ("Main loop phase margin", ("phase_margin",), "choppers held in either phase", "deg", WHOLE),
    ("Local loops phase margin", ("local_loops", "local_loops_fast_hot_low"), "CMFB and integrator loops", "deg", WHOLE),
    ("Output common mode less vdd/2", ("output_common_mode", "output_common_mode_fast_hot_low"), "balanced bridge", "mV", WHOLE),
    ("Supply current", ("supply_current",), "tt, bridge excluded", "uA", WHOLE),
    ("Start-up time", ("startup",), "1 us and 1 ms supply ramps", "us", WHOLE),
    ("PSRR at DC", ("psrr",), "100 mV supply step", "dB", WHOLE),
    ("Output common mode, DAC at code 63", ("function_common_mode", "function_common_mode_ss_hot_low"), "function bench, six corners and 6 seeds at ss_hot_low", "mV", WHOLE),
    ("DAC correction at code 0 or disabled", ("dac_zero",), "every gain and sign", "uV", WHOLE),
    ("DAC full-scale error", ("dac_full_scale",), "code 63, every gain and sign", "%", WHOLE),
    ("DAC steps against the code's direction", ("dac_monotonic",), "every code, gain and sign", "steps", WHOLE),
    ("Model against transistors, held ripple", ("model_ripple",), "rrl_en low, 3 seeds", "%", MODEL),
    ("Model against transistors, running ripple", ("model_ripple_running",), "ripple loop on, 3 seeds", "%", MODEL),
    ("Closed-loop gain by the model", ("model_gain",), "3 seeds", "dB", MODEL),
    ("Model's ripple decay over transistor settling", ("model_settling",), "ripple loop on, 3 seeds", "", MODEL),
    ("Logic bench failures", ("logic_bench",), "random, short, overrun and glitched frames", "", "RTL, Icarus"),
    ("Unknown outputs after reset", ("logic_reset",), "X and Z on every input", "", "RTL, Icarus"),
    ("Worst setup or hold slack", ("logic_slack",), "10 MHz SCLK, slow and fast Liberty, 5% derate", "ns", "routed netlist"),
    ("Routing, antenna and DRC violations", ("logic_violations",), "stock flow on sky130hd", "", "routed layout"),
)


def typical(values):
    """The mean of the tt values; None where the row has none at tt."""
    at_tt = [value for corner, value, *_ in values if corner == "tt"]
    return statistics.fmean(at_tt) if at_tt else None


def number(value):
    return "" if value is None else f"{value:.4g}"


def limit_text(specs):
    """The limits of the rows gathered under one parameter; they must agree."""
    limits = {(spec.get("min"), spec.get("max")) for spec in specs}
    if len(limits) != 1:
        raise MeasureError(f"rows {[spec['name'] for spec in specs]} have different limits")
    low, high = limits.pop()
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"≥ {low:g}" if low is not None else f"≤ {high:g}"


def entry_source(kind, rows, limits, values, source):
    """The From column of one entry, refused where a run is not of the entry's kind."""
    found = {source(limits[row], values.get(row, [])) for row in rows if values.get(row)}
    if len(found) != 1:
        raise MeasureError(f"rows {', '.join(rows)} come from different netlists {sorted(found)}")
    text = found.pop()
    if kind in LOGIC:
        if text != "configured":
            raise MeasureError(f"rows {', '.join(rows)}: a {kind} entry from a {text} run")
        return kind
    if text == "configured" or text.startswith("model") != (kind == MODEL):
        raise MeasureError(f"rows {', '.join(rows)}: a {kind} entry from a {text} run")
    return text


def characteristics(limits, values, source, entries=ENTRIES):
    lines = [
        "| Parameter | Conditions | Min | Typ | Max | Unit | Limit | From |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for parameter, rows, conditions, unit, kind in entries:
        missing = [row for row in rows if row not in limits]
        if missing:
            raise MeasureError(f"{parameter}: no row {', '.join(missing)} in the configuration")
        gathered = [record for row in rows for record in values.get(row, [])]
        if not gathered:
            raise MeasureError(f"{parameter}: the run has no values of {', '.join(rows)}")
        numbers = [value for _, value, *_ in gathered]
        stretch = " (goal)" if all(limits[row].get("stretch") for row in rows) else ""
        lines.append(
            f"| {parameter} | {conditions} | {number(min(numbers))} | {number(typical(gathered))} | "
            f"{number(max(numbers))} | {unit} | {limit_text([limits[row] for row in rows])}{stretch} | "
            f"{entry_source(kind, rows, limits, values, source)} |"
        )
    return "\n".join(lines)


def replace_block(text, block, run):
    """The datasheet's text with the generated table put between its markers."""
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise MeasureError("the datasheet needs exactly one pair of characteristics markers")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    note = f"<!-- generated by python3 -m measure.datasheet from {run}; edit the generator, not the table -->"
    return f"{head}{BEGIN}\n{note}\n\n{block}\n\n{END}{tail}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("config")
    parser.add_argument("values")
    parser.add_argument("datasheet")
    parser.add_argument("--run", required=True, help="the run that made the values, named in the datasheet")
    arguments = parser.parse_args()
    limits, values = read_limits(arguments.config), read_values(arguments.values)
    block = characteristics(limits, values, run_source(arguments.config, arguments.values))
    try:
        with open(arguments.datasheet) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {arguments.datasheet}: {error}") from error
    with open(arguments.datasheet, "w") as handle:
        handle.write(replace_block(text, block, arguments.run))


if __name__ == "__main__":
    run_main("datasheet", main)
