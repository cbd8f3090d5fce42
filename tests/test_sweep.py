import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import sweep
from measure import MeasureError, linear_range, recovery_time

DECK = os.path.join(os.path.dirname(__file__), "..", "bench", "channel.spice")
CHARGES = [1, 2, 5, 10, 15, 20, 30, 40, 50]


def channel_lines():
    with open(DECK) as handle:
        return handle.read().splitlines()[1:]


def changed(lines, prefix):
    return [line for line in lines if line.lower().startswith(prefix)]


# stimulus
def test_stimulus_sets_detector_charge_and_record():
    lines = sweep.stimulus(channel_lines(), 4e-12, 50e-15)
    assert changed(lines, "cdet") == ["Cdet in 0 3.9e-12"]
    source = changed(lines, "vtest")[0]
    assert source.endswith(" 1.16e-05 0 1.1601e-05 -0.5)")
    assert source.count("-0.01") == 2
    assert changed(lines, "tran") == ["tran 0.5n 1.3651e-05"]
    assert len(lines) == len(channel_lines())


def test_stimulus_at_10_fc_and_2_pf_keeps_the_channel_bench():
    lines = sweep.stimulus(channel_lines(), 2e-12, 10e-15)
    assert changed(lines, "cdet") == ["Cdet in 0 1.9e-12"]
    assert changed(lines, "vtest")[0].endswith(" 1.1601e-05 -0.1)")


def test_stimulus_without_detector_leaves_the_test_capacitor():
    lines = sweep.stimulus(channel_lines(), 0.0, 10e-15)
    assert changed(lines, "cdet") == []
    assert changed(lines, "ctest") == ["Ctest test in 100f"]


@pytest.mark.parametrize("detector, charge", [(50e-15, 10e-15), (-1e-12, 10e-15), (20e-12, 10e-15),
                                              (2e-12, 0.0), (2e-12, -10e-15), (2e-12, 1e-12)])
def test_stimulus_refuses_points_out_of_range(detector, charge):
    with pytest.raises(MeasureError):
        sweep.stimulus(channel_lines(), detector, charge)


@pytest.mark.parametrize("old, new", [("Ctest test in 100f", "Ctest test in 200f"),
                                      ("11.601u -100m)", "11.601u -50m)"),
                                      ("tran 0.5n 12.65u", "* no transient"),
                                      ("Cdet in 0 1.9p", "* no detector")])
def test_stimulus_refuses_a_changed_deck(old, new):
    lines = [line.replace(old, new) for line in channel_lines()]
    with pytest.raises(MeasureError):
        sweep.stimulus(lines, 2e-12, 10e-15)


def test_spice_numbers():
    assert sweep.spice_number("9.801u") == pytest.approx(9.801e-6)
    assert sweep.spice_number("-100m") == pytest.approx(-0.1)
    assert sweep.spice_number("1e-3") == pytest.approx(1e-3)
    with pytest.raises(MeasureError):
        sweep.spice_number("3x")


def test_missing_sweep_parameter_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CHARGE", raising=False)
    with pytest.raises(MeasureError):
        sweep.parameter(None, "charge")
    monkeypatch.setenv("SIGNOFF_CHARGE", "ten")
    with pytest.raises(MeasureError):
        sweep.parameter(None, "charge")
    monkeypatch.setenv("SIGNOFF_CHARGE", "5e-14")
    assert sweep.parameter(None, "charge") == 5e-14
    assert sweep.parameter(1e-14, "charge") == 1e-14


# recovery
TIME = np.arange(0, 3e-6, 0.5e-9)


def decay(at, height, tau, baseline=0.3):
    return baseline + np.where(TIME >= at, height * np.exp(-np.clip(TIME - at, 0, None) / tau), 0)


def test_recovery_of_an_exponential():
    signal = decay(1e-6, 0.5, 100e-9)
    expected = 100e-9 * math.log(0.5 / 5e-3)
    assert recovery_time(TIME, signal, 1e-6, 0.3, 5e-3, 200e-9) == pytest.approx(expected, rel=1e-3)


