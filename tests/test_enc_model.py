import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import enc_model as model  # noqa: E402

k, q = model.k, model.q
GRID = np.geomspace(1e-2, 1e13, 3000)


def ideal(tau):
    transfer, peak, t_peak = model.cr_rc(GRID, tau)
    return model.weighting(GRID, transfer, peak, t_peak)


@pytest.mark.parametrize("tau", [10e-9, 160e-9])
def test_cr_rc2_form_factors(tau):
    factors = ideal(tau)
    assert factors["F_v"] == pytest.approx(0.853, abs=0.001)
    assert factors["F_i"] == pytest.approx(0.640, abs=0.001)
    assert factors["F_f"] == pytest.approx(math.e ** 4 / 16, rel=1e-3)


def test_cr_rc_peak_is_the_time_response():
    tau = 20e-9
    _, peak, t_peak = model.cr_rc(GRID, tau)
    time = np.linspace(0, 200e-9, 20001)
    response = (time / tau) ** 2 * np.exp(-time / tau) / 2
    assert peak == pytest.approx(response.max(), rel=1e-6)
    assert t_peak == pytest.approx(time[np.argmax(response)], abs=0.02e-9)


def white_input(g_m, excess=1.4, T=300.0):
    return {"g_m": g_m, "g_mb": 0.0, "C_OX": 0.0, "S_white": 4 * k * T * excess * g_m, "S_induced": 0.0,
            "K_drain": 0.0}


def test_thermal_slope_at_320_ns():
    factors = ideal(160e-9)
    squares = model.input_terms(white_input(1.4e-3), 1e-12, factors, 300.0)
    electrons_per_pf = math.sqrt(squares["thermal"]) / q
    assert electrons_per_pf == pytest.approx(41.4, rel=0.01)
    assert math.sqrt(squares["thermal"]) / 1e-15 == pytest.approx(0.0066, rel=0.01)


def test_factor_two_in_gm_shows():
    factors = ideal(10e-9)
    strong = model.input_terms(white_input(2.8e-3), 2e-12, factors, 300.0)["thermal"]
    weak = model.input_terms(white_input(1.4e-3), 2e-12, factors, 300.0)["thermal"]
    assert math.sqrt(weak / strong) == pytest.approx(math.sqrt(2), rel=1e-9)


def test_factor_two_in_feedback_current_shows():
    # shot noise 2 q If of a weak-inversion feedback transistor; F_i t_p of CR-RC2
    factors = ideal(10e-9)
    low = model.parallel_term({"S_white": 2 * q * 50e-9, "K_drain": 0.0}, factors)
    high = model.parallel_term({"S_white": 2 * q * 100e-9, "K_drain": 0.0}, factors)
    assert math.sqrt(high / low) == pytest.approx(math.sqrt(2), rel=1e-9)
    assert low == pytest.approx(2 * q * 50e-9 * 0.640 * 20e-9, rel=0.002)


def test_copies_count_divided_by_ratio_squared():
    factors = ideal(10e-9)
    source = {"S_white": 1e-26, "K_drain": 0.0}
    assert model.parallel_term(source, factors, ratio=8) == pytest.approx(
        model.parallel_term(source, factors) / 64, rel=1e-12)


def test_terms_by_hand_at_25_ns():
    factors = ideal(12.5e-9)
    kT = k * 300.0
    device = {"g_m": 20e-3, "g_mb": 2e-3, "C_OX": 0.4e-12, "S_white": 4 * kT * 1.1 * 22e-3,
              "S_induced": 1e-22, "K_drain": 1e-16}
    squares = model.input_terms(device, 2.5e-12, factors, 300.0)
    n, gamma = 1.1, 1.0
    assert squares["thermal"] == pytest.approx(4 * kT * gamma * n / 20e-3 * 2.5e-12 ** 2 * 0.853 / 25e-9,
                                               rel=2e-3)
    assert squares["gic"] == pytest.approx(1e-22 / 20e-3 ** 2 * 2.5e-12 ** 2 * 0.853 / 25e-9, rel=2e-3)
    assert squares["correlation"] == pytest.approx(4 / 3 * kT * gamma / 20e-3 * 0.4e-12 * 2.5e-12 * 0.853
                                                   / 25e-9, rel=2e-3)
    assert squares["flicker"] == pytest.approx(1e-16 / 20e-3 ** 2 * 2.5e-12 ** 2 * math.e ** 4 / 16, rel=2e-3)


@pytest.mark.parametrize("broken", [
    {"g_mb": 0.0, "C_OX": 0.0, "S_white": 1e-22, "S_induced": 0.0, "K_drain": 0.0},
    {"g_m": "fast", "g_mb": 0.0, "C_OX": 0.0, "S_white": 1e-22, "S_induced": 0.0, "K_drain": 0.0},
    {"g_m": float("nan"), "g_mb": 0.0, "C_OX": 0.0, "S_white": 1e-22, "S_induced": 0.0, "K_drain": 0.0},
    {"g_m": 1e-3, "g_mb": 0.0, "C_OX": None, "S_white": 1e-22, "S_induced": 0.0, "K_drain": 0.0},
    {"g_m": 1e-3, "g_mb": 0.0, "C_OX": 0.0, "S_white": 1e-22, "K_drain": 0.0},
])
def test_missing_or_garbled_parameter_fails(broken):
    with pytest.raises(model.ModelError):
        model.input_terms(broken, 1e-12, ideal(10e-9), 300.0)


