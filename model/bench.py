"""Model bench: block simulations at the run's corner and seed, the model, and its held ripple against the transistors'."""

import math
import os
import re
import subprocess

from measure.chop import chop_figures
from measure.deck import print_figure, run_main, subckt_lines
from measure.integrator import dc_gain_db
from measure.waveform import MeasureError, read_row, read_table, tone_amplitude
from model import equations, novrip

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HELD_DECK = os.path.join(ROOT, "model", "decks", "held.sp")
CHOP_DECK = os.path.join(ROOT, "benches", "chop.sp")

# The chop deck cut short: with rrl_en low nothing slower than the main loop and the
# bias start-up is left, and both settle within 0.1 ms.
SCHEDULE = {"t_final": 0.1e-3, "t_step": 0.2e-3, "t_step_end": 0.22e-3, "t_gain": 0.24e-3, "t_stop": 0.3e-3}
RRL_EN_FIELD = 9

# Capacitors read from the run's netlist and simulated alone: (cell, instance, parameter)
CAPACITORS = [
    ("output_stage", "xmiller_p", "cm_p"),
    ("output_stage", "xmiller_n", "cm_n"),
    ("ripple_loop", "xsense_p", "cs_p"),
    ("ripple_loop", "xsense_n", "cs_n"),
    ("ripple_loop", "xintegrate_p", "cint_p"),
    ("ripple_loop", "xintegrate_n", "cint_n"),
]
TEST_FREQUENCY = 1e3

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""


def environment():
    """The run's folder, header, netlist and temperature, as signoff sets them."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not set: {', '.join(missing)}")
    run = {name: os.environ[name] for name in names}
    for name in names[:3]:
        if not os.path.exists(run[name]):
            raise MeasureError(f"{name} names {run[name]}, which does not exist")
    return run


def replace_once(text, pattern, replacement, what):
    """Substitute one line of a deck; a deck that no longer has it exactly once is refused."""
    result, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if count != 1:
        raise MeasureError(f"{what}: {count} matches of {pattern!r}")
    return result


def absolute_includes(text, root=ROOT):
    return re.sub(r"^\.include\s+(?!/)(\S+)", lambda m: f".include {os.path.join(root, m.group(1))}", text, flags=re.MULTILINE)


def with_run_files(text, header, netlist, title):
    """A deck for this run: a title of its own, the run's header and cells, the project's includes made absolute."""
    body = text.split("\n", 1)[1] if "\n" in text else ""
    return f"{title}\n.include {header}\n.include {netlist}\n{absolute_includes(body)}"


def ripple_deck(chop_text, schedule=SCHEDULE):
    """The chop deck with the ripple loop held and the schedule cut short."""
    params = " ".join(f"{name}={value * 1e3:g}m" for name, value in schedule.items())
    text = replace_once(chop_text, r"^\.param t_final=.*$", f".param {params}", "chop schedule")
    text = replace_once(text, r"^(tran \S+) \S+", rf"\g<1> {schedule['t_stop'] * 1e3:g}m", "chop transient")

    def hold(match):
        fields = match.group(0).split()
        if fields[RRL_EN_FIELD] != "vdd":
            raise MeasureError(f"chop deck: rrl_en of xdut is {fields[RRL_EN_FIELD]!r}, not vdd")
        fields[RRL_EN_FIELD] = "0"
        return " ".join(fields)

    return replace_once(text, r"^xdut .*$", hold, "chop instance")


def capacitor_devices(netlist, capacitors=CAPACITORS):
    """Model and size of each listed capacitor instance, as the run's netlist gives them."""
    devices = {}
    for cell, instance, name in capacitors:
        matches = [words for words in subckt_lines(netlist, cell) if words[0] == instance]
        if len(matches) != 1:
            raise MeasureError(f"{cell} has {len(matches)} instances named {instance}")
        devices[name] = " ".join(matches[0][3:])
    return devices


def capacitor_sections(devices):
    """Deck lines placing each capacitor on an AC source, and control lines reading it back."""
    elements, readings = [], []
    for name, device in devices.items():
        elements += [f"xcap_{name} cap_{name} 0 {device}", f"vcap_{name} cap_{name} 0 dc 0 ac 1"]
        readings.append(f"let {name} = mag(i(vcap_{name})) / (2 * pi * frequency)")
    readings.append(f"wrdata capacitors_{{$phase}}.txt {' '.join(devices)}")
    return "\n".join(elements), "\n  ".join(readings)


def held_deck(template, devices):
    elements, readings = capacitor_sections(devices)
    text = replace_once(template, r"^CAPACITORS$", elements, "held deck")
    return replace_once(text, r"^\s*CAPACITOR_CURRENTS$", "  " + readings, "held deck")


