"""Novrip's model figures from one parameter set, and the parameter file that carries it."""

import json
import math
import re

from measure.chop import SETTLE_TOLERANCE
from measure.noise import DEVICE_TOTAL, FOLDING, RESISTOR_TOTAL
from measure.waveform import MeasureError, finite_number
from model import equations as eq

# Parameters that the model bench takes from simulation, in SI units.
PARAMETERS = {
    "temp_c": "temperature of the corner",
    "gm1": "transconductance of Gm1, its current into the first stage's output O held at AC ground",
    "gm2": "transconductance of Gm2, its current into O held at AC ground",
    "beta": "feedback ratio of the network with the DAC's resistors",
    "loop_gain": "main loop gain at 10 Hz, choppers held",
    "cm": "Miller capacitance of a side, from the differential current that the outputs drive into O held at AC ground",
    "a_out": "gain of the output stage from O to the outputs at 1 kHz",
    "cs_p": "sense capacitance between outp and sense_p",
    "cs_n": "sense capacitance between outn and sense_n",
    "cint_p": "integrating capacitance between int_p and sum_n",
    "cint_n": "integrating capacitance between int_n and sum_p",
    "ios_phase1": "differential offset current into the Miller stage, phase 1 held",
    "ios_phase2": "differential offset current into the Miller stage, phase 2 held",
    "vos_int": "integrator's input offset in the whole circuit, its inputs' common mode at ref_in as the running loop keeps it",
    "gm5": "transconductance of Gm5, its current into O held at AC ground",
    "a_int": "integrator's DC gain",
}
POSITIVE = ["gm1", "gm2", "beta", "loop_gain", "cm", "a_out", "cs_p", "cs_n", "cint_p", "cint_n", "gm5", "a_int"]

# Estimates, not simulated by the model bench
BRANCH_MISMATCH = 5e-15  # a tenth of about 50 fF at each branch drain
BRANCH_SWING = 1e-3  # op against on while the Miller stage integrates the ripple
GAMMA = 2 / 3

# .noise groups by instance, input-referred; the pairs of Gm1 and Gm2 are the model's own terms
NOISE_GROUPS = {
    "folded_cascode": r"[.]xfc[.]",
    "feedback_network": r"[.]xfb[.]",
    "ripple_loop": r"[.]xrrl[.]",
}
PAIRS = r"[.]xgm[12][.]"


