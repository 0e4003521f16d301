import glob
import math
import os
import shutil
import tomllib

import numpy as np
import pytest

from measure.waveform import MeasureError
from model import dac, novrip, spread
from model.bench import ripple_error_pct

CASES = "tests/cases/model"
RUNNING = ["summing_current", "transistor_ripple_uv", "transistor_held_ripple_uv", "transistor_settle_ms"]
SETTLE_TOLERANCE_UV = 2.0


def row_limit(name):
    with open("signoff/novrip.limits.toml", "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return next(row["max"] for row in rows if row["name"] == name)


def recorded():
    folders = sorted(glob.glob(f"{CASES}/*_sample_*"))
    assert len(folders) >= 3
    for folder in folders:
        parameters = novrip.read_parameters(f"{folder}/parameters.json")
        yield os.path.basename(folder), parameters, novrip.read_values(f"{folder}/running.json", RUNNING)


def running_error(parameters, record):
    model = novrip.figures(parameters, record["summing_current"])["ripple_uv"]
    return ripple_error_pct(model, record["transistor_ripple_uv"])


def held_error(parameters, record):
    return ripple_error_pct(novrip.figures(parameters)["held_ripple_uv"], record["transistor_held_ripple_uv"])


# A listed miss: the model reads the running ripple 25 to 282% off at six of the nine
# records, high at every seed whose Vos_int is negative (pending list).
@pytest.mark.xfail(strict=True, reason="model_ripple_running missed at six of its nine records")
def test_running_model_meets_its_row_at_every_record():
    limit = row_limit("model_ripple_running")
    for name, parameters, record in recorded():
        assert running_error(parameters, record) <= limit, name


def test_summing_current_matters_where_vos_int_alone_misses():
    # slow_cold sample 1: Vos_int of 94 uV alone reads 242% high; the summing nodes' 14.4 pA brings it within the row (5.8%)
    limit = row_limit("model_ripple_running")
    parameters = novrip.read_parameters(f"{CASES}/slow_cold_sample_1/parameters.json")
    record = novrip.read_values(f"{CASES}/slow_cold_sample_1/running.json", RUNNING)
    assert running_error(parameters, record) <= limit
    assert running_error(parameters, dict(record, summing_current=0.0)) > limit


def test_held_model_meets_its_row_at_every_record():
    limit = row_limit("model_ripple")
    for name, parameters, record in recorded():
        assert held_error(parameters, record) <= limit, name


# A listed miss: twice Cm halves x from about 0.9, which moves k, and the ripple with 1/k,
# by only 17 to 19%, so at the three records that meet the row it reads at most 18.6% off.
CM_DOUBLED = pytest.param(
    "cm", 2.0, marks=pytest.mark.xfail(strict=True, reason="twice Cm moves the running ripple 17 to 19% through k, under the row's 20%")
)


@pytest.mark.parametrize(
    "name, factor",
    [(name, factor) for name in ["vos_int", "gm2", "beta"] for factor in [2.0, 0.5]] + [CM_DOUBLED, ("cm", 0.5)],
)
def test_running_comparison_catches_a_factor_of_two(name, factor):
    # judged only on the records where the model as simulated meets the row
    limit = row_limit("model_ripple_running")
    met = [(parameters, record) for _, parameters, record in recorded() if running_error(parameters, record) <= limit]
    assert len(met) >= 3
    errors = [running_error(dict(parameters, **{name: parameters[name] * factor}), record) for parameters, record in met]
    assert max(errors) > limit


# A listed miss: at the three records whose Ios is largest (sample 2 at each corner), what L
# leaves of the held ripple is 8.0% (fast_hot), 9.7% (tt) and 14.8% (slow_cold) of the
# modelled running ripple, against the 5% that this test asks.
@pytest.mark.xfail(strict=True, reason="sample 2 at each corner: the held ripple over L is 8 to 15% of the running ripple")
def test_residual_offset_current_is_below_the_match():
    # What L leaves of the held ripple must be far below the running ripple, or the row would not see the integrator term.
    for name, parameters, record in recorded():
        figures = novrip.figures(parameters, record["summing_current"])
        assert figures["held_ripple_uv"] / 10 ** (figures["rrl_loop_gain_db"] / 20) < 0.05 * figures["ripple_uv"], name


def test_settling_is_no_faster_than_tau_allows():
    # The held ripple must decay to within 2 uV before the chop bench can call it settled.
    for name, parameters, record in recorded():
        decay = novrip.figures(parameters)["ripple_decay_ms"]
        assert record["transistor_settle_ms"] >= decay, name


# A listed miss: the running transient settles with the summing nodes' slow common-mode tail, which tau does not carry.
@pytest.mark.xfail(strict=True, reason="the ripple loop settles with a 90 to 300 us tail that tau does not predict")
def test_settling_matches_the_model_within_a_third():
    for name, parameters, record in recorded():
        decay = novrip.figures(parameters)["ripple_decay_ms"]
        assert record["transistor_settle_ms"] == pytest.approx(decay, rel=1 / 3), name


def test_ripple_decay_is_tau_times_the_log_of_the_held_ripple():
    # 16 us and 200 uV held: 16 us * ln(100) = 73.68 us
    for name, parameters, record in recorded():
        figures = novrip.figures(parameters)
        expected = figures["tau_us"] * 1e-3 * math.log(figures["held_ripple_uv"] / SETTLE_TOLERANCE_UV)
        assert figures["ripple_decay_ms"] == pytest.approx(expected, rel=1e-9), name


def spread_folder(tmp_path, corner):
    folders = sorted(glob.glob(f"{CASES}/{corner}_sample_*"))
    for folder in folders:
        target = tmp_path / "spec" / "model" / os.path.basename(folder)
        shutil.copytree(folder, target)
    return str(tmp_path), len(folders)


def test_spread_draws_to_the_runs_sigma(tmp_path):
    folder, _ = spread_folder(tmp_path, "fast_hot")
    runs = spread.run_parameters(folder)
    mean, sigma = spread.spreads(runs)
    chopped = [(run["ios_phase1"] - run["ios_phase2"]) / 2 for run in runs]
    assert sigma["ios_chopped"] == pytest.approx(math.sqrt(np.mean(np.square(chopped))))
    drawn = [parameters for parameters, _ in spread.draw(mean, sigma, 4000, seed=3)]
    values = [(p["ios_phase1"] - p["ios_phase2"]) / 2 for p in drawn]
    assert np.std(values) == pytest.approx(sigma["ios_chopped"], rel=0.05)
    again = [parameters for parameters, _ in spread.draw(mean, sigma, 4000, seed=3)]
    assert [p["vos_int"] for p in again] == [p["vos_int"] for p in drawn]


def test_spread_record_of_the_recorded_runs(tmp_path):
    folder, count = spread_folder(tmp_path, "fast_hot")
    record = spread.corner_record(folder, 200, seed=1)
    assert record["runs"] == count
    assert 0 < record["ripple"]["mean"] < record["ripple"]["worst"]
    assert record["offset"]["p99"] <= record["offset"]["worst"]


def test_spread_needs_three_runs(tmp_path):
    folder, _ = spread_folder(tmp_path, "fast_hot")
    for extra in sorted(glob.glob(f"{folder}/spec/model/*"))[2:]:
        shutil.rmtree(extra)
    with pytest.raises(MeasureError):
        spread.run_parameters(folder)


def test_garbled_run_fails_the_spread(tmp_path):
    folder, _ = spread_folder(tmp_path, "fast_hot")
    path = sorted(glob.glob(f"{folder}/spec/model/*/running.json"))[1]
    with open(path, "w") as handle:
        handle.write("summing_current = 1")
    with pytest.raises(MeasureError):
        spread.run_parameters(folder)


def test_dac_full_scale_and_sign():
    assert dac.correction(63, 1, 0, 1, 1.8) == pytest.approx(63 * 8 * 1.8 * 11 / (512 * 19.5 * 100))
    assert dac.correction(63, 1, 0, 1, 1.8) == pytest.approx(10e-3, rel=1e-3)
    assert dac.correction(63, 0, 0, 1, 1.8) == -dac.correction(63, 1, 0, 1, 1.8)
    assert dac.correction(63, 1, 3, 1, 1.8) == pytest.approx(dac.correction(63, 1, 0, 1, 1.8) / 8)
    assert dac.correction(63, 1, 0, 1, 2.0) == pytest.approx(dac.correction(63, 1, 0, 1, 1.8) * 2.0 / 1.8)
    assert dac.correction(63, 1, 0, 0, 1.8) == 0.0
    assert dac.correction(0, 0, 2, 1, 1.8) == 0.0


def test_dac_summary_over_every_word():
    table = dac.transfer(1.8)
    assert len(table) == 1024
    for gain in dac.GAINS:
        result = dac.gain_summary(table, gain)
        assert result["monotonic"] and result["symmetric"] and result["zero_exact"]
        assert result["zero_words"] == 130
        assert result["full_scale"] == pytest.approx(10e-3 / 2**gain, rel=1e-3)


def test_dac_summary_sees_a_swapped_sign():
    table = dac.transfer(1.8)
    table[(5, 0, 1, 1)] = -table[(5, 0, 1, 1)]
    result = dac.gain_summary(table, 1)
    assert not result["monotonic"] and not result["symmetric"]


@pytest.mark.parametrize("word", [(64, 1, 0, 1), (1, 2, 0, 1), (1, 1, 4, 1), (1, 1, 0, 2)])
def test_dac_refuses_a_word_that_does_not_exist(word):
    with pytest.raises(MeasureError):
        dac.correction(*word, 1.8)
