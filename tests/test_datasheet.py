import pytest

from measure.datasheet import BEGIN, END, characteristics, replace_block
from measure.waveform import MeasureError

OFFSET = {"name": "offset", "max": 15, "unit": "uV"}
OFFSET_LOW = {"name": "offset_low", "max": 15, "unit": "uV"}
GAIN = {"name": "gain", "min": 39.7, "max": 40.3, "unit": "dB"}
ENTRY = (("Offset", ("offset", "offset_low"), "all corners", "uV", "circuit"),)


def netlist_field(spec, row_values):
    return ", ".join(sorted({netlist for _, _, netlist, *_ in row_values}))


def test_min_typical_max_gather_every_row_and_corner():
    values = {
        "offset": [("tt", 2.0, "schematic"), ("tt", 4.0, "schematic"), ("slow_cold", 9.0, "schematic")],
        "offset_low": [("fast_hot", 0.5, "schematic")],
    }
    text = characteristics({"offset": OFFSET, "offset_low": OFFSET_LOW}, values, netlist_field, ENTRY)
    assert "| Offset | all corners | 0.5 | 3 | 9 | uV | ≤ 15 | schematic |" in text


def test_typical_is_left_empty_without_a_tt_value():
    values = {"offset": [("slow_cold", 9.0, "schematic")], "offset_low": [("fast_hot", 0.5, "schematic")]}
    text = characteristics({"offset": OFFSET, "offset_low": OFFSET_LOW}, values, netlist_field, ENTRY)
    assert "| Offset | all corners | 0.5 |  | 9 |" in text


def test_window_limit_and_unrun_or_unknown_rows():
    entry = (("Gain", ("gain",), "tt", "dB", "circuit"),)
    text = characteristics({"gain": GAIN}, {"gain": [("tt", 40.0, "schematic")]}, netlist_field, entry)
    assert "| 39.7 to 40.3 |" in text
    with pytest.raises(MeasureError):
        characteristics({"gain": GAIN}, {}, netlist_field, entry)
    with pytest.raises(MeasureError):
        characteristics({}, {"gain": [("tt", 40.0, "schematic")]}, netlist_field, entry)


def test_rows_with_different_limits_cannot_share_a_line():
    values = {"offset": [("tt", 2.0, "schematic")], "offset_low": [("tt", 2.0, "schematic")]}
    with pytest.raises(MeasureError):
        characteristics({"offset": OFFSET, "offset_low": dict(OFFSET_LOW, max=5)}, values, netlist_field, ENTRY)


def test_block_goes_between_the_markers_and_nowhere_else():
    text = f"head\n{BEGIN}\nold table\n{END}\ntail\n"
    result = replace_block(text, "new table", "run X")
    assert result.startswith("head\n") and result.endswith(f"{END}\ntail\n")
    assert "new table" in result and "old table" not in result and "run X" in result
    with pytest.raises(MeasureError):
        replace_block("no markers\n", "new table", "run X")
    with pytest.raises(MeasureError):
        replace_block(f"{END}\n{BEGIN}\n", "new table", "run X")


@pytest.mark.parametrize(
    "kind, source, accepted",
    [
        ("circuit", "schematic, extracted transconductor", True),
        ("circuit", "model on the schematic, extracted transconductor", False),
        ("circuit", "configured", False),
        ("model", "model on the schematic, extracted transconductor", True),
        ("model", "schematic, extracted transconductor", False),
        ("RTL, Icarus", "configured", True),
        ("RTL, Icarus", "schematic", False),
    ],
)
def test_from_column_is_the_runs_and_must_fit_the_entry(kind, source, accepted):
    entry = (("Gain", ("gain",), "tt", "dB", kind),)
    values = {"gain": [("tt", 40.0, "schematic", "tt")]}
    if accepted:
        text = characteristics({"gain": GAIN}, values, lambda spec, row_values: source, entry)
        assert text.endswith(f"| {kind if kind == 'RTL, Icarus' else source} |")
    else:
        with pytest.raises(MeasureError):
            characteristics({"gain": GAIN}, values, lambda spec, row_values: source, entry)


def test_rows_of_one_entry_from_different_netlists_are_refused():
    values = {"offset": [("tt", 2.0, "schematic", "tt")], "offset_low": [("tt", 2.0, "schematic", "fast_hot")]}
    sources = {"offset": "schematic, extracted transconductor", "offset_low": "schematic"}
    with pytest.raises(MeasureError):
        characteristics({"offset": OFFSET, "offset_low": OFFSET_LOW}, values, lambda spec, _: sources[spec["name"]], ENTRY)
