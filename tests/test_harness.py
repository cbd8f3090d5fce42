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


def write_point(folder, vref=0.57, vcm=0.39, out=0.57, bits=(0, 1, 0, 1, 0), settle=0.001):
    lines = [f"v(xfront.vref) = {vref}", f"v(xfront.vcm) = {vcm}", f"v(out) = {out}"]
    if settle is not None:
        lines.append(f"v(xfront.xpre.settle) = {settle}")
    lines += [f"v(code{bit}) = {1.2 * level}" for bit, level in enumerate(bits)]
    (folder / "operating_point.txt").write_text("\n".join(lines) + "\n")


def test_operating_point_accepts_the_working_state(tmp_path):
    write_point(tmp_path)
    assert harness.check_operating_point(str(tmp_path), 10, 1.2)["v(out)"] == pytest.approx(0.57)


@pytest.mark.parametrize("kwargs, code", [
    ({"out": 0.75}, 10),
    ({"vref": 0.05}, 10),
    ({}, 5),
    ({"bits": (0.5, 1, 0, 1, 0)}, 10),
    ({"settle": 1.2}, 10),
    ({"settle": 0.6}, 10),
    ({"settle": None}, 10),
])
def test_operating_point_refuses_another_state(tmp_path, kwargs, code):
    write_point(tmp_path, **kwargs)
    with pytest.raises(MeasureError):
        harness.check_operating_point(str(tmp_path), code, 1.2)


def test_operating_point_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        harness.check_operating_point(str(tmp_path), 10, 1.2)


def test_static_front_defaults_to_the_state_after_calibration():
    lines = harness.static_front(12, [])
    levels = {line.split()[0]: line.split()[3] for line in lines if line.startswith("V")}
    assert levels["Vinj"] == "{1*vdd}"
    assert levels["Vcmp_rst"] == "{1*vdd}"
    assert levels["Vcmp_clk"] == "{1*vdd}"
    awake = harness.static_front(12, [], inject=0, compare_clock=0)
    levels = {line.split()[0]: line.split()[3] for line in awake if line.startswith("V")}
    assert levels["Vinj"] == "{0*vdd}" and levels["Vcmp_clk"] == "{0*vdd}"


def test_slower_ramp_only_after_a_failure(tmp_path):
    decks = []

    def run(deck, folder):
        decks.append(open(deck).read())
        if len(decks) == 1:
            raise MeasureError("ngspice failed")

    harness.run_with_slower_ramp(str(tmp_path), "loop", "title", lambda setup: list(setup), run)
    assert len(decks) == 2
    assert harness.OPERATING_POINT_SETUP[0] in decks[0]
    assert harness.OPERATING_POINT_SETUP_SLOW_RAMP[0] in decks[1]


def test_no_retry_when_the_first_run_passes(tmp_path):
    decks = []
    harness.run_with_slower_ramp(str(tmp_path), "loop", "title", lambda setup: list(setup),
                                 lambda deck, folder: decks.append(deck))
    assert len(decks) == 1


def test_second_failure_is_raised(tmp_path):
    def run(deck, folder):
        raise MeasureError("ngspice failed")

    with pytest.raises(MeasureError):
        harness.run_with_slower_ramp(str(tmp_path), "loop", "title", lambda setup: list(setup), run)
