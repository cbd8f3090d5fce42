import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import model  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
NETLIST = (CASES / "model_netlist.spice").read_text()


def test_numbers_with_suffixes():
    assert model.number("9.95u") == pytest.approx(9.95e-6)
    assert model.number("6.5f") == pytest.approx(6.5e-15)
    assert model.number("4e-15") == pytest.approx(4e-15)
    assert model.number("2meg") == pytest.approx(2e6)
    with pytest.raises(MeasureError):
        model.number("wide")


def test_core_devices_merged_by_role():
    devices = model.core_devices(NETLIST)
    assert devices["input"]["W"] == pytest.approx(10e-6)
    assert devices["input"]["fingers"] == 2
    assert devices["folding"]["W"] == pytest.approx(15e-6)
    assert devices["folding"]["fingers"] == 2
    assert devices["output_sink"]["fingers"] == 4
    assert devices["feedback"]["count"] == 1
    assert devices["copies"]["count"] == 2
    assert devices["copies"]["W"] == pytest.approx(16e-6)
    assert devices["copy_sinks"]["count"] == 2
    assert devices["sink"]["L"] == pytest.approx(20e-6)


def test_core_without_a_role_fails():
    broken = NETLIST.replace("X7 in ifsink", "X7 in other")
    with pytest.raises(MeasureError):
        model.core_devices(broken)


def test_capacitors_and_wiring():
    caps = model.capacitors(NETLIST)
    assert caps["feedback"] == "x10"
    assert caps["copies"] == 2
    assert model.wiring(caps, "gate", "in") == pytest.approx(7e-15)
    assert model.wiring(caps, "in", "gate") == pytest.approx(7e-15)
    assert model.wiring(caps, "gate", "pz") == pytest.approx(4e-15)
    assert model.node_capacitance(caps, "in") == pytest.approx(20e-15)


def test_two_feedback_capacitors_fail():
    with pytest.raises(MeasureError):
        model.capacitors(NETLIST.replace("X13 out out", "X13 in out"))


def test_comparator_input_and_parent_wiring():
    assert model.input_capacitors(NETLIST) == ["xcin"]
    assert model.estimated_wiring(NETLIST, "out") == pytest.approx(35e-15)
    assert model.estimated_wiring(NETLIST, "pz") == pytest.approx(20e-15)
    with pytest.raises(MeasureError):
        model.input_capacitors(NETLIST, "nothing")


def test_orientation_puts_the_nmos_drain_high_and_the_pmos_drain_low():
    voltages = {"in": 0.43, "out": 0.59, "xfront.xpre.xcore.d1": 0.38, "0": 0.0,
                "xfront.xpre.gate": 0.3}
    nmos = {"kind": "nmos", "nets": ["vss", "in", "d1", "vss"]}
    assert model.oriented(nmos, voltages) == (0.38, 0.43, 0.0, 0.0)
    pmos = {"kind": "pmos", "nets": ["out", "gate", "in", "out"]}
    assert model.oriented(pmos, voltages) == (0.43, 0.3, 0.59, 0.59)
    with pytest.raises(MeasureError):
        model.oriented({"kind": "nmos", "nets": ["nowhere", "in", "vss", "vss"]}, voltages)


def test_flicker_fit_recovers_white_and_corner():
    frequency = np.geomspace(1e3, 1e9, 181)
    for white, flicker in [(2e-22, 5e-16), (4e-22, 5e-16), (2e-22, 1e-15)]:
        density = white + flicker / frequency
        fitted_white, fitted_flicker = model.flicker_fit(frequency, density)
        assert fitted_white == pytest.approx(white, rel=0.01)
        assert fitted_flicker == pytest.approx(flicker, rel=0.01)


def test_flicker_fit_refuses_bad_densities():
    frequency = np.geomspace(1e3, 1e9, 181)
    with pytest.raises(MeasureError):
        model.flicker_fit(frequency, -np.ones_like(frequency))
    with pytest.raises(MeasureError):
        model.flicker_fit(np.geomspace(1e9, 1e10, 10), np.ones(10))


def test_on_grid_interpolates_and_checks_the_span():
    grid = np.geomspace(1e3, 1e9, 61)
    other = np.geomspace(1e3, 2e9, 70)
    values = model.on_grid(grid, other, 1 / other)
    assert np.allclose(values, 1 / grid, rtol=1e-9)
    with pytest.raises(MeasureError):
        model.on_grid(grid, np.geomspace(1e4, 2e9, 70), np.ones(70))


def test_error_is_absolute_and_relative_to_the_transistors():
    assert model.error_pct(270.0, 300.0) == pytest.approx(10.0)
    assert model.error_pct(330.0, 300.0) == pytest.approx(10.0)
    assert model.error_pct(300.0, 270.0) == pytest.approx(100 * 30 / 270)
    with pytest.raises(MeasureError):
        model.error_pct(300.0, 0.0)


def test_values_reader(tmp_path):
    good = tmp_path / "values.txt"
    good.write_text("feedback_capacitance = 1.5e-13\ninjection_capacitance = 2.0e-14\n")
    assert model.read_values(good)["feedback_capacitance"] == pytest.approx(1.5e-13)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("feedback_capacitance = many\n")
    with pytest.raises(MeasureError):
        model.read_values(garbled)
    with pytest.raises(MeasureError):
        model.read_values(tmp_path / "missing.txt")
