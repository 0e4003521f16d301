import math

import numpy as np
import pytest

from measure.waveform import MeasureError
from model import bench

NETLIST = """* cells
.subckt output_stage op on outp outn pbias vdd vss
xmiller_p miller_p outp sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF
xmiller_n miller_n outn sky130_fd_pr__cap_mim_m3_1 w=35 l=70
.ends
.subckt ripple_loop outp outn fp fn d db rrl_en bias_ok nbias vdd vss
xsense_p outp sense_p sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xsense_n outn sense_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xintegrate_p int_p sum_n sky130_fd_pr__cap_mim_m3_1 w=71 l=71
xintegrate_n int_n sum_p sky130_fd_pr__cap_mim_m3_1 w=71 l=71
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
    assert "tran 20n 0.3m 0 100n" in deck
    assert "2.0m" not in deck.split(".control")[1]


def test_ripple_deck_refuses_a_changed_chop_deck():
    with pytest.raises(MeasureError):
        bench.ripple_deck(chop_text().replace(".param t_final", ".param t_begin"))
    with pytest.raises(MeasureError):
        bench.ripple_deck(chop_text().replace("ph1 ph2 vdd 0", "ph1 ph2 0 0"))


def test_run_files_replace_the_title_and_make_includes_absolute():
    deck = bench.with_run_files("title\n.include netlist/novrip.spice\nr1 a 0 1k\n", "/h.spice", "/c.spice", "new title")
    lines = deck.splitlines()
    assert lines[:3] == ["new title", ".include /h.spice", ".include /c.spice"]
    assert lines[3] == f".include {bench.ROOT}/netlist/novrip.spice"
    assert "title" not in lines[1:]


def test_capacitors_come_from_the_netlist():
    devices = bench.capacitor_devices(NETLIST)
    assert devices["cm_p"] == "sky130_fd_pr__cap_mim_m3_1 w=70 l=70"
    assert devices["cm_n"] == "sky130_fd_pr__cap_mim_m3_1 w=35 l=70"
    assert devices["cint_n"] == "sky130_fd_pr__cap_mim_m3_1 w=71 l=71"


def test_missing_or_doubled_capacitor_fails():
    with pytest.raises(MeasureError):
        bench.capacitor_devices(NETLIST.replace("xmiller_n", "xcomp_n"))
    with pytest.raises(MeasureError):
        bench.capacitor_devices(NETLIST.replace("xsense_n", "xsense_p"))
    with pytest.raises(MeasureError):
        bench.capacitor_devices(NETLIST.replace(".subckt ripple_loop", ".subckt ripple"))


def test_held_deck_places_every_capacitor():
    with open(bench.HELD_DECK) as handle:
        template = handle.read()
    deck = bench.held_deck(template, bench.capacitor_devices(NETLIST))
    assert "xcap_cm_n cap_cm_n 0 sky130_fd_pr__cap_mim_m3_1 w=35 l=70" in deck
    assert "wrdata capacitors_{$phase}.txt cm_p cm_n cs_p cs_n cint_p cint_n" in deck
    assert "CAPACITOR" not in deck
    with pytest.raises(MeasureError):
        bench.held_deck(template.replace("CAPACITORS\n", ""), bench.capacitor_devices(NETLIST))


def write(folder, name, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    (folder / name).write_text("\n".join(lines) + "\n")


def held_records(folder, vfb=(1e-3, -0.8e-3)):
    """Records of a circuit with Cm = 10 pF, gm1 = 2e-4, gm2 = 1.8e-4, beta = 0.01, gm5 = 6e-6, A_int = 1e4."""
    cm, beta = 10e-12, 0.01
    freqs = [10.0, 100.0, 1000.0]
    write(folder, "capacitors_1.txt", ["frequency", "cm_p", "cm_n", "cs_p", "cs_n", "cint_p", "cint_n"],
          [[f, cm, cm, 1e-12, 1e-12, 10e-12, 10e-12] for f in freqs])
    for phase, feedback in zip((1, 0), vfb):
        write(folder, f"held_{phase}.txt", ["vdd", "vod", "vfb"], [[1.8, feedback / beta, feedback]])
        write(folder, f"forward_{phase}.txt", ["frequency", "forward", "ratio"],
              [[f, 2e-4 / (2 * math.pi * f * cm), beta] for f in freqs])
        write(folder, f"loop_{phase}.txt", ["frequency", "loop"],
              [[f, beta * 1.8e-4 / (2 * math.pi * f * cm) if f > 10 else 500.0] for f in freqs])
    write(folder, "integrator_offset.txt", ["vdd", "summing", "integrated"], [[1.8, -0.1e-3, 0.1e-3]])
    write(folder, "nulling.txt", ["frequency", "integrator_gain", "zero", "transfer"],
          [[f, 1e4, 0.0, 6e-6 / (2 * math.pi * f * cm)] for f in [0.1, 1.0, 10.0, 100.0, 1000.0]])


def test_parameters_from_known_records(tmp_path):
    held_records(tmp_path)
    values = bench.held_parameters(str(tmp_path), 27.0)
    assert values["gm1"] == pytest.approx(2e-4)
    assert values["gm2"] == pytest.approx(1.8e-4)
    assert values["beta"] == pytest.approx(0.01)
    assert values["loop_gain"] == pytest.approx(500.0)
    assert values["gm5"] == pytest.approx(6e-6)
    assert values["a_int"] == pytest.approx(1e4)
    assert values["vos_int"] == pytest.approx(0.1e-3)
    # phase 1 is read from held_1, phase 2 from held_0, signs kept
    assert values["ios_phase1"] == pytest.approx(1.8e-4 * 1e-3)
    assert values["ios_phase2"] == pytest.approx(-1.8e-4 * 0.8e-3)


def test_phases_in_the_other_order(tmp_path):
    held_records(tmp_path, vfb=(-0.8e-3, 1e-3))
    values = bench.held_parameters(str(tmp_path), 27.0)
    assert values["ios_phase1"] == pytest.approx(-1.8e-4 * 0.8e-3)
    assert values["ios_phase2"] == pytest.approx(1.8e-4 * 1e-3)


def test_missing_record_fails(tmp_path):
    held_records(tmp_path)
    (tmp_path / "loop_0.txt").unlink()
    with pytest.raises(MeasureError):
        bench.held_parameters(str(tmp_path), 27.0)


def test_record_without_the_test_frequency_fails(tmp_path):
    held_records(tmp_path)
    write(tmp_path, "nulling.txt", ["frequency", "integrator_gain", "zero", "transfer"], [[0.1, 1e4, 0, 1.0], [1.0, 1e4, 0, 1.0]])
    with pytest.raises(MeasureError):
        bench.held_parameters(str(tmp_path), 27.0)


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
