import math

import numpy as np
import pytest

from measure.waveform import (
    MeasureError,
    delay_removed_error_pct,
    mean_over,
    period_series,
    read_table,
    settling_time,
    tone_amplitude,
)

F_CHOP = 50e3
PERIOD = 1 / F_CHOP


def uneven_time(t_end, step=20e-9, seed=1):
    # uneven steps, as a simulator leaves them
    rng = np.random.default_rng(seed)
    steps = step * (0.3 + 1.4 * rng.random(int(1.2 * t_end / step)))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < t_end], t_end)


def triangle(t, peak, period):
    phase = (t / period) % 1.0
    return peak * (4 * np.abs(phase - 0.5) - 1)


# reading


def write_table(path, text):
    path.write_text(text)
    return str(path)


def test_read_table_returns_named_columns(tmp_path):
    path = write_table(tmp_path / "a.txt", "time vod vid\n0 1 2\n1e-6 3 4\n2e-6 5 6\n")
    table = read_table(path, ["vid", "vod"])
    assert list(table["scale"]) == [0, 1e-6, 2e-6]
    assert list(table["vod"]) == [1, 3, 5]
    assert list(table["vid"]) == [2, 4, 6]


@pytest.mark.parametrize(
    "text",
    [
        "time vod\n0 1\n1e-6 x\n2e-6 3\n",
        "time vod\n0 1\n1e-6 2 7\n2e-6 3\n",
        "time vod\n0 1\n2e-6 2\n1e-6 3\n",
        "time vod\n0 1\n",
        "time vod\n0 1\n1e-6 nan\n2e-6 3\n",
    ],
)
def test_read_table_refuses_garbled_records(tmp_path, text):
    with pytest.raises(MeasureError):
        read_table(write_table(tmp_path / "a.txt", text), ["vod"])


def test_read_table_refuses_missing_file_and_column(tmp_path):
    with pytest.raises(MeasureError):
        read_table(str(tmp_path / "none.txt"), ["vod"])
    path = write_table(tmp_path / "a.txt", "time vod\n0 1\n1e-6 2\n2e-6 3\n")
    with pytest.raises(MeasureError):
        read_table(path, ["vid"])


# averages and tones


def test_mean_over_whole_periods_removes_the_tone():
    t = uneven_time(10 * PERIOD)
    v = 3e-3 + 0.2 * np.sin(2 * math.pi * F_CHOP * t + 0.4)
    assert mean_over(t, v, 2 * PERIOD, 7 * PERIOD) == pytest.approx(3e-3, abs=2e-6)


def test_mean_over_a_ramp_is_its_midpoint():
    t = uneven_time(4e-6, step=1e-9)
    assert mean_over(t, 5 * t / 4e-6, 0.0, 4e-6) == pytest.approx(2.5, rel=1e-6)
    assert mean_over(t, 5 * t / 4e-6, 0.0, 2e-6) == pytest.approx(1.25, rel=1e-6)


def test_mean_over_refuses_a_window_outside_the_record():
    t = uneven_time(PERIOD)
    with pytest.raises(MeasureError):
        mean_over(t, t, 0.0, 2 * PERIOD)
    with pytest.raises(MeasureError):
        mean_over(t, t, 1e-6, 1e-6)


def test_tone_amplitude_of_a_sine_on_an_offset():
    t = uneven_time(6 * PERIOD)
    v = 0.9 + 2e-3 * np.sin(2 * math.pi * F_CHOP * t + 1.1)
    assert tone_amplitude(t, v, F_CHOP, PERIOD, 5 * PERIOD) == pytest.approx(2e-3, rel=1e-3)


def test_tone_amplitude_of_a_triangle_is_its_fundamental():
    t = uneven_time(4 * PERIOD)
    v = triangle(t, 0.5, PERIOD)
    assert tone_amplitude(t, v, F_CHOP, 0.0, 4 * PERIOD) == pytest.approx(8 * 0.5 / math.pi**2, rel=1e-3)


