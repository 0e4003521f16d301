"""Offset and ripple over many seeds, from parameters drawn to the spreads of the model bench's runs."""

import argparse
import glob
import math
import os
import sys

import numpy as np

from measure.deck import run_main
from measure.waveform import MeasureError
from model import novrip

# Parameters that mismatch moves; the others are taken at their mean over the runs.
DRAWN = ["ios_chopped", "ios_unchopped", "vos_int", "summing_current"]
RUNNING = ["summing_current", "gap_charge_1", "gap_charge_2", "duty_error"]


def run_parameters(folder):
    """Every run of one corner's model bench (SPEC/model/CORNER_sample_N/): its parameters with its running record's values."""
    paths = sorted(glob.glob(os.path.join(folder, "spec", "model", "*", "parameters.json")))
    if len(paths) < 3:
        raise MeasureError(f"{folder}: {len(paths)} model runs, at least 3 are needed for a spread")
    runs = []
    for path in paths:
        run = novrip.read_parameters(path)
        run.update(novrip.read_values(os.path.join(os.path.dirname(path), "running.json"), RUNNING))
        runs.append(run)
    return runs


def spreads(runs):
    """Mean parameters, and the sigma about zero of the chopped and unchopped offset currents and of Vos_int."""
    mean = {name: float(np.mean([run[name] for run in runs])) for name in [*novrip.PARAMETERS, "duty_error"]}
    # the gap charges' sign is dropped by the offset term, so their magnitudes are averaged
    mean["gap_charge"] = float(np.mean([(abs(run["gap_charge_1"]) + abs(run["gap_charge_2"])) / 2 for run in runs]))
    samples = {
        "ios_chopped": [(run["ios_phase1"] - run["ios_phase2"]) / 2 for run in runs],
        "ios_unchopped": [(run["ios_phase1"] + run["ios_phase2"]) / 2 for run in runs],
        "vos_int": [run["vos_int"] for run in runs],
        "summing_current": [run["summing_current"] for run in runs],
    }
    # Mismatch has zero mean, so the sigma is taken about zero.
    sigma = {name: math.sqrt(np.mean(np.square(values))) for name, values in samples.items()}
    return mean, sigma


def draw(mean, sigma, count, seed):
    """count parameter sets with the mismatch terms drawn from normal distributions, fixed seed."""
    generator = np.random.default_rng(seed)
    drawn = {name: generator.normal(0.0, sigma[name], count) for name in DRAWN}
    for index in range(count):
        parameters = dict(mean)
        chopped, unchopped = drawn["ios_chopped"][index], drawn["ios_unchopped"][index]
        parameters["ios_phase1"] = unchopped + chopped
        parameters["ios_phase2"] = unchopped - chopped
        parameters["vos_int"] = drawn["vos_int"][index]
        yield parameters, drawn["summing_current"][index]


def summary(values):
    values = np.asarray(values)
    return {"worst": values.max(), "mean": values.mean(), "sigma": values.std(), "p99": np.percentile(values, 99)}


def corner_record(folder, count, seed):
    runs = run_parameters(folder)
    mean, sigma = spreads(runs)
    offsets, ripples = [], []
    for parameters, current in draw(mean, sigma, count, seed):
        held = {name: parameters[name] for name in novrip.PARAMETERS}
        ripples.append(novrip.figures(held, current)["ripple_uv"])
        gap = mean["gap_charge"]
        offsets.append(novrip.offset_figures(held, gap, gap, mean["duty_error"])["offset_uv"])
    return {"runs": len(runs), "sigma": sigma, "offset": summary(offsets), "ripple": summary(ripples)}


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("folders", nargs="+", help="signoff sim output folders of the model bench, one a corner")
    parser.add_argument("--count", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)

    print("| Corner | Runs | sigma Ios chopped (nA) | sigma Ios unchopped (nA) | sigma Vos_int (uV) "
          "| Offset worst (uV) | mean | sigma | 99% | Ripple worst (uV) | mean | sigma | 99% |")
    print("|---" * 13 + "|")
    for folder in args.folders:
        record = corner_record(folder, args.count, args.seed)
        sigma, offset, ripple = record["sigma"], record["offset"], record["ripple"]
        cells = [
            os.path.basename(os.path.normpath(folder)),
            str(record["runs"]),
            f"{sigma['ios_chopped'] * 1e9:.3g}",
            f"{sigma['ios_unchopped'] * 1e9:.3g}",
            f"{sigma['vos_int'] * 1e6:.3g}",
        ]
        cells += [f"{offset[key]:.3g}" for key in ("worst", "mean", "sigma", "p99")]
        cells += [f"{ripple[key]:.3g}" for key in ("worst", "mean", "sigma", "p99")]
        print("| " + " | ".join(cells) + " |")


if __name__ == "__main__":
    run_main("model.spread", main, sys.argv[1:])
