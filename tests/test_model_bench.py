import math

import numpy as np
import pytest

from measure.waveform import MeasureError
from model import bench

NETLIST = """* cells
.subckt ripple_loop outp outn fp fn d db rrl_en bias_ok nbias vdd vss
xsense_p outp sense_p sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xsense_n outn sense_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xintegrate_p int_p sum_n sky130_fd_pr__cap_mim_m3_1 w=71 l=71
xintegrate_n int_n sum_p sky130_fd_pr__cap_mim_m3_1 w=71 l=71
xchop_pp_n sense_p d sum_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
cw_sense_p sense_p vss 10f
.ends
"""

# the same cell as an extraction gives it: devices renamed, parasitics added between the same nets
EXTRACTED = """* cells
.subckt ripple_loop outp outn fp fn d db rrl_en bias_ok nbias vdd vss
X0 outp sense_p sky130_fd_pr__cap_mim_m3_1 w=22 l=22
X1 sense_n outn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
X2 int_p sum_n sky130_fd_pr__cap_mim_m3_1 w=71 l=71
X3 int_n sum_p sky130_fd_pr__cap_mim_m3_1 w=71 l=71
C0 sense_p outp 12.5f
C1 int_p sum_n 3.1f
C2 sense_p vss 40f
.ends
"""


def chop_text():
    with open(bench.CHOP_DECK) as handle:
        return handle.read()


def test_ripple_deck_holds_the_loop_and_cuts_the_schedule():
    deck = bench.ripple_deck(chop_text())
    instance = [line for line in deck.splitlines() if line.startswith("xdut ")][0].split()
    assert instance[bench.RRL_EN_FIELD] == "0"
    assert instance[bench.RRL_EN_FIELD - 1] == "ph2"
    assert ".param t_final=0.1m t_step=0.2m t_step_end=0.22m t_gain=0.24m t_stop=0.3m" in deck
    assert deck.count("t_stop=") == 1
    assert ".tran 20n {t_stop} 0 500n" in deck


def test_ripple_deck_refuses_a_changed_chop_deck():
    with pytest.raises(MeasureError):
        bench.ripple_deck(chop_text().replace(".param t_final", ".param t_begin"))
    with pytest.raises(MeasureError):
        bench.ripple_deck(chop_text().replace("ph1 ph2 vdd 0", "ph1 ph2 0 0"))
    with pytest.raises(MeasureError):
        bench.ripple_deck(chop_text().replace(".tran 20n {t_stop}", ".tran 20n 1.6m"))


def test_running_deck_stops_at_the_step_and_saves_the_summing_nodes():
    deck = bench.running_deck(chop_text())
    instance = [line for line in deck.splitlines() if line.startswith("xdut ")][0].split()
    assert instance[bench.RRL_EN_FIELD] == "vdd"
    assert ".param t_final=1.2m t_step=1.4m t_step_end=1.45m t_gain=1.5m t_stop=1.4m" in deck
    assert ".tran 20n {t_stop} 0 500n" in deck
    assert "v(xdut.xcore.xrrl.sum_p) v(xdut.xcore.xrrl.sum_n)" in deck
    assert "wrdata running.txt vod summing" in deck
    with pytest.raises(MeasureError):
        bench.running_deck(chop_text().replace("save ", "* save "))
    with pytest.raises(MeasureError):
        bench.running_deck(chop_text().replace("t_step=1.4m", "t_begin=1.4m"))


def test_running_window_is_the_chop_decks_offset_window():
    assert bench.running_window(chop_text()) == {"t_window": pytest.approx(1.2e-3), "t_stop": pytest.approx(1.4e-3)}
    text = ".param t_final=0.9m t_step=1.1m t_stop=1.3m\n"
    assert bench.running_window(text) == {"t_window": pytest.approx(0.9e-3), "t_stop": pytest.approx(1.1e-3)}
    with pytest.raises(MeasureError):
        bench.running_window(".param t_final=0.9m t_step 1.1m\n")
    with pytest.raises(MeasureError):
        bench.running_window("no schedule\n")


def test_run_files_replace_the_title_and_make_includes_absolute():
    deck = bench.with_run_files("title\n.include netlist/novrip.spice\nr1 a 0 1k\n", "/h.spice", "/c.spice", "new title")
    lines = deck.splitlines()
    assert lines[:3] == ["new title", ".include /h.spice", ".include /c.spice"]
    assert lines[3] == f".include {bench.ROOT}/netlist/novrip.spice"
    assert "title" not in lines[1:]


def test_capacitors_are_found_by_their_nets():
    devices = bench.capacitor_devices(NETLIST)
    assert devices["cs_p"] == [("x", "sky130_fd_pr__cap_mim_m3_1 w=22 l=22")]
    assert devices["cint_n"] == [("x", "sky130_fd_pr__cap_mim_m3_1 w=71 l=71")]


