import math

import numpy as np
import pytest

from measure import psrr
from measure.psrr import psrr_figures
from measure.waveform import MeasureError

SCHEDULE = {
    "t_quiet": 0.8e-3, "t_before": 1.0e-3, "t_sup": 1.2e-3, "t_sup_end": 1.25e-3, "t_after": 1.4e-3,
    "t_step": 1.6e-3, "t_gain": 1.8e-3, "t_stop": 2.0e-3,
}


def record(vdd=1.8, step=0.1, shift=1e-6, drift=1e-9, gain=100.0):
    t = np.linspace(0.0, 2.0e-3, 200001)
    supply = vdd + step * np.clip((t - 1.2e-3) / 0.05e-3, 0.0, 1.0)
    vid = 5e-3 * np.clip((t - 1.6e-3) / 0.1e-3, 0.0, 1.0)
    # offset: a small drift between the quiet windows, then the supply's shift
    offset = 3e-6 + drift * (t > 0.8e-3) + shift * np.clip((t - 1.2e-3) / 0.05e-3, 0.0, 1.0)
    vod = gain * (vid + offset) + 1e-3 * np.sin(2 * math.pi * 50e3 * t)
    return t, vod, vid, supply


def test_known_shift_gives_its_psrr():
    figures, at_floor = psrr_figures(*record(), SCHEDULE, solver_floor=1e-10)
    assert not at_floor
    assert figures["psrr_db"] == pytest.approx(100.0, abs=0.01)
    assert figures["offset_shift_uv"] == pytest.approx(1.0, rel=1e-3)
    assert figures["offset_shift_signed_uv"] == pytest.approx(1.0, rel=1e-3)
    # the quiet windows' drift of 1 nV is above the solver floor, so it is the floor
    assert figures["floor_uv"] == pytest.approx(1e-3, rel=1e-2)
    assert figures["psrr_floor_db"] == pytest.approx(160.0, abs=0.1)
    assert figures["supply_step_mv"] == pytest.approx(100.0, rel=1e-6)


def test_solver_floor_counts_when_the_drift_is_below_it():
    figures, _ = psrr_figures(*record(drift=0.0), SCHEDULE, solver_floor=1e-8)
    assert figures["floor_uv"] == pytest.approx(0.01, rel=1e-6)
    assert figures["psrr_floor_db"] == pytest.approx(140.0, abs=0.01)
    figures, at_floor = psrr_figures(*record(drift=0.0, shift=5e-9), SCHEDULE, solver_floor=1e-8)
    assert at_floor
    assert figures["psrr_db"] == pytest.approx(140.0, abs=0.01)


def test_shift_is_referred_by_the_measured_gain():
    figures, _ = psrr_figures(*record(gain=50.0), SCHEDULE)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(50), abs=1e-3)
    assert figures["psrr_db"] == pytest.approx(100.0, abs=0.01)


def test_downward_step_and_negative_shift_count_alike():
    figures, _ = psrr_figures(*record(vdd=2.0, step=-0.1, shift=-2e-6), SCHEDULE)
    assert figures["psrr_db"] == pytest.approx(20 * math.log10(0.1 / 2e-6), abs=0.01)
    assert figures["offset_shift_signed_uv"] == pytest.approx(-2.0, rel=1e-3)
    assert figures["supply_step_mv"] == pytest.approx(-100.0, rel=1e-6)


def test_shift_within_the_floor_gives_the_floor():
    figures, at_floor = psrr_figures(*record(shift=5e-9, drift=8e-9), SCHEDULE, solver_floor=1e-9)
    assert at_floor
    assert figures["psrr_db"] == pytest.approx(20 * math.log10(0.1 / 8e-9), abs=0.05)
    assert figures["psrr_db"] == figures["psrr_floor_db"]


@pytest.mark.parametrize("vdd, step", [(2.0, 0.1), (1.6, -0.1), (1.8, 0.0)])
def test_step_outside_the_range_or_missing_is_refused(vdd, step):
    with pytest.raises(MeasureError):
        psrr_figures(*record(vdd=vdd, step=step), SCHEDULE)


def test_inverted_gain_is_refused():
    with pytest.raises(MeasureError):
        psrr_figures(*record(gain=-100.0), SCHEDULE)


def write_run(folder, data, columns=("vod", "vid", "supply")):
    t, vod, vid, supply = data
    named = {"vod": vod, "vid": vid, "supply": supply}
    (folder / "run.sp").write_text(
        ".param vdd=1.8\n.param t_quiet=0.8m t_before=1.0m t_sup=1.2m t_sup_end=1.25m t_after=1.4m\n"
        ".param t_step=1.6m t_step_end=1.7m t_gain=1.8m t_stop=2.0m\n"
    )
    rows = [" ".join(("time",) + columns)]
    rows += [" ".join(f"{value:.15e}" for value in (t[i],) + tuple(named[c][i] for c in columns))
             for i in range(0, len(t), 10)]
    (folder / "psrr.txt").write_text("\n".join(rows) + "\n")


def test_main_prints_a_floor_figure_with_its_note(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_run(tmp_path, record(shift=5e-9, drift=8e-9))
    psrr.main()
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(figures["psrr_db"]) == pytest.approx(float(figures["psrr_floor_db"]))
    assert "note:" in out and "at least" in out

    write_run(tmp_path, record())
    psrr.main()
    out = capsys.readouterr().out
    assert "note:" not in out


def test_main_refuses_a_missing_column(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_run(tmp_path, record(), columns=("vod", "vid"))
    with pytest.raises(MeasureError):
        psrr.main()


def test_compare_prints_how_far_the_shift_moves(tmp_path, capsys):
    normal, tight = tmp_path / "normal", tmp_path / "tight"
    normal.mkdir()
    tight.mkdir()
    write_run(normal, record(shift=1.00e-6))
    write_run(tight, record(shift=0.97e-6))
    psrr.compare(str(normal), str(tight))
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["solver_floor_uv"]) == pytest.approx(0.03, rel=1e-3)
