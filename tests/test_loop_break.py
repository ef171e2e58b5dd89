import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import stability  # noqa: E402

# a flat extracted block: two integrator MIMs and the Miller MIM on rld, and the
# output cascode's drain on rld
BLOCK = """.subckt rld vdd vss outp outn vref rld ib
X7 rld inv cap_cmim l=71.8u w=71.8u
X19 rld inv cap_cmim l=71.8u w=71.8u
X28 xp rld cap_cmim l=52u w=52u
X35 rld ib nc vss sg13_hv_nmos w=5.2u l=4u
X3 inv rp3 vss rhigh l=0.771m w=0.5u b=0
.ends rld"""


def broken(devices, net="rld"):
    block = stability.subckts(BLOCK)["rld"]
    lines = stability.break_net(block, "rld", net, devices, "rld_brk", True)
    return {line.split()[0]: line.split() for line in lines}


def test_integrator_caps_alone_move():
    lines = broken("caps:inv")
    assert lines["X7"][1] == "rld_x" and lines["X19"][1] == "rld_x"
    assert lines["X28"][2] == "rld"
    assert lines["X35"][1] == "rld"
    assert lines[".subckt"][-1] == "rld_x"


def test_output_pins_move_on_every_transistor_and_no_cap():
    lines = broken("pins")
    assert lines["X35"][1] == "rld_x"
    assert lines["X7"][1] == "rld" and lines["X28"][2] == "rld"


def test_no_cap_to_the_named_net_fails():
    with pytest.raises(stability.StabilityError):
        broken("caps:nowhere")
