import pytest

from measure.results import margin, read_values, table, worst_by_corner
from measure.waveform import MeasureError

GAIN = {"name": "gain", "min": 39.7, "max": 40.3, "unit": "dB"}
OFFSET = {"name": "offset", "max": 15, "unit": "uV"}
MARGIN = {"name": "phase_margin", "min": 55, "unit": "deg"}


def test_worst_of_a_max_row_is_the_largest_in_either_order():
    assert worst_by_corner([("tt", 3.0), ("tt", 9.0)], OFFSET) == {"tt": 9.0}
    assert worst_by_corner([("tt", 9.0), ("tt", 3.0)], OFFSET) == {"tt": 9.0}


def test_worst_of_a_min_row_is_the_smallest_in_either_order():
    assert worst_by_corner([("fast_hot", 80.0), ("fast_hot", 60.0)], MARGIN) == {"fast_hot": 60.0}
    assert worst_by_corner([("fast_hot", 60.0), ("fast_hot", 80.0)], MARGIN) == {"fast_hot": 60.0}


def test_worst_of_a_window_row_is_nearest_either_edge():
    values = [("tt", 39.95), ("tt", 40.25), ("slow_cold", 39.8), ("slow_cold", 40.1)]
    assert worst_by_corner(values, GAIN) == {"tt": 40.25, "slow_cold": 39.8}
    assert margin(40.4, GAIN) == pytest.approx(-0.1)


def test_row_without_limit_is_refused():
    with pytest.raises(MeasureError):
        margin(1.0, {"name": "odd"})


def test_table_names_unrun_corners(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\noffset,tt sample 1,4.5,uV,schematic\noffset,tt sample 2,bad,uV,schematic\n")
    text = table({"offset": OFFSET}, read_values(str(path)))
    assert "| offset | at most 15 uV | 4.5 | not run | not run |" in text


def test_missing_values_file_is_refused(tmp_path):
    with pytest.raises(MeasureError):
        read_values(str(tmp_path / "none.csv"))


def test_corners_outside_the_row_are_named_so(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nsupply_current,tt,181.8,uA,schematic\n")
    spec = {"name": "supply_current", "max": 300, "unit": "uA", "corners": ["tt"]}
    text = table({"supply_current": spec}, read_values(str(path)))
    assert "| 181.8 | not a corner of the row | not a corner of the row |" in text
