import numpy as np
import pytest

from measure import integrator
from measure.integrator import dc_gain_db, held_point
from measure.waveform import MeasureError


def one_pole(dc_gain, pole, start=1.0, stop=100.0):
    freq = np.logspace(np.log10(start), np.log10(stop), 21)
    gain = dc_gain / (1 + 1j * freq / pole)
    return freq, gain.real, gain.imag


def test_flat_gain_reads_its_value():
    # 4000 is 72.04 dB; half of it would read 6 dB lower
    freq, real, imag = one_pole(4000.0, 1e4)
    assert dc_gain_db(freq, real, imag) == pytest.approx(72.04, abs=0.01)


def test_sign_of_the_gain_does_not_matter():
    freq, real, imag = one_pole(-1000.0, 1e4)
    assert dc_gain_db(freq, real, imag) == pytest.approx(60.0, abs=0.01)


def test_gain_still_falling_in_the_first_decade_is_refused():
    # a pole at 2 Hz: the figure would be the servo's or the pole's, not the DC gain
    freq, real, imag = one_pole(1e4, 2.0)
    with pytest.raises(MeasureError):
        dc_gain_db(freq, real, imag)


def test_gain_rising_in_the_first_decade_is_refused():
    freq = np.logspace(0, 2, 21)
    gain = 1e3 * (1 + 1j * freq / 3.0)
    with pytest.raises(MeasureError):
        dc_gain_db(freq, gain.real, gain.imag)


def test_record_shorter_than_a_decade_is_refused():
    freq, real, imag = one_pole(1e4, 1e4, start=1.0, stop=5.0)
    with pytest.raises(MeasureError):
        dc_gain_db(freq, real, imag)


def test_held_point_passes_a_small_difference():
    assert held_point(2e-7) == pytest.approx(2e-7)


@pytest.mark.parametrize("difference", [2e-3, -2e-3, float("nan")])
def test_outputs_left_apart_are_refused(difference):
    # either sign: a servo at its bound leaves the outputs apart one way or the other
    with pytest.raises(MeasureError):
        held_point(difference)


def write_run(folder, gain_rows, cm_rows):
    (folder / "integrator.txt").write_text("frequency re im\n" + gain_rows)
    (folder / "integrator_cm.txt").write_text("vdd common_mode output_difference input_difference\n" + cm_rows)


def test_run_prints_gain_and_common_mode(tmp_path, monkeypatch, capsys):
    freq, real, imag = one_pole(2e4, 1e4)
    rows = "".join(f"{f:.6e} {r:.6e} {i:.6e}\n" for f, r, i in zip(freq, real, imag))
    write_run(tmp_path, rows, "1.8 0.85 5e-8 -5e-5\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    integrator.main()
    out = capsys.readouterr().out
    assert "gain_db = 86.02" in out
    assert "out_cm_v = 0.85" in out


def test_missing_common_mode_fails(tmp_path, monkeypatch):
    freq, real, imag = one_pole(2e4, 1e4)
    rows = "".join(f"{f:.6e} {r:.6e} {i:.6e}\n" for f, r, i in zip(freq, real, imag))
    (tmp_path / "integrator.txt").write_text("frequency re im\n" + rows)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        integrator.main()


def test_run_with_the_outputs_apart_fails(tmp_path, monkeypatch):
    freq, real, imag = one_pole(2e4, 1e4)
    rows = "".join(f"{f:.6e} {r:.6e} {i:.6e}\n" for f, r, i in zip(freq, real, imag))
    write_run(tmp_path, rows, "1.6 0.55 -2.8e-3 0.1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        integrator.main()


def test_garbled_gain_record_fails(tmp_path, monkeypatch):
    write_run(tmp_path, "1 2.0e3 x\n10 2.0e3 0\n", "1.8 0.85 5e-8 -5e-5\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        integrator.main()
