import os

import pytest

from measure import matching
from measure.waveform import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases", "matching")
GROUPS = os.path.join(CASES, "groups.toml")


def case(name):
    return os.path.join(CASES, name)


def figures(name):
    config = matching.load_cell(GROUPS, "demo")
    return matching.matching_figures(matching.read_devices(case(name)), config)


def sides(config=None):
    config = config or matching.load_cell(GROUPS, "demo")
    with open(case("extracted.spice")) as handle:
        pairs = matching.wiring_capacitance(handle.read(), "demo")
    return matching.side_figures(pairs, config)


# geometry
def test_common_centroid_is_zero_everywhere():
    result = figures("centred.txt")
    for name in ("pair_um", "c1_um", "c2_um", "clocks_um", "hold_um"):
        assert result[name] == pytest.approx(0, abs=1e-9)
    assert result["bare_fingers"] == 0


def test_pair_slip_is_two_pitches():
    result = figures("pair_slip.txt")
    assert result["pair_um"] == pytest.approx(4.0)
    assert result["c1_um"] == pytest.approx(0, abs=1e-9)


def test_rows_alike_part_each_phase_but_not_the_phases():
    result = figures("rows_alike.txt")
    assert result["c1_um"] == pytest.approx(6.0)
    assert result["c2_um"] == pytest.approx(2.0)
    assert result["clocks_um"] == pytest.approx(0, abs=1e-9)


def test_hold_capacitor_off_its_mirror_place():
    assert figures("hold_shifted.txt")["hold_um"] == pytest.approx(1.0)


def test_missing_dummy_leaves_one_bare_finger_on_either_side():
    assert figures("no_left_dummy.txt")["bare_fingers"] == 1
    assert figures("no_right_dummy.txt")["bare_fingers"] == 1


def test_finger_on_the_wrong_side_fails():
    with pytest.raises(MeasureError, match="straight_a"):
        figures("side_swapped.txt")


def test_neighbour_of_another_length_leaves_the_finger_bare():
    devices = matching.parse_devices(
        "mos nfet_01v8_lvt 3.5 0.15 0 0 0.15 3.5 c1 inp gate_a\n"
        "mos nfet_01v8_lvt 3.5 0.15 0.5 0 0.65 3.5 vss vss vss\n"
        "mos nfet_01v8_lvt 3.5 1 -1.5 0 -0.5 3.5 vss vss vss\n"
    )
    assert matching.bare_fingers(devices, devices[:1], 1.5) == 1
    assert matching.bare_fingers(devices, devices[:1], 0.2) == 1


# wiring capacitance
def test_sides_of_the_typed_in_extraction():
    result = sides()
    assert result["gate_a_ff"] == pytest.approx(61)
    assert result["gate_b_ff"] == pytest.approx(60)
    assert result["gate_pct"] == pytest.approx(100 / 60.5)
    assert result["c1_gate_a_ff"] == pytest.approx(1)
    assert result["c1_gate_b_ff"] == pytest.approx(2)
    assert result["c1_gate_pct"] == pytest.approx(100 / 1.5)
    assert result["drain_pct"] == pytest.approx(0, abs=1e-9)


def test_difference_is_the_same_in_both_orders():
    config = matching.load_cell(GROUPS, "demo")
    swapped = dict(config, sides=[dict(side, a=side["b"], b=side["a"]) for side in config["sides"]])
    forward, backward = sides(config), sides(swapped)
    assert backward["gate_pct"] == pytest.approx(forward["gate_pct"])
    assert backward["gate_a_ff"] == pytest.approx(forward["gate_b_ff"])
    assert matching.difference_pct(2.0, 1.0) == pytest.approx(matching.difference_pct(1.0, 2.0))


def test_schematic_in_place_of_the_extraction_fails():
    with open(case("schematic.spice")) as handle:
        with pytest.raises(MeasureError, match="not the extracted cell"):
            matching.wiring_capacitance(handle.read(), "demo")


def test_net_without_capacitance_fails():
    pairs = {frozenset(("gate_a", "vss")): 1e-15}
    with pytest.raises(MeasureError, match="gate_b"):
        matching.side_capacitance(pairs, ["gate_b"])


# inputs
def test_garbled_device_list_fails():
    with pytest.raises(MeasureError, match="line 3"):
        matching.read_devices(case("garbled.txt"))


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        matching.read_devices(str(tmp_path / "none.txt"))
    with pytest.raises(MeasureError):
        matching.load_cell(str(tmp_path / "none.toml"), "demo")
    with pytest.raises(MeasureError):
        matching.layout_devices(str(tmp_path / "none.gds"), "demo")


def test_empty_list_and_unknown_cell_fail(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("# nothing\n")
    with pytest.raises(MeasureError, match="no device"):
        matching.read_devices(str(empty))
    with pytest.raises(MeasureError, match="no cell"):
        matching.load_cell(GROUPS, "output_stage")


def test_not_a_number_fails():
    with pytest.raises(MeasureError):
        matching.parse_devices("mos nfet_01v8_lvt nan 1 0 0 1 10 vss vss vss\n")


# GDS reader
def write_gds(path):
    """Two nfet fingers in one diffusion, the second under lvtn, and a MIM capacitor, each net labelled."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("demo")

    def box(layer, x0, y0, x1, y1):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))

    def label(layer, text, x, y):
        cell.shapes(layout.layer(*layer)).insert(db.DText(text, x, y))

    box((65, 20), 0, 0, 3, 2)
    box((66, 20), 1.0, -0.2, 1.15, 2.6)
    box((66, 20), 2.0, -0.2, 2.15, 2.6)
    box((125, 44), 1.8, -0.5, 2.4, 2.5)
    for x, net in ((0.5, "outp"), (1.575, "tail"), (2.575, "outn")):
        box((66, 44), x - 0.085, 0.915, x + 0.085, 1.085)
        box((67, 20), x - 0.15, 0.8, x + 0.15, 1.2)
        label((67, 5), net, x, 1.0)
    for x, net in ((1.075, "gate_a"), (2.075, "gate_b")):
        box((66, 44), x - 0.06, 2.35, x + 0.06, 2.52)
        box((67, 20), x - 0.1, 2.3, x + 0.1, 2.6)
        label((67, 5), net, x, 2.45)
    box((70, 20), 10, 0, 16, 6)
    box((89, 44), 11, 1, 15, 5)
    box((70, 44), 12.8, 2.8, 13.2, 3.2)
    box((71, 20), 12, 2, 14, 4)
    label((71, 5), "gate_a", 13, 3)
    label((70, 5), "vss", 10.5, 0.5)
    layout.write(str(path))


def test_gds_reader_finds_fingers_models_and_nets(tmp_path):
    gds = tmp_path / "demo.gds"
    write_gds(gds)
    devices = sorted(matching.layout_devices(str(gds), "demo"), key=lambda device: device.box[0])
    assert [(device.kind, device.model, device.gate, sorted(device.nets)) for device in devices] == [
        ("mos", "nfet_01v8", "gate_a", ["outp", "tail"]),
        ("mos", "nfet_01v8_lvt", "gate_b", ["outn", "tail"]),
        ("cap", "cap_mim_m3_1", "-", ["gate_a", "vss"]),
    ]
    assert devices[0].width == pytest.approx(2.0)
    assert devices[0].length == pytest.approx(0.15)
    assert devices[1].box == pytest.approx((2.0, 0.0, 2.15, 2.0))
    assert devices[2].box == pytest.approx((11, 1, 15, 5))
