import math

import numpy as np
import pytest

from measure import chop
from measure.chop import chop_figures, common_mode_mv, read_run
from measure.deck import deck_params, spice_number
from measure.waveform import MeasureError

SCHEDULE = {"t_final": 1.2e-3, "t_step": 1.4e-3, "t_gain": 1.6e-3, "t_stop": 2.0e-3}
PERIOD = 20e-6


def record(gain=100.0, offset=8e-6, ripple_peak=3e-6, tau=100e-6, step=5e-3):
    t = np.linspace(0.0, 2.0e-3, 400001)
    vid = np.clip((t - 1.4e-3) / 0.1e-3, 0.0, 1.0) * step
    phase = (t / PERIOD) % 1.0
    triangle = 4 * np.abs(phase - 0.5) - 1
    # the triangle's fundamental is 8/pi^2 of its peak
    envelope = ripple_peak + 1e-3 * np.exp(-t / tau)
    vod = gain * (vid + offset + 50e-6 * np.exp(-t / tau) + envelope * triangle)
    return t, vod, vid


def test_known_record_gives_its_figures():
    figures = chop_figures(*record(), SCHEDULE)
    assert figures["gain_db"] == pytest.approx(40.0, abs=1e-3)
    assert figures["offset_uv"] == pytest.approx(8.0, abs=0.05)
    assert figures["ripple_uv"] == pytest.approx(3.0 * 8 / math.pi**2, rel=0.01)
    # 1 mV * exp(-t / 100 us) * 8/pi^2 falls under 2 uV at about 600 us
    assert 0.55 < figures["settle_ms"] < 0.66


def test_gain_of_fifty_is_not_forty_db():
    figures = chop_figures(*record(gain=50.0), SCHEDULE)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(50), abs=1e-3)
    # offset and ripple are referred by the measured gain, so they stay put
    assert figures["offset_uv"] == pytest.approx(8.0, abs=0.05)
    assert figures["ripple_uv"] == pytest.approx(3.0 * 8 / math.pi**2, rel=0.01)


def test_offset_sign_is_kept_beside_its_size():
    figures = chop_figures(*record(offset=-6e-6), SCHEDULE)
    assert figures["offset_uv"] == pytest.approx(6.0, abs=0.05)
    assert figures["offset_signed_uv"] == pytest.approx(-6.0, abs=0.05)


def test_slower_loop_settles_later():
    fast = chop_figures(*record(tau=50e-6), SCHEDULE)["settle_ms"]
    slow = chop_figures(*record(tau=150e-6), SCHEDULE)["settle_ms"]
    assert fast < slow
    assert slow == pytest.approx(0.15 * math.log(1e-3 * 8 / math.pi**2 / 2e-6), abs=0.03)


def test_inverted_amplifier_is_refused():
    with pytest.raises(MeasureError):
        chop_figures(*record(gain=-100.0), SCHEDULE)


def test_missing_step_is_refused():
    with pytest.raises(MeasureError):
        chop_figures(*record(step=0.0), SCHEDULE)


def test_spice_numbers():
    assert spice_number("5m") == pytest.approx(5e-3)
    assert spice_number("1.4m") == pytest.approx(1.4e-3)
    assert spice_number("2meg") == pytest.approx(2e6)
    assert spice_number("10u") == pytest.approx(10e-6)
    assert spice_number("1e-3") == pytest.approx(1e-3)
    with pytest.raises(MeasureError):
        spice_number("fast")


def test_deck_params_reads_the_last_definition(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("title\n.param tramp=10u\n.param t_final=1.2m t_step=1.4m\n.param tramp=1m\n")
    assert deck_params(str(deck), ["tramp", "t_step"]) == pytest.approx({"tramp": 1e-3, "t_step": 1.4e-3})
    with pytest.raises(MeasureError):
        deck_params(str(deck), ["t_gain"])
    with pytest.raises(MeasureError):
        deck_params(str(tmp_path / "missing.sp"), ["tramp"])


# output common mode

SUPPLY = dict(SCHEDULE, vdd=1.8)


def common_mode_record(level):
    t = np.linspace(0.0, 2.0e-3, 20001)
    # a chopping-rate wobble averages out over the whole periods of the window
    return t, level + 5e-3 * np.sin(2 * math.pi * t / PERIOD) + 0.2 * (t > 1.45e-3)


def test_output_common_mode_is_signed_against_half_the_supply():
    assert common_mode_mv(*common_mode_record(0.912), SUPPLY) == pytest.approx(12.0, abs=0.01)
    assert common_mode_mv(*common_mode_record(0.880), SUPPLY) == pytest.approx(-20.0, abs=0.01)
    assert common_mode_mv(*common_mode_record(0.912), dict(SCHEDULE, vdd=1.6)) == pytest.approx(112.0, abs=0.01)


def test_output_common_mode_refuses_a_missing_supply():
    with pytest.raises(MeasureError):
        common_mode_mv(*common_mode_record(0.9), dict(SCHEDULE, vdd=0.0))


# main paths, from a run folder

CHOP_DECK = ".param vdd=1.8\n.param tramp=10u\n.param t_final=1.2m t_step=1.4m t_step_end=1.5m t_gain=1.6m t_stop=2.0m\n"


def write_chop_run(folder, gain=100.0, level=0.95, columns=("vod", "vid", "vcm")):
    t, vod, vid = record(gain=gain)
    t, vod, vid = t[::10], vod[::10], vid[::10]
    vcm = np.full_like(t, level)
    data = {"vod": vod, "vid": vid, "vcm": vcm}
    (folder / "run.sp").write_text(CHOP_DECK)
    lines = [" ".join(("time",) + columns)]
    lines += [" ".join(f"{value:.12e}" for value in (t[index],) + tuple(data[name][index] for name in columns))
              for index in range(len(t))]
    (folder / "chop.txt").write_text("\n".join(lines) + "\n")


def printed(text):
    figures = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def test_chop_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    write_chop_run(tmp_path, gain=50.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    chop.main()
    figures = printed(capsys.readouterr().out)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(50), abs=1e-3)
    assert figures["ripple_uv"] == pytest.approx(3.0 * 8 / math.pi**2, rel=0.01)
    assert figures["out_cm_mv"] == pytest.approx(50.0, abs=0.01)


def test_chop_run_without_common_mode_or_supply_is_refused(tmp_path):
    write_chop_run(tmp_path, columns=("vod", "vid"))
    with pytest.raises(MeasureError):
        read_run(str(tmp_path))
    write_chop_run(tmp_path)
    (tmp_path / "run.sp").write_text(CHOP_DECK.replace(".param vdd=1.8\n", ""))
    with pytest.raises(MeasureError):
        read_run(str(tmp_path))
