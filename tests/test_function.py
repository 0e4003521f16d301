import math

import numpy as np
import pytest

from measure import function
from measure.function import PINS, pin_word, read_pins
from measure.waveform import MeasureError, fitted_gain

# rrl_en, dac_en, code 63, gain 0, sign 0: the frame that cancels +10 mV
CANCEL_WORD = 0xDF8


def pin_lines(word, spread=0.0):
    lines = ["pin lowest highest"]
    for pin, bit in PINS.items():
        level = 0.998 if word >> bit & 1 else 0.001
        lines.append(f"{pin} {level - spread:.6f} {level:.6f}")
    return "\n".join(lines) + "\n"


def write_function_run(folder, gain, cm_offset=0.0, word=CANCEL_WORD):
    t = np.linspace(0.0, 2.0e-3, 20001)
    vsig = 5e-3 * np.sin(2 * math.pi * 1e3 * (t - 0.5e-3)) * (t > 0.5e-3)
    vod = gain * np.interp(t - 4e-6, t, vsig)
    # the common mode sits at its value only inside the measured window
    common = np.where(t >= 1.0e-3, cm_offset, 0.3)
    (folder / "run.sp").write_text(".param t_signal=0.5m t_measure=1.0m t_stop=2.0m\n")
    rows = "\n".join(f"{a:.12e} {b:.12e} {c:.12e} {d:.12e}" for a, b, c, d in zip(t, vod, vsig, common))
    (folder / "fn.txt").write_text("time vod vsig cm_offset\n" + rows + "\n")
    (folder / "fn_pins.txt").write_text(pin_lines(word))


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    function.main()
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_function_main_compares_against_a_gain_of_one_hundred(tmp_path, monkeypatch, capsys):
    write_function_run(tmp_path, 100.0)
    figures = run_main(tmp_path, monkeypatch, capsys)
    assert figures["error_pct"] < 0.1
    assert figures["delay_us"] == pytest.approx(4.0, abs=0.1)

    write_function_run(tmp_path, 50.0)
    assert run_main(tmp_path, monkeypatch, capsys)["error_pct"] == pytest.approx(50.0, abs=0.1)


def test_common_mode_is_signed_and_taken_over_the_window(tmp_path, monkeypatch, capsys):
    write_function_run(tmp_path, 100.0, cm_offset=-7e-3)
    assert run_main(tmp_path, monkeypatch, capsys)["out_cm_mv"] == pytest.approx(-7.0, abs=1e-6)
    write_function_run(tmp_path, 100.0, cm_offset=12e-3)
    assert run_main(tmp_path, monkeypatch, capsys)["out_cm_mv"] == pytest.approx(12.0, abs=1e-6)


def test_word_on_the_pins(tmp_path, monkeypatch, capsys):
    write_function_run(tmp_path, 100.0)
    assert run_main(tmp_path, monkeypatch, capsys)["dac_word"] == CANCEL_WORD
    # the opposite sign sets bit 9
    write_function_run(tmp_path, 100.0, word=CANCEL_WORD | 1 << 9)
    assert run_main(tmp_path, monkeypatch, capsys)["dac_word"] == 0xFF8


@pytest.mark.parametrize("pin", ["rrl_en", "dac_code0", "dac_gain1"])
def test_each_pin_lands_on_its_own_bit(pin, tmp_path):
    path = tmp_path / "fn_pins.txt"
    path.write_text(pin_lines(1 << PINS[pin]))
    assert pin_word(read_pins(str(path))) == 1 << PINS[pin]


def test_a_pin_between_the_rails_or_moving_holds_no_level(tmp_path):
    path = tmp_path / "fn_pins.txt"
    path.write_text(pin_lines(CANCEL_WORD).replace("dac_sign 0.001000 0.001000", "dac_sign 0.001000 0.500000"))
    with pytest.raises(MeasureError):
        pin_word(read_pins(str(path)))
    path.write_text(pin_lines(CANCEL_WORD, spread=0.2))
    with pytest.raises(MeasureError):
        pin_word(read_pins(str(path)))


@pytest.mark.parametrize(
    "text",
    [
        pin_lines(CANCEL_WORD).replace("dac_gain0 0.001000 0.001000\n", ""),
        pin_lines(CANCEL_WORD) + "dac_en 0.998 0.998\n",
        pin_lines(CANCEL_WORD) + "dac_code6 0.998 0.998\n",
        pin_lines(CANCEL_WORD).replace("dac_en 0.998000 0.998000", "dac_en nan nan"),
        pin_lines(CANCEL_WORD).replace("dac_en 0.998000 0.998000", "dac_en 0.998"),
        pin_lines(CANCEL_WORD).replace("dac_en 0.998000 0.998000", "dac_en 0.998 0.5"),
        pin_lines(CANCEL_WORD).replace("pin lowest highest\n", ""),
    ],
)
def test_missing_or_garbled_pin_records_fail(tmp_path, text):
    path = tmp_path / "fn_pins.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_pins(str(path))


def test_function_main_refuses_a_missing_record(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.sp").write_text(".param t_measure=1.0m t_stop=2.0m\n")
    with pytest.raises(MeasureError):
        run_main(tmp_path, monkeypatch, capsys)
    write_function_run(tmp_path, 100.0)
    (tmp_path / "fn_pins.txt").unlink()
    with pytest.raises(MeasureError):
        run_main(tmp_path, monkeypatch, capsys)


def test_function_main_fits_the_gain(tmp_path, monkeypatch, capsys):
    write_function_run(tmp_path, 98.5)
    assert run_main(tmp_path, monkeypatch, capsys)["gain_db"] == pytest.approx(20 * math.log10(98.5), abs=1e-3)
    write_function_run(tmp_path, 50.0)
    assert run_main(tmp_path, monkeypatch, capsys)["gain_db"] == pytest.approx(20 * math.log10(50.0), abs=1e-3)


def test_fitted_gain_ignores_an_offset_and_refuses_an_inverted_or_flat_signal():
    t = np.linspace(0.0, 2.0e-3, 20001)
    vsig = 5e-3 * np.sin(2 * math.pi * 1e3 * t)
    out = 98.5 * np.interp(t - 4e-6, t, vsig) + 4e-3
    assert fitted_gain(t, out, vsig, 1.0e-3, 2.0e-3, 4e-6) == pytest.approx(98.5, rel=1e-4)
    assert fitted_gain(t, 2 * out, vsig, 1.0e-3, 2.0e-3, 4e-6) == pytest.approx(197.0, rel=1e-4)
    with pytest.raises(MeasureError):
        fitted_gain(t, -out, vsig, 1.0e-3, 2.0e-3, 4e-6)
    with pytest.raises(MeasureError):
        fitted_gain(t, out, np.zeros_like(t), 1.0e-3, 2.0e-3, 4e-6)
    with pytest.raises(MeasureError):
        fitted_gain(t, out, vsig, 1.0e-3, 1.001e-3, 4e-6)
