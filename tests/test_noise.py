import math

import pytest

from measure import noise
from measure.noise import (
    bridge_density,
    gated_devices,
    noise_figures,
    read_row,
    switch_density,
    switch_pattern,
    thermal_floor,
)
from measure.waveform import MeasureError

SWITCH = "onoise.m.xdut.xcore.xgm1.xstraight_1.msky130_fd_pr__nfet_01v8_lvt"
PAIR = "onoise.m.xdut.xcore.xgm1.xpair1.msky130_fd_pr__nfet_01v8_lvt"
RESISTOR = "onoise_r.xdut.xcore.xfb.xr1_p.xunit1.rbody"
PATTERN = r"[.]xgm[12][.]x(straight|cross)_"


def device_list(gain=100.0):
    """A whole-circuit list at 1 kHz: a switch of 3 nV thermal, a pair of 4 nV thermal and 30 nV flicker,
    and a resistor of 12 nV, all referred to the input by gain."""
    terms = {
        SWITCH: (3e-9 * gain, 1e-9 * gain),
        PAIR: (4e-9 * gain, 30e-9 * gain),
    }
    devices = {}
    for name, (thermal, flicker) in terms.items():
        devices[name] = math.hypot(thermal, flicker)
        devices[name + ".1overf"] = flicker
        devices[name + ".id"] = thermal
    devices[RESISTOR] = 12e-9 * gain
    devices[RESISTOR + "_thermal"] = 12e-9 * gain
    devices[RESISTOR + "_1overf"] = 0.0
    devices["onoise_rload"] = 0.0
    output = math.sqrt(sum(devices[name] ** 2 for name in (SWITCH, PAIR, RESISTOR)))
    devices["onoise_spectrum"] = output
    devices["inoise_spectrum"] = output / gain
    return devices


def test_floor_is_the_thermal_part_of_every_device():
    # 3, 4 and 12 nV add up to 13 nV, whatever the 30 nV of flicker beside them
    assert thermal_floor(device_list()) / 100 == pytest.approx(13e-9, rel=1e-9)


def test_figure_is_one_point_two_times_the_floor():
    figures = noise_figures(device_list(gain=50.0), PATTERN, 300.0)
    assert figures["floor_nv"] == pytest.approx(13.0, rel=1e-9)
    assert figures["noise_nv"] == pytest.approx(15.6, rel=1e-9)
    assert figures["at_1k_nv"] == pytest.approx(math.sqrt(13**2 + 30**2 + 1), rel=1e-9)


def test_switch_share_is_the_switches_power_over_the_floor():
    figures = noise_figures(device_list(), PATTERN, 300.0)
    assert figures["switches_nv"] == pytest.approx(3.0, rel=1e-9)
    assert figures["switch_devices"] == 1
    assert figures["switch_share_pct"] == pytest.approx(100 * 9 / 169, rel=1e-9)


def test_list_that_does_not_add_up_is_refused():
    devices = device_list()
    del devices[RESISTOR]
    with pytest.raises(MeasureError):
        thermal_floor(devices)
    devices = device_list()
    devices["onoise_spectrum"] *= 2
    with pytest.raises(MeasureError):
        thermal_floor(devices)


def test_list_without_flicker_terms_or_totals_is_refused():
    devices = {name: value for name, value in device_list().items() if not name.endswith("1overf")}
    with pytest.raises(MeasureError):
        thermal_floor(devices)
    devices = device_list()
    del devices["inoise_spectrum"]
    with pytest.raises(MeasureError):
        noise_figures(devices, PATTERN, 300.0)


def test_switch_density_refuses_a_pattern_matching_nothing():
    with pytest.raises(MeasureError):
        switch_density(device_list(), r"\.xgm3\.")


def test_bridge_density_at_room_and_hot():
    assert bridge_density(300.0) == pytest.approx(9.10e-9, rel=1e-3)
    assert bridge_density(398.15) / bridge_density(300.0) == pytest.approx(math.sqrt(398.15 / 300.0))


def test_read_row(tmp_path):
    path = tmp_path / "row.txt"
    path.write_text(" frequency frequency inoise_spectrum onoise_spectrum\n 1e3 1e3 2e-8 2e-6\n")
    assert read_row(str(path))["onoise_spectrum"] == pytest.approx(2e-6)
    path.write_text(" frequency inoise_spectrum\n 1e3 2e-8\n 2e3 2e-8\n")
    with pytest.raises(MeasureError):
        read_row(str(path))
    path.write_text(" frequency inoise_spectrum\n 1e3 abc\n")
    with pytest.raises(MeasureError):
        read_row(str(path))


