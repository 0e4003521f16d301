import json
import math

import pytest

from measure.waveform import MeasureError
from model import equations as eq
from model import novrip

CASE = "tests/cases/model/parameters_tt_sample_2.json"


def test_one_microamp_into_ten_picofarads_is_half_a_volt():
    assert eq.triangle_peak(1e-6, 10e-12) == pytest.approx(0.5)
    assert eq.triangle_peak(1e-6, 10e-12, f=100e3) == pytest.approx(0.25)


def test_without_loop_the_fundamental_is_eight_over_pi_squared_of_the_triangle():
    # a vanishing gm2 leaves the Miller capacitors integrating alone
    out = eq.held_ripple_out(1e-6, 0.01, 1e-12, 10e-12)
    assert out == pytest.approx(0.5 * 8 / math.pi**2, rel=1e-6)


def test_fast_loop_follows_the_square_wave():
    # x far above 1: the output is the square wave over beta*gm2, fundamental 4/pi of it
    out = eq.held_ripple_out(1e-6, 0.01, 1.0, 10e-12)
    assert out == pytest.approx(4 / math.pi * 1e-6 / 0.01, rel=1e-6)


def test_shaping_at_x_of_one():
    # |1 + j*pi/2| for the fundamental against the triangle's 8/pi^2 times x
    beta, cm = 0.01, 10e-12
    gm2 = 4 * eq.F_CHOP * cm / beta
    assert eq.shaping_x(beta, gm2, cm) == pytest.approx(1.0)
    out = eq.held_ripple_out(1e-6, beta, gm2, cm)
    assert out == pytest.approx(4 / math.pi * 1e-6 / (beta * gm2) / math.hypot(1, math.pi / 2))
    assert out < eq.triangle_peak(1e-6, cm) * 8 / math.pi**2


def test_k_at_its_limits():
    assert eq.shrink_k(1e-6) == pytest.approx(1.0)
    assert eq.shrink_k(0.0) == 1.0
    assert eq.shrink_k(20.0) == pytest.approx(1 / 20)
    assert eq.shrink_k(0.9) == pytest.approx(math.tanh(0.9) / 0.9)


def test_ripple_scales_with_current_and_sign_does_not_matter():
    single = eq.held_ripple(1e-7, 0.01, 2e-4, 10e-12, 100.0)
    assert eq.held_ripple(2e-7, 0.01, 2e-4, 10e-12, 100.0) == pytest.approx(2 * single)
    assert eq.held_ripple(-1e-7, 0.01, 2e-4, 10e-12, 100.0) == pytest.approx(single)
    assert eq.held_ripple(1e-7, 0.01, 2e-4, 10e-12, 50.0) == pytest.approx(2 * single)


def test_gain_with_and_without_loop_gain():
    assert eq.closed_loop_gain(2e-4, 2e-4, 0.01, 1e12) == pytest.approx(100.0)
    assert eq.closed_loop_gain(2e-4, 2e-4, 0.01, 99.0) == pytest.approx(99.0)
    assert eq.closed_loop_gain(2.02e-4, 2e-4, 0.01, 1e12) == pytest.approx(101.0)
    assert eq.gain_error(2e-4, 2e-4, 0.01, 99.0) == pytest.approx(-0.01)


def test_ripple_loop_figures():
    assert eq.rrl_loop_gain(5e-6, 1e4, 10e-12, 0.8) == pytest.approx(0.8 * 5e-6 * 1e4 / (4 * 50e3 * 10e-12))
    assert eq.rrl_time_constant(10e-12, 1e-12, 5e-6, 10e-12, 0.8) == pytest.approx(25e-6)
    assert eq.rrl_time_constant(10e-12, 2e-12, 5e-6, 10e-12, 0.8) == pytest.approx(12.5e-6)
    assert eq.rrl_settling(40e-6) == pytest.approx(0.458e-3)


def test_integrator_term_is_larger_by_one_over_k():
    # 0.15 mV at a gain of 100 and k = 0.7
    assert eq.integrator_ripple(0.15e-3, 100.0, 0.7) == pytest.approx(8 / math.pi**2 * 1.5e-6 / 0.7)
    assert eq.integrator_ripple(-0.15e-3, 100.0, 0.7) == eq.integrator_ripple(0.15e-3, 100.0, 0.7)