def read_json(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON: {error}") from error


def read_parameters(path):
    """A parameter file: a JSON object holding every parameter as a finite number."""
    return checked(read_json(path), path)


def checked(values, where="parameters"):
    """The parameters as floats, refusing a missing, unknown, non-finite or non-positive one."""
    if not isinstance(values, dict):
        raise MeasureError(f"{where}: not a table of parameters")
    missing = sorted(set(PARAMETERS) - set(values))
    unknown = sorted(set(values) - set(PARAMETERS))
    if missing or unknown:
        raise MeasureError(f"{where}: missing {missing}, unknown {unknown}")
    result = {}
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{where}: {name} = {value!r} is not a finite number")
        if name in POSITIVE and value <= 0:
            raise MeasureError(f"{where}: {name} = {value} must be positive")
        result[name] = float(value)
    return result


def write_parameters(path, values):
    with open(path, "w") as handle:
        json.dump(checked(values), handle, indent=1, sort_keys=True)
        handle.write("\n")


def write_values(path, values):
    """A record of named finite numbers beside the parameters."""
    for name, value in values.items():
        finite_number(value, name)
    with open(path, "w") as handle:
        json.dump(values, handle, indent=1, sort_keys=True)
        handle.write("\n")


def read_values(path, names):
    """A record of named finite numbers; a missing file, name or number fails."""
    values = read_json(path)
    if not isinstance(values, dict) or any(name not in values for name in names):
        raise MeasureError(f"{path}: needs {', '.join(names)}")
    return {name: finite_number(values[name], f"{path}: {name}") for name in names}


def miller_gm(gm, a_out):
    """The part of a current into O that the Miller capacitor integrates, over the input voltage.

    The capacitor sees O move by 1/a_out of the output, so it takes a_out/(1 + a_out) of the current.
    """
    return gm * a_out / (1 + a_out)


def offset_terms(p, gain, k, loop, ios, gap_charge, duty_error):
    ios_mean = (p["ios_phase1"] + p["ios_phase2"]) / 2
    return {
        "unchopped": eq.unchopped_offset(ios_mean, p["gm1"]),
        "gap": eq.gap_offset(gap_charge, p["gm1"]),
        "branch": eq.branch_offset(BRANCH_MISMATCH, BRANCH_SWING, p["gm1"]),
        "offset_current": eq.suppressed_current_offset(ios, loop, p["gm1"], duty_error),
        "integrator": eq.integrator_offset(p["vos_int"], gain, k, duty_error),
    }


def noise_groups(devices, switches):
    """Input-referred thermal density of each group of .noise device terms, in V/rtHz.

    The input switches are matched by the pattern switches, the rest of Gm1 and Gm2 go to
    "pairs", and whatever no group names goes to "other".
    """
    for name in ("inoise_spectrum", "onoise_spectrum"):
        if not devices.get(name, 0.0) > 0:
            raise MeasureError(f"the device list has no positive {name}")
    gain = devices["onoise_spectrum"] / devices["inoise_spectrum"]
    patterns = [("switches", switches), ("pairs", PAIRS)] + list(NOISE_GROUPS.items())
    power = {name: 0.0 for name, _ in patterns}
    power["other"] = 0.0
    counted = 0
    for name, value in devices.items():
        if DEVICE_TOTAL.match(name):
            flicker = devices.get(name + ".1overf", 0.0)
        elif RESISTOR_TOTAL.match(name) and not name.endswith(("_thermal", "_1overf")):
            flicker = devices.get(name + "_1overf", 0.0)
        else:
            continue
        group = next((label for label, pattern in patterns if re.search(pattern, name)), "other")
        power[group] += max(value**2 - flicker**2, 0.0)
        counted += 1
    if counted == 0 or power["switches"] == 0 or power["pairs"] == 0:
        raise MeasureError("the device list has no switches or pairs of Gm1 and Gm2")
    return {name: math.sqrt(value) / gain for name, value in power.items()}


def noise_terms(noise):
    """The model's thermal terms at the noise deck's temperature: its own pair terms, the other groups from .noise."""
    kelvin = noise["temp_c"] + 273.15
    terms = {
        "gm1": eq.pair_noise(noise["gm1"], kelvin, GAMMA),
        "gm2": eq.pair_noise(noise["gm2"], kelvin, GAMMA) * noise["gm2"] / noise["gm1"],
    }
    terms.update({name: noise[name] for name in ["switches", *NOISE_GROUPS, "other"]})
    return terms


def noise_figures(noise):
    """Model noise against the .noise floor of the same deck, both 1.2 times the thermal floor, in nV/rtHz."""
    terms = noise_terms(noise)
    model = eq.noise_estimate(terms)
    simulated = FOLDING * noise["simulated"]
    pairs_model = math.hypot(terms["gm1"], terms["gm2"])
    result = {
        "noise_nv": model * 1e9,
        "noise_simulated_nv": simulated * 1e9,
        "noise_error_pct": 100 * (model / simulated - 1),
        "noise_pairs_nv": pairs_model * 1e9,
        "noise_pairs_simulated_nv": noise["pairs"] * 1e9,
    }
    result.update({f"noise_{name}_nv": value * 1e9 for name, value in terms.items() if name not in ("gm1", "gm2")})
    return result


def offset_figures(parameters, gap_charge_1, gap_charge_2, duty_error):
    """Residual offset terms, with the gap charge of the gap-charge deck and the duty error of the benches' phases."""
    p = checked(parameters)
    cm = p["cm"]
    ios = (p["ios_phase1"] - p["ios_phase2"]) / 2
    gain = eq.closed_loop_gain(p["gm1"], p["gm2"], p["beta"], p["loop_gain"])
    k = eq.shrink_k(eq.shaping_x(p["beta"], miller_gm(p["gm2"], p["a_out"]), cm))
    loop = eq.rrl_loop_gain(miller_gm(p["gm5"], p["a_out"]), p["a_int"], cm, k)
    gap_charge = (abs(gap_charge_1) + abs(gap_charge_2)) / 2
    offsets = offset_terms(p, gain, k, loop, ios, gap_charge, duty_error)
    result = {"offset_uv": eq.residual_offset(offsets) * 1e6, "duty_error": duty_error}
    result.update({f"offset_{name}_uv": value * 1e6 for name, value in offsets.items()})
    return result


def figures(parameters, summing_current=None):
    """The model's gain, ripple and ripple-loop figures, in the units that the bench prints.

    The running ripple needs the DC current that the summing nodes draw at their level in
    the ripple window (into sum_p less into sum_n); without it only the held figures are given.
    """
    p = checked(parameters)
    cm = p["cm"]
    cs = (p["cs_p"] + p["cs_n"]) / 2
    c_int = (p["cint_p"] + p["cint_n"]) / 2
    ios = (p["ios_phase1"] - p["ios_phase2"]) / 2
    gm2 = miller_gm(p["gm2"], p["a_out"])
    gm5 = miller_gm(p["gm5"], p["a_out"])
    integrated = ios * gm2 / p["gm2"]

    gain = eq.closed_loop_gain(p["gm1"], p["gm2"], p["beta"], p["loop_gain"])
    x = eq.shaping_x(p["beta"], gm2, cm)
    k = eq.shrink_k(x)
    loop = eq.rrl_loop_gain(gm5, p["a_int"], cm, k)
    tau = eq.rrl_time_constant(c_int, cs, gm5, cm, k)

    result = {
        "gain_db": 20 * math.log10(gain),
        "gain_error_pct": 100 * eq.gain_error(p["gm1"], p["gm2"], p["beta"], p["loop_gain"]),
        "cm_pf": cm * 1e12,
        "ios_ua": ios * 1e6,
        "x": x,
        "k": k,
        "triangle_mv": eq.triangle_peak(abs(integrated), cm) * 1e3,
        "held_ripple_uv": eq.held_ripple(integrated, p["beta"], gm2, cm, gain) * 1e6,
        "rrl_loop_gain_db": 20 * math.log10(loop),
        "tau_us": tau * 1e6,
        "settle_ms": eq.rrl_settling(tau) * 1e3,
        "ripple_decay_ms": eq.ripple_decay(tau, abs(eq.held_ripple(integrated, p["beta"], gm2, cm, gain)), SETTLE_TOLERANCE) * 1e3,
        "rrl_ratio": cs / c_int * gm5 / (p["beta"] * gm2),
    }
    if summing_current is not None:
        # the servo draws what the nodes leak, so the current into them is its negative
        summing = eq.summing_offset(-summing_current, cs)
        offset = p["vos_int"] + summing
        result.update({
            "summing_offset_uv": summing * 1e6,
            "integrator_ripple_uv": eq.integrator_ripple(offset, gain, k) * 1e6,
            "ripple_uv": eq.running_ripple(offset, integrated, p["beta"], gm2, cm, gain, loop) * 1e6,
        })
    return result
