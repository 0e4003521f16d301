"""Waveform measurements for the benches: period averages, tone amplitude, settling, delay-removed error."""

import math

import numpy as np


class MeasureError(ValueError):
    """A record that cannot be measured: missing, garbled or too short."""


def finite_number(text, what):
    """A number that must parse and be finite; what names it in the error."""
    try:
        value = float(text)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{what}: {text!r} is not a number") from error
    if not math.isfinite(value):
        raise MeasureError(f"{what}: {text!r} is not finite")
    return value


def read_table(path, columns=None, min_rows=2):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by the requested column names (all of
    them when columns is None). The first column is the scale (time or
    frequency) and is returned as "scale".
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < min_rows + 1:
        raise MeasureError(f"{path}: fewer than {min_rows} data rows")

    header = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: not a number: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")

    table = {"scale": data[:, 0]}
    for name in header[1:] if columns is None else columns:
        if name not in header[1:]:
            raise MeasureError(f"{path}: no column {name!r} in {header}")
        table[name] = data[:, header.index(name)]
    if np.any(np.diff(table["scale"]) <= 0):
        raise MeasureError(f"{path}: scale is not strictly increasing")
    return table


def read_row(path, columns=None):
    """The single row of a one-point wrdata file, as a name-to-value dict."""
    table = read_table(path, columns, min_rows=1)
    if len(table["scale"]) != 1:
        raise MeasureError(f"{path}: expected one header and one data row")
    return {name: float(column[0]) for name, column in table.items() if name != "scale"}


def _window(t, v, t0, t1):
    """Samples inside [t0, t1] with interpolated end points."""
    if t1 <= t0:
        raise MeasureError(f"empty window {t0} to {t1}")
    # rounding of window edges that sum many periods
    slack = 1e-9 * (t1 - t0)
    if t[0] - slack <= t0 < t[0]:
        t0 = t[0]
    if t[-1] < t1 <= t[-1] + slack:
        t1 = t[-1]
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"window {t0} to {t1} outside the record {t[0]} to {t[-1]}")
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    if len(times) < 8:
        raise MeasureError(f"window {t0} to {t1} holds too few samples")
    return times, values


def mean_over(t, v, t0, t1):
    """Time average of v over [t0, t1], trapezoidal over the real time steps."""
    times, values = _window(t, v, t0, t1)
    return np.trapezoid(values, times) / (t1 - t0)



def step_gain(t, out, inp, before, after):
    """Gain of a step: the change of the output's mean between two windows over the input's."""
    in_change = mean_over(t, inp, *after) - mean_over(t, inp, *before)
    if in_change == 0:
        raise MeasureError("the bridge step did not reach the input")
    gain = (mean_over(t, out, *after) - mean_over(t, out, *before)) / in_change
    if gain <= 0:
        raise MeasureError(f"gain of {gain:.4g} is not positive")
    return gain

def tone_amplitude(t, v, freq, t0, t1):
    """Peak amplitude of the component of v at freq over [t0, t1].

    The window must hold a whole number of periods of freq, so that the mean
    and the other harmonics fall out of the single-bin transform.
    """
    cycles = (t1 - t0) * freq
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise MeasureError(f"window of {cycles:.6f} periods is not whole")
    times, values = _window(t, v, t0, t1)
    phase = 2 * math.pi * freq * (times - t0)
    real = np.trapezoid(values * np.cos(phase), times)
    imag = np.trapezoid(values * np.sin(phase), times)
    return 2 * math.hypot(real, imag) / (t1 - t0)


def period_series(t, v, period, t0, t1):
    """Mean and chopping-tone amplitude over each whole period from t0 to t1.

    Returns (ends, means, amplitudes), one entry a period.
    """
    count = int(math.floor((t1 - t0) / period + 1e-9))
    if count < 1:
        raise MeasureError("no whole period in the window")
    ends, means, amplitudes = [], [], []
    for index in range(count):
        start = t0 + index * period
        end = start + period
        ends.append(end)
        means.append(mean_over(t, v, start, end))
        amplitudes.append(tone_amplitude(t, v, 1.0 / period, start, end))
    return np.array(ends), np.array(means), np.array(amplitudes)


def settling_time(ends, series, finals, tolerance):
    """End of the first window from which every later window of every series lies within tolerance of its final value.

    A record whose last window is still outside gives the end of the record, a lower bound.
    """
    if len(series) != len(finals) or not series:
        raise MeasureError("one final value is needed for each series")
    inside = np.ones(len(ends), dtype=bool)
    for values, final in zip(series, finals):
        if len(values) != len(ends):
            raise MeasureError("series and window ends differ in length")
        inside &= np.abs(np.asarray(values) - final) <= tolerance

    first = len(ends) - 1
    while first > 0 and inside[first - 1] and inside[first]:
        first -= 1
    return float(ends[first])


def delay_removed_error_pct(t, out, reference, t0, t1, max_delay, step=50e-9):
    """RMS error of out against reference delayed by the best-fit delay, in % of the reference's RMS.

    The delay is searched from 0 to max_delay, on a grid and then refined.
    Returns (error_pct, delay).
    """
    if max_delay <= 0 or t0 - max_delay < t[0]:
        raise MeasureError("the delay search reaches before the record")
    grid = np.arange(t0, t1, step)
    if len(grid) < 100:
        raise MeasureError("window too short for the delay fit")
    measured = np.interp(grid, t, out)

    def error(delay):
        wanted = np.interp(grid - delay, t, reference)
        return math.sqrt(np.mean((measured - wanted) ** 2)), math.sqrt(np.mean(wanted ** 2))

    delays = np.linspace(0.0, max_delay, 201)
    errors = [error(delay)[0] for delay in delays]
    best = int(np.argmin(errors))
    low = delays[max(best - 1, 0)]
    high = delays[min(best + 1, len(delays) - 1)]
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left = high - golden * (high - low)
        right = low + golden * (high - low)
        if error(left)[0] < error(right)[0]:
            high = right
        else:
            low = left
    delay = (low + high) / 2
    rms_error, rms_reference = error(delay)
    if rms_reference == 0:
        raise MeasureError("the reference is zero over the window")
    return 100.0 * rms_error / rms_reference, delay


def fitted_gain(t, out, signal, t0, t1, delay, step=50e-9):
    """Gain of out against signal delayed by delay, least squares with an offset, over t0 to t1.

    out is taken as gain * signal(t - delay) + offset; a gain that is not positive is refused.
    """
    grid = np.arange(t0, t1, step)
    if len(grid) < 100:
        raise MeasureError("window too short for the gain fit")
    if t0 - delay < t[0]:
        raise MeasureError("the delayed signal reaches before the record")
    measured = np.interp(grid, t, out)
    wanted = np.interp(grid - delay, t, signal)
    centred = wanted - wanted.mean()
    power = float(np.sum(centred**2))
    if power == 0:
        raise MeasureError("the signal does not move over the window")
    gain = float(np.sum(centred * (measured - measured.mean())) / power)
    if not gain > 0:
        raise MeasureError(f"fitted gain {gain:.4g} is not positive")
    return gain
