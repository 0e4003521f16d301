import numpy as np
import pytest

from measure.loop import phase_margin, worst_margin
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


def test_margin_is_folded_into_half_a_turn_either_side():
    # a phase that reads as a 170 degree lead at the crossing is a 190 degree lag: margin -10
    freq = np.logspace(0, 6, 601)
    magnitude = 1e3 / freq**0.75
    phase = np.radians(np.minimum(170.0 * np.log10(freq) / 4.0, 170.0))
    gain = magnitude * np.exp(1j * phase)
    crossing, margin = phase_margin(freq, gain.real, gain.imag)
    assert crossing == pytest.approx(1e4, rel=0.02)
    assert margin == pytest.approx(-10.0, abs=0.5)


def test_garbled_solution_is_refused():
    # the loop of a two-pole loop, scrambled in phase and size between 1 kHz and 50 kHz
    freq, real, imag = two_pole_loop(1e4, 10.0, 1e6)
    gain = real + 1j * imag
    rng = np.random.default_rng(7)
    band = (freq > 1e3) & (freq < 5e4)
    gain[band] *= 10 ** rng.uniform(-0.5, 0.5, band.sum()) * np.exp(1j * rng.uniform(-np.pi, np.pi, band.sum()))
    with pytest.raises(MeasureError, match="jumps"):
        phase_margin(freq, gain.real, gain.imag)


def test_resolved_pole_pair_is_read_on_a_coarse_grid():
    # 20 points a decade, as the loops bench sweeps, with a pole pair of Q = 1 at 200 kHz
    def loop(freq):
        s = 1j * freq
        return 1e4 / (1 + s / 10.0) / (1 - (freq / 2e5) ** 2 + s / 2e5)

    dense = np.logspace(-1, 8, 9001)
    exact = loop(dense)
    crossing, margin = phase_margin(dense, exact.real, exact.imag)
    coarse = np.logspace(0, 8, 161)
    gain = loop(coarse)
    assert phase_margin(coarse, gain.real, gain.imag) == pytest.approx((crossing, margin), rel=0.02, abs=1.0)
    assert 30 < margin < 80
