"""Model bench: block simulations at the run's corner and seed, the model, and its ripple against the transistors' with the ripple loop held and running."""

import math
import os
import re
import subprocess
import sys

import numpy as np

from measure.chop import SETTLE_TOLERANCE, chop_figures
from measure.deck import print_figure, run_main, subckt_lines
from measure.integrator import dc_gain_db
from measure.noise import switch_pattern, thermal_floor
from measure.waveform import (
    MeasureError,
    finite_number,
    mean_over,
    period_series,
    read_row,
    read_table,
    settling_time,
    tone_amplitude,
)
from model import equations, novrip

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HELD_DECK = os.path.join(ROOT, "model", "decks", "held.sp")
CHOP_DECK = os.path.join(ROOT, "benches", "chop.sp")
GAP_DECK = os.path.join(ROOT, "model", "decks", "gap_charge.sp")
NOISE_DECK = os.path.join(ROOT, "model", "decks", "noise.sp")
CLOCKS = os.path.join(ROOT, "benches", "clocks.inc")
NOISE_TEMP_C = 125.0

# The chop deck cut short: with rrl_en low nothing slower than the main loop and the
# bias start-up is left, and both settle within 0.1 ms.
SCHEDULE = {"t_final": 0.1e-3, "t_step": 0.2e-3, "t_step_end": 0.22e-3, "t_gain": 0.24e-3, "t_stop": 0.3e-3}
RRL_EN_FIELD = 9

# The running transient is the chop deck's own power-up up to its bridge step, measured over
# the chop deck's offset window (t_final to t_step). The summing nodes' common mode still
# creeps through the pseudo-resistors in that window, and the ripple moves with it, so no
# shorter start gives the chop bench's figure.
SUMMING = ["xdut.xcore.xrrl.sum_p", "xdut.xcore.xrrl.sum_n"]

# Capacitors found between two nets of a cell in the run's netlist, summed, each simulated
# alone: parameter, cell and the two nets. Parasitic capacitors that an extraction adds
# between the same nets are counted with the drawn ones, whatever they are named.
CAPACITORS = [
    ("cs_p", "ripple_loop", "outp", "sense_p"),
    ("cs_n", "ripple_loop", "outn", "sense_n"),
    ("cint_p", "ripple_loop", "int_p", "sum_n"),
    ("cint_n", "ripple_loop", "int_n", "sum_p"),
]
TEST_FREQUENCY = 1e3
MILLER_FREQUENCY = 100e3
# The slope is taken on no further than this from the servo's level.
SUMMING_REACH = 0.1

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


def require_once(text, pattern, what):
    """A deck line that must be there exactly once."""
    count = len(re.findall(pattern, text, flags=re.MULTILINE))
    if count != 1:
        raise MeasureError(f"{what}: {count} matches of {pattern!r}")


def absolute_includes(text, root=ROOT):
    return re.sub(r"^\.include\s+(?!/)(\S+)", lambda m: f".include {os.path.join(root, m.group(1))}", text, flags=re.MULTILINE)


def with_run_files(text, header, netlist, title):
    """A deck for this run: a title of its own, the run's header and cells, the project's includes made absolute."""
    body = text.split("\n", 1)[1] if "\n" in text else ""
    return f"{title}\n.include {header}\n.include {netlist}\n{absolute_includes(body)}"


def with_schedule(chop_text, schedule):
    """The chop deck with its schedule line replaced; its transient must end at t_stop."""
    params = " ".join(f"{name}={value * 1e3:g}m" for name, value in schedule.items())
    text = replace_once(chop_text, r"^\.param t_final=.*$", f".param {params}", "chop schedule")
    require_once(text, r"^\.tran \S+ \{t_stop\}", "chop transient")
    return text


