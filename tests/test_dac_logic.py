import pytest

from measure.dac_logic import WORDS, expected_legs, judge, read_record
from measure.waveform import MeasureError

ENABLE = 1 << 9
SIGN = 1 << 8


def word(code, gain=0, sign=0, enable=1):
    return code | gain << 6 | sign << 8 | enable << 9


def test_full_code_at_full_scale():
    # 63 * 2^3 = 504: legs 1 to 6 on, 7 to 9 off; leg 0 high and the termination low for sign 0
    p_side = expected_legs(word(63))[:11]
    assert p_side == [1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0]


def test_lowest_full_scale_puts_code_1_on_the_last_leg():
    assert expected_legs(word(1, gain=3))[:11] == [1, 0, 0, 0, 0, 0, 0, 0, 0, 1, 0]


def test_gain_1_halves_the_full_scale():
    # 1 * 2^2 = 4: leg 7
    assert expected_legs(word(1, gain=1))[:11] == [1, 0, 0, 0, 0, 0, 0, 1, 0, 0, 0]


def test_sign_inverts_every_p_leg():
    plain = expected_legs(word(1))[:11]
    signed = expected_legs(word(1, sign=1))[:11]
    assert signed == [1 - level for level in plain]


def test_enable_low_gives_zero_magnitude():
    assert expected_legs(word(63, enable=0)) == expected_legs(word(0))


def test_n_side_is_the_complement():
    legs = expected_legs(word(37, gain=2, sign=1))
    assert legs[11:] == [1 - level for level in legs[:11]]


def ideal(supply=1.8, high=1.0, low=0.0):
    return {w: [supply * (high if level else low) for level in expected_legs(w)] for w in range(WORDS)}


def test_ideal_record_has_no_wrong_leg():
    assert judge(1.8, ideal()) == (0, 0.0)


def test_swapped_legs_are_caught():
    record = ideal()
    for levels in record.values():
        levels[1], levels[2] = levels[2], levels[1]
    wrong, _ = judge(1.8, record)
    # legs 1 and 2 differ in half of the enabled words that reach them
    assert wrong > 100


def test_inverted_sign_is_caught():
    record = {w: levels for w, levels in ideal().items()}
    flipped = {w: record[w ^ SIGN] for w in record}
    wrong, _ = judge(1.8, flipped)
    assert wrong > 1000


def test_weak_high_level_is_counted_by_distance():
    record = ideal()
    record[5][0] = 0.95 * 1.8  # 5% low: right, worst 5%
    assert judge(1.8, record) == (0, pytest.approx(5.0))
    record[7][0] = 0.85 * 1.8  # 15% low: wrong, worst 15%
    assert judge(1.8, record) == (1, pytest.approx(15.0))


def test_worst_level_is_the_largest_in_either_order():
    first = ideal()
    first[3][0] = 0.97 * 1.8
    first[600][11] = 0.04 * 1.8  # leg n0 of a sign-0 word is low: 4% up
    second = ideal()
    second[3][0] = 0.96 * 1.8
    second[600][11] = 0.02 * 1.8
    assert judge(1.8, first)[1] == pytest.approx(4.0)
    assert judge(1.8, second)[1] == pytest.approx(4.0)


def write(path, record, supply="1.8"):
    lines = [f"supply {supply}"] + [f"{w} " + " ".join(f"{v:g}" for v in levels) for w, levels in record.items()]
    path.write_text("\n".join(lines) + "\n")


def test_record_round_trip(tmp_path):
    write(tmp_path / "r.txt", ideal())
    supply, record = read_record(tmp_path / "r.txt")
    assert supply == 1.8 and judge(supply, record) == (0, 0.0)


def test_missing_word_fails(tmp_path):
    record = ideal()
    del record[1023]
    write(tmp_path / "r.txt", record)
    with pytest.raises(MeasureError):
        read_record(tmp_path / "r.txt")


def test_garbled_line_fails(tmp_path):
    write(tmp_path / "r.txt", ideal())
    text = (tmp_path / "r.txt").read_text().replace("\n12 ", "\n12 nan? ", 1)
    (tmp_path / "r.txt").write_text(text)
    with pytest.raises(MeasureError):
        read_record(tmp_path / "r.txt")


def test_nan_level_fails(tmp_path):
    record = ideal()
    record[5] = [float("nan")] + record[5][1:]
    write(tmp_path / "r.txt", record)
    with pytest.raises(MeasureError):
        read_record(tmp_path / "r.txt")


def test_missing_supply_fails(tmp_path):
    write(tmp_path / "r.txt", ideal(), supply="")
    with pytest.raises(MeasureError):
        read_record(tmp_path / "r.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_record(tmp_path / "none.txt")
