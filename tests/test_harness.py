import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import harness
from measure import MeasureError


def test_controller_copy_names_its_image_in_lowercase(tmp_path):
    folder = tmp_path / "Run"
    folder.mkdir()
    line = harness.controller(str(folder))
    text = (folder / "cal_ctrl.spice").read_text()
    assert line == f".include {folder / 'cal_ctrl.spice'}"
    assert "$ROOT/" not in text
    assert 'sim_args=["./cal_ctrl.vvp"]' in text
    assert (folder / "cal_ctrl.vvp").is_file()


def test_static_front_sets_each_code_bit():
    lines = harness.static_front(12, [])
    levels = {line.split()[0]: line.split()[3] for line in lines if line.startswith("Vcode")}
    assert levels == {"Vcode0": "{0*vdd}", "Vcode1": "{0*vdd}", "Vcode2": "{1*vdd}",
                      "Vcode3": "{1*vdd}", "Vcode4": "{0*vdd}"}
    with pytest.raises(MeasureError):
        harness.static_front(32, [])
