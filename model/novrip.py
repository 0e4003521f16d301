"""Novrip's model figures from one parameter set, and the parameter file that carries it."""

import json
import math

from model import equations as eq
from measure.waveform import MeasureError

# Parameters that the model bench takes from simulation, in SI units.
PARAMETERS = {
    "temp_c": "temperature of the corner",
    "gm1": "transconductance of Gm1, from the open-loop gain over Cm",
    "gm2": "transconductance of Gm2, from the loop gain over Cm and beta",
    "beta": "feedback ratio of the network with the DAC's resistors",
    "loop_gain": "main loop gain at 10 Hz, choppers held",
    "cm_p": "Miller capacitor, outp side",
    "cm_n": "Miller capacitor, outn side",
    "cs_p": "sense capacitor, outp side",
    "cs_n": "sense capacitor, outn side",
    "cint_p": "integrating capacitor, int_p side",
    "cint_n": "integrating capacitor, int_n side",
    "ios_phase1": "differential offset current into the Miller stage, phase 1 held",
    "ios_phase2": "differential offset current into the Miller stage, phase 2 held",
    "vos_int": "integrator's input offset in the whole circuit",
    "gm5": "transconductance of Gm5",
    "a_int": "integrator's DC gain",
}
POSITIVE = ["gm1", "gm2", "beta", "loop_gain", "cm_p", "cm_n", "cs_p", "cs_n", "cint_p", "cint_n", "gm5", "a_int"]

# Estimates, not simulated by the model bench
GAP_CHARGE = 1.4e-15  # error charge per gap, one sigma at fast_hot, from the recorded gap-charge run
DUTY_ERROR = 2 * 50e-9 * eq.F_CHOP  # both 50 ns gaps of a period taken as the phases' inequality, a bound
BRANCH_MISMATCH = 5e-15  # a tenth of about 50 fF at each branch drain
BRANCH_SWING = 1e-3  # op against on while the Miller stage integrates the ripple
GAMMA = 2 / 3
# Thermal terms of the plan's noise budget at 125 C, in V/rtHz, for the devices that the
# model bench does not simulate; scaled with the square root of the absolute temperature.
BUDGET_KELVIN = 398.15
BUDGET_TERMS = {
    "folding_sources": 10e-9,
    "sinks": 7e-9,
    "input_switches": 8.4e-9,
    "r1": 6.6e-9,
    "gm5": 3e-9,
}


def read_parameters(path):
    """A parameter file: a JSON object holding every parameter as a finite number."""
    try:
        with open(path) as handle:
            values = json.load(handle)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON: {error}") from error
    return checked(values, path)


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


def differential(c_p, c_n):
    """Capacitance that a differential current sees across two sides: twice their series value."""
    return 2 / (1 / c_p + 1 / c_n)


def offset_terms(p, gain, k, loop, ios):
    ios_mean = (p["ios_phase1"] + p["ios_phase2"]) / 2
    return {
        "unchopped": eq.unchopped_offset(ios_mean, p["gm1"]),
        "gap": eq.gap_offset(GAP_CHARGE, p["gm1"]),
        "branch": eq.branch_offset(BRANCH_MISMATCH, BRANCH_SWING, p["gm1"]),
        "offset_current": eq.suppressed_current_offset(ios, loop, p["gm1"], DUTY_ERROR),
        "integrator": eq.integrator_offset(p["vos_int"], gain, k, DUTY_ERROR),
    }


def noise_terms(p):
    kelvin = p["temp_c"] + 273.15
    terms = {
        "gm1": eq.pair_noise(p["gm1"], kelvin, GAMMA),
        "gm2": eq.pair_noise(p["gm2"], kelvin, GAMMA) * p["gm2"] / p["gm1"],
    }
    scale = math.sqrt(kelvin / BUDGET_KELVIN)
    terms.update({name: value * scale for name, value in BUDGET_TERMS.items()})
    return terms


def figures(parameters):
    """Every model figure, in the units that the bench prints."""
    p = checked(parameters)
    cm = differential(p["cm_p"], p["cm_n"])
    cs = (p["cs_p"] + p["cs_n"]) / 2
    c_int = (p["cint_p"] + p["cint_n"]) / 2
    ios = (p["ios_phase1"] - p["ios_phase2"]) / 2

    gain = eq.closed_loop_gain(p["gm1"], p["gm2"], p["beta"], p["loop_gain"])
    x = eq.shaping_x(p["beta"], p["gm2"], cm)
    k = eq.shrink_k(x)
    loop = eq.rrl_loop_gain(p["gm5"], p["a_int"], cm, k)
    tau = eq.rrl_time_constant(c_int, cs, p["gm5"], cm, k)
    offsets = offset_terms(p, gain, k, loop, ios)
    noise = noise_terms(p)

    result = {
        "gain_db": 20 * math.log10(gain),
        "gain_error_pct": 100 * eq.gain_error(p["gm1"], p["gm2"], p["beta"], p["loop_gain"]),
        "cm_pf": cm * 1e12,
        "ios_ua": ios * 1e6,
        "x": x,
        "k": k,
        "triangle_mv": eq.triangle_peak(abs(ios), cm) * 1e3,
        "held_ripple_uv": eq.held_ripple(ios, p["beta"], p["gm2"], cm, gain) * 1e6,
        "rrl_loop_gain_db": 20 * math.log10(loop),
        "tau_us": tau * 1e6,
        "settle_ms": eq.rrl_settling(tau) * 1e3,
        "rrl_ratio": cs / c_int * p["gm5"] / (p["beta"] * p["gm2"]),
        "integrator_ripple_uv": eq.integrator_ripple(p["vos_int"], gain, k) * 1e6,
        "ripple_uv": eq.running_ripple(p["vos_int"], ios, p["beta"], p["gm2"], cm, gain, loop) * 1e6,
        "offset_uv": eq.residual_offset(offsets) * 1e6,
        "noise_nv": eq.noise_estimate(noise) * 1e9,
    }
    result.update({f"offset_{name}_uv": value * 1e6 for name, value in offsets.items()})
    return result