def test_extracted_names_and_parasitics_are_summed_by_net():
    devices = bench.capacitor_devices(EXTRACTED)
    assert devices["cs_p"] == [("x", "sky130_fd_pr__cap_mim_m3_1 w=22 l=22"), ("c", "12.5f")]
    assert devices["cs_n"] == [("x", "sky130_fd_pr__cap_mim_m3_1 w=22 l=22")]
    assert devices["cint_p"] == [("x", "sky130_fd_pr__cap_mim_m3_1 w=71 l=71"), ("c", "3.1f")]


def test_missing_capacitor_or_cell_fails():
    with pytest.raises(MeasureError):
        bench.capacitor_devices(NETLIST.replace("xsense_n outn sense_n", "xsense_n outn sense_x"))
    with pytest.raises(MeasureError):
        bench.capacitor_devices(NETLIST.replace(".subckt ripple_loop", ".subckt ripple"))


def test_held_deck_sums_each_group():
    with open(bench.HELD_DECK) as handle:
        template = handle.read()
    deck = bench.held_deck(template, bench.capacitor_devices(EXTRACTED))
    assert "xcap_cs_p_0 cap_cs_p_0 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22" in deck
    assert "ccap_cs_p_1 cap_cs_p_1 0 12.5f" in deck
    assert "let cs_p = (mag(i(vcap_cs_p_0)) + mag(i(vcap_cs_p_1))) / (2 * pi * frequency)" in deck
    assert "wrdata capacitors_{$phase}.txt cs_p cs_n cint_p cint_n" in deck
    assert "CAPACITOR" not in deck
    with pytest.raises(MeasureError):
        bench.held_deck(template.replace("CAPACITORS\n", ""), bench.capacitor_devices(NETLIST))