def test_tone_amplitude_ignores_other_harmonics_and_refuses_broken_windows():
    t = uneven_time(4 * PERIOD)
    v = 1e-3 * np.sin(2 * math.pi * 2 * F_CHOP * t)
    assert tone_amplitude(t, v, F_CHOP, 0.0, 2 * PERIOD) < 2e-6
    with pytest.raises(MeasureError):
        tone_amplitude(t, v, F_CHOP, 0.0, 1.5 * PERIOD)


def test_period_series_follows_a_decaying_offset_and_tone():
    t = uneven_time(20 * PERIOD)
    v = 1e-3 * np.exp(-t / 50e-6) + 1e-3 * np.exp(-t / 100e-6) * np.sin(2 * math.pi * F_CHOP * t)
    ends, means, amplitudes = period_series(t, v, PERIOD, 0.0, 20 * PERIOD)
    assert len(ends) == 20
    assert ends[0] == pytest.approx(PERIOD)
    assert means[0] > means[5] > means[-1] > 0
    assert amplitudes[0] > amplitudes[-1]
    assert amplitudes[-1] == pytest.approx(1e-3 * math.exp(-19.5 * PERIOD / 100e-6), rel=0.05)


# settling


def test_settling_time_of_an_exponential():
    ends = np.arange(1, 101) * PERIOD
    offset = 100e-6 * np.exp(-ends / 100e-6)
    # 100 uV * exp(-t / 100 us) falls under 2 uV at t = 100 us * ln 50 = 391 us
    assert settling_time(ends, [offset], [0.0], 2e-6) == pytest.approx(400e-6)


def test_settling_time_takes_the_slower_series_in_either_order():
    ends = np.arange(1, 101) * PERIOD
    fast = 100e-6 * np.exp(-ends / 50e-6)
    slow = 100e-6 * np.exp(-ends / 150e-6)
    assert settling_time(ends, [fast, slow], [0.0, 0.0], 2e-6) == pytest.approx(600e-6)
    assert settling_time(ends, [slow, fast], [0.0, 0.0], 2e-6) == pytest.approx(600e-6)


def test_settling_time_counts_a_late_excursion():
    ends = np.arange(1, 51) * PERIOD
    values = np.zeros(50)
    values[30] = 5e-6
    assert settling_time(ends, [values], [0.0], 2e-6) == pytest.approx(ends[31])


def test_settling_time_of_an_unsettled_record_is_its_end():
    ends = np.arange(1, 11) * PERIOD
    values = np.linspace(1e-3, 1e-4, 10)
    assert settling_time(ends, [values], [0.0], 2e-6) == pytest.approx(ends[-1])


def test_settling_time_refuses_mismatched_inputs():
    ends = np.arange(1, 11) * PERIOD
    with pytest.raises(MeasureError):
        settling_time(ends, [np.zeros(9)], [0.0], 2e-6)
    with pytest.raises(MeasureError):
        settling_time(ends, [np.zeros(10)], [], 2e-6)


# function error


def sine_record(delay=0.0, gain=1.0):
    t = uneven_time(3e-3, step=200e-9)
    reference = 1.0 * np.sin(2 * math.pi * 1e3 * t)
    out = gain * np.sin(2 * math.pi * 1e3 * (t - delay))
    return t, out, reference


def test_a_pure_delay_gives_no_error_and_is_found():
    t, out, reference = sine_record(delay=7e-6)
    error, delay = delay_removed_error_pct(t, out, reference, 1e-3, 3e-3, 50e-6)
    assert error < 0.05
    assert delay == pytest.approx(7e-6, abs=0.2e-6)


def test_a_three_percent_gain_error_gives_three_percent():
    t, out, reference = sine_record(gain=1.03)
    error, _ = delay_removed_error_pct(t, out, reference, 1e-3, 3e-3, 50e-6)
    assert error == pytest.approx(3.0, abs=0.02)


def test_an_inverted_output_is_not_fitted_away():
    t, out, reference = sine_record(gain=-1.0)
    error, _ = delay_removed_error_pct(t, out, reference, 1e-3, 3e-3, 50e-6)
    assert error > 150


def test_delay_fit_refuses_a_search_before_the_record():
    t, out, reference = sine_record()
    with pytest.raises(MeasureError):
        delay_removed_error_pct(t, out, reference, 10e-6, 3e-3, 50e-6)
