import numpy as np
import pytest

from measure import ring
from measure.ring import WINDOW, ring_pp, running
from measure.waveform import MeasureError


def record(pp=1e-3, freq=28e6, step=1e-9, stop=40e-6):
    """A folding node settling from 50 mV off over 5 us, with a ring of pp on top."""
    t = np.arange(0, stop + step / 2, step)
    v = 0.9 + 0.05 * np.exp(-t / 5e-6) + pp / 2 * np.sin(2 * np.pi * freq * t)
    return t, v


def test_ring_reads_its_peak_to_peak():
    t, v = record(1e-3)
    assert ring_pp(t, v, *WINDOW) == pytest.approx(1e-3, rel=0.05)


def test_twice_the_ring_reads_twice():
    t, v = record(2e-3, freq=24e6)
    assert ring_pp(t, v, *WINDOW) == pytest.approx(2e-3, rel=0.05)


def test_settling_alone_reads_no_ring():
    t, v = record(0.0)
    assert ring_pp(t, v, *WINDOW) < 2e-6


@pytest.mark.parametrize("sign", [1, -1])
def test_a_lone_spike_counts_either_way(sign):
    t, v = record(0.0)
    v = v + sign * 3e-3 * (np.abs(t - 30e-6) < 2.5e-9)
    assert ring_pp(t, v, *WINDOW) == pytest.approx(3e-3, rel=0.05)


def test_coarse_record_is_refused():
    t, v = record(1e-3, step=20e-9)
    with pytest.raises(MeasureError):
        ring_pp(t, v, *WINDOW)


def test_record_short_of_the_window_is_refused():
    t, v = record(1e-3, stop=30e-6)
    with pytest.raises(MeasureError):
        ring_pp(t, v, *WINDOW)


@pytest.mark.parametrize("current", [2e-9, 1e-3])
def test_dead_or_latched_circuit_is_refused(current):
    t = np.linspace(0, 40e-6, 101)
    with pytest.raises(MeasureError):
        running(t, np.full_like(t, current), *WINDOW)


def write(folder, rows):
    (folder / "ring.txt").write_text("time idd fp\n" + rows)


def test_run_prints_the_ring(tmp_path, monkeypatch, capsys):
    t, v = record(1e-3, step=2e-9)
    write(tmp_path, "".join(f"{a:.12e} 1.9e-4 {b:.12e}\n" for a, b in zip(t, v)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    ring.main()
    name, value = capsys.readouterr().out.strip().split(" = ")
    assert name == "ring_mv"
    assert float(value) == pytest.approx(1.0, rel=0.05)


@pytest.mark.parametrize("rows", ["", "0 1.9e-4 0.9\n1e-9 1.9e-4 x\n", "0 1.9e-4\n1e-9 1.9e-4\n"])
def test_missing_or_garbled_record_fails(tmp_path, monkeypatch, rows):
    if rows:
        write(tmp_path, rows)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        ring.main()
