import pytest

from measure.results import (
    drawn_cells,
    extracted_cells,
    margin,
    read_limits,
    read_values,
    row_source,
    run_folder,
    table,
    worst_by_corner,
    worst_ripple_sample,
)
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


def test_table_names_unrun_corners_and_the_netlist(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\noffset,tt sample 1,4.5,uV,schematic\noffset,tt sample 2,6.5,uV,schematic\n")
    text = table({"offset": OFFSET}, read_values(str(path)))
    assert "| offset | at most 15 uV | 6.5 | not run | not run | not run | not run | not run | schematic |" in text


def test_mixed_netlists_are_both_named(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\noffset,tt,4.5,uV,extracted\noffset,fast_hot,6.5,uV,schematic\n")
    text = table({"offset": OFFSET}, read_values(str(path)))
    assert text.endswith("| offset | at most 15 uV | 4.5 | not run | 6.5 | not run | not run | not run | extracted, schematic |")


def test_row_without_values_is_not_run():
    text = table({"offset": OFFSET}, {})
    assert text.endswith("| offset | at most 15 uV | not run | not run | not run | not run | not run | not run | not run |")


@pytest.mark.parametrize(
    "line",
    [
        "offset,tt sample 2,bad,uV,schematic",
        "offset,tt sample 2,,uV,schematic",
        "offset,tt sample 2,nan,uV,schematic",
        "offset,tt sample 2,4.5,uV,",
        "offset,,4.5,uV,schematic",
        "offset,tt sample 2,4.5",
    ],
)
def test_garbled_value_or_netlist_fails(tmp_path, line):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\noffset,tt sample 1,4.5,uV,schematic\n" + line + "\n")
    with pytest.raises(MeasureError):
        read_values(str(path))


def test_values_file_without_netlist_column_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit\noffset,tt,4.5,uV\n")
    with pytest.raises(MeasureError):
        read_values(str(path))


def test_missing_values_file_is_refused(tmp_path):
    with pytest.raises(MeasureError):
        read_values(str(tmp_path / "none.csv"))


def test_corners_outside_the_row_are_named_so(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nsupply_current,tt,181.8,uA,schematic\n")
    spec = {"name": "supply_current", "max": 300, "unit": "uA", "corners": ["tt"]}
    text = table({"supply_current": spec}, read_values(str(path)))
    assert "| 181.8 | not a corner of the row | not a corner of the row | not a corner of the row | not a corner of the row | not a corner of the row | schematic |" in text


def test_limits_follow_the_include(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "locked.toml").write_text('[[spec]]\nname = "offset"\nmax = 15\n')
    (tmp_path / "config.toml").write_text('include = "locked.toml"\n\n[[spec]]\nname = "out_cm"\nmin = -15\nmax = 15\n')
    assert list(read_limits("config.toml")) == ["offset", "out_cm"]
    (tmp_path / "twice.toml").write_text('include = "locked.toml"\n\n[[spec]]\nname = "offset"\nmax = 5\n')
    with pytest.raises(MeasureError):
        read_limits("twice.toml")
    with pytest.raises(MeasureError):
        read_limits("none.toml")


def write_ripple(path, values):
    lines = ["row,where,value,unit,netlist"] + [f"ripple,{where},{value},uV,schematic" for where, value in values]
    path.write_text("\n".join(lines) + "\n")


def test_worst_ripple_sample_is_the_largest_in_either_order(tmp_path):
    path = tmp_path / "values.csv"
    write_ripple(path, [("tt sample 2", 3.1), ("fast_hot sample 6", 4.2)])
    assert worst_ripple_sample(str(path)) == "fast_hot_sample_6"
    write_ripple(path, [("fast_hot sample 6", 4.2), ("tt sample 2", 3.1)])
    assert worst_ripple_sample(str(path)) == "fast_hot_sample_6"


def test_worst_ripple_sample_refuses_no_sample_or_no_number(tmp_path):
    path = tmp_path / "values.csv"
    write_ripple(path, [("tt", 3.1)])
    with pytest.raises(MeasureError):
        worst_ripple_sample(str(path))
    write_ripple(path, [("tt sample 1", "x")])
    with pytest.raises(MeasureError):
        worst_ripple_sample(str(path))
    path.write_text("row,where,value,unit,netlist\ngain,tt sample 1,40,dB,schematic\n")
    with pytest.raises(MeasureError):
        worst_ripple_sample(str(path))
    with pytest.raises(MeasureError):
        worst_ripple_sample(str(tmp_path / "missing.csv"))


EXTRACTED = "* The cells of bench chop\n* transconductor, extracted by Magic\n.subckt transconductor a b\n.ends\n* bias\n.subckt bias a\n.ends\n"
SCHEMATIC = "* The cells of bench chop\n* transconductor\n.subckt transconductor a b\n.ends\n"
CHOP_OFFSET = {"name": "offset", "figure": "chop.offset_uv", "max": 15}


def write_run(spec_dir, bench, folder, text):
    path = spec_dir / bench / folder
    path.mkdir(parents=True)
    (path / "cells.spice").write_text(text)


def test_run_folder_follows_the_place_of_a_value():
    assert run_folder("spec", "chop", "fast_hot vdd=1.6 sample 3") == "spec/chop/fast_hot_vdd_1.6_sample_3"
    assert run_folder("spec", "chop", "tt") == "spec/chop/tt"


def test_source_names_the_extracted_cells_of_every_run(tmp_path):
    write_run(tmp_path, "chop", "tt_sample_1", EXTRACTED)
    write_run(tmp_path, "chop", "fast_hot_sample_2", EXTRACTED)
    values = [("tt", 1.0, "schematic", "tt sample 1"), ("fast_hot", 2.0, "schematic", "fast_hot sample 2")]
    assert extracted_cells(tmp_path / "chop" / "tt_sample_1") == {"transconductor"}
    assert row_source(CHOP_OFFSET, values, tmp_path, {"transconductor"}) == "schematic, extracted transconductor"
    model = {"name": "model_ripple", "figure": "model.ripple_error_pct", "max": 20}
    write_run(tmp_path, "model", "tt_sample_1", EXTRACTED)
    assert row_source(model, values[:1], tmp_path, {"transconductor"}) == "model on the schematic, extracted transconductor"


@pytest.mark.parametrize("order", [0, 1])
def test_a_run_that_is_not_drawn_as_configured_is_refused_in_either_order(tmp_path, order):
    write_run(tmp_path, "chop", "tt_sample_1", EXTRACTED)
    write_run(tmp_path, "chop", "tt_sample_2", SCHEMATIC)
    values = [("tt", 1.0, "schematic", "tt sample 1"), ("tt", 2.0, "schematic", "tt sample 2")]
    with pytest.raises(MeasureError):
        row_source(CHOP_OFFSET, values if order else values[::-1], tmp_path, {"transconductor"})


def test_a_missing_or_empty_run_netlist_is_refused(tmp_path):
    values = [("tt", 1.0, "schematic", "tt sample 1")]
    with pytest.raises(MeasureError):
        row_source(CHOP_OFFSET, values, tmp_path, {"transconductor"})
    write_run(tmp_path, "chop", "tt_sample_1", "* nothing here\n")
    with pytest.raises(MeasureError):
        row_source(CHOP_OFFSET, values, tmp_path, {"transconductor"})


BLOCKS = "* The cells of bench integrator\n* bias\n.subckt bias a\n* transconductor\nr1 a 0 1k\n.ends\n* ripple_loop\n.subckt ripple_loop a\n.ends\n"


def test_a_bench_without_the_drawn_cell_is_schematic_alone(tmp_path):
    integrator = {"name": "integrator_gain", "figure": "integrator.gain_db", "min": 72}
    write_run(tmp_path, "integrator", "tt_sample_1", BLOCKS)
    values = [("tt", 80.0, "schematic", "tt sample 1")]
    # a one-word comment inside a body is no cell heading
    assert row_source(integrator, values, tmp_path, {"transconductor"}) == "schematic"
    # the same row with one run that draws the transconductor is refused, in either order
    write_run(tmp_path, "integrator", "tt_sample_2", EXTRACTED)
    both = values + [("tt", 81.0, "schematic", "tt sample 2")]
    for order in (both, both[::-1]):
        with pytest.raises(MeasureError):
            row_source(integrator, order, tmp_path, {"transconductor"})


def test_configured_runs_and_mixed_netlists(tmp_path):
    logic = {"name": "logic_bench", "figure": "rtl.failures", "max": 0}
    assert row_source(logic, [("tt", 0.0, "configured", "tt")], tmp_path, set()) == "configured"
    with pytest.raises(MeasureError):
        row_source(logic, [("tt", 0.0, "configured", "tt"), ("tt", 0.0, "schematic", "tt")], tmp_path, set())


def test_drawn_cells_of_a_configuration(tmp_path):
    path = tmp_path / "novrip.toml"
    path.write_text('[library]\ncells = ["a", "b"]\n\n[[cell]]\nname = "a"\nlayout = "a.gds"\n')
    assert drawn_cells(str(path)) == {"a"}
    path.write_text('[library]\ncells = ["a", "b"]\nlayout = "build/{cell}.gds"\n')
    assert drawn_cells(str(path)) == {"a", "b"}
    with pytest.raises(MeasureError):
        drawn_cells(str(tmp_path / "none.toml"))
