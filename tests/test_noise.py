import math

import pytest

from measure.noise import bridge_density, read_row, switch_density
from measure.waveform import MeasureError

DEVICES = {
    "onoise.m.xdut.xgm1.xch1.msky130_fd_pr__nfet_01v8_lvt": 5e-7,
    "onoise.m.xdut.xgm1.xch1.msky130_fd_pr__nfet_01v8_lvt.1overf": 3e-7,
    "onoise.m.xdut.xgm1.xch1.msky130_fd_pr__nfet_01v8_lvt.id": 4e-7,
    "onoise.m.xdut.xgm2.xch3.msky130_fd_pr__pfet_01v8_lvt": 3e-7,
    "onoise.m.xdut.xgm1.xpair1.msky130_fd_pr__nfet_01v8_lvt": 9e-7,
    "onoise_r.xdut.xfb.r1": 2e-7,
}


def test_switch_density_sums_thermal_power_of_matching_devices():
    density, count = switch_density(DEVICES, r"\.xgm[12]\.xch")
    # 5e-7 less its 3e-7 of flicker is 4e-7, with 3e-7 beside it: 5e-7
    assert count == 2
    assert density == pytest.approx(5e-7, rel=1e-9)


def test_switch_density_refuses_a_pattern_matching_nothing():
    with pytest.raises(MeasureError):
        switch_density(DEVICES, r"\.xgm3\.")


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
