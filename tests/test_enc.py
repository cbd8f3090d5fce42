import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import enc
from measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def totals():
    return enc.read_totals(os.path.join(CASES, "noise_totals.txt"))


def test_device_terms_drop_the_generators():
    devices = enc.device_terms(totals())
    assert "n.xfront.xpre.xmin.nsg13_lv_nmos" in devices
    assert not any(name.endswith(("_idid", "_flicker", "_thermal")) for name in devices)
    assert len(devices) == 8


def test_groups_by_instance_path():
    terms = enc.group_terms(totals())
    assert terms["input"] == pytest.approx(3e-4)
    assert terms["folding"] == pytest.approx(1e-4)
    assert terms["feedback"] == pytest.approx(2e-4)
    assert terms["shaper"] == pytest.approx(3e-4)
    assert terms["other"] == pytest.approx(0.8e-4)
    assert terms["bench"] == pytest.approx(1e-6)


def test_enc_in_electrons():
    # 1 uV per electron at the output
    figures = enc.enc_figures(totals(), 1e-6 / enc.ELECTRON)
    assert figures["enc_input_e"] == pytest.approx(300)
    assert figures["enc_shaper_e"] == pytest.approx(300)
    assert figures["enc_e"] == pytest.approx(math.sqrt(300**2 + 100**2 + 200**2 + 300**2 + 80**2))
    halved = enc.enc_figures(totals(), 2e-6 / enc.ELECTRON)
    assert halved["enc_e"] == pytest.approx(figures["enc_e"] / 2)


def test_terms_that_do_not_add_up_fail(tmp_path):
    text = open(os.path.join(CASES, "noise_totals.txt")).read().replace("5.0000000000e-04", "2.0000000000e-04", 1)
    (tmp_path / "totals.txt").write_text(text)
    with pytest.raises(MeasureError, match="add up"):
        enc.enc_figures(enc.read_totals(tmp_path / "totals.txt"), 1e-6 / enc.ELECTRON)


def test_missing_or_garbled_totals_fail(tmp_path):
    with pytest.raises(MeasureError):
        enc.read_totals(tmp_path / "absent.txt")
    (tmp_path / "garbled.txt").write_text("onoise_total = 5e-4x\nonoise_total_r1 = 1e-4\n")
    with pytest.raises(MeasureError):
        enc.read_totals(tmp_path / "garbled.txt")
    (tmp_path / "empty.txt").write_text("nothing here\n")
    with pytest.raises(MeasureError):
        enc.read_totals(tmp_path / "empty.txt")


def test_device_path():
    assert enc.device_path("n.xfront.xsh.xamp1.xinp.nsg13_lv_pmos") == "xsh.xamp1.xinp"
    assert enc.device_path("rtest") is None