def ripple_deck(chop_text, schedule=SCHEDULE):
    """The chop deck with the ripple loop held and the schedule cut short."""
    text = with_schedule(chop_text, schedule)

    def hold(match):
        fields = match.group(0).split()
        if fields[RRL_EN_FIELD] != "vdd":
            raise MeasureError(f"chop deck: rrl_en of xdut is {fields[RRL_EN_FIELD]!r}, not vdd")
        fields[RRL_EN_FIELD] = "0"
        return " ".join(fields)

    return replace_once(text, r"^xdut .*$", hold, "chop instance")


def is_capacitor(words):
    """A C element, or a subcircuit instance of two nets whose model is a capacitor."""
    if words[0][0].lower() == "c":
        return len(words) >= 4
    return words[0][0].lower() == "x" and len(words) >= 4 and "cap" in words[3].lower() and "=" not in words[3]


def capacitor_devices(netlist, capacitors=CAPACITORS):
    """Every capacitor between each listed pair of nets, as a device line without its name and nets."""
    devices = {}
    for name, cell, net_a, net_b in capacitors:
        found = [
            (words[0][0].lower(), " ".join(words[3:]))
            for words in subckt_lines(netlist, cell)
            if is_capacitor(words) and {words[1], words[2]} == {net_a, net_b}
        ]
        if not found:
            raise MeasureError(f"{cell} has no capacitor between {net_a} and {net_b}")
        devices[name] = found
    return devices


def capacitor_sections(devices):
    """Deck lines placing each capacitor on an AC source, and control lines summing each group."""
    elements, readings = [], []
    for name, group in devices.items():
        currents = []
        for index, (kind, device) in enumerate(group):
            node = f"cap_{name}_{index}"
            elements += [f"{kind}cap_{name}_{index} {node} 0 {device}", f"vcap_{name}_{index} {node} 0 dc 0 ac 1"]
            currents.append(f"mag(i(vcap_{name}_{index}))")
        readings.append(f"let {name} = ({' + '.join(currents)}) / (2 * pi * frequency)")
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
    """Parameters from the held deck's records: each phase's offset current, gm1, gm2, beta, Cm, Gm5, Vos_int."""
    values = at_frequency(folder, "capacitors_1.txt", [name for name, *_ in CAPACITORS], TEST_FREQUENCY)
    values["temp_c"] = temp_c
    gm1, gm2, beta, stage, miller = [], [], [], [], []
    for phase, label in ((1, "ios_phase1"), (0, "ios_phase2")):
        held = read_row(os.path.join(folder, f"held_{phase}.txt"), ["vod", "vfb"])
        gm1.append(at_frequency(folder, f"gm1_{phase}.txt", ["gm1"], TEST_FREQUENCY)["gm1"])
        gm2.append(at_frequency(folder, f"gm2_{phase}.txt", ["gm2"], TEST_FREQUENCY)["gm2"])
        ratio = at_frequency(folder, f"ratio_{phase}.txt", ["ratio", "stage"], TEST_FREQUENCY)
        beta.append(ratio["ratio"])
        stage.append(ratio["stage"])
        miller.append(at_frequency(folder, f"miller_{phase}.txt", ["miller"], MILLER_FREQUENCY)["miller"])
        values[label] = gm2[-1] * held["vfb"]
        if phase == 1:
            values["loop_gain"] = at_frequency(folder, "loop_1.txt", ["loop"], 10.0)["loop"]

    values["gm1"] = sum(gm1) / 2
    values["gm2"] = sum(gm2) / 2
    values["beta"] = sum(beta) / 2
    values["a_out"] = sum(stage) / 2
    values["cm"] = sum(miller) / 2
    offset = read_row(os.path.join(folder, "integrator_offset.txt"), ["summing", "integrated"])
    # The servo holds the summing nodes at minus the integrator's offset, their common mode at ref_in.
    values["vos_int"] = -offset["summing"]
    values["gm5"] = at_frequency(folder, "gm5.txt", ["gm5"], TEST_FREQUENCY)["gm5"]
    table = read_table(os.path.join(folder, "integrator_gain.txt"), ["integrator_gain", "zero"])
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