def test_offset_terms():
    assert eq.unchopped_offset(2e-9, 2e-4) == pytest.approx(10e-6)
    assert eq.unchopped_offset(-2e-9, 2e-4) == pytest.approx(-10e-6)
    assert eq.gap_offset(1e-15, 1e-4) == pytest.approx(1e-6)
    assert eq.residual_offset({"a": -1e-6, "b": 2e-6}) == pytest.approx(3e-6)


def test_pair_noise_known_value():
    # two devices of 100 uS at 300 K, gamma 2/3: sqrt(8kT*gamma/gm)
    assert eq.pair_noise(1e-4, 300.0, 2 / 3) == pytest.approx(14.86e-9, rel=1e-3)
    assert eq.noise_estimate({"a": 3e-9, "b": 4e-9}) == pytest.approx(6e-9)


def test_miller_capacitor_halved_on_one_side():
    assert novrip.differential(10e-12, 10e-12) == pytest.approx(10e-12)
    assert novrip.differential(10e-12, 5e-12) == pytest.approx(20e-12 / 3)
    assert novrip.differential(5e-12, 10e-12) == novrip.differential(10e-12, 5e-12)


def read_case():
    with open(CASE) as handle:
        return json.load(handle)


def test_recorded_parameters_give_the_recorded_figures():
    # tt sample 2 of the model bench: gain 39.9867 dB, held ripple 44.4803 uV, ripple 1.4586 uV
    figures = novrip.figures(novrip.read_parameters(CASE))
    assert figures["gain_db"] == pytest.approx(39.9867, abs=1e-3)
    assert figures["held_ripple_uv"] == pytest.approx(44.4803, rel=1e-4)
    assert figures["ripple_uv"] == pytest.approx(1.4586, rel=1e-4)
    assert figures["cm_pf"] == pytest.approx(9.8416, rel=1e-4)


def test_swapped_phase_moves_the_current_from_ripple_to_offset():
    parameters = read_case()
    chopped = novrip.figures(parameters)
    parameters["ios_phase2"] = -parameters["ios_phase2"]
    unchopped = novrip.figures(parameters)
    assert unchopped["held_ripple_uv"] < chopped["held_ripple_uv"] / 100
    assert abs(unchopped["offset_unchopped_uv"]) > 100 * abs(chopped["offset_unchopped_uv"])


def test_doubled_miller_capacitors_move_the_model():
    parameters = read_case()
    nominal = novrip.figures(parameters)
    parameters["cm_p"] *= 2
    parameters["cm_n"] *= 2
    doubled = novrip.figures(parameters)
    assert doubled["cm_pf"] == pytest.approx(2 * nominal["cm_pf"])
    assert doubled["x"] == pytest.approx(nominal["x"] / 2)
    assert doubled["tau_us"] > 1.5 * nominal["tau_us"]
    assert doubled["held_ripple_uv"] < nominal["held_ripple_uv"]


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        novrip.read_parameters(str(tmp_path / "parameters.json"))


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"gm1": 1.7e-4, "gm2": ')
    with pytest.raises(MeasureError):
        novrip.read_parameters(str(path))


@pytest.mark.parametrize(
    "name, value",
    [("cm_p", 0.0), ("gm2", -1e-4), ("vos_int", float("nan")), ("beta", "0.01"), ("a_int", True)],
)
def test_bad_parameter_value_fails(name, value):
    parameters = read_case()
    parameters[name] = value
    with pytest.raises(MeasureError):
        novrip.figures(parameters)


def test_missing_or_unknown_parameter_fails():
    parameters = read_case()
    del parameters["gm5"]
    with pytest.raises(MeasureError):
        novrip.figures(parameters)
    parameters = read_case()
    parameters["gm6"] = 1e-6
    with pytest.raises(MeasureError):
        novrip.figures(parameters)


def test_written_parameters_read_back(tmp_path):
    path = str(tmp_path / "parameters.json")
    novrip.write_parameters(path, read_case())
    assert novrip.read_parameters(path) == pytest.approx(read_case())
