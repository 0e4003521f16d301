import numpy as np
import pytest

from measure import startup
from measure.startup import bias_at_ready, operating_point, start_time
from measure.waveform import MeasureError

VDD = 1.8
T_RAMP = 1e-3
T_STOP = 1.4e-3


def record(current=150e-6, cm=0.9, vod=0.0, delay_current=0.0, delay_cm=0.0, ready_at=0.9):
    t = np.linspace(0.0, T_STOP, 140001)
    supply = VDD * np.clip(t / T_RAMP, 0.0, 1.0)
    ramp = supply / VDD
    idd = current * ramp * (1 - np.exp(-np.clip(t - delay_current, 0.0, None) / 5e-6))
    vcm = cm * ramp * (1 - np.exp(-np.clip(t - delay_cm, 0.0, None) / 5e-6))
    differential = vod * ramp
    # bias_ok follows the supply once the supply passes ready_at, the bias sense follows the current
    bias_ok = np.where(supply > ready_at, supply, 0.0)
    bias_sense = 0.25 * idd / current
    return {"t": t, "idd": idd, "vcm": vcm, "vod": differential, "supply": supply, "bias_ok": bias_ok,
            "bias_sense": bias_sense}


def finals_of(data):
    return operating_point(data["t"], data["idd"], data["vcm"], data["vod"], VDD, T_STOP)


def start_of(data):
    return start_time(data["t"], data["idd"], data["vcm"], T_RAMP, T_STOP, finals_of(data))


# operating point


def test_good_record_gives_its_final_state():
    finals = finals_of(record(vod=3e-3))
    assert finals["current"] == pytest.approx(150e-6, rel=1e-3)
    assert finals["common_mode"] == pytest.approx(0.9, rel=1e-3)
    assert finals["differential"] == pytest.approx(3e-3, rel=1e-3)


@pytest.mark.parametrize(
    "fault",
    [
        # dead: 2 nA of supply and outputs stuck at 10 mV, which settle at once
        {"current": 2e-9, "cm": 0.01},
        # latched: full current, outputs at the rails
        {"cm": 0.9, "vod": 1.6},
        {"cm": 0.9, "vod": -1.6},
        # one output at a rail pulls the common mode away
        {"cm": 1.35},
        {"cm": 0.45},
        {"current": 320e-6},
        {"current": 90e-6},
    ],
)
def test_record_away_from_the_operating_point_fails(fault):
    with pytest.raises(MeasureError):
        start_of(record(**fault))


def test_operating_point_bounds_hold_at_their_edges():
    finals_of(record(current=110e-6, cm=0.9 * 1.09, vod=-15e-3))
    finals_of(record(current=290e-6, cm=0.9 * 0.91, vod=15e-3))


# start time


def test_start_time_counts_from_ninety_percent_supply():
    # both follow the ramp, so they reach 95% of final at 95% of the ramp: 50 us after 90%
    assert start_of(record()) == pytest.approx(60e-6, abs=20e-6)


def test_start_time_takes_the_later_of_current_and_common_mode():
    late_cm = start_of(record(delay_cm=1.2e-3))
    late_current = start_of(record(delay_current=1.2e-3))
    assert late_cm == pytest.approx(late_current, abs=1e-9)
    # the period averages pass 95% about one period after the late start
    assert late_cm == pytest.approx(1.2e-3 + 20e-6 - 0.9e-3, abs=10e-6)


def test_start_time_refuses_a_record_that_ends_in_the_ramp():
    data = record()
    with pytest.raises(MeasureError):
        start_time(data["t"], data["idd"], data["vcm"], 2e-3, T_STOP, finals_of(data))


# bias at bias_ok


def test_bias_at_ready_reads_the_bias_when_bias_ok_rises():
    data = record(ready_at=0.4)
    percent, time = bias_at_ready(data["t"], data["bias_ok"], data["supply"], data["bias_sense"], T_STOP)
    # a flag that follows the supply from 0.4 V releases there, with the bias at 0.4/1.8 of its final value
    assert time == pytest.approx(0.4 / VDD * T_RAMP, abs=2e-8)
    assert percent == pytest.approx(100 * 0.4 / VDD, abs=0.1)

    data = record(ready_at=1.62)
    percent, _ = bias_at_ready(data["t"], data["bias_ok"], data["supply"], data["bias_sense"], T_STOP)
    assert percent == pytest.approx(90.0, abs=0.1)


def test_bias_at_ready_takes_the_last_rise():
    data = record(ready_at=0.4)
    # a glitch low after the first rise moves the time to the rise after it
    glitch = (data["t"] > 0.7e-3) & (data["t"] < 0.75e-3)
    data["bias_ok"][glitch] = 0.0
    percent, time = bias_at_ready(data["t"], data["bias_ok"], data["supply"], data["bias_sense"], T_STOP)
    assert time == pytest.approx(0.75e-3, abs=2e-8)
    assert percent == pytest.approx(75.0, abs=0.1)


def test_bias_at_ready_ignores_leakage_before_the_supply_rises():
    data = record(ready_at=0.4)
    # a flag that follows the supply from the first sample, with a trace of leakage at 0 V
    data["bias_ok"] = data["supply"] + 1e-20
    percent, time = bias_at_ready(data["t"], data["bias_ok"], data["supply"], data["bias_sense"], T_STOP)
    # it counts as high once it is 10 mV above half the supply, at 20 mV of supply
    release = 0.02 / VDD * T_RAMP
    assert time == pytest.approx(release, abs=2e-8)
    # the record's bias follows the ramp with a 5 us lag
    assert percent == pytest.approx(100 * 0.02 / VDD * (1 - np.exp(-release / 5e-6)), abs=0.01)


def test_bias_at_ready_refuses_a_flag_that_never_rises_or_never_falls():
    data = record()
    with pytest.raises(MeasureError):
        bias_at_ready(data["t"], 0 * data["bias_ok"], data["supply"], data["bias_sense"], T_STOP)
    with pytest.raises(MeasureError):
        bias_at_ready(data["t"], np.full_like(data["t"], VDD), data["supply"], data["bias_sense"], T_STOP)
    with pytest.raises(MeasureError):
        bias_at_ready(data["t"], data["bias_ok"], data["supply"], -data["bias_sense"], T_STOP)


# main path


def write_run(folder, data, columns=("idd", "vcm", "vod", "bias_ok", "bias_sense", "supply")):
    (folder / "run.sp").write_text(f".param vdd={VDD}\n.param tramp=1m\n")
    rows = [" ".join(("time",) + columns)]
    for index in range(0, len(data["t"]), 5):
        rows.append(" ".join(f"{data[name][index]:.12e}" for name in ("t",) + columns))
    (folder / "startup.txt").write_text("\n".join(rows) + "\n")


def test_main_prints_start_and_bias_figures(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, record(ready_at=1.62))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    startup.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["start_us"]) == pytest.approx(60, abs=20)
    assert float(figures["bias_ok_pct"]) == pytest.approx(90.0, abs=0.2)
    assert float(figures["idd_final_ua"]) == pytest.approx(150.0, rel=1e-3)


def test_main_refuses_a_dead_record_and_a_missing_column(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_run(tmp_path, record(current=2e-9, cm=0.01))
    with pytest.raises(MeasureError):
        startup.main()
    write_run(tmp_path, record(), columns=("idd", "vcm", "vod", "bias_ok"))
    with pytest.raises(MeasureError):
        startup.main()
