import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import input_sizing as sizing  # noqa: E402

CASES = ROOT / "tests" / "cases"
SYNTHETIC = CASES / "gmid_ekv_synthetic.csv"


@pytest.fixture(scope="module")
def table():
    return sizing.load_table(SYNTHETIC)


def hand_point(g_m, gamma_n, C_OX=0.0, c_g=0.0, K_drain=0.0):
    return {"g_m": g_m, "gamma": gamma_n, "n": 1.0, "C_OX": C_OX, "c_g": c_g,
            "K_drain": K_drain}


def test_thermal_slope_at_320_ns():
    # gm 1.4 mA/V, excess factor 1.4, 320 ns: 0.0066 fC/pF, 41 e-/pF
    point = hand_point(1.4e-3, 1.4)
    terms = sizing.enc_terms(point, c_d=1e-12, C_F=0.0, t_peak=320e-9)
    assert terms["thermal"] == pytest.approx(41.2, rel=0.02)
    assert terms["thermal"] * sizing.q / 1e-15 == pytest.approx(0.0066, rel=0.02)


def test_terms_by_hand_at_25_ns():
    point = hand_point(20e-3, 1.0, C_OX=0.4e-12, c_g=0.5e-12, K_drain=1e-16)
    terms = sizing.enc_terms(point, c_d=2e-12, C_F=0.15e-12, t_peak=25e-9)
    kT = sizing.k * sizing.T
    C_T = 2.65e-12
    # CR-RC2 coefficients of equations (27) to (30) worked out for m = 2
    thermal = 0.92362 * math.sqrt(4 * kT / 20e-3) * C_T / math.sqrt(25e-9) / sizing.q
    gic = 0.77889 * math.sqrt(kT / 20e-3) * 0.4e-12 / math.sqrt(25e-9) / sizing.q
    correlation = 1.06650 * math.sqrt(kT / 20e-3) * math.sqrt(0.4e-12 * C_T) / math.sqrt(25e-9) / sizing.q
    flicker = 1.84726 * math.sqrt(1e-16 / 20e-3 ** 2) * C_T / sizing.q
    assert terms["thermal"] == pytest.approx(thermal, rel=1e-4)
    assert terms["gic"] == pytest.approx(gic, rel=1e-4)
    assert terms["correlation"] == pytest.approx(correlation, rel=1e-4)
    assert terms["flicker"] == pytest.approx(flicker, rel=1e-4)
    assert terms["thermal"] == pytest.approx(88.0, rel=0.01)


def test_inversion_coefficient_recovered(table):
    # the synthetic table was written with I_S = 0.5 uA per square
    for length in (0.2, 0.5):
        assert table[length]["specific_current"] == pytest.approx(0.5e-6, rel=0.03)
        assert table[length]["n"] == pytest.approx(1.3, rel=0.03)
    point = sizing.device(table, 0.2, 100.0, 250e-6)
    assert point["IC"] == pytest.approx(1.0, rel=0.03)


def test_device_scales_with_width(table):
    narrow = sizing.device(table, 0.5, 50.0, 50e-6)
    wide = sizing.device(table, 0.5, 100.0, 100e-6)
    assert wide["g_m"] == pytest.approx(2 * narrow["g_m"], rel=1e-6)
    assert wide["c_gs"] == pytest.approx(2 * narrow["c_gs"], rel=1e-6)
    assert wide["gamma"] == pytest.approx(narrow["gamma"], rel=1e-6)


def test_density_outside_table_fails(table):
    with pytest.raises(ValueError):
        sizing.device(table, 0.2, 1.0, 10e-3)
    with pytest.raises(KeyError):
        sizing.device(table, 0.33, 100.0, 100e-6)


@pytest.mark.parametrize("low, high", [(1e-12, 2e-12), (2e-12, 4e-12)])
def test_optimum_width_grows_with_detector(table, low, high):
    small, _ = sizing.optimise(table, c_d=low)
    large, _ = sizing.optimise(table, c_d=high)
    assert large["W"] > 1.2 * small["W"]
    small_again, _ = sizing.optimise(table, c_d=low)
    assert small_again["W"] == small["W"]


def test_more_current_lowers_enc(table):
    _, low_current = sizing.optimise(table, id_max=0.3e-3)
    _, high_current = sizing.optimise(table, id_max=0.9e-3)
    assert high_current["total"] < low_current["total"]


@pytest.mark.parametrize("name", ["gmid_garbled.csv", "gmid_no_provenance.csv",
                                  "gmid_missing_column.csv"])
def test_bad_table_fails(name):
    with pytest.raises(ValueError):
        sizing.load_table(CASES / name)


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        sizing.load_table(tmp_path / "gmid_absent.csv")