def write(folder, name, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    (folder / name).write_text("\n".join(lines) + "\n")


def held_records(folder, vfb=(1e-3, -0.8e-3), cm=10e-12):
    """Records of a circuit with gm1 = 2e-4, gm2 = 1.8e-4, beta = 0.01, a_out = 20, gm5 = 6e-6, A_int = 1e4 and the given Cm."""
    beta = 0.01
    freqs = [10.0, 100.0, 1000.0]
    write(folder, "capacitors_1.txt", ["frequency", "cs_p", "cs_n", "cint_p", "cint_n"],
          [[f, 1e-12, 1e-12, 10e-12, 10e-12] for f in freqs])
    for phase, feedback in zip((1, 0), vfb):
        write(folder, f"held_{phase}.txt", ["vdd", "vod", "vfb"], [[1.8, feedback / beta, feedback]])
        write(folder, f"ratio_{phase}.txt", ["frequency", "ratio", "stage"], [[f, beta, 20.0] for f in freqs])
        write(folder, f"gm1_{phase}.txt", ["frequency", "gm1"], [[f, 2e-4] for f in freqs])
        write(folder, f"gm2_{phase}.txt", ["frequency", "gm2"], [[f, 1.8e-4] for f in freqs])
        write(folder, f"loop_{phase}.txt", ["frequency", "loop"],
              [[f, beta * 1.8e-4 / (2 * math.pi * f * cm) if f > 10 else 500.0] for f in freqs])
        write(folder, f"miller_{phase}.txt", ["frequency", "miller"], [[f, cm] for f in (1e3, 1e4, 1e5)])
    write(folder, "integrator_offset.txt", ["vdd", "summing", "integrated"], [[1.8, -0.1e-3, 0.1e-3]])
    write(folder, "integrator_gain.txt", ["frequency", "integrator_gain", "zero"],
          [[f, 1e4, 0.0] for f in [0.1, 1.0, 10.0, 100.0, 1000.0]])
    write(folder, "gm5.txt", ["frequency", "gm5"], [[f, 6e-6] for f in freqs])


def test_parameters_from_known_records(tmp_path):
    held_records(tmp_path)
    values = bench.held_parameters(str(tmp_path), 27.0)
    assert values["gm1"] == pytest.approx(2e-4)
    assert values["gm2"] == pytest.approx(1.8e-4)
    assert values["beta"] == pytest.approx(0.01)
    assert values["a_out"] == pytest.approx(20.0)
    assert values["cm"] == pytest.approx(10e-12)
    assert values["loop_gain"] == pytest.approx(500.0)
    assert values["gm5"] == pytest.approx(6e-6)
    assert values["a_int"] == pytest.approx(1e4)
    assert values["vos_int"] == pytest.approx(0.1e-3)
    # phase 1 is read from held_1, phase 2 from held_0, signs kept
    assert values["ios_phase1"] == pytest.approx(1.8e-4 * 1e-3)
    assert values["ios_phase2"] == pytest.approx(-1.8e-4 * 0.8e-3)


def test_transconductances_do_not_go_through_the_miller_capacitance(tmp_path):
    held_records(tmp_path, cm=20e-12)
    values = bench.held_parameters(str(tmp_path), 27.0)
    assert values["cm"] == pytest.approx(20e-12)
    assert values["gm1"] == pytest.approx(2e-4)
    assert values["gm2"] == pytest.approx(1.8e-4)
    assert values["gm5"] == pytest.approx(6e-6)


def test_phases_in_the_other_order(tmp_path):
    held_records(tmp_path, vfb=(-0.8e-3, 1e-3))
    values = bench.held_parameters(str(tmp_path), 27.0)
    assert values["ios_phase1"] == pytest.approx(-1.8e-4 * 0.8e-3)
    assert values["ios_phase2"] == pytest.approx(1.8e-4 * 1e-3)


def test_missing_record_fails(tmp_path):
    held_records(tmp_path)
    (tmp_path / "ratio_0.txt").unlink()
    with pytest.raises(MeasureError):
        bench.held_parameters(str(tmp_path), 27.0)


def test_record_without_the_test_frequency_fails(tmp_path):
    held_records(tmp_path)
    write(tmp_path, "gm5.txt", ["frequency", "gm5"], [[10.0, 6e-6], [100.0, 6e-6]])
    with pytest.raises(MeasureError):
        bench.held_parameters(str(tmp_path), 27.0)


def summing_records(folder, level, leak, slope, common=8e-10, common_slope=-1e-7):
    for phase, sense in ((1, 1e-12), (0, -1e-12)):
        # what a sense node draws goes to one summing node in phase 1 and to the other in phase 0
        write(folder, f"summing_point_{phase}.txt", ["vdd", "level", "leak", "common"], [[1.8, level, leak + sense, common]])
        write(folder, f"summing_{phase}.txt", ["frequency", "leak_slope", "common_slope"], [[0.1, slope, common_slope]])


def test_summing_current_along_its_slope_either_side(tmp_path):
    # 0.3 pA at 0.810 V falling by 0.5 pA a millivolt: -3.7 pA at 0.818 V, 4.3 pA at 0.802 V
    summing_records(tmp_path, 0.810, 0.3e-12, -0.5e-9)
    assert bench.summing_current(str(tmp_path), 0.818) == pytest.approx(-3.7e-12)
    assert bench.summing_current(str(tmp_path), 0.802) == pytest.approx(4.3e-12)
    with pytest.raises(MeasureError):
        bench.summing_current(str(tmp_path), 0.810 + 1.5 * bench.SUMMING_REACH)
    (tmp_path / "summing_0.txt").unlink()
    with pytest.raises(MeasureError):
        bench.summing_current(str(tmp_path), 0.818)


def test_summing_common_mode_rest_and_time_constant(tmp_path):
    # 0.8 nA drawn at 0.810 V, falling by 0.1 nA a millivolt: rest at 0.818 V; 2 * 11 pF / 0.1 uS = 220 us
    summing_records(tmp_path, 0.810, 0.3e-12, -0.5e-9)
    rest, creep = bench.summing_common_mode(str(tmp_path), 1e-12, 10e-12)
    assert rest == pytest.approx(0.818)
    assert creep == pytest.approx(220e-6)


def test_running_ripple_of_a_known_triangle(tmp_path):
    # 20 mV triangle over the window at a gain of 100: 8/pi^2 * 20 mV / 100 = 162.1 uV
    t = np.linspace(0.0, 1.4e-3, 140001)
    triangle = 4 * np.abs((t * bench.equations.F_CHOP) % 1.0 - 0.5) - 1
    vod = 0.02 * triangle * (1 + 4 * np.exp(-t / 0.1e-3)) + 1e-3
    summing = 0.80 + 0.01 * (t / 1.4e-3)
    write(tmp_path, "running.txt", ["time", "vod", "summing"], np.column_stack([t, vod, summing]))
    figures = bench.running_ripple(str(tmp_path), 100.0, {"t_window": 1.2e-3, "t_stop": 1.4e-3})
    assert figures["ripple_uv"] == pytest.approx(0.02 * 8 / math.pi**2 / 100 * 1e6, rel=1e-3)
    assert figures["offset_uv"] == pytest.approx(10.0, rel=1e-3)
    assert figures["summing_v"] == pytest.approx(0.80 + 0.01 * 1.3 / 1.4, rel=1e-4)
    assert figures["summing_drift_mv"] == pytest.approx(10 * 0.16 / 1.4, rel=1e-2)
    # the envelope is within 2 uV, 2e-4 of the output, after 0.1 ms * ln(4 * 20 mV / 0.2 mV)
    assert 0.6 < figures["settle_ms"] < 0.64


def test_gap_charges_from_the_log(tmp_path):
    (tmp_path / "gap_charge.log").write_text("gap_charge_1        =  7.83216e-17\ngap_charge_2        =  -7.28e-16\n")
    assert bench.measure_log(str(tmp_path), "gap_charge", ["gap_charge_1", "gap_charge_2"]) == {
        "gap_charge_1": 7.83216e-17, "gap_charge_2": -7.28e-16}
    (tmp_path / "gap_charge.log").write_text("gap_charge_1        =  7.83216e-17\nmeas gap_charge_2 failed\n")
    with pytest.raises(MeasureError):
        bench.measure_log(str(tmp_path), "gap_charge", ["gap_charge_1", "gap_charge_2"])


def test_clock_gap_and_period_of_the_fixture():
    gap, period = bench.clock_timing()
    assert gap == pytest.approx(50e-9)
    assert period == pytest.approx(20e-6)


def test_clock_fixture_without_a_gap_fails(tmp_path):
    path = tmp_path / "clocks.inc"
    path.write_text("vph1 ph1u 0 pulse(0 1 0 5n 5n 9.9u 20u)\n")
    with pytest.raises(MeasureError):
        bench.clock_timing(str(path))


def test_spice_numbers():
    assert bench.spice_number("50n") == pytest.approx(50e-9)
    assert bench.spice_number("20u") == pytest.approx(20e-6)
    assert bench.spice_number("1.5meg") == pytest.approx(1.5e6)
    with pytest.raises(MeasureError):
        bench.spice_number("{10u-gap}")


def test_header_at_the_noise_row_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=1\n.temp 27\n.param vdd=1.8\n")
    path = bench.temperature_header(str(header), str(tmp_path), 125.0)
    assert open(path).read() == ".option seed=1\n.temp 125\n.param vdd=1.8\n"
    header.write_text(".option seed=1\n")
    with pytest.raises(MeasureError):
        bench.temperature_header(str(header), str(tmp_path), 125.0)


def test_transistor_ripple_of_a_known_triangle(tmp_path):
    t = np.linspace(0.0, bench.SCHEDULE["t_stop"], 60001)
    vid = np.clip((t - 0.2e-3) / 0.02e-3, 0.0, 1.0) * 5e-3
    triangle = 4 * np.abs((t * bench.equations.F_CHOP) % 1.0 - 0.5) - 1
    vod = 100 * vid + 0.05 * triangle * (t < 0.21e-3)
    write(tmp_path, "chop.txt", ["time", "vod", "vid", "vcm"], np.column_stack([t, vod, vid, 0 * t]))
    ripple, gain_db, drift = bench.transistor_ripple(str(tmp_path))
    assert ripple == pytest.approx(0.05 * 8 / math.pi**2 / 100 * 1e6, rel=1e-3)
    assert gain_db == pytest.approx(40.0, abs=1e-3)
    assert abs(drift) < 0.01


def test_ripple_error_in_both_orders():
    assert bench.ripple_error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert bench.ripple_error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert bench.ripple_error_pct(100.0, 110.0) == pytest.approx(100 / 11)
    with pytest.raises(MeasureError):
        bench.ripple_error_pct(1.0, 0.0)


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasureError):
        bench.environment()


def fake_ngspice(tmp_path, monkeypatch, output, code):
    tool = tmp_path / "tools"
    tool.mkdir()
    script = tool / "ngspice"
    script.write_text(f"#!/bin/sh\necho '{output}'\nexit {code}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool}:/usr/bin:/bin")


@pytest.mark.parametrize(
    "output, code",
    [("Circuit: x", 1), ("Error: no such vector", 0), ("Note: Transient op started", 0), ("simulation(s) aborted", 0)],
)
def test_failed_simulation_fails_the_bench(tmp_path, monkeypatch, output, code):
    fake_ngspice(tmp_path, monkeypatch, output, code)
    with pytest.raises(MeasureError):
        bench.run_ngspice(str(tmp_path), "held", "title\n.end\n")


def test_clean_simulation_passes(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "Note: Simulation executed from .control section", 0)
    bench.run_ngspice(str(tmp_path), "held", "title\n.end\n")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasureError):
        bench.run_ngspice(str(tmp_path), "held", "title\n.end\n")


def test_settle_ratio_is_the_model_over_the_transistors():
    assert bench.settle_ratio(0.3, 0.6) == pytest.approx(0.5)
    assert bench.settle_ratio(0.6, 0.3) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        bench.settle_ratio(0.3, 0.0)