def chop_schedule(chop_text):
    """The chop deck's schedule line, as names and SPICE numbers in seconds."""
    lines = re.findall(r"^\.param (t_final=.*)$", chop_text, flags=re.MULTILINE)
    if len(lines) != 1:
        raise MeasureError("chop deck: no single schedule line")
    pairs = [field.split("=", 1) for field in lines[0].split()]
    if any(len(pair) != 2 for pair in pairs):
        raise MeasureError(f"chop deck: schedule line {lines[0]!r} is not NAME=VALUE fields")
    schedule = {name: spice_number(value) for name, value in pairs}
    missing = {"t_final", "t_step", "t_stop"} - set(schedule)
    if missing:
        raise MeasureError(f"chop deck: schedule has no {', '.join(sorted(missing))}")
    return schedule


def running_window(chop_text):
    """The chop deck's offset and ripple window, where the running transient is measured and ends."""
    schedule = chop_schedule(chop_text)
    return {"t_window": schedule["t_final"], "t_stop": schedule["t_step"]}


def settle_ratio(model_ms, transistor_ms):
    """The model's ripple decay over the running transient's settling at the same seed."""
    if not transistor_ms > 0:
        raise MeasureError(f"transistor settling of {transistor_ms} ms is not positive")
    return model_ms / transistor_ms


def running_deck(chop_text):
    """The chop deck up to its bridge step, with the summing nodes saved."""
    schedule = chop_schedule(chop_text)
    schedule["t_stop"] = schedule["t_step"]
    text = with_schedule(chop_text, schedule)
    text = replace_once(text, r"^(save .*)$", rf"\g<1> {' '.join(f'v({node})' for node in SUMMING)}", "chop saves")
    summing = f"let summing = ({' + '.join(f'v({node})' for node in SUMMING)}) / 2"
    return replace_once(text, r"^wrdata chop\.txt .*$", f"{summing}\nwrdata running.txt vod summing", "chop record")


def running_ripple(folder, gain, schedule):
    """Ripple over the window referred to the input by the given gain, its settling from the start, and the integrator's drift over the window."""
    table = read_table(os.path.join(folder, "running.txt"), ["vod", "summing"])
    t, vod = table["scale"], table["vod"]
    t0, t1 = schedule["t_window"], schedule["t_stop"]
    ripple = tone_amplitude(t, vod, equations.F_CHOP, t0, t1) / gain
    offset = mean_over(t, vod, t0, t1) / gain
    ends, means, amplitudes = period_series(t, vod, 1 / equations.F_CHOP, 0.0, t1)
    settle = settling_time(ends, [means / gain, amplitudes / gain], [offset, ripple], SETTLE_TOLERANCE)
    span = 2 / equations.F_CHOP
    summing = mean_over(t, table["summing"], t0, t1)
    drift = mean_over(t, table["summing"], t1 - span, t1) - mean_over(t, table["summing"], t0, t0 + span)
    return {"ripple_uv": ripple * 1e6, "offset_uv": offset * 1e6, "settle_ms": settle * 1e3, "summing_v": summing, "summing_drift_mv": drift * 1e3}


def summing_records(folder):
    """Each held phase's servo point (level, leak, common) with its slopes at 0.1 Hz."""
    records = []
    for phase in (1, 0):
        point = read_row(os.path.join(folder, f"summing_point_{phase}.txt"), ["level", "leak", "common"])
        point.update(read_row(os.path.join(folder, f"summing_{phase}.txt"), ["leak_slope", "common_slope"]))
        records.append(point)
    return records


def summing_current(folder, level):
    """DC current that the summing nodes draw at a common-mode level (servo into sum_p less into sum_n), the mean of both held phases.

    Each phase's current is taken on from its servo point along its slope at 0.1 Hz; over
    8 mV at tt sample 1 that read 3% below operating points at each level.
    """
    currents = []
    for record in summing_records(folder):
        if abs(level - record["level"]) > SUMMING_REACH:
            raise MeasureError(f"summing level {level:.4g} V is more than {SUMMING_REACH * 1e3:g} mV from the servo's {record['level']:.4g} V")
        currents.append(record["leak"] + record["leak_slope"] * (level - record["level"]))
    return sum(currents) / len(currents)


