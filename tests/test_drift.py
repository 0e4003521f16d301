import math

import numpy as np
import pytest

from measure import drift
from measure.drift import drift_figures
from measure.waveform import MeasureError

SCHEDULE = {"t_step": 10.0e-3, "t_gain": 10.2e-3, "t_stop": 10.4e-3}


def record(gain=100.0, offset=2e-6, slope=0.5e-6 / 1e-3, step=5e-3):
    t = np.linspace(0.0, 10.4e-3, 208001)
    vid = step * np.clip((t - 10.0e-3) / 0.1e-3, 0.0, 1.0)
    # offset climbs by slope, with a start-up transient in the first 0.2 ms and chopping ripple
    input_offset = offset + slope * t + 50e-6 * np.exp(-t / 50e-6)
    vod = gain * (vid + input_offset) + 2e-3 * np.sin(2 * math.pi * 50e3 * t)
    return t, vod, vid


def test_offsets_each_millisecond_and_their_spread():
    offsets, spread, gain = drift_figures(*record(), SCHEDULE)
    assert len(offsets) == 10
    # mid-window of millisecond k is (k - 0.5) ms
    for index, value in enumerate(offsets[1:], start=2):
        assert value == pytest.approx(2e-6 + 0.5e-6 * (index - 0.5), abs=1e-9)
    assert spread == pytest.approx(4.0e-6, abs=1e-9)
    assert gain == pytest.approx(100.0, rel=1e-4)


def test_gain_of_fifty_refers_alike_and_sign_is_kept():
    offsets, spread, gain = drift_figures(*record(gain=50.0, offset=-8e-6, slope=-0.5e-6 / 1e-3), SCHEDULE)
    assert gain == pytest.approx(50.0, rel=1e-4)
    assert offsets[-1] == pytest.approx(-8e-6 - 0.5e-6 * 9.5, abs=1e-9)
    assert spread == pytest.approx(4.0e-6, abs=1e-9)


def test_missing_step_and_short_record_are_refused():
    with pytest.raises(MeasureError):
        drift_figures(*record(step=0.0), SCHEDULE)
    with pytest.raises(MeasureError):
        drift_figures(*record(), {"t_step": 1.5e-3, "t_gain": 10.2e-3, "t_stop": 10.4e-3})


def test_main_prints_each_millisecond(tmp_path, monkeypatch, capsys):
    t, vod, vid = record()
    (tmp_path / "run.sp").write_text(".param t_step=10.0m t_step_end=10.1m t_gain=10.2m t_stop=10.4m\n")
    rows = "\n".join(f"{a:.15e} {b:.15e} {c:.15e}" for a, b, c in zip(t[::4], vod[::4], vid[::4]))
    (tmp_path / "drift.txt").write_text("time vod vid\n" + rows + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    drift.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["offset_ms10_uv"]) == pytest.approx(6.75, abs=0.01)
    assert float(figures["drift_uv"]) == pytest.approx(4.0, abs=0.01)
    assert "offset_ms11_uv" not in figures
