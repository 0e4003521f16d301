import json
import math

import pytest

from measure.waveform import MeasureError
from model import equations as eq
from model import novrip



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


def test_miller_stage_gain_takes_its_share_of_the_current():
    assert novrip.miller_gm(2e-4, 9.0) == pytest.approx(1.8e-4)
    assert novrip.miller_gm(2e-4, 1e9) == pytest.approx(2e-4)


def test_summing_current_as_an_offset():
    # 2 pA into sum_p against 1 pF at 50 kHz: 2e-12 / (4 * 50e3 * 1e-12) = 10 uV
    assert eq.summing_offset(2e-12, 1e-12) == pytest.approx(10e-6)
    assert eq.summing_offset(-2e-12, 1e-12) == pytest.approx(-10e-6)


# Worked by hand: x = 0.01 * 2e-4 / (4 * 50e3 * 10e-12) = 1, k = tanh(1) = 0.76159; held
# ripple 4/pi * 1e-7 / 2e-6 / |1 + j*pi/2| / 100 = 341.88 uV; L = k * 5e-6 * 1e7 / 2e-6 =
# 145.59 dB; the servo's -2 pA is 2 pA into the nodes, 10 uV over 4 * 50e3 * 1 pF, so the
# running ripple is 0.81057 * 110 uV / (100 * 0.76159) = 1.17074 uV, and tau is
# 10 pF * 10 pF / (k * 1 pF * 5 uS) = 26.26 us.
HAND = {
    "temp_c": 27.0, "gm1": 2e-4, "gm2": 2e-4, "beta": 0.01, "loop_gain": 1e12, "cm": 10e-12, "a_out": 1e12,
    "cs_p": 1e-12, "cs_n": 1e-12, "cint_p": 10e-12, "cint_n": 10e-12, "ios_phase1": 1e-7, "ios_phase2": -1e-7,
    "vos_int": 1e-4, "gm5": 5e-6, "a_int": 1e7,
}


def test_figures_of_a_set_worked_by_hand():
    figures = novrip.figures(dict(HAND), -2e-12)
    assert figures["gain_db"] == pytest.approx(40.0, abs=1e-6)
    assert figures["x"] == pytest.approx(1.0)
    assert figures["k"] == pytest.approx(0.76159, rel=1e-4)
    assert figures["held_ripple_uv"] == pytest.approx(341.88, rel=1e-4)
    assert figures["rrl_loop_gain_db"] == pytest.approx(145.59, abs=0.01)
    assert figures["summing_offset_uv"] == pytest.approx(10.0)
    assert figures["ripple_uv"] == pytest.approx(1.17074, rel=1e-4)
    assert figures["tau_us"] == pytest.approx(26.26, rel=1e-3)
    assert "ripple_uv" not in novrip.figures(dict(HAND))


def test_swapped_phase_moves_the_current_from_ripple_to_offset():
    parameters = dict(HAND)
    chopped = novrip.figures(parameters)
    offsets = novrip.offset_figures(parameters, 1e-15, 1e-15, 0.005)
    parameters["ios_phase2"] = -parameters["ios_phase2"]
    unchopped = novrip.figures(parameters)
    assert unchopped["held_ripple_uv"] < chopped["held_ripple_uv"] / 100
    # 1e-7 A over gm1 = 2e-4 is 500 uV
    assert novrip.offset_figures(parameters, 1e-15, 1e-15, 0.005)["offset_unchopped_uv"] == pytest.approx(500.0)
    assert abs(offsets["offset_unchopped_uv"]) < 1e-6


def test_offset_terms_worked_by_hand():
    offsets = novrip.offset_figures(dict(HAND), 1e-15, -3e-15, 0.005)
    # mean gap charge 2 fC: 2 * 50e3 * 2e-15 / 2e-4 = 1 uV
    assert offsets["offset_gap_uv"] == pytest.approx(1.0)
    # the integrator's 0.81057 * 100 uV / (100 * 0.76159) = 1.06431 uV, times 0.005
    assert offsets["offset_integrator_uv"] == pytest.approx(1.06431e-2 * 0.5, rel=1e-4)


def test_doubled_or_halved_miller_capacitance_moves_the_model():
    nominal = novrip.figures(dict(HAND), -2e-12)
    for factor, held, running in ((2.0, 0.565, 0.824), (0.5, 1.464, 1.580)):
        parameters = dict(HAND, cm=HAND["cm"] * factor)
        changed = novrip.figures(parameters, -2e-12)
        assert changed["cm_pf"] == pytest.approx(10 * factor)
        assert changed["x"] == pytest.approx(1 / factor)
        # against 34.19 mV, x of 0.5: 4/pi * 0.05 / |1 + j*pi| = 19.31 mV at the output; x of 2: 4/pi * 0.05 / |1 + j*pi/4| = 50.06 mV
        assert changed["held_ripple_uv"] / nominal["held_ripple_uv"] == pytest.approx(held, abs=0.01)
        assert changed["ripple_uv"] / nominal["ripple_uv"] == pytest.approx(running, abs=0.01)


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
    [("cm", 0.0), ("a_out", -1.0), ("gm2", -1e-4), ("vos_int", float("nan")), ("beta", "0.01"), ("a_int", True)],
)
def test_bad_parameter_value_fails(name, value):
    parameters = dict(HAND)
    parameters[name] = value
    with pytest.raises(MeasureError):
        novrip.figures(parameters)


def test_missing_or_unknown_parameter_fails():
    parameters = dict(HAND)
    del parameters["gm5"]
    with pytest.raises(MeasureError):
        novrip.figures(parameters)
    parameters = dict(HAND)
    parameters["gm6"] = 1e-6
    with pytest.raises(MeasureError):
        novrip.figures(parameters)


def test_written_parameters_give_the_figures_worked_by_hand(tmp_path):
    path = tmp_path / "parameters.json"
    novrip.write_parameters(str(path), HAND)
    assert json.loads(path.read_text())["cm"] == 10e-12
    figures = novrip.figures(novrip.read_parameters(str(path)), -2e-12)
    assert figures["held_ripple_uv"] == pytest.approx(341.88, rel=1e-4)
    assert figures["ripple_uv"] == pytest.approx(1.17074, rel=1e-4)


def test_values_record_refuses_a_missing_name_or_number(tmp_path):
    path = tmp_path / "running.json"
    novrip.write_values(str(path), {"summing_current": -2e-12})
    assert novrip.read_values(str(path), ["summing_current"]) == {"summing_current": -2e-12}
    with pytest.raises(MeasureError):
        novrip.read_values(str(path), ["duty_error"])
    path.write_text('{"summing_current": "x"}')
    with pytest.raises(MeasureError):
        novrip.read_values(str(path), ["summing_current"])
    with pytest.raises(MeasureError):
        novrip.write_values(str(path), {"summing_current": float("nan")})


def test_ripple_decay_by_hand():
    # 16 us and 200 uV held, to 2 uV: 16 us * ln(100) = 73.68 us; twice tau takes twice as long
    assert eq.ripple_decay(16e-6, 200e-6, 2e-6) == pytest.approx(73.68e-6, rel=1e-4)
    assert eq.ripple_decay(32e-6, 200e-6, 2e-6) == pytest.approx(147.36e-6, rel=1e-4)
    assert eq.ripple_decay(16e-6, 1e-6, 2e-6) == 0.0
