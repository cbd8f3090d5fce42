import math
import os
import sys

import numpy as np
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


def spectra(coupling, shift=1.0):
    frequency = np.logspace(3, 9, 40)
    test_gain = 1e3 * frequency / 1e7 / (1 + (frequency / 1e7) ** 2)
    vcal_gain = test_gain * coupling / enc.TEST_CAPACITANCE
    return (frequency, test_gain), (frequency * shift, vcal_gain)


def test_vcal_transfer_of_a_known_coupling():
    one_electron_per_mv = enc.ELECTRON / 1e-3
    assert enc.vcal_transfer(*spectra(one_electron_per_mv)) == pytest.approx(1.0)
    assert enc.vcal_transfer(*spectra(2 * one_electron_per_mv)) == pytest.approx(2.0)
    test, vcal = spectra(3 * one_electron_per_mv)
    assert enc.vcal_transfer(vcal, test) != pytest.approx(3.0, rel=0.5)


def test_vcal_transfer_refuses_mismatched_or_empty_runs():
    with pytest.raises(MeasureError):
        enc.vcal_transfer(*spectra(1e-16, shift=1.1))
    (frequency, gain), vcal = spectra(1e-16)
    with pytest.raises(MeasureError):
        enc.vcal_transfer((frequency, 0 * gain), vcal)


def test_spectrum_files_are_read_and_checked(tmp_path):
    frequency = np.logspace(3, 9, 12)
    rows = "".join(f" {f:.10e}  {1e-3 * f:.10e}\n" for f in frequency)
    (tmp_path / "good.dat").write_text(" frequency  vm(sh_out)\n" + rows)
    read_frequency, magnitude = enc.read_spectrum(str(tmp_path / "good.dat"))
    assert read_frequency[-1] == pytest.approx(1e9)
    assert magnitude[0] == pytest.approx(1.0)
    (tmp_path / "time.dat").write_text(" time  v(sh_out)\n" + rows)
    (tmp_path / "short.dat").write_text(" frequency  vm(sh_out)\n" + rows.splitlines(True)[0])
    (tmp_path / "garbled.dat").write_text(" frequency  vm(sh_out)\n" + rows.replace("e+0", "x+0"))
    for name in ["time.dat", "short.dat", "garbled.dat", "missing.dat"]:
        with pytest.raises(MeasureError):
            enc.read_spectrum(str(tmp_path / name))