def run_ngspice(folder, name, text):
    """Run one deck in the run's folder; an ngspice failure fails the bench."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        except OSError as error:
            raise MeasureError(f"cannot run ngspice: {error}") from error
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {name}.sp (exit {result.returncode}), see {name}.log")
    with open(os.path.join(folder, f"{name}.log")) as log:
        for line in log:
            # A failed operating point falls back to a transient one, which is no operating point.
            if re.match(r"^\s*(Error|ERROR)\b", line) or "simulation(s) aborted" in line or "transient op" in line.lower():
                raise MeasureError(f"{name}.log: {line.strip()}")


def at_frequency(folder, name, columns, frequency):
    table = read_table(os.path.join(folder, name), columns, min_rows=1)
    matches = [i for i, f in enumerate(table["scale"]) if math.isclose(f, frequency, rel_tol=1e-6)]
    if len(matches) != 1:
        raise MeasureError(f"{name}: no single point at {frequency:g} Hz")
    return {column: float(table[column][matches[0]]) for column in columns}


def held_parameters(folder, temp_c):
    """Parameters from the held deck's records: each phase's offset current, gm1, gm2, beta, Gm5, Vos_int."""
    omega = 2 * math.pi * TEST_FREQUENCY
    capacitors = at_frequency(folder, "capacitors_1.txt", [name for _, _, name in CAPACITORS], TEST_FREQUENCY)
    cm = novrip.differential(capacitors["cm_p"], capacitors["cm_n"])

    values = dict(capacitors, temp_c=temp_c)
    gm1, gm2, beta = [], [], []
    for phase, label in ((1, "ios_phase1"), (0, "ios_phase2")):
        held = read_row(os.path.join(folder, f"held_{phase}.txt"), ["vod", "vfb"])
        forward = at_frequency(folder, f"forward_{phase}.txt", ["forward", "ratio"], TEST_FREQUENCY)
        loop = at_frequency(folder, f"loop_{phase}.txt", ["loop"], TEST_FREQUENCY)
        # Above the Miller stage's own pole its transimpedance is 1/(s*Cm).
        gm1.append(forward["forward"] * omega * cm)
        gm2.append(loop["loop"] * omega * cm / forward["ratio"])
        beta.append(forward["ratio"])
        values[label] = gm2[-1] * held["vfb"]
        if phase == 1:
            values["loop_gain"] = at_frequency(folder, "loop_1.txt", ["loop"], 10.0)["loop"]

    values["gm1"] = sum(gm1) / 2
    values["gm2"] = sum(gm2) / 2
    values["beta"] = sum(beta) / 2
    offset = read_row(os.path.join(folder, "integrator_offset.txt"), ["summing", "integrated"])
    # The servo holds the summing nodes at minus the integrator's offset.
    values["vos_int"] = -offset["summing"]
    nulling = at_frequency(folder, "nulling.txt", ["transfer"], TEST_FREQUENCY)
    values["gm5"] = nulling["transfer"] * omega * cm
    table = read_table(os.path.join(folder, "nulling.txt"), ["integrator_gain", "zero"])
    low = table["scale"] <= 1 + 1e-9
    values["a_int"] = 10 ** (dc_gain_db(table["scale"][low], table["integrator_gain"][low], table["zero"][low]) / 20)
    return values


def transistor_ripple(folder):
    """Ripple of the shortened chop run exactly as the chop bench measures it, and its drift over the window."""
    table = read_table(os.path.join(folder, "chop.txt"), ["vod", "vid"])
    figures = chop_figures(table["scale"], table["vod"], table["vid"], SCHEDULE)
    t0, t1 = SCHEDULE["t_final"], SCHEDULE["t_step"]
    span = 2 / equations.F_CHOP
    first = tone_amplitude(table["scale"], table["vod"], equations.F_CHOP, t0, t0 + span)
    second = tone_amplitude(table["scale"], table["vod"], equations.F_CHOP, t1 - span, t1)
    return figures["ripple_uv"], figures["gain_db"], 100 * (second - first) / second


def ripple_error_pct(model, transistors):
    if transistors <= 0:
        raise MeasureError(f"transistor ripple of {transistors} uV is not positive")
    return 100 * abs(model - transistors) / transistors


def main():
    run = environment()
    folder = run["SIGNOFF_DIR"]
    header, netlist_path = run["SIGNOFF_HEADER"], run["SIGNOFF_NETLIST"]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    with open(netlist_path) as handle:
        netlist = handle.read()

    # whole circuit held
    with open(HELD_DECK) as handle:
        template = handle.read()
    text = with_run_files(held_deck(template, capacitor_devices(netlist)), header, netlist_path, template.split("\n", 1)[0])
    run_ngspice(folder, "held", text)
    parameters = held_parameters(folder, float(run["SIGNOFF_TEMP"]))
    novrip.write_parameters(os.path.join(folder, "parameters.json"), parameters)

    # the transistors' ripple, loop held
    with open(CHOP_DECK) as handle:
        text = ripple_deck(handle.read())
    run_ngspice(folder, "ripple", with_run_files(text, header, netlist_path, "novrip model bench: chop deck, ripple loop held, cut short"))
    measured, measured_gain_db, drift = transistor_ripple(folder)

    figures = novrip.figures(parameters)
    for name, value in sorted(parameters.items()):
        print_figure(f"parameter_{name}", value)
    for name, value in figures.items():
        print_figure(name, value)
    print_figure("transistor_ripple_uv", measured)
    print_figure("transistor_gain_db", measured_gain_db)
    print_figure("transistor_ripple_drift_pct", drift)
    print_figure("ripple_error_pct", ripple_error_pct(figures["held_ripple_uv"], measured))


if __name__ == "__main__":
    run_main("model", main)
