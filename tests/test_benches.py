import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def subcircuit(path, name):
    """Device lines of one subcircuit, keyed by instance name, continuation lines joined."""
    text = re.sub(r"\n\+", " ", (ROOT / path).read_text())
    match = re.search(rf"(?ms)^\.subckt {name}\b.*?^\.ends\b", text)
    if not match:
        raise AssertionError(f"{path} has no subcircuit {name}")
    devices = {}
    for line in match.group(0).splitlines()[1:-1]:
        line = line.split("$")[0].strip()
        if line and line[0] in "xc":
            fields = line.split()
            devices[fields[0]] = fields
    return devices


def sizes(fields):
    """Model and size parameters of a device line, without its nets."""
    model = next(field for field in fields if field.startswith("sky130_fd_pr__"))
    return model, sorted(field for field in fields if "=" in field)


def test_integrator_surroundings_match_the_ripple_loop():
    copy = subcircuit("benches/loops.sp", "integrator_network")
    block = subcircuit("netlist/ripple_loop.spice", "ripple_loop")
    assert len(copy) >= 20
    for name, fields in copy.items():
        assert name in block, f"{name} of the loops bench is not in the ripple loop"
        if name.startswith("cw_"):
            assert fields[-1] == block[name][-1], name
        else:
            assert sizes(fields) == sizes(block[name]), name
    # every device of the block's integrator surroundings is in the copy
    wanted = [name for name in block if re.match(r"x(sense|chop|integrate|reset|short|gm5)_", name)]
    assert sorted(wanted) == sorted(name for name in copy if not name.startswith("cw_"))


@pytest.mark.parametrize("deck", ["benches/stab.sp", "benches/loops.sp"])
def test_broken_loop_benches_use_the_core_instance_list(deck):
    text = (ROOT / deck).read_text()
    assert ".include netlist/novrip.spice" in text
    assert re.search(r"(?m)^x\w+ .*novrip_core\s*$", re.sub(r"\n\+", " ", text))
    # no block of novrip is placed by hand
    for block in ("transconductor", "folded_cascode", "output_stage", "common_mode_feedback", "feedback_network"):
        assert not re.search(rf"(?m)^x\w+ .* {block}\s*$", text), block
