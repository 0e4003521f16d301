import math
import shutil
import tomllib

import numpy as np
import pytest

from measure.waveform import MeasureError
from model import dac, novrip, spread

CASES = "tests/cases/model"
SAMPLES = range(1, 11)
# Neither CH4's charge injection (0.8 uV in the plan's ripple budget) nor the chop
# bench's numerical floor is modelled, so the match is judged in absolute terms.
RIPPLE_MATCH_UV = 0.5
SETTLE_TOLERANCE_UV = 2.0


def recorded():
    with open(f"{CASES}/chop_tt.toml", "rb") as handle:
        chop = tomllib.load(handle)
    for sample in SAMPLES:
        parameters = novrip.read_parameters(f"{CASES}/parameters_tt_sample_{sample}.json")
        yield sample, parameters, chop[f"sample_{sample}"]


def test_same_seed_gives_the_same_gain():
    # the model bench and the chop bench draw the same mismatch at the same seed
    for sample, parameters, chop in recorded():
        assert novrip.figures(parameters)["gain_db"] == pytest.approx(chop["gain_db"], abs=0.01), sample


def test_running_ripple_matches_the_chop_bench():
    for sample, parameters, chop in recorded():
        assert novrip.figures(parameters)["ripple_uv"] == pytest.approx(chop["ripple_uv"], abs=RIPPLE_MATCH_UV), sample


def test_ripple_check_catches_a_factor_of_two_on_the_integrator_term():
    misses = []
    for _, parameters, chop in recorded():
        parameters["vos_int"] *= 2
        misses.append(abs(novrip.figures(parameters)["ripple_uv"] - chop["ripple_uv"]) > RIPPLE_MATCH_UV)
    assert any(misses)


def test_ripple_check_catches_k_multiplied_instead_of_divided():
    misses = []
    for _, parameters, chop in recorded():
        figures = novrip.figures(parameters)
        wrong = figures["ripple_uv"] - figures["integrator_ripple_uv"] * (1 - figures["k"] ** 2)
        misses.append(abs(wrong - chop["ripple_uv"]) > RIPPLE_MATCH_UV)
    assert any(misses)


def test_residual_offset_current_is_below_the_floor():
    # What L leaves of the held ripple must be far below the match, or the check above would not see the integrator term.
    for sample, parameters, _ in recorded():
        figures = novrip.figures(parameters)
        assert figures["held_ripple_uv"] / 10 ** (figures["rrl_loop_gain_db"] / 20) < 0.1, sample


def test_settling_is_no_faster_than_tau_allows():
    # The held ripple must decay to within 2 uV before the chop bench can call it settled.
    for sample, parameters, chop in recorded():
        figures = novrip.figures(parameters)
        decay = figures["tau_us"] * 1e-3 * math.log(figures["held_ripple_uv"] / SETTLE_TOLERANCE_UV)
        assert chop["settle_ms"] >= decay, sample


# A listed miss: the chop records settle with a slow tail that the model's tau does not carry.
@pytest.mark.xfail(strict=True, reason="the ripple loop settles with a 90 to 300 us tail that tau does not predict")
def test_settling_matches_the_model_within_a_third():
    for sample, parameters, chop in recorded():
        figures = novrip.figures(parameters)
        decay = figures["tau_us"] * 1e-3 * math.log(figures["held_ripple_uv"] / SETTLE_TOLERANCE_UV)
        assert chop["settle_ms"] == pytest.approx(decay, rel=1 / 3), sample


def spread_folder(tmp_path, samples):
    for sample in samples:
        folder = tmp_path / "spec" / "model" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        shutil.copy(f"{CASES}/parameters_tt_sample_{sample}.json", folder / "parameters.json")
    return str(tmp_path)


def test_spread_draws_to_the_runs_sigma(tmp_path):
    runs = spread.run_parameters(spread_folder(tmp_path, SAMPLES))
    mean, sigma = spread.spreads(runs)
    chopped = [(run["ios_phase1"] - run["ios_phase2"]) / 2 for run in runs]
    assert sigma["ios_chopped"] == pytest.approx(math.sqrt(np.mean(np.square(chopped))))
    drawn = list(spread.draw(mean, sigma, 4000, seed=3))
    values = [(p["ios_phase1"] - p["ios_phase2"]) / 2 for p in drawn]
    assert np.std(values) == pytest.approx(sigma["ios_chopped"], rel=0.05)
    again = list(spread.draw(mean, sigma, 4000, seed=3))
    assert [p["vos_int"] for p in again] == [p["vos_int"] for p in drawn]


def test_spread_record_of_the_recorded_runs(tmp_path):
    record = spread.corner_record(spread_folder(tmp_path, SAMPLES), 200, seed=1)
    assert record["runs"] == 10
    assert 0 < record["ripple"]["mean"] < record["ripple"]["worst"]
    assert record["offset"]["p99"] <= record["offset"]["worst"]


def test_spread_needs_three_runs(tmp_path):
    with pytest.raises(MeasureError):
        spread.run_parameters(spread_folder(tmp_path, [1, 2]))


def test_garbled_run_fails_the_spread(tmp_path):
    folder = spread_folder(tmp_path, [1, 2, 3])
    (tmp_path / "spec" / "model" / "tt_sample_2" / "parameters.json").write_text("gm1 = 1")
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
