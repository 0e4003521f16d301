import numpy as np
import pytest

from measure.loop import phase_margin, worst_margin
from measure.startup import start_time
from measure.waveform import MeasureError


def two_pole_loop(dc_gain, first_pole, second_pole, sign=1.0):
    freq = np.logspace(0, 8, 801)
    s = 1j * freq
    gain = sign * dc_gain / ((1 + s / first_pole) * (1 + s / second_pole))
    return freq, gain.real, gain.imag


def test_two_pole_loop_margin():
    # 80 dB, poles at 10 Hz and 1 MHz: crossing near 100 kHz, margin about 84 degrees
    freq, real, imag = two_pole_loop(1e4, 10.0, 1e6)
    crossing, margin = phase_margin(freq, real, imag)
    assert crossing == pytest.approx(99.5e3, rel=0.02)
    assert margin == pytest.approx(180 - 90 - np.degrees(np.arctan(0.0995)), abs=0.5)


def test_second_pole_at_crossing_gives_about_52_degrees():
    freq, real, imag = two_pole_loop(1e4, 10.0, 1e5)
    crossing, margin = phase_margin(freq, real, imag)
    assert margin == pytest.approx(51.8, abs=1.0)
    assert crossing == pytest.approx(78.6e3, rel=0.03)


def test_positive_feedback_is_refused():
    freq, real, imag = two_pole_loop(1e4, 10.0, 1e6, sign=-1.0)
    with pytest.raises(MeasureError):
        phase_margin(freq, real, imag)


def test_loop_without_crossing_is_refused():
    freq, real, imag = two_pole_loop(1e9, 1.0, 1e12)
    with pytest.raises(MeasureError):
        phase_margin(freq, real, imag)


def test_worst_margin_in_either_order():
    first = ("phase1", 30e3, 82.0)
    second = ("phase2", 31e3, 61.0)
    assert worst_margin([first, second])[0] == "phase2"
    assert worst_margin([second, first])[0] == "phase2"
    with pytest.raises(MeasureError):
        worst_margin([])


def startup_record(delay_current, delay_cm, t_ramp=1e-3, t_stop=1.5e-3):
    t = np.linspace(0.0, t_stop, 150001)
    supply = np.clip(t / t_ramp, 0.0, 1.0)
    current = 150e-6 * supply * (1 - np.exp(-np.clip(t - delay_current, 0.0, None) / 5e-6))
    cm = 0.9 * supply * (1 - np.exp(-np.clip(t - delay_cm, 0.0, None) / 5e-6))
    return t, current, cm, t_ramp, t_stop


def test_start_time_counts_from_ninety_percent_supply():
    # both follow the ramp, so they reach 95% of final at 95% of the ramp: 50 us after 90%
    start, finals = start_time(*startup_record(0.0, 0.0))
    assert start == pytest.approx(60e-6, abs=20e-6)
    assert finals[0] == pytest.approx(150e-6, rel=1e-3)
    assert finals[1] == pytest.approx(0.9, rel=1e-3)


def test_start_time_takes_the_later_of_current_and_common_mode():
    late_cm, _ = start_time(*startup_record(0.0, 1.2e-3))
    late_current, _ = start_time(*startup_record(1.2e-3, 0.0))
    assert late_cm == pytest.approx(late_current, abs=1e-9)
    assert late_cm > 300e-6


def test_start_time_refuses_a_dead_circuit():
    t, current, cm, t_ramp, t_stop = startup_record(0.0, 0.0)
    with pytest.raises(MeasureError):
        start_time(t, 0 * current, cm, t_ramp, t_stop)


def test_band_pass_loop_is_judged_at_its_peak():
    # capacitive coupling: 60 dB between 10 Hz and 1 kHz, then one pole to 1 MHz and a second at 10 MHz
    freq = np.logspace(-3, 9, 1201)
    s = 1j * freq
    gain = 1e3 * (s / 10.0) / (1 + s / 10.0) / (1 + s / 1e3) / (1 + s / 1e7)
    crossing, margin = phase_margin(freq, gain.real, gain.imag)
    assert crossing == pytest.approx(1e6, rel=0.05)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(0.1)), abs=1.0)
    # the low-frequency side, where |T| is below 1 with a leading phase, does not count
    assert abs(gain[0]) < 1
