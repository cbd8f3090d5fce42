import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import enc
from measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
ONE_MICROVOLT = 1e-6 / enc.ELECTRON


def read(path=os.path.join(CASES, "noise_totals.txt")):
    return enc.read_totals(path)


def test_devices_add_their_generators_and_ignore_their_own_entry():
    total, terms = read()
    assert total == pytest.approx(5e-4)
    squares = enc.generators(terms)
    # the resistor's own entry (9.9e-4) is ignored in favour of its generator
    assert math.sqrt(squares["n.xfront.xpre.xbias.xrfilt.nr1"]) == pytest.approx(1.6e-4)
    # a generator printed twice counts once for each printing
    assert math.sqrt(squares["n.xfront.xpre.xcore.xmin.nsg13_lv_nmos"]) == pytest.approx(
        math.sqrt(2.4e-4 ** 2 + 1.2e-4 ** 2 + 1.2e-4 ** 2))
    assert len(squares) == 8


CORE_NETLIST = """* core
.subckt preamp_core in out pz gate rdrain vref bpfilt vbcfilt vbpcfilt vbncfilt sinkgate ifsink vdd vss
xmin d1 in vss vss sg13_lv_nmos w=450u l=0.13u ng=90
xmfold fold bpfilt vdd vdd sg13_lv_pmos w=3u l=0.5u m=44
xmz3 pz gate out out sg13_lv_pmos w=8u l=2u
xsin in ifsink vss vss sg13_lv_nmos w=0.2u l=20u
xmic fold vbcfilt d1 vss sg13_lv_nmos w=200u
+ l=0.13u ng=40
xcf out in cap_cmim w=9.95u l=9.95u
.ends preamp_core
.subckt other in
xmin d1 ifsink vss vss sg13_lv_nmos w=1u l=1u
.ends other
"""


def core():
    return enc.core_groups(CORE_NETLIST)


def test_core_devices_are_grouped_by_gate_net():
    assert core() == {"xpre.xcore.xmin": "input", "xpre.xcore.xmfold": "folding",
                      "xpre.xcore.xmz3": "feedback", "xpre.xcore.xsin": "feedback",
                      "xpre.xcore.xmic": "other"}
    extracted = CORE_NETLIST.replace("xmin d1 in", "X0 d1 in").replace("xmz3 pz gate", "X7 out gate")
    groups = enc.core_groups(extracted)
    assert groups["xpre.xcore.x0"] == "input"
    assert groups["xpre.xcore.x7"] == "feedback"


def test_a_netlist_without_the_core_fails():
    with pytest.raises(MeasureError, match="no MOS device"):
        enc.core_groups(".subckt other in\nxmin d1 in vss vss sg13_lv_nmos w=1u l=1u\n.ends\n")


def test_groups_by_instance_path():
    _, terms = read()
    groups = enc.group_terms(terms, core())
    assert groups["input"] == pytest.approx(math.sqrt(2.4e-4 ** 2 + 2 * 1.2e-4 ** 2))
    assert groups["folding"] == pytest.approx(1e-4)
    assert groups["feedback"] == pytest.approx(2e-4)
    assert groups["shaper"] == pytest.approx(3e-4)
    assert groups["other"] == pytest.approx(0.8e-4)
    assert groups["bench"] == pytest.approx(1e-6)


def test_enc_in_electrons_scales_with_gain():
    total, terms = read()
    figures = enc.enc_figures(total, terms, ONE_MICROVOLT, core())
    assert figures["enc_shaper_e"] == pytest.approx(300)
    assert figures["enc_feedback_e"] == pytest.approx(200)
    assert figures["enc_e"] == pytest.approx(500, rel=1e-3)
    halved = enc.enc_figures(total, terms, 2 * ONE_MICROVOLT, core())
    assert halved["enc_e"] == pytest.approx(figures["enc_e"] / 2)


def test_generators_that_do_not_add_up_fail(tmp_path):
    text = open(os.path.join(CASES, "noise_totals.txt")).read()
    (tmp_path / "totals.txt").write_text(text.replace("onoise_total = 5.0", "onoise_total = 2.0"))
    with pytest.raises(MeasureError, match="add up"):
        enc.enc_figures(*read(tmp_path / "totals.txt"), ONE_MICROVOLT)


def test_missing_or_garbled_totals_fail(tmp_path):
    with pytest.raises(MeasureError):
        read(tmp_path / "absent.txt")
    (tmp_path / "garbled.txt").write_text("onoise_total = 5e-4x\nonoise_total_r1 = 1e-4\n")
    with pytest.raises(MeasureError):
        read(tmp_path / "garbled.txt")
    (tmp_path / "empty.txt").write_text("nothing here\n")
    with pytest.raises(MeasureError):
        read(tmp_path / "empty.txt")


def test_device_path():
    assert enc.device_path("n.xfront.xsh.xamp1.xinp.nsg13_lv_pmos") == "xsh.xamp1.xinp"
    assert enc.device_path("rtest") is None
