import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import followers
import loopgain
from measure import MeasureError

NETLIST = """.subckt bias a vref vss
xinn vref vref tail vss sg13_lv_nmos w=4u l=1u
xout vref mir vdd vdd sg13_lv_pmos w=2u l=1u
.ends bias
.subckt other vref
xinn vref vref tail vss sg13_lv_nmos w=4u l=1u
.ends other
"""


def test_drain_moves_to_its_own_net_in_the_named_subckt_only():
    text = followers.separate_drain(NETLIST, "bias", "xinn", "vref")
    lines = text.splitlines()
    assert "xinn vref_drain vref tail vss sg13_lv_nmos w=4u l=1u" in lines
    assert "vxinn_drain vref_drain vref 0" in lines
    assert lines.index("vxinn_drain vref_drain vref 0") < lines.index(".ends bias")
    assert "xinn vref vref tail vss sg13_lv_nmos w=4u l=1u" in lines[lines.index(".subckt other vref"):]


def test_separated_follower_can_be_broken_at_its_gate():
    text = loopgain.break_lead(followers.separate_drain(NETLIST, "bias", "xinn", "vref"),
                               "bias", "xinn", "vref")
    assert "xinn vref_drain vref_probe tail vss sg13_lv_nmos w=4u l=1u" in text.splitlines()


@pytest.mark.parametrize("instance, node", [("xmissing", "vref"), ("xout", "mir"), ("xinn", "tail")])
def test_wrong_instance_or_drain_fails(instance, node):
    with pytest.raises(MeasureError):
        followers.separate_drain(NETLIST, "bias", instance, node)


@pytest.mark.parametrize("argv", [["followers.py"], ["followers.py", "bias"],
                                  ["followers.py", "replica", "followers"]])
def test_group_must_be_named(argv):
    assert followers.main(argv) == 1