def test_recovery_takes_the_last_exit_in_either_order():
    early_large = decay(1e-6, 0.5, 50e-9) + decay(1.8e-6, -0.02, 20e-9, 0)
    late_large = decay(1e-6, 0.02, 20e-9) + decay(1.8e-6, -0.5, 50e-9, 0)
    first = recovery_time(TIME, early_large, 1e-6, 0.3, 5e-3, 200e-9)
    second = recovery_time(TIME, late_large, 1e-6, 0.3, 5e-3, 200e-9)
    assert first == pytest.approx(0.8e-6 + 20e-9 * math.log(4), rel=1e-3)
    assert second == pytest.approx(0.8e-6 + 50e-9 * math.log(100), rel=1e-3)


def test_recovery_scales_with_the_band():
    signal = decay(1e-6, 0.5, 100e-9)
    narrow = recovery_time(TIME, signal, 1e-6, 0.3, 2.5e-3, 200e-9)
    wide = recovery_time(TIME, signal, 1e-6, 0.3, 5e-3, 200e-9)
    assert narrow - wide == pytest.approx(100e-9 * math.log(2), rel=1e-2)


@pytest.mark.parametrize("signal, start", [(decay(1e-6, 1e-3, 100e-9), 1e-6),
                                           (decay(1e-6, 0.5, 1e-6), 1e-6),
                                           (decay(1e-6, 0.5, 100e-9), 2.9e-6),
                                           (decay(1e-6, 0.5, 100e-9), 4e-6)])
def test_recovery_needs_a_pulse_that_returns(signal, start):
    with pytest.raises(MeasureError):
        recovery_time(TIME, signal, start, 0.3, 5e-3, 200e-9)


def test_recovery_needs_a_positive_band():
    with pytest.raises(MeasureError):
        recovery_time(TIME, decay(1e-6, 0.5, 100e-9), 1e-6, 0.3, -5e-3, 200e-9)


# linear range
def compressed(charges, knee, scale=7.5):
    charges = np.asarray(charges, dtype=float)
    return scale * charges * (1 - 0.001 * np.clip(charges - knee, 0, None) ** 2)


def test_linear_range_of_a_compressed_transfer():
    peaks = compressed(CHARGES, 20)
    largest, charges, deviation = linear_range(CHARGES, peaks, 5, 0.01)
    assert largest == 20
    assert deviation[list(charges).index(30)] == pytest.approx(-0.1, rel=1e-6)


def test_linear_range_follows_the_tolerance():
    peaks = 7.5 * np.asarray(CHARGES, dtype=float) * (1 - 0.0004 * np.clip(np.asarray(CHARGES) - 10, 0, None))
    assert linear_range(CHARGES, peaks, 5, 0.01)[0] == 30
    assert linear_range(CHARGES, peaks, 5, 0.02)[0] == 50
    assert linear_range(CHARGES, peaks, 5, 0.005)[0] == 20


def test_linear_range_ignores_order_and_offset():
    peaks = compressed(CHARGES, 30) + 2.0
    order = [4, 0, 8, 2, 6, 1, 7, 3, 5]
    shuffled = linear_range([CHARGES[i] for i in order], peaks[order], 5, 0.01)
    backwards = linear_range(CHARGES[::-1], peaks[::-1], 5, 0.01)
    assert shuffled[0] == backwards[0] == 30
    assert list(shuffled[1]) == CHARGES


def test_linear_range_stops_at_the_first_miss():
    peaks = compressed(CHARGES, 100)
    peaks[CHARGES.index(15)] *= 0.95
    assert linear_range(CHARGES, peaks, 5, 0.01)[0] == 10


@pytest.mark.parametrize("charges, peaks", [([1, 2, 5], [7.5, 15]),
                                            ([1, 2, 10, 20], [7.5, 15, 75, 150]),
                                            ([1, 2, 2, 5], [7.5, 15, 15, 37.5]),
                                            ([1, 2, 5, 10], [7.5, float("nan"), 37.5, 75]),
                                            ([1, 2, 5, 10], [7.5, 15, -37.5, 75]),
                                            ([0, 2, 5, 10], [0.1, 15, 37.5, 75])])
def test_linear_range_refuses_bad_input(charges, peaks):
    with pytest.raises(MeasureError):
        linear_range(charges, peaks, 5, 0.01)
