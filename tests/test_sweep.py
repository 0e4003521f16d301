import pytest

from measure import sweep
from measure.sweep import corner_summary, parse_point, statistics
from measure.waveform import MeasureError

HEADER = "row,where,value,unit,netlist\n"


def values_file(folder, rows):
    spec = folder / "spec"
    spec.mkdir(parents=True, exist_ok=True)
    (spec / "values.csv").write_text(HEADER + "".join(rows))
    return str(spec / "values.csv")


def sample_rows(corner, offsets, ripples):
    rows = []
    for index, (offset, ripple) in enumerate(zip(offsets, ripples), start=1):
        rows.append(f"offset,{corner} sample {index},{offset},uV,schematic\n")
        rows.append(f"ripple,{corner} sample {index},{ripple},uV,schematic\n")
    return rows


def test_statistics_known_answer_in_either_order():
    assert statistics([2.0, 4.0, 9.0]) == pytest.approx((9.0, 5.0, 3.605551), rel=1e-6)
    assert statistics([9.0, 4.0, 2.0]) == pytest.approx((9.0, 5.0, 3.605551), rel=1e-6)
    with pytest.raises(MeasureError):
        statistics([3.0])


def test_corner_summary_keeps_rows_apart(tmp_path):
    path = values_file(tmp_path / "tt", sample_rows("tt", [1.0, 3.0], [0.2, 0.6]))
    summary = corner_summary(path, "tt", 2)
    assert summary["offset"] == pytest.approx((3.0, 2.0, 1.414214), rel=1e-6)
    assert summary["ripple"] == pytest.approx((0.6, 0.4, 0.2828427), rel=1e-6)


def test_missing_samples_or_other_corner_fail(tmp_path):
    path = values_file(tmp_path / "tt", sample_rows("tt", [1.0, 3.0], [0.2, 0.6]))
    with pytest.raises(MeasureError):
        corner_summary(path, "tt", 3)
    with pytest.raises(MeasureError):
        corner_summary(path, "fast_hot", 2)
    path = values_file(tmp_path / "bad", sample_rows("tt", [1.0, "x"], [0.2, 0.6]))
    with pytest.raises(MeasureError):
        corner_summary(path, "tt", 2)


def test_point_names_its_corner_and_count():
    assert parse_point("build/sweep/slow_cold:10") == ("build/sweep/slow_cold", "slow_cold", 10)
    for text in ("build/sweep/tt", "build/sweep/tt:ten", ":4"):
        with pytest.raises(MeasureError):
            parse_point(text)


def test_main_prints_a_line_per_corner(tmp_path, capsys):
    values_file(tmp_path / "tt", sample_rows("tt", [1.0, 3.0], [0.2, 0.6]))
    values_file(tmp_path / "fast_hot", sample_rows("fast_hot", [5.0, 7.0, 6.0], [1.0, 2.0, 3.0]))
    sweep.main([f"{tmp_path / 'tt'}:2", f"{tmp_path / 'fast_hot'}:3"])
    out = capsys.readouterr().out.splitlines()
    assert out[2] == "| tt | 2 | 3 | 2 | 1.41 | 0.6 | 0.4 | 0.283 |"
    assert out[3] == "| fast_hot | 3 | 7 | 6 | 1 | 3 | 2 | 1 |"