def test_integral_and_grid_checks():
    frequency = np.geomspace(1.0, 1e6, 601)
    assert model.integral(frequency, 1 / frequency ** 2) == pytest.approx(1 - 1e-6, rel=1e-3)
    with pytest.raises(model.ModelError):
        model.integral(frequency[::-1], frequency)
    with pytest.raises(model.ModelError):
        model.integral(frequency, np.full_like(frequency, np.nan))


# decay law and calibration

def feedback(I_f=60e-9, I_spec=300e-9):
    return {"C_f": 150e-15, "I_f": I_f, "I_spec": I_spec, "n": 1.2, "U_T": 0.02585}


def test_inversion_inverts_the_ekv_relation():
    assert model.inversion(1 - math.exp(-1)) == pytest.approx(1.0, rel=1e-6)
    assert model.inversion((1 - math.exp(-3)) / 3) == pytest.approx(9.0, rel=1e-6)
    with pytest.raises(model.ModelError):
        model.inversion(1.2)


def test_decay_is_exponential_for_small_steps():
    device = feedback()
    root = math.sqrt(60e-9 / 300e-9)
    g_m = 60e-9 * (1 - math.exp(-root)) / root / (1.2 * 0.02585)
    tau = 150e-15 / g_m
    assert model.decay(100e-9, 1e-5, device) == pytest.approx(1e-5 * math.exp(-100e-9 / tau), rel=2e-3)


def test_decay_in_weak_inversion_has_its_closed_form():
    # 1 - exp(-V / n U_T) = (1 - exp(-V0 / n U_T)) exp(-t / tau), tau = C_f n U_T / I_f
    device = feedback(I_spec=1.0)
    slope = 1.2 * 0.02585
    tau = 150e-15 * slope / 60e-9
    expected = -slope * math.log(1 - (1 - math.exp(-0.133 / slope)) * math.exp(-100e-9 / tau))
    assert model.decay(100e-9, 0.133, device) == pytest.approx(expected, rel=2e-3)


def test_moderate_inversion_decays_slower_than_the_exponential_law():
    fast = model.decay(100e-9, 0.133, feedback(I_spec=1.0))
    slow = model.decay(100e-9, 0.133, feedback(I_spec=100e-9))
    assert slow > fast


def test_minimum_current_reaches_the_threshold():
    current = model.minimum_current(0.133, 0.015, 100e-9, feedback())
    assert model.decay(100e-9, 0.133, feedback(I_f=current)) == pytest.approx(0.015, rel=0.01)
    with pytest.raises(model.ModelError):
        model.minimum_current(0.010, 0.015, 100e-9, feedback())


def calibration_case(**changes):
    parameters = {"C_f": 150e-15, "Q_cal": 20e-15, "threshold": 16e-3, "t_decide": 100e-9,
                  "I_lsb": 6e-9, "I_spec": 300e-9, "n": 1.2, "U_T": 0.02585}
    parameters.update(changes)
    return parameters


def test_calibration_parameters_checked():
    for name in calibration_case():
        broken = calibration_case()
        del broken[name]
        with pytest.raises(model.ModelError):
            model.calibration(broken)
    with pytest.raises(model.ModelError):
        model.calibration(calibration_case(threshold="x"))


def test_calibrated_code_is_the_smallest_passing_code():
    result = model.calibration(calibration_case())
    needed = result["I_min"]
    assert 6e-9 * (result["code"] + 1) >= needed > 6e-9 * result["code"]


def test_offset_moves_the_code_the_right_way():
    low = model.calibration(calibration_case(), offset=-3e-3)["code"]
    middle = model.calibration(calibration_case())["code"]
    high = model.calibration(calibration_case(), offset=3e-3)["code"]
    assert low > middle > high


def test_code_saturates_at_full_scale():
    assert model.calibration(calibration_case(I_lsb=0.1e-9))["code"] == 31
    assert model.calibration(calibration_case(I_lsb=1e-6))["code"] == 0


# responses

def test_convolution_of_two_exponentials():
    time = np.arange(0, 200e-9, 0.005e-9)
    first, second = 5e-9, 20e-9
    impulse = np.exp(-time / first) / first
    response = np.exp(-time / second)
    expected = second / (second - first) * (np.exp(-time / second) - np.exp(-time / first))
    result = model.convolve(time, impulse, response)
    assert np.max(np.abs(result - expected)) < 2e-3
    assert abs(int(np.argmax(result)) - int(np.argmax(expected))) <= 1
    with pytest.raises(model.ModelError):
        model.convolve(np.array([0.0, 1.0, 3.0]), np.ones(3), np.ones(3))
    with pytest.raises(model.ModelError):
        model.convolve(time, impulse[:-1], response)