def test_main_reads_the_run(tmp_path, monkeypatch, capsys):
    devices = device_list()
    names = list(devices)
    (tmp_path / "noise_devices.txt").write_text(
        " frequency " + " ".join(names) + "\n 1e3 " + " ".join(f"{devices[name]:.12e}" for name in names) + "\n"
    )
    (tmp_path / "run.sp").write_text(".temp 125\n")
    (tmp_path / "cells.spice").write_text(SCHEMATIC)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    noise.main(["--cell", "transconductor", "--gates", "c1,c2", "--instances", "[.]xgm[12][.]"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["noise_nv"]) == pytest.approx(15.6, rel=1e-6)
    assert float(figures["bridge_nv"]) == pytest.approx(bridge_density(398.15) * 1e9, rel=1e-5)


# switches found by their gate nets

SCHEMATIC = """* chopped LVT input transconductor
.subckt transconductor inp inn outp outn c1 c2 nbias vss
xstraight_1 inp c1 gate_a vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15
xcross_1 inn c2 gate_a vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15
xhold_a gate_a vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xpair1 outp gate_a tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=4
.ends
.subckt folded_cascode fp fn op on d db ctl pcas ncas nbias vdd vss
xstraight_a branch_a d op vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends
"""

EXTRACTED = """* transconductor, extracted by Magic
.subckt transconductor inp inn outp outn c1 c2 nbias vss
X0 inn c2 gate_a vss sky130_fd_pr__nfet_01v8_lvt ad=2.17 pd=14.62 as=1.155 ps=7.33 w=7 l=0.15
X1 tail nbias vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=4
X12 outn gate_b tail vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=1
X24 gate_b vss sky130_fd_pr__cap_mim_m3_1 l=16 w=16
X32 inp c1 gate_a vss sky130_fd_pr__nfet_01v8_lvt ad=2.17 pd=14.62 as=1.155 ps=7.33 w=7 l=0.15
.ends
"""


def test_gated_devices_finds_the_switches_in_schematic_and_extraction():
    assert gated_devices(SCHEMATIC, "transconductor", ["c1", "c2"]) == ["xstraight_1", "xcross_1"]
    assert gated_devices(EXTRACTED, "transconductor", ["c1", "c2"]) == ["x0", "x32"]
    # one clock alone, and a gate net of another cell with the same device name, are kept apart
    assert gated_devices(SCHEMATIC, "transconductor", ["c2"]) == ["xcross_1"]
    assert gated_devices(SCHEMATIC, "folded_cascode", ["d"]) == ["xstraight_a"]


def test_switch_pattern_matches_the_switches_and_nothing_else():
    pattern = switch_pattern(SCHEMATIC, "transconductor", ["c1", "c2"], "[.]xgm[12][.]")
    _, count = switch_density(device_list(), pattern)
    assert count == 1
    extracted = switch_pattern(EXTRACTED, "transconductor", ["c1", "c2"], "[.]xgm[12][.]")
    assert switch_density({"onoise.m.xdut.xcore.xgm2.x32.msky130_fd_pr__nfet_01v8_lvt": 1.0}, extracted)[1] == 1
    with pytest.raises(MeasureError):
        # x3 is no switch, and x320 is not x32
        switch_density({"onoise.m.xdut.xcore.xgm2.x320.msky130_fd_pr__nfet_01v8_lvt": 1.0}, extracted)


def test_gated_devices_refuses_a_missing_cell_or_no_switch():
    with pytest.raises(MeasureError):
        gated_devices(SCHEMATIC, "nocell", ["c1"])
    with pytest.raises(MeasureError):
        gated_devices(SCHEMATIC, "transconductor", ["ph1"])


def test_main_refuses_a_run_without_its_netlist(tmp_path, monkeypatch):
    devices = device_list()
    names = list(devices)
    (tmp_path / "noise_devices.txt").write_text(
        " frequency " + " ".join(names) + "\n 1e3 " + " ".join(f"{devices[name]:.12e}" for name in names) + "\n"
    )
    (tmp_path / "run.sp").write_text(".temp 125\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        noise.main(["--cell", "transconductor", "--gates", "c1,c2", "--instances", "[.]xgm[12][.]"])


def write_sweep(path, rows):
    names = list(rows[0][1])
    lines = [" ".join(["frequency"] + names)]
    lines += [" ".join([f"{frequency:.6e}"] + [f"{devices[name]:.9e}" for name in names]) for frequency, devices in rows]
    path.write_text("\n".join(lines) + "\n")


def test_input_noise_refers_each_point_by_its_own_gain(tmp_path):
    path = tmp_path / "noise_spectrum.txt"
    write_sweep(path, [(10.0, device_list(gain=100.0)), (1e5, device_list(gain=50.0))])
    frequency, total, thermal = noise.input_noise(str(path))
    assert list(frequency) == pytest.approx([10.0, 1e5])
    floor = math.sqrt(3e-9**2 + 4e-9**2 + 12e-9**2)
    assert thermal == pytest.approx([floor, floor], rel=1e-6)
    assert total[0] == pytest.approx(math.sqrt(floor**2 + (30e-9) ** 2 + (1e-9) ** 2), rel=1e-6)


def test_input_noise_refuses_a_sweep_without_the_input_spectrum(tmp_path):
    path = tmp_path / "noise_spectrum.txt"
    devices = device_list()
    del devices["inoise_spectrum"]
    write_sweep(path, [(10.0, devices), (100.0, devices)])
    with pytest.raises(MeasureError):
        noise.input_noise(str(path))
    with pytest.raises(MeasureError):
        noise.input_noise(str(tmp_path / "missing.txt"))
