import pytest

from measure import dac
from measure.dac import CODES, WORDS, fields, full_scale_error_pct, nominal, nonmonotonic_steps, read_record, word_of, zero_uv
from measure.waveform import MeasureError


def ideal(supply=1.8):
    """The nominal transfer: code/63 of each gain's full scale, signed, nothing with dac_en low."""
    record = {}
    for word in range(WORDS):
        code, gain, sign, enable = fields(word)
        record[word] = nominal(gain, sign, supply) * code / (CODES - 1) if enable else 0.0
    return record


def write(path, supply, record, extra=""):
    rows = "".join(f"{word} {correction:.9e}\n" for word, correction in record.items())
    path.write_text(f"supply {supply}\n" + rows + extra)


def test_nominal_full_scale_follows_gain_and_supply():
    assert nominal(0, 0, 1.8) == pytest.approx(10e-3)
    assert nominal(3, 0, 1.8) == pytest.approx(1.25e-3)
    assert nominal(1, 1, 2.0) == pytest.approx(-10e-3 * 2.0 / 1.8 / 2)


def test_ideal_transfer_meets_every_figure():
    record = ideal()
    assert zero_uv(record) == 0
    assert nonmonotonic_steps(record) == 0
    assert full_scale_error_pct(1.8, record) == pytest.approx(0.0, abs=1e-9)


def test_full_scale_twice_nominal_is_caught():
    record = ideal()
    for code in range(CODES):
        record[word_of(code, 2, 0)] *= 2
    assert full_scale_error_pct(1.8, record) == pytest.approx(100.0)


def test_full_scale_read_at_the_wrong_supply_is_caught():
    # a record at 2.0 V judged as if at 1.6 V reads 25% high
    assert full_scale_error_pct(1.6, ideal(2.0)) == pytest.approx(25.0)


def test_swapped_sign_is_caught():
    record = ideal()
    for code in range(CODES):
        record[word_of(code, 1, 0)], record[word_of(code, 1, 1)] = record[word_of(code, 1, 1)], record[word_of(code, 1, 0)]
    assert full_scale_error_pct(1.8, record) == pytest.approx(-200.0)
    # both transfers now run the wrong way at every step
    assert nonmonotonic_steps(record) == 2 * (CODES - 1)


def test_one_step_backwards_is_caught():
    record = ideal()
    record[word_of(32, 0, 1)] = record[word_of(30, 0, 1)]
    assert nonmonotonic_steps(record) == 1


def test_a_flat_step_counts_as_nonmonotonic():
    record = ideal()
    record[word_of(17, 3, 0)] = record[word_of(16, 3, 0)]
    assert nonmonotonic_steps(record) == 1


@pytest.mark.parametrize("first, second", [(1.5, -1.0), (-1.0, 1.5), (-1.5, 1.0), (1.0, -1.5)])
def test_worst_full_scale_error_in_either_order(first, second):
    record = ideal()
    for code in range(CODES):
        record[word_of(code, 0, 0)] *= 1 + first / 100
        record[word_of(code, 3, 1)] *= 1 + second / 100
    assert full_scale_error_pct(1.8, record) == pytest.approx(first if abs(first) > abs(second) else second)


@pytest.mark.parametrize("first, second", [(3e-6, -1e-6), (-1e-6, 3e-6)])
def test_worst_zero_in_either_order(first, second):
    record = ideal()
    record[word_of(0, 2, 1)] = first
    record[word_of(45, 1, 0, enable=0)] = second
    assert zero_uv(record) == pytest.approx(3.0)


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / "dac.txt", 2.0, ideal(2.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    dac.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["zero_uv"]) == 0
    assert float(printed["nonmonotonic_steps"]) == 0
    assert float(printed["full_scale_error_pct"]) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize(
    "change",
    [
        lambda supply, record, extra: (supply, {word: value for word, value in record.items() if word != 700}, extra),
        lambda supply, record, extra: (supply, record, "700 1e-3\n"),
        lambda supply, record, extra: (supply, record, "1024 1e-3\n"),
        lambda supply, record, extra: (supply, record, "12 nan_value\n"),
        lambda supply, record, extra: (supply, record, "12\n"),
        lambda supply, record, extra: (supply, {**record, 5: float("nan")}, extra),
        lambda supply, record, extra: ("nan", record, extra),
        lambda supply, record, extra: (0, record, extra),
    ],
)
def test_missing_or_garbled_records_fail(tmp_path, change):
    supply, record, extra = change(1.8, ideal(), "")
    write(tmp_path / "dac.txt", supply, record, extra)
    with pytest.raises(MeasureError):
        read_record(str(tmp_path / "dac.txt"))


def test_record_without_supply_line_or_file_fails(tmp_path):
    path = tmp_path / "dac.txt"
    path.write_text("".join(f"{word} 0\n" for word in range(WORDS)))
    with pytest.raises(MeasureError):
        read_record(str(path))
    with pytest.raises(MeasureError):
        read_record(str(tmp_path / "absent.txt"))


def zero_record(first=0.0, second=0.0):
    record = {word: 0.0 for word in dac.ZERO_WORDS}
    record[word_of(0, 3, 1)] = first
    record[word_of(CODES - 1, 1, 0, enable=0)] = second
    return record


def write_zero(path, record, extra=""):
    rows = "".join(f"{word} {correction:.9e}\n" for word, correction in record.items())
    path.write_text("supply 1.8\n" + rows + extra)


def test_zero_words_are_the_ones_that_ask_for_nothing():
    assert len(dac.ZERO_WORDS) == 24
    assert all(fields(word)[0] == 0 or not fields(word)[3] for word in dac.ZERO_WORDS)
    assert {fields(word)[1:3] for word in dac.ZERO_WORDS} == {(gain, sign) for gain in range(4) for sign in range(2)}


@pytest.mark.parametrize("first, second", [(1.5e-6, -0.5e-6), (-0.5e-6, 1.5e-6)])
def test_zero_bench_prints_its_worst_word_in_either_order(tmp_path, monkeypatch, capsys, first, second):
    write_zero(tmp_path / "dac_zero.txt", zero_record(first, second))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    dac.main("zero")
    assert capsys.readouterr().out.strip() == "zero_uv = 1.5"


@pytest.mark.parametrize(
    "change",
    [
        lambda record: ({word: value for word, value in record.items() if word != 512}, ""),
        lambda record: (record, "512 1e-6\n"),
        lambda record: (record, "700 1e-6\n"),
        lambda record: (record, "12 nan\n"),
        lambda record: (record, "12 x\n"),
        lambda record: (record, "12\n"),
        lambda record: ({**record, 0: float("nan")}, ""),
    ],
)
def test_missing_or_garbled_zero_records_fail(tmp_path, change):
    record, extra = change(zero_record())
    write_zero(tmp_path / "dac_zero.txt", record, extra)
    with pytest.raises(MeasureError):
        dac.read_zero_record(str(tmp_path / "dac_zero.txt"))


def test_zero_record_without_supply_line_or_file_fails(tmp_path, monkeypatch):
    path = tmp_path / "dac_zero.txt"
    path.write_text("".join(f"{word} 0\n" for word in dac.ZERO_WORDS))
    with pytest.raises(MeasureError):
        dac.read_zero_record(str(path))
    path.unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        dac.main("zero")