def summing_common_mode(folder, cs, c_int):
    """Level at which the summing nodes draw no common-mode current, and the time constant with which they creep to it.

    Each node holds Cs and Cint, and the pseudo-resistors and junctions draw the current.
    """
    rests, slopes = [], []
    for record in summing_records(folder):
        if record["common_slope"] == 0:
            raise MeasureError("summing records: the common-mode current does not move with the level")
        rests.append(record["level"] - record["common"] / record["common_slope"])
        slopes.append(record["common_slope"])
    return sum(rests) / 2, 2 * (cs + c_int) / abs(sum(slopes) / 2)


def measure_log(folder, name, measures):
    """Values of .meas lines from a deck's log; a measure that failed or is missing fails the bench."""
    with open(os.path.join(folder, f"{name}.log")) as log:
        text = log.read()
    values = {}
    for measure in measures:
        found = re.findall(rf"^{measure}\s*=\s*(\S+)", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"{name}.log: {len(found)} values of {measure}")
        values[measure] = finite_number(found[0], measure)
    return values


def clock_timing(path=CLOCKS):
    """Gap and period of the benches' chopping phases, as the clock fixture gives them."""
    with open(path) as handle:
        text = handle.read()
    gap = re.findall(r"^\.param\s+gap=(\S+)", text, flags=re.MULTILINE)
    pulse = re.findall(r"^vph1 .*pulse\((.*)\)", text, flags=re.MULTILINE)
    if len(gap) != 1 or len(pulse) != 1:
        raise MeasureError(f"{path}: no single gap and phase 1 pulse")
    return spice_number(gap[0]), spice_number(pulse[0].split()[-1])


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise MeasureError(f"{text!r} is not a SPICE number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, None: 1.0}
    return finite_number(match.group(1), text) * scale[match.group(2)]


def temperature_header(header, folder, temp_c):
    """A copy of the run's header at another temperature."""
    with open(header) as handle:
        text = handle.read()
    text = replace_once(text, r"^\.temp\s+\S+\s*$", f".temp {temp_c:g}", "header temperature")
    path = os.path.join(folder, f"header_{temp_c:g}.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def noise_parameters(folder, netlist, temp_c):
    """Input-referred thermal terms of the held circuit's .noise, by block, and gm1 and gm2 at the same temperature."""
    devices = read_row(os.path.join(folder, "noise_devices.txt"))
    pattern = switch_pattern(netlist, "transconductor", ["c1", "c2"], "[.]xgm[12][.]")
    values = novrip.noise_groups(devices, pattern)
    values["gm1"] = at_frequency(folder, "noise_gm1.txt", ["gm1"], TEST_FREQUENCY)["gm1"]
    values["gm2"] = at_frequency(folder, "noise_gm2.txt", ["gm2"], TEST_FREQUENCY)["gm2"]
    values["temp_c"] = temp_c
    values["simulated"] = thermal_floor(devices) / (devices["onoise_spectrum"] / devices["inoise_spectrum"])
    return values


def simulate_held(run, folder, netlist):
    with open(HELD_DECK) as handle:
        template = handle.read()
    text = held_deck(template, capacitor_devices(netlist))
    run_ngspice(folder, "held", with_run_files(text, run["SIGNOFF_HEADER"], run["SIGNOFF_NETLIST"], template.split("\n", 1)[0]))
    parameters = held_parameters(folder, float(run["SIGNOFF_TEMP"]))
    novrip.write_parameters(os.path.join(folder, "parameters.json"), parameters)
    return parameters


def prepare():
    run = environment()
    folder = run["SIGNOFF_DIR"]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    with open(run["SIGNOFF_NETLIST"]) as handle:
        netlist = handle.read()
    return run, folder, netlist


def gain_main():
    run, folder, netlist = prepare()
    parameters = simulate_held(run, folder, netlist)
    for name, value in sorted(parameters.items()):
        print_figure(f"parameter_{name}", value)
    print_figure("gain_db", novrip.figures(parameters)["gain_db"])


def main():
    run, folder, netlist = prepare()
    header, netlist_path = run["SIGNOFF_HEADER"], run["SIGNOFF_NETLIST"]
    parameters = simulate_held(run, folder, netlist)

    # the transistors' ripple, loop held
    with open(CHOP_DECK) as handle:
        text = ripple_deck(handle.read())
    run_ngspice(folder, "ripple", with_run_files(text, header, netlist_path, "novrip model bench: chop deck, ripple loop held, cut short"))
    measured, measured_gain_db, drift = transistor_ripple(folder)

    # the transistors' ripple, loop running, as the chop bench reads it
    with open(CHOP_DECK) as handle:
        chop_text = handle.read()
    run_ngspice(folder, "running", with_run_files(running_deck(chop_text), header, netlist_path, "novrip model bench: chop deck up to the bridge step, ripple loop running"))
    running = running_ripple(folder, 10 ** (measured_gain_db / 20), running_window(chop_text))

    # charge of the input chopper's gaps
    with open(GAP_DECK) as handle:
        template = handle.read()
    run_ngspice(folder, "gap_charge", with_run_files(template, header, netlist_path, template.split("\n", 1)[0]))
    gap = measure_log(folder, "gap_charge", ["gap_charge_1", "gap_charge_2"])
    gap_time, period = clock_timing()

    # noise at the noise row's temperature
    with open(NOISE_DECK) as handle:
        template = handle.read()
    hot = temperature_header(header, folder, NOISE_TEMP_C)
    run_ngspice(folder, "noise", with_run_files(template, hot, netlist_path, template.split("\n", 1)[0]))
    noise = noise_parameters(folder, netlist, NOISE_TEMP_C)

    current = summing_current(folder, running["summing_v"])
    novrip.write_values(os.path.join(folder, "running.json"), {
        "summing_current": current,
        "gap_charge_1": gap["gap_charge_1"],
        "gap_charge_2": gap["gap_charge_2"],
        "duty_error": 2 * gap_time / period,
        "transistor_ripple_uv": running["ripple_uv"],
        "transistor_held_ripple_uv": measured,
        "transistor_settle_ms": running["settle_ms"],
    })
    figures = novrip.figures(parameters, current)
    figures.update(novrip.offset_figures(parameters, gap["gap_charge_1"], gap["gap_charge_2"], 2 * gap_time / period))
    figures.update(novrip.noise_figures(noise))
    for name, value in sorted(parameters.items()):
        print_figure(f"parameter_{name}", value)
    for name, value in figures.items():
        print_figure(name, value)
    print_figure("summing_current_pa", current * 1e12)
    rest, creep = summing_common_mode(folder, (parameters["cs_p"] + parameters["cs_n"]) / 2, (parameters["cint_p"] + parameters["cint_n"]) / 2)
    print_figure("summing_rest_v", rest)
    print_figure("summing_tau_us", creep * 1e6)
    print_figure("gap_charge_1_fc", gap["gap_charge_1"] * 1e15)
    print_figure("gap_charge_2_fc", gap["gap_charge_2"] * 1e15)
    print_figure("transistor_ripple_uv", measured)
    print_figure("transistor_gain_db", measured_gain_db)
    print_figure("transistor_ripple_drift_pct", drift)
    print_figure("ripple_error_pct", ripple_error_pct(figures["held_ripple_uv"], measured))
    for name, value in running.items():
        print_figure(f"transistor_running_{name}", value)
    print_figure("ripple_running_error_pct", ripple_error_pct(figures["ripple_uv"], running["ripple_uv"]))
    print_figure("settle_ratio", settle_ratio(figures["ripple_decay_ms"], running["settle_ms"]))


if __name__ == "__main__":
    if sys.argv[1:] == ["--gain"]:
        run_main("model_gain", gain_main)
    else:
        run_main("model", main)
